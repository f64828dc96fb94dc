Made by `python studies/control_crossings.py` (ca8c160, signoff 1.6c).

# Switch control at the corner crossings

The crossings that the three corners leave out are run once per release outside CI. At each one the comparator's threshold command is run first, and the control testbench then gives Y that crossing's own decision time, as CI does at the corners. The process, resistors and capacitors of each crossing are those of the named corner, with the temperature or supply changed by `--at`.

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
| control_share_gap (ns) | at least 1 | 2.5155 | 1.8419 | 2.298 | 3.7072 |
| control_input_share_gap (ns) | at least 1 | 2.9197 | 2.0936 | 2.5714 | 4.2472 |
| control_input_bottom_gap (ns) | at least 1 | 4.6902 | 3.3488 | 4.1485 | 6.8565 |
| control_dac_gap (ns) | at least 1 | 346.886 | 345.484 | 346.422 | 349.321 |
| control_dac_share_gap (ns) | at least 1 | 4.5263 | 3.3436 | 4.1521 | 6.8353 |
| control_zero_gap (ns) | at least 1 | 1.9978 | 1.4769 | 1.8472 | 3.0829 |
| control_precharge_gap (ns) | at least 1 | 3.8262 | 2.772 | 3.5009 | 5.7147 |
| control_feedback_gap (ns) | at least 1 | 2.4207 | 1.8744 | 2.3587 | 3.7348 |
| control_reset_precharge_gap (ns) | at least 1 | 4.2512 | 3.1054 | 3.8831 | 6.2856 |
| control_make_before_move (ns) | at least 0.5 | 1.7469 | 1.245 | 1.557 | 2.5956 |
| control_phase_dead (ns) | at least 1 | 2.4189 | 1.6944 | 2.1171 | 3.4656 |
| control_clock_dead (ns) | at least 1 | 2.1479 | 1.5583 | 1.9506 | 3.2101 |
| control_dacw_phase (ns) | at least 0.5 | 2.1029 | 1.4623 | 1.7926 | 3.1137 |
| control_clk1_phase (ns) | at least 1 | 2.2242 | 1.716 | 2.1643 | 3.3745 |
| control_dacw_delay (ns) | at least 0 | 1.801 | 0.6318 | 1.5101 | 3.5373 |
| control_window (ns) | at least 40.8 | 43.6928 | 45.1122 | 44.1655 | 41.2498 |
| control_complement_skew (ns) | at most 0.5 | 0.2614 | 0.2481 | 0.2351 | 0.5012 (missed) |
| control_reset_open (V) | at least -0.1 and at most 0.1 | 0.0078 | 0.0084 | 0.0071 | 0.0079 |
| control_reset_closed (V) | at least -0.1 and at most 0.1 | 0.0002 | 0.0001 | 0.0001 | 0.0001 |
| control_reset_clear (ns) | at most 2 | 1.6447 | 1.0696 | 1.2996 | 2.0406 (missed) |
| control_release_gap (ns) | at least 1 | 49.3137 | 49.213 | 49.3612 | 49.6677 |
| control_first_phase | at least 1 and at most 1 | 1 | 1 | 1 | 1 |
| control_first_clk1 (ns) | at least -2.5 and at most 2.5 | -2.1387 | -1.6157 | -2.0555 | -3.2303 (missed) |
| control_current (uA) | at most 20 | 32.05 (missed) | 31.427 (missed) | 28.874 (missed) | 27.959 (missed) |

## Misses

- control_current at ss at 85 C: 32.05 uA
- control_current at ff at -40 C: 31.427 uA
- control_current at ff at 85 C and 1.62 V: 28.874 uA
- control_complement_skew at ss at -40 C and 1.62 V: 0.5012 ns
- control_reset_clear at ss at -40 C and 1.62 V: 2.0406 ns
- control_first_clk1 at ss at -40 C and 1.62 V: -3.2303 ns
- control_current at ss at -40 C and 1.62 V: 27.959 uA

The runs took 2103 CPU-s in all (user plus system of every signoff and ngspice process), and their folders are under build/studies/control_crossings.
