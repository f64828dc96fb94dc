Made by `python studies/mismatch.py` (seeds 1 to 30, 2^16 periods, OSR 256, kT/C and 90 uVrms comparator noise, gamma 100, beta 0.0175, zeta 0.5; each C_S drawn with the unit sigma, each hold capacitor with sigma / 10 for its 100 units).

| unit sigma | least (dB) | median (dB) | largest (dB) | samples under 70 dB |
|---|---|---|---|---|
| none | 82.7 | 82.7 | 82.7 | 0 |
| 0.047 % | 79.6 | 81.2 | 83.2 | 0 |
| 0.094 % | 75.5 | 80.5 | 82.4 | 0 |
