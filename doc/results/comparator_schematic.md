Made by `python studies/comparator.py` (working tree e8f3936 with local changes, signoff 1.6c).

# Comparator on the schematic

Every figure on this page comes from cells/comparator.spice simulated as drawn in the schematic, with the kit's models and no layout parasitics. The extracted figures are written by `python studies/comparator.py --extracted`.

## Preamplifier

Every column on this page, except the mismatch tables, is one run of `signoff sim signoff/modulator_sky130.toml comparator_noise comparator_offset comparator_trnoise comparator_threshold comparator_kickback comparator_current --schematic --corner tt,ss_cold,ff_hot -j 3`, whose logs are kept in build/studies/comparator/nominal/. The noise and gain are taken with CLK1 held high and CLK2 low, so the latch is reset, EQ is cleared and the preamplifier's outputs are not shorted, with the inputs at VCM = 0.7 V. The input-referred noise is the differential output noise on PREAMPP and PREAMPN integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier gain (dB) | 42.7 | 46.5 | 39.0 |
| first-stage gain (dB) | 22.3 | 22.1 | 21.8 |
| -3 dB bandwidth (MHz) | 5.3 | 4.8 | 6.0 |
| noise bandwidth (MHz) | 6.6 | 6.0 | 7.4 |
| input-referred noise, 1 kHz to 10 GHz (uVrms) | 49.5 | 37.5 | 62.3 |
| output noise, 1 kHz to 10 GHz (uVrms) | 6748 | 7903 | 5543 |
| input-referred density at 10 kHz (nV/rtHz) | 33.1 | 30.0 | 35.5 |
| input-referred density at 1 MHz (nV/rtHz) | 18.9 | 15.0 | 22.1 |
| first-stage common mode (V) | 0.537 | 0.457 | 0.600 |
| output common mode (V) | 0.604 | 0.664 | 0.549 |
| VDD current with CLK1 held high, IBIAS included (uA) | 24.7 | 24.4 | 25.1 |

The preamplifier's offset is the input at which its differential output crosses zero in a DC sweep with CLK1 held high (comparator_offset).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier offset (mV) | -7.6e-11 | -8.9e-11 | 3.2e-10 |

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
| settled threshold (mV) | -0.000610 | +0.000610 | -0.001831 |
| threshold in periodic operation (mV) | +0.000366 | -0.000366 | +0.000122 |
| threshold after +1 mV (mV) | +0.000366 | -0.000366 | +0.001099 |
| threshold after -1 mV (mV) | +0.000366 | -0.000366 | -0.000854 |
| threshold after +10 mV (mV) | -0.001587 | -0.000366 | -0.002808 |
| threshold after -10 mV (mV) | +0.002319 | +0.001587 | +0.003052 |
| memory after +-1 mV (uV) | +0.000 | +0.000 | +1.953 |
| memory after +-10 mV (uV) | -3.906 | -1.953 | -5.859 |
| decision time, positive (ns) | 0.4000 | 0.4844 | 0.3348 |
| decision time, negative (ns) | 0.4000 | 0.4845 | 0.3348 |
| decision time, slowest (ns) | 0.4000 | 0.4845 | 0.3348 |

The memory after +-10 mV has no row in the specification and is shown for comparison. The threshold in periodic operation lies +1.0 uV, -1.0 uV, +2.0 uV from the settled one at tt, ss_cold, ff_hot.

## Kickback and supply current

The kickback testbench drives the inputs from two 21 pF capacitors precharged to VCM and clocks eight periods. The current testbench averages over eight whole periods while Y toggles in every period, with 10 fF on each output.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest input disturbance (uV) | 35 | 30 | 41 |
| largest differential disturbance (uV) | 0.001 | 0.00074 | 0.0015 |
| input change after eight periods (uV) | -0.12 | -0.1 | -0.17 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| average VDD current (uA) | 21.1 | 20.5 | 21.7 |
| average IBIAS current (uA) | 5.00 | 5.00 | 5.00 |
| VDD plus IBIAS (uA) | 26.1 | 25.5 | 26.7 |

The nominal schematic is symmetric, so its preamplifier offset and differential kickback are numerical residue. The mismatch samples below give their spread.

## Mismatch

The preamplifier offset over mismatch comes from `signoff sim signoff/modulator_sky130.toml comparator_offset --schematic --corner tt,ss_cold,ff_hot --samples 30 -j 3` (seeds 1 to 30 at each corner, logs in build/studies/comparator/offset_samples/). Values are in mV.

| corner | mean | sigma | least | largest |
|---|---|---|---|---|
| tt | 0.20 | 2.02 | -3.98 | 7.34 |
| ss_cold | 0.20 | 2.04 | -4.02 | 7.38 |
| ff_hot | 0.20 | 2.05 | -4.06 | 7.43 |

The kickback testbench was run over 10 samples at tt by `signoff sim signoff/modulator_sky130.toml comparator_kickback --schematic --corner tt --samples 10 -j 3` (logs in build/studies/comparator/kickback_samples/).

| figure | mean | sigma | least | largest |
|---|---|---|---|---|
| largest input disturbance (uV) | 36 | 0.6 | 35 | 37 |
| largest differential disturbance (uV) | 0.82 | 0.36 | 0.29 | 1.58 |

## Trnoise source for transistor-level transients

The preamplifier's noise enters the transients as a white source in series with the differential input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and ngspice's trnoise and trrandom give that density when their rms value is sigma = sqrt(density / (2 step)), which is white far below 1 / step. This script computes both from the comparator_noise figures for a step of 0.5 ns. The comparator_trnoise testbench repeats the same arithmetic on its own .noise run, drives the preamplifier with a Gaussian trrandom source of that sigma and step in a 16.4 us transient, and compares its differential output noise from 100 kHz to 200 MHz with the .noise output over the same band. It uses trrandom, which the run's seed repeats, because trnoise draws new values in every run and would make the row differ from run to run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| density from comparator_noise (nV/rtHz) | 19.32 | 15.26 | 22.88 |
| sigma from comparator_noise (uV) | 610.9 | 482.7 | 723.7 |
| bandwidth of the source (MHz) | 1000 | 1000 | 1000 |
| sigma used by comparator_trnoise (uV) | 610.9 | 482.7 | 723.7 |
| .noise output, 100 kHz to 200 MHz (uVrms) | 6643 | 7744 | 5470 |
| transient output, 100 kHz to 200 MHz (uVrms) | 6628 | 7747 | 5465 |
| transient against .noise (dB) | -0.02 | +0.00 | -0.01 |

## Against the targets

The worst value over the three corners and the kickback samples is shown. The gain target is the plan's, and every other row is a row of the specification. The current budget is the preamplifier's 30 uA, the latch's 5 uA and IBIAS's 5 uA.

| figure | target | worst | met |
|---|---|---|---|
| decision time | at most 4 ns | 0.484 ns | yes |
| memory after +-1 mV | within +-20 uV | +1.95 uV | yes |
| input-referred noise | at most 90 uVrms | 62.3 uVrms | yes |
| VDD plus IBIAS | at most 40 uA | 26.7 uA | yes |
| trnoise against .noise | within +-1 dB | -0.02 dB | yes |
| differential kickback | at most 20 uV | 1.58 uV | yes |
| preamplifier gain | at least 30 dB | 39.0 dB | yes |

Every target is met on the schematic.
