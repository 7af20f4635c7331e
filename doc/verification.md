# Verification

Parlo is judged by three signoff configurations. signoff/parlo.toml simulates every row on the extracted blocks, wired by ip/parlo.sp with the kit buffers, the coils and the straps between the blocks as capacitors. signoff/core.toml judges the DRC, LVS and extraction of each drawn block and holds one row of the project's own on each block alone. signoff/top.toml judges the top cell's DRC, LVS, extraction and LEF abstract, and holds S21 and the best code on the whole extracted top cell. The sign-off figures are in the results table of the README.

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

The rows of core.toml run on the joined extraction of each block (pre_layout=1), and their table is in the README. Two of them are read as follows.

- The detector's gain is the held difference at VB - VA for a tone 1% larger at T, with the drawn bias and comparator around it. The pick pairs differ by 1 to 2% of T's amplitude.
- The systematic offset is the offset bench's F - S on the drawn detector and comparator without mismatch, so it is the layout's own share. X and Y differ by 0.032 fF and OA and OB by 0.0006 fF (Magic's extraction, run a5cb5af).

### Top cell

benches/top_s21.sp is a plain deck on the extracted top cell (signoff/top.toml, `extracted` = the joined netlist of `make top-extract`) inside ip/parlo.sp with straps=0, so the coils are added and the drawn straps are not counted twice. It sweeps the 16 codes with `alter` on DC code sources and one `sp` at 2.44 GHz each, and prints the largest S21 and its code, the first on a tie, as sparam does. With the blocks' own extractions and straps=1 in place of the top cell, it gave sparam's figures at all four corners to the digits printed. It is an AC sweep only and takes 5 to 6 CPU s a corner, so no transient was timed on the top cell's netlist.

The top cell's planted fault (tests/faults/top_detector_t_strap.patch) shortens the strap from Cs to the detector, so the detector's coupling capacitor is left apart from T, and LVS of parlo_core must fail.

## Decision offset

### The bench

The offset bench (benches/offset.py) simulates the bias and the detector and comparator as wired in ip/parlo.sp (sense), all extracted, with T driven at 0.75 V peak through 90 ohm. The offset at VB - VA is F - S, where F is the comparator's flip point and S the residual that the two sampling paths leave on VB - VA when both sample the same detector output in one compare step.

- F comes from an 11-trial bisection on levels held on CA and CB. Each trial starts from an operating point with the SR latch preset low, raises CCLK at 2 ns and reads CMP 31 ns later, on the edge where the logic reads it. The tone is off during the trials, because with SA and SB open it reaches VA and VB only through the switches' overlap (under a microvolt) and its cycles would set every trial's time step.
- The final bracket, widened by 5 uV on each side, is then run with the latch preset low and preset high. A level whose decision depends on the starting state fails the bench (meas/offset.py, tests/test_meas_offset.py). Within a few microvolts of F the decision did move with the preset state and with the held levels' last microvolt, and one term of the first contribution table failed on it (doc/failures.md), so the bracket's ends are kept 5 uV clear of the last bisection step. A latch that reads its starting state moves every decision within about 0.2 mV of F, so the check still catches it.
- At the bracket's ends the bench prints the time from CCLK until CMP stays within a tenth of VDD of its rail (`decision_ns`), the largest swing of the held VB - VA while CCLK is high (`kick_peak_mv`) and what is left of it 3 ns after CCLK falls (`kick_mv`).

Before any circuit change, the bench was run on the circuits of commit 2df2509 (those of run 9a5c079) at every corner (`signoff sim ... offset`) and on the 10 seeds (the first 10 of the 40-seed run below, `make offset-budget` with the bench of commit 8b29482). The old bench read CMP 3.5 ns after CCLK from the operating point's latch state:

| run | F - S, old bench (run 9a5c079) (mV) | F - S, new bench (mV) | old less new (mV) |
|---|---|---|---|
| tt | 0.132 | 0.132 | 0.000 |
| ss_cold | 0.093 | 0.094 | -0.001 |
| ss_hot | 0.223 | 0.107 | 0.116 |
| ff_cold | 0.193 | 0.193 | 0.000 |
| seed 1 | 2.162 | 2.160 | 0.002 |
| seed 2 | 1.932 | 1.898 | 0.034 |
| seed 3 | 2.578 | 2.557 | 0.021 |
| seed 4 | 2.595 | 2.573 | 0.022 |
| seed 5 | 0.469 | 0.448 | 0.021 |
| seed 6 | 2.313 | 2.230 | 0.083 |
| seed 7 | 3.976 | 3.974 | 0.002 |
| seed 8 | 1.033 | 1.035 | -0.002 |
| seed 9 | -0.680 | -0.680 | 0.000 |
| seed 10 | -2.617 | -2.617 | 0.000 |

The old reading was off by 0.12 mV at most (ss_hot), and by 0.08 mV at most on the seeds, so the old bench did not cause the missed seed.

### Where the offset comes from

`make offset-budget` runs the offset bench at tt on the extracted detector and comparator with one parameter of one device moved by one sigma of the kit's mismatch model at a time, then 40 seeds (benches/offset_budget.py, benches/offset_summary.py, benches/offset_budget.toml, outside CI). The threshold and mobility terms move delvto and factuo directly, through a copy of the kit's sg13_lv subcircuits that the bench writes into its run folder from the kit's own model file, with both as parameters. The length and width terms move l by 2 nm and w by 4 nm. The sigmas are read from the kit's mismatch files: 3.9 and 2.2 mV um on the threshold of sg13_lv_nmos and sg13_lv_pmos, 0.5% and 0.33% um on the mobility, and 1% um on the area of a cmim. Every device of the comparator and the detector is moved, both devices of every pair, and CA and CB's four cmims. The comparator's devices that cannot reach VA or VB while CA and CB sample take the nominal run's held levels and skip the sampling run. The root sum of squares of the terms is the predicted sigma. The bisection resolves F to about 0.02 mV, so terms of that size are the bench's resolution, not the device's.

The terms over 0.05 mV in either run, one sigma each, before the resize (circuits of commit 2df2509) and after it (commit 95b3e86):

| term | before (mV) | after (mV) |
|---|---|---|
| XM1 length (input pair) | +0.858 | +0.291 |
| XM2 length | -0.837 | -0.291 |
| XM3 threshold (pMOS latch) | +0.606 | +0.195 |
| XM4 threshold | -0.606 | -0.195 |
| XM3 length | +0.430 | +0.098 |
| XM4 length | -0.410 | -0.078 |
| XM6 threshold (nMOS latch) | +0.332 | +0.117 |
| XM5 threshold | -0.312 | -0.117 |
| XIAP length (output inverter) | +0.312 | +0.059 |
| XIBP length | -0.293 | -0.059 |
| XM1 threshold | +0.294 | +0.233 |
| XM2 threshold | -0.272 | -0.234 |
| XSB threshold (sampling switch) | +0.233 | +0.259 |
| XSA threshold | -0.232 | -0.259 |
| XM2 mobility | +0.118 | +0.059 |
| XM6 length | +0.117 | +0.059 |
| XM4 mobility | +0.117 | +0.020 |
| XM1 mobility | -0.116 | -0.039 |
| XP1 threshold (precharge of X) | +0.098 | -0.020 |
| XP2 threshold | -0.098 | +0.020 |
| XM3 mobility | -0.098 | -0.020 |
| XM5 length | -0.098 | -0.039 |
| XP3 threshold (precharge of OA) | +0.078 | +0.020 |
| XSA mobility | +0.064 | +0.070 |
| XSB mobility | -0.062 | -0.070 |
| XP4 threshold | -0.059 | +0.000 |
| XM5 mobility | +0.059 | +0.020 |
| XM6 mobility | -0.059 | -0.020 |
| the other 104 terms, root sum of squares | 0.133 | 0.093 |
| predicted sigma | 1.822 | 0.755 |

| 40 seeds at tt | before | after |
|---|---|---|
| F - S without mismatch (mV) | 0.132 | 0.077 |
| mean (mV) | 0.242 | -0.014 |
| sigma about the offset without mismatch (mV) | 2.020 | 0.636 |
| prediction against that sigma | -10% | +19% |
| worst seed (mV) | -4.843 | -1.267 |

Both tables agree with their seeds: the prediction lies within 25% of the seeds' sigma and the mean within 0.5 mV of the offset without mismatch, so no term is missing. The 10 seeds of the last CI run, with a mean of 1.38 mV and 8 of 10 positive, were a chance draw. Terms of the tail, the clock inverter, the detector's follower and reset and the SR latch read 0.02 mV or less, as the circuit's symmetry makes them.

The length of the input pair, the threshold of the pMOS latch and the output inverters' pMOS length carried two thirds of the variance. The kit's 2 nm length sigma gives each a fixed fraction of its current, which reaches the input through the pair's overdrive and through the gain that the pair has built before the latch takes over. With the 24 um tail switch the pair integrated at about 0.4 V of overdrive. The resize:

| device | before | after | reason |
|---|---|---|---|
| XMT (tail) | 24u/0.13u | 4u/0.7u | weak, so the pair integrates at lower overdrive and builds more gain before the latch |
| XM1, XM2 (pair) | 60u/1.1u | 60u/1.5u | length term |
| XM3, XM4 (pMOS latch) | 8u/0.2u | 16u/0.2u | threshold term; a longer L moved the offset onto XM5 and XM6 (doc/failures.md) |
| XM5, XM6 (nMOS latch) | 4u/0.52u | 8u/1u | threshold term |
| XIAP, XIBP (output inverters) | 4u/0.13u | 4u/0.26u | length term |

The sizes were chosen on the schematic from partial tables of one device of each pair (OFFSET_BUDGET_ONLY), which read about a fifth lower than the extracted tables, and then checked by the whole table on the redrawn, extracted comparator. The sampling switches now carry the largest single term. Their threshold mismatch sets their charge injection, which grows with their area, so they stay at 0.5u/0.13u.

The integration is sensitive to the wiring of the inner nets: 1 fF at X moves F - S by 3.40 mV before the resize and 1.37 mV after it, 1 fF at OA by 2.68 and 0.63 mV. The rows xy_unbalance and oab_unbalance in core.toml hold the unbalance that costs 0.25 mV, 0.18 fF and 0.4 fF. The drawn comparator has 0.032 fF and 0.0006 fF.

### After the resize

From `signoff sim signoff/parlo.toml offset` on commit 95b3e86, every block extracted:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| F - S without mismatch (mV) | 0.077 | 0.055 | 0.070 | 0.099 |
| decision time on 0.02 mV (ns) | 7.7 | 9.4 | 11.4 | 5.5 |
| held VB - VA after one decision (mV) | 0.027 | 0.012 | 0.214 | 0.030 |
| largest swing while CCLK is high (mV) | 22.5 | 19.2 | 17.9 | 27.6 |

The swing while CCLK is high is the regenerating X and Y coupled back through the pair's gate-drain capacitance. It comes after the decision and is gone once the comparator resets, and the next compare samples CA and CB anew.

The 10 fixed seeds at tt (the first 10 of the 40 above) read +0.289, +0.717, +0.562, -0.874, +0.062, -0.387, +0.260, -0.339, +1.034 and -0.301 mV, the worst 1.03 mV at seed 9, against 3.2 mV budgeted and 3.5 mV in the row decision_offset_mismatch.

The pick margin must be at least twice the worst seed plus the corner's offset without mismatch less tt's. With pick on commit 95b3e86:

| corner | pick margin (mV) | twice the worst seed plus the corner's shift (mV) |
|---|---|---|
| tt | 8.40 | 2.07 |
| ss_cold | 11.19 | 2.05 |
| ss_hot | 9.45 | 2.06 |
| ff_cold | 6.48 | 2.09 |

The rule's sum stays under 5.5 mV, so the row pick_margin keeps its limit. Pick at ff_cold on the 10 seeds (`signoff sim benches/pick_seeds.toml pick --samples 10`, outside CI) picks both pairs right on every seed with margins of 6.16 to 6.64 mV.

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

On the 10 seeds at tt (model bench on commit 95b3e86) err_db is 0.036 to 0.038 dB, the model holds code 7 on every seed and loses nothing, and the offset that it measures with its shorter search lies within 0.05 mV of the offset bench's on every seed. That run also took the 10 seeds at the other three corners, which CI does not. There the model's offsets reach 2.55 mV at ss_cold and 3.05 mV at ss_hot (sigma 1.41 and 1.82 mV), against a sigma of 0.59 mV at tt and 0.62 mV at ff_cold, the codes held lie from 3 to 5 at the slow corners, and the largest loss is 0.073 dB (ss_cold). The pick margin there is 11.19 and 9.45 mV. The contribution table runs at tt only, so the slow corners' larger spread is not broken down into terms.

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

The logic bench (benches/logic.py) runs cal_search in d_cosim against the envelope model (model/parlo_env.va) with fixed typical parameters, so that it judges the search and not a fit. The parameters are the model bench's fit of the drawn IP at tt (`signoff sim signoff/parlo.toml model --corner tt` on commit 2df2509), within 0.5% of what run 9a5c079 recorded for q0, c0, the bank step, asat, prapp, kdet and taudet and within 4% for gsw and taurst, which that run gave to two digits. The bank takes the fitted capacitance of each bit. The peak is moved onto each code from 0 to 15 through c0, and each peak is searched with comparator offsets of -2, 0 and +2 mV at the -12 dBm tone, the worst of the 10 seeds (1.03 mV) rounded up to the next millivolt. For R2, peak 8 is searched again with the tone at -9.09 dBm, where the output sits at its 1 dB compression point. A run fails when the code it holds lies more than 2 codes from the peak or DONE comes later than 2 us after EN. The Icarus testbench of cal_search runs last and adds its failed cases, and a missing or unreadable result line counts as a failure.

`signoff sim signoff/parlo.toml logic` on commit debd582 gives failures = 0 in 9.4 CPU s. The testbench passes its 130 cases, and DONE comes 1.6003 us after EN in every run. The codes held:

| offset | peak 0 to 15 | compressed, peak 8 |
|---|---|---|
| -2 mV | 0 1 2 3 4 5 7 7 9 10 11 12 13 14 15 15 | 9 |
| 0 | 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 |  |
| +2 mV | 0 1 2 3 4 5 5 7 7 8 9 10 11 12 13 14 | 7 |

Every case lands within one code of its peak. From peak 8 up, 2 mV moves the code by one, and at peak 7 neither offset moves it. With the parameters of the earlier extracted core and offsets of 3 mV (run 9a5c079) peaks 14 and 15 landed two codes low. With the drawn IP's parameters and offsets of 4 mV (`signoff sim` of this bench on commit 2df2509), five cases landed two codes from the peak and none further.

A calibration run of the model (2.1 us) takes 0.19 CPU s at its 1 ns largest step, and every code and DONE time of the bench is the same at 0.5 ns. The S21 sweep over 16 codes takes 0.02 CPU s. With these parameters the model's OIP3 at the best code is 17.0 dBm at -22 dBm a tone (oip3_dbm's level). The Rapp curve with prapp = 1.5 gives IM3 of fourth order, so OIP3 depends on the level: 20.0 dBm at -28 dBm a tone and 14.1 dBm at -16 dBm.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before it reruns the fault's row at every corner. A fault in a drawn block is made alike in its schematic and its layout script, so that LVS still matches and the simulated netlist is the redrawn cell's.

