import numpy as np

from common import code_alters, corner, figure, fixture, run
from meas import wrdata

CODES = (0, 8, 15)

setting = corner()
vdd = setting["vdd"]

# IMPEDANCE AT THE TANK, PORTS TERMINATED
ports = "Rs rfin 0 50\nRl rfout 0 50\nIprobe 0 x1.t dc 0 ac 1\n"
lines = [fixture("parlo span: tank resonance at codes 0, 8 and 15", setting, ports),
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
    frequency, impedance = data["frequency"], data["z"]
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise SystemExit(f"code {code}: no resonance inside the sweep")
    # parabola through the three points around the peak
    low, mid, high = impedance[peak - 1:peak + 2]
    offset = 0.5 * (low - high) / (low - 2 * mid + high)
    step = frequency[1] - frequency[0]
    resonance[code] = frequency[peak] + offset * step
    print(f"# code {code:2d}  resonance {resonance[code] / 1e9:.4f} GHz")

# capacitance goes as 1/f^2 at a fixed coil
up = (resonance[8] / resonance[15]) ** 2 - 1
down = 1 - (resonance[8] / resonance[0]) ** 2
print(f"# span up {100 * up:.1f} %, down {100 * down:.1f} %")
figure("pct", 100 * min(up, down))
