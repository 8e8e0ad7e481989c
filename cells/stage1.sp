.subckt stage1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS

* input capacitor, 16 units
XC1_1 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_2 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_3 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_4 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_5 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_6 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_7 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_8 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_9 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_10 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_11 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_12 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_13 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_14 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_15 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF
XC1_16 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; unit, about 100 fF

* feedback capacitor
XC2 X1 OUT1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; one unit, so the gain is set by the unit count

* reset switch and dummy
XS1 X1 PHI1_GATE OUT1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the dummy's width, so overlap and channel charge both match
XDUMMY X1 PHI2_GATE X1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of XS1's gate, so it takes back the channel charge that XS1 leaves on X1

* reference sample and hold
XSREF VREF1 PHI1_GATE REF1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the dummy's width, so overlap and channel charge both match
XREFDUMMY REF1 PHI1_LATE REF1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of XSREF's gate
XCHOLD REF1 VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; about 0.52 pF, kT/C near 90 uV and a small step from XSREF

* reset-phase compensation
* in reset the OTA runs at unity feedback, where its second pole left 13 to 17 degrees of margin;
* this RC load is switched in only during phi1, so the amplify phase keeps its speed
XSCOMP OUT1 PHI1_GATE COMP_TOP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few hundred ohms, small against the series resistor
XRCOMP COMP_TOP COMP_MID VSS sky130_fd_pr__res_high_po_0p35 l=6.7 ; about 8 kOhm with its contact heads, zero near 5 MHz
XCCOMP COMP_MID VSS sky130_fd_pr__cap_mim_m3_1 W=44 L=44 ; about 4 pF

* phi1 drivers
XPHI1INV_N PHI1_BAR PHI1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XPHI1INV_P PHI1_BAR PHI1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet for equal edges
XPHI1GATE_N PHI1_GATE PHI1_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives two switches and an inverter
XPHI1GATE_P PHI1_GATE PHI1_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet for equal edges

* the reference dummy turns on one gate delay after XSREF opens, so VREF1 cannot refill what it takes
XPHI1LATE_N PHI1_LATE PHI1_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XPHI1LATE_P PHI1_LATE PHI1_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet for equal edges

* phi2 drivers
XPHI2INV_N PHI2_BAR PHI2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XPHI2INV_P PHI2_BAR PHI2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet for equal edges
XPHI2GATE_N PHI2_GATE PHI2_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one minimum gate
XPHI2GATE_P PHI2_GATE PHI2_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet for equal edges
.ends
