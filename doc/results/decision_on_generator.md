Made by `python studies/decision_on_generator.py --reuse build/studies/decision_on_generator/sim_9e3c38b/spec/values.csv` (working tree 817019d with local changes, signoff 1.6c).

# Comparator decision time on the extracted clock generator

The comparator_decision row times the comparator from the falling CLK1 edge to Y or YB rising through VDD/2. In the modulator CLK1 and CLK2 come from the clock generator, whose edges are slower than ideal ones. This study drives the extracted comparator from the extracted clock generator itself and takes the same figure. The row must agree with it within 2 % at every corner.

## Testbench

The netlists are those of `signoff extract signoff/modulator_sky130.toml comparator clock_generator`, written to build/studies/decision_on_generator/extracted. The model header of each corner is the one that `signoff sim signoff/modulator_sky130.toml comparator_noise --corner CORNER` writes (the kit's combined continuous set at the corner's temperature and supply), and ngspice starts from the start-up file of that run. One deck per corner contains:

- CLK at 10.24 MHz with 0.2 ns edges, and RST released 1.7 periods in while CLK is high
- the extracted clock_generator block (clock generator and switch control) with every switch control and complement loaded as in the control testbench (the switches' gate loads on both sides and 20 fF of routing), and CLK1, CLK2 and YRST, which drive the comparator itself in place of the control testbench's estimate of its inputs, with only the 20 fF of routing
- the extracted comparator with its CLK1, CLK2 and RST pins on the block's CLK1, CLK2 and YRST, and its Y and YB on the block's Y and YB inputs, IBIAS 5 uA from VDD, a 0.7 V common mode and the differential input through E sources
- 10 fF on Y and YB for the wiring between the two blocks, the part of the comparator command's 27 fF that is not the block's inputs

The block retimes the release of RST with two flops on the next two falling CLK edges, and the ring clock after the following CLK rise, 3.5 periods in, releases YRST. Until then YRST holds the comparator's Y low and YB high. The run is void unless YRST is high from the start, falls within a quarter period after that CLK rise with Y low and YB high, and stays low to the end. CLK1 and CLK2 run throughout the reset, so the preamplifier and the latch work periodically from the start.

The input alternates 1 mV either side of the comparator's periodic threshold (threshold_mv of the comparator_threshold command in the signoff run of the values table). It steps 0.3 ns after CLK1 rises through VDD/2. A short run of the same deck up to the second CLK1 rise gives that time at each corner, and the decision run must show every step within 1 ns after a CLK1 rise. The first decision after YRST falls is below the threshold, so Y and YB stay in the reset state. It is checked for its side but not timed. The four decisions after it are timed, above, below, above and below the threshold. Each decision is read 47.33 ns after its CLK1 edge, near the end of the CLK2 half as in the comparator command, and Y and YB must then be on the rails on the side of its input. A decision that is missing or on the wrong side voids the run.

The runs use a 50 ps largest step, reltol 0.0001 and one ngspice thread. The CLK1 fall time and the CLK2 rise time run from 20 % to 80 % of VDD and are averaged over the four timed periods. They are taken on the nets that join the generator's outputs to the comparator's pins, which are one node each, because the extracted netlists hold no wiring resistance.

## Decision times

| corner | threshold (mV) | decision 1 (ns) | decision 2 (ns) | decision 3 (ns) | decision 4 (ns) | slowest (ns) | CLK1 fall time (ps) | CLK2 rise time (ps) | CLK1 high (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.403442 | 1.3212 | 1.3357 | 1.3207 | 1.3358 | 1.3358 | 232 | 215 | 45.07 |
| ss_cold | +0.204468 | 1.6653 | 1.6810 | 1.6648 | 1.6810 | 1.6810 | 236 | 271 | 44.24 |
| ff_hot | +0.677368 | 1.0603 | 1.0741 | 1.0597 | 1.0742 | 1.0742 | 218 | 201 | 45.55 |

YRST fell through VDD/2 2.86 ns at tt, 3.51 ns at ss_cold, 2.48 ns at ff_hot after the CLK rise of its ring clock.

CLK1 high is the time from CLK1 rising to the timed CLK1 edge, both through VDD/2. With ideal 0.1 ns edges CLK1 falls in 60 ps over the same thresholds and is high for 48.83 ns.

## Comparison

The row is read from build/studies/decision_on_generator/sim_9e3c38b/spec/values.csv, written 2026-12-23 04:00 UTC. Its comparator command described its runs as 'generator clocks, step 50p, largest step 50p, 2 jobs'. The ideal-edge figures are the comparator_decision row on ideal 0.1 ns CLK1 and CLK2 edges, measured on commit 44015d6 with 10 fF on Y and YB, so they differ from the generator-driven figures in the load as well. The comparator command loads Y and YB with 27 fF, which stands for the block's inputs (at most 17 fF, the control_decision_load row) and the 10 fF of wiring, while here they drive the block's inputs themselves.

| corner | on the generator (ns) | row (ns) | row against generator | ideal edges (ns) | ideal edges against generator | row agrees |
|---|---|---|---|---|---|---|
| tt | 1.3358 | 1.3312 | -0.34 % | 1.1470 | -14.13 % | yes |
| ss_cold | 1.6810 | 1.6813 | +0.02 % | 1.4190 | -15.59 % | yes |
| ff_hot | 1.0742 | 1.0658 | -0.78 % | 0.9330 | -13.14 % | yes |

The ideal-edge figures lie 13.14 % to 15.59 % below the generator-driven ones. They fall outside the 2 % band at every corner, so the band tells them apart.

The row agrees with the generator-driven figure within 2 % at every corner.

## Run time

| corner | CLK1 timing run (CPU s) | decision run (CPU s) | decision run (wall s) |
|---|---|---|---|
| tt | 100 | 519 | 583 |
| ss_cold | 91 | 498 | 572 |
| ff_hot | 74 | 397 | 397 |

The figures were read again from the runs kept in build/studies/decision_on_generator, and the times are those of the runs that made them.
