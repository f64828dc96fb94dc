Made by `python studies/comparator_check.py` (working tree 44015d6 with local changes, signoff 1.6c).

# Second simulation of the comparator threshold command

This check repeats figures of the comparator_threshold command on the extracted layout at tt with testbenches of its own. The command's figures come from one run of `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner tt -j 1`, whose logs and netlists are kept in build/studies/comparator_check/command/spec/comparator_threshold/tt/. Every deck of the check includes that run's header and extracted netlist, is written by this script with the command's testbench values (the same clocks, RST, bias, input sources and 10 fF loads, taken from gossamer_charge.measure.comparator) and runs a transient with a 5 ps step at ngspice's default reltol, where the command uses 50 ps at reltol 1e-4. ngspice writes CLK1, Y, YB and VDD at every time point, and the script reads the decisions and crossings from those waveforms by linear interpolation. The 7 decks took 125 s with 3 ngspice processes at a time.

## Decision time

The decision time runs from the 50 % point of the falling CLK1 edge to Y rising through VDD/2 in the first decision after RST, with the input at the threshold in periodic operation (threshold_mv) +1 mV, as in the command's decision run. It is compared with the first of the command's four timed decisions, read from the edge_1 and cross_1 measures in its decision log, because the command prints only the slower of its two positive decisions (decision_positive_ns = 1.1945 ns here). The two must agree within 20 ps.

| decision | command (ns) | own deck (ns) | difference (ps) | met |
|---|---|---|---|---|
| decision 1, threshold_mv +1 mV | 1.0338 | 1.0335 | -0.3 | yes |

## Thresholds and memory

A decision is read when CLK2 falls, and Y and YB must then lie within 10 % of opposite rails. Each threshold is checked by two decisions 3 uV either side of it, which must come out low and high. The runs after a history repeat the command's stimulus, two decisions at the settled threshold plus the history, with the input halving the history at each CLK2 rise and restoring it at the next CLK1 rise, and a third decision on the tested input.

| run | command's figure | figure (mV) | input (mV) | expected | own deck | met |
|---|---|---|---|---|---|---|
| decision 1 at the threshold in periodic operation +1 mV | threshold_mv | +0.363403 | +1.363403 | high | high | yes |
| decision 1 at the settled threshold -3 uV | offset_mv | +0.169067 | +0.166067 | low | low | yes |
| decision 1 at the settled threshold +3 uV | offset_mv | +0.169067 | +0.172067 | high | high | yes |
| decision 3 after +1 mV, -3 uV from its threshold | threshold_plus_1mv_mv | +0.363403 | +0.360403 | low | low | yes |
| decision 3 after +1 mV, +3 uV from its threshold | threshold_plus_1mv_mv | +0.363403 | +0.366403 | high | high | yes |
| decision 3 after -1 mV, -3 uV from its threshold | threshold_minus_1mv_mv | +0.363403 | +0.360403 | low | low | yes |
| decision 3 after -1 mV, +3 uV from its threshold | threshold_minus_1mv_mv | +0.363403 | +0.366403 | high | high | yes |

Every comparison is met.
