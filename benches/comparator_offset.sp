Comparator preamplifier offset from a DC sweep
.param vdd=1.8

* Supplies and bias
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u

* Differential input around VCM
vdiff diff 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* Hold CLK1 high, the state in which the preamplifier drives the latch
* RST is held high as well, because the SR latch otherwise sits at its metastable point.
vclk1 clk1 0 {vdd}
vclk2 clk2 0 0
vreset rst 0 {vdd}

xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator

.control
set num_threads=1
* Sweep coarsely, then finely around the crossing of the differential output
dc vdiff -50m 50m 1m
let output = v(xdut.preampp) - v(xdut.preampn)
meas dc coarse when output=0 cross=1
let start = coarse - 1m
let stop = coarse + 1m
dc vdiff $&start $&stop 20u
let output = v(xdut.preampp) - v(xdut.preampn)
meas dc crossing when output=0 cross=1
let offset_mv = crossing / 1m
echo "offset_mv = $&offset_mv"
.endc
.end
