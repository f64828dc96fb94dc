"""Sampling stage settling, injection and input curve."""

from __future__ import annotations

import argparse
import csv
import dataclasses
import datetime
import io
import math
import os
import shlex
import subprocess
import sys
import time
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy

from . import ngspice
from .comparator import CLK1_HIGH
from .ngspice import SimulationError

MINUTES = 10
BENCH_INPUTS = ("netlist", "header", "folder", "corner")
EDGE = 0.2e-9
# Each control source drives its pins through this much, which keeps ngspice's time step finite at the edges; with
# a gate load of some 10 fF it adds a few ps to the 0.2 ns ramp
DRIVE_RESISTANCE = 200.0

# Operating point. The decks take VCM as the simulator's ground, so that reltol resolves microvolts on plates that
# sit near VCM, and every level in them is given from VCM.
VCM = 0.7
VREFP = 1.2
VREFN = 0.2
SWING = 0.4
HOLD_UNITS = 100
STEP = 0.5

# Windows of the events, each from the start of the closing edge
SAMPLING_WINDOW = 40.8e-9
FIRST_WINDOW = 93e-9
SECOND_WINDOW = CLK1_HIGH
ZERO_WINDOW = CLK1_HIGH
PRECHARGE_WINDOW = SAMPLING_WINDOW
BOTTOM_DELAY = 1.5e-9
# The switches stay closed this many windows in all, which gives the settled value
LATE_WINDOWS = 3
START = 1e-9

# Release order at the end of sampling
DAC_TO_INPUT = 0.5e-9
INPUT_TO_SHARE = 1e-9
CURVE_POINTS = 9
# The bottom plate comes back through the input switch after the top plate's reference charge; 20 ns leaves it
# settled even with one finger of four
CALIBRATION_SETTLE = 20e-9
# One reference in CI keeps the bench near a CPU minute per corner; --references vrefp,vrefn runs both
CURVE_REFERENCES = ("vrefp",)
REFERENCES = ("vrefp", "vrefn")

# Resolve 1e-6 of the step. Gear integration is used because trapezoidal steps can ring at that level.
OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-11 chgtol=1e-20 method=gear"
LARGEST_STEP = "0.5n"

# Reference charge pulses that measure a floating node's capacitance, each a few millivolts on its node
REFERENCE_CURRENT = {"top": 1e-6, "bot": 1e-6, "cfb": 50e-9, "ch1": 100e-6, "ch2": 100e-6, "ch2z": 100e-6}
PULSE_WIDTH = 0.9e-9
PULSE_EDGE = 0.1e-9
PULSE_LENGTH = PULSE_WIDTH + 2 * PULSE_EDGE

STAGE_CONTROLS = ("PHI", "DACH", "DACL", "FIRST", "SECOND", "BOTTOM")
FEEDBACK_CONTROLS = ("FBH", "FBL", "FBSHARE")
RESET_CONTROLS = ("HOLDRST", "ZERO")
CONTROLS = STAGE_CONTROLS + FEEDBACK_CONTROLS + RESET_CONTROLS
PLATES = ("top", "bot", "ch1", "ch2", "ch2z", "cfb")
# C_FB's top plate is inside the feedback cell
NODES = {"cfb": "xfeedback.cfb"}


class StageError(SimulationError):
    """A run or table that gives no trustworthy stage figure."""


@dataclasses.dataclass(frozen=True)
class Case:
    """One ngspice run: when each control is closed, the presets of the floating plates, the input level, what is
    measured and which values it prints."""

    name: str
    closed: Mapping[str, tuple[tuple[float, float | None], ...]]
    presets: Mapping[str, float]
    stop: float
    measures: tuple[str, ...]
    prints: tuple[str, ...]
    vin: float = 0.0
    pulses: Mapping[str, float] = dataclasses.field(default_factory=dict)


# Deck


def control_source(name: str, spans: Sequence[tuple[float, float | None]]) -> list[str]:
    """The control and its complement as pwl sources from VSS, closed over each span; a span that starts at or
    before zero is closed at the operating point."""
    points, level = [], 0
    if spans and spans[0][0] <= 0:
        level = 1
    points.append((0.0, level))
    for start, end in spans:
        if start > 0:
            points += [(start, 0), (start + EDGE, 1)]
        if end is not None:
            points += [(end, 1), (end + EDGE, 0)]
    times = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"the spans of {name} overlap or are out of order: {spans}")
    true = " ".join(f"{moment:.12g} {{{level}*vdd}}" for moment, level in points)
    complement = " ".join(f"{moment:.12g} {{{1 - level}*vdd}}" for moment, level in points)
    net = name.lower()
    lines = []
    for pin, wave in ((net, true), (f"{net}b", complement)):
        lines += [f"v{pin} {pin}_drive vss pwl({wave})", f"r{pin} {pin}_drive {pin} {DRIVE_RESISTANCE:g}"]
    return lines


