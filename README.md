# Parlo

Parlo is a self-tuning 2.4 GHz transmit driver for a wearable radio SoC on IHP SG13G2. It gives 13.9 to 15.6 dB of gain from 50 ohm into 50 ohm across 2.40 to 2.48 GHz on the extracted IP (14.6 to 16.2 dB on the schematic) and reaches 0 dBm with at most 0.50 dB of compression at every corner. After enable it retunes its own output tank with a 4-bit capacitor bank, so the spread of the coils and capacitors costs no gain. The calibration is its own: a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog, done within 2 us of enable. The datasheet is doc/datasheet.md.

```
            Lg      Ls                       Lt (to VDD)
RFIN --||--coil--+  coil                   +--coil--+            Cs
                 |   |                     |        |      +----||----+---- RFOUT
              instage (M1, M1c, Cx,   outstage (M2, M2c)  --T          |
              L1 damped by R1 and Mr) -->                   |          = Cp
                                                            |          |
                                         capbank B[3:0] ----+--> peakdet --VA,VB--> comparator --CMP--> cal_search
IREF --> bias (replicas, EN) --> VG1 VC1 VG2 VC2 VDB          ^ RST SA SB      ^ CCLK              |  CLK EN RSTN
                                                              +----------------+-------------------+  CODE, DONE
```

The circuit is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd (ip/, one block a file). The coils are lumped models with a Q of 8 (ip/coil.sp) and stay outside the drawn blocks. The output match is a capacitive tap: Cs in series and Cp from RFOUT to VSS set the load at T near 110 ohm, and because both are cmims their ratio holds that load within about 5% over the cmim corners. Every digital line into the analog blocks passes through a kit sg13g2_buf_2. The search logic (rtl/cal_search.sv) runs inside ngspice through d_cosim and Icarus.

Every analog block is drawn, from the kit's PCells by one short KLayout script a block (layout/bias.py, instage.py, core.py for the output stage and the bank, peakdet.py, comparator.py), with the matching each needs: the comparator's input pair in common centroid with dummies and its latch mirrored about one axis, the sampling capacitors interleaved between dummies and shields, the mirrors interdigitated, and every long resistor folded. signoff/core.toml judges their DRC, LVS and extraction and holds one row of the project's own on each block alone. signoff/parlo.toml simulates every row on the extracted blocks, wired by ip/parlo.sp with the kit buffers, the coils and estimates of the straps between the blocks, which the top cell will draw.

The extracted netlist that the benches simulate is Magic's, with the gate fingers of each transistor joined into one device (layout/join_fingers.py), because Magic's own, with one device a finger, costs about nine times the CPU time (see Run time). Magic writes pre_layout=0 on every MOS, which drops the kit's own estimate of the capacitance between the gate and the source and drain contacts (lov and dlq in the model card), while its extraction supplies about a twentieth of it (0.006 fF per um of width against the model's 0.13 fF per um on each side). The joined netlist therefore carries pre_layout=1 on every device, so that the kit's estimate stands and Magic's wiring comes on top. The schematic keeps the kit's default, and the two views differ only by wiring.

| block | size (um) | layout |
|---|---|---|
| bias | 52.7 x 61.7 | ![bias](doc/layout_bias.png) |
| instage | 164.0 x 67.2 | ![instage](doc/layout_instage.png) |
| outstage | 182.3 x 80.2 | ![outstage](doc/layout_outstage.png) |
| capbank | 118.5 x 95.9 | ![capbank](doc/layout_capbank.png) |
| peakdet | 137.8 x 54.1 | ![peakdet](doc/layout_peakdet.png) |
| comparator | 58.9 x 50.3 | ![comparator](doc/layout_comparator.png) |

The comparator's inner nets carry the same wiring on both sides (Magic's extraction, sum of every capacitor on the net): X and Y 17.062 and 17.032 fF, OA and OB 13.734 and 13.735 fF. The offset bench prints both differences, and core's rows hold them under 0.5 fF and 1 fF.

## Results

Every figure below comes from two runs of commit 9a5c079, whose circuits are those of this commit. The extracted (ext) figures are the whole `signoff run` that `.ci/run` made on a clean clone with an empty HOME on 2026-12-20 (run 9a5c079), with every block extracted (capacitance only, joined fingers, pre_layout=1) and the straps between the blocks estimated in ip/parlo.sp. The schematic (sch) figures are `signoff sim signoff/parlo.toml ... --schematic --samples 0` in the same clone, which simulates every block as schematic with the same estimated straps. Rows marked "own" belong to the project's configuration.

