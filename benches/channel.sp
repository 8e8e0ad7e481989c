tetra-readout channel: power-up, calibration, check and four reads

.include $ROOT/cells/channel.sp
.include $ROOT/benches/cal_logic.sp

.param period=5u
.param qe=1.602e-19

* supply ramps from zero
VDD VDD 0 PWL(0 0 1u {vdd})
VSS VSS 0 0

* bias current, with its output impedance
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* pixel and photodiode
XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.1f ; photodiode junction; the pixel itself holds about 1.99 fF on FD, so FD totals 2.08 fF (77 uV per electron)
IPD FD 0 PWL(0 0
+ 62.100u 0 62.102u {150*qe/22n} 62.122u {150*qe/22n} 62.124u 0
+ 67.100u 0 67.102u {350*qe/22n} 67.122u {350*qe/22n} 67.124u 0
+ 72.100u 0 72.102u {600*qe/22n} 72.122u {600*qe/22n} 72.124u 0)
CCOL COL 0 1p ; column line and the other pixels on it, an estimate

* column
XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel

* successive-approximation logic
XCAL CALCLK RST_N CAL_START CMP CODE0 CODE1 CODE2 CODE3 CODE4 DONE CHECKED COUNTED VDD VSS cal_logic

* clocks, 2 ns edges through 1 kOhm
* the references settle for three cycles before the search starts
* RSTB stays low through calibration and the check, then pulses in each read
VRSTB RSTB_S 0 PULSE(0 {vdd} 55.5u 2n 2n 4.498u {period})
VSEL SEL_S 0 PWL(0 0 1u {vdd})
VPHI1 PHI1_S 0 PULSE({vdd} 0 1.098u 2n 2n 3.898u {period})
VPHI2 PHI2_S 0 PULSE(0 {vdd} 1.12u 2n 2n 3.858u {period})
VPHI4 PHI4_S 0 PULSE({vdd} 0 1.498u 2n 2n 3.498u {period})
VPHI4B PHI4B_S 0 PULSE(0 {vdd} 1.52u 2n 2n 3.458u {period})
VSHR SHR_S 0 PULSE(0 {vdd} 1.6u 2n 2n 0.398u {period})
VSHS SHS_S 0 PULSE(0 {vdd} 2.9u 2n 2n 0.598u {period})
VTRIM TRIM_S 0 PULSE(0 {vdd} 2.1u 2n 2n 2.858u {period})
VLATCH LATCH_S 0 PULSE(0 {vdd} 3.6u 2n 2n 0.798u {period})
VCALCLK CALCLK_S 0 PULSE(0 {vdd} 4u 2n 2n 0.498u {period})
VRSTN RST_N_S 0 PWL(0 0 18u 0 18.002u {vdd})
VSTART CAL_START_S 0 PWL(0 0 18.5u 0 18.502u {vdd})
RRSTB RSTB_S RSTB 1k
RSEL SEL_S SEL 1k
RPHI1 PHI1_S PHI1 1k
RPHI2 PHI2_S PHI2 1k
RPHI4 PHI4_S PHI4 1k
RPHI4B PHI4B_S PHI4B 1k
RSHR SHR_S SHR 1k
RSHS SHS_S SHS 1k
RTRIM TRIM_S TRIM 1k
RLATCH LATCH_S LATCH 1k
RCALCLK CALCLK_S CALCLK 1k
RRSTN RST_N_S RST_N 1k
RSTART CAL_START_S CAL_START 1k

.save v(outr) v(outs) v(col) v(fd) v(xdut.out1) v(done) v(counted) v(checked) v(calclk) v(cal_start)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(cmp) i(vdd)

.control
tran 2n 75u 0 10n
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(outr) v(outs) v(col) v(fd) v(xdut.out1) v(done) v(counted) v(checked) v(calclk) v(cal_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(cmp) i(vdd)
.endc
.end
