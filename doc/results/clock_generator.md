# Clock generator on the extracted layout

The figures below come from `signoff sim signoff/modulator_sky130.toml clock` and `signoff sim signoff/modulator_sky130.toml clock_long` on commit 472d40f, with the layouts that `make views` built from that commit. Each run extracts the placed and routed cell with Magic and runs `python -m gossamer_charge.measure.clock` at tt, ss_cold and ff_hot. The testbench drives CLK at 10.24 MHz, loads every output with the gate capacitance of the switches it drives (20 fF on each PHIk and PHIkB, 40 fF on CLK1, CLK1B, DACW and DACWB, 50 fF on CLK2 and CLK2B), and asserts RST twice, once released while CLK is high and once while it is low. Every edge is taken at VDD/2.

## Records

| record | dead_cells | clk1_cells | order_cells | dacw_cells | drives (phase, clock, DACW) | cells | delay cells | die (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| clock_generator | 3 | 6 | 2 | 7 | 2, 2, 2 | 61 | 25 | 34.985 x 34.985 | 1224.0 |
| clock_generator_long | 5 | 6 | 1 | 8 | 2, 2, 2 | 70 | 34 | 37.525 x 37.525 | 1408.1 |

Every delay cell is clkdlybuf4s50_1. The cell and area figures are those that `make views` printed.

## clock_generator

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_phase_dead, PHIk falling to PHI(k+1) rising (ns) | at least 1 | 1.887 | 2.299 | 1.634 |
| control_clock_dead, CLK1 and CLK2 apart (ns) | at least 1 | 2.128 | 2.621 | 1.854 |
| control_dacw_phase, DACW falling to PHIk falling (ns) | at least 0.5 | 2.128 | 2.723 | 1.810 |
| control_clk1_phase, PHIk falling to CLK1 rising (ns) | at least 1 | 1.698 | 1.968 | 1.510 |
| DACW delay after CLK1 falls (ns) | | 4.203 | 5.103 | 3.647 |
| control_dacw_delay, the same less the decision time and 2 ns (ns) | at least 0 | 1.056 | 1.684 | 0.714 |
| control_window, sampling window left by DACW (ns) | at least 40.8 | 44.54 | 43.62 | 45.11 |
| control_complement_skew (ns) | at most 0.5 | 0.174 | 0.253 | 0.159 |
| control_reset_phases, highest PHIk during RST (V) | -0.1 to 0.1 | 0.0002 | 0.0001 | 0.0002 |
| control_reset_complements, lowest PHIkB during RST (V) | at least 1.7 | 1.7997 | 1.7995 | 1.7997 |
| control_reset_clear, phases low after RST rises (ns) | at most 2 | 0.876 | 1.064 | 0.733 |
| control_first_phase | 1 | 1 | 1 | 1 |
| control_first_clk1, first phase against CLK1 (ns) | -2.5 to 2.5 | -1.656 | -1.939 | -1.459 |
| control_current, with the loads (uA) | at most 20 | 18.67 | 18.38 | 19.12 |

Every row is met. The decision times of the DACW delay row are the comparator_decision figures (1.147, 1.419 and 0.933 ns), which `make check-decisions` compares with the comparator's own row.

## clock_generator_long

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_long_phase_dead (ns) | at least 1 | 2.783 | 3.371 | 2.427 |
| control_long_clock_dead (ns) | at least 1 | 3.154 | 3.842 | 2.739 |
| control_long_dacw_phase (ns) | at least 0.5 | 1.636 | 2.144 | 1.391 |
| control_long_clk1_phase (ns) | at least 1 | 2.262 | 2.660 | 2.004 |
| control_long_dacw_delay (ns) | at least 0 | 1.520 | 2.227 | 1.110 |
| control_long_window (ns) | at least 40.8 | 44.03 | 43.00 | 44.66 |
| control_long_complement_skew (ns) | at most 0.5 | 0.172 | 0.249 | 0.156 |
| control_long_reset_clear (ns) | at most 2 | 0.891 | 1.081 | 0.744 |
| control_long_first_clk1 (ns) | -2.5 to 2.5 | -2.230 | **-2.629** | -1.956 |
| control_long_current (uA) | at most 20 | **20.04** | 19.72 | **20.53** |

The reset rows and the first phase are met at every corner as in the default record. Two rows are missed and stand in signoff/pending. The five-cell dead time holds the first phase back after a release, while CLK1 waits only for its own chain, so at ss_cold the first phase rises 2.63 ns before CLK1. The current is over 20 uA at tt and ff_hot, because the variant holds 34 delay cells to the default's 25.

## Current

The supply current includes the charge of the switch gate loads, about 5.5 uA at 1.8 V. Most of the rest goes into the delay cells that toggle in every period. The first layout (clock and DACW drives of 4, and a separate two-cell chain from DACWB to the ring clock) drew 20.35, 20.00 and 20.84 uA at tt, ss_cold and ff_hot. Three changes brought the default record below 20 uA, each simulated first on the schematic at tt with the same testbench.

| change | schematic at tt (uA) |
|---|---|
| first record | 14.91 |
| clock and DACW drive 2 | 14.19 |
| the ring clock tapped after two cells of the CLK2B chain, with no chain of its own | 13.56 |

The extracted cell draws about 1.37 times the schematic current, because the extraction adds the wiring inside every cell. For the long record, the ring clock taps the CLK2B chain after one cell, so its CLK1 chain can be six cells (order_cells plus dead_cells) instead of eight. That took it from 22.5 to 23.5 uA down to 19.7 to 20.5 uA, still over the limit at two corners.
