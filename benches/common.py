import atexit
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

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
                      r".*source stepping failed)", re.IGNORECASE)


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


DUT = "X1 vdd 0 iref rfin rfout en b0 b1 b2 b3 rst sa sb cclk cmp parlo\n"
PORTS = "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50\n"


def fixture(title, setting, ports, code=0, reltol=None):
    """Whole circuit enabled at a fixed code, detector logic idle, behind the given ports."""
    vdd = setting["vdd"]
    return "".join([preamble(title, setting, reltol), supplies(vdd), code_sources(code, vdd),
                    f"Ven en 0 {vdd}\n", IDLE_LOGIC, ports, DUT])


def source_emf(dbm, impedance=50.0):
    """Peak EMF of a source that delivers dbm into a matched load."""
    return 2 * math.sqrt(2 * impedance * 1e-3 * 10 ** (dbm / 10))


def run(setting, name, text):
    """Write a deck into the run folder, run ngspice on it, fail on any error."""
    deck = setting["dir"] / f"{name}.sp"
    log = setting["dir"] / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=setting["dir"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if FAILURES.match(line)]
    if result.returncode != 0 or bad:
        print(result.stdout[-3000:], file=sys.stderr)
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


def tone_source(dbm=TONE_DBM, start=0.5e-9):
    return (f"Vs src 0 dc 0 sin(0 {source_emf(dbm):.6g} {F0} {start})\n"
            "Rs src rfin 50\nRl rfout 0 50\n")


def logic(vdd):
    """cal_search in d_cosim, fed and read through kit buffers and bridges."""
    vvp = ROOT / "build" / "rtl" / "cal_search.vvp"
    if not vvp.is_file():
        sys.exit(f"{vvp} is missing: run 'make rtl' first")
    return "\n".join([
        # CLK rises 6.25 ns after EN, so the search takes 25.5 cycles from EN
        f"Vclk clk_src 0 pulse(0 {vdd} 43.75n {EDGE} {EDGE} 31.15n {CLOCK_PERIOD})",
        f"Vrstn rstn_src 0 pwl(0 0 80n 0 {80e-9 + EDGE:.6e} {vdd})",
        f"Ven en 0 pwl(0 0 100n 0 {100e-9 + EDGE:.6e} {vdd})",
        "Xbclk clk_buf clk_src vdd 0 sg13g2_buf_2",
        "Xbrstn rstn_buf rstn_src vdd 0 sg13g2_buf_2",
        "Xben en_buf en vdd 0 sg13g2_buf_2",
        "Ain [clk_buf rstn_buf en_buf cmp] [d_clk d_rstn d_en d_cmp] to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=100p fall_delay=100p",
        "Alogic [d_clk d_rstn d_en d_cmp] "
        "[d_code3 d_code2 d_code1 d_code0 d_rst d_sa d_sb d_cclk d_done] cal_logic",
        f".model cal_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
        "Aout [d_code3 d_code2 d_code1 d_code0 d_rst d_sa d_sb d_cclk d_done] "
        "[b3 b2 b1 b0 rst sa sb cclk done] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "",
    ])


def code_at(data, index, vdd):
    """Bank code from the bridged logic outputs at one sample."""
    levels = [data[f"v(b{bit})"][index] for bit in range(4)]
    return sum((1 << bit) for bit, level in enumerate(levels) if level > 0.5 * vdd)


CODE_NODES = ["v(b0)", "v(b1)", "v(b2)", "v(b3)"]


def search_run(setting, name, stop, nodes):
    """Whole circuit with cal_search acting, tone applied, EN at 100 ns."""
    from meas import wrdata
    vdd = setting["vdd"]
    # The XSPICE devices would lower trtol to 1 for the whole circuit and halve
    # the analog step. xtrtol keeps the default of 7, .options trtol does not.
    deck = [preamble(f"parlo {name}: self-tuning with the logic acting", setting, LOOSE_RELTOL),
            supplies(vdd), tone_source(), logic(vdd), DUT,
            ".control\nsave " + " ".join(nodes) + "\nset xtrtol=7\n",
            f"tran 10p {stop:.6e} 0 10p\nset wr_singlescale\nset wr_vecnames\n",
            f"wrdata {name}.txt " + " ".join(nodes) + "\n.endc\n.end\n"]
    run(setting, name, "".join(deck))
    return wrdata.read(setting["dir"] / f"{name}.txt", nodes)
