* Nested blocks, fingers in two instances of one inverter and a top-level finger named like a block's
.subckt inv A Z VDD VSS
XN_1 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN_2 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP_1 Z A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends

.subckt buffer A Z VDD VSS
XI1 A MID VDD VSS inv
XI2 MID Z VDD VSS inv
.ends

.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
XBUF INP Y VDD VSS buffer
XINV INN YB VDD VSS inv
XINV_XN_3 YB INN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XWIDE_1 YB CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XWIDE_2 YB CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends
