Comparator preamplifier noise and gain during CLK1
.param vdd=1.8

* Supplies and bias
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u

* Differential input around VCM
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* Hold CLK1 high so that both preamplifier stages are on
* RST is held high as well, because the SR latch otherwise sits at its metastable point in the operating point.
vclk1 clk1 0 {vdd}
vclk2 clk2 0 0
vreset rst 0 {vdd}

xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator

.control
set num_threads=1
* Operating point
op
let supply_ua = -i(vpower) / 1u
let first_cm = v(xdut.firstp)
let output_cm = v(xdut.preampp)
echo "supply_static_ua = $&supply_ua"
echo "first_stage_cm_v = $&first_cm"
echo "output_cm_v = $&output_cm"

* Gain and bandwidth
ac dec 50 1k 10g
let gain = db(v(xdut.preampp) - v(xdut.preampn))
let first_gain = db(v(xdut.firstp) - v(xdut.firstn))
meas ac gain_db find gain at=1k
meas ac first_stage_gain_db find first_gain at=1k
let corner_level = gain_db - 3
meas ac bandwidth_hz when gain=corner_level fall=1
let bandwidth_mhz = bandwidth_hz / 1meg
echo "bandwidth_mhz = $&bandwidth_mhz"
let gain_low = 10^(gain_db / 20)

* Integrate the output noise from 1 kHz to 10 GHz and refer it to the input by the low-frequency gain
noise v(xdut.preampp, xdut.preampn) vdiff dec 50 1k 10g
let output_uv = onoise_total / 1u
let input_uv = onoise_total / ac1.gain_low / 1u
echo "output_noise_uv = $&output_uv"
echo "noise_uv = $&input_uv"

* Integrate the squared gain for the noise bandwidth, with the trapezoid rule over the same points
setplot noise1
let frequency_hz = real(frequency)
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let count = length(frequency_hz)
let index = 1
let gain_area = 0
while index < count
  let width = frequency_hz[index] - frequency_hz[index - 1]
  let gain_area = gain_area + 0.5 * (gain_squared[index] + gain_squared[index - 1]) * width
  let index = index + 1
end
let enbw_mhz = gain_area / gain_squared[0] / 1meg
echo "enbw_mhz = $&enbw_mhz"

* Spot densities of the input-referred noise, 50 points per decade from 1 kHz
let spot_10k = inoise_spectrum[50] / 1n
let spot_1meg = inoise_spectrum[150] / 1n
echo "density_10k_nv = $&spot_10k"
echo "density_1meg_nv = $&spot_1meg"
.endc
.end
