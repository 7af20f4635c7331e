* parlo bias: settling of every output after EN rises, drawn bias with the drawn blocks it drives
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})

Xbias vdd 0 iref en vg1 vc1 vg2 vc2 vdb bias

* LOADS: THE DRAWN BLOCKS THAT THE OUTPUTS FEED
Xin vdd 0 rfin lga g s d1 vg1 vc1 vc2 instage
Xout vdd 0 d1 vg2 vc2 t rfout vdd vdd vdd vdd vdd vdd vdd outstage
Xdet vdd 0 t vdb 0 0 0 va vb peakdet
XLg lga g 0 coil l=7.5n
XLs s 0 0 coil l=0.3n
XL1 vdd d1 0 coil l=3.3n
XLt vdd t 0 coil l=1.54n
Rin rfin 0 50
Rl rfout 0 50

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
