.subckt instage VDD VSS RFIN LGA G S D1 VG1 VC1 VC2
* INPUT
XCin RFIN LGA cap_cmim w=40u l=40u   ; DC block, 2.5 pF, absorbed into Lg
XRg VG1 G VSS rppd w=0.5u l=4.46u b=3 ; 10 kohm gate feed, 20 um folded in four
XCx G S cap_cmim w=13u l=13u         ; 0.26 pF, under half of the input capacitance

* AMPLIFIER
XM1 X G S VSS sg13_lv_nmos w=240u l=0.13u ng=60   ; 4 mA, 80 x the replica, Cgs near 0.3 pF
XM1c D1 VC1 X VSS sg13_lv_nmos w=240u l=0.13u ng=60
XCd VC1 VSS cap_cmim w=30u l=30u                  ; cascode gate decoupling, 1.3 pF

* LOAD DAMPING
* Part of the damping is an nMOS in triode, AC coupled, with a gate a fixed
* overdrive above threshold. Its resistance follows 1/mobility, so the stage
* gain rises with temperature and offsets the fall of gm in both stages.
XR1 VDD D1 VSS rppd w=12u l=2u       ; 50 ohm across L1
XCr D1 RD cap_cmim w=40u l=40u       ; 2.5 pF coupling
XMr RD VC2 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12  ; about 20 ohm at tt
.ends instage
