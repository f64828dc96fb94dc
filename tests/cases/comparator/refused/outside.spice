* Kit device outside every subcircuit
XA 1 2 3 4 sky130_fd_pr__nfet_01v8 W=1 L=1
.subckt comparator A B VDD VSS
.ends
