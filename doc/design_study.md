# Design study of the SKY130 modulator

This study fixes the operating point, the switch sizes and the comparator noise target that the layout work builds. Every figure below names the command that produced it. Each command is run from the repository root after `make views`, prints its progress, and rewrites its full tables under doc/results. The transistor-level figures come from `signoff sim` runs of the project's testbenches on the extracted cells of signoff/primitives_sky130.toml. The loop figures come from the behavioural model in `gossamer_charge.modulator` with 2^16 periods, OSR 256, a signal near 5 kHz at a prime bin, seed 1, and differential input amplitudes from 0.1 V to 0.8 V, taking the peak over amplitude.

## Operating point

You can run the loop at VCM = 0.7 V with Vr = 0.5 V, or at VCM = 0.9 V with Vr = 0.7 V. The study chooses VCM = 0.7 V and Vr = 0.5 V, and spec/modulator_sky130.yaml holds that choice.

| quantity | VCM 0.7 V, Vr 0.5 V | VCM 0.9 V, Vr 0.7 V | command |
|---|---|---|---|
| switch-node range, VCM +- (Vr + 0.4 V) | -0.2 V to 1.6 V | -0.2 V to 2.0 V | by hand |
| upper margin to VDD + 0.2 V at 1.8 V and at 1.62 V | 0.4 V and 0.22 V | 0 V and -0.18 V | by hand |
| 1 um standard gate at VCM, ss_cold (pfet L 0.15 or 0.35) | 3.30 kOhm | 58.2 or 60.2 kOhm | `python studies/switch_ron.py` |
| 1 um lvt gate at VCM, ss_cold | 1.88 kOhm | 6.53 kOhm | `python studies/switch_ron.py` |
| tail headroom of a pfet_01v8_lvt pair, ss_cold at 1.8 V and 1.62 V | 0.433 V and 0.253 V | 0.233 V and 0.053 V | `python studies/input_pair_headroom.py` |
| tail headroom of an nfet_01v8 pair, ss_cold | 0.037 V | 0.237 V | `python studies/input_pair_headroom.py` |
| peak SNDR with 90 uVrms comparator noise and kT/C noise | 82.1 dB | 84.4 dB | `python studies/comparator_noise.py` |

The higher point gives the comparator more signal and gains 2.3 dB, but its switch nodes reach exactly VDD + 0.2 V at 1.8 V and pass it at every lower supply, so the 1.62 V stretch point would forward-bias junctions. It also puts the charge-sharing switches where the standard devices are weakest, which forces low-threshold switches (and their leakage) onto the hold capacitors, and its pmos input pair keeps only 53 mV of tail headroom at ss_cold and 1.62 V. At VCM = 0.7 V the pfet_01v8_lvt input pair keeps at least 0.25 V, and an nmos pair would have none, so the comparator uses the pmos pair. Note that the lower node limit is reached exactly at -0.2 V on both points, so the input range must stop at VCM +- 0.4 V.

## Switch on-resistance

The switch_ron testbench holds a 1 um single-finger gate closed, forces 1 mV across it and sweeps the node from 0 V to 1.8 V in 0.1 V steps (`python studies/switch_ron.py`). Values are in kOhm.

| gate | node | tt | ss_cold | ff_hot | ss_cold at 1.62 V |
|---|---|---|---|---|---|
| standard, pfet L 0.35 | 0.7 V | 2.63 | 3.30 | 2.23 | 26.3 |
| standard, pfet L 0.35 | 1.0 V | 63.2 | 769 | 17.7 | 2846 |
| standard, pfet L 0.15 | 1.0 V | 18.4 | 175 | 7.49 | 156 |
| lvt, pfet L 0.35 | 0.7 V | 1.67 | 1.88 | 1.46 | 5.42 |
| lvt, worst from 0.2 V to 1.4 V | | 8.21 | 13.7 | 6.30 | 25.0 |

These agree with the plan's figures within 8 % (the standard gate at 1.0 V reads 769 kOhm against 710). The low-threshold gate keeps below 14 kOhm at ss_cold with only 2 % margin on the 0.1 V grid.

## Which time constant the circuit follows

The switch_settling testbench joins an extracted 10 um unit (C_S) to one 30 um unit or to eleven of them (C_H) through the 1 um standard gate, from a 0.5 V step (`python studies/switch_settling.py`). At ss_cold with eleven units, the measured tail time constant is 0.857 ns, against 0.798 ns for the series form R_on C_S C_H / (C_S + C_H) and 77.8 ns for the paper's form R_on (C_S + C_H). With one unit the tail is 1.60 times the series form at R_on(VCM), and 1.03 times when R_on is taken at the voltage the plates settle to (52 mV above VCM). The circuit therefore follows the series form, and the switches are sized with it. The start of a large step is slower than the tail because the gate is current-limited, so a residual counted from the closing of the switch must use t(e^-6)/6 or add that delay.

