"""Comparator threshold, memory and decision time."""

from __future__ import annotations

import argparse
import dataclasses
import functools
import itertools
import sys
import threading
import time
from collections.abc import Callable, Collection, Mapping, Sequence
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from ..blocks import clock_generator
from ..errors import KitError
from . import ngspice
from .clock import LOADS
from .ngspice import SimulationError, add_signoff_arguments, signoff_inputs, spice_number

PERIOD = 97.65625e-9
GAP = 1.5e-9
# The clock generator holds CLK1 high for 44.0 ns at ss_cold and up to 45.4 ns at ff_hot, not half a period, and the
# preamplifier integrates only while it is high, so every deck takes the shortest
CLK1_HIGH = 44.0e-9
EDGE = 0.1e-9
RESET_END = 50e-9
COMMON_MODE = 0.7
BIAS_CURRENT = 5e-6
# Y and YB drive the switch control's decode gates, at most the control_decision_load row's 17 fF, and 10 fF of wiring
# between the blocks; the comparator decides about 9 % later on that load than on the wiring alone
WIRING = 10e-15
DECISION_INPUTS = 17e-15
LOAD = WIRING + DECISION_INPUTS
# A 50 ps step at reltol 1e-4 kept thresholds within 1 uV and decision times within 2 ps of a 10 ps step on an
# extracted comparator; at ngspice's default reltol the thresholds moved by about 5 uV
STEP = "50p"
BENCH_INPUTS = ("netlist", "header", "folder")
LARGEST_STEP = "50p"
RELTOL = 1e-4
# CLK1 and CLK2 come through the clock generator's own output stage with the switch gate loads, because the
# comparator decides 4.6 % to 6.9 % later on those edges than on ideal ones
CLOCK_DRIVE = clock_generator.ClockGenerator().clock_drive
JOBS = 2

RESOLUTION = 2e-6
WIDENINGS = 5
RAIL_FRACTION = 0.1
# The offset search starts on +-0.625 mV, a bracket on the grid that +-20 mV halves to, and widens from there
OFFSET_HALF_WIDTH = 20e-3 / 32
HISTORY_HALF_WIDTH = 0.5e-3
# The other histories search this many grid steps about the first one's threshold, on the same grid and widening as
# the whole search does, which finds the whole search's bin wherever the decision is monotonic in the input
NEAR_STEPS = 16
HISTORIES = {"plus_1mv": 1e-3, "minus_1mv": -1e-3, "plus_10mv": 10e-3, "minus_10mv": -10e-3}
MEMORIES = {"memory_uv": ("plus_1mv", "minus_1mv"), "memory_10mv_uv": ("plus_10mv", "minus_10mv")}
FIRST = "plus_1mv"
NEAR = ("plus_1mv", "minus_1mv")
HISTORY_SETS = {"near": NEAR, "all": tuple(HISTORIES)}
DECISION_SIGNS = (1, -1, 1, -1)
DECISION_SWING = 1e-3
FORMATS = {"_mv": ".6f", "_uv": ".3f", "_ns": ".4f"}


class ComparatorError(SimulationError):
    """A trial, search or decision that gives no trustworthy figure."""


# Clock timing of decision k


def decision_time(k: int) -> float:
    return k * PERIOD


def clk1_rise(k: int) -> float:
    return (k + 1) * PERIOD - CLK1_HIGH


def clk2_rise(k: int) -> float:
    return k * PERIOD + GAP


def read_time(k: int) -> float:
    return k * PERIOD + PERIOD / 2 - GAP


# Differential input


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """A start level and steps to new levels, each a ramp of EDGE from its time."""

    start: float
    steps: tuple[tuple[float, float], ...] = ()

    def level(self, at: float) -> float:
        """The level in force at a time outside the ramps."""
        level = self.start
        for step, value in self.steps:
            if step < at < step + EDGE:
                raise ValueError(f"{at:g} s lies in the ramp from {step:g} s")
            if at >= step + EDGE:
                level = value
        return level

    def pwl(self) -> str:
        points = [(0.0, self.start)]
        for step, value in self.steps:
            points += [(step, points[-1][1]), (step + EDGE, value)]
        return "pwl(" + " ".join(f"{at:.12g} {value:.12g}" for at, value in points) + ")"


def settled(value: float) -> Stimulus:
    return Stimulus(value)


