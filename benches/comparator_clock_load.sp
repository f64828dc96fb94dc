Comparator clock inputs as capacitance
.param vdd=1.8

* Supplies and bias
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u

* Both inputs at VCM
einp inp vcm vcm vcm 0
einn inn vcm vcm vcm 0

* One fall and one rise of CLK1, then of CLK2, each 0.2 ns long
vclk1 clk1 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
vclk2 clk2 0 pwl(0 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0)
vreset rst 0 0

xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator

.control
set num_threads=1
tran 10p 100n

* Take the charge that each clock source delivers over 10 ns from each edge, divided by the swing
meas tran clk1_fall_charge integ i(vclk1) from=19n to=30n
meas tran clk1_rise_charge integ i(vclk1) from=39n to=50n
meas tran clk2_rise_charge integ i(vclk2) from=59n to=70n
meas tran clk2_fall_charge integ i(vclk2) from=79n to=90n
let swing = v(vdd)[0]
let clk1_fall_ff = abs(clk1_fall_charge) / swing / 1f
let clk1_rise_ff = abs(clk1_rise_charge) / swing / 1f
let clk2_fall_ff = abs(clk2_fall_charge) / swing / 1f
let clk2_rise_ff = abs(clk2_rise_charge) / swing / 1f
let clk1_load_ff = (clk1_fall_ff + clk1_rise_ff + abs(clk1_fall_ff - clk1_rise_ff)) / 2
let clk2_load_ff = (clk2_fall_ff + clk2_rise_ff + abs(clk2_fall_ff - clk2_rise_ff)) / 2
echo "clk1_fall_ff = $&clk1_fall_ff"
echo "clk1_rise_ff = $&clk1_rise_ff"
echo "clk2_fall_ff = $&clk2_fall_ff"
echo "clk2_rise_ff = $&clk2_rise_ff"
echo "clk1_load_ff = $&clk1_load_ff"
echo "clk2_load_ff = $&clk2_load_ff"
.endc
.end
