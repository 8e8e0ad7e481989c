.subckt ota_5t INP INM OUT IBN PHI4 VDD VSS

* bias
XMD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA from IB_OTA2, one tail finger's worth

* tail gate sampled during phi4 and held through the read
* the bias line's noise and the diode's are then frozen on the gate from 1.5 us on and cancel between SHR and SHS
XSW IBN PHI4_GATE GATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for a small injection step, which is the same in every read
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF, the injection moves the tail by about 2%
XMT TAIL GATE VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=5.22 as=5.22 pd=20.94 ps=20.94 ; eight diodes' worth, 16 uA, so stage 2 settles a full-scale read by the end of SHS at 85 C

* phi4 drivers
XINV1N PHI4_BAR PHI4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV1P PHI4_BAR PHI4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XINV2N PHI4_GATE PHI4_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV2P PHI4_GATE PHI4_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* input pair
* an lvt pair has a seventh of the flicker noise, but its lower vgs lifts the tail, so that at ff and
* 85 C XMN leaves saturation at full scale (1.2% nonlinearity); the regular pair keeps 35 mV there
XMP MIRROR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=1.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; more gm per current than W 8 L 2; no larger, because its gate adds to X2 and lowers the feedback factor
XMN OUT INM TAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=1.5 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; matches XMP

* mirror load
XML MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt, so the mirror node sits high enough for XMP to stay saturated at 1.7 V; L 3 um for gain; W 16 um keeps XMO saturated with out2 at its dark level at 1.7 V
XMO OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XML
.ends
