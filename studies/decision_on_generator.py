"""Comparator decision time on the extracted clock generator"""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy

from bench_runs import ROOT, BenchError, read_log, run_script, run_sim, signoff_version, source_state, write_report
from gossamer_charge.blocks.clock_generator import CONTROL_PORTS
from gossamer_charge.measure import clock, comparator, control, ngspice
from gossamer_charge.measure.ngspice import SimulationError

COMMAND = "python studies/decision_on_generator.py"
CONFIG = "signoff/modulator_sky130.toml"
LIMITS = ROOT / "signoff" / "modulator_sky130.limits.toml"
RUNS = ROOT / "build" / "studies" / "decision_on_generator"
EXTRACTED = RUNS / "extracted"
OUT = ROOT / "doc" / "results" / "decision_on_generator.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("comparator", "clock_generator")
JOBS = 2
MINUTES = 30

# The header comes from a short bench of the same configuration, so that it is signoff's own
HEADER_BENCH = "comparator_noise"
ROW = "comparator_decision"
THRESHOLD_BENCH = "comparator_threshold"
TOLERANCE = 0.02
# The row's figures on ideal 0.1 ns CLK1 and CLK2 edges, with 10 fF on Y and YB (commit 44015d6)
IDEAL_EDGES = {"tt": 1.147e-9, "ss_cold": 1.419e-9, "ff_hot": 0.933e-9}

PERIOD = clock.PERIOD
GAP = comparator.GAP
SWING = comparator.DECISION_SWING
# RST falls while CLK is high, 1.7 periods in. Two flops retime it on the next two CLK falls, and the ring clock after
# the following CLK rise releases YRST, so the comparator's Y is held low until just after 3.5 periods
RELEASE = 1.7 * PERIOD
RING_CLOCK = (math.ceil(RELEASE / PERIOD) + 1.5) * PERIOD
# Input of every decision after YRST's release; the first one is not timed
SIGNS = (-1, 1, -1, 1, -1)
SKIPPED = 1
# CLK falls at whole periods, and CLK1 follows it by about 0.5 ns
FIRST_FALL = math.ceil(RING_CLOCK / PERIOD)
STOP = (FIRST_FALL + len(SIGNS) - 1) * PERIOD + PERIOD / 2 + 1e-9
PROBE_RISE = 1
PROBE_STOP = (PROBE_RISE + 0.5) * PERIOD + 10e-9
# The input steps this long after CLK1 rises through VDD/2, and no later than LATEST_STEP
STEP_AFTER_RISE = 0.3e-9
LATEST_STEP = 1e-9
LEVEL_TOLERANCE = 1e-7
SUPPLY_TOLERANCE = 1e-3
SLEW = (0.2, 0.8)
TRAN_STEP = "50p"
RELTOL = 1e-4
COLUMNS = ("clk", "rst", "yrst", "clk1", "clk2", "y", "yb", "diff", "vdd")
# CLK1, CLK2 and YRST drive the comparator itself, so they carry only the routing
COMPARATOR_OUTPUTS = ("CLK1", "CLK2", "YRST")


class StudyError(BenchError):
    pass


# Corners and model header


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    table = tomllib.loads(Path(path).read_text())
    found = {entry["name"]: Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))
             for entry in table.get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise StudyError(f"{path} has no corner {', '.join(missing)}")
    return found


def header_lines(deck: str, corner: Corner) -> str:
    """The model lines that signoff wrote at the top of a bench deck, up to the corner's vdd."""
    lines = deck.split("\n")
    ends = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    if not ends:
        raise StudyError("the bench deck sets no vdd parameter")
    header = lines[1:ends[0] + 1]
    temperatures = [line.split()[1] for line in header if line.startswith(".temp ")]
    if len(temperatures) != 1 or not math.isclose(float(temperatures[0]), corner.temperature):
        raise StudyError(f"the header of {corner.name} sets .temp {temperatures}, not {corner.temperature:g}")
    if not math.isclose(float(lines[ends[0]].split("=", 1)[1]), corner.vdd):
        raise StudyError(f"the header of {corner.name} sets {lines[ends[0]]}, not vdd={corner.vdd:g}")
    if not any("libs.tech/combined/continuous/" in line for line in header):
        raise StudyError(f"the header of {corner.name} does not load the combined continuous model set")
    return f"* {corner.name}\n" + "\n".join(header) + "\n"


# Deck


