"""Comparator testbenches on the schematic or the extracted layout"""

import math
import statistics
import subprocess
import sys
from collections.abc import Callable
from pathlib import Path

from bench_runs import ROOT, BenchError, read_log, run_script, signoff_version, source_state, write_report

CONFIG = "signoff/modulator_sky130.toml"
# Schematic runs by default; choose(True) runs the same testbenches on the extracted layout
EXTRACTED = False
COMMAND = "python studies/comparator.py"
RUNS = ROOT / "build" / "studies" / "comparator"
OUT = ROOT / "doc" / "results" / "comparator_schematic.md"
VIEW = "schematic"


def choose(extracted: bool) -> None:
    global EXTRACTED, COMMAND, RUNS, OUT, VIEW
    EXTRACTED = extracted
    COMMAND = "python studies/comparator.py" + (" --extracted" if extracted else "")
    RUNS = ROOT / "build" / "studies" / ("comparator_extracted" if extracted else "comparator")
    OUT = ROOT / "doc" / "results" / ("comparator_extracted.md" if extracted else "comparator_schematic.md")
    VIEW = "extracted layout" if extracted else "schematic"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORES = 3
OFFSET_SAMPLES = 30
KICKBACK_SAMPLES = 10

# Values that the benches are built around
TRNOISE_STEP = 0.5e-9
TRNOISE_BAND = "100 kHz to 200 MHz"
NOISE_TARGET_UV = 90.0
NOISE_CEILING_UV = 200.0
GAIN_TARGET_DB = 30.0
DECISION_TARGET_NS = 6.0
CURRENT_BUDGET_UA = 40.0
AGREEMENT_DB = 1.0

BENCHES = {
    "comparator_noise": ["gain_db", "first_stage_gain_db", "bandwidth_mhz", "enbw_mhz", "noise_uv", "output_noise_uv",
                         "density_10k_nv", "density_1meg_nv", "first_stage_cm_v", "output_cm_v", "supply_static_ua"],
    "comparator_offset": ["offset_mv"],
    "comparator_decision": ["decision_positive_ns", "decision_negative_ns", "right_positive", "right_negative",
                            "reset_right"],
    "comparator_kickback": ["kick_inp_uv", "kick_inn_uv", "kick_uv", "kick_diff_uv", "drift_uv", "drift_diff_uv"],
    "comparator_current": ["idd_ua", "ibias_ua", "supply_ua"],
    "comparator_trnoise": ["noise_uv", "enbw_mhz", "trnoise_density_nv", "trnoise_sigma_uv", "trnoise_band_mhz",
                           "noise_band_output_uv", "trnoise_band_output_uv", "trnoise_agreement_db"],
}


def command_line(benches: list[str], corners: tuple[str, ...], samples: int = 0) -> str:
    words = ["signoff sim", CONFIG, *benches] + ([] if EXTRACTED else ["--schematic"]) + ["--corner", ",".join(corners)]
    if samples:
        words += ["--samples", str(samples)]
    return " ".join(words + ["-j", str(CORES)])


def run_label(folder: Path) -> tuple[str, int]:
    """Corner and sample number of a run folder such as ss_cold or tt_sample_12 (sample 0 is nominal)."""
    corner, _, sample = folder.name.partition("_sample_")
    return corner, int(sample) if sample else 0


def collect(out: Path, bench: str, names: list[str]) -> dict[tuple[str, int], dict[str, float]]:
    """Figures of every run of a bench under one signoff sim folder, keyed by corner and sample."""
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if not logs:
        raise BenchError(f"no run log of {bench} under {out}")
    return {run_label(log.parent): read_log(log, names) for log in logs}


