.subckt comparator INP INM AZ LATCH CMP IBN VDD VSS

* bias
XMB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA near strong inversion, so the sinks copy it closely
XFSP source_p IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower sink
XFSM source_m IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XFSP
XT1A tail_first IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one of two 2 uA copies for the first stage's tail
XT1B tail_first IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second copy
XT2A tail_second IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one of two 2 uA copies for the second stage's tail
XT2B tail_second IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second copy

* latch bias
* the latch tail and the delay sink leave saturation at every LATCH edge, and through their gates that would kick IBN, the follower sinks and the held inputs
* so they take their gates from a diode of their own, fed through a pfet mirror
XBC latch_feed IBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA copy of XMB, its drain stays put
XBP latch_feed latch_feed VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode, leaves XBC 0.5 V at 1.7 V
XBQ latch_bias latch_feed VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XBP
XBD latch_bias latch_bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode in the bin of XMB

* reset level
* the storage nodes rest at 0.75 VDD, where a minimum pfet switch is under 25 kohm at every corner and the second pair and the latch pair keep their headroom
XRV1 VDD reset_level VSS sky130_fd_pr__res_high_po_0p35 l=450 ; 450 kohm, 1 uA in the 1.8 Mohm divider
XRV2 reset_level divider_1 VSS sky130_fd_pr__res_high_po_0p35 l=450 ; unit
XRV3 divider_1 divider_2 VSS sky130_fd_pr__res_high_po_0p35 l=450 ; unit
XRV4 divider_2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=450 ; unit
XCRV reset_level VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; 0.3 pF, absorbs the charge of the four storage nodes at the start of AZ

* input followers
* give each input its own follower and sink, with no node shared between them
* a held input then sees only its own source, which stays put while the other input moves
XFP1 VDD INP source_p VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; native, less than 0.1 V below the input
XFP2 VDD INP source_p VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; second half of the follower, the widest native bin is 100 um
XFM1 VDD INM source_m VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matched to XFP1
XFM2 VDD INM source_m VSS sky130_fd_pr__nfet_03v3_nvt W=64 L=0.9 nf=8 ad=9.28 as=11.6 pd=34.32 ps=42.9 ; matched to XFP2

* first stage
XA1P cascode_n source_p tail_first VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; weak inversion for gain, small in area because its offset is stored and its gate couples one input to the other
XA1M cascode_p source_m tail_first VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matched to XA1P
* the latch pulls its inputs down by about 0.3 V as it fires, and the step comes back through both stages
* the cascode keeps it off the followers and the held inputs, and reset_level suits its gate at every corner
XK1P first_n reset_level cascode_n VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; as the pair, leaves the pair 0.2 V or more
XK1M first_p reset_level cascode_p VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matched to XK1P
XL1P VDD first_n VSS sky130_fd_pr__res_high_po_0p35 l=250 ; 250 kohm, a 0.5 V drop for a gain of 8 at ff_hot and 12 at ss_cold
XL1M VDD first_p VSS sky130_fd_pr__res_high_po_0p35 l=250 ; matched to XL1P

* first storage
* during AZ both inputs carry the same level, and each stage's offset is stored on its output capacitors while the next stage's inputs are held at reset_level
XC1P first_p store_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; about 0.2 pF, several times the second pair's gate
XC1M first_n store_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; matched to XC1P
XZ1P store_p az_early_n reset_level VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its charge lands on the second storage
XZ1M store_n az_early_n reset_level VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XZ1P

* second stage
XA2P second_n store_p tail_second VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small gate against XC1P, its offset is stored
XA2M second_p store_n tail_second VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XA2P
XL2P VDD second_n VSS sky130_fd_pr__res_high_po_0p35 l=250 ; as in the first stage, 55 from the inputs to the latch at ff_hot
XL2M VDD second_p VSS sky130_fd_pr__res_high_po_0p35 l=250 ; matched to XL2P

* second storage
XC2P second_p latch_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; about 0.2 pF, several times the latch pair's gate
XC2M second_n latch_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; matched to XC2P
XZ2P latch_p az_late_n reset_level VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its charge is divided by both stages' gain
XZ2M latch_n az_late_n reset_level VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XZ2P

* auto-zero phases
* the latch-side switches must open a few ns after the first storage switches, so that the second storage takes up their charge
XZN1 az_early_n AZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XZP1 az_early_n AZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XZN2 az_early az_early_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XZP2 az_early az_early_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XZN3 az_late_n az_early VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, closes the latch-side switches at once
XZP3 az_late_n az_early VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the rising edge lags by about 5 ns
XCZ az_late_n VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; about 35 fF, sets that lag

* clock buffer
XIN1 clock_n LATCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on the clock line
XIP1 clock_n LATCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balanced edges
XIN2 clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the clock edge spans a few ns and a coarse time step cannot carry the hold stage into its other state
XIP2 clock clock_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak, balanced edges

* late clock
XDN1 late_n clock delay_sink VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the sink below sets the delay
XDI delay_sink latch_bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA copy of XBD, discharges the delay capacitor in about 30 ns
XDP1 late_n clock VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores the late clock during reset
XCD late_n VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 ; 75 fF delay capacitor
XDN2 clock_late late_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XDP2 clock_late late_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; balanced edges

* regenerative latch
* the tail first sinks a 2 uA copy so the input pair integrates for tens of ns, which also keeps the decision slow enough for the simulator's time steps
* the strong switch then completes the regeneration, because a starved latch can rest with both outputs half way down
XLI sink latch_bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA, a copy of XBD
XLT stack clock sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, small against the mirror
XLS sink clock_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong tail once the decision has formed, under XLT so it lets go as soon as LATCH falls
XLM node_s latch_p stack VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; its offset is divided by the gain of both stages
XLP node_r latch_n stack VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XLM
XNS set_n reset_n node_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled
XNR reset_n set_n node_r VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XNS
XPS set_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled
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
