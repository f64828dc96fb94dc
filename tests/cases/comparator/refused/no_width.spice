* Kit device without a width
.subckt comparator A B VDD VSS
XA A B VSS VSS sky130_fd_pr__nfet_01v8 L=1
.ends
