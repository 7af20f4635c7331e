import math
import re
import subprocess

import numpy as np

from common import CLOCK_PERIOD, EDGE, ROOT, TONE_DBM, corner, figure
from model import run as model
from model.fit import capacitance

# TYPICAL MODEL
# Fixed values, so that the bench judges the logic and not a fit. They are the model
# bench's fit at tt, `signoff sim signoff/parlo.toml model --corner tt` on commit 2df2509,
# rounded to four digits. They are equal within 0.5% to the values that CI run 9a5c079
# recorded at tt for q0, c0, the bank step, asat, prapp, kdet and taudet, and within 4%
# for gsw and taurst, which that run recorded to two digits only. The level gains gl0 to
# gl6 are the same bench's fit at tt on the seven-slice output stage, to four digits.
TYPICAL = {
    "vdd": 1.2,
    "g0": 4.958,
    "q0": 1.722,
    "c0": 2.387e-12,  # moved per case by tuned()
    "cfix": 1.552e-12,
    "cb0": 134.7e-15,
    "cb1": 276.7e-15,
    "cb2": 561.4e-15,
    "cb3": 1.123e-12,
    "gsw": -0.01057,
    "asat": 0.7755,
    "prapp": 1.580,
    "ktank": 1.478,
    "tauenv": 0.2247e-9,  # q0 / (pi f0)
    "gl0": -13.69,
    "gl1": -11.62,
    "gl2": -9.714,
    "gl3": -7.757,
    "gl4": -5.720,
    "gl5": -3.864,
    "gl6": -1.823,
    "vdet0": -0.03441,
    "kdet": 0.4909,
    "kdet2": 0.09551,
    "taudet": 8.564e-9,
    "vrst": 0.06508,
    "taurst": 1.361e-9,
    "csamp": 1.227e-12,  # CA and CB
    "ron": 1524.0,  # XSA and XSB
    "roff": 4.032e9,
    "voff": 0.0,  # set per case
    "vwidth": 78.13e-6,
    "s11a": -14.08,
    "s11b": 0.003668,
    "r22": 0.9453,
    "q22": 2.015,
    "c22": 2.591e-12,  # moved with c0
}

# The worst of the 10 mismatch seeds at tt reads 1.03 mV (run f649552), rounded up here to 2 mV.
OFFSETS = (-2e-3, 0.0, 2e-3)
COMPRESSED_PEAK = 8
COMPRESSED_OFFSETS = (-2e-3, 2e-3)
# the search may leave any code this close to the peak
CODE_LIMIT = 2
DONE_LIMIT_US = 2.0

# RELOAD
ENABLE = 100e-9
# DONE of a search has risen by then at any clock phase
SEARCHED = ENABLE + 27 * CLOCK_PERIOD
RELOAD_CODES = (0, 5, 15)
# DONE comes 5.5 to 6.5 cycles after EN as EN falls against the clock
RELOAD_LIMIT_US = 0.41
RELOAD_HOLD = 0.6e-6
# moved between the second and third edges after EN, where a reload that bypasses
# the synchroniser would take them
MOVED_AT = ENABLE + 1.5 * CLOCK_PERIOD

# OUTPUT LEVELS
# The search runs at level 7 whatever PWR holds, so PWR holds a lower level from time 0.
LEVEL_PEAK = 11
FIRST_LEVEL = 3
# (level, time from a rising edge): half a cycle before one, and just after one
LEVEL_CHANGES = ((6, -CLOCK_PERIOD / 2), (0, 10e-9))
LEVEL_SPACING = 8 * CLOCK_PERIOD
APPLY_CYCLES = (2.5, 3.5)
SETTLE = 100e-9
SETTLE_LIMIT_DB = 1.0
LEVEL_GAIN_LIMIT_DB = 0.05
# The new value moves every bit: bit 0 before the edge, bit 1 on it, bit 2 after it.
# Written again the other way 8 cycles later.
STRADDLE = (3, 4)
STRADDLE_SKEW = {0: -2e-9, 2: 2e-9}

# EN LOW IN THE MIDDLE OF A SEARCH
PAUSE_PEAK = 4
PAUSE_LEVEL = 2
PAUSE_FALL = ENABLE + 0.8e-6
PAUSE_LOW = 0.5e-6
# two synchroniser edges and the falling edge that sets the idle code
IDLE_LAG = 3 * CLOCK_PERIOD
PAUSE_DONE_CYCLES = (25.5, 26.5)