def after_history(offset: float, history: float, value: float) -> Stimulus:
    """Decisions 1 and 2 on offset + history, then decision 3 on value.

    The input moves at each CLK2 and CLK1 rise, because a hold-capacitor plate in the loop does.
    """
    held, shared = offset + history, offset + history / 2
    steps = ((clk2_rise(1), shared), (clk1_rise(1), held), (clk2_rise(2), shared), (clk1_rise(2), value))
    return Stimulus(held, steps)


def alternating(threshold: float, signs: Sequence[int] = DECISION_SIGNS) -> Stimulus:
    values = [threshold + sign * DECISION_SWING for sign in signs]
    return Stimulus(values[0], tuple((clk1_rise(k), value) for k, value in enumerate(values[1:], start=1)))


# Deck


def clock_pulses(inverted: bool = False) -> dict[str, str]:
    """The pulse of CLK1 and of CLK2, or of their complements."""
    timing = {"clk1": (True, PERIOD, PERIOD - CLK1_HIGH - EDGE), "clk2": (False, PERIOD + GAP, PERIOD / 2 - 2 * GAP - EDGE)}
    pulses = {}
    for clock, (starts_high, delay, width) in timing.items():
        first, second = ("{vdd}", "0") if starts_high != inverted else ("0", "{vdd}")
        pulses[clock] = f"pulse({first} {second} {delay:.12g} {EDGE:g} {EDGE:g} {width:.12g} {PERIOD:.12g})"
    return pulses


def ideal_clocks() -> list[str]:
    return ["* Ideal clocks", *(f"v{clock} {clock} 0 {source}" for clock, source in clock_pulses().items())]


def clock_drivers(library: Path, drive: int = CLOCK_DRIVE) -> list[str]:
    """CLK1 and CLK2, each from an ideal edge through an inv_1 and the generator's nand2_1, inv and buf."""
    lines = ["* Clocks through the clock generator's output stage", f'.include "{Path(library).resolve()}"']
    for clock, source in clock_pulses(inverted=True).items():
        true, complement = clock.upper(), f"{clock.upper()}B"
        lines += [f"v{clock}_in {clock}_in 0 {source}",
                  clock_generator.cell_line(f"{clock}_pre", "inv_1", [f"{clock}_in", f"{clock}_a"], "vdd", "0"),
                  clock_generator.cell_line(f"{clock}_gate", "nand2_1", [f"{clock}_a", "vdd", f"{clock}_n"], "vdd", "0"),
                  clock_generator.cell_line(f"{clock}_true", f"inv_{drive}", [f"{clock}_n", clock], "vdd", "0"),
                  clock_generator.cell_line(f"{clock}_complement", f"buf_{drive}", [f"{clock}_n", f"{clock}b"], "vdd", "0"),
                  f"cload_{clock} {clock} 0 {LOADS[true]:g}",
                  f"cload_{clock}b {clock}b 0 {LOADS[complement]:g}"]
    return lines


