* Instance of a subcircuit that is not defined
.subckt comparator A B VDD VSS
XA A B VSS VSS unknown_cell W=1 L=1
.ends
