Figures from `signoff sim signoff/modulator_sky130.toml stage --corner CORNER -j 1 --out build/studies/stage/CORNER` at tt, ss_cold and ff_hot on the working tree of commit 5d449ba with local changes, unless a line says otherwise.

# Sampling stage settling and injection

The stage bench (`python -m gossamer_charge.measure.stage`, the bench stage of the modulator configuration) measures the extracted sampling_stage, feedback_cell and reset_cell on extracted mim_w10_l10 units. C_S is one unit with its top plate on the stage's TOP port, and C_H1, C_H2 and C_H2Z are 100 separate instances each, with their bottom plates at VCM. The share switches are whatever the switch cells' record names, so the bench does not depend on their flavour. Every control and its complement come from ideal sources with 0.2 ns ramps, and every figure below is printed at every corner by one run of the command. A failed measure, a missing line or a value that is not a number makes the command exit non-zero, and signoff voids the corner.

The decks take VCM as the simulator's ground, with VSS at -0.7 V, VDD at 1.1 V and the references at +-0.5 V. The hold plates and the charge meters then sit near 0 V, where reltol = 1e-6 and vntol = 1e-9 resolve fractions of a microvolt. Gear integration is used, and abstol is 1e-11 A, because a tighter abstol stops the transient at some control edges with a time step that is too small. Charges into C_H1, from VIN and into C_H2Z are read from 0 V sense sources whose current an ideal current-controlled source integrates on 1 pF.

## Settling

Each event starts from a step preset by .ic, and its switches close at 1 ns and stay closed for three windows. The residual of a path is its difference at the end of the window less its value at the end of the run (the settled value), divided by the first path's preset step, so the charge that a switch injects when it closes does not count. An event's residual is the largest of its paths, and the sampling event's is the worst of its four cases.

| event | paths | preset | window |
|---|---|---|---|
| sampling | TOP to BOT, with the input switch closed from the start | TOP at VCM, BOT at VIN = VCM +- 0.4 V, DAC switch to VREFP or VREFN | 40.8 ns |
| first share | TOP to C_H1, BOT to VCM (bottom switch 1.5 ns after the share) | TOP at VCM + 0.5 V, C_H1 and BOT at VCM | 93 ns |
| second share | TOP to C_H2, C_FB to C_H2, BOT to VCM (bottom switch 1.5 ns later) | TOP at VCM + 0.5 V, C_FB at VREFN, C_H2 and BOT at VCM | 44.0 ns |
| feedback precharge | VREFP or VREFN to C_FB | C_FB at VCM | 40.8 ns |
| zeroing | C_H2 to C_H2Z | C_H2 at VCM + 0.25 V, C_H2Z at VCM - 0.25 V | 44.0 ns |

The second share and the zeroing use the 44.0 ns that the clock generator holds CLK1 high at ss_cold, and the precharge uses the specification's 40.8 ns sampling window, both shorter than a half period less the dead time.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampling_residual | 7.97e-11 | 3.94e-7 | 2.35e-14 |
| first_residual | 2.5e-15 | 5.4e-15 | 3.5e-15 |
| second_residual | 3.76e-11 | 1.33e-7 | 3.1e-15 |
| residual (row stage_residual, at most 1e-4) | 7.97e-11 | 3.94e-7 | 2.35e-14 |
| precharge_residual | 6.1e-14 | 1.2e-14 | 3.0e-14 |
| zero_residual | 7.74e-10 | 2.80e-8 | 5.29e-12 |

Residuals below about 1e-12 are at the simulator's floor. The row holds at every corner, with a margin of about 250 at ss_cold.

## Injected charge

Each switch opens at 20 ns from a static state in which it has been closed since the operating point. The charge is the node's step at the opening times the node's capacitance, which a reference current pulse into the same node measures 3 ns later in the same run. The node's drift between the two readings is taken off both steps. Charges are positive into the named node, and the levels are given from VCM.

