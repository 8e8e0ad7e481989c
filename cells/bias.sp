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

* mirror gate filter
* the reference chain's noise reaches every copy through pgate and pcas, so both carry a capacitor to VDD that rolls it off below 10 kHz, under the read's band
XCPGATE pgate VDD sky130_fd_pr__cap_mim_m3_1 W=44 L=44 ; about 4 pF
XCPCAS pcas VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; about 1 pF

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

* reference strings
* VRST2 and VREF1 each get a string of their own, so the plate precharge and the sample switch kick neither VRST nor the trim taps
* lengths include the 0.72 kohm contact head of each segment, so the taps land on their fractions

* vrst vcm2 vth vtl
* the trim taps sit at the bottom of the string, so the plates that rest on them move by a few hundred ppm of any VDD step
XR1A VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; 5.625 kohm unit, eight in parallel give VDD/640
XR1B VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1C VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1D VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1E VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1F VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1G VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR1H VTL VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2A VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit, eight more give the VDD/640 trim step
XR2B VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2C VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2D VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2E VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2F VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2G VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR2H VTH VTL VSS sky130_fd_pr__res_high_po_0p35 l=4.70 ; unit
XR3A vth_upper VTH VSS sky130_fd_pr__res_high_po_0p35 l=134.72 ; 135 kohm
XR3B VCM2 vth_upper VSS sky130_fd_pr__res_high_po_0p35 l=124.24 ; 124.6 kohm, to 0.58 VDD
XR4 VRST VCM2 VSS sky130_fd_pr__res_high_po_0p35 l=30.70 ; 31.5 kohm, to 0.65 VDD
XR5 VDD VRST VSS sky130_fd_pr__res_high_po_0p35 l=157.34 ; 157.5 kohm, so the reset pfet is held off by 0.35 VDD over a floating FD

* vref1
XS1 VREF1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; 225 kohm unit, 2 uA in four units
XS2 ref1_middle VREF1 VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit
XS3 ref1_upper ref1_middle VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit
XS4 VDD ref1_upper VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit

* vrst2 at 0.8 VDD, so that out2 and the buffer keep their headroom at full scale
XT0 rst2_bottom VSS VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit, 1.6 uA in five units
XT1 rst2_lower rst2_bottom VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit
XT2 rst2_middle rst2_lower VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit
XT3 VRST2 rst2_middle VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit
XT4 VDD VRST2 VSS sky130_fd_pr__res_high_po_0p35 l=225.18 ; unit

* decoupling
XCRST VRST VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44 ; 4 pF, halves the noise that FD takes from VRST during calibration
XCCM2 VCM2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, drives a gate only
XCTL VTL VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44 ; 4 pF, holds the tap while the plates switch
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44 ; 4 pF, matched to XCTL
* keep the sampled references small because the kick each cycle must die out through the tap before the read
XCREF1 VREF1 VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 ; 0.5 pF, 80 ns with the 169 kohm tap
XCRST2 VRST2 VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; 0.3 pF, the 200 fF plate settles to 20 uV within 1 us
.ends
