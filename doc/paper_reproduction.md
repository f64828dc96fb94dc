# Reproducing the paper's loop studies

The behavioural model repeats three studies of "Passive SC Delta-Sigma Modulator Based on Pipelined Charge-Sharing Rotation in 28-nm CMOS": the inter-stage loading of the conventional loop (Section II-B, Fig. 4), the sweeps of gamma, beta, zeta and rho (Section II-C, Fig. 6), and the settling knee (Section III-A, Fig. 12). The published figures are not in the paper's text, so the comparison uses only the numbers that its text states. Those numbers are kept in tests/fixtures/paper_numbers.yaml with the section each comes from. The studies are compared with the paper and are not gated.

Every loop run below uses 2^16 samples at fs = 10.24 MHz and OSR 256, a tone at a prime bin, a Hann window and a fixed signal width of three bins on each side, and takes the peak SNDR over the input amplitude. Each figure names the command that produced it, and that command rewrites its full table under doc/results.

## Closed forms

Before any sweep, the model is held to the paper's transfer functions in pytest. With the loop opened (the decisions forced) and one decision flipped, the response of C_H1 equals (1 + rho) times the impulse response of equation 2 for rho of 0, 0.1 and 0.4. A pulse at the input gives exactly the impulse response of equation 2 at C_H1 for rho of 0 and 0.4. Both hold to a relative error of 1e-9. The response at the comparator input equals equation 9 driven by (1 + rho) times the first-stage response and by the flipped C_FB charge, to a relative error of 1e-8. The plain one-amplitude loop agrees with the vectorised loop bit for bit. The conventional loop, with its comparator replaced by a linear gain, matches equations 5 to 8 to 1e-12.

Note that the model's rho is the parasitic of the C_S top plate, which is the summing plate and carries its voltage from one event to the next. The DAC switch drives this plate to VREFP or VREFN during the DAC window, and the input switch drives the bottom plate, so the parasitic holds VDAC after sampling and never VIN. Equation 2 therefore holds exactly for the input path, while the DAC path of the first stage has a gain of (1 + rho)/(gamma + rho + 1) instead of 1/(gamma + rho + 1). The parasitic also carries the first stage's voltage into the second stage. Equation 9 holds exactly at rho = 0, and otherwise once the first stage's drive into it is scaled by (1 + rho). The C_FB charge enters equation 9 without that factor.

## Inter-stage loading (Fig. 4)

`python studies/inter_stage_loading.py` runs the conventional loop of Fig. 3a noise-free in the four cases of Fig. 4, over gamma from 10 to 500 and input amplitudes from -12 dBFS to +18 dBFS.

| gamma | (a) loading | (b) loading, gain boost N = 5 | (c) buffer, beta = C_S2/(C_S2 + C_H1) | (d) buffer, beta = 1 |
|---|---|---|---|---|
| 20 | 65.6 dB | 75.2 dB | 76.9 dB | 65.6 dB |
| 50 | 68.1 dB | 71.9 dB | 88.2 dB | 72.8 dB |
| 100 | 70.2 dB | 70.7 dB | 96.4 dB | 75.9 dB |
| 200 | 69.3 dB | 69.9 dB | 100.1 dB | 77.4 dB |
| 500 | 66.5 dB | 68.9 dB | 101.9 dB | 76.6 dB |

The paper reports that loading costs up to 10 dB and that gain boosting makes it worse. Here loading costs 24 dB to 35 dB for gamma of 80 and more, and gain boosting is not worse at the peak (it is worse by up to 3.7 dB when the amplitude stops at -1 dBFS). The difference comes mostly from where the second-stage DAC charge enters. The model delivers it while C_S2 is joined to C_H1, the only placement found that reproduces equations 5 and 6 exactly, so the first stage integrates it. With that charge applied at C_H2 instead, loading costs only 0.4 dB to 2.5 dB for gamma of 50 and more. The paper does not state the placement, so this study reproduces the trend (loading is worse than the buffered loop, and the buffered loop gains with gamma) but not its size.

## Parameter sweeps (Fig. 6)

`python studies/parameter_sweeps.py` runs the proposed loop noise-free, and once more over beta with kT/C noise at 300 K and 90 uVrms of comparator noise.

