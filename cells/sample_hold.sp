.subckt sample_hold IN OUTR OUTS SHR SHS VDD VSS

* reset sample drive
XIRN SHR_N SHR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, drives one switch gate
XIRP SHR_N SHR VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XIRN2 SHR_P SHR_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XIRP2 SHR_P SHR_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* signal sample drive
XISN SHS_N SHS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, drives one switch gate
XISP SHS_N SHS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XISN2 SHS_P SHS_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XISP2 SHS_P SHS_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* input resistors
* each adds to the buffer's output resistance ahead of its hold capacitor, so the noise that a tracking
* sample takes is mostly this resistor's kT/C rather than the buffer's, which is about three times as large
XRR IN IN_R VSS sky130_fd_pr__res_high_po_0p35 l=40 ; 41 kohm, so OUTS still settles within 10 uV when both samples track together
XRS IN IN_S VSS sky130_fd_pr__res_high_po_0p35 l=40 ; matches XRR

* reset sample switch
XSRN IN_R SHR_P OUTR VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, near 20 kOhm worst case at 1.7 V and -20 C; small for little injection
XSRP IN_R SHR_N OUTR VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length, twice the nfet to cover the upper half

* signal sample switch
XSSN IN_S SHS_P OUTS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XSRN, so the two injections cancel in OUTR minus OUTS
XSSP IN_S SHS_N OUTS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XSRP

* hold capacitors
XCR OUTR VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 ; 0.5 pF, kT/C of 90 uV at the output
XCS OUTS VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 ; matches XCR
.ends
