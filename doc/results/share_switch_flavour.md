Made by `python studies/share_switch_flavour.py` (working tree 5d449ba with local changes, signoff 1.6c).

# Flavour of the share switches

Each share path (the C_S top plate to C_H1, the C_S top plate to C_H2, and C_FB to C_H2) is two transmission gates in series. While the path is open, a middle switch, driven inverted, ties the node between them to VCM (0.7 V). The candidates are two 1 um single-finger cells:

| flavour | cell | devices (W/L in um) |
|---|---|---|
| std | tg_std_n100_p100_l15_15_f1 | nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.15 |
| lvt | tg_lvt_n100_p100_l15_35_f1 | nfet_01v8_lvt 1.0/0.15, pfet_01v8_lvt 1.0/0.35 |

The series gates of every share path use the lvt cell, and the middle switches stay standard. The choice is made on the extracted cells with the kit's combined continuous models, from the leakage at ff_hot and the on-resistance at ss_cold, each judged by its effect on the behavioural loop.

## Off-state leakage

The share_leakage testbench holds each path open onto a 20.9 pF hold capacitor whose far plate is at VCM, with the C_S side of the path at 0.2, 0.7 or 1.2 V (VREFN, VCM, VREFP) and the hold node preset to 0.6, 0.7 or 0.8 V. The operating point settles every node, including the floating middle node of a path without its middle switch, and the transient then runs one period (97.66 ns). The charge is the integral of the current through a 0 V source in front of the hold capacitor, positive into the hold node, and the step is that charge over 20.9 pF. The steps are a few nV, far below the transient's voltage tolerance (reltol times the node voltage, 7 uV), so they are not read from the node. gmin is lowered to 1e-15 S because ngspice puts it across every junction, and its share of each figure is gmin (VDD - 2 V_hold), at most 0.6 fA.

Each corner is one run of `signoff sim signoff/primitives_sky130.toml share_leakage --corner CORNER --at vdd=1.8 -j 1`, and its log is kept in build/studies/share_switch/share_leakage/CORNER_vdd1.8/. The paths are:

| path | gates and middle switch |
|---|---|
| std_reduced | standard gates, standard middle switch |
| std_bare | standard gates, no middle switch |
| lvt_reduced | lvt gates, lvt middle switch |
| lvt_mixed | lvt gates, standard middle switch |
| lvt_bare | lvt gates, no middle switch |

### ff_hot at 1.8 V

Mean current in fA over the period, and in parentheses the step on 20.9 pF in nV.

| C_S side (V) | hold (V) | std_reduced | std_bare | lvt_reduced | lvt_mixed | lvt_bare |
|---|---|---|---|---|---|---|
| 0.2 | 0.6 | -80.5 (-0.376) | -80.8 (-0.378) | -554 (-2.59) | -554 (-2.59) | -1406 (-6.57) |
| 0.2 | 0.7 | -85.4 (-0.399) | -85.8 (-0.401) | -554 (-2.59) | -554 (-2.59) | -1452 (-6.78) |
| 0.2 | 0.8 | -86.7 (-0.405) | -87.3 (-0.408) | -555 (-2.59) | -555 (-2.59) | -1495 (-6.98) |
| 0.7 | 0.6 | -80.5 (-0.376) | -80.7 (-0.377) | -554 (-2.59) | -554 (-2.59) | -1060 (-4.95) |
| 0.7 | 0.7 | -85.4 (-0.399) | -85.7 (-0.401) | -554 (-2.59) | -554 (-2.59) | -1103 (-5.15) |
| 0.7 | 0.8 | -86.7 (-0.405) | -87.1 (-0.407) | -555 (-2.59) | -555 (-2.59) | -1145 (-5.35) |
| 1.2 | 0.6 | -80.5 (-0.376) | -80.7 (-0.377) | -554 (-2.59) | -554 (-2.59) | -868 (-4.06) |
| 1.2 | 0.7 | -85.4 (-0.399) | -85.7 (-0.400) | -554 (-2.59) | -554 (-2.59) | -905 (-4.23) |
| 1.2 | 0.8 | -86.7 (-0.405) | -87.1 (-0.407) | -555 (-2.59) | -555 (-2.59) | -942 (-4.40) |

