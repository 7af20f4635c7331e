.subckt peakdet VDD VSS T VDB RST SA SB VA VB

* TANK COUPLING AND GATE BIAS
* CC is drawn square, because Magic extracts a cmim as a square.
XCC T G cap_cmim w=8.2u l=8.2u  ; 100 fF, gate sees ~0.92 of T, T sees under 8 fF through the gate's own
* RB and RL are folded three times (b=3), and l is then the length of each of the four strips.
XRB G VDB VSS rppd w=0.5u l=9.46u b=3  ; ~21 kohm, gate recovers from a bank kick in ~3 ns

* DETECTOR
XMD VDD G D VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; near weak inversion at the peaks, gate cap kept small for swing
XRL D VSS VSS rppd w=0.5u l=19.46u b=3  ; ~42 kohm bleed, ~8 uA, keeps the follower near weak inversion at the peaks
XCD D VSS cap_cmim w=18u l=18u  ; 0.5 pF, ripple at D ~15 mV pp

* RESET
XMR D RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; holds D near 0.1 V against the detector, resets CA or CB within 31 ns

* SAMPLING
XSA D SA VA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; ~3 kohm with CA filters the ripple, small charge injection
XSB D SB VB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; same as XSA
* CA and CB are each split in two halves of the same total area, placed A B B A between dummies.
XCAa VA VSS cap_cmim w=18.385u l=18.385u  ; 1 pF with XCAb, keeps comparator kickback well under 1.5 mV differential
XCAb VA VSS cap_cmim w=18.385u l=18.385u
XCBa VB VSS cap_cmim w=18.385u l=18.385u  ; same as XCAa and XCAb
XCBb VB VSS cap_cmim w=18.385u l=18.385u
.ends peakdet
