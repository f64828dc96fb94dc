Charge sharing through one transmission gate
.param vdd=1.8

* Resolve 1e-6 of the step. Gear integration is used because trapezoidal steps can ring at that level.
.options reltol=1e-6 vntol=1e-9 abstol=1e-16 chgtol=1e-20 method=gear

* Supplies, gate drive and common mode
vpower vdd 0 {vdd}
venable en 0 {vdd}
venable_bar enb 0 0
vcommon vcm 0 0.7

* C_S with one unit of C_H
xsample_h1 cs_h1 vcm mim_w10_l10
vsense_s_h1 cs_h1 sa_h1 0
xswitch_h1 sa_h1 sb_h1 en enb vdd 0 tg_std_n100_p100_l15_35_f1
vsense_h_h1 sb_h1 ch_h1 0
xhold_h1 ch_h1 vcm mim_w30_l30

* C_S with eleven units of C_H in parallel
xsample_h11 cs_h11 vcm mim_w10_l10
vsense_s_h11 cs_h11 sa_h11 0
xswitch_h11 sa_h11 sb_h11 en enb vdd 0 tg_std_n100_p100_l15_35_f1
vsense_h_h11 sb_h11 ch_h11 0
xhold_h11_1 ch_h11 vcm mim_w30_l30
xhold_h11_2 ch_h11 vcm mim_w30_l30
xhold_h11_3 ch_h11 vcm mim_w30_l30
xhold_h11_4 ch_h11 vcm mim_w30_l30
xhold_h11_5 ch_h11 vcm mim_w30_l30
xhold_h11_6 ch_h11 vcm mim_w30_l30
xhold_h11_7 ch_h11 vcm mim_w30_l30
xhold_h11_8 ch_h11 vcm mim_w30_l30
xhold_h11_9 ch_h11 vcm mim_w30_l30
xhold_h11_10 ch_h11 vcm mim_w30_l30
xhold_h11_11 ch_h11 vcm mim_w30_l30

* Probe instance of the same switch for R_on
vprobe_node pb 0 0.7
vprobe_step pa pb 1m
xprobe pa pb en enb vdd 0 tg_std_n100_p100_l15_35_f1

* Preset half a volt across the closed switch
* The transient runs without uic, so its operating point holds the plates at these values with the switch on.
.ic v(cs_h1)=1.2 v(ch_h1)=0.7 v(cs_h11)=1.2 v(ch_h11)=0.7

.control
* Measure the switch at the common mode
op
let ron = -1m / i(vprobe_step)
set ron_common = $&ron
let ron_kohm = ron / 1k
echo "ron_kohm_vcm = $&ron_kohm"

* Share the charge
tran 1p 40n 0 2p

foreach pair h1 h11
  * Take each capacitance from the charge through its sense source
  meas tran sample_start_$pair find v(cs_$pair) at=0
  meas tran sample_end_$pair find v(cs_$pair) at=40n
  meas tran hold_start_$pair find v(ch_$pair) at=0
  meas tran hold_end_$pair find v(ch_$pair) at=40n
  meas tran charge_s_$pair integ i(vsense_s_$pair) from=0 to=40n
  meas tran charge_h_$pair integ i(vsense_h_$pair) from=0 to=40n
  let sample_c_$pair = charge_s_$pair / (sample_start_$pair - sample_end_$pair)
  let hold_c_$pair = charge_h_$pair / (hold_end_$pair - hold_start_$pair)

  * Find the times to e^-1, e^-3, e^-6 and 1e-6 of the step
  let difference_$pair = v(cs_$pair) - v(ch_$pair)
  let step = sample_start_$pair - hold_start_$pair
  let level = step * exp(-1)
  meas tran time_e1_$pair when difference_$pair=$&level fall=1
  let level = step * exp(-3)
  meas tran time_e3_$pair when difference_$pair=$&level fall=1
  let level = step * exp(-6)
  meas tran time_e6_$pair when difference_$pair=$&level fall=1
  let level = step * 1e-6
  meas tran time_ppm_$pair when difference_$pair=$&level fall=1
end

* The transient results stay in plot tran1 while each op below opens a plot of its own.
foreach pair h1 h11
  * Measure the switch again at the settled voltage
  let node = tran1.hold_end_$pair
  set settled = $&node
  alter vprobe_node dc = $settled
  op
  let ron_settled = -1m / i(vprobe_step)

  * Compare the measured time constants with both forms
  let cs = tran1.sample_c_$pair
  let ch = tran1.hold_c_$pair
  let tau_measured = (tran1.time_e6_$pair - tran1.time_e3_$pair) / 3
  let tau_e6 = tran1.time_e6_$pair / 6
  let tau_series = $ron_common * cs * ch / (cs + ch)
  let tau_series_settled = ron_settled * cs * ch / (cs + ch)
  let tau_paper = $ron_common * (cs + ch)

  let cs_ff = cs / 1f
  let ch_ff = ch / 1f
  let ron_kohm = ron_settled / 1k
  let tau_measured_ns = tau_measured / 1n
  let tau_e6_ns = tau_e6 / 1n
  let tau_series_ns = tau_series / 1n
  let tau_series_settled_ns = tau_series_settled / 1n
  let tau_paper_ns = tau_paper / 1n
  echo "cs_ff_$pair = $&cs_ff"
  echo "ch_ff_$pair = $&ch_ff"
  echo "settled_v_$pair = $settled"
  echo "ron_kohm_settled_$pair = $&ron_kohm"
  echo "tau_measured_ns_$pair = $&tau_measured_ns"
  echo "tau_e6_ns_$pair = $&tau_e6_ns"
  echo "tau_series_ns_$pair = $&tau_series_ns"
  echo "tau_series_settled_ns_$pair = $&tau_series_settled_ns"
  echo "tau_paper_ns_$pair = $&tau_paper_ns"
end
.endc
.end
