"""Comparator testbenches on the schematic or the extracted layout"""

import math
import statistics
import sys
import tomllib
from collections.abc import Callable
from pathlib import Path

from bench_runs import ROOT, BenchError, read_log, run_script, run_sim, signoff_version, source_state, write_report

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

# The plan's gain target; every other target is a row of the configuration
GAIN_LIMIT_DB = 30.0
ROWS = ("comparator_decision", "comparator_memory", "comparator_noise", "comparator_supply", "comparator_trnoise",
        "comparator_kickback")

THRESHOLD_FIGURES = ["offset_mv", "threshold_mv", "threshold_plus_1mv_mv", "threshold_minus_1mv_mv",
                     "threshold_plus_10mv_mv", "threshold_minus_10mv_mv", "memory_uv", "memory_10mv_uv",
                     "decision_positive_ns", "decision_negative_ns", "decision_ns"]
BENCHES = {
    "comparator_noise": ["gain_db", "first_stage_gain_db", "bandwidth_mhz", "enbw_mhz", "noise_uv", "output_noise_uv",
                         "density_10k_nv", "density_1meg_nv", "first_stage_cm_v", "output_cm_v", "supply_static_ua"],
    "comparator_offset": ["offset_mv"],
    "comparator_trnoise": ["noise_uv", "enbw_mhz", "trnoise_density_nv", "trnoise_sigma_uv", "trnoise_band_mhz",
                           "noise_band_output_uv", "trnoise_band_output_uv", "trnoise_agreement_db"],
    "comparator_threshold": THRESHOLD_FIGURES,
    "comparator_kickback": ["kick_inp_uv", "kick_inn_uv", "kick_uv", "kick_diff_uv", "drift_uv", "drift_diff_uv"],
    "comparator_current": ["idd_ua", "ibias_ua", "supply_ua"],
}
# A command bench leaves its printed figures in command.log, a deck in run.log
LOGS = {"comparator_threshold": "command.log"}
MEMORIES = {"memory_uv": ("threshold_plus_1mv_mv", "threshold_minus_1mv_mv"),
            "memory_10mv_uv": ("threshold_plus_10mv_mv", "threshold_minus_10mv_mv")}
# Thresholds and memories are both printed to 1 nV, so they may differ from each other's arithmetic by rounding
ROUNDING_UV = 0.005


def command_line(benches: list[str], corners: tuple[str, ...], samples: int = 0) -> str:
    words = ["signoff sim", CONFIG, *benches] + ([] if EXTRACTED else ["--schematic"]) + ["--corner", ",".join(corners)]
    if samples:
        words += ["--samples", str(samples)]
    if "comparator_threshold" in benches:
        words += ["-D", "histories=all"]
    return " ".join(words + ["-j", str(CORES)])


def run_label(folder: Path) -> tuple[str, int]:
    """Corner and sample number of a run folder such as ss_cold or tt_sample_12 (sample 0 is nominal)."""
    corner, _, sample = folder.name.partition("_sample_")
    return corner, int(sample) if sample else 0


def collect(out: Path, bench: str, names: list[str]) -> dict[tuple[str, int], dict[str, float]]:
    """Figures of every run of a bench under one signoff sim folder, keyed by corner and sample."""
    logs = sorted((out / "spec" / bench).glob(f"*/{LOGS.get(bench, 'run.log')}"))
    if not logs:
        raise BenchError(f"no {LOGS.get(bench, 'run.log')} of {bench} under {out}")
    return {run_label(log.parent): read_log(log, names) for log in logs}


def expected_runs(runs: dict, corners: tuple[str, ...], samples: int, what: str) -> dict:
    """The nominal run of each corner, or samples 1 to N of each. A row of the specification without samples
    adds its nominal run to a sampled one, and that run is left out."""
    numbers = range(1, samples + 1) if samples else [0]
    wanted = {(corner, sample) for corner in corners for sample in numbers}
    if samples:
        runs = {label: figures for label, figures in runs.items() if label[1] > 0}
    if set(runs) != wanted:
        missing, extra = sorted(wanted - set(runs)), sorted(set(runs) - wanted)
        raise BenchError(f"{what} left {len(runs)} runs, not {len(wanted)} (missing {missing[:3]}, "
                         f"unexpected {extra[:3]})")
    return runs


