# Verification

Parlo is judged by two signoff configurations. signoff/parlo.toml simulates every row on the extracted blocks, wired by ip/parlo.sp with the kit buffers, the coils and the estimated straps, and signoff/core.toml judges the DRC, LVS and extraction of each drawn block and holds one row of the project's own on each block alone. The sign-off figures are in the results table of the README.

## Benches

### Whole circuit

Every row of parlo.toml is measured by a command bench in benches/ (sparam, stab, comp, span, supply, step, selftune, pick, offset, logic, model and flow), which prints its figures and its CPU seconds. mu comes from stab and falls toward 1/|S22| at 0.1 GHz, because Cs blocks the output port there.

The search benches run with `set xtrtol=7`, because any XSPICE device otherwise lowers trtol to 1 for the whole circuit, and with reltol 1e-3 in their own decks against the header's 1e-4. selftune stops 50 ns after the latest possible DONE (1.81 us) and step 50 ns after its first CMP read. comp keeps its 5 ps step at the best code and uses 10 ps on the codes near it. Each bench whose settings changed was run once at tt on the first cut's design, before the output stage and the comparator changed (old: CI run of commit 0d66e3d; new: `signoff sim` at tt on the same design):

| bench | figure | old settings | new settings | CPU s, old to new |
|---|---|---|---|---|
| pick | pair (4, 5), pair (9, 10) | 11.58, -18.37 mV | 11.25, -18.56 mV | about 420 (wall) to 241 |
| selftune | DONE, code, loss | 1.6004 us, 6, 0.0044 dB | 1.6004 us, 6, 0.0044 dB | about 3168 (wall) to 840 |
| step | right | 1 | 1 | about 1252 (wall) to 358 |
| comp | compression, OP1dB, tone, Vds, near | 0.375 dB, 3.06 dBm, 0.719 dB, 1.300 V, 0.411 dB | 0.375 dB, 3.06 dBm, 0.719 dB, 1.301 V, 0.400 dB | 258 to 213 |

The pick margin moved by 0.33 mV at tt, which we accept for the halved run time. No bench met "timestep too small" at the looser settings at any corner.

### Drawn blocks alone

The rows of core.toml run on the joined extraction of each block (pre_layout=1), and their table is in the README. Two of them are read as follows (run 9a5c079):

- The detector's gain is the held difference at VB - VA for a tone 1% larger at T, with the drawn bias and comparator around it. The pick pairs differ by 1 to 2% of T's amplitude.
- The systematic offset is the offset bench's F - S on the drawn detector and comparator without mismatch, so it is the layout's own share. X and Y differ by 0.030 fF and OA and OB by 0.001 fF.

## Decision offset

The offset bench (benches/offset.py) simulates the bias and the detector and comparator as wired in ip/parlo.sp (sense), all extracted, with T driven at 0.75 V peak through 90 ohm. It finds the comparator's flip point F by an 11-trial bisection on levels held on CA and CB, and the residual S that the two sampling paths leave on VB - VA when both sample the same detector output. The offset at VB - VA is F - S. The 10 fixed seeds at tt, from run 9a5c079:

| seed | F (mV) | S (mV) | F - S (mV) | offset in the model (mV) | code held on the model | loss on the model (dB) |
|---|---|---|---|---|---|---|
| 1 | 1.768 | -0.394 | 2.162 | 2.149 | 6 | 0.0478 |
| 2 | 1.826 | -0.106 | 1.932 | 1.936 | 6 | 0.0486 |
| 3 | 2.275 | -0.303 | 2.578 | 2.607 | 6 | 0.0491 |
| 4 | 2.354 | -0.241 | 2.595 | 2.625 | 6 | 0.0458 |
| 5 | 0.557 | 0.088 | 0.469 | 0.499 | 7 | 0.0000 |
| 6 | 2.510 | 0.197 | 2.313 | 2.349 | 6 | 0.0485 |
| 7 | 3.506 | -0.470 | 3.976 | 4.029 | 6 | 0.0483 |
| 8 | 0.771 | -0.262 | 1.033 | 0.997 | 7 | 0.0000 |
| 9 | -1.006 | -0.326 | -0.680 | -0.656 | 7 | 0.0000 |
| 10 | -2.432 | 0.185 | -2.617 | -2.643 | 8 | 0.0706 |

