"""Clock dead time against Liberty delays"""

import argparse
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy

from bench_runs import BenchError, ROOT, run_script, run_sim, signoff_version, source_state, write_report
from gossamer_charge.blocks import clock_generator
from gossamer_charge.measure import clock, ngspice
from gossamer_charge.measure.ngspice import spice_number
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
LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
START, END = "PHI1", "PHI2"

# Agreement band, as a fraction of the measured dead time. The wiring count alone moves the sum by 13 %.
BAND = 0.15
# The stage run repeats the bench's deck, so its dead time must match to the picosecond
REPEAT_TOLERANCE = 1e-12

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TOKEN = re.compile(r'\\[ \t]*\r?\n|\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)
OPPOSITE = {"rise": "fall", "fall": "rise"}


class LibertyError(ValueError):
    pass


# Liberty reading


@dataclasses.dataclass(frozen=True)
class Group:
    kind: str
    arguments: tuple[str, ...]
    attributes: dict
    groups: tuple["Group", ...]

    def children(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.arguments[:1] == (name,)))]


def tokens(text: str) -> list[str]:
    """Liberty tokens without blanks, comments or line continuations; quoted strings keep their quotes."""
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"unexpected character {text[position]!r} on line {line}")
        word = match[0]
        if not (word.isspace() or word.startswith(("/*", "\\"))):
            found.append(word)
        position = match.end()
    return found


def bare(word: str) -> str:
    return word[1:-1] if word.startswith('"') else word


def statements(words: list[str], position: int, kind: str = "", arguments: tuple = ()) -> tuple[Group, int]:
    """Attributes and groups up to the closing brace, or to the end of the words."""
    attributes, groups = {}, []
    while position < len(words) and words[position] != "}":
        name = words[position]
        following = words[position + 1] if position + 1 < len(words) else ""
        if following == ":":
            if position + 2 >= len(words):
                raise LibertyError(f"attribute {name} has no value")
            attributes[name] = bare(words[position + 2])
            position += 3
        elif following == "(":
            values, position = [], position + 2
            while position < len(words) and words[position] != ")":
                if words[position] != ",":
                    values.append(bare(words[position]))
                position += 1
            if position >= len(words):
                raise LibertyError(f"{name} ( is never closed")
            position += 1
            if position < len(words) and words[position] == "{":
                group, position = statements(words, position + 1, name, tuple(values))
                if position >= len(words):
                    raise LibertyError(f"group {name} ({', '.join(values)}) is never closed")
                groups.append(group)
                position += 1
            else:
                attributes.setdefault(name, tuple(values))
        else:
            raise LibertyError(f"{name!r} is followed by {following!r}, not by ':' or '('")
        if position < len(words) and words[position] == ";":
            position += 1
    return Group(kind, arguments, attributes, tuple(groups)), position


def numbers(values: tuple[str, ...], what: str) -> list[float]:
    try:
        return [float(item) for value in values for item in value.split(",") if item.strip()]
    except ValueError:
        raise LibertyError(f"{what} holds something that is not a number: {values!r}") from None


@dataclasses.dataclass(frozen=True)
class Table:
    """One NLDM table in seconds, over input transition in seconds and output load in farads."""

    transitions: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __call__(self, transition: float, load: float) -> float:
        """Bilinear interpolation, extrapolated linearly from the two outer points beyond the index range."""
        row, low_row, high_row = fraction(self.transitions, transition)
        column, low_column, high_column = fraction(self.loads, load)
        corners = self.values
        low = corners[low_row][low_column] + column * (corners[low_row][high_column] - corners[low_row][low_column])
        high = corners[high_row][low_column] + column * (corners[high_row][high_column] - corners[high_row][low_column])
        return low + row * (high - low)


def fraction(index: tuple[float, ...], value: float) -> tuple[float, int, int]:
    """Position of value between the two index points that bracket it, or the two outer ones."""
    if len(index) == 1:
        return 0.0, 0, 0
    upper = min(max(int(numpy.searchsorted(index, value)), 1), len(index) - 1)
    lower = upper - 1
    return (value - index[lower]) / (index[upper] - index[lower]), lower, upper


