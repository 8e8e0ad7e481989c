ota_fc loop gain in stage 1, amplify and reset phases

.subckt stage1_loop PHI1 PHI2 VDD VSS

* bias
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg
XBIAS IBIAS IB_COL IBN IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

* pixel with its gate floating, as after RSTB rises
VFD FD_SOURCE VSS {0.65*vdd + 0.055}
RFD FD_SOURCE FD 1e12
XPIX FD COL RSTB SEL VRST VDD VSS pixel
VRSTB RSTB VSS {vdd}
VSEL SEL VSS {vdd}
XSINK COL IB_COL PHI1 VDD VSS column_source
CCOL COL VSS 1p ; column line and the other pixels on it, estimated

* trim code 10000, TRIM held low
VCODE_HIGH CODE_HIGH VSS {vdd}
VTRIM TRIM VSS 0

* stage 1, loop broken at the OTA's inverting input
* a voltage and then a current are injected there, so the loop gain keeps the input pair's gate on X1
XS1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS stage1
XA1 REF1 INM OUT1 IBN PHI1 VDD VSS ota_fc
VINJECT INM X1 DC 0 AC {vac}
IINJECT 0 INM DC 0 AC {iac}
XTRIM X1 VSS VSS VSS VSS CODE_HIGH TRIM VTL VTH VDD VSS trim_dac

* dc fixtures for the floating nodes of the amplify phase
* 1 Gohm rather than more, because ngspice's gmin on the junctions at X1 and REF1 would otherwise pull both nodes.
RDC_X1 OUT1 X1 1g
RDC_REF1 VREF1 REF1 1g
* ota_fc's held bias gates, which the amplify phase leaves floating
RDC_SINKS IBN XA1.SINKGATE 1g
RDC_TAIL XA1.PBIAS XA1.TAILGATE 1g
RDC_PCAS XA1.PCAS XA1.PCASH 1g
RDC_NCAS XA1.NCAS XA1.NCASH 1g

* stage 2 as load, holding in the amplify phase and in reset with phi1
* ota_5t's tail gate tracks its diode here; held or tracking, its dc level is the same
XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI1 PHI2 VDD VSS stage2
XA2 REF2 X2 OUT2 IB_OTA2 VDD VDD VSS ota_5t
RDC_REF2 VCM2 REF2 1g
RDC_X2 OUT2 X2_LEVEL 100meg
VDC_X2 X2_LEVEL X2 {0.17*vdd}
CW_OUT1 OUT1 VSS 15f ; wire from stage 1 to C3, estimated
CW_OUT2 OUT2 VSS 10f ; estimated
.ends

.param vac=1 iac=0

VDD VDD 0 {vdd}

* amplify: phi1 low, phi2 high
VPHI1_AMP PHI1_AMP_SOURCE 0 0
RPHI1_AMP PHI1_AMP_SOURCE PHI1_AMP 1k
VPHI2_AMP PHI2_AMP_SOURCE 0 {vdd}
RPHI2_AMP PHI2_AMP_SOURCE PHI2_AMP 1k
XAMP PHI1_AMP PHI2_AMP VDD 0 stage1_loop

* reset: phi1 high, phi2 low
VPHI1_RESET PHI1_RESET_SOURCE 0 {vdd}
RPHI1_RESET PHI1_RESET_SOURCE PHI1_RESET 1k
VPHI2_RESET PHI2_RESET_SOURCE 0 0
RPHI2_RESET PHI2_RESET_SOURCE PHI2_RESET 1k
XRESET PHI1_RESET PHI2_RESET VDD 0 stage1_loop

* middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv from the voltage run, Ti = ir / (1 - ir) from the current run
* the sweep starts at 10 kHz, because below a few kHz the fixtures of the held gates bend the loop's phase, which has nothing to do with the 3 MHz crossover
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let tv_amp = -v(xamp.x1)/v(xamp.inm)
let tv_reset = -v(xreset.x1)/v(xreset.inm)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10k 1g
let ir = i(v.xamp.vinject)
let ti = ir/(1 - ir)
let loop = (ac1.tv_amp*ti - 1)/(ac1.tv_amp + ti + 2)
wrdata loop.txt loop
let ir = i(v.xreset.vinject)
let ti = ir/(1 - ir)
let loop = (ac1.tv_reset*ti - 1)/(ac1.tv_reset + ti + 2)
wrdata loop_reset.txt loop
.endc
.end
