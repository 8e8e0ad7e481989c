.subckt ota_fc INP INM OUT IBN VDD VSS

* bias reference
* every nfet mirrored from IBN sits on poly degeneration, because the kit's nfet gives about twice the thermal noise of 4kT gm and a resistor gives only 4kT/R
XNREF IBN IBN REFS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA diode, two fingers of the folding sinks
XRREF REFS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; about 65 kohm, 0.13 V of degeneration at 2 uA
XNPB PBIAS IBN PBS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA into the tail diode, matches XNREF
XRPB PBS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; matches XRREF, and keeps its noise out of the tail
XPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA diode, one finger of the tail

* pfet cascode gate
XNPC PCAS IBN PCS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA into the replica stack, matches XNREF
XRPC PCS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; matches XRREF
XPST PSTACK PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=2.4 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; triode, its drop of about 0.29 V keeps the top sources saturated
XPCD PCAS PCAS PSTACK VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16 ; two fingers of the pfet cascode at its current density

* nfet cascode gate
XPNC NCAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA into the replica stack
XNCD NCAS NCAS NSTACK VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; four fingers of the nfet cascode at its current density
XNST NSTACK NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode, holds the folding nodes near 0.25 V, just above the degenerated sinks' need

* tail and input pair
XTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=28 L=2 nf=14 ad=4.06 as=4.64 pd=18.06 ps=20.64 ; fourteen fingers of the reference, 25 uA so the pair carries most of the current
XINP FOLDA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9 ; wide for gm in weak inversion, L 1 um keeps its gate capacitance off X1, lvt for headroom at 0.425 V
XINM FOLDB INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9 ; matches the INP device

* folding sinks
XSINKA FOLDA IBN SINKA VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=16 ad=18.56 as=20.88 pd=68.64 ps=77.22 ; 16.5 uA, L 4 um for 1/f, wide for a low vdsat above the degeneration
XSINKB FOLDB IBN SINKB VSS sky130_fd_pr__nfet_01v8 W=128 L=4 nf=16 ad=18.56 as=20.88 pd=68.64 ps=77.22 ; matches XSINKA
XRSA SINKA VSS VSS sky130_fd_pr__res_high_po_0p35 l=6.74 ; about 7.7 kohm, so with the contact heads each sink copies IBN about 8.2 times
XRSB SINKB VSS VSS sky130_fd_pr__res_high_po_0p35 l=6.74 ; matches XRSA

* nfet cascodes
XNCA MIRROR NCAS FOLDA VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; 4 uA in weak inversion for out1 down to 0.45 V, L 4 um for output resistance
XNCB OUT NCAS FOLDB VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matches XNCA

* pfet cascode mirror
XPSA SOURCEA MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 ; narrow for a low gm at 4 uA, vdsat about 0.13 V leaves the top of the swing
XPSB SOURCEB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 ; matches the mirror input
XPCA MIRROR PCAS SOURCEA VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; lvt so that its gate stays clear of ground at ss
XPCB OUT PCAS SOURCEB VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; matches XPCA

* output band limit
* the first stage's noise is set by its load like kT/C, so this cap spends part of the settling margin on a lower noise bandwidth
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18 ; about 0.7 pF, settling at ss_cold stays far inside 1 mV
.ends