def fixture(vin: float, pulses: Mapping[str, float]) -> list[str]:
    """The three extracted cells on their capacitors, with charge meters on the input, on the stage's C_H1 port and
    on the reset cell's C_H2Z port."""
    controls = " ".join(f"{name.lower()} {name.lower()}b" for name in STAGE_CONTROLS)
    feedback = " ".join(f"{name.lower()} {name.lower()}b" for name in FEEDBACK_CONTROLS)
    reset = " ".join(f"{name.lower()} {name.lower()}b" for name in RESET_CONTROLS)
    lines = ["* Supplies, references and input, all taken from VCM",
             f"vsubstrate vss 0 {-VCM:g}",
             "vpower vdd vss {vdd}",
             f"vreference_p vrefp 0 {VREFP - VCM:g}",
             f"vreference_n vrefn 0 {VREFN - VCM:g}",
             f"vinput vin_source 0 {vin:.9g}", "",
             "* Charge meters: each sense current is integrated on 1 pF, so 1 V reads 1 pC",
             "vsense_input vin_source vin 0",
             "vsense_ch1 ch1 ch1_array 0",
             "vsense_ch2z ch2z ch2z_array 0"]
    for meter, sense in (("input", "vsense_input"), ("ch1", "vsense_ch1"), ("ch2z", "vsense_ch2z")):
        lines += [f"fmeter_{meter} 0 q_{meter} {sense} 1", f"cmeter_{meter} q_{meter} 0 1p",
                  f"rmeter_{meter} q_{meter} 0 1e15"]
    lines += ["", "* Cells",
              f"xstage top bot vin vrefp vrefn 0 ch1 ch2 {controls} vdd vss sampling_stage",
              f"xfeedback ch2 vrefp vrefn 0 {feedback} vdd vss feedback_cell",
              f"xreset ch1_array ch2 ch2z 0 {reset} vdd vss reset_cell", "",
              "* C_S and the hold capacitors, one unit each instance",
              "xsample top bot mim_w10_l10"]
    for plate, net in (("h1", "ch1_array"), ("h2", "ch2"), ("h2z", "ch2z_array")):
        lines += [f"xhold_{plate}_{index} {net} 0 mim_w10_l10" for index in range(1, HOLD_UNITS + 1)]
    if pulses:
        lines += ["", "* Reference charges"]
        for node, moment in pulses.items():
            lines.append(f"ireference_{node} 0 {NODES.get(node, node)} pulse(0 {REFERENCE_CURRENT[node]:g} "
                         f"{moment:.12g} {PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_WIDTH:g} 1)")
    return lines


def reference_charge(node: str) -> float:
    return REFERENCE_CURRENT[node] * (PULSE_WIDTH + PULSE_EDGE)


def build_deck(case: Case, netlist: Path, header: Path) -> str:
    lines = [f"sampling stage: {case.name}", f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"', OPTIONS, ""]
    lines += fixture(case.vin, case.pulses)
    lines += ["", "* Controls"]
    for name in CONTROLS:
        lines += control_source(name, case.closed.get(name, ()))
    # Preset the floating plates and the meters; the transient runs without uic, so its operating point holds them
    presets = {NODES.get(node, node): value for node, value in case.presets.items()}
    presets |= {"q_input": 0.0, "q_ch1": 0.0, "q_ch2z": 0.0}
    lines += ["", ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in presets.items())]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12",
              f"tran 10p {case.stop:.12g} 0 {LARGEST_STEP}", *case.measures]
    lines += [f"print {name}" for name in case.prints]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _find(name: str, vector: str, moment: float) -> str:
    return f"meas tran {name} find {vector} at={moment:.12g}"


def _node(plate: str) -> str:
    return f"v({NODES.get(plate, plate)})"


# Settling


@dataclasses.dataclass(frozen=True)
class Event:
    """A settling event: its paths, each the pair of nodes across a switch or a share path, the first the one that
    the preset steps."""

    name: str
    paths: tuple[tuple[str, str], ...]
    window: float


def settling_case(name: str, event: Event, closed: Mapping[str, tuple[tuple[float, float | None], ...]],
                  presets: Mapping[str, float], vin: float = 0.0) -> Case:
    """Each path's difference at the start and at the end of the window, both from its value at the end of the run
    (the settled value), and that value itself."""
    end = START + event.window
    stop = START + LATE_WINDOWS * event.window
    measures, prints = [], []
    for index, (first, second) in enumerate(event.paths):
        difference = f"{_node(first)}-{_node(second)}" if second != "0" else _node(first)
        # Take the settled value off the whole vector, because meas keeps seven digits of what it finds
        measures += [f"let path{index} = {difference}",
                     f"let {name}_path{index}_late = path{index}[length(path{index})-1]",
                     f"let settled{index} = path{index} - {name}_path{index}_late"]
        for when, moment in (("start", START / 2), ("end", end)):
            value = f"{name}_path{index}_{when}"
            measures += [_find(f"m_{value}", f"settled{index}", moment), f"let {value} = m_{value}"]
        prints += [f"{name}_path{index}_{when}" for when in ("start", "end", "late")]
    return Case(name, closed, presets, stop, tuple(measures), tuple(prints), vin)


