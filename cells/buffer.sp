.subckt buffer IN OUT IBN VDD VSS

* sink
XMD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA at low density, so the sink's vdsat stays near 0.1 V
XMS OUT IBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; three diodes' worth, 6 uA; keeps saturation with OUT near 0.25 V

* follower
XMF VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; at L = 0.5 um its source would sit above its gate, so it takes the longest modelled L, 0.9 um, and a narrow W for a 0.2 to 0.3 V shift
.ends
