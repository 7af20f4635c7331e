from common import corner, decision_offset, figure

setting = corner()
found = decision_offset(setting)
print(f"# T peak {found['tone']:.3f} V, held VA {found['held_a']:.4f} V, VB {found['held_b']:.4f} V")
print(f"# flip point found to {1e3 * found['bracket']:.4f} mV in {found['trials']} trials")
figure("flip_mv", 1e3 * found["flip"])
figure("residual_mv", 1e3 * found["residual"])
figure("signed_mv", 1e3 * found["signed"])
figure("offset_mv", 1e3 * abs(found["signed"]))