def simulate(benches: list[str], corners: tuple[str, ...], label: str, samples: int = 0) -> tuple[str, dict]:
    """Run benches through signoff sim and return the command with the figures of every run."""
    command = command_line(benches, corners, samples)
    out = RUNS / label
    print(f"running {command}", flush=True)
    done = subprocess.run([*command.split(), "--out", str(out)], cwd=ROOT, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise BenchError(f"{command} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    results = {bench: collect(out, bench, BENCHES[bench]) for bench in benches}
    for bench, runs in results.items():
        expected = len(corners) * max(samples, 1)
        if len(runs) != expected:
            raise BenchError(f"{command} left {len(runs)} runs of {bench}, not {expected}")
    return command, results


def trnoise_sizing(noise_uv: float, enbw_mhz: float, step: float) -> dict[str, float]:
    """White source that gives the input-referred noise over the noise bandwidth: its density, and its rms value
    over the bandwidth 1 / (2 step) that ngspice's trnoise has for that time step."""
    if noise_uv <= 0 or enbw_mhz <= 0 or step <= 0:
        raise ValueError("noise, noise bandwidth and time step must be positive")
    density = (noise_uv * 1e-6) ** 2 / (enbw_mhz * 1e6)
    return {"density_nv": math.sqrt(density) / 1e-9, "sigma_uv": math.sqrt(density / (2 * step)) / 1e-6,
            "band_mhz": 1 / (2 * step) / 1e6}


def spread(values: list[float]) -> dict[str, float]:
    """Mean, sample standard deviation, least and largest of at least two values."""
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "low": min(values),
            "high": max(values)}


def table(rows: list[tuple[str, str, Callable[[float], str]]], results: dict, corners: tuple[str, ...]) -> list[str]:
    """Rows of (label, figure, format) over the corners of nominal runs."""
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, name, shown in rows:
        lines.append(f"| {label} | " + " | ".join(shown(results[corner, 0][name]) for corner in corners) + " |")
    return lines


def flag(value: float) -> str:
    return "yes" if value > 0.5 else "no"


def main() -> int:
    version = signoff_version()

    # Run the nominal schematic at every corner
    nominal_command, nominal = simulate(list(BENCHES), CORNERS, "nominal")

    # Run the mismatch samples
    offset_command, offsets = simulate(["comparator_offset"], CORNERS, "offset_samples", OFFSET_SAMPLES)
    # Kickback over mismatch is left to the schematic study, because its transients are the longest runs
    kickbacks = None
    if not EXTRACTED:
        kickback_command, kickbacks = simulate(["comparator_kickback"], ("tt",), "kickback_samples", KICKBACK_SAMPLES)

    noise = nominal["comparator_noise"]
    trnoise = nominal["comparator_trnoise"]
    decision = nominal["comparator_decision"]
    current = nominal["comparator_current"]

    # Size the trnoise source from the .noise figures
    sizing = {corner: trnoise_sizing(noise[corner, 0]["noise_uv"], noise[corner, 0]["enbw_mhz"], TRNOISE_STEP)
              for corner in CORNERS}
    for corner in CORNERS:
        deck_sigma = trnoise[corner, 0]["trnoise_sigma_uv"]
        if abs(deck_sigma / sizing[corner]["sigma_uv"] - 1) > 0.01:
            raise BenchError(f"the trnoise deck drove {deck_sigma:.1f} uV at {corner}, but the .noise figures give "
                             f"{sizing[corner]['sigma_uv']:.1f} uV")

    if EXTRACTED:
        intro = ("Every figure on this page comes from the netlist that signoff extracts from the comparator's layout "
                 "(build/gds/comparator.gds, drawn by make views from cells/comparator.spice), with its wiring "
                 "capacitance and the kit's models.")
    else:
        intro = ("Every figure on this page comes from cells/comparator.spice simulated as drawn in the schematic, "
                 "with the kit's models and no layout parasitics. The extracted figures are written by "
                 "`python studies/comparator.py --extracted`.")
    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             f"# Comparator on the {VIEW}", "", intro, "",
             "## Nominal figures", "",
             f"Every column below is one run of `{nominal_command}`, whose logs are kept in "
             f"{RUNS.relative_to(ROOT)}/nominal/. The noise and gain are taken with CLK1 held high, so both "
             "preamplifier stages are on, and with the inputs at VCM = 0.7 V. The input-referred noise is the "
             "differential output noise integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.", ""]
    noise_rows = [
        ("preamplifier gain (dB)", "gain_db", lambda value: f"{value:.1f}"),
        ("first-stage gain (dB)", "first_stage_gain_db", lambda value: f"{value:.1f}"),
        ("-3 dB bandwidth (MHz)", "bandwidth_mhz", lambda value: f"{value:.1f}"),
        ("noise bandwidth (MHz)", "enbw_mhz", lambda value: f"{value:.1f}"),
        ("input-referred noise, 1 kHz to 10 GHz (uVrms)", "noise_uv", lambda value: f"{value:.1f}"),
        ("output noise, 1 kHz to 10 GHz (uVrms)", "output_noise_uv", lambda value: f"{value:.0f}"),
        ("input-referred density at 10 kHz (nV/rtHz)", "density_10k_nv", lambda value: f"{value:.1f}"),
        ("input-referred density at 1 MHz (nV/rtHz)", "density_1meg_nv", lambda value: f"{value:.1f}"),
        ("first-stage common mode (V)", "first_stage_cm_v", lambda value: f"{value:.3f}"),
        ("output common mode (V)", "output_cm_v", lambda value: f"{value:.3f}"),
        ("VDD current with CLK1 held high, IBIAS included (uA)", "supply_static_ua", lambda value: f"{value:.1f}"),
    ]
    lines += table(noise_rows, noise, CORNERS) + [""]

    lines += ["The decision testbench releases RST in the first CLK1 half and applies +10 uV, -10 uV, +10 uV and "
              "-10 uV for the next four decisions, changing the input a quarter period after each one. A decision "
              "time runs from the 50 % point of the falling CLK1 edge to the first of Y and YB rising through "
              "VDD/2, with 10 fF on each output. The kickback testbench drives the inputs from two 21 pF "
              "capacitors precharged to VCM and clocks eight periods. The current testbench averages over eight "
              "whole periods while Y toggles in every period.", ""]
    other_rows = [
        ("offset of the preamplifier (mV)", "comparator_offset", "offset_mv", lambda value: f"{value:.2g}"),
        ("decision time, +10 uV (ns)", "comparator_decision", "decision_positive_ns", lambda value: f"{value:.2f}"),
        ("decision time, -10 uV (ns)", "comparator_decision", "decision_negative_ns", lambda value: f"{value:.2f}"),
        ("both +10 uV decisions right", "comparator_decision", "right_positive", flag),
        ("both -10 uV decisions right", "comparator_decision", "right_negative", flag),
        ("Y low and YB high during RST", "comparator_decision", "reset_right", flag),
        ("largest input disturbance (uV)", "comparator_kickback", "kick_uv", lambda value: f"{value:.0f}"),
        ("largest differential disturbance (uV)", "comparator_kickback", "kick_diff_uv", lambda value: f"{value:.2g}"),
        ("input change after eight periods (uV)", "comparator_kickback", "drift_uv", lambda value: f"{value:.2g}"),
        ("average VDD current (uA)", "comparator_current", "idd_ua", lambda value: f"{value:.1f}"),
        ("average IBIAS current (uA)", "comparator_current", "ibias_ua", lambda value: f"{value:.2f}"),
        ("VDD plus IBIAS (uA)", "comparator_current", "supply_ua", lambda value: f"{value:.1f}"),
    ]
    lines += ["| figure | testbench | " + " | ".join(CORNERS) + " |", "|---|---" + "|---" * len(CORNERS) + "|"]
    for label, bench, name, shown in other_rows:
        cells = " | ".join(shown(nominal[bench][corner, 0][name]) for corner in CORNERS)
        lines.append(f"| {label} | {bench} | {cells} |")
    if EXTRACTED:
        lines += ["", "The offset above is the preamplifier's DC offset on the nominal extracted netlist. The "
                  "differential kickback and the decisions also see the layout's wiring, which is not symmetric, "
                  "so they are not numerical residue here. The mismatch samples below give the offset's spread.", ""]
    else:
        lines += ["", "The nominal schematic is symmetric, so its offset and differential kickback are numerical "
                  "residue. The mismatch samples below give their spread.", ""]

    # Mismatch
    lines += ["## Mismatch", "",
              f"The offset is the input at which the preamplifier's differential output crosses zero, from "
              f"`{offset_command}` (seeds 1 to {OFFSET_SAMPLES} at each corner, logs in "
              f"{RUNS.relative_to(ROOT)}/offset_samples/). Values are in mV.", "",
              "| corner | mean | sigma | least | largest |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = spread([figures["offset_mv"] for (name, sample), figures in offsets["comparator_offset"].items()
                        if name == corner])
        lines.append(f"| {corner} | {found['mean']:.2f} | {found['sigma']:.2f} | {found['low']:.2f} | "
                     f"{found['high']:.2f} |")
    if kickbacks is None:
        lines += ["", "The kickback testbench was not run over mismatch samples here. The schematic study runs "
                  f"it over {KICKBACK_SAMPLES} samples.", ""]
    else:
        kick = kickbacks["comparator_kickback"]
        common = spread([figures["kick_uv"] for figures in kick.values()])
        differential = spread([figures["kick_diff_uv"] for figures in kick.values()])
        lines += ["", f"The kickback testbench was run over {KICKBACK_SAMPLES} samples at tt by `{kickback_command}` "
                  f"(logs in {RUNS.relative_to(ROOT)}/kickback_samples/).", "",
                  "| figure | mean | sigma | least | largest |", "|---|---|---|---|---|",
                  f"| largest input disturbance (uV) | {common['mean']:.0f} | {common['sigma']:.1f} | "
                  f"{common['low']:.0f} | {common['high']:.0f} |",
                  f"| largest differential disturbance (uV) | {differential['mean']:.2f} | "
                  f"{differential['sigma']:.2f} | {differential['low']:.2f} | {differential['high']:.2f} |", ""]

    # Trnoise
    lines += ["## Trnoise source for transistor-level transients", "",
              "The preamplifier's noise enters the transients as a white source in series with the differential "
              "input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and "
              "ngspice's trnoise gives that density when its rms value is sigma = sqrt(density / (2 step)), "
              f"which is white up to 1 / (2 step). This script computes both from the comparator_noise figures "
              f"for a step of {TRNOISE_STEP / 1e-9:g} ns. The comparator_trnoise testbench repeats the same "
              "arithmetic on its own .noise run, drives the preamplifier with that source in a 16.4 us transient, "
              f"and compares its differential output noise from {TRNOISE_BAND} with the .noise output over the "
              f"same band. It must agree within {AGREEMENT_DB:g} dB. Note that trnoise draws new values in every "
              "run, so the transient figure changes a little from run to run.", "",
              "| figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|",
              "| density from comparator_noise (nV/rtHz) | " +
              " | ".join(f"{sizing[corner]['density_nv']:.2f}" for corner in CORNERS) + " |",
              "| sigma from comparator_noise (uV) | " +
              " | ".join(f"{sizing[corner]['sigma_uv']:.1f}" for corner in CORNERS) + " |",
              "| bandwidth of the source (MHz) | " +
              " | ".join(f"{sizing[corner]['band_mhz']:.0f}" for corner in CORNERS) + " |",
              "| sigma used by comparator_trnoise (uV) | " +
              " | ".join(f"{trnoise[corner, 0]['trnoise_sigma_uv']:.1f}" for corner in CORNERS) + " |",
              f"| .noise output, {TRNOISE_BAND} (uVrms) | " +
              " | ".join(f"{trnoise[corner, 0]['noise_band_output_uv']:.0f}" for corner in CORNERS) + " |",
              f"| transient output, {TRNOISE_BAND} (uVrms) | " +
              " | ".join(f"{trnoise[corner, 0]['trnoise_band_output_uv']:.0f}" for corner in CORNERS) + " |",
              "| transient against .noise (dB) | " +
              " | ".join(f"{trnoise[corner, 0]['trnoise_agreement_db']:+.2f}" for corner in CORNERS) + " |", ""]
    apart = [corner for corner in CORNERS if abs(trnoise[corner, 0]["trnoise_agreement_db"]) > AGREEMENT_DB]
    if apart:
        lines.append(f"The transient misses the {AGREEMENT_DB:g} dB agreement at {', '.join(apart)}.")
    else:
        lines.append(f"The transient agrees with .noise within {AGREEMENT_DB:g} dB at every corner.")
    lines.append("")

    # Targets
    noise_worst = max(noise[corner, 0]["noise_uv"] for corner in CORNERS)
    gain_worst = min(noise[corner, 0]["gain_db"] for corner in CORNERS)
    slow = decision["ss_cold", 0]
    decision_slow = max(slow["decision_positive_ns"], slow["decision_negative_ns"])
    current_worst = max(current[corner, 0]["supply_ua"] for corner in CORNERS)
    checks = [
        ("input-referred noise", f"at most {NOISE_TARGET_UV:g} uVrms (ceiling {NOISE_CEILING_UV:g})",
         f"{noise_worst:.1f} uVrms", noise_worst <= NOISE_TARGET_UV),
        ("preamplifier gain", f"at least {GAIN_TARGET_DB:g} dB", f"{gain_worst:.1f} dB", gain_worst >= GAIN_TARGET_DB),
        ("decision time at ss_cold, 10 uV", f"about {DECISION_TARGET_NS:g} ns", f"{decision_slow:.2f} ns",
         decision_slow <= DECISION_TARGET_NS and slow["right_positive"] > 0.5 and slow["right_negative"] > 0.5),
        ("VDD plus IBIAS", f"at most {CURRENT_BUDGET_UA:g} uA", f"{current_worst:.1f} uA",
         current_worst <= CURRENT_BUDGET_UA),
        ("trnoise against .noise", f"within {AGREEMENT_DB:g} dB",
         f"{max(abs(trnoise[corner, 0]['trnoise_agreement_db']) for corner in CORNERS):.2f} dB", not apart),
    ]
    lines += ["## Against the targets", "",
              "The worst value over the three corners is shown. The current budget is the preamplifier's 30 uA, the latch's 5 uA and "
              "IBIAS's 5 uA.", "",
              "| figure | target | worst over the corners | met |", "|---|---|---|---|"]
    lines += [f"| {label} | {target} | {measured} | {'yes' if met else 'no'} |" for label, target, measured, met in checks]
    missed = [label for label, _, _, met in checks if not met]
    lines += ["", f"Missed: {', '.join(missed)}." if missed else f"Every target is met on the {VIEW}.", ""]

    write_report(OUT, lines)
    return 1 if missed else 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--extracted"]):
        raise SystemExit("usage: python studies/comparator.py [--extracted]")
    choose(sys.argv[1:] == ["--extracted"])
    run_script(main)
