import atexit
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
TONE_DBM = -12.0
CLOCK_PERIOD = 62.5e-9
EDGE = 100e-12
CODES = range(16)
# codes that the search may leave, from the calibration loss limit
NEAR_DB = 0.5
# Long transients run at reltol 1e-3 against the header's 1e-4. The deck's own
# .options line comes after the header and overrides it.
LOOSE_RELTOL = 1e-3

# detector and comparator lines held low outside the search benches
IDLE_LOGIC = "Vrst rst 0 0\nVsa sa 0 0\nVsb sb 0 0\nVcclk cclk 0 0\n"

# ngspice prints these for a run that went wrong but still exits 0. A singular
# matrix met during gmin stepping is not among them, because the stepping recovers.
FAILURES = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*no such vector|"
                      r".*measurement .* failed|.*transient op|.*gmin stepping failed|"
                      r".*source stepping failed|.*mismatched xspice/co-simulator)", re.IGNORECASE)


def corner():
    """Corner settings that signoff hands to a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        sys.exit(f"{missing} is not set: run the bench through signoff")


def preamble(title, setting, reltol=None):
    lines = [
        f"* {title}",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        f".include {ROOT / 'ip' / 'coil.sp'}",
        f".include {ROOT / 'ip' / 'parlo_core.sp'}",
        f".include {ROOT / 'ip' / 'parlo.sp'}",
    ]
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    return "\n".join(lines + [""])


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def supplies(vdd, iref=50e-6):
    return "\n".join([
        f"Vdd vdd 0 {vdd}",
        f"Iref vdd iref {iref}",
        "",
    ])


def code_sources(code, vdd):
    """DC levels on the bank inputs; the kit buffers inside parlo give the real edges."""
    return "\n".join(f"Vb{bit} b{bit} 0 {level * vdd}" for bit, level in enumerate(bits(code))) + "\n"


def code_alters(code, vdd):
    return "\n".join(f"alter vb{bit} dc = {level * vdd}" for bit, level in enumerate(bits(code)))


def pwl(name, node, points, vdd):
    """Logic source from (time, level) pairs, 100 ps edges."""
    values = []
    last = None
    for time, level in points:
        if last is not None and level != last:
            values += [f"{time:.6e} {last * vdd}", f"{time + EDGE:.6e} {level * vdd}"]
        elif last is None:
            values.append(f"{time:.6e} {level * vdd}")
        last = level
    return f"V{name} {node} 0 pwl({' '.join(values)})\n"


# OUTPUT LEVELS
# Level k turns on slices 0 to k - 1 of the output stage, so level 7 is every slice.
LEVELS = range(8)
SLICES = range(7)


def level_bits(level):
    return [1 if slice < level else 0 for slice in SLICES]


def level_sources(level, vdd, points=None):
    """Slice lines of one level, or stepped at (time, level) points, 100 ps edges."""
    if points is None:
        return "".join(f"Vsl{slice} sl{slice} 0 {bit * vdd}\n" for slice, bit in enumerate(level_bits(level)))
    return "".join(pwl(f"sl{slice}", f"sl{slice}", [(time, level_bits(step)[slice]) for time, step in points], vdd)
                   for slice in SLICES)


def level_alters(level, vdd):
    return "\n".join(f"alter vsl{slice} dc = {bit * vdd}" for slice, bit in enumerate(level_bits(level)))


DUT = "X1 vdd 0 iref rfin rfout en b0 b1 b2 b3 rst sa sb cclk cmp sl0 sl1 sl2 sl3 sl4 sl5 sl6 parlo\n"
PORTS = "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"


def fixture(title, setting, ports, code=0, reltol=None, level=7, levels=None):
    """Whole circuit enabled at a fixed code and level, detector logic idle, behind the given ports."""
    vdd = setting["vdd"]
    return "".join([preamble(title, setting, reltol), supplies(vdd), code_sources(code, vdd),
                    level_sources(level, vdd, levels), f"Ven en 0 {vdd}\n", IDLE_LOGIC, ports, DUT])


def source_emf(dbm, impedance=50.0):
    """Peak EMF of a source that delivers dbm into a matched load."""
    return 2 * math.sqrt(2 * impedance * 1e-3 * 10 ** (dbm / 10))


def run(setting, name, text):
    """Write a deck into the run folder, run ngspice on it, fail on any error."""
    deck = setting["dir"] / f"{name}.sp"
    log = setting["dir"] / f"{name}.log"
    deck.write_text(text)
    # ngspice writes its notes to stderr unbuffered, which can land inside a line of stdout
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=setting["dir"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FAILURES.match(line)]
    if result.returncode != 0 or bad:
        print((result.stdout + result.stderr)[-3000:], file=sys.stderr)
        sys.exit(f"ngspice failed on {deck.name} (exit {result.returncode}): {bad[:3]}")
    return result.stdout


def report_cpu():
    """ngspice CPU time of the whole bench, summed over its finished runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s {usage.ru_utime + usage.ru_stime:.1f}")