Seed 7 reads 3.98 mV, over the 3.5 mV of the row decision_offset_mismatch, and the other nine lie from 0.47 to 2.62 mV in magnitude (sigma 1.90 mV about a mean of 1.38 mV over the 10). Without mismatch the drawn detector and comparator read 0.09 to 0.22 mV. The seeds drew anew once the detector was drawn, because CA and CB became four cmims and every later device took other draws, so these are new samples of the same statistics and not the first cut's seeds. The first cut's 10 seeds on the schematic reached 2.23 mV (sigma 1.26 mV), and the schematic of commit 4ab72eb, whose circuits are these, reaches 3.79 mV (seed 4). A held level raised back toward the first cut's and larger comparator pairs did not bring the worst seed under 3.5 mV (doc/attempts/), so the row stands in signoff/pending as out of reach, with its best figure. The smallest pick margin, 6.48 mV at ff_cold without mismatch, is 2.5 mV over the worst seed. The model bench, fitted to each seed, holds codes 6 to 8 and loses 0.071 dB at most (row cal_loss_mismatch).

### Further runs

## Model bench

The model bench (benches/model.py) fits the envelope model to the transistors at its own corner and seed and then runs the model. Its transistor runs are the two-port at every code (2.40 to 2.48 GHz in 10 MHz steps), the tank's resonance with Lt at every code, a five-level power sweep at the best code, the detector's held level on VA after one reset and one sample window at four T amplitudes (0.6 to 1.05 times T at the tone), the sampling switch's small-signal admittances, and the offset bench's F - S through the same function (common.decision_offset). model/fit.py turns them into the 30 parameters of parlo_env, which the bench writes to params.json in its run folder before it calls model/run.py.

The gain equation is fitted on codes 0, 5, 10 and 15 with complex S21, each at the capacitance of its own resonance, so err_db over the 16 codes tests the form of the equation. Fitted on four codes around the best code instead, the constant-Q form Q (f/f0 - f0/f) misses by 1.2 dB at ss_cold and 1.5 dB at ss_hot (both at code 15), where the linear form misses by 0.07 and 0.09 dB. From magnitudes alone the four codes hardly fix q0, c0 and gsw apart, so the phase is used.

