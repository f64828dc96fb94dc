# Clock generator records that must be refused before any view is written
#
# Each message must hold every word listed.

- id: dead_cells_zero
  reason: a non-overlap loop needs at least one delay cell
  fields: {name: cg_no_dead, dead_cells: 0}
  words: [cg_no_dead, dead_cells, "0", "1 to 32"]

- id: dead_cells_above_most
  reason: 33 delay cells is past the most of 32
  fields: {name: cg_long_dead, dead_cells: 33, clk1_cells: 35, dacw_cells: 34}
  words: [cg_long_dead, dead_cells, "33"]

- id: dead_cells_float
  reason: a count of cells is an integer
  fields: {name: cg_float_dead, dead_cells: 3.0}
  words: [cg_float_dead, dead_cells, int, float]

- id: dead_cells_bool
  reason: a bool is no count
  fields: {name: cg_bool_dead, dead_cells: true}
  words: [cg_bool_dead, dead_cells, int, bool]

- id: clk1_not_after_dead
  reason: CLK1 must wait for the old phase to fall, so its chain must be longer than the dead time's
  fields: {name: cg_clk1_early, dead_cells: 4, clk1_cells: 4}
  words: [cg_clk1_early, clk1_cells, dead_cells, "4"]

- id: dacw_not_after_dead
  reason: DACW taps the CLK1B chain past the CLK2 tap
  fields: {name: cg_dacw_early, dead_cells: 3, dacw_cells: 3}
  words: [cg_dacw_early, dacw_cells, "3"]

- id: order_cells_zero
  reason: PHIk must fall after DACW by at least one delay cell
  fields: {name: cg_no_order, order_cells: 0}
  words: [cg_no_order, order_cells, "0"]

- id: delay_cell_without_ss_model
  reason: dlygate4sd3_1 has a pfet that ngspice refuses at ss
  fields: {name: cg_dlygate, delay_cell: dlygate4sd3_1}
  words: [cg_dlygate, delay_cell, dlygate4sd3_1]

- id: delay_cell_unknown
  reason: an inverter is no delay cell of the list
  fields: {name: cg_inverter_delay, delay_cell: inv_1}
  words: [cg_inverter_delay, delay_cell, inv_1]

- id: phase_drive_three
  reason: the kit has no buf_3 or inv_3
  fields: {name: cg_drive_three, phase_drive: 3}
  words: [cg_drive_three, phase_drive, "3"]

- id: clock_drive_sixteen
  reason: the kit's inv_16 and buf_16 are left out of the drives
  fields: {name: cg_drive_sixteen, clock_drive: 16}
  words: [cg_drive_sixteen, clock_drive, "16"]

- id: utilization_above_most
  reason: 0.75 leaves the router too little room
  fields: {name: cg_dense, utilization: 0.75}
  words: [cg_dense, utilization, "0.75", "0.7"]

- id: utilization_below_least
  reason: 0.05 is below the least 0.1
  fields: {name: cg_sparse, utilization: 0.05}
  words: [cg_sparse, utilization, "0.05", "0.1"]

- id: name_with_dash
  reason: a cell name is a letter and then letters, digits or underscores
  fields: {name: clock-generator}
  words: [clock-generator, letter]

- id: reset_cells_zero
  reason: the hold-plate switches must close at least one delay cell after the phases clear
  fields: {name: cg_no_reset_wait, decode: true, reset_cells: 0}
  words: [cg_no_reset_wait, reset_cells, "0", "1 to 32"]

- id: reset_cells_above_most
  reason: 33 delay cells is past the most of 32
  fields: {name: cg_long_reset_wait, decode: true, reset_cells: 33}
  words: [cg_long_reset_wait, reset_cells, "33", "1 to 32"]

- id: move_cells_zero
  reason: a bottom-plate switch must close at least one delay cell after its share switch
  fields: {name: cg_no_move, decode: true, move_cells: 0}
  words: [cg_no_move, move_cells, "0", "1 to 32"]

- id: move_cells_above_most
  reason: 33 delay cells is past the most of 32
  fields: {name: cg_long_move, decode: true, move_cells: 33, reset_cells: 32}
  words: [cg_long_move, move_cells, "33", "1 to 32"]

- id: reset_cells_one_past_move
  reason: a first-share switch that RST reopens would close again before the bottom plate's delay has passed
  fields: {name: cg_short_reset, decode: true, reset_cells: 3, move_cells: 2}
  words: [cg_short_reset, reset_cells, "3", move_cells, "2"]

- id: control_drive_eight
  reason: a complement buffer of twice 8 is not among the kit cells that the generator places
  fields: {name: cg_control_eight, decode: true, control_drive: 8}
  words: [cg_control_eight, control_drive, "8", "twice the drive"]

- id: control_drive_zero
  reason: the least drive is 1
  fields: {name: cg_control_zero, decode: true, control_drive: 0}
  words: [cg_control_zero, control_drive, "0"]

- id: control_drive_sixteen
  reason: the most control drive is 4
  fields: {name: cg_control_sixteen, decode: true, control_drive: 16}
  words: [cg_control_sixteen, control_drive, "16"]

- id: zero_drive_zero
  reason: the least drive is 1
  fields: {name: cg_zero_none, decode: true, zero_drive: 0}
  words: [cg_zero_none, zero_drive, "0"]

- id: zero_drive_sixteen
  reason: the most drive is 8
  fields: {name: cg_zero_sixteen, decode: true, zero_drive: 16}
  words: [cg_zero_sixteen, zero_drive, "16"]

- id: reset_cells_float
  reason: a count of cells is an integer
  fields: {name: cg_float_reset, decode: true, reset_cells: 6.0}
  words: [cg_float_reset, reset_cells, int, float]

- id: decode_int
  reason: decode is a bool, and 1 is an int
  fields: {name: cg_int_decode, decode: 1}
  words: [cg_int_decode, decode, bool, int]
