# Parlo

Parlo is a self-tuning 2.4 GHz transmit driver for a wearable radio SoC on IHP SG13G2. It gives 15.6 to 17.2 dB of gain from 50 ohm into 50 ohm across 2.40 to 2.48 GHz on the extracted core (14.4 to 15.9 dB on the schematic) and reaches 0 dBm with at most 0.43 dB of compression at every corner. After enable it retunes its own output tank with a 4-bit capacitor bank, so the spread of the coils and capacitors costs no gain. The calibration is its own: a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog, done within 2 us of enable. The datasheet is doc/datasheet.md.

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

The circuit is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd (ip/, one block a file). The coils are lumped models with a Q of 8 (ip/coil.sp) and stay outside the drawn core. The output match is a capacitive tap: Cs in series and Cp from RFOUT to VSS set the load at T near 110 ohm, and because both are cmims their ratio holds that load within about 5% over the cmim corners. Every digital line into the analog blocks passes through a kit sg13g2_buf_2. The search logic (rtl/cal_search.sv) runs inside ngspice through d_cosim and Icarus.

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

Every figure below comes from two runs of commit d4f97a5. The whole run of commit 84b5651 (see Run time), whose circuits are the same, gave the same extracted figures to the last printed digit, and its model, logic and flow rows are in the datasheet. The extracted (ext) figures are the whole `signoff run` that `.ci/run` made on a clean clone with an empty HOME on 2026-12-20, with outstage and capbank extracted (capacitance only, joined fingers) and the rest as schematic. The schematic (sch) figures are `signoff sim signoff/parlo.toml ... --schematic` of the same commit, which simulates every block as schematic. ip/parlo.sp no longer carries the estimated wire loads of the drawn nets (T, RFOUT, B0 to B3), so the schematic column has no wiring on them at all. Rows marked "own" belong to the project's configuration.

| figure | unit | tt sch | tt ext | ss_cold sch | ss_cold ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, best code | dB | 15.01 | 16.28 | 15.77 | 17.04 | 14.42 | 15.63 | 15.85 | 17.23 | >= 12 |
| S11, worst 2.40 to 2.48 GHz | dB | -13.09 | -13.08 | -11.64 | -11.62 | -11.69 | -11.67 | -9.14 | -9.14 | <= -8 |
| S22, worst 2.40 to 2.48 GHz | dB | -18.69 | -17.03 | -16.26 | -14.87 | -17.22 | -12.90 | -20.02 | -20.87 | <= -8 |
| S22 at best code +/- 1 (R1) | dB | -14.13 | -13.91 | -12.40 | -12.25 | -12.90 | -10.25 | -15.04 | -15.85 |  |
| best code (R5) |  | 7 | 7 | 4 | 4 | 4 | 3 | 11 | 11 | 3 to 12 (plan) |
| S21, worst over codes within 0.5 dB | dB | 14.66 | 15.80 | 15.32 | 16.67 | 14.02 | 15.32 | 15.36 | 16.79 | >= 12 (own) |
| S11, worst over codes within 0.5 dB | dB | -13.08 | -13.07 | -11.63 | -11.62 | -11.68 | -11.67 | -9.13 | -9.13 | <= -8 (own) |
| S22, worst over codes within 0.5 dB | dB | -8.91 | -9.00 | -7.75 | -7.74 | -7.98 | -8.05 | -8.02 | -8.10 | <= -8 (own) |
| compression at 0 dBm out | dB | 0.25 | 0.22 | 0.46 | 0.39 | 0.51 | 0.43 | 0.21 | 0.17 | <= 1 |
| compression, worst over codes within 0.5 dB | dB | 0.27 | 0.25 | 0.52 | 0.42 | 0.55 | 0.46 | 0.24 | 0.20 | <= 1 (own) |
| OP1dB | dBm | 4.58 | 5.03 | 2.69 | 3.25 | 2.40 | 2.87 | 5.68 | 6.14 |  |
| compression at 0 dBm, res and cap at bcs (N3) | dB |  |  | 0.65 | 0.51 | 0.73 | 0.58 |  |  | <= 1 (own) |
| OP1dB, res and cap at bcs (N3) | dBm |  |  | 1.42 | 2.21 | 1.12 | 1.87 |  |  | >= 1.2 (own) |
| compression at the -12 dBm tone (R2) | dB | 0.48 | 0.59 | 1.01 | 1.20 | 0.78 | 0.93 | 0.46 | 0.55 |  |
| peak Vds with the tone (R8) | V | 1.15 | 1.24 | 1.18 | 1.26 | 1.10 | 1.17 | 1.25 | 1.36 |  |
| pick pairs right |  | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | >= 2 |
| pick margin (R2) | mV | 7.04 | 6.12 | 7.77 | 7.56 | 6.73 | 6.54 | 5.89 | 4.95 |  |
| decision offset, no mismatch | mV | 0.008 | 0.008 | 0.010 | 0.010 | 0.011 | 0.011 | 0.005 | 0.005 | <= 3.5 (own) |
| mu, 0.1 to 20 GHz, every code |  | 1.0005 | 1.0005 | 1.0007 | 1.0007 | 1.0007 | 1.0007 | 1.0004 | 1.0004 | >= 1 |
| bank span | % | 35.3 | 33.6 | 36.4 | 34.8 | 36.2 | 34.7 | 34.0 | 32.3 | >= 20 |
| smallest step between codes | % | 3.74 | 3.48 | 3.84 | 3.59 | 3.83 | 3.58 | 3.63 | 3.36 | >= 0 (own) |
| first search step right |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 |
| supply current, tone applied | mA | 19.21 | 19.55 | 19.93 |  | 20.63 |  | 19.99 |  | <= 26 at tt (13 estimate) |
| enable to DONE | us | 1.6004 | 1.6004 |  |  |  |  |  |  | <= 2 |
| calibrated code |  | 7 | 6 |  |  |  |  |  |  |  |
| calibration loss | dB | 0.0000 | 0.0145 |  |  |  |  |  |  | <= 0.5 |

Notes on the figures:
- The extracted gain reads about 1.3 dB above the schematic. Magic's netlists set pre_layout=0, so the kit's model drops its own gate overlap and fringe estimates, while T carries about 180 fF of drawn wiring against the 30 fF estimate. We sign off on the extracted figures. Two rows of the project's own fare worse on the schematic: S22 over the calibrated codes also misses at ss_hot (-7.98 dB), and OP1dB with bcs passives at ss_hot is 1.12 dBm, under its 1.2 dBm.
- S22 over the calibrated codes misses -8 dB at ss_cold after extraction (-7.74 dB) and sits 0.05 and 0.10 dB inside it at ss_hot and ff_cold. Holding it needs a loaded Q at T of 2.4 or less. It stands in signoff/pending, with its three attempts recorded in doc/attempts/ as out of reach.
- signoff's spec/values.csv and its row messages call every figure of parlo.toml "schematic", while the cells file of each bench run holds the project's extracted outstage and capbank (build/signoff/parlo/spec/BENCH/CORNER/cells.spice). The ext column is taken from those runs.
- The offset bench simulates no drawn cell, so its two columns are the same netlist. supply runs at tt alone in the whole run, because its rows are held at typical.
- The tone at -12 dBm sits 0.55 to 1.20 dB into compression (extracted). The lower loaded Q of the tap flattens S21 against code, so the pick margin is 4.95 to 7.56 mV (extracted) against 11.3 to 14.1 mV in the first cut.
- mu falls toward 1/|S22| at 0.1 GHz, because Cs blocks the output port there. It is above 1 at every frequency and code.
- The supply current of 19.6 mA misses the estimate of 13 mA (a stretch row, which gates nothing). M2 runs at 11.4 mA at tt, which linearity at 1.08 V needs.

### Decision offset

The offset bench (benches/offset.py) simulates the bias, the detector and the comparator alone, with T driven at 0.75 V peak through 90 ohm. It finds the comparator's flip point F by an 11-trial bisection on levels held on CA and CB, and the residual S that the two sampling paths leave on VB - VA when both sample the same detector output. The offset at VB - VA is F - S. The 10 fixed seeds at tt, schematic, from the CI run:

| seed | F (mV) | S (mV) | F - S (mV) |
|---|---|---|---|
| 1 | 2.041 | 0.023 | 2.018 |
| 2 | 0.928 | 0.311 | 0.617 |
| 3 | -1.631 | -0.011 | -1.620 |
| 4 | 0.654 | 0.481 | 0.173 |
| 5 | 0.381 | 0.080 | 0.301 |
| 6 | -1.748 | 0.486 | -2.234 |
| 7 | -0.752 | 0.192 | -0.944 |
| 8 | -0.029 | 0.138 | -0.167 |
| 9 | 1.494 | 0.633 | 0.861 |
| 10 | 0.186 | -0.500 | 0.686 |

Without mismatch the offset is the search's own resolution, 0.005 to 0.011 mV at the four corners. The worst sample, 2.23 mV (sigma 1.26 mV), is 2.7 mV under the smallest extracted pick margin, 4.95 mV at ff_cold. The pick bench runs without mismatch, so this is a difference of two figures and not a run of each seed. The margin itself is just under the 5 mV that the detector was budgeted for.