atexit.register(report_cpu)


def figure(name, value):
    if value is None or not math.isfinite(value):
        sys.exit(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}")


def ac_gain_sweep(setting, name, vdd, codes=CODES, frequency=F0):
    """S21 in dB at one frequency for each code, from one ngspice run."""
    ports = "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    lines = [fixture(f"parlo {name}: S21 against code", setting, ports), ".control\n"]
    for code in codes:
        lines.append(code_alters(code, vdd) + "\n")
        lines.append(f"sp lin 1 {frequency} {frequency}\n")
        lines.append(f"let gain = db(s_2_1)\necho \"code {code} s21 $&gain\"\n")
    lines.append(".endc\n.end\n")
    log = run(setting, name, "".join(lines))
    gains = {}
    for match in re.finditer(r"^code (\d+) s21 (\S+)", log, re.MULTILINE):
        gains[int(match.group(1))] = float(match.group(2))
    if sorted(gains) != sorted(codes):
        sys.exit(f"S21 sweep gave codes {sorted(gains)}, expected {list(codes)}")
    return gains


def level_gain_sweep(setting, name, vdd, code, frequency=F0):
    """S21 in dB at one frequency and code for each output level, from one ngspice run."""
    ports = "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    lines = [fixture(f"parlo {name}: S21 against output level", setting, ports, code), ".control\n"]
    for level in LEVELS:
        lines.append(level_alters(level, vdd) + "\n")
        lines.append(f"sp lin 1 {frequency} {frequency}\n")
        lines.append(f"let gain = db(s_2_1)\necho \"level {level} s21 $&gain\"\n")
    lines.append(".endc\n.end\n")
    log = run(setting, name, "".join(lines))
    gains = {int(level): float(value) for level, value in re.findall(r"^level (\d) s21 (\S+)", log, re.MULTILINE)}
    if sorted(gains) != list(LEVELS):
        sys.exit(f"S21 sweep gave levels {sorted(gains)}, expected {list(LEVELS)}")
    return gains


def tank_resonances(setting, name, points):
    """Resonance of the tank at T at every code, ports terminated, from one ngspice run."""
    from meas import tank, wrdata
    ports = "Rs rfin 0 50\nRl rfout 0 50\nIprobe 0 x1.t dc 0 ac 1\n"
    lines = [fixture(f"parlo {name}: tank resonance at every code", setting, ports),
             ".control\nset wr_singlescale\nset wr_vecnames\n"]
    for code in CODES:
        lines.append(code_alters(code, setting["vdd"]) + "\n")
        lines.append(f"ac lin {points} 1.2e9 4.2e9\nlet z = mag(v(x1.t))\n")
        lines.append(f"wrdata {name}{code}.txt z\n")
    lines.append(".endc\n.end\n")
    run(setting, name, "".join(lines))

    resonance = {}
    for code in CODES:
        data = wrdata.read(setting["dir"] / f"{name}{code}.txt", ["z"])
        try:
            resonance[code] = tank.resonance(data["frequency"], data["z"])
        except ValueError as error:
            sys.exit(f"code {code}: {error}")
    return resonance


def tone_source(dbm=TONE_DBM, start=0.5e-9):
    return (f"Vs src 0 dc 0 sin(0 {source_emf(dbm):.6g} {F0} {start})\n"
            "Rs src rfin 50\nRl rfout 0 50\n")


