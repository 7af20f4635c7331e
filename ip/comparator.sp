.subckt comparator VDD VSS VA VB CCLK CMP

* CLOCK INVERTER
XCKP CKB CCLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4  ; drives the tail and precharge gates
XCKN CKB CCLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  ; same

* TAIL AND INPUT PAIR
XMT S CKB VDD VDD sg13_lv_pmos w=4u l=0.7u ng=4  ; weak, holds the pair near 0.2 V of overdrive while it integrates
XM1 X VA S VDD sg13_lv_pmos w=60u l=1.5u ng=12  ; long for the kit's fixed length sigma, 0.25 mV length term
XM2 Y VB S VDD sg13_lv_pmos w=60u l=1.5u ng=12  ; same as XM1

* LATCH
XM3 OA OB X VDD sg13_lv_pmos w=16u l=0.2u ng=4  ; wide for its threshold term, a longer L moves the offset onto XM5
XM4 OB OA Y VDD sg13_lv_pmos w=16u l=0.2u ng=4  ; same as XM3
XM5 OA OB VSS VSS sg13_lv_nmos w=8u l=1u ng=2  ; 8 um2 for its threshold term
XM6 OB OA VSS VSS sg13_lv_nmos w=8u l=1u ng=2  ; same as XM5

* PRECHARGE LOW
* When S rises the pair's channel charge pulls X and Y below ground, and XP1 and XP2
* conduct in reverse until they recover. The offset that their mismatch leaves does not
* shrink with their current, only with their area.
XP1 X CKB VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; 1 um2, offset term ~0.25 mV
XP2 Y CKB VSS VSS sg13_lv_nmos w=1u l=1u ng=1  ; same as XP1
XP3 OA CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum
XP4 OB CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum
* Hold the common source low while idle. Left floating it follows the higher input
* and couples a step of VB onto the held VA through the pair's gate capacitance.
XP5 S CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum

* OUTPUT INVERTERS
XIAP AN OA VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2  ; high threshold, ignores the common rise of OA and OB, L for its length term
XIAN AN OA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  ; weak pull-down for the high threshold
XIBP BN OB VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2  ; same as XIAP
XIBN BN OB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  ; same as XIAN

* NAND SR LATCH
XSP1 Q AN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice minimum, sets CMP sooner at ss_cold
XSP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same
XSN1 Q AN NQ VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same
XSN2 NQ QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same
XRP1 QB BN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same
XRP2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; same
XRN1 QB BN NQB VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same
XRN2 NQB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same

* OUTPUT
XOP CMP QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; drives the adc_bridge only
XON CMP QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; same
.ends comparator
