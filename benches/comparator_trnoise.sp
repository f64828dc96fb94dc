Comparator trnoise sizing against the preamplifier .noise
.param vdd=1.8
.param trnoise_sigma=0 trnoise_step=0

* Supplies and bias
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u

* Differential input: an AC source for .noise in series with the transient noise source
* The source is trrandom's Gaussian, which the run's seed repeats, because trnoise draws new values in every run.
* Both give the one-sided density sigma^2 * 2 * step far below 1 / step.
vdiff diff noise_node dc 0 ac 1
vnoise noise_node 0 dc 0 trrandom(2 {trnoise_step} 0 {trnoise_sigma} 0)
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* Hold CLK1 high so that both preamplifier stages are on
* RST is held high as well, because the SR latch otherwise sits at its metastable point.
vclk1 clk1 0 {vdd}
vclk2 clk2 0 0
vreset rst 0 {vdd}

xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator

.control
set num_threads=1
* Integrate the output noise and the squared gain from 1 kHz to 10 GHz
noise v(xdut.preampp, xdut.preampn) vdiff dec 50 1k 10g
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
let gain_low = sqrt(gain_squared[0])
let output_full = noise2.onoise_total
let enbw_mhz = gain_area / gain_squared[0] / 1meg
let input_full_uv = output_full / gain_low / 1u
echo "enbw_mhz = $&enbw_mhz"
echo "noise_uv = $&input_full_uv"

* Size the white source, whose one-sided density is sigma^2 * 2 * step below 1 / (2 * step)
let density = output_full^2 / gain_area
let step = 0.5n
let sigma = sqrt(density / (2 * step))
let sigma_uv = sigma / 1u
let density_nv = sqrt(density) / 1n
let source_band_mhz = 1 / (2 * step) / 1meg
echo "trnoise_density_nv = $&density_nv"
echo "trnoise_sigma_uv = $&sigma_uv"
echo "trnoise_band_mhz = $&source_band_mhz"
set sigma_value = "$&sigma"
set step_value = "$&step"

* Integrate the .noise output over the comparison band
noise v(xdut.preampp, xdut.preampn) vdiff dec 50 100k 200meg
let band_noise = noise4.onoise_total
let band_noise_uv = band_noise / 1u
echo "noise_band_output_uv = $&band_noise_uv"
set band_noise_value = "$&band_noise"

* Run the same preamplifier with the noise source, which is off until here
* Record 2^15 points after 0.5 us, so that the FFT needs no padding
alterparam trnoise_sigma = $sigma_value
alterparam trnoise_step = $step_value
reset
tran 0.5n 16.8835u 0.5u
linearize v(xdut.preampp) v(xdut.preampn)
let output = v(xdut.preampp) - v(xdut.preampn)
let output = output - mean(output)
let variance = mean(output^2)
set variance_value = "$&variance"

* Keep the share of the output power that lies in the band
set specwindow = none
fft output
let power = mag(output)^2
let inside = (frequency ge 100k) and (frequency le 200meg)
let above_dc = frequency gt 0
let share = mean(power * inside) / mean(power * above_dc)
let transient_band = sqrt($variance_value * share)
let transient_band_uv = transient_band / 1u
let agreement_db = 20 * log10(transient_band / $band_noise_value)
echo "trnoise_band_output_uv = $&transient_band_uv"
echo "trnoise_agreement_db = $&agreement_db"
.endc
.end