def logic_image(folder):
    """Name of the compiled cal_search for d_cosim, linked into the run folder.

    ngspice lowers the case of a .model line, sim_args too, so an absolute path
    with capitals would not open. The deck names a link in its own folder.
    """
    vvp = ROOT / "build" / "rtl" / "cal_search.vvp"
    if not vvp.is_file():
        sys.exit(f"{vvp} is missing: run 'make rtl' first")
    # d_cosim runs an image with other ports than the deck's after a warning alone
    source = ROOT / "rtl" / "cal_search.sv"
    if vvp.stat().st_mtime < source.stat().st_mtime:
        sys.exit(f"{vvp} is older than {source.name}: run 'make rtl' first")
    link = Path(folder) / "cal_search.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    return link.name


def logic(vdd, folder, load=0, code_in=0, pwr=7):
    """cal_search in d_cosim, fed and read through kit buffers and bridges.

    load and code_in are held from time 0. pwr is a level held from time 0, or
    (time, level) pairs from time 0 on. The slices reach nodes sl0 to sl6 alone.
    """
    vvp = logic_image(folder)
    steps = [(0.0, pwr)] if isinstance(pwr, int) else list(pwr)
    if not steps or steps[0][0] != 0:
        raise ValueError(f"pwr must give its level from time 0, got {pwr!r}")
    if any(not 0 <= level <= 7 for _, level in steps):
        raise ValueError(f"pwr levels run from 0 to 7, got {pwr!r}")
    if load not in (0, 1) or not 0 <= code_in <= 15:
        raise ValueError(f"load {load!r} or code_in {code_in!r} out of range")

    # HOST INPUTS
    # They reach the logic alone, not the analog blocks, so they need no kit buffer.
    host = ["load"] + [f"code_in{bit}" for bit in (3, 2, 1, 0)] + [f"pwr{bit}" for bit in (2, 1, 0)]
    sources = [f"Vload load_in 0 {load * vdd}"]
    sources += [f"Vcode_in{bit} code_in{bit}_in 0 {((code_in >> bit) & 1) * vdd}" for bit in range(4)]
    sources += [pwl(f"pwr{bit}", f"pwr{bit}_in", [(time, (level >> bit) & 1) for time, level in steps],
                    vdd).strip() for bit in range(3)]

    # BRIDGED PORTS, VECTORS FROM THE TOP BIT
    analog_in = " ".join(["clk_buf rstn_buf en_buf cmp"] + [f"{name}_in" for name in host])
    digital_in = " ".join(["d_clk d_rstn d_en d_cmp"] + [f"d_{name}" for name in host])
    slices = range(6, -1, -1)
    digital_out = " ".join(["d_code3 d_code2 d_code1 d_code0 d_rst d_sa d_sb d_cclk d_done"]
                           + [f"d_slice{bit}" for bit in slices])
    analog_out = " ".join(["b3 b2 b1 b0 rst sa sb cclk done"] + [f"sl{bit}" for bit in slices])
    return "\n".join([
        # CLK rises 6.25 ns after EN, so the search takes 25.5 cycles from EN
        f"Vclk clk_src 0 pulse(0 {vdd} 43.75n {EDGE} {EDGE} 31.15n {CLOCK_PERIOD})",
        f"Vrstn rstn_src 0 pwl(0 0 80n 0 {80e-9 + EDGE:.6e} {vdd})",
        f"Ven en 0 pwl(0 0 100n 0 {100e-9 + EDGE:.6e} {vdd})",
        *sources,
        "Xbclk clk_buf clk_src vdd 0 sg13g2_buf_2",
        "Xbrstn rstn_buf rstn_src vdd 0 sg13g2_buf_2",
        "Xben en_buf en vdd 0 sg13g2_buf_2",
        f"Ain [{analog_in}] [{digital_in}] to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=100p fall_delay=100p",
        f"Alogic [{digital_in}] [{digital_out}] cal_logic",
        f".model cal_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
        f"Aout [{digital_out}] [{analog_out}] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "",
    ])


def code_at(data, index, vdd):
    """Bank code from the bridged logic outputs at one sample."""
    levels = [data[f"v(b{bit})"][index] for bit in range(4)]
    return sum((1 << bit) for bit, level in enumerate(levels) if level > 0.5 * vdd)


