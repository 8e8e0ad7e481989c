tetra-readout output settling: a dark read and a full-scale read with SHS held tracking

.include $ROOT/cells/channel.sp

.options reltol=1e-5
* as in the channel testbench, the default gmin across the reset pfet's drain junction would charge FD
.options gmin=1e-15

.param qe=1.602e-19

* supplies ramp from zero
VDD VDD 0 PWL(0 0 1u {vdd})
VSS VSS 0 0

* bias current, with its output impedance
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* pixel and photodiode, 900 electrons at TRIM of the last read
XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.72f ; the array's photodiode junction, as in the channel testbench
IPD FD 0 PWL(0 0 12.100u 0 12.102u {900*qe/22n} 12.122u {900*qe/22n} 12.124u 0)
CCOL COL 0 1p

XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel

* code 16 on the trim lines
VCODE4 CODE4 0 {vdd}
VCODE3 CODE3 0 0
VCODE2 CODE2 0 0
VCODE1 CODE1 0 0
VCODE0 CODE0 0 0

* clocks, 2 ns edges through 1 kOhm
* the channel powers up in reset, with RSTB low, until the dark read at 5 us; the pixel and the column
* sink need about 5 us to come out of the supply ramp, and a read that starts earlier is not dark
* the full-scale read at 10 us stops in its amplify phase and SHS keeps tracking from 12.9 us to the end,
* so that BUF and OUTS settle onto the line that the post fits after the normal end of SHS
VRSTB RSTB_S 0 PWL(0 0 5.5u 0 5.502u {vdd} 10u {vdd} 10.002u 0 10.5u 0 10.502u {vdd})
VSEL SEL_S 0 PWL(0 0 1u {vdd})
VPHI1 PHI1_S 0 PWL(0 {vdd} 6.098u {vdd} 6.1u 0 9.998u 0 10u {vdd} 11.098u {vdd} 11.1u 0)
VPHI2 PHI2_S 0 PWL(0 0 6.12u 0 6.122u {vdd} 9.98u {vdd} 9.982u 0 11.12u 0 11.122u {vdd})
VPHI4 PHI4_S 0 PWL(0 {vdd} 6.498u {vdd} 6.5u 0 9.998u 0 10u {vdd} 11.498u {vdd} 11.5u 0)
VPHI4B PHI4B_S 0 PWL(0 0 6.52u 0 6.522u {vdd} 9.98u {vdd} 9.982u 0 11.52u 0 11.522u {vdd})
VSHR SHR_S 0 PWL(0 0 6.6u 0 6.602u {vdd} 7u {vdd} 7.002u 0 11.6u 0 11.602u {vdd} 12u {vdd} 12.002u 0)
VSHS SHS_S 0 PWL(0 0 6.6u 0 6.602u {vdd} 7u {vdd} 7.002u 0 7.9u 0 7.902u {vdd} 8.5u {vdd} 8.502u 0
+ 11.6u 0 11.602u {vdd} 12u {vdd} 12.002u 0 12.9u 0 12.902u {vdd})
VTRIM TRIM_S 0 PWL(0 0 7.1u 0 7.102u {vdd} 9.96u {vdd} 9.962u 0 12.1u 0 12.102u {vdd})
VAZ AZ_S 0 PWL(0 0 1u {vdd})
VLATCH LATCH 0 0
RRSTB RSTB_S RSTB 1k
RSEL SEL_S SEL 1k
RPHI1 PHI1_S PHI1 1k
RPHI2 PHI2_S PHI2 1k
RPHI4 PHI4_S PHI4 1k
RPHI4B PHI4B_S PHI4B 1k
RSHR SHR_S SHR 1k
RSHS SHS_S SHS 1k
RTRIM TRIM_S TRIM 1k
RAZ AZ_S AZ 1k

.save v(xdut.buf) v(outs) v(outr) v(xdut.out1) v(xdut.out2) v(col) v(fd)

.control
tran 2n 18u 0 10n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(xdut.buf) v(outs) v(outr) v(xdut.out1) v(xdut.out2) v(col) v(fd)
.endc
.end
