"""Loop parameter sweeps of gamma, beta, zeta and rho, noise-free and with noise."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import AMPLITUDES, amplitude_sweep

COMMAND = "python studies/parameter_sweeps.py"
GAMMAS = (20, 40, 60, 80, 100, 150, 200, 300)
BETAS = (0.0, 0.002, 0.005, 0.008, 0.009, 0.01, 0.012, 0.015, 0.0175, 0.02, 0.03, 0.05, 0.1, 0.2)
ZETAS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
RHOS = (0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0)
NOISE = {"thermal_noise": True, "comparator_noise": 90e-6}


def table(title, name, points, sweep):
    lines = [f"## {title}", "", f"| {name} | peak SNDR (dB) | at amplitude (V) |", "|---|---|---|"]
    for point, peak, amplitude in zip(points, sweep.peak_db, sweep.peak_amplitude):
        lines.append(f"| {point:g} | {peak:.1f} | {amplitude:g} |")
    return lines + [""]


def main():
    # Build every column of the noise-free sweeps
    groups = {
        "gamma": [LoopValues.nominal(gamma=gamma, beta=1 / gamma) for gamma in GAMMAS],
        "beta": [LoopValues.nominal(beta=beta) for beta in BETAS],
        "zeta": [LoopValues.nominal(beta=0.01, zeta=zeta) for zeta in ZETAS],
        "zeta_no_feedback": [LoopValues.nominal(beta=0.0, zeta=zeta) for zeta in ZETAS],
        "rho": [LoopValues.nominal(beta=0.01, rho=rho) for rho in RHOS],
        "beta_noise": [LoopValues.nominal(beta=beta, **NOISE) for beta in BETAS],
    }
    values = [value for group in groups.values() for value in group]
    print(f"parameter sweeps: {len(values)} loops x {len(AMPLITUDES)} amplitudes, 2^16 periods each")
    sweep = amplitude_sweep(values)

    # Split the result back into groups
    results, start = {}, 0
    for name, group in groups.items():
        results[name] = dataclasses.replace(sweep, sndr_db=sweep.sndr_db[start:start + len(group)])
        start += len(group)

    lines = [f"Made by `{COMMAND}` (seed 1, 2^16 periods, OSR 256, signal near 5 kHz, differential amplitudes "
             f"{', '.join(f'{a:g}' for a in AMPLITUDES)} V, peak over amplitude).", ""]
    lines += table("Gamma, with beta = 1/gamma, zeta 0.5, rho 0, noise-free", "gamma", GAMMAS, results["gamma"])
    lines += table("Beta, with gamma 100, zeta 0.5, rho 0, noise-free", "beta", BETAS, results["beta"])
    lines += table("Zeta, with gamma 100, beta 0.01, rho 0, noise-free", "zeta", ZETAS, results["zeta"])
    lines += table("Zeta without the feedback capacitor (beta 0), noise-free", "zeta", ZETAS, results["zeta_no_feedback"])
    lines += table("Rho, with gamma 100, beta 0.01, zeta 0.5, noise-free", "rho", RHOS, results["rho"])
    lines += table("Beta with kT/C noise (300 K) and 90 uVrms comparator noise, gamma 100, zeta 0.5", "beta", BETAS,
                   results["beta_noise"])
    best = BETAS[int(np.argmax(results["beta_noise"].peak_db))]
    lines += [f"The noisy beta sweep peaks at beta = {best:g}.", ""]
    out = Path("doc/results/parameter_sweeps.md")
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
