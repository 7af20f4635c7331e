# Parlo

Parlo is a self-tuning 2.4 GHz transmit driver for a wearable radio SoC on IHP SG13G2. It gives 14.0 to 15.7 dB of gain from 50 ohm into 50 ohm across 2.40 to 2.48 GHz on the extracted IP and reaches 0 dBm with at most 0.50 dB of compression at every corner (run 5b7528e). Its second stage is built as eight slices, so PWR[2:0] sets eight output levels 2 dB apart and the supply current falls with the level. After enable it retunes its own output tank with a 4-bit capacitor bank, so the spread of the coils and capacitors costs no gain. The calibration is its own: a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog, done within 2 us of enable. A stored code can be reloaded instead, in 0.35 us and without a tone. The datasheet is doc/datasheet.md.

```
            Lg      Ls                       Lt (to VDD)
RFIN --||--coil--+  coil                   +--coil--+            Cs
                 |   |                     |        |      +----||----+---- RFOUT
              instage (M1, M1c, Cx,   outstage (8 slices) --T          |
              L1 damped by R1 and Mr) -->                   |          = Cp
                                                            |          |
                                         capbank B[3:0] ----+--> peakdet --VA,VB--> comparator --CMP--> cal_search
IREF --> bias (replicas, EN) --> VG1 VC1 VG2 VC2 VDB          ^ RST SA SB      ^ CCLK              |  CLK EN RSTN LOAD CODE_IN PWR
                                                              +----------------+-------------------+  CODE, DONE, slice controls S0 to S6
```

The circuit is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd (ip/, one block a file). The coils are lumped models with a Q of 8 (ip/coil.sp) and stay outside the drawn blocks. The output match is a capacitive tap: Cs in series and Cp from RFOUT to VSS set the load at T near 110 ohm, and because both are cmims their ratio holds that load within about 5% over the cmim corners. Every digital line into the analog blocks passes through a kit sg13g2_buf_2. The search logic (rtl/cal_search.sv) runs inside ngspice through d_cosim and Icarus.

Every analog block is drawn, from the kit's PCells by one short KLayout script a block (layout/bias.py, instage.py, core.py for the output stage and the bank, peakdet.py, comparator.py), with the matching each needs: the comparator's input pair in common centroid with dummies and its latch mirrored about one axis, the sampling capacitors interleaved between dummies and shields, the mirrors interdigitated, and every long resistor folded. signoff/core.toml judges their DRC, LVS and extraction and holds one row of the project's own on each block alone. signoff/parlo.toml simulates every row on the extracted blocks, wired by ip/parlo.sp with the kit buffers, the coils and the straps between the blocks as capacitors.

layout/top.py assembles the six blocks and 16 kit buffers into one top cell, parlo_core (ip/parlo_core.sp), of 488.7 x 165.6 um, with straight straps and a pin on the cell's edge for every port and coil terminal. T is one wide TopMetal2 strap from Cs across the bank to the right edge, with a short branch to the detector. signoff/top.toml judges the top cell's DRC, LVS, extraction and LEF abstract (Magic's, `make lef`, not committed), and holds S21 and the best code on the whole extracted top cell with its coils. ip/parlo.sp wraps the top cell with the coils, and with the straps as capacitors (straps=1) where the blocks are simulated apart.

The extracted netlist that the benches simulate is Magic's, with the gate fingers of each transistor joined into one device (layout/join_fingers.py), because Magic's own, with one device a finger, costs about nine times the CPU time (doc/verification.md, Run time). Magic writes pre_layout=0 on every MOS, which drops the kit's own estimate of the capacitance between the gate and the source and drain contacts (lov and dlq in the model card), while its extraction supplies about a twentieth of it (0.006 fF per um of width against the model's 0.13 fF per um on each side). The joined netlist therefore carries pre_layout=1 on every device, so that the kit's estimate stands and Magic's wiring comes on top. The schematic keeps the kit's default, and the two views differ only by wiring.

