import math
import re
import subprocess

from common import ROOT, TONE_DBM, corner, figure
from model import run as model
from model.fit import capacitance

# TYPICAL MODEL
# Fixed values, so that the bench judges the logic and not a fit. They are the model
# bench's fit at tt, `signoff sim signoff/parlo.toml model --corner tt` on commit 2df2509,
# rounded to four digits. They are equal within 0.5% to the values that CI run 9a5c079
# recorded at tt for q0, c0, the bank step, asat, prapp, kdet and taudet, and within 4%
# for gsw and taurst, which that run recorded to two digits only.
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

failures += reset_test()
figure("failures", failures)
