* Schematic without the comparator subcircuit
.subckt other A
.ends