def settling_cases() -> list[tuple[Event, Case]]:
    never = None
    found = []

    # Sampling: the input switch holds the bottom plate at VIN from the operating point, and the DAC switch steps the
    # top plate from VCM to its reference
    for reference in ("vrefp", "vrefn"):
        for sign, label in ((-1, "low"), (1, "high")):
            event = Event("sampling", (("top", "bot"),), SAMPLING_WINDOW)
            control = "DACH" if reference == "vrefp" else "DACL"
            name = f"sampling_{reference}_{label}"
            closed = {"PHI": ((0.0, never),), control: ((START, never),)}
            found.append((event, settling_case(name, event, closed, {"top": 0.0}, vin=sign * SWING)))

    # First share, with the bottom plate taken to VCM after the path closes
    event = Event("first", (("top", "ch1"), ("bot", "0")), FIRST_WINDOW)
    closed = {"FIRST": ((START, never),), "BOTTOM": ((START + BOTTOM_DELAY, never),)}
    found.append((event, settling_case("first", event, closed, {"top": STEP, "ch1": 0.0, "bot": 0.0})))

    # Second share with the feedback share, C_FB precharged to VREFN
    event = Event("second", (("top", "ch2"), ("cfb", "ch2"), ("bot", "0")), SECOND_WINDOW)
    closed = {"SECOND": ((START, never),), "FBSHARE": ((START, never),), "BOTTOM": ((START + BOTTOM_DELAY, never),)}
    found.append((event, settling_case("second", event, closed, {"top": STEP, "ch2": 0.0, "cfb": -STEP, "bot": 0.0})))

    # Feedback precharge from VCM to each reference
    for control, reference in (("FBH", "vrefp"), ("FBL", "vrefn")):
        event = Event("precharge", ((reference, "cfb"),), PRECHARGE_WINDOW)
        case = settling_case(f"precharge_{reference}", event, {control: ((START, never),)}, {"cfb": 0.0})
        found.append((event, case))

    # Zeroing, C_H2 and C_H2Z half a step either side of VCM, with the switch's resistance and the two capacitors
    # for the hand check of its residual
    event = Event("zero", (("ch2", "ch2z"),), ZERO_WINDOW)
    case = settling_case("zero", event, {"ZERO": ((START, never),)}, {"ch2": STEP / 2, "ch2z": -STEP / 2})
    probe = START + ZERO_WINDOW / 4
    extra = [_find("m_zero_difference", "path0", probe), _find("m_zero_current", "i(vsense_ch2z)", probe),
             "let zero_ron_ohm = m_zero_difference / m_zero_current",
             _find("m_zero_charge", "v(q_ch2z)", START + event.window),
             _find("m_zero_ch2_end", "v(ch2)", START + event.window),
             _find("m_zero_ch2z_end", "v(ch2z)", START + event.window),
             f"let zero_ch2_ff = m_zero_charge * 1e3 / ({STEP / 2:g} - m_zero_ch2_end)",
             f"let zero_ch2z_ff = m_zero_charge * 1e3 / (m_zero_ch2z_end + {STEP / 2:g})"]
    found.append((event, dataclasses.replace(case, measures=case.measures + tuple(extra),
                                             prints=case.prints + ("zero_ron_ohm", "zero_ch2_ff", "zero_ch2z_ff"))))
    return [(event, _with_floating(case)) for event, case in found]


# Plates that a closed control joins to a driven net or to another plate
DRIVES = {"PHI": {"bot"}, "DACH": {"top"}, "DACL": {"top"}, "FIRST": {"top", "ch1"}, "SECOND": {"top", "ch2"},
          "BOTTOM": {"bot"}, "FBH": {"cfb"}, "FBL": {"cfb"}, "FBSHARE": {"cfb", "ch2"},
          "HOLDRST": {"ch1", "ch2", "ch2z"}, "ZERO": {"ch2", "ch2z"}}


def _with_floating(case: Case) -> Case:
    """Preset every plate that nothing drives at the operating point to VCM, so none starts at gmin's whim."""
    driven = set()
    for name, spans in case.closed.items():
        if spans and spans[0][0] <= 0:
            driven |= DRIVES[name]
    presets = dict(case.presets)
    for plate in PLATES:
        if plate not in presets and plate not in driven:
            presets[plate] = 0.0
    return dataclasses.replace(case, presets=presets)


def event_residual(paths: Sequence[tuple[float, float]]) -> float:
    """Largest distance of any path from its settled value at the end of the window, over the first path's step; the
    other paths (such as the bottom plate's switch) start settled and are moved by the event. Each path is its
    difference at the start and at the end, both taken from its settled value."""
    if not paths:
        raise StageError("an event has no path")
    for start, end in paths:
        if not (math.isfinite(start) and math.isfinite(end)):
            raise StageError("a path value is not a number")
    step = abs(paths[0][0])
    if step < 1e-3:
        raise StageError(f"the event's first path starts {step * 1e3:.3g} mV from its settled value, which is no step")
    return max(abs(end) for _, end in paths) / step


