* Kit device whose width is not a number
.subckt comparator A B VDD VSS
XA A B VSS VSS sky130_fd_pr__nfet_01v8 W=wide L=1
.ends
