"""Clock dead time against OpenSTA"""

import argparse
import dataclasses
import math
import os
import re
import resource
import shutil
import time
from pathlib import Path

import numpy

from bench_runs import BenchError, ROOT, run_script, run_sim, signoff_version, source_state, write_report
from gossamer_charge.blocks import clock_generator, stdcell_layout
from gossamer_charge.errors import KitError, ParameterError
from gossamer_charge.measure import clock, ngspice
from gossamer_charge.measure.ngspice import SimulationError, spice_number
from gossamer_charge.netlist import joined_lines

COMMAND = "python studies/clock_liberty.py"
OUT = ROOT / "doc" / "results" / "clock_liberty.md"
CONFIG = "signoff/modulator_sky130.toml"
CORNER = "tt"
SIM = f"signoff sim {CONFIG} clock --corner {CORNER} -j 1"
RUN = ROOT / "build" / "studies" / "clock_liberty"
NETLIST = RUN / "netlists" / "clock_generator.spice"
RUN_FOLDER = RUN / "spec" / "clock" / CORNER
STAGES = RUN / "stages"
STAGE_DECK = STAGES / "stages.sp"
STAGE_WAVES = STAGES / "waves.txt"
STAGE_LOG = STAGES / "run.log"
CELL = "clock_generator"
START, END = "PHI1", "PHI2"

# Timing run on the routed block
TIMING = RUN / "sta"
TIMING_SCRIPT = Path(__file__).resolve().with_name("clock_liberty_sta.tcl")
VERILOG = ROOT / "build" / "verilog" / f"{CELL}.v"
DATABASE = ROOT / "build" / "stdcell" / CELL / "results" / f"{CELL}.odb"
RULES = Path("platforms") / "sky130hd" / "rcx_patterns.rules"
TIMING_MINUTES = 5
EDGES = {"^": "rise", "v": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}

# Agreement band, as a fraction of the measured dead time
BAND = 0.15
# The stage run repeats the bench's deck, so its dead time must match to the picosecond
REPEAT_TOLERANCE = 1e-12
# The kit's Liberty gives its slews from 20 % to 80 % of the supply, with no derate
SLEW_LEVELS = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
# Two figures of the report are rounded to 0.01 ps, so a pin's arrival may differ from the sum by this much
ROUNDING = 0.0151e-12

PIN_LINE = re.compile(r"^\s*(?:(?P<load>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                      r"(?P<arrival>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^()\s]+)\)$")
ARRIVAL_LINE = re.compile(r"^(-?\d+\.\d+)\s+data arrival time$")
HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): \S")
COLUMNS = ["Cap", "Slew", "Delay", "Time", "Description"]


class ReportError(BenchError):
    pass


# Extracted wiring of the transient


def wire_capacitance(text: str, nets: list[str]) -> dict[str, tuple[float, float]]:
    """Capacitance in farads from each net to the supplies and to other signals, from every C element on it."""
    supplies = {"vdd", "vss", "0", "gnd"}
    wanted = {net.lower(): net for net in nets}
    totals = {net: [0.0, 0.0] for net in nets}
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line {line.strip()!r} has no value")
        first, second = words[1].lower(), words[2].lower()
        value = spice_number(words[3].removeprefix("c=").removeprefix("C="))
        if value is None:
            raise ValueError(f"capacitor line {line.strip()!r} has no number for its value")
        if first == second:
            continue
        for ours, theirs in ((first, second), (second, first)):
            if ours in wanted:
                totals[wanted[ours]][0 if theirs in supplies else 1] += value
    return {net: (ground, coupling) for net, (ground, coupling) in totals.items()}


# Timing path


@dataclasses.dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    net: str


def path(record: clock_generator.ClockGenerator) -> list[Stage]:
    """Cells from PHI1 through the phi1 delay chain, phi2_clear, phi2_gate and the PHI2 driver."""
    cells = {cell.name: cell for cell in clock_generator.instances(record)}
    names = [f"phi1_delay_{index}" for index in range(1, record.dead_cells + 1)]
    names += ["phi2_clear", "phi2_gate", "phi2_true"]
    stages, net = [], START
    for name in names:
        cell = cells[name]
        *inputs, (output, output_net) = cell.pins
        pins = [pin for pin, pin_net in inputs if pin_net == net]
        if len(pins) != 1:
            raise BenchError(f"{name} ({cell.cell}) has {len(pins)} inputs on {net}, not one")
        stages.append(Stage(name, cell.cell, pins[0], output, output_net))
        net = output_net
    if net != END:
        raise BenchError(f"the path ends on {net}, not {END}")
    return stages


def side_inputs(record: clock_generator.ClockGenerator, stages: list[Stage]) -> list[tuple[str, str]]:
    """Instance and pin of every input of a path cell that the path does not pass through."""
    cells = {cell.name: cell for cell in clock_generator.instances(record)}
    return [(stage.instance, pin) for stage in stages for pin, _ in cells[stage.instance].pins[:-1]
            if pin != stage.pin]


# OpenSTA reports


@dataclasses.dataclass(frozen=True)
class PathPin:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    arrival: float
    load: float | None


