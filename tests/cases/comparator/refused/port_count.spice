* Instance with one net fewer than its subcircuit has ports
.subckt half A Z VDD VSS
XN_1 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
.subckt comparator A B VDD VSS
X1 A B VDD half
.ends