### Logic bench

The logic bench (benches/logic.py) runs cal_search in d_cosim against the envelope model (model/parlo_env.va) with fixed typical parameters, so that it judges the search and not a fit. The parameters sit near the extracted figures at tt: S21 of 16.0 dB at the peak, a loaded Q of 3, a bank step of 4.7% of the 2.30 pF tank, OP1dB near 5 dBm and a detector scale of 280 mV per volt at T. The peak is moved onto each code from 0 to 15 through c0, and each peak is searched with comparator offsets of -3, 0 and +3 mV at the -12 dBm tone. For R2, peak 8 is searched again with the tone at -9.95 dBm, where the output sits at its 1 dB compression point. A run fails when the code it holds lies more than 2 codes from the peak or DONE comes later than 2 us after EN. The Icarus testbench of cal_search runs last and adds its failed cases, and a missing or unreadable result line counts as a failure.

`signoff sim signoff/parlo.toml logic --corner tt` gives failures = 0 in 9.1 CPU s. The testbench passes its 130 cases, and DONE comes 1.6003 us after EN in every run. The codes held:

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

`signoff sim signoff/parlo.toml model --corner CORNER --samples 0`:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| err_db (dB) | 0.034 | 0.026 | 0.025 | 0.034 |
| loss_db (dB) | 0 | 0 | 0 | 0 |
| held code (transistors' best) | 7 (7) | 4 (4) | 3 (3) | 11 (11) |
| done_us (us) | 1.6003 | 1.6003 | 1.6003 | 1.6003 |
| oip3_dbm (dBm) | 17.50 | 14.11 | 14.07 | 18.24 |
| q0, c0, gsw | 1.63, 2.07 pF, -0.009 | 1.35, 1.73 pF, -0.019 | 1.18, 1.59 pF, -0.028 | 1.84, 2.36 pF, -0.006 |
| LSB fitted, swept mean step (fF) | 117.1, 116.7 | 130.1, 129.7 | 130.0, 129.7 | 104.2, 103.8 |
| asat, prapp | 0.778 V, 1.69 | 0.694 V, 1.53 | 0.676 V, 1.48 | 0.891 V, 1.63 |
| taudet, taurst (ns) | 6.4, 1.7 | 11.7, 4.3 | 9.9, 3.4 | 4.3, 1.0 |

On the 10 seeds at tt, loss_db is 0 to 0.016 dB (code 6 on four seeds), err_db 0.033 to 0.035 dB and the offset -2.22 to +2.05 mV, within 0.05 mV of the offset bench's table above. From the whole run of commit 84b5651 (the model bench at each seed, beside the offset bench's F - S of the same seed):

| seed | offset bench F - S (mV) | offset in the model (mV) | code held on the model | loss_db (dB) |
|---|---|---|---|---|
| 1 | 2.018 | 2.053 | 6 | 0.0145 |
| 2 | 0.617 | 0.588 | 6 | 0.0142 |
| 3 | -1.620 | -1.586 | 7 | 0 |
| 4 | 0.173 | 0.203 | 7 | 0 |
| 5 | 0.301 | 0.275 | 7 | 0 |
| 6 | -2.234 | -2.220 | 7 | 0 |
| 7 | -0.944 | -0.925 | 7 | 0 |
| 8 | -0.167 | -0.181 | 7 | 0 |
| 9 | 0.861 | 0.909 | 6 | 0.0124 |
| 10 | 0.686 | 0.681 | 6 | 0.0158 |