def tuned(params, peak):
    """The parameters with the gain's peak moved onto a code by c0.

    gsw tilts the gain along the code, so c0 is put where the codes either side of
    the peak have equal gain in |1 + j q0 (C/c0 - 1) + gsw code|. For an evenly
    stepped bank that is where the slope in code is zero, a little off C(peak).
    The missing neighbour of code 0 or 15 continues the step of the other side.
    """
    q0, gsw = params["q0"], params["gsw"]
    here = capacitance(params, peak)
    below = capacitance(params, peak - 1) if peak > 0 else 2 * here - capacitance(params, 1)
    above = capacitance(params, peak + 1) if peak < 15 else 2 * here - capacitance(params, 14)
    middle = (below + above) / 2
    step = (above - below) / 2

    # q0^2 step middle u^2 - q0^2 step u + gsw (1 + gsw peak) = 0 in u = 1 / c0
    a = q0 ** 2 * step * middle
    b = -q0 ** 2 * step
    c = gsw * (1 + gsw * peak)
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    shift = 1 / u - params["c0"]
    return dict(params, c0=1 / u, c22=params["c22"] + shift)


def compression_tone_dbm(params, s21_db):
    """Incident tone in dBm that puts the output at its 1 dB compression point."""
    p = params["prapp"]
    linear = params["asat"] * (10 ** (p / 10) - 1) ** (1 / (2 * p))
    incident = linear / 10 ** (s21_db / 20)
    return 10 * math.log10(incident ** 2 / (2 * 50) / 1e-3)


def search(setting, params, peak, tone_dbm, label):
    result = model.calibrate(setting, params, tone_dbm=tone_dbm)
    code, done = result["code"], result["done_us"]
    failed = abs(code - peak) > CODE_LIMIT or done is None or done > DONE_LIMIT_US
    shown = "none" if done is None else f"{done:.4f} us"
    print(f"# {label}: code {code}, DONE {shown}{'  FAIL' if failed else ''}")
    return int(failed)


def report(label, problems, details):
    print(f"# {label}: {details}" + "".join(f"; {problem}" for problem in problems)
          + ("  FAIL" if problems else ""))
    return int(bool(problems))


def levels_shown(trace):
    """(time, level) of every slice level the model saw from the reset's release on."""
    shown = model.changes(trace["time"], trace["level"])
    start = ENABLE - model.RESET_LEAD
    return [(max(time, start), level) for k, (time, level) in enumerate(shown)
            if k + 1 == len(shown) or shown[k + 1][0] > start]


def amplitude(trace, time):
    return float(np.interp(time, trace["time"], trace["aout"]))


def reload(setting, params, code_in, label, moved=False):
    """LOAD high before EN: CODE_IN held, DONE within its limit, no search pulse."""
    load, codes = 1, code_in
    if moved:
        load, codes = [(0, 1), (MOVED_AT, 0)], [(0, code_in), (MOVED_AT, 15 - code_in)]
    result = model.calibrate(setting, params, tone_dbm=TONE_DBM, enable=ENABLE, hold=RELOAD_HOLD,
                             name="model_reload", load=load, code_in=codes, trace=True)
    trace, done = result["trace"], result["done_us"]
    after = trace["time"] >= ENABLE - model.RESET_LEAD
    problems = []
    if result["code"] != code_in:
        problems.append(f"code {result['code']}, not {code_in}")
    if done is None or done > RELOAD_LIMIT_US:
        problems.append(f"DONE not within {RELOAD_LIMIT_US} us")
    elif np.any(trace["code"][trace["time"] > ENABLE + done * 1e-6 + 1e-9] != code_in):
        problems.append("the code moved after DONE")
    if trace["pulse"][after].any():
        problems.append(f"a search pulse at {trace['time'][after][trace['pulse'][after]][0] * 1e6:.4f} us")
    shown = "none" if done is None else f"{done:.4f} us"
    return report(label, problems, f"code {result['code']}, DONE {shown}")


