.subckt comparator INP INM LATCH CMP IBN VDD VSS

* bias
XMB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA near strong inversion, so the follower sinks copy it closely
XFSP source_p IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um2, its current error moves the follower by a quarter of a millivolt
XFSM source_m IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XFSP
XMTA tail IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one of two 2 uA copies of XMB for the preamplifier tail
XMTB tail IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second copy, kept separate so it sits in the bin of XMB

* input followers
* give each input its own follower and sink, with no node shared between them
* a held input then sees only its own source, which stays put while the other input moves
XFP1 VDD INP source_p VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; native, less than 0.1 V below the input; with XFP2 115 um2 for a pair offset sigma near 1.1 mV
XFP2 VDD INP source_p VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; second half of the follower, the widest native bin is 100 um
XFM1 VDD INM source_m VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matched to XFP1
XFM2 VDD INM source_m VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matched to XFP2

* preamplifier
XMP drain_p source_p tail VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 64 um2 for a pair offset sigma near 0.6 mV, weak inversion for gain
XMM drain_m source_m tail VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matched to XMP
XLOADP VDD drain_p VSS sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, a 0.4 V drop for a gain near 10
XLOADM VDD drain_m VSS sky130_fd_pr__res_high_po_0p35 l=200 ; matched to XLOADP

* clock buffer
XIN1 latch_n LATCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on the clock line
XIP1 latch_n LATCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balanced edges
XIN2 clock latch_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the clock edge spans a few ns and a coarse time step cannot carry the hold stage into its other state
XIP2 clock latch_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak, balanced edges

* late clock
XDN1 late_n clock delay_sink VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the sink below sets the delay
XDI delay_sink IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA copy of XMB, discharges the delay capacitor in about 30 ns
XDP1 late_n clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the late clock during reset
XCD late_n VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 ; 75 fF delay capacitor
XDN2 clock_late late_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XDP2 clock_late late_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; balanced edges

* regenerative latch
* the tail first sinks a 2 uA copy so the input pair integrates for tens of ns, which also keeps the decision slow enough for the simulator's time steps
* the strong switch then completes the regeneration, because a starved latch can rest with both outputs half way down
XLI sink IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA, a copy of XMB
XLT stack clock sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, small against the mirror
XLS sink clock_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong tail once the decision has formed, under XLT so it lets go as soon as LATCH falls
XLM node_s drain_m stack VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, its offset is divided by the preamplifier gain
XLP node_r drain_p stack VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLM
XNS set_n reset_n node_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled, long enough that its mismatch stays well under the preamplifier gain
XNR reset_n set_n node_r VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XNS
XPS set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled, long for matching like XNS
XPR reset_n set_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XPS

* latch output loads
* these loads stop the simulator from landing the latch in its other state when it steps 0.5 to 2 ns across the reset edge
XCSN set_n VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; about 12 fF, large against the node's own capacitance
XCRN reset_n VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; matched to XCSN so the decision stays unbiased

* latch reset while LATCH is low
XRS set_n clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset has the whole low phase
XRR reset_n clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRNS node_s clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the stack node to avoid memory of the last decision
XRNR node_r clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XRNS

* decision buffers
* identical inverters give both latch outputs the same load whatever state the hold stage is in
XBSN set set_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on the latch
XBSP set set_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XBRN reset reset_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XBSN
XBRP reset reset_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XBSP

* output hold
XSN1 q reset VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down, minimum
XSN2 q q_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down, minimum
XSP1 q_stack reset VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor stack, twice minimum
XSP2 q q_n q_stack VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor stack
XRN1 q_n set VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down, minimum
XRN2 q_n q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down, minimum
XRP1 q_n_stack set VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor stack, twice minimum
XRP2 q_n q q_n_stack VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor stack

* output driver
XON CMP q_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the logic input and its wire
XOP CMP q_n VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; balanced edges
.ends
