Made by `python studies/comparator_noise.py` (seed 1, 2^16 periods, OSR 256, kT/C noise at 300 K, gamma 100, beta 0.0175, zeta 0.5, differential amplitudes 0.2 to 0.8 V at both points).

| comparator noise (uVrms, differential) | VCM 0.7 V, Vr 0.5 V | VCM 0.9 V, Vr 0.7 V |
|---|---|---|
| 0 | 87.4 | 84.7 |
| 30 | 86.6 | 85.6 |
| 60 | 84.3 | 85.8 |
| 90 | 82.1 | 84.4 |
| 120 | 81.3 | 83.5 |
| 150 | 80.0 | 82.4 |
| 200 | 77.8 | 79.9 |
| 300 | 73.4 | 76.2 |

At VCM 0.7 V, Vr 0.5 V, the largest comparator noise that keeps 76 dB is 200 uVrms.
At VCM 0.9 V, Vr 0.7 V, the largest comparator noise that keeps 76 dB is 300 uVrms.
