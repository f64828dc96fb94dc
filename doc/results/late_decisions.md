Made by `python studies/late_decisions.py --reuse` (working tree 030a6d7 with local changes, signoff 1.6c).

# Late comparator decisions at ss_cold

A decision that is still unresolved when DACW rises is a late (metastable) decision. Its rate is the probability that the comparator's input lies closer to the threshold than the smallest input that resolves in time. That input comes from the decision time against input amplitude on the extracted comparator, and the probability comes from the density near zero of the comparator's input in the noisy behavioural loop.

## Decision time against amplitude

The extracted netlist and the ss_cold header are those of `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ss_cold -j 1`, kept in build/studies/late_decisions/signoff. Every deck is built by gossamer_charge.measure.comparator with the command's clocks, bias, input sources and 10 fF loads. The timed decision is decision 3, after two decisions of the other sign 1 mV beyond the settled threshold, so the output it is timed on (Y for a positive input, YB for a negative one) must rise through VDD/2. The time runs from the 50 % point of the falling CLK1 edge to that crossing, as in the comparator_decision row.

The threshold of decision 3 is searched again for each history by bisection to a bracket of 0.02 uV, starting 4 uV either side of the command's threshold after that history. The timing runs and this search use a 10 ps step at reltol 1e-06 and vntol 1e-10 V. The same search with the command's tolerances (a 50 ps step at reltol 0.0001 and the default vntol) is shown for comparison.

| history before decision 3 | command's threshold (mV) | tight search (uV from it) | search at the command's tolerances (uV from it) |
|---|---|---|---|
| two decisions at -1 mV | +0.197388 | +1.211 | +1.383 |
| two decisions at +1 mV | +0.197388 | +0.961 | +0.945 |

| amplitude (uV) | Y rising (ns) | YB rising (ns) | slower (ns) | fit (ns) |
|---|---|---|---|---|
| 1000 | 1.4145 | 1.4191 | 1.4191 | 1.4311 |
| 100 | 2.0237 | 2.0306 | 2.0306 | 2.0257 |
| 10 | 2.6382 | 2.6434 | 2.6434 | 2.6203 |
| 3 | 2.9329 | 2.9377 | 2.9377 | 2.9312 |
| 1 | 3.1880 | 3.1925 | 3.1925 | 3.2149 |

The fit is t(v) = t0 + tau ln(1 mV / v) by least squares over the 5 amplitudes.

| decisions | t0 (ns) | tau (ps) | rms residual (ps) |
|---|---|---|---|
| Y rising | 1.4255 | 258.35 | 15.44 |
| YB rising | 1.4311 | 258.24 | 15.78 |
| slower of the two | 1.4311 | 258.24 | 15.78 |
| slower, 10 uV and below | 1.5470 | 238.57 | 3.39 |

The command prints 1.4185 ns for 1 mV (decisions that alternate about the threshold in periodic operation). The smallest amplitude is limited by how well the threshold is known. Between the two tolerances the threshold moves by up to 0.17 uV, so a 1 uV input needs the tight tolerances, and the bisection leaves the threshold uncertain by 0.01 uV, which moves the time at 1 uV by about 2.6 ps. The history of the two decisions moves the threshold by +0.250 uV, which is why each sign has its own search. The Y and YB times differ by the same few ps at 1 uV as at 1 mV, so the threshold error is well below the smallest amplitude.

## Smallest input that resolves in time

At ss_cold the extracted clock generator raises DACW 5.103 ns after CLK1 falls (results page 'Clock generator on the extracted layout', section clock_generator). A decision that resolves up to about 15 ns after DACW still lets the sampling event settle to 1e-4, so both bounds are given. Inverting the fit gives v_min = 1 mV exp(-(T - t0) / tau).

| decision done by | time after CLK1 falls (ns) | v_min (V) | v_min from the fit at 10 uV and below (V) |
|---|---|---|---|
| DACW rises | 5.103 | 6.68e-10 | 3.36e-10 |
| 15 ns after DACW | 20.103 | 3.97e-35 | 1.66e-37 |

The rate below uses the fit over all five amplitudes. The fit at 10 uV and below, where the latch alone regenerates, has the smaller tau, so it gives a smaller v_min and a smaller rate.

