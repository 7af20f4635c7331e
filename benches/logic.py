import math
import re
import subprocess

from common import F0, ROOT, TONE_DBM, corner, figure
from model import run as model

# TYPICAL MODEL
# Fixed values, so that the bench judges the logic and not a fit. They are those of the
# extracted core at tt before every block was drawn (1.85 nH tank coil, detector scale
# 0.28), not refitted to the drawn IP.
TANK_C = 1 / ((2 * math.pi * F0) ** 2 * 1.85e-9)  # 2.30 pF
LSB = 0.047 * TANK_C  # smallest bank step 3.5 to 3.7 %, span about 35 % over 8 codes
TYPICAL = {
    "vdd": 1.2,
    "g0": 6.6,  # S21 of 16.0 dB at the best code
    "q0": 3.0,  # S22 over the calibrated codes needs a loaded Q near 2.4
    "c0": TANK_C,
    "cfix": TANK_C - 8 * LSB,  # moved per case by tuned()
    "cb0": LSB,
    "cb1": 2 * LSB,
    "cb2": 4 * LSB,
    "cb3": 8 * LSB,
    "gsw": 0.006,  # unit switch on-Q of 27 against the tank's loaded Q of 3
    "asat": 0.85,  # with prapp, OP1dB 5.0 dBm and 0.59 dB compression at the tone
    "prapp": 1.5,
    "ktank": 1.5,  # tap of about 110 ohm at T into 50 ohm
    "tauenv": 0.39e-9,  # Q0 / (pi f0)
    "vdet0": 0.12,
    "kdet": 0.28,  # detector scale of about 280 mV per volt at T
    "kdet2": 0.05,
    "taudet": 10e-9,  # 21 kohm bleed on 0.5 pF
    "vrst": 0.1,  # reset holds D near 0.1 V
    "taurst": 2e-9,
    "csamp": 1e-12,  # CA and CB
    "ron": 3e3,  # XSA and XSB
    "roff": 1e9,
    "voff": 0.0,  # set per case
    "vwidth": 0.1e-3,
    "s11a": -13.1,
    "s11b": 0.0,
    "r22": 0.75,  # S22 of -17 dB at the best code
    "q22": 3.0,
    "c22": TANK_C,
}

OFFSETS = (-3e-3, 0.0, 3e-3)
COMPRESSED_PEAK = 8
COMPRESSED_OFFSETS = (-3e-3, 3e-3)
# the search may leave any code this close to the peak
CODE_LIMIT = 2
DONE_LIMIT_US = 2.0


def tuned(params, peak):
    """The parameters with the gain's peak moved onto a code by c0.

    The switch loss tilts the gain toward low codes, so c0 sits a little above
    C(peak), where the slope of |1 + j q0 (C/c0 - 1) + gsw code| in code is zero.
    """
    q0, gsw, cfix = params["q0"], params["gsw"], params["cfix"]
    lsb = params["cb0"]
    cap = cfix + lsb * peak
    # q0^2 lsb cap u^2 - q0^2 lsb u + gsw (1 + gsw peak) = 0 in u = 1 / c0
    a = q0 ** 2 * lsb * cap
    b = -q0 ** 2 * lsb
    c = gsw * (1 + gsw * peak)
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return dict(params, c0=1 / u, c22=1 / u)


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
