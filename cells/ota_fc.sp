.subckt ota_fc INP INM OUT IBN VDD VSS

* bias reference
XNREF IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA diode, one finger of the folding sinks
XNPB PBIAS IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA into the tail diode
XPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA diode, one finger of the tail

* pfet cascode gate
XNPC PCAS IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA into the replica stack
XPST PSTACK PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, its drop sets the top sources' headroom
XPCD PCAS PCAS PSTACK VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one finger of the pfet cascode at a quarter of its current

* nfet cascode gate
XPNC NCAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA into the replica stack
XNCD NCAS NCAS NSTACK VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger of the nfet cascode at a quarter of its current
XNST NSTACK NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode, its drop sets the folding sinks' headroom

* tail and input pair
XTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.48 pd=12.9 ps=15.48 ; 20 uA, ten fingers of the reference
XINP FOLDA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 ; wide for gm near weak inversion, lvt for headroom at 0.425 V
XINM FOLDB INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 ; matches the INP device

* folding sinks
XSINKA FOLDA IBN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=4 nf=9 ad=5.8 as=5.8 pd=22.9 ps=22.9 ; 18 uA, L 4 um for 1/f
XSINKB FOLDB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=4 nf=9 ad=5.8 as=5.8 pd=22.9 ps=22.9 ; 18 uA, L 4 um for 1/f

* nfet cascodes
XNCA MIRROR NCAS FOLDA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 ; 8 uA, L 1 um for output resistance
XNCB OUT NCAS FOLDB VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 ; 8 uA, L 1 um for output resistance

* pfet cascode mirror
XPSA SOURCEA MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; 8 uA at low overdrive for the top of the swing
XPSB SOURCEB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; matches the mirror input
XPCA MIRROR PCAS SOURCEA VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; 8 uA, lvt so that its gate stays clear of ground at ss
XPCB OUT PCAS SOURCEB VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; 8 uA, lvt so that its gate stays clear of ground at ss
.ends
