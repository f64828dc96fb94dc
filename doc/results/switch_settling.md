Made by `python studies/switch_settling.py` (working tree c81aa20 with local changes, signoff 1.6c).

# Charge-sharing time constant of a transmission gate

The switch_settling testbench joins C_S (one mim_w10_l10) and C_H through one tg_std_n100_p100_l15_35_f1, all as extracted netlists. Two hold capacitors are run side by side:

- h1: C_H is one mim_w30_l30
- h11: C_H is eleven mim_w30_l30 in parallel

The bottom plates sit at VCM = 0.7 V. The C_S top plate is preset by .ic to 1.2 V and the C_H top plate to 0.7 V, and the switch is closed from the start (EN at VDD, ENB at 0), so the transient begins with a 0.5 V step across the switch. The transient runs 40 ns with reltol 1e-6, vntol 1e-9 and a 2 ps maximum step, and every pair reaches 1e-6 of the step by 18.2 ns.

Each capacitance is the charge through a 0 V sense source next to its plate, divided by the change of that plate's voltage. It contains the MIM, its extracted wiring and the corner's capacitor model, but not the junctions of the switch. R_on is the on-resistance of a second instance of the same cell with 1 mV across it, from a DC operating point at VCM and at the settled voltage. The measured time constant is taken from the tail, tau_measured = (t(e^-6) - t(e^-3)) / 3, where t(x) is the time at which V(C_S top) - V(C_H top) falls to x times its start. The two forms use R_on at VCM:

| form | time constant |
|---|---|
| series (plan) | tau_series = R_on C_S C_H / (C_S + C_H) |
| paper, Section III-A, equations 10 and 11 | tau_paper = R_on (C_S + C_H) |

Each corner is one run of `signoff sim signoff/primitives_sky130.toml switch_settling --corner CORNER --at vdd=1.8`, and its log is kept in build/studies/switch_settling/CORNER_vdd1.8/.

## Time constants

| corner | pair | C_S (fF) | C_H (fF) | R_on at VCM (kOhm) | tau_measured (ns) | tau_series (ns) | tau_paper (ns) | tau_measured / tau_series | tau_paper / tau_measured | (C_S + C_H)^2 / (C_S C_H) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | h1 | 244.7 | 2122 | 3.298 | 1.158 | 0.723 | 7.81 | 1.60 | 6.7 | 10.8 |
| ss_cold | h11 | 244.7 | 23344 | 3.298 | 0.857 | 0.798 | 77.79 | 1.07 | 90.7 | 97.4 |
| tt | h1 | 216.7 | 1900 | 2.631 | 0.682 | 0.512 | 5.57 | 1.33 | 8.2 | 10.9 |
| tt | h11 | 216.7 | 20903 | 2.631 | 0.594 | 0.564 | 55.57 | 1.05 | 93.6 | 98.5 |

## Settling times

Times are in ns from the closing of the switch. The last three columns take R_on at the voltage that both plates settle to instead of VCM.

| corner | pair | t(e^-1) | t(e^-3) | t(e^-6) | t(1e-6) | t(e^-6) / 6 | settled (V) | R_on settled (kOhm) | tau_series, settled R_on (ns) | tau_measured / that |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | h1 | 2.77 | 5.88 | 9.35 | 18.16 | 1.559 | 0.7521 | 5.105 | 1.120 | 1.03 |
| ss_cold | h11 | 2.57 | 4.88 | 7.45 | 13.98 | 1.242 | 0.7052 | 3.422 | 0.829 | 1.03 |
| tt | h1 | 1.38 | 3.01 | 5.06 | 10.29 | 0.843 | 0.7517 | 3.417 | 0.665 | 1.03 |
| tt | h11 | 1.36 | 2.80 | 4.58 | 9.14 | 0.764 | 0.7052 | 2.693 | 0.577 | 1.03 |

## Reading

The circuit follows the series form. With R_on at VCM, tau_measured is 1.05 to 1.60 times tau_series. With R_on at the settled voltage it is about 1.03 times, and that remainder is consistent with R_on still changing over the tail window. With C_H of one unit, the plates settle at 0.752 V, 52 mV above VCM, where the standard gate's R_on at ss_cold is 5.10 kOhm instead of 3.30 kOhm. With eleven units the settled voltage is 0.7052 V and the deviation is small.

The paper's form overstates the measured time constant by 6.7 to 93.6 times. For the same R_on the two forms differ by exactly (C_S + C_H)^2 / (C_S C_H), which is 10.8 for one unit and 97.4 for eleven at ss_cold. With one unit at ss_cold the measured ratio falls short of that by 1.60 times, which is mostly the ratio of R_on at the settled voltage to R_on at VCM (1.55). A factor of two in either form, or the two forms exchanged, would stand out clearly.

The start of the step is slower than the tail. With 0.5 V across it the gate is far from its linear region and its current is limited. Over the first e-fold at ss_cold it carries about 25 uA on average, while a linear 3.30 kOhm would start at 152 uA, so t(e^-1) is 2.77 ns, or 2.4 tail time constants. Note that a single-pole residual e^(-T/tau) counted from the closing of the switch must therefore use t(e^-6) / 6 or add this delay, not the tail time constant alone.

The charge into C_H exceeds the charge out of C_S by 0.9 to 1.3 %. This is the switch's own capacitance on the C_S side discharging through the channel, about 2.2 to 2.7 fF, so C_S above leaves out about 1 % of its node.

## Comparison with the plan

| corner | C_S in the plan (fF) | C_S measured (fF) | difference |
|---|---|---|---|
| tt | 209 | 216.7 | +3.7 % |
| ss_cold | 234 | 244.7 | +4.6 % |

The extracted unit is larger than the plan's C_S at both corners. Its netlist (cells.spice in each run folder) adds about 10.6 fF of wiring capacitance on the top plate, between the plates and to the substrate, to the kit's MIM device. Without it, C_S would be 206.0 fF at tt, 234.1 fF at ss_cold.

## Hand check

At ss_cold with one unit of C_H, the bench measured R_on = 3.298 kOhm, C_S = 244.7 fF and C_H = 2122.2 fF. By hand:

- C_S + C_H = 244.7 + 2122.2 = 2366.8 fF
- C_S C_H / (C_S + C_H) = 244.7 x 2122.2 / 2366.8 = 219.4 fF
- tau_series = 3.298 kOhm x 219.4 fF = 0.7234 ns, against 0.7234 ns from the bench
- tau_paper = 3.298 kOhm x 2366.8 fF = 7.805 ns, against 7.805 ns from the bench
- tau_paper / tau_series = 10.79, and 2366.8^2 / (244.7 x 2122.2) = 10.79

The measured tail, 1.158 ns, lies between tau_series and tau_paper, much closer to tau_series on a log scale, and is 1.60 times tau_series.
