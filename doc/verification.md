# Verification

Parlo is judged by three signoff configurations. signoff/parlo.toml simulates every row on the extracted blocks, wired by ip/parlo.sp with the kit buffers, the coils and the straps between the blocks as capacitors. signoff/core.toml judges the DRC, LVS and extraction of each drawn block and holds one row of the project's own on each block alone. signoff/top.toml judges the top cell's DRC, LVS, extraction and LEF abstract, and holds S21 and the best code on the whole extracted top cell. The sign-off figures are in the results table of the README.

## Benches

### Whole circuit

Every row of parlo.toml is measured by a command bench in benches/ (sparam, stab, comp, span, supply, step, selftune, pick, offset, logic, model, flow, reload and levels), which prints its figures and its CPU seconds. The benches run the output stage at level 7, with every slice on, except the levels bench and the model bench's sweep of S21 against level. mu comes from stab and falls toward 1/|S22| at 0.1 GHz, because Cs blocks the output port there.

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
- The systematic offset is the offset bench's F - S on the drawn detector and comparator without mismatch, so it is the layout's own share. X and Y differ by 0.032 fF and OA and OB by 0.0006 fF (Magic's extraction, run 5b7528e).

### Top cell

benches/top_s21.sp is a plain deck on the extracted top cell (signoff/top.toml, `extracted` = the joined netlist of `make top-extract`) inside ip/parlo.sp with straps=0, so the coils are added and the drawn straps are not counted twice. It sweeps the 16 codes with `alter` on DC code sources and one `sp` at 2.44 GHz each, and prints the largest S21 and its code, the first on a tie, as sparam does. With the blocks' own extractions and straps=1 in place of the top cell, it gave sparam's figures at all four corners to the digits printed. It is an AC sweep only and takes 5 to 6 CPU s a corner, so no transient was timed on the top cell's netlist.

The top cell's planted fault (tests/faults/top_detector_t_strap.patch) shortens the strap from Cs to the detector, so the detector's coupling capacitor is left apart from T, and LVS of parlo_core must fail.

In run 5b7528e top.toml ran after parlo.toml and passed, and its figures are in the README (Top cell) and the datasheet (Layout).

### Output levels

The levels bench (benches/levels.py) runs the whole circuit, every block extracted, with the slice controls S0 to S6 driven by bench sources in place of the logic:
- Level 7 at every code, one two-port sweep of 9 points from 2.40 to 2.48 GHz a code. Its best code is the calibrated code, and the codes within 0.5 dB of it are level 7's window.
- Levels 0 to 6 on the window and two codes either side, where their own best codes lie, with the same sweep. A level whose best code falls on the edge of those codes fails the bench. Each level's quiescent supply current comes from an operating point without a tone.
- At every level, a transient of 4 ns at 10 ps at the calibrated code for each of three inputs, -30, -16 and -12 dBm. Compression is read at the level's rated output, 0 - 2 (7 - k) dBm at level k, from the three output amplitudes (meas/compression.py). The three inputs bracket every rated output, because each level's gain reaches it near the same input.
- At tt alone, the level change: the tone at -12 dBm and the calibrated code throughout, level 7 to 0 at 10 ns and back at 140 ns, 270 ns at 25 ps. The amplitude over the four cycles that end 100 ns after each edge is compared with the amplitude at the end of its span, 130 ns after the edge, where the output is still settling. The figure is therefore not the error against the settled amplitude.

It prints, for every level, S21 at its own best code and at the calibrated code, the worst S11 and S22 over the window, the supply current and the three outputs. The figures are the smallest and largest step of S21 at the calibrated code between adjacent levels, the worst compression, the worst S11 and S22 over the window and each level's own best code at every level, the largest loss of a level's own best code against the calibrated one, each level's current and, at tt, the larger of the two changes. The bench took 76 to 133 CPU s a corner in run 5b7528e, within the 4 CPU minutes that the plan set.

In run 5b7528e (extracted IP) every level's own best code was level 7's at every corner, the steps lay from 1.84 to 2.10 dB, the worst compression was 0.56 dB (ss_hot, level 7), and the worst S22 was -8.08 dB (tt, level 7). Read 100 ns after each edge against the amplitude 130 ns after it, the output lay 0.035 dB under after the edge from 7 to 0 and 0.082 dB over after the edge from 0 to 7. The datasheet holds the table of every level (`python3 doc/plots.py --run 5b7528e --spec DIR --levels`).

### Code reload

The reload bench (benches/reload.py) runs the whole circuit at tt with cal_search acting through d_cosim, the tone applied, EN at 100 ns, and LOAD high and CODE_IN at 5 before EN rises. Code 5 lies away from the search's idle code 8, so a reload that did not happen shows. The run stops 50 ns after the latest DONE of a reload, 6.5 cycles after EN. It prints the DONE time from EN and the code on the bank after DONE, and reload_ok is 1 when that code is CODE_IN. In run 5b7528e DONE came 0.3504 us after EN at code 5, in 212 CPU s.

## Layout rules

The drc checks of core.toml and top.toml run the kit's KLayout deck, main and extra rules, with no marker allowed. Two of its rules are read more loosely there than they are worded. Its LU.b lets an N+ diffusion outside NWell through when any part of it lies within 20 um of a substrate tie, where the rule asks it of every part. Its TV2.c, an enclosure check, found nothing on a TopVia2 lying 0.68 um past the edge of its TopMetal1 (the top cell of commit 99f4cbe). The stricter readings are not part of CI. On commit 64e159d they were run once, by a KLayout script outside the project, on the six blocks and on parlo_core: every part of N+Activ outside NWell within 20 um of a pSD tie outside NWell, and every TopVia2 inside TopMetal1 and TopMetal2 with 0.5 um to spare. Neither found anything.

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

The model bench (benches/model.py) fits the envelope model to the transistors at its own corner and seed and then runs the model. Its transistor runs are the two-port at every code (2.40 to 2.48 GHz in 10 MHz steps), S21 at 2.44 GHz at the best code at every output level, the tank's resonance with Lt at every code, a five-level power sweep at the best code, the detector's held level on VA after one reset and one sample window at four T amplitudes (0.6 to 1.05 times T at the tone), the sampling switch's small-signal admittances, and the offset bench's F - S through the same function (common.decision_offset). model/fit.py turns them into the 37 parameters of parlo_env, which the bench writes to params.json in its run folder before it calls model/run.py.

The gain equation is fitted on codes 0, 5, 10 and 15 with complex S21, each at the capacitance of its own resonance, so err_db over the 16 codes tests the form of the equation. Fitted on four codes around the best code instead, the constant-Q form Q (f/f0 - f0/f) misses by 1.2 dB at ss_cold and 1.5 dB at ss_hot (both at code 15), where the linear form misses by 0.07 and 0.09 dB. From magnitudes alone the four codes hardly fix q0, c0 and gsw apart, so the phase is used.

The model has seven slice inputs, as the output stage has. Their count of slices on selects the level, and gl0 to gl6 give each level's gain against level 7, taken from the transistors' S21 at the best code at that level (fit.levels). The level scales the gain and the saturation alike, so every level compresses at the same input. The bench then runs the model's S21 at the best code at every level, and level_err_db is the largest difference from the transistors over the eight levels. The level gains are fitted on those same eight transistor figures, so level_err_db checks that the model's level equation reproduces its fit; it predicts nothing beyond them. The calibration of the model runs at level 7, as on transistors.

After the calibration at the -12 dBm tone (loss_db, done_us), the bench runs the same calibration three more times on the same fitted model:
- with the tone at -18 dBm and at -6 dBm, 6 dB either side of the bench tone (loss_low_db and loss_high_db, rows cal_loss_tone_low and cal_loss_tone_high). The model's gain is small-signal before the Rapp curve, so the best code is the same at every tone level, and each loss is read as loss_db is.
- with the source at 0 V. It prints the code held and the comparator's offset, and no row judges it.

The detector is fitted from 0.6 to 1.05 times T at the bench tone. At the best code T reaches 0.53 to 0.56 of that at -18 dBm and 1.47 to 1.64 times it at -6 dBm (run 5b7528e), so both calibrations run on the fit's extrapolation, which the bench prints beside each.

From run 5b7528e, every block extracted:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| err_db (dB) | 0.037 | 0.029 | 0.029 | 0.036 |
| level_err_db (dB) | 0.0018 | 0.0060 | 0.0101 | 0.0012 |
| loss_db, loss_low_db, loss_high_db (dB) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| held code at -12, -18 and -6 dBm (transistors' best) | 7, 7, 7 (7) | 4, 4, 4 (4) | 4, 4, 4 (4) | 11, 11, 11 (11) |
| held code without a tone, comparator offset (mV) | 0, +0.066 | 0, +0.046 | 0, +0.063 | 0, +0.068 |
| done_us (us) | 1.6003 | 1.6003 | 1.6003 | 1.6003 |
| oip3_dbm (dBm) | 16.86 | 13.72 | 13.55 | 17.70 |
| q0, c0, gsw | 1.85, 2.50 pF, -0.010 | 1.54, 2.11 pF, -0.022 | 1.34, 1.96 pF, -0.032 | 2.09, 2.86 pF, -0.007 |
| LSB fitted, swept mean step (fF) | 139.6, 139.2 | 155.3, 155.0 | 155.5, 155.2 | 124.0, 123.6 |
| asat, prapp | 0.791 V, 1.51 | 0.696 V, 1.40 | 0.680 V, 1.36 | 0.916 V, 1.46 |
| gl0, gl6 (dB) | -13.94, -1.89 | -13.96, -1.89 | -13.87, -1.88 | -13.86, -1.84 |
| kdet (V/V) | 0.485 | 0.475 | 0.476 | 0.501 |
| taudet, taurst (ns) | 8.8, 1.4 | 11.4, 2.4 | 11.9, 2.4 | 6.5, 0.9 |

On the 10 seeds at tt (run 5b7528e) err_db is 0.037 to 0.038 dB, the model holds code 7 on every seed at -12 and -6 dBm and loses nothing, and at -18 dBm it holds code 8 on seed 9 (0.078 dB) and code 7 on the others. Without a tone it holds code 0 on the five seeds of positive offset and code 15 on the five of negative offset. The offset that the model bench measures with its shorter search lies within 0.05 mV of the offset bench's on every seed.

- gsw comes out negative at every corner. The capacitance from the resonance with Lt is not exactly the bank's at the carrier, and gsw takes up the difference.
- The model holds one reset level for the detector, taken at the tone's amplitude, although on transistors the reset level rises with the tone.
- The model carries no noise, so without a tone the held levels are equal and every decision follows the offset's sign.

The transistor runs are reduced against the benches they come from. Each reduction was checked at tt when the model bench was written, on the extracted core before every block was drawn, and has not been checked again on the drawn IP:

| run | reduction | effect |
|---|---|---|
| power sweep | 5 levels, 4 ns from the operating point, 5 ps step (comp: 11 levels, 8 ns) | asat 0.7784 against 0.7835 V, prapp 1.687 against 1.744, ktank 1.4778 against 1.4779; a 10 ps step read the gain 0.12 dB low |
| detector transfer | 40 ps step, reltol 1e-3 (against 20 ps, 1e-4) | held levels within 1.7 mV, slope at 0.7 V within 1%, half the CPU time |
| offset | sampling run at 40 ps and reltol 1e-3, 9 trials in place of 11 | F - S within 0.05 mV on all 10 seeds |
| tank | 301 points in place of 1001 | resonances within 0.1 MHz of span's |

ngspice CPU seconds of each part in run 5b7528e, with other benches and other work sharing the machine:

| part | tt | ss_cold |
|---|---|---|
| two-port | 5.2 | 8.3 |
| S21 at every level | 2.7 | 4.4 |
| tank | 8.2 | 10.2 |
| power sweep | 25.6 | 17.4 |
| detector transfer | 17.0 | 13.1 |
| switch | 0.8 | 0.7 |
| offset | 19.1 | 20.3 |
| model decks (gains, levels, four calibrations, two tones) | 0.5 | 1.0 |
| whole run | 79.2 | 75.5 |

## Logic bench

The logic bench (benches/logic.py) runs cal_search in d_cosim against the envelope model (model/parlo_env.va) with fixed typical parameters, so that it judges the logic and not a fit. The parameters are the model bench's fit of the drawn IP at tt (`signoff sim signoff/parlo.toml model --corner tt` on commit 2df2509), within 0.5% of what run 9a5c079 recorded for q0, c0, the bank step, asat, prapp, kdet and taudet and within 4% for gsw and taurst, which that run gave to two digits. The level gains gl0 to gl6 are the same bench's fit at tt on the sliced output stage. The bank takes the fitted capacitance of each bit. The cases:
- The search. The peak is moved onto each code from 0 to 15 through c0, and each peak is searched with comparator offsets of -2, 0 and +2 mV at the -12 dBm tone. 2 mV is the worst of the 10 seeds rounded up to the next millivolt (1.03 mV when it was set, 1.76 mV in run 5b7528e). For R2, peak 8 is searched again with the tone at -9.09 dBm, where the output sits at its 1 dB compression point. A search fails when the code it holds lies more than 2 codes from the peak or DONE comes later than 2 us after EN.
- The reload. LOAD is high and CODE_IN set before EN rises, with the peak at code 8, for codes 0, 5 and 15. Code 5 is loaded once more with LOAD and CODE_IN moved 93.75 ns after EN, between the second and third edges after EN, where a reload that bypassed the synchroniser would take them. A reload fails when the code after DONE is not CODE_IN or moves, when DONE comes later than 0.41 us after EN, or when any search pulse (RST, SA, SB or CCLK) appears.
- The level change. With the peak at code 11, PWR holds level 3 from the start, so the search must still run at level 7. Level 6 is then written half a cycle before a rising edge and level 0 10 ns after one, 8 cycles apart. The case fails unless the model sees levels 7, 3, 6 and 0 in that order, level 3 not before DONE, levels 6 and 0 2.5 to 3.5 cycles after their writes, each within 1 dB of its final amplitude 100 ns after it is applied and within 0.05 dB of its fitted gain.
- PWR across an edge. PWR goes from 3 to 4 and back 8 cycles later, with bit 0 moving 2 ns before a rising edge, bit 1 on it and bit 2 2 ns after it. The model must see levels 7, 3, 4 and 3 and no other.
- EN low in the middle of a search, with the peak at code 4 and PWR at 2. While EN is low the code must be 8, with every slice on and no pulse. After EN rises again a fresh search must end 25.5 to 26.5 cycles later near the peak, and level 2 must be applied after it.

The Icarus testbench of cal_search runs last and adds its failed cases, and a missing or unreadable result line counts as a failure. It holds 171 cases, any unknown output a failure: the reset, the phase table, the search at every peak and six phases of EN, peaks half way between codes, the levels after the search at every peak and six phases, PWR moved during the search, the reload of every code at six phases, LOAD and CODE_IN moved after EN, LOAD raised after EN (a search runs), all 56 level changes at six phases of PWR against the clock, every mix of PWR bits across a rising edge, and EN falling at six points of a search, during a reload and during a search followed by a reload.

In run 5b7528e the bench gives failures = 0 in 10.1 CPU s. The testbench passes its 171 cases, with EN to DONE at most 1655.8 ns for a search and 405.8 ns for a reload, and PWR reaching the slices 156.75 to 218.25 ns after it is written. Every search ends 1.6003 us after EN, every reload 0.3503 us after EN with its code, and the level change applies level 3 1.00 cycle after DONE and levels 6 and 0 3.00 and 3.34 cycles after their writes. The straddled write shows levels 7, 3, 4 and 3, and after EN fell mid-search the fresh search ends 26.00 cycles after EN rises again at code 4. The codes held by the searches:

| offset | peak 0 to 15 | compressed, peak 8 |
|---|---|---|
| -2 mV | 0 1 2 3 4 5 7 7 9 10 11 12 13 14 15 15 | 9 |
| 0 | 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 |  |
| +2 mV | 0 1 2 3 4 5 5 7 7 8 9 10 11 12 13 14 | 7 |

Every case lands within one code of its peak. From peak 8 up, 2 mV moves the code by one, and at peak 7 neither offset moves it. With the parameters of the earlier extracted core and offsets of 3 mV (run 9a5c079) peaks 14 and 15 landed two codes low. With the drawn IP's parameters and offsets of 4 mV (`signoff sim` of this bench on commit 2df2509), five cases landed two codes from the peak and none further.

A calibration run of the model (2.1 us) takes 0.19 CPU s at its 1 ns largest step, and every code and DONE time of the bench is the same at 0.5 ns. The S21 sweep over 16 codes takes 0.02 CPU s. With these parameters the model's OIP3 at the best code is 17.0 dBm at -22 dBm a tone (oip3_dbm's level). The Rapp curve with prapp = 1.5 gives IM3 of fourth order, so OIP3 depends on the level: 20.0 dBm at -28 dBm a tone and 14.1 dBm at -16 dBm. These figures were taken when the bench was written, before the level cases.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project before it reruns the fault's row at every corner. A fault in a drawn block is made alike in its schematic and its layout script, so that LVS still matches and the simulated netlist is the redrawn cell's.

| fault | slip | row | figure with the fault |
|---|---|---|---|
| bias_replica_mirror | the mirror branch of the M2 replica loses its four units (bias.sp and bias.py) | s21 | S21 of 4.16, 3.79, 2.24 and 6.25 dB at tt, ss_cold, ss_hot and ff_cold (run 5b7528e) |
| detector_coupling_vdb | the detector's tank input wired to VDB in the top wiring (parlo_core.sp, sense) | cal_loss | cal_loss of 2.02, 0.97, 0.88 and 3.36 dB at tt, ss_cold, ss_hot and ff_cold, the model holding code 0 (run 5b7528e) |
| search_lo_mid | the search sets lo = m in place of m + 1 (cal_search.sv) | logic_bench | 142 failures, all of them testbench cases (run 5b7528e; 121 in run a5cb5af, before the level and reload cases) |
| reload_bypass | the reload takes LOAD and CODE_IN from the ports on the edge that starts the settling, two cycles after the edge that first saw EN high, in place of the synchronised copies (cal_search.sv) | logic_bench | 13 failures: the logic bench's reload with LOAD and CODE_IN moved after EN (code 8, no DONE within 0.41 us, a search pulse) and 12 testbench cases (run 5b7528e) |
| bank_unit_to_bit3 (core) | one unit of bank bit 2 drawn into bit 3 (core.py) | lvs:capbank | LVS mismatch, the cmim areas of XC2u0 and XC3u0 differing between schematic and layout (run 5b7528e) |
| top_detector_t_strap (top) | the strap from Cs to the detector stops short of Cs (top.py) | lvs:parlo_core | LVS mismatch, 142 nets in the layout against 141 in the schematic, with one cmim top plate missing from port T and left on a net of its own (run 5b7528e) |

## Crossed corners

Each block's short bench was run at six crossings that the specification's ranges allow and the locked corners leave out (`make crossed JOBS=6`, benches/crossed.toml, outside CI) on the drawn IP. The table is in doc/design_review.rst (Crossed corners). S22 over the calibrated codes misses -8 dB at three crossings (-7.88, -7.68 and -7.94 dB), and the pick margin falls to 4.60 mV at ff, 85 C, 1.08 V with bcs passives, under the 5.5 mV budget but over the 2.07 mV that twice the worst seed plus that crossing's offset shift asks. No crossing falls under that sum (run of `make crossed JOBS=6` on commit f3eac41). Every pair picks right at every crossing, and OP1dB with bcs passives at the slow corners is 1.37 and 1.70 dBm. These cases are not in CI, and they were not run again on the sliced output stage.

## Logic layout

cal_search is laid out by the stock OpenROAD flow of the kit (flow/config.mk), from the SystemVerilog through Yosys's slang reader to a routed and filled block. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners at once, with a hold margin of 0.1 ns. The SDC (flow/cal_search.sdc) sets the 62.5 ns clock, a 5% derate early and late, and a fifth of the period for the logic on either side of each port, counted from the mean clock arrival at the registers once the tree is built. LOAD, CODE_IN and PWR are inputs like EN, and the slice controls outputs like the code. CMP counts from the falling edge, because the comparator decides on CCLK, which rises on that edge. The clock tree places its buffers 50 um apart, because at 100 um the 16 leaf buffers of the 61 registers all hung on the root.

Each corner is then timed alone on the routed layout, on the flow's SPEF with the capacitance scaled by 1.12 (slow) and 0.88 (fast). The violations add the detailed router's DRC count, the nets that break the antenna rule, the findings of the kit's minimal KLayout deck on the GDS (density rules aside, because they belong to the filled chip), the slew, capacitance and fanout limits at both corners, and any warning of check_setup. From the flow bench of run 5b7528e:

| figure | slow | fast |
|---|---|---|
| setup slack | 17.048 ns | 17.949 ns |
| hold slack | 0.179 ns | 0.107 ns |
| slew, capacitance and fanout violations | 0 | 0 |

| figure | value |
|---|---|
| violations (routing DRC, antenna, GDS DRC, electrical) | 0 |
| cells after synthesis | 291, of which 61 registers (the flow's synthesis report) |
| cells in the routed block (fillers aside) | 384 |
| cell area | 6,314 um2 |
| core | 14,747 um2 (die 157.5 x 157.5 um), 42.8% used |

The worst setup path runs from CMP into the search bounds, and the worst hold path is at the fast corner. The flow runs on two threads and took 118.4 s of wall time and 130.0 CPU s in run 5b7528e.

## Run time

Every bench runs one ngspice process at a time on one thread. The seconds below are the CPU seconds that each bench prints (`# cpu_s`, ngspice's for the simulation benches, with vvp's for logic, and OpenROAD's and KLayout's for flow), from the whole `.ci/run` on a clean clone of commit 5b7528e with an empty HOME (run 5b7528e), with up to eight benches sharing the 8 cores of this machine. The machine also ran other work during that run, so the figures hold that load too. The run took 24 minutes 14 s of wall time and 121.9 CPU minutes in all (`time`, 119 minutes 40 s user and 2 minutes 11 s system), with core.toml, parlo.toml and top.toml each run whole.

The benches of parlo.toml take 108.6 CPU minutes. This is the sum of the unrounded `# cpu_s` lines of all 61 bench runs in build/signoff/parlo/spec, one line a run, seeds included (6517.1 s), and the table below rounds each figure to the second, and each total from the unrounded figures. The levels bench takes 76 to 133 CPU s a corner, within the 4 CPU minutes a corner of its plan, and the reload bench 212 CPU s. The four planted faults of parlo.toml take 132 s of wall time and 285 CPU s by their own `# cpu_s` lines (the bias fault redraws and re-extracts the cells and reruns sparam at four corners, the detector fault reruns the model bench at four corners, and the two logic faults rebuild the RTL and rerun the logic bench). signoff/core.toml (DRC, LVS, extraction, nine rows and the layout fault) takes about 72 s of wall time by its checks' own times, of which its offset bench takes 153 CPU s (the sum of its four `# cpu_s` lines). signoff/top.toml (DRC, LVS, extraction and LEF abstract of the top cell, top_s21 at four corners and the strap fault) takes about 41 s by its checks' own times, and its top_s21 deck prints no CPU seconds. All the `# cpu_s` lines of the run sum to 6955 s, 115.9 CPU minutes, and the rest of the 121.9 goes to the builds (layout, extraction, LEF, RTL, model), pytest, Magic, Netgen, top_s21 and signoff itself.

A second `.ci/run` on a clean clone of commit 975dead, whose circuits and benches are those of 5b7528e (it changes only documents and doc/plots.py), took 29.4 minutes and 141.9 CPU minutes, 20 CPU minutes more on the same work, so the margin to 150 CPU minutes is thin. A 2-core machine therefore needs about 65 minutes for the whole run, its 121.9 CPU minutes shared by two cores (60.9 minutes) and rounded up to the next 5 minutes. That stays within the 120 minutes of the plan, and the CPU time within its 150 minutes. The longest bench run is selftune at 797 CPU s, within the plan's 20 minutes. Run 56e281e, of the same circuits on a slower machine, took 239.7 CPU minutes and 1671 CPU s for selftune, over both limits. Run 1ad73fc, on the present layout and an 8-core AMD EPYC, took 23.3 minutes and 117.1 CPU minutes, with selftune at 760 CPU s; its table is in the README (Run time).

| bench | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | total |
|---|---|---|---|---|---|---|
| sparam | 5 | 8 | 5 | 5 |  | 24 |
| stab | 5 | 8 | 5 | 5 |  | 23 |
| span | 8 | 11 | 8 | 7 |  | 34 |
| supply | 22 |  |  |  |  | 22 |
| comp | 192 | 284 | 274 | 218 |  | 969 |
| pick | 298 | 295 | 300 | 293 |  | 1186 |
| offset | 35 | 36 | 34 | 43 | 387 | 535 |
| step | 338 | 321 | 379 | 326 |  | 1365 |
| selftune | 797 |  |  |  |  | 797 |
| model | 79 | 76 | 57 | 56 | 573 | 841 |
| logic | 10 |  |  |  |  | 10 |
| flow | 130 |  |  |  |  | 130 |
| reload | 212 |  |  |  |  | 212 |
| levels | 133 | 84 | 78 | 76 |  | 371 |
| all benches |  |  |  |  |  | 6517 |

The offset bench takes 32 to 47 CPU s a seed and the model bench 52 to 60 CPU s. Against run a5cb5af (97.5 CPU minutes, benches 82.9), the benches grew by 26 CPU minutes: the levels and reload benches add 10 minutes, and comp, pick, step and selftune took 27 to 40% more a run, on the sliced output stage and with the machine's other work. The two causes were not separated. Outside CI, `make offset-budget` took 3157 CPU s for the table (134 runs) and about 28 CPU minutes for the 40 seeds, 14.5 minutes of wall time on six workers, on commit 95b3e86.

A 100 ns transient of the whole circuit with the tone at tt (supply deck stretched to 100 ns, best code), the three netlists run side by side, on the circuits of commit ae4ad3f, which are those of commit 95b3e86 except the comparator, resized since with the same devices, and before the output stage was sliced:

| netlist of the six blocks | MOS devices in the blocks | ngspice CPU |
|---|---|---|
| schematic | 80 | 61.0 s |
| Magic's extraction, one device a finger (pre_layout=0) | 695 | 596.2 s |
| joined fingers, pre_layout=1 (signed off) | 83 | 69.6 s |

The joined netlist holds three more devices than the schematic, the dummies of the comparator and the bias, which are shorted. The kit buffers add their own devices to every netlist alike.