@dataclasses.dataclass(frozen=True)
class Setup:
    """What one deck drives: the corner, the input about the threshold and the time of each input step."""

    corner: str
    vdd: float
    threshold: float
    steps: tuple[float, ...]
    stop: float
    signs: tuple[int, ...] = SIGNS
    release: float = RELEASE

    @property
    def ring_clock(self) -> float:
        """The CLK rise whose ring clock releases YRST."""
        return (math.ceil(self.release / PERIOD) + 1.5) * PERIOD

    def level(self, index: int) -> float:
        return self.threshold + self.signs[index] * SWING

    def stimulus(self) -> comparator.Stimulus:
        return comparator.Stimulus(self.level(0), tuple((at, self.level(index + 1)) for index, at in enumerate(self.steps)))

    def to_json(self) -> str:
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def read(cls, path: Path) -> "Setup":
        try:
            data = json.loads(Path(path).read_text())
            setup = cls(str(data["corner"]), float(data["vdd"]), float(data["threshold"]),
                        tuple(float(at) for at in data["steps"]), float(data["stop"]),
                        tuple(int(sign) for sign in data["signs"]), float(data["release"]))
        except FileNotFoundError:
            raise StudyError(f"run description {path} does not exist") from None
        except (ValueError, KeyError, TypeError) as error:
            raise StudyError(f"run description {path} cannot be read: {error!r}") from None
        if setup.steps and len(setup.steps) != len(setup.signs) - 1:
            raise StudyError(f"run description {path} has {len(setup.steps)} input steps for {len(setup.signs)} decisions")
        return setup


def output_loads() -> dict[str, float]:
    found = control.loads()
    for name in COMPARATOR_OUTPUTS:
        found[name] = control.WIRE
    return found


def deck(setup: Setup, header: Path, title: str) -> str:
    nets = [name.lower() for name in CONTROL_PORTS[:-2]]
    columns = " ".join(f"v({name})" for name in COLUMNS)
    lines = [title, f'.include "{Path(header).resolve()}"']
    lines += [f'.include "{(EXTRACTED / f"{cell}.spice").resolve()}"' for cell in CELLS]
    lines += [f".options reltol={RELTOL:g}", "",
              "* Supply, clock and reset",
              "vpower vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2:.12g} {clock.EDGE:g} {clock.EDGE:g} {PERIOD / 2 - clock.EDGE:.12g} {PERIOD:.12g})",
              f"vreset rst 0 pwl(0 {{vdd}} {setup.release:.12g} {{vdd}} {setup.release + clock.EDGE:.12g} 0)", "",
              "* Clock generator and switch control, with the comparator's Y and YB",
              f"xclock {' '.join(nets)} vdd 0 clock_generator", "",
              "* Switch gate loads and routing"]
    lines += [f"cload_{name.lower()} {name.lower()} 0 {value:.4g}" for name, value in output_loads().items()]
    lines += ["", "* Comparator bias and input",
              f"vcommon vcm 0 {comparator.COMMON_MODE:g}",
              f"ibias vdd ibias {comparator.BIAS_CURRENT:g}",
              f"vdiff diff 0 {setup.stimulus().pwl()}",
              "einp inp vcm diff 0 0.5",
              "einn inn vcm diff 0 -0.5", "",
              "* Comparator on the block's CLK1, CLK2 and YRST",
              "xcomparator inp inn clk1 clk2 yrst ibias y yb vdd 0 comparator",
              f"cload_y y 0 {comparator.WIRING:g}",
              f"cload_yb yb 0 {comparator.WIRING:g}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {columns}",
              f"tran {TRAN_STEP} {setup.stop:.12g} 0 {TRAN_STEP}",
              f"wrdata waves.txt {columns}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms


def read_waves(path: Path) -> tuple[numpy.ndarray, dict[str, numpy.ndarray]]:
    """Time and every saved node from a wrdata table whose first line names the columns."""
    try:
        names, table = ngspice.read_named_table(path)
    except SimulationError as error:
        raise StudyError(str(error)) from None
    wanted = ["time"] + [f"v({name})" for name in COLUMNS]
    if names != wanted:
        raise StudyError(f"waveforms {path} have the columns {' '.join(names) or 'none'}, not {' '.join(wanted)}")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}


def edge_time(time: numpy.ndarray, value: numpy.ndarray, level: float, rising: bool, after: float,
              before: float = math.inf) -> float | None:
    found = clock.crossings(time, value, level)
    moments = found.rises if rising else found.falls
    moments = moments[(moments > after) & (moments <= before)]
    return float(moments[0]) if moments.size else None