@dataclasses.dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    output: str
    sense: str
    tables: dict

    def output_edge(self, edge: str) -> str:
        if self.sense == "positive_unate":
            return edge
        if self.sense == "negative_unate":
            return OPPOSITE[edge]
        raise LibertyError(f"{self.cell} {self.related} to {self.output} is {self.sense}, so its edge is not fixed")

    def delay(self, edge: str, transition: float, load: float) -> tuple[str, float, float]:
        """Output edge, cell delay and output transition for an input edge of this arc."""
        output = self.output_edge(edge)
        return (output, self.tables[f"cell_{output}"](transition, load),
                self.tables[f"{output}_transition"](transition, load))


class Library:
    """The header and the cells of a Liberty file, each cell parsed when first asked for."""

    def __init__(self, text: str, name: str = "Liberty"):
        self.text, self.name = text, name
        first = re.search(r"^\s*cell\s*\(", text, re.M)
        words = tokens(text[:first.start() if first else len(text)])
        if len(words) < 4 or words[0] != "library" or words[1] != "(" or "{" not in words[:6]:
            raise LibertyError(f"{name} does not begin with a library group")
        opening = words.index("{")
        self.header, _ = statements(words, opening + 1, "library", tuple(bare(word) for word in words[2:opening - 1]))
        attributes = self.header.attributes
        unit = attributes.get("time_unit", "")
        if unit not in TIME_UNITS:
            raise LibertyError(f"{name} has time_unit {unit!r}, none of {', '.join(TIME_UNITS)}")
        self.time_unit = TIME_UNITS[unit]
        load_unit = attributes.get("capacitive_load_unit", ())
        if len(load_unit) != 2 or load_unit[1].lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{name} has capacitive_load_unit {load_unit!r}, not (number, ff or pf)")
        self.capacitance_unit = numbers(load_unit[:1], "capacitive_load_unit")[0] * CAPACITANCE_UNITS[load_unit[1].lower()]
        self.derate = float(attributes.get("slew_derate_from_library", 1.0))
        self.thresholds = {edge: (float(attributes.get(f"slew_lower_threshold_pct_{edge}", 20)) / 100,
                                  float(attributes.get(f"slew_upper_threshold_pct_{edge}", 80)) / 100)
                           for edge in ("rise", "fall")}
        self.voltage = float(attributes.get("nom_voltage", "nan"))
        self.temperature = float(attributes.get("nom_temperature", "nan"))
        self.templates = {group.arguments[0]: group for group in self.header.children("lu_table_template")}
        self.cells: dict[str, Group] = {}

    @classmethod
    def read(cls, path: Path) -> "Library":
        return cls(Path(path).read_text(), str(path))

    def cell(self, name: str) -> Group:
        if name not in self.cells:
            self.cells[name] = self._parse_cell(name)
        return self.cells[name]

    def _parse_cell(self, name: str) -> Group:
        match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self.text, re.M)
        if not match:
            raise LibertyError(f"{self.name} has no cell {name}")

        # Find the closing brace, passing over strings and comments
        depth, position = 1, match.end()
        for token in TOKEN.finditer(self.text, match.end()):
            word = token[0]
            depth += (word == "{") - (word == "}")
            position = token.end()
            if depth == 0:
                break
        if depth:
            raise LibertyError(f"cell {name} in {self.name} is never closed")
        words = tokens(self.text[match.start():position])
        group, end = statements(words, 0)
        if len(group.groups) != 1 or end != len(words):
            raise LibertyError(f"cell {name} in {self.name} cannot be read as one group")
        return group.groups[0]

    def pin(self, cell: str, pin: str) -> Group:
        pins = self.cell(cell).children("pin", pin)
        if len(pins) != 1:
            raise LibertyError(f"cell {cell} has {len(pins)} pins named {pin}, not one")
        return pins[0]

    def capacitance(self, cell: str, pin: str, edge: str) -> float:
        """Input capacitance of a pin in farads for a rising or falling input."""
        attributes = self.pin(cell, pin).attributes
        value = attributes.get(f"{edge}_capacitance", attributes.get("capacitance"))
        if value is None:
            raise LibertyError(f"pin {pin} of {cell} has no capacitance")
        return float(value) * self.capacitance_unit

    def arc(self, cell: str, related: str, output: str) -> Arc:
        timings = [timing for timing in self.pin(cell, output).children("timing")
                   if timing.attributes.get("related_pin") == related]
        if len(timings) != 1:
            raise LibertyError(f"cell {cell} has {len(timings)} timing arcs from {related} to {output}, not one")
        timing = timings[0]
        tables = {kind: self._table(cell, related, output, timing, kind)
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        return Arc(cell, related, output, timing.attributes.get("timing_sense", ""), tables)

    def _table(self, cell: str, related: str, output: str, timing: Group, kind: str) -> Table:
        what = f"{kind} of {cell} {related} to {output}"
        groups = timing.children(kind)
        if len(groups) != 1:
            raise LibertyError(f"{len(groups)} tables for {what}, not one")
        group = groups[0]
        template = self.templates.get(group.arguments[0] if group.arguments else "")
        if template is not None:
            variables = tuple(template.attributes.get(f"variable_{number}") for number in (1, 2))
            if variables != TABLE_VARIABLES:
                raise LibertyError(f"{what} uses template {template.arguments[0]} over {variables}, "
                                   f"not {TABLE_VARIABLES}")

        # Take the indices from the table, or else from its template
        indices = []
        for number in (1, 2):
            values = group.attributes.get(f"index_{number}") or (template.attributes.get(f"index_{number}")
                                                                  if template is not None else None)
            if not values:
                raise LibertyError(f"{what} has no index_{number}")
            indices.append(numbers(values, f"index_{number} of {what}"))
        transitions, loads = indices
        rows = [numbers((row,), f"values of {what}") for row in group.attributes.get("values", ())]
        if len(rows) != len(transitions) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"{what} holds {len(rows)} rows of {sorted({len(row) for row in rows})} values, "
                               f"not {len(transitions)} rows of {len(loads)}")
        if any(second <= first for index in indices for first, second in zip(index, index[1:])):
            raise LibertyError(f"an index of {what} does not increase")
        return Table(tuple(value * self.time_unit for value in transitions),
                     tuple(value * self.capacitance_unit for value in loads),
                     tuple(tuple(value * self.time_unit for value in row) for row in rows))


