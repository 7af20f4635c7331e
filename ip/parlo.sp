.subckt parlo VDD VSS IREF RFIN RFOUT ENI B0I B1I B2I B3I RSTI SAI SBI CCLKI CMP
* DIGITAL LINES INTO THE ANALOG, THROUGH KIT CELLS
XBen EN ENI VDD VSS sg13g2_buf_2
XBb0 B0 B0I VDD VSS sg13g2_buf_2
XBb1 B1 B1I VDD VSS sg13g2_buf_2
XBb2 B2 B2I VDD VSS sg13g2_buf_2
XBb3 B3 B3I VDD VSS sg13g2_buf_2
XBrst RST RSTI VDD VSS sg13g2_buf_2
XBsa SA SAI VDD VSS sg13g2_buf_2
XBsb SB SBI VDD VSS sg13g2_buf_2
XBcclk CCLK CCLKI VDD VSS sg13g2_buf_2

* BLOCKS
Xbias VDD VSS IREF EN VG1 VC1 VG2 VC2 VDB bias
Xin VDD VSS RFIN LGA G S D1 VG1 VC1 VC2 instage
Xout VDD VSS D1 VG2 VC2 T RFOUT outstage
Xbank VDD VSS T B0 B1 B2 B3 capbank
Xsense VDD VSS T VDB RST SA SB CCLK VA VB CMP sense

* COILS
XLg LGA G VSS coil l=7.5n
XLs S VSS VSS coil l=0.3n
XL1 VDD D1 VSS coil l=3.3n
XLt VDD T VSS coil l=1.60n   ; best code 4 at ss and 11 at ff, half a code inside each end

* WIRE LOADS
* Every block is drawn and carries its own wiring. These stand for the straps between the
* blocks, which the top cell will draw: T shared by outstage, capbank and peakdet, D1
* from instage to outstage, the bias lines, and VA and VB into the comparator (in sense).
Cw_t T VSS 10f
Cw_d1 D1 VSS 10f
Cw_vg1 VG1 VSS 10f
Cw_vg2 VG2 VSS 10f
Cw_vc1 VC1 VSS 10f
Cw_vc2 VC2 VSS 10f
Cw_vdb VDB VSS 10f
.ends parlo

* DETECTOR AND COMPARATOR
* Wired once here for the whole circuit and for the benches that drive T alone.
.subckt sense VDD VSS T VDB RST SA SB CCLK VA VB CMP
Xdet VDD VSS T VDB RST SA SB VA VB peakdet
Xcmp VDD VSS VA VB CCLK CMP comparator
Cw_va VA VSS 5f
Cw_vb VB VSS 5f
.ends sense