| block | size (um), run 5b7528e | layout |
|---|---|---|
| bias | 57.7 x 61.7 | ![bias](doc/layout_bias.png) |
| instage | 164.0 x 67.2 | ![instage](doc/layout_instage.png) |
| outstage | 190.25 x 80.2 | ![outstage](doc/layout_outstage.png) |
| capbank | 118.5 x 95.9 | ![capbank](doc/layout_capbank.png) |
| peakdet | 137.8 x 54.1 | ![peakdet](doc/layout_peakdet.png) |
| comparator | 69.5 x 52.3 | ![comparator](doc/layout_comparator.png) |
| parlo_core (top cell) | 488.7 x 165.6 | doc/layout_parlo_core.png, in the datasheet |

The comparator's inner nets carry the same wiring on both sides (Magic's extraction of the comparator of commit 95b3e86, unchanged since, sum of every capacitor on the net): X and Y 19.995 and 19.963 fF, OA and OB 18.556 and 18.557 fF. The offset bench prints both differences, and core's rows hold them under 0.18 fF and 0.4 fF, the unbalances that cost 0.25 mV of offset.

## Results

The extracted (ext) figures come from the whole `signoff run` that `.ci/run` made on a clean clone of commit 5b7528e with an empty HOME on 2026-12-21 (run 5b7528e), with every block extracted (capacitance only, joined fingers, pre_layout=1). The straps between the blocks are capacitors in ip/parlo.sp. For T, VC1, VC2, VA and VB they take the top cell's extraction (21.8, 19.8, 23.5, 7.9 and 7.9 fF), and D1, VG1, VG2 and VDB keep estimates of 10 fF. core.toml, parlo.toml and top.toml all ended SIGNOFF PASS in that run. Run 1ad73fc, on the present layout, gave every ext figure of this table to the digits printed, but the decision offset without mismatch at ss_cold, 0.055 mV (Run time, below). The schematic (sch) figures are `signoff sim signoff/parlo.toml ... --schematic --samples 0` with the straps at their first estimates (10 fF each, 5 fF on VA and VB). For the rows that the comparator can move, marked (c), they come from commit 95b3e86, and for the others from commit 9a5c079. Both predate the sliced output stage, the bias's copy of VC2 and Lt of 1.54 nH (1.60 nH then), so the sch columns are of the earlier circuit and were not rerun. Rows marked "own" belong to the project's configuration, and (m) marks rows run on the model.