The extracted unit is 216.7 fF at tt and 244.7 fF at ss_cold, 3.7 % and 4.6 % above the plan's 209 fF and 234 fF, because its wiring adds about 10.6 fF.

## Switch sizes

The sizes come from the single-pole model e^(-T/tau) with the series form, at ss_cold with the capacitors high (C_S = 244.7 fF, 100 units per hold capacitor), a target of 1e-4, and the worst on-resistance over each switch's node range (`python studies/switch_sizing.py`). The windows assume 2 ns of dead time and 6 ns from the falling edge of CLK1 to a settled DAC, until the comparator and clock generator are measured.

| switch | cell | node range | event | residual at ss_cold, series form | paper's form |
|---|---|---|---|---|---|
| input (VIN to the C_S bottom plate) | tg_lvt_n50_p50_l15_35_f4 | 0.3 V to 1.1 V | sampling, with the DAC switch in series, 40.8 ns | 5.2e-7 | 5.2e-7 |
| DAC (VREFP or VREFN to the top plate) | tg_lvt_n50_p50_l15_35_f4 | 0.2 V and 1.2 V | as above | | |
| charge sharing, two in series | tg_lvt_n100_p100_l15_35_f1 | 0.5 V to 0.9 V | C_S with C_H1, 95.7 ns | 7.2e-14 | 0.74 |
| charge sharing, two in series | tg_lvt_n100_p100_l15_35_f1 | 0.5 V to 0.9 V | C_S with C_H2 and C_FB, 46.8 ns | 3.7e-7 | 0.86 |
| join | tg_lvt_n200_p200_l15_35_f4 | 0.6 V to 0.8 V | C_H2 with C_H2Z, 46.8 ns | 3.4e-5 | 0.077 |
| feedback precharge | tg_std_n42_p42_l15_15_f1 | 0.2 V and 1.2 V | VREF onto C_FB, 46.8 ns | below 1e-100 | below 1e-100 |

Every event meets the 1e-4 target at ss_cold and 1.8 V. The paper's form would ask for switches about a hundred times larger on the hold capacitors. The input and DAC switches are four fingers of 0.5 um, which their settling needs anyway.

### Share switches

Each share path (the C_S top plate to C_H1, the C_S top plate to C_H2, and C_FB to C_H2) is two gates in series, and while the path is open a middle switch, driven inverted, ties the node between them to VCM. The series gates of the stage's share paths use tg_lvt_n100_p100_l15_35_f1. The middle switches, the bottom-to-VCM switches and the hold reset keep tg_std_n100_p100_l15_15_f1, because one side of each sits at VCM, which fixes the overdrive of the device that conducts. The feedback cell's share path takes the same flavours at 0.42 um (tg_lvt_n42_p42_l15_35_f1 in series, tg_std_n42_p42_l15_15_f1 in the middle), because every junction on the C_FB node adds to C_FB, and a few femtofarads settle through it in well under a nanosecond. The figures below come from `python studies/share_switch_flavour.py`, and its page gives every level and corner.

| figure | standard gates | lvt gates | testbench run |
|---|---|---|---|
| leakage into 20.9 pF at ff_hot with the middle switch, worst over C_S at 0.2, 0.7 and 1.2 V and the hold node at 0.6 to 0.8 V | -86.7 fA, -0.41 nV per period | -555 fA, -2.59 nV per period | `signoff sim signoff/primitives_sky130.toml share_leakage --corner ff_hot --at vdd=1.8 -j 1` |
| the same without the middle switch | -87.3 fA | -1495 fA | as above |
| series R_on at ss_cold and 1.62 V, worst from 0.5 V to 0.9 V | 2546 kOhm at 0.875 V | 56.0 kOhm at 0.85 V | `signoff sim signoff/primitives_sky130.toml share_ron --corner ss_cold --at vdd=1.62 -j 1` |
| series R_on at ss_cold and 1.8 V, worst from 0.5 V to 0.9 V | 116 kOhm at 0.9 V | 13.1 kOhm at 0.9 V | `signoff sim signoff/primitives_sky130.toml share_ron --corner ss_cold --at vdd=1.8 -j 1` |
| residuals of C_S with C_H1 and of C_S with C_H2 and C_FB, 1.62 V | 0.83 and 0.91 | 2.6e-4 and 0.018 | from the row above, C_series 206.9 fF |
| the same at 1.8 V | 0.019 and 0.14 | 4.3e-16 and 3e-8 | |
| peak SNDR with ff_hot leakage on C_H1 and C_H2 (81.9 dB without) | 81.5 dB | 81.4 dB | behavioural loop, 2^16 periods |
| peak SNDR with the 1.62 V residuals | 50.7 dB | 81.4 dB | as above |