def read_path(text: str, source: str) -> list[PathPin]:
    """Pins of the one unconstrained path of a report_checks report in full format, read in ps and fF."""
    pins, arrival, rules, headers, unconstrained = [], None, 0, set(), False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        where = f"{source} line {number}"
        if not stripped:
            continue
        if set(stripped) == {"-"}:
            rules += 1
            continue
        header = HEADER_LINE.match(stripped)
        if header and not rules:
            if header[1] in headers:
                raise ReportError(f"{where} repeats {header[1]}")
            headers.add(header[1])
            continue
        if stripped.split() == COLUMNS and not rules:
            continue
        if stripped == "(Path is unconstrained)" and rules == 2 and not unconstrained:
            unconstrained = True
            continue
        found = PIN_LINE.match(line)
        if found and rules == 1 and arrival is None:
            pins.append(PathPin(found["pin"], found["cell"], EDGES[found["edge"]], float(found["slew"]) * 1e-12,
                                float(found["delay"]) * 1e-12, float(found["arrival"]) * 1e-12,
                                float(found["load"]) * 1e-15 if found["load"] else None))
            continue
        found = ARRIVAL_LINE.match(stripped)
        if found and rules == 1 and arrival is None:
            arrival = float(found[1]) * 1e-12
            continue
        raise ReportError(f"{where} cannot be read: {stripped!r}")

    # Refuse a cut or inconsistent path
    missing = {"Startpoint", "Endpoint", "Path Group", "Path Type"} - headers
    if missing or not pins or arrival is None or rules != 2 or not unconstrained:
        raise ReportError(f"{source} holds no complete unconstrained path"
                          + (f" (no {', '.join(sorted(missing))})" if missing else ""))
    for before, after in zip(pins, pins[1:]):
        if abs(before.arrival + after.delay - after.arrival) > ROUNDING:
            raise ReportError(f"{source}: {after.pin} arrives at {after.arrival * 1e12:.2f} ps, not at "
                              f"{before.arrival * 1e12:.2f} + {after.delay * 1e12:.2f} ps")
    if abs(pins[-1].arrival - arrival) > ROUNDING:
        raise ReportError(f"{source} gives a data arrival time of {arrival * 1e12:.2f} ps, and its last pin "
                          f"{pins[-1].arrival * 1e12:.2f} ps")
    return pins


@dataclasses.dataclass(frozen=True)
class Timed:
    """One stage on OpenSTA's path, its delay running from its input pin to the next stage's input pin."""

    stage: Stage
    edge: str
    output_edge: str
    slew: float
    load: float
    delay: float

    @property
    def arc(self) -> str:
        return f"{self.stage.pin} {self.edge} to {self.stage.output} {self.output_edge}"


def stage_timing(pins: list[PathPin], stages: list[Stage], end: str, source: str) -> list[Timed]:
    """Delay, edges, input slew and load of every stage, from the pins of one reported path."""
    places = {pin.pin: index for index, pin in enumerate(pins)}
    inputs = [f"{stage.instance}/{stage.pin}" for stage in stages] + [end]
    missing = [name for name in inputs if name not in places]
    if missing:
        raise ReportError(f"{source} has no pin {', '.join(missing)} on its path")
    if any(places[second] <= places[first] for first, second in zip(inputs, inputs[1:])):
        raise ReportError(f"{source} passes the stage inputs in another order than {', '.join(inputs)}")
    timed = []
    for stage, name, following in zip(stages, inputs, inputs[1:]):
        entry = pins[places[name]]
        output = pins[places[name] + 1]
        if output.pin != f"{stage.instance}/{stage.output}" or output.load is None:
            raise ReportError(f"{source} follows {name} with {output.pin}, not with the output "
                              f"{stage.instance}/{stage.output} and its load")
        timed.append(Timed(stage, entry.edge, output.edge, entry.slew, output.load,
                           pins[places[following]].arrival - entry.arrival))
    return timed


def read_units(text: str, source: str) -> None:
    """Refuse reports in other units than ps and fF."""
    units = dict(line.split(maxsplit=1) for line in text.splitlines() if len(line.split()) == 2)
    if units.get("time") != "1ps" or units.get("capacitance") != "1fF":
        raise ReportError(f"{source} gives time in {units.get('time')} and capacitance in "
                          f"{units.get('capacitance')}, not in 1ps and 1fF")


def read_annotation(text: str, source: str) -> None:
    """Refuse a run in which any driver's net is not annotated in full from the SPEF."""
    counts = {}
    for line in text.splitlines():
        found = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", line.strip())
        if found:
            counts[found[2]] = int(found[1])
        elif line.strip():
            raise ReportError(f"{source} lists {line.strip()!r}")
    if counts != {"unannotated": 0, "partially unannotated": 0}:
        raise ReportError(f"{source} counts {counts or 'nothing'}, not every driver annotated")


@dataclasses.dataclass(frozen=True)
class Design:
    liberty: str
    voltage: float
    temperature: float
    instances: dict[str, str]


def read_design(text: str, source: str) -> Design:
    """Liberty conditions and routed cells, as the timing script wrote them."""
    liberty, instances = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 6 and words[0] == "liberty" and words[2] == "voltage" and words[4] == "temperature":
                liberty = (words[1], float(words[3]), float(words[5]))
                continue
        except ValueError:
            pass
        if len(words) == 3 and words[0] == "instance" and words[1] not in instances:
            instances[words[1]] = words[2]
            continue
        raise ReportError(f"{source} line {number} cannot be read: {line.strip()!r}")
    if liberty is None or not instances:
        raise ReportError(f"{source} names no Liberty library or no cells")
    return Design(*liberty, instances)


