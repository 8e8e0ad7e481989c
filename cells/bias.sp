.subckt bias IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS

* reference current
XN0A IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of five 1 uA units for 5 uA, separate so every copy sits in the same model bin
XN0B IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XN0C IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XN0D IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XN0E IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XN1A pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, two for 2 uA into the pfet reference
XN1B pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
XN2 pcas IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 1 uA for the cascode bias

* cascode bias
XPB pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow and long, sets 0.3 V across the mirror pfets

* pfet reference
* the mirror gate is taken from below the cascode, so every mirror pfet sees the same drain voltage as the reference
XP0 source_ref pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA at 0.2 V overdrive, 1% current mismatch
XPC0 pgate pcas source_ref VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, low overdrive

* current outputs
XP1 source_col pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XP0
XPC1 IB_COL pcas source_col VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XPC0
XP2 source_ota1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XP0
XPC2 IB_OTA1 pcas source_ota1 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XPC0
XP3 source_ota2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XP0
XPC3 IB_OTA2 pcas source_ota2 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XPC0
XP4 source_buf pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XP0
XPC4 IB_BUF pcas source_buf VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XPC0
XP5 source_cmp pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XP0
XPC5 IB_CMP pcas source_cmp VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XPC0

* reference divider
* every segment carries one contact head of about 0.7 kohm, and the lengths include it so the taps land on their fractions
XD1 VREF1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; 225 kohm, 0.25 VDD, 2 uA in the whole string
XD2 VTL VREF1 VSS sky130_fd_pr__res_high_po_0p35 l=44.26 ; 45 kohm, to 0.30 VDD
XD3 VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.69 ; 5.6 kohm, VDD/160 for the trim step
XD4 VCM2 VTH VSS sky130_fd_pr__res_high_po_0p35 l=246.66 ; 246 kohm, to 0.58 VDD
XD5 VRST VCM2 VSS sky130_fd_pr__res_high_po_0p35 l=107.58 ; 108 kohm, to 0.70 VDD
XD6 VRST2 VRST VSS sky130_fd_pr__res_high_po_0p35 l=44.26 ; 45 kohm, to 0.75 VDD
XD7 VDD VRST2 VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; 225 kohm

* decoupling
XCRST VRST VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF against the pixel reset charge
XCREF1 VREF1 VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF, drives a sampled gate only
XCCM2 VCM2 VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF, drives a gate only
* keep VRST2 small because the 200 fF precharge each cycle must settle through the 170 kohm tap within 1 us
XCRST2 VRST2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, 0.2 us with the tap resistance
XCTL VTL VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF, trim plate charge and divider noise stay small over the read
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF, matched to XCTL
.ends
