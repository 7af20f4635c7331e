.subckt outstage VDD VSS IN VG2 VC2 T RFOUT S0 S1 S2 S3 S4 S5 S6
* INPUT COUPLING
XCc IN G cap_cmim w=32u l=32u   ; 1.55 pF, takes the gate overlaps with stage 1 swinging less, so OP1dB holds at ss_hot
XRg VG2 G VSS rppd w=0.5u l=6.18u b=2 ; about 10 kohm, well above the stage-1 load, folded in three

* GAIN SLICES
* M2 is 114 fingers of 4 um in eight slices, each with its own cascode, all gates on G.
* Level 0 is the fixed slice alone, and level k adds slices 0 to k - 1, so the widths set
* steps of 2 dB at every corner (11 mA at level 7 keeps gm linear at 0 dBm). A slice is off
* when its cascode gate goes from VC2 to VSS, so T keeps the same drain junctions.
XM2f DF G VSS VSS sg13_lv_nmos w=88u l=0.13u ng=22      ; fixed slice, level 0
XM2cf T VC2 DF VSS sg13_lv_nmos w=132u l=0.13u ng=33    ; 1.5 x M2 throughout, lower Vgs leaves M2 more drain voltage at 1.08 V
XM2_0 D0 G VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XM2c_0 T C0 D0 VSS sg13_lv_nmos w=36u l=0.13u ng=9
XM2_1 D1 G VSS VSS sg13_lv_nmos w=28u l=0.13u ng=7
XM2c_1 T C1 D1 VSS sg13_lv_nmos w=44u l=0.13u ng=11
XM2_2 D2 G VSS VSS sg13_lv_nmos w=36u l=0.13u ng=9
XM2c_2 T C2 D2 VSS sg13_lv_nmos w=56u l=0.13u ng=14
XM2_3 D3 G VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12
XM2c_3 T C3 D3 VSS sg13_lv_nmos w=72u l=0.13u ng=18
XM2_4 D4 G VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14
XM2c_4 T C4 D4 VSS sg13_lv_nmos w=84u l=0.13u ng=21
XM2_5 D5 G VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20
XM2c_5 T C5 D5 VSS sg13_lv_nmos w=120u l=0.13u ng=30
XM2_6 D6 G VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24
XM2c_6 T C6 D6 VSS sg13_lv_nmos w=144u l=0.13u ng=36
XCd VC2 VSS cap_cmim w=35u l=35u                    ; cascode gate decoupling of the fixed slice and the drivers' rail, 1.8 pF

* CASCODE GATE DRIVERS
* Sk high turns slice k on. The second inverter runs from VC2, so Ck sits at VC2 or VSS,
* and each Ck carries its own decoupling at 15.75 fF a finger of M2, as VC2 does.
XIn_0 N0 S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_0 N0 S0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_0 C0 N0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_0 C0 N0 VC2 VDD sg13_lv_pmos w=6u l=0.13u   ; 1 um a finger of M2, as Ck sagged under the tone behind 2 um and cost 0.6 dB of OP1dB (ss_hot, bcs)
XCd_0 C0 VSS cap_cmim w=7.94u l=7.94u
XIn_1 N1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_1 N1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_1 C1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_1 C1 N1 VC2 VDD sg13_lv_pmos w=7u l=0.13u
XCd_1 C1 VSS cap_cmim w=8.57u l=8.57u
XIn_2 N2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_2 N2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_2 C2 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_2 C2 N2 VC2 VDD sg13_lv_pmos w=9u l=0.13u
XCd_2 C2 VSS cap_cmim w=9.72u l=9.72u
XIn_3 N3 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_3 N3 S3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_3 C3 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_3 C3 N3 VC2 VDD sg13_lv_pmos w=12u l=0.13u
XCd_3 C3 VSS cap_cmim w=11.22u l=11.22u
XIn_4 N4 S4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_4 N4 S4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_4 C4 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_4 C4 N4 VC2 VDD sg13_lv_pmos w=14u l=0.13u
XCd_4 C4 VSS cap_cmim w=12.12u l=12.12u
XIn_5 N5 S5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_5 N5 S5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_5 C5 N5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_5 C5 N5 VC2 VDD sg13_lv_pmos w=20u l=0.13u
XCd_5 C5 VSS cap_cmim w=14.49u l=14.49u
XIn_6 N6 S6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIp_6 N6 S6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGn_6 C6 N6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGp_6 C6 N6 VC2 VDD sg13_lv_pmos w=24u l=0.13u
XCd_6 C6 VSS cap_cmim w=15.87u l=15.87u

* LOSS COMPENSATION
* An on slice loads T with about 27 uS a finger and less capacitance than an off one, so
* every off slice switches in a series R and C from T to VSS that puts both back (3.44 fF
* and 21.1 kohm over its finger count, with the switch). S22 over level 7's calibrated codes
* and the best code then hold at every level.
XCk_0 T X0 cap_cmim w=3.71u l=3.71u
XRk_0 X0 Y0 VSS rppd w=0.5u l=6.21u
XSw_0 Y0 N0 VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XCk_1 T X1 cap_cmim w=4.01u l=4.01u
XRk_1 X1 Y1 VSS rppd w=0.5u l=5.3u
XSw_1 Y1 N1 VSS VSS sg13_lv_nmos w=2.8u l=0.13u
XCk_2 T X2 cap_cmim w=4.54u l=4.54u
XRk_2 X2 Y2 VSS rppd w=0.5u l=4.09u
XSw_2 Y2 N2 VSS VSS sg13_lv_nmos w=3.6u l=0.13u
XCk_3 T X3 cap_cmim w=5.25u l=5.25u
XRk_3 X3 Y3 VSS rppd w=0.5u l=3.03u
XSw_3 Y3 N3 VSS VSS sg13_lv_nmos w=4.8u l=0.13u
XCk_4 T X4 cap_cmim w=5.67u l=5.67u
XRk_4 X4 Y4 VSS rppd w=0.5u l=2.57u
XSw_4 Y4 N4 VSS VSS sg13_lv_nmos w=5.6u l=0.13u
XCk_5 T X5 cap_cmim w=6.77u l=6.77u
XRk_5 X5 Y5 VSS rppd w=0.5u l=1.76u
XSw_5 Y5 N5 VSS VSS sg13_lv_nmos w=8u l=0.13u
XCk_6 T X6 cap_cmim w=7.42u l=7.42u
XRk_6 X6 Y6 VSS rppd w=0.5u l=1.44u
XSw_6 Y6 N6 VSS VSS sg13_lv_nmos w=9.6u l=0.13u

* TANK AND MATCH
* Capacitive tap: the load at T goes as the square of (Cs + Cp) / Cs, a ratio of
* two cmims that move together, so the cmim corner moves it by about 5% (near 110 ohm at tt).
XCs T RFOUT cap_cmim w=36u l=36u ; 1.95 pF series arm
XCp RFOUT VSS cap_cmim w=20u l=20u ; 0.6 pF shunt arm, with the RFOUT wire
.ends outstage
