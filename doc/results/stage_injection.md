Figures from the clean-clone CI run of commit fe602fe (`signoff run signoff/modulator_sky130.toml`), unless a line says otherwise.

# Sampling stage settling and injection

The stage testbench (`python -m gossamer_charge.measure.stage`, the stage bench of the modulator configuration) measures the extracted sampling_stage, feedback_cell and reset_cell on extracted mim_w10_l10 units. C_S is one unit with its top plate on the stage's TOP port, and C_H1, C_H2 and C_H2Z are 100 separate instances each, with their bottom plates at VCM. The switches are whatever the cells' records name. The series switches of every share path are low-threshold (tg_lvt_n100_p100_l15_35_f1 in the stage, tg_lvt_n42_p42_l15_35_f1 in the feedback cell), and their middle switches are standard-threshold (results page "Flavour of the share switches"). Every figure below is printed at every corner by one run of the command. A failed measure, a missing line or a value that is not a number makes the command exit non-zero, and signoff voids the corner.

Every control and its complement come from pwl sources with 0.2 ns ramps, and each source drives its pin through 200 Ohm. With the sources on the pins directly, ngspice stopped with 'timestep too small' at some control edges. With a pin load of some tens of femtofarads, the resistor adds a time constant of a few picoseconds to each ramp.

The decks take VCM as the simulator's ground, with VSS at -0.7 V, VDD at 1.1 V and the references at +-0.5 V. The hold plates and the charge meters then sit near 0 V, where reltol = 1e-6 and vntol = 1e-9 resolve fractions of a microvolt. Gear integration is used, with abstol = 1e-11 A. Charges into C_H1, from VIN and into C_H2Z are read from 0 V sense sources whose current an ideal current-controlled source integrates on 1 pF.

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
| sampling_residual | 7.97e-11 | 3.96e-7 | 3.2e-14 |
| first_residual | 5.0e-15 | 3.4e-15 | 2.9e-16 |
| second_residual | 5.5e-15 | 1.75e-11 | 1.7e-16 |
| residual (row stage_residual, at most 1e-4) | 7.97e-11 | 3.96e-7 | 3.2e-14 |
| precharge_residual | 5.5e-14 | 1.5e-14 | 2.9e-15 |
| zero_residual | 7.75e-10 | 2.80e-8 | 5.27e-12 |

Residuals below about 1e-12 are at the simulator's floor. The row holds at every corner, with a margin of about 250 at ss_cold. The sampling event sets it at every corner, because the low-threshold share switches leave the second share at 1.75e-11 even at ss_cold.

## Injected charge

Each switch opens at 20 ns from a static state in which it has been closed since the operating point. The charge is the node's step at the opening times the node's capacitance, which a reference current pulse into the same node measures 3 ns later in the same run. The node's drift between the two readings is taken off both steps. Charges are positive into the named node, and the levels are given from VCM.

| figure (fC) | state before the opening | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| inject_dach_top | TOP at VREFP, input switch closed with VIN at VCM | +1.317 | +0.761 | +1.812 |
| inject_dacl_top | TOP at VREFN, input switch closed with VIN at VCM | -0.855 | -0.751 | -0.934 |
| inject_first_ch1 | TOP and C_H1 at VCM, bottom switch closed | -0.263 | -0.384 | +0.0693 |
| inject_first_top | as above | -0.278 | -0.379 | -0.0007 |
| inject_second_ch2 | TOP and C_H2 at VCM, bottom switch closed | -0.262 | -0.386 | +0.0753 |
| inject_second_top | as above | -0.284 | -0.386 | -0.0040 |
| inject_fbshare_ch2 | C_FB and C_H2 at VCM | -0.0355 | -0.0931 | +0.116 |
| inject_fbshare_cfb | as above | +0.0713 | +0.0309 | +0.174 |
| inject_precharge_h_cfb | C_FB at VREFP | +0.204 | +0.169 | +0.227 |
| inject_precharge_l_cfb | C_FB at VREFN | -0.0393 | -0.0311 | -0.0446 |
| inject_zero_ch2 | C_H2 and C_H2Z at VCM | -3.797 | -4.280 | -2.268 |
| inject_zero_ch2z | as above | -3.749 | -4.234 | -2.222 |
| inject_bottom_bot | BOT at VCM, TOP joined to C_H1 at VCM | -0.264 | -0.242 | -0.250 |