From run 9a5c079, every block extracted:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| err_db (dB) | 0.037 | 0.029 | 0.028 | 0.036 |
| loss_db (dB) | 0 | 0 | 0 | 0 |
| held code (transistors' best) | 7 (7) | 4 (4) | 4 (4) | 11 (11) |
| done_us (us) | 1.6003 | 1.6003 | 1.6003 | 1.6003 |
| oip3_dbm (dBm) | 17.44 | 13.77 | 13.71 | 18.37 |
| q0, c0, gsw | 1.72, 2.39 pF, -0.011 | 1.42, 2.00 pF, -0.023 | 1.21, 1.82 pF, -0.034 | 1.95, 2.73 pF, -0.007 |
| LSB fitted, swept mean step (fF) | 140.3, 139.9 | 155.9, 155.6 | 156.0, 155.7 | 124.6, 124.3 |
| asat, prapp | 0.776 V, 1.58 | 0.689 V, 1.41 | 0.677 V, 1.37 | 0.894 V, 1.54 |
| kdet (V/V) | 0.491 | 0.473 | 0.476 | 0.498 |
| taudet, taurst (ns) | 8.6, 1.4 | 11.1, 2.2 | 11.6, 2.3 | 6.4, 0.8 |

On the 10 seeds at tt err_db is 0.036 to 0.038 dB, and the codes held and the losses are in the offset table above. The offset that the model bench measures with its shorter search lies within 0.06 mV of the offset bench's on every seed.

- gsw comes out negative at every corner. The capacitance from the resonance with Lt is not exactly the bank's at the carrier, and gsw takes up the difference.
- The model holds one reset level for the detector, taken at the tone's amplitude, although on transistors the reset level rises with the tone.

The transistor runs are reduced against the benches they come from. Each reduction was checked at tt when the model bench was written, on the extracted core before every block was drawn, and has not been checked again on the drawn IP:

| run | reduction | effect |
|---|---|---|
| power sweep | 5 levels, 4 ns from the operating point, 5 ps step (comp: 11 levels, 8 ns) | asat 0.7784 against 0.7835 V, prapp 1.687 against 1.744, ktank 1.4778 against 1.4779; a 10 ps step read the gain 0.12 dB low |
| detector transfer | 40 ps step, reltol 1e-3 (against 20 ps, 1e-4) | held levels within 1.7 mV, slope at 0.7 V within 1%, half the CPU time |
| offset | sampling run at 40 ps and reltol 1e-3, 9 trials in place of 11 | F - S within 0.05 mV on all 10 seeds |
| tank | 301 points in place of 1001 | resonances within 0.1 MHz of span's |

ngspice CPU seconds of each part in run 9a5c079, with other benches sharing the machine:

| part | tt | ss_cold |
|---|---|---|
| two-port | 5.8 | 4.2 |
| tank | 6.3 | 5.5 |
| power sweep | 12.5 | 16.9 |
| detector transfer | 18.7 | 22.6 |
| switch | 1.0 | 1.0 |
| offset | 26.5 | 31.5 |
| model decks (gains, calibration, two tones) | 0.3 | 0.2 |
| whole run | 71.3 | 82.0 |

## Logic bench

The logic bench (benches/logic.py) runs cal_search in d_cosim against the envelope model (model/parlo_env.va) with fixed typical parameters, so that it judges the search and not a fit. The parameters are those of the extracted core at tt before every block was drawn: S21 of 16.0 dB at the peak, a loaded Q of 3, a bank step of 4.7% of the 2.30 pF tank, OP1dB near 5 dBm and a detector scale of 280 mV per volt at T. They were not refitted to the drawn IP, whose model bench finds 14.5 dB, a loaded Q of 1.7, a step of 5.2% and a detector scale of 490 mV per volt at tt. The peak is moved onto each code from 0 to 15 through c0, and each peak is searched with comparator offsets of -3, 0 and +3 mV at the -12 dBm tone. For R2, peak 8 is searched again with the tone at -9.95 dBm, where the output sits at its 1 dB compression point. A run fails when the code it holds lies more than 2 codes from the peak or DONE comes later than 2 us after EN. The Icarus testbench of cal_search runs last and adds its failed cases, and a missing or unreadable result line counts as a failure.

The logic bench of run 9a5c079 gives failures = 0 in 11 CPU s, the same codes as below. The testbench passes its 130 cases, and DONE comes 1.6003 us after EN in every run. The codes held:

| offset | peak 0 to 15 | compressed, peak 8 |
|---|---|---|
| -3 mV | 0 1 2 3 5 6 7 8 9 10 11 12 13 14 15 15 | 9 |
| 0 | 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 |  |
| +3 mV | 0 1 2 3 3 4 5 6 7 8 9 10 11 12 12 13 | 7 |

From peak 4 up, -3 mV moves the code one up and +3 mV one down. At peaks 14 and 15, +3 mV moves it two down. The bank's step is the smallest share of the tank at high codes, so the pair two codes under the peak differs by less than 3 mV there (2.90 mV for codes 12 and 13 at peak 14). The planted fault (tests/faults/search_lo_mid.patch) makes the bench report 123 failures: 121 testbench cases and peaks 14 and 15 at +3 mV, which land 3 codes low.

A calibration run of the model (2.1 us) takes 0.19 CPU s at its 1 ns largest step, and every code and DONE time of the bench is the same at 0.5 ns. The S21 sweep over 16 codes takes 0.02 CPU s. With these parameters the model's OIP3 at the best code is 17.0 dBm at -22 dBm a tone (oip3_dbm's level). The Rapp curve with prapp = 1.5 gives IM3 of fourth order, so OIP3 depends on the level: 20.0 dBm at -28 dBm a tone and 14.1 dBm at -16 dBm.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before it reruns the fault's row at every corner. A fault in a drawn block is made alike in its schematic and its layout script, so that LVS still matches and the simulated netlist is the redrawn cell's.

| fault | slip | row | figure with the fault |
|---|---|---|---|
| bias_replica_mirror | the mirror branch of the M2 replica loses its four units (bias.sp and bias.py) | s21 | S21 of 4.24, 3.87, 2.35 and 6.30 dB at tt, ss_cold, ss_hot and ff_cold (run 9a5c079) |
| detector_coupling_vdb | the detector's tank input wired to VDB in the top wiring (parlo.sp, sense) | cal_loss | cal_loss of 2.01, 1.01, 0.92 and 3.25 dB at tt, ss_cold, ss_hot and ff_cold, the model holding code 0 (run 8cab6a0 at tt, ss_hot and ff_cold; signoff sim at ss_cold, where that run's fit stopped on the reset trace) |
| search_lo_mid | the search sets lo = m in place of m + 1 (cal_search.sv) | logic_bench | 123 failures (run 9a5c079) |
| bank_unit_to_bit3 (core) | one unit of bank bit 2 drawn into bit 3 (core.py) | lvs:capbank | LVS mismatch (run 9a5c079) |

## Crossed corners

Each block's short bench was run at six crossings that the specification's ranges allow and the locked corners leave out (`make crossed JOBS=6`, benches/crossed.toml, outside CI) on the drawn IP. The table is in doc/design_review.rst (Crossed corners). S22 over the calibrated codes misses -8 dB at three crossings (-7.88, -7.68 and -7.94 dB), and the pick margin falls to 4.60 mV at ff, 85 C, 1.08 V with bcs passives, under the 5.5 mV budget. Every pair picks right at every crossing, and OP1dB with bcs passives at the slow corners is 1.37 and 1.70 dBm. These cases are not in CI.

