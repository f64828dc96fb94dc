* Ideal comparator whose threshold moves with the input of the decision before
* The threshold is -2.25 mV plus 0.1 of the input held from the previous decision (the input itself while RST is
* high), so it settles at -2.5 mV and moves by 0.1 of a history step. Y rises through 150 kohm and YB through
* 250 kohm into the 10 fF loads, so the decisions take 1.0397 ns and 1.7329 ns.
.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
rbias IBIAS VSS 10k

* Sample the input while CLK1 is high
bdiff input VSS v = v(INP) - v(INN)
ssample input sampled CLK1 VSS ideal
csample sampled VSS 1p

* Keep the previous sample while CLK1 is high
bcopy copy VSS v = v(sampled)
bkeep keep_gate VSS v = max(v(CLK2), v(RST))
skeep copy previous keep_gate VSS ideal
cprevious previous VSS 1p

* Decide at the CLK1 fall and hold the decision while CLK1 is high, cleared during RST
bcompare compared VSS v = v(VDD) * u(v(input) - (-2.25m + 0.1 * v(previous)))
slatch compared latched CLK1 VSS ideal
clatched latched VSS 1p
bcopy_latched latched_copy VSS v = v(latched)
bhold_gate hold_gate VSS v = v(VDD) - v(CLK1)
shold latched_copy decision hold_gate VSS ideal
sclear decision VSS RST VSS ideal
cdecision decision VSS 1p

* Drive the outputs, Y low and YB high during RST
by drive VSS v = v(RST) > v(VDD) / 2 ? 0 : v(decision)
byb drive_bar VSS v = v(RST) > v(VDD) / 2 ? v(VDD) : v(VDD) - v(decision)
ry drive Y 150k
ryb drive_bar YB 250k

.model ideal sw vt=0.9 vh=0 ron=1 roff=1e12
.ends
