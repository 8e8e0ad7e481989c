.subckt column_source COL IBN PHI1 VDD VSS

* reference
XMD IBN IBN REFSOURCE VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 ; 2 uA, one quarter of the sink
XRD REFSOURCE VSS VSS sky130_fd_pr__res_high_po_0p35 l=72 ; four times XRS, so the mirror keeps its ratio

* gate sampled during phi1 and held through the read
* the mirror and bias noise is then frozen on the gate from 1.10 us on and cancels between SHR and SHS
XSW IBN PHI1_GATE GATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for a small injection step, which is the same in every read
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 2 pF, the off switch's leakage moves it by microvolts over a read

* phi1 drivers
XINV1N PHI1_BAR PHI1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV1P PHI1_BAR PHI1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet
XINV2N PHI1_GATE PHI1_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV2P PHI1_GATE PHI1_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet

* sink
XMS COL GATE SOURCE VSS sky130_fd_pr__nfet_01v8 W=48 L=4 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9 ; 8 uA, L 4 um for 1/f, wide for a vdsat near 80 mV that pays for the larger degeneration
* the degeneration takes about 0.15 V of the sink's headroom and cuts its drain noise to little more than the resistor's 4kT/R
XRS SOURCE VSS VSS sky130_fd_pr__res_high_po_0p35 l=18 ; about 19 kOhm with its contact heads, gm R near 2.8
.ends
