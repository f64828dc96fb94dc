* Ideal resistor in the comparator
.subckt comparator A B VDD VSS
R1 A B 1k
.ends