def settling_figures(results: Sequence[tuple[Event, Case, Mapping[str, float]]]) -> dict[str, float]:
    """Worst residual of each event over its cases, and the stage's three events' largest as the residual."""
    worst: dict[str, float] = {}
    for event, case, values in results:
        paths = []
        for index in range(len(event.paths)):
            _need(values, f"{case.name}_path{index}_late")
            paths.append(tuple(_need(values, f"{case.name}_path{index}_{when}") for when in ("start", "end")))
        residual = event_residual(paths)
        worst[event.name] = max(worst.get(event.name, 0.0), residual)
    missing = [name for name in ("sampling", "first", "second", "precharge", "zero") if name not in worst]
    if missing:
        raise StageError(f"no settling run of {', '.join(missing)}")
    figures = {f"{name}_residual": value for name, value in worst.items()}
    figures["residual"] = max(worst["sampling"], worst["first"], worst["second"])

    # Resistance and capacitors of the zeroing event, for its hand check
    for event, case, values in results:
        if event.name == "zero":
            figures |= {name: _need(values, name) for name in ("zero_ron_ohm", "zero_ch2_ff", "zero_ch2z_ff")}
    return figures


def _need(values: Mapping[str, float], name: str) -> float:
    if name not in values:
        raise StageError(f"no value of {name}")
    value = values[name]
    if not math.isfinite(value):
        raise StageError(f"{name} is not a number")
    return value


# Injection


@dataclasses.dataclass(frozen=True)
class Injection:
    """A switch that opens at OPEN onto floating plates, with the states that set the levels before it opens."""

    name: str
    control: str
    nodes: tuple[str, ...]
    held: Mapping[str, tuple[tuple[float, float | None], ...]]
    presets: Mapping[str, float]


OPEN = 20e-9
# After the opening the node settles, then each node gets its reference charge in turn
SETTLED = 3e-9
PULSE_GAP = 3e-9


def injection_times(node_count: int) -> dict[str, list[float]]:
    """Moments of the readings: before the opening, after it, and before and after each reference pulse."""
    before = OPEN - 0.5e-9
    after = OPEN + SETTLED
    moments = {"before": [before], "after": [after], "pulse": [], "pulse_before": [], "pulse_after": []}
    start = after + PULSE_GAP
    for node in range(node_count):
        moments["pulse"].append(start)
        moments["pulse_before"].append(start - 0.5e-9)
        moments["pulse_after"].append(start + PULSE_LENGTH + PULSE_GAP)
        start = moments["pulse_after"][-1] + PULSE_GAP
    return moments


def injections() -> list[Injection]:
    """Every opening, with the node levels in V from VCM.

    DAC switches: the top plate at the switch's reference and the bottom plate at VIN = VCM through the input switch.
    Shares: both sides at VCM, the bottom plate held at VCM by its switch. Precharges: C_FB at its reference. Zeroing:
    C_H2 and C_H2Z at VCM. Bottom switch: the bottom plate at VCM with the top plate joined to C_H1 at VCM.
    """
    never = None
    return [
        Injection("dach", "DACH", ("top",), {"PHI": ((0.0, never),)}, {}),
        Injection("dacl", "DACL", ("top",), {"PHI": ((0.0, never),)}, {}),
        Injection("first", "FIRST", ("ch1", "top"), {"BOTTOM": ((0.0, never),)}, {"ch1": 0.0, "top": 0.0}),
        Injection("second", "SECOND", ("ch2", "top"), {"BOTTOM": ((0.0, never),)}, {"ch2": 0.0, "top": 0.0}),
        Injection("fbshare", "FBSHARE", ("ch2", "cfb"), {}, {"ch2": 0.0, "cfb": 0.0}),
        Injection("precharge_h", "FBH", ("cfb",), {}, {}),
        Injection("precharge_l", "FBL", ("cfb",), {}, {}),
        Injection("zero", "ZERO", ("ch2", "ch2z"), {}, {"ch2": 0.0, "ch2z": 0.0}),
        Injection("bottom", "BOTTOM", ("bot",), {"FIRST": ((0.0, never),)}, {"bot": 0.0, "top": 0.0, "ch1": 0.0}),
    ]


def injection_case(injection: Injection) -> Case:
    moments = injection_times(len(injection.nodes))
    closed = dict(injection.held)
    closed[injection.control] = ((0.0, OPEN),)
    measures, prints = [], []
    pulses = {}
    for index, node in enumerate(injection.nodes):
        pulses[node] = moments["pulse"][index]
        readings = {"before": moments["before"][0], "after": moments["after"][0],
                    "pulse_before": moments["pulse_before"][index], "pulse_after": moments["pulse_after"][index]}
        for when, moment in readings.items():
            value = f"{injection.name}_{node}_{when}"
            measures += [_find(f"m_{value}", _node(node), moment), f"let {value} = m_{value}"]
            prints.append(value)
    stop = moments["pulse_after"][-1] + 1e-9
    case = Case(f"injection_{injection.name}", closed, dict(injection.presets), stop, tuple(measures), tuple(prints),
                0.0, pulses)
    return _with_floating(case)


