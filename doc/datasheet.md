# Parlo datasheet

Parlo is a self-tuning class-A transmit driver for 2.40 to 2.48 GHz on IHP SG13G2. Two cascoded common-source stages on sg13_lv MOS give 15.6 to 17.2 dB of gain from 50 ohm into 50 ohm on the extracted core, and the output reaches 0 dBm with at most 0.43 dB of compression. The output tank carries a 4-bit binary cap_cmim bank. After enable, a peak detector, an untrimmed dynamic comparator and a four-step search in SystemVerilog set the bank to the code of largest gain, within 1.60 us, so the spread of the coils and capacitors costs no gain.

Every figure below comes from one run unless it says otherwise: the whole `signoff run` that `.ci/run` made on a clean clone of commit 84b5651 with an empty HOME (run 84b5651). In that run the output stage and the bank are simulated from their extracted layout (capacitance only, gate fingers joined) and the other blocks as schematic. The model rows run the Verilog-A envelope model, fitted in the same run at the same corner and seed. The logic rows run the RTL against the model and the kit's stock OpenROAD flow.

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

In run 84b5651 the whole circuit on transistors reached DONE 1.6004 us after EN at code 6, 0.0145 dB under the best code (7).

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

Every row of the specification and of the project's own configuration, from run 84b5651 (`python3 doc/plots.py --run 84b5651 --table` prints this table from the run's values.csv). The view column says what was simulated. "extracted core" means the output stage and bank extracted, the rest as schematic.

| row | unit | tt | ss_cold | ss_hot | ff_cold | 10 seeds at tt | limit | view |
|---|---|---|---|---|---|---|---|---|
| s21 | dB | 16.277 | 17.036 | 15.633 | 17.233 |  | >= 12 | extracted core |
| s11 | dB | -13.081 | -11.623 | -11.673 | -9.1366 |  | <= -8 | extracted core |
| s22 | dB | -17.031 | -14.873 | -12.901 | -20.866 |  | <= -8 | extracted core |
| compression | dB | 0.22448 | 0.39075 | 0.42799 | 0.16973 |  | <= 1 | extracted core |
| pick | pairs | 2 | 2 | 2 | 2 |  | >= 2 | extracted core |
| cal_loss | dB | 0 | 0 | 0 | 0 |  | <= 0.5 | model |
| cal_loss_mismatch | dB |  |  |  |  | 0 to 0.0158 | <= 0.5 | model |
| idd | mA | 19.55 |  |  |  |  | <= 26 | extracted core |
| idd_estimate | mA | 19.55 |  |  |  |  | <= 13 (stretch) | extracted core |
| model_agreement | dB | 0.033872 | 0.025576 | 0.024726 | 0.034087 |  | <= 1 | model |
| oip3 | dBm | 17.503 | 14.108 | 14.068 | 18.241 |  | >= 10 (stretch) | model |
| bank_span | % | 33.623 | 34.835 | 34.658 | 32.342 |  | >= 20 | extracted core |
| selftune_time | us | 1.6004 |  |  |  |  | <= 2 | extracted core |
| selftune_loss | dB | 0.0145 |  |  |  |  | <= 0.5 | extracted core |
| step | steps | 1 | 1 | 1 | 1 |  | >= 1 | extracted core |
| stability |  | 1.0005 | 1.0007 | 1.0007 | 1.0004 |  | >= 1 | extracted core |
| logic_bench | cases | 0 |  |  |  |  | <= 0 | RTL on the model |
| flow_violations |  | 0 |  |  |  |  | <= 0 | routed logic |
| setup_slack | ns | 17.246 |  |  |  |  | >= 0 | routed logic |
| hold_slack | ns | 0.126 |  |  |  |  | >= 0 | routed logic |
| s21_calibrated | dB | 15.803 | 16.672 | 15.324 | 16.789 |  | >= 12 | extracted core |
| s11_calibrated | dB | -13.074 | -11.621 | -11.67 | -9.1322 |  | <= -8 | extracted core |
| s22_calibrated | dB | -8.9977 | -7.7421 | -8.0488 | -8.0966 |  | <= -8 | extracted core |
| compression_calibrated | dB | 0.24598 | 0.42099 | 0.46382 | 0.20283 |  | <= 1 | extracted core |
| decision_offset | mV | 0.0077656 | 0.0097657 | 0.010766 | 0.0047656 |  | <= 3.5 | schematic (no drawn cell) |
| decision_offset_mismatch | mV |  |  |  |  | 0.1673 to 2.234 | <= 3.5 | schematic (no drawn cell) |
| bank_monotonic | % | 3.4788 | 3.5919 | 3.5764 | 3.3563 |  | >= 0 | extracted core |
| compression_slow_bcs | dB |  | 0.51333 | 0.57771 |  |  | <= 1 | extracted core |
| op1db_slow_bcs | dBm |  | 2.2148 | 1.872 |  |  | >= 1.2 | extracted core |