| figure | unit | tt sch | tt ext | ss_cold sch | ss_cold ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, best code | dB | 15.18 | 14.64 | 15.95 | 15.41 | 14.57 | 14.03 | 16.18 | 15.72 | >= 12 |
| S11, worst 2.40 to 2.48 GHz | dB | -13.28 | -13.71 | -11.79 | -10.67 | -11.87 | -10.77 | -9.23 | -9.88 | <= -8 |
| S22, worst 2.40 to 2.48 GHz | dB | -18.50 | -19.12 | -15.41 | -16.94 | -16.06 | -18.04 | -19.02 | -19.21 | <= -8 |
| S22 at best code +/- 1 (R1) | dB | -12.75 | -13.66 | -11.07 | -11.66 | -11.42 | -12.15 | -13.75 | -14.25 |  |
| best code (P3) |  | 8 | 7 | 5 | 4 | 5 | 4 | 12 | 11 | 4 to 11 (own) |
| S21, worst over codes within 0.5 dB | dB | 14.68 | 14.24 | 15.47 | 15.15 | 14.27 | 13.74 | 15.81 | 15.36 | >= 12 (own) |
| S11, worst over codes within 0.5 dB | dB | -13.27 | -13.70 | -11.79 | -10.67 | -11.86 | -10.77 | -9.22 | -9.87 | <= -8 (own) |
| S22, worst over codes within 0.5 dB | dB | -7.56 | -8.08 | -8.24 | -8.84 | -8.48 | -9.16 | -8.55 | -8.75 | <= -8 (own) |
| compression at 0 dBm out | dB | 0.26 | 0.27 | 0.46 | 0.46 | 0.51 | 0.50 | 0.22 | 0.21 | <= 1 |
| compression, worst over codes within 0.5 dB | dB | 0.30 | 0.29 | 0.52 | 0.50 | 0.54 | 0.55 | 0.23 | 0.22 | <= 1 (own) |
| OP1dB | dBm | 4.54 | 4.49 | 2.66 | 2.72 | 2.35 | 2.38 | 5.67 | 5.65 |  |
| compression at 0 dBm, res and cap at bcs (N3) | dB |  |  | 0.61 | 0.55 | 0.69 | 0.62 |  |  | <= 1 (own) |
| OP1dB, res and cap at bcs (N3) | dBm |  |  | 1.64 | 2.08 | 1.34 | 1.66 |  |  | >= 1.2 (own) |
| compression at the -12 dBm tone (R2) | dB | 0.52 | 0.46 | 1.06 | 0.91 | 0.81 | 0.71 | 0.50 | 0.43 |  |
| peak Vds with the tone (R8) | V | 1.13 | 1.14 | 1.17 | 1.19 | 1.08 | 1.10 | 1.22 | 1.23 |  |
| pick pairs right (c) |  | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | >= 2 |
| pick margin (P1) (c) | mV | 10.79 | 7.54 | 13.90 | 11.25 | 11.81 | 9.49 | 8.32 | 6.14 | >= 5.5 (own) |
| decision offset, no mismatch (c) | mV | 0.009 | 0.077 | 0.011 | 0.056 | 0.010 | 0.070 | 0.005 | 0.098 | <= 3.5 (own) |
| decision offset, worst of 10 seeds (c) | mV |  | 1.76 |  |  |  |  |  |  | <= 3.5 (own) |
| mu, 0.1 to 20 GHz, every code |  | 1.0005 | 1.0005 | 1.0006 | 1.0006 | 1.0006 | 1.0006 | 1.0003 | 1.0003 | >= 1 |
| bank span | % | 39.7 | 33.9 | 40.8 | 35.2 | 40.6 | 35.1 | 38.4 | 32.4 | >= 20 |
| smallest step between codes | % | 4.11 | 3.51 | 4.20 | 3.63 | 4.19 | 3.62 | 4.00 | 3.37 | >= 0 (own) |
| first search step right (c) |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 |
| supply current, tone applied | mA | 18.85 | 18.54 |  |  |  |  |  |  | <= 26 at tt (13 estimate) |
| enable to DONE (c) | us | 1.6004 | 1.6004 |  |  |  |  |  |  | <= 2 |
| calibrated code (c) |  | 8 | 6 |  |  |  |  |  |  |  |
| calibration loss (c) | dB | 0.0000 | 0.0416 |  |  |  |  |  |  | <= 0.5 |
| calibration loss, tone at -18 dBm (m) | dB |  | 0 |  | 0 |  | 0 |  | 0 | <= 0.5 (own) |
| calibration loss, tone at -6 dBm (m) | dB |  | 0 |  | 0 |  | 0 |  | 0 | <= 0.5 (own) |
| enable to DONE, code reloaded | us |  | 0.3504 |  |  |  |  |  |  | <= 0.41 (own) |
| code reloaded right |  |  | 1 |  |  |  |  |  |  | >= 1 (own) |
| level step, smallest | dB |  | 1.89 |  | 1.89 |  | 1.88 |  | 1.84 | >= 1.5 (own) |
| level step, largest | dB |  | 2.10 |  | 2.10 |  | 2.09 |  | 2.09 | <= 2.5 (own) |
| compression at each level's rated output | dB |  | 0.34 |  | 0.53 |  | 0.56 |  | 0.24 | <= 1 (own) |
| S11, worst over levels and calibrated codes | dB |  | -13.70 |  | -10.66 |  | -10.75 |  | -9.87 | <= -8 (own) |
| S22, worst over levels and calibrated codes | dB |  | -8.08 |  | -8.80 |  | -9.07 |  | -8.75 | <= -8 (own) |
| loss at level 7's code, worst level | dB |  | 0 |  | 0 |  | 0 |  | 0 | <= 0.25 (own) |
| quiescent current at level 0 | mA |  | 6.87 |  |  |  |  |  |  | <= 8 at tt (own) |
| level change, output at 100 ns against 130 ns after the edge, not settled | dB |  | 0.082 |  |  |  |  |  |  | <= 1 (own) |