def injected_charge(before: float, after: float, pulse_before: float, pulse_after: float, reference: float,
                    opened_at: float, after_at: float, pulse_before_at: float, pulse_after_at: float) -> float:
    """Charge into a node from its step at the opening, scaled by the reference charge's step; the node's drift
    between the two readings is taken off both steps."""
    for value in (before, after, pulse_before, pulse_after):
        if not math.isfinite(value):
            raise StageError("an injection reading is not a number")
    drift = (pulse_before - after) / (pulse_before_at - after_at)
    reference_step = pulse_after - pulse_before - drift * (pulse_after_at - pulse_before_at)
    if abs(reference_step) < 1e-6:
        raise StageError(f"the reference charge moved the node by {reference_step:.3g} V, too little to measure")
    capacitance = reference / reference_step
    if capacitance <= 0:
        raise StageError(f"the reference charge gives a capacitance of {capacitance:.3g} F")
    return capacitance * (after - before - drift * (after_at - opened_at))


def injection_figures(values: Mapping[str, float]) -> dict[str, float]:
    """Charge in fC that each opening injects into each named node, positive into the node."""
    figures = {}
    for injection in injections():
        moments = injection_times(len(injection.nodes))
        for index, node in enumerate(injection.nodes):
            read = {when: _need(values, f"{injection.name}_{node}_{when}")
                    for when in ("before", "after", "pulse_before", "pulse_after")}
            charge = injected_charge(read["before"], read["after"], read["pulse_before"], read["pulse_after"],
                                     reference_charge(node), OPEN, moments["after"][0],
                                     moments["pulse_before"][index], moments["pulse_after"][index])
            figures[f"inject_{injection.name}_{node}_fc"] = charge * 1e15
    return figures


# Input curve


def curve_inputs(points: int = CURVE_POINTS) -> list[float]:
    return [float(value) for value in numpy.linspace(-SWING, SWING, points)]


@dataclasses.dataclass(frozen=True)
class CurveTiming:
    """Edges of one curve run: the DAC switch closes at dac_close and opens at dac_open, the input switch opens at
    input_open, the first share closes at share and the bottom switch at bottom, and the share is read at end."""

    dac_close: float
    dac_open: float
    input_open: float
    share: float
    bottom: float
    end: float


def curve_timing(input_first: bool) -> CurveTiming:
    dac_close = START + PULSE_LENGTH + CALIBRATION_SETTLE
    dac_open = dac_close + SAMPLING_WINDOW
    input_open = dac_open - DAC_TO_INPUT if input_first else dac_open + DAC_TO_INPUT
    share = dac_open + DAC_TO_INPUT + INPUT_TO_SHARE
    return CurveTiming(dac_close, dac_open, input_open, share, share + BOTTOM_DELAY, share + FIRST_WINDOW)


def curve_case(reference: str, vin: float, input_first: bool) -> Case:
    timing = curve_timing(input_first)
    never = None
    control = "DACH" if reference == "vrefp" else "DACL"
    closed = {"PHI": ((0.0, timing.input_open),), control: ((timing.dac_close, timing.dac_open),),
              "FIRST": ((timing.share, never),), "BOTTOM": ((timing.bottom, never),)}
    label = f"{'first' if input_first else 'real'}_{reference}_{_vin_label(vin)}"
    # Read the sample before either switch starts to open
    sampled = min(timing.dac_open, timing.input_open) - 0.1e-9
    reads = {
        # Top plate under a reference charge while it floats with the bottom plate held, before the DAC switch closes
        "top_calibrate_before": ("v(top)", START - 0.5e-9),
        "top_calibrate_after": ("v(top)", timing.dac_close - 0.1e-9),
        # Charge from VIN while the DAC switch moves the top plate
        "input_charge_before": ("v(q_input)", timing.dac_close - 0.1e-9),
        "input_charge_after": ("v(q_input)", sampled),
        "top_sampled": ("v(top)", sampled),
        "hold_charge_before": ("v(q_ch1)", timing.share - 0.1e-9),
        "hold_charge_after": ("v(q_ch1)", timing.end),
        "hold_settled": ("v(ch1)", timing.end),
    }
    measures, prints = [], []
    for what, (expression, moment) in reads.items():
        name = f"{label}_{what}"
        measures += [_find(f"m_{name}", expression, moment), f"let {name} = m_{name}"]
        prints.append(name)
    case = Case(f"curve_{label}", closed, {"ch1": 0.0, "top": 0.0}, timing.end + 0.5e-9, tuple(measures),
                tuple(prints), vin, {"top": START})
    return _with_floating(case)


def _vin_label(vin: float) -> str:
    millivolts = round(vin * 1e3)
    return f"{'m' if millivolts < 0 else 'p'}{abs(millivolts):03d}"


