* PARLO
* The core cell with its coils. straps = 1 adds the estimated loads of the straps between
* the blocks, for a core built from the blocks' own netlists; the extracted top cell draws
* them, and is simulated with straps = 0.
.subckt parlo VDD VSS IREF RFIN RFOUT ENI B0I B1I B2I B3I RSTI SAI SBI CCLKI CMP S0I S1I S2I S3I S4I S5I S6I
+ straps=1
Xcore VDD VSS IREF RFIN RFOUT ENI B0I B1I B2I B3I RSTI SAI SBI CCLKI CMP S0I S1I S2I S3I S4I S5I S6I
+ LGA G S D1 T parlo_core

* COILS
XLg LGA G VSS coil l=7.5n
XLs S VSS VSS coil l=0.3n
XL1 VDD D1 VSS coil l=3.3n
XLt VDD T VSS coil l=1.54n   ; S21 peaks at code 3.9 at ss_hot and 10.9 at ff_cold on the extracted top cell

* WIRE LOADS
* Nets inside the core are reached by their instance path. T, VC1, VC2, VA and VB carry the
* straps' share of the top cell's extraction (layout/wire_loads.py), the others estimates
* within half of it.
Cw_t T VSS {21.8f*straps}
Cw_d1 D1 VSS {10f*straps}
Cw_vg1 xcore.vg1 VSS {10f*straps}
Cw_vg2 xcore.vg2 VSS {10f*straps}
Cw_vc1 xcore.vc1 VSS {19.8f*straps}
Cw_vc2 xcore.vc2 VSS {23.5f*straps}
Cw_vdb xcore.vdb VSS {10f*straps}
Cw_va xcore.va VSS {7.9f*straps}
Cw_vb xcore.vb VSS {7.9f*straps}
.ends parlo
