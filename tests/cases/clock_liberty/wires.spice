* Hand-written wiring of three nets for the clock_liberty tests
.subckt wires IN OUT VDD VSS
X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 IN VSS 1e-15
Cw1 in VDD 0.5f
Cw2 IN mid 2e-16
Cw3 mid OUT
+ 3e-16
Cw4 OUT 0 1.5e-15
Cw5 mid mid 9e-15
Cw6 other VSS 7e-15
.ends wires
