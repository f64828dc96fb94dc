* No models: the plain netlist has only ideal capacitors
.temp 27
