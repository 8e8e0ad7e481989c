.subckt stage2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS

* reset drive
XI1N PHI4_N PHI4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, two switch gates
XI1P PHI4_N PHI4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XI2N PHI4_P PHI4_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, two switch gates
XI2P PHI4_P PHI4_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* hold drive
XI3N PHI4B_N PHI4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, one switch gate
XI3P PHI4B_N PHI4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XI4N PHI4B_P PHI4B_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, one switch gate
XI4P PHI4B_P PHI4B_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges

* s4, unity feedback
XS4N OUT2 PHI4_P X2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, near 20 kOhm worst case, far below what would add a pole to the reset loop
XS4P OUT2 PHI4_N X2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length, twice the nfet

* c4 precharge to vrst2
XSPN PLATE PHI4_P VRST2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, same as s4
XSPP PLATE PHI4_N VRST2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, same as s4

* c4 to out2 in hold
XSHN PLATE PHI4B_P OUT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, same as s4
XSHP PLATE PHI4B_N OUT2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, same as s4

* reference sample and hold
* ota_5t's reference is held from the end of phi4, so a supply step between SHR and SHS cannot move the ratiometric VCM2 under X2
* its sampled noise and injection are constant through the read and cancel with stage 2's own offset
XSVN VCM2 PHI4_P REF2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, same as s4
XSVP VCM2 PHI4_N REF2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, same as s4
XCREF2 REF2 VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; about 0.3 pF, large against the input device's gate to drain capacitance

* coupling and feedback capacitors
XC3 X2 OUT1 sky130_fd_pr__cap_mim_m3_1 W=9.7 L=9.7 ; 200 fF, bottom plate on out1
XC4 X2 PLATE sky130_fd_pr__cap_mim_m3_1 W=9.7 L=9.7 ; equal to XC3 for unity gain, bottom plate on the switched side

* load
* stage 2's bandwidth, about 1 MHz in hold, is what the signal needs to settle by SHS, and it
* band-limits the noise of ota_5t and of everything in front of stage 2 that reaches the samples
XCL OUT2 VSS sky130_fd_pr__cap_mim_m3_1 W=43.66 L=43.66 ; 3.9 pF, with XCSTEP the 5 pF load

* hold step
* the plate lifts out2 by VRST2 - VCM2, about 0.22 VDD, when it joins out2 at phi4b; on 5 pF that is
* more charge than ota_5t settles by the end of SHR. XCSTEP, driven from VSS to VDD with phi4b, brings
* it, so ota_5t only settles the few millivolts left, and in the hold the step node is a quiet rail.
* When phi4b falls it pulls out2 down by as much, 20 ns before the reset takes out2 back to X2.
XI5N STEP_N PHI4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XI5P STEP_N PHI4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for even edges
XI6N STEP STEP_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives XCSTEP within a few ns
XI6P STEP STEP_N VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet for even edges
XCSTEP OUT2 STEP sky130_fd_pr__cap_mim_m3_1 W=22.58 L=22.58 ; 1.05 pF, 0.211 of the load rather than 0.22 for the parasitics and ota_5t's gain; set in simulation for the least step left at SHR at tt and ss_cold

* wire estimates
Cw_x2 X2 VSS 4f ; x2 wire estimate
Cw_plate PLATE VSS 12f ; estimate, mostly c4's bottom plate to substrate
.ends
