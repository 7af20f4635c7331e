import re

from common import CLOCK_PERIOD, F0, corner, figure, pwl, run, supplies
from meas import offset

HALF = CLOCK_PERIOD / 2
# T level of the calibration tone at the best code (0.745 V at tt), from 90 ohm as the tank's impedance
TONE_PEAK = 0.75
TANK_OHMS = 90
# comparator alone on held levels, before the sampling starts
CCLK_RISE = 2e-9
READ = 5.5e-9
TRIAL_STOP = 6e-9
# one compare step of the calibration with both paths on the same detector output
START = 10e-9
SAMPLED = START + 4 * CLOCK_PERIOD
# A 20 ps step halves the sampling run. It moved both held levels alike by 0.13 mV.
SAMPLING_STEP = 20e-12
SEARCH_MV = 20.0
TRIALS = 11

setting = corner()
vdd = setting["vdd"]

# LOGIC LINES: (time, RST, SA, SB, CCLK)
events = [
    (0.0, 0, 0, 0, 0),
    (CCLK_RISE, 0, 0, 0, 1),
    (START - 4e-9, 0, 0, 0, 0),
    (START, 1, 1, 0, 0),
    (START + HALF, 0, 1, 0, 0),
    (START + HALF + CLOCK_PERIOD, 0, 0, 0, 0),
    (START + 2 * CLOCK_PERIOD, 1, 0, 1, 0),
    (START + HALF + 2 * CLOCK_PERIOD, 0, 0, 1, 0),
    (START + HALF + 3 * CLOCK_PERIOD, 0, 0, 0, 0),
]

lines = [
    "* parlo offset: detector sampling paths and comparator",
    f".include {setting['header']}",
    f".include {setting['netlist']}",
    supplies(vdd),
    f"Ven en_in 0 {vdd}",
    f"Vt tone 0 dc {vdd} sin({vdd} {TONE_PEAK} {F0} 0)",
    f"Rt tone t {TANK_OHMS}",
]
for column, name in enumerate(["rst", "sa", "sb", "cclk"], start=1):
    lines.append(pwl(name, f"{name}_in", [(event[0], event[column]) for event in events], vdd).strip())
lines += [
    # KIT BUFFERS AS IN THE TOP LEVEL
    "XBen en en_in vdd 0 sg13g2_buf_2",
    "XBrst rst rst_in vdd 0 sg13g2_buf_2",
    "XBsa sa sa_in vdd 0 sg13g2_buf_2",
    "XBsb sb sb_in vdd 0 sg13g2_buf_2",
    "XBcclk cclk cclk_in vdd 0 sg13g2_buf_2",
    "",
    # BLOCKS
    "Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias",
    "Xdet vdd 0 t vdb rst sa sb va vb peakdet",
    "Xcmp vdd 0 va vb cclk cmp comparator",
    "Cw_t t 0 30f",
    "Cw_va va 0 5f",
    "Cw_vb vb 0 5f",
    "Cw_vdb vdb 0 10f",
    "",
    # The held levels reach CA and CB only through the operating point of each trial.
    ".param held_a=0.3 held_b=0.3",
    ".ic v(va)={held_a} v(vb)={held_b}",
    "",
    ".control",
    "save v(va) v(vb) v(t) v(cmp)",
    "",
    # SAMPLING RESIDUAL
    f"tran {SAMPLING_STEP:.6e} {SAMPLED:.6e} 0 {SAMPLING_STEP:.6e}",
    f"meas tran sampled_a find v(va) at={SAMPLED - 0.5e-9:.6e}",
    f"meas tran sampled_b find v(vb) at={SAMPLED - 0.5e-9:.6e}",
    f"meas tran tone_high max v(t) from={SAMPLED - 20e-9:.6e} to={SAMPLED:.6e}",
    f"meas tran tone_low min v(t) from={SAMPLED - 20e-9:.6e} to={SAMPLED:.6e}",
    'echo "residual $&sampled_a $&sampled_b"',
    "let tone = (tone_high - tone_low) / 2",
    'echo "tone $&tone"',
    "let common_level = 0.5 * (sampled_a + sampled_b)",
    'set common = "$&common_level"',
    "",
    # FLIP POINT, BISECTION ON VB - VA
    f"set lower = {-SEARCH_MV * 1e-3}",
    f"set upper = {SEARCH_MV * 1e-3}",
    f"repeat {TRIALS}",
    "  let level = 0.5 * ($lower + $upper)",
    "  let level_a = $common - 0.5 * level",
    "  let level_b = $common + 0.5 * level",
    '  set trial = "$&level"',
    "  alterparam held_a = $&level_a",
    "  alterparam held_b = $&level_b",
    "  reset",
    f"  tran 10p {TRIAL_STOP:.6e} 0 10p",
    f"  meas tran decided find v(cmp) at={READ:.6e}",
    '  echo "trial $trial $&decided"',
    f"  if decided > {vdd / 2}",
    "    set upper = $trial",
    "  else",
    "    set lower = $trial",
    "  end",
    "end",
    ".endc",
    ".end",
    "",
]
log = run(setting, "offset", "\n".join(lines))

held_a, held_b, trials = offset.read_log(log, vdd)
flip, bracket = offset.flip_point(trials)
residual = held_b - held_a
signed = offset.input_offset(flip, residual)
tone = re.search(r"^tone (\S+)", log, re.MULTILINE)
if tone is None:
    raise SystemExit("the tone amplitude at T was not printed")
print(f"# T peak {float(tone.group(1)):.3f} V, held VA {held_a:.4f} V, VB {held_b:.4f} V")
print(f"# flip point found to {1e3 * bracket:.4f} mV in {len(trials)} trials")
figure("flip_mv", 1e3 * flip)
figure("residual_mv", 1e3 * residual)
figure("signed_mv", 1e3 * signed)
figure("offset_mv", 1e3 * abs(signed))
