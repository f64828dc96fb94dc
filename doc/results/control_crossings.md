Made by `python studies/control_crossings.py --reuse` (f68da5e with local changes, signoff 1.6c).

# Switch control at the corner crossings

The crossings that the three corners leave out are run once per release outside CI. At each one the comparator's threshold command is run first, and the control testbench then gives Y that crossing's own decision time, as CI does at the corners. The process, resistors and capacitors of each crossing are those of the named corner, with the temperature or supply changed by `--at`. With `--reuse-comparator` the comparator runs of the study's previous run are read again, since only the switch control changed.

| crossing | commands |
|---|---|
| ss at 85 C | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ss_cold --at temp=85`, then `signoff sim signoff/modulator_sky130.toml control --corner ss_cold --at temp=85 -D decisions=ss_cold=1.5047` |
| ff at -40 C | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ff_hot --at temp=-40`, then `signoff sim signoff/modulator_sky130.toml control --corner ff_hot --at temp=-40 -D decisions=ff_hot=1.2031` |
| ff at 85 C and 1.62 V | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ff_hot --at vdd=1.62`, then `signoff sim signoff/modulator_sky130.toml control --corner ff_hot --at vdd=1.62 -D decisions=ff_hot=1.288` |
| ss at -40 C and 1.62 V | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ss_cold --at vdd=1.62`, then `signoff sim signoff/modulator_sky130.toml control --corner ss_cold --at vdd=1.62 -D decisions=ss_cold=2.286` |

## Rows

| row | limit | ss at 85 C | ff at -40 C | ff at 85 C and 1.62 V | ss at -40 C and 1.62 V |
|---|---|---|---|---|---|
| comparator_decision (ns) | at most 4 | 1.5047 | 1.2031 | 1.2880 | 2.2860 |
| control_share_gap (ns) | at least 1 | 2.645 | 1.924 | 2.4113 | 3.8388 |
| control_input_share_gap (ns) | at least 1 | 3.0451 | 2.1574 | 2.6676 | 4.3711 |
| control_input_bottom_gap (ns) | at least 1 | 4.8469 | 3.4338 | 4.2708 | 7.0211 |
| control_dac_gap (ns) | at least 1 | 346.889 | 345.471 | 346.418 | 349.288 |
| control_dac_share_gap (ns) | at least 1 | 4.3739 | 3.2513 | 4.0355 | 6.6652 |
| control_zero_gap (ns) | at least 1 | 1.9618 | 1.4558 | 1.8204 | 3.0417 |
| control_precharge_gap (ns) | at least 1 | 3.8392 | 2.7874 | 3.5147 | 5.7472 |
| control_feedback_gap (ns) | at least 1 | 2.1857 | 1.6824 | 2.1344 | 3.3684 |
| control_reset_precharge_gap (ns) | at least 1 | 4.1108 | 3.0217 | 3.7766 | 6.1465 |
| control_make_before_move (ns) | at least 0.5 | 1.7572 | 1.2512 | 1.5657 | 2.611 |
| control_phase_dead (ns) | at least 1 | 2.526 | 1.7473 | 2.1993 | 3.5679 |
| control_clock_dead (ns) | at least 1 | 2.1429 | 1.5579 | 1.949 | 3.2091 |
| control_dacw_phase (ns) | at least 0.5 | 2.0998 | 1.4547 | 1.7866 | 3.0907 |
| control_clk1_phase (ns) | at least 1 | 2.1898 | 1.7004 | 2.1415 | 3.3463 |
| control_dacw_delay (ns) | at least 0 | 1.6583 | 0.5113 | 1.3913 | 3.3084 |
| control_window (ns) | at least 40.8 | 43.7057 | 45.1338 | 44.184 | 41.2954 |
| control_complement_skew (ns) | at most 0.5 | 0.2194 | 0.2429 | 0.2405 | 0.3873 |
| control_reset_open (V) | at least -0.1 and at most 0.1 | 0.0064 | 0.0051 | 0.0052 | 0.0044 |
| control_reset_closed (V) | at least -0.1 and at most 0.1 | 0.0011 | 0.0013 | 0.001 | 0.0012 |
| control_reset_clear (ns) | at most 2 | 1.276 | 0.8306 | 1.0119 | 1.5921 |
| control_release_gap (ns) | at least 1 | 51.6643 | 50.9042 | 51.4837 | 53.1203 |
| control_first_phase | at least 1 and at most 1 | 1 | 1 | 1 | 1 |
| control_first_clk1 (ns) | at least -2.5 and at most 2.5 | 0.2271 | 0.0932 | 0.0863 | 0.2698 |
| control_current (uA) | at most 20 | 32.589 (missed) | 31.962 (missed) | 29.37 (missed) | 28.418 (missed) |

## Misses

- control_current at ss at 85 C: 32.589 uA
- control_current at ff at -40 C: 31.962 uA
- control_current at ff at 85 C and 1.62 V: 29.37 uA
- control_current at ss at -40 C and 1.62 V: 28.418 uA

The figures were read again from the runs under build/studies/control_crossings, so their CPU time is not known here.