| fault | slip | row | figure with the fault |
|---|---|---|---|
| bias_replica_mirror | the mirror branch of the M2 replica loses its four units (bias.sp and bias.py) | s21 | S21 of 4.25, 3.88, 2.36 and 6.31 dB at tt, ss_cold, ss_hot and ff_cold (run a5cb5af) |
| detector_coupling_vdb | the detector's tank input wired to VDB in the top wiring (parlo_core.sp, sense) | cal_loss | cal_loss of 1.97, 0.98, 0.89 and 3.21 dB at tt, ss_cold, ss_hot and ff_cold, the model holding code 0 (run a5cb5af) |
| search_lo_mid | the search sets lo = m in place of m + 1 (cal_search.sv) | logic_bench | 121 failures, all of them testbench cases (run a5cb5af; 123 in run 9a5c079 with offsets of 3 mV) |
| bank_unit_to_bit3 (core) | one unit of bank bit 2 drawn into bit 3 (core.py) | lvs:capbank | LVS mismatch, the cmim areas of XC2u0 and XC3u0 differing between schematic and layout (run a5cb5af) |
| top_detector_t_strap (top) | the strap from Cs to the detector stops short of Cs (top.py) | lvs:parlo_core | LVS mismatch, 84 nets in the layout against 83 in the schematic, with one cmim top plate missing from port T and left on a net of its own (run a5cb5af) |

