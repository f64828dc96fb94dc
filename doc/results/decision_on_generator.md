Made by `python studies/decision_on_generator.py --reuse build/studies/decision_on_generator/values_ci_c17dd1a.csv` (working tree 01480a3 with local changes, signoff 1.6c).

# Comparator decision time on the extracted clock generator

The comparator_decision row times the comparator from the falling CLK1 edge to Y or YB rising through VDD/2. In the modulator CLK1 and CLK2 come from the clock generator, whose edges are slower than ideal ones. This study drives the extracted comparator from the extracted clock generator itself and takes the same figure. The row must agree with it within 2 % at every corner.

## Testbench

The netlists are those of `signoff extract signoff/modulator_sky130.toml comparator clock_generator`, written to build/studies/decision_on_generator/extracted. The model header of each corner is the one that `signoff sim signoff/modulator_sky130.toml comparator_noise --corner CORNER` writes (the kit's combined continuous set at the corner's temperature and supply), and ngspice starts from the start-up file of that run. One deck per corner contains:

- CLK at 10.24 MHz with 0.2 ns edges, and RST released 3.7 periods in while CLK is high
- the extracted clock generator with the switch gate loads of the clock testbench on every output (40 fF on CLK1, 50 fF on CLK2)
- the extracted comparator with its clk1 and clk2 on the generator's CLK1 and CLK2 and its rst on RST, IBIAS 5 uA from VDD, a 0.7 V common mode, the differential input through E sources, and 10 fF on Y and YB

The input alternates 1 mV either side of the comparator's periodic threshold (threshold_mv of the comparator_threshold command in the signoff run of the values table). It steps 0.3 ns after CLK1 rises through VDD/2. A short run of the same deck up to the second CLK1 rise gives that time at each corner, and the decision run must show every step within 1 ns after a CLK1 rise. The first decision after the release is below the threshold, so Y and YB stay where RST put them. It is checked for its side but not timed. The four decisions after it are timed, above, below, above and below the threshold. Each decision is read 47.33 ns after its CLK1 edge, near the end of the CLK2 half as in the comparator command, and Y and YB must then be on the rails on the side of its input. A decision that is missing or on the wrong side voids the run.

The runs use a 50 ps largest step, reltol 0.0001 and one ngspice thread. The CLK1 fall time and the CLK2 rise time run from 20 % to 80 % of VDD and are averaged over the four timed periods. They are taken on the nets that join the generator's outputs to the comparator's pins, which are one node each, because the extracted netlists hold no wiring resistance.

## Decision times

| corner | threshold (mV) | decision 1 (ns) | decision 2 (ns) | decision 3 (ns) | decision 4 (ns) | slowest (ns) | CLK1 fall time (ps) | CLK2 rise time (ps) | CLK1 high (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.412476 | 1.2059 | 1.2154 | 1.2055 | 1.2154 | 1.2154 | 222 | 350 | 44.87 |
| ss_cold | +0.197388 | 1.5247 | 1.5245 | 1.5223 | 1.5245 | 1.5247 | 230 | 446 | 43.96 |
| ff_hot | +0.722534 | 0.9638 | 0.9774 | 0.9630 | 0.9775 | 0.9775 | 208 | 326 | 45.38 |

CLK1 high is the time from CLK1 rising to the timed CLK1 edge, both through VDD/2. With ideal 0.1 ns edges CLK1 falls in 60 ps over the same thresholds and is high for 48.83 ns.

## Comparison

The row is read from build/studies/decision_on_generator/values_ci_c17dd1a.csv, written 2026-12-23 00:40 UTC. The ideal-edge figures are the comparator_decision row on ideal 0.1 ns CLK1 and CLK2 edges.

| corner | on the generator (ns) | row (ns) | row against generator | ideal edges (ns) | ideal edges against generator | row agrees |
|---|---|---|---|---|---|---|
| tt | 1.2154 | 1.2148 | -0.05 % | 1.1470 | -5.63 % | yes |
| ss_cold | 1.5247 | 1.5257 | +0.07 % | 1.4190 | -6.93 % | yes |
| ff_hot | 0.9775 | 0.9731 | -0.45 % | 0.9330 | -4.55 % | yes |

The ideal-edge figures lie 4.55 % to 6.93 % below the generator-driven ones, outside the 2 % band at every corner, so the band tells them apart.

The row agrees with the generator-driven figure within 2 % at every corner.

## Run time

| corner | CLK1 timing run (CPU s) | decision run (CPU s) | decision run (wall s) |
|---|---|---|---|
| tt | 41 | 184 | 184 |
| ss_cold | 36 | 166 | 166 |
| ff_hot | 34 | 172 | 172 |

The figures were read again from the runs kept in build/studies/decision_on_generator, and the times are those of the runs that made them.
