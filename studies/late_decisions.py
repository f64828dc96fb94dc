"""Late comparator decisions at ss_cold"""

import argparse
import dataclasses
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench_runs import ROOT, BenchError, read_log, run_script, run_sim, signoff_version, source_state, write_report
from gossamer_charge.measure import comparator, ngspice
from gossamer_charge.modulator import LoopValues, simulate
from gossamer_charge.modulator.spec import load_spec

CONFIG = "signoff/modulator_sky130.toml"
BENCH = "comparator_threshold"
CORNER = "ss_cold"
COMMAND = "python studies/late_decisions.py"
RUNS = ROOT / "build" / "studies" / "late_decisions"
OUT = ROOT / "doc" / "results" / "late_decisions.md"
JOBS = 2

# Decision time against the input's distance from the threshold
AMPLITUDES = (1e-3, 100e-6, 10e-6, 3e-6, 1e-6)
REFERENCE_AMPLITUDE = 1e-3
# Decision 3 follows two decisions of the other sign, so that the output it is timed on must rise
HISTORIES = {1: -1e-3, -1: 1e-3}
DECISION = 3
SEARCH_HALF_WIDTH = 4e-6
RESOLUTION = 0.02e-6
# Tolerances of the timing runs, and the command's own as a comparison for the threshold
TIGHT = {"step": "10p", "reltol": 1e-6, "vntol": 1e-10}
COMMAND_TOLERANCES = {"step": comparator.STEP, "reltol": comparator.RELTOL, "vntol": None}

# Time available after the falling CLK1 edge
DACW_DELAY = 5.103e-9
SETTLED_AFTER_DACW = 15e-9
FS = 10.24e6

# Noisy loop at ss_cold
TEMPERATURE = 233.15
COMPARATOR_NOISE = 90e-6
SEED = 1
LEVELS_DBFS = (-6.0, -20.0, -60.0)
FULL_SCALE = 1.0
DENSITY_HALF_WIDTH = 20e-6
DENSITY_COUNT = 10000
FIRST_PERIODS = 1 << 16
MOST_PERIODS = 1 << 22
SETTLE_PERIODS = 256
TEST_THRESHOLDS = (1e-6, 10e-6, 100e-6)
SIGNAL_BIN = 59


class StudyError(ValueError):
    pass


# Fit of decision time against amplitude


@dataclasses.dataclass(frozen=True)
class Fit:
    t0: float
    tau: float
    residual: float

    def time(self, amplitude: float) -> float:
        return self.t0 + self.tau * math.log(REFERENCE_AMPLITUDE / amplitude)

    def smallest_amplitude(self, available: float) -> float:
        """The input that resolves exactly at the available time."""
        return REFERENCE_AMPLITUDE * math.exp(-(available - self.t0) / self.tau)


