Comparator decision time for a 10 uV input
.param vdd=1.8
.param period=97.65625n gap=1.5n edge=0.1n

* Supplies and bias
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u

* Input of +10 uV, -10 uV, +10 uV and -10 uV for the four decisions after RST
* Each step is taken a quarter period after a decision, so the preamplifier has 1.25 periods to settle.
vdiff diff 0 pwl(0 10u 122.07n 10u 122.17n -10u 219.73n -10u 219.83n 10u 317.38n 10u 317.48n -10u)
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
tran 5p 500n

* Check the reset state
meas tran reset_y find v(y) at=45n
meas tran reset_yb find v(yb) at=45n
meas tran supply find v(vdd) at=45n

* Time each decision from the 50 % point of the falling CLK1 edge
* Each probe is the rise of its output since just before the edge, forced past VDD/2 at the end of the half period.
* A missing transition then reads as about 47 ns instead of voiding the run.
let half = supply / 2
meas tran before_1 find v(y) at=97n
meas tran before_2 find v(yb) at=195n
meas tran before_3 find v(y) at=292n
meas tran before_4 find v(yb) at=390n
let probe_1 = v(y) - before_1 + 2 * supply * (time gt 145n)
let probe_2 = v(yb) - before_2 + 2 * supply * (time gt 242n)
let probe_3 = v(y) - before_3 + 2 * supply * (time gt 340n)
let probe_4 = v(yb) - before_4 + 2 * supply * (time gt 437n)
meas tran cross_1 when probe_1=$&half rise=1 td=97.65625n
meas tran cross_2 when probe_2=$&half rise=1 td=195.3125n
meas tran cross_3 when probe_3=$&half rise=1 td=292.96875n
meas tran cross_4 when probe_4=$&half rise=1 td=390.625n
let decision_1_ns = (cross_1 - 97.70625n) / 1n
let decision_2_ns = (cross_2 - 195.3625n) / 1n
let decision_3_ns = (cross_3 - 293.01875n) / 1n
let decision_4_ns = (cross_4 - 390.675n) / 1n
echo "decision_1_ns = $&decision_1_ns"
echo "decision_2_ns = $&decision_2_ns"
echo "decision_3_ns = $&decision_3_ns"
echo "decision_4_ns = $&decision_4_ns"
let later_positive = (decision_1_ns + decision_3_ns + abs(decision_1_ns - decision_3_ns)) / 2
let later_negative = (decision_2_ns + decision_4_ns + abs(decision_2_ns - decision_4_ns)) / 2
echo "decision_positive_ns = $&later_positive"
echo "decision_negative_ns = $&later_negative"

* Read Y just before the next CLK1 rises, 1 for a right decision
meas tran state_1 find v(y) at=145n
meas tran state_2 find v(y) at=242n
meas tran state_3 find v(y) at=340n
meas tran state_4 find v(y) at=437n
let right_1 = state_1 gt half
let right_2 = state_2 lt half
let right_3 = state_3 gt half
let right_4 = state_4 lt half
let right_positive = right_1 and right_3
let right_negative = right_2 and right_4
let reset_right = (reset_y lt 0.1) and (reset_yb gt supply - 0.1)
echo "right_positive = $&right_positive"
echo "right_negative = $&right_negative"
echo "reset_right = $&reset_right"
.endc
.end
