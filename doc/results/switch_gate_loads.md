Made by `python studies/switch_gate_loads.py` (working tree 5d449ba with local changes, signoff 1.6c).

# Gate loads of the switch control

The switch control drives every switch of the sampling stages and feedback cells with a control and its complement. The true output drives EN (the nmos gates) and the complement drives ENB (the pmos gates), except on a middle-node leakage-reduction switch, which is driven inverted. You load each control output of the switch control's testbench with the capacitance given here.

## Method

The switch_gate_loads testbench drives EN and ENB of each transmission gate as complementary 0.2 ns ramps from separate sources, with A and B held at 0.2, 0.7 and 1.2 V (the reference low, the filter common mode and the reference high). Each source's current is integrated from 1 ns before to 10 ns after the turn-on edge and the turn-off edge, and the charge is divided by VDD. A gate's load is the largest of the two edges and the three levels. It contains the intrinsic and overlap capacitance of the devices and the extracted wiring of the cell, in which the EN-to-ENB coupling counts twice because the two nets swing in opposite directions.

The share_gate_loads testbench applies the same drive and integration to the low-threshold share switch, tg_lvt_n100_p100_l15_35_f1, which the switch_gate_loads testbench does not hold. The standard 1 um gate that the switch_gate_loads testbench names share is the vcm switch here.

Each corner is one run of `signoff sim signoff/primitives_sky130.toml switch_gate_loads --corner CORNER --at vdd=1.8` and one of `signoff sim signoff/primitives_sky130.toml share_gate_loads --corner CORNER --at vdd=1.8 -j 1` on the extracted netlists, with the kit's combined continuous models, and their logs are kept in build/studies/switch_gate_loads/CORNER_vdd1.8/ and build/studies/share_switch/share_gate_loads/CORNER_vdd1.8/. Values are in fF.

## Loads of each switch

| switch | cell | used as | gate | tt | ss_cold | ff_hot | level of the largest (V) |
|---|---|---|---|---|---|---|---|
| input | tg_lvt_n50_p50_l15_35_f4 | input switch, each DAC switch | EN | 3.64 | 3.52 | 3.75 | 0.2 |
| input | tg_lvt_n50_p50_l15_35_f4 | input switch, each DAC switch | ENB | 4.39 | 3.82 | 4.94 | 1.2 |
| share | tg_lvt_n100_p100_l15_35_f1 | first share, second share, feedback share | EN | 1.66 | 1.61 | 1.71 | 0.2 |
| share | tg_lvt_n100_p100_l15_35_f1 | first share, second share, feedback share | ENB | 1.98 | 1.71 | 2.24 | 1.2 |
| vcm | tg_std_n100_p100_l15_15_f1 | leakage-reduction, bottom-to-VCM, hold reset | EN | 1.62 | 1.58 | 1.65 | 0.2 |
| vcm | tg_std_n100_p100_l15_15_f1 | leakage-reduction, bottom-to-VCM, hold reset | ENB | 1.25 | 1.16 | 1.34 | 1.2 |
| zero | tg_lvt_n200_p200_l15_35_f4 | zeroing switch (C_H2 to C_H2Z) | EN | 10.9 | 10.4 | 11.3 | 0.2 |
| zero | tg_lvt_n200_p200_l15_35_f4 | zeroing switch (C_H2 to C_H2Z) | ENB | 12.9 | 10.8 | 15.0 | 1.2 |
| precharge | tg_std_n42_p42_l15_15_f1 | feedback precharge switch | EN | 0.94 | 0.92 | 0.96 | 0.2 |
| precharge | tg_std_n42_p42_l15_15_f1 | feedback precharge switch | ENB | 0.76 | 0.72 | 0.80 | 1.2 |

The turn-on and turn-off edges of every gate agree within 0.27 %, as they must when the gate charge returns in full.

## Loads of each control output

Each switch is counted twice, once for the P side and once for the N side of the differential modulator. The loads of one corner are added, and the table gives the largest sum over the corners. Every switch is taken at its own worst node level, so the sums are slightly high where the switches of one control sit at different levels.

| control | switches per side | true (fF) | corner | complement (fF) | corner |
|---|---|---|---|---|---|
| PHIk | 1 input | 7.50 | ff_hot | 9.88 | ff_hot |
| DACHk, DACLk | 1 input | 7.50 | ff_hot | 9.88 | ff_hot |
| FIRSTk, SECONDk | 2 share, 1 vcm inverted | 9.51 | ff_hot | 12.3 | ff_hot |
| BOTTOMk | 1 vcm | 3.31 | ff_hot | 2.67 | ff_hot |
| ZERO | 1 zero | 22.6 | ff_hot | 30.1 | ff_hot |
| FBSHARE | 2 share, 1 vcm inverted | 9.51 | ff_hot | 12.3 | ff_hot |
| FBH, FBL | 1 precharge | 1.92 | ff_hot | 1.61 | ff_hot |
| HOLDRST | 3 vcm | 9.93 | ff_hot | 8.02 | ff_hot |

## Hand check

The nmos side of tg_lvt_n200_p200_l15_35_f4 (4 fingers of 2/0.15 um sky130_fd_pr__nfet_01v8_lvt) is checked at tt with A and B at 0.2 V. Cox comes from epsrox and toxe of the model bin nlowvt_model.32 in models_fet.spice, the overlap from its cgso and cgdo over the drawn width, and the wiring from the cell's extracted netlist of the same run.

| item | value |
|---|---|
| Cox (fF/um^2) | 8.325 |
| W L, all fingers (um^2) | 1.200 |
| channel, Cox W L (fF) | 9.99 |
| overlap, (cgso + cgdo) W (fF) | 3.83 |
| wiring on EN (fF) | 1.51 |
| hand total (fF) | 15.33 |
| measured, en_on_ff_zero_200 (fF) | 10.87 |
| measured over hand | 0.71 |

The hand figure takes the channel as inverted over the whole swing. The channel inverts only once the gate is a threshold above the node, and the drawn length exceeds the channel's, so the measurement is expected to lie somewhat lower. The check requires a ratio from 0.5 to 1, which a gate load counted twice or only half would leave. The ratio of 0.71 lies inside the band.

## What was not run

The supply is 1.8 V at every corner. Only the three node levels above are run, and the schematic netlists are not. Only the nmos side of one switch is checked by hand. The wiring between the switch control and the switches is not included, so the testbench must add it once the modulator is laid out.

The study took 31 CPU seconds, nearly all of them in the six runs.
