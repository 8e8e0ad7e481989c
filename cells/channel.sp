.subckt channel COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS

* bias and references
XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

* column current source
XSINK COL IB_COL PHI1 VDD VSS column_source

* first stage, gain 16
XS1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS stage1
XA1 REF1 X1 OUT1 IB_OTA1 PHI1 VDD VSS ota_fc
XTRIM X1 CODE0 CODE1 CODE2 CODE3 CODE4 TRIM VTL VTH VDD VSS trim_dac

* second stage, unity gain
XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS stage2
XA2 REF2 X2 OUT2 IB_OTA2 PHI4 VDD VSS ota_5t

* buffer and sample-and-holds
XBUF OUT2 BUF IB_BUF PHI4 VDD VSS buffer
XSH BUF OUTR OUTS SHR SHS VDD VSS sample_hold

* comparator
XCMP OUTR OUTS AZ LATCH CMP IB_CMP VDD VSS comparator

* wire estimates between blocks
Cw_out1 OUT1 VSS 15f ; out1 runs from the first stage to C3
Cw_out2 OUT2 VSS 10f
Cw_buf BUF VSS 10f
Cw_outr OUTR VSS 8f
Cw_outs OUTS VSS 8f
Cw_ref VREF1 VSS 10f
.ends
