.subckt ota_5t INP INM OUT IBN VDD VSS

* bias
XMD IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA in weak inversion, so the tail keeps a low vdsat
XMT TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=3.48 as=3.48 pd=13.74 ps=13.74 ; five diodes' worth, 10 uA with about 0.1 V vdsat

* input pair
XMP MIRROR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; wide for a small vgs, so the tail holds 0.2 V at 1.7 V and -20 C
XMN OUT INM TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; matches XMP

* mirror load
XML MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short enough to keep the mirror pole well above the loop's crossover
XMO OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XML
.ends
