# Parameter records refused by the sky130A rules (widths and lengths in um)
#
# Every record must raise ParameterError before any view is written.

- id: switch_width_below_min
  type: TransmissionGate
  reason: nmos width 0.415 um is below the 0.42 um narrowest modelled width
  fields: {name: tg_narrow, nmos_width: 0.415, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_pmos_width_below_min
  type: TransmissionGate
  reason: pmos width 0.4 um is below the 0.42 um narrowest modelled width
  fields: {name: tg_narrow_p, nmos_width: 0.42, pmos_width: 0.4, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_width_off_grid
  type: TransmissionGate
  reason: 0.4225 um is off the 0.005 um manufacturing grid
  fields: {name: tg_off_grid, nmos_width: 0.4225, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_length_off_grid
  type: TransmissionGate
  reason: 0.152 um is off the 0.005 um manufacturing grid
  fields: {name: tg_length_grid, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.152, pmos_length: 0.15, fingers: 1}

- id: switch_unknown_flavour
  type: TransmissionGate
  reason: only standard and lvt flavours are drawn
  fields: {name: tg_hvt, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: hvt}

- id: switch_zero_fingers
  type: TransmissionGate
  reason: a switch needs at least one finger
  fields: {name: tg_no_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 0}

- id: switch_too_many_fingers
  type: TransmissionGate
  reason: more than 32 fingers are refused
  fields: {name: tg_many_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 33}

- id: switch_negative_length
  type: TransmissionGate
  reason: a gate length must be positive
  fields: {name: tg_negative, nmos_width: 0.42, pmos_width: 0.42, nmos_length: -0.15, pmos_length: 0.15, fingers: 1}

- id: switch_nan_width
  type: TransmissionGate
  reason: NaN is not a width
  fields: {name: tg_nan, nmos_width: .nan, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_infinite_width
  type: TransmissionGate
  reason: infinity is above the 100 um widest width
  fields: {name: tg_inf, nmos_width: .inf, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_width_as_string
  type: TransmissionGate
  reason: a width given as the string "1.0" is not a number
  fields: {name: tg_string, nmos_width: "1.0", pmos_width: 1.0, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_fingers_as_float
  type: TransmissionGate
  reason: fingers must be an int, and 2.0 is a float
  fields: {name: tg_float_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 2.0}

- id: switch_width_as_bool
  type: TransmissionGate
  reason: a bool is not a width even though Python treats it as an int
  fields: {name: tg_bool, nmos_width: true, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_fingers_as_bool
  type: TransmissionGate
  reason: a bool is not a finger count
  fields: {name: tg_bool_fingers, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: true}

- id: switch_flavour_as_int
  type: TransmissionGate
  reason: the flavour must be a string
  fields: {name: tg_int_flavour, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: 1}

- id: switch_lvt_pmos_too_short
  type: TransmissionGate
  reason: pfet_01v8_lvt has no model below 0.35 um
  fields: {name: tg_lvt_short, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1, flavour: lvt}

- id: switch_length_below_min
  type: TransmissionGate
  reason: nfet_01v8 has no model below 0.15 um
  fields: {name: tg_short, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.145, pmos_length: 0.15, fingers: 1}

- id: switch_bad_name
  type: TransmissionGate
  reason: a cell name starts with a letter and holds only letters, digits and underscores
  fields: {name: tg-bad, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_name_with_path
  type: TransmissionGate
  reason: a cell name must not climb out of the output folder
  fields: {name: ../tg_escape, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: switch_name_leading_digit
  type: TransmissionGate
  reason: a cell name starts with a letter
  fields: {name: 1tg, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}

- id: mim_width_below_min
  type: MimCapacitor
  reason: 0.99 um is just below the 1.0 um capm.1 width
  fields: {name: mim_narrow, width: 0.99, length: 1.0}

- id: mim_length_off_grid
  type: MimCapacitor
  reason: 2.001 um is off the 0.005 um manufacturing grid
  fields: {name: mim_off_grid, width: 2.0, length: 2.001}

- id: mim_negative_width
  type: MimCapacitor
  reason: a plate width must be positive
  fields: {name: mim_negative, width: -1.0, length: 1.0}

- id: mim_width_as_string
  type: MimCapacitor
  reason: a width given as a string is not a number
  fields: {name: mim_string, width: "2.0", length: 2.0}

- id: mim_length_as_bool
  type: MimCapacitor
  reason: a bool is not a length
  fields: {name: mim_bool, width: 2.0, length: true}

- id: mim_name_as_int
  type: MimCapacitor
  reason: the cell name must be a string
  fields: {name: 7, width: 2.0, length: 2.0}
