import os
import re
import sys
from pathlib import Path

import numpy as np

from common import (DUT, F0, IDLE_LOGIC, NEAR_DB, TONE_DBM, ac_gain_sweep, code_sources,
                    corner, figure, preamble, run, source_emf, supplies)
from meas import compression, sparam, tone, wrdata

INPUTS_DBM = [-30, -20, -17, -15, -13, -12, -11, -10, -8]
NEAR_INPUTS_DBM = [-30, -16, -14, -12, -10]
STOP = 8e-9
WINDOW = 8 / F0

setting = corner()
vdd = setting["vdd"]

gains = ac_gain_sweep(setting, "comp_codes", vdd)
best = sparam.best([gains[code] for code in sorted(gains)])
print(f"# best code {best}")

# POWER SWEEP
names = ["v(rfout)", "v(x1.t)", "v(x1.xout.d)", "v(x1.d1)", "v(x1.xin.x)",
         "v(x1.xbank.n0)", "v(x1.xbank.n1)", "v(x1.xbank.n2)", "v(x1.xbank.n3)"]


def tone_run(code, level, run_setting=setting, tag=""):
    name = f"comp{tag}_c{code}_{-level}"
    deck = [preamble(f"parlo comp: single tone at {level} dBm, code {code}", run_setting),
            supplies(vdd), code_sources(code, vdd), f"Ven en 0 {vdd}\n",
            IDLE_LOGIC,
            f"Vs src 0 dc 0 sin(0 {source_emf(level):.6g} {F0} 0.5n)\nRs src rfin 50\nRl rfout 0 50\n",
            DUT,
            ".control\nsave " + " ".join(names) + "\n",
            f"tran 5p {STOP} 0 5p\nset wr_singlescale\nset wr_vecnames\n",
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
        t, d, d1, x = data["v(x1.t)"], data["v(x1.xout.d)"], data["v(x1.d1)"], data["v(x1.xin.x)"]
        window = time >= STOP - WINDOW
        stress = {"M2c": np.max((t - d)[window]), "M2": np.max(d[window]),
                  "M1c": np.max((d1 - x)[window]), "M1": np.max(x[window])}
        for bit in range(4):
            stress[f"S{bit}"] = np.max(data[f"v(x1.xbank.n{bit})"][window])
        for device, value in stress.items():
            print(f"# peak Vds {device} {value:.3f} V")

# EVERY CODE THE SEARCH MAY LEAVE
near = [code for code in sorted(gains) if gains[best] - gains[code] <= NEAR_DB]
worst = compression.comp_at_pout(INPUTS_DBM, outputs, 0.0)
for code in near:
    if code == best:
        continue
    levels = [tone_run(code, level) for level in NEAR_INPUTS_DBM]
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
        crossed_outputs = [output_dbm(tone_run(crossed_best, level, crossed, "_bcs"))
                           for level in INPUTS_DBM]
    elif len(re.findall(r"^\.lib \S+/corner(?:RES|CAP|HBT)\.lib \w+_bcs$", header, re.MULTILINE)) == 3:
        crossed_outputs = outputs
    else:
        sys.exit("slow corner with passives at neither wcs nor bcs")
    figure("comp_bcs_db", compression.comp_at_pout(INPUTS_DBM, crossed_outputs, 0.0))
    figure("op1db_bcs_dbm", compression.op1db(INPUTS_DBM, crossed_outputs))
