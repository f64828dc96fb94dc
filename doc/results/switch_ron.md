Made by `python studies/switch_ron.py` (working tree c81aa20 with local changes, signoff 1.6c).

# Transmission-gate on-resistance on SKY130

The switch_ron testbench holds each gate closed (EN at VDD, ENB at 0, body ties at VDD and 0), forces B to the node voltage and A 1 mV above it, and prints R_on as 1 mV divided by the current into A. It runs on the extracted netlists of these cells:

| short name | cell | devices (W/L in um, one finger) |
|---|---|---|
| std15_35 | tg_std_n100_p100_l15_35_f1 | nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.35 |
| lvt15_35 | tg_lvt_n100_p100_l15_35_f1 | nfet_01v8_lvt 1.0/0.15, pfet_01v8_lvt 1.0/0.35 |
| std15_15 | tg_std_n100_p100_l15_15_f1 | nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.15 |

Every column below is one run of `signoff sim signoff/primitives_sky130.toml switch_ron --corner CORNER --at vdd=VDD` with the corner and supply in its header, and its log is kept in build/studies/switch_ron/CORNER_vddVDD/. Values are in kOhm. At 1.62 V the nodes at 1.7 V and 1.8 V lie above VDD, so the pfet junctions there are slightly forward biased.

## std15_35 (tg_std_n100_p100_l15_35_f1)

| node (V) | tt 1.8 V | ss_cold 1.8 V | ff_hot 1.8 V | tt 1.62 V | ss_cold 1.62 V | ff_hot 1.62 V |
|---|---|---|---|---|---|---|
| 0.0 | 0.82 | 0.74 | 0.84 | 0.91 | 0.83 | 0.93 |
| 0.1 | 0.88 | 0.80 | 0.90 | 1.01 | 0.93 | 1.02 |
| 0.2 | 0.96 | 0.88 | 0.97 | 1.14 | 1.08 | 1.14 |
| 0.3 | 1.07 | 1.00 | 1.07 | 1.34 | 1.30 | 1.31 |
| 0.4 | 1.22 | 1.17 | 1.20 | 1.66 | 1.70 | 1.56 |
| 0.5 | 1.46 | 1.44 | 1.39 | 2.24 | 2.58 | 1.99 |
| 0.6 | 1.85 | 1.97 | 1.70 | 3.63 | 5.58 | 2.85 |
| 0.7 | 2.63 | 3.30 | 2.23 | 8.48 | 26.3 | 5.13 |
| 0.8 | 4.72 | 9.12 | 3.39 | 37.9 | 289 | 14.0 |
| 0.9 | 13.4 | 60.2 | 6.72 | 280 | 6918 | 50.8 |
| 1.0 | 63.2 | 769 | 17.7 | 190 | 2846 | 53.2 |
| 1.1 | 69.8 | 522 | 27.8 | 56.2 | 292 | 29.3 |
| 1.2 | 32.4 | 82.3 | 21.0 | 27.4 | 57.9 | 19.1 |
| 1.3 | 19.8 | 30.6 | 15.4 | 17.8 | 25.6 | 14.1 |
| 1.4 | 14.4 | 18.2 | 12.1 | 13.2 | 16.2 | 11.3 |
| 1.5 | 11.3 | 13.0 | 10.1 | 10.6 | 11.9 | 9.52 |
| 1.6 | 9.45 | 10.2 | 8.68 | 8.92 | 9.53 | 8.26 |
| 1.7 | 8.15 | 8.47 | 7.68 | 7.75 | 7.99 | 7.33 |
| 1.8 | 7.21 | 7.28 | 6.91 | 6.88 | 6.92 | 6.62 |

## lvt15_35 (tg_lvt_n100_p100_l15_35_f1)

| node (V) | tt 1.8 V | ss_cold 1.8 V | ff_hot 1.8 V | tt 1.62 V | ss_cold 1.62 V | ff_hot 1.62 V |
|---|---|---|---|---|---|---|
| 0.0 | 0.77 | 0.69 | 0.79 | 0.84 | 0.76 | 0.86 |
| 0.1 | 0.81 | 0.73 | 0.83 | 0.91 | 0.83 | 0.92 |
| 0.2 | 0.87 | 0.79 | 0.88 | 1.00 | 0.93 | 1.00 |
| 0.3 | 0.94 | 0.87 | 0.95 | 1.13 | 1.07 | 1.10 |
| 0.4 | 1.05 | 0.98 | 1.03 | 1.31 | 1.29 | 1.24 |
| 0.5 | 1.18 | 1.14 | 1.13 | 1.59 | 1.68 | 1.43 |
| 0.6 | 1.38 | 1.40 | 1.27 | 2.06 | 2.53 | 1.71 |
| 0.7 | 1.67 | 1.88 | 1.46 | 3.01 | 5.42 | 2.18 |
| 0.8 | 2.16 | 2.98 | 1.75 | 5.40 | 19.9 | 3.08 |
| 0.9 | 3.20 | 6.53 | 2.24 | 10.2 | 25.0 | 4.94 |
| 1.0 | 5.57 | 13.7 | 3.18 | 11.1 | 16.1 | 7.39 |
| 1.1 | 8.21 | 12.0 | 4.87 | 9.32 | 11.5 | 7.88 |
| 1.2 | 7.89 | 9.34 | 6.30 | 7.84 | 9.03 | 7.10 |
| 1.3 | 6.89 | 7.70 | 6.25 | 6.79 | 7.49 | 6.31 |
| 1.4 | 6.10 | 6.63 | 5.71 | 6.01 | 6.47 | 5.67 |
| 1.5 | 5.51 | 5.90 | 5.21 | 5.43 | 5.76 | 5.17 |
| 1.6 | 5.07 | 5.39 | 4.81 | 4.99 | 5.25 | 4.76 |
| 1.7 | 4.72 | 5.02 | 4.49 | 4.64 | 4.88 | 4.44 |
| 1.8 | 4.46 | 4.74 | 4.23 | 4.37 | 4.60 | 4.18 |