## Comparator input in the loop

The behavioural loop (gossamer_charge.modulator.simulate) runs with the design values of spec/modulator_sky130.yaml (C_S 209 fF, gamma 100, beta 0.0175, zeta 0.5, Vr 0.5 V), kT/C noise at -40 C, 90 uVrms comparator noise, seed 1, and sines at -6, -20, -60 dBFS (1 V differential peak is 0 dBFS) near 9.22 kHz. The comparator's differential input at each decision is the run's decisions array, which holds the comparator noise of that decision. The first 256 decisions are left out. The run is doubled from 65536 periods until every amplitude has at least 10000 decisions within 20 uV of zero, which took 131072 periods. The density at zero is that count divided by the decisions and by the 40 uV bin, and its error is the counting error.

| input (dBFS) | rms input (uV) | decisions in the bin | density at zero (1/V) |
|---|---|---|---|
| -6 | 181.8 | 11128 | 2127 +- 20 |
| -20 | 163.5 | 12219 | 2335 +- 21 |
| -60 | 163.0 | 12508 | 2390 +- 21 |

## Direct count

A density that is wrong by a factor of 2 shows up against a direct count at thresholds large enough to count. The density estimate is the density at zero times twice the threshold. At 100 uV the density is no longer flat over the window, so the direct count falls below the estimate there.

| input (dBFS) | threshold (uV) | decisions within it | direct count | from the density | ratio |
|---|---|---|---|---|---|
| -6 | 1 | 541 | 0.004136 +- 0.00018 | 0.004253 +- 4e-05 | 0.972 +- 0.043 |
| -6 | 10 | 5608 | 0.04287 +- 0.00057 | 0.04253 +- 0.0004 | 1.008 +- 0.017 |
| -6 | 100 | 53926 | 0.4122 +- 0.0018 | 0.4253 +- 0.004 | 0.969 +- 0.010 |
| -20 | 1 | 623 | 0.004762 +- 0.00019 | 0.00467 +- 4.2e-05 | 1.020 +- 0.042 |
| -20 | 10 | 6140 | 0.04694 +- 0.0006 | 0.0467 +- 0.00042 | 1.005 +- 0.016 |
| -20 | 100 | 58792 | 0.4494 +- 0.0019 | 0.467 +- 0.0042 | 0.962 +- 0.010 |
| -60 | 1 | 606 | 0.004632 +- 0.00019 | 0.004781 +- 4.3e-05 | 0.969 +- 0.040 |
| -60 | 10 | 6320 | 0.04831 +- 0.00061 | 0.04781 +- 0.00043 | 1.011 +- 0.016 |
| -60 | 100 | 59001 | 0.451 +- 0.0019 | 0.4781 +- 0.0043 | 0.943 +- 0.009 |

## Rate

The rate takes the largest density, at -60 dBFS. The rate per second is the rate per decision times fs = 10.24 MHz.

| decision done by | v_min (V) | late decisions per decision | per second | mean time between (s) | per second with the fit at 10 uV and below |
|---|---|---|---|---|---|
| DACW rises | 6.68e-10 | 3.19e-06 +- 3e-08 | 32.7 | 0.0306 | 16.5 |
| 15 ns after DACW | 3.97e-35 | 1.9e-31 +- 2e-33 | 1.94e-24 | 5.15e+23 | 8.13e-27 |

The errors are counting errors only. The choice of fit moves the rate at DACW by about a factor of 2, which is the larger uncertainty. A decision that is still unresolved when DACW rises is therefore not rare at ss_cold (tens per second), so the DAC and feedback precharge switches can close on a Y that is still moving. Against the later bound, up to which such a decision still settles to 1e-4, the rate is negligible.

The fit is extrapolated far below the smallest amplitude simulated (1 uV). That rests on the latch regenerating exponentially from any imbalance. The slope falls from about 265 ps per e-fold between 1 mV and 100 uV to about 240 ps below 10 uV, which is the five-point fit's residual. The transients hold no device noise, which enters only through the comparator noise of the loop's input. The loop uses nominal capacitors, not the high capacitors of ss_cold, and its density at zero is set mostly by the loop's own input spread.

The 54 ngspice runs were read from an earlier run of the same decks.
