* pair, extracted by Magic
.subckt pair VDD VSS IN OUT
X0 OUT IN mid VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 mid IN OUT VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p
+ ps=4.38u w=4u l=0.13u pre_layout=0
X2 OUT IN mid VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 OUT IN VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 IN mid cap_cmim l=9u w=9u
X5 mid VSS VSS rppd l=20u w=0.5u b=0
Cw0 OUT VSS 2.5e-15
Cw1 IN mid 1.2f
.ends pair
