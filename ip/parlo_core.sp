* PARLO CORE
* The drawn top cell (layout/top.py): the six blocks and the kit buffers. The coils and the
* wire loads that stay estimated are added around it in ip/parlo.sp.
.subckt parlo_core VDD VSS IREF RFIN RFOUT ENI B0I B1I B2I B3I RSTI SAI SBI CCLKI CMP S0I S1I S2I S3I S4I S5I S6I
+ LGA G S D1 T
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
XBs0 S0 S0I VDD VSS sg13g2_buf_2
XBs1 S1 S1I VDD VSS sg13g2_buf_2
XBs2 S2 S2I VDD VSS sg13g2_buf_2
XBs3 S3 S3I VDD VSS sg13g2_buf_2
XBs4 S4 S4I VDD VSS sg13g2_buf_2
XBs5 S5 S5I VDD VSS sg13g2_buf_2
XBs6 S6 S6I VDD VSS sg13g2_buf_2

* BLOCKS
Xbias VDD VSS IREF EN VG1 VC1 VG2 VC2 VDB bias
Xin VDD VSS RFIN LGA G S D1 VG1 VC1 VC2 instage
Xout VDD VSS D1 VG2 VC2 T RFOUT S0 S1 S2 S3 S4 S5 S6 outstage
Xbank VDD VSS T B0 B1 B2 B3 capbank
Xsense VDD VSS T VDB RST SA SB CCLK VA VB CMP sense
.ends parlo_core

* DETECTOR AND COMPARATOR
* Wired once here for the top cell and for the benches that drive T alone.
.subckt sense VDD VSS T VDB RST SA SB CCLK VA VB CMP
Xdet VDD VSS T VDB RST SA SB VA VB peakdet
Xcmp VDD VSS VA VB CCLK CMP comparator
.ends sense