Notes on the table:
- s22_calibrated misses at ss_cold (-7.74 dB). It is the one row not met and is discussed under Not met below.
- idd_estimate is a stretch row (the specification's estimate of 13 mA), missed at 19.55 mA. It gates nothing.
- The calibration loss on the model is 0 at every corner. On transistors at tt the whole circuit holds code 6 against a best of 7, a loss of 0.0145 dB, because the two codes lie that close. The model holds code 7 there.
- The model's OIP3 is taken at -22 dBm a tone. With the Rapp curve fitted to the transistors (smoothness 1.5 to 1.7) the third-order product is not cubic at low levels, so the figure depends on the level.

## Curves

![S21 against code](curve_s21_codes.png)

S21 at 2.44 GHz against code at the four corners. The model's S21 (crosses) lies within 0.034 dB of the transistors at every code and corner, although the gain equation is fitted on codes 0, 5, 10 and 15 only.

![S11 and S22](curve_match.png)

S11 and S22 at the best code, 2.30 to 2.60 GHz. The band is shaded.

![output power](curve_power.png)

Output power (solid) and gain (dotted) against available input power at the best code, single tone at 2.44 GHz. The output reaches 0 dBm with 0.17 to 0.43 dB of compression, and OP1dB lies at 2.9 to 6.1 dBm.

`make curves RUN=84b5651` draws these from the bench outputs of a whole run (doc/plots.py). The curves are generated files.

## Supply current

The supply current with the tone applied is 19.55 mA at tt (run 84b5651, extracted core). On the schematic, from the run of commit d4f97a5 in the README, it is 19.93 mA at ss_cold, 20.63 mA at ss_hot and 19.99 mA at ff_cold. M2 takes about 11.4 mA, which linearity at 1.08 V needs. The limit is 26 mA at typical. The specification's estimate of 13 mA is not met.

## Decision offset and mismatch

The comparator is used untrimmed. Its offset at VB - VA includes the two sampling paths: F is the comparator's flip point on held levels and S the residual that both paths leave when they sample the same detector output, so the offset is F - S. The offset bench simulates the bias, the detector and the comparator as schematic. The model bench measures the offset again with a shorter search, fits the model to that seed and runs the calibration on it. The 10 fixed seeds at tt, run 84b5651:

| seed | F (mV) | S (mV) | F - S (mV) | offset in the model (mV) | code held on the model | calibration loss on the model (dB) | transistors' S21 at the best and held code (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 2.041 | 0.023 | 2.018 | 2.053 | 6 | 0.0145 | 16.811, 16.796 |
| 2 | 0.928 | 0.311 | 0.617 | 0.588 | 6 | 0.0142 | 16.589, 16.574 |
| 3 | -1.631 | -0.011 | -1.620 | -1.586 | 7 | 0 | 16.739, 16.739 |
| 4 | 0.654 | 0.481 | 0.173 | 0.203 | 7 | 0 | 16.073, 16.073 |
| 5 | 0.381 | 0.080 | 0.301 | 0.275 | 7 | 0 | 16.262, 16.262 |
| 6 | -1.748 | 0.486 | -2.234 | -2.220 | 7 | 0 | 16.518, 16.518 |
| 7 | -0.752 | 0.192 | -0.944 | -0.925 | 7 | 0 | 16.352, 16.352 |
| 8 | -0.029 | 0.138 | -0.167 | -0.181 | 7 | 0 | 16.463, 16.463 |
| 9 | 1.494 | 0.633 | 0.861 | 0.909 | 6 | 0.0124 | 16.972, 16.959 |
| 10 | 0.186 | -0.500 | 0.686 | 0.681 | 6 | 0.0158 | 15.875, 15.859 |

The worst offset is 2.23 mV (sigma 1.26 mV over the 10 seeds), against 3.5 mV for the project's own row and a smallest pick margin of 4.95 mV (ff_cold, no mismatch). Without mismatch the offset bench reads 0.005 to 0.011 mV, its own search resolution.

## Envelope model

model/parlo_env.va is a continuous-time envelope model. Its gain against code follows the tank's admittance at the carrier, G = g0 / |1 + j q0 (C/c0 - 1) + gsw code|, with C from the tank's resonance with Lt at each code. Compression is of the Rapp form, and the detector, sampling switches and comparator (a tanh with the measured offset) follow the circuit's phases. The model bench fits it at every corner and seed from its own transistor runs:
- the two-port at every code (complex S21 at codes 0, 5, 10 and 15 for the gain equation),
- the tank's resonance at every code,
- a five-level power sweep at the best code,
- the detector's held level at four T amplitudes,
- the sampling switch's admittances,
- the offset, F - S.

| fitted parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| g0 (V/V) | 6.162 | 6.728 | 5.680 | 6.823 |
| q0 | 1.627 | 1.345 | 1.179 | 1.835 |
| c0 (pF) | 2.066 | 1.728 | 1.590 | 2.362 |
| gsw | -0.0088 | -0.0191 | -0.0280 | -0.0060 |
| LSB fitted, swept mean step (fF) | 117.1, 116.7 | 130.1, 129.7 | 130.0, 129.7 | 104.2, 103.8 |
| asat (V), prapp | 0.778, 1.69 | 0.694, 1.53 | 0.676, 1.48 | 0.891, 1.63 |
| kdet (V/V) | 0.451 | 0.594 | 0.518 | 0.447 |
| taudet (ns) | 6.4 | 11.7 | 9.9 | 4.3 |
| err_db, largest over 16 codes (dB) | 0.034 | 0.026 | 0.025 | 0.034 |

gsw comes out negative at every corner. It is not a switch gain. The capacitance taken from the resonance with Lt spans a little more than the bank's susceptance at 2.44 GHz, and gsw takes up the difference. The model holds one reset level for the detector, taken at the tone's amplitude, although on transistors the reset level rises with the tone.

Each model bench run takes 58 to 69 CPU s, of which the model's own decks take under 0.5 s.

## Calibration logic

rtl/cal_search.sv is one synthesisable module. Its Icarus testbench (130 cases, any unknown output a failure) and the logic bench, which runs it against the model at every peak position from 0 to 15 with comparator offsets of -3, 0 and +3 mV and at the 1 dB compression point with the peak at code 8, report no failure in run 84b5651.

The kit's stock OpenROAD flow takes it to a routed block, timed at each corner alone with a 5% derate on the flow's SPEF (run 84b5651):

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

Every analog block is drawn from the kit's PCells by a short script a block, and signoff/core.toml finds each DRC clean and LVS matched. The extracted netlists that every row simulates keep the kit's estimate of the gate-to-contact capacitance (pre_layout=1), which Magic's extraction barely holds.

| block | size (um) | what the layout holds |
|---|---|---|
| bias | 52.7 x 61.7 | pMOS and nMOS mirrors interdigitated with dummies and a common gate line, replicas beside their mirrors, folded resistors |
| instage | 164.0 x 67.2 | M1 and M1c on one diffusion, short gate, source and coil pins |
| outstage | 182.3 x 80.2 | M2 and M2c on one diffusion, Cc, Cd, Cs and Cp, folded Rg |
| capbank | 118.5 x 95.9 | 6 x 6 array of unit cmims with a ring of dummies, switches scaled with their caps, folded hold and mid-rail resistors |
| peakdet | 137.8 x 54.1 | CA and CB as A B B A halves between dummies and grounded shields, SA and SB mirrored, CC at the T pin |
| comparator | 58.9 x 50.3 | input pair A B B A with dummies, latch and precharge mirrored about one axis |

The comparator's X and Y carry 17.062 and 17.032 fF of wiring, and OA and OB 13.734 and 13.735 fF (Magic's extraction). The blocks are not yet assembled into one top cell, so the straps between them (T, D1, VA and VB, the bias lines) are estimated in ip/parlo.sp.