| figure | unit | tt sch | tt ext | ss_cold sch | ss_cold ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, best code | dB | 15.18 | 14.52 | 15.95 | 15.28 | 14.57 | 13.93 | 16.18 | 15.55 | >= 12 |
| S11, worst 2.40 to 2.48 GHz | dB | -13.28 | -13.72 | -11.79 | -10.69 | -11.87 | -10.78 | -9.23 | -9.88 | <= -8 |
| S22, worst 2.40 to 2.48 GHz | dB | -18.50 | -19.08 | -15.41 | -16.67 | -16.06 | -17.45 | -19.02 | -19.47 | <= -8 |
| S22 at best code +/- 1 (R1) | dB | -12.75 | -13.65 | -11.07 | -11.45 | -11.42 | -11.82 | -13.75 | -14.59 |  |
| best code (P3) |  | 8 | 7 | 5 | 4 | 5 | 4 | 12 | 11 | 4 to 11 (own) |
| S21, worst over codes within 0.5 dB | dB | 14.68 | 14.04 | 15.47 | 14.80 | 14.27 | 13.69 | 15.81 | 15.19 | >= 12 (own) |
| S11, worst over codes within 0.5 dB | dB | -13.27 | -13.70 | -11.79 | -10.68 | -11.86 | -10.78 | -9.22 | -9.87 | <= -8 (own) |
| S22, worst over codes within 0.5 dB | dB | -7.56 | -8.11 | -8.24 | -8.71 | -8.48 | -8.96 | -8.55 | -9.01 | <= -8 (own) |
| compression at 0 dBm out | dB | 0.26 | 0.27 | 0.46 | 0.46 | 0.51 | 0.50 | 0.22 | 0.22 | <= 1 |
| compression, worst over codes within 0.5 dB | dB | 0.30 | 0.30 | 0.52 | 0.52 | 0.54 | 0.53 | 0.23 | 0.24 | <= 1 (own) |
| OP1dB | dBm | 4.54 | 4.52 | 2.66 | 2.66 | 2.35 | 2.38 | 5.67 | 5.66 |  |
| compression at 0 dBm, res and cap at bcs (N3) | dB |  |  | 0.61 | 0.60 | 0.69 | 0.67 |  |  | <= 1 (own) |
| OP1dB, res and cap at bcs (N3) | dBm |  |  | 1.64 | 1.70 | 1.34 | 1.37 |  |  | >= 1.2 (own) |
| compression at the -12 dBm tone (R2) | dB | 0.52 | 0.44 | 1.06 | 0.89 | 0.81 | 0.69 | 0.50 | 0.44 |  |
| peak Vds with the tone (R8) | V | 1.13 | 1.10 | 1.17 | 1.15 | 1.08 | 1.06 | 1.22 | 1.18 |  |
| pick pairs right |  | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | >= 2 |
| pick margin (P1) | mV | 10.79 | 8.40 | 13.93 | 11.21 | 11.83 | 9.46 | 8.31 | 6.48 | >= 5.5 (own) |
| decision offset, no mismatch | mV | 0.009 | 0.132 | 0.010 | 0.093 | 0.069 | 0.223 | 0.004 | 0.193 | <= 3.5 (own) |
| mu, 0.1 to 20 GHz, every code |  | 1.0005 | 1.0005 | 1.0006 | 1.0006 | 1.0006 | 1.0006 | 1.0003 | 1.0003 | >= 1 |
| bank span | % | 39.7 | 35.5 | 40.8 | 36.8 | 40.6 | 36.6 | 38.4 | 34.0 | >= 20 |
| smallest step between codes | % | 4.11 | 3.63 | 4.20 | 3.76 | 4.19 | 3.74 | 4.00 | 3.50 | >= 0 (own) |
| first search step right |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 |
| supply current, tone applied | mA | 18.85 | 18.46 |  |  |  |  |  |  | <= 26 at tt (13 estimate) |
| enable to DONE | us | 1.6004 | 1.6004 |  |  |  |  |  |  | <= 2 |
| calibrated code |  | 8 | 7 |  |  |  |  |  |  |  |
| calibration loss | dB | 0.0000 | 0.0000 |  |  |  |  |  |  | <= 0.5 |

