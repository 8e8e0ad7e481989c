stage1 capacitor ratio, C1 over C2 from the charge into X1

VDD VDD 0 {vdd}
VMID MID 0 {0.5*vdd}
VREF1 VREF1 0 {0.5*vdd}

* switches open
VPHI1 PHI1 0 0
VPHI2 PHI2 0 {vdd}

* C1: COL driven, X1 and OUT1 held at mid supply through 0 V sources
VCOL_C1 COL_C1 MID DC 0 AC 1
VX1_C1 MID X1_C1 0
VOUT1_C1 MID OUT1_C1 0
XC1SIDE COL_C1 X1_C1 OUT1_C1 REF1_C1 VREF1 PHI1 PHI2 VDD 0 stage1

* C2: OUT1 driven, X1 and COL held
VCOL_C2 MID COL_C2 0
VX1_C2 MID X1_C2 0
VOUT1_C2 OUT1_C2 MID DC 0 AC 1
XC2SIDE COL_C2 X1_C2 OUT1_C2 REF1_C2 VREF1 PHI1 PHI2 VDD 0 stage1

* REF1 floats behind its open switch, so 1 Gohm gives it a dc level
RREF1_C1 REF1_C1 VREF1 1g
RREF1_C2 REF1_C2 VREF1 1g

.control
ac lin 1 100k 100k
* imaginary parts only, so that leakage through the open switches is not counted as charge
let omega = 2*pi*real(frequency)
let c1 = -imag(i(vx1_c1))/omega
let c2 = -imag(i(vx1_c2))/omega
let c1_ff = c1*1e15
let c2_ff = c2*1e15
let c_ratio = c1/c2
print c1_ff c2_ff c_ratio
.endc
.end
