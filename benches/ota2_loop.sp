ota2_loop: loop gain of ota_5t in the second stage, hold and reset

.subckt stage2_loop PHI4 PHI4B VDD VSS

* bias
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg
XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

* stage 1 output at its reset level
* stage 1 in closed loop looks like about 1/(beta gm) = 250 kOhm, and near this loop's crossover
* like its own output load, C2 in series with the x1 node, estimated at 100 fF
VOUT1 OUT1_SOURCE VSS {0.25*vdd}
ROUT1 OUT1_SOURCE OUT1 250k
COUT1 OUT1 VSS 100f

* stage 2 with the loop broken at the ota's inverting input
* a voltage and then a current are injected there, so the loop gain keeps the input pair's gate on X2
* the tail and sink gates of ota_5t and the buffer track their diodes, which sets the same dc level as their hold
XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS stage2
VINJ INM X2 dc 0 ac {vac}
IINJ 0 INM dc 0 ac {iac}
XA2 REF2 INM OUT2 IB_OTA2 VDD VDD VSS ota_5t
RDC_REF2 VCM2 REF2 1g

* dc path for the floating x2 in hold
* it holds x2 at out2 less (VRST2 - VCM2), so out2 sits at VRST2 as after the precharge; 100 MOhm
* with the 400 fF at x2 corners near 4 kHz, below the sweep, and still outweighs the switches' leakage
RDC OUT2 DC_LEVEL 100Meg
VDC DC_LEVEL X2 {0.17*vdd}

* next stages, reset sample switch closed
XBUF OUT2 BUF IB_BUF VDD VDD VSS buffer
XSH BUF OUTR OUTS SHR VSS VDD VSS sample_hold
RSHR VDD SHR 1k

* wire estimates between blocks
Cw_out1 OUT1 VSS 15f
Cw_out2 OUT2 VSS 10f
Cw_buf BUF VSS 10f
Cw_outr OUTR VSS 8f
Cw_outs OUTS VSS 8f
.ends

.param vac=1 iac=0

VDD VDD 0 {vdd}

* hold: phi4 low, phi4b high
VPHI4_HOLD PHI4_HOLD_SOURCE 0 0
RPHI4_HOLD PHI4_HOLD_SOURCE PHI4_HOLD 1k
VPHI4B_HOLD PHI4B_HOLD_SOURCE 0 {vdd}
RPHI4B_HOLD PHI4B_HOLD_SOURCE PHI4B_HOLD 1k
XHOLD PHI4_HOLD PHI4B_HOLD VDD 0 stage2_loop

* reset: phi4 high, phi4b low
VPHI4_RESET PHI4_RESET_SOURCE 0 {vdd}
RPHI4_RESET PHI4_RESET_SOURCE PHI4_RESET 1k
VPHI4B_RESET PHI4B_RESET_SOURCE 0 0
RPHI4B_RESET PHI4B_RESET_SOURCE PHI4B_RESET 1k
XRESET PHI4_RESET PHI4B_RESET VDD 0 stage2_loop

* start the operating point at the intended levels, so that a loop of the wrong
* sign settles at its unstable balance and shows as regenerative
.nodeset v(xhold.out2)={0.8*vdd} v(xhold.x2)={0.58*vdd} v(xhold.inm)={0.58*vdd}
.nodeset v(xreset.out2)={0.58*vdd} v(xreset.x2)={0.58*vdd} v(xreset.inm)={0.58*vdd}

.control
save xhold.x2 xhold.inm xhold.out2 xreset.x2 xreset.inm xreset.out2 xhold.xa2.tail xreset.xa2.tail
op
let tail_hold = v(xhold.xa2.tail)
let out2_hold = v(xhold.out2)
let out2_reset = v(xreset.out2)
echo "ota2_tail_v = $&tail_hold"
echo "out2_hold_v = $&out2_hold"
echo "out2_reset_v = $&out2_reset"

* middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv from the voltage run, Ti = ir / (1 - ir) from the current run
ac dec 40 100k 10G
let tv_hold = -v(xhold.x2) / v(xhold.inm)
let tv_reset = -v(xreset.x2) / v(xreset.inm)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100k 10G
set wr_singlescale
set wr_vecnames
let ir = i(v.xhold.vinj)
let ti = ir / (1 - ir)
let loop = (ac1.tv_hold * ti - 1) / (ac1.tv_hold + ti + 2)
wrdata loop_hold.txt loop
let ir = i(v.xreset.vinj)
let ti = ir / (1 - ir)
let loop = (ac1.tv_reset * ti - 1) / (ac1.tv_reset + ti + 2)
wrdata loop_reset.txt loop
.endc
.end
