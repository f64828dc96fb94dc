Made by `python studies/clock_liberty.py` (working tree c17dd1a with local changes, signoff 1.6c).

# Clock generator dead time against Liberty delays

The dead time from PHI1 falling to PHI2 rising is set by one path of the clock generator (record defaults: 3 clkdlybuf4s50_1 delay cells, phase drive 2). PHI1 falls, the phi1 delay chain carries the falling edge to pin A of phi2_clear, its output phi2_ok rises into pin B of phi2_gate, and the falling phi2_n drives PHI2 high through phi2_true. Pin A of phi2_gate (ring_2) has already risen with the ring before PHI1 falls, so pin B arrives last. This page compares that dead time on the extracted netlist with OpenSTA's delay of the same path on the routed block, and every stage of the path with OpenSTA's delay of its own edge and of the swapped edge.

## Method

The dead time comes from `signoff sim signoff/modulator_sky130.toml clock --corner tt -j 1 --out build/studies/clock_liberty`, which runs the clock testbench at tt (1.8 V, 27 C) on the extracted cell with the switch gate loads on the outputs (20 fF on every phase). The netlist is signoff's extraction of build/gds/clock_generator.gds as it stood at that run, kept in build/studies/clock_liberty/netlists/clock_generator.spice. Every PHI2 rise in normal operation is taken with the PHI1 fall before it, both at VDD/2.

The bench saves only the ports, so the study runs the bench's own deck a second time on the same netlist and model header, with the internal nets of the path added to the saved columns (build/studies/clock_liberty/stages/stages.sp, one ngspice thread). This run must give the bench's dead times to within 1 ps. From each PHI2 rise it walks back through the last edge on every stage input, which must be the edge that OpenSTA gives for that input, and the stage delays must add up to that dead time. The measured delay of a stage is the mean from its input to its output at VDD/2. Slews are measured from 20 % to 80 % of the supply, the levels of the kit's Liberty.

OpenSTA runs inside `openroad -exit -no_init -threads 1 studies/clock_liberty_sta.tcl`, with the settings that the study writes to build/studies/clock_liberty/sta/settings.tcl and its reports in build/studies/clock_liberty/sta. It reads the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (1.8 V, 25 C) and the routed block build/stdcell/clock_generator/results/clock_generator.odb from `make views`, whose cells must match build/verilog/clock_generator.v one for one. OpenRCX extracts the routed wiring with the sky130hd platform's rules ($FLOW_HOME/platforms/sky130hd/rcx_patterns.rules) and writes a SPEF, which OpenSTA reads back with every coupling capacitor counted to ground, and every driver must be annotated in full. Each output carries the testbench's load.

The script renames every net that shares its name with an instance (phi1_delay_3, for example) until the SPEF is read back, because OpenSTA's SPEF reader takes such a net's internal nodes for pins of the instance and drops them. OpenSTA opens the block's combinational loops itself, at clk1_gate B, phi1_gate B, phi2_clear B, phi2_clear C, phi3_clear C, and none of these arcs lies on the path. The side inputs of the path's own gates (phi2_clear B, phi2_clear C, phi2_gate A) are disabled, so each output slew comes from the arc that the path passes through.

The path is reported with `report_checks -unconstrained` through the input pin of every stage, to PHI2 rising with PHI1 falling (own edges) and to PHI2 falling with PHI1 rising (swapped edges). Each stage runs from its input pin to the input pin of the next stage, so it holds the cell arc and the wire that it drives. OpenSTA propagates its own slews from the driver of PHI1 onwards. The path sum runs from the input of phi1_delay_1 to the PHI2 port.

You can redo the comparison on the saved transient runs with `python studies/clock_liberty.py --reuse`, which runs OpenSTA again.

## Stages

Measured delay of every stage against OpenSTA's delay of its own edge and of the swapped edge:

| stage | cell | arc | input slew, measured (ps) | input slew, OpenSTA (ps) | load, OpenSTA (fF) | measured delay (ps) | own edge (ps) | swapped edge (ps) | nearer |
|---|---|---|---|---|---|---|---|---|---|
| phi1_delay_1 | clkdlybuf4s50_1 | A fall to X fall | 73.2 | 58.2 | 2.42 | 464.8 | 417.7 | 487.0 | swapped edge |
| phi1_delay_2 | clkdlybuf4s50_1 | A fall to X fall | 51.9 | 45.8 | 2.52 | 453.1 | 413.3 | 466.1 | swapped edge |
| phi1_delay_3 | clkdlybuf4s50_1 | A fall to X fall | 52.2 | 46.6 | 10.79 | 517.9 | 473.3 | 529.3 | swapped edge |
| phi2_clear | nor3_1 | A fall to Y rise | 112.3 | 103.3 | 3.49 | 252.8 | 209.7 | 73.4 | own edge |
| phi2_gate | nand2_1 | B rise to Y fall | 222.2 | 162.8 | 7.45 | 122.1 | 104.1 | 94.7 | own edge |
| phi2_true | inv_2 | A fall to Y rise | 96.6 | 71.7 | 22.93 | 155.9 | 116.1 | 75.6 | own edge |
| total | | | | | | 1966.5 | 1734.1 | 1726.1 | |

