Comparator average supply current
.param vdd=1.8
.param period=97.65625n gap=1.5n edge=0.1n

* Supplies, with IBIAS fed from its own source so that its current is read apart
vpower vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 5u
vcommon vcm 0 0.7

* Input of +1 mV and -1 mV in turns, so that Y toggles in every period
vdiff diff 0 pulse(1m -1m {period*1.25} 0.1n 0.1n {period-0.1n} {2*period})
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* Clocks at 10.24 MHz with 1.5 ns between the phases, and RST released in the first CLK1 half
vclk1 clk1 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
vclk2 clk2 0 pulse(0 {vdd} {period+gap} {edge} {edge} {period/2-2*gap-edge} {period})
vreset rst 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator

* Gates of the next stage
cload y 0 10f
cload_bar yb 0 10f

.control
set num_threads=1
* The 200 ps largest step moved supply_ua by 0.04 % against a 5 ps one on the extracted comparator at tt
tran 5p 880n 0 200p

* Average over eight whole periods from the first falling CLK1 edge
meas tran supply_charge integ i(vpower) from=97.65625n to=878.90625n
meas tran bias_charge integ i(vbias_supply) from=97.65625n to=878.90625n
let idd_ua = -supply_charge / 781.25n / 1u
let ibias_ua = -bias_charge / 781.25n / 1u
let supply_ua = idd_ua + ibias_ua
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