Notes on the figures:
- Counting the gate-to-contact capacitance (pre_layout=1) took about 1.7 dB from the extracted gain of the core (16.28 to 14.61 dB at tt on commit 640aa28). The bank, the detector, Cc and Lt were then resized. The extracted gain now reads 0.63 to 0.66 dB below the schematic's, which is the drawn wiring's share.
- The best code lies from 4 to 11 at every corner (the row best_code, P3 of doc/design_review.rst). The bank's unit cmim is 0.147 pF and Lt 1.60 nH, which puts the optimum half a code inside each end (code 4.0 at ss_hot and 11.0 at ff_cold on the sweep). The trim counts the drawn wiring at T (about 180 fF), which the schematic lacks, so on the schematic the best code is one higher, 12 at ff_cold, and S22 over the calibrated codes misses at tt (-7.56 dB). We sign off on the extracted figures.
- S22 over the codes within 0.5 dB of the best is met at every corner, at -8.11 dB at tt the nearest. It had stood in signoff/pending since the first extraction. Its three attempt records stay in doc/attempts/.
- The pick margin is 6.48 to 11.21 mV (row pick_margin, at least 5.5 mV, P1). The detector's coupling capacitor is 100 fF, its bleed 42 kohm and its gate bias 0.32 V, so it passes about 0.6 of a change of T's amplitude to VA, where it passed 0.53.
- OP1dB with ss devices at 1.08 V and bcs passives is 1.37 dBm at 85 C and 1.70 dBm at -20 C (row op1db_slow_bcs), with VC2 raised (XK2r 14 kohm) and Cc at 1.55 pF.
- The tone at -12 dBm sits 0.44 to 0.89 dB into compression.
- signoff's spec/values.csv and its row messages call every figure of parlo.toml "schematic", while the cells file of each bench run holds the joined extraction of every block (build/signoff/parlo/spec/BENCH/CORNER/cells.spice). The ext column is taken from those runs.
- supply runs at tt alone in the whole run, because its rows are held at typical. mu falls toward 1/|S22| at 0.1 GHz, because Cs blocks the output port there.
- The supply current of 18.5 mA misses the estimate of 13 mA (a stretch row, which gates nothing). M2 runs near 11 mA at tt, which linearity at 1.08 V needs.

### Drawn blocks alone

signoff/core.toml holds one row of the project's own on each drawn block, simulated on the joined extraction (pre_layout=1) at the four corners, from the same `.ci/run` (run 9a5c079) except bias_settle:

| row | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| tank_span | % | 35.0 | 36.3 | 36.2 | 33.5 | >= 20 |
| bias_settle | % | 0.033 | 0.076 | 0.097 | 0.008 | <= 1 |
| instage_s11 | dB | -13.74 | -10.68 | -10.78 | -9.91 | <= -8 |
| systematic_offset | mV | 0.132 | 0.093 | 0.223 | 0.193 | <= 0.5 |
| xy_unbalance | fF | 0.030 | 0.030 | 0.030 | 0.030 | <= 0.5 |
| oab_unbalance | fF | 0.0013 | 0.0013 | 0.0013 | 0.0013 | <= 1 |
| detector_gain | mV/% | 4.55 | 4.30 | 4.05 | 4.59 | >= 3.5 |

