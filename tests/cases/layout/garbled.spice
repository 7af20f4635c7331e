* pair, extracted by Magic
.subckt pair VDD VSS IN OUT
X0 OUT IN mid VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 mid IN sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u
Cw0 OUT VSS 2.5e-15
.ends pair
