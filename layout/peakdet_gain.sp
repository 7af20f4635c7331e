* parlo peakdet: held difference per percent of T amplitude over two compare half-steps, drawn bias and comparator
.param period=62.5n half=31.25n start=10n
.param tone=0.75 ratio=1.02
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Ven en 0 {vdd}
Vcclk cclk 0 0

* TONE AT T THROUGH THE TANK'S IMPEDANCE
* The amplitude steps to ratio x tone while RST is high in the second half-step.
Vamp amp 0 pwl(0 {tone} {start + 2*period + 2n} {tone} {start + 2*period + 3n} {ratio*tone})
Bt tone 0 V = {vdd} + v(amp) * sin(2 * pi * 2.44e9 * time)
Rt tone t 90

* CALIBRATION ORDER: RST AND SA, THEN RST AND SB
Vrst rst_in 0 pwl(0 0 {start} 0 {start + 0.1n} {vdd} {start + half} {vdd} {start + half + 0.1n} 0
+ {start + 2*period} 0 {start + 2*period + 0.1n} {vdd} {start + 2*period + half} {vdd}
+ {start + 2*period + half + 0.1n} 0)
Vsa sa_in 0 pwl(0 0 {start} 0 {start + 0.1n} {vdd} {start + half + period} {vdd}
+ {start + half + period + 0.1n} 0)
Vsb sb_in 0 pwl(0 0 {start + 2*period} 0 {start + 2*period + 0.1n} {vdd} {start + half + 3*period} {vdd}
+ {start + half + 3*period + 0.1n} 0)
XBrst rst rst_in vdd 0 sg13g2_buf_2
XBsa sa sa_in vdd 0 sg13g2_buf_2
XBsb sb sb_in vdd 0 sg13g2_buf_2

* BLOCKS AND ESTIMATED WIRE LOADS
Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias
Xdet vdd 0 t vdb rst sa sb va vb peakdet
Xcmp vdd 0 va vb cclk cmp comparator
Cw_t t 0 10f
Cw_va va 0 5f
Cw_vb vb 0 5f
Cw_vdb vdb 0 10f

* HELD LEVELS HALF A NANOSECOND BEFORE THE STEP ENDS
.control
save v(va) v(vb) v(t)
tran 20p 260n 0 20p
meas tran held_a find v(va) at=259.5n
meas tran held_b find v(vb) at=259.5n
let gain_mv_pct = 1000 * (held_b - held_a) / 2
let held_v = held_a
print gain_mv_pct
print held_v
.endc
.end
