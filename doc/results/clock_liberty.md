Made by `python studies/clock_liberty.py --reuse` (working tree 554f80f with local changes, signoff 1.6c).

# Clock generator dead time against Liberty delays

The dead time from PHI1 falling to PHI2 rising is set by one path of the clock generator (record defaults: 3 clkdlybuf4s50_1 delay cells, phase drive 2). PHI1 falls, the phi1 delay chain carries the falling edge to pin A of phi2_clear, its output phi2_ok rises into pin B of phi2_gate, and the falling phi2_n drives PHI2 high through phi2_true. Pin A of phi2_gate (ring_2) has already risen with the ring before PHI1 falls, so pin B arrives last. This page compares that dead time on the extracted netlist with the sum of the Liberty delays of the same cells, and every stage of the path with the Liberty delay of its own edge and of the swapped edge.

## Method

The dead time comes from `signoff sim signoff/modulator_sky130.toml clock --corner tt -j 1 --out build/studies/clock_liberty`, which runs the clock testbench at tt (1.8 V, 27 C) on the extracted cell with 20 fF on every phase output. The netlist is signoff's extraction of build/gds/clock_generator.gds as it stood at that run, kept in build/studies/clock_liberty/netlists/clock_generator.spice. Every PHI2 rise in normal operation is taken with the PHI1 fall before it, both at VDD/2. The Liberty file is sky130_fd_sc_hd__tt_025C_1v80.lib (1.8 V, 25 C). Its delays are measured at 50 %, and its slews from 20 % to 80 % with a derate of 1. Tables are interpolated bilinearly and extrapolated linearly beyond their indices.

The bench saves only the ports, so the study runs the bench's own deck a second time on the same netlist and model header, with the internal nets of the path added to the saved columns (build/studies/clock_liberty/stages/stages.sp, one ngspice thread). This run must give the bench's dead times to within 1 ps. From each PHI2 rise it walks back through the last edge on every stage input, which must be the edge that the path carries, and the stage delays must add up to that dead time. The measured delay of a stage is the mean from its input to its output at VDD/2, and its input slew is measured on the extracted input net between the Liberty thresholds.

Each stage is compared with two Liberty delays at its measured input slew: the arc of the edge it carries (own edge) and the same arc with the input edge swapped. The load of each net is the Liberty capacitance of every input pin on it (the rise or fall value for the edge that the net carries), the extracted capacitance of the net and, on PHI2, the testbench's 20 fF. The extracted netlist keeps the logical net names, and its wiring is a set of capacitors between net pairs with no resistors. Every capacitor with one terminal on the net is counted in full, so a coupling capacitor to another signal is counted as if that signal held still. Note that the extracted net also holds the wiring inside the cells on it, part of which the Liberty pin capacitance may already contain.

The path sum drives the first cell with the measured PHI1 slew and every later cell with the output transition of the cell before (propagated slew), as a timing tool would.

You can redo the arithmetic on the saved runs with `python studies/clock_liberty.py --reuse`.

## Stages

Measured delay of every stage against the Liberty delay of its own edge and of the swapped edge, both at the measured input slew, with the own edge at the propagated slew for comparison:

| stage | cell | arc | input slew (ps) | measured delay (ps) | own edge (ps) | own edge, propagated slew (ps) | swapped edge (ps) | nearer |
|---|---|---|---|---|---|---|---|---|
| phi1_delay_1 | clkdlybuf4s50_1 | A fall to X fall | 74.5 | 464.8 | 434.5 | 434.5 | 483.7 | swapped edge |
| phi1_delay_2 | clkdlybuf4s50_1 | A fall to X fall | 54.0 | 453.4 | 426.4 | 427.1 | 477.8 | swapped edge |
| phi1_delay_3 | clkdlybuf4s50_1 | A fall to X fall | 56.4 | 519.0 | 494.3 | 494.3 | 552.0 | own edge |
| phi2_clear | nor3_1 | A fall to Y rise | 117.0 | 251.9 | 246.6 | 249.2 | 78.8 | own edge |
| phi2_gate | nand2_1 | B rise to Y fall | 222.6 | 122.0 | 131.9 | 128.9 | 185.7 | own edge |
| phi2_true | inv_2 | A fall to Y rise | 97.4 | 156.1 | 131.0 | 128.7 | 80.9 | own edge |
| total | | | | 1967.2 | 1864.6 | 1862.7 | 1858.8 | |