| figure (fC) | state before the opening | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| inject_dach_top | TOP at VREFP, input switch closed with VIN at VCM | +1.316 | +0.760 | +1.811 |
| inject_dacl_top | TOP at VREFN, input switch closed with VIN at VCM | -0.855 | -0.751 | -0.933 |
| inject_first_ch1 | TOP and C_H1 at VCM, bottom switch closed | -0.304 | -0.267 | -0.287 |
| inject_first_top | as above | -0.287 | -0.254 | -0.269 |
| inject_second_ch2 | TOP and C_H2 at VCM, bottom switch closed | -0.306 | -0.268 | -0.288 |
| inject_second_top | as above | -0.294 | -0.261 | -0.276 |
| inject_fbshare_ch2 | C_FB and C_H2 at VCM | -0.0649 | -0.0478 | -0.0581 |
| inject_fbshare_cfb | as above | +0.0296 | +0.0452 | +0.0354 |
| inject_precharge_h_cfb | C_FB at VREFP | +0.204 | +0.169 | +0.227 |
| inject_precharge_l_cfb | C_FB at VREFN | -0.0397 | -0.0314 | -0.0449 |
| inject_zero_ch2 | C_H2 and C_H2Z at VCM | -3.793 | -4.277 | -2.265 |
| inject_zero_ch2z | as above | -3.737 | -4.221 | -2.210 |
| inject_bottom_bot | BOT at VCM, TOP joined to C_H1 at VCM | -0.264 | -0.242 | -0.250 |

The two DAC constants of the behavioural model are inject_dach_top and inject_dacl_top. The zeroing switch injects the most, about -0.17 mV on each of C_H2 and C_H2Z at tt in every CLK2 half. Both plates move together, so the differential loop sees only the mismatch between the sides, but the model must carry the common-mode shift that it leaves on the comparator's input.

## Charge reaching C_H1 against VIN

Each point runs one sample and first share in the order of the switch control. The DAC switch closes for 40.8 ns while the input switch holds the bottom plate at VIN, the DAC switch opens, the input switch opens 0.5 ns later, the first share closes 1 ns after that, the bottom switch closes 1.5 ns after the share, and the charge is read 93 ns after the share closed. The same curve with the input switch opening 0.5 ns before the DAC switch shows what the release order gains.

The charge is what leaves the stage's CH1 port. The error is that charge less the ideal charge, C_S (VDAC - VIN - V1) + C_P (VDAC - V1), where V1 is the settled share level from VCM and C_P is the top plate's parasitic. C_S is the charge from VIN while the DAC switch moves the top plate, divided by that move, since the input switch holds the bottom plate. The top plate's capacitance with the bottom plate held is a 1 fC reference charge over the step it gives before the DAC switch closes, and C_P is that less C_S. Both are the mean over the curve's 18 runs, because one run's reading of C_P scatters by about 0.1 fF. The error's offset and slope belong to the DAC constants and the gain. Its distance from its own least-squares line, referred to C_S, is the nonlinearity.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_S (fF) | 216.70 | 244.73 | 190.62 |
| C_P (fF) | 15.19 | 13.96 | 14.81 |
| nonlinearity, DAC switch first, VREFP (mV) | 0.0733 | 0.0334 | 0.1114 |
| nonlinearity, DAC switch first, VREFN (mV) | 0.0376 | 0.0921 | 0.0696 |
| nonlinearity, input switch first, VREFP (mV) | 1.399 | 1.078 | 1.665 |
| nonlinearity, input switch first, VREFN (mV) | 1.313 | 1.049 | 1.441 |
| input_error_mv (row stage_input_error, at most 0.126 mV, VREFP) | 0.0733 | 0.0334 | 0.1114 |

The row holds at every corner at both references. The release order takes the nonlinearity down by a factor of 15 to 32. The idealised case in the design review's finding on the release order gave 0.035 mV against 1.64 mV, which agrees with tt in size. The margin is smallest at ff_hot (0.111 mV against 0.126 mV). The remaining bow in the release order is smooth and peaks near mid-range, where the input switch's resistance is highest. A likely cause is that the bottom plate's impedance during the DAC switch's opening follows that resistance and shifts how the DAC switch's channel charge divides, so the DAC constant depends slightly on VIN. CI runs the curve at VREFP only. The VREFN columns come from the same command with `--references vrefp,vrefn`, run on each corner's signoff netlist and header in signoff's ngspice set-up, and give exactly the same VREFP figures. Nine points resolve the curve, because the error is smooth between them.

