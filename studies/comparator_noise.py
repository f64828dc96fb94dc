"""Peak SNDR against comparator noise at both candidate reference swings, and the noise target."""

import sys
from pathlib import Path

import numpy as np

from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import amplitude_sweep

COMMAND = "python studies/comparator_noise.py"
NOISES_UV = (0, 30, 60, 90, 120, 150, 200, 300)
# Reference swing per side at each operating point; both keep each input within VCM +- 0.4 V
POINTS = {"VCM 0.7 V, Vr 0.5 V": 0.5, "VCM 0.9 V, Vr 0.7 V": 0.7}
AMPLITUDES = (0.2, 0.4, 0.5, 0.6, 0.7, 0.8)
# The specification's 70 dB plus the about 6 dB that C_S mismatch and injection may take
TARGET_DB = 76.0


def main():
    lines = [f"Made by `{COMMAND}` (seed 1, 2^16 periods, OSR 256, kT/C noise at 300 K, gamma 100, beta 0.0175, "
             "zeta 0.5, differential amplitudes 0.2 to 0.8 V at both points).", "",
             "| comparator noise (uVrms, differential) | " + " | ".join(POINTS) + " |", "|---|" + "---|" * len(POINTS)]
    peaks = {}
    for label, vr in POINTS.items():
        values = [LoopValues.nominal(vr=vr, thermal_noise=True, comparator_noise=noise * 1e-6) for noise in NOISES_UV]
        print(f"comparator noise: {label}, {len(values)} loops")
        peaks[label] = amplitude_sweep(values, AMPLITUDES).peak_db
    for index, noise in enumerate(NOISES_UV):
        lines.append(f"| {noise} | " + " | ".join(f"{peaks[label][index]:.1f}" for label in POINTS) + " |")
    lines.append("")
    for label in POINTS:
        meeting = [noise for noise, peak in zip(NOISES_UV, peaks[label]) if peak >= TARGET_DB]
        largest = max(meeting) if meeting else None
        lines.append(f"At {label}, the largest comparator noise that keeps {TARGET_DB:g} dB is "
                     f"{largest if largest is not None else 'none of those run'} uVrms.")
    Path("doc/results/comparator_noise.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
