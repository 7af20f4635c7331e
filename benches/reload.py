from common import CLOCK_PERIOD, CODE_NODES, corner, done_and_code, figure, search_run

ENABLE = 100e-9
# a code away from the search's idle code 8, so a skipped load shows
CODE_IN = 5
# DONE comes 6.5 cycles after EN at the worst clock phase
STOP = ENABLE + 6.5 * CLOCK_PERIOD + 50e-9

setting = corner()
vdd = setting["vdd"]
nodes = CODE_NODES + ["v(done)"]

# WHOLE CIRCUIT, LOAD HIGH BEFORE EN
data = search_run(setting, "reload", STOP, nodes, load=1, code_in=CODE_IN)

done_at, code = done_and_code(data, vdd, STOP)
print(f"# DONE at {done_at * 1e6:.4f} us, code {code}, CODE_IN {CODE_IN}")

figure("done_us", (done_at - ENABLE) * 1e6)
figure("reload_code", code)
figure("reload_ok", 1 if code == CODE_IN else 0)