def read_wires(text: str, nets: list[str], source: str) -> dict[str, float]:
    """Wire capacitance in farads of every named net."""
    wires = {}
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) != 3 or words[0] != "wire":
                raise ValueError
            wires[words[1]] = float(words[2])
        except ValueError:
            raise ReportError(f"{source} holds {line.strip()!r}, not wire, net and capacitance") from None
    missing = [net for net in nets if not math.isfinite(wires.get(net, math.nan))]
    if missing:
        raise ReportError(f"{source} gives no wire capacitance for {', '.join(missing)}")
    return {net: wires[net] for net in nets}


def read_disabled(text: str, source: str) -> list[tuple[str, str, str, str]]:
    """Instance, input, output and reasons of every timing arc that OpenSTA leaves out."""
    arcs = []
    for line in text.splitlines():
        words = line.split(maxsplit=3)
        if len(words) != 4:
            if line.strip():
                raise ReportError(f"{source} holds {line.strip()!r}, not an instance, two pins and a reason")
            continue
        arcs.append(tuple(words))
    return arcs


def disabled_on_path(arcs: list[tuple[str, str, str, str]], stages: list[Stage]) -> list[str]:
    """Disabled arcs that the path passes through."""
    used = {(stage.instance, stage.pin, stage.output) for stage in stages}
    return [" ".join(arc) for arc in arcs if arc[:3] in used]


# OpenSTA run


def tcl_list(values: list) -> str:
    words = [str(value) for value in values]
    bad = [word for word in words if not word or re.search(r"[{}\\\s\[\]$\"]", word)]
    if bad:
        raise BenchError(f"{bad[0]!r} cannot be passed to the timing script")
    return "{" + " ".join(words) + "}"