- gsw comes out negative at every corner, although the tank's conductance at 2.44 GHz rises by 6% from code 0 to 15 at tt. The capacitance from the resonance with Lt is not exactly the bank's at the carrier (at tt the tank's susceptance at 2.44 GHz spans 1.56 pF over the codes against 1.75 pF from the resonances), and gsw takes up the difference.
- At ss_cold the held level approaches its final value with 14 ns (taudet plus 2.7 ns of the sampling switch), so one window leaves 1.3% of the step from the reset level, alike on both paths. The reset level rises with the tone at T, from 0.08 V at 0.5 V to 0.26 V at 0.95 V at ss_cold, because the tone drives the follower during the reset. The model holds one vrst, taken at the tone's amplitude.

The transistor runs are reduced against the benches they come from, each checked at tt:

| run | reduction | effect |
|---|---|---|
| power sweep | 5 levels, 4 ns from the operating point, 5 ps step (comp: 11 levels, 8 ns) | asat 0.7784 against 0.7835 V, prapp 1.687 against 1.744, ktank 1.4778 against 1.4779; a 10 ps step read the gain 0.12 dB low |
| detector transfer | 40 ps step, reltol 1e-3 (against 20 ps, 1e-4) | held levels within 1.7 mV, slope at 0.7 V within 1%, half the CPU time |
| offset | sampling run at 40 ps and reltol 1e-3, 9 trials in place of 11 | F - S within 0.05 mV on all 10 seeds |
| tank | 301 points in place of 1001 | resonances within 0.1 MHz of span's |

ngspice CPU seconds of each part, one run alone on the machine:

| part | tt | ss_cold |
|---|---|---|
| two-port | 4.4 | 4.2 |
| tank | 5.0 | 4.8 |
| power sweep | 13.6 | 13.7 |
| detector transfer | 16.8 | 17.0 |
| switch | 0.8 | 0.7 |
| offset | 20.6 | 23.5 |
| model decks (gains, calibration, two tones) | 0.3 | 0.3 |
| whole run | 61.5 | 64.2 |

Repeated runs of the same bench took 46 to 71 CPU s, the most with two runs side by side, so the four corners and 10 seeds add about 14 CPU minutes to a whole run.

### Crossed corners

Each block's short bench was run at crossings that the specification's ranges allow and the locked corners leave out (`make crossed`, benches/crossed.toml, outside CI). The coils follow the transistors. The columns from S21 to mu are the schematic of commit ad80f3b, whose amplifier, bank and detector are those of this commit, with the estimated wire loads. The pick and offset columns are `signoff sim benches/crossed.toml pick offset` of commit d4f97a5, with the extracted core and the resized comparator.

| crossing | S21 / S11 / S22 at the best code (dB) | best code | S21 / S11 / S22 over the calibrated codes (dB) | compression at 0 dBm (dB) / OP1dB (dBm) | supply (mA) | span (%) | mu | pick right, margin (mV) | decision offset, no mismatch (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.08 V, bcs | 15.83 / -15.78 / -24.38 | 6 | 15.44 / -15.77 / -8.69 | 0.65 / 1.42 | 20.94 | 32.1 | 1.0005 | 2, 5.99 | 0.010 |
| ss, 85 C, 1.08 V, bcs | 14.30 / -15.15 / -17.53 | 5 | 13.93 / -15.13 / -8.88 | 0.74 / 1.10 | 21.76 | 32.0 | 1.0005 | 2, 5.32 | 0.087 |
| ss, -20 C, 1.32 V, wcs | 15.39 / -12.34 / -14.70 | 4 | 14.90 / -12.34 / -7.38 | 0.25 / 5.59 | 17.74 | 36.2 | 1.0007 | 2, 10.39 | 0.012 |
| ff, 85 C, 1.08 V, bcs | 14.12 / -8.11 / -17.13 | 10 | 13.64 / -8.11 / -7.75 | 0.47 / 2.41 | 21.24 | 32.7 | 1.0004 | 2, 4.13 | 0.001 |
| ff, 85 C, 1.08 V, wcs | 14.41 / -9.89 / -15.60 | 7 | 13.92 / -9.88 / -7.56 | 0.35 / 3.27 | 20.47 | 36.1 | 1.0006 | 2, 6.73 | 0.003 |
| ff, -20 C, 1.32 V, wcs | 15.85 / -11.11 / -19.61 | 8 | 15.44 / -11.10 / -8.53 | 0.17 / 6.25 | 19.46 | 36.7 | 1.0006 | 2, 7.87 | 0.003 |

- Compression at 0 dBm with ss and bcs passives was 1.11 dB (-20 C) and 1.23 dB (85 C) in the first cut. The capacitive tap fixed it, and CI keeps the case through comp's bcs sweep at ss_cold and ss_hot.
- S22 over the calibrated codes misses -8 dB at three crossings (-7.38, -7.75 and -7.56 dB), the window limit of s22_calibrated. These cases are not in CI.
- The pick margin is 4.13 mV at ff, 85 C, 1.08 V with bcs passives, under the plan's 5 mV and 1.9 mV over the worst offset sample. Every pair picks right at every crossing.
- S11 at ff, 85 C, 1.08 V with bcs passives is -8.11 dB, as in the first cut.

### Logic layout

cal_search is laid out by the stock OpenROAD flow of the kit (flow/config.mk), from the SystemVerilog through Yosys's slang reader to a routed and filled block. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners at once, with a hold margin of 0.1 ns. The SDC (flow/cal_search.sdc) sets the 62.5 ns clock, a 5% derate early and late, and a fifth of the period for the logic on either side of each port, counted from the mean clock arrival at the registers once the tree is built. CMP counts from the falling edge, because the comparator decides on CCLK, which rises on that edge.

Each corner is then timed alone on the routed layout, on the flow's SPEF with the capacitance scaled by 1.12 (slow) and 0.88 (fast). The violations add the detailed router's DRC count, the nets that break the antenna rule, the findings of the kit's minimal KLayout deck on the GDS (density rules aside, because they belong to the filled chip), the slew, capacitance and fanout limits at both corners, and any warning of check_setup. From `signoff sim signoff/parlo.toml flow --corner tt`:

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

The worst setup path runs from CMP into the search bounds, and the worst hold path is at the fast corner. The flow runs on two threads and took 82 to 120 s of wall time and 97 to 141 s of CPU time here (five runs, with other work on the machine). The stages themselves take 37 to 56 s, the detailed router 23 to 37 s of it, and the rest goes to the Makefile setting up each step.

## Run time

Every bench runs one ngspice process at a time on one thread. The seconds below are the CPU seconds that each bench prints (`# cpu_s`, ngspice's for the simulation benches, OpenROAD's and KLayout's for flow), from the whole `.ci/run` on a clean clone of commit 84b5651 with an empty HOME (run 84b5651), with up to eight benches sharing the 8 cores of this machine. That run took 16.5 minutes and 76 CPU minutes in all, of which the benches take 71.6 minutes and the three planted faults 4.0 minutes (the detector fault reruns the model bench at four corners). A 2-core machine therefore needs about 40 minutes. The longest bench run is selftune at 552 CPU s. signoff/core.toml (DRC, LVS, extraction, the tank row and the layout fault) takes under a minute. The same benches ran about 1.5 times slower on the machine of the earlier run of commit d4f97a5 (96 CPU minutes without the model, logic and flow benches), so the figures below are of this machine.

| bench | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | total |
|---|---|---|---|---|---|---|
| sparam | 5 | 4 | 4 | 7 |  | 20 |
| stab | 6 | 5 | 4 | 6 |  | 20 |
| span | 7 | 6 | 5 | 8 |  | 26 |
| supply | 22 |  |  |  |  | 22 |
| comp | 135 | 184 | 177 | 164 |  | 659 |
| pick | 169 | 166 | 177 | 173 |  | 685 |
| offset | 30 | 30 | 29 | 30 | 364 | 481 |
| step | 203 | 204 | 205 | 220 |  | 832 |
| selftune | 552 |  |  |  |  | 552 |
| model | 68 | 67 | 64 | 69 | 613 | 882 |
| logic | 8 |  |  |  |  | 8 |
| flow | 108 |  |  |  |  | 108 |

The search benches run with `set xtrtol=7`, because any XSPICE device otherwise lowers trtol to 1 for the whole circuit, and with reltol 1e-3 in their own decks against the header's 1e-4. selftune stops 50 ns after the latest possible DONE (1.81 us) and step 50 ns after its first CMP read. comp keeps its 5 ps step at the best code and uses 10 ps on the codes near it. Each bench whose settings changed was run once at tt on the first cut's design, before the output stage and the comparator changed (old: CI run of commit 0d66e3d; new: `signoff sim` at tt on the same design):

| bench | figure | old settings | new settings | CPU s, old to new |
|---|---|---|---|---|
| pick | pair (4, 5), pair (9, 10) | 11.58, -18.37 mV | 11.25, -18.56 mV | about 420 (wall) to 241 |
| selftune | DONE, code, loss | 1.6004 us, 6, 0.0044 dB | 1.6004 us, 6, 0.0044 dB | about 3168 (wall) to 840 |
| step | right | 1 | 1 | about 1252 (wall) to 358 |
| comp | compression, OP1dB, tone, Vds, near | 0.375 dB, 3.06 dBm, 0.719 dB, 1.300 V, 0.411 dB | 0.375 dB, 3.06 dBm, 0.719 dB, 1.301 V, 0.400 dB | 258 to 213 |

The pick margin moved by 0.33 mV at tt, which we accept for the halved run time. No bench met "timestep too small" at the looser settings at any corner.

A 100 ns transient of the whole circuit with the tone, at tt (supply deck stretched to 100 ns, code 5), on the drawn output stage of commit 2e8cb5e, the capacitive tap before Cc, Cs and Cp took their last sizes. All three runs took 22,201 time points and gave the same supply current. On the L-section output stage before it (commit 790385e) the same runs took 67, 438 and 96 s with 116, 435 and 116 devices.

| netlist of the drawn core | PSP devices in the circuit | ngspice CPU |
|---|---|---|
| schematic | 116 | 95 s |
| Magic's extraction, one device a finger | 530 | 581 s |
| joined fingers (signed off) | 116 | 104 s |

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
