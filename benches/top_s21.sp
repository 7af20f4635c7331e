* parlo top: S21 at 2.44 GHz against code, extracted top cell with its coils
* Include parlo here rather than in [spice], since signoff finds the cell that a deck
* measures only through the deck's own subcircuits. The coil model comes from [spice].
.include ../ip/parlo.sp

* The extracted top cell draws the straps between the blocks, so their estimates stay out.
.param straps=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* LOGIC INPUTS
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vrst rst 0 0
Vsa sa 0 0
Vsb sb 0 0
Vcclk cclk 0 0

* LEVEL 7, EVERY SLICE ON
Vs0 s0 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 {vdd}
Vs3 s3 0 {vdd}
Vs4 s4 0 {vdd}
Vs5 s5 0 {vdd}
Vs6 s6 0 {vdd}

* PORTS
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

X1 vdd 0 iref rfin rfout en b0 b1 b2 b3 rst sa sb cclk cmp s0 s1 s2 s3 s4 s5 s6 parlo straps={straps}

* EVERY CODE, THE FIRST ON A TIE
.control
let supply = @vdd[dc]
set high = "$&supply"
set best_gain = -1000
set best = -1
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alter vb0 dc = $bit0 * $high
        alter vb1 dc = $bit1 * $high
        alter vb2 dc = $bit2 * $high
        alter vb3 dc = $bit3 * $high
        sp lin 1 2.44e9 2.44e9
        let gain = db(s_2_1)
        let code = 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
        echo "code $&code s21 $&gain dB"
        if gain > $best_gain
          set best_gain = "$&gain"
          set best = "$&code"
        end
      end
    end
  end
end
let s21_db = $best_gain
let best_code = $best
print s21_db
print best_code
.endc
.end
