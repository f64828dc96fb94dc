# Modulator on sky130A: operating point, design values, and the specification's limits repeated for the benches
kit: sky130A

operating_point:
  fs_hz: 10240000.0
  osr: 256
  band_hz: 20000
  vdd: 1.8
  vdd_stretch: [1.62, 1.98]
  vcm: 0.7
  vr: 0.5
  input_swing: 0.4
  ibias_a: 5.0e-6

design:
  unit_width_um: 10.0
  unit_length_um: 10.0
  c_s_f: 209.0e-15
  gamma: 100
  zeta: 0.5
  units_h1: 100
  units_h2: 100
  units_h2z: 100
  feedback_width_um: 1.0
  feedback_length_um: 1.0
  beta: 0.0175  # the plan's value; the laid-out C_FB node gives about 0.029 or more
  comparator_noise_vrms: 90.0e-6
  settling_target: 1.0e-4
  input_switch: tg_lvt_n50_p50_l15_35_f4
  dac_switch: tg_lvt_n50_p50_l15_35_f4
  share_switch: tg_std_n100_p100_l15_15_f1
  join_switch: tg_lvt_n200_p200_l15_35_f4
  feedback_switch: tg_std_n42_p42_l15_15_f1

limits:
  sndr_peak_db: 70
  sndr_mismatch_db: 70
  mismatch_samples: 30
  settling_error: 1.0e-3
  supply_current_ua: 100
  area_um2: 200000
  model_bitstream_mismatches: 0
  cap_ratio_pct: 0.5
  sndr_supply_db: 65
  dynamic_range_db: 80

corners:
  - {name: tt, process: tt, vdd: 1.8, temp: 27}
  - {name: ss_cold, process: ss, vdd: 1.8, temp: -40, passives: high}
  - {name: ff_hot, process: ff, vdd: 1.8, temp: 85, passives: low}