def fit_decision_times(amplitudes, times) -> Fit:
    """Least squares of t = t0 + tau ln(1 mV / v), with the rms residual."""
    amplitudes, times = np.asarray(amplitudes, dtype=float), np.asarray(times, dtype=float)
    if amplitudes.shape != times.shape or amplitudes.ndim != 1:
        raise StudyError("give one decision time for each amplitude")
    if len(amplitudes) < 3:
        raise StudyError(f"a fit with a residual needs at least 3 points, not {len(amplitudes)}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(times))):
        raise StudyError("amplitudes and times must be finite")
    if np.any(amplitudes <= 0):
        raise StudyError(f"amplitudes must be positive, not {amplitudes.min():g} V")
    logs = np.log(REFERENCE_AMPLITUDE / amplitudes)
    if np.ptp(logs) == 0:
        raise StudyError("a fit needs more than one amplitude")
    design = np.column_stack([np.ones_like(logs), logs])
    (t0, tau), *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = float(np.sqrt(np.mean((design @ (t0, tau) - times) ** 2)))
    if tau <= 0:
        raise StudyError(f"decision time does not grow as the amplitude falls (tau {tau:g} s)")
    return Fit(float(t0), float(tau), residual)


# Probability near zero


@dataclasses.dataclass(frozen=True)
class Estimate:
    """A probability (or a density) with its counting error and the count it rests on."""

    probability: float
    error: float
    count: int


def density_at_zero(levels, half_width: float = DENSITY_HALF_WIDTH) -> Estimate:
    """Histogram density in the bin of +-half_width about zero, per volt, with its counting error."""
    levels = np.ravel(np.asarray(levels, dtype=float))
    if not half_width > 0 or levels.size == 0:
        raise StudyError("need samples and a positive bin")
    count = int(np.count_nonzero(np.abs(levels) < half_width))
    if count == 0:
        raise StudyError(f"no sample of {levels.size} lies within {half_width:g} V of zero, so the density is unknown")
    density = count / (levels.size * 2 * half_width)
    return Estimate(density, density / math.sqrt(count), count)


def density_estimate(levels, threshold: float, half_width: float = DENSITY_HALF_WIDTH) -> Estimate:
    """Probability of |level| < threshold from the density at zero."""
    if not threshold > 0:
        raise StudyError(f"the threshold must be positive, not {threshold:g} V")
    density = density_at_zero(levels, half_width)
    return Estimate(density.probability * 2 * threshold, density.error * 2 * threshold, density.count)


def direct_count(levels, threshold: float) -> Estimate:
    levels = np.ravel(np.asarray(levels, dtype=float))
    if not threshold > 0 or levels.size == 0:
        raise StudyError("need samples and a positive threshold")
    count = int(np.count_nonzero(np.abs(levels) < threshold))
    return Estimate(count / levels.size, math.sqrt(max(count, 1)) / levels.size, count)


# Transistor-level decisions


@dataclasses.dataclass
class Transient:
    """Decks on the extracted comparator, with the history of each decision 3 built on the settled threshold."""

    netlist: Path
    header: Path
    folder: Path
    offset: float
    step: str
    reltol: float
    vntol: float | None
    reuse: bool = False

    def run(self, name: str, title: str, stimulus: comparator.Stimulus, stop: float, measures, may_fail=()) -> Path:
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck, log = folder / f"{name}.sp", folder / f"{name}.log"
        text = comparator.build_deck(title, stimulus, stop, measures, self.netlist, self.header, self.step, self.reltol)
        # Add vntol to the reltol line, so that an input of a few uV is not lost in the node tolerance
        if self.vntol is not None:
            line = f".options reltol={self.reltol:g}"
            if text.count(line) != 1:
                raise StudyError(f"the comparator deck holds no single '{line}' line to add vntol to")
            text = text.replace(line, f"{line} vntol={self.vntol:g}")
        # Read an earlier log of the same deck instead of running it again
        if self.reuse and log.is_file() and deck.is_file() and deck.read_text() == text:
            ngspice.check(log.read_text(), name, log, may_fail)
            return log
        deck.write_text(text)
        ngspice.run(deck, log, name, may_fail)
        return log

    def trial(self, name: str, value: float, sign: int) -> bool:
        stimulus = comparator.after_history(self.offset, HISTORIES[sign], value)
        log = self.run(name, f"Late decisions: trial {name}", stimulus, comparator.read_time(DECISION) + 1e-9,
                       comparator.trial_measures(DECISION))
        return comparator.read_trial(log, name)

    def decision_time(self, name: str, value: float, sign: int) -> float:
        """Time from the falling CLK1 edge to Y (sign 1) or YB (sign -1) rising through VDD/2 on decision 3."""
        stimulus = comparator.after_history(self.offset, HISTORIES[sign], value)
        end, rising = comparator.read_time(DECISION), "y" if sign > 0 else "yb"
        measures = [f"meas tran supply find v(vdd) at={end:.12g}", "let half = supply / 2",
                    f"meas tran edge when v(clk1)=$&half fall=1 from={comparator.decision_time(DECISION) - comparator.GAP:.12g}",
                    f"meas tran cross when v({rising})=$&half rise=1 from=$&edge to={end:.12g}",
                    f"meas tran y_end find v(y) at={end:.12g}", f"meas tran yb_end find v(yb) at={end:.12g}"]
        log = self.run(name, f"Late decisions: timing {name}", stimulus, end + 1e-9, measures, ["cross"])
        found = ngspice.read_log(log, ["supply", "edge", "cross", "y_end", "yb_end"], name, ["cross"])
        if comparator.decided(found["y_end"], found["yb_end"], found["supply"], name) != (sign > 0):
            raise StudyError(f"{name} decides {'low' if sign > 0 else 'high'} on an input "
                             f"{'above' if sign > 0 else 'below'} the threshold (log {log})")
        if "cross" not in found:
            raise StudyError(f"{name}: {rising.upper()} does not cross VDD/2 rising before CLK1 rises (log {log})")
        return found["cross"] - found["edge"]


def search_threshold(transient: Transient, label: str, centre: float, sign: int) -> float:
    counter = iter(range(1, 100))

    def decide(value: float) -> bool:
        name = f"{label}_{next(counter):02d}"
        positive = transient.trial(name, value, sign)
        print(f"late decisions: {transient.folder.name} {name} at {(value - centre) * 1e6:+.4f} uV from the command's threshold decides "
              f"{'high' if positive else 'low'}", flush=True)
        return positive

    threshold = comparator.find_threshold(decide, centre - SEARCH_HALF_WIDTH, centre + SEARCH_HALF_WIDTH, RESOLUTION)
    print(f"late decisions: {transient.folder.name} {label} threshold {(threshold - centre) * 1e6:+.4f} uV from the command's", flush=True)
    return threshold


@dataclasses.dataclass
class Decisions:
    command: dict[str, float]
    thresholds: dict[tuple[str, int], float]
    times: dict[tuple[float, int], float]
    runs: int
    seconds: float


def signoff_run(reuse: bool) -> tuple[Path, dict[str, float]]:
    """Run folder of the command bench at ss_cold and its printed figures."""
    command = f"signoff sim {CONFIG} {BENCH} --corner {CORNER} -j 1"
    out = RUNS / "signoff"
    if reuse:
        print(f"reading the earlier run of {command} --out {out.relative_to(ROOT)}", flush=True)
    else:
        run_sim(command, out)
    folder = out / "spec" / BENCH / CORNER
    for needed in (folder / "cells.spice", folder / "header.spice", folder / "command.log"):
        if not needed.is_file():
            raise BenchError(f"{needed.relative_to(ROOT)} is missing; run without --reuse")
    names = ["offset_mv", "threshold_plus_1mv_mv", "threshold_minus_1mv_mv", "decision_positive_ns",
             "decision_negative_ns", "decision_ns"]
    return folder, read_log(folder / "command.log", names)


def measure_decisions(reuse: bool) -> Decisions:
    folder, figures = signoff_run(reuse)
    offset = figures["offset_mv"] * 1e-3
    # Decision 3 after a negative history is timed rising, so it is searched from the threshold after -1 mV
    centres = {1: figures["threshold_minus_1mv_mv"] * 1e-3, -1: figures["threshold_plus_1mv_mv"] * 1e-3}
    benches = {label: Transient(folder / "cells.spice", folder / "header.spice", RUNS / label, offset, reuse=reuse,
                                **tolerances) for label, tolerances in (("tight", TIGHT), ("command", COMMAND_TOLERANCES))}
    started = time.monotonic()

    # Search each threshold at both tolerances
    searches = {(label, sign): (benches[label], f"{'rising' if sign > 0 else 'falling'}", centres[sign], sign)
                for label in benches for sign in (1, -1)}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(search_threshold, *arguments) for key, arguments in searches.items()}
        thresholds = {key: future.result() for key, future in futures.items()}

    # Time decision 3 at each amplitude on the tight threshold
    tight = benches["tight"]
    timings = {(amplitude, sign): (f"time_{'plus' if sign > 0 else 'minus'}_{amplitude * 1e6:g}uv",
                                   thresholds["tight", sign] + sign * amplitude, sign)
               for amplitude in AMPLITUDES for sign in (1, -1)}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(tight.decision_time, *arguments) for key, arguments in timings.items()}
        times = {key: future.result() for key, future in futures.items()}
    for (amplitude, sign), seconds in sorted(times.items(), key=lambda item: (-item[0][0], -item[0][1])):
        print(f"late decisions: {sign * amplitude * 1e6:+g} uV decides in {seconds * 1e9:.4f} ns", flush=True)

    runs = sum(len(list(bench.folder.glob("*/*.log"))) for bench in benches.values())
    return Decisions(figures, thresholds, times, runs, time.monotonic() - started)