### tt

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 202.094 | 1.6299 | 2.1721 | -28.623 | 0.3378 | 1.3811 |
| -0.3 | 180.658 | 1.6341 | 2.1764 | -50.046 | 0.3557 | 1.3537 |
| -0.2 | 159.220 | 1.6370 | 2.1675 | -71.468 | 0.3751 | 1.3106 |
| -0.1 | 137.781 | 1.6382 | 2.1177 | -92.888 | 0.3948 | 1.2240 |
| 0.0 | 116.337 | 1.6351 | 1.9653 | -114.309 | 0.4144 | 1.0422 |
| +0.1 | 94.887 | 1.6254 | 1.6788 | -135.730 | 0.4349 | 0.7457 |
| +0.2 | 73.431 | 1.6099 | 1.3298 | -157.144 | 0.4615 | 0.3909 |
| +0.3 | 51.974 | 1.5927 | 0.9879 | -178.553 | 0.4928 | 0.0352 |
| +0.4 | 30.524 | 1.5836 | 0.6706 | -199.979 | 0.5079 | -0.3056 |

### ss_cold

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 226.579 | 1.7384 | 2.2726 | -31.555 | -0.4254 | 0.5024 |
| -0.3 | 202.370 | 1.7468 | 2.2796 | -55.751 | -0.4070 | 0.4739 |
| -0.2 | 178.161 | 1.7543 | 2.2775 | -79.945 | -0.3858 | 0.4389 |
| -0.1 | 153.950 | 1.7605 | 2.2610 | -104.134 | -0.3607 | 0.3950 |
| 0.0 | 129.738 | 1.7649 | 2.2215 | -128.318 | -0.3304 | 0.3351 |
| +0.1 | 105.522 | 1.7665 | 2.1301 | -152.497 | -0.2952 | 0.2300 |
| +0.2 | 81.303 | 1.7641 | 1.9310 | -176.676 | -0.2593 | 0.0181 |
| +0.3 | 57.083 | 1.7606 | 1.6463 | -200.874 | -0.2431 | -0.2831 |
| +0.4 | 32.869 | 1.7635 | 1.3495 | -225.096 | -0.2506 | -0.6020 |

### ff_hot

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 179.102 | 2.0742 | 2.5812 | -25.950 | 0.2345 | 1.3600 |
| -0.3 | 160.248 | 2.0779 | 2.5672 | -44.793 | 0.2505 | 1.3002 |
| -0.2 | 141.391 | 2.0796 | 2.5033 | -63.636 | 0.2667 | 1.1773 |
| -0.1 | 122.530 | 2.0768 | 2.3408 | -82.479 | 0.2818 | 0.9660 |
| 0.0 | 103.662 | 2.0677 | 2.0487 | -101.324 | 0.2950 | 0.6594 |
| +0.1 | 84.789 | 2.0529 | 1.6709 | -120.169 | 0.3092 | 0.2877 |
| +0.2 | 65.912 | 2.0339 | 1.2850 | -139.008 | 0.3288 | -0.0972 |
| +0.3 | 47.030 | 2.0108 | 0.9283 | -157.839 | 0.3565 | -0.4674 |
| +0.4 | 28.149 | 1.9878 | 0.6050 | -176.668 | 0.3860 | -0.8170 |

No plot is included, because matplotlib is not installed in the project's environment.

## Injection table

The command below writes spec/stage_injection_sky130.yaml from the three runs' values tables and the stage logs beside them. It refuses a run whose table lacks a stage row, holds one that is not a number, or disagrees with the log. The table holds every injected charge and each curve's errors in SI units, with its source and commit in its header.

    .venv/bin/python -m gossamer_charge.measure.stage --tables build/studies/stage/tt/spec/values.csv \
        build/studies/stage/ss_cold/spec/values.csv build/studies/stage/ff_hot/spec/values.csv \
        --run 'signoff sim of the stage bench at tt, ss_cold and ff_hot (build/studies/stage/CORNER)' \
        --out spec/stage_injection_sky130.yaml

