* Shapes with the body of an nmos reset device on TAIL
.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
XBIAS_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XBIAS_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XTAIL_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XTAIL_2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XTAIL_3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XTAIL_4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XINP_1 YB INP TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XINP_2 YB INP TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XINN_1 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XINN_2 Y INN TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XIND_1 YB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XIND_2 YB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XLOADP_1 YB CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XLOADN_1 Y CLK2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XRESET_1 Y RST VSS TAIL sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends comparator