| bias | instage | outstage |
|---|---|---|
| ![bias](layout_bias.png) | ![instage](layout_instage.png) | ![outstage](layout_outstage.png) |

| capbank | peakdet | comparator |
|---|---|---|
| ![capbank](layout_capbank.png) | ![peakdet](layout_peakdet.png) | ![comparator](layout_comparator.png) |

## Not met

- S22 over every code within 0.5 dB of the best (s22_calibrated, a row of the project's own) reaches -7.74 dB at ss_cold against -8 dB. It is met at the other corners, at -8.05 dB (ss_hot) and -8.10 dB (ff_cold) by a small margin. Holding -8 dB over that window needs a loaded Q at T of 2.4 or less. The three attempts are recorded in doc/attempts/ and doc/failures.md. The row stands in signoff/pending, and signoff prints it as unmet and out of reach.
- The supply current of 19.55 mA misses the specification's estimate of 13 mA (a stretch row).
- S21 sits above the 12.5 to 14.5 dB that the plan set to keep the calibration tone out of compression. The tone is 0.55 to 1.20 dB into compression, and the smallest pick margin is 4.95 mV at ff_cold, just under the 5 mV the detector was budgeted for. Every pick pair is still picked right at every corner.
- Noise is not simulated. ngspice has no periodic noise analysis, and no row of the specification asks for it.