def check_thresholds(figures: dict[str, float], where: str) -> None:
    """Refuse a threshold log whose memories and working threshold do not follow from its thresholds."""
    for memory, (after, before) in MEMORIES.items():
        difference = (figures[after] - figures[before]) * 1e3
        if abs(difference - figures[memory]) > ROUNDING_UV:
            raise BenchError(f"{where}: {memory} is {figures[memory]:.3f} uV, but its thresholds differ by "
                             f"{difference:.3f} uV")
    middle = (figures["threshold_plus_1mv_mv"] + figures["threshold_minus_1mv_mv"]) / 2
    if abs(middle - figures["threshold_mv"]) * 1e3 > ROUNDING_UV:
        raise BenchError(f"{where}: threshold_mv is {figures['threshold_mv']:.6f} mV, but the thresholds after "
                         f"+-1 mV have their middle at {middle:.6f} mV")


def simulate(benches: list[str], corners: tuple[str, ...], label: str, samples: int = 0) -> tuple[str, dict]:
    """Run benches through signoff sim and return the command with the figures of every run."""
    command = command_line(benches, corners, samples)
    out = RUNS / label
    run_sim(command, out)
    results = {bench: expected_runs(collect(out, bench, BENCHES[bench]), corners, samples, f"{command}: {bench}")
               for bench in benches}
    for (corner, sample), figures in results.get("comparator_threshold", {}).items():
        check_thresholds(figures, f"comparator_threshold at {corner}")
    return command, results


def row_limits(config: Path) -> dict[str, float]:
    """The bound of each comparator row in the configuration, as the largest magnitude it allows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(config.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the rows of {config}: {error}") from None
    limits = {}
    for name in ROWS:
        bounds = [abs(rows[name][key]) for key in ("min", "max") if name in rows and key in rows[name]]
        if not bounds:
            raise BenchError(f"{config} has no bound for the row {name}")
        limits[name] = max(bounds)
    return limits


def trnoise_sizing(noise_uv: float, enbw_mhz: float, step: float) -> dict[str, float]:
    """White source that gives the input-referred noise over the noise bandwidth: its density, and its rms value
    over the bandwidth 1 / (2 step) that ngspice's trnoise and trrandom have for that time step."""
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


def largest_magnitude(values: list[float]) -> float:
    """The value farthest from zero, with its sign."""
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=abs)


def targets(nominal: dict, limits: dict[str, float], kickback_samples: list[float] | None = None
            ) -> list[tuple[str, str, str, bool]]:
    """Rows of (figure, target, worst value, met) over the nominal corners."""
    def over_corners(bench: str, name: str) -> list[float]:
        return [figures[name] for (corner, sample), figures in nominal[bench].items() if sample == 0]

    decision = max(over_corners("comparator_threshold", "decision_ns"))
    memory = largest_magnitude(over_corners("comparator_threshold", "memory_uv"))
    noise = max(over_corners("comparator_noise", "noise_uv"))
    supply = max(over_corners("comparator_current", "supply_ua"))
    agreement = largest_magnitude(over_corners("comparator_trnoise", "trnoise_agreement_db"))
    kickback = max(over_corners("comparator_kickback", "kick_diff_uv") + (kickback_samples or []))
    gain = min(over_corners("comparator_noise", "gain_db"))
    decision_limit, memory_limit = limits["comparator_decision"], limits["comparator_memory"]
    noise_limit, supply_limit = limits["comparator_noise"], limits["comparator_supply"]
    agreement_limit, kickback_limit = limits["comparator_trnoise"], limits["comparator_kickback"]
    return [
        ("decision time", f"at most {decision_limit:g} ns", f"{decision:.3f} ns", decision <= decision_limit),
        ("memory after +-1 mV", f"within +-{memory_limit:g} uV", f"{memory:+.2f} uV", abs(memory) <= memory_limit),
        ("input-referred noise", f"at most {noise_limit:g} uVrms", f"{noise:.1f} uVrms", noise <= noise_limit),
        ("VDD plus IBIAS", f"at most {supply_limit:g} uA", f"{supply:.1f} uA", supply <= supply_limit),
        ("trnoise against .noise", f"within +-{agreement_limit:g} dB", f"{agreement:+.2f} dB",
         abs(agreement) <= agreement_limit),
        ("differential kickback", f"at most {kickback_limit:g} uV", f"{kickback:.2f} uV", kickback <= kickback_limit),
        ("preamplifier gain", f"at least {GAIN_LIMIT_DB:g} dB", f"{gain:.1f} dB", gain >= GAIN_LIMIT_DB),
    ]