@dataclasses.dataclass(frozen=True)
class CurvePoint:
    vin: float
    charge: float
    ideal: float

    @property
    def error(self) -> float:
        return self.charge - self.ideal


CURVE_READINGS = ("top_calibrate_before", "top_calibrate_after", "input_charge_before", "input_charge_after",
                  "top_sampled", "hold_charge_before", "hold_charge_after", "hold_settled")


def capacitances(read: Mapping[str, float]) -> tuple[float, float]:
    """C_S and the top plate's parasitic of one run.

    C_S is the charge from VIN while the DAC switch moves the top plate, over that move, because the input switch
    holds the bottom plate. The top plate's capacitance with the bottom plate held is the reference charge over the
    step that it gives before the DAC switch closes, and the parasitic is that less C_S."""
    values = {name: _need(read, name) for name in CURVE_READINGS}
    calibration_step = values["top_calibrate_after"] - values["top_calibrate_before"]
    top_step = values["top_sampled"] - values["top_calibrate_after"]
    if abs(calibration_step) < 1e-4 or abs(top_step) < 0.1:
        raise StageError(f"the top plate moved {calibration_step * 1e3:.3g} mV under its reference charge and "
                         f"{top_step * 1e3:.3g} mV in sampling, too little to take its capacitances from")
    # The meters read 1 V per pC
    sample = -(values["input_charge_after"] - values["input_charge_before"]) * 1e-12 / top_step
    parasitic = reference_charge("top") / calibration_step - sample
    if sample <= 0 or parasitic <= 0:
        raise StageError(f"C_S reads {sample * 1e15:.4g} fF and the top plate's parasitic {parasitic * 1e15:.4g} fF")
    return sample, parasitic


def curve_point(vin: float, reference_level: float, read: Mapping[str, float], sample: float,
                parasitic: float) -> CurvePoint:
    """The charge into C_H1 and the ideal charge, both from VCM: what the top plate gives up from VDAC with the bottom
    plate at VIN to the settled share level with the bottom plate at VCM."""
    values = {name: _need(read, name) for name in CURVE_READINGS}
    settled = values["hold_settled"]
    ideal = sample * (reference_level - vin - settled) + parasitic * (reference_level - settled)
    charge = (values["hold_charge_after"] - values["hold_charge_before"]) * 1e-12
    return CurvePoint(vin, charge, ideal)


def nonlinearity(inputs: Sequence[float], errors: Sequence[float], sample_capacitance: float) -> float:
    """Largest distance of the charge errors from their least-squares line, referred to C_S, in V."""
    x = numpy.asarray(inputs, dtype=float)
    y = numpy.asarray(errors, dtype=float)
    if x.size != y.size or x.size < 3:
        raise StageError(f"a curve needs at least three points, and has {x.size} inputs and {y.size} errors")
    if not (numpy.isfinite(x).all() and numpy.isfinite(y).all()):
        raise StageError("a curve point is not a number")
    if len(set(x.tolist())) != x.size:
        raise StageError("a curve repeats an input")
    if not sample_capacitance > 0:
        raise StageError(f"C_S reads {sample_capacitance:.3g} F")
    slope, offset = numpy.polyfit(x, y, 1)
    return float(numpy.abs(y - (slope * x + offset)).max()) / sample_capacitance


def curve_figures(values: Mapping[str, float], references: Sequence[str] = CURVE_REFERENCES,
                  points: int = CURVE_POINTS) -> tuple[dict[str, float], dict[str, list[CurvePoint]]]:
    """Per point and order, the charge and its error in fC, and each order's nonlinearity in mV, worst over the
    references. C_S and the top plate's parasitic are the mean over every run of the reference, because one run's
    reading scatters by about 0.1 fF and would put that scatter into the curve."""
    figures: dict[str, float] = {}
    curves: dict[str, list[CurvePoint]] = {}
    levels = {"vrefp": VREFP - VCM, "vrefn": VREFN - VCM}
    worst = {"real": 0.0, "first": 0.0}
    for reference in references:
        reads = {}
        for order in ("real", "first"):
            for vin in curve_inputs(points):
                label = f"{order}_{reference}_{_vin_label(vin)}"
                reads[label] = {key[len(label) + 1:]: value for key, value in values.items() if key.startswith(label + "_")}
        found = [capacitances(read) for read in reads.values()]
        sample = float(numpy.mean([one for one, _ in found]))
        parasitic = float(numpy.mean([other for _, other in found]))
        figures[f"sample_capacitance_{reference}_ff"] = sample * 1e15
        figures[f"top_parasitic_{reference}_ff"] = parasitic * 1e15
        for order in ("real", "first"):
            curve = []
            for vin in curve_inputs(points):
                label = f"{order}_{reference}_{_vin_label(vin)}"
                point = curve_point(vin, levels[reference], reads[label], sample, parasitic)
                curve.append(point)
                figures[f"charge_{label}_fc"] = point.charge * 1e15
                figures[f"error_{label}_fc"] = point.error * 1e15
            deviation = nonlinearity([point.vin for point in curve], [point.error for point in curve], sample)
            figures[f"nonlinearity_{order}_{reference}_mv"] = deviation * 1e3
            worst[order] = max(worst[order], deviation)
            curves[f"{order}_{reference}"] = curve
    figures["input_error_mv"] = worst["real"] * 1e3
    figures["input_error_first_mv"] = worst["first"] * 1e3
    return figures, curves


