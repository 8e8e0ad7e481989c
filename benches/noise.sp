tetra-readout read noise at the held output, with the floating diffusion floating

* FD floats as it does from the end of reset through both samples, so the follower's Cgs
* pulls it along with COL. The reset device is off, which keeps the photodiode's reset kT/C
* out. Fixture resistors set the dc levels of the floating nodes FD, X1, X2, REF1 and REF2
* and are kept silent with noisy=0. The input is a current into FD, and the gain to OUTR
* and the conversion gain come from the same deck.

VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* floating diffusion at its reset level
* 1e11 Ohm on about 2 fF puts the fixture's corner near 800 Hz, where the double sampling passes no noise
IFD 0 FD dc 0 ac 1
RFD FD FD_LEVEL 1e11 noisy=0
VFD_LEVEL FD_LEVEL 0 {0.65*vdd}
CPD FD 0 0.72f ; the array's photodiode junction, as in the channel testbench
XPIX FD COL RSTB SEL VRST VDD VSS pixel
CCOL COL 0 1p ; column line and the other pixels on it, an estimate

* column as in the channel, phases held at amplify
XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias
XSINK COL IB_COL PHI1 VDD VSS column_source
XS1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS stage1
XA1 REF1 X1 OUT1 IB_OTA1 PHI1 VDD VSS ota_fc
XTRIM X1 CODE0 CODE1 CODE2 CODE3 CODE4 TRIM VTL VTH VDD VSS trim_dac
XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS stage2
XA2 REF2 X2 OUT2 IB_OTA2 PHI4 VDD VSS ota_5t
XBUF OUT2 BUF IB_BUF PHI4 VDD VSS buffer
XSH BUF OUTR OUTS SHR SHS VDD VSS sample_hold
XCMP OUTR OUTS AZ LATCH CMP IB_CMP VDD VSS comparator
Cw_out1 OUT1 VSS 15f
Cw_out2 OUT2 VSS 10f
Cw_buf BUF VSS 10f

* fixtures
* 1 GOhm, because at 85 C the switches' junction leakage through 1 TOhm pulled REF1 to ground in
* some mismatch samples; their corners lie below 10 kHz, where the double sampling passes no noise
RX1 X1 OUT1 1e9 noisy=0
RX2 X2 OUT2 1e9 noisy=0
RREF REF1 VREF1 1e9 noisy=0
RREF2 REF2 VCM2 1e9 noisy=0
* the sink's gate is held through the read; this stands in for the sample taken in phi1
RHOLD xsink.gate IB_COL 1e9 noisy=0
* ota_fc's bias gates are held in the same way
RHOLD_SINKS xa1.sinkgate IB_OTA1 1e9 noisy=0
RHOLD_TAIL xa1.tailgate xa1.pbias 1e9 noisy=0
RHOLD_PCAS xa1.pcash xa1.pcas 1e9 noisy=0
RHOLD_NCAS xa1.ncash xa1.ncas 1e9 noisy=0
* the tail and sink gates of ota_5t and the buffer, sampled in phi4
RHOLD_OTA2 xa2.gate IB_OTA2 1e9 noisy=0
RHOLD_BUF xbuf.gate IB_BUF 1e9 noisy=0

* static phases
VRSTB RSTB 0 {vdd}
VSEL SEL 0 {vdd}
VPHI1 PHI1 0 0
VPHI2 PHI2 0 {vdd}
VPHI4 PHI4 0 0
VPHI4B PHI4B 0 {vdd}
VSHR SHR 0 {vdd} ; reset sample tracking, so OUTR carries every block in front of it
VSHS SHS 0 0
VTRIM TRIM 0 0
VLATCH LATCH 0 0
VAZ AZ 0 {vdd}
VC0 CODE0 0 0
VC1 CODE1 0 0
VC2 CODE2 0 0
VC3 CODE3 0 0
VC4 CODE4 0 {vdd}

.control
op
set wr_singlescale
set wr_vecnames
ac lin 1 100k 100k
wrdata gain.txt v(outr) v(out1) v(fd)
noise v(outr) IFD dec 20 10 1g 1
setplot noise1
wrdata noise.txt all
.endc
.end