## Crossed corners

Each block's short bench was run at six crossings that the specification's ranges allow and the locked corners leave out (`make crossed JOBS=6`, benches/crossed.toml, outside CI) on the drawn IP. The table is in doc/design_review.rst (Crossed corners). S22 over the calibrated codes misses -8 dB at three crossings (-7.88, -7.68 and -7.94 dB), and the pick margin falls to 4.60 mV at ff, 85 C, 1.08 V with bcs passives, under the 5.5 mV budget but over the 2.07 mV that twice the worst seed plus that crossing's offset shift asks. No crossing falls under that sum (run of `make crossed JOBS=6` on commit f3eac41). Every pair picks right at every crossing, and OP1dB with bcs passives at the slow corners is 1.37 and 1.70 dBm. These cases are not in CI.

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

Every bench runs one ngspice process at a time on one thread. The seconds below are the CPU seconds that each bench prints (`# cpu_s`, ngspice's for the simulation benches, OpenROAD's and KLayout's for flow), from the whole `.ci/run` on a clean clone of commit a5cb5af with an empty HOME (run a5cb5af), with up to eight benches sharing the 8 cores of this machine. That run took 20.3 minutes of wall time and 97.5 CPU minutes in all (`time`, 95.6 minutes user and 1.9 minutes system).

The benches of parlo.toml take 82.9 CPU minutes. This is the sum of the unrounded `# cpu_s` lines of all 56 bench runs in build/signoff/parlo/spec, seeds included (4971 s), and the table below rounds each figure to the second. The three planted faults of parlo.toml take 154 s of wall time (the bias fault redraws and re-extracts the cells and reruns sparam, the detector fault reruns the model bench at four corners). signoff/core.toml (DRC, LVS, extraction, nine rows and the layout fault) takes about 75 s of wall time, of which its offset bench takes 211 CPU s (the sum of its four `# cpu_s` lines). signoff/top.toml (DRC, LVS, extraction and LEF abstract of the top cell, top_s21 at four corners and the strap fault) takes about 19 s of wall time, from the time stamps of build/signoff/top. Its top_s21 deck prints no CPU seconds. Run by hand under ngspice on the same extracted netlist, it took 5 to 6 CPU s a corner.

A 2-core machine therefore needs about 50 minutes, the run's 97.5 CPU minutes shared by two cores (48.7 minutes) and rounded up. The longest bench run is selftune at 608 CPU s.

| bench | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | total |
|---|---|---|---|---|---|---|
| sparam | 8 | 7 | 7 | 8 |  | 30 |
| stab | 5 | 5 | 6 | 5 |  | 20 |
| span | 7 | 8 | 8 | 8 |  | 30 |
| supply | 18 |  |  |  |  | 18 |
| comp | 168 | 205 | 204 | 182 |  | 758 |
| pick | 216 | 204 | 218 | 212 |  | 849 |
| offset | 38 | 40 | 40 | 46 | 511 | 675 |
| step | 264 | 262 | 267 | 281 |  | 1074 |
| selftune | 608 |  |  |  |  | 608 |
| model | 57 | 55 | 55 | 50 | 556 | 772 |
| logic | 8 |  |  |  |  | 8 |
| flow | 130 |  |  |  |  | 130 |

The offset bench's trials now run for 34 ns in place of 6 ns, but with the tone off and a 100 ps largest step, so its run time did not grow (52 CPU s at tt in run 9a5c079, 38 CPU s in run a5cb5af). Outside CI, `make offset-budget` took 3157 CPU s for the table (134 runs) and about 28 CPU minutes for the 40 seeds, 14.5 minutes of wall time on six workers.

Against the run of commit 84b5651 (76 CPU minutes, extracted output stage and bank, the rest as schematic), step grew from about 205 to 330 CPU s a corner and selftune from 552 to 824 CPU s. The cause was not isolated. A 100 ns transient of the whole circuit with the tone at tt (supply deck stretched to 100 ns, best code), the three netlists run side by side, on the circuits of commit ae4ad3f, which are those of this commit except the comparator, resized since with the same devices:

| netlist of the six blocks | MOS devices in the blocks | ngspice CPU |
|---|---|---|
| schematic | 80 | 61.0 s |
| Magic's extraction, one device a finger (pre_layout=0) | 695 | 596.2 s |
| joined fingers, pre_layout=1 (signed off) | 83 | 69.6 s |

The joined netlist holds three more devices than the schematic, the dummies of the comparator and the bias, which are shorted. The nine kit buffers add their own devices to every netlist alike.
