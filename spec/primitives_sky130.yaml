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

# Common-centroid arrays; unit width and length in um, and the first group is the reference of the ratios
arrays:
  - name: cca_a4_b4
    unit_width: 10.0
    unit_length: 10.0
    rows: 2
    groups:
      - {name: A, units: 4, bottom: BOT_A}
      - {name: B, units: 4, bottom: BOT_B}
  - name: cca_a2_b8
    unit_width: 10.0
    unit_length: 10.0
    rows: 2
    groups:
      - {name: A, units: 2, bottom: BOT_A}
      - {name: B, units: 8, bottom: BOT_B}
  - name: cca_a2_b16_c16
    unit_width: 10.0
    unit_length: 10.0
    rows: 2
    groups:
      - {name: A, units: 2, bottom: BOT}
      - {name: B, units: 16, bottom: BOT}
      - {name: C, units: 16, bottom: BOT}
  - name: cca_modulator_side
    unit_width: 10.0
    unit_length: 10.0
    rows: 10
    groups:
      - {name: CS0, units: 1, bottom: BOT_CS0}
      - {name: CS1, units: 1, bottom: BOT_CS1}
      - {name: CS2, units: 1, bottom: BOT_CS2}
      - {name: CS3, units: 1, bottom: BOT_CS3}
      - {name: H1, units: 100, bottom: BOT_H}
      - {name: H2, units: 100, bottom: BOT_H}
      - {name: H2Z, units: 100, bottom: BOT_H}
  - name: cca_w730_l1010_a2_b4
    unit_width: 7.3
    unit_length: 10.1
    rows: 2
    groups:
      - {name: A, units: 2, bottom: BOT_A}
      - {name: B, units: 4, bottom: BOT_B}
  - name: cca_w520_l1020_a3_b6_c6
    unit_width: 5.2
    unit_length: 10.2
    rows: 3
    groups:
      - {name: A, units: 3, bottom: BOT_A}
      - {name: B, units: 6, bottom: BOT_B}
      - {name: C, units: 6, bottom: BOT_C}
  - name: cca_w1230_l1030_s0_s1_h6
    unit_width: 12.3
    unit_length: 10.3
    rows: 3
    groups:
      - {name: S0, units: 1, bottom: BOT_S0}
      - {name: S1, units: 1, bottom: BOT_S1}
      - {name: H, units: 6, bottom: BOT_H}
  - name: cca_w400_l430_a2_b4
    unit_width: 4.0
    unit_length: 4.3
    rows: 2
    groups:
      - {name: A, units: 2, bottom: BOT_A}
      - {name: B, units: 4, bottom: BOT_B}
  - name: cca_w3000_l2210_a2_b4
    unit_width: 30.0
    unit_length: 22.1
    rows: 2
    groups:
      - {name: A, units: 2, bottom: BOT_A}
      - {name: B, units: 4, bottom: BOT_B}
  - name: cca_w610_l3000_a4_b2
    unit_width: 6.1
    unit_length: 30.0
    rows: 2
    groups:
      - {name: A, units: 4, bottom: BOT_A}
      - {name: B, units: 2, bottom: BOT_B}
  - name: cca_w438_l1170_s0_s1_s2_h6
    unit_width: 4.38
    unit_length: 11.7
    rows: 3
    groups:
      - {name: S0, units: 1, bottom: BOT_S0}
      - {name: S1, units: 1, bottom: BOT_S1}
      - {name: S2, units: 1, bottom: BOT_S2}
      - {name: H, units: 6, bottom: BOT_H}