Notes on the figures:
- Run 44a17a6 missed the pick margin at ff_cold (5.46 mV) and OP1dB with bcs passives at ss_hot (1.05 dBm) before the slices' cascode-gate drivers were widened to 1 um a finger of M2 (doc/failures.md). Run 5b7528e meets both, at 6.14 mV (row pick_margin, P1) and 1.66 dBm (row op1db_slow_bcs, N3).
- The best code lies from 4 to 11 at every corner (row best_code, P3). With Lt at 1.54 nH the optimum sits at code 3.8 at ss_hot and 10.9 at ff_cold (the peak of a parabola through the S21 of the best code and its two neighbours, run 5b7528e). The trim counts the drawn wiring at T, 201.7 fF inside the blocks and 22.9 fF of strap.
- S22 over the codes within 0.5 dB of the best is met at every corner, at -8.08 dB at tt the nearest.
- The decision offset is 1.76 mV at worst over the 10 seeds at tt (seed 9, row decision_offset_mismatch). The seeds drew anew when the device list changed. Twice the worst seed plus each corner's offset without mismatch less tt's asks 3.50 to 3.54 mV of pick margin, under the 5.5 mV of the row.
- The tone at -12 dBm sits 0.43 to 0.91 dB into compression at level 7.
- With the logic acting on the whole circuit at tt (selftune), the search held code 6, one under the best code 7, at 14.60 against 14.64 dB (row selftune_loss, 0.0416 dB). The model with the logic acting held the best code at every corner and on each of the 10 seeds (rows cal_loss and cal_loss_mismatch, 0 dB). With the tone at -18 and -6 dBm it held the best code at every corner, on a detector fitted only from 0.6 to 1.05 times T at the bench tone (doc/datasheet.md, Tone level).
- The level rows come from the levels bench (doc/verification.md). Each level's own best code is level 7's at every corner. The quiescent current at tt falls from 15.55 mA at level 7 to 6.87 mA at level 0, and the supply current of 18.54 mA with the tone misses the estimate of 13 mA (a stretch row, which gates nothing).
- The installed signoff writes "configured" in the netlist column of spec/values.csv for every figure of parlo.toml. The cells file of each bench run (build/signoff/parlo/spec/BENCH/CORNER/cells.spice) holds the joined extraction of every block, each headed "extracted by the project", and the ext column is taken from those runs.
- The level change row compares the output 100 ns after each edge with the output 130 ns after it, while the output is still settling. After a step from level 0 to 7 the output lies more than 0.1 dB above its settled amplitude 100 ns after the edge (datasheet, Output level).
- supply, selftune and reload run at tt alone, and the level-0 current and the level change are judged at tt alone, because their rows are held at typical.

### Drawn blocks alone

signoff/core.toml holds rows of the project's own on the drawn blocks alone, simulated on the joined extraction (pre_layout=1) at the four corners, from the same `.ci/run` (run 5b7528e):

| row | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| tank_span | % | 33.7 | 35.0 | 34.9 | 32.2 | >= 20 |
| bias_settle | % | 0.033 | 0.077 | 0.098 | 0.010 | <= 1 |
| instage_s11 | dB | -13.71 | -10.67 | -10.76 | -9.90 | <= -8 |
| systematic_offset | mV | 0.077 | 0.056 | 0.070 | 0.098 | <= 0.5 |
| decision_time | ns | 7.7 | 9.4 | 11.4 | 5.5 | <= 31 |
| decision_kickback | mV | 0.016 | 0.012 | 0.215 | 0.017 | <= 0.5 |
| xy_unbalance | fF | 0.032 | 0.032 | 0.032 | 0.032 | <= 0.18 |
| oab_unbalance | fF | 0.0006 | 0.0006 | 0.0006 | 0.0006 | <= 0.4 |
| detector_gain | mV/% | 4.54 | 4.27 | 4.02 | 4.58 | >= 3.5 |

### Top cell

signoff/top.toml holds two rows of the project's own on the whole top cell, extracted (capacitance only, joined fingers, pre_layout=1), with its coils and without the strap estimates (straps=0), at level 7, from the same `.ci/run` (run 5b7528e):

| row | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| top_s21 | dB | 14.60 | 15.37 | 13.98 | 15.67 | >= 12 |
| top_best_code |  | 7 | 4 | 4 | 11 | 4 to 11 |

The extracted top cell reads 0.04 to 0.05 dB under the blocks with the straps as capacitors (S21 above, run 5b7528e), at the same best codes.

