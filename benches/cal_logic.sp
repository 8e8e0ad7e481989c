.subckt cal_logic CALCLK STROBE RST_N CAL_START CMP BYPASS LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 PAIRS0 PAIRS1 PAIRS2 PAIRS3 PAIRS4 PAIRS5 CODE0 CODE1 CODE2 CODE3 CODE4 DONE CHECKED COUNTED VDD VSS

* thresholds into the logic
* in_low equals in_high so that no edge passes through an unknown level, because Verilog counts 0 to x and x to 1 as two rising edges
AINPUT [PAIRS5 PAIRS4 PAIRS3 PAIRS2 PAIRS1 PAIRS0 LOAD4 LOAD3 LOAD2 LOAD1 LOAD0 BYPASS CMP CAL_START RST_N STROBE CALCLK]
+ [pairs5_logic pairs4_logic pairs3_logic pairs2_logic pairs1_logic pairs0_logic
+ load4_logic load3_logic load2_logic load1_logic load0_logic
+ bypass_logic cmp_logic start_logic reset_logic strobe_logic clock_logic] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* search and neighbour check in Icarus
ALOGIC [pairs5_logic pairs4_logic pairs3_logic pairs2_logic pairs1_logic pairs0_logic
+ load4_logic load3_logic load2_logic load1_logic load0_logic
+ bypass_logic cmp_logic start_logic reset_logic strobe_logic clock_logic]
+ [counted_logic checked_logic done_logic code4_logic code3_logic code2_logic code1_logic code0_logic] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_check.vvp"]

* levels out of the logic
AOUTPUT [code0_logic code1_logic code2_logic code3_logic code4_logic done_logic checked_logic counted_logic] [code0_level code1_level code2_level code3_level code4_level done_level checked_level counted_level] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* line drivers
XCODE0 code0_level CODE0 VDD VSS cal_logic_driver
XCODE1 code1_level CODE1 VDD VSS cal_logic_driver
XCODE2 code2_level CODE2 VDD VSS cal_logic_driver
XCODE3 code3_level CODE3 VDD VSS cal_logic_driver
XCODE4 code4_level CODE4 VDD VSS cal_logic_driver
XDONE done_level DONE VDD VSS cal_logic_driver
XCHECKED checked_level CHECKED VDD VSS cal_logic_driver
XCOUNTED counted_level COUNTED VDD VSS cal_logic_driver
.ends

.subckt cal_logic_driver IN OUT VDD VSS
XN1 middle IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the bridge drives it
XP1 middle IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; balanced edges
XN2 OUT middle VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the line and the inverters of the trim switches
XP2 OUT middle VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; balanced edges
.ends
