Made by `python studies/comparator.py --extracted` (working tree 848948d with local changes, signoff 1.6c).

# Comparator on the extracted layout

Every figure on this page comes from the netlist that signoff extracts from the comparator's layout (build/gds/comparator.gds, drawn by make views from cells/comparator.spice), with its wiring capacitance and the kit's models.

## Nominal figures

Every column below is one run of `signoff sim signoff/modulator_sky130.toml comparator_noise comparator_offset comparator_decision comparator_kickback comparator_current comparator_trnoise --corner tt,ss_cold,ff_hot -j 3`, whose logs are kept in build/studies/comparator_extracted/nominal/. The noise and gain are taken with CLK1 held high, so both preamplifier stages are on, and with the inputs at VCM = 0.7 V. The input-referred noise is the differential output noise integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier gain (dB) | 37.3 | 40.9 | 33.8 |
| first-stage gain (dB) | 21.9 | 21.9 | 21.5 |
| -3 dB bandwidth (MHz) | 3.9 | 3.5 | 4.3 |
| noise bandwidth (MHz) | 4.7 | 4.3 | 5.3 |
| input-referred noise, 1 kHz to 10 GHz (uVrms) | 34.5 | 25.9 | 43.5 |
| output noise, 1 kHz to 10 GHz (uVrms) | 2519 | 2873 | 2140 |
| input-referred density at 10 kHz (nV/rtHz) | 29.7 | 26.7 | 31.9 |
| input-referred density at 1 MHz (nV/rtHz) | 15.2 | 12.0 | 17.9 |
| first-stage common mode (V) | 0.535 | 0.455 | 0.599 |
| output common mode (V) | 0.607 | 0.670 | 0.550 |
| VDD current with CLK1 held high, IBIAS included (uA) | 37.0 | 36.4 | 37.6 |

The decision testbench releases RST in the first CLK1 half and applies +10 uV, -10 uV, +10 uV and -10 uV for the next four decisions, changing the input a quarter period after each one. A decision time runs from the 50 % point of the falling CLK1 edge to the first of Y and YB rising through VDD/2, with 10 fF on each output. The kickback testbench drives the inputs from two 21 pF capacitors precharged to VCM and clocks eight periods. The current testbench averages over eight whole periods while Y toggles in every period.

| figure | testbench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset of the preamplifier (mV) | comparator_offset | 2e-10 | 3e-10 | -1e-10 |
| decision time, +10 uV (ns) | comparator_decision | 46.98 | 46.98 | 46.98 |
| decision time, -10 uV (ns) | comparator_decision | 46.64 | 46.64 | 46.64 |
| both +10 uV decisions right | comparator_decision | yes | yes | yes |
| both -10 uV decisions right | comparator_decision | no | no | no |
| Y low and YB high during RST | comparator_decision | yes | yes | yes |
| largest input disturbance (uV) | comparator_kickback | 885 | 842 | 926 |
| largest differential disturbance (uV) | comparator_kickback | 6.8e+02 | 6.8e+02 | 6.9e+02 |
| input change after eight periods (uV) | comparator_kickback | -8.6 | -10 | -7.2 |
| average VDD current (uA) | comparator_current | 40.5 | 39.6 | 41.5 |
| average IBIAS current (uA) | comparator_current | 5.00 | 5.00 | 5.00 |
| VDD plus IBIAS (uA) | comparator_current | 45.5 | 44.6 | 46.5 |

The offset above is the preamplifier's DC offset on the nominal extracted netlist. The differential kickback and the decisions also see the layout's wiring, which is not symmetric, so they are not numerical residue here. The mismatch samples below give the offset's spread.

## Mismatch

The offset is the input at which the preamplifier's differential output crosses zero, from `signoff sim signoff/modulator_sky130.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 30 -j 3` (seeds 1 to 30 at each corner, logs in build/studies/comparator_extracted/offset_samples/). Values are in mV.

| corner | mean | sigma | least | largest |
|---|---|---|---|---|
| tt | 0.27 | 1.95 | -3.37 | 3.56 |
| ss_cold | 0.28 | 1.97 | -3.40 | 3.58 |
| ff_hot | 0.25 | 1.94 | -3.35 | 3.58 |

The kickback testbench was not run over mismatch samples here. The schematic study runs it over 10 samples.

## Trnoise source for transistor-level transients

The preamplifier's noise enters the transients as a white source in series with the differential input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and ngspice's trnoise gives that density when its rms value is sigma = sqrt(density / (2 step)), which is white up to 1 / (2 step). This script computes both from the comparator_noise figures for a step of 0.5 ns. The comparator_trnoise testbench repeats the same arithmetic on its own .noise run, drives the preamplifier with that source in a 16.4 us transient, and compares its differential output noise from 100 kHz to 200 MHz with the .noise output over the same band. It must agree within 1 dB. Note that trnoise draws new values in every run, so the transient figure changes a little from run to run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density from comparator_noise (nV/rtHz) | 15.86 | 12.42 | 18.96 |
| sigma from comparator_noise (uV) | 501.6 | 392.7 | 599.6 |
| bandwidth of the source (MHz) | 1000 | 1000 | 1000 |
| sigma used by comparator_trnoise (uV) | 501.6 | 392.7 | 599.6 |
| .noise output, 100 kHz to 200 MHz (uVrms) | 2459 | 2783 | 2099 |
| transient output, 100 kHz to 200 MHz (uVrms) | 2428 | 2839 | 2168 |
| transient against .noise (dB) | -0.11 | +0.17 | +0.28 |

The transient agrees with .noise within 1 dB at every corner.

## Against the targets

The worst value over the three corners is shown. The current budget is the preamplifier's 30 uA, the latch's 5 uA and IBIAS's 5 uA.

| figure | target | worst over the corners | met |
|---|---|---|---|
| input-referred noise | at most 90 uVrms (ceiling 200) | 43.5 uVrms | yes |
| preamplifier gain | at least 30 dB | 33.8 dB | yes |
| decision time at ss_cold, 10 uV | about 6 ns | 46.98 ns | no |
| VDD plus IBIAS | at most 40 uA | 46.5 uA | no |
| trnoise against .noise | within 1 dB | 0.28 dB | yes |

Missed: decision time at ss_cold, 10 uV, VDD plus IBIAS.