The two DAC constants of the behavioural model are inject_dach_top and inject_dacl_top. The low-threshold share switches put -0.26 to -0.28 fC on each side of the first and second share at tt and -0.38 to -0.39 fC at ss_cold. At ff_hot they put less than 0.08 fC on either side, and the charge into C_H1 and C_H2 turns positive. The zeroing switch injects the most, about -0.175 mV on each of C_H2 and C_H2Z at tt in every CLK2 half. Both plates move together, so the differential loop sees only the mismatch between the sides, but the model must carry the common-mode shift that it leaves on the comparator's input.

## Charge reaching C_H1 against VIN

Each point runs one sample and first share in the order of the switch control. The DAC switch closes for 40.8 ns while the input switch holds the bottom plate at VIN, the DAC switch opens, the input switch opens 0.5 ns later, the first share closes 1 ns after that, the bottom switch closes 1.5 ns after the share, and the charge is read 93 ns after the share closed. The same curve with the input switch opening 0.5 ns before the DAC switch shows what the release order gains.

The charge is what leaves the stage's CH1 port. The error is that charge less the ideal charge, C_S (VDAC - VIN - V1) + C_P (VDAC - V1), where V1 is the settled share level from VCM and C_P is the top plate's parasitic. C_S is the charge from VIN while the DAC switch moves the top plate, divided by that move, since the input switch holds the bottom plate. The top plate's capacitance with the bottom plate held is a 1 fC reference charge, injected at 1 ns, over the step it gives before the DAC switch closes, and C_P is that less C_S. The reference charge also moves the bottom plate through C_S until the input switch brings it back to VIN, so the DAC switch closes 20 ns after the pulse ends, to let the bottom plate settle first. C_S and C_P are the mean over the 18 runs of each reference, because one run's reading of C_P scatters over up to 0.09 fF. The error's offset and slope belong to the DAC constants and the gain. Its distance from its own least-squares line, referred to C_S, is the nonlinearity.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_S (fF) | 216.70 | 244.72 | 190.62 |
| C_P (fF) | 15.11 | 15.43 | 14.74 |
| nonlinearity, DAC switch first, VREFP (mV) | 0.0715 | 0.0322 | 0.1094 |
| nonlinearity, DAC switch first, VREFN (mV) | 0.0380 | 0.0909 | 0.0706 |
| nonlinearity, input switch first, VREFP (mV) | 1.400 | 1.076 | 1.667 |
| nonlinearity, input switch first, VREFN (mV) | 1.313 | 1.048 | 1.442 |
| input_error_mv (row stage_input_error, at most 0.126 mV, VREFP) | 0.0715 | 0.0322 | 0.1094 |

The row holds at every corner at both references. The margin is smallest at ff_hot, at VREFP (0.109 mV against 0.126 mV, about 13 %). The release order takes the nonlinearity down by a factor of 15 to 33 at VREFP and 11.5 to 34.5 at VREFN. The design review's finding on the release order gave 0.035 mV with this order against 1.64 mV with the input switch opening first, from a transient at tt on an idealised stage (a 209 fF C_S with 5 fF and 20 fF plate parasitics, 2 um low-threshold input and DAC gates and a 20.9 pF C_H1), which agrees in size with the extracted stage at tt. At VREFP the remaining bow in the release order is smooth and peaks near mid-range. At VREFN the error climbs over most of the range, and most of its curvature lies above VCM + 0.1 V, where the input switch's resistance rises steeply (results page "Transmission-gate on-resistance on SKY130"). A possible cause is that the bottom plate's impedance during the DAC switch's opening follows the input switch's resistance and shifts how the DAC switch's channel charge divides, so the DAC constant depends slightly on VIN. Nine points resolve the curve, because the error is smooth between them.

