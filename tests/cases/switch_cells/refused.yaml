# Switch-cell files that must be refused before any view is written
#
# Each entry replaces the named top-level keys of spec/switch_cells_sky130.yaml (the primitives path is made
# absolute by the test); the message must hold every word listed.

- id: unknown_field
  reason: a field that no record has
  change: {stages: [{name: st_extra, input_switch: tg_lvt_n50_p50_l15_35_f4, dac_switch: tg_lvt_n50_p50_l15_35_f4, share_switch: tg_std_n100_p100_l15_15_f1, leakage_switch: tg_std_n100_p100_l15_15_f1, bottom_switch: tg_std_n100_p100_l15_15_f1, boost_switch: tg_std_n100_p100_l15_15_f1}]}
  words: [st_extra, unknown, boost_switch]

- id: missing_field
  reason: a stage without its bottom-to-VCM switch
  change: {stages: [{name: st_short, input_switch: tg_lvt_n50_p50_l15_35_f4, dac_switch: tg_lvt_n50_p50_l15_35_f4, share_switch: tg_std_n100_p100_l15_15_f1, leakage_switch: tg_std_n100_p100_l15_15_f1}]}
  words: [st_short, lacks, bottom_switch]

- id: unknown_switch
  reason: a switch that the primitives sweep does not hold
  change: {resets: [{name: rs_unknown, reset_switch: tg_std_n100_p100_l15_15_f1, zero_switch: tg_lvt_n999_p999_l15_35_f4}]}
  words: [rs_unknown, zero_switch, tg_lvt_n999_p999_l15_35_f4, lacks]

- id: name_used_twice
  reason: two records of one cell name
  change: {resets: [{name: feedback_cell, reset_switch: tg_std_n100_p100_l15_15_f1, zero_switch: tg_lvt_n200_p200_l15_35_f4}]}
  words: [feedback_cell, twice]

- id: capacitor_as_switch
  reason: a capacitor named where a switch belongs
  change: {resets: [{name: rs_capacitor, reset_switch: mim_w1_l1, zero_switch: tg_lvt_n200_p200_l15_35_f4}]}
  words: [rs_capacitor, reset_switch, TransmissionGate, MimCapacitor]

- id: unknown_section
  reason: a section that the file format does not have
  change: {boosters: []}
  words: [boosters]

- id: no_records
  reason: a file with sections but no record
  change: {stages: [], feedback: [], resets: []}
  words: [no record]

- id: section_not_a_list
  reason: a section given as a mapping
  change: {stages: {name: sampling_stage}}
  words: [stages, list]

- id: bad_cell_name
  reason: a cell name that is no SPICE name
  change: {resets: [{name: 9reset, reset_switch: tg_std_n100_p100_l15_15_f1, zero_switch: tg_lvt_n200_p200_l15_35_f4}]}
  words: [9reset, letter]

- id: wrong_kit
  reason: a kit that is not installed
  change: {kit: nokit}
  words: [nokit]