def build_deck(title: str, stimulus: Stimulus, stop: float, measures: Sequence[str], netlist: Path, header: Path,
               step: str = STEP, reltol: float | None = RELTOL, library: Path | None = None,
               largest_step: str = LARGEST_STEP, drive: int = CLOCK_DRIVE) -> str:
    lines = [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    lines += [
        "",
        "* Supplies and bias",
        "vpower vdd 0 {vdd}",
        f"vcommon vcm 0 {COMMON_MODE:g}",
        f"ibias vdd ibias {BIAS_CURRENT:g}",
        "",
        "* Differential input",
        f"vdiff diff 0 {stimulus.pwl()}",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
        "",
        *(ideal_clocks() if library is None else clock_drivers(library, drive)),
        "",
        "* Reset",
        f"vreset rst 0 pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + EDGE:g} 0)",
        "",
        "xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator",
        f"cload y 0 {LOAD:g}",
        f"cload_bar yb 0 {LOAD:g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {step} {stop:.12g} 0 {largest_step}",
        *measures,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trial_measures(decision: int) -> list[str]:
    at = read_time(decision)
    return [f"meas tran supply find v(vdd) at={at:.12g}",
            f"meas tran y_end find v(y) at={at:.12g}",
            f"meas tran yb_end find v(yb) at={at:.12g}"]


def decision_measures(signs: Sequence[int] = DECISION_SIGNS) -> list[str]:
    lines = [f"meas tran supply find v(vdd) at={read_time(1):.12g}", "let half = supply / 2"]
    for k, sign in enumerate(signs, start=1):
        rising = "y" if sign > 0 else "yb"
        lines += [
            f"meas tran edge_{k} when v(clk1)=$&half fall=1 from={decision_time(k) - GAP:.12g}",
            f"meas tran cross_{k} when v({rising})=$&half rise=1 from=$&edge_{k} to={read_time(k):.12g}",
            f"meas tran y_{k} find v(y) at={read_time(k):.12g}",
            f"meas tran yb_{k} find v(yb) at={read_time(k):.12g}",
        ]
    return lines


# Reading decisions


def decided(y: float, yb: float, supply: float, what: str) -> bool:
    """True for Y high. Outputs that are not complementary, each within RAIL_FRACTION of a rail, make no decision."""
    margin = RAIL_FRACTION * supply

    def rail(value: float) -> bool | None:
        return True if value >= supply - margin else False if value <= margin else None

    high, high_bar = rail(y), rail(yb)
    if high is None or high_bar is None or high == high_bar:
        raise ComparatorError(f"{what} made no decision: Y {y:.4f} V and YB {yb:.4f} V with VDD {supply:.4f} V")
    return high


def read_trial(log: Path, label: str) -> bool:
    found = ngspice.read_log(log, ["supply", "y_end", "yb_end"], label)
    return decided(found["y_end"], found["yb_end"], found["supply"], label)


def read_decisions(log: Path, label: str, signs: Sequence[int] = DECISION_SIGNS) -> dict[int, float]:
    """Decision time of each decision in s, from the CLK1 edge to the rise of the output it must move."""
    crossings = [f"cross_{k}" for k in range(1, len(signs) + 1)]
    names = ["supply", *(f"{kind}_{k}" for k in range(1, len(signs) + 1) for kind in ("edge", "cross", "y", "yb"))]
    found = ngspice.read_log(log, names, label, may_fail=crossings)

    times = {}
    for k, sign in enumerate(signs, start=1):
        positive = sign > 0
        if decided(found[f"y_{k}"], found[f"yb_{k}"], found["supply"], f"decision {k}") != positive:
            raise ComparatorError(f"decision {k} ends {'low' if positive else 'high'}, "
                                  f"but its input is {'above' if positive else 'below'} the threshold (log {log})")
        if f"cross_{k}" not in found:
            raise ComparatorError(f"decision {k}: {'Y' if positive else 'YB'} does not cross VDD/2 rising "
                                  f"between the CLK1 edge and the end of the CLK2 half (log {log})")
        times[k] = found[f"cross_{k}"] - found[f"edge_{k}"]
    return times


# Threshold search


def find_threshold(decide: Callable[[float], bool], low: float, high: float,
                   resolution: float = RESOLUTION, widenings: int = WIDENINGS) -> float:
    """The input at which the decision flips, the middle of a bracket at most resolution wide.

    A bracket without the flip doubles its width towards the flip, keeping its decided end, up to widenings times.
    """
    if not (resolution > 0 and low < high):
        raise ComparatorError(f"cannot search from {low:g} to {high:g} to a resolution of {resolution:g}")

    # Widen until the ends decide low and high
    low_positive, high_positive = decide(low), decide(high)
    for widening in itertools.count():
        if not low_positive and high_positive:
            break
        if low_positive and not high_positive:
            raise ComparatorError(f"the decision is inverted: high at {low:g} V and low at {high:g} V")
        if widening == widenings:
            side = "below" if low_positive else "above"
            raise ComparatorError(f"no flip after {widenings} widenings, every decision is "
                                  f"{'high' if low_positive else 'low'} from {low:g} V to {high:g} V, so it lies {side}")
        width = high - low
        if low_positive:
            low, high, high_positive = low - 2 * width, low, True
            low_positive = decide(low)
        else:
            low, high, low_positive = high, high + 2 * width, False
            high_positive = decide(high)

    # Halve the bracket
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


Trial = Callable[[str, Stimulus, int], bool]


def search(trial: Trial, name: str, low: float, high: float, stimulus: Callable[[float], Stimulus], decision: int) -> float:
    counter = itertools.count(1)

    def decide(value: float) -> bool:
        run = f"{name}_{next(counter):02d}"
        positive = trial(run, stimulus(value), decision)
        print(f"comparator: {run} at {value * 1e3:+.6f} mV decides {'high' if positive else 'low'}", file=sys.stderr)
        return positive

    threshold = find_threshold(decide, low, high)
    print(f"comparator: {name} threshold {threshold * 1e3:+.6f} mV", file=sys.stderr)
    return threshold


def settled_threshold(trial: Trial) -> float:
    return search(trial, "offset", -OFFSET_HALF_WIDTH, OFFSET_HALF_WIDTH, settled, 1)


def grid_step(low: float, high: float, resolution: float = RESOLUTION) -> float:
    """Width of the bracket that halving low to high ends on."""
    width = high - low
    if not (resolution > 0 and width > 0):
        raise ComparatorError(f"no grid from {low:g} to {high:g} at a resolution of {resolution:g}")
    while width > resolution:
        width /= 2
    return width


def near_bracket(threshold: float, step: float, steps: int = NEAR_STEPS) -> tuple[float, float]:
    """A bracket of steps grid steps centred on the bin whose middle is threshold, with its ends on the same grid."""
    low = threshold - step / 2 - (steps // 2) * step
    return low, low + steps * step


def history_threshold(trial: Trial, name: str, offset: float, history: float,
                      bracket: tuple[float, float] | None = None) -> float:
    stimulus = functools.partial(after_history, offset, history)
    low, high = bracket or (offset - HISTORY_HALF_WIDTH, offset + HISTORY_HALF_WIDTH)
    return search(trial, name, low, high, stimulus, 3)


# Figures


def decision_figures(times: Mapping[int, float], signs: Sequence[int] = DECISION_SIGNS) -> dict[str, float]:
    """The slowest positive and negative decisions and the slowest of all, in ns."""
    positive = max(times[k] for k, sign in enumerate(signs, start=1) if sign > 0)
    negative = max(times[k] for k, sign in enumerate(signs, start=1) if sign < 0)
    return {"decision_positive_ns": positive / 1e-9, "decision_negative_ns": negative / 1e-9,
            "decision_ns": max(positive, negative) / 1e-9}


def figures(offset: float, working: float, thresholds: Mapping[str, float], times: Mapping[int, float]) -> dict[str, float]:
    result = {"offset_mv": offset / 1e-3, "threshold_mv": working / 1e-3}
    result |= {f"threshold_{name}_mv": thresholds[name] / 1e-3 for name in HISTORIES if name in thresholds}
    result |= {name: (thresholds[after] - thresholds[before]) / 1e-6 for name, (after, before) in MEMORIES.items()
               if after in thresholds and before in thresholds}
    return result | decision_figures(times)


def run_concurrently(tasks: Mapping[str, Callable[[], object]], jobs: int, cancelled: threading.Event) -> dict[str, object]:
    """Each task's result. The first failure keeps the remaining tasks from starting and is raised."""
    failures: list[BaseException] = []

    def guarded(name: str, task: Callable[[], object]) -> object:
        if cancelled.is_set():
            raise ComparatorError(f"{name} was not started, because another task failed")
        try:
            return task()
        except BaseException as error:
            # Set the flag before the future completes, so no queued task slips past it
            failures.append(error)
            cancelled.set()
            raise

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(guarded, name, task) for name, task in tasks.items()}
        wait(futures.values(), return_when=FIRST_EXCEPTION)
        if failures:
            raise failures[0]
    return {name: future.result() for name, future in futures.items()}


def measure(trial: Trial, time_decisions: Callable[[float], Mapping[int, float]], jobs: int = JOBS,
            cancelled: threading.Event | None = None, histories: Collection[str] = tuple(HISTORIES)) -> dict[str, float]:
    """Every figure of the histories asked for, which must hold the two near ones. The decisions alternate about the
    threshold of periodic operation, the middle of the thresholds after +1 mV and after -1 mV, because the first
    decision after RST starts from a preamplifier that was never shorted."""
    unknown = sorted(set(histories) - set(HISTORIES))
    if unknown or not set(NEAR) <= set(histories):
        raise ComparatorError(f"histories {', '.join(sorted(histories))} must hold {' and '.join(NEAR)} and no other "
                              f"than {', '.join(HISTORIES)}")
    cancelled = cancelled or threading.Event()
    offset = settled_threshold(trial)

    # Search one history over its whole bracket, then the others about its threshold
    first = history_threshold(trial, FIRST, offset, HISTORIES[FIRST])
    step = grid_step(offset - HISTORY_HALF_WIDTH, offset + HISTORY_HALF_WIDTH)
    bracket = near_bracket(first, step)
    others = {name: functools.partial(history_threshold, trial, name, offset, history, bracket)
              for name, history in HISTORIES.items() if name != FIRST and name in histories}
    thresholds = {FIRST: first} | run_concurrently(others, jobs, cancelled)
    working = (thresholds[NEAR[0]] + thresholds[NEAR[1]]) / 2
    print(f"comparator: threshold in periodic operation {working * 1e3:+.6f} mV", file=sys.stderr)
    return figures(offset, working, thresholds, time_decisions(working))


# Simulation


@dataclasses.dataclass
class Bench:
    netlist: Path
    header: Path
    folder: Path
    step: str = STEP
    reltol: float | None = RELTOL
    library: Path | None = None
    largest_step: str = LARGEST_STEP
    cancelled: threading.Event = dataclasses.field(default_factory=threading.Event)
    runs: itertools.count = dataclasses.field(default_factory=itertools.count)

    def simulate(self, name: str, title: str, stimulus: Stimulus, stop: float, measures: Sequence[str],
                 may_fail: Collection[str] = ()) -> Path:
        if self.cancelled.is_set():
            raise ComparatorError(f"{name} was not run, because another search failed")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck, log = folder / f"{name}.sp", folder / f"{name}.log"
        deck.write_text(build_deck(title, stimulus, stop, measures, self.netlist, self.header, self.step, self.reltol,
                                   self.library, self.largest_step))
        next(self.runs)
        ngspice.run(deck, log, name, may_fail)
        return log

    def trial(self, name: str, stimulus: Stimulus, decision: int) -> bool:
        log = self.simulate(name, f"Comparator trial {name} on decision {decision}", stimulus,
                            read_time(decision) + 1e-9, trial_measures(decision))
        return read_trial(log, name)

    def time_decisions(self, threshold: float) -> dict[int, float]:
        crossings = [f"cross_{k}" for k in range(1, len(DECISION_SIGNS) + 1)]
        log = self.simulate("decision", "Comparator decision time at 1 mV about the threshold", alternating(threshold),
                            read_time(len(DECISION_SIGNS)) + 1e-9, decision_measures(), crossings)
        times = read_decisions(log, "decision")
        described = ", ".join(f"{times[k] / 1e-9:.4f} ns" for k in sorted(times))
        print(f"comparator: decisions 1 to {len(times)} take {described}", file=sys.stderr)
        return times


# Command


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.comparator",
                                     description="Flip threshold, memory and decision time of the comparator")
    add_signoff_arguments(parser, BENCH_INPUTS)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at a time (default {JOBS})")
    parser.add_argument("--step", default=STEP, help=f"transient output step (default {STEP})")
    parser.add_argument("--clocks", choices=("generator", "ideal"), default="generator",
                        help="CLK1 and CLK2 through the clock generator's output stage, or ideal 0.1 ns edges")
    parser.add_argument("--histories", choices=tuple(HISTORY_SETS), default="all",
                        help="search after +-1 mV only (near), or after +-10 mV as well (all, the default)")
    parser.add_argument("--largest-step", default=LARGEST_STEP, help=f"largest transient step (default {LARGEST_STEP})")
    parser.add_argument("--reltol", type=float, default=RELTOL, help=f"ngspice reltol (default {RELTOL:g})")
    arguments = parser.parse_args(argv)

    # Check the inputs
    given = signoff_inputs(parser, arguments, BENCH_INPUTS)
    netlist, header, folder = Path(given["netlist"]), Path(given["header"]), Path(given["folder"]).resolve()
    for what in ("step", "largest_step"):
        given = getattr(arguments, what)
        value = spice_number(given)
        if value is None or not 0 < value < PERIOD / 100:
            parser.error(f"{what.replace('_', ' ')} {given} is not a time between 0 and {PERIOD / 100:g} s")
    library = None
    if arguments.clocks == "generator":
        try:
            library = clock_generator.library_spice()
        except KitError as error:
            parser.error(str(error))
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.reltol is not None and not 0 < arguments.reltol < 1:
        parser.error(f"reltol {arguments.reltol:g} is not between 0 and 1")

    # Measure
    bench = Bench(netlist, header, folder, arguments.step, arguments.reltol, library, arguments.largest_step)
    started = time.monotonic()
    print(f"comparator: ngspice in {folder}, {arguments.clocks} clocks, step {arguments.step}, largest step "
          f"{arguments.largest_step}, {arguments.jobs} jobs", file=sys.stderr)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        result = measure(bench.trial, bench.time_decisions, arguments.jobs, bench.cancelled,
                         HISTORY_SETS[arguments.histories])
    except (SimulationError, OSError) as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    print(f"comparator: {next(bench.runs)} ngspice runs in {time.monotonic() - started:.0f} s", file=sys.stderr)

    for name, value in result.items():
        print(f"{name} = {value:{FORMATS[name[-3:]]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
