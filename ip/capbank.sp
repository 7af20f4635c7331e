.subckt capbank VDD VSS T B0 B1 B2 B3
* MID-RAIL BIAS FOR OFF SWITCH NODES
XRm1 VDD MID VSS rppd w=0.5u l=12.84u b=2 ; 2 x 21 kohm, 30 uA, folded in three
XRm2 MID VSS VSS rppd w=0.5u l=12.84u b=2

* BIT 0
XC0u0 T N0 cap_cmim w=9.9u l=9.9u  ; unit, 0.147 pF, a wider step keeps the slow and fast best codes inside 4 to 11
XS0 N0 G0 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8  ; 32 um a unit: on Q 22, on/off 9.2
XR0 N0 MID VSS rppd w=0.5u l=13.66u b=6  ; 52 kohm, holds the off node at VDD/2
XI0n G0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI0p G0N B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD0n G0 G0N VSS VSS sg13_lv_nmos w=2u l=0.13u  ; second stage about 1/16 of the switch
XD0p G0 G0N VDD VDD sg13_lv_pmos w=4u l=0.13u

* BIT 1
XC1u0 T N1 cap_cmim w=9.9u l=9.9u
XC1u1 T N1 cap_cmim w=9.9u l=9.9u
XS1 N1 G1 VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XR1 N1 MID VSS rppd w=0.5u l=13.66u b=6
XI1n G1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1p G1N B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD1n G1 G1N VSS VSS sg13_lv_nmos w=4u l=0.13u
XD1p G1 G1N VDD VDD sg13_lv_pmos w=8u l=0.13u

* BIT 2
XC2u0 T N2 cap_cmim w=9.9u l=9.9u
XC2u1 T N2 cap_cmim w=9.9u l=9.9u
XC2u2 T N2 cap_cmim w=9.9u l=9.9u
XC2u3 T N2 cap_cmim w=9.9u l=9.9u
XS2 N2 G2 VSS VSS sg13_lv_nmos w=128u l=0.13u ng=32
XR2 N2 MID VSS rppd w=0.5u l=13.66u b=6
XI2n G2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2p G2N B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD2n G2 G2N VSS VSS sg13_lv_nmos w=8u l=0.13u
XD2p G2 G2N VDD VDD sg13_lv_pmos w=16u l=0.13u

* BIT 3
XC3u0 T N3 cap_cmim w=9.9u l=9.9u
XC3u1 T N3 cap_cmim w=9.9u l=9.9u
XC3u2 T N3 cap_cmim w=9.9u l=9.9u
XC3u3 T N3 cap_cmim w=9.9u l=9.9u
XC3u4 T N3 cap_cmim w=9.9u l=9.9u
XC3u5 T N3 cap_cmim w=9.9u l=9.9u
XC3u6 T N3 cap_cmim w=9.9u l=9.9u
XC3u7 T N3 cap_cmim w=9.9u l=9.9u
XS3 N3 G3 VSS VSS sg13_lv_nmos w=256u l=0.13u ng=64
XR3 N3 MID VSS rppd w=0.5u l=13.66u b=6
XI3n G3N B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3p G3N B3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XD3n G3 G3N VSS VSS sg13_lv_nmos w=16u l=0.13u
XD3p G3 G3N VDD VDD sg13_lv_pmos w=32u l=0.13u
.ends capbank
