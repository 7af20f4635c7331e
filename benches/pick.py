import os

import numpy as np

from common import (CLOCK_PERIOD, DUT, LOOSE_RELTOL, ac_gain_sweep, corner, figure, level_sources, preamble,
                    pwl, run, supplies, tone_source)
from meas import sparam, wrdata

START = 20e-9
STEP = 5 * CLOCK_PERIOD
HALF = CLOCK_PERIOD / 2
# R4 check: RST and CCLK edges moved against SA and SB (make timing-shift)
SHIFT = float(os.environ.get("PICK_SHIFT_PS", "0")) * 1e-12


def step_events(start, low, high):
    """One compare step as the logic drives it: (time, code, RST, SA, SB, CCLK) per edge."""
    return [
        (start, low, 1, 1, 0, 0),                      # falling, cycle 0
        (start + HALF, low, 0, 1, 0, 0),               # rising, cycle 1
        (start + HALF + CLOCK_PERIOD, low, 0, 0, 0, 0),  # rising, cycle 2
        (start + 2 * CLOCK_PERIOD, high, 1, 0, 1, 0),  # falling, cycle 2
        (start + HALF + 2 * CLOCK_PERIOD, high, 0, 0, 1, 0),
        (start + HALF + 3 * CLOCK_PERIOD, high, 0, 0, 0, 0),
        (start + 4 * CLOCK_PERIOD, high, 0, 0, 0, 1),  # falling, cycle 4
        (start + HALF + 4 * CLOCK_PERIOD, high, 0, 0, 0, 0),  # rising, CMP read
    ]


setting = corner()
vdd = setting["vdd"]

gains = ac_gain_sweep(setting, "pick_codes", vdd)
best = sparam.best([gains[code] for code in sorted(gains)])
pairs = [(best - 3, best - 2), (best + 2, best + 3)]
inside = [(low, high) for low, high in pairs if low >= 0 and high <= 15]
print(f"# RST and CCLK shifted {SHIFT * 1e12:.0f} ps")
print(f"# best code {best}, pairs {pairs}, inside 0..15: {inside}")
if not inside:
    figure("right", 0)
    raise SystemExit("no pick pair lies inside 0..15")

# SEQUENCE
events = [(0.0, best, 0, 0, 0, 0)]
reads = []
for index, (low, high) in enumerate(inside):
    start = START + index * STEP
    events += step_events(start, low, high)
    reads.append(start + 4 * CLOCK_PERIOD + HALF)
stop = reads[-1] + 2e-9

lines = [preamble("parlo pick: single compare steps with the tone applied", setting, LOOSE_RELTOL),
         supplies(vdd), tone_source(), f"Ven en 0 {vdd}\n"]
for bit in range(4):
    lines.append(pwl(f"b{bit}", f"b{bit}", [(t, (code >> bit) & 1) for t, code, *_ in events], vdd))
for column, name in enumerate(["rst", "sa", "sb", "cclk"], start=2):
    shift = SHIFT if name in ("rst", "cclk") else 0.0
    lines.append(pwl(name, name, [(max(0.0, event[0] + shift), event[column]) for event in events],
                     vdd))
names = ["v(cmp)", "v(x1.xcore.va)", "v(x1.xcore.vb)"]
lines += [level_sources(7, vdd), DUT, ".control\nsave " + " ".join(names) + "\n",
          f"tran 10p {stop:.6e} 0 10p\nset wr_singlescale\nset wr_vecnames\n",
          "wrdata pick.txt " + " ".join(names) + "\n.endc\n.end\n"]
run(setting, "pick", "".join(lines))
data = wrdata.read(setting["dir"] / "pick.txt", names)
time = data["time"]

# JUDGE EACH PAIR
right = 0
margins = []
for (low, high), read in zip(inside, reads):
    before_clock = np.searchsorted(time, read - HALF - 0.5e-9)
    at_read = np.searchsorted(time, read - 0.5e-9)
    held = data["v(x1.xcore.vb)"][before_clock] - data["v(x1.xcore.va)"][before_clock]
    picked_high = data["v(cmp)"][at_read] > vdd / 2
    high_larger = gains[high] > gains[low]
    margin = held if high_larger else -held
    margins.append(1e3 * margin)
    right += int(picked_high == high_larger)
    print(f"# pair ({low}, {high}): S21 {gains[low]:.2f} / {gains[high]:.2f} dB, "
          f"VB - VA {1e3 * held:.2f} mV, CMP {int(picked_high)}")
figure("right", right)
figure("margin_mv", min(margins))
