import math
import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

from common import CLOCK_PERIOD, EDGE, FAILURES, level_bits, logic_image, pwl, source_emf  # noqa: E402
from meas import twotone, wrdata  # noqa: E402

OSDI = ROOT / "build" / "model" / "parlo_env.osdi"

NAMES = ["vdd", "g0", "q0", "c0", "cfix", "cb0", "cb1", "cb2", "cb3", "gsw", "asat", "prapp",
         "ktank", "tauenv", "gl0", "gl1", "gl2", "gl3", "gl4", "gl5", "gl6", "vdet0", "kdet", "kdet2",
         "taudet", "vrst", "taurst", "csamp", "ron", "roff", "voff", "vwidth", "s11a", "s11b", "r22",
         "q22", "c22"]

INSTANCE = ("N1 ain b0 b1 b2 b3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 rst sa sb cclk aout tamp va vb cmp s11 s22 0"
            " parlo_fit\n")

# LOGIC PORTS, VECTORS FROM THE TOP BIT
HOST = "load code_in3 code_in2 code_in1 code_in0 pwr2 pwr1 pwr0"
DIGITAL_HOST = " ".join(f"d_{name}" for name in HOST.split())
DIGITAL_OUT = "d_code3 d_code2 d_code1 d_code0 d_rst d_sa d_sb d_cclk d_done " + " ".join(
    f"d_slice{bit}" for bit in range(6, -1, -1))
SLICE_NODES = " ".join(f"sl{bit}" for bit in range(6, -1, -1))

# Largest time step of the calibration run. Every code and DONE time of the logic
# bench comes out the same at half of it.
CALIBRATION_STEP = 1e-9
# CLK rises this long after EN, as in the whole-circuit benches
CLOCK_LAG = 6.25e-9
RESET_LEAD = 20e-9

# Small-signal input for gains(), far under compression
SMALL_INPUT = 1e-5

# TWO TONES
SPACING = 10e6
# per-tone input level of oip3_dbm(), 10 dB under the calibration tone
TWO_TONE_DBM = -22.0
BEAT_PERIODS = 3

# ngspice lines that void a model run, besides those of the whole-circuit benches
MODEL_FAILURES = re.compile(r"no such command|is not a valid .* line, ignored|undefined parameter|"
                            r"unable to open|unknown model|could not find|can't find|out of bounds|aborted",
                            re.IGNORECASE)


def card(params):
    """The .model line of the envelope model from a parameter dict."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    values = []
    for name in NAMES:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ValueError(f"model parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is not finite: {value}")
        values.append(f"{name}={value:.12g}")
    return ".model parlo_fit parlo_env " + " ".join(values) + "\n"


def _code_levels(code, vdd):
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"bank code must be an integer from 0 to 15, got {code}")
    return [((int(code) >> bit) & 1) * vdd for bit in range(4)]


def _environment(setting):
    # The model decks load the model alone, so a start-up file of their own is
    # written beside them in place of the kit's, which loads every device model.
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run 'make model' first")
    folder = setting["dir"] / "model_init"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi '{OSDI}'\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def _run(setting, name, text):
    """Write a model deck into the run folder, run ngspice on it, fail on any error."""
    deck = setting["dir"] / f"{name}.sp"
    log = setting["dir"] / f"{name}.log"
    deck.write_text(text)
    # ngspice writes its notes to stderr unbuffered, which can land inside a line of stdout
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=setting["dir"],
                            env=_environment(setting), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if FAILURES.match(line) or MODEL_FAILURES.search(line)]
    if result.returncode != 0 or bad:
        print((result.stdout + result.stderr)[-3000:], file=sys.stderr)
        sys.exit(f"ngspice failed on {deck.name} (exit {result.returncode}): {bad[:3]}")
    return result.stdout


def _code_sources(code, vdd):
    return "".join(f"Vb{bit} b{bit} 0 {level}\n" for bit, level in enumerate(_code_levels(code, vdd)))


def _level_sources(level, vdd):
    if int(level) != level or not 0 <= level <= 7:
        raise ValueError(f"output level must be an integer from 0 to 7, got {level}")
    return "".join(f"Vsl{slice} sl{slice} 0 {bit * vdd}\n" for slice, bit in enumerate(level_bits(level)))


IDLE = "Vrst rst 0 0\nVsa sa 0 0\nVsb sb 0 0\nVcclk cclk 0 0\n"


def gains(setting, params, codes=range(16), level=7, name="model_gains"):
    """Small-signal S21, S11 and S22 in dB of the model at each code and one output level, from one run."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes given")
    model = card(params)
    vdd = float(params["vdd"])
    lines = [f"* parlo model: S21, S11 and S22 against code at level {level}\n", model,
             f"Vs src 0 {2 * SMALL_INPUT}\nRs src ain 50\n", _code_sources(0, vdd),
             _level_sources(level, vdd), IDLE, INSTANCE,
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-12\n.control\n"]
    for code in codes:
        for bit, level in enumerate(_code_levels(code, vdd)):
            lines.append(f"alter vb{bit} dc = {level}\n")
        lines.append(f"op\nlet s21_{code} = db(v(aout) / v(ain))\nlet s11_{code} = v(s11)\n"
                     f"let s22_{code} = v(s22)\nprint s21_{code} s11_{code} s22_{code}\n")
    lines.append(".endc\n.end\n")
    log = _run(setting, name, "".join(lines))

    result = {}
    for match in re.finditer(r"^(s21|s11|s22)_(\d+) = (\S+)\s*$", log, re.MULTILINE):
        value = float(match.group(3))
        if not math.isfinite(value):
            sys.exit(f"model {match.group(1)} at code {match.group(2)} is not finite")
        result.setdefault(int(match.group(2)), {})[match.group(1)] = value
    complete = sorted(code for code, row in result.items() if len(row) == 3)
    if complete != sorted(codes) or sorted(result) != sorted(codes):
        sys.exit(f"model gains gave codes {complete}, expected {sorted(codes)}")
    return result


def _first_rise(time, wave, level, after):
    above = wave >= level
    rising = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if rising.size == 0:
        return None
    k = rising[0]
    return float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]))


