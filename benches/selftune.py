from common import CODE_NODES, ac_gain_sweep, corner, done_and_code, figure, search_run
from meas import sparam

ENABLE = 100e-9
# DONE comes 1.66 us after EN at the worst clock phase
STOP = ENABLE + 1.66e-6 + 50e-9

setting = corner()
vdd = setting["vdd"]

data = search_run(setting, "selftune", STOP, CODE_NODES + ["v(done)"])
done_at, code = done_and_code(data, vdd, STOP)
print(f"# DONE at {done_at * 1e6:.4f} us, code {code}")

gains = ac_gain_sweep(setting, "selftune_codes", vdd)
best = sparam.best([gains[c] for c in sorted(gains)])
print(f"# best code {best}, S21 {gains[best]:.2f} dB; calibrated S21 {gains[code]:.2f} dB")
figure("done_us", (done_at - ENABLE) * 1e6)
figure("code", code)
figure("loss_db", gains[best] - gains[code])
