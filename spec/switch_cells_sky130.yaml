# Switch cells of the modulator on sky130A; every switch and capacitor names a cell of the primitives sweep
kit: sky130A
primitives: primitives_sky130.yaml
stages:
  - name: sampling_stage
    input_switch: tg_lvt_n50_p50_l15_35_f4
    dac_switch: tg_lvt_n50_p50_l15_35_f4
    share_switch: tg_lvt_n100_p100_l15_35_f1
    leakage_switch: tg_std_n100_p100_l15_15_f1
    bottom_switch: tg_std_n100_p100_l15_15_f1
feedback:
  - name: feedback_cell
    capacitor: mim_w1_l1
    precharge_switch: tg_std_n42_p42_l15_15_f1
    share_switch: tg_lvt_n42_p42_l15_35_f1
    leakage_switch: tg_std_n42_p42_l15_15_f1
resets:
  - name: reset_cell
    reset_switch: tg_std_n100_p100_l15_15_f1
    zero_switch: tg_lvt_n200_p200_l15_35_f4
