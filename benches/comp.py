import os
import re
import sys
from pathlib import Path

import numpy as np

from common import (F0, LOOSE_RELTOL, NEAR_DB, TONE_DBM, ac_gain_sweep, corner, figure, fixture,
                    run, tone_source)
from meas import compression, sparam, tone, wrdata

INPUTS_DBM = [-30, -20, -17, -15, -13, -12, -11, -10, -8, -6, -4]
NEAR_INPUTS_DBM = [-30, -16, -14, -12, -10]
STOP = 8e-9
WINDOW = 8 / F0
STEP = 5e-12
# The codes near the best feed only the worst compression at 0 dBm, which a 10 ps
# step moved by 0.01 dB at most. OP1dB and the tone's compression moved by up to
# 0.05 dB at ss_cold, so the best code keeps 5 ps.
NEAR_STEP = 10e-12

setting = corner()
vdd = setting["vdd"]

gains = ac_gain_sweep(setting, "comp_codes", vdd)
best = sparam.best([gains[code] for code in sorted(gains)])
print(f"# best code {best}")

# POWER SWEEP
# saved at the tone's level on the best code alone
stress_nodes = ["v(x1.t)", "v(x1.xcore.xout.df)", "v(x1.d1)", "v(x1.xcore.xin.x)",
                "v(x1.xcore.xbank.n0)", "v(x1.xcore.xbank.n1)", "v(x1.xcore.xbank.n2)", "v(x1.xcore.xbank.n3)"]


def tone_run(code, level, step=STEP, run_setting=setting, tag=""):
    name = f"comp{tag}_c{code}_{-level}"
    names = ["v(rfout)"] + (stress_nodes if code == best and level == TONE_DBM and not tag else [])
    deck = [fixture(f"parlo comp: single tone at {level} dBm, code {code}", run_setting,
                    tone_source(level), code, LOOSE_RELTOL),
            ".control\nsave " + " ".join(names) + "\n",
            f"tran {step:.6e} {STOP} 0 {step:.6e}\nset wr_singlescale\nset wr_vecnames\n",
            f"wrdata {name}.txt " + " ".join(names) + "\n.endc\n.end\n"]
    run(run_setting, name, "".join(deck))
    return wrdata.read(setting["dir"] / f"{name}.txt", names)


def output_dbm(data):
    return tone.dbm(tone.amplitude(data["time"], data["v(rfout)"], F0, STOP - WINDOW, STOP))


outputs = []
stress = {}
for level in INPUTS_DBM:
    data = tone_run(best, level)
    outputs.append(output_dbm(data))
    print(f"# input {level:6.1f} dBm  output {outputs[-1]:6.2f} dBm")

    # drain-source swing of the devices that see the tank
    if level == TONE_DBM:
        time = data["time"]
        t, d, d1, x = data["v(x1.t)"], data["v(x1.xcore.xout.df)"], data["v(x1.d1)"], data["v(x1.xcore.xin.x)"]
        window = time >= STOP - WINDOW
        stress = {"M2c": np.max((t - d)[window]), "M2": np.max(d[window]),
                  "M1c": np.max((d1 - x)[window]), "M1": np.max(x[window])}
        for bit in range(4):
            stress[f"S{bit}"] = np.max(data[f"v(x1.xcore.xbank.n{bit})"][window])
        for device, value in stress.items():
            print(f"# peak Vds {device} {value:.3f} V")

# EVERY CODE THE SEARCH MAY LEAVE
near = [code for code in sorted(gains) if gains[best] - gains[code] <= NEAR_DB]
worst = compression.comp_at_pout(INPUTS_DBM, outputs, 0.0)
for code in near:
    if code == best:
        continue
    levels = [tone_run(code, level, NEAR_STEP) for level in NEAR_INPUTS_DBM]
    near_outputs = [output_dbm(data) for data in levels]
    compressed = compression.comp_at_pout(NEAR_INPUTS_DBM, near_outputs, 0.0)
    print(f"# code {code}: compression at 0 dBm {compressed:.3f} dB")
    worst = max(worst, compressed)

figure("comp_db", compression.comp_at_pout(INPUTS_DBM, outputs, 0.0))
figure("op1db_dbm", compression.op1db(INPUTS_DBM, outputs))
figure("tone_comp_db", compression.comp_at_pin(INPUTS_DBM, outputs, TONE_DBM))
figure("vds_peak_v", max(stress.values()))
figure("comp_near_db", worst)

# SLOW CORNERS WITH THE PASSIVES AT BCS
# The locked slow corners hold the cmim at wcs. With the cmim at bcs the match
# capacitors shrink and the load at T rises, so the sweep is repeated there with
# the kit's bcs sections of res, cap and hbt in place of wcs.
if os.environ.get("SIGNOFF_PROCESS") == "ss":
    header = Path(setting["header"]).read_text()
    passives = re.compile(r"^(\.lib \S+/corner(?:RES|CAP|HBT)\.lib \w+)_wcs$", re.MULTILINE)
    if len(passives.findall(header)) == 3:
        crossed_header = setting["dir"] / "header_bcs.spice"
        crossed_header.write_text(passives.sub(r"\1_bcs", header))
        crossed = dict(setting, header=str(crossed_header))
        crossed_gains = ac_gain_sweep(crossed, "comp_bcs_codes", vdd)
        crossed_best = sparam.best([crossed_gains[code] for code in sorted(crossed_gains)])
        print(f"# passives at bcs: best code {crossed_best}")
        crossed_outputs = [output_dbm(tone_run(crossed_best, level, run_setting=crossed, tag="_bcs"))
                           for level in INPUTS_DBM]
    elif len(re.findall(r"^\.lib \S+/corner(?:RES|CAP|HBT)\.lib \w+_bcs$", header, re.MULTILINE)) == 3:
        crossed_outputs = outputs
    else:
        sys.exit("slow corner with passives at neither wcs nor bcs")
    figure("comp_bcs_db", compression.comp_at_pout(INPUTS_DBM, crossed_outputs, 0.0))
    figure("op1db_bcs_dbm", compression.op1db(INPUTS_DBM, crossed_outputs))
