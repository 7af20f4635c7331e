import math
import re


from common import (BAND, CODES, EDGE, F0, LEVELS, LOOSE_RELTOL, NEAR_DB, PORTS, TONE_DBM, code_alters,
                    corner, figure, fixture, level_alters, run, tone_source)
from meas import compression, sparam, tone, wrdata

# COMPRESSION AT THE RATED OUTPUT
# Level k is rated for 0 - 2 (7 - k) dBm, which its gain reaches near the same input at
# every level, so three inputs a level bracket it. 4 ns at 10 ps, as the model bench's
# length and comp's step on the codes near the best.
INPUTS_DBM = [-30, -16, -12]
STOP = 4e-9
STEP = 10e-12
WINDOW = 4 / F0

# LEVEL CHANGE AT TT
# Level 7 to 0 at SWITCH_DOWN and back at SWITCH_UP, the tone applied throughout; the
# amplitude is read over four cycles 100 ns after each edge and at the end of each span.
# The end of a span is 130 ns after its edge, where the output is still settling, so the
# figure is not the error against the settled amplitude.
SWITCH_DOWN = 10e-9
SWITCH_UP = 140e-9
CHANGE_STOP = 270e-9
SETTLE = 100e-9
CHANGE_STEP = 25e-12


def rated_dbm(level):
    return -2.0 * (7 - level)


setting = corner()
vdd = setting["vdd"]

# TWO-PORT AT EVERY LEVEL
# Level 7 at every code sets the calibrated code and its window. The other levels run on
# the window and two codes either side, where their own best codes lie.
def two_port(levels, codes, name):
    lines = [fixture(f"parlo levels: two-port at levels {min(levels)} to {max(levels)}", setting, PORTS), ".control\n"]
    for level in levels:
        lines.append(level_alters(level, vdd) + "\n")
        lines.append("op\nlet idd = -i(vdd)\n" f'echo "level {level} idd $&idd"\n')
        for code in codes:
            lines.append(code_alters(code, vdd) + "\n")
            lines.append(f"sp lin 9 {BAND[0]} {BAND[1]}\nlet Rbase = 50\nwrs2p level{level}_code{code}.s2p\n")
    lines.append(".endc\n.end\n")
    log = run(setting, name, "".join(lines))
    for level, value in re.findall(r"^level (\d) idd (\S+)", log, re.MULTILINE):
        current[int(level)] = float(value)
    for level in levels:
        for code in codes:
            network = sparam.read(setting["dir"] / f"level{level}_code{code}.s2p")
            gain[level, code] = sparam.s_db(network, "S21", F0)
            s11[level, code] = sparam.worst_db(network, "S11", *BAND)
            s22[level, code] = sparam.worst_db(network, "S22", *BAND)


current, gain, s11, s22 = {}, {}, {}, {}
two_port([7], CODES, "levels_full")
calibrated = sparam.best([gain[7, code] for code in CODES])
window = [code for code in CODES if gain[7, calibrated] - gain[7, code] <= NEAR_DB]
nearby = [code for code in CODES if min(window) - 2 <= code <= max(window) + 2]
two_port(LEVELS[:-1], nearby, "levels_lower")
if sorted(current) != list(LEVELS):
    raise SystemExit(f"supply current read at levels {sorted(current)}")

# EACH LEVEL'S OWN BEST CODE
best = {7: calibrated}
for level in LEVELS[:-1]:
    best[level] = max(nearby, key=lambda code: gain[level, code])
    if best[level] in (nearby[0], nearby[-1]) and best[level] not in (CODES[0], CODES[-1]):
        raise SystemExit(f"level {level} peaks at code {best[level]}, the edge of the codes run")
print(f"# level 7: best code {calibrated}, codes within {NEAR_DB} dB {window}")
for level in LEVELS:
    print(f"# level {level}: S21 {gain[level, best[level]]:6.2f} dB at its best code {best[level]},"
          f" {gain[level, calibrated]:6.2f} dB at code {calibrated};"
          f" worst over the window S11 {max(s11[level, code] for code in window):6.2f},"
          f" S22 {max(s22[level, code] for code in window):6.2f} dB; supply {1e3 * current[level]:.2f} mA")

steps = [gain[level + 1, calibrated] - gain[level, calibrated] for level in LEVELS[:-1]]
loss = [gain[level, best[level]] - gain[level, calibrated] for level in LEVELS]
reflected = [s11[level, code] for level in LEVELS for code in set(window) | {best[level]}]
output_match = [s22[level, code] for level in LEVELS for code in set(window) | {best[level]}]

# COMPRESSION
worst_compression = 0.0
for level in LEVELS:
    outputs = []
    for dbm in INPUTS_DBM:
        name = f"levels_l{level}_{-dbm}"
        names = ["v(rfout)"]
        deck = [fixture(f"parlo levels: single tone at {dbm} dBm, level {level}", setting,
                        tone_source(dbm), calibrated, LOOSE_RELTOL),
                ".control\n" + level_alters(level, vdd) + "\nsave v(rfout)\n",
                f"tran {STEP:.6e} {STOP} 0 {STEP:.6e}\nset wr_singlescale\nset wr_vecnames\n",
                f"wrdata {name}.txt v(rfout)\n.endc\n.end\n"]
        run(setting, name, "".join(deck))
        data = wrdata.read(setting["dir"] / f"{name}.txt", names)
        outputs.append(tone.dbm(tone.amplitude(data["time"], data["v(rfout)"], F0, STOP - WINDOW, STOP)))
    compressed = compression.comp_at_pout(INPUTS_DBM, outputs, rated_dbm(level))
    print(f"# level {level}: outputs {', '.join(f'{value:.2f}' for value in outputs)} dBm,"
          f" compression {compressed:.3f} dB at {rated_dbm(level):.0f} dBm")
    worst_compression = max(worst_compression, compressed)

figure("step_min_db", min(steps))
figure("step_max_db", max(steps))
figure("comp_max_db", worst_compression)
figure("s11_max_db", max(reflected))
figure("s22_max_db", max(output_match))
figure("loss_max_db", max(loss))
for level in LEVELS:
    figure(f"idd_level{level}_ma", 1e3 * current[level])

# LEVEL CHANGE
if setting["name"] == "tt":
    points = [(0, 7), (SWITCH_DOWN, 0), (SWITCH_UP, 7)]
    name = "levels_change"
    deck = [fixture("parlo levels: level 7 to 0 and back, tone applied", setting, tone_source(TONE_DBM),
                    calibrated, LOOSE_RELTOL, levels=points),
            ".control\nsave v(rfout)\nset xtrtol=7\n",
            f"tran {CHANGE_STEP:.6e} {CHANGE_STOP} 0 {CHANGE_STEP:.6e}\nset wr_singlescale\nset wr_vecnames\n",
            f"wrdata {name}.txt v(rfout)\n.endc\n.end\n"]
    run(setting, name, "".join(deck))
    data = wrdata.read(setting["dir"] / f"{name}.txt", ["v(rfout)"])
    time, out = data["time"], data["v(rfout)"]

    def amplitude(at):
        return tone.amplitude(time, out, F0, at - 4 / F0, at)

    errors = []
    for edge, end in ((SWITCH_DOWN, SWITCH_UP), (SWITCH_UP, CHANGE_STOP)):
        error = 20 * math.log10(amplitude(edge + EDGE + SETTLE) / amplitude(end))
        print(f"# level change at {edge * 1e9:.0f} ns: {error:+.3f} dB after 100 ns against the end of its span")
        errors.append(abs(error))
    figure("change_db", max(errors))