# Tap rings around an inner_width x inner_height region; spacing and width in um
guard_rings:
  - {name: gr_ptap_5x5_s50_w50, kind: ptap, inner_width: 5.0, inner_height: 5.0, spacing: 0.5, width: 0.5}
  - {name: gr_ptap_20x10_s100_w100, kind: ptap, inner_width: 20.0, inner_height: 10.0, spacing: 1.0, width: 1.0}
  - {name: gr_ptap_2x2_s27_w23, kind: ptap, inner_width: 2.0, inner_height: 2.0, spacing: 0.27, width: 0.23}
  - {name: gr_ntap_5x5_s50_w50, kind: ntap, inner_width: 5.0, inner_height: 5.0, spacing: 0.5, width: 0.5}
  - {name: gr_ntap_12x12_s50_w80, kind: ntap, inner_width: 12.0, inner_height: 12.0, spacing: 0.5, width: 0.8}
  - {name: gr_ntap_2x3_s27_w48, kind: ntap, inner_width: 2.0, inner_height: 3.0, spacing: 0.27, width: 0.48}

# Single devices; width per finger and length in um
transistors:
  - {name: mos_n_w42_l15_f1, device: nfet_01v8, width: 0.42, length: 0.15, fingers: 1}
  - {name: mos_n_w100_l15_f2, device: nfet_01v8, width: 1.0, length: 0.15, fingers: 2}
  - {name: mos_n_w200_l50_f4, device: nfet_01v8, width: 2.0, length: 0.5, fingers: 4}
  - {name: mos_p_w42_l15_f1, device: pfet_01v8, width: 0.42, length: 0.15, fingers: 1}
  - {name: mos_p_w100_l15_f2, device: pfet_01v8, width: 1.0, length: 0.15, fingers: 2}
  - {name: mos_p_w200_l50_f4, device: pfet_01v8, width: 2.0, length: 0.5, fingers: 4}
  - {name: mos_nlvt_w42_l15_f1, device: nfet_01v8_lvt, width: 0.42, length: 0.15, fingers: 1}
  - {name: mos_nlvt_w100_l15_f2, device: nfet_01v8_lvt, width: 1.0, length: 0.15, fingers: 2}
  - {name: mos_nlvt_w500_l100_f4, device: nfet_01v8_lvt, width: 5.0, length: 1.0, fingers: 4}
  - {name: mos_plvt_w42_l35_f1, device: pfet_01v8_lvt, width: 0.42, length: 0.35, fingers: 1}
  - {name: mos_plvt_w100_l35_f2, device: pfet_01v8_lvt, width: 1.0, length: 0.35, fingers: 2}
  - {name: mos_plvt_w500_l100_f4, device: pfet_01v8_lvt, width: 5.0, length: 1.0, fingers: 4}

# Common-centroid pairs; fingers per side, each in a guard ring on its body net
diff_pairs:
  - {name: dp_plvt_w500_l50_f4, device: pfet_01v8_lvt, width: 5.0, length: 0.5, fingers: 4, guard: true}
  - {name: dp_n_w100_l15_f2, device: nfet_01v8, width: 1.0, length: 0.15, fingers: 2, guard: true}
  - {name: dp_n_w42_l15_f4, device: nfet_01v8, width: 0.42, length: 0.15, fingers: 4, guard: true}
  - {name: dp_p_w200_l35_f2, device: pfet_01v8, width: 2.0, length: 0.35, fingers: 2, guard: true}

# Mirrors named by their ratios; output fingers are whole multiples of the reference's, each in a guard ring on RAIL
mirrors:
  - {name: cm_n_w100_l50_1_1, device: nfet_01v8, unit_width: 1.0, length: 0.5, reference_fingers: 4, output_fingers: [4], guard: true}
  - {name: cm_n_w100_l50_1_2_4, device: nfet_01v8, unit_width: 1.0, length: 0.5, reference_fingers: 2, output_fingers: [4, 8], guard: true}
  - {name: cm_p_w100_l50_1_4, device: pfet_01v8, unit_width: 1.0, length: 0.5, reference_fingers: 2, output_fingers: [8], guard: true}
  - {name: cm_plvt_w42_l35_1_1, device: pfet_01v8_lvt, unit_width: 0.42, length: 0.35, reference_fingers: 2, output_fingers: [2], guard: true}