CODE_NODES = ["v(b0)", "v(b1)", "v(b2)", "v(b3)"]


def done_and_code(data, vdd, stop):
    """Time DONE first rose, and the code held at the end of a search run."""
    time, done = data["time"], data["v(done)"]
    rising = np.nonzero((done[:-1] < vdd / 2) & (done[1:] >= vdd / 2))[0]
    if rising.size == 0:
        sys.exit(f"DONE never rose within {stop * 1e6:.3f} us")
    first = rising[0] + 1
    code = code_at(data, len(time) - 1, vdd)

    # the code and DONE move on the same edge, so the code is read 1 ns later
    settled = np.searchsorted(time, time[first] + 1e-9)
    if code_at(data, settled, vdd) != code:
        sys.exit("the code moved after DONE rose")
    return time[first], code


def search_run(setting, name, stop, nodes, **host):
    """Whole circuit with cal_search acting, tone applied, EN at 100 ns; host sets LOAD, CODE_IN, PWR."""
    from meas import wrdata
    vdd = setting["vdd"]
    # The XSPICE devices would lower trtol to 1 for the whole circuit and halve
    # the analog step. xtrtol keeps the default of 7, .options trtol does not.
    deck = [preamble(f"parlo {name}: self-tuning with the logic acting", setting, LOOSE_RELTOL),
            supplies(vdd), tone_source(), logic(vdd, setting["dir"], **host), DUT,
            ".control\nsave " + " ".join(nodes) + "\nset xtrtol=7\n",
            f"tran 10p {stop:.6e} 0 10p\nset wr_singlescale\nset wr_vecnames\n",
            f"wrdata {name}.txt " + " ".join(nodes) + "\n.endc\n.end\n"]
    run(setting, name, "".join(deck))
    return wrdata.read(setting["dir"] / f"{name}.txt", nodes)


# DETECTOR AND COMPARATOR ALONE
# T level of the calibration tone at the best code (0.745 V at tt), from 90 ohm as the tank's impedance
TONE_PEAK = 0.75
TANK_OHMS = 90
# comparator alone on held levels, read as the logic reads it, 31 ns after CCLK rises
CCLK_RISE = 2e-9
READ = CCLK_RISE + 31e-9
CCLK_FALL = CCLK_RISE + CLOCK_PERIOD / 2
TRIAL_STOP = CCLK_FALL + 3e-9
# The tone is off during the trials. With SA and SB open it reaches VA and VB only through
# the switches' overlap (under a microvolt), and its cycles would set every trial's step.
TRIAL_STEP = 100e-12
# one compare step of the calibration with both paths on the same detector output
OFFSET_START = 40e-9
SAMPLED = OFFSET_START + 4 * CLOCK_PERIOD
# A 20 ps step halves the sampling run. It moved both held levels alike by 0.13 mV.
SAMPLING_STEP = 20e-12
SEARCH_MV = 20.0
TRIALS = 11
# The final bracket is widened by this much on each side before it is run from both latch
# states. Within a few microvolts of F the decision moves with the latch's state and with
# the held levels' last microvolt, which is no reading of the starting state.
GUARD = 5e-6


def detector_fixture(title, setting, tone, events, reltol=None):
    """bias, and peakdet and comparator as wired in the top level, with T driven through the tank's impedance.

    tone holds the source lines of node tone. events are (time, RST, SA, SB, CCLK)
    and reach the blocks through kit buffers, as in the top level.
    """
    vdd = setting["vdd"]
    lines = [
        f"* {title}",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        f".include {ROOT / 'ip' / 'parlo_core.sp'}",
    ]
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    lines += [
        supplies(vdd),
        f"Ven en_in 0 {vdd}",
        tone,
        f"Rt tone t {TANK_OHMS}",
    ]
    for column, name in enumerate(["rst", "sa", "sb", "cclk"], start=1):
        lines.append(pwl(name, f"{name}_in", [(event[0], event[column]) for event in events], vdd).strip())
    lines += [
        # KIT BUFFERS AS IN THE TOP LEVEL
        "XBen en en_in vdd 0 sg13g2_buf_2",
        "XBrst rst rst_in vdd 0 sg13g2_buf_2",
        "XBsa sa sa_in vdd 0 sg13g2_buf_2",
        "XBsb sb sb_in vdd 0 sg13g2_buf_2",
        "XBcclk cclk cclk_in vdd 0 sg13g2_buf_2",
        "",
        # BLOCKS
        "Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias",
        "Xsense vdd 0 t vdb rst sa sb cclk va vb cmp sense",
        # STRAPS BETWEEN THE BLOCKS, AS ESTIMATED IN ip/parlo.sp
        "Cw_t t 0 21.8f",
        "Cw_vdb vdb 0 10f",
        "Cw_va va 0 7.9f",
        "Cw_vb vb 0 7.9f",
        "",
    ]
    return lines


