.subckt column_source COL IBN VSS

* reference
XMD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 uA, one quarter of the sink

* gate filter
XCF IBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; the diode's 1/gm and 2 pF roll its noise off near 1 MHz, because mirrored 1:4 it would otherwise dominate the sink

* sink
XMS COL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=4 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74 ; 8 uA, L 4 um for 1/f, vdsat near 0.12 V
.ends
