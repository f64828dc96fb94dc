Made by `python studies/comparator.py --extracted` (working tree e8f3936 with local changes, signoff 1.6c).

# Comparator on the extracted layout

Every figure on this page comes from the netlist that signoff extracts from the comparator's layout (build/gds/comparator.gds, drawn by make views from cells/comparator.spice), with its wiring capacitance and the kit's models.

## Preamplifier

Every column on this page, except the mismatch tables, is one run of `signoff sim signoff/modulator_sky130.toml comparator_noise comparator_offset comparator_trnoise comparator_threshold comparator_kickback comparator_current --corner tt,ss_cold,ff_hot -j 3`, whose logs are kept in build/studies/comparator_extracted/nominal/. The noise and gain are taken with CLK1 held high and CLK2 low, so the latch is reset, EQ is cleared and the preamplifier's outputs are not shorted, with the inputs at VCM = 0.7 V. The input-referred noise is the differential output noise on PREAMPP and PREAMPN integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier gain (dB) | 42.7 | 46.5 | 39.0 |
| first-stage gain (dB) | 22.3 | 22.1 | 21.8 |
| -3 dB bandwidth (MHz) | 3.6 | 3.2 | 4.1 |
| noise bandwidth (MHz) | 4.5 | 4.0 | 5.1 |
| input-referred noise, 1 kHz to 10 GHz (uVrms) | 41.0 | 30.9 | 51.7 |
| output noise, 1 kHz to 10 GHz (uVrms) | 5596 | 6518 | 4603 |
| input-referred density at 10 kHz (nV/rtHz) | 33.1 | 30.0 | 35.5 |
| input-referred density at 1 MHz (nV/rtHz) | 18.9 | 15.0 | 22.1 |
| first-stage common mode (V) | 0.537 | 0.457 | 0.600 |
| output common mode (V) | 0.604 | 0.664 | 0.549 |
| VDD current with CLK1 held high, IBIAS included (uA) | 24.7 | 24.4 | 25.1 |

The preamplifier's offset is the input at which its differential output crosses zero in a DC sweep with CLK1 held high (comparator_offset).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier offset (mV) | 1.1e-09 | 1.4e-10 | -4e-07 |

## Threshold, memory and decision time

The comparator_threshold command runs its own transients with a 50 ps step at reltol 1e-4 and 10 fF on Y and YB. A decision is read when CLK2 falls, and Y and YB must then sit within 10 % of opposite rails. Every threshold below is found by bisection to a bracket at most 2 uV wide, so each is known to about 1 uV, and a memory of one bracket width (1.953 uV for the 1 mV bracket that each history search starts from) cannot be told from zero.

| figure | how it is found |
|---|---|
| settled threshold | a constant input, decided in the first CLK1 low half after RST |
| threshold after a history | two decisions at the settled threshold plus the history, with the input halving the history at each CLK2 rise and restoring it at the next CLK1 rise, then a third decision on the searched input |
| threshold in periodic operation | the middle of the thresholds after +1 mV and after -1 mV |
| memory | threshold after the positive history minus that after the negative one |
| decision time | four decisions at the threshold in periodic operation +1 mV, -1 mV, +1 mV and -1 mV, each from the 50 % point of the falling CLK1 edge to Y (positive) or YB (negative) rising through VDD/2, the slowest of each sign |

The first decision after RST starts from a preamplifier whose outputs were never shorted, so the settled threshold can differ from the thresholds that every later decision sees.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settled threshold (mV) | +0.194702 | +0.081177 | +0.397339 |
| threshold in periodic operation (mV) | +0.412476 | +0.197388 | +0.722534 |
| threshold after +1 mV (mV) | +0.412476 | +0.197388 | +0.722534 |
| threshold after -1 mV (mV) | +0.412476 | +0.197388 | +0.722534 |
| threshold after +10 mV (mV) | +0.412476 | +0.197388 | +0.718628 |
| threshold after -10 mV (mV) | +0.406616 | +0.197388 | +0.720581 |
| memory after +-1 mV (uV) | +0.000 | +0.000 | +0.000 |
| memory after +-10 mV (uV) | +5.859 | +0.000 | -1.953 |
| decision time, positive (ns) | 1.1398 | 1.4145 | 0.9301 |
| decision time, negative (ns) | 1.1474 | 1.4185 | 0.9328 |
| decision time, slowest (ns) | 1.1474 | 1.4185 | 0.9328 |

