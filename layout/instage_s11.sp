* instage s11: input match of the drawn input stage with its coils, bias block and output stage
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Ven en 0 {vdd}
* RFOUT is port 2, so ngspice's sp analysis has the two ports it needs and RFOUT sees 50 ohm
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* BLOCKS
Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias
Xin vdd 0 rfin lga g s d1 vg1 vc1 vc2 instage
Xout vdd 0 d1 vg2 vc2 t rfout vdd vdd vdd vdd vdd vdd vdd outstage

* COILS, AS IN THE TOP LEVEL
XLg lga g 0 coil l=7.5n
XLs s 0 0 coil l=0.3n
XL1 vdd d1 0 coil l=3.3n
XLt vdd t 0 coil l=1.54n

* WORST S11 IN BAND
.control
sp lin 81 2.40e9 2.48e9
let s11_db = vecmax(db(s_1_1))
print s11_db
.endc
.end
