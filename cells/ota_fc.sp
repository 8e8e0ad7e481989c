.subckt ota_fc INP INM OUT IBN VDD VSS

* bias reference
XNREF IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; 2 uA diode, two fingers of the folding sinks
XNPB PBIAS IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; 2 uA into the tail diode
XPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA diode, one finger of the tail

* pfet cascode gate
XNPC PCAS IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; 2 uA into the replica stack
XPST PSTACK PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, its drop of about 0.21 V at ss sets the top sources' headroom
XPCD PCAS PCAS PSTACK VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16 ; two fingers of the pfet cascode at a quarter of its current

* nfet cascode gate
XPNC NCAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA into the replica stack
XNCD NCAS NCAS NSTACK VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 ; two fingers of the nfet cascode at a quarter of its current
XNST NSTACK NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode, holds the folding nodes near 0.26 V where the sinks' output resistance is up

* tail and input pair
XTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=12.9 ps=15.48 ; ten fingers of the reference, about 18 uA at the tail's low drop
XINP FOLDA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 ; wide for gm near weak inversion, lvt for headroom at 0.425 V
XINM FOLDB INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 ; matches the INP device

* folding sinks
XSINKA FOLDA IBN VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22 ; 16 uA, L 4 um for 1/f, wide for a low vdsat
XSINKB FOLDB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22 ; 16 uA, L 4 um for 1/f, wide for a low vdsat

* nfet cascodes
XNCA MIRROR NCAS FOLDA VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9 ; 7 uA near weak inversion, so out1 can reach 0.45 V at full gain
XNCB OUT NCAS FOLDB VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9 ; matches XNCA

* pfet cascode mirror
XPSA SOURCEA MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9 ; low vdsat for the top of the swing, L 2 um for output resistance
XPSB SOURCEB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9 ; matches the mirror input
XPCA MIRROR PCAS SOURCEA VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9 ; lvt so that its gate stays clear of ground at ss
XPCB OUT PCAS SOURCEB VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=2 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9 ; matches XPCA
.ends
