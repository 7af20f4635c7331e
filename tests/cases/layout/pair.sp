.subckt pair VDD VSS IN OUT
XMn MID IN OUT VSS sg13_lv_nmos w=12u l=0.13u ng=3 ; three fingers
XMp OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XC IN MID cap_cmim w=9u l=9u
XR MID VSS VSS rppd w=0.5u l=20u
.ends pair
