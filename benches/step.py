from common import CLOCK_PERIOD, CODE_NODES, ac_gain_sweep, code_at, corner, figure, search_run

EQUAL_DB = 0.05
ENABLE = 100e-9
# CLK rises 6.25 ns after EN, and the first read comes 10 cycles later
FIRST_READ = ENABLE + 6.25e-9 + 10 * CLOCK_PERIOD
STOP = FIRST_READ + 50e-9

setting = corner()
vdd = setting["vdd"]

# first step compares codes 7 and 8, the second step starts from 3 or 11
data = search_run(setting, "step", STOP, CODE_NODES)
code = code_at(data, len(data["time"]) - 1, vdd)
if code not in (3, 11):
    raise SystemExit(f"code {code} at {STOP * 1e6:.3f} us is not the start of a second step")
moved_up = code == 11

gains = ac_gain_sweep(setting, "step_codes", vdd, codes=(7, 8))
difference = gains[8] - gains[7]
print(f"# S21(8) - S21(7) = {difference:.3f} dB, search moved {'up' if moved_up else 'down'}")
right = abs(difference) < EQUAL_DB or (difference > 0) == moved_up
figure("right", 1 if right else 0)