The straps' share of each net between the blocks is the net's capacitance in the top cell less what the blocks' own extractions hold on it, counting every capacitor on the net, to ground and to other nets (`python3 layout/wire_loads.py` on the netlists of run 5b7528e). ip/parlo.sp carries the top cell's figure for T, VC1, VC2, VA and VB, and D1, VG1, VG2 and VDB keep 10 fF. On T the straps now hold 22.9 fF against the 21.8 fF in ip/parlo.sp. The wider cascode-gate drivers put 12.2 fF more on VC2 inside the blocks than in run 44a17a6, and every strap's share is the same.

| net | first estimate (fF) | in ip/parlo.sp (fF) | top cell (fF) | in the blocks (fF) | straps (fF) |
|---|---|---|---|---|---|
| T | 10 | 21.8 | 224.7 | 201.7 | 22.9 |
| D1 | 10 | 10 | 86.6 | 74.7 | 11.9 |
| VG1 | 10 | 10 | 31.7 | 22.4 | 9.4 |
| VG2 | 10 | 10 | 40.1 | 27.8 | 12.3 |
| VC1 | 10 | 19.8 | 80.1 | 60.2 | 19.9 |
| VC2 | 10 | 23.5 | 123.8 | 100.3 | 23.4 |
| VDB | 10 | 10 | 34.7 | 21.0 | 13.7 |
| VA | 5 | 7.9 | 63.9 | 56.0 | 7.9 |
| VB | 5 | 7.9 | 63.8 | 55.9 | 7.9 |

Benches, run times and the model's details are in doc/verification.md.

## Ports

| port | direction | use |
|---|---|---|
| RFIN, RFOUT | in, out | 50 ohm RF ports, DC blocked on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | reference current, 50 uA into the bias block |
| CLK | in | 16 MHz clock |
| RSTN, EN | in | reset, and enable (EN high turns on the stage currents and starts the calibration or the reload. EN low is not a power-down, because two dividers and the IREF sink still draw current) |
| DONE, CODE[3:0] | out | calibration finished, and the bank code it holds |
| LOAD, CODE_IN[3:0] | in | code reload: with LOAD high when EN rises, CODE_IN is applied in place of a search |
| PWR[2:0] | in | output level, 7 the full gain and each level 2 dB under the next |

## Use

The project needs ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and `signoff`, the sign-off command of this workplace, with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python needs the packages of requirements.txt (numpy, scikit-rf, scipy, pytest, PyYAML for the flow's scripts, and matplotlib for the datasheet's curves).

| command | what it does |
|---|---|
| `make selftune` | installs the packages of requirements.txt, then the main job: the whole driver on transistors at typical, tone applied, cal_search acting; prints DONE time, code and calibration loss |
| `make test` | installs the packages of requirements.txt, then unit tests (meas/, model/, layout/, the flow reports and the logic testbench), the build of everything from source (logic, model, layout, joined extraction, the top cell's extraction and LEF abstract), then `signoff run` whole on each configuration in signoff/, whose parlo.toml runs the levels and reload benches with the others |
| `make crossed JOBS=n` | each block's short bench at the crossed corners of benches/crossed.toml, n at a time (not part of CI) |
| `make offset-budget JOBS=n` | the decision offset's one-sigma term of every device of the detector and comparator, then 40 seeds, at typical, n at a time (not part of CI) |
| `make flow` | the logic's routed layout by the stock OpenROAD flow, its DRC and its timing at the slow and fast corners, in build/flow (the flow bench runs the same script) |
| `make timing-shift` | pick at typical with RST and CCLK moved by -200 ps and +200 ps (the R4 check of doc/design_review.rst) |
| `make layout` | the GDS of every block and of the top cell, in build/gds |
| `make top-extract`, `make lef` | the top cell's joined extraction and Magic's LEF abstract of it, in build/joined and build/lef |
| `python3 layout/wire_loads.py` | the straps' share of each net between the blocks, from the top cell's extraction against the blocks' own |
| `make plots` | the layout pictures in doc/ |
| `make model` | the envelope model, compiled by OpenVAF for every simulation ([spice] osdi) |
| `make curves RUN=commit` | the datasheet's curves (doc/curve_*.png) from the bench outputs of the last whole run in build/signoff/parlo |
| `python3 doc/plots.py --run commit --table`, `--levels` | the datasheet's table of rows, or of every output level at every corner, printed from that run (`--spec` for another run's folder) |

