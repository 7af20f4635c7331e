import numpy as np

from common import CODE_NODES, ac_gain_sweep, code_at, corner, figure, search_run
from meas import sparam

ENABLE = 100e-9
# DONE comes 1.66 us after EN at the worst clock phase
STOP = ENABLE + 1.66e-6 + 50e-9

setting = corner()
vdd = setting["vdd"]

data = search_run(setting, "selftune", STOP, CODE_NODES + ["v(done)"])
time, done = data["time"], data["v(done)"]
rising = np.nonzero((done[:-1] < vdd / 2) & (done[1:] >= vdd / 2))[0]
if rising.size == 0:
    raise SystemExit(f"DONE never rose within {STOP * 1e6:.2f} us")
first = rising[0] + 1
code = code_at(data, len(time) - 1, vdd)

# the code and DONE move on the same edge, so the code is read 1 ns later
settled = np.searchsorted(time, time[first] + 1e-9)
if code_at(data, settled, vdd) != code:
    raise SystemExit("the code moved after DONE rose")
print(f"# DONE at {time[first] * 1e6:.4f} us, code {code}")

gains = ac_gain_sweep(setting, "selftune_codes", vdd)
best = sparam.best([gains[c] for c in sorted(gains)])
print(f"# best code {best}, S21 {gains[best]:.2f} dB; calibrated S21 {gains[code]:.2f} dB")
figure("done_us", (time[first] - ENABLE) * 1e6)
figure("code", code)
figure("loss_db", gains[best] - gains[code])
