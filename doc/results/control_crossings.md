Made by `python studies/control_crossings.py --reuse-comparator` (5ac30d2 with local changes, signoff 1.6c).

# Switch control at the corner crossings

The crossings that the three corners leave out are run once per release outside CI. At each one the comparator's threshold command is run first, and the control testbench then gives Y that crossing's own decision time, as CI does at the corners. The process, resistors and capacitors of each crossing are those of the named corner, with the temperature or supply changed by `--at`. With `--reuse-comparator` the comparator runs of the study's previous run are read again, since only the switch control changed.

| crossing | commands |
|---|---|
| ss at 85 C | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ss_cold --at temp=85`, then `signoff sim signoff/modulator_sky130.toml control --corner ss_cold --at temp=85 -D decisions=ss_cold=1.3748` |
| ff at -40 C | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ff_hot --at temp=-40`, then `signoff sim signoff/modulator_sky130.toml control --corner ff_hot --at temp=-40 -D decisions=ff_hot=1.0935` |
| ff at 85 C and 1.62 V | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ff_hot --at vdd=1.62`, then `signoff sim signoff/modulator_sky130.toml control --corner ff_hot --at vdd=1.62 -D decisions=ff_hot=1.1795` |
| ss at -40 C and 1.62 V | `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner ss_cold --at vdd=1.62`, then `signoff sim signoff/modulator_sky130.toml control --corner ss_cold --at vdd=1.62 -D decisions=ss_cold=2.0815` |

## Rows

| row | limit | ss at 85 C | ff at -40 C | ff at 85 C and 1.62 V | ss at -40 C and 1.62 V |
|---|---|---|---|---|---|
| comparator_decision (ns) | at most 4 | 1.3748 | 1.0935 | 1.1795 | 2.0815 |
| control_share_gap (ns) | at least 1 | 2.6449 | 1.9238 | 2.4114 | 3.839 |
| control_input_share_gap (ns) | at least 1 | 3.045 | 2.1575 | 2.6677 | 4.3712 |
| control_input_bottom_gap (ns) | at least 1 | 4.8467 | 3.4338 | 4.2708 | 7.0212 |
| control_dac_gap (ns) | at least 1 | 346.889 | 345.472 | 346.418 | 349.288 |
| control_dac_share_gap (ns) | at least 1 | 4.374 | 3.2513 | 4.0354 | 6.6657 |
| control_zero_gap (ns) | at least 1 | 1.9617 | 1.4561 | 1.8204 | 3.0413 |
| control_precharge_gap (ns) | at least 1 | 3.8393 | 2.7875 | 3.5147 | 5.7474 |
| control_feedback_gap (ns) | at least 1 | 2.1857 | 1.6821 | 2.1344 | 3.3684 |
| control_reset_precharge_gap (ns) | at least 1 | 4.1109 | 3.0218 | 3.7768 | 6.147 |
| control_make_before_move (ns) | at least 0.5 | 1.7573 | 1.2513 | 1.5657 | 2.6106 |
| control_phase_dead (ns) | at least 1 | 2.5259 | 1.7473 | 2.1993 | 3.5681 |
| control_clock_dead (ns) | at least 1 | 2.143 | 1.5579 | 1.9489 | 3.2088 |
| control_dacw_phase (ns) | at least 0.5 | 2.0998 | 1.4546 | 1.7864 | 3.0905 |
| control_clk1_phase (ns) | at least 1 | 2.1901 | 1.7006 | 2.1416 | 3.346 |
| control_dacw_delay (ns) | at least 0 | 1.7884 | 0.6207 | 1.4999 | 3.5129 |
| control_window (ns) | at least 40.8 | 43.7059 | 45.134 | 44.184 | 41.2956 |
| control_complement_skew (ns) | at most 0.5 | 0.2194 | 0.2428 | 0.2405 | 0.3873 |
| control_reset_open (V) | at least -0.1 and at most 0.1 | 0.0064 | 0.0051 | 0.0052 | 0.0044 |
| control_reset_closed (V) | at least -0.1 and at most 0.1 | 0.0011 | 0.0013 | 0.001 | 0.0012 |
| control_reset_clear (ns) | at most 2 | 1.2755 | 0.8308 | 1.0115 | 1.592 |
| control_release_gap (ns) | at least 1 | 51.6643 | 50.9042 | 51.4837 | 53.1203 |
| control_first_phase | at least 1 and at most 1 | 1 | 1 | 1 | 1 |
| control_first_clk1 (ns) | at least -2.5 and at most 2.5 | 0.2273 | 0.0937 | 0.0862 | 0.2698 |
| control_current (uA) | at most 20 | 32.589 (missed) | 31.963 (missed) | 29.37 (missed) | 28.417 (missed) |

## Misses

- control_current at ss at 85 C: 32.589 uA
- control_current at ff at -40 C: 31.963 uA
- control_current at ff at 85 C and 1.62 V: 29.37 uA
- control_current at ss at -40 C and 1.62 V: 28.417 uA

The runs took 1425 CPU-s in all (user plus system of every signoff and ngspice process), and their folders are under build/studies/control_crossings.