# Runs


def cases(references: Sequence[str] = CURVE_REFERENCES, points: int = CURVE_POINTS) -> dict[str, list]:
    return {"settling": settling_cases(),
            "injection": [injection_case(injection) for injection in injections()],
            "curve": [curve_case(reference, vin, order) for order in (False, True) for reference in references
                      for vin in curve_inputs(points)]}


def run_case(case: Case, netlist: Path, header: Path, folder: Path, corner: str, minutes: float) -> tuple[dict[str, float], float]:
    """Run one case's deck and read what it prints; returns the values and the CPU seconds of ngspice."""
    deck = folder / f"{case.name}.sp"
    log = folder / f"{case.name}.txt"
    deck.write_text(build_deck(case, netlist, header))
    before = os.times()
    output = ngspice.run(deck, log, f"{case.name} at {corner}", minutes=minutes)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return ngspice.values(output, case.prints, f"{case.name} at {corner}", log), seconds


def measure(netlist: Path, header: Path, folder: Path, corner: str, minutes: float = MINUTES,
            references: Sequence[str] = CURVE_REFERENCES, points: int = CURVE_POINTS) -> dict[str, float]:
    groups = cases(references, points)
    figures: dict[str, float] = {}
    seconds = 0.0

    # Settle every event
    settled = []
    for event, case in groups["settling"]:
        values, used = run_case(case, netlist, header, folder, corner, minutes)
        seconds += used
        settled.append((event, case, values))
    figures |= settling_figures(settled)

    # Open every switch onto its floating plates
    read: dict[str, float] = {}
    for case in groups["injection"]:
        values, used = run_case(case, netlist, header, folder, corner, minutes)
        seconds += used
        read |= values
    figures |= injection_figures(read)

    # Sweep the input through both release orders
    read = {}
    for case in groups["curve"]:
        values, used = run_case(case, netlist, header, folder, corner, minutes)
        seconds += used
        read |= values
    curve, _ = curve_figures(read, references, points)
    figures |= curve
    figures["ngspice_cpu_s"] = seconds
    return figures


