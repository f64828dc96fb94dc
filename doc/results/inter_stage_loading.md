Made by `python studies/inter_stage_loading.py` (2^16 periods, OSR 256, noise-free, -12 to +18 dBFS, peak over amplitude).

# Inter-stage loading in the conventional passive modulator

This study repeats Fig. 4 of "Passive SC Delta-Sigma Modulator Based on Pipelined Charge-Sharing Rotation in 28-nm CMOS" (Section II-B) with the conventional loop in `gossamer_charge.modulator.conventional`. The loop is run noise-free for 65536 samples at fs = 10.24 MHz with OSR 256, C_H1 = C_H2, C_S1 = C_S2 and gamma = C_H/C_S. The tone sits at bin 59 (9.22 kHz), and its amplitude is swept from -12 dBFS to +18 dBFS in 1 dB steps, where 0 dBFS is the DAC reference. The cases are:

- (a) inter-stage loading
- (b) loading, gain boosting N = 5
- (c) buffer, beta = C_S2/(C_S2 + C_H1)
- (d) buffer, beta = 1
- (a') loading, stage-2 DAC at C_H2

Case (a') is not part of Fig. 4. It keeps the loading of equation 4 but applies the stage-2 DAC while C_S2 shares with C_H2, so you can see how much of case (a) comes from where that DAC enters.

## Peak SNDR

The peak SNDR in dB over the whole sweep is given with the amplitude of the peak in dBFS.

| gamma | (a) | (b) | (c) | (d) | (a') |
|---|---|---|---|---|---|
| 10 | 64.0 (+6) | 77.4 (+16) | 66.5 (+0) | 60.6 (+6) | 68.3 (+1) |
| 20 | 65.6 (+6) | 75.2 (+15) | 76.9 (+0) | 65.6 (+5) | 77.0 (+0) |
| 50 | 68.1 (-3) | 71.9 (+8) | 88.2 (-1) | 72.8 (+5) | 87.8 (+0) |
| 80 | 69.1 (+0) | 70.5 (+6) | 93.4 (-3) | 75.3 (+6) | 91.9 (-1) |
| 100 | 70.2 (-4) | 70.7 (+6) | 96.4 (-1) | 75.9 (+6) | 93.9 (-3) |
| 150 | 69.3 (+1) | 69.8 (+9) | 99.4 (-1) | 76.2 (+6) | 96.9 (-1) |
| 200 | 69.3 (-6) | 69.9 (+8) | 100.1 (-1) | 77.4 (+6) | 98.7 (-1) |
| 300 | 67.9 (-8) | 68.9 (+9) | 102.1 (-1) | 78.9 (+8) | 99.7 (-1) |
| 500 | 66.5 (-5) | 68.9 (+1) | 101.9 (-5) | 76.6 (+10) | 99.9 (-6) |

Cases (a), (b) and (d) have a low-frequency signal gain of about 1/2, 1/(N+1) and 1/2, so they overload above 0 dBFS. The project's input range stops near -2 dBFS, so the peak up to -1 dBFS is given as well.

| gamma | (a) | (b) | (c) | (d) | (a') |
|---|---|---|---|---|---|
| 10 | 59.7 | 64.7 | 65.1 | 54.9 | 66.3 |
| 20 | 63.6 | 63.3 | 75.3 | 57.0 | 75.0 |
| 50 | 68.1 | 66.2 | 88.2 | 65.6 | 86.3 |
| 80 | 69.1 | 67.6 | 93.4 | 68.4 | 91.9 |
| 100 | 70.2 | 66.5 | 96.4 | 69.1 | 93.9 |
| 150 | 69.3 | 67.8 | 99.4 | 70.9 | 96.9 |
| 200 | 69.3 | 66.9 | 100.1 | 69.3 | 98.7 |
| 300 | 67.9 | 67.9 | 102.1 | 70.5 | 99.7 |
| 500 | 66.5 | 67.3 | 101.9 | 65.9 | 99.9 |

## Comparison with the paper

Loading costs 2.5 dB to 35.4 dB against case (c), and the largest loss (35.4 dB) is at gamma = 500. This is more than the worst case of about 10 dB that the paper reports. In case (a) the stage-2 reference charge lands on C_H1 and is integrated by the loaded first stage, so at low frequency it weighs as much as the stage-1 feedback, and the loop behaves much like case (d) (case d minus case a is -3.4 dB to 11.0 dB). With the stage-2 DAC at C_H2 instead (case a'), loading costs 0.4 dB to 2.5 dB for gamma of 50 and more.

Case (b) minus case (a) is 0.4 dB to 13.4 dB at the peaks and -3.7 dB to 5.0 dB up to -1 dBFS. At the peaks case (b) is never below case (a), which differs from the paper. Up to -1 dBFS it is below case (a) at gamma = 20, 50, 80, 100, 150, 200.

Some overloaded records lost their tone and were refused by the SNDR estimator ((c) at gamma 500). They count as not measured and never set a peak.
