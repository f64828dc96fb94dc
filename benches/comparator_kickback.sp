Comparator kickback onto the hold capacitors
.param vdd=1.8
.param period=97.65625n gap=1.5n edge=0.1n

* Supplies and bias
vpower vdd 0 {vdd}
ibias vdd ibias 5u

* Hold capacitors, precharged to VCM through the operating point
chold inp 0 21p
chold_bar inn 0 21p
.ic v(inp)=0.7 v(inn)=0.7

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
* Clock eight periods after the first CLK1 edge
* The 200 ps largest step moved kick_diff_uv by 0.05 % against a 5 ps one on the extracted comparator at tt
tran 5p 880n 0 200p

* Take the largest excursion of each input from VCM and of their difference
let positive = v(inp) - 0.7
let negative = v(inn) - 0.7
let difference = v(inp) - v(inn)
meas tran positive_high max positive
meas tran positive_low min positive
meas tran negative_high max negative
meas tran negative_low min negative
meas tran difference_high max difference
meas tran difference_low min difference
let kick_inp_uv = (abs(positive_high) + abs(positive_low) + abs(abs(positive_high) - abs(positive_low))) / 2 / 1u
let kick_inn_uv = (abs(negative_high) + abs(negative_low) + abs(abs(negative_high) - abs(negative_low))) / 2 / 1u
let kick_uv = (kick_inp_uv + kick_inn_uv + abs(kick_inp_uv - kick_inn_uv)) / 2
let kick_diff_uv = (abs(difference_high) + abs(difference_low) + abs(abs(difference_high) - abs(difference_low))) / 2 / 1u
echo "kick_inp_uv = $&kick_inp_uv"
echo "kick_inn_uv = $&kick_inn_uv"
echo "kick_uv = $&kick_uv"
echo "kick_diff_uv = $&kick_diff_uv"

* Net charge left on the inputs at the end of the last CLK2 half, as a voltage
meas tran positive_end find positive at=876n
meas tran difference_end find difference at=876n
let drift_uv = positive_end / 1u
let drift_diff_uv = difference_end / 1u
echo "drift_uv = $&drift_uv"
echo "drift_diff_uv = $&drift_diff_uv"
.endc
.end