The measured stage delays add up to 1967.2 ps, the dead time of the stage run. The smallest margin is at phi1_delay_1, whose measured delay lies 11.5 ps nearer the swapped edge.

The delay cells carry the PHI1 rise as well. The table below gives both of their edges, measured the same way in the stage run from every PHI1 rise in normal operation, against the Liberty delays at the measured input slews.

| stage | falling delay (ps) | ratio to own Liberty | rising delay (ps) | input slew (ps) | Liberty rise (ps) | ratio to Liberty |
|---|---|---|---|---|---|---|
| phi1_delay_1 | 464.8 | 1.070 | 552.3 | 143.2 | 505.6 | 1.092 |
| phi1_delay_2 | 453.4 | 1.063 | 521.6 | 55.2 | 478.2 | 1.091 |
| phi1_delay_3 | 519.0 | 1.050 | 596.8 | 57.2 | 552.2 | 1.081 |

## Path

PHI1 falling to PHI2 rising, on the Liberty tables of the edges that the path carries:

| stage | cell | arc | input slew (ps) | pins (fF) | wire (fF) | bench (fF) | load (fF) | delay (ps) | output slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| phi1_delay_1 | clkdlybuf4s50_1 | A fall to X fall | 74.5 | 2.06 | 1.40 | 0.00 | 3.46 | 434.5 | 55.5 |
| phi1_delay_2 | clkdlybuf4s50_1 | A fall to X fall | 55.5 | 2.06 | 1.54 | 0.00 | 3.59 | 427.1 | 56.6 |
| phi1_delay_3 | clkdlybuf4s50_1 | A fall to X fall | 56.6 | 6.99 | 6.63 | 0.00 | 13.62 | 494.3 | 124.7 |
| phi2_clear | nor3_1 | A fall to Y rise | 124.7 | 2.43 | 2.65 | 0.00 | 5.08 | 249.2 | 210.3 |
| phi2_gate | nand2_1 | B rise to Y fall | 210.3 | 5.92 | 3.66 | 0.00 | 9.58 | 128.9 | 92.4 |
| phi2_true | inv_2 | A fall to Y rise | 92.4 | 2.29 | 1.72 | 20.00 | 24.00 | 128.7 | 117.1 |
| total | | | | | | | | 1862.7 | |

The extracted capacitance of each net is split below into the part to VDD and VSS and the part to other signals.

| net | to supplies (fF) | to signals (fF) |
|---|---|---|
| phi1_delay_1 | 0.66 | 0.75 |
| phi1_delay_2 | 0.81 | 0.73 |
| phi1_delay_3 | 2.98 | 3.65 |
| phi2_ok | 1.28 | 1.37 |
| phi2_n | 2.17 | 1.49 |
| PHI2 | 0.99 | 0.72 |

The same cells with every edge swapped (PHI1 rising, driven by the measured PHI1 rise slew, to PHI2 falling):

