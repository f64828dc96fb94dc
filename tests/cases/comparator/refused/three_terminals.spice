* Kit device with three terminals
.subckt comparator A B VDD VSS
XA A B VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
