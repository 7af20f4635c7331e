# Parlo datasheet

Parlo is a self-tuning class-A transmit driver for 2.40 to 2.48 GHz on IHP SG13G2. Two cascoded common-source stages on sg13_lv MOS give 14.0 to 15.7 dB of gain from 50 ohm into 50 ohm on the extracted IP, and the output reaches 0 dBm with at most 0.50 dB of compression. The second stage is built as eight slices, so PWR[2:0] sets eight output levels 2 dB apart and the supply current falls with the level. The output tank carries a 4-bit binary cap_cmim bank. After enable, a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog set the bank to the code of largest gain within 1.60 us, so the spread of the coils and capacitors costs no gain. A host that stores the code can reload it at later enables in 0.35 us, without a search and without a tone.

The figures come from the whole `.ci/run` that ran on a clean clone of commit 5b7528e with an empty HOME (run 5b7528e), unless they name another run. In that run every analog block is simulated from its extracted layout (capacitance only, gate fingers joined, the kit's estimate of the gate-to-contact capacitance kept with pre_layout=1), and the straps between the blocks are capacitors in ip/parlo.sp (README, Top cell). "Extracted IP" below means this view. The model rows run the Verilog-A envelope model, fitted in the same run at the same corner and seed. The logic bench runs the RTL against the model with fixed parameters, and the flow rows come from the kit's stock OpenROAD flow. signoff/core.toml, parlo.toml and top.toml all ended SIGNOFF PASS in that run. The one stretch row that misses gates nothing (Not met, below).

## Operation

The driver is enabled with the calibration tone already applied and CLK running:
- IREF (50 uA) feeds the bias block, whose replicas set the stage currents.
- EN low turns off the stage currents and the bias mirrors. It is not a power-down. The VC1 divider (XK1a into XO3) and the bank's mid-rail divider (XRm1 and XRm2) still draw current, and XO6 sinks IREF. No bench reads the supply current with EN low, so the datasheet gives no figure for it.
- With EN high and LOAD low, cal_search synchronises EN (2 cycles), waits 3 cycles for the bias, and then runs four compare steps of 5 cycles each on the range 0 to 15.
- In each step the detector holds the tank level at code m on CA and at code m + 1 on CB, and the comparator decides which is larger. The range moves toward the larger.
- DONE rises 25.5 cycles after EN (1.60 us at 16 MHz, 1.66 us at the worst clock phase). CODE then holds until EN falls.
- Every slice of the output stage is on from EN until DONE, so the search always runs at level 7. PWR takes effect after DONE.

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

The trace is the self-tuning bench of run 5b7528e (the whole circuit on transistors with cal_search acting, extracted IP, tt). DONE came 1.6004 us after EN at code 6, one under the best code 7, which costs 0.042 dB (row selftune_loss).

### Code reload

A host can run the search once, store CODE, and load it at later enables. With LOAD high when EN rises:
- cal_search takes LOAD and CODE_IN through EN's synchroniser, on the same two edges as EN, so they count as they stood when the first flop saw EN high.
- No search runs. RST, SA, SB and CCLK stay low, and no tone is needed. The bank holds the idle code 8 meanwhile.
- CODE_IN is applied to the bank after the 3 settling cycles, and DONE rises on the same falling edge, 5.5 to 6.5 cycles after EN (about 0.35 us at 16 MHz, 0.41 us at the worst clock phase).
- LOAD and CODE_IN are ignored while EN is high. A new value takes effect at the next rise of EN.

With LOAD low the search runs as above. The reload bench of run 5b7528e (whole circuit on transistors with cal_search acting, extracted IP, tt) loaded code 5 and reached DONE 0.3504 us after EN.

### Output level

PWR[2:0] selects the output level. Level 7 is the full gain, and level k lies 2 (7 - k) dB under it.
- Every slice stays on from EN until DONE whatever PWR holds, so the search and the reload always run at level 7, and the code they leave holds at every level.
- A level written at least two cycles before DONE is applied on the falling edge one cycle after DONE.
- After DONE, PWR passes a two-flop synchroniser and one more flop. A new value is applied on a falling edge 2.5 cycles after the first rising edge that samples it, 2.5 to 3.5 cycles (156 to 219 ns at 16 MHz) after the write, and only when two successive synchronised samples agree. A write whose bits straddle a rising edge therefore applies the old level or the new one and never a mix.

At tt the output is still settling 100 ns after the falling edge that applies a level. After a step from level 0 to 7 it then lies more than 0.1 dB above its settled amplitude, and within 0.01 dB of it 200 ns after the edge (one run at tt with a lengthened change deck, extracted IP, commit fe11e06, doc/failures.md). The row level_change reads the output 100 ns after each edge against the output 130 ns after it, before the output has settled, so it does not give the error against the settled amplitude (Output levels below).

### Without a tone

The calibration needs the -12 dBm tone at 2.44 GHz at RFIN. Without a tone the search still ends at the same time, but both held levels are alike, so each decision follows the sign of the comparator's offset. A positive offset (CMP goes high only when VB - VA exceeds it) takes every step down and leaves code 0, and a negative one leaves code 15. The model bench of run 5b7528e ran the calibration with the source at 0 V. The comparator's offset measured there is positive at all four corners (+0.046 to +0.068 mV), and the search held code 0 at all four. On the 10 mismatch seeds at tt it held code 0 on the five seeds of positive offset and code 15 on the five of negative offset.

What that costs, from the model bench's two-port of run 5b7528e (extracted IP):

| corner | best code, S21 (dB) | S21 at code 0 (dB) | worst S22 at code 0 (dB) | S21 at code 15 (dB) | worst S22 at code 15 (dB) |
|---|---|---|---|---|---|
| tt | 7, 14.64 | 12.63 | -3.48 | 12.11 | -3.55 |
| ss_cold | 4, 15.41 | 14.44 | -5.28 | 10.88 | -2.10 |
| ss_hot | 4, 14.03 | 13.15 | -5.46 | 9.53 | -2.20 |
| ff_cold | 11, 15.72 | 12.38 | -2.28 | 15.13 | -8.11 |

A search without a tone therefore loses 0.9 to 3.3 dB of gain at code 0 and up to 4.5 dB at code 15, and S22 misses -8 dB at every corner but ff_cold at code 15. A host that cannot apply the tone should reload a stored code. The model carries no noise, and the search without a tone was not run on transistors.

### Tone level

The tone's level at RFIN is a bench value, so the model bench also runs the calibration with the tone at -18 dBm and at -6 dBm at every corner (rows cal_loss_tone_low and cal_loss_tone_high, 0.5 dB or less). In run 5b7528e the model held the best code at both levels at all four corners, a loss of 0 dB. On the 10 seeds at tt, which those rows do not judge, the run at -18 dBm held a neighbour of the best code on one seed (code 8 on seed 9, 0.078 dB), and the run at -6 dBm held the best code on every seed.

The detector is fitted between 0.6 and 1.05 times the T amplitude at the bench tone. At the best code T reaches 0.53 to 0.56 of that amplitude at -18 dBm and 1.47 to 1.64 times it at -6 dBm (run 5b7528e), so both runs use the fit's extrapolation of the detector. Neither level was run on transistors.

## Ports

| port | direction | use |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked on chip |
| RFOUT | out | 50 ohm RF output, DC blocked on chip |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | reference current, 50 uA into the bias block |
| CLK | in | 16 MHz clock |
| RSTN | in | reset of the calibration logic, active low |
| EN | in | enable: high turns on the stage currents and starts the calibration or the reload. Low is not a power-down (Operation) |
| LOAD | in | high when EN rises: load CODE_IN in place of a search |
| CODE_IN[3:0] | in | bank code to load, held with LOAD while EN rises |
| PWR[2:0] | in | output level after DONE, 7 the full gain and each level 2 dB under the next |
| DONE | out | calibration or reload finished |
| CODE[3:0] | out | bank code held |

Every digital line into the analog blocks passes through a kit sg13g2_buf_2. cal_search turns PWR into the seven slice controls S0 to S6, one buffer each.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| IREF | 50 uA |
| CLK | 16 MHz |
| calibration tone | -12 dBm at 2.44 GHz, applied before EN (not needed for a reload) |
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

Every row of the specification and of the project's own configuration, from run 5b7528e. `python3 doc/plots.py --run 5b7528e --spec DIR --table` prints the table from that run's values.csv (DIR is the run's build/signoff/parlo/spec). The view column says what was simulated.

| row | unit | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | limit | view |
|---|---|---|---|---|---|---|---|---|
| s21 | dB | 14.644 | 15.41 | 14.027 | 15.719 |  | >= 12 | extracted IP |
| s11 | dB | -13.708 | -10.674 | -10.77 | -9.8808 |  | <= -8 | extracted IP |
| s22 | dB | -19.12 | -16.941 | -18.036 | -19.209 |  | <= -8 | extracted IP |
| compression | dB | 0.27299 | 0.45623 | 0.50211 | 0.20775 |  | <= 1 | extracted IP |
| pick | pairs | 2 | 2 | 2 | 2 |  | >= 2 | extracted IP |
| cal_loss | dB | 0 | 0 | 0 | 0 |  | <= 0.5 | model |
| cal_loss_mismatch | dB |  |  |  |  | 0 to 0 | <= 0.5 | model |
| idd | mA | 18.537 |  |  |  |  | <= 26 | extracted IP |
| idd_estimate | mA | 18.537 |  |  |  |  | <= 13 (stretch) | extracted IP |
| model_agreement | dB | 0.037375 | 0.029443 | 0.028865 | 0.035908 |  | <= 1 | model |
| oip3 | dBm | 16.857 | 13.721 | 13.547 | 17.7 |  | >= 10 (stretch) | model |
| bank_span | % | 33.861 | 35.215 | 35.074 | 32.378 |  | >= 20 | extracted IP |
| selftune_time | us | 1.6004 |  |  |  |  | <= 2 | extracted IP |
| selftune_loss | dB | 0.0416 |  |  |  |  | <= 0.5 | extracted IP |
| step | steps | 1 | 1 | 1 | 1 |  | >= 1 | extracted IP |
| stability |  | 1.0005 | 1.0006 | 1.0006 | 1.0003 |  | >= 1 | extracted IP |
| logic_bench | cases | 0 |  |  |  |  | <= 0 | RTL on the model |
| flow_violations |  | 0 |  |  |  |  | <= 0 | routed logic |
| setup_slack | ns | 17.048 |  |  |  |  | >= 0 | routed logic |
| hold_slack | ns | 0.1069 |  |  |  |  | >= 0 | routed logic |
| s21_calibrated | dB | 14.236 | 15.148 | 13.738 | 15.358 |  | >= 12 | extracted IP |
| s11_calibrated | dB | -13.702 | -10.671 | -10.767 | -9.875 |  | <= -8 | extracted IP |
| s22_calibrated | dB | -8.0777 | -8.8356 | -9.1635 | -8.7491 |  | <= -8 | extracted IP |
| compression_calibrated | dB | 0.28654 | 0.50478 | 0.55134 | 0.22455 |  | <= 1 | extracted IP |
| decision_offset | mV | 0.076828 | 0.055828 | 0.069828 | 0.098359 |  | <= 3.5 | extracted IP |
| decision_offset_mismatch | mV |  |  |  |  | 0.03661 to 1.761 | <= 3.5 | extracted IP |
| bank_monotonic | % | 3.5071 | 3.6308 | 3.6176 | 3.3687 |  | >= 0 | extracted IP |
| pick_margin | mV | 7.5368 | 11.246 | 9.4918 | 6.1379 |  | >= 5.5 | extracted IP |
| best_code |  | 7 | 4 | 4 | 11 |  | >= 4 and <= 11 | extracted IP |
| compression_slow_bcs | dB |  | 0.54725 | 0.62152 |  |  | <= 1 | extracted IP |
| op1db_slow_bcs | dBm |  | 2.0766 | 1.6628 |  |  | >= 1.2 | extracted IP |
| cal_loss_tone_low | dB | 0 | 0 | 0 | 0 |  | <= 0.5 | model |
| cal_loss_tone_high | dB | 0 | 0 | 0 | 0 |  | <= 0.5 | model |
| reload_done | us | 0.35038 |  |  |  |  | <= 0.41 | extracted IP |
| reload_code |  | 1 |  |  |  |  | >= 1 | extracted IP |
| level_step_min | dB | 1.8851 | 1.8932 | 1.8798 | 1.8435 |  | >= 1.5 | extracted IP |
| level_step_max | dB | 2.0968 | 2.1017 | 2.0862 | 2.0883 |  | <= 2.5 | extracted IP |
| level_compression | dB | 0.33701 | 0.52744 | 0.55597 | 0.24152 |  | <= 1 | extracted IP |
| level_s11 | dB | -13.702 | -10.659 | -10.754 | -9.875 |  | <= -8 | extracted IP |
| level_s22 | dB | -8.0777 | -8.7988 | -9.0699 | -8.7491 |  | <= -8 | extracted IP |
| level_loss | dB | 0 | 0 | 0 | 0 |  | <= 0.25 | extracted IP |
| level0_idd | mA | 6.8717 |  |  |  |  | <= 8 | extracted IP |
| level_change | dB | 0.081842 |  |  |  |  | <= 1 | extracted IP |

Notes on the table:
- pick_margin is smallest at ff_cold (6.14 mV against 5.5 mV) and op1db_slow_bcs at ss_hot (1.66 dBm against 1.2 dBm). Both depend on the pMOS that holds each slice's cascode gate at VC2, 1 um wide a finger of M2 (doc/failures.md).
- decision_offset_mismatch is met. The seeds drew anew because the device list changed with the sliced output stage and the bias's VC2 copy, and the worst of the 10 is now 1.76 mV (Decision offset and mismatch, below).
- idd_estimate is a stretch row (the specification's estimate of 13 mA), missed at 18.54 mA. It gates nothing.
- The whole circuit on transistors held code 6 at tt, one under the best code, and lost 0.042 dB (selftune_loss). The model held the best code at every corner and on every seed.
- The model's OIP3 is taken at -22 dBm a tone. With the Rapp curve fitted to the transistors (smoothness 1.36 to 1.51) the third-order product is not cubic at low levels, so the figure depends on the level.

## Output levels

Stage 2 is M2 in eight slices of 4 um fingers at 0.13 um, 114 fingers in all: a fixed slice of 22 fingers and switched slices of 6, 7, 9, 12, 14, 20 and 24. Every slice has its own cascode, about 1.5 times its width, and all the M2 gates share Cc and Rg. Level 0 is the fixed slice alone, and level k adds the switched slices 0 to k - 1, so the stage's current follows the level.
- A slice is off when its cascode gate goes from VC2 to VSS. Its driver is an inverter pair whose second inverter runs from VC2, and each cascode gate carries its own decoupling. T sees the same cascode drains whether a slice is on or off, and stage 1 sees only the change of the off segments' gate charge.
- An on slice loads T with a conductance and less capacitance than an off one. Each switched slice therefore switches a series R and C from T to VSS in while it is off, which keeps the tank's loss and tuning, so the match and the calibrated code hold at every level.
- The M2 replica in the bias takes its cascode gate from its own copy of VC2 (VC2R). Turning slices on charges their gate decoupling from VC2, which dips by almost half at a step from level 0 to 7 and recovers over about 100 ns (doc/failures.md), and a replica on that dip would pull VG2 toward VDD and hold the gain high for over 100 ns.

Every level at every corner, from the levels bench of run 5b7528e (extracted IP). S21 is read at 2.44 GHz at level 7's best code (7, 4, 4 and 11 at tt, ss_cold, ss_hot and ff_cold), which every level's own best code equals in this run. Compression is read at the level's rated output, 0 - 2 (7 - k) dBm at level k. S22 is the worst from 2.40 to 2.48 GHz over level 7's calibrated codes (the codes within 0.5 dB of its best) and the level's own best code. The current is the quiescent supply current, without a tone. `python3 doc/plots.py --run 5b7528e --spec DIR --levels` prints the table from the bench's logs.

| corner | level | rated output (dBm) | S21 at level 7's best code (dB) | compression at the rated output (dB) | worst S22, level 7's window and own best code (dB) | quiescent supply current (mA) |
|---|---|---|---|---|---|---|
| tt | 7 | 0 | 14.64 | 0.323 | -8.08 | 15.55 |
| tt | 6 | -2 | 12.76 | 0.315 | -8.11 | 13.30 |
| tt | 5 | -4 | 10.66 | 0.328 | -8.21 | 11.41 |
| tt | 4 | -6 | 8.77 | 0.324 | -8.26 | 10.09 |
| tt | 3 | -8 | 6.70 | 0.334 | -8.32 | 8.96 |
| tt | 2 | -10 | 4.72 | 0.335 | -8.38 | 8.11 |
| tt | 1 | -12 | 2.79 | 0.331 | -8.40 | 7.45 |
| tt | 0 | -14 | 0.70 | 0.337 | -8.43 | 6.87 |
| ss_cold | 7 | 0 | 15.41 | 0.527 | -8.84 | 16.87 |
| ss_cold | 6 | -2 | 13.52 | 0.503 | -8.80 | 14.24 |
| ss_cold | 5 | -4 | 11.41 | 0.516 | -8.86 | 12.03 |
| ss_cold | 4 | -6 | 9.52 | 0.500 | -8.89 | 10.49 |
| ss_cold | 3 | -8 | 7.45 | 0.509 | -8.94 | 9.17 |
| ss_cold | 2 | -10 | 5.47 | 0.506 | -9.00 | 8.17 |
| ss_cold | 1 | -12 | 3.54 | 0.494 | -9.02 | 7.40 |
| ss_cold | 0 | -14 | 1.45 | 0.504 | -9.06 | 6.73 |
| ss_hot | 7 | 0 | 14.03 | 0.556 | -9.16 | 17.93 |
| ss_hot | 6 | -2 | 12.15 | 0.531 | -9.07 | 15.08 |
| ss_hot | 5 | -4 | 10.06 | 0.538 | -9.08 | 12.70 |
| ss_hot | 4 | -6 | 8.18 | 0.524 | -9.07 | 11.03 |
| ss_hot | 3 | -8 | 6.12 | 0.530 | -9.08 | 9.60 |
| ss_hot | 2 | -10 | 4.15 | 0.526 | -9.11 | 8.52 |
| ss_hot | 1 | -12 | 2.23 | 0.516 | -9.11 | 7.68 |
| ss_hot | 0 | -14 | 0.16 | 0.521 | -9.12 | 6.96 |
| ff_cold | 7 | 0 | 15.72 | 0.242 | -8.75 | 15.59 |
| ff_cold | 6 | -2 | 13.88 | 0.220 | -8.85 | 13.43 |
| ff_cold | 5 | -4 | 11.81 | 0.220 | -8.99 | 11.62 |
| ff_cold | 4 | -6 | 9.92 | 0.211 | -9.07 | 10.35 |
| ff_cold | 3 | -8 | 7.86 | 0.214 | -9.15 | 9.27 |
| ff_cold | 2 | -10 | 5.88 | 0.212 | -9.22 | 8.45 |
| ff_cold | 1 | -12 | 3.95 | 0.207 | -9.25 | 7.81 |
| ff_cold | 0 | -14 | 1.86 | 0.210 | -9.27 | 7.25 |

![output levels](curve_levels.png)

Output power at a -12 dBm input (solid) and quiescent supply current (dotted) against level, at level 7's best code (run 5b7528e, extracted IP). The -12 dBm input puts each level 1.2 to 3.4 dB over its rated output.

The rows of the levels bench, run 5b7528e, extracted IP:

| row | what it judges | unit | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|
| level_step_min | smallest S21 step between adjacent levels at level 7's best code | dB | 1.89 | 1.89 | 1.88 | 1.84 | >= 1.5 |
| level_step_max | largest S21 step between adjacent levels | dB | 2.10 | 2.10 | 2.09 | 2.09 | <= 2.5 |
| level_compression | worst compression at each level's rated output | dB | 0.337 | 0.527 | 0.556 | 0.242 | <= 1 |
| level_s11 | worst S11 in band at every level, level 7's window and own best code | dB | -13.70 | -10.66 | -10.75 | -9.87 | <= -8 |
| level_s22 | worst S22 in band at every level, level 7's window and own best code | dB | -8.08 | -8.80 | -9.07 | -8.75 | <= -8 |
| level_loss | S21 at a level's own best code less S21 at level 7's, worst level | dB | 0 | 0 | 0 | 0 | <= 0.25 |
| level0_idd | quiescent supply current at level 0 | mA | 6.87 |  |  |  | <= 8 |
| level_change | output 100 ns after a level change, against the output 130 ns after it, not yet settled | dB | 0.082 |  |  |  | <= 1 |

The smallest steps are those from level 6 to 7 and from level 4 to 5, within 0.01 dB of each other at tt, ss_cold and ss_hot, and at ff_cold the one from 6 to 7. Level 0 lies 13.9 to 14.0 dB under level 7 against a nominal 14 dB. At every level and corner S22 over the window lies within 0.52 dB of level 7's (ff_cold, level 0, lower than level 7's), and no level's is more than 0.09 dB above level 7's (ss_hot). At tt the quiescent supply current is 15.55, 13.30, 11.41, 10.09, 8.96, 8.11, 7.45 and 6.87 mA from level 7 to level 0. The level change runs the tone at tt from level 7 to 0 at 10 ns and back at 140 ns. 100 ns after the first edge the output lies 0.035 dB under the amplitude it has 130 ns after that edge, and 100 ns after the second edge 0.082 dB over it.

## Curves

![S21 against code](curve_s21_codes.png)

S21 at 2.44 GHz against code at the four corners, level 7 (run 5b7528e, extracted IP). The model's S21 (crosses) lies within 0.038 dB of the transistors at every code and corner, although the gain equation is fitted on codes 0, 5, 10 and 15 only. The best code is 7, 4, 4 and 11 at tt, ss_cold, ss_hot and ff_cold, and a parabola through the best code and its neighbours peaks at 6.8, 4.0, 3.8 and 10.9.

![S11 and S22](curve_match.png)

S11 and S22 at the best code, 2.30 to 2.60 GHz, level 7. The band is shaded.

![output power](curve_power.png)

Output power (solid) and gain (dotted) against available input power at the best code and level 7, single tone at 2.44 GHz. The output reaches 0 dBm with 0.21 to 0.50 dB of compression, and OP1dB lies at 2.4 to 5.7 dBm.

`make curves RUN=commit` draws these from the bench outputs of the last whole run in build/signoff/parlo (doc/plots.py, whose `--spec` option reads another run's folder). These were drawn from run 5b7528e. The curves are generated files.

## Supply current

The supply current with the tone applied at level 7 is 18.54 mA at tt (row idd, run 5b7528e, extracted IP). The row is held at typical only, so the other corners were not simulated. M2 takes about 11 mA at level 7, which linearity at 1.08 V needs. The limit is 26 mA at typical, and the specification's estimate of 13 mA is not met. Without the tone the quiescent current at tt is 15.55 mA at level 7 and 6.87 mA at level 0 (Output levels, above).

## Decision offset and mismatch

The comparator is used untrimmed. Its offset at VB - VA includes the two sampling paths: F is the comparator's flip point on held levels and S the residual that both paths leave when they sample the same detector output, so the offset is F - S. The offset bench simulates the bias and the detector and comparator, all extracted. It presets the SR latch, reads CMP 31 ns after CCLK as the logic does, and runs the final bracket, widened by 5 uV, from both latch states. The model bench measures the offset again with a shorter search, fits the model to that seed and runs the calibration on it.

The comparator's tail is weak (4u/0.7u), so its 60u/1.5u input pair integrates at a low overdrive and builds gain before the latch takes over. The latch (pMOS 16u/0.2u, nMOS 8u/1u) and the output inverters' pMOS (4u/0.26u) were sized against their mismatch terms. From the offset bench of run 5b7528e, extracted:

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| decision time on 0.02 mV or less (ns) | 7.7 | 9.4 | 11.4 | 5.5 | 31 |
| held VB - VA left by one decision (mV) | 0.016 | 0.012 | 0.215 | 0.017 | 0.5 |

The offset without mismatch (the row decision_offset above) is the layout's own share. Its 0.5 mV budget is a row of the core's configuration, as are the decision time and what one decision leaves on the held levels. The 10 fixed seeds at tt read, in run 5b7528e:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| F - S (mV) | +0.037 | +0.324 | -0.818 | -1.086 | +0.813 | -0.116 | -0.376 | +0.500 | -1.761 | +0.342 |

The worst is 1.76 mV at seed 9, against 3.5 mV in the row decision_offset_mismatch, and the 10 seeds spread by 0.81 mV RMS about the offset without mismatch. The seeds draw anew whenever the device list changes, and the sliced output stage and the bias's VC2 copy changed it. The model bench measures -1.773 to +0.778 mV on these seeds, holds code 7 on every one and loses 0 dB.

`make offset-budget` ran 40 seeds on commit 95b3e86, whose detector and comparator are those of run 5b7528e. They have a mean of -0.014 mV and a sigma of 0.636 mV about the offset without mismatch, and the table of one-sigma terms of every device predicts 0.755 mV. Before the comparator's resize the table predicted 1.822 mV, the 40 seeds gave 2.020 mV, and the worst of them read -4.843 mV.

The pick margin must be at least twice the worst of the 10 seeds plus the corner's offset without mismatch less tt's. In run 5b7528e that rule asks 3.52, 3.50, 3.52 and 3.54 mV at tt, ss_cold, ss_hot and ff_cold, against margins of 7.54, 11.25, 9.49 and 6.14 mV. The rule stays under the 5.5 mV limit of the row pick_margin, so that limit stands, and the margin meets it at every corner, by 0.64 mV at ff_cold the least.

## Envelope model

model/parlo_env.va is a continuous-time envelope model. Its gain against code follows the tank's admittance at the carrier, G = g0 / |1 + j q0 (C/c0 - 1) + gsw code|, with C from the tank's resonance with Lt at each code. Compression is of the Rapp form, and the detector, sampling switches and comparator (a tanh with the measured offset) follow the circuit's phases. Seven slice inputs set the output level: the gain steps with the number of slices on, by gl0 to gl6 against level 7, and the level scales the gain and the saturation alike, so each level compresses at the same input. The model bench fits it at every corner and seed from its own transistor runs:
- the two-port at every code (complex S21 at codes 0, 5, 10 and 15 for the gain equation),
- S21 at the best code at every level (gl0 to gl6),
- the tank's resonance at every code,
- a five-level power sweep at the best code,
- the detector's held level at four T amplitudes,
- the sampling switch's admittances,
- the offset, F - S.

From run 5b7528e. The detector's terms are taken on VA, which the comparator's input pair loads.

| fitted parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| g0 (V/V) | 5.045 | 5.476 | 4.601 | 5.678 |
| q0 | 1.850 | 1.537 | 1.339 | 2.088 |
| c0 (pF) | 2.504 | 2.113 | 1.957 | 2.857 |
| gsw | -0.0101 | -0.0222 | -0.0324 | -0.0067 |
| LSB fitted, swept mean step (fF) | 139.6, 139.2 | 155.3, 155.0 | 155.5, 155.2 | 124.0, 123.6 |
| asat (V), prapp | 0.791, 1.51 | 0.696, 1.40 | 0.680, 1.36 | 0.916, 1.46 |
| kdet (V/V) | 0.485 | 0.475 | 0.476 | 0.501 |
| taudet (ns) | 8.8 | 11.4 | 11.9 | 6.5 |
| gl0, level 0 against level 7 (dB) | -13.94 | -13.96 | -13.87 | -13.86 |
| err_db, largest over 16 codes (dB) | 0.037 | 0.029 | 0.029 | 0.036 |
| level_err_db, largest over 8 levels (dB) | 0.0018 | 0.0060 | 0.0101 | 0.0012 |

gsw comes out negative at every corner. It is not a switch gain. The capacitance taken from the resonance with Lt spans a little more than the bank's susceptance at 2.44 GHz, and gsw takes up the difference. The model holds one reset level for the detector, taken at the tone's amplitude, although on transistors the reset level rises with the tone.

Each model bench run took 57 to 79 CPU s at the corners and 52 to 60 CPU s on the seeds in run 5b7528e, of which the model's own decks take 1 s or less.

## Calibration logic

rtl/cal_search.sv is one synthesisable module. Its Icarus testbench passes its 171 cases, any unknown output a failure, and the logic bench reports no failure (run 5b7528e, 10.1 CPU s). The testbench covers the search at every peak and six phases of EN, the reload of every code at six phases, LOAD and CODE_IN moved after EN, all 56 level changes at six phases of PWR, every mix of PWR bits across a rising edge, and EN falling in the middle of a search or a reload. Its worst EN to DONE is 1655.8 ns for a search and 405.8 ns for a reload, and PWR reaches the slices 156.75 to 218.25 ns after it is written.

The logic bench runs the RTL against the model, with the parameters fitted to the drawn IP at tt:
- the search at every peak position from 0 to 15, each with comparator offsets of -2, 0 and +2 mV, and at the 1 dB compression point with the peak at code 8. Every case holds a code within one of its peak, and DONE comes 1.6003 us after EN in every run.
- the reload of codes 0, 5 and 15, and of code 5 with LOAD and CODE_IN moved 93.75 ns after EN. Each holds its code from DONE on, 0.3503 us after EN, with no search pulse.
- a level written before DONE and two written after it, 8 cycles apart. The level written first was applied 1.00 cycle after DONE, and the others 3.00 and 3.34 cycles after they were written. Each level settled within 1 dB in 100 ns and gave its fitted gain within 0.05 dB.
- PWR from 3 to 4 and back with its bits moving across rising edges. Only levels 3 and 4 were applied.
- EN falling in the middle of a search. The code returns to 8, and a fresh search ends 26.00 cycles after EN rises again.

The kit's stock OpenROAD flow takes it to a routed block, timed at each corner alone with a 5% derate on the flow's SPEF (run 5b7528e):

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack | 17.05 ns | 17.95 ns |
| hold slack | 0.179 ns | 0.107 ns |

| figure | value |
|---|---|
| routing DRC, antenna, GDS DRC and electrical violations | 0 |
| cells after synthesis | 291, of which 61 registers |
| cells in the routed block, fillers aside | 384 |
| cell area | 6,314 um2 |
| core | 14,747 um2, 42.8% used |

The worst setup path runs from CMP into the search bounds, and the worst hold path is at the fast corner.

## Layout

The analog IP is one cell, parlo_core, of 488.7 x 165.6 um (80,922 um2). layout/top.py places the six drawn blocks and 16 kit sg13g2_buf_2 cells and joins them with straight straps. In run 5b7528e signoff/top.toml found it DRC clean and LVS matched (262 devices and 27 ports), and its lef check passed Magic's LEF abstract of it (`make lef`, not committed). The search logic is not part of this cell. Its routed block comes from the OpenROAD flow (Calibration logic, above).

![parlo_core](layout_parlo_core.png)

- The output stage sits in the middle of the bottom edge. T is one TopMetal2 strap, 10 um wide, from the top plate of Cs across the bank's top plates to the right edge, with a 12 um wide branch up to the detector's coupling capacitor, which sits over Cs. The straps add 22.9 fF to the 201.7 fF of wiring that the three blocks hold on T.
- The comparator meets the detector's VA and VB tracks at their left ends. The two straps are mirrored about the middle of the tracks and hold 7.9 fF each.
- Nine kit buffers sit on one row along the top edge, each over its block's input, with the logic's pins above them. Metal3 rails over the row carry VDD and VSS, and two Metal4 trunks beside the bank join them to the supply pins on the bottom edge.
- The seven buffers of the slice controls S0 to S6 sit in one abutted row in the gap above the output stage. Each output drops to its pin, and each input runs up a Metal2 lane between the detector and the bank to a pin on the top edge. Their rails join the same trunks.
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
| S0I to S6I | top | Metal2 | x 358.12 + 0.8 k for SkI (358.12 to 362.92) | slice buffer inputs from the logic |
| B3I, B2I, B1I, B0I | top | Metal2 | x 405.5, 424.7, 436.3, 447.4 | kit buffer inputs from the logic |

The extracted top cell (capacitance only, gate fingers joined, pre_layout=1) with its coils gives, on the same AC sweep of the 16 codes as sparam at level 7 (run 5b7528e):

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| S21 at 2.44 GHz, best code (dB) | 14.60 | 15.37 | 13.98 | 15.67 | >= 12 |
| best code | 7 | 4 | 4 | 11 | 4 to 11 |

The blocks, each drawn by its own script and judged alone by signoff/core.toml (sizes from run 5b7528e):

| block | size (um) | what the layout holds |
|---|---|---|
| bias | 57.7 x 61.7 | pMOS and nMOS mirrors interdigitated with dummies and a common gate line, replicas beside their mirrors, the M2 replica's own copy of VC2, folded resistors, substrate ties at both ends of the nMOS row and one beside the resistors as tall as the longest |
| instage | 164.0 x 67.2 | M1 and M1c on one diffusion, short gate, source and coil pins |
| outstage | 190.25 x 80.2 | eight slices of M2 with their cascodes, the slices' gate drivers and decoupling, the compensation R and C of each switched slice, Cc, Cd, Cs and Cp, folded Rg |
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

- The supply current of 18.54 mA misses the specification's estimate of 13 mA (a stretch row).
- S21 sits above the 12.5 to 14.5 dB that the plan set to keep the calibration tone out of compression at three corners. The tone is 0.43 to 0.91 dB into compression at level 7.
- Without a tone the search holds code 0 or 15 by the sign of the comparator's offset (Operation, Without a tone). The calibration at -18 and -6 dBm was run on the model alone.
- Noise is not simulated. ngspice has no periodic noise analysis, and no row of the specification asks for it.
- The locked rows are simulated on the blocks' own extractions with the straps between them as capacitors. The whole extracted top cell runs S21 and the best code at level 7 only.
