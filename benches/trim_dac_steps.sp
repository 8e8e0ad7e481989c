trim_dac steps, capacitance switched to VTH at each code

VDD VDD 0 {vdd}
VTRIM TRIM 0 {vdd}
VX1 X1 0 0.45
VTL VTL 0 0
VTH VTH 0 DC 5m AC 1

* one copy per code, CODE pins tied to the rails, each X1 held through its own 0 V source
VX1_0 X1 X1_0 0
XCODE0 X1_0 0 0 0 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_1 X1 X1_1 0
XCODE1 X1_1 VDD 0 0 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_2 X1 X1_2 0
XCODE2 X1_2 0 VDD 0 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_3 X1 X1_3 0
XCODE3 X1_3 VDD VDD 0 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_4 X1 X1_4 0
XCODE4 X1_4 0 0 VDD 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_5 X1 X1_5 0
XCODE5 X1_5 VDD 0 VDD 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_6 X1 X1_6 0
XCODE6 X1_6 0 VDD VDD 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_7 X1 X1_7 0
XCODE7 X1_7 VDD VDD VDD 0 0 TRIM VTL VTH VDD 0 trim_dac
VX1_8 X1 X1_8 0
XCODE8 X1_8 0 0 0 VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_9 X1 X1_9 0
XCODE9 X1_9 VDD 0 0 VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_10 X1 X1_10 0
XCODE10 X1_10 0 VDD 0 VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_11 X1 X1_11 0
XCODE11 X1_11 VDD VDD 0 VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_12 X1 X1_12 0
XCODE12 X1_12 0 0 VDD VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_13 X1 X1_13 0
XCODE13 X1_13 VDD 0 VDD VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_14 X1 X1_14 0
XCODE14 X1_14 0 VDD VDD VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_15 X1 X1_15 0
XCODE15 X1_15 VDD VDD VDD VDD 0 TRIM VTL VTH VDD 0 trim_dac
VX1_16 X1 X1_16 0
XCODE16 X1_16 0 0 0 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_17 X1 X1_17 0
XCODE17 X1_17 VDD 0 0 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_18 X1 X1_18 0
XCODE18 X1_18 0 VDD 0 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_19 X1 X1_19 0
XCODE19 X1_19 VDD VDD 0 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_20 X1 X1_20 0
XCODE20 X1_20 0 0 VDD 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_21 X1 X1_21 0
XCODE21 X1_21 VDD 0 VDD 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_22 X1 X1_22 0
XCODE22 X1_22 0 VDD VDD 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_23 X1 X1_23 0
XCODE23 X1_23 VDD VDD VDD 0 VDD TRIM VTL VTH VDD 0 trim_dac
VX1_24 X1 X1_24 0
XCODE24 X1_24 0 0 0 VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_25 X1 X1_25 0
XCODE25 X1_25 VDD 0 0 VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_26 X1 X1_26 0
XCODE26 X1_26 0 VDD 0 VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_27 X1 X1_27 0
XCODE27 X1_27 VDD VDD 0 VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_28 X1 X1_28 0
XCODE28 X1_28 0 0 VDD VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_29 X1 X1_29 0
XCODE29 X1_29 VDD 0 VDD VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_30 X1 X1_30 0
XCODE30 X1_30 0 VDD VDD VDD VDD TRIM VTL VTH VDD 0 trim_dac
VX1_31 X1 X1_31 0
XCODE31 X1_31 VDD VDD VDD VDD VDD TRIM VTL VTH VDD 0 trim_dac

.control
ac lin 1 100k 100k
let omega = 2*pi*real(frequency)
* imaginary parts only, so that leakage through the off switches is not counted as charge
let cap = vector(32)
let code = 0
while code < 32
  let cap[code] = -imag(i(vx1_$&code))/omega
  let code = code + 1
end
let unit = (cap[31] - cap[0])/31
let worst = 0
let code = 0
while code < 31
  let error = abs((cap[code + 1] - cap[code])/unit - 1)
  if error > worst
    let worst = error
  end
  let code = code + 1
end
let dnl_lsb = worst
let unit_ff = unit*1e15
print dnl_lsb unit_ff
.endc
.end
