"""Second simulation of the comparator threshold command"""

import bisect
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bench_runs import ROOT, BenchError, read_log, run_script, run_sim, signoff_version, source_state, write_report
from gossamer_charge.blocks.clock_generator import library_spice
from gossamer_charge.measure.comparator import (BIAS_CURRENT, COMMON_MODE, DECISION_SWING, EDGE, GAP, LOAD,
                                                RAIL_FRACTION, RESET_END, clk1_rise, clk2_rise, clock_drivers,
                                                read_time)
from gossamer_charge.measure.comparator import decision_time as clk1_fall
from gossamer_charge.measure.ngspice import SimulationError
from gossamer_charge.measure.ngspice import check as check_output

CONFIG = "signoff/modulator_sky130.toml"
BENCH = "comparator_threshold"
CORNER = "tt"
COMMAND = "python studies/comparator_check.py"
RUNS = ROOT / "build" / "studies" / "comparator_check"
DECKS = Path("/tmp/comparator-check")
OUT = ROOT / "doc" / "results" / "comparator_check.md"
FIGURES = ["offset_mv", "threshold_mv", "threshold_plus_1mv_mv", "threshold_minus_1mv_mv", "memory_uv",
           "decision_positive_ns", "decision_negative_ns", "decision_ns"]
JOBS = 3

SWING = DECISION_SWING
STEP = 5e-12
DECISION_AGREEMENT_NS = 0.020
MARGIN = 3e-6
NGSPICE_MINUTES = 30