def transition(time: numpy.ndarray, value: numpy.ndarray, moment: float, rising: bool, vdd: float) -> float:
    """20 % to 80 % time of the edge through VDD/2 at moment."""
    try:
        return clock.transition(time, value, moment, rising, vdd, SLEW)
    except clock.ClockError as error:
        raise StudyError(str(error)) from None


def clk1_delay(time: numpy.ndarray, waves: dict[str, numpy.ndarray], vdd: float) -> float:
    """CLK1 rising through VDD/2 after the CLK rise that starts PROBE_RISE periods and a half in."""
    start = (PROBE_RISE + 0.5) * PERIOD
    rise = edge_time(time, waves["clk1"], vdd / 2, True, start, start + PERIOD / 4)
    if rise is None:
        raise StudyError(f"CLK1 does not rise within a quarter period of the CLK rise at {start * 1e9:.3f} ns")
    return rise - start


@dataclasses.dataclass(frozen=True)
class Decision:
    sign: int
    edge: float
    cross: float
    clk1_fall: float
    clk2_rise: float
    clk1_high: float

    @property
    def time(self) -> float:
        return self.cross - self.edge


def comparator_release(time: numpy.ndarray, waves: dict[str, numpy.ndarray], setup: Setup) -> float:
    """YRST falling through VDD/2. It must hold the comparator in its reset state from the start, fall within a
    quarter period after the CLK rise of the ring clock, and stay low to the end."""
    vdd, half = setup.vdd, setup.vdd / 2
    if numpy.abs(waves["vdd"] - vdd).max() > SUPPLY_TOLERANCE:
        raise StudyError(f"VDD runs from {waves['vdd'].min():.4f} to {waves['vdd'].max():.4f} V, not at {vdd:g} V")
    release = edge_time(time, waves["rst"], half, False, 0.0)
    if release is None or abs(release - setup.release) > PERIOD / 4:
        raise StudyError(f"RST is not released near {setup.release * 1e9:.1f} ns")

    # YRST from the start to the ring clock
    if waves["yrst"][0] < half:
        raise StudyError("YRST is low at the start, while RST is high")
    fall = edge_time(time, waves["yrst"], half, False, 0.0)
    start = setup.ring_clock
    if fall is None or not start < fall <= start + PERIOD / 4:
        found = "never" if fall is None else f"at {fall * 1e9:.3f} ns"
        raise StudyError(f"YRST falls {found}, not within a quarter period after the CLK rise at {start * 1e9:.3f} ns")
    again = edge_time(time, waves["yrst"], half, True, fall)
    if again is not None:
        raise StudyError(f"YRST rises again at {again * 1e9:.3f} ns")

    # Reset state of the comparator as YRST falls
    y, yb = (float(numpy.interp(fall, time, waves[name])) for name in ("y", "yb"))
    try:
        high = comparator.decided(y, yb, vdd, "the comparator in reset")
    except comparator.ComparatorError as error:
        raise StudyError(str(error)) from None
    if high:
        raise StudyError(f"Y is high at {fall * 1e9:.3f} ns, when YRST falls")
    return fall