- bias_settle comes from `signoff sim signoff/core.toml bias_enable` at the four corners at commit 00a9255, whose deck loads the bias outputs with the drawn input stage, output stage and detector in place of kit devices copied from them (the copies had kept the detector's old coupling capacitor and bleed). The other rows are run 9a5c079's.
- The detector's gain is the held difference at VB - VA for a tone 1% larger at T, with the drawn bias and comparator around it. The pick pairs differ by 1 to 2% of T's amplitude.
- The systematic offset is the offset bench's F - S on the drawn detector and comparator without mismatch, so it is the layout's own share. X and Y differ by 0.030 fF and OA and OB by 0.001 fF.

### Decision offset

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

### Logic bench

The logic bench (benches/logic.py) runs cal_search in d_cosim against the envelope model (model/parlo_env.va) with fixed typical parameters, so that it judges the search and not a fit. The parameters are those of the extracted core at tt before every block was drawn: S21 of 16.0 dB at the peak, a loaded Q of 3, a bank step of 4.7% of the 2.30 pF tank, OP1dB near 5 dBm and a detector scale of 280 mV per volt at T. They were not refitted to the drawn IP, whose model bench finds 14.5 dB, a loaded Q of 1.7, a step of 5.2% and a detector scale of 490 mV per volt at tt. The peak is moved onto each code from 0 to 15 through c0, and each peak is searched with comparator offsets of -3, 0 and +3 mV at the -12 dBm tone. For R2, peak 8 is searched again with the tone at -9.95 dBm, where the output sits at its 1 dB compression point. A run fails when the code it holds lies more than 2 codes from the peak or DONE comes later than 2 us after EN. The Icarus testbench of cal_search runs last and adds its failed cases, and a missing or unreadable result line counts as a failure.

The logic bench of run 9a5c079 gives failures = 0 in 11 CPU s, the same codes as below. The testbench passes its 130 cases, and DONE comes 1.6003 us after EN in every run. The codes held:

| offset | peak 0 to 15 | compressed, peak 8 |
|---|---|---|
| -3 mV | 0 1 2 3 5 6 7 8 9 10 11 12 13 14 15 15 | 9 |
| 0 | 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 |  |
| +3 mV | 0 1 2 3 3 4 5 6 7 8 9 10 11 12 12 13 | 7 |

From peak 4 up, -3 mV moves the code one up and +3 mV one down. At peaks 14 and 15, +3 mV moves it two down. The bank's step is the smallest share of the tank at high codes, so the pair two codes under the peak differs by less than 3 mV there (2.90 mV for codes 12 and 13 at peak 14). The planted fault (tests/faults/search_lo_mid.patch) makes the bench report 123 failures: 121 testbench cases and peaks 14 and 15 at +3 mV, which land 3 codes low.

A calibration run of the model (2.1 us) takes 0.19 CPU s at its 1 ns largest step, and every code and DONE time of the bench is the same at 0.5 ns. The S21 sweep over 16 codes takes 0.02 CPU s. With these parameters the model's OIP3 at the best code is 17.0 dBm at -22 dBm a tone (oip3_dbm's level). The Rapp curve with prapp = 1.5 gives IM3 of fourth order, so OIP3 depends on the level: 20.0 dBm at -28 dBm a tone and 14.1 dBm at -16 dBm.

### Model bench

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

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before it reruns the fault's row at every corner. A fault in a drawn block is made alike in its schematic and its layout script, so that LVS still matches and the simulated netlist is the redrawn cell's.

| fault | slip | row | figure with the fault |
|---|---|---|---|
| bias_replica_mirror | the mirror branch of the M2 replica loses its four units (bias.sp and bias.py) | s21 | S21 of 4.24, 3.87, 2.35 and 6.30 dB at tt, ss_cold, ss_hot and ff_cold (run 9a5c079) |
| detector_coupling_vdb | the detector's tank input wired to VDB in the top wiring (parlo.sp, sense) | cal_loss | cal_loss of 2.01, 1.01, 0.92 and 3.25 dB at tt, ss_cold, ss_hot and ff_cold, the model holding code 0 (run 8cab6a0 at tt, ss_hot and ff_cold; signoff sim at ss_cold, where that run's fit stopped on the reset trace) |
| search_lo_mid | the search sets lo = m in place of m + 1 (cal_search.sv) | logic_bench | 123 failures (run 9a5c079) |
| bank_unit_to_bit3 (core) | one unit of bank bit 2 drawn into bit 3 (core.py) | lvs:capbank | LVS mismatch (run 9a5c079) |

### Crossed corners

Each block's short bench was run at six crossings that the specification's ranges allow and the locked corners leave out (`make crossed JOBS=6`, benches/crossed.toml, outside CI) on the drawn IP. The table is in doc/design_review.rst (Crossed corners). S22 over the calibrated codes misses -8 dB at three crossings (-7.88, -7.68 and -7.94 dB), and the pick margin falls to 4.60 mV at ff, 85 C, 1.08 V with bcs passives, under the 5.5 mV budget. Every pair picks right at every crossing, and OP1dB with bcs passives at the slow corners is 1.37 and 1.70 dBm. These cases are not in CI.

### Logic layout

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

The search benches run with `set xtrtol=7`, because any XSPICE device otherwise lowers trtol to 1 for the whole circuit, and with reltol 1e-3 in their own decks against the header's 1e-4. selftune stops 50 ns after the latest possible DONE (1.81 us) and step 50 ns after its first CMP read. comp keeps its 5 ps step at the best code and uses 10 ps on the codes near it. Each bench whose settings changed was run once at tt on the first cut's design, before the output stage and the comparator changed (old: CI run of commit 0d66e3d; new: `signoff sim` at tt on the same design):

