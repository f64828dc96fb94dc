# Parameter records refused by the sky130A rules (widths and lengths in um)
#
# Every record must raise ParameterError before any view is written, with each of its words in the message.

- id: switch_width_below_min
  type: TransmissionGate
  reason: nmos width 0.415 um is below the 0.42 um narrowest modelled width
  fields: {name: tg_narrow, nmos_width: 0.415, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_narrow, nmos_width, "0.415", "0.42 um"]

- id: switch_pmos_width_below_min
  type: TransmissionGate
  reason: pmos width 0.4 um is below the 0.42 um narrowest modelled width
  fields: {name: tg_narrow_p, nmos_width: 0.42, pmos_width: 0.4, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_narrow_p, pmos_width, "0.4 um", "0.42 um"]

- id: switch_width_off_grid
  type: TransmissionGate
  reason: 0.4225 um is off the 0.005 um manufacturing grid
  fields: {name: tg_off_grid, nmos_width: 0.4225, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_off_grid, nmos_width, "0.4225", "0.005 um"]

- id: switch_length_off_grid
  type: TransmissionGate
  reason: 0.152 um is off the 0.005 um manufacturing grid
  fields: {name: tg_length_grid, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.152, pmos_length: 0.15, fingers: 1}
  words: [tg_length_grid, nmos_length, "0.152", "0.005 um"]

- id: switch_unknown_flavour
  type: TransmissionGate
  reason: only standard and lvt flavours are drawn
  fields: {name: tg_hvt, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: hvt}
  words: [tg_hvt, flavour, hvt]

- id: switch_zero_fingers
  type: TransmissionGate
  reason: a switch needs at least one finger
  fields: {name: tg_no_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 0}
  words: [tg_no_fingers, fingers, "from 1 to 32"]

- id: switch_too_many_fingers
  type: TransmissionGate
  reason: more than 32 fingers are refused
  fields: {name: tg_many_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 33}
  words: [tg_many_fingers, fingers, "33"]

- id: switch_negative_length
  type: TransmissionGate
  reason: a gate length must be positive
  fields: {name: tg_negative, nmos_width: 0.42, pmos_width: 0.42, nmos_length: -0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_negative, nmos_length, positive]

- id: switch_nan_width
  type: TransmissionGate
  reason: NaN is not a width
  fields: {name: tg_nan, nmos_width: .nan, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_nan, nmos_width, nan]

- id: switch_infinite_width
  type: TransmissionGate
  reason: infinity is above the 100 um widest width
  fields: {name: tg_inf, nmos_width: .inf, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_inf, nmos_width, "100 um"]

- id: switch_width_as_string
  type: TransmissionGate
  reason: a width given as the string "1.0" is not a number
  fields: {name: tg_string, nmos_width: "1.0", pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_string, nmos_width, float, str]

- id: switch_fingers_as_float
  type: TransmissionGate
  reason: fingers must be an int, and 2.0 is a float
  fields: {name: tg_float_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 2.0}
  words: [tg_float_fingers, fingers, int, float]

- id: switch_width_as_bool
  type: TransmissionGate
  reason: a bool is not a width even though Python treats it as an int
  fields: {name: tg_bool, nmos_width: true, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_bool, nmos_width, bool]

- id: switch_fingers_as_bool
  type: TransmissionGate
  reason: a bool is not a finger count
  fields: {name: tg_bool_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: true}
  words: [tg_bool_fingers, fingers, bool]

- id: switch_flavour_as_int
  type: TransmissionGate
  reason: the flavour must be a string
  fields: {name: tg_int_flavour, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: 1}
  words: [tg_int_flavour, flavour, str]

- id: switch_lvt_pmos_too_short
  type: TransmissionGate
  reason: pfet_01v8_lvt has no model below 0.35 um
  fields: {name: tg_lvt_short, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: lvt}
  words: [tg_lvt_short, pmos_length, "0.35 um"]

- id: switch_length_below_min
  type: TransmissionGate
  reason: nfet_01v8 has no model below 0.15 um
  fields: {name: tg_short, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.145, pmos_length: 0.15, fingers: 1}
  words: [tg_short, nmos_length, "0.15 um"]

