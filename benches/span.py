from common import CODES, code_alters, corner, figure, fixture, run
from meas import tank, wrdata

setting = corner()
vdd = setting["vdd"]

# IMPEDANCE AT THE TANK, PORTS TERMINATED
ports = "Rs rfin 0 50\nRl rfout 0 50\nIprobe 0 x1.t dc 0 ac 1\n"
lines = [fixture("parlo span: tank resonance at every code", setting, ports),
         ".control\nset wr_singlescale\nset wr_vecnames\n"]
for code in CODES:
    lines.append(code_alters(code, vdd) + "\n")
    lines.append("ac lin 1001 1.2e9 4.2e9\nlet z = mag(v(x1.t))\n")
    lines.append(f"wrdata span{code}.txt z\n")
lines.append(".endc\n.end\n")
run(setting, "span", "".join(lines))

resonance = {}
for code in CODES:
    data = wrdata.read(setting["dir"] / f"span{code}.txt", ["z"])
    try:
        resonance[code] = tank.resonance(data["frequency"], data["z"])
    except ValueError as error:
        raise SystemExit(f"code {code}: {error}")

# STEP BETWEEN ADJACENT CODES
steps = tank.capacitance_steps(resonance)
for code in CODES:
    to_next = ""
    if code in steps:
        shift = (resonance[code] - resonance[code + 1]) / 1e6
        to_next = f"  step to next {100 * steps[code]:5.2f} % ({shift:5.1f} MHz)"
    print(f"# code {code:2d}  resonance {resonance[code] / 1e9:.4f} GHz{to_next}")
smallest, step = tank.smallest_step(steps)
print(f"# smallest step from code {smallest} to {smallest + 1}")

# capacitance goes as 1/f^2 at a fixed coil
up = (resonance[8] / resonance[15]) ** 2 - 1
down = 1 - (resonance[8] / resonance[0]) ** 2
print(f"# span up {100 * up:.1f} %, down {100 * down:.1f} %")
figure("pct", 100 * min(up, down))
figure("min_step_pct", 100 * step)