## std15_15 (tg_std_n100_p100_l15_15_f1)

| node (V) | tt 1.8 V | ss_cold 1.8 V | ff_hot 1.8 V | tt 1.62 V | ss_cold 1.62 V | ff_hot 1.62 V |
|---|---|---|---|---|---|---|
| 0.0 | 0.82 | 0.74 | 0.84 | 0.91 | 0.83 | 0.93 |
| 0.1 | 0.88 | 0.80 | 0.90 | 1.01 | 0.93 | 1.02 |
| 0.2 | 0.96 | 0.88 | 0.97 | 1.14 | 1.08 | 1.14 |
| 0.3 | 1.07 | 1.00 | 1.07 | 1.34 | 1.30 | 1.31 |
| 0.4 | 1.22 | 1.17 | 1.20 | 1.66 | 1.70 | 1.56 |
| 0.5 | 1.46 | 1.44 | 1.39 | 2.24 | 2.58 | 1.98 |
| 0.6 | 1.85 | 1.97 | 1.69 | 3.62 | 5.58 | 2.82 |
| 0.7 | 2.63 | 3.30 | 2.17 | 8.41 | 26.3 | 4.80 |
| 0.8 | 4.63 | 9.12 | 3.08 | 31.9 | 281 | 9.60 |
| 0.9 | 11.1 | 58.2 | 4.92 | 45.4 | 1061 | 13.1 |
| 1.0 | 18.4 | 175 | 7.49 | 21.1 | 156 | 10.3 |
| 1.1 | 13.1 | 42.5 | 7.67 | 12.3 | 34.4 | 7.78 |
| 1.2 | 9.09 | 17.1 | 6.38 | 8.58 | 15.2 | 6.20 |
| 1.3 | 6.97 | 10.4 | 5.33 | 6.64 | 9.58 | 5.18 |
| 1.4 | 5.71 | 7.54 | 4.60 | 5.48 | 7.10 | 4.47 |
| 1.5 | 4.89 | 6.03 | 4.08 | 4.71 | 5.72 | 3.97 |
| 1.6 | 4.32 | 5.10 | 3.69 | 4.17 | 4.86 | 3.59 |
| 1.7 | 3.91 | 4.48 | 3.40 | 3.77 | 4.27 | 3.30 |
| 1.8 | 3.60 | 4.04 | 3.17 | 3.46 | 3.85 | 3.07 |

## Worst case at ss_cold from 0.2 V to 1.4 V

| switch | worst at 1.8 V (kOhm) | node (V) | worst at 1.62 V (kOhm) | node (V) |
|---|---|---|---|---|
| std15_35 | 769 | 1.0 | 6918 | 0.9 |
| lvt15_35 | 13.7 | 1.0 | 25.0 | 0.9 |
| std15_15 | 175 | 1.0 | 1061 | 0.9 |

## Comparison with the plan

The plan quotes these figures for ss at -40 C and 1.8 V.

| figure | plan (kOhm) | measured (kOhm) | difference |
|---|---|---|---|
| std15_35 at 0.7 V | about 3.20 | 3.30 | +3 % |
| std15_35 at 1.0 V | about 710 | 769 | +8 % |
| std15_15 at 1.0 V | about 168 | 175 | +4 % |
| lvt15_35, worst from 0.2 V to 1.4 V | below 14.0 | 13.7 at 1.0 V | -2 % of the bound |

The measurement differs from the plan by more than 5 % for std15_35 at 1.0 V (+8 %). The other quoted points agree within 5 %.

The lvt gate stays below 14.0 kOhm on the 0.1 V grid, with a margin of only 2 %. Note that the grid does not resolve the peak between 0.9 V and 1.1 V, so the true maximum can be higher.

At 1.62 V the lvt gate reaches 25.0 kOhm at 0.9 V, which the plan does not quote.