## Logic layout

cal_search is laid out by the stock OpenROAD flow of the kit (flow/config.mk), from the SystemVerilog through Yosys's slang reader to a routed and filled block. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners at once, with a hold margin of 0.1 ns. The SDC (flow/cal_search.sdc) sets the 62.5 ns clock, a 5% derate early and late, and a fifth of the period for the logic on either side of each port, counted from the mean clock arrival at the registers once the tree is built. CMP counts from the falling edge, because the comparator decides on CCLK, which rises on that edge.

Each corner is then timed alone on the routed layout, on the flow's SPEF with the capacitance scaled by 1.12 (slow) and 0.88 (fast). The violations add the detailed router's DRC count, the nets that break the antenna rule, the findings of the kit's minimal KLayout deck on the GDS (density rules aside, because they belong to the filled chip), the slew, capacitance and fanout limits at both corners, and any warning of check_setup. From the flow bench of run 9a5c079, the same figures as the run of commit 84b5651, because the logic did not change:

| figure | slow | fast |
|---|---|---|
| setup slack | 17.246 ns | 18.026 ns |
| hold slack | 0.405 ns | 0.126 ns |
| slew, capacitance and fanout violations | 0 | 0 |

| figure | value |
|---|---|
| violations (routing DRC, antenna, GDS DRC, electrical) | 0 |
| cells (fillers aside) | 261, of which 34 registers |
| cell area | 3,749 um2 |
| core | 9,765 um2 (die 135 x 135 um), 38.4% used |

The worst setup path runs from CMP into the search bounds, and the worst hold path is at the fast corner. The flow runs on two threads and took 82 to 120 s of wall time and 97 to 141 s of CPU time here (five runs, with other work on the machine), and 161.5 s and 180.5 CPU s in run 9a5c079. The stages themselves take 37 to 56 s, the detailed router 23 to 37 s of it, and the rest goes to the Makefile setting up each step.

## Run time

Every bench runs one ngspice process at a time on one thread. The seconds below are the CPU seconds that each bench prints (`# cpu_s`, ngspice's for the simulation benches, OpenROAD's and KLayout's for flow), from the whole `.ci/run` on a clean clone of commit 9a5c079 with an empty HOME (run 9a5c079), with up to eight benches sharing the 8 cores of this machine. That run took 24.6 minutes. The benches take 101.6 CPU minutes, the three planted faults of parlo.toml 3.2 minutes of wall time (the bias fault redraws and re-extracts the cells and reruns sparam, the detector fault reruns the model bench at four corners), and signoff/core.toml (DRC, LVS, extraction, seven rows and the layout fault) about a minute and a half. A 2-core machine therefore needs about an hour. The longest bench run is selftune at 824 CPU s.

| bench | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | total |
|---|---|---|---|---|---|---|
| sparam | 8 | 8 | 5 | 7 |  | 28 |
| stab | 10 | 7 | 8 | 7 |  | 32 |
| span | 13 | 10 | 9 | 10 |  | 42 |
| supply | 30 |  |  |  |  | 30 |
| comp | 182 | 234 | 227 | 187 |  | 831 |
| pick | 245 | 229 | 252 | 240 |  | 967 |
| offset | 52 | 56 | 52 | 47 | 469 | 676 |
| step | 332 | 323 | 323 | 343 |  | 1320 |
| selftune | 824 |  |  |  |  | 824 |
| model | 71 | 82 | 79 | 79 | 841 | 1152 |
| logic | 11 |  |  |  |  | 11 |
| flow | 180 |  |  |  |  | 180 |

Against the run of commit 84b5651 (76 CPU minutes, extracted output stage and bank, the rest as schematic), step grew from about 205 to 330 CPU s a corner and selftune from 552 to 824 CPU s. The cause was not isolated. A 100 ns transient of the whole circuit with the tone at tt (supply deck stretched to 100 ns, best code), the three netlists run side by side, on the circuits of commit ae4ad3f, which are those of this commit:

| netlist of the six blocks | MOS devices in the blocks | ngspice CPU |
|---|---|---|
| schematic | 80 | 61.0 s |
| Magic's extraction, one device a finger (pre_layout=0) | 695 | 596.2 s |
| joined fingers, pre_layout=1 (signed off) | 83 | 69.6 s |

The joined netlist holds three more devices than the schematic, the dummies of the comparator and the bias, which are shorted. The nine kit buffers add their own devices to every netlist alike.