CI runs the curve at VREFP only. The VREFN columns come from the same command with `--references vrefp,vrefn`, run outside signoff on each corner's netlist and header, which are identical to the CI run's. That run's VREFP figures, the settling residuals and the injected charges equal the CI run's, and input_error_mv becomes the worse of the two references (0.0909 mV at ss_cold). The run must use signoff's ngspice set-up, which sets SPICE_USERINIT_DIR to the run's spice folder (its .spiceinit selects ngbehavior=hsa) and PDK to sky130A. Give the folder as an absolute path, because ngspice runs in the deck's folder. Without that start-up file, ngspice runs in no compatibility mode and the figures move. The curve's errors at ff_hot shift by about 0.007 fC, second_residual at ss_cold by 20 % and the residuals at the floor by up to a factor of 5.

    SPICE_USERINIT_DIR=$PWD/build/signoff/modulator_sky130/spice PDK=sky130A \
        .venv/bin/python -m gossamer_charge.measure.stage --corner tt --references vrefp,vrefn \
        --netlist build/signoff/modulator_sky130/spec/stage/tt/cells.spice \
        --header build/signoff/modulator_sky130/spec/stage/tt/header.spice --folder build/studies/stage_both/tt

Copy cells.spice, header.spice and the .spiceinit elsewhere first if a later signoff run may replace them, and check the corner on the header's first line.

### tt

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 202.036 | 1.6129 | 2.1625 | -28.592 | 0.3269 | 1.3741 |
| -0.3 | 180.604 | 1.6218 | 2.1718 | -50.010 | 0.3494 | 1.3514 |
| -0.2 | 159.171 | 1.6297 | 2.1675 | -71.427 | 0.3734 | 1.3130 |
| -0.1 | 137.737 | 1.6357 | 2.1229 | -92.843 | 0.3979 | 1.2313 |
| 0.0 | 116.298 | 1.6377 | 1.9758 | -114.260 | 0.4224 | 1.0544 |
| +0.1 | 94.853 | 1.6330 | 1.6936 | -135.675 | 0.4479 | 0.7623 |
| +0.2 | 73.402 | 1.6229 | 1.3490 | -157.084 | 0.4796 | 0.4118 |
| +0.3 | 51.950 | 1.6109 | 1.0118 | -178.489 | 0.5158 | 0.0608 |
| +0.4 | 30.505 | 1.6069 | 0.6992 | -199.910 | 0.5358 | -0.2754 |

### ss_cold

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 226.912 | 1.3655 | 1.9058 | -31.164 | 0.6909 | 1.6230 |
| -0.3 | 202.705 | 1.3725 | 1.9114 | -55.359 | 0.7105 | 1.5957 |
| -0.2 | 178.497 | 1.3788 | 1.9076 | -79.551 | 0.7329 | 1.5619 |
| -0.1 | 154.288 | 1.3838 | 1.8895 | -103.739 | 0.7592 | 1.5191 |
| 0.0 | 130.077 | 1.3870 | 1.8483 | -127.922 | 0.7907 | 1.4603 |
| +0.1 | 105.863 | 1.3875 | 1.7561 | -152.100 | 0.8273 | 1.3565 |
| +0.2 | 81.646 | 1.3842 | 1.5558 | -176.277 | 0.8648 | 1.1458 |
| +0.3 | 57.427 | 1.3798 | 1.2700 | -200.473 | 0.8825 | 0.8458 |
| +0.4 | 33.215 | 1.3816 | 0.9722 | -224.693 | 0.8766 | 0.5282 |

### ff_hot