### Every corner

Most positive and most negative mean current of each path over every level, in fA.

| path | ff_hot, most positive | ff_hot, most negative | tt, most positive | tt, most negative | ss_cold, most positive | ss_cold, most negative |
|---|---|---|---|---|---|---|
| std_reduced | -80.5 | -86.7 | 0.109 | -0.632 | -0.353 | -0.357 |
| std_bare | -80.7 | -87.3 | 1.17 | -1.03 | -0.202 | -0.555 |
| lvt_reduced | -554 | -555 | -2.20 | -2.35 | -0.998 | -1.00 |
| lvt_mixed | -554 | -555 | -2.20 | -2.35 | -0.998 | -1.00 |
| lvt_bare | -868 | -1495 | -2.65 | -2.90 | -1.16 | -1.24 |

At ff_hot no path leaks more than 1495 fA. With the middle switch in place, the current does not follow the C_S-side level, and over every level it changes by at most 1.08 times. It is therefore the leakage of the inner gate's own hold-side junctions, not channel current, since both gates sit near mid-rail with their gates at the rails and are far below threshold. The lvt path leaks at most 555 fA, 6.4 times the standard path's 86.7 fA, which moves 20.9 pF by 2.59 nV per period. The middle switch lowers the lvt path's worst current 2.70 times, from 1495 fA, but the standard path's only 1.006 times, because its channels leak far less than its junctions.

A standard middle switch gives the lvt path the same figures as an lvt one within 1 %, since the closed switch only has to hold the middle node at VCM.

At tt and ss_cold no path leaks more than 2.90 fA, and gmin's share of those figures is not negligible.

## On-resistance

The share_ron testbench closes both gates of a path (EN at VDD, ENB at 0), forces the far end to the node voltage and the near end 1 mV above it, and prints R_on as 1 mV over the current. It sweeps the node from 0.2 V to 1.2 V in 25 mV steps, and it measures one gate of each cell alone in the same way. Each supply is one run of `signoff sim signoff/primitives_sky130.toml share_ron --corner ss_cold --at vdd=VDD -j 1`, and its log is kept in build/studies/share_switch/share_ron/ss_cold_vddVDD/. Series R_on in kOhm, on 0.1 V steps and at each peak:

| node (V) | std, ss_cold 1.62 V | lvt, ss_cold 1.62 V | std, ss_cold 1.8 V | lvt, ss_cold 1.8 V |
|---|---|---|---|---|
| 0.200 | 2.15 | 1.86 | 1.76 | 1.58 |
| 0.300 | 2.60 | 2.14 | 1.99 | 1.74 |
| 0.400 | 3.39 | 2.58 | 2.33 | 1.95 |
| 0.500 | 5.15 | 3.35 | 2.88 | 2.28 |
| 0.600 | 11.2 | 5.07 | 3.94 | 2.80 |
| 0.700 | 52.6 | 10.8 | 6.60 | 3.76 |
| 0.800 | 562 | 39.9 | 18.2 | 5.96 |
| 0.850 | 1970 | 56.0 | 42.0 | 8.38 |
| 0.875 | 2546 | 54.7 | 68.8 | 10.3 |
| 0.900 | 2119 | 50.0 | 116 | 13.1 |
| 1.000 | 313 | 32.1 | 351 | 27.5 |
| 1.100 | 68.9 | 23.1 | 85.1 | 24.0 |
| 1.200 | 30.4 | 18.1 | 34.2 | 18.7 |

## Settling of the share events

