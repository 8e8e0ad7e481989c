ota_fc loop gain in the stage 1 amplify phase

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bias
IBIAS vdd ibias 5u
RBIAS vdd ibias 100meg
XBIAS ibias ib_col ibn ib_ota2 ib_buf ib_cmp vrst vref1 vcm2 vrst2 vtl vth vdd vss bias

* column line
VCOL col_source 0 {0.70*vdd - 0.76}
RCOL col_source col 10k ; pixel follower output resistance
CCOL col vss 1p ; other pixels on the column line, estimated

* amplify phase, PHI1 low and PHI2 high
VPHI1 phi1_source 0 0
RPHI1 phi1_source phi1 1k
VPHI2 phi2_source 0 {vdd}
RPHI2 phi2_source phi2 1k

* trim code 10000, TRIM held low
VCODE_HIGH code_high 0 {vdd}
VTRIM trim 0 0

* stage 1, loop broken at the OTA's inverting input
XS1 col x1 out1 ref1 vref1 phi1 phi2 vdd vss stage1
XA1 ref1 inm out1 ibn vdd vss ota_fc
VINJECT inm x1 DC 0 AC 1
XTRIM x1 vss vss vss vss code_high trim vtl vth vdd vss trim_dac

* dc fixtures
* 1 Gohm rather than more, because ngspice's gmin on the junctions at X1 and REF1 would otherwise pull both nodes.
RDC_X1 out1 x1 1g
RDC_REF1 vref1 ref1 1g

* stage 2 input as load
* C3's far plate sits on stage 2's virtual ground, which ota_5t holds up to its 70 MHz crossover; an ideal source stands in for it
VX2 x2 0 {0.58*vdd}
XC3 out1 x2 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 ; C3, about 200 fF
CW_OUT1 out1 vss 15f ; wire from stage 1 to C3, estimated

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 1g
let loop = -v(x1)/v(inm)
wrdata loop.txt loop
.endc
.end