def level_change(setting, params):
    """Slices all on until DONE, then each PWR value 2.5 to 3.5 cycles after it is written."""
    writes = [(model.clock_edge(ENABLE, SEARCHED + index * LEVEL_SPACING) + offset, level)
              for index, (level, offset) in enumerate(LEVEL_CHANGES, start=1)]
    stop = writes[-1][0] + LEVEL_SPACING
    result = model.calibrate(setting, params, tone_dbm=TONE_DBM, enable=ENABLE, hold=stop - ENABLE,
                             name="model_levels", pwr=[(0, FIRST_LEVEL)] + writes, trace=True)
    trace, done = result["trace"], result["done_us"]
    problems = []
    if done is None:
        return report("level change", ["no DONE"], f"code {result['code']}")
    finished = ENABLE + done * 1e-6
    if abs(result["code"] - LEVEL_PEAK) > CODE_LIMIT:
        problems.append(f"code {result['code']} away from the peak {LEVEL_PEAK}")
    if np.any(trace["code"][trace["time"] > finished + 1e-9] != result["code"]):
        problems.append("the code moved after DONE")
    if writes[0][0] < finished + 2 * CLOCK_PERIOD:
        problems.append("the first write came before DONE")

    shown = levels_shown(trace)
    wanted = [7, FIRST_LEVEL] + [level for _, level in writes]
    if [level for _, level in shown] != wanted:
        problems.append(f"levels shown {[level for _, level in shown]}, not {wanted}")
        return report("level change", problems, f"code {result['code']}, DONE {done:.4f} us")
    if shown[1][0] < finished:
        problems.append(f"level {FIRST_LEVEL} applied {(finished - shown[1][0]) * 1e9:.1f} ns before DONE")

    # TIMING, SETTLING AND GAIN OF EACH LEVEL
    full = amplitude(trace, shown[1][0] - 1e-9)
    ends = [time for time, _ in shown[2:]] + [trace["time"][-1]]
    details = [f"code {result['code']}, DONE {done:.4f} us, level {FIRST_LEVEL} at"
               f" {(shown[1][0] - finished) / CLOCK_PERIOD:.2f} cycles after DONE"]
    for index, ((applied, level), end) in enumerate(zip(shown[1:], ends)):
        if index > 0:
            written = writes[index - 1][0] + EDGE / 2
            cycles = (applied - written) / CLOCK_PERIOD
            details.append(f"level {level} at {cycles:.2f} cycles after PWR")
            if not APPLY_CYCLES[0] <= cycles <= APPLY_CYCLES[1]:
                problems.append(f"level {level} applied {cycles:.2f} cycles after PWR")
        final = amplitude(trace, end - 1e-9)
        settled = 20 * math.log10(amplitude(trace, applied + SETTLE) / final)
        gain = 20 * math.log10(final / full)
        if abs(settled) > SETTLE_LIMIT_DB:
            problems.append(f"level {level} {settled:+.2f} dB from its final amplitude after 100 ns")
        if abs(gain - params[f"gl{level}"]) > LEVEL_GAIN_LIMIT_DB:
            problems.append(f"level {level} at {gain:+.3f} dB, fitted {params[f'gl{level}']:+.3f} dB")
    return report("level change", problems, ", ".join(details))


def straddle(setting, params):
    """PWR bits moving around a rising edge show the old level or the new one alone."""
    first = model.clock_edge(ENABLE, SEARCHED + LEVEL_SPACING)
    second = first + LEVEL_SPACING
    old, new = STRADDLE
    result = model.calibrate(setting, params, tone_dbm=TONE_DBM, enable=ENABLE,
                             hold=second + LEVEL_SPACING - ENABLE, name="model_straddle",
                             pwr=[(0, old), (first, new), (second, old)], skew=STRADDLE_SKEW, trace=True)
    shown = [level for _, level in levels_shown(result["trace"])]
    problems = [] if shown == [7, old, new, old] else [f"levels shown {shown}, not {[7, old, new, old]}"]
    return report(f"PWR {old} to {new} and back across rising edges", problems,
                  f"levels shown {', '.join(str(level) for level in shown)}")