# Extracted wiring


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


def fanout(record: clock_generator.ClockGenerator, net: str) -> list[tuple[str, str, str]]:
    """Instance, cell and input pin of every cell input on a net."""
    return [(cell.name, cell.cell, pin) for cell in clock_generator.instances(record)
            for pin, pin_net in cell.pins[:-1] if pin_net == net]


@dataclasses.dataclass(frozen=True)
class Step:
    stage: Stage
    arc: str
    edge: str
    output_edge: str
    transition: float
    pins: float
    wire: float
    bench: float
    delay: float
    output_transition: float

    @property
    def load(self) -> float:
        return self.pins + self.wire + self.bench


def stage_step(library: Library, record: clock_generator.ClockGenerator, stage: Stage, edge: str, transition: float,
               wires: dict[str, tuple[float, float]], with_wires: bool = True, coupling: float = 1.0) -> Step:
    """Liberty delay of one stage for an input edge and slew. Coupling capacitance to other signals is scaled by
    coupling, 1 for quiet neighbours."""
    arc = library.arc(f"{clock_generator.LIBRARY}__{stage.cell}", stage.pin, stage.output)
    output_edge = arc.output_edge(edge)
    pins = sum(library.capacitance(f"{clock_generator.LIBRARY}__{cell}", pin, output_edge)
               for _, cell, pin in fanout(record, stage.net))
    wire = (wires[stage.net][0] + coupling * wires[stage.net][1]) if with_wires else 0.0
    bench = clock.LOADS.get(stage.net, 0.0)
    _, delay, output_transition = arc.delay(edge, transition, pins + wire + bench)
    return Step(stage, f"{stage.pin} {edge} to {stage.output} {output_edge}", edge, output_edge, transition, pins,
                wire, bench, delay, output_transition)


