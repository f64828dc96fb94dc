* Clocked switch between quiet nets, clocked inverters and a pass device from a switching net
.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
XBIAS_1 HOLD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XSWITCH_1 HOLD CLK1 SAMPLE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCAP_1 VSS SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XINVN_1 PHASE CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XINVP_1 PHASE CLK2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNEXTN_1 PHASEB PHASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPASS_1 PHASEB INP PASSED VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRESET_1 Y RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSENSE_1 YB INN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
