.subckt outstage VDD VSS IN VG2 VC2 T RFOUT
* INPUT COUPLING
XCc IN G cap_cmim w=32u l=32u   ; 1.55 pF, takes the gate overlaps with stage 1 swinging less, so OP1dB holds at ss_hot
XRg VG2 G VSS rppd w=0.5u l=6.18u b=2 ; about 10 kohm, well above the stage-1 load, folded in three

* GAIN PAIR
XM2 D G VSS VSS sg13_lv_nmos w=456u l=0.13u ng=114   ; 11 mA at low current density, keeps gm linear at 0 dBm
XM2c T VC2 D VSS sg13_lv_nmos w=684u l=0.13u ng=171 ; 1.5 x M2, lower Vgs leaves M2 more drain voltage at 1.08 V
XCd VC2 VSS cap_cmim w=35u l=35u                    ; cascode gate decoupling, 1.8 pF

* TANK AND MATCH
* Capacitive tap: the load at T goes as the square of (Cs + Cp) / Cs, a ratio of
* two cmims that move together, so the cmim corner moves it by about 5% (near 110 ohm at tt).
XCs T RFOUT cap_cmim w=36u l=36u ; 1.95 pF series arm
XCp RFOUT VSS cap_cmim w=20u l=20u ; 0.6 pF shunt arm, with the RFOUT wire
.ends outstage
