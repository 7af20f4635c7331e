import numpy as np

from common import ac_gain_sweep, corner, figure, fixture, run, tone_source
from meas import sparam, wrdata

SETTLE = 5e-9
SPAN = 20e-9

setting = corner()
vdd = setting["vdd"]

gains = ac_gain_sweep(setting, "supply_codes", vdd)
best = sparam.best([gains[code] for code in sorted(gains)])

deck = [fixture("parlo supply: VDD current with the tone applied", setting, tone_source(), best),
        ".control\nsave i(vdd)\n",
        f"tran 5p {SETTLE + SPAN} 0 5p\nset wr_singlescale\nset wr_vecnames\n",
        "wrdata supply.txt i(vdd)\n.endc\n.end\n"]
run(setting, "supply", "".join(deck))
data = wrdata.read(setting["dir"] / "supply.txt", ["i(vdd)"])
time, current = data["time"], -data["i(vdd)"]
window = time >= SETTLE
# time average over the window, the steps are not uniform
average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
figure("idd_ma", 1e3 * average)
