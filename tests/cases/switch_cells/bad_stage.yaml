# A stage built on a switch record that the kit refuses
kit: sky130A
primitives: bad_sweep.yaml
stages:
  - name: st_no_finger
    input_switch: tg_lvt_n50_p50_l15_35_f4
    dac_switch: tg_lvt_n50_p50_l15_35_f4
    share_switch: tg_std_n100_p100_l15_15_f0
    leakage_switch: tg_std_n100_p100_l15_15_f0
    bottom_switch: tg_std_n100_p100_l15_15_f0
