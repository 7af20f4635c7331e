import re

from common import BAND, CODES, F0, NEAR_DB, PORTS, code_alters, corner, figure, fixture, run
from meas import sparam

setting = corner()
vdd = setting["vdd"]

# SWEEP EVERY CODE
lines = [fixture("parlo sparam: two-port at every bank code", setting, PORTS), ".control\n"]

# gm of M2 at the operating point, every slice on, for the record of the gain budget
slices = ["xm2f"] + [f"xm2_{k}" for k in range(7)]
gm = " + ".join(f"@n.x1.xcore.xout.{name}.nsg13_lv_nmos[gm]" for name in slices)
lines.append(f"op\nlet gm2 = {gm}\necho \"gm2 $&gm2\"\n")
for code in CODES:
    lines.append(code_alters(code, vdd) + "\n")
    lines.append("sp lin 61 2.3e9 2.6e9\nlet Rbase = 50\n")
    lines.append(f"wrs2p code{code}.s2p\n")
lines.append(".endc\n.end\n")
log = run(setting, "sparam", "".join(lines))
gm2 = re.search(r"^gm2 (\S+)", log, re.MULTILINE)
if gm2 is None:
    raise SystemExit("gm of M2 was not printed")
print(f"# gm of M2 {1e3 * float(gm2.group(1)):.1f} mS")

networks = {code: sparam.read(setting["dir"] / f"code{code}.s2p") for code in CODES}
gain = {code: sparam.s_db(networks[code], "S21", F0) for code in CODES}
s11 = {code: sparam.worst_db(networks[code], "S11", *BAND) for code in CODES}
s22 = {code: sparam.worst_db(networks[code], "S22", *BAND) for code in CODES}
for code in CODES:
    print(f"# code {code:2d}  S21 {gain[code]:6.2f} dB  S11 {s11[code]:6.2f} dB  S22 {s22[code]:6.2f} dB")

# BEST CODE
best = sparam.best([gain[code] for code in CODES])
figure("best_code", best)
figure("s21_db", gain[best])
figure("s11_db", s11[best])
figure("s22_db", s22[best])

# NEIGHBOURS, WORST OF THE TWO THAT EXIST
neighbours = [code for code in (best - 1, best + 1) if code in gain]
figure("s22_neighbour_db", max(s22[code] for code in neighbours))

# EVERY CODE THE SEARCH MAY LEAVE
near = [code for code in CODES if gain[best] - gain[code] <= NEAR_DB]
print(f"# codes within {NEAR_DB} dB of the best: {near}")
figure("s21_near_db", min(gain[code] for code in near))
figure("s11_near_db", max(s11[code] for code in near))
figure("s22_near_db", max(s22[code] for code in near))
