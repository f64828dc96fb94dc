Made by `python studies/comparator.py` (working tree 848948d with local changes, signoff 1.6c).

# Comparator on the schematic

Every figure on this page comes from cells/comparator.spice simulated as drawn in the schematic, with the kit's models and no layout parasitics, because the comparator has no layout yet. Expect the extracted figures to differ.

## Nominal figures

Every column below is one run of `signoff sim signoff/modulator_sky130.toml comparator_noise comparator_offset comparator_decision comparator_kickback comparator_current comparator_trnoise --schematic --corner tt,ss_cold,ff_hot -j 3`, whose logs are kept in build/studies/comparator/nominal/. The noise and gain are taken with CLK1 held high, so both preamplifier stages are on, and with the inputs at VCM = 0.7 V. The input-referred noise is the differential output noise integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier gain (dB) | 37.3 | 40.9 | 33.8 |
| first-stage gain (dB) | 21.9 | 21.9 | 21.5 |
| -3 dB bandwidth (MHz) | 11.6 | 11.6 | 12.2 |
| noise bandwidth (MHz) | 14.3 | 14.3 | 15.2 |
| input-referred noise, 1 kHz to 10 GHz (uVrms) | 60.5 | 46.6 | 75.8 |
| output noise, 1 kHz to 10 GHz (uVrms) | 4412 | 5171 | 3726 |
| input-referred density at 10 kHz (nV/rtHz) | 29.7 | 26.7 | 31.9 |
| input-referred density at 1 MHz (nV/rtHz) | 15.2 | 11.9 | 17.9 |
| first-stage common mode (V) | 0.535 | 0.455 | 0.599 |
| output common mode (V) | 0.607 | 0.670 | 0.550 |
| VDD current with CLK1 held high, IBIAS included (uA) | 37.0 | 36.4 | 37.6 |

The decision testbench releases RST in the first CLK1 half and applies +10 uV, -10 uV, +10 uV and -10 uV for the next four decisions, changing the input a quarter period after each one. A decision time runs from the 50 % point of the falling CLK1 edge to the first of Y and YB rising through VDD/2, with 10 fF on each output. The kickback testbench drives the inputs from two 21 pF capacitors precharged to VCM and clocks eight periods. The current testbench averages over eight whole periods while Y toggles in every period.

| figure | testbench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset of the preamplifier (mV) | comparator_offset | -1.7e-10 | 5.1e-11 | 5.1e-10 |
| decision time, +10 uV (ns) | comparator_decision | 2.01 | 2.19 | 1.54 |
| decision time, -10 uV (ns) | comparator_decision | 1.91 | 2.05 | 1.44 |
| both +10 uV decisions right | comparator_decision | yes | yes | yes |
| both -10 uV decisions right | comparator_decision | yes | yes | yes |
| Y low and YB high during RST | comparator_decision | yes | yes | yes |
| largest input disturbance (uV) | comparator_kickback | 217 | 168 | 263 |
| largest differential disturbance (uV) | comparator_kickback | 0.018 | 0.0093 | 0.031 |
| input change after eight periods (uV) | comparator_kickback | -1.4 | -0.9 | -2.3 |
| average VDD current (uA) | comparator_current | 30.4 | 29.6 | 31.2 |
| average IBIAS current (uA) | comparator_current | 5.00 | 5.00 | 5.00 |
| VDD plus IBIAS (uA) | comparator_current | 35.4 | 34.6 | 36.2 |

The nominal schematic is symmetric, so its offset and differential kickback are numerical residue. The mismatch samples below give their spread.

## Mismatch

The offset is the input at which the preamplifier's differential output crosses zero, from `signoff sim signoff/modulator_sky130.toml comparator_offset --schematic --corner tt,ss_cold,ff_hot --samples 30 -j 3` (seeds 1 to 30 at each corner, logs in build/studies/comparator/offset_samples/). Values are in mV.

| corner | mean | sigma | least | largest |
|---|---|---|---|---|
| tt | -0.02 | 1.58 | -3.05 | 2.71 |
| ss_cold | -0.04 | 1.58 | -3.13 | 2.63 |
| ff_hot | -0.01 | 1.62 | -2.89 | 2.97 |

The kickback testbench was run over 10 samples at tt by `signoff sim signoff/modulator_sky130.toml comparator_kickback --schematic --corner tt --samples 10 -j 3` (logs in build/studies/comparator/kickback_samples/).

| figure | mean | sigma | least | largest |
|---|---|---|---|---|
| largest input disturbance (uV) | 214 | 7.8 | 196 | 222 |
| largest differential disturbance (uV) | 1.00 | 0.80 | 0.21 | 2.55 |

## Trnoise source for transistor-level transients

The preamplifier's noise enters the transients as a white source in series with the differential input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and ngspice's trnoise gives that density when its rms value is sigma = sqrt(density / (2 step)), which is white up to 1 / (2 step). This script computes both from the comparator_noise figures for a step of 0.5 ns. The comparator_trnoise testbench repeats the same arithmetic on its own .noise run, drives the preamplifier with that source in a 16.4 us transient, and compares its differential output noise from 100 kHz to 200 MHz with the .noise output over the same band. It must agree within 1 dB. Note that trnoise draws new values in every run, so the transient figure changes a little from run to run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density from comparator_noise (nV/rtHz) | 16.00 | 12.34 | 19.42 |
| sigma from comparator_noise (uV) | 506.0 | 390.2 | 614.0 |
| bandwidth of the source (MHz) | 1000 | 1000 | 1000 |
| sigma used by comparator_trnoise (uV) | 506.0 | 390.2 | 614.0 |
| .noise output, 100 kHz to 200 MHz (uVrms) | 4347 | 5094 | 3662 |
| transient output, 100 kHz to 200 MHz (uVrms) | 4267 | 5241 | 3569 |
| transient against .noise (dB) | -0.16 | +0.25 | -0.22 |

The transient agrees with .noise within 1 dB at every corner.

## Against the targets

The worst value over the three corners is shown. The current budget is the preamplifier's 30 uA, the latch's 5 uA and IBIAS's 5 uA.

| figure | target | worst over the corners | met |
|---|---|---|---|
| input-referred noise | at most 90 uVrms (ceiling 200) | 75.8 uVrms | yes |
| preamplifier gain | at least 30 dB | 33.8 dB | yes |
| decision time at ss_cold, 10 uV | about 6 ns | 2.19 ns | yes |
| VDD plus IBIAS | at most 40 uA | 36.2 uA | yes |
| trnoise against .noise | within 1 dB | 0.25 dB | yes |

Every target is met on the schematic.