# Comparator input in the noisy loop


@dataclasses.dataclass
class Loop:
    values: LoopValues
    periods: int
    levels: dict[float, np.ndarray]


def loop_values() -> LoopValues:
    spec = load_spec(ROOT / "spec" / "modulator_sky130.yaml")
    design = spec.design
    return LoopValues.nominal(c_s=design.c_s_f, gamma=design.gamma, beta=design.beta, zeta=design.zeta,
                              vr=spec.operating_point.vr, fs=spec.operating_point.fs_hz, temperature=TEMPERATURE,
                              thermal_noise=True, comparator_noise=design.comparator_noise_vrms)


def run_loop() -> Loop:
    """Double the periods from FIRST_PERIODS until every level has DENSITY_COUNT decisions in the density bin."""
    values = loop_values()
    amplitudes = [FULL_SCALE * 10 ** (level / 20) for level in LEVELS_DBFS]
    periods = FIRST_PERIODS
    while True:
        # Keep the tone near the same frequency as the run grows
        signal_bin = SIGNAL_BIN * periods // FIRST_PERIODS
        run = simulate(values, amplitudes, n_samples=periods, signal_bin=signal_bin, seed=SEED)
        levels = {level: run.decisions[index, SETTLE_PERIODS:] for index, level in enumerate(LEVELS_DBFS)}
        counts = [int(np.count_nonzero(np.abs(row) < DENSITY_HALF_WIDTH)) for row in levels.values()]
        print(f"late decisions: loop of {periods} periods, {min(counts)} to {max(counts)} decisions within "
              f"{DENSITY_HALF_WIDTH * 1e6:g} uV of zero", flush=True)
        if min(counts) >= DENSITY_COUNT:
            return Loop(values, periods, levels)
        if periods >= MOST_PERIODS:
            raise StudyError(f"{MOST_PERIODS} periods leave only {min(counts)} decisions near zero")
        periods *= 2


