.subckt ota_fc INP INM OUT IBN PHI1 VDD VSS

* bias reference
* every nfet mirrored from IBN sits on poly degeneration, because the kit's nfet gives about twice the thermal noise of 4kT gm and a resistor gives only 4kT/R
XNREF IBN IBN REFS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA diode, two fingers of the folding sinks
XRREF REFS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; about 65 kohm, 0.13 V of degeneration at 2 uA
XNPB PBIAS IBN PBS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA into the tail diode, matches XNREF
XRPB PBS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; matches XRREF
XPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA diode, one finger of the tail

* pfet cascode gate
XNPC PCAS IBN PCS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16 ; 2 uA into the replica stack, matches XNREF
XRPC PCS VSS VSS sky130_fd_pr__res_high_po_0p35 l=64 ; matches XRREF
XPST PSTACK PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=2.4 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; triode, its drop of about 0.29 V keeps the top sources saturated
XPCD PCAS PCAS PSTACK VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16 ; two fingers of the pfet cascode at its current density

* nfet cascode gate
XPNC NCAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA into the replica stack
XNCD NCAS NCAS NSTACK VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; four fingers of the nfet cascode
XNST NSTACK NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode, folding nodes near 0.23 V; at L 1.5 um the sinks kept only 68 mV of Vds at ff, 85 C, 1.7 V with high passives, and the gain fell to 56 dB

* bias gates sampled in phi1 and held through the read
* a resistive bias line recovered from each output step over about 0.3 us (IBN behind the degenerated diode), and the tail copied its noise onto REF1;
* held gates only share charge with the nodes that kick them, and give the charge back when those nodes return
XHSINK IBN PHI1_GATE SINKGATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the sinks' own gates, several pF, hold the sample
XHTAIL PBIAS PHI1_GATE TAILGATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PBIAS sits near 0.55 V, inside an nfet switch's range
XCTAIL TAILGATE VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; about 0.5 pF to VDD, so the held tail gate follows the supply
XHPCAS PCAS PHI1_GATE PCASH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PCAS sits near 0.7 V
XCPCAS PCASH VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; about 0.3 pF to VDD
XHNCASN NCAS PHI1_GATE NCASH VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NCAS near 0.9 V leaves an nfet little overdrive at 1.7 V
XHNCASP NCAS PHI1_BAR NCASH VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; so a pfet completes the gate

* phi1 drivers
XINV1N PHI1_BAR PHI1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV1P PHI1_BAR PHI1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet
XINV2N PHI1_GATE PHI1_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XINV2P PHI1_GATE PHI1_BAR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet about twice the nfet

* tail and input pair
XTAIL TAIL TAILGATE VDD VDD sky130_fd_pr__pfet_01v8 W=46 L=2 nf=23 ad=6.38 as=6.96 pd=28.38 ps=30.96 ; 23 fingers of the reference, 46 uA, because the pair's gm in moderate inversion falls by a quarter from -20 to 85 C
XINP FOLDA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=70 L=0.6 nf=14 ad=10.15 as=11.6 pd=39.06 ps=44.64 ; 5 um fingers as drawn, short and narrow because its gate capacitance loads X1 and couples TAIL onto the held REF1, lvt for headroom at 0.425 V
XINM FOLDB INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=70 L=0.6 nf=14 ad=10.15 as=11.6 pd=39.06 ps=44.64 ; matches the INP device

* folding sinks
XSINKA FOLDA SINKGATE SINKA VSS sky130_fd_pr__nfet_01v8 W=224 L=2 nf=28 ad=32.48 as=34.8 pd=120.12 ps=128.7 ; 28 uA, fourteen times XNREF, L 2 um keeps the folding node's pole clear of the reset-phase crossover, the degeneration holds down its 1/f
XSINKB FOLDB SINKGATE SINKB VSS sky130_fd_pr__nfet_01v8 W=224 L=2 nf=28 ad=32.48 as=34.8 pd=120.12 ps=128.7 ; matches XSINKA
XRSA SINKA VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.643 ; about 4.6 kohm with the contact heads, one fourteenth of XRREF for the same 0.13 V
XRSB SINKB VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.643 ; matches XRSA

* nfet cascodes
XNCA MIRROR NCASH FOLDA VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; 5 uA, the sinks' excess over half the tail, enough gm for the folding node's pole, L 4 um for output resistance
XNCB OUT NCASH FOLDB VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matches XNCA

* pfet cascode mirror
XPSA SOURCEA MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; narrow for a low gm at 5 uA, short so that the mirror pole stays above the reset-phase crossover
XPSB SOURCEB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches the mirror input
XPCA MIRROR PCASH SOURCEA VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; lvt so that its gate stays clear of ground at ss
XPCB OUT PCASH SOURCEB VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74 ; matches XPCA

* output band limit
* stage 2 sets the noise band of the read, so this load is sized for settling at 85 C
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; about 0.85 pF, which keeps stage 1 within 1 mV at 85 C with IBIAS 10% low; 1.3 pF gave about 2 uV less read noise
.ends
