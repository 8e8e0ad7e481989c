.subckt trim_dac X1 CODE0 CODE1 CODE2 CODE3 CODE4 TRIM VTL VTH VDD VSS

* trim inverter
XTRIMINV_N TRIM_BAR TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives five gates
XTRIMINV_P TRIM_BAR TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives five gates

* each plate sits at VTH while CODE equals TRIM and at VTL otherwise
* bit 0, 1 Ct
XCT0_1 X1 PLATE0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCODEINV0_N CODE0_BAR CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XCODEINV0_P CODE0_BAR CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XXORP0_A XOR0_MID CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP0_B XOR0_MID TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP0_C SELECT0 CODE0_BAR XOR0_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP0_D SELECT0 TRIM_BAR XOR0_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORN0_A SELECT0 CODE0 XOR0_SET VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN0_B XOR0_SET TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN0_C SELECT0 CODE0_BAR XOR0_CLEAR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN0_D XOR0_CLEAR TRIM_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XHIGHINV0_N HIGH0 SELECT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHIGHINV0_P HIGH0 SELECT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XLOWINV0_N LOW0 HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XLOWINV0_P LOW0 HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XSWITCHHIGH0 PLATE0 HIGH0 VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
XSWITCHLOW0 PLATE0 LOW0 VTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF

* bit 1, 2 Ct
XCT1_1 X1 PLATE1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT1_2 X1 PLATE1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCODEINV1_N CODE1_BAR CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XCODEINV1_P CODE1_BAR CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XXORP1_A XOR1_MID CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP1_B XOR1_MID TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP1_C SELECT1 CODE1_BAR XOR1_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP1_D SELECT1 TRIM_BAR XOR1_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORN1_A SELECT1 CODE1 XOR1_SET VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN1_B XOR1_SET TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN1_C SELECT1 CODE1_BAR XOR1_CLEAR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN1_D XOR1_CLEAR TRIM_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XHIGHINV1_N HIGH1 SELECT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHIGHINV1_P HIGH1 SELECT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XLOWINV1_N LOW1 HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XLOWINV1_P LOW1 HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XSWITCHHIGH1 PLATE1 HIGH1 VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
XSWITCHLOW1 PLATE1 LOW1 VTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF

* bit 2, 4 Ct
XCT2_1 X1 PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT2_2 X1 PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT2_3 X1 PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT2_4 X1 PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCODEINV2_N CODE2_BAR CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XCODEINV2_P CODE2_BAR CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XXORP2_A XOR2_MID CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP2_B XOR2_MID TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP2_C SELECT2 CODE2_BAR XOR2_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP2_D SELECT2 TRIM_BAR XOR2_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORN2_A SELECT2 CODE2 XOR2_SET VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN2_B XOR2_SET TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN2_C SELECT2 CODE2_BAR XOR2_CLEAR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN2_D XOR2_CLEAR TRIM_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XHIGHINV2_N HIGH2 SELECT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHIGHINV2_P HIGH2 SELECT2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XLOWINV2_N LOW2 HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XLOWINV2_P LOW2 HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XSWITCHHIGH2 PLATE2 HIGH2 VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
XSWITCHLOW2 PLATE2 LOW2 VTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF

* bit 3, 8 Ct
XCT3_1 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_2 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_3 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_4 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_5 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_6 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_7 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT3_8 X1 PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCODEINV3_N CODE3_BAR CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XCODEINV3_P CODE3_BAR CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XXORP3_A XOR3_MID CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP3_B XOR3_MID TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP3_C SELECT3 CODE3_BAR XOR3_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP3_D SELECT3 TRIM_BAR XOR3_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORN3_A SELECT3 CODE3 XOR3_SET VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN3_B XOR3_SET TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN3_C SELECT3 CODE3_BAR XOR3_CLEAR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN3_D XOR3_CLEAR TRIM_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XHIGHINV3_N HIGH3 SELECT3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHIGHINV3_P HIGH3 SELECT3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XLOWINV3_N LOW3 HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XLOWINV3_P LOW3 HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XSWITCHHIGH3 PLATE3 HIGH3 VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
XSWITCHLOW3 PLATE3 LOW3 VTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF

* bit 4, 16 Ct
XCT4_1 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_2 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_3 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_4 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_5 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_6 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_7 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_8 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_9 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_10 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_11 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_12 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_13 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_14 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_15 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCT4_16 X1 PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 ; smallest practical mim, about 9 fF
XCODEINV4_N CODE4_BAR CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XCODEINV4_P CODE4_BAR CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XXORP4_A XOR4_MID CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP4_B XOR4_MID TRIM VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP4_C SELECT4 CODE4_BAR XOR4_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORP4_D SELECT4 TRIM_BAR XOR4_MID VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, doubled
XXORN4_A SELECT4 CODE4 XOR4_SET VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN4_B XOR4_SET TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN4_C SELECT4 CODE4_BAR XOR4_CLEAR VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XXORN4_D XOR4_CLEAR TRIM_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, doubled
XHIGHINV4_N HIGH4 SELECT4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XHIGHINV4_P HIGH4 SELECT4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XLOWINV4_N LOW4 HIGH4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XLOWINV4_P LOW4 HIGH4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
XSWITCHHIGH4 PLATE4 HIGH4 VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
XSWITCHLOW4 PLATE4 LOW4 VTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, a few kohm against at most 150 fF
.ends