def propagate(library: Library, record: clock_generator.ClockGenerator, stages: list[Stage], edge: str,
              transition: float, wires: dict[str, tuple[float, float]], with_wires: bool = True,
              coupling: float = 1.0) -> list[Step]:
    """Delay of every stage for an input edge at PHI1, each stage driven by the one before."""
    steps = []
    for stage in stages:
        steps.append(stage_step(library, record, stage, edge, transition, wires, with_wires, coupling))
        edge, transition = steps[-1].output_edge, steps[-1].output_transition
    return steps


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
    lower, upper = (clock.crossings(time, value, fraction * vdd) for fraction in thresholds)
    pick = (lambda edges: edges.rises) if edge == "rise" else (lambda edges: edges.falls)
    before = clock.last_before(pick(lower if edge == "rise" else upper), moment)
    after = clock.first_after(pick(upper if edge == "rise" else lower), moment)
    if before is None or after is None:
        raise BenchError(f"no slew thresholds around the edge at {moment * 1e9:.3f} ns")
    return after - before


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
        with open(path) as file:
            names = file.readline().split()
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"stage waveforms {path} cannot be read: {error}") from None
    places = {name.lower(): index for index, name in enumerate(names)}
    missing = [net for net in nets if column(net) not in places]
    if names[:1] != ["time"] or missing:
        raise BenchError(f"stage waveforms {path} have no column {', '.join(column(net) for net in missing) or 'time'}")
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise BenchError(f"stage waveforms {path} hold {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"not {len(names)} columns and at least 100 rows")
    if not numpy.isfinite(table).all() or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError(f"stage waveforms {path} hold a value that is not a number or a time that does not advance")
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


def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def ff(value: float) -> str:
    return f"{value * 1e15:.2f}"


def table_lines(steps: list[Step]) -> list[str]:
    lines = ["| stage | cell | arc | input slew (ps) | pins (fF) | wire (fF) | bench (fF) | load (fF) | delay (ps) "
             "| output slew (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for step in steps:
        lines.append(f"| {step.stage.instance} | {step.stage.cell} | {step.arc} | {ps(step.transition)} | "
                     f"{ff(step.pins)} | {ff(step.wire)} | {ff(step.bench)} | {ff(step.load)} | {ps(step.delay)} | "
                     f"{ps(step.output_transition)} |")
    lines.append(f"| total | | | | | | | | {ps(sum(step.delay for step in steps))} | |")
    return lines


def spread(values: numpy.ndarray) -> str:
    return f"{values.mean() * 1e12:.1f} ps (from {values.min() * 1e12:.1f} to {values.max() * 1e12:.1f})"


@dataclasses.dataclass(frozen=True)
class Comparison:
    timing: Timing
    own: Step
    propagated: Step
    swapped: Step

    @property
    def delay(self) -> float:
        return float(self.timing.delays.mean())

    @property
    def problem(self) -> str | None:
        return edge_check(self.timing.stage.instance, self.delay, self.own.delay, self.swapped.delay)


def stage_lines(comparisons: list[Comparison]) -> list[str]:
    lines = ["| stage | cell | arc | input slew (ps) | measured delay (ps) | own edge (ps) | own edge, propagated slew "
             "(ps) | swapped edge (ps) | nearer |", "|---|---|---|---|---|---|---|---|---|"]
    for row in comparisons:
        lines.append(f"| {row.timing.stage.instance} | {row.timing.stage.cell} | {row.own.arc} | "
                     f"{ps(row.timing.slews.mean())} | {ps(row.delay)} | {ps(row.own.delay)} | "
                     f"{ps(row.propagated.delay)} | {ps(row.swapped.delay)} | "
                     f"{'swapped edge' if row.problem else 'own edge'} |")
    totals = [sum(value(row) for row in comparisons) for value in (
        lambda row: row.delay, lambda row: row.own.delay, lambda row: row.propagated.delay,
        lambda row: row.swapped.delay)]
    lines.append(f"| total | | | | {' | '.join(ps(total) for total in totals)} | |")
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
        started = time.monotonic()
        try:
            ngspice.run(STAGE_DECK, STAGE_LOG, str(STAGE_DECK.relative_to(ROOT)), minutes=clock.MINUTES)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        print(f"finished in {time.monotonic() - started:.0f} s", flush=True)
    if not STAGE_WAVES.is_file():
        raise BenchError(f"{STAGE_WAVES.relative_to(ROOT)} is missing; run without --reuse")

    # Read the Liberty file and check its conditions
    liberty_path = clock_generator.library_spice().parents[4] / LIBERTY
    print(f"reading {liberty_path}", flush=True)
    library = Library.read(liberty_path)
    vdd, temperature = corner_conditions(header)
    if not math.isclose(vdd, library.voltage, rel_tol=1e-3):
        raise BenchError(f"the run is at {vdd} V, and the Liberty at {library.voltage} V")

    # Measure the dead time and the slews of PHI1 and PHI2
    bench_time, bench_waves, _ = clock.read_waves(RUN_FOLDER / "waves.txt", vdd)
    measured = measure(bench_time, bench_waves, vdd, library.thresholds)
    dead = float(measured["dead"].mean())
    fall_slew = float(measured["fall_slew"].mean()) / library.derate
    rise_slew = float(measured["rise_slew"].mean()) / library.derate
    end_slew = float(measured["end_slew"].mean())
    print(f"measured {len(measured['dead'])} dead times from PHI1 falling to PHI2 rising, mean {spread(measured['dead'])}",
          flush=True)

    # Sum the path with its own edges, with the edges swapped, and with other wiring counts
    wires = wire_capacitance(NETLIST.read_text(), nets[1:])
    missing = [net for net in nets[1:] if not sum(wires[net])]
    if missing:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} has no capacitor on {', '.join(missing)}, so it does not "
                         "match the record's path")
    steps = propagate(library, record, stages, "fall", fall_slew, wires)
    swapped_steps = propagate(library, record, stages, "rise", rise_slew, wires)
    variants = {"no wiring": propagate(library, record, stages, "fall", fall_slew, wires, with_wires=False),
                "wiring to supplies only": propagate(library, record, stages, "fall", fall_slew, wires, coupling=0.0),
                "coupling to signals counted twice": propagate(library, record, stages, "fall", fall_slew, wires,
                                                               coupling=2.0)}
    total = sum(step.delay for step in steps)
    swapped = sum(step.delay for step in swapped_steps)
    sums = {name: sum(step.delay for step in variant) for name, variant in variants.items()}
    for line in table_lines(steps):
        print(line)
    print(f"Liberty sum {ps(total)} ps, measured {ps(dead)} ps, ratio {total / dead:.3f}; swapped edges {ps(swapped)} ps "
          f"({swapped / dead:.3f}), without wiring {ps(sums['no wiring'])} ps ({sums['no wiring'] / dead:.3f})",
          flush=True)

    # Measure every stage in the stage run, which must repeat the bench's dead times
    stage_time, stage_waves = read_stage_waves(STAGE_WAVES, list(dict.fromkeys(clock.PHASES + tuple(nets))))
    repeat = measure(stage_time, stage_waves, vdd, library.thresholds)
    if len(repeat["dead"]) != len(measured["dead"]) or \
            numpy.abs(repeat["dead"] - measured["dead"]).max() > REPEAT_TOLERANCE:
        raise BenchError(f"the stage run gives dead times of {spread(repeat['dead'])}, and the bench run "
                         f"{spread(measured['dead'])}, so the two decks differ")
    timings = stage_delays(stage_time, stage_waves, stages, [step.edge for step in steps], repeat["moments"], vdd,
                           library.thresholds)
    walked = sum(timing.delays for timing in timings)
    if numpy.abs(walked - repeat["dead"]).max() > REPEAT_TOLERANCE:
        raise BenchError(f"the stage delays add up to {spread(walked)}, not to the dead times of "
                         f"{spread(repeat['dead'])}, so a stage input has no edge in that period")

    # Compare every stage with its own edge and the swapped edge at the measured input slew
    comparisons = []
    for timing, propagated in zip(timings, steps):
        transition = float(timing.slews.mean()) / library.derate
        own = stage_step(library, record, timing.stage, timing.edge, transition, wires)
        other = stage_step(library, record, timing.stage, OPPOSITE[timing.edge], transition, wires)
        comparisons.append(Comparison(timing, own, propagated, other))
    for line in stage_lines(comparisons):
        print(line)
    problems = check(total, dead) + [row.problem for row in comparisons if row.problem]
    for problem in problems:
        print(f"check: {problem}", flush=True)
    # Measure the delay cells on the PHI1 rise as well, to see how far the extracted cells sit from their tables
    chain = stages[:record.dead_cells]
    starts = [rise for rise in clock.crossings(stage_time, stage_waves[START], vdd / 2).rises
              if any(low <= rise < high for low, high in repeat["windows"])]
    rising = buffer_delays(stage_time, stage_waves, chain, "rise", starts, vdd, library.thresholds)
    rising_rows = [(timing, stage_step(library, record, timing.stage, "rise",
                                       float(timing.slews.mean()) / library.derate, wires)) for timing in rising]

    own_total = sum(row.own.delay for row in comparisons)
    swapped_stage_total = sum(row.swapped.delay for row in comparisons)
    measured_total = sum(row.delay for row in comparisons)
    margins = [abs(row.delay - row.swapped.delay) - abs(row.delay - row.own.delay) for row in comparisons]
    closest = min(range(len(comparisons)), key=lambda index: margins[index])

    # Write the page
    delay_stages = record.dead_cells
    chain_gain = sum(step.delay for step in swapped_steps[:delay_stages]) - sum(step.delay for step in steps[:delay_stages])
    gate_gain = sum(step.delay for step in swapped_steps[delay_stages:]) - sum(step.delay for step in steps[delay_stages:])
    reused = " --reuse" if arguments.reuse else ""
    lines = [f"Made by `{COMMAND}{reused}` (working tree {source_state()}, {signoff_version()}).", "",
             "# Clock generator dead time against Liberty delays", "",
             "The dead time from PHI1 falling to PHI2 rising is set by one path of the clock generator "
             f"(record defaults: {record.dead_cells} {record.delay_cell} delay cells, phase drive {record.phase_drive}). "
             "PHI1 falls, the phi1 delay chain carries the falling edge to pin A of phi2_clear, its output phi2_ok rises "
             "into pin B of phi2_gate, and the falling phi2_n drives PHI2 high through phi2_true. "
             "Pin A of phi2_gate (ring_2) has already risen with the ring before PHI1 falls, so pin B arrives last. "
             "This page compares that dead time on the extracted netlist with the sum of the Liberty delays of the "
             "same cells, and every stage of the path with the Liberty delay of its own edge and of the swapped edge.",
             "",
             "## Method", "",
             f"The dead time comes from `{SIM} --out {RUN.relative_to(ROOT)}`, which runs the clock testbench at tt "
             f"({vdd:g} V, {temperature:g} C) on the extracted cell with 20 fF on every phase output. "
             f"The netlist is signoff's extraction of build/gds/clock_generator.gds as it stood at that run, kept in "
             f"{NETLIST.relative_to(ROOT)}. "
             "Every PHI2 rise in normal operation is taken with the PHI1 fall before it, both at VDD/2. "
             f"The Liberty file is {LIBERTY.name} ({library.voltage:g} V, {library.temperature:g} C). Its delays are "
             f"measured at 50 %, and its slews from {library.thresholds['fall'][0] * 100:.0f} % to "
             f"{library.thresholds['fall'][1] * 100:.0f} % with a derate of {library.derate:g}. "
             "Tables are interpolated bilinearly and extrapolated linearly beyond their indices.", "",
             "The bench saves only the ports, so the study runs the bench's own deck a second time on the same netlist "
             f"and model header, with the internal nets of the path added to the saved columns ({STAGE_DECK.relative_to(ROOT)}, "
             "one ngspice thread). This run must give the bench's dead times to within "
             f"{REPEAT_TOLERANCE * 1e12:g} ps. From each PHI2 rise it walks back through the last edge on every stage "
             "input, which must be the edge that the path carries, and the stage delays must add up to that dead time. "
             "The measured delay of a stage is the mean from its input to its output at VDD/2, and its input slew is "
             "measured on the extracted input net between the Liberty thresholds.", "",
             "Each stage is compared with two Liberty delays at its measured input slew: the arc of the edge it carries "
             "(own edge) and the same arc with the input edge swapped. The load of each net is the Liberty capacitance "
             "of every input pin on it (the rise or fall value for the edge that the net carries), the extracted "
             "capacitance of the net and, on PHI2, the testbench's 20 fF. The extracted netlist keeps the logical net "
             "names, and its wiring is a set of capacitors between net pairs with no resistors. Every capacitor with "
             "one terminal on the net is counted in full, so a coupling capacitor to another signal is counted as if "
             "that signal held still. Note that the extracted net also holds the wiring inside the cells on it, part of "
             "which the Liberty pin capacitance may already contain.", "",
             "The path sum drives the first cell with the measured PHI1 slew and every later cell with the output "
             "transition of the cell before (propagated slew), as a timing tool would.", "",
             f"You can redo the arithmetic on the saved runs with `{COMMAND} --reuse`.", "",
             "## Stages", "",
             "Measured delay of every stage against the Liberty delay of its own edge and of the swapped edge, both "
             "at the measured input slew, with the own edge at the propagated slew for comparison:", ""]
    lines += stage_lines(comparisons)
    nearest = comparisons[closest]
    lines += ["", f"The measured stage delays add up to {ps(measured_total)} ps, the dead time of the stage run. "
              f"The smallest margin is at {nearest.timing.stage.instance}, whose measured delay lies "
              f"{ps(abs(margins[closest]))} ps nearer {'its own' if margins[closest] > 0 else 'the swapped'} edge.", "",
              "The delay cells carry the PHI1 rise as well. The table below gives both of their edges, measured the "
              "same way in the stage run from every PHI1 rise in normal operation, against the Liberty delays at "
              "the measured input slews.", "",
              "| stage | falling delay (ps) | ratio to own Liberty | rising delay (ps) | input slew (ps) | "
              "Liberty rise (ps) | ratio to Liberty |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {row.timing.stage.instance} | {ps(row.delay)} | {row.delay / row.own.delay:.3f} | "
              f"{ps(timing.delays.mean())} | {ps(timing.slews.mean())} | {ps(step.delay)} | "
              f"{timing.delays.mean() / step.delay:.3f} |" for row, (timing, step) in zip(comparisons, rising_rows)]
    lines += ["", "## Path", "", "PHI1 falling to PHI2 rising, on the Liberty tables of the edges that the path carries:", ""]
    lines += table_lines(steps)
    lines += ["", "The extracted capacitance of each net is split below into the part to VDD and VSS and the part to "
              "other signals.", "", "| net | to supplies (fF) | to signals (fF) |", "|---|---|---|"]
    lines += [f"| {net} | {ff(wires[net][0])} | {ff(wires[net][1])} |" for net in nets[1:]]
    lines += ["", "The same cells with every edge swapped (PHI1 rising, driven by the measured PHI1 rise slew, to PHI2 "
              "falling):", ""]
    lines += table_lines(swapped_steps)
    lines += ["", "## Result", "",
              "| figure | value (ps) | ratio to measured |", "|---|---|---|",
              f"| measured dead time, mean of {len(measured['dead'])} | {ps(dead)} | 1 |",
              f"| Liberty sum | {ps(total)} | {total / dead:.3f} |",
              f"| Liberty sum of own edges at measured slews | {ps(own_total)} | {own_total / dead:.3f} |",
              f"| Liberty sum of swapped edges at measured slews | {ps(swapped_stage_total)} | "
              f"{swapped_stage_total / dead:.3f} |",
              f"| Liberty sum, whole path swapped | {ps(swapped)} | {swapped / dead:.3f} |"]
    lines += [f"| Liberty sum, {name} | {ps(value)} | {value / dead:.3f} |" for name, value in sums.items()]
    lines += ["", f"The measured dead times are {spread(measured['dead'])}. The PHI1 fall slews are "
              f"{spread(measured['fall_slew'])}, and the PHI1 rise slews before them {spread(measured['rise_slew'])}.", "",
              f"The band is {BAND * 100:.0f} % of the measured dead time. It covers the spread of the load model above and the "
              f"{abs(temperature - library.temperature):g} C between the corner and the Liberty, and it leaves twice "
              f"the sum ({2 * total / dead:.2f}) and half the sum ({total / 2 / dead:.2f}) far outside. "
              "The study passes when the Liberty sum lies within the band, twice the sum and half the sum do not, and "
              "every stage's measured delay lies nearer the Liberty delay of its own edge than that of the swapped edge. "
              "A single swapped edge anywhere on the path then shows at its own stage.", ""]
    if not problems:
        lines += ["The study passes. The Liberty sum lies within the band, twice and half the sum lie outside it, and "
                  "every stage lies nearer its own edge.", ""]
    else:
        lines += ["The study fails. " + " ".join(f"{problem[0].upper()}{problem[1:]}." for problem in problems), ""]
        for row in comparisons:
            if row.problem:
                split = abs(row.swapped.delay - row.own.delay) / row.own.delay
                offset = row.delay / row.own.delay - 1
                lines += [f"The edge of {row.timing.stage.instance} ({row.timing.stage.cell}) cannot be told apart "
                          f"honestly. Its two Liberty edges differ by {split * 100:.1f} % of its own, so the rule "
                          f"needs the measured delay within {split * 50:.1f} % of its own edge, and it measures "
                          f"{abs(offset) * 100:.1f} % {'above' if offset > 0 else 'below'} it.", ""]
        lines += ["Neither the rule nor the band was changed to make these stages pass.", ""]
        ratios = [timing.delays.mean() / step.delay for timing, step in rising_rows]
        lines += [f"Note that the delay cells also measure {(min(ratios) - 1) * 100:.1f} % to "
                  f"{(max(ratios) - 1) * 100:.1f} % above their Liberty delay on the PHI1 rise, so the extracted "
                  "cells are slower than their tables on both edges. A stage whose two edges differ by less than about "
                  "twice that offset cannot show a swapped edge by this rule.", ""]
    if abs(swapped / dead - 1) <= BAND:
        lines += [f"The whole-path sum with every edge swapped also lies within the band, so the path sum alone "
                  f"cannot show a swapped edge. With the edges swapped the delay cells take {ps(chain_gain)} ps longer "
                  f"and the three gates {ps(-gate_gain)} ps less (nor3_1 falls much faster than it rises), so the two "
                  f"senses differ by only {ps(abs(total - swapped))} ps, {abs(total - swapped) / dead * 100:.1f} % of "
                  "the measured value. The stage comparison above does not rely on that sum.", ""]
    lines += [f"The slew of the PHI2 rise measures {spread(measured['end_slew'])}. The output transition of "
              "phi2_true is compared with it below for both senses.", "",
              "| Liberty path | PHI2 edge | output transition (ps) | ratio to measured |", "|---|---|---|---|",
              f"| this path | rising | {ps(steps[-1].output_transition)} | "
              f"{steps[-1].output_transition * library.derate / end_slew:.2f} |",
              f"| swapped edges | falling | {ps(swapped_steps[-1].output_transition)} | "
              f"{swapped_steps[-1].output_transition * library.derate / end_slew:.2f} |", ""]
    write_report(OUT, lines)
    return 1 if problems else 0

if __name__ == "__main__":
    run_script(main)
