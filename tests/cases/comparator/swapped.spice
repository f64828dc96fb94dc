* Images with drain and source swapped, a reset device against its tied copy, devices without images and a clocked one on the axis
.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
XSWP_1 MIDP INP Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSWN_1 YB INN MIDN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XLOADP_1 MIDP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XLOADN_1 MIDN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XRST_1 Y RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTIE_1 YB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XBAL_1 Y CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XBAL_2 Y CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XODD_1 Y IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XODD_2 Y IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XODD_3 Y IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCLK_1 IBIAS CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
