* parlo core tank: resonance at T on the drawn bank and output stage, codes 0, 8 and 15
.param bit0=0 bit1=0 bit2=0 bit3=0
Vdd vdd 0 {vdd}

* BIAS
Iref vdd iref 50u
Xbias vdd 0 iref vdd vg1 vc1 vg2 vc2 vdb bias
Rin in 0 50
Rl rfout 0 50

* CORE AND TANK COIL
Xout vdd 0 in vg2 vc2 t rfout vdd vdd vdd vdd vdd vdd vdd outstage
Xbank vdd 0 t b0 b1 b2 b3 capbank
XLt vdd t 0 coil l=1.54n
Iprobe 0 t dc 0 ac 1
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}

* RESONANCE, PEAK OF |Z| WHERE ITS SLOPE CHANGES SIGN
.control
ac lin 1001 1.2e9 4.2e9
let slope = deriv(mag(v(t)))
meas ac resonance when slope=0 fall=1
set code0 = "$&resonance"
alterparam bit3=1
reset
ac lin 1001 1.2e9 4.2e9
let slope = deriv(mag(v(t)))
meas ac resonance when slope=0 fall=1
set code8 = "$&resonance"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
ac lin 1001 1.2e9 4.2e9
let slope = deriv(mag(v(t)))
meas ac resonance when slope=0 fall=1
set code15 = "$&resonance"
echo "# resonance at codes 0, 8, 15: $code0 $code8 $code15 Hz"

* capacitance goes as 1/f^2 at a fixed coil
let up = ($code8 / $code15)^2 - 1
let down = 1 - ($code8 / $code0)^2
if up < down
  let span_pct = 100 * up
else
  let span_pct = 100 * down
end
print span_pct
.endc
.end
