Made by `python studies/settling_knee.py` (seed 1, 2^16 periods, OSR 256, the same residual e^(-T/tau) on every event).

| residual | noise-free, beta 0.01 (dB) | kT/C and 90 uVrms comparator noise, beta 0.0175 (dB) |
|---|---|---|
| 1e-06 | 95.7 | 83.0 |
| 1e-05 | 95.2 | 83.1 |
| 0.0001 | 95.6 | 82.8 |
| 0.0003 | 95.7 | 81.9 |
| 0.001 | 96.3 | 81.7 |
| 0.002 | 95.2 | 82.4 |
| 0.005 | 95.5 | 82.2 |
| 0.01 | 84.5 | 81.9 |
| 0.03 | 74.0 | 75.1 |
| 0.1 | 69.4 | 63.2 |