| VIN - VCM (V) | charge, VREFP (fC) | error, VREFP (fC) | error, input first, VREFP (fC) | charge, VREFN (fC) | error, VREFN (fC) | error, input first, VREFN (fC) |
|---|---|---|---|---|---|---|
| -0.4 | 178.296 | 1.2933 | 1.8093 | -26.661 | -0.5180 | 0.6113 |
| -0.3 | 159.447 | 1.3026 | 1.8010 | -45.498 | -0.4964 | 0.5573 |
| -0.2 | 140.595 | 1.3099 | 1.7431 | -64.335 | -0.4746 | 0.4403 |
| -0.1 | 121.740 | 1.3129 | 1.5862 | -83.173 | -0.4538 | 0.2345 |
| 0.0 | 102.878 | 1.3095 | 1.2987 | -102.012 | -0.4346 | -0.0672 |
| +0.1 | 84.010 | 1.3007 | 0.9260 | -120.851 | -0.4144 | -0.4338 |
| +0.2 | 65.139 | 1.2878 | 0.5458 | -139.684 | -0.3888 | -0.8130 |
| +0.3 | 46.264 | 1.2707 | 0.1948 | -158.509 | -0.3551 | -1.1774 |
| +0.4 | 27.388 | 1.2538 | -0.1230 | -177.333 | -0.3197 | -1.5212 |

No plot is included, because matplotlib is not installed in the project's environment.

## Injection table

The command below writes spec/stage_injection_sky130.yaml from a whole signoff run's values table and the stage logs beside it. It refuses a run whose table lacks a stage row, holds one that is not a number, or disagrees with the log. The table holds every injected charge and each curve's errors in SI units, with its source and commit in its header.

    .venv/bin/python -m gossamer_charge.measure.stage --tables build/signoff/modulator_sky130/spec/values.csv \
        --run 'signoff run signoff/modulator_sky130.toml (build/signoff/modulator_sky130)' \
        --out spec/stage_injection_sky130.yaml

You can also pass three values tables, one from a `signoff sim` of the stage bench at each corner.

## CPU time

Each corner of CI runs 36 ngspice decks one after the other on one thread: nine settling cases, nine openings and 18 curve points at VREFP. The command prints its wall time and the CPU time of its ngspice runs. The run with both references (54 decks) was timed with /usr/bin/time, with the three corners side by side.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| CI, ngspice alone as the command prints it (s) | 50.5 | 48.1 | 46.5 |
| CI, wall time as the command prints it (s) | 51.3 | 55.6 | 52.2 |
| both references, ngspice alone (s) | 85.9 | 86.0 | 89.7 |
| both references, user + system (s) | 86.8 | 86.9 | 91.0 |

A second full signoff run of the same code printed 45.6, 44.4 and 48.1 s of ngspice time with the same figures, so the times move by up to about 10 % from run to run. Timed one deck at a time at tt, a curve point costs about 1.8 s, a settling case about 0.8 s and an opening about 0.6 s, so the curve takes about 70 % of a corner. The three corners of the CI run cost about 2.4 CPU-minutes of ngspice time.

## Hand checks

The zeroing residual is checked against e^(-T/tau), with tau = R_on C_H2 C_H2Z / (C_H2 + C_H2Z) from the CI run's own figures. R_on is the voltage across the switch over its current 11 ns after it closes, and the capacitances are the charge through the C_H2Z meter over each plate's move. T is 43.9 ns, the window less half the closing edge.

| corner | R_on (Ohm) | C_H2, C_H2Z (pF) | tau (ns) | e^(-T/tau) | zero_residual | tau from the residual (ns) |
|---|---|---|---|---|---|---|
| tt | 195.1 | 21.707, 21.665 | 2.116 | 9.7e-10 | 7.75e-10 | 2.093 |
| ss_cold | 205.9 | 24.513, 24.467 | 2.521 | 2.7e-8 | 2.80e-8 | 2.524 |
| ff_hot | 181.8 | 19.087, 19.057 | 1.734 | 1.0e-11 | 5.27e-12 | 1.691 |

The time constants agree within 2.5 %. A factor of 2 in R_on would move the residual by at least 3.8 decades.

The DAC switches' injection is checked against half the channel charge plus the overlap charge that the gate's swing couples after the device turns off. An ngspice operating point of the kit's lvt devices at tt and 27 C (W = 2 um, the four fingers together, each body on its supply as in the cell) gives, for the nfet (L = 0.15 um), an intrinsic gate capacitance of 1.66 fF, an overlap of 0.51 fF per side and Vt = 0.64 V at 0.2 V, and for the pfet (L = 0.35 um) 5.39 fF, 0.04 fF and |Vt| = 0.42 V at 1.2 V.