| study | paper | model |
|---|---|---|
| gamma, with beta = 1/gamma | SNDR rises until gamma = 100, then stays near 95 dB | 94.3 dB at 80, 95.3 dB at 100, 97.8 dB at 150, 99.1 dB at 300 |
| zeta, gamma 100, beta 0.01 | best at zeta = 0.5 | best at zeta = 0.5 (95.3 dB), 94.7 dB at 0.4, 93.0 dB at 0.6 |
| feedback against none, zeta 0.5 to 0.6 | up to 35 dB better | 29.9 dB better at zeta 0.5, 30.8 dB at 0.6 |
| beta, gamma 100, noise-free | best at 0.01, falls fast below 0.009 and slowly above 0.015 | 92.3 dB at 0.008, 95.3 dB at 0.01, 97.3 dB at 0.0175, 92.3 dB at 0.02, 80.4 dB at 0.03 |
| rho, gamma 100, beta 0.01 | 3 dB lost at rho = 0.4 | 12.4 dB lost at rho = 0.4, 24.0 dB at rho = 1 |
| beta with noise | not given | 79.1 dB at 0.01, 81.9 dB at 0.0175, 83.2 dB at 0.03 |

The gamma and zeta trends and the plateau near 95 dB agree with the paper. The noise-free beta sweep falls off sharply below 0.009 as the paper says, but its best point lies at 0.0175 rather than 0.01, and it falls faster above 0.02 than the paper describes. The loss from rho is about four times the paper's, because equation 2 treats the parasitic as a capacitor that brings no charge, while in the model it brings VDAC into the first stage and the first stage's voltage into the second (see Closed forms). The DAC path then has (1 + rho) times the gain of the input path, so the input is small against the effective reference, and the best amplitude moves up with rho (0.6 V at rho = 0.4, and 0.8 V, the end of the input range, at rho = 1). With noise, beta = 0.0175 beats beta = 0.01 by 2.8 dB, which the plan relies on, and the sweep's best lies at 0.03.

## Settling knee (Fig. 12)

`python studies/settling_knee.py` applies the same residual e^(-T/tau) to every event. For the sampling event, the residual acts on the state that the floating top plate reaches while the bottom plate moves to VIN, which starts from the charge that the second share left.

| residual | noise-free, beta 0.01 | with kT/C and 90 uVrms, beta 0.0175 |
|---|---|---|
| 1e-6 | 95.7 dB | 83.0 dB |
| 1e-4 | 95.6 dB | 82.8 dB |
| 1e-3 | 96.3 dB | 81.7 dB |
| 2e-3 | 95.2 dB | 82.4 dB |
| 5e-3 | 95.5 dB | 82.2 dB |
| 1e-2 | 84.5 dB | 81.9 dB |
| 3e-2 | 74.0 dB | 75.1 dB |
| 1e-1 | 69.4 dB | 63.2 dB |

The noise-free loop holds its SNDR up to a residual of 5e-3 and loses 11 dB at 1e-2, so its knee lies between 5e-3 and 1e-2, above the paper's 1e-3. With noise the loop stays within 1.3 dB of its figure at 1e-6 up to a residual of 1e-2 and falls beyond it, because the noise hides the first losses.

The paper writes tau = R_on (C_S + C_H). The transistor-level transient of one extracted switch joining two extracted MIM units (`python studies/switch_settling.py`) follows the series form R_on C_S C_H / (C_S + C_H) instead: at ss_cold with C_H about 95 times C_S, the measured tail time constant is 0.857 ns against 0.798 ns for the series form and 77.8 ns for the paper's form. The model therefore takes the residual itself as its input, and the design study sizes the switches with the series form.

## Noise (Section II-D)

`python studies/comparator_noise.py` gives 87.4 dB with kT/C noise alone and 82.1 dB with 90 uVrms of comparator noise added, at C_S = 209 fF and Vr = 0.5 V. The paper gives 83 dB with kT/C noise at C_S = 200 fF and a 3 dB loss from 90 uVrms. The loss here is 5.3 dB, because the comparator's input in this loop is about 110 uVrms differential at 0.5 V input, near the paper's 100 uVrms, while the kT/C floor is lower. The spread over 30 seeds of C_S mismatch (`python studies/mismatch.py`) is 3.6 dB from least to largest at 0.047 % per unit and 6.9 dB at 0.094 %, where the paper quotes a standard deviation of 1.3 dB at 0.1 %.