def pause(setting, params):
    """EN low in the middle of a search: idle while low, then a fresh search."""
    rise = model.clock_edge(ENABLE, PAUSE_FALL + PAUSE_LOW) - CLOCK_PERIOD / 2
    stop = rise + (PAUSE_DONE_CYCLES[1] + 2) * CLOCK_PERIOD
    result = model.calibrate(setting, params, tone_dbm=TONE_DBM, enable=ENABLE, hold=stop - ENABLE,
                             name="model_pause", pwr=PAUSE_LEVEL, pause=(PAUSE_FALL, rise), trace=True)
    trace, done = result["trace"], result["done_us"]
    time = trace["time"]
    problems = []
    idle = (time >= PAUSE_FALL + IDLE_LAG) & (time <= rise)
    if np.any(trace["code"][idle] != 8):
        problems.append("code not 8 while EN low")
    if trace["done"][time <= rise].any():
        problems.append("DONE high before the second search ended")
    if np.any(trace["level"][idle] != 7) or trace["pulse"][idle].any():
        problems.append("slices not all on or a pulse while EN low")
    if done is None:
        problems.append("no DONE after EN rose again")
        return report("EN low mid-search", problems, f"code {result['code']}")
    cycles = done * 1e-6 / CLOCK_PERIOD
    finished = rise + done * 1e-6
    if not PAUSE_DONE_CYCLES[0] <= cycles <= PAUSE_DONE_CYCLES[1]:
        problems.append(f"DONE {cycles:.2f} cycles after EN rose again")
    if abs(result["code"] - PAUSE_PEAK) > CODE_LIMIT:
        problems.append(f"code {result['code']} away from the peak {PAUSE_PEAK}")
    after = time >= ENABLE - model.RESET_LEAD
    if np.any(trace["level"][after & (time < finished)] != 7):
        problems.append("slices not all on before DONE")
    if trace["level"][-1] != PAUSE_LEVEL:
        problems.append(f"level {trace['level'][-1]} at the end, not {PAUSE_LEVEL}")
    return report("EN low mid-search", problems,
                  f"code {result['code']}, DONE {cycles:.2f} cycles after EN rose again")


def reset_test():
    """Failures of the Icarus testbench of cal_search, never zero when it did not report."""
    bench = ROOT / "build" / "rtl" / "cal_search_tb.vvp"
    if not bench.is_file():
        print(f"# reset test: {bench} is missing  FAIL")
        return 1
    result = subprocess.run(["vvp", "-n", str(bench)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    counts = re.findall(r"^(\d+) passed, (\d+) failed\s*$", result.stdout, re.MULTILINE)
    if not counts:
        print(f"# reset test: no result line (exit {result.returncode})  FAIL")
        return 1
    passed, failed = (int(word) for word in counts[-1])
    if passed == 0 and failed == 0:
        failed = 1
    elif result.returncode != 0 and failed == 0:
        failed = 1
    print(f"# reset test: {passed} passed, {failed} failed (exit {result.returncode})")
    return failed


setting = corner()
failures = 0

# EVERY PEAK AND OFFSET
for peak in range(16):
    params = tuned(TYPICAL, peak)
    gains = model.gains(setting, params)
    best = max(gains, key=lambda code: gains[code]["s21"])
    if best != peak:
        raise SystemExit(f"the model's gain peaks at code {best}, not {peak}")
    for offset in OFFSETS:
        failures += search(setting, dict(params, voff=offset), peak, TONE_DBM,
                           f"peak {peak:2d}, offset {offset * 1e3:+.0f} mV")

# TONE AT THE 1 DB COMPRESSION POINT (R2)
params = tuned(TYPICAL, COMPRESSED_PEAK)
s21 = model.gains(setting, params, [COMPRESSED_PEAK])[COMPRESSED_PEAK]["s21"]
tone = compression_tone_dbm(params, s21)
print(f"# compressed: tone {tone:.2f} dBm, output at 1 dB compression")
for offset in COMPRESSED_OFFSETS:
    failures += search(setting, dict(params, voff=offset), COMPRESSED_PEAK, tone,
                       f"compressed, peak {COMPRESSED_PEAK}, offset {offset * 1e3:+.0f} mV")

# RELOAD
params = tuned(TYPICAL, 8)
for code_in in RELOAD_CODES:
    failures += reload(setting, params, code_in, f"reload of code {code_in}")
failures += reload(setting, params, RELOAD_CODES[1], f"reload of code {RELOAD_CODES[1]}, LOAD and"
                   f" CODE_IN moved {(MOVED_AT - ENABLE) * 1e9:.2f} ns after EN", moved=True)

# OUTPUT LEVELS AFTER DONE
failures += level_change(setting, tuned(TYPICAL, LEVEL_PEAK))
failures += straddle(setting, tuned(TYPICAL, LEVEL_PEAK))

# EN LOW IN THE MIDDLE OF A SEARCH
failures += pause(setting, tuned(TYPICAL, PAUSE_PEAK))

failures += reset_test()
figure("failures", failures)
