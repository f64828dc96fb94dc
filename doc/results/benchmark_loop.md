Made by `python studies/benchmark_loop.py` (64 amplitudes, 2^14 periods, noise-free, one process on this machine).

| loop | time (s) |
|---|---|
| all columns in one pass | 1.74 |
| plain loop, one amplitude at a time | 10.68 |

The pass over all columns is 6.1 times faster, and both give the same bits.
