"""Clock generator timing, reset state and current."""

from __future__ import annotations

import argparse
import csv
import dataclasses
import io
import math
import sys
from collections.abc import Callable, Mapping, Sequence
from pathlib import Path

import numpy

from . import ngspice
from .ngspice import SimulationError

PERIOD = 97.65625e-9
EDGE = 0.2e-9
# ngspice writes every point that it takes, whatever STEP is. Every edge follows a corner of CLK or RST, where ngspice
# shortens the step, so the step may grow to LARGEST_STEP in the quiet stretches between edges
STEP = "20p"
LARGEST_STEP = "2n"
RELTOL = 1e-4
# Bound the truncation error about five times tighter than ngspice's default of 7, because at the default the same
# delay reads up to 16 ps apart from one period to the next, and most figures take the least or the most over them
TRTOL = 1.5
MINUTES = 25

# Reset from the start, released while CLK is high; asserted again while PHI2 is high, after the periods of the
# current, and released while CLK is low. The run stops once PHI2 has followed the first PHI1 after that release
RESETS = ((0.0, 0.7 * PERIOD), (8.3 * PERIOD, 10.2 * PERIOD))
STOP = 14 * PERIOD
# The phases may take this long to clear after RST rises
CLEAR_ALLOWANCE = 2e-9
# The deck's supply may differ from the one given to the bench by this much
SUPPLY_TOLERANCE = 1e-3
# Whole periods averaged for the current, from the first CLK rise after the first phase
CURRENT_PERIODS = 4

PHASES = ("PHI1", "PHI2", "PHI3", "PHI4")
COMPLEMENTS = {name: f"{name}B" for name in PHASES + ("CLK1", "CLK2", "DACW")}
SIGNALS = ("CLK", "RST") + PHASES + tuple(COMPLEMENTS.values()) + ("CLK1", "CLK2", "DACW")
PORT_ORDER = ("CLK", "RST", "PHI1", "PHI2", "PHI3", "PHI4", "PHI1B", "PHI2B", "PHI3B", "PHI4B",
              "CLK1", "CLK1B", "CLK2", "CLK2B", "DACW", "DACWB")

# Gate loads of the switch control and switches that each output drives, from the plan's switch sizes
LOADS = {"PHI1": 20e-15, "PHI2": 20e-15, "PHI3": 20e-15, "PHI4": 20e-15,
         "PHI1B": 20e-15, "PHI2B": 20e-15, "PHI3B": 20e-15, "PHI4B": 20e-15,
         "CLK1": 40e-15, "CLK1B": 40e-15, "CLK2": 50e-15, "CLK2B": 50e-15, "DACW": 40e-15, "DACWB": 40e-15}

# The comparator's clock inputs as the charge per edge over VDD, at the bounds of its comparator_clk1_load and
# comparator_clk2_load rows
COMPARATOR_LOADS = {"CLK1": 56e-15, "CLK2": 14.5e-15}

DECISION_GUARD = 2e-9
DECISION_ROW = "comparator_decision"
DECISION_TOLERANCE = 0.02
FORMATS = {"_ns": ".4f", "_ua": ".3f", "_v": ".4f", "": "d"}


class ClockError(SimulationError):
    """A waveform that lacks an edge that a figure needs."""


@dataclasses.dataclass(frozen=True)
class Edges:
    rises: numpy.ndarray
    falls: numpy.ndarray