| bench | figure | old settings | new settings | CPU s, old to new |
|---|---|---|---|---|
| pick | pair (4, 5), pair (9, 10) | 11.58, -18.37 mV | 11.25, -18.56 mV | about 420 (wall) to 241 |
| selftune | DONE, code, loss | 1.6004 us, 6, 0.0044 dB | 1.6004 us, 6, 0.0044 dB | about 3168 (wall) to 840 |
| step | right | 1 | 1 | about 1252 (wall) to 358 |
| comp | compression, OP1dB, tone, Vds, near | 0.375 dB, 3.06 dBm, 0.719 dB, 1.300 V, 0.411 dB | 0.375 dB, 3.06 dBm, 0.719 dB, 1.301 V, 0.400 dB | 258 to 213 |

The pick margin moved by 0.33 mV at tt, which we accept for the halved run time. No bench met "timestep too small" at the looser settings at any corner.

## Ports

| port | direction | use |
|---|---|---|
| RFIN, RFOUT | in, out | 50 ohm RF ports, DC blocked on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | reference current, 50 uA into the bias block |
| CLK | in | 16 MHz clock |
| RSTN, EN | in | reset, and enable (EN high powers the driver and starts the calibration) |
| DONE, CODE[3:0] | out | calibration finished, and the bank code it holds |

## Use

The project needs ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and `signoff`, the sign-off command of this workplace, with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Python needs the packages of requirements.txt (numpy, scikit-rf, scipy, pytest, PyYAML for the flow's scripts, and matplotlib for the datasheet's curves).

| command | what it does |
|---|---|
| `make selftune` | the main job: the whole driver on transistors at typical, tone applied, cal_search acting; prints DONE time, code and calibration loss |
| `make test` | unit tests (meas/, model/, layout/, the flow reports and the logic testbench), the build of everything from source (logic, model, layout, joined extraction), then `signoff run` whole on each configuration in signoff/ |
| `make crossed JOBS=n` | each block's short bench at the crossed corners of benches/crossed.toml, n at a time (not part of CI) |
| `make flow` | the logic's routed layout by the stock OpenROAD flow, its DRC and its timing at the slow and fast corners, in build/flow (the flow bench runs the same script) |
| `make timing-shift` | pick at typical with RST and CCLK moved by -200 ps and +200 ps (the R4 check of doc/design_review.rst) |
| `make plots` | the layout pictures in doc/ |
| `make model` | the envelope model, compiled by OpenVAF for every simulation ([spice] osdi) |
| `make curves RUN=commit` | the datasheet's curves (doc/curve_*.png) from the bench outputs of the last whole run in build/signoff/parlo |

What is not met yet, and every part not built yet, is listed in signoff/pending, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one block a file, parlo.sp (top wiring with the kit buffers, the coils, the detector and comparator wired as sense, and estimated loads of the straps between the blocks) and coil.sp |
| rtl/ | cal_search.sv |
| model/ | parlo_env.va (envelope model), run.py (its decks: S21 against code, calibration with cal_search, two tones) and fit.py (its parameters from the transistor runs of the model bench) |
| flow/ | the OpenROAD flow's configuration for cal_search, its SDC and hooks, run.sh and the timing session of one corner |
| layout/ | one drawing script a block (bias.py, instage.py, core.py for the output stage and the bank, peakdet.py, comparator.py) on the primitives of draw.py, join_fingers.py (joined extraction, pre_layout=1), extract.toml (Magic's own extraction for it), plot.py, and the decks of core's rows (tank.sp, bias_enable.sp, instage_s11.sp, peakdet_gain.sp) |
| benches/ | one command bench for each transistor row, common.py with the fixture they share, crossed.toml |
| meas/ | measurement scripts: wrdata, Touchstone and mu, tone amplitude, compression, tank, offset, two-tone intercept, wiring capacitance of an extracted net |
| tests/ | pytest, rtl/ (logic testbench), cases/ (own inputs), faults/ (planted patches) |
| signoff/ | parlo.toml, the locked parlo.limits.toml, core.toml, pending |
| doc/ | datasheet.md, plots.py (its curves), design_review.rst, failures.md, attempts/ (the records of the rows out of reach), layout and curve plots |