| switch | channel charge, half to TOP (fC) | overlap after turn-off (fC) | estimate (fC) | inject (fC), tt |
|---|---|---|---|---|
| DACL at VREFN (nfet on, pfet off) | -1.66 x (1.6 - 0.64) / 2 = -0.80 | nfet -0.51 x 0.84 = -0.43, pfet +0.04 x 1.8 = +0.07 | -1.16 | -0.855 |
| DACH at VREFP (pfet on, nfet off) | +5.39 x (1.2 - 0.42) / 2 = +2.10 | nfet -0.51 x 1.8 = -0.92, pfet +0.04 x 1.02 = +0.04 | +1.22 | +1.317 |

The measured charges are 74 % and 108 % of the estimates, with the right signs. The estimate gives each side half of the channel charge, and the real split depends on the edge rate and on the impedance of each side, so the estimate holds only to some tens of percent.

The ideal charge is checked at tt, VREFP and VIN = VCM - 0.4 V, from the CI run's deck of that point. C_S times 0.9 V is 195.03 fC, C_P times 0.5 V adds 7.55 fC, and the settled level of 9.32 mV (202.04 fC over the 21.67 pF that the meter and the level give) takes (C_S + C_P) x 9.32 mV = 2.16 fC, which leaves 200.42 fC. The bench's charge less its error is also 200.42 fC.

C_S itself is 216.70 fF at tt. The kit's MIM model gives 206.05 fF for the unit (2 fF/um2 on 10.15 um x 10.15 um, with the model's 0.15 um bias), the unit's extracted fringe adds 9.20 fF, and the stage's extracted wiring between TOP and BOT, whose tracks lie side by side in the upper channel, adds 1.45 fF. Together they make 216.70 fF.

## Corner crossings

The bench was run once at four of the plan's crossings, outside CI, with `signoff sim signoff/modulator_sky130.toml stage --corner CORNER --at SETTING -j 1` (each about 47 CPU-s). The passives follow the base corner, so the two crossings with the passives of the opposite corner are not run.

| crossing | base corner and setting | sampling | first share | second share | zeroing | stage_residual | stage_input_error (mV) |
|---|---|---|---|---|---|---|---|
| ss at 85 C | ss_cold, temp=85 | 3.5e-7 | 1.9e-15 | 1.4e-9 | 2.0e-6 | 3.5e-7 | 0.045 |
| ff at -40 C | ff_hot, temp=-40 | 6.3e-15 | 3.3e-15 | 3.2e-15 | 6.7e-16 | 6.3e-15 | 0.118 |
| ff at 85 C and 1.62 V | ff_hot, vdd=1.62 | 7.6e-14 | 1.1e-14 | 2.0e-11 | 3.3e-8 | 2.0e-11 | 0.108 |
| ss at -40 C and 1.62 V | ss_cold, vdd=1.62 | 2.3e-7 | 2.4e-5 | 4.4e-3 | 7.9e-4 | 4.4e-3 | 0.093 |

Both rows hold at three crossings. At ss, -40 C and 1.62 V the second share leaves 4.4e-3 in its 44 ns, above both the 1e-4 sizing target and the specification's 1e-3 for settling_error, because the low-threshold share path reaches 56 kOhm near 0.85 V at that supply (design study, "Share switches"). The zeroing event leaves 7.9e-4 there. The specification judges settling_error at 1.8 V, and the design study's loop keeps 81.4 dB with a larger residual (0.018) on this event, so the miss is written into the pending list and not mended. The input error stays within its row at every crossing, with the least margin at ff and -40 C (0.118 mV).

## Not run

The bench was not run under mismatch or at the crossings with the passives of the opposite corner. The curve at VREFN is not part of CI. The opening of the bottom switch is measured with the first share closed, which is the order in which its charge can reach C_H1. The bottom switch's opening together with the share path's, as PHI(k+1) falls, is not measured.