class CheckError(BenchError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    about: str
    points: tuple[tuple[float, float], ...]
    decision: int
    positive: bool


# Waveforms


def crossing(times: list[float], values: list[float], level: float, rising: bool,
             start: float = -math.inf, stop: float = math.inf) -> float:
    """First time from start to stop at which values pass level in the given direction, by linear interpolation."""
    if len(times) != len(values):
        raise CheckError(f"{len(times)} times but {len(values)} values")
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        passes = before < level <= after if rising else before > level >= after
        if not passes:
            continue
        at = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
        if at < start:
            continue
        if at > stop:
            break
        return at
    direction = "rising" if rising else "falling"
    raise CheckError(f"no {direction} crossing of {level:g} between {start:g} s and {stop:g} s")


def value_at(times: list[float], values: list[float], at: float) -> float:
    """Linear interpolation of a waveform at one time inside it."""
    if not times or not times[0] <= at <= times[-1]:
        raise CheckError(f"{at:g} s lies outside the waveform")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    fraction = (at - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def read_waveforms(path: Path) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"no waveform file {path}") from None
    if not lines:
        raise CheckError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise CheckError(f"{path} does not begin with a line of vector names after time")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CheckError(f"line {number} of {path} holds {len(words)} values, not {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"line {number} of {path} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"line {number} of {path} holds a value that is not finite")
        for name, value in zip(names, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise CheckError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise CheckError(f"the times in {path} do not increase")
    return columns


def decided(y: float, yb: float, supply: float, what: str) -> bool:
    """True for Y high. Outputs that are not complementary, each within RAIL_FRACTION of a rail, make no decision."""
    margin = RAIL_FRACTION * supply
    y_high, yb_high = y >= supply - margin, yb >= supply - margin
    y_low, yb_low = y <= margin, yb <= margin
    if y_high and yb_low:
        return True
    if y_low and yb_high:
        return False
    raise CheckError(f"{what} made no decision: Y {y:.4f} V and YB {yb:.4f} V with VDD {supply:.4f} V")


def decision_of(waves: dict[str, list[float]], k: int, what: str) -> bool:
    at = read_time(k)
    return decided(value_at(waves["time"], waves["v(y)"], at), value_at(waves["time"], waves["v(yb)"], at),
                   value_at(waves["time"], waves["v(vdd)"], at), what)


def decision_delay(waves: dict[str, list[float]], k: int) -> float:
    """From the 50 % point of the falling CLK1 edge to Y rising through VDD/2, in s."""
    half = value_at(waves["time"], waves["v(vdd)"], read_time(k)) / 2
    edge = crossing(waves["time"], waves["v(clk1)"], half, rising=False, start=clk1_fall(k) - GAP)
    rise = crossing(waves["time"], waves["v(y)"], half, rising=True, start=edge, stop=read_time(k))
    return rise - edge


# Stimuli and deck


def settled(value: float) -> tuple[tuple[float, float], ...]:
    return ((0.0, value),)


def after_history(offset: float, history: float, value: float) -> tuple[tuple[float, float], ...]:
    """Two decisions on offset + history, the input halving the history at each CLK2 rise, then one on value."""
    held, shared = offset + history, offset + history / 2
    points = [(0.0, held)]
    for at, level in ((clk2_rise(1), shared), (clk1_rise(1), held), (clk2_rise(2), shared), (clk1_rise(2), value)):
        points += [(at, points[-1][1]), (at + EDGE, level)]
    return tuple(points)


def deck(run: Run, header: Path, netlist: Path) -> str:
    pwl = " ".join(f"{at:.12g} {level:.12g}" for at, level in run.points)
    stop = read_time(run.decision) + 1e-9
    return "\n".join([
        f"Comparator check {run.name}: {run.about}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Supplies and bias",
        "vpower vdd 0 {vdd}",
        f"vcommon vcm 0 {COMMON_MODE:g}",
        f"ibias vdd ibias {BIAS_CURRENT:g}",
        "",
        "* Differential input",
        f"vdiff diff 0 pwl({pwl})",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
        "",
        *clock_drivers(library_spice()),
        "",
        "* RST released in the first CLK1 half",
        f"vreset rst 0 pwl(0 {{vdd}} {RESET_END:g} {{vdd}} {RESET_END + EDGE:g} 0)",
        "",
        "xdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator",
        f"cload y 0 {LOAD:g}",
        f"cload_bar yb 0 {LOAD:g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop:.12g} 0 {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waveforms.txt v(clk1) v(y) v(yb) v(vdd)",
        ".endc",
        ".end",
        "",
    ])


def simulate(run: Run, header: Path, netlist: Path) -> dict[str, list[float]]:
    """Run one deck in its own folder and return its waveforms."""
    folder = DECKS / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waveforms.txt").unlink(missing_ok=True)
    (folder / "check.sp").write_text(deck(run, header, netlist))
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice on {run.name} ran longer than {NGSPICE_MINUTES} minutes") from None
    log = folder / "check.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"ngspice on {run.name} exited with {done.returncode} (log {log})")

    # Refuse any ngspice error, since a run that stops early can still leave a waveform
    try:
        check_output(done.stdout + done.stderr, run.name, log)
    except SimulationError as error:
        raise CheckError(str(error)) from None
    print(f"{run.name}: ngspice took {time.monotonic() - started:.0f} s", flush=True)
    return read_waveforms(folder / "waveforms.txt")


def command_figures() -> tuple[str, dict[str, float], Path]:
    """Run the threshold command on the extracted netlist, returning its command line, figures and run folder."""
    command = f"signoff sim {CONFIG} {BENCH} --corner {CORNER} -j 1"
    out = RUNS / "command"
    run_sim(command, out)
    folder = out / "spec" / BENCH / CORNER
    figures = read_log(folder / "command.log", FIGURES)
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise CheckError(f"{command} left no {name} in {folder}")
    return command, figures, folder


def plan(figures: dict[str, float]) -> list[Run]:
    offset = figures["offset_mv"] * 1e-3
    working = figures["threshold_mv"] * 1e-3
    runs = [Run("decision", "decision 1 at the threshold in periodic operation +1 mV", settled(working + SWING), 1,
                True)]
    for sign, side in ((-1, "low"), (1, "high")):
        runs.append(Run(f"settled_{side}", f"decision 1 at the settled threshold {sign * MARGIN / 1e-6:+g} uV",
                        settled(offset + sign * MARGIN), 1, sign > 0))
    for history, name, label in ((SWING, "plus_1mv", "+1 mV"), (-SWING, "minus_1mv", "-1 mV")):
        threshold = figures[f"threshold_{name}_mv"] * 1e-3
        for sign, side in ((-1, "low"), (1, "high")):
            runs.append(Run(f"{name}_{side}", f"decision 3 after {label}, {sign * MARGIN / 1e-6:+g} uV from its "
                            "threshold", after_history(offset, history, threshold + sign * MARGIN), 3, sign > 0))
    return runs


def main() -> int:
    version = signoff_version()
    command, figures, folder = command_figures()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for name in FIGURES:
        print(f"command: {name} = {figures[name]:g}", flush=True)

    # Simulate every run of the check
    runs = plan(figures)
    print(f"running {len(runs)} decks with a {STEP / 1e-12:g} ps step in {DECKS}, {JOBS} at a time", flush=True)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        waves = dict(zip([run.name for run in runs], pool.map(lambda run: simulate(run, header, netlist), runs)))
    elapsed = time.monotonic() - started

    # Compare the decision time with decision 1 of the command's own decision run
    delay_ns = decision_delay(waves["decision"], 1) / 1e-9
    timed = read_log(folder / "decision" / "decision.log", ["edge_1", "cross_1"])
    command_ns = (timed["cross_1"] - timed["edge_1"]) / 1e-9
    difference_ps = (delay_ns - command_ns) * 1e3
    timing_met = abs(difference_ps) <= DECISION_AGREEMENT_NS * 1e3
    print(f"decision time: command {command_ns:.4f} ns, own deck {delay_ns:.4f} ns, {difference_ps:+.1f} ps, "
          f"{'met' if timing_met else 'NOT MET'}", flush=True)

    # Compare every decision with the side of the threshold it was given
    decisions = []
    for run in runs:
        positive = decision_of(waves[run.name], run.decision, run.name)
        decisions.append((run, positive))
        print(f"{run.name}: {run.points[-1][1] / 1e-3:+.6f} mV decides {'high' if positive else 'low'}, "
              f"{'high' if run.positive else 'low'} expected", flush=True)
    failed = [] if timing_met else ["decision time"]
    failed += [run.name for run, positive in decisions if positive != run.positive]

    references = {"decision": ("threshold_mv", figures["threshold_mv"]), "settled": ("offset_mv", figures["offset_mv"]),
                  "plus_1mv": ("threshold_plus_1mv_mv", figures["threshold_plus_1mv_mv"]),
                  "minus_1mv": ("threshold_minus_1mv_mv", figures["threshold_minus_1mv_mv"])}
    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             "# Second simulation of the comparator threshold command", "",
             "This check repeats figures of the comparator_threshold command on the extracted layout at tt with "
             "testbenches of its own. The command's figures come from one run of "
             f"`{command}`, whose logs and netlists are kept in {folder.relative_to(ROOT)}/. Every deck of the "
             "check includes that run's header and extracted netlist, is written by this script with the command's "
             "testbench values (the same clocks, RST, bias, input sources and 10 fF loads, taken from "
             "gossamer_charge.measure.comparator) and runs a transient with a "
             f"{STEP / 1e-12:g} ps step at ngspice's default reltol, where the command uses 50 ps at reltol 1e-4. "
             "ngspice writes CLK1, Y, YB and VDD at every "
             "time point, and the script reads the decisions and crossings from those waveforms by linear "
             f"interpolation. The {len(runs)} decks took {elapsed:.0f} s with {JOBS} ngspice processes at a time.", "",
             "## Decision time", "",
             "The decision time runs from the 50 % point of the falling CLK1 edge to Y rising through VDD/2 in "
             "the first decision after RST, with the input at the threshold in periodic operation (threshold_mv) "
             "+1 mV, as in the command's decision run. It is compared with "
             "the first of the command's four timed decisions, read from the edge_1 and cross_1 measures in its "
             "decision log, because the command prints only the slower of its two positive decisions "
             f"(decision_positive_ns = {figures['decision_positive_ns']:.4f} ns here). The two must agree within "
             f"{DECISION_AGREEMENT_NS * 1e3:g} ps.", "",
             "| decision | command (ns) | own deck (ns) | difference (ps) | met |", "|---|---|---|---|---|",
             f"| decision 1, threshold_mv +1 mV | {command_ns:.4f} | {delay_ns:.4f} | {difference_ps:+.1f} | "
             f"{'yes' if timing_met else 'no'} |", "",
             "## Thresholds and memory", "",
             "A decision is read when CLK2 falls, and Y and YB must then lie within 10 % of opposite rails. Each "
             f"threshold is checked by two decisions {MARGIN / 1e-6:g} uV either side of it, which must come "
             "out low and high. The runs after a history repeat the command's stimulus, two decisions at the "
             "settled threshold plus the history, with the input halving the history at each CLK2 rise and "
             "restoring it at the next CLK1 rise, and a third decision on the tested input.", "",
             "| run | command's figure | figure (mV) | input (mV) | expected | own deck | met |",
             "|---|---|---|---|---|---|---|"]
    for run, positive in decisions:
        name, value = references[run.name.rsplit("_", 1)[0] if run.name != "decision" else "decision"]
        lines.append(f"| {run.about} | {name} | {value:+.6f} | {run.points[-1][1] / 1e-3:+.6f} | "
                     f"{'high' if run.positive else 'low'} | {'high' if positive else 'low'} | "
                     f"{'yes' if positive == run.positive else 'no'} |")
    lines += ["", f"Failed: {', '.join(failed)}." if failed else "Every comparison is met.", ""]
    write_report(OUT, lines)
    return 1 if failed else 0


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: python studies/comparator_check.py")
    run_script(main)
