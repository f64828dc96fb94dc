* Resistors under another subcircuit name, so the instance xdut finds no comparator
.subckt comparator_old INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
rbias IBIAS VSS 10k
ry Y VSS 10k
ryb YB VDD 10k
.ends