The worst series R_on from 0.5 V to 0.9 V gives tau = R_on C_series with C_S = 209 fF and 100 units per hold capacitor, through the sizing study's functions and with its windows (95.7 ns for C_S with C_H1 and 46.8 ns for C_S with C_H2 and C_FB). The last column is the largest series R_on that reaches the sizing target of 0.0001 in the shorter window.

| run | flavour | worst 0.5 V to 0.9 V (kOhm) | node (V) | worst 0.2 V to 1.2 V (kOhm) | node (V) | at VCM (kOhm) | C_series (fF) | residual, C_S with C_H1 | residual, C_S with C_H2 and C_FB | largest R for 0.0001 (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold 1.62 V | std | 2546 | 0.875 | 2546 | 0.875 | 52.6 | 206.9 | 0.83 | 0.91 | 24.6 |
| ss_cold 1.62 V | lvt | 56.0 | 0.850 | 56.0 | 0.850 | 10.8 | 206.9 | 0.00026 | 0.018 | 24.6 |
| ss_cold 1.8 V | std | 116 | 0.900 | 385 | 0.975 | 6.60 | 206.9 | 0.019 | 0.14 | 24.6 |
| ss_cold 1.8 V | lvt | 13.1 | 0.900 | 28.0 | 1.025 | 3.76 | 206.9 | 4.3e-16 | 3e-08 | 24.6 |

At ss_cold and 1.62 V the standard path reaches 2546 kOhm at 0.875 V, where neither of its devices is on, and leaves 0.91. Even at 1.8 V it leaves 0.14 with its worst figure at 0.900 V. The lvt path leaves at most 0.018, which is above the specification's 0.001 for settling_error. That row is judged at 1.8 V, where the lvt path leaves 3e-08, and the share events settle near VCM, where the lvt path is far below its worst figure. Note that the extracted C_S at ss_cold is about 17 % above 209 fF, which lengthens every tau by the same fraction.

## Effect on the loop

The behavioural loop runs 65536 periods, OSR 256, seed 1, with kT/C noise and 90 uVrms comparator noise, over differential amplitudes from 0.1 V to 0.8 V, and the table gives the peak SNDR. The model takes one constant leakage per hold node and side, so the signal-dependent leakage is taken as its worst constant. Every open path is put at its largest current over every C_S-side level and hold level, into the P side and out of the N side. The measured current is nearly all junction leakage that flows the same way on both sides, so this fully differential form overstates its effect. There are 3 open paths on C_H1 and 5 on C_H2 (four second shares and the feedback share), which counts the closed path of each phase as open. C_H2Z, which no share path touches, is given no leakage. The residual rows take the worst residuals of the share events above and leave every other event settled. Each case is a sweep of its own with the same seed.

The P side of C_H1 stays within 21.9 mV of VCM at 0.8 V input, inside the measured hold levels.

| case | leakage_h1, P and N (pA) | leakage_h2, P and N (pA) | residual_h1 | residual_h2 | peak SNDR (dB) |
|---|---|---|---|---|---|
| no leakage | 0, 0 | 0, 0 | 0 | 0 | 81.9 |
| ff_hot leakage, std_reduced | 0.260, -0.260 | 0.434, -0.434 | 0 | 0 | 81.5 |
| ff_hot leakage, std_bare | 0.262, -0.262 | 0.436, -0.436 | 0 | 0 | 81.5 |
| ff_hot leakage, lvt_reduced | 1.66, -1.66 | 2.77, -2.77 | 0 | 0 | 81.4 |
| ff_hot leakage, lvt_mixed | 1.66, -1.66 | 2.77, -2.77 | 0 | 0 | 81.4 |
| ff_hot leakage, lvt_bare | 4.48, -4.48 | 7.47, -7.47 | 0 | 0 | 82.5 |
| 1 nA on each hold node | 1000, -1000 | 1000, -1000 | 0 | 0 | 81.7 |
| 10 nA on each hold node | 10000, -10000 | 10000, -10000 | 0 | 0 | 81.8 |
| 100 nA on each hold node | 100000, -100000 | 100000, -100000 | 0 | 0 | 79.8 |
| ss_cold 1.62 V residuals, std | 0, 0 | 0, 0 | 0.83 | 0.91 | 50.7 |
| ss_cold 1.62 V residuals, lvt | 0, 0 | 0, 0 | 0.00026 | 0.018 | 81.4 |
| ss_cold 1.8 V residuals, std | 0, 0 | 0, 0 | 0.019 | 0.14 | 80.6 |
| ss_cold 1.8 V residuals, lvt | 0, 0 | 0, 0 | 4.3e-16 | 3e-08 | 81.9 |

Every case draws the same noise, and the measured leakage moves the peak SNDR by at most 0.61 dB from the loop without it. 4 copies of that loop with noise drawn independently spread from 81.4 dB to 82.4 dB, which is the resolution of a single run, so the measured leakage has no effect that these runs can see. Even 100 nA of constant differential leakage on both hold nodes, 13380 times the largest leakage in the table, keeps the loop at or above the specification's 70 dB.

## Choice

| flavour | peak SNDR with ff_hot leakage (dB) | peak SNDR with ss_cold 1.62 V residuals (dB) |
|---|---|---|
| std | 81.5 | 50.7 |
| lvt | 81.4 | 81.4 |

The sndr_peak row needs 70 dB at ff_hot, and the sndr_supply stretch row needs 65 dB at ss_cold and 1.62 V. Only the lvt flavour meets both. The lvt flavour is used for the first share, the second share and the feedback share (the last at 0.42 um), whose plates start at VREFN or VREFP and settle near VCM, so the weak region of the standard gate lies in their path. The middle switches, the bottom-to-VCM switches and the hold reset keep standard devices. One side of each is at VCM, so the device that conducts keeps an overdrive of VDD - VCM on the nfet or VCM on the pfet, and standard devices leak less.

## Hand check

Leakage of lvt_mixed at ff_hot with the C_S side at 1.2 V and the hold node at 0.7 V:

- current at the operating point, I = -554.5 fA
- I T / C = -554.5 fA x 97.66 ns / 20.9 pF = -2.591 nV
- the transient's charge over the period, -54.15 zC, over 20.9 pF = -2.591 nV, 0.0077 % from I T / C

Series R_on against one gate at each worst node:

| run | flavour | node (V) | series over single |
|---|---|---|---|
| ss_cold 1.62 V | std | 0.875 | 1.999 |
| ss_cold 1.62 V | lvt | 0.850 | 2.002 |
| ss_cold 1.8 V | std | 0.900 | 2.000 |
| ss_cold 1.8 V | lvt | 0.900 | 2.002 |

One gate against the on-resistance study's table (Transmission-gate on-resistance on SKY130, std15_15 and lvt15_35 at ss_cold and 1.62 V):

| flavour | node (V) | this testbench (kOhm) | on-resistance study (kOhm) |
|---|---|---|---|
| std | 0.7 | 26.3 | 26.3 |
| std | 0.8 | 281 | 281 |
| lvt | 0.7 | 5.42 | 5.42 |
| lvt | 0.8 | 19.9 | 19.9 |

The checks require the charge within 1 % of I T, every series over single ratio within 2 % of 2, and one gate within 1 % of the on-resistance study, so a factor of two in the period, the capacitor or the count of gates would show. Every check passes.

## CPU time

| testbench | corner | VDD (V) | CPU (s) |
|---|---|---|---|
| share_leakage | ff_hot | 1.8 | 4.0 |
| share_leakage | tt | 1.8 | 15.9 |
| share_leakage | ss_cold | 1.8 | 14.9 |
| share_ron | ss_cold | 1.62 | 2.5 |
| share_ron | ss_cold | 1.8 | 2.5 |

Each run is single-threaded. The whole study took 104 CPU seconds, with the loop runs.