def timing_settings(values: dict[str, list]) -> str:
    lines = [f"# {CELL}: settings of the clock path timing"]
    lines += [f"set {name} {tcl_list(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_timing(settings: dict[str, list]) -> Path:
    """Run the timing script in openroad and return the folder of its reports."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BenchError("openroad is not on PATH, so the path cannot be timed in OpenSTA")
    shutil.rmtree(TIMING, ignore_errors=True)
    TIMING.mkdir(parents=True)
    settings_file = TIMING / "settings.tcl"
    settings_file.write_text(timing_settings(settings))
    print(f"running openroad on {TIMING_SCRIPT.relative_to(ROOT)} with {settings_file.relative_to(ROOT)}", flush=True)
    started = time.monotonic()
    try:
        stdcell_layout.run_openroad(openroad, TIMING_SCRIPT, TIMING, settings_file, "CLOCK_STA_SETTINGS", TIMING_MINUTES,
                                    "the timing script", TIMING / "openroad.log", ("-no_splash", "-threads", "1"))
    except stdcell_layout.FlowError as error:
        raise BenchError(str(error)) from None
    print(f"finished in {time.monotonic() - started:.1f} s", flush=True)
    return TIMING


def read_timing(folder: Path, stages: list[Stage], nets: list[str]) -> dict:
    """Both paths and everything else that the timing script wrote, each checked."""
    def text(name: str) -> str:
        file = folder / name
        if not file.is_file():
            raise ReportError(f"the timing run wrote no {file}")
        return file.read_text()

    read_units(text("units.rpt"), "units.rpt")
    read_annotation(text("annotation.rpt"), "annotation.rpt")
    disabled = read_disabled(text("disabled.rpt"), "disabled.rpt")
    blocked = disabled_on_path(disabled, stages)
    if blocked:
        raise ReportError(f"OpenSTA leaves out arcs of the path: {'; '.join(blocked)}")
    pins = {edge: read_path(text(f"{edge}.rpt"), f"{edge}.rpt") for edge in ("fall", "rise")}
    paths = {edge: stage_timing(pins[edge], stages, END, f"{edge}.rpt") for edge in pins}
    for edge, timed in paths.items():
        if timed[0].edge != edge:
            raise ReportError(f"{edge}.rpt starts the path with a {timed[0].edge} at {START}")
    for own, swapped in zip(paths["fall"], paths["rise"]):
        if swapped.edge != OPPOSITE[own.edge] or swapped.output_edge != OPPOSITE[own.output_edge]:
            raise ReportError(f"{own.stage.instance} carries {own.arc} on one path and {swapped.arc} on the other")
    return {"paths": paths, "end_slews": {edge: pins[edge][-1].slew for edge in pins}, "disabled": disabled,
            "design": read_design(text("design.txt"), "design.txt"),
            "wires": read_wires(text("wires.txt"), nets, "wires.txt")}


# Agreement


def check(total: float, measured: float, band: float = BAND) -> list[str]:
    """Reasons the Liberty sum fails to single out the measured dead time, if any."""
    problems = []

    def inside(value: float) -> bool:
        return abs(value / measured - 1) <= band

    if not inside(total):
        problems.append(f"the Liberty sum {total * 1e9:.3f} ns is {total / measured:.3f} of the measured "
                        f"{measured * 1e9:.3f} ns, outside the band of {band * 100:.0f} %")
    for name, value in (("twice the sum", 2 * total), ("half the sum", total / 2)):
        if inside(value):
            problems.append(f"the {name} {value * 1e9:.3f} ns also lies within {band * 100:.0f} % of the measured "
                            f"{measured * 1e9:.3f} ns, so the check cannot tell it apart")
    return problems


def edge_check(name: str, measured: float, own: float, swapped: float) -> str | None:
    """Why a stage's measured delay does not single out its own edge, if it does not."""
    if abs(measured - own) < abs(measured - swapped):
        return None
    return (f"the measured delay of {name}, {measured * 1e12:.1f} ps, is no nearer its own edge's "
            f"{own * 1e12:.1f} ps than the swapped edge's {swapped * 1e12:.1f} ps")


# Measurement


def corner_conditions(header: Path) -> tuple[float, float]:
    """Supply in V and temperature in degrees C of the run's model header."""
    text = header.read_text()
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not supply or not temperature:
        raise BenchError(f"{header} sets no vdd parameter or no .temp")
    return float(supply[1]), float(temperature[1])


def normal_windows(time: numpy.ndarray, edges: dict[str, clock.Edges]) -> list[tuple[float, float]]:
    """Normal operation, as the clock bench takes it, from the first phase after each release."""
    rises = numpy.sort(numpy.concatenate([edges[phase].rises for phase in clock.PHASES]))
    windows = []
    for index, (_, release) in enumerate(clock.RESETS):
        start = clock.first_after(rises, release)
        if start is None:
            raise BenchError(f"no phase rises after the release at {release * 1e9:.1f} ns")
        end = clock.RESETS[index + 1][0] if index + 1 < len(clock.RESETS) else float(time[-1])
        windows.append((start, end))
    return windows


def slew(time: numpy.ndarray, value: numpy.ndarray, moment: float, edge: str, vdd: float,
         thresholds: tuple[float, float]) -> float:
    """Time between the lower and upper slew thresholds around one edge."""
    try:
        return clock.transition(time, value, moment, edge == "rise", vdd, thresholds)
    except clock.ClockError as error:
        raise BenchError(str(error)) from None


def measure(time: numpy.ndarray, waves: dict[str, numpy.ndarray], vdd: float,
            thresholds: dict[str, tuple[float, float]]) -> dict:
    """PHI1 falling to PHI2 rising in normal operation, with the slews of PHI1 there."""
    edges = {name: clock.crossings(time, waves[name], vdd / 2) for name in clock.PHASES}
    windows = normal_windows(time, edges)
    dead, falls, rises, ends, moments = [], [], [], [], []
    for rise in edges[END].rises:
        window = next(((start, end) for start, end in windows if start <= rise < end), None)
        if window is None:
            continue
        fall = clock.last_before(edges[START].falls, rise)
        if fall is None or fall < window[0]:
            continue

        # Keep only edges where PHI1 is the last phase to fall
        others = [clock.last_before(edges[phase].falls, rise) for phase in clock.PHASES if phase not in (START, END)]
        if any(other is not None and other > fall for other in others):
            raise BenchError(f"another phase falls after PHI1 and before PHI2 rises at {rise * 1e9:.3f} ns")
        dead.append(rise - fall)
        moments.append(rise)
        ends.append(slew(time, waves[END], rise, "rise", vdd, thresholds["rise"]))
        falls.append(slew(time, waves[START], fall, "fall", vdd, thresholds["fall"]))
        rising = clock.last_before(edges[START].rises, fall)
        if rising is not None and rising >= window[0] - clock.PERIOD:
            rises.append(slew(time, waves[START], rising, "rise", vdd, thresholds["rise"]))
    if not dead or not rises:
        raise BenchError("the waveforms hold no PHI1 fall followed by PHI2 rising in normal operation")
    return {"dead": numpy.array(dead), "fall_slew": numpy.array(falls), "rise_slew": numpy.array(rises),
            "end_slew": numpy.array(ends), "moments": numpy.array(moments), "windows": windows}


# Stage run


def column(net: str) -> str:
    """Name of a net's column in the stage waveforms, with internal nets reached through the instance."""
    return f"v({net.lower()})" if net in clock.PORT_ORDER else f"v(xdut.{net.lower()})"


def stage_deck(netlist: Path, header: Path, nets: list[str]) -> str:
    """The clock bench's deck, also saving the internal nets of the path, with the column names on top."""
    lines = clock.build_deck(netlist, header, CELL).split("\n")
    writes = [index for index, line in enumerate(lines) if line.startswith("wrdata ")]
    if len(writes) != 1 or not lines[writes[0]].endswith(" i(vpower)") or "set wr_singlescale" not in lines:
        raise BenchError("the clock bench's deck no longer has the one wrdata line ending in i(vpower) and the "
                         "single-scale setting that the stage deck extends")
    extra = [column(net) for net in nets if net not in clock.PORT_ORDER]
    lines[writes[0]] = lines[writes[0]].removesuffix(" i(vpower)") + f" {' '.join(extra)} i(vpower)"
    lines.insert(lines.index("set wr_singlescale") + 1, "set wr_vecnames")
    return "\n".join(lines)


def read_stage_waves(path: Path, nets: list[str]) -> tuple[numpy.ndarray, dict[str, numpy.ndarray]]:
    """Time and the voltage of every named net from a wrdata table whose first line names the columns."""
    try:
        names, table = ngspice.read_named_table(path, "stage waveforms")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    places = {name.lower(): index for index, name in enumerate(names)}
    missing = [net for net in nets if column(net) not in places]
    if missing:
        raise BenchError(f"stage waveforms {path} have no column {', '.join(column(net) for net in missing)}")
    return table[:, 0], {net: table[:, places[column(net)]] for net in nets}


@dataclasses.dataclass(frozen=True)
class Timing:
    stage: Stage
    edge: str
    delays: numpy.ndarray
    slews: numpy.ndarray


def stage_delays(time: numpy.ndarray, waves: dict[str, numpy.ndarray], stages: list[Stage], edges: list[str],
                 ends: numpy.ndarray, vdd: float, thresholds: dict[str, tuple[float, float]]) -> list[Timing]:
    """50 % delay and input slew of every stage, walking back from each PHI2 rise through the last edge on
    every stage input. The input of a stage must carry the edge given for it in edges."""
    inputs = [START] + [stage.net for stage in stages[:-1]]
    found = {net: clock.crossings(time, waves[net], vdd / 2) for net in inputs}
    delays = [[] for _ in stages]
    slews = [[] for _ in stages]
    for end in ends:
        moment = end
        for index in reversed(range(len(stages))):
            net, edge, stage = inputs[index], edges[index], stages[index]
            rise = clock.last_before(found[net].rises, moment)
            fall = clock.last_before(found[net].falls, moment)
            if rise is None and fall is None:
                raise BenchError(f"{net} has no edge before {stage.instance} switches at {moment * 1e9:.3f} ns")
            last, carried = max((value, name) for value, name in ((rise, "rise"), (fall, "fall")) if value is not None)
            if carried != edge:
                raise BenchError(f"{net} last has a {carried} before {stage.instance} switches at {moment * 1e9:.3f} ns, "
                                 f"not a {edge}")
            delays[index].append(moment - last)
            slews[index].append(slew(time, waves[net], last, edge, vdd, thresholds[edge]))
            moment = last
    return [Timing(stage, edge, numpy.array(delay), numpy.array(input_slews))
            for stage, edge, delay, input_slews in zip(stages, edges, delays, slews)]


def buffer_delays(time: numpy.ndarray, waves: dict[str, numpy.ndarray], stages: list[Stage], edge: str,
                  starts: list[float], vdd: float, thresholds: dict[str, tuple[float, float]]) -> list[Timing]:
    """50 % delay and input slew of a chain of buffers, following one edge forward from each start."""
    inputs = [START] + [stage.net for stage in stages[:-1]]
    found = {stage.net: clock.crossings(time, waves[stage.net], vdd / 2) for stage in stages}
    delays = [[] for _ in stages]
    slews = [[] for _ in stages]
    for start in starts:
        moment = start
        for index, stage in enumerate(stages):
            rise = clock.first_after(found[stage.net].rises, moment)
            fall = clock.first_after(found[stage.net].falls, moment)
            if rise is None and fall is None:
                raise BenchError(f"{stage.net} has no edge after {moment * 1e9:.3f} ns")
            first, carried = min((value, name) for value, name in ((rise, "rise"), (fall, "fall")) if value is not None)
            if carried != edge:
                raise BenchError(f"{stage.net} first has a {carried} after {inputs[index]} at {moment * 1e9:.3f} ns, "
                                 f"not a {edge}")
            delays[index].append(first - moment)
            slews[index].append(slew(time, waves[inputs[index]], moment, edge, vdd, thresholds[edge]))
            moment = first
    return [Timing(stage, edge, numpy.array(delay), numpy.array(input_slews))
            for stage, delay, input_slews in zip(stages, delays, slews)]


# Report


def shown(path: Path) -> Path:
    return Path(path).relative_to(ROOT)


def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def ff(value: float) -> str:
    return f"{value * 1e15:.2f}"


def spread(values: numpy.ndarray) -> str:
    return f"{values.mean() * 1e12:.1f} ps (from {values.min() * 1e12:.1f} to {values.max() * 1e12:.1f})"


@dataclasses.dataclass(frozen=True)
class Comparison:
    timing: Timing
    own: Timed
    swapped: Timed

    @property
    def delay(self) -> float:
        return float(self.timing.delays.mean())

    @property
    def problem(self) -> str | None:
        return edge_check(self.timing.stage.instance, self.delay, self.own.delay, self.swapped.delay)


def stage_lines(comparisons: list[Comparison]) -> list[str]:
    lines = ["| stage | cell | arc | input slew, measured (ps) | input slew, OpenSTA (ps) | load, OpenSTA (fF) | "
             "measured delay (ps) | own edge (ps) | swapped edge (ps) | nearer |", "|---" * 10 + "|"]
    for row in comparisons:
        lines.append(f"| {row.timing.stage.instance} | {row.timing.stage.cell} | {row.own.arc} | "
                     f"{ps(row.timing.slews.mean())} | {ps(row.own.slew)} | {ff(row.own.load)} | {ps(row.delay)} | "
                     f"{ps(row.own.delay)} | {ps(row.swapped.delay)} | "
                     f"{'swapped edge' if row.problem else 'own edge'} |")
    totals = [sum(value(row) for row in comparisons) for value in (
        lambda row: row.delay, lambda row: row.own.delay, lambda row: row.swapped.delay)]
    lines.append(f"| total | | | | | | {' | '.join(ps(total) for total in totals)} | |")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help=f"read the netlist and waveforms left in {RUN.relative_to(ROOT)} by an earlier run "
                             "instead of running signoff sim and ngspice")
    arguments = parser.parse_args(argv)
    record = clock_generator.ClockGenerator()
    stages = path(record)
    nets = [START] + [stage.net for stage in stages]
    header = RUN_FOLDER / "header.spice"

    # Run the clock bench at tt on the extracted netlist
    if arguments.reuse:
        print(f"reading the earlier run of {SIM} --out {RUN.relative_to(ROOT)}", flush=True)
    else:
        run_sim(SIM, RUN)
    for needed in (NETLIST, RUN_FOLDER / "waves.txt", header):
        if not needed.is_file():
            raise BenchError(f"{needed.relative_to(ROOT)} is missing; run without --reuse")

    # Run the same deck again, saving the internal nets of the path
    if not arguments.reuse:
        STAGES.mkdir(parents=True, exist_ok=True)
        STAGE_WAVES.unlink(missing_ok=True)
        STAGE_DECK.write_text(stage_deck(NETLIST, header, nets))
        print(f"running ngspice on {STAGE_DECK.relative_to(ROOT)}", flush=True)
        stage_started = time.monotonic()
        try:
            ngspice.run(STAGE_DECK, STAGE_LOG, str(STAGE_DECK.relative_to(ROOT)), minutes=clock.MINUTES)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        print(f"finished in {time.monotonic() - stage_started:.0f} s", flush=True)
    if not STAGE_WAVES.is_file():
        raise BenchError(f"{STAGE_WAVES.relative_to(ROOT)} is missing; run without --reuse")

    # Time the path both ways in OpenSTA on the routed block
    try:
        files = stdcell_layout.library()
        expected = stdcell_layout.read_verilog(VERILOG.read_text(), CELL).instances
    except (OSError, KitError, ParameterError) as error:
        raise BenchError(f"the timing run cannot start: {error}") from None
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set, so the sky130hd extraction rules cannot be found")
    rules = Path(os.environ["FLOW_HOME"]) / RULES
    for needed in (DATABASE, rules):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing; the routed block comes from make views")
    folder = run_timing({
        "top": [CELL], "tech_lef": [files.tech_lef], "cell_lef": [files.cell_lef], "liberty": [files.liberty],
        "database": [DATABASE], "rules": [rules], "reports": [TIMING],
        "loads": [word for port, load in clock.LOADS.items() for word in (port, f"{load * 1e15:g}")],
        "path_pins": [f"{stage.instance}/{stage.pin}" for stage in stages], "path_end": [END],
        "disabled": [word for pair in side_inputs(record, stages) for word in pair], "wires": nets})
    timing = read_timing(folder, stages, nets)
    design = timing["design"]
    routed = {name: master for name, master in design.instances.items()
              if master != stdcell_layout.TAP and master not in stdcell_layout.FILLERS}
    if routed != expected:
        changed = sorted(name for name in set(routed) | set(expected) if routed.get(name) != expected.get(name))
        raise BenchError(f"the routed block differs from {VERILOG.relative_to(ROOT)} in {', '.join(changed[:5])}; "
                         "run make views")
    own, swapped = timing["paths"]["fall"], timing["paths"]["rise"]
    total = sum(step.delay for step in own)
    swapped_total = sum(step.delay for step in swapped)
    loops = [f"{instance} {pin}" for instance, pin, _, reasons in timing["disabled"] if "loop" in reasons]

    # Check the conditions of the run against the Liberty
    vdd, temperature = corner_conditions(header)
    if not math.isclose(vdd, design.voltage, rel_tol=1e-3):
        raise BenchError(f"the run is at {vdd} V, and the Liberty at {design.voltage} V")

    # Measure the dead time and the slews of PHI1 and PHI2
    bench_time, bench_waves, _ = clock.read_waves(RUN_FOLDER / "waves.txt", vdd)
    measured = measure(bench_time, bench_waves, vdd, SLEW_LEVELS)
    dead = float(measured["dead"].mean())
    print(f"measured {len(measured['dead'])} dead times from PHI1 falling to PHI2 rising, mean {spread(measured['dead'])}",
          flush=True)
    print(f"OpenSTA path {ps(total)} ps, ratio {total / dead:.3f}; swapped edges {ps(swapped_total)} ps "
          f"({swapped_total / dead:.3f})", flush=True)

    # Measure every stage in the stage run, which must repeat the bench's dead times
    stage_time, stage_waves = read_stage_waves(STAGE_WAVES, list(dict.fromkeys(clock.PHASES + tuple(nets))))
    repeat = measure(stage_time, stage_waves, vdd, SLEW_LEVELS)
    if len(repeat["dead"]) != len(measured["dead"]) or \
            numpy.abs(repeat["dead"] - measured["dead"]).max() > REPEAT_TOLERANCE:
        raise BenchError(f"the stage run gives dead times of {spread(repeat['dead'])}, and the bench run "
                         f"{spread(measured['dead'])}, so the two decks differ")
    timings = stage_delays(stage_time, stage_waves, stages, [step.edge for step in own], repeat["moments"], vdd,
                           SLEW_LEVELS)
    walked = sum(timing.delays for timing in timings)
    if numpy.abs(walked - repeat["dead"]).max() > REPEAT_TOLERANCE:
        raise BenchError(f"the stage delays add up to {spread(walked)}, not to the dead times of "
                         f"{spread(repeat['dead'])}, so a stage input has no edge in that period")

    # Compare every stage with OpenSTA's own and swapped edges
    comparisons = [Comparison(timing, step, other) for timing, step, other in zip(timings, own, swapped)]
    for line in stage_lines(comparisons):
        print(line)
    problems = check(total, dead) + [row.problem for row in comparisons if row.problem]
    for problem in problems:
        print(f"check: {problem}", flush=True)

    # Measure the delay cells on the PHI1 rise as well
    chain = stages[:record.dead_cells]
    starts = [rise for rise in clock.crossings(stage_time, stage_waves[START], vdd / 2).rises
              if any(low <= rise < high for low, high in repeat["windows"])]
    rising = buffer_delays(stage_time, stage_waves, chain, "rise", starts, vdd, SLEW_LEVELS)

    # Compare the wiring of the two extractions
    wires = wire_capacitance(NETLIST.read_text(), nets)
    bare = [net for net in nets[1:] if not sum(wires[net])]
    if bare:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} has no capacitor on {', '.join(bare)}, so it does not "
                         "match the record's path")

    # Write the page
    margins = [abs(row.delay - row.swapped.delay) - abs(row.delay - row.own.delay) for row in comparisons]
    closest = min(range(len(comparisons)), key=lambda index: margins[index])
    nearest = comparisons[closest]
    misses = [row for row in comparisons if row.problem]
    reused = " --reuse" if arguments.reuse else ""
    lines = [f"Made by `{COMMAND}{reused}` (working tree {source_state()}, {signoff_version()}).", "",
             "# Clock generator dead time against Liberty delays", "",
             "The dead time from PHI1 falling to PHI2 rising is set by one path of the clock generator "
             f"(record defaults: {record.dead_cells} {record.delay_cell} delay cells, phase drive {record.phase_drive}). "
             "PHI1 falls, the phi1 delay chain carries the falling edge to pin A of phi2_clear, its output phi2_ok rises "
             "into pin B of phi2_gate, and the falling phi2_n drives PHI2 high through phi2_true. "
             "Pin A of phi2_gate (ring_2) has already risen with the ring before PHI1 falls, so pin B arrives last. "
             "This page compares that dead time on the extracted netlist with OpenSTA's delay of the same path on the "
             "routed block, and every stage of the path with OpenSTA's delay of its own edge and of the swapped edge.",
             "",
             "## Method", "",
             f"The dead time comes from `{SIM} --out {shown(RUN)}`, which runs the clock testbench at tt "
             f"({vdd:g} V, {temperature:g} C) on the extracted cell with the switch gate loads on the outputs "
             f"(20 fF on every phase). The netlist is signoff's extraction of build/gds/{CELL}.gds as it stood at "
             f"that run, kept in {shown(NETLIST)}. "
             "Every PHI2 rise in normal operation is taken with the PHI1 fall before it, both at VDD/2.", "",
             "The bench saves only the ports, so the study runs the bench's own deck a second time on the same netlist "
             f"and model header, with the internal nets of the path added to the saved columns ({shown(STAGE_DECK)}, "
             f"one ngspice thread). This run must give the bench's dead times to within {REPEAT_TOLERANCE * 1e12:g} ps. "
             "From each PHI2 rise it walks back through the last edge on every stage input, which must be the edge "
             "that OpenSTA gives for that input, and the stage delays must add up to that dead time. The measured delay "
             "of a stage is the mean from its input to its output at VDD/2. Slews are measured from "
             f"{SLEW_LEVELS['fall'][0] * 100:.0f} % to {SLEW_LEVELS['fall'][1] * 100:.0f} % of the supply, the "
             "levels of the kit's Liberty.", "",
             f"OpenSTA runs inside `openroad -exit -no_init -threads 1 {TIMING_SCRIPT.relative_to(ROOT)}`, with the "
             f"settings that the study writes to {shown(TIMING / 'settings.tcl')} and its reports in "
             f"{shown(TIMING)}. It reads the kit's {files.liberty.name} ({design.voltage:.2g} V, "
             f"{design.temperature:g} C) and the routed block {shown(DATABASE)} from `make views`, whose cells "
             f"must match {shown(VERILOG)} one for one. OpenRCX extracts the routed wiring with the sky130hd "
             "platform's rules ($FLOW_HOME/platforms/sky130hd/rcx_patterns.rules) and writes a SPEF, which OpenSTA "
             "reads back with every coupling capacitor counted to ground, and every driver must be annotated in full. "
             "Each output carries the testbench's load.", "",
             "The script renames every net that shares its name with an instance (phi1_delay_3, for example) "
             "until the SPEF is read back, because OpenSTA's SPEF reader takes such a net's internal nodes for pins "
             "of the instance and drops them. "
             f"OpenSTA opens the block's combinational loops itself, at {', '.join(loops) or 'no arc'}, and none of "
             "these arcs lies on the path. The side inputs of the path's own gates "
             f"({', '.join(f'{instance} {pin}' for instance, pin in side_inputs(record, stages))}) are disabled, so "
             "each output slew comes from the arc that the path passes through.", "",
             "The path is reported with `report_checks -unconstrained` through the input pin of every stage, to PHI2 "
             "rising with PHI1 falling (own edges) and to PHI2 falling with PHI1 rising (swapped edges). Each stage "
             "runs from its input pin to the input pin of the next stage, so it holds the cell arc and the wire that "
             "it drives. OpenSTA propagates its own slews from the driver of PHI1 onwards. The path sum runs from "
             "the input of phi1_delay_1 to the PHI2 port.", "",
             f"You can redo the comparison on the saved transient runs with `{COMMAND} --reuse`, which runs OpenSTA "
             "again.", "",
             "## Stages", "",
             "Measured delay of every stage against OpenSTA's delay of its own edge and of the swapped edge:", ""]
    lines += stage_lines(comparisons)
    lines += ["", f"The measured stage delays add up to {ps(sum(row.delay for row in comparisons))} ps, the dead time "
              f"of the stage run. The smallest margin is at {nearest.timing.stage.instance}, whose measured delay "
              f"lies {ps(abs(margins[closest]))} ps nearer "
              f"{'its own' if margins[closest] > 0 else 'the swapped'} edge.", "",
              "The delay cells carry the PHI1 rise as well. The table below gives both of their edges, measured the "
              "same way in the stage run from every PHI1 rise in normal operation, against OpenSTA's delays on the "
              "path of both senses.", "",
              "| stage | falling delay (ps) | ratio to OpenSTA fall | rising delay (ps) | OpenSTA rise (ps) | "
              "ratio to OpenSTA rise |", "|---|---|---|---|---|---|"]
    lines += [f"| {row.timing.stage.instance} | {ps(row.delay)} | {row.delay / row.own.delay:.3f} | "
              f"{ps(timing.delays.mean())} | {ps(step.delay)} | {timing.delays.mean() / step.delay:.3f} |"
              for row, timing, step in zip(comparisons, rising, swapped)]
    lines += ["", "## Wiring", "",
              "OpenRCX's wire capacitance of each net on the path, with every coupling capacitor counted to ground, "
              "against the capacitance of the same net in signoff's extracted netlist, split into the part to VDD "
              "and VSS and the part to other signals. Note that the extracted net also holds the wiring inside the "
              "cells on it, part of which the Liberty pin capacitance already contains.", "",
              "| net | OpenRCX (fF) | extracted, to supplies (fF) | extracted, to signals (fF) |", "|---|---|---|---|"]
    lines += [f"| {net} | {ff(timing['wires'][net])} | {ff(wires[net][0])} | {ff(wires[net][1])} |" for net in nets]
    lighter = [net for net in nets if timing["wires"][net] < sum(wires[net])]
    faster = [row for row in comparisons if row.own.slew < row.timing.slews.mean()]
    lines += ["", f"OpenRCX gives less capacitance than the extracted netlist on {len(lighter)} of these {len(nets)} "
              f"nets, and OpenSTA's input slew lies below the measured one at {len(faster)} of the "
              f"{len(comparisons)} stages. Part of the shortfall of OpenSTA's path may therefore come from the load "
              "and the slews rather than from the cells."]
    lines += ["", "## Result", "",
              "| figure | value (ps) | ratio to measured |", "|---|---|---|",
              f"| measured dead time, mean of {len(measured['dead'])} | {ps(dead)} | 1 |",
              f"| OpenSTA path, own edges | {ps(total)} | {total / dead:.3f} |",
              f"| OpenSTA path, swapped edges | {ps(swapped_total)} | {swapped_total / dead:.3f} |", "",
              f"The measured dead times are {spread(measured['dead'])}. The slews at the ends of the path are "
              f"{spread(measured['fall_slew'])} on PHI1 and {spread(measured['end_slew'])} on PHI2, against "
              "OpenSTA's as follows.", "",
              "| slew | measured (ps) | OpenSTA (ps) |", "|---|---|---|",
              f"| PHI1 falling | {ps(measured['fall_slew'].mean())} | {ps(own[0].slew)} |",
              f"| PHI2 rising | {ps(measured['end_slew'].mean())} | {ps(timing['end_slews']['fall'])} |", "",
              f"The band is {BAND * 100:.0f} % of the measured dead time, and it leaves twice the sum "
              f"({2 * total / dead:.2f}) and half the sum ({total / 2 / dead:.2f}) far outside. "
              "The study passes when OpenSTA's path lies within the band, twice and half of it do not, and every "
              "stage's measured delay lies nearer OpenSTA's delay of its own edge than that of the swapped edge. "
              "A single swapped edge anywhere on the path then shows at its own stage.", ""]
    if not problems:
        lines += ["The study passes. OpenSTA's path lies within the band, twice and half of it lie outside, and "
                  "every stage lies nearer its own edge.", ""]
    else:
        lines += ["The study fails. " + " ".join(f"{problem[0].upper()}{problem[1:]}." for problem in problems), ""]
        for row in misses:
            split = abs(row.swapped.delay - row.own.delay) / row.own.delay
            offset = row.delay / row.own.delay - 1
            lines += [f"The edge of {row.timing.stage.instance} ({row.timing.stage.cell}) cannot be told apart. "
                      f"Its two OpenSTA edges differ by {split * 100:.1f} % of its own, so the rule needs the measured "
                      f"delay within {split * 50:.1f} % of its own edge, and it measures {abs(offset) * 100:.1f} % "
                      f"{'above' if offset > 0 else 'below'} it.", ""]
        lines += ["Neither the rule nor the band was changed to make these stages pass.", ""]
        ratios = [timing.delays.mean() / step.delay for timing, step in zip(rising, swapped)]
        lines += [f"Note that the delay cells also measure {(min(ratios) - 1) * 100:.1f} % to "
                  f"{(max(ratios) - 1) * 100:.1f} % above OpenSTA's delay on the PHI1 rise, so the extracted cells "
                  "are slower than OpenSTA's figures on both edges. A stage whose two edges differ by less than about "
                  "twice that offset cannot show a swapped edge by this rule.", ""]
    if abs(swapped_total / dead - 1) <= BAND:
        gains = [other.delay - step.delay for step, other in zip(own, swapped)]
        chain_gain, gate_gain = sum(gains[:record.dead_cells]), sum(gains[record.dead_cells:])
        lines += [f"The path with every edge swapped also lies within the band, so the path sum alone cannot show a "
                  f"swapped edge. With the edges swapped the delay cells take {ps(chain_gain)} ps longer and the "
                  f"three gates {ps(-gate_gain)} ps less (nor3_1 falls much faster than it rises), so the two senses "
                  f"differ by only {ps(abs(total - swapped_total))} ps, "
                  f"{abs(total - swapped_total) / dead * 100:.1f} % of the measured value. The stage comparison above "
                  "does not rely on that sum.", ""]
    write_report(OUT, lines)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"used {sum(use.ru_utime + use.ru_stime for use in usage):.0f} s of CPU, "
          f"{usage[1].ru_utime + usage[1].ru_stime:.0f} s of it in the tools", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    run_script(main)