def clock_edge(enable, after):
    """First time at or after a given one at which CLK crosses its middle rising, for EN at enable."""
    first = (enable + CLOCK_LAG) % CLOCK_PERIOD + EDGE / 2
    return first + max(0, math.ceil((after - first) / CLOCK_PERIOD - 1e-9)) * CLOCK_PERIOD


def changes(time, values):
    """(time, value) at the start and at every change of a sampled sequence."""
    values = np.asarray(values)
    moved = np.flatnonzero(values[1:] != values[:-1]) + 1
    return [(float(time[0]), values[0].item())] + [(float(time[k]), values[k].item()) for k in moved]


def _schedule(name, value, largest):
    steps = [(0.0, value)] if isinstance(value, numbers.Number) else [(float(t), v) for t, v in value]
    if not steps or steps[0][0] != 0:
        raise ValueError(f"{name} must give its value from time 0, got {value!r}")
    if any(later <= earlier for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise ValueError(f"{name} times must rise, got {value!r}")
    if any(int(level) != level or not 0 <= level <= largest for _, level in steps):
        raise ValueError(f"{name} takes integers from 0 to {largest}, got {value!r}")
    return [(time, int(level)) for time, level in steps]


def _vector_sources(name, steps, width, vdd, skew=None):
    # A bit that never moves is a DC source. skew moves every change of a bit by its
    # own time, so that a write can straddle a clock edge.
    skew = skew or {}
    lines = []
    for bit in range(width):
        points = [(0.0, (steps[0][1] >> bit) & 1)]
        points += [(time + skew.get(bit, 0.0), (level >> bit) & 1) for time, level in steps[1:]]
        node = name if width == 1 else f"{name}{bit}"
        if all(level == points[0][1] for _, level in points):
            lines.append(f"V{node} {node} 0 {points[0][1] * vdd}\n")
        else:
            lines.append(pwl(node, node, points, vdd))
    return "".join(lines)


TRACE_NODES = ["v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(done)", "v(rst)", "v(sa)", "v(sb)", "v(cclk)",
               "v(sl0)", "v(sl1)", "v(sl2)", "v(sl3)", "v(sl4)", "v(sl5)", "v(sl6)", "v(aout)"]


def calibrate(setting, params, tone_dbm=-12.0, enable=100e-9, hold=2e-6, name="model_calibrate",
              load=0, code_in=0, pwr=7, skew=None, pause=None, trace=False):
    """cal_search against the model from EN to enable + hold, tone as a DC envelope.

    tone_dbm None leaves the source at 0 V. load, code_in and pwr are values held
    from time 0 or (time, value) steps from time 0; skew maps a PWR bit to a time
    added to each of its changes. pause is (fall, rise) of EN after enable, and DONE
    is then timed from the second rise. trace adds the waveforms of the run: code,
    DONE, any pulse of RST, SA, SB or CCLK, the number of slices on, and AOUT.
    """
    if enable < 2 * RESET_LEAD:
        raise ValueError(f"EN at {enable * 1e9:.1f} ns leaves no time for the reset")
    if not hold > 0:
        raise ValueError(f"hold time must be positive, got {hold}")
    if pause is not None and not enable < pause[0] < pause[1] < enable + hold:
        raise ValueError(f"EN pause {pause!r} does not lie within the run")
    if skew is not None and not all(bit in range(3) for bit in skew):
        raise ValueError(f"skew is given for PWR bits {sorted(skew)}, which run from 0 to 2")
    load_steps = _schedule("load", load, 1)
    code_steps = _schedule("code_in", code_in, 15)
    pwr_steps = _schedule("pwr", pwr, 7)
    model = card(params)
    vdd = float(params["vdd"])
    stop = enable + hold
    emf = 0.0 if tone_dbm is None else source_emf(tone_dbm)
    # CLK rises CLOCK_LAG after EN, so the search takes 25.5 cycles from EN
    delay = (enable + CLOCK_LAG) % CLOCK_PERIOD
    high = CLOCK_PERIOD / 2 - EDGE
    en_points = [(0, 0), (enable, 1)] + ([] if pause is None else [(pause[0], 0), (pause[1], 1)])
    started = enable if pause is None else pause[1]
    nodes = TRACE_NODES if trace else TRACE_NODES[:5]
    deck = [
        "* parlo model: calibration with cal_search acting\n", model,
        f"Vs src 0 {emf:.9g}\nRs src ain 50\n", INSTANCE,
        f"Vclk clk 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} {high:.6e} {CLOCK_PERIOD})\n",
        pwl("rstn", "rstn", [(0, 0), (enable - RESET_LEAD, 1)], vdd),
        pwl("en", "en", en_points, vdd),
        _vector_sources("load", load_steps, 1, vdd),
        _vector_sources("code_in", code_steps, 4, vdd),
        _vector_sources("pwr", pwr_steps, 3, vdd, skew),
        f"Ain [clk rstn en cmp {HOST}] [d_clk d_rstn d_en d_cmp {DIGITAL_HOST}] to_digital\n",
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=100p fall_delay=100p\n",
        f"Alogic [d_clk d_rstn d_en d_cmp {DIGITAL_HOST}] [{DIGITAL_OUT}] cal_logic\n",
        f".model cal_logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic_image(setting['dir'])}\"] delay=100p\n",
        f"Aout [{DIGITAL_OUT}] [b3 b2 b1 b0 rst sa sb cclk done {SLICE_NODES}] to_analog\n",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p\n",
        # XSPICE devices would lower trtol to 1 for the whole circuit; xtrtol keeps 7
        ".control\nsave " + " ".join(nodes) + "\nset xtrtol=7\n",
        f"tran 10p {stop:.6e} 0 {CALIBRATION_STEP:.3e}\n",
        "set wr_singlescale\nset wr_vecnames\n",
        f"wrdata {name}.txt " + " ".join(nodes) + "\n.endc\n.end\n",
    ]
    _run(setting, name, "".join(deck))
    data = wrdata.read(setting["dir"] / f"{name}.txt", nodes)
    time = data["time"]
    if not time[-1] >= stop * (1 - 1e-9):
        sys.exit(f"calibration run ended at {time[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")

    code = sum(1 << bit for bit in range(4) if data[f"v(b{bit})"][-1] > vdd / 2)
    rise = _first_rise(time, data["v(done)"], vdd / 2, started)
    result = {"code": code, "done_us": None if rise is None else (rise - started) * 1e6}
    if trace:
        high_at = {node: data[f"v({node})"] > vdd / 2 for node in
                   ("b0", "b1", "b2", "b3", "done", "rst", "sa", "sb", "cclk")}
        result["trace"] = {
            "time": time,
            "code": sum(high_at[f"b{bit}"].astype(int) << bit for bit in range(4)),
            "done": high_at["done"],
            "pulse": high_at["rst"] | high_at["sa"] | high_at["sb"] | high_at["cclk"],
            "level": sum((data[f"v(sl{slice})"] > vdd / 2).astype(int) for slice in range(7)),
            "aout": data["v(aout)"],
        }
    return result


def oip3_dbm(setting, params, code, tone_dbm=TWO_TONE_DBM, level=7):
    """OIP3 of the model at a code and output level from a two-tone beat, tone_dbm incident in each tone."""
    model = card(params)
    vdd = float(params["vdd"])
    period = 2 / SPACING
    stop = BEAT_PERIODS * period
    # The beat of two tones of EMF E each is 2 E cos(pi spacing t).
    emf = 2 * source_emf(tone_dbm)
    deck = [
        "* parlo model: two-tone beat\n", model,
        f"Vs src 0 dc 0 sin(0 {emf:.9g} {SPACING / 2:.9g})\nRs src ain 50\n",
        _code_sources(code, vdd), _level_sources(level, vdd), IDLE, INSTANCE,
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-12\n",
        ".control\nsave v(aout)\n",
        f"tran 10p {stop:.6e} 0 {period / 1000:.6e}\n",
        "set wr_singlescale\nset wr_vecnames\nwrdata model_twotone.txt v(aout)\n.endc\n.end\n",
    ]
    _run(setting, "model_twotone", "".join(deck))
    data = wrdata.read(setting["dir"] / "model_twotone.txt", ["v(aout)"])
    try:
        # the first period holds the lag's start
        result = twotone.oip3(data["time"], data["v(aout)"], SPACING, period, stop)
    except ValueError as error:
        sys.exit(f"two-tone run at code {code}: {error}")
    return result["oip3_dbm"]