To write it from a whole signoff run, pass build/signoff/modulator_sky130/spec/values.csv alone.

## CPU time

Each corner runs 36 ngspice decks one after the other on one thread: nine settling cases, nine openings and 18 curve points at VREFP. The times were taken with /usr/bin/time on the three signoff sim runs, each with -j 1, while they ran side by side.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| signoff sim, user + system (s) | 47.4 | 47.9 | 48.3 |
| ngspice alone, as the command prints it (s) | 44.2 | 44.4 | 45.0 |
| both references (54 decks), user + system (s) | 86.0 | 84.6 | 81.5 |

A curve point costs about 1.7 s, a settling case about 1.2 s and an opening about 0.8 s. The three corners of a CI run cost about 2.4 CPU-minutes.

## Hand checks

The zeroing residual is checked against e^(-T/tau), with tau = R_on C_H2 C_H2Z / (C_H2 + C_H2Z) from the run's own figures. R_on is the voltage across the switch over its current 11 ns after it closes, and the capacitances are the charge through the C_H2Z meter over each plate's move. T is 43.9 ns, the window less half the closing edge.

| corner | R_on (Ohm) | C_H2, C_H2Z (pF) | tau (ns) | e^(-T/tau) | zero_residual | tau from the residual (ns) |
|---|---|---|---|---|---|---|
| tt | 195.1 | 21.707, 21.666 | 2.116 | 9.7e-10 | 7.74e-10 | 2.093 |
| ss_cold | 205.9 | 24.513, 24.467 | 2.521 | 2.7e-8 | 2.80e-8 | 2.524 |
| ff_hot | 181.8 | 19.086, 19.057 | 1.734 | 1.0e-11 | 5.29e-12 | 1.691 |

The time constants agree within 2.5 %. A factor of 2 in R_on or in a capacitance would move the residual by more than nine decades.

The DAC switches' injection is checked against half the channel charge plus the overlap charge that the gate's swing couples after the device turns off. An ngspice operating point of the kit's lvt devices (W = 2 um, the four fingers together) at tt gives, for the nfet (L = 0.15 um), an intrinsic gate capacitance of 1.66 fF, an overlap of 0.51 fF per side and Vt = 0.64 V at 0.2 V, and for the pfet (L = 0.35 um) 5.47 fF, 0.04 fF and |Vt| = 0.29 V at 1.2 V.

| switch | channel charge, half to TOP (fC) | overlap after turn-off (fC) | estimate (fC) | inject (fC), tt |
|---|---|---|---|---|
| DACL at VREFN (nfet on, pfet off) | -1.66 x (1.6 - 0.64) / 2 = -0.80 | nfet -0.51 x 0.84 = -0.43, pfet +0.04 x 1.8 = +0.07 | -1.16 | -0.855 |
| DACH at VREFP (pfet on, nfet off) | +5.47 x (1.2 - 0.29) / 2 = +2.49 | nfet -0.51 x 1.8 = -0.92, pfet +0.04 x 0.89 = +0.04 | +1.61 | +1.316 |

The measured charges are 74 % and 82 % of the estimates, with the right signs. Less than half the channel charge reaches the top plate because the reference side is a stiff source.

The ideal charge is checked against C_S times the step at tt, VREFP and VIN = VCM - 0.4 V. C_S times 0.9 V is 195.03 fC, C_P times 0.5 V adds 7.60 fC, and the settled level of 9.33 mV (202.09 fC over the 21.67 pF that the meter and the level give) takes 2.16 fC, which leaves 200.47 fC. The bench's charge less its error is 200.46 fC. C_S itself is 216.7 fF at tt, against 200 fF of drawn MIM area, 9.20 fF of the unit's extracted fringe and 4.44 fF of extracted wiring between TOP and BOT in the stage.

## Not run

The bench was not run in a whole `signoff run`, with the share switches in the low-threshold flavour, at the crossings, or under mismatch. The curve at VREFN is not part of CI. The opening of the bottom switch is measured with the first share closed, which is the order in which its charge can reach C_H1. The bottom switch's opening together with the share path's, as PHI(k+1) falls, is not measured.