def crossings(time: numpy.ndarray, value: numpy.ndarray, level: float) -> Edges:
    """Rising and falling crossings of a level, interpolated between samples."""
    above = value >= level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[change], time[change + 1], value[change], value[change + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return Edges(at[rising], at[~rising])


def last_before(times: numpy.ndarray, moment: float) -> float | None:
    earlier = times[times < moment]
    return float(earlier[-1]) if earlier.size else None


def first_after(times: numpy.ndarray, moment: float) -> float | None:
    later = times[times > moment]
    return float(later[0]) if later.size else None


def _need(value: float | None, what: str) -> float:
    if value is None:
        raise ClockError(f"no {what}")
    return value


def normal_windows(edges: Mapping[str, Edges], resets: Sequence[tuple[float, float | None]], stop: float,
                   phases: Sequence[str] = PHASES) -> list[tuple[float, float]]:
    """Periods of normal operation, from the first phase after each release to the next reset or the end."""
    windows = []
    risings = numpy.sort(numpy.concatenate([edges[p].rises for p in phases]))
    for index, (_, release) in enumerate(resets):
        if release is None:
            continue
        start = _need(first_after(risings, release), f"phase rising after the release at {release * 1e9:.1f} ns")
        end = resets[index + 1][0] if index + 1 < len(resets) else stop
        windows.append((start, end))
    return windows


def phase_dead(edges: Mapping[str, Edges], inside: Callable[[float], bool], phases: Sequence[str] = PHASES) -> float:
    """Smallest time from any phase falling to the next one rising."""
    phase_gaps = []
    for name in phases:
        for rise in edges[name].rises:
            if not inside(rise):
                continue
            falls = []
            for other in phases:
                if other == name:
                    continue
                fall = last_before(edges[other].falls, rise)
                high = last_before(edges[other].rises, rise)
                if high is not None and (fall is None or high > fall):
                    fall = _need(first_after(edges[other].falls, rise), f"{other} falling after {name} rose")
                if fall is not None:
                    falls.append(fall)
            if falls:
                phase_gaps.append(rise - max(falls))
    return _least(phase_gaps, "phase rising in normal operation")


def clock_dead(edges: Mapping[str, Edges], inside: Callable[[float], bool]) -> float:
    """Smallest dead time between CLK1 and CLK2, both ways."""
    clock_gaps = []
    for rising, other in (("CLK1", "CLK2"), ("CLK2", "CLK1")):
        for rise in edges[rising].rises:
            if not inside(rise):
                continue
            fall = _need(last_before(edges[other].falls, rise), f"{other} falling before {rising} rose")
            high = last_before(edges[other].rises, rise)
            if high is not None and high > fall:
                fall = _need(first_after(edges[other].falls, rise), f"{other} falling after {rising} rose")
            clock_gaps.append(rise - fall)
    return _least(clock_gaps, "CLK1 or CLK2 rising in normal operation")


def clk1_after_phase(edges: Mapping[str, Edges], fall: float) -> float:
    """Time from a phase falling to CLK1 rising for the next period, negative while CLK1 is still high."""
    clk1_rise = _need(first_after(edges["CLK1"].rises, fall), "CLK1 rising after a phase fell")
    clk1_high = last_before(edges["CLK1"].rises, fall)
    clk1_low = last_before(edges["CLK1"].falls, fall)
    if clk1_high is not None and (clk1_low is None or clk1_high > clk1_low):
        clk1_rise = clk1_high
    return clk1_rise - fall


def skew(edges: Mapping[str, Edges], pairs: Mapping[str, str], inside: Callable[[float], bool]) -> float:
    """Largest time between an output edge and its complement's."""
    skews = []
    for name, complement in pairs.items():
        for ours, theirs in ((edges[name].rises, edges[complement].falls), (edges[name].falls, edges[complement].rises)):
            for moment in ours:
                if inside(moment):
                    nearest = theirs[numpy.argmin(numpy.abs(theirs - moment))] if theirs.size else None
                    skews.append(abs(moment - _need(nearest, f"{complement} edge near {name}")))
    return _most(skews, "output edge in normal operation")


def first_phase(edges: Mapping[str, Edges], release: float, phases: Sequence[str] = PHASES) -> tuple[int, float]:
    """Number of the first phase after a release, and its lead over the CLK1 rise of that period."""
    found = {p: t for p in phases if (t := first_after(edges[p].rises, release)) is not None}
    if not found:
        raise ClockError(f"no phase rises after the release at {release * 1e9:.1f} ns")
    first = min(found, key=found.get)
    clk1_rise = _need(first_after(edges["CLK1"].rises, found[first] - PERIOD / 4), "CLK1 rising with the first phase")
    return phases.index(first) + 1, found[first] - clk1_rise


def average_current(time: numpy.ndarray, supply: numpy.ndarray, edges: Mapping[str, Edges],
                    window: tuple[float, float], periods: int = CURRENT_PERIODS) -> float:
    """Average supply current over whole periods from the first CLK rise of a window of normal operation."""
    start = _need(first_after(edges["CLK"].rises, window[0]), "CLK rising in normal operation")
    end = start + periods * PERIOD
    if end > window[1]:
        raise ClockError("the first window of normal operation is too short for the current")
    span = (time >= start) & (time <= end)
    return float(numpy.trapezoid(supply[span], time[span]) / (time[span][-1] - time[span][0]))


def in_units(result: Mapping[str, float]) -> dict[str, float]:
    return {name: value * (1e9 if name.endswith("_ns") else 1e6 if name.endswith("_ua") else 1)
            for name, value in result.items()}


def figures(time: numpy.ndarray, waves: Mapping[str, numpy.ndarray], supply: numpy.ndarray, vdd: float,
            decision: float, resets: Sequence[tuple[float, float]] = RESETS) -> dict[str, float]:
    """Every timing figure of one run; a missing edge raises, so the run is void."""
    level = vdd / 2
    edges = {name: crossings(time, waves[name], level) for name in SIGNALS}
    windows = normal_windows(edges, resets, float(time[-1]))

    def inside(moment: float) -> bool:
        return any(start <= moment < end for start, end in windows)

    result: dict[str, float] = {"phase_dead_ns": phase_dead(edges, inside), "clock_dead_ns": clock_dead(edges, inside)}

    # DACW falls before the phase, and CLK1 rises after it
    dacw_orders, clk1_orders = [], []
    for name in PHASES:
        for fall in edges[name].falls:
            if not inside(fall):
                continue
            dacw_fall = _need(last_before(edges["DACW"].falls, fall), f"DACW falling before {name} fell")
            dacw_orders.append(fall - dacw_fall)
            clk1_orders.append(clk1_after_phase(edges, fall))
    result["dacw_phase_ns"] = _least(dacw_orders, "phase falling in normal operation")
    result["clk1_phase_ns"] = _least(clk1_orders, "phase falling in normal operation")

    # DACW after the decision, and the window it leaves
    delays, windows_left = [], []
    for rise in edges["DACW"].rises:
        if not inside(rise):
            continue
        clk1_fall = _need(last_before(edges["CLK1"].falls, rise), "CLK1 falling before DACW rose")
        delays.append(rise - clk1_fall)
        windows_left.append(_need(first_after(edges["DACW"].falls, rise), "DACW falling after it rose") - rise)
    result["dacw_delay_ns"] = _least(delays, "DACW rising in normal operation")
    result["dacw_margin_ns"] = result["dacw_delay_ns"] - (decision + DECISION_GUARD)
    result["window_ns"] = _least(windows_left, "DACW rising in normal operation")

    result["complement_skew_ns"] = skew(edges, COMPLEMENTS, inside)

    # Outputs while RST is high, the clearing time, and the first phase after each release
    highest, lowest, clears, firsts, leads = [], [], [], [], []
    rst_rises, rst_falls = edges["RST"].rises, edges["RST"].falls
    for asserted, release in resets:
        rst_up = float(time[0]) if asserted <= time[0] else _need(first_after(rst_rises, asserted - PERIOD / 4), "RST rising")
        rst_down = _need(first_after(rst_falls, release - PERIOD / 4), "RST falling")
        held = (time >= rst_up + (CLEAR_ALLOWANCE if asserted > time[0] else 0.0)) & (time <= rst_down)
        if not held.any():
            raise ClockError(f"no sample while RST is high from {rst_up * 1e9:.1f} ns")
        highest.append(max(float(waves[p][held].max()) for p in PHASES))
        lowest.append(min(float(waves[COMPLEMENTS[p]][held].min()) for p in PHASES))
        if asserted > time[0]:
            last_fall = max((last_before(edges[p].falls, rst_up + CLEAR_ALLOWANCE) or rst_up) for p in PHASES)
            clears.append(max(last_fall - rst_up, 0.0))
        number, lead = first_phase(edges, rst_down)
        firsts.append(number)
        leads.append(lead)
    result["reset_phase_v"] = max(highest)
    result["reset_complement_v"] = min(lowest)
    result["reset_complement_drop_v"] = vdd - min(lowest)
    result["reset_clear_ns"] = _most(clears, "reset asserted in normal operation")
    result["first_phase"] = next((first for first in firsts if first != 1), 1)
    result["first_clk1_ns"] = max(leads, key=abs)

    result["supply_ua"] = average_current(time, supply, edges, windows[0])
    return in_units(result)


def transition(time: numpy.ndarray, value: numpy.ndarray, moment: float, rising: bool, vdd: float,
               fractions: tuple[float, float] = (0.2, 0.8)) -> float:
    """Time from the lower to the upper fraction of VDD, or back, across the edge through moment."""
    lower, upper = (crossings(time, value, fraction * vdd) for fraction in fractions)
    pick = (lambda edges: edges.rises) if rising else (lambda edges: edges.falls)
    start = last_before(pick(lower if rising else upper), moment)
    end = first_after(pick(upper if rising else lower), moment)
    if start is None or end is None:
        raise ClockError(f"the edge at {moment * 1e9:.3f} ns does not pass both {fractions[0]:.0%} and "
                         f"{fractions[1]:.0%} of VDD")
    return end - start


def _least(values: Sequence[float], what: str) -> float:
    if not values:
        raise ClockError(f"no {what}")
    return min(values)


def _most(values: Sequence[float], what: str) -> float:
    if not values:
        raise ClockError(f"no {what}")
    return max(values)


# Deck


def reset_source(resets: Sequence[tuple[float, float | None]] = RESETS) -> str:
    """RST as a pwl source, high from each assertion to its release, or to the end where there is none."""
    points = []
    for asserted, release in resets:
        if asserted <= 0:
            points += ["0 {vdd}"]
        else:
            points += [f"{asserted:.12g} 0", f"{asserted + EDGE:.12g} {{vdd}}"]
        if release is not None:
            points += [f"{release:.12g} {{vdd}}", f"{release + EDGE:.12g} 0"]
    return f"pwl({' '.join(points)})"


def build_deck(netlist: Path, header: Path, cell: str, step: str = STEP, reltol: float = RELTOL) -> str:
    nets = [name.lower() for name in PORT_ORDER]
    lines = [f"{cell} timing", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             f".options reltol={reltol:g} trtol={TRTOL:g}", ".options klu bypass=1", "",
             "* Supply, clock and reset",
             "vpower vdd 0 {vdd}",
             f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2:.12g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.12g} {PERIOD:.12g})",
             f"vreset rst 0 {reset_source()}", "",
             f"xdut {' '.join(nets)} vdd 0 {cell}", "",
             "* Switch gate loads"]
    lines += [f"cload_{name.lower()} {name.lower()} 0 {value:g}" for name, value in LOADS.items()]
    lines += ["", "* Clock inputs of the comparator"]
    lines += [f"cload_comparator_{name.lower()} {name.lower()} 0 {value:g}" for name, value in COMPARATOR_LOADS.items()]
    columns = " ".join(f"v({name})" for name in nets)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", f"tran {step} {STOP:.12g} 0 {LARGEST_STEP}",
              f"wrdata waves.txt {columns} v(vdd) i(vpower)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waves(path: Path, vdd: float) -> tuple[numpy.ndarray, dict[str, numpy.ndarray], numpy.ndarray]:
    """Time, every port's voltage and the supply current from wrdata's single-scale table, run at vdd."""
    table = ngspice.read_table(path, width=len(PORT_ORDER) + 3)
    time = table[:, 0]

    # Refuse a run at another supply than the given one, because the reset figures are taken against it
    rail = table[:, -2]
    if numpy.abs(rail - vdd).max() > SUPPLY_TOLERANCE:
        raise SimulationError(f"waveforms {path} were run at VDD from {rail.min():.4f} to {rail.max():.4f} V, "
                              f"not at the {vdd:g} V given to the bench")
    waves = {name: table[:, index + 1] for index, name in enumerate(PORT_ORDER)}
    return time, waves, -table[:, -1]