What is not met yet, and every part not built yet, is listed in signoff/pending, which CI prints.

## Run time

The last whole `.ci/run` (run 1ad73fc, on a clean clone with an empty HOME) ran on an 8-core AMD EPYC and took 23.3 minutes of wall time and 117.1 CPU minutes (`time`, 114.9 minutes user and 2.2 system). Its circuits are those of run 5b7528e but for the bias block's taller substrate tie and the top cell's VC1 via array (doc/failures.md), and the table of rows that `python3 doc/plots.py --table` prints from it equals the datasheet's table from run 5b7528e but for two figures: the decision offset without mismatch at ss_cold, 0.054828 mV against 0.055828, and the level change, 0.081859 dB against 0.081842. Its benches took the CPU seconds below, by their own `# cpu_s` lines (6259 s in all, 104.3 minutes).

| bench | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | total |
|---|---|---|---|---|---|---|
| sparam | 6 | 7 | 6 | 6 |  | 25 |
| stab | 6 | 8 | 6 | 7 |  | 27 |
| span | 8 | 12 | 10 | 8 |  | 39 |
| supply | 28 |  |  |  |  | 28 |
| comp | 167 | 248 | 239 | 178 |  | 833 |
| pick | 247 | 236 | 264 | 260 |  | 1008 |
| offset | 39 | 40 | 36 | 37 | 331 | 483 |
| step | 334 | 323 | 364 | 317 |  | 1338 |
| selftune | 760 |  |  |  |  | 760 |
| model | 65 | 75 | 69 | 66 | 680 | 955 |
| logic | 9 |  |  |  |  | 9 |
| flow | 130 |  |  |  |  | 130 |
| reload | 234 |  |  |  |  | 234 |
| levels | 149 | 90 | 76 | 76 |  | 390 |
| all benches |  |  |  |  |  | 6259 |

The run stays within the plan's 150 CPU minutes, and its longest bench run, selftune at 760 CPU s, within the 20 minutes of one bench run. A 2-core machine of the same speed, both cores busy throughout, would need about 60 minutes (117.1 CPU minutes over two cores). The times follow the machine: run 56e281e, of the circuits of run 5b7528e on an 8-core 2.0 GHz Xeon, took 239.7 CPU minutes and 1671 CPU s for selftune, over both limits, and no bench has been shortened since.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one block a file, parlo_core.sp (the top cell: the blocks and the kit buffers, with the detector and comparator wired as sense), parlo.sp (the top cell with the coils, and the straps between the blocks as capacitors) and coil.sp |
| rtl/ | cal_search.sv |
| model/ | parlo_env.va (envelope model), run.py (its decks: S21 against code, calibration with cal_search, two tones) and fit.py (its parameters from the transistor runs of the model bench) |
| flow/ | the OpenROAD flow's configuration for cal_search, its SDC and hooks, run.sh and the timing session of one corner |
| layout/ | one drawing script a block (bias.py, instage.py, core.py for the output stage and the bank, peakdet.py, comparator.py) on the primitives of draw.py, top.py (the top cell), join_fingers.py (joined extraction, pre_layout=1), extract.toml and extract_top.toml (Magic's own extraction for it), lef.tcl (Magic's LEF abstract), wire_loads.py, plot.py, and the decks of core's rows (tank.sp, bias_enable.sp, instage_s11.sp, peakdet_gain.sp) |
| benches/ | one command bench for each transistor row, common.py with the fixture they share, top_s21.sp (the top cell's S21 against code), crossed.toml |
| meas/ | measurement scripts: wrdata, Touchstone and mu, tone amplitude, compression, tank, offset, two-tone intercept, wiring capacitance of an extracted net |
| tests/ | pytest, rtl/ (logic testbench), cases/ (own inputs), faults/ (planted patches) |
| signoff/ | parlo.toml, the locked parlo.limits.toml, core.toml, top.toml, pending |
| doc/ | datasheet.md, plots.py (its curves), design_review.rst, verification.md (benches, model, logic, faults, run time), failures.md, attempts/ (the records of the rows out of reach), layout and curve plots |
