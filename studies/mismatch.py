"""Peak SNDR over 30 fixed seeds of capacitor mismatch between the four sampling stages."""

import sys
from pathlib import Path

import numpy as np

from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import amplitude_sweep

COMMAND = "python studies/mismatch.py"
SEEDS = range(1, 31)
# Relative sigma of one 10 um x 10 um unit: the kit's 0.47 % for 1 um2 over sqrt(100 um2), and twice that
SIGMAS = (4.7e-4, 9.4e-4)
NOISE = {"thermal_noise": True, "comparator_noise": 90e-6}


def main():
    base = LoopValues.nominal(**NOISE)
    values = [base] + [base.with_mismatch(seed, sigma) for sigma in SIGMAS for seed in SEEDS]
    print(f"mismatch: {len(values)} loops")
    sweep = amplitude_sweep(values)
    lines = [f"Made by `{COMMAND}` (seeds 1 to 30, 2^16 periods, OSR 256, kT/C and 90 uVrms comparator noise, "
             "gamma 100, beta 0.0175, zeta 0.5; each C_S drawn with the unit sigma, each hold capacitor with "
             "sigma / 10 for its 100 units).", "",
             "| unit sigma | least (dB) | median (dB) | largest (dB) | samples under 70 dB |", "|---|---|---|---|---|",
             f"| none | {sweep.peak_db[0]:.1f} | {sweep.peak_db[0]:.1f} | {sweep.peak_db[0]:.1f} | {int(sweep.peak_db[0] < 70)} |"]
    for index, sigma in enumerate(SIGMAS):
        peaks = sweep.peak_db[1 + index * len(SEEDS): 1 + (index + 1) * len(SEEDS)]
        lines.append(f"| {sigma * 100:.3g} % | {peaks.min():.1f} | {np.median(peaks):.1f} | {peaks.max():.1f} | "
                     f"{int(np.sum(peaks < 70))} |")
    Path("doc/results/mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