def decisions(time: numpy.ndarray, waves: dict[str, numpy.ndarray], setup: Setup) -> list[Decision]:
    """Every timed decision, from CLK1 falling through VDD/2 to Y (input above the threshold) or YB rising through
    VDD/2. A missing edge, a decision on the wrong side or an input that is not where the deck put it voids the run."""
    vdd, half = setup.vdd, setup.vdd / 2
    release = comparator_release(time, waves, setup)

    # Each input step must come just after CLK1 rises
    clk1 = clock.crossings(time, waves["clk1"], half)
    for at in setup.steps:
        rise = clock.last_before(clk1.rises, at)
        if rise is None or not 0 < at - rise <= LATEST_STEP:
            raise StudyError(f"the input step at {at * 1e9:.3f} ns does not follow a CLK1 rise within "
                             f"{LATEST_STEP * 1e9:g} ns")

    falls = clk1.falls[clk1.falls > release]
    if len(falls) < len(setup.signs):
        raise StudyError(f"CLK1 falls {len(falls)} times after YRST falls, and the run needs {len(setup.signs)}")
    timed = []
    for index, (sign, edge) in enumerate(zip(setup.signs, falls)):
        label = f"decision {index - SKIPPED + 1}" if index >= SKIPPED else "the first decision after YRST falls"
        read = edge + PERIOD / 2 - GAP
        if read > time[-1]:
            raise StudyError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {label} is read at {read * 1e9:.3f} ns")
        next_rise = clock.first_after(clk1.rises, edge)
        if next_rise is not None and next_rise < read:
            raise StudyError(f"CLK1 rises again at {next_rise * 1e9:.3f} ns, before {label} is read")
        level = float(numpy.interp(edge, time, waves["diff"]))
        if abs(level - setup.level(index)) > LEVEL_TOLERANCE:
            raise StudyError(f"the input at {label} is {level * 1e3:+.6f} mV, not {setup.level(index) * 1e3:+.6f} mV")

        # Decided side at the end of the CLK2 half
        y, yb = (float(numpy.interp(read, time, waves[name])) for name in ("y", "yb"))
        try:
            high = comparator.decided(y, yb, vdd, label)
        except comparator.ComparatorError as error:
            raise StudyError(str(error)) from None
        if high != (sign > 0):
            raise StudyError(f"{label} ends {'high' if high else 'low'} on an input "
                             f"{'above' if sign > 0 else 'below'} the threshold")
        if index < SKIPPED:
            continue

        # Time the output that must rise
        output = "y" if sign > 0 else "yb"
        cross = edge_time(time, waves[output], half, True, edge, read)
        if cross is None:
            raise StudyError(f"{label}: {output.upper()} does not rise through VDD/2 between the CLK1 edge at "
                             f"{edge * 1e9:.3f} ns and {read * 1e9:.3f} ns")
        clk2 = edge_time(time, waves["clk2"], half, True, edge, read)
        if clk2 is None:
            raise StudyError(f"CLK2 does not rise after the CLK1 edge of {label}")
        clk1_rise = clock.last_before(clk1.rises, edge)
        if clk1_rise is None:
            raise StudyError(f"CLK1 does not rise before the CLK1 edge of {label}")
        timed.append(Decision(sign, edge, cross, transition(time, waves["clk1"], edge, False, vdd),
                              transition(time, waves["clk2"], clk2, True, vdd), edge - clk1_rise))
    return timed


def slowest(found: list[Decision]) -> Decision:
    if not found:
        raise StudyError("no decision to take the slowest of")
    return max(found, key=lambda decision: decision.time)


def read_run(folder: Path) -> list[Decision]:
    setup = Setup.read(Path(folder) / "setup.json")
    time_axis, waves = read_waves(Path(folder) / "waves.txt")
    return decisions(time_axis, waves, setup)


# Comparison with the row


def rows(text: str, row: str = ROW) -> dict[str, float]:
    """The row's figure at each corner of signoff's values table, in seconds."""
    try:
        return {corner: value * 1e-9 for corner, value in clock.row_values(text, row).items()}
    except ValueError as error:
        raise StudyError(str(error)) from None


def deviation(figure: float, measured: float) -> float:
    return measured / figure - 1


def agrees(figure: float, measured: float, tolerance: float = TOLERANCE) -> bool:
    return abs(deviation(figure, measured)) <= tolerance


def misses(figures: dict[str, float], measured: dict[str, float], tolerance: float = TOLERANCE) -> list[str]:
    problems = []
    for corner, figure in figures.items():
        if corner not in measured:
            problems.append(f"{corner}: the values table holds no {ROW} figure")
        elif not agrees(figure, measured[corner], tolerance):
            problems.append(f"{corner}: {ROW} reads {measured[corner] * 1e9:.4f} ns, "
                            f"{deviation(figure, measured[corner]) * 100:+.2f} % from the generator-driven "
                            f"{figure * 1e9:.4f} ns, outside {tolerance * 100:g} %")
    return problems


def thresholds_from_run(values: Path) -> dict[str, float]:
    """threshold_mv of the comparator command at each corner, from the signoff run that wrote the values table."""
    found = {}
    for corner in CORNERS:
        log = values.parent / THRESHOLD_BENCH / corner / "command.log"
        if not log.is_file():
            raise StudyError(f"{log} does not exist, so pass --thresholds")
        found[corner] = read_log(log, ["threshold_mv"])["threshold_mv"] * 1e-3
    return found


def parse_thresholds(text: str) -> dict[str, float]:
    found = {}
    for item in text.split(","):
        corner, _, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if corner.strip() not in CORNERS or not math.isfinite(number) or abs(number) > 20:
            raise StudyError(f"threshold {item!r} is not CORNER=MILLIVOLTS for one of {', '.join(CORNERS)}")
        found[corner.strip()] = number * 1e-3
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise StudyError(f"no threshold for {', '.join(missing)}")
    return found