def decisions(text: str) -> dict[str, float]:
    """Corner names and decision times in ns, as 'tt=1.147,ss_cold=1.419'."""
    found = {}
    for item in text.split(","):
        corner, _, value = item.partition("=")
        number = ngspice.spice_number(value.strip()) if value.strip() else None
        if not corner.strip() or number is None or not 0 < number < 50:
            raise ValueError(f"decision time {item!r} is not CORNER=NANOSECONDS")
        found[corner.strip()] = number * 1e-9
    return found


def row_values(values: str, row: str = DECISION_ROW, unit: str = "ns", positive: bool = True) -> dict[str, float]:
    """The figure of one row at each corner of signoff's values table, as printed, refused where it is not a finite
    number in the unit, above zero unless positive is false, or appears twice."""
    rows = list(csv.DictReader(io.StringIO(values)))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError("the values table has no row, where, value and unit columns")
    measured = {}
    for number, entry in enumerate(rows, start=2):
        if None in entry or None in entry.values():
            raise ValueError(f"line {number} of the values table does not have one field for each column")
        if entry["row"] != row:
            continue
        if entry["unit"] != unit:
            raise ValueError(f"{row} at {entry['where']} is in {entry['unit']!r}, not {unit}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ValueError(f"{row} at {entry['where']} reads {entry['value']!r}, not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise ValueError(f"{row} at {entry['where']} reads {entry['value']!r}, not a number"
                             f"{' above zero' if positive else ''}")
        if entry["where"] in measured:
            raise ValueError(f"{row} appears twice at {entry['where']}")
        measured[entry["where"]] = value
    return measured


def stale_decisions(values: str, configured: Mapping[str, float], tolerance: float = DECISION_TOLERANCE) -> list[str]:
    """Corners where the decision time given to the bench differs from the comparator row's last measured one."""
    measured = {corner: value * 1e-9 for corner, value in row_values(values).items()}
    problems = []
    for corner, given in configured.items():
        if corner not in measured:
            problems.append(f"{corner}: no {DECISION_ROW} figure in the values table")
        elif abs(given - measured[corner]) > tolerance * measured[corner]:
            problems.append(f"{corner}: the bench is given {given * 1e9:.4f} ns, and {DECISION_ROW} measured "
                            f"{measured[corner] * 1e9:.4f} ns")
    for corner in sorted(set(measured) - set(configured)):
        problems.append(f"{corner}: {DECISION_ROW} was measured there, and the bench is given no decision time")
    return problems


BENCH_INPUTS = ("netlist", "header", "folder", "corner", "vdd")


def add_bench_arguments(parser: argparse.ArgumentParser, minutes: float = MINUTES) -> None:
    """Options of a testbench command that signoff runs, each with its signoff environment variable."""
    parser.add_argument("--cell", default="clock_generator")
    parser.add_argument("--decision", required=True,
                        help="the comparator's decision time at each corner in ns, as tt=1.147,ss_cold=1.419,ff_hot=0.933")
    ngspice.add_signoff_arguments(parser, BENCH_INPUTS)
    parser.add_argument("--step", default=STEP)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--minutes", type=float, default=minutes, help=f"longest ngspice run (default {minutes:g})")


def bench_inputs(parser: argparse.ArgumentParser, arguments: argparse.Namespace) -> tuple[dict[str, str], float, float]:
    """The run's files, corner and supply, from the options or signoff's environment, and the decision time at the
    corner; anything missing or garbled stops the command through the parser."""
    given = ngspice.signoff_inputs(parser, arguments, BENCH_INPUTS)
    try:
        vdd = float(given["vdd"])
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        parser.error(f"supply {given['vdd']!r} is not a positive number of volts")
    try:
        table = decisions(arguments.decision)
    except ValueError as error:
        parser.error(str(error))
    if given["corner"] not in table:
        parser.error(f"no decision time for corner {given['corner']} in --decision")
    return given, vdd, table[given["corner"]]


def print_figures(result: Mapping[str, float]) -> None:
    for name, value in result.items():
        suffix = next((end for end in FORMATS if end and name.endswith(end)), "")
        print(f"{name} = {int(value) if not suffix else format(value, FORMATS[suffix])}")


def simulate(program: str, text: str, given: Mapping[str, str], cell: str, minutes: float,
             measure: Callable[[Path], Mapping[str, float]]) -> int:
    """Write the deck into the run folder, run ngspice on it and print the figures that measure reads from the
    folder; a failed run or measurement prints its error and gives exit status 1."""
    folder = Path(given["folder"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{program}.sp", folder / f"{program}.txt"
    deck.write_text(text)
    print(f"{program}: ngspice on {deck}", file=sys.stderr)
    try:
        ngspice.run(deck, log, f"{cell} at {given['corner']}", minutes=minutes)
        result = measure(folder)
    except SimulationError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.clock",
                                     description="Dead times, edge order, DAC window, reset state and current of the clock generator")
    add_bench_arguments(parser)
    parser.add_argument("--check-decisions", type=Path, metavar="VALUES",
                        help="only compare --decision with the comparator row in signoff's values.csv, and simulate nothing")
    arguments = parser.parse_args(argv)

    # Compare the given decision times with the comparator's measured ones
    if arguments.check_decisions:
        try:
            problems = stale_decisions(arguments.check_decisions.read_text(), decisions(arguments.decision))
        except (OSError, ValueError) as error:
            print(f"clock: error: {error}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"clock: stale decision time at {problem}", file=sys.stderr)
        if not problems:
            print(f"clock: the decision times agree with {arguments.check_decisions} within {DECISION_TOLERANCE:.0%}")
        return 1 if problems else 0

    given, vdd, decision = bench_inputs(parser, arguments)

    text = build_deck(Path(given["netlist"]), Path(given["header"]), arguments.cell, arguments.step, arguments.reltol)
    return simulate(
        "clock", text, given, arguments.cell, arguments.minutes,
        lambda folder: figures(*read_waves(folder / "waves.txt", vdd), vdd, decision))


if __name__ == "__main__":
    sys.exit(main())
