# Clock generator on the extracted layout

The figures below come from `signoff run signoff/modulator_sky130.toml` in the clean-clone CI run of commit c17dd1a, with the layouts that `make views` built from that commit. Each run extracts the placed and routed cell with Magic and runs `python -m gossamer_charge.measure.clock` at tt, ss_cold and ff_hot. The testbench drives CLK at 10.24 MHz, loads every output with the gate capacitance of the switches it drives (20 fF on each PHIk and PHIkB, 40 fF on CLK1, CLK1B, DACW and DACWB, 50 fF on CLK2 and CLK2B), adds the comparator's clock inputs (56 fF on CLK1 and 14.5 fF on CLK2, the bounds of the comparator_clk1_load and comparator_clk2_load rows), and asserts RST twice, once released 0.7 periods in while CLK is high and once, after the periods of the current, while it is low. The run stops at 14 periods. ngspice runs with KLU, bypass, a 2 ns largest step and trtol 1.5, which keeps every figure within 2.4 ps of a run at trtol 0.25. Every edge is taken at VDD/2.

## Records

| record | dead_cells | clk1_cells | order_cells | dacw_cells | drives (phase, clock, DACW) | cells | delay cells | die (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| clock_generator | 3 | 6 | 2 | 7 | 2, 2, 2 | 61 | 25 | 34.985 x 34.985 | 1224.0 |
| clock_generator_long | 5 | 6 | 1 | 8 | 2, 2, 2 | 70 | 34 | 37.525 x 37.525 | 1408.1 |

Every delay cell is clkdlybuf4s50_1. The cell and area figures are those that `make views` printed.

## clock_generator

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_phase_dead, PHIk falling to PHI(k+1) rising (ns) | at least 1 | 1.883 | 2.298 | 1.630 |
| control_clock_dead, CLK1 and CLK2 apart (ns) | at least 1 | 2.080 | 2.585 | 1.812 |
| control_dacw_phase, DACW falling to PHIk falling (ns) | at least 0.5 | 2.119 | 2.701 | 1.803 |
| control_clk1_phase, PHIk falling to CLK1 rising (ns) | at least 1 | 1.901 | 2.249 | 1.705 |
| DACW delay after CLK1 falls (ns) | | 4.100 | 4.990 | 3.550 |
| control_dacw_delay, the same less the decision time and 2 ns (ns) | at least 0 | 0.885 | 1.466 | 0.573 |
| control_window, sampling window left by DACW (ns) | at least 40.8 | 44.56 | 43.63 | 45.13 |
| control_complement_skew (ns) | at most 0.5 | 0.181 | 0.252 | 0.187 |
| control_reset_phases, highest PHIk during RST (V) | -0.1 to 0.1 | 0.0002 | 0.0001 | 0.0002 |
| control_reset_complements, VDD less the lowest PHIkB during RST (V) | -0.1 to 0.1 | 0.0003 | 0.0005 | 0.0003 |
| control_reset_clear, phases low after RST rises (ns) | at most 2 | 0.876 | 1.064 | 0.730 |
| control_first_phase | 1 | 1 | 1 | 1 |
| control_first_clk1, first phase against CLK1 (ns) | -2.5 to 2.5 | -1.858 | -2.208 | -1.648 |
| control_current, with the loads (uA) | at most 20 | 19.97 | 19.68 | **20.36** |

Every row is met but control_current at ff_hot, which stands in signoff/pending. The comparator's clock inputs added about 1.3 uA at every corner (18.67, 18.38 and 19.12 uA without them on commit 472d40f). The decision times of the DACW delay row are the comparator_decision figures timed on the generator's output stage (1.215, 1.524 and 0.978 ns), which `make check-decisions` compares with the comparator's own row. With the ideal-edge figures of earlier runs (1.147, 1.419 and 0.933 ns) the margins would read 45 to 105 ps larger.

## clock_generator_long

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_long_phase_dead (ns) | at least 1 | 2.783 | 3.366 | 2.422 |
| control_long_clock_dead (ns) | at least 1 | 3.105 | 3.810 | 2.698 |
| control_long_dacw_phase (ns) | at least 0.5 | 1.634 | 2.129 | 1.384 |
| control_long_clk1_phase (ns) | at least 1 | 2.470 | 2.927 | 2.194 |
| control_long_dacw_delay (ns) | at least 0 | 1.343 | 2.014 | 0.970 |
| control_long_window (ns) | at least 40.8 | 44.04 | 43.01 | 44.68 |
| control_long_complement_skew (ns) | at most 0.5 | 0.186 | 0.258 | 0.190 |
| control_long_reset_clear (ns) | at most 2 | 0.890 | 1.080 | 0.743 |
| control_long_first_clk1 (ns) | -2.5 to 2.5 | -2.430 | **-2.893** | -2.142 |
| control_long_current (uA) | at most 20 | **21.34** | **21.02** | **21.77** |

The reset rows and the first phase are met at every corner as in the default record. Two rows are missed and stand in signoff/pending. The five-cell dead time holds the first phase back after a release, while CLK1 waits only for its own chain, and the comparator's load slows CLK1 further, so at ss_cold the first phase rises 2.89 ns before CLK1. The current is over 20 uA at every corner, because the variant holds 34 delay cells to the default's 25 and now carries the comparator's clock inputs as well.

## Current

The supply current includes the charge of the switch gate loads, about 5.5 uA at 1.8 V. Most of the rest goes into the delay cells that toggle in every period. The first layout (clock and DACW drives of 4, and a separate two-cell chain from DACWB to the ring clock) drew 20.35, 20.00 and 20.84 uA at tt, ss_cold and ff_hot. Three changes brought the default record below 20 uA, each simulated first on the schematic at tt with the same testbench.

| change | schematic at tt (uA) |
|---|---|
| first record | 14.91 |
| clock and DACW drive 2 | 14.19 |
| the ring clock tapped after two cells of the CLK2B chain, with no chain of its own | 13.56 |

The extracted cell draws about 1.37 times the schematic current, because the extraction adds the wiring inside every cell. For the long record, the ring clock taps the CLK2B chain after one cell, so its CLK1 chain can be six cells (order_cells plus dead_cells) instead of eight. That took it from 22.5 to 23.5 uA down to 19.7 to 20.5 uA, still over the limit at two corners.
