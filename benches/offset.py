from pathlib import Path

from common import corner, decision_offset, figure
from meas import wiring

setting = corner()
found = decision_offset(setting)
print(f"# T peak {found['tone']:.3f} V, held VA {found['held_a']:.4f} V, VB {found['held_b']:.4f} V")
print(f"# flip point found to {1e3 * found['bracket']:.4f} mV in {found['trials']} trials, "
      "its bracket from both latch states")
figure("flip_mv", 1e3 * found["flip"])
figure("residual_mv", 1e3 * found["residual"])
figure("signed_mv", 1e3 * found["signed"])
figure("offset_mv", 1e3 * abs(found["signed"]))
# AT THE BRACKET'S ENDS
# CMP settled after CCLK rose, the largest swing of the held VB - VA while CCLK is high, and
# what is left of it once the comparator has reset
figure("decision_ns", 1e9 * found["settle"])
figure("kick_peak_mv", 1e3 * found["kick"])
figure("kick_mv", 1e3 * found["shift"])

# WIRING OF THE COMPARATOR'S INNER PAIRS
# A schematic comparator has none, so the figures are left out there and a row on them fails.
try:
    farads = wiring.net_capacitance(Path(setting["netlist"]).read_text(), "comparator", ["x", "y", "oa", "ob"])
except ValueError as error:
    print(f"# comparator wiring not read: {error}")
else:
    femto = {net: 1e15 * value for net, value in farads.items()}
    print("# comparator wiring " + ", ".join(f"{net} {value:.3f} fF" for net, value in femto.items()))
    figure("xy_unbalance_ff", abs(femto["x"] - femto["y"]))
    figure("oab_unbalance_ff", abs(femto["oa"] - femto["ob"]))