The memory after +-10 mV has no row in the specification and is shown for comparison. The threshold in periodic operation lies +217.8 uV, +116.2 uV, +325.2 uV from the settled one at tt, ss_cold, ff_hot.

## Kickback and supply current

The kickback testbench drives the inputs from two 21 pF capacitors precharged to VCM and clocks eight periods. The current testbench averages over eight whole periods while Y toggles in every period, with 10 fF on each output.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest input disturbance (uV) | 186 | 169 | 208 |
| largest differential disturbance (uV) | 17 | 16 | 16 |
| input change after eight periods (uV) | -0.92 | -0.78 | -1.3 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| average VDD current (uA) | 24.6 | 24.0 | 25.4 |
| average IBIAS current (uA) | 5.00 | 5.00 | 5.00 |
| VDD plus IBIAS (uA) | 29.6 | 29.0 | 30.4 |

The extracted netlist adds wiring capacitance and no resistance, so the preamplifier's DC offset stays at numerical residue. The asymmetry that the layout leaves shows in switching operation instead, in the thresholds above and in the differential kickback. The mismatch samples below give the offset's spread.

## Mismatch

The preamplifier offset over mismatch comes from `signoff sim signoff/modulator_sky130.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 30 -j 3` (seeds 1 to 30 at each corner, logs in build/studies/comparator_extracted/offset_samples/). Values are in mV.

| corner | mean | sigma | least | largest |
|---|---|---|---|---|
| tt | 0.10 | 1.77 | -4.07 | 4.95 |
| ss_cold | 0.09 | 1.78 | -4.07 | 4.98 |
| ff_hot | 0.10 | 1.81 | -4.09 | 5.06 |

The kickback testbench was not run over mismatch samples here. The schematic study runs it over 10 samples.

## Trnoise source for transistor-level transients

The preamplifier's noise enters the transients as a white source in series with the differential input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and ngspice's trnoise and trrandom give that density when their rms value is sigma = sqrt(density / (2 step)), which is white far below 1 / step. This script computes both from the comparator_noise figures for a step of 0.5 ns. The comparator_trnoise testbench repeats the same arithmetic on its own .noise run, drives the preamplifier with a Gaussian trrandom source of that sigma and step in a 16.4 us transient, and compares its differential output noise from 100 kHz to 200 MHz with the .noise output over the same band. It uses trrandom, which the run's seed repeats, because trnoise draws new values in every run and would make the row differ from run to run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density from comparator_noise (nV/rtHz) | 19.44 | 15.42 | 22.97 |
| sigma from comparator_noise (uV) | 614.7 | 487.6 | 726.4 |
| bandwidth of the source (MHz) | 1000 | 1000 | 1000 |
| sigma used by comparator_trnoise (uV) | 614.7 | 487.6 | 726.4 |
| .noise output, 100 kHz to 200 MHz (uVrms) | 5475 | 6330 | 4524 |
| transient output, 100 kHz to 200 MHz (uVrms) | 5440 | 6336 | 4485 |
| transient against .noise (dB) | -0.06 | +0.01 | -0.07 |

## Against the targets

The worst value over the three corners is shown. The gain target is the plan's, and every other row is a row of the specification. The current budget is the preamplifier's 30 uA, the latch's 5 uA and IBIAS's 5 uA.

| figure | target | worst | met |
|---|---|---|---|
| decision time | at most 4 ns | 1.419 ns | yes |
| memory after +-1 mV | within +-20 uV | +0.00 uV | yes |
| input-referred noise | at most 90 uVrms | 51.7 uVrms | yes |
| VDD plus IBIAS | at most 40 uA | 30.4 uA | yes |
| trnoise against .noise | within +-1 dB | -0.07 dB | yes |
| differential kickback | at most 20 uV | 16.59 uV | yes |
| preamplifier gain | at least 30 dB | 39.0 dB | yes |

Every target is met on the extracted layout.
