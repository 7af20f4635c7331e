# Parlo datasheet

Parlo is a self-tuning class-A transmit driver for 2.40 to 2.48 GHz on IHP SG13G2. Two cascoded common-source stages on sg13_lv MOS give 13.9 to 15.6 dB of gain from 50 ohm into 50 ohm on the extracted IP, and the output reaches 0 dBm with at most 0.50 dB of compression. The output tank carries a 4-bit binary cap_cmim bank. After enable, a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog set the bank to the code of largest gain, within 1.60 us, so the spread of the coils and capacitors costs no gain.

The figures below come from the runs of two commits whose circuits differ only in the comparator, which was resized after the first of them to bring its decision offset inside its budget. The figures that the comparator can move (decision offset, pick, step, self-tuning and the model bench) come from `signoff sim signoff/parlo.toml BENCH` runs of commit 95b3e86, and the logic bench from the same command on commit debd582. The comparator sits behind the open sampling switches and is idle in the two-port, compression, span, stability and supply benches, so every other figure comes from the whole `signoff run` that `.ci/run` made on a clean clone of commit 9a5c079 with an empty HOME (run 9a5c079). The whole `.ci/run` on a clean clone of commit f649552 (run f649552), with these circuits, gave every row of the table below the same figure to the digits shown. In all of them, every analog block is simulated from its extracted layout (capacitance only, gate fingers joined, the kit's estimate of the gate-to-contact capacitance kept with pre_layout=1), and the straps between the blocks are estimated. The model rows run the Verilog-A envelope model, fitted in the same run at the same corner and seed. The logic bench runs the RTL against the model with fixed parameters, and the flow rows come from the kit's stock OpenROAD flow.

## Operation

The driver is enabled with the calibration tone already applied and CLK running:
- IREF (50 uA) feeds the bias block, whose replicas set the stage currents. EN low cuts every branch.
- With EN high, cal_search synchronises EN (2 cycles), waits 3 cycles for the bias, and then runs four compare steps of 5 cycles each on the range 0 to 15.
- In each step the detector holds the tank level at code m on CA and at code m + 1 on CB, and the comparator decides which is larger. The range moves toward the larger.
- DONE rises 25.5 cycles after EN (1.60 us at 16 MHz, 1.66 us at the worst clock phase). CODE then holds until EN falls.

The calibration needs the -12 dBm tone at 2.44 GHz at RFIN. Without a tone the search still finishes, but the code it holds follows the comparator's offset.

| cycle of a step | code | RST | SA | SB | CCLK |
|---|---|---|---|---|---|
| falling edge, cycle 0 | m | 1 | 1 | 0 | 0 |
| rising edge, cycle 1 | m | 0 | 1 | 0 | 0 |
| rising edge, cycle 2 | m | 0 | 0 | 0 | 0 |
| falling edge, cycle 2 | m + 1 | 1 | 0 | 1 | 0 |
| rising edge, cycle 3 | m + 1 | 0 | 0 | 1 | 0 |
| rising edge, cycle 4 | m + 1 | 0 | 0 | 0 | 0 |
| falling edge, cycle 4 | m + 1 | 0 | 0 | 0 | 1 |
| rising edge, next cycle 0 | m + 1 | 0 | 0 | 0 | 0 |

The sample switches open on rising edges. The code, RST and CCLK move on falling edges, half a cycle later. The search reads CMP on the rising edge that ends the step: high (VB > VA) sets lo = m + 1, low sets hi = m.

![calibration](curve_calibration.png)

The trace is that of run 9a5c079, before the comparator was resized. On commit 95b3e86 the self-tuning bench (the whole circuit on transistors, extracted, tt) again reached DONE 1.6004 us after EN at code 7, the best code.

## Ports

| port | direction | use |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked on chip |
| RFOUT | out | 50 ohm RF output, DC blocked on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | reference current, 50 uA into the bias block |
| CLK | in | 16 MHz clock |
| RSTN | in | reset of the calibration logic, active low |
| EN | in | enable: powers the driver and starts the calibration |
| DONE | out | calibration finished |
| CODE[3:0] | out | bank code held |

Every digital line into the analog blocks passes through a kit sg13g2_buf_2.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| IREF | 50 uA |
| CLK | 16 MHz |
| calibration tone | -12 dBm at 2.44 GHz, applied before EN |
| source and load | 50 ohm |
| coils (outside the core) | Q of 8, spread of +/- 10% |

The four corners pair the coil spread with the process:

| corner | process | VDD | temperature | res, cap, hbt | coil spread |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ | 0 |
| ss_cold | ss | 1.08 V | -20 C | wcs | +10% |
| ss_hot | ss | 1.08 V | 85 C | wcs | +10% |
| ff_cold | ff | 1.32 V | -20 C | bcs | -10% |

## Performance

Every row of the specification and of the project's own configuration. Rows marked (c) can be moved by the comparator and come from the runs of commit 95b3e86 (logic_bench from commit debd582). The other rows come from run 9a5c079, and `python3 doc/plots.py --run 9a5c079 --table` prints them from that run's values.csv. The view column says what was simulated. "extracted IP" means every analog block extracted.

| row | unit | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | limit | view |
|---|---|---|---|---|---|---|---|---|
| s21 | dB | 14.524 | 15.284 | 13.932 | 15.55 |  | >= 12 | extracted IP |
| s11 | dB | -13.719 | -10.688 | -10.782 | -9.8797 |  | <= -8 | extracted IP |
| s22 | dB | -19.079 | -16.669 | -17.452 | -19.472 |  | <= -8 | extracted IP |
| compression | dB | 0.27013 | 0.46152 | 0.49769 | 0.22218 |  | <= 1 | extracted IP |
| pick (c) | pairs | 2 | 2 | 2 | 2 |  | >= 2 | extracted IP |
| cal_loss (c) | dB | 0 | 0 | 0 | 0 |  | <= 0.5 | model |
| cal_loss_mismatch (c) | dB |  |  |  |  | 0 | <= 0.5 | model |
| idd | mA | 18.458 |  |  |  |  | <= 26 | extracted IP |
| idd_estimate | mA | 18.458 |  |  |  |  | <= 13 (stretch) | extracted IP |
| model_agreement (c) | dB | 0.0370 | 0.0288 | 0.0281 | 0.0357 |  | <= 1 | model |
| oip3 (c) | dBm | 17.44 | 13.77 | 13.71 | 18.37 |  | >= 10 (stretch) | model |
| bank_span | % | 35.475 | 36.823 | 36.65 | 34.006 |  | >= 20 | extracted IP |
| selftune_time (c) | us | 1.6004 |  |  |  |  | <= 2 | extracted IP |
| selftune_loss (c) | dB | 0 |  |  |  |  | <= 0.5 | extracted IP |
| step (c) | steps | 1 | 1 | 1 | 1 |  | >= 1 | extracted IP |
| stability |  | 1.0005 | 1.0006 | 1.0006 | 1.0003 |  | >= 1 | extracted IP |
| logic_bench (c) | cases | 0 |  |  |  |  | <= 0 | RTL on the model |
| flow_violations |  | 0 |  |  |  |  | <= 0 | routed logic |
| setup_slack | ns | 17.246 |  |  |  |  | >= 0 | routed logic |
| hold_slack | ns | 0.126 |  |  |  |  | >= 0 | routed logic |
| s21_calibrated | dB | 14.036 | 14.803 | 13.685 | 15.191 |  | >= 12 | extracted IP |
| s11_calibrated | dB | -13.704 | -10.68 | -10.778 | -9.8707 |  | <= -8 | extracted IP |
| s22_calibrated | dB | -8.1142 | -8.7101 | -8.9623 | -9.0098 |  | <= -8 | extracted IP |
| compression_calibrated | dB | 0.29719 | 0.5194 | 0.53484 | 0.23679 |  | <= 1 | extracted IP |
| decision_offset (c) | mV | 0.076828 | 0.054828 | 0.069828 | 0.099359 |  | <= 3.5 | extracted IP |
| decision_offset_mismatch (c) | mV |  |  |  |  | 0.062 to 1.034 | <= 3.5 | extracted IP |
| bank_monotonic | % | 3.6341 | 3.7561 | 3.7402 | 3.4992 |  | >= 0 | extracted IP |
| pick_margin (c) | mV | 8.3971 | 11.186 | 9.4457 | 6.4836 |  | >= 5.5 | extracted IP |
| best_code |  | 7 | 4 | 4 | 11 |  | >= 4 and <= 11 | extracted IP |
| compression_slow_bcs | dB |  | 0.60372 | 0.66842 |  |  | <= 1 | extracted IP |
| op1db_slow_bcs | dBm |  | 1.7013 | 1.374 |  |  | >= 1.2 | extracted IP |

Notes on the table:
- decision_offset_mismatch is met since the comparator was resized (Decision offset and mismatch, below). The row has left signoff/pending, and the records of its three earlier attempts stay in doc/attempts/.
- idd_estimate is a stretch row (the specification's estimate of 13 mA), missed at 18.46 mA. It gates nothing.
- The calibration loss on the model is 0 at every corner, and on transistors at tt the whole circuit holds the best code.
- The model's OIP3 is taken at -22 dBm a tone. With the Rapp curve fitted to the transistors (smoothness 1.4 to 1.6) the third-order product is not cubic at low levels, so the figure depends on the level.

## Curves

![S21 against code](curve_s21_codes.png)

S21 at 2.44 GHz against code at the four corners. The model's S21 (crosses) lies within 0.037 dB of the transistors at every code and corner, although the gain equation is fitted on codes 0, 5, 10 and 15 only. The best code is 7, 4, 4 and 11 at tt, ss_cold, ss_hot and ff_cold.

![S11 and S22](curve_match.png)

S11 and S22 at the best code, 2.30 to 2.60 GHz. The band is shaded.

![output power](curve_power.png)

Output power (solid) and gain (dotted) against available input power at the best code, single tone at 2.44 GHz. The output reaches 0 dBm with 0.22 to 0.50 dB of compression, and OP1dB lies at 2.4 to 5.7 dBm.

`make curves RUN=9a5c079` draws these from the bench outputs of a whole run (doc/plots.py). The curves are generated files.

## Supply current

The supply current with the tone applied is 18.46 mA at tt (run 9a5c079, extracted IP). The row is held at typical only, so the other corners were not simulated in that run. M2 takes about 11 mA, which linearity at 1.08 V needs. The limit is 26 mA at typical. The specification's estimate of 13 mA is not met.

## Decision offset and mismatch

The comparator is used untrimmed. Its offset at VB - VA includes the two sampling paths: F is the comparator's flip point on held levels and S the residual that both paths leave when they sample the same detector output, so the offset is F - S. The offset bench simulates the bias and the detector and comparator, all extracted. It presets the SR latch, reads CMP 31 ns after CCLK as the logic does, and runs the final bracket, widened by 5 uV, from both latch states. The model bench measures the offset again with a shorter search, fits the model to that seed and runs the calibration on it.

The comparator's tail is weak (4u/0.7u), so its 60u/1.5u input pair integrates at a low overdrive and builds gain before the latch takes over. The latch (pMOS 16u/0.2u, nMOS 8u/1u) and the output inverters' pMOS (4u/0.26u) were sized against their mismatch terms. The figures of this section come from `signoff sim signoff/parlo.toml offset`, `model` and `pick` on commit 95b3e86, extracted, unless they say otherwise.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| decision time on 0.02 mV or less (ns) | 7.7 | 9.4 | 11.4 | 5.5 | 31 |
| held VB - VA left by one decision (mV) | 0.027 | 0.012 | 0.214 | 0.030 | 0.5 |

The offset without mismatch (the row decision_offset above) is the layout's own share. Its 0.5 mV budget is a row of the core's configuration, as are the decision time and what one decision leaves on the held levels. The 10 fixed seeds at tt read:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| F - S (mV) | +0.289 | +0.717 | +0.562 | -0.874 | +0.062 | -0.387 | +0.260 | -0.339 | +1.034 | -0.301 |

The worst is 1.03 mV at seed 9, against 3.5 mV in the row decision_offset_mismatch. The model bench measures -0.867 to 1.019 mV on these seeds, holds code 7 on every one and loses 0 dB.

The 10 seeds are the first 10 of 40 that `make offset-budget` ran on commit 95b3e86. The 40 have a mean of -0.014 mV and a sigma of 0.636 mV about the offset without mismatch, and the table of one-sigma terms of every device predicts 0.755 mV. Before the resize the table predicted 1.822 mV, the 40 seeds gave 2.020 mV, and the worst of them read -4.843 mV.

The pick margin must be at least twice the worst of the 10 seeds plus the corner's offset without mismatch less tt's. That rule asks 2.07, 2.05, 2.06 and 2.09 mV at tt, ss_cold, ss_hot and ff_cold, against margins of 8.40, 11.19, 9.45 and 6.48 mV. The rule stays under the 5.5 mV limit of the row pick_margin, so that limit stands.

The same model bench run also took the 10 seeds at the other three corners, which CI does not run. At the slow corners the model's offsets spread wider, from -1.16 to 2.55 mV at ss_cold and from -1.66 to 3.05 mV at ss_hot, where the pick margins are 11.19 and 9.45 mV. There the codes held were 3 to 5, and the largest loss was 0.073 dB (ss_cold).

## Envelope model

model/parlo_env.va is a continuous-time envelope model. Its gain against code follows the tank's admittance at the carrier, G = g0 / |1 + j q0 (C/c0 - 1) + gsw code|, with C from the tank's resonance with Lt at each code. Compression is of the Rapp form, and the detector, sampling switches and comparator (a tanh with the measured offset) follow the circuit's phases. The model bench fits it at every corner and seed from its own transistor runs:
- the two-port at every code (complex S21 at codes 0, 5, 10 and 15 for the gain equation),
- the tank's resonance at every code,
- a five-level power sweep at the best code,
- the detector's held level at four T amplitudes,
- the sampling switch's admittances,
- the offset, F - S.

The fitted parameters below are those of run 9a5c079, before the comparator was resized. The detector's terms are taken on VA, which the comparator's input pair loads. The model bench of commit 95b3e86 fits kdet of 0.492, 0.474, 0.476 and 0.498 and taudet of 8.8, 11.4, 11.8 and 6.6 ns at tt, ss_cold, ss_hot and ff_cold, within 0.002 and 0.3 ns of the table, and the tank and compression terms within 0.1%.

| fitted parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| g0 (V/V) | 4.958 | 5.375 | 4.518 | 5.560 |
| q0 | 1.722 | 1.417 | 1.206 | 1.945 |
| c0 (pF) | 2.387 | 1.998 | 1.816 | 2.733 |
| gsw | -0.0106 | -0.0227 | -0.0345 | -0.0069 |
| LSB fitted, swept mean step (fF) | 140.3, 139.9 | 155.9, 155.6 | 156.0, 155.7 | 124.6, 124.3 |
| asat (V), prapp | 0.776, 1.58 | 0.689, 1.41 | 0.677, 1.37 | 0.894, 1.54 |
| kdet (V/V) | 0.491 | 0.473 | 0.476 | 0.498 |
| taudet (ns) | 8.6 | 11.1 | 11.6 | 6.4 |
| err_db, largest over 16 codes (dB) | 0.037 | 0.029 | 0.028 | 0.036 |

gsw comes out negative at every corner. It is not a switch gain. The capacitance taken from the resonance with Lt spans a little more than the bank's susceptance at 2.44 GHz, and gsw takes up the difference. The model holds one reset level for the detector, taken at the tone's amplitude, although on transistors the reset level rises with the tone.

Each model bench run took 71 to 101 CPU s in run 9a5c079, of which the model's own decks take under 0.5 s.

## Calibration logic

rtl/cal_search.sv is one synthesisable module. Its Icarus testbench (130 cases, any unknown output a failure) and the logic bench report no failure (`signoff sim signoff/parlo.toml logic` on commit debd582, 9.4 CPU s). The logic bench runs the RTL against the model, with the parameters fitted to the drawn IP at tt, at every peak position from 0 to 15 and at the 1 dB compression point with the peak at code 8. Each case is run with comparator offsets of -2, 0 and +2 mV, the worst of the 10 seeds rounded up to the next millivolt. Every case holds a code within one of its peak, and DONE comes 1.6003 us after EN in every run.

The kit's stock OpenROAD flow takes it to a routed block, timed at each corner alone with a 5% derate on the flow's SPEF (run 9a5c079):

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack | 17.25 ns | 18.03 ns |
| hold slack | 0.405 ns | 0.126 ns |

| figure | value |
|---|---|
| routing DRC, antenna, GDS DRC and electrical violations | 0 |
| cells, fillers aside | 261 |
| cell area | 3,749 um2 |
| core | 9,765 um2, 38.4% used |

## Layout

The analog IP is one cell, parlo_core, of 488.7 x 165.6 um (80,922 um2). layout/top.py places the six drawn blocks and nine kit sg13g2_buf_2 cells and joins them with straight straps. signoff/top.toml finds it DRC clean and LVS matched, and signoff's lef check passes Magic's LEF abstract of it (`make lef`, not committed). The search logic is not part of this cell. Its routed block comes from the OpenROAD flow (Calibration logic, above).

![parlo_core](layout_parlo_core.png)

- The output stage sits in the middle of the bottom edge. T is one TopMetal2 strap, 10 um wide, from the top plate of Cs across the bank's top plates to the right edge, with a 12 um wide branch up to the detector's coupling capacitor, which sits over Cs. The straps add 21.8 fF to the 179.0 fF of wiring that the three blocks hold on T.
- The comparator meets the detector's VA and VB tracks at their left ends. The two straps are mirrored about the middle of the tracks and hold 7.9 fF each.
- The kit buffers sit on one row along the top edge, each over its block's input, with the logic's pins above them. Metal3 rails over the row carry VDD and VSS, and two Metal4 trunks beside the bank join them to the supply pins on the bottom edge.
- Every coil terminal is a pin on the cell's edge.

| pin | edge | layer | from the lower left corner (um) | connects |
|---|---|---|---|---|
| RFIN | left | TopMetal1 | y 8.6 to 28.6 | RF input |
| LGA, G | bottom | Metal5, TopMetal1 | x 3.6 to 37.6, 45.6 to 55.6 | gate coil Lg |
| S | bottom | TopMetal2 | x 113.0 to 119.0 | source coil Ls, to VSS |
| D1 | bottom | TopMetal2 | x 175.6 to 191.6 | stage 1 load coil L1, to VDD |
| VSS, VDD | bottom | Metal3, Metal4 | x 208.6 to 228.6, 233.6 to 243.6 | supply |
| RFOUT | bottom | TopMetal2 | x 245.6 to 257.6 | RF output |
| T | right | TopMetal2 | y 53.6 to 63.6 | tank coil Lt, to VDD |
| IREF, CMP | top | Metal4 | x 95.9, 193.6 | bias reference, comparator output |
| ENI, CCLKI, SAI, RSTI, SBI | top | Metal2 | x 120.1, 170.4, 285.7, 288.1, 290.5 | kit buffer inputs from the logic |
| B3I, B2I, B1I, B0I | top | Metal2 | x 405.5, 424.7, 436.3, 447.4 | kit buffer inputs from the logic |

The extracted top cell (capacitance only, gate fingers joined, pre_layout=1) with its coils gives, on the same AC sweep of the 16 codes as sparam (run a5cb5af):

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| S21 at 2.44 GHz, best code (dB) | 14.50 | 15.26 | 13.91 | 15.52 | >= 12 |
| best code | 7 | 4 | 4 | 11 | 4 to 11 |

The blocks, each drawn by its own script and judged alone by signoff/core.toml:

| block | size (um) | what the layout holds |
|---|---|---|
| bias | 52.7 x 61.7 | pMOS and nMOS mirrors interdigitated with dummies and a common gate line, replicas beside their mirrors, folded resistors |
| instage | 164.0 x 67.2 | M1 and M1c on one diffusion, short gate, source and coil pins |
| outstage | 182.3 x 80.2 | M2 and M2c on one diffusion, Cc, Cd, Cs and Cp, folded Rg |
| capbank | 118.5 x 95.9 | 6 x 6 array of unit cmims with a ring of dummies, switches scaled with their caps, folded hold and mid-rail resistors |
| peakdet | 137.8 x 54.1 | CA and CB as A B B A halves between dummies and grounded shields, SA and SB mirrored, CC at the T pin |
| comparator | 69.5 x 52.3 | input pair A B B A with dummies, latch and precharge mirrored about one axis |

The extracted netlists that every row simulates keep the kit's estimate of the gate-to-contact capacitance (pre_layout=1), which Magic's extraction barely holds. The comparator's X and Y carry 19.995 and 19.963 fF of wiring, and OA and OB 18.556 and 18.557 fF (Magic's extraction of the resized comparator, commit 95b3e86). The rows of signoff/parlo.toml simulate the blocks' own extractions, joined by ip/parlo.sp with the straps between them as capacitors, at the top cell's figures for T, VC1, VC2, VA and VB (README, Top cell).

| bias | instage | outstage |
|---|---|---|
| ![bias](layout_bias.png) | ![instage](layout_instage.png) | ![outstage](layout_outstage.png) |

| capbank | peakdet | comparator |
|---|---|---|
| ![capbank](layout_capbank.png) | ![peakdet](layout_peakdet.png) | ![comparator](layout_comparator.png) |

## Not met

- The supply current of 18.46 mA misses the specification's estimate of 13 mA (a stretch row).
- S21 sits above the 12.5 to 14.5 dB that the plan set to keep the calibration tone out of compression at three corners. The tone is 0.44 to 0.89 dB into compression.
- Noise is not simulated. ngspice has no periodic noise analysis, and no row of the specification asks for it.
- The locked rows are simulated on the blocks' own extractions with the straps between them as capacitors. The whole extracted top cell runs S21 and the best code only.