The leakage of both flavours is the junction leakage of the inner gate's hold-side diffusions, below 2 pA at ff_hot, and the loop cannot see it. Identical loops with independent noise spread by 1 dB, and even 100 nA of constant differential leakage on both hold nodes keeps 79.8 dB. The middle switch only matters for the lvt gates, whose worst current it lowers 2.7 times. The on-resistance decides the flavour. At ss_cold and 1.62 V the standard path, with neither of its devices on near 0.875 V, takes the loop to 50.7 dB against the specification's 65 dB for the sndr_supply stretch row. The lvt path keeps 81.4 dB. Its worst residual there, 0.018, lies above the specification's 1e-3 for settling_error, but that row is judged at 1.8 V, where the lvt path leaves 3e-8. Note that the sizing table above takes one standard gate for the C_H2 event over 0.6 V to 0.8 V. Over 0.5 V to 0.9 V the standard path of two gates would leave 0.14 even at 1.8 V. The join event (C_H2 with C_H2Z, 0.22 at 1.62 V in the sizing model) is not changed by this choice.

## Comparator noise target

The target is taken from the loop at Vr = 0.5 V with kT/C noise (`python studies/comparator_noise.py`).

| comparator noise, differential, full band | 0 | 30 uV | 60 uV | 90 uV | 120 uV | 150 uV | 200 uV | 300 uV |
|---|---|---|---|---|---|---|---|---|
| peak SNDR (dB) | 87.4 | 86.6 | 84.3 | 82.1 | 81.3 | 80.0 | 77.8 | 73.4 |

The comparator must stay below 90 uVrms differential over the full band. That leaves 12 dB over the specification's 70 dB for C_S mismatch (about 3 dB at the kit's 0.047 %, below), injection and leakage, which are not in these runs yet. The largest noise that still gives 76 dB, 70 dB plus the 6 dB that the plan expects mismatch to take, is 200 uVrms, and this is the hard ceiling. The loop's comparator input is about 110 uVrms differential at 0.5 V input, so the decisions are noise-limited near 90 uV as in the paper.

## C_S mismatch over 30 seeds

Each of the eight C_S (four per side) is drawn with the unit's relative sigma, and each hold capacitor with a tenth of it for its 100 units (`python studies/mismatch.py`, seeds 1 to 30, kT/C and 90 uVrms comparator noise).

| unit sigma | least | median | largest | samples under 70 dB |
|---|---|---|---|---|
| none | 82.7 dB | | | 0 |
| 0.047 % (the kit's 0.47 % for 1 um2, over 100 um2) | 79.6 dB | 81.2 dB | 83.2 dB | 0 |
| 0.094 % | 75.5 dB | 80.5 dB | 82.4 dB | 0 |

Mismatch between the stages costs about 3 dB at the kit's figure and 7 dB at twice that, which agrees with the plan's budget of 76 dB to 80 dB. The sndr_mismatch row therefore rests on the array's matching, so the common-centroid placement matters.

## Feedback capacitor

With kT/C and 90 uVrms comparator noise, the peak SNDR is 79.1 dB at beta = 0.01 and 81.9 dB at beta = 0.0175 (`python studies/parameter_sweeps.py`), which agrees with the plan's 80.6 dB and 82.7 dB. The same sweep keeps rising to 83.2 dB at beta = 0.03 and falls beyond it, so the noisy optimum lies above the plan's 0.0175 in this run. C_FB stays one minimum MIM with its wiring: the laid-out C_FB node gives beta of about 0.029 before the switches' junctions are counted, and more with them (results page "Sampling stage, feedback and reset cells"), so it lies near or past this sweep's peak at 0.03, where a larger C_FB only loses (74.0 dB at 0.05). The sndr bench, which is not built yet, is to take beta from the extracted values.

## Predicted outcome of the planted faults

The loop is run with the ss_cold residuals of the chosen switches, kT/C and 90 uVrms comparator noise (`python studies/switch_sizing.py`).

| fault | what changes | peak SNDR | largest residual | prediction |
|---|---|---|---|---|
| none | | 82.2 dB | 3.4e-5 | meets sndr_peak and settling_error |
| cfb_halved | beta from 0.0175 to 0.0111 | 80.1 dB | 3.4e-5 | escapes both rows |
| sampling_switch_quarter | sampling residual from 5.2e-7 to 0.027 | 82.8 dB | 0.027 | caught by settling_error only |

The cfb_halved fault is expected to escape, as the plan says, and it stays a fault entry that is listed as a miss with its measured SNDR. The sampling_switch_quarter fault should be caught by settling_error, because one finger of four leaves a residual 27 times the specification's 1e-3.

## Open points

- The windows assume a 6 ns comparator and DAC delay and 2 ns of dead time. The comparator's extracted layout decides 1 mV either side of its threshold within 1.42 ns at ss_cold (the comparator_decision row of `signoff run signoff/modulator_sky130.toml` on commit d183b46), so the comparator's share fits. The DAC delay is not measured yet.
- The extracted C_S is 3.7 % above the plan's 209 fF at tt. The loop runs above use 209 fF, and the later benches take the extracted values.
- Leakage, injection (including the input switch's signal-dependent charge) and the settling of the real switches are not in these loop runs. They enter through the sndr bench, which is not built yet.