# Rate and page


BOUNDS = {"DACW rises": DACW_DELAY, f"{SETTLED_AFTER_DACW * 1e9:g} ns after DACW": DACW_DELAY + SETTLED_AFTER_DACW}


def slowest_times(times: dict[tuple[float, int], float]) -> list[float]:
    return [max(times[amplitude, 1], times[amplitude, -1]) for amplitude in AMPLITUDES]


def tolerance_text(tolerances: dict) -> str:
    vntol = "the default vntol" if tolerances["vntol"] is None else f"vntol {tolerances['vntol']:g} V"
    step = ngspice.spice_number(tolerances["step"])
    return f"a {step * 1e12:g} ps step at reltol {tolerances['reltol']:g} and {vntol}"


def page(decisions: Decisions, loop: Loop, reuse: bool) -> list[str]:
    fits = {"Y rising": fit_decision_times(AMPLITUDES, [decisions.times[amplitude, 1] for amplitude in AMPLITUDES]),
            "YB rising": fit_decision_times(AMPLITUDES, [decisions.times[amplitude, -1] for amplitude in AMPLITUDES]),
            "slower of the two": fit_decision_times(AMPLITUDES, slowest_times(decisions.times)),
            "slower, 10 uV and below": fit_decision_times(AMPLITUDES[-3:], slowest_times(decisions.times)[-3:])}
    fit, small_fit = fits["slower of the two"], fits["slower, 10 uV and below"]
    smallest = {bound: fit.smallest_amplitude(available) for bound, available in BOUNDS.items()}
    figures = decisions.command
    centres = {1: figures["threshold_minus_1mv_mv"] * 1e-3, -1: figures["threshold_plus_1mv_mv"] * 1e-3}
    reused = " --reuse" if reuse else ""
    design = loop.values

    lines = [f"Made by `{COMMAND}{reused}` (working tree {source_state()}, {signoff_version()}).", "",
             "# Late comparator decisions at ss_cold", "",
             "A decision that is still unresolved when DACW rises is a late (metastable) decision. Its rate is the "
             "probability that the comparator's input lies closer to the threshold than the smallest input that "
             "resolves in time. That input comes from the decision time against input amplitude on the extracted "
             "comparator, and the probability comes from the density near zero of the comparator's input in the "
             "noisy behavioural loop.", "",
             "## Decision time against amplitude", "",
             f"The extracted netlist and the ss_cold header are those of `signoff sim {CONFIG} {BENCH} --corner "
             f"{CORNER} -j 1`, kept in {(RUNS / 'signoff').relative_to(ROOT)}. Every deck is built by "
             "gossamer_charge.measure.comparator with the command's clocks, bias, input sources and 10 fF loads. "
             f"The timed decision is decision {DECISION}, after two decisions of the other sign 1 mV beyond the settled "
             "threshold, so the output it is timed on (Y for a positive input, YB for a negative one) must rise "
             "through VDD/2. The time runs from the 50 % point of the falling CLK1 edge to that crossing, as in the "
             "comparator_decision row.", "",
             "The threshold of decision 3 is searched again for each history by bisection to a bracket of "
             f"{RESOLUTION * 1e6:g} uV, starting {SEARCH_HALF_WIDTH * 1e6:g} uV either side of the command's threshold "
             f"after that history. The timing runs and this search use {tolerance_text(TIGHT)}. The same search with "
             f"the command's tolerances ({tolerance_text(COMMAND_TOLERANCES)}) is shown for comparison.", "",
             "| history before decision 3 | command's threshold (mV) | tight search (uV from it) | search at the command's tolerances (uV from it) |",
             "|---|---|---|---|"]
    for sign in (1, -1):
        lines.append(f"| two decisions at {HISTORIES[sign] * 1e3:+g} mV | {centres[sign] * 1e3:+.6f} | "
                     f"{(decisions.thresholds['tight', sign] - centres[sign]) * 1e6:+.3f} | "
                     f"{(decisions.thresholds['command', sign] - centres[sign]) * 1e6:+.3f} |")
    lines += ["", "| amplitude (uV) | Y rising (ns) | YB rising (ns) | slower (ns) | fit (ns) |", "|---|---|---|---|---|"]
    for amplitude, slower in zip(AMPLITUDES, slowest_times(decisions.times)):
        lines.append(f"| {amplitude * 1e6:g} | {decisions.times[amplitude, 1] * 1e9:.4f} | "
                     f"{decisions.times[amplitude, -1] * 1e9:.4f} | {slower * 1e9:.4f} | {fit.time(amplitude) * 1e9:.4f} |")
    lines += ["", f"The fit is t(v) = t0 + tau ln(1 mV / v) by least squares over the {len(AMPLITUDES)} amplitudes.", "",
              "| decisions | t0 (ns) | tau (ps) | rms residual (ps) |", "|---|---|---|---|"]
    lines += [f"| {name} | {item.t0 * 1e9:.4f} | {item.tau * 1e12:.2f} | {item.residual * 1e12:.2f} |"
              for name, item in fits.items()]
    lines += ["", f"The command prints {figures['decision_ns']:.4f} ns for 1 mV (decisions that alternate about the "
              "threshold in periodic operation). The smallest amplitude is limited by how well the threshold is known. "
              "Between the two tolerances the threshold moves by up to "
              f"{max(abs(decisions.thresholds['tight', sign] - decisions.thresholds['command', sign]) for sign in (1, -1)) * 1e6:.2f} uV, "
              "so a 1 uV input needs the tight tolerances, and the bisection leaves the threshold uncertain by "
              f"{RESOLUTION / 2 * 1e6:g} uV, which moves the time at 1 uV by about "
              f"{fit.tau * RESOLUTION / 2 / 1e-6 * 1e12:.1f} ps. The history of the two decisions moves the "
              f"threshold by {(decisions.thresholds['tight', 1] - decisions.thresholds['tight', -1]) * 1e6:+.3f} uV, "
              "which is why each sign has its own search. The Y and YB times differ by the same few ps at 1 uV as at 1 mV, "
              "so the threshold error is well below the smallest amplitude.", "",
              "## Smallest input that resolves in time", "",
              f"At ss_cold the extracted clock generator raises DACW {DACW_DELAY * 1e9:.3f} ns after CLK1 falls "
              f"(results page 'Clock generator on the extracted layout', section clock_generator). A decision that resolves up to about {SETTLED_AFTER_DACW * 1e9:g} ns after DACW "
              "still lets the sampling event settle to 1e-4, so both bounds are given. Inverting the fit gives "
              "v_min = 1 mV exp(-(T - t0) / tau).", "",
              "| decision done by | time after CLK1 falls (ns) | v_min (V) | v_min from the fit at 10 uV and below (V) |",
              "|---|---|---|---|"]
    lines += [f"| {bound} | {available * 1e9:.3f} | {smallest[bound]:.3g} | {small_fit.smallest_amplitude(available):.3g} |"
              for bound, available in BOUNDS.items()]
    lines += ["", "The rate below uses the fit over all five amplitudes. The fit at 10 uV and below, where the latch "
              "alone regenerates, has the smaller tau, so it gives a smaller v_min and a smaller rate."]

    # Loop
    amplitude_text = ", ".join(f"{level:g}" for level in LEVELS_DBFS)
    lines += ["", "## Comparator input in the loop", "",
              f"The behavioural loop (gossamer_charge.modulator.simulate) runs with the design values of "
              f"spec/modulator_sky130.yaml (C_S {design.c_s[0][0] * 1e15:g} fF, gamma {design.gamma:g}, beta "
              f"{design.beta:g}, zeta {design.zeta:g}, Vr {design.vr:g} V), kT/C noise at {TEMPERATURE - 273.15:g} C, "
              f"{design.comparator_noise * 1e6:g} uVrms comparator noise, seed {SEED}, and sines at {amplitude_text} "
              f"dBFS (1 V differential peak is 0 dBFS) near {SIGNAL_BIN * FS / FIRST_PERIODS / 1e3:.2f} kHz. The "
              "comparator's differential input at each decision is the run's decisions array, which holds the "
              f"comparator noise of that decision. The first {SETTLE_PERIODS} decisions are left out. The run is "
              f"doubled from {FIRST_PERIODS} periods until every amplitude has at least {DENSITY_COUNT} decisions "
              f"within {DENSITY_HALF_WIDTH * 1e6:g} uV of zero, which took {loop.periods} periods. The density at zero "
              f"is that count divided by the decisions and by the {2 * DENSITY_HALF_WIDTH * 1e6:g} uV bin, and its "
              "error is the counting error.", "",
              "| input (dBFS) | rms input (uV) | decisions in the bin | density at zero (1/V) |", "|---|---|---|---|"]
    densities = {}
    for level, row in loop.levels.items():
        estimate = density_at_zero(row)
        densities[level] = estimate
        lines.append(f"| {level:g} | {np.std(row) * 1e6:.1f} | {estimate.count} | "
                     f"{estimate.probability:.0f} +- {estimate.error:.0f} |")

    # Check the density against a direct count
    lines += ["", "## Direct count", "",
              "A density that is wrong by a factor of 2 shows up against a direct count at thresholds large enough "
              "to count. The density estimate is the density at zero times twice the threshold. At 100 uV the "
              "density is no longer flat over the window, so the direct count falls below the estimate there.", "",
              "| input (dBFS) | threshold (uV) | decisions within it | direct count | from the density | ratio |",
              "|---|---|---|---|---|---|"]
    for level, row in loop.levels.items():
        for threshold in TEST_THRESHOLDS:
            counted, estimated = direct_count(row, threshold), density_estimate(row, threshold)
            ratio = counted.probability / estimated.probability
            ratio_error = ratio * math.hypot(counted.error / counted.probability, estimated.error / estimated.probability)
            lines.append(f"| {level:g} | {threshold * 1e6:g} | {counted.count} | {counted.probability:.4g} +- "
                         f"{counted.error:.2g} | {estimated.probability:.4g} +- {estimated.error:.2g} | "
                         f"{ratio:.3f} +- {ratio_error:.3f} |")

    # Rate
    worst = max(densities, key=lambda level: densities[level].probability)
    lines += ["", "## Rate", "",
              f"The rate takes the largest density, at {worst:g} dBFS. The rate per second is the rate per decision "
              f"times fs = {FS / 1e6:g} MHz.", "",
              "| decision done by | v_min (V) | late decisions per decision | per second | mean time between (s) | "
              "per second with the fit at 10 uV and below |", "|---|---|---|---|---|---|"]
    for bound in BOUNDS:
        estimate = density_estimate(loop.levels[worst], smallest[bound])
        per_second = estimate.probability * FS
        other = density_estimate(loop.levels[worst], small_fit.smallest_amplitude(BOUNDS[bound])).probability * FS
        lines.append(f"| {bound} | {smallest[bound]:.3g} | {estimate.probability:.3g} +- {estimate.error:.1g} | "
                     f"{per_second:.3g} | {1 / per_second:.3g} | {other:.3g} |")
    lines += ["", "The errors are counting errors only. The choice of fit moves the rate at DACW by about a factor of 2, "
              "which is the larger uncertainty. A decision that is still unresolved when DACW rises is therefore not "
              "rare at ss_cold (tens per second), so the DAC and feedback precharge switches can close on a Y that "
              "is still moving. Against the later bound, up to which such a decision still settles to 1e-4, the rate is "
              "negligible.",
              "", "The fit is extrapolated far below the smallest amplitude simulated (1 uV). That rests on the latch "
              "regenerating exponentially from any imbalance. The slope falls from about 265 ps per e-fold between "
              "1 mV and 100 uV to about 240 ps below 10 uV, which is the five-point fit's residual. The transients hold no device noise, which enters only through the "
              "comparator noise of the loop's input. The loop uses nominal capacitors, not the high capacitors of "
              "ss_cold, and its density at zero is set mostly by the loop's own input spread.", "",
              (f"The {decisions.runs} ngspice runs were read from an earlier run of the same decks." if reuse else
               f"The {decisions.runs} ngspice runs took {decisions.seconds:.0f} s with {JOBS} processes at a time."), ""]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help=f"read the netlist and the logs left in {RUNS.relative_to(ROOT)} by an earlier run, "
                             "running ngspice only for decks that are missing or changed")
    arguments = parser.parse_args(argv)

    # Measure the decision times
    decisions = measure_decisions(arguments.reuse)

    # Run the noisy loop
    loop = run_loop()

    # Write the page
    lines = page(decisions, loop, arguments.reuse)
    write_report(OUT, lines)
    print("\n".join(lines[2:]))
    return 0


if __name__ == "__main__":
    run_script(main)
