* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
.param vdd=1.8
vpower vdd 0 {vdd}
vcommon vcm 0 0.7
ibias vdd ibias 5u
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
vclk1 clk1 0 {vdd}
vclk2 clk2 0 0
vreset rst 0 {vdd}
xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator
.control
set num_threads=1
op
let supply_ua = -i(vpower) / 1u
let first_cm = v(xdut.firstp)
let output_cm = v(xdut.preampp)
echo "supply_static_ua = $&supply_ua"
echo "first_stage_cm_v = $&first_cm"
echo "output_cm_v = $&output_cm"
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
noise v(xdut.preampp, xdut.preampn) vdiff dec 50 1k 10g
let output_uv = onoise_total / 1u
let input_uv = onoise_total / ac1.gain_low / 1u
echo "output_noise_uv = $&output_uv"
echo "noise_uv = $&input_uv"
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
let spot_10k = inoise_spectrum[50] / 1n
let spot_1meg = inoise_spectrum[150] / 1n
echo "density_10k_nv = $&spot_10k"
echo "density_1meg_nv = $&spot_1meg"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
