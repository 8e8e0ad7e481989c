stage 1 step response with the trim DAC attached

.options reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bias
IBIAS vdd ibias 5u
RBIAS vdd ibias 100meg
XBIAS ibias ib_col ibn ib_ota2 ib_buf ib_cmp vrst vref1 vcm2 vrst2 vtl vth vdd vss bias

* column line, a 50 mV drop for the 0.8 V step and a 25 mV drop for the gain's second point
.param drop=0.05
VCOL col_source 0 PWL(0 {0.65*vdd - 0.76} 1.12u {0.65*vdd - 0.76} 1.122u {0.65*vdd - 0.76 - drop})
RCOL col_source col 10k ; pixel follower output resistance
CCOL col vss 1p ; other pixels on the column line, estimated

* clocks
VPHI1 phi1_source 0 PWL(0 {vdd} 1.1u {vdd} 1.102u 0)
RPHI1 phi1_source phi1 1k
VPHI2 phi2_source 0 PWL(0 0 1.12u 0 1.122u {vdd})
RPHI2 phi2_source phi2 1k

* trim code 10000, TRIM held low
VCODE_HIGH code_high 0 {vdd}
VTRIM trim 0 0

* stage 1
XS1 col x1 out1 ref1 vref1 phi1 phi2 vdd vss stage1
XA1 ref1 x1 out1 ibn phi1 vdd vss ota_fc
XTRIM x1 vss vss vss vss code_high trim vtl vth vdd vss trim_dac

* stage 2 as load, reset until 1.50 us and holding after it
VPHI4 phi4_source 0 PWL(0 {vdd} 1.498u {vdd} 1.5u 0)
RPHI4 phi4_source phi4 1k
VPHI4B phi4b_source 0 PWL(0 0 1.518u 0 1.52u {vdd})
RPHI4B phi4b_source phi4b 1k
XS2 out1 x2 out2 vcm2 ref2 vrst2 phi4 phi4b vdd vss stage2
XA2 ref2 x2 out2 ib_ota2 phi4 vdd vss ota_5t
CW_OUT1 out1 vss 15f ; wire from stage 1 to C3, estimated
CW_OUT2 out2 vss 10f ; estimated

.save v(out1) v(col)

.control
set wr_singlescale
set wr_vecnames
tran 1n 8u 0 2n
wrdata step.txt v(out1) v(col)
alterparam drop=0.025
reset
tran 1n 8u 0 2n
wrdata step_half.txt v(out1) v(col)
.endc
.end