The measured stage delays add up to 1966.5 ps, the dead time of the stage run. The smallest margin is at phi1_delay_3, whose measured delay lies 33.3 ps nearer the swapped edge.

The delay cells carry the PHI1 rise as well. The table below gives both of their edges, measured the same way in the stage run from every PHI1 rise in normal operation, against OpenSTA's delays on the path of both senses.

| stage | falling delay (ps) | ratio to OpenSTA fall | rising delay (ps) | OpenSTA rise (ps) | ratio to OpenSTA rise |
|---|---|---|---|---|---|
| phi1_delay_1 | 464.8 | 1.113 | 550.6 | 487.0 | 1.131 |
| phi1_delay_2 | 453.1 | 1.096 | 520.0 | 466.1 | 1.116 |
| phi1_delay_3 | 517.9 | 1.094 | 595.9 | 529.3 | 1.126 |

## Wiring

OpenRCX's wire capacitance of each net on the path, with every coupling capacitor counted to ground, against the capacitance of the same net in signoff's extracted netlist, split into the part to VDD and VSS and the part to other signals. Note that the extracted net also holds the wiring inside the cells on it, part of which the Liberty pin capacitance already contains.

| net | OpenRCX (fF) | extracted, to supplies (fF) | extracted, to signals (fF) |
|---|---|---|---|
| PHI1 | 0.73 | 1.17 | 0.67 |
| phi1_delay_1 | 0.36 | 0.66 | 0.75 |
| phi1_delay_2 | 0.46 | 0.81 | 0.73 |
| phi1_delay_3 | 3.79 | 2.98 | 3.65 |
| phi2_ok | 1.06 | 1.28 | 1.37 |
| phi2_n | 1.52 | 2.17 | 1.49 |
| PHI2 | 0.64 | 0.99 | 0.72 |

OpenRCX gives less capacitance than the extracted netlist on 7 of these 7 nets, and OpenSTA's input slew lies below the measured one at 6 of the 6 stages. Part of the shortfall of OpenSTA's path may therefore come from the load and the slews rather than from the cells.

## Result

| figure | value (ps) | ratio to measured |
|---|---|---|
| measured dead time, mean of 3 | 1966.5 | 1 |
| OpenSTA path, own edges | 1734.1 | 0.882 |
| OpenSTA path, swapped edges | 1726.1 | 0.878 |

The measured dead times are 1966.5 ps (from 1966.5 to 1966.5). The slews at the ends of the path are 73.2 ps (from 73.1 to 73.3) on PHI1 and 142.8 ps (from 142.8 to 142.8) on PHI2, against OpenSTA's as follows.

| slew | measured (ps) | OpenSTA (ps) |
|---|---|---|
| PHI1 falling | 73.2 | 58.2 |
| PHI2 rising | 142.8 | 109.4 |

The band is 15 % of the measured dead time, and it leaves twice the sum (1.76) and half the sum (0.44) far outside. The study passes when OpenSTA's path lies within the band, twice and half of it do not, and every stage's measured delay lies nearer OpenSTA's delay of its own edge than that of the swapped edge. A single swapped edge anywhere on the path then shows at its own stage.

The study fails. The measured delay of phi1_delay_1, 464.8 ps, is no nearer its own edge's 417.7 ps than the swapped edge's 487.0 ps. The measured delay of phi1_delay_2, 453.1 ps, is no nearer its own edge's 413.3 ps than the swapped edge's 466.1 ps. The measured delay of phi1_delay_3, 517.9 ps, is no nearer its own edge's 473.3 ps than the swapped edge's 529.3 ps.

The edge of phi1_delay_1 (clkdlybuf4s50_1) cannot be told apart. Its two OpenSTA edges differ by 16.6 % of its own, so the rule needs the measured delay within 8.3 % of its own edge, and it measures 11.3 % above it.

The edge of phi1_delay_2 (clkdlybuf4s50_1) cannot be told apart. Its two OpenSTA edges differ by 12.8 % of its own, so the rule needs the measured delay within 6.4 % of its own edge, and it measures 9.6 % above it.

The edge of phi1_delay_3 (clkdlybuf4s50_1) cannot be told apart. Its two OpenSTA edges differ by 11.8 % of its own, so the rule needs the measured delay within 5.9 % of its own edge, and it measures 9.4 % above it.

Neither the rule nor the band was changed to make these stages pass.

Note that the delay cells also measure 11.6 % to 13.1 % above OpenSTA's delay on the PHI1 rise, so the extracted cells are slower than OpenSTA's figures on both edges. A stage whose two edges differ by less than about twice that offset cannot show a swapped edge by this rule.

The path with every edge swapped also lies within the band, so the path sum alone cannot show a swapped edge. With the edges swapped the delay cells take 178.1 ps longer and the three gates 186.2 ps less (nor3_1 falls much faster than it rises), so the two senses differ by only 8.0 ps, 0.4 % of the measured value. The stage comparison above does not rely on that sum.
