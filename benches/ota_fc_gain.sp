ota_fc open-loop dc gain at both ends of the output swing

* one copy of the amplifier with its own bias, held at the level on TARGET
* the servo closes the loop only at dc, so the ac run sees the open loop
.subckt gain_fixture TARGET OUT VDD VSS
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg
XBIAS IBIAS IB_COL IBN IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias
VINP INP VSS {0.25*vdd}
* phi1 held high, so the bias gates track as in the reset phase
XDUT INP INM OUT IBN VDD VDD VSS ota_fc
CLOAD OUT VSS 200f

* dc servo
ESERVO SERVO INP OUT TARGET 1000
RSERVO SERVO HOLD 1g
CSERVO HOLD VSS 1
VAC INM HOLD DC 0 AC 1
.ends

VDD VDD 0 {vdd}
* out1 spans 0.23 VDD at the lowest trim code to 0.8 V above its reset level at 0.25 VDD
VLOW TARGET_LOW 0 {0.23*vdd}
VHIGH TARGET_HIGH 0 {0.25*vdd + 0.85}
XLOW TARGET_LOW OUT_LOW VDD 0 gain_fixture
XHIGH TARGET_HIGH OUT_HIGH VDD 0 gain_fixture

.control
op
let out_low = v(out_low)
let out_high = v(out_high)
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
ac dec 10 0.1 10
meas ac gain_low_db find vdb(out_low) at=1
meas ac gain_high_db find vdb(out_high) at=1
.endc
.end
