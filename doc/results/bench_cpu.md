Made by `python studies/bench_cpu.py` (before: 44015d6; after: c17dd1a with local changes).

# CPU time of the bench runs

Each bench that a row of signoff/modulator_sky130.toml reads was run alone at each corner with `signoff sim signoff/modulator_sky130.toml BENCH --corner CORNER -j 1`, under `/usr/bin/time`, which counts the user and system time of signoff and of every ngspice run below it. Up to 2 (before) and 3 (after) of these runs shared the machine at a time, beside other work, so a run alone takes somewhat less. The views of each tree were built by its own `make views`. Both trees run the threshold command with its default jobs, and the later one searches after +-1 mV only (`histories = "near"`).

| bench | corner | before (CPU s) | after (CPU s) |
|---|---|---|---|
| comparator_noise | tt | 3 | 2 |
| comparator_noise | ss_cold | 4 | 2 |
| comparator_noise | ff_hot | 3 | 2 |
| comparator_trnoise | tt | 109 | 105 |
| comparator_trnoise | ss_cold | 109 | 104 |
| comparator_trnoise | ff_hot | 124 | 106 |
| comparator_threshold | tt | 371 | 205 |
| comparator_threshold | ss_cold | 333 | 211 |
| comparator_threshold | ff_hot | 334 | 201 |
| comparator_kickback | tt | 123 | 6 |
| comparator_kickback | ss_cold | 125 | 6 |
| comparator_kickback | ff_hot | 132 | 6 |
| comparator_current | tt | 136 | 6 |
| comparator_current | ss_cold | 130 | 6 |
| comparator_current | ff_hot | 121 | 6 |
| clock | tt | 171 | 69 |
| clock | ss_cold | 158 | 78 |
| clock | ff_hot | 153 | 61 |
| clock_long | tt | 183 | 98 |
| clock_long | ss_cold | 213 | 108 |
| clock_long | ff_hot | 211 | 92 |
| comparator_clock_load | tt | not run | 8 |
| comparator_clock_load | ss_cold | not run | 8 |
| comparator_clock_load | ff_hot | not run | 8 |
| all | | 3244 | 1507 |