def table(rows: list[tuple[str, str, Callable[[float], str]]], results: dict, corners: tuple[str, ...]) -> list[str]:
    """Rows of (label, figure, format) over the corners of nominal runs."""
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, name, shown in rows:
        lines.append(f"| {label} | " + " | ".join(shown(results[corner, 0][name]) for corner in corners) + " |")
    return lines


def fixed(digits: int) -> Callable[[float], str]:
    return lambda value: f"{value:.{digits}f}"


def signed(digits: int) -> Callable[[float], str]:
    return lambda value: f"{value:+.{digits}f}"


def main() -> int:
    version = signoff_version()
    limits = row_limits(ROOT / CONFIG)

    # Run every bench at the nominal corners
    nominal_command, nominal = simulate(list(BENCHES), CORNERS, "nominal")

    # Run the mismatch samples
    offset_command, offsets = simulate(["comparator_offset"], CORNERS, "offset_samples", OFFSET_SAMPLES)
    # Kickback over mismatch is left to the schematic study, because its transients are the longest runs
    kickbacks = None
    if not EXTRACTED:
        kickback_command, kickbacks = simulate(["comparator_kickback"], ("tt",), "kickback_samples", KICKBACK_SAMPLES)

    noise = nominal["comparator_noise"]
    trnoise = nominal["comparator_trnoise"]
    threshold = nominal["comparator_threshold"]
    runs = RUNS.relative_to(ROOT)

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
             "## Preamplifier", "",
             f"Every column on this page, except the mismatch tables, is one run of `{nominal_command}`, whose logs "
             f"are kept in {runs}/nominal/. The noise and gain are taken with CLK1 held high and CLK2 low, so the "
             "latch is reset, EQ is cleared and the preamplifier's outputs are not shorted, with the inputs at "
             "VCM = 0.7 V. The input-referred noise is the differential output noise on PREAMPP and PREAMPN "
             "integrated from 1 kHz to 10 GHz, divided by the gain at 1 kHz.", ""]
    lines += table([
        ("preamplifier gain (dB)", "gain_db", fixed(1)),
        ("first-stage gain (dB)", "first_stage_gain_db", fixed(1)),
        ("-3 dB bandwidth (MHz)", "bandwidth_mhz", fixed(1)),
        ("noise bandwidth (MHz)", "enbw_mhz", fixed(1)),
        ("input-referred noise, 1 kHz to 10 GHz (uVrms)", "noise_uv", fixed(1)),
        ("output noise, 1 kHz to 10 GHz (uVrms)", "output_noise_uv", fixed(0)),
        ("input-referred density at 10 kHz (nV/rtHz)", "density_10k_nv", fixed(1)),
        ("input-referred density at 1 MHz (nV/rtHz)", "density_1meg_nv", fixed(1)),
        ("first-stage common mode (V)", "first_stage_cm_v", fixed(3)),
        ("output common mode (V)", "output_cm_v", fixed(3)),
        ("VDD current with CLK1 held high, IBIAS included (uA)", "supply_static_ua", fixed(1)),
    ], noise, CORNERS)
    lines += ["", "The preamplifier's offset is the input at which its differential output crosses zero in a DC "
              "sweep with CLK1 held high (comparator_offset).", ""]
    lines += table([("preamplifier offset (mV)", "offset_mv", lambda value: f"{value:.2g}")],
                   nominal["comparator_offset"], CORNERS)
    lines.append("")

    # Threshold, memory and decision time
    lines += ["## Threshold, memory and decision time", "",
              "The comparator_threshold command runs its own transients with a 50 ps step at reltol 1e-4 and 10 fF on "
              "Y and YB. "
              "A decision is read when CLK2 falls, and Y and YB must then sit within 10 % of "
              "opposite rails. Every threshold below is found by bisection to a bracket at most 2 uV wide, so "
              "each is known to about 1 uV, and a memory of one bracket width (1.953 uV for the 1 mV bracket "
              "that each history search starts from) cannot be told from zero.", "",
              "| figure | how it is found |", "|---|---|",
              "| settled threshold | a constant input, decided in the first CLK1 low half after RST |",
              "| threshold after a history | two decisions at the settled threshold plus the history, with the "
              "input halving the history at each CLK2 rise and restoring it at the next CLK1 rise, then a third "
              "decision on the searched input |",
              "| threshold in periodic operation | the middle of the thresholds after +1 mV and after -1 mV |",
              "| memory | threshold after the positive history minus that after the negative one |",
              "| decision time | four decisions at the threshold in periodic operation +1 mV, -1 mV, +1 mV and "
              "-1 mV, each from the 50 % point of the falling CLK1 edge to Y (positive) or YB (negative) rising "
              "through VDD/2, the slowest of each sign |", "",
              "The first decision after RST starts from a preamplifier whose outputs were never shorted, so the "
              "settled threshold can differ from the thresholds that every later decision sees.", ""]
    lines += table([
        ("settled threshold (mV)", "offset_mv", signed(6)),
        ("threshold in periodic operation (mV)", "threshold_mv", signed(6)),
        ("threshold after +1 mV (mV)", "threshold_plus_1mv_mv", signed(6)),
        ("threshold after -1 mV (mV)", "threshold_minus_1mv_mv", signed(6)),
        ("threshold after +10 mV (mV)", "threshold_plus_10mv_mv", signed(6)),
        ("threshold after -10 mV (mV)", "threshold_minus_10mv_mv", signed(6)),
        ("memory after +-1 mV (uV)", "memory_uv", signed(3)),
        ("memory after +-10 mV (uV)", "memory_10mv_uv", signed(3)),
        ("decision time, positive (ns)", "decision_positive_ns", fixed(4)),
        ("decision time, negative (ns)", "decision_negative_ns", fixed(4)),
        ("decision time, slowest (ns)", "decision_ns", fixed(4)),
    ], threshold, CORNERS)
    shift = [(threshold[corner, 0]["threshold_mv"] - threshold[corner, 0]["offset_mv"]) * 1e3 for corner in CORNERS]
    lines += ["", "The memory after +-10 mV has no row in the specification and is shown for comparison. The "
              "threshold in periodic operation lies " + ", ".join(f"{value:+.1f} uV" for value in shift)
              + f" from the settled one at {', '.join(CORNERS)}.", ""]

    # Kickback and current
    lines += ["## Kickback and supply current", "",
              "The kickback testbench drives the inputs from two 21 pF capacitors precharged to VCM and clocks "
              "eight periods. The current testbench averages over eight whole periods while Y toggles in every "
              "period, with 10 fF on each output.", ""]
    lines += table([
        ("largest input disturbance (uV)", "kick_uv", fixed(0)),
        ("largest differential disturbance (uV)", "kick_diff_uv", lambda value: f"{value:.2g}"),
        ("input change after eight periods (uV)", "drift_uv", lambda value: f"{value:.2g}"),
    ], nominal["comparator_kickback"], CORNERS)
    lines += [""] + table([
        ("average VDD current (uA)", "idd_ua", fixed(1)),
        ("average IBIAS current (uA)", "ibias_ua", fixed(2)),
        ("VDD plus IBIAS (uA)", "supply_ua", fixed(1)),
    ], nominal["comparator_current"], CORNERS)
    if EXTRACTED:
        lines += ["", "The extracted netlist adds wiring capacitance and no resistance, so the preamplifier's DC "
                  "offset stays at numerical residue. The asymmetry that the layout leaves shows in switching "
                  "operation instead, in the thresholds above and in the differential kickback. The mismatch "
                  "samples below give the offset's spread.", ""]
    else:
        lines += ["", "The nominal schematic is symmetric, so its preamplifier offset and differential kickback are "
                  "numerical residue. The mismatch samples below give their spread.", ""]

    # Mismatch
    lines += ["## Mismatch", "",
              f"The preamplifier offset over mismatch comes from `{offset_command}` (seeds 1 to {OFFSET_SAMPLES} at "
              f"each corner, logs in {runs}/offset_samples/). Values are in mV.", "",
              "| corner | mean | sigma | least | largest |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        found = spread([figures["offset_mv"] for (name, sample), figures in offsets["comparator_offset"].items()
                        if name == corner])
        lines.append(f"| {corner} | {found['mean']:.2f} | {found['sigma']:.2f} | {found['low']:.2f} | "
                     f"{found['high']:.2f} |")
    kickback_samples = None
    if kickbacks is None:
        lines += ["", "The kickback testbench was not run over mismatch samples here. The schematic study runs "
                  f"it over {KICKBACK_SAMPLES} samples.", ""]
    else:
        kick = kickbacks["comparator_kickback"]
        kickback_samples = [figures["kick_diff_uv"] for figures in kick.values()]
        common = spread([figures["kick_uv"] for figures in kick.values()])
        differential = spread(kickback_samples)
        lines += ["", f"The kickback testbench was run over {KICKBACK_SAMPLES} samples at tt by `{kickback_command}` "
                  f"(logs in {runs}/kickback_samples/).", "",
                  "| figure | mean | sigma | least | largest |", "|---|---|---|---|---|",
                  f"| largest input disturbance (uV) | {common['mean']:.0f} | {common['sigma']:.1f} | "
                  f"{common['low']:.0f} | {common['high']:.0f} |",
                  f"| largest differential disturbance (uV) | {differential['mean']:.2f} | "
                  f"{differential['sigma']:.2f} | {differential['low']:.2f} | {differential['high']:.2f} |", ""]

    # Trnoise
    lines += ["## Trnoise source for transistor-level transients", "",
              "The preamplifier's noise enters the transients as a white source in series with the differential "
              "input. Its one-sided density is the input-referred noise squared over the noise bandwidth, and "
              "ngspice's trnoise and trrandom give that density when their rms value is sigma = "
              "sqrt(density / (2 step)), which is white far below 1 / step. This script computes both from the "
              f"comparator_noise figures for a step of {TRNOISE_STEP / 1e-9:g} ns. The comparator_trnoise testbench "
              "repeats the same arithmetic on its own .noise run, drives the preamplifier with a Gaussian trrandom "
              "source of that sigma and step in a 16.4 us transient, and compares its differential output noise "
              f"from {TRNOISE_BAND} with the .noise output over the same band. It uses trrandom, which the run's "
              "seed repeats, because trnoise draws new values in every run and would make the row differ from run "
              "to run.", "",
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

    # Targets
    checks = targets(nominal, limits, kickback_samples)
    where = "the three corners and the kickback samples" if kickback_samples else "the three corners"
    lines += ["## Against the targets", "",
              f"The worst value over {where} is shown. The gain target is the plan's, and every other row is a "
              "row of the specification. The current budget is the preamplifier's 30 uA, the latch's 5 uA and "
              "IBIAS's 5 uA.", "",
              "| figure | target | worst | met |", "|---|---|---|---|"]
    lines += [f"| {label} | {target} | {measured} | {'yes' if met else 'no'} |"
              for label, target, measured, met in checks]
    missed = [label for label, _, _, met in checks if not met]
    lines += ["", f"Missed: {', '.join(missed)}." if missed else f"Every target is met on the {VIEW}.", ""]

    write_report(OUT, lines)
    return 1 if missed else 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--extracted"]):
        raise SystemExit("usage: python studies/comparator.py [--extracted]")
    choose(sys.argv[1:] == ["--extracted"])
    run_script(main)
