Made by `python studies/parameter_sweeps.py` (seed 1, 2^16 periods, OSR 256, signal near 5 kHz, differential amplitudes 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8 V, peak over amplitude).

## Gamma, with beta = 1/gamma, zeta 0.5, rho 0, noise-free

| gamma | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 20 | 77.0 | 0.6 |
| 40 | 86.1 | 0.6 |
| 60 | 91.3 | 0.5 |
| 80 | 94.3 | 0.6 |
| 100 | 95.3 | 0.5 |
| 150 | 97.8 | 0.6 |
| 200 | 98.7 | 0.5 |
| 300 | 99.1 | 0.4 |

## Beta, with gamma 100, zeta 0.5, rho 0, noise-free

| beta | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 0 | 65.4 | 0.2 |
| 0.002 | 70.5 | 0.4 |
| 0.005 | 84.2 | 0.4 |
| 0.008 | 92.3 | 0.4 |
| 0.009 | 94.9 | 0.6 |
| 0.01 | 95.3 | 0.5 |
| 0.012 | 94.6 | 0.5 |
| 0.015 | 96.7 | 0.7 |
| 0.0175 | 97.3 | 0.8 |
| 0.02 | 92.3 | 0.8 |
| 0.03 | 80.4 | 0.8 |
| 0.05 | 72.0 | 0.8 |
| 0.1 | 64.0 | 0.8 |
| 0.2 | 57.2 | 0.8 |

## Zeta, with gamma 100, beta 0.01, rho 0, noise-free

| zeta | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 0.2 | 89.6 | 0.6 |
| 0.3 | 92.4 | 0.6 |
| 0.4 | 94.7 | 0.5 |
| 0.5 | 95.3 | 0.5 |
| 0.6 | 93.0 | 0.4 |
| 0.7 | 89.8 | 0.3 |
| 0.8 | 82.6 | 0.5 |
| 0.9 | 76.2 | 0.3 |
| 1 | 69.3 | 0.2 |

## Zeta without the feedback capacitor (beta 0), noise-free

| zeta | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 0.2 | 84.2 | 0.7 |
| 0.3 | 83.2 | 0.4 |
| 0.4 | 74.8 | 0.4 |
| 0.5 | 65.4 | 0.2 |
| 0.6 | 62.2 | 0.4 |
| 0.7 | 60.4 | 0.4 |
| 0.8 | 59.9 | 0.4 |
| 0.9 | 59.2 | 0.4 |
| 1 | 59.0 | 0.6 |

## Rho, with gamma 100, beta 0.01, zeta 0.5, noise-free

| rho | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 0 | 95.3 | 0.5 |
| 0.1 | 90.7 | 0.5 |
| 0.2 | 87.5 | 0.5 |
| 0.4 | 82.9 | 0.6 |
| 0.6 | 77.8 | 0.7 |
| 0.8 | 73.1 | 0.6 |
| 1 | 71.3 | 0.8 |

## Beta with kT/C noise (300 K) and 90 uVrms comparator noise, gamma 100, zeta 0.5

| beta | peak SNDR (dB) | at amplitude (V) |
|---|---|---|
| 0 | 62.3 | 0.3 |
| 0.002 | 67.3 | 0.4 |
| 0.005 | 73.1 | 0.4 |
| 0.008 | 77.6 | 0.4 |
| 0.009 | 78.2 | 0.5 |
| 0.01 | 79.1 | 0.5 |
| 0.012 | 80.2 | 0.5 |
| 0.015 | 81.2 | 0.6 |
| 0.0175 | 81.9 | 0.7 |
| 0.02 | 82.2 | 0.7 |
| 0.03 | 83.2 | 0.8 |
| 0.05 | 74.0 | 0.8 |
| 0.1 | 64.3 | 0.8 |
| 0.2 | 57.0 | 0.8 |

The noisy beta sweep peaks at beta = 0.03.
