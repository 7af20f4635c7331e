from common import CODES, corner, figure, tank_resonances
from meas import tank

setting = corner()

resonance = tank_resonances(setting, "span", 1001)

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
