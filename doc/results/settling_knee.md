Made by `python studies/settling_knee.py` (seed 1, 2^16 periods, OSR 256, the same residual e^(-T/tau) on every event).

| residual | noise-free, beta 0.01 (dB) | kT/C and 90 uVrms comparator noise, beta 0.0175 (dB) |
|---|---|---|
| 1e-06 | 95.7 | 83.0 |
| 1e-05 | 97.1 | 83.0 |
| 0.0001 | 95.9 | 82.3 |
| 0.0003 | 95.9 | 81.7 |
| 0.001 | 96.1 | 82.0 |
| 0.002 | 93.6 | 82.7 |
| 0.005 | 94.1 | 81.6 |
| 0.01 | 83.7 | 83.4 |
| 0.03 | 75.4 | 75.6 |
| 0.1 | 74.4 | 68.1 |
