from common import CODES, PORTS, code_alters, corner, figure, fixture, run
from meas import sparam

setting = corner()
vdd = setting["vdd"]

lines = [fixture("parlo stab: two-port from 0.1 to 20 GHz at every bank code", setting, PORTS),
         ".control\n"]
for code in CODES:
    lines.append(code_alters(code, vdd) + "\n")
    lines.append("sp lin 200 1e8 2e10\nlet Rbase = 50\n")
    lines.append(f"wrs2p code{code}.s2p\n")
lines.append(".endc\n.end\n")
run(setting, "stab", "".join(lines))

worst = {code: sparam.mu_min(sparam.read(setting["dir"] / f"code{code}.s2p"), 1e8, 2e10)
         for code in CODES}
for code in CODES:
    print(f"# code {code:2d}  mu_min {worst[code]:.3f}")
figure("mu_min", min(worst.values()))
