"""SNDR against the normalised settling residual of every charge-sharing event."""

import sys
from pathlib import Path

from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import amplitude_sweep

COMMAND = "python studies/settling_knee.py"
RESIDUALS = (1e-6, 1e-5, 1e-4, 3e-4, 1e-3, 2e-3, 5e-3, 1e-2, 3e-2, 1e-1)
NOISE = {"thermal_noise": True, "comparator_noise": 90e-6}


def residuals(value):
    return {name: value for name in ("residual_sample", "residual_h1", "residual_h2", "residual_h2z", "residual_fb")}


def main():
    clean = [LoopValues.nominal(beta=0.01, **residuals(value)) for value in RESIDUALS]
    noisy = [LoopValues.nominal(**NOISE, **residuals(value)) for value in RESIDUALS]
    print(f"settling knee: {len(clean) + len(noisy)} loops")
    sweep = amplitude_sweep(clean + noisy)
    lines = [f"Made by `{COMMAND}` (seed 1, 2^16 periods, OSR 256, the same residual e^(-T/tau) on every event).", "",
             "| residual | noise-free, beta 0.01 (dB) | kT/C and 90 uVrms comparator noise, beta 0.0175 (dB) |",
             "|---|---|---|"]
    for index, value in enumerate(RESIDUALS):
        lines.append(f"| {value:g} | {sweep.peak_db[index]:.1f} | {sweep.peak_db[len(clean) + index]:.1f} |")
    Path("doc/results/settling_knee.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
