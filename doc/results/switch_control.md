Figures from the clean-clone CI run of commit 817019d (`signoff run signoff/modulator_sky130.toml`, control and control_decision_load benches), unless a line says otherwise.

# Switch control on the extracted layout

The block clock_generator holds the four-phase clock generator and the switch control of the modulator, 171 sky130_fd_sc_hd cells placed and routed by OpenROAD into 51.3 um x 51.3 um. It passes DRC, LVS (the kit's cell netlists against the extraction), extraction and the LEF check in the same run. The README lists its outputs and what closes each switch.

The control bench (`python -m gossamer_charge.measure.control`, run by signoff at every corner on the extracted netlist) drives CLK at 10.24 MHz and RST, and drives Y and YB from a fixed decision pattern. Each decision reaches Y a decision time after the block's own CLK1 falls, with the comparator_decision row's figure at the corner (1.331, 1.681 and 1.066 ns). The bench measures the applied delay on every Y edge and voids the run if it is more than 0.1 ns off, and the run gave 1.344, 1.688 and 1.081 ns. Every output carries its switches' gate load on both sides (results page "Gate loads of the switch control"), CLK1, CLK2 and YRST carry the comparator's inputs, and every output carries 20 fF of routing as an estimate.

RST is high from the start and released while CLK is high. It is asserted again during a DAC window of stage 4 with Y high, released while CLK is low, and asserted a third time while CLK1, PHI2 and FBSHARE are high, until the end at 16.2 periods. The two decisions of each release period are high, so FBH would close there if the precharge followed Y. Every stage is given a Y-high and a Y-low decision. A gap row takes the least over the whole run, resets included, and a bench run in which any control never closes in normal operation is void.

## Conflicting pairs

Each figure is the least time between the closed spans of the two groups (negative for an overlap), in ns, against the rows' 1 ns.

| row | pair | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_share_gap | FIRSTk and SECONDk | 2.192 | 2.673 | 1.949 |
| control_input_share_gap | PHIk and FIRSTk | 2.514 | 3.096 | 2.193 |
| control_input_bottom_gap | PHIk and BOTTOMk | 4.007 | 4.932 | 3.485 |
| control_dac_gap | DACHk and DACLk | 346.07 | 346.96 | 345.50 |
| control_dac_share_gap | DACHk or DACLk and FIRSTk or SECONDk | 3.711 | 4.558 | 3.237 |
| control_zero_gap | ZERO and SECONDk or FBSHARE | 1.661 | 2.048 | 1.445 |
| control_precharge_gap | FBH and FBL | 3.233 | 3.919 | 2.798 |
| control_feedback_gap | FBH or FBL and FBSHARE | 1.897 | 2.272 | 1.701 |
| control_reset_precharge_gap | HOLDRST and FBSHARE | 3.474 | 4.218 | 3.032 |

The two DAC switches of one stage close in different rotations, so their gap is about 3.5 periods.

## Edge order

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_make_before_move (ns) | at least 0.5 | 1.460 | 1.802 | 1.259 |
| control_dacw_phase (ns) | at least 0.5 | 1.713 | 2.163 | 1.451 |
| control_clk1_phase (ns) | at least 1 | 1.906 | 2.262 | 1.708 |
| control_phase_dead (ns) | at least 1 | 2.070 | 2.518 | 1.796 |
| control_clock_dead (ns) | at least 1 | 1.800 | 2.199 | 1.558 |
| control_dacw_delay, margin (ns) | at least 0 | 0.992 | 1.554 | 0.685 |
| control_window (ns) | at least 40.8 | 44.54 | 43.64 | 45.10 |
| control_complement_skew (ns) | at most 0.5 | 0.211 | 0.278 | 0.220 |

The DAC switch closes 4.32, 5.23 and 3.75 ns after CLK1 falls. The window leaves out the DAC window that the second RST cuts short.

## Reset

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| control_reset_open (V) | within +-0.1 | 0.0060 | 0.0054 | 0.0057 |
| control_reset_closed (V) | within +-0.1 | 0.0012 | 0.0013 | 0.0012 |
| control_reset_clear (ns) | at most 2 | 1.016 | 1.221 | 0.869 |
| control_release_gap (ns) | at least 1 | 51.21 | 51.73 | 50.94 |
| control_first_phase | 1 | 1 | 1 | 1 |
| control_first_clk1 (ns) | within +-2.5 | 0.132 | 0.228 | 0.090 |

control_reset_open covers PHIk, DACHk, DACLk, SECONDk, FBSHARE and FBH with their complements, read from 2 ns after RST rises to its fall, as the clock generator's own reset rows were. control_reset_closed covers FIRSTk, BOTTOMk, HOLDRST and FBL with their complements, and YRST, read from 15 ns after RST rises, because these switches close six delay cells late on purpose. ZERO is left out of both, because it keeps following CLK2 during RST, and it then joins C_H2 to C_H2Z while HOLDRST holds both at VCM. The switches that RST closes reach VDD/2 6.22, 7.61 and 5.40 ns after RST rises (reset_close_ns, printed but bound by no row). The first-share, bottom-plate and hold-plate reset switches open with the ring's release at a falling CLK edge, about half a period before PHI1 closes its first switches.

## Decision inputs

The comparator's Y and YB drive the decode gates of the block (four nand3_1 and one nand2_1 or a21oi_1 each). The control_decision_load testbench (benches/control_decision_load.sp) charges them through one edge with RST high and reads 16.19, 15.69 and 16.70 fF on YB, the larger of the two, against the row's 17 fF. The comparator's threshold command loads Y and YB with those 17 fF and 10 fF of wiring. With the 10 fF of wiring alone, it gave 1.215, 1.526 and 0.973 ns, about 9 % less than the comparator decides on the block's inputs (results page "Comparator decision time on the extracted clock generator").

## Current

control_current reads 32.33, 31.89 and 32.98 uA against the row's 20 uA, and stands in signoff/pending. With the gate loads of the low-threshold share switches (FIRSTk, SECONDk and FBSHARE at 9.51 fF and 12.3 fF), the clean-clone CI run of commit fe602fe reads 32.55, 32.10 and 33.20 uA, and every other figure on this page stays within its last printed digit. The same tt netlist with no routing on the outputs (`python -m gossamer_charge.measure.control --wire 0`, on the extracted netlist and header of a `signoff sim signoff/modulator_sky130.toml control --corner tt` run of 5ac30d2) draws 24.86 uA, so the routing estimate carries about 7.5 uA. The clock generator alone drew 19.7 to 20.4 uA on its fixed loads before the switch control was added.

## CPU time

Each control run took 278 to 318 CPU-s (`signoff sim signoff/modulator_sky130.toml control --corner CORNER -j 1` under `/usr/bin/time`, three runs sharing the machine with a fourth), against 61 to 78 CPU-s for the clock bench that it replaces. The clean-clone CI run of 817019d took 652 s and 44.2 CPU-minutes in all on eight cores, beside a study on two of them.

## Crossings

The results page "Switch control at the corner crossings" gives every row at ss at 85 C, ff at -40 C, ff at 85 C and 1.62 V, and ss at -40 C and 1.62 V. On commit ca8c160, before the block was mended, ss at -40 C and 1.62 V missed control_first_clk1 (-3.23 ns, the first phase rising before CLK1 because no earlier phase held it back), control_complement_skew (0.501 ns, on DACL4's buffer) and control_reset_clear (2.04 ns, on SECOND4, which waited for PHI2 to clear). The first phase after a release now waits a dead time behind the run flop, each second share opens with that flop, and every complement buffer has twice its control's drive.