def row_source(values: Path) -> str:
    """Where the values table came from, with the comparator command's own run line where it kept one."""
    stamp = datetime.fromtimestamp(values.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = f"{values.relative_to(ROOT) if values.is_relative_to(ROOT) else values}, written {stamp}"
    lines = []
    for corner in CORNERS:
        log = values.parent / THRESHOLD_BENCH / corner / "command.log"
        if log.is_file():
            lines += [match[1] for match in re.finditer(r"^comparator: ngspice in \S+, (.*)$", log.read_text(), re.M)]
    if lines:
        described = " and ".join(f"'{line}'" for line in sorted(set(lines)))
        text += f". Its comparator command described its runs as {described}"
    return text


# Runs


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_run(folder: Path, text: str, label: str) -> tuple[float, float]:
    """CPU and wall seconds of one ngspice run. The worker process runs one child at a time, so the change in its
    children's CPU time is this run's."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    path = folder / "deck.sp"
    path.write_text(text)
    print(f"{label}: running ngspice on {path.relative_to(ROOT)}", flush=True)
    before, started = cpu_seconds(), time.monotonic()
    try:
        ngspice.run(path, folder / "run.log", label, minutes=MINUTES)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    cpu, wall = cpu_seconds() - before, time.monotonic() - started
    print(f"{label}: finished in {wall:.0f} s, {cpu:.0f} CPU seconds", flush=True)
    return cpu, wall


def corner_folder(corner: str) -> Path:
    return RUNS / corner


def run_corner(corner: Corner, threshold: float, threshold_source: str) -> dict:
    """Header, CLK1 timing and the timed decisions of one corner, in a worker process."""
    folder = corner_folder(corner.name)
    (folder / "timing.json").unlink(missing_ok=True)

    # Write signoff's header for the corner
    out = RUNS / f"header_{corner.name}"
    run_sim(f"signoff sim {CONFIG} {HEADER_BENCH} --corner {corner.name} -j 1", out)
    bench_deck = out / "spec" / HEADER_BENCH / corner.name / "run.sp"
    userinit = out / "spice"
    if not bench_deck.is_file() or not (userinit / ".spiceinit").is_file():
        raise StudyError(f"signoff sim left no {bench_deck.relative_to(ROOT)} or .spiceinit in {userinit.relative_to(ROOT)}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_lines(bench_deck.read_text(), corner))
    # ngspice must start from signoff's own start-up file, which sets the kit's compatibility mode
    os.environ["SPICE_USERINIT_DIR"] = str(userinit)

    # Find when CLK1 rises, with a settled input
    probe = Setup(corner.name, corner.vdd, threshold, (), PROBE_STOP)
    probe_cpu, probe_wall = ngspice_run(folder / "probe", deck(probe, header, f"CLK1 timing at {corner.name}"),
                                        f"{corner.name} CLK1 timing")
    delay = clk1_delay(*read_waves(folder / "probe" / "waves.txt"), corner.vdd)
    print(f"{corner.name}: CLK1 rises {delay * 1e9:.3f} ns after CLK starts to rise", flush=True)

    # Step the input just after each CLK1 rise before a timed decision
    steps = tuple((FIRST_FALL + index) * PERIOD + PERIOD / 2 + delay + STEP_AFTER_RISE for index in range(len(SIGNS) - 1))
    setup = Setup(corner.name, corner.vdd, threshold, steps, STOP)
    run = folder / "decisions"
    run.mkdir(parents=True, exist_ok=True)
    (run / "setup.json").write_text(setup.to_json())
    cpu, wall = ngspice_run(run, deck(setup, header, f"Decision time on the clock generator at {corner.name}"),
                            f"{corner.name} decisions")
    timing = {"clk1_delay": delay, "probe_cpu": probe_cpu, "probe_wall": probe_wall, "cpu": cpu, "wall": wall,
              "threshold_source": threshold_source}
    (folder / "timing.json").write_text(json.dumps(timing, indent=1))
    return timing


def extract() -> None:
    command = ["signoff", "extract", CONFIG, *CELLS, "-j", "1", "--out", str(RUNS / "extract"), "--to", str(EXTRACTED)]
    print(f"running {' '.join(command)}", flush=True)
    for cell in CELLS:
        (EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    missing = [cell for cell in CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if done.returncode != 0 or missing:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode} and left no netlist for "
                         f"{', '.join(missing) or 'nothing'}:\n{done.stdout}{done.stderr}")


@dataclasses.dataclass
class Result:
    corner: str
    setup: Setup
    timing: dict
    decisions: list[Decision]
    comparator_release: float

    @property
    def slowest(self) -> Decision:
        return slowest(self.decisions)


def reread(corner: str) -> Result:
    """The figures of a corner from the run left in its folder, after checking that its deck is this study's."""
    folder = corner_folder(corner)
    run = folder / "decisions"
    setup = Setup.read(run / "setup.json")
    expected = deck(setup, folder / "header.spice", f"Decision time on the clock generator at {corner}")
    if not (run / "deck.sp").is_file() or (run / "deck.sp").read_text() != expected:
        raise StudyError(f"{run.relative_to(ROOT)}/deck.sp is missing or not the deck that this study writes; "
                         "run without --reuse")
    try:
        timing = json.loads((folder / "timing.json").read_text())
        for name in ("probe_cpu", "cpu", "wall", "threshold_source"):
            timing[name]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{folder.relative_to(ROOT)}/timing.json cannot be read: {error!r}") from None
    time_axis, waves = read_waves(run / "waves.txt")
    found = decisions(time_axis, waves, setup)
    return Result(corner, setup, timing, found, comparator_release(time_axis, waves, setup))


# Page


def ns(value: float) -> str:
    return f"{value * 1e9:.4f}"


def ps(value: float) -> str:
    return f"{value * 1e12:.0f}"


def listed(names: list[str]) -> str:
    return " and ".join(filter(None, [", ".join(names[:-1]), names[-1]]))


def mean(found: list[Decision], name: str) -> float:
    return float(numpy.mean([getattr(item, name) for item in found]))


def page(results: dict[str, Result], measured: dict[str, float], invocation: str, source: str, reuse: bool) -> list[str]:
    figures = {corner: result.slowest.time for corner, result in results.items()}
    problems = misses(figures, measured)
    sources = sorted({result.timing["threshold_source"] for result in results.values()})
    wire = f"{control.WIRE * 1e15:g} fF"
    band = f"{TOLERANCE * 100:g} %"
    step = ngspice.spice_number(TRAN_STEP)
    lines = [f"Made by `{invocation}` (working tree {source_state()}, {signoff_version()}).", "",
             "# Comparator decision time on the extracted clock generator", "",
             "The comparator_decision row times the comparator from the falling CLK1 edge to Y or YB rising through "
             "VDD/2. In the modulator CLK1 and CLK2 come from the clock generator, whose edges are slower than ideal "
             "ones. This study drives the extracted comparator from the extracted clock generator itself and takes "
             f"the same figure. The row must agree with it within {band} at every corner.", "",
             "## Testbench", "",
             f"The netlists are those of `signoff extract {CONFIG} {' '.join(CELLS)}`, written to "
             f"{EXTRACTED.relative_to(ROOT)}. The model header of each corner is the one that `signoff sim {CONFIG} "
             f"{HEADER_BENCH} --corner CORNER` writes (the kit's combined continuous set at the corner's temperature "
             "and supply), and ngspice starts from the start-up file of that run. One deck per corner contains:", "",
             f"- CLK at {1 / PERIOD / 1e6:g} MHz with {clock.EDGE * 1e9:g} ns edges, and RST released "
             f"{RELEASE / PERIOD:g} periods in while CLK is high",
             "- the extracted clock_generator block (clock generator and switch control) with every switch control "
             f"and complement loaded as in the control testbench (the switches' gate loads on both sides and {wire} of "
             "routing), and CLK1, CLK2 and YRST, which drive the comparator itself in place of the control "
             f"testbench's estimate of its inputs, with only the {wire} of routing",
             "- the extracted comparator with its CLK1, CLK2 and RST pins on the block's CLK1, CLK2 and YRST, and its "
             f"Y and YB on the block's Y and YB inputs, IBIAS {comparator.BIAS_CURRENT * 1e6:g} uA from VDD, a "
             f"{comparator.COMMON_MODE:g} V common mode and the differential input through E sources",
             f"- {comparator.WIRING * 1e15:g} fF on Y and YB for the wiring between the two blocks, the part of the "
             f"comparator command's {comparator.LOAD * 1e15:g} fF that is not the block's inputs", "",
             "The block retimes the release of RST with two flops on the next two falling CLK edges, and the ring "
             f"clock after the following CLK rise, {RING_CLOCK / PERIOD:g} periods in, releases YRST. Until then YRST "
             "holds the comparator's Y low and YB high. The run is void unless YRST is high from the start, falls "
             "within a quarter period after that CLK rise with Y low and YB high, and stays low to the end. CLK1 and "
             "CLK2 run throughout the reset, so the preamplifier and the latch work periodically from the start.", "",
             f"The input alternates {SWING * 1e3:g} mV either side of the comparator's periodic threshold "
             f"({' and '.join(sources)}). It steps {STEP_AFTER_RISE * 1e9:g} ns after CLK1 rises through VDD/2. "
             "A short run of the same deck up to the second CLK1 rise gives that time at each corner, and the "
             f"decision run must show every step within {LATEST_STEP * 1e9:g} ns after a CLK1 rise. The first "
             "decision after YRST falls is below the threshold, so Y and YB stay in the reset state. It is checked "
             "for its side but not timed. The four decisions after it are timed, above, below, above and below the "
             f"threshold. Each decision is read {(PERIOD / 2 - GAP) * 1e9:.2f} ns after its CLK1 edge, near the end "
             "of the CLK2 half as in the comparator command, and Y and YB must then be on the rails on the side of "
             "its input. A decision that is missing or on the wrong side voids the run.", "",
             f"The runs use a {step * 1e12:g} ps largest step, reltol {RELTOL:g} and one ngspice thread. The CLK1 fall "
             f"time and the CLK2 rise time run from {SLEW[0] * 100:g} % to {SLEW[1] * 100:g} % of VDD and are averaged "
             "over the four timed periods. They are taken on the nets that join the generator's outputs to the "
             "comparator's pins, which are one node each, because the extracted netlists hold no wiring resistance.", "",
             "## Decision times", "",
             "| corner | threshold (mV) | decision 1 (ns) | decision 2 (ns) | decision 3 (ns) | decision 4 (ns) | "
             "slowest (ns) | CLK1 fall time (ps) | CLK2 rise time (ps) | CLK1 high (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        lines.append(f"| {corner} | {result.setup.threshold * 1e3:+.6f} | "
                     + " | ".join(ns(item.time) for item in result.decisions)
                     + f" | {ns(result.slowest.time)} | {ps(mean(result.decisions, 'clk1_fall'))} | "
                       f"{ps(mean(result.decisions, 'clk2_rise'))} | {mean(result.decisions, 'clk1_high') * 1e9:.2f} |")
    ideal_slew = (SLEW[1] - SLEW[0]) * comparator.EDGE
    released = ", ".join(f"{(result.comparator_release - result.setup.ring_clock) * 1e9:.2f} ns at {corner}"
                         for corner, result in results.items())
    lines += ["", f"YRST fell through VDD/2 {released} after the CLK rise of its ring clock.", "",
              "CLK1 high is the time from CLK1 rising to the timed CLK1 edge, both through VDD/2. With ideal "
              f"{comparator.EDGE * 1e9:g} ns edges CLK1 falls in {ps(ideal_slew)} ps over the same thresholds and is "
              f"high for {PERIOD / 2 * 1e9:.2f} ns.", "",
              "## Comparison", "",
              f"The row is read from {source}. The ideal-edge figures are the comparator_decision row on ideal "
              f"{comparator.EDGE * 1e9:g} ns CLK1 and CLK2 edges, measured on commit 44015d6 with 10 fF on Y and YB, "
              "so they differ from the generator-driven figures in the load as well. The comparator command loads Y and YB with "
              f"{comparator.LOAD * 1e15:g} fF, which stands for the block's inputs (at most "
              f"{comparator.DECISION_INPUTS * 1e15:g} fF, the control_decision_load row) and the "
              f"{comparator.WIRING * 1e15:g} fF of wiring, while here they drive the block's inputs themselves.", ""]
    if measured and all(corner in measured and abs(measured[corner] - IDEAL_EDGES[corner]) <= 0.5e-12
                        for corner in results):
        lines += ["The row of that run equals the ideal-edge figures at every corner, so it comes from the command "
                  "on ideal edges, and the comparison must be repeated on a run of the changed command.", ""]
    lines += ["| corner | on the generator (ns) | row (ns) | row against generator | ideal edges (ns) | "
              "ideal edges against generator | row agrees |", "|---|---|---|---|---|---|---|"]
    for corner, figure in figures.items():
        ideal = IDEAL_EDGES[corner]
        if corner in measured:
            row_text = f"{ns(measured[corner])} | {deviation(figure, measured[corner]) * 100:+.2f} %"
            verdict = "yes" if agrees(figure, measured[corner]) else "no"
        else:
            row_text, verdict = "none | ", "no"
        lines.append(f"| {corner} | {ns(figure)} | {row_text} | {ns(ideal)} | {deviation(figure, ideal) * 100:+.2f} % | "
                     f"{verdict} |")
    ideal_deviations = [deviation(figures[corner], IDEAL_EDGES[corner]) * 100 for corner in figures]
    inside = [corner for corner in figures if agrees(figures[corner], IDEAL_EDGES[corner])]
    lines += ["", f"The ideal-edge figures lie {-max(ideal_deviations):.2f} % to {-min(ideal_deviations):.2f} % below the "
              "generator-driven ones."]
    if inside:
        lines[-1] += (f" They fall inside the {band} band at {listed(inside)}, so there the band cannot tell them "
                      "from the generator-driven figure.")
    else:
        lines[-1] += f" They fall outside the {band} band at every corner, so the band tells them apart."
    lines.append("")
    if problems:
        lines += [f"The row does not agree with the generator-driven figure within {band} at "
                  f"{listed([problem.split(':')[0] for problem in problems])}, so the study fails.", ""]
    else:
        lines += [f"The row agrees with the generator-driven figure within {band} at every corner.", ""]
    lines += ["## Run time", "",
              "| corner | CLK1 timing run (CPU s) | decision run (CPU s) | decision run (wall s) |", "|---|---|---|---|"]
    for corner, result in results.items():
        timing = result.timing
        lines.append(f"| {corner} | {timing['probe_cpu']:.0f} | {timing['cpu']:.0f} | {timing['wall']:.0f} |")
    lines.append("")
    if reuse:
        lines += [f"The figures were read again from the runs kept in {RUNS.relative_to(ROOT)}, and the times are "
                  "those of the runs that made them.", ""]
    else:
        lines += [f"Two ngspice runs went at a time. You can compare the same runs with another values table by "
                  f"`{COMMAND} --reuse VALUES`, which runs nothing.", ""]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("values", type=Path, help="signoff's values.csv with the comparator_decision row")
    parser.add_argument("--thresholds", help="periodic threshold at each corner in mV, as tt=0.412,ss_cold=0.197,"
                                             "ff_hot=0.723 (default: threshold_mv of the comparator command in the "
                                             "signoff run that wrote VALUES)")
    parser.add_argument("--reuse", action="store_true",
                        help=f"read the runs left in {RUNS.relative_to(ROOT)} instead of running signoff and ngspice")
    arguments = parser.parse_args(argv)
    values = arguments.values.resolve()
    if arguments.reuse and arguments.thresholds:
        parser.error("--reuse takes the thresholds that the earlier runs used")

    # Read the row first, so that a garbled table stops the study before any run
    try:
        measured = rows(values.read_text())
    except OSError as error:
        raise StudyError(f"values table {values} cannot be read: {error}") from None
    source = row_source(values)

    if arguments.reuse:
        results = {corner: reread(corner) for corner in CORNERS}
    else:
        if arguments.thresholds:
            thresholds = parse_thresholds(arguments.thresholds)
            threshold_source = "given on the command line"
        else:
            thresholds = thresholds_from_run(values)
            threshold_source = f"threshold_mv of the {THRESHOLD_BENCH} command in the signoff run of the values table"
        table = corners()
        extract()
        with ProcessPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run_corner, table[corner], thresholds[corner], threshold_source) for corner in CORNERS]
            try:
                for future in futures:
                    future.result()
            except BaseException:
                # Start no further corner once one has failed
                for future in futures:
                    future.cancel()
                raise
        results = {corner: reread(corner) for corner in CORNERS}

    # Print the figures and the comparison
    for corner, result in results.items():
        described = ", ".join(f"{ns(item.time)} ns" for item in result.decisions)
        print(f"{corner}: decisions 1 to {len(result.decisions)} take {described}, slowest {ns(result.slowest.time)} ns; "
              f"CLK1 fall {ps(mean(result.decisions, 'clk1_fall'))} ps, CLK2 rise "
              f"{ps(mean(result.decisions, 'clk2_rise'))} ps; CPU {result.timing['probe_cpu']:.0f} s and "
              f"{result.timing['cpu']:.0f} s")
    shown = values.relative_to(ROOT) if values.is_relative_to(ROOT) else values
    invocation = f"{COMMAND} {'--reuse ' if arguments.reuse else ''}{shown}"
    if arguments.thresholds:
        invocation += f" --thresholds {arguments.thresholds}"
    lines = page(results, measured, invocation, source, arguments.reuse)
    write_report(OUT, lines)
    problems = misses({corner: result.slowest.time for corner, result in results.items()}, measured)
    for problem in problems:
        print(f"miss: {problem}")
    if not problems:
        print(f"{ROW} agrees with the generator-driven figure within {TOLERANCE:.0%} at every corner")
    return 1 if problems else 0


if __name__ == "__main__":
    run_script(main)
