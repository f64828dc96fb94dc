#!/usr/bin/env python3
"""Inter-stage loading study."""

from pathlib import Path

import numpy as np

from gossamer_charge.measure import prime_bin
from gossamer_charge.modulator import conventional

ROOT = Path(__file__).resolve().parents[1]

COMMAND = "python studies/inter_stage_loading.py"
OUTPUT = ROOT / "doc" / "results" / "inter_stage_loading.md"
GAMMAS = (10, 20, 50, 80, 100, 150, 200, 300, 500)
LABELS = ("a", "b", "c", "d", "a'")
AMPLITUDES_DBFS = np.arange(-12.0, 19.0, 1.0)
LIMIT_DBFS = -1.0
PAPER = '"Passive SC Delta-Sigma Modulator Based on Pipelined Charge-Sharing Rotation in 28-nm CMOS"'


def case_title(label):
    return (conventional.CASES | conventional.VARIANTS)[label].title


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def span(values):
    return f"{min(values):.1f} dB to {max(values):.1f} dB"


def main():
    signal_bin = prime_bin(conventional.N_SAMPLES, conventional.FS, conventional.SIGNAL_FREQUENCY)
    frequency = signal_bin * conventional.FS / conventional.N_SAMPLES
    total = len(GAMMAS) * len(LABELS)
    print(f"{total} sweeps of {AMPLITUDES_DBFS.size} amplitudes, {conventional.N_SAMPLES} samples, "
          f"tone at bin {signal_bin} ({frequency / 1e3:.2f} kHz)")

    # Run every case and gamma
    results = {}
    for gamma in GAMMAS:
        for label in LABELS:
            result = conventional.sweep(label, gamma, AMPLITUDES_DBFS)
            results[gamma, label] = result
            note = f", not measurable at {result.unmeasured_dbfs.tolist()} dBFS" if result.unmeasured_dbfs.size else ""
            print(f"[{len(results)}/{total}] gamma {gamma} case ({label}): peak {result.peak_db:.1f} dB "
                  f"at {result.peak_amplitude_dbfs:+.0f} dBFS{note}", flush=True)

    # Tabulate the peaks
    limited = AMPLITUDES_DBFS <= LIMIT_DBFS
    whole_rows, limited_rows = [], []
    for gamma in GAMMAS:
        whole_rows.append([str(gamma)] + [f"{results[gamma, label].peak_db:.1f} ({results[gamma, label].peak_amplitude_dbfs:+.0f})"
                                          for label in LABELS])
        limited_rows.append([str(gamma)] + [f"{results[gamma, label].sndr_db[limited].max():.1f}" for label in LABELS])
    header = ["gamma"] + [f"({label})" for label in LABELS]

    # Compare with Section II-B
    loss = {gamma: results[gamma, "c"].peak_db - results[gamma, "a"].peak_db for gamma in GAMMAS}
    worst = max(loss, key=loss.get)
    boost_gap = [results[gamma, "b"].peak_db - results[gamma, "a"].peak_db for gamma in GAMMAS]
    boost_gap_limited = [results[gamma, "b"].sndr_db[limited].max() - results[gamma, "a"].sndr_db[limited].max()
                         for gamma in GAMMAS]
    boost_worse = [gamma for gamma, gap in zip(GAMMAS, boost_gap_limited) if gap < 0]
    variant_loss = [results[gamma, "c"].peak_db - results[gamma, "a'"].peak_db for gamma in GAMMAS if gamma >= 50]
    buffer_gap = [results[gamma, "d"].peak_db - results[gamma, "a"].peak_db for gamma in GAMMAS]
    unmeasured = sorted({(gamma, label) for (gamma, label), result in results.items() if result.unmeasured_dbfs.size})

    legend = "\n".join(f"- ({label}) {case_title(label)}" for label in LABELS)
    verdict = "more than" if loss[worst] > 10 else "within"
    if any(gap < 0 for gap in boost_gap):
        boost_verdict = "At some peaks case (b) is below case (a), as the paper states."
    else:
        boost_verdict = "At the peaks case (b) is never below case (a), which differs from the paper."
    if boost_worse:
        boost_verdict += (" Up to " + f"{LIMIT_DBFS:+.0f}" + " dBFS it is below case (a) at gamma = "
                          + ", ".join(map(str, boost_worse)) + ".")
    if unmeasured:
        refused = ", ".join(f"({label}) at gamma {gamma}" for gamma, label in unmeasured)
        refusal = (f"Some overloaded records lost their tone and were refused by the SNDR estimator ({refused}). "
                   "They count as not measured and never set a peak.")
    else:
        refusal = "Every record of the sweep could be measured."
    text = f"""Made by `{COMMAND}` (2^16 periods, OSR 256, noise-free, {AMPLITUDES_DBFS[0]:+.0f} to {AMPLITUDES_DBFS[-1]:+.0f} dBFS, peak over amplitude).

# Inter-stage loading in the conventional passive modulator

This study repeats Fig. 4 of {PAPER} (Section II-B) with the conventional loop in `gossamer_charge.modulator.conventional`. The loop is run noise-free for {conventional.N_SAMPLES} samples at fs = {conventional.FS / 1e6:.2f} MHz with OSR {conventional.OSR}, C_H1 = C_H2, C_S1 = C_S2 and gamma = C_H/C_S. The tone sits at bin {signal_bin} ({frequency / 1e3:.2f} kHz), and its amplitude is swept from {AMPLITUDES_DBFS[0]:+.0f} dBFS to {AMPLITUDES_DBFS[-1]:+.0f} dBFS in 1 dB steps, where 0 dBFS is the DAC reference. The cases are:

{legend}

Case (a') is not part of Fig. 4. It keeps the loading of equation 4 but applies the stage-2 DAC while C_S2 shares with C_H2, so you can see how much of case (a) comes from where that DAC enters.

## Peak SNDR

The peak SNDR in dB over the whole sweep is given with the amplitude of the peak in dBFS.

{table(whole_rows, header)}

Cases (a), (b) and (d) have a low-frequency signal gain of about 1/2, 1/(N+1) and 1/2, so they overload above 0 dBFS. The project's input range stops near -2 dBFS, so the peak up to {LIMIT_DBFS:+.0f} dBFS is given as well.

{table(limited_rows, header)}

## Comparison with the paper

Loading costs {span(loss.values())} against case (c), and the largest loss ({loss[worst]:.1f} dB) is at gamma = {worst}. This is {verdict} the worst case of about 10 dB that the paper reports. In case (a) the stage-2 reference charge lands on C_H1 and is integrated by the loaded first stage, so at low frequency it weighs as much as the stage-1 feedback, and the loop behaves much like case (d) (case d minus case a is {span(buffer_gap)}). With the stage-2 DAC at C_H2 instead (case a'), loading costs {span(variant_loss)} for gamma of 50 and more.

Case (b) minus case (a) is {span(boost_gap)} at the peaks and {span(boost_gap_limited)} up to {LIMIT_DBFS:+.0f} dBFS. {boost_verdict}

{refusal}
"""
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
