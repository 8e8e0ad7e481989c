.subckt buffer IN OUT IBN PHI4 VDD VSS

* bias
XMD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 2 uA from IB_BUF, a third of the sink

* sink gate sampled during phi4 and held through the read, as in ota_5t
XSW IBN PHI4_GATE GATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for a small injection step, which is the same in every read
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF

* phi4 drivers
XINV1N PHI4_BAR PHI4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV1P PHI4_BAR PHI4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XINV2N PHI4_GATE PHI4_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV2P PHI4_GATE PHI4_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* sink
XMS OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 6 uA at about 0.2 V overdrive, for a noise current small against the follower's gm; saturated down to OUT near 0.35 V

* follower
XMF VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; longest modelled L, since at 0.5 um its source would sit above its gate; W 4 um for half the flicker noise of 2 um, with a 0.14 to 0.26 V shift
.ends