def decision_offset(setting, name="offset", step=SAMPLING_STEP, trials=TRIALS, reltol=None,
                    sampled=None):
    """Input-referred offset at VB - VA of the sampling paths and the comparator.

    The comparator's flip point F comes from a bisection on levels held on CA and
    CB, with the SR latch preset low, and its final bracket, widened by GUARD, is run
    with the latch preset low and high. The residual S comes from one compare step with
    both paths sampling the same detector output at the tone's level on T. The offset
    is F - S. sampled, a result of an earlier run, skips the sampling run and takes
    its held levels, for a change that cannot reach the sampling paths.
    """
    from meas import offset, wrdata

    vdd = setting["vdd"]
    half = CLOCK_PERIOD / 2
    # LOGIC LINES: (time, RST, SA, SB, CCLK)
    events = [
        (0.0, 0, 0, 0, 0),
        (CCLK_RISE, 0, 0, 0, 1),
        (CCLK_FALL, 0, 0, 0, 0),
        (OFFSET_START, 1, 1, 0, 0),
        (OFFSET_START + half, 0, 1, 0, 0),
        (OFFSET_START + half + CLOCK_PERIOD, 0, 0, 0, 0),
        (OFFSET_START + 2 * CLOCK_PERIOD, 1, 0, 1, 0),
        (OFFSET_START + half + 2 * CLOCK_PERIOD, 0, 0, 1, 0),
        (OFFSET_START + half + 3 * CLOCK_PERIOD, 0, 0, 0, 0),
    ]
    tone = f"Vt tone 0 dc {vdd} sin({vdd} {{tone_peak}} {F0} 0)"
    lines = detector_fixture(f"parlo {name}: detector sampling paths and comparator", setting,
                             tone, events, reltol)
    trial = [
        "  alterparam held_a = $&level_a",
        "  alterparam held_b = $&level_b",
        "  reset",
        f"  tran 10p {TRIAL_STOP:.6e} 0 {TRIAL_STEP:.6e}",
        f"  meas tran start find v(cmp) at={CCLK_RISE - 0.2e-9:.6e}",
        f"  meas tran decided find v(cmp) at={READ:.6e}",
        '  echo "trial $state $trial $&start $&decided"',
        "  let next = $count + 1",
        '  set count = "$&next"',
        "  wrdata trial_{$count}.txt v(cmp) v(va) v(vb)",
    ]
    lines += [
        # The held levels reach CA and CB, and the latch its starting state, only through
        # the operating point of each trial.
        f".param held_a=0.3 held_b=0.3 tone_peak={TONE_PEAK} latch_q=0 latch_qb={vdd}",
        ".ic v(va)={held_a} v(vb)={held_b} v(xsense.xcmp.q)={latch_q} v(xsense.xcmp.qb)={latch_qb}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(va) v(vb) v(t) v(cmp)",
        "",
    ]
    if sampled is None:
        lines += [
            # SAMPLING RESIDUAL
            f"tran {step:.6e} {SAMPLED:.6e} 0 {step:.6e}",
            f"meas tran sampled_a find v(va) at={SAMPLED - 0.5e-9:.6e}",
            f"meas tran sampled_b find v(vb) at={SAMPLED - 0.5e-9:.6e}",
            f"meas tran tone_high max v(t) from={SAMPLED - 20e-9:.6e} to={SAMPLED:.6e}",
            f"meas tran tone_low min v(t) from={SAMPLED - 20e-9:.6e} to={SAMPLED:.6e}",
            'echo "residual $&sampled_a $&sampled_b"',
            "let tone = (tone_high - tone_low) / 2",
            'echo "tone $&tone"',
            "let common_level = 0.5 * (sampled_a + sampled_b)",
            'set common = "$&common_level"',
        ]
    else:
        lines += [
            f'echo "residual {sampled["held_a"]:.9e} {sampled["held_b"]:.9e}"',
            f'echo "tone {sampled["tone"]:.9e}"',
            f'set common = "{0.5 * (sampled["held_a"] + sampled["held_b"]):.9e}"',
        ]
    lines += [
        "",
        # FLIP POINT, BISECTION ON VB - VA FROM CMP LOW
        "alterparam tone_peak = 0",
        "set count = 0",
        "set state = 0",
        f"set lower = {-SEARCH_MV * 1e-3}",
        f"set upper = {SEARCH_MV * 1e-3}",
        f"repeat {trials}",
        "  let level = 0.5 * ($lower + $upper)",
        "  let level_a = $common - 0.5 * level",
        "  let level_b = $common + 0.5 * level",
        '  set trial = "$&level"',
        *trial,
        f"  if decided > {vdd / 2}",
        "    set upper = $trial",
        "  else",
        "    set lower = $trial",
        "  end",
        "end",
        "",
        # FINAL BRACKET FROM BOTH LATCH STATES
        f"let wide_lower = $lower - {GUARD:.6e}",
        f"let wide_upper = $upper + {GUARD:.6e}",
        'set lower = "$&wide_lower"',
        'set upper = "$&wide_upper"',
        "foreach state 0 1",
        f"  let preset = {vdd} * $state",
        f"  let preset_bar = {vdd} - preset",
        "  alterparam latch_q = $&preset",
        "  alterparam latch_qb = $&preset_bar",
        "  foreach end $lower $upper",
        "    let level = $end",
        "    let level_a = $common - 0.5 * level",
        "    let level_b = $common + 0.5 * level",
        '    set trial = "$&level"',
        *["  " + line for line in trial],
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    log = run(setting, name, "\n".join(lines))

    held_a, held_b, decisions = offset.read_log(log, vdd)
    if len(decisions) != trials + 4:
        sys.exit(f"{name}: {len(decisions)} comparator trials in the log, {trials + 4} were run")
    flip, bracket = offset.flip_point(decisions)

    # DECISION TIME AND KICKBACK AT THE BRACKET'S ENDS
    lower, upper = flip - bracket / 2, flip + bracket / 2
    settle, kick, shift = 0.0, 0.0, 0.0
    ends = [index for index, (level, _, _) in enumerate(decisions, start=1)
            if any(math.isclose(level, end, rel_tol=0, abs_tol=1e-12) for end in (lower, upper))]
    if len(ends) != 4:
        sys.exit(f"{name}: {len(ends)} trials at the bracket's ends, 4 were run")
    for index in ends:
        trace = wrdata.read(setting["dir"] / f"trial_{index}.txt", ["v(cmp)", "v(va)", "v(vb)"])
        settle = max(settle, offset.settling_time(trace["time"], trace["v(cmp)"], vdd, CCLK_RISE))
        kick = max(kick, offset.kickback(trace["time"], trace["v(va)"], trace["v(vb)"],
                                         CCLK_RISE - 0.2e-9, CCLK_RISE, READ))
        moved = offset.held_shift(trace["time"], trace["v(va)"], trace["v(vb)"], CCLK_RISE - 0.2e-9,
                                  TRIAL_STOP)
        shift = max(shift, abs(moved))

    residual = held_b - held_a
    peak = re.search(r"^tone (\S+)", log, re.MULTILINE)
    if peak is None:
        sys.exit(f"{name}: the tone amplitude at T was not printed")
    return {"held_a": held_a, "held_b": held_b, "tone": float(peak.group(1)), "flip": flip,
            "bracket": bracket, "trials": len(decisions), "residual": residual,
            "signed": offset.input_offset(flip, residual), "settle": settle, "kick": kick,
            "shift": shift}
