# Clock generator records on sky130A, with every delay counted in kit delay cells; the first also holds the switch
# control of the modulator
kit: sky130A
records:
  - name: clock_generator
    decode: true
  - name: clock_generator_long
    dead_cells: 5
    clk1_cells: 6
    order_cells: 1
    dacw_cells: 8
