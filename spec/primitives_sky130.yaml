# Primitive sweep on sky130A; widths and lengths in um, widths per finger
kit: sky130A

switches:
  - {name: tg_std_n42_p42_l15_15_f1, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: standard}
  - {name: tg_std_n100_p100_l15_35_f2, nmos_width: 1.0, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 2, flavour: standard}
  - {name: tg_std_n50_p100_l15_35_f4, nmos_width: 0.5, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 4, flavour: standard}
  - {name: tg_std_n1000_p1000_l35_35_f1, nmos_width: 10.0, pmos_width: 10.0, nmos_length: 0.35, pmos_length: 0.35, fingers: 1, flavour: standard}
  - {name: tg_std_n420_p840_l15_15_f4, nmos_width: 4.2, pmos_width: 8.4, nmos_length: 0.15, pmos_length: 0.15, fingers: 4, flavour: standard}
  - {name: tg_lvt_n42_p42_l15_35_f1, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.35, fingers: 1, flavour: lvt}
  - {name: tg_lvt_n50_p50_l15_35_f4, nmos_width: 0.5, pmos_width: 0.5, nmos_length: 0.15, pmos_length: 0.35, fingers: 4, flavour: lvt}
  - {name: tg_lvt_n200_p400_l35_35_f2, nmos_width: 2.0, pmos_width: 4.0, nmos_length: 0.35, pmos_length: 0.35, fingers: 2, flavour: lvt}
  - {name: tg_lvt_n1000_p1000_l15_35_f4, nmos_width: 10.0, pmos_width: 10.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 4, flavour: lvt}
  - {name: tg_std_n100_p100_l15_35_f1, nmos_width: 1.0, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 1, flavour: standard}
  - {name: tg_lvt_n100_p100_l15_35_f1, nmos_width: 1.0, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 1, flavour: lvt}
  - {name: tg_std_n100_p100_l15_15_f1, nmos_width: 1.0, pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: standard}
  - {name: tg_lvt_n200_p200_l15_35_f4, nmos_width: 2.0, pmos_width: 2.0, nmos_length: 0.15, pmos_length: 0.35, fingers: 4, flavour: lvt}

capacitors:
  - {name: mim_w1_l1, width: 1.0, length: 1.0}
  - {name: mim_w2_l2, width: 2.0, length: 2.0}
  - {name: mim_w10_l10, width: 10.0, length: 10.0}
  - {name: mim_w5_l20, width: 5.0, length: 20.0}
  - {name: mim_w30_l30, width: 30.0, length: 30.0}