| stage | cell | arc | input slew (ps) | pins (fF) | wire (fF) | bench (fF) | load (fF) | delay (ps) | output slew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| phi1_delay_1 | clkdlybuf4s50_1 | A rise to X rise | 143.3 | 2.29 | 1.40 | 0.00 | 3.69 | 505.6 | 56.4 |
| phi1_delay_2 | clkdlybuf4s50_1 | A rise to X rise | 56.4 | 2.29 | 1.54 | 0.00 | 3.82 | 478.6 | 57.6 |
| phi1_delay_3 | clkdlybuf4s50_1 | A rise to X rise | 57.6 | 7.65 | 6.63 | 0.00 | 14.28 | 552.3 | 152.8 |
| phi2_clear | nor3_1 | A rise to Y fall | 152.8 | 2.22 | 2.65 | 0.00 | 4.87 | 87.4 | 59.2 |
| phi2_gate | nand2_1 | B fall to Y rise | 59.2 | 6.45 | 3.66 | 0.00 | 10.11 | 112.9 | 108.1 |
| phi2_true | inv_2 | A rise to Y fall | 108.1 | 2.06 | 1.72 | 20.00 | 23.77 | 84.4 | 64.8 |
| total | | | | | | | | 1821.3 | |

## Result

| figure | value (ps) | ratio to measured |
|---|---|---|
| measured dead time, mean of 3 | 1967.2 | 1 |
| Liberty sum | 1862.7 | 0.947 |
| Liberty sum of own edges at measured slews | 1864.6 | 0.948 |
| Liberty sum of swapped edges at measured slews | 1858.8 | 0.945 |
| Liberty sum, whole path swapped | 1821.3 | 0.926 |
| Liberty sum, no wiring | 1655.4 | 0.841 |
| Liberty sum, wiring to supplies only | 1759.5 | 0.894 |
| Liberty sum, coupling to signals counted twice | 1960.7 | 0.997 |

The measured dead times are 1967.2 ps (from 1967.2 to 1967.2). The PHI1 fall slews are 74.5 ps (from 74.5 to 74.6), and the PHI1 rise slews before them 143.3 ps (from 143.1 to 143.6).

The band is 15 % of the measured dead time. It covers the spread of the load model above and the 2 C between the corner and the Liberty, and it leaves twice the sum (1.89) and half the sum (0.47) far outside. The study passes when the Liberty sum lies within the band, twice the sum and half the sum do not, and every stage's measured delay lies nearer the Liberty delay of its own edge than that of the swapped edge. A single swapped edge anywhere on the path then shows at its own stage.

The study fails. The measured delay of phi1_delay_1, 464.8 ps, is no nearer its own edge's 434.5 ps than the swapped edge's 483.7 ps. The measured delay of phi1_delay_2, 453.4 ps, is no nearer its own edge's 426.4 ps than the swapped edge's 477.8 ps.

The edge of phi1_delay_1 (clkdlybuf4s50_1) cannot be told apart honestly. Its two Liberty edges differ by 11.3 % of its own, so the rule needs the measured delay within 5.7 % of its own edge, and it measures 7.0 % above it.

The edge of phi1_delay_2 (clkdlybuf4s50_1) cannot be told apart honestly. Its two Liberty edges differ by 12.0 % of its own, so the rule needs the measured delay within 6.0 % of its own edge, and it measures 6.3 % above it.

Neither the rule nor the band was changed to make these stages pass.

Note that the delay cells also measure 8.1 % to 9.2 % above their Liberty delay on the PHI1 rise, so the extracted cells are slower than their tables on both edges. A stage whose two edges differ by less than about twice that offset cannot show a swapped edge by this rule.

The whole-path sum with every edge swapped also lies within the band, so the path sum alone cannot show a swapped edge. With the edges swapped the delay cells take 180.6 ps longer and the three gates 222.0 ps less (nor3_1 falls much faster than it rises), so the two senses differ by only 41.4 ps, 2.1 % of the measured value. The stage comparison above does not rely on that sum.

The slew of the PHI2 rise measures 143.2 ps (from 143.1 to 143.2). The output transition of phi2_true is compared with it below for both senses.

| Liberty path | PHI2 edge | output transition (ps) | ratio to measured |
|---|---|---|---|
| this path | rising | 117.1 | 0.82 |
| swapped edges | falling | 64.8 | 0.45 |
