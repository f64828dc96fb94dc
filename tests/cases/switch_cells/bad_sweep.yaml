# A primitives sweep whose share switch has no finger, which the stage must refuse
kit: sky130A
switches:
  - {name: tg_lvt_n50_p50_l15_35_f4, nmos_width: 0.5, pmos_width: 0.5, nmos_length: 0.15, pmos_length: 0.35, fingers: 4, flavour: lvt}
  - {name: tg_std_n100_p100_l15_15_f0, nmos_width: 1.0, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.15, fingers: 0, flavour: standard}
