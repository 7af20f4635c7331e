* parlo bias: settling of every output after EN rises, drawn bias with the gate feeds and decoupling it drives
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})

Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias

* STAGE 1, AS IN THE INPUT STAGE
* D1 and the load damping sit at VDD through their coils, so VDD stands for them here.
XRg1 vg1 g1 0 rppd w=0.5u l=20u
XCx g1 0 cap_cmim w=13u l=13u
XM1 x1 g1 0 0 sg13_lv_nmos w=240u l=0.13u ng=60
XM1c vdd vc1 x1 0 sg13_lv_nmos w=240u l=0.13u ng=60
XCd1 vc1 0 cap_cmim w=30u l=30u
XMr rd vc2 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
XCr vdd rd cap_cmim w=40u l=40u

* STAGE 2, AS IN THE OUTPUT STAGE
XRg2 vg2 g2 0 rppd w=0.5u l=20u
XCc2 vdd g2 cap_cmim w=32u l=32u
XM2 d2 g2 0 0 sg13_lv_nmos w=456u l=0.13u ng=114
XM2c vdd vc2 d2 0 sg13_lv_nmos w=684u l=0.13u ng=171
XCd2 vc2 0 cap_cmim w=35u l=35u

* DETECTOR GATE, AS IN THE PEAK DETECTOR
XRB vdb gd 0 rppd w=0.5u l=40u
XCt gd vdd cap_cmim w=7u l=4.8u
XMD vdd gd dd 0 sg13_lv_nmos w=4u l=0.13u ng=1
XRL dd 0 0 rppd w=0.5u l=40u
XCD dd 0 cap_cmim w=18u l=18u

* LARGEST DEVIATION 250 NS AFTER EN FROM THE LEVEL AT 1.5 US
.control
tran 1n 1.52u
let worst = 0
foreach node vg1 vc1 vg2 vc2 vdb
  meas tran early find v($node) at=270n
  meas tran late find v($node) at=1.52u
  let deviation = 100 * abs(early - late) / late
  echo "# $node at 250 ns and 1.5 us after EN: $&early $&late V"
  if deviation > worst
    let worst = deviation
  end
  unlet early late
end
let settle_pct = worst
print settle_pct
.endc
.end