- id: switch_bad_name
  type: TransmissionGate
  reason: a cell name starts with a letter and holds only letters, digits and underscores
  fields: {name: tg-bad, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: ["cell name", "tg-bad"]

- id: switch_name_with_path
  type: TransmissionGate
  reason: a cell name must not climb out of the output folder
  fields: {name: ../tg_escape, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: ["cell name", "../tg_escape"]

- id: switch_name_leading_digit
  type: TransmissionGate
  reason: a cell name starts with a letter
  fields: {name: 1tg, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: ["cell name", "1tg"]

- id: mim_width_below_min
  type: MimCapacitor
  reason: 0.99 um is just below the 1.0 um capm.1 width
  fields: {name: mim_narrow, width: 0.99, length: 1.0}
  words: [mim_narrow, width, "0.99", "1 um"]

- id: mim_length_off_grid
  type: MimCapacitor
  reason: 2.001 um is off the 0.005 um manufacturing grid
  fields: {name: mim_off_grid, width: 2.0, length: 2.001}
  words: [mim_off_grid, length, "2.001", "0.005 um"]

- id: mim_negative_width
  type: MimCapacitor
  reason: a plate width must be positive
  fields: {name: mim_negative, width: -1.0, length: 1.0}
  words: [mim_negative, width, positive]

- id: mim_width_as_string
  type: MimCapacitor
  reason: a width given as a string is not a number
  fields: {name: mim_string, width: "2.0", length: 2.0}
  words: [mim_string, width, str]

- id: mim_length_as_bool
  type: MimCapacitor
  reason: a bool is not a length
  fields: {name: mim_bool, width: 2.0, length: true}
  words: [mim_bool, length, bool]

- id: mim_name_as_int
  type: MimCapacitor
  reason: the cell name must be a string
  fields: {name: 7, width: 2.0, length: 2.0}
  words: [name, str, int]

- id: switch_width_off_grid_by_1e-10
  type: TransmissionGate
  reason: 0.42 um + 1e-10 um is off the 0.005 um grid and must not be rounded to 0.42 um
  fields: {name: tg_hair, nmos_width: 0.4200000001, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [tg_hair, nmos_width, "0.4200000001", "0.005 um"]

- id: mim_length_off_grid_by_1e-10
  type: MimCapacitor
  reason: 2 um + 1e-10 um is off the 0.005 um grid and must not be rounded to 2 um
  fields: {name: mim_hair, width: 2.0, length: 2.0000000001}
  words: [mim_hair, length, "2.0000000001", "0.005 um"]

- id: switch_name_65_characters
  type: TransmissionGate
  reason: a cell name has at most 64 characters
  fields: {name: tg_xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}
  words: [cell name, "65 characters", "64"]

- id: array_width_quarter_off_grid
  type: CapArray
  reason: the straps and exits lie at a quarter of the unit width, and 10.01 um / 4 is off the 0.005 um grid
  fields: {name: cca_probe, unit_width: 10.01, unit_length: 10.0, rows: 2, groups: [{name: A, units: 4, bottom: BOT_A}, {name: B, units: 4, bottom: BOT_B}]}
  words: [cca_probe, unit_width, "10.01", "0.02 um", "0.005 um"]

- id: array_length_half_off_grid
  type: CapArray
  reason: the ring straps are centred on the unit length, and 10.005 um / 2 is off the 0.005 um grid
  fields: {name: cca_probe_length, unit_width: 10.0, unit_length: 10.005, rows: 2, groups: [{name: A, units: 4, bottom: BOT_A}, {name: B, units: 4, bottom: BOT_B}]}
  words: [cca_probe_length, unit_length, "10.005", "0.01 um", "0.005 um"]

- id: array_width_off_grid_by_1e-10
  type: CapArray
  reason: 10 um + 1e-10 um is off the 0.005 um grid and must not be rounded to 10 um
  fields: {name: cca_hair, unit_width: 10.0000000001, unit_length: 10.0, rows: 2, groups: [{name: A, units: 4, bottom: BOT_A}, {name: B, units: 4, bottom: BOT_B}]}
  words: [cca_hair, unit_width, "10.0000000001", "0.005 um"]

- id: array_bad_group_name
  type: CapArray
  reason: a group name starts with a letter and holds only letters, digits and underscores
  fields: {name: cca_bad_group, unit_width: 10.0, unit_length: 10.0, rows: 2, groups: [{name: A-1, units: 4, bottom: BOT_A}, {name: B, units: 4, bottom: BOT_B}]}
  words: [cca_bad_group, group name, A-1]

- id: array_group_name_65_characters
  type: CapArray
  reason: a group name has at most 64 characters
  fields: {name: cca_long_group, unit_width: 10.0, unit_length: 10.0, rows: 2, groups: [{name: GGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGGG, units: 4, bottom: BOT_A}, {name: B, units: 4, bottom: BOT_B}]}
  words: [cca_long_group, group name, "65 characters", "64"]

- id: array_three_singles_too_narrow
  type: CapArray
  reason: three single units need two met5 exits side by side in the centre column, which 4.36 um units leave no room for
  fields: {name: cca_narrow_singles, unit_width: 4.36, unit_length: 10.0, rows: 3, groups: [{name: S0, units: 1, bottom: B0}, {name: S1, units: 1, bottom: B1}, {name: S2, units: 1, bottom: B2}, {name: H, units: 6, bottom: BH}]}
  words: [cca_narrow_singles, unit_width, "4.38 um"]
