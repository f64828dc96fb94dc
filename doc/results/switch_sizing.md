Made by `python studies/switch_sizing.py` (working tree 5d449ba with local changes), from `signoff sim` runs of the switch_ron and switch_settling testbenches on the extracted cells, and the behavioural loop with seed 1.

C_S is the extracted unit at ss_cold, 244.7 fF, and each hold capacitor is 100 units. The windows assume 2 ns of dead time and 6 ns from the falling edge of CLK1 to the settled DAC, until the comparator is measured. Each R is the worst of the gate's measured 1 um figure over the node range, divided by the drawn width.

| switch | cell | width (um) | flavour | node range (V) |
|---|---|---|---|---|
| VIN to the C_S bottom plate | tg_lvt_n50_p50_l15_35_f4 | 2 | lvt | 0.3 to 1.1 |
| VREFP or VREFN to the C_S top plate | tg_lvt_n50_p50_l15_35_f4 | 2 | lvt | 0.2 to 1.2 |
| C_S top plate to the hold nodes, two in series | tg_lvt_n100_p100_l15_35_f1 | 1 | lvt | 0.5 to 0.9 |
| C_H2 to C_H2Z | tg_lvt_n200_p200_l15_35_f4 | 8 | lvt | 0.6 to 0.8 |
| VREF to C_FB | tg_std_n42_p42_l15_15_f1 | 0.42 | std | 0.2 to 1.2 |

## ss_cold at 1.8 V

| event | window (ns) | R (kOhm) | C_series (fF) | residual, series form | residual, paper form | largest R for 0.0001 (kOhm) |
|---|---|---|---|---|---|---|
| sampling | 40.8 | 11.5 | 244.7 | 5.2e-07 | 5.2e-07 | 18.1 |
| C_S with C_H1 | 95.7 | 13.1 | 242.2 | 7.2e-14 | 0.74 | 42.9 |
| C_S with C_H2 and C_FB | 46.8 | 13.1 | 242.2 | 3.7e-07 | 0.86 | 21 |
| C_H2 with C_H2Z | 46.8 | 0.373 | 1.223e+04 | 3.4e-05 | 0.077 | 0.416 |
| C_FB precharge | 46.8 | 40.7 | 3.65 | 1.4e-137 | 1.4e-137 | 1.39e+03 |
| sampling, one finger of four kept | 40.8 | 46.1 | 244.7 | 0.027 | 0.027 | |

## ss_cold at 1.62 V

| event | window (ns) | R (kOhm) | C_series (fF) | residual, series form | residual, paper form | largest R for 0.0001 (kOhm) |
|---|---|---|---|---|---|---|
| sampling | 40.8 | 17 | 244.7 | 5.5e-05 | 5.5e-05 | 18.1 |
| C_S with C_H1 | 95.7 | 50 | 242.2 | 0.00037 | 0.93 | 42.9 |
| C_S with C_H2 and C_FB | 46.8 | 50 | 242.2 | 0.021 | 0.96 | 21 |
| C_H2 with C_H2Z | 46.8 | 2.49 | 1.223e+04 | 0.22 | 0.68 | 0.416 |
| C_FB precharge | 46.8 | 36.2 | 3.65 | 8.2e-155 | 8.2e-155 | 1.39e+03 |
| sampling, one finger of four kept | 40.8 | 68.1 | 244.7 | 0.086 | 0.086 | |

## tt at 1.8 V

| event | window (ns) | R (kOhm) | C_series (fF) | residual, series form | residual, paper form | largest R for 0.0001 (kOhm) |
|---|---|---|---|---|---|---|
| sampling | 40.8 | 8.05 | 244.7 | 9.9e-10 | 9.9e-10 | 18.1 |
| C_S with C_H1 | 95.7 | 6.39 | 242.2 | 1.5e-27 | 0.55 | 42.9 |
| C_S with C_H2 and C_FB | 46.8 | 6.39 | 242.2 | 7.3e-14 | 0.74 | 21 |
| C_H2 with C_H2Z | 46.8 | 0.27 | 1.223e+04 | 7.1e-07 | 0.029 | 0.416 |
| C_FB precharge | 46.8 | 21.6 | 3.65 | 2.7e-258 | 2.7e-258 | 1.39e+03 |
| sampling, one finger of four kept | 40.8 | 32.2 | 244.7 | 0.0056 | 0.0056 | |

## Planted faults in the loop

Loop at ss_cold residuals with kT/C and 90 uVrms comparator noise. C_FB is the plan's minimum MIM (2.65 fF at tt) and 1 fF of wiring, and cfb_halved draws two such MIMs in series.

| case | beta | sampling residual | peak SNDR (dB) | largest residual | predicted outcome |
|---|---|---|---|---|---|
| clean design | 0.0175 | 5.2e-07 | 82.2 | 3.4e-05 | meets sndr_peak and settling_error |
| cfb_halved | 0.0111 | 5.2e-07 | 80.1 | 3.4e-05 | meets sndr_peak and settling_error |
| sampling_switch_quarter | 0.0175 | 0.027 | 82.8 | 0.027 | fails settling_error, meets sndr_peak |
