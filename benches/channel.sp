tetra-readout channel: power-up, calibration, check and normal reads

.include $ROOT/cells/channel.sp
.include $ROOT/benches/cal_logic.sp

.options reltol=1e-5
* ngspice puts gmin across every junction, and the default 1e-12 S across the reset pfet's drain
* junction, reverse biased by VDD - VRST, charges the 2 fF floating FD by 0.5 pA (0.3 mV a read);
* the kit's own junction leakage there is two orders of magnitude lower
.options gmin=1e-15

.param period=5u
.param qe=1.602e-19

* supplies ramp from zero
* the channel's supply steps by 1 mV 0.5 us after SHR in the read at 85 us and again 0.1 us before the end
* of SHS in the read at 110 us, the pixel's between SHR and SHS in the read at 90 us
VDD VDD 0 PWL(0 0 1u {vdd} 87.5u {vdd} 87.502u {vdd + 1m} 113.4u {vdd + 1m} 113.402u {vdd + 2m})
VDDPIX VDDPIX 0 PWL(0 0 1u {vdd} 92.5u {vdd} 92.502u {vdd + 1m})
VSS VSS 0 0

* bias current, with its output impedance
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* pixel and photodiode
XPIX FD COL RSTB SEL VRST VDDPIX VSS pixel
CPD FD 0 0.72f ; the array's photodiode junction; the pixel itself holds about 1.36 fF on FD, so FD totals 2.08 fF (77 uV per electron)
IPD FD 0 PWL(0 0
+ 62.100u 0 62.102u {150*qe/22n} 62.122u {150*qe/22n} 62.124u 0
+ 67.100u 0 67.102u {350*qe/22n} 67.122u {350*qe/22n} 67.124u 0
+ 72.100u 0 72.102u {900*qe/22n} 72.122u {900*qe/22n} 72.124u 0)
CCOL COL 0 1p ; column line and the other pixels on it, an estimate

* column
XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel

* successive-approximation logic
* one decision a step (N = 1); after the normal reads, bypass loads code 0 and then code 31, which the
* last three reads keep
XCAL CALCLK STROBE RST_N CAL_START CMP BYPASS LOAD LOAD LOAD LOAD LOAD VSS VSS VSS VSS VSS VSS
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE CHECKED COUNTED VDD VSS cal_logic

* clocks, 2 ns edges through 1 kOhm
* SHS also tracks with SHR, so that both held levels start each read from the reset level
* the references settle for three cycles before the search starts
* RSTB stays low through calibration and the check, then pulses in each read
VRSTB RSTB_S 0 PULSE(0 {vdd} 55.5u 2n 2n 4.498u {period})
VSEL SEL_S 0 PWL(0 0 1u {vdd})
VPHI1 PHI1_S 0 PULSE({vdd} 0 1.098u 2n 2n 3.898u {period})
VPHI2 PHI2_S 0 PULSE(0 {vdd} 1.12u 2n 2n 3.858u {period})
VPHI4 PHI4_S 0 PULSE({vdd} 0 1.498u 2n 2n 3.498u {period})
VPHI4B PHI4B_S 0 PULSE(0 {vdd} 1.52u 2n 2n 3.458u {period})
VSHR SHR_S 0 PULSE(0 {vdd} 1.6u 2n 2n 0.398u {period})
VSHS SHS_S 0 PWL(0 0 1.6u 0 1.602u {vdd} 2u {vdd} 2.002u 0 2.9u 0 2.902u {vdd} 3.5u {vdd} 3.502u 0 5u 0 r=0)
VTRIM TRIM_S 0 PULSE(0 {vdd} 2.1u 2n 2n 2.858u {period})
* the comparator is clocked only through calibration and the check, and auto-zeroes while SHR and SHS both track
VLATCH LATCH_S 0 PWL(
+ 0u 0 3.6u 0 3.602u {vdd} 4.4u {vdd}
+ 4.402u 0 8.6u 0 8.602u {vdd} 9.4u {vdd}
+ 9.402u 0 13.6u 0 13.602u {vdd} 14.4u {vdd}
+ 14.402u 0 18.6u 0 18.602u {vdd} 19.4u {vdd}
+ 19.402u 0 23.6u 0 23.602u {vdd} 24.4u {vdd}
+ 24.402u 0 28.6u 0 28.602u {vdd} 29.4u {vdd}
+ 29.402u 0 33.6u 0 33.602u {vdd} 34.4u {vdd}
+ 34.402u 0 38.6u 0 38.602u {vdd} 39.4u {vdd}
+ 39.402u 0 43.6u 0 43.602u {vdd} 44.4u {vdd}
+ 44.402u 0 48.6u 0 48.602u {vdd} 49.4u {vdd}
+ 49.402u 0 53.6u 0 53.602u {vdd} 54.4u {vdd}
+ 54.402u 0)
VAZ AZ_S 0 PWL(
+ 0u {vdd} 1.98u {vdd} 1.982u 0 6.6u 0
+ 6.602u {vdd} 6.98u {vdd} 6.982u 0 11.6u 0
+ 11.602u {vdd} 11.98u {vdd} 11.982u 0 16.6u 0
+ 16.602u {vdd} 16.98u {vdd} 16.982u 0 21.6u 0
+ 21.602u {vdd} 21.98u {vdd} 21.982u 0 26.6u 0
+ 26.602u {vdd} 26.98u {vdd} 26.982u 0 31.6u 0
+ 31.602u {vdd} 31.98u {vdd} 31.982u 0 36.6u 0
+ 36.602u {vdd} 36.98u {vdd} 36.982u 0 41.6u 0
+ 41.602u {vdd} 41.98u {vdd} 41.982u 0 46.6u 0
+ 46.602u {vdd} 46.98u {vdd} 46.982u 0 51.6u 0
+ 51.602u {vdd} 51.98u {vdd} 51.982u 0 55u 0
+ 55.002u {vdd})
VSTROBE STROBE_S 0 PULSE(0 {vdd} 3.9u 2n 2n 0.498u {period})
VCALCLK CALCLK_S 0 PULSE(0 {vdd} 4u 2n 2n 0.498u {period})
VRSTN RST_N_S 0 PWL(0 0 18u 0 18.002u {vdd})
VSTART CAL_START_S 0 PWL(0 0 18.5u 0 18.502u {vdd})
VBYPASS BYPASS_S 0 PWL(0 0 93u 0 93.002u {vdd})
VLOAD LOAD_S 0 PWL(0 0 98u 0 98.002u {vdd})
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
RAZ AZ_S AZ 1k
RSTROBE STROBE_S STROBE 1k
RCALCLK CALCLK_S CALCLK 1k
RRSTN RST_N_S RST_N 1k
RSTART CAL_START_S CAL_START 1k
RBYPASS BYPASS_S BYPASS 1k
RLOAD LOAD_S LOAD 1k

.save v(outr) v(outs) v(col) v(fd) v(xdut.out1) v(done) v(counted) v(checked) v(calclk) v(cal_start)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(cmp) i(vdd) @m.xdut.xsink.xms.msky130_fd_pr__nfet_01v8[vdsat] v(xdut.xsink.source)

.control
tran 2n 115u 0 10n
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(outr) v(outs) v(col) v(fd) v(xdut.out1) v(done) v(counted) v(checked) v(calclk) v(cal_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(cmp) i(vdd)
* the sink's source sits on its degeneration, so COL must clear that drop as well as vdsat
let sink_need = @m.xdut.xsink.xms.msky130_fd_pr__nfet_01v8[vdsat] + v(xdut.xsink.source)
wrdata sink.txt sink_need
.endc
.end