def print_figures(figures: Mapping[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Tables


ROWS = {"stage_residual": "residual", "stage_input_error": "input_error_mv"}
# A row's value and the printed figure it came from may differ by signoff's rounding
ROW_AGREEMENT = 1e-4


def read_rows(text: str, rows: Mapping[str, str] = ROWS) -> dict[str, dict[str, float]]:
    """The stage rows at each corner of signoff's values table, refused where one is not a finite number, appears
    twice or is missing at a corner where the other is."""
    entries = list(csv.DictReader(io.StringIO(text)))
    if not entries or not {"row", "where", "value"} <= set(entries[0]):
        raise StageError("the values table has no row, where and value columns")
    found: dict[str, dict[str, float]] = {}
    for number, entry in enumerate(entries, start=2):
        if None in entry or None in entry.values():
            raise StageError(f"line {number} of the values table does not have one field for each column")
        if entry["row"] not in rows:
            continue
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StageError(f"{entry['row']} at {entry['where']} reads {entry['value']!r}, not a number")
        corner = found.setdefault(entry["where"], {})
        if entry["row"] in corner:
            raise StageError(f"{entry['row']} appears twice at {entry['where']}")
        corner[entry["row"]] = value
    if not found:
        raise StageError("the values table holds no row of the stage bench")
    for corner, values in found.items():
        missing = sorted(set(rows) - set(values))
        if missing:
            raise StageError(f"the values table lacks {', '.join(missing)} at {corner}")
    return found


def read_log(text: str, source: str) -> dict[str, float]:
    """Every figure that a stage command printed, refused where one is printed twice or is not a number."""
    figures: dict[str, float] = {}
    for name, word in ngspice.VALUE_LINE.findall(text):
        value = ngspice.spice_number(word)
        if value is None or not math.isfinite(value):
            raise StageError(f"{source} prints {name} as {word!r}, not a number")
        if name in figures:
            raise StageError(f"{source} prints {name} twice")
        figures[name] = value
    return figures


def read_run(values: Path) -> dict[str, dict[str, float]]:
    """Every stage figure at each corner of a signoff run, from the command logs beside its values table, after
    checking them against the table's rows."""
    values = Path(values)
    rows = read_rows(values.read_text())
    found = {}
    for corner, row_values in sorted(rows.items()):
        log = values.parent / "stage" / corner / "command.log"
        try:
            figures = read_log(log.read_text(), str(log))
        except FileNotFoundError:
            raise StageError(f"the run has no stage log at {corner} ({log})") from None
        for row, figure in ROWS.items():
            printed = _need(figures, figure)
            if abs(printed - row_values[row]) > ROW_AGREEMENT * max(abs(printed), abs(row_values[row]), 1e-30):
                raise StageError(f"{row} at {corner} is {row_values[row]:.6g} in the values table and {printed:.6g} "
                                 f"in {log}")
        found[corner] = figures
    return found


def tables(values: Mapping[str, Mapping[str, float]], source: str, command: str, revision: str,
           points: int = CURVE_POINTS) -> str:
    """The injection table in YAML: per corner, every injected charge and each curve that the run holds, in SI
    units."""
    lines = [f"# Generated by {command}; do not edit",
             f"# From {source}, {revision}",
             "# Charges in C, positive into the named node; inputs in V from VCM; the curve's errors are the charge into",
             "# C_H1 less C_S (VDAC - VIN) and the top plate's share, so their slope and offset belong to the DAC constants",
             "# The inputs are the stage's VIN pin; a side whose stages take the other input sees the curve at minus its",
             "# own half input",
             "corners:"]
    names = [f"inject_{injection.name}_{node}_fc" for injection in injections() for node in injection.nodes]
    for corner in sorted(values):
        figures = values[corner]
        lines.append(f"  {corner}:")
        lines.append("    injection:")
        for name in names:
            value = _need(figures, name)
            lines.append(f"      {name[len('inject_'):-len('_fc')]}: {value * 1e-15:.6e}")
        lines.append("    input_curve:")
        lines.append(f"      inputs: [{', '.join(f'{vin:.6g}' for vin in curve_inputs(points))}]")
        references = [reference for reference in REFERENCES if f"nonlinearity_real_{reference}_mv" in figures]
        if not references:
            raise StageError(f"the values table holds no input curve at {corner}")
        for order in ("real", "first"):
            for reference in references:
                errors = [_need(figures, f"error_{order}_{reference}_{_vin_label(vin)}_fc") * 1e-15
                          for vin in curve_inputs(points)]
                key = f"{'release_order' if order == 'real' else 'input_first'}_{reference}"
                lines.append(f"      {key}: [{', '.join(f'{error:.6e}' for error in errors)}]")
        for name in ("input_error_mv", "input_error_first_mv"):
            lines.append(f"      {name[:-3]}: {_need(figures, name) * 1e-3:.6e}")
    return "\n".join(lines) + "\n"


def revision(root: Path) -> str:
    """The date, and the commit with '+ local changes' where the tree differs from it."""
    def git(*words: str) -> str:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True)
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    return f"{datetime.date.today().isoformat()}, commit {commit}{' + local changes' if dirty else ''}"


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.stage",
                                     description="Settling, injection and input curve of the extracted sampling stage")
    ngspice.add_signoff_arguments(parser, BENCH_INPUTS)
    parser.add_argument("--references", default=",".join(CURVE_REFERENCES))
    parser.add_argument("--points", type=int, default=CURVE_POINTS)
    parser.add_argument("--minutes", type=float, default=MINUTES, help="longest ngspice run")
    parser.add_argument("--tables", type=Path, nargs="+", metavar="VALUES_CSV",
                        help="write the injection table from signoff runs' spec/values.csv and the stage logs beside "
                             "each, one run or one for each corner")
    parser.add_argument("--run", help="the signoff run that made the values, for the table's header")
    parser.add_argument("--out", type=Path, help="table to write")
    arguments = parser.parse_args(argv)
    references = tuple(word.strip() for word in arguments.references.split(",") if word.strip())
    if not references or set(references) - set(REFERENCES):
        parser.error(f"--references takes some of {', '.join(REFERENCES)}")
    if arguments.points < 3:
        parser.error("--points needs at least 3")

    # Write the table from a finished run
    if arguments.tables:
        if arguments.out is None:
            parser.error("--tables needs --out")
        try:
            values: dict[str, dict[str, float]] = {}
            for path in arguments.tables:
                for corner, figures in read_run(path).items():
                    if corner in values:
                        raise StageError(f"two runs hold the corner {corner}")
                    values[corner] = figures
            command = "python -m gossamer_charge.measure.stage " + shlex.join(argv if argv is not None else sys.argv[1:])
            source = arguments.run or ", ".join(str(path) for path in arguments.tables)
            text = tables(values, source, command, revision(Path.cwd()), arguments.points)
        except (OSError, StageError, subprocess.CalledProcessError) as error:
            print(f"stage: error: {error}", file=sys.stderr)
            return 1
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
        print(f"stage: wrote {arguments.out} for {', '.join(sorted(values))}")
        return 0

    given = ngspice.signoff_inputs(parser, arguments, BENCH_INPUTS)
    folder = Path(given["folder"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    try:
        figures = measure(Path(given["netlist"]), Path(given["header"]), folder, given["corner"], arguments.minutes,
                          references, arguments.points)
    except SimulationError as error:
        print(f"stage: error: {error}", file=sys.stderr)
        return 1
    print(f"stage: {time.monotonic() - started:.1f} s at {given['corner']}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
