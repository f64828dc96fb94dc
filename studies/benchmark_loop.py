"""Time the loop over many columns at once against the plain one-amplitude loop, in one run."""

import sys
import time
from pathlib import Path

import numpy as np

from gossamer_charge.modulator import LoopValues, simulate, simulate_single
from gossamer_charge.modulator.model import sine_inputs

COMMAND = "python studies/benchmark_loop.py"
PERIODS = 1 << 14
COLUMNS = 64


def main():
    values = LoopValues.nominal()
    inputs = sine_inputs(np.linspace(0.05, 0.8, COLUMNS), PERIODS, 17)

    # Run every amplitude in one pass
    start = time.perf_counter()
    together = simulate(values, inputs=inputs)
    vectorised = time.perf_counter() - start
    print(f"benchmark: {COLUMNS} columns in one pass took {vectorised:.2f} s")

    # Run the plain loop once per amplitude
    start = time.perf_counter()
    plain_bits = [simulate_single(values, row)[0] for row in inputs]
    plain = time.perf_counter() - start
    print(f"benchmark: {COLUMNS} plain runs took {plain:.2f} s")

    same = all(np.array_equal(together.bits[index], np.asarray(bits)) for index, bits in enumerate(plain_bits))
    if not same:
        print("benchmark: the two loops disagree", file=sys.stderr)
        return 1
    lines = [f"Made by `{COMMAND}` ({COLUMNS} amplitudes, 2^14 periods, noise-free, one process on this machine).", "",
             "| loop | time (s) |", "|---|---|",
             f"| all columns in one pass | {vectorised:.2f} |", f"| plain loop, one amplitude at a time | {plain:.2f} |", "",
             f"The pass over all columns is {plain / vectorised:.1f} times faster, and both give the same bits."]
    Path("doc/results/benchmark_loop.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
