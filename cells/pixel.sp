.subckt pixel FD COL RSTB SEL VRST VDD VSS

* reset, pfet lvt so that a low RSTB ties FD hard to VRST at every corner
XMR FD RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow lvt pfet for a small FD; L 0.5 um, because at 0.35 um its channel leaked from the floating FD at 85 C, and at 1 um its larger release charge lifts FD until it conducts

* follower and select
XMF VDD FD SOURCE VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt W 2 um for COL headroom; minimum L, so its Cgs of about 1 fF is half of FD's other capacitance and the floating FD follows COL less
XMS SOURCE SEL COL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short select, small drop at 8 uA

* wire estimates
Cw_fd FD VSS 0.2f ; FD wire estimate
.ends
