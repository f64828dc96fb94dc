"""Switch control timing, reset state and current."""

from __future__ import annotations

import argparse
import math
import sys
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy

from ..blocks.clock_generator import CONTROL_OUTPUTS, CONTROL_PORTS, CONTROLS, STAGES
from . import clock, ngspice
from .clock import (DECISION_GUARD, EDGE, LARGEST_STEP, PERIOD, RELTOL, STEP, TRTOL, ClockError, Edges, crossings,
                    first_after, last_before)
from .ngspice import SimulationError

MINUTES = 30

# RST from the start, released while CLK is high; asserted again in a DAC window with Y high and released while CLK
# is low; asserted a third time while CLK1 and FBSHARE are high, and held to the end
RESETS: tuple[tuple[float, float | None], ...] = ((0.0, 0.7 * PERIOD), (10.3 * PERIOD, 12.2 * PERIOD),
                                                  (15.7 * PERIOD, None))
STOP = 16.2 * PERIOD

# Decision taken at the CLK1 fall nearest each whole period; every stage is given Y high and Y low, and the two
# decisions of each release period are high, which the switch control must not pass on to C_FB
DECISIONS = {1: 1, 2: 1, 3: 1, 4: 0, 5: 1, 6: 0, 7: 0, 8: 1, 9: 0, 10: 1, 13: 1, 14: 1, 15: 1}

# Outputs that RST must open, from the clock generator's CLEAR_ALLOWANCE after it rises to its fall, and close,
# from RESET_SETTLE
RESET_OPEN = tuple(f"{kind}{stage}" for kind in ("PHI", "DACH", "DACL", "SECOND") for stage in STAGES) + ("FBSHARE", "FBH")
RESET_CLOSED = tuple(f"{kind}{stage}" for kind in ("FIRST", "BOTTOM") for stage in STAGES) + ("HOLDRST", "FBL", "YRST")
RESET_SETTLE = 15e-9
# Switches that RST holds on the sampling capacitors and hold plates, and the switches that PHI1 closes first
HELD = tuple(f"{kind}{stage}" for kind in ("FIRST", "BOTTOM") for stage in STAGES) + ("HOLDRST",)
PHI1_GATED = ("PHI1", "DACH1", "DACL1", "FIRST4", "SECOND3", "BOTTOM4")

# The applied decision may differ from the given one by this much, since the bridges act on the simulator's steps
DECISION_SLACK = 0.1e-9


def _pairs() -> dict[str, list[tuple[tuple[str, ...], tuple[str, ...]]]]:
    stages = {
        "share_gap_ns": [((f"FIRST{k}",), (f"SECOND{k}",)) for k in STAGES],
        "input_share_gap_ns": [((f"PHI{k}",), (f"FIRST{k}",)) for k in STAGES],
        "input_bottom_gap_ns": [((f"PHI{k}",), (f"BOTTOM{k}",)) for k in STAGES],
        "dac_gap_ns": [((f"DACH{k}",), (f"DACL{k}",)) for k in STAGES],
        "dac_share_gap_ns": [((f"DACH{k}", f"DACL{k}"), (f"FIRST{k}", f"SECOND{k}")) for k in STAGES],
        "zero_gap_ns": [(("ZERO",), (f"SECOND{k}",)) for k in STAGES] + [(("ZERO",), ("FBSHARE",))],
    }
    shared = {
        "precharge_gap_ns": [(("FBH",), ("FBL",))],
        "feedback_gap_ns": [(("FBH", "FBL"), ("FBSHARE",))],
        "reset_precharge_gap_ns": [(("HOLDRST",), ("FBSHARE",))],
    }
    return stages | shared


# Conflicting pairs: two groups of switches that join one plate to different nodes, never closed together
PAIRS = _pairs()

# Gate loads of the switches on both sides, from the switch gate load study (largest corner), and the comparator's
# clock and reset inputs. FBSHARE takes the figure of the 1 um share path, which is above that of the feedback
# cell's 0.42 um one.
GATE_LOADS: dict[str, tuple[float, float]] = {
    "PHI": (7.50e-15, 9.88e-15), "DACH": (7.50e-15, 9.88e-15), "DACL": (7.50e-15, 9.88e-15),
    "FIRST": (9.51e-15, 12.3e-15), "SECOND": (9.51e-15, 12.3e-15), "BOTTOM": (3.31e-15, 2.67e-15),
    "ZERO": (22.6e-15, 30.1e-15), "FBSHARE": (9.51e-15, 12.3e-15), "FBH": (1.92e-15, 1.61e-15),
    "FBL": (1.92e-15, 1.61e-15), "HOLDRST": (9.93e-15, 8.02e-15),
}
COMPARATOR_LOADS = clock.COMPARATOR_LOADS | {"YRST": 5e-15}
# Routing from the block to the sampling stages, feedback cells and comparator, until the modulator is extracted
WIRE = 20e-15


def loads(wire: float = WIRE) -> dict[str, float]:
    """Capacitance on every output of the block."""
    found = {}
    for control in CONTROLS:
        kind = control.rstrip("1234")
        true, complement = GATE_LOADS[kind]
        found[control] = true + wire
        found[f"{control}B"] = complement + wire
    for name, value in COMPARATOR_LOADS.items():
        found[name] = value + wire
    missing = set(CONTROL_OUTPUTS) - set(found)
    if missing:
        raise ValueError(f"no load for {', '.join(sorted(missing))}")
    return found


# Measurement


def closed_intervals(time: numpy.ndarray, edges: Edges) -> list[tuple[float, float]]:
    """Spans with the output above the level, open at the run's start or end where it is high there."""
    moments = sorted([(float(t), 1) for t in edges.rises] + [(float(t), -1) for t in edges.falls])
    spans, start = [], None
    high_at_start = bool(moments) and moments[0][1] == -1
    if high_at_start:
        start = float(time[0])
    for moment, step in moments:
        if step == 1:
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, float(time[-1])))
    return spans


def separation(first: Sequence[tuple[float, float]], second: Sequence[tuple[float, float]]) -> float | None:
    """Smallest time between a span of one list and a span of the other, or minus the longest overlap."""
    if not first or not second:
        return None
    a, b = numpy.array(first), numpy.array(second)
    gaps = numpy.maximum(a[:, None, 0], b[None, :, 0]) - numpy.minimum(a[:, None, 1], b[None, :, 1])
    return float(gaps.min())


def union(spans: Mapping[str, list[tuple[float, float]]], names: Sequence[str]) -> list[tuple[float, float]]:
    return sorted(span for name in names for span in spans[name])


def make_before_move(bottom_rises: numpy.ndarray, shares: Sequence[tuple[float, float]]) -> list[float]:
    """Lead of the top plate's share switch at each closing of the bottom plate's switch; negative where no share
    switch is closed then, by the time to the nearest one."""
    if bottom_rises.size and not shares:
        raise ClockError("a bottom-plate switch closes, and its stage's share switches never do")
    leads = []
    for moment in bottom_rises:
        holding = [moment - start for start, end in shares if start <= moment <= end]
        if holding:
            leads.append(max(holding))
        else:
            leads.append(-min(min(abs(moment - start), abs(moment - end)) for start, end in shares))
    return leads


def figures(time: numpy.ndarray, waves: Mapping[str, numpy.ndarray], supply: numpy.ndarray, vdd: float,
            decision: float, resets: Sequence[tuple[float, float | None]] = RESETS) -> dict[str, float]:
    """Every figure of one run; a missing edge raises, so the run is void."""
    level = vdd / 2
    names = ("CLK", "RST", "Y", "YB") + CONTROL_OUTPUTS
    edges = {name: crossings(time, waves[name], level) for name in names}
    stop = float(time[-1])
    phases = tuple(f"PHI{stage}" for stage in STAGES)
    windows = clock.normal_windows(edges, resets, stop, phases)

    def inside(moment: float) -> bool:
        return any(start <= moment < end for start, end in windows)

    # Every control must close in normal operation, and the hold-plate reset in a reset, or its figures would rest
    # on nothing
    for name in CONTROLS:
        if name == "HOLDRST":
            if not edges[name].rises.size:
                raise ClockError("HOLDRST never closes after a reset is asserted")
        elif not any(inside(moment) for moment in edges[name].rises):
            raise ClockError(f"{name} never closes in normal operation")

    result: dict[str, float] = {"phase_dead_ns": clock.phase_dead(edges, inside, phases),
                                "clock_dead_ns": clock.clock_dead(edges, inside)}

    # Conflicting pairs over the whole run, resets included
    spans = {name: closed_intervals(time, edges[name]) for name in CONTROLS}
    for figure, pairs in PAIRS.items():
        gaps = [separation(union(spans, one), union(spans, other)) for one, other in pairs]
        result[figure] = clock._least([gap for gap in gaps if gap is not None], f"closing of both groups for {figure}")

    # Bottom plate after the top plate's share switch
    leads = []
    for stage in STAGES:
        leads += make_before_move(edges[f"BOTTOM{stage}"].rises, union(spans, (f"FIRST{stage}", f"SECOND{stage}")))
    result["make_before_move_ns"] = clock._least(leads, "bottom-plate switch closing")

    # DAC switch opening before its phase, and CLK1 rising after the phase
    dacw_orders, clk1_orders = [], []
    for stage in STAGES:
        phase = f"PHI{stage}"
        dac_falls = numpy.sort(numpy.concatenate([edges[f"DACH{stage}"].falls, edges[f"DACL{stage}"].falls]))
        for fall in edges[phase].falls:
            if not inside(fall):
                continue
            rise = clock._need(last_before(edges[phase].rises, fall), f"{phase} rising before it fell")
            dac_fall = last_before(dac_falls, fall)
            if dac_fall is None or dac_fall < rise:
                raise ClockError(f"no DAC switch of stage {stage} opened in {phase} before {fall * 1e9:.1f} ns")
            dacw_orders.append(fall - dac_fall)
            clk1_orders.append(clock.clk1_after_phase(edges, fall))
    result["dacw_phase_ns"] = clock._least(dacw_orders, "phase falling in normal operation")
    result["clk1_phase_ns"] = clock._least(clk1_orders, "phase falling in normal operation")

    # DAC switch closing after the decision, and the window it leaves
    delays, windows_left = [], []
    for name in (f"{kind}{stage}" for kind in ("DACH", "DACL") for stage in STAGES):
        for rise in edges[name].rises:
            if not inside(rise):
                continue
            clk1_fall = clock._need(last_before(edges["CLK1"].falls, rise), f"CLK1 falling before {name} rose")
            delays.append(rise - clk1_fall)
            # Leave out a window that RST cuts short
            fall = clock._need(first_after(edges[name].falls, rise), f"{name} opening")
            if inside(fall):
                windows_left.append(fall - rise)
    result["dacw_delay_ns"] = clock._least(delays, "DAC switch closing in normal operation")
    result["dacw_margin_ns"] = result["dacw_delay_ns"] - (decision + DECISION_GUARD)
    result["window_ns"] = clock._least(windows_left, "DAC switch that closes and opens in normal operation")

    # Complements over the whole run, since the reset edges of HOLDRST fall outside normal operation
    result["complement_skew_ns"] = clock.skew(edges, {name: f"{name}B" for name in CONTROLS},
                                              lambda moment: moment > float(time[0]))

    # State while RST is high, clearing and closing times, and the order after each release
    open_worst, closed_worst, clears, closes, releases, firsts, leads_clk1 = [], [], [], [], [], [], []
    rst_rises, rst_falls = edges["RST"].rises, edges["RST"].falls
    for asserted, release in resets:
        at_start = asserted <= time[0]
        rst_up = float(time[0]) if at_start else clock._need(first_after(rst_rises, asserted - PERIOD / 4), "RST rising")
        rst_down = stop if release is None else clock._need(first_after(rst_falls, release - PERIOD / 4), "RST falling")
        # Read the opened switches from the clock generator's clearing allowance, the closed ones once they settle
        opened_span = (time >= rst_up + (0.0 if at_start else clock.CLEAR_ALLOWANCE)) & (time <= rst_down)
        closed_span = (time >= rst_up + (0.0 if at_start else RESET_SETTLE)) & (time <= rst_down)
        if not closed_span.any():
            raise ClockError(f"no sample while RST is high from {rst_up * 1e9:.1f} ns")
        open_worst.append(max(max(float(waves[name][opened_span].max()),
                                  vdd - float(waves[f"{name}B"][opened_span].min())) for name in RESET_OPEN))
        closed_worst.append(max(max(vdd - float(waves[name][closed_span].min()),
                                    float(waves[f"{name}B"][closed_span].max()) if f"{name}B" in waves else -math.inf)
                                for name in RESET_CLOSED))
        if not at_start:
            settled = rst_up + RESET_SETTLE
            clears.append(max(max((last_before(edges[name].falls, settled) or rst_up) for name in RESET_OPEN) - rst_up, 0.0))
            closes.append(max(max((last_before(edges[name].rises, settled) or rst_up) for name in RESET_CLOSED) - rst_up, 0.0))
        if release is None:
            continue
        opened = max(clock._need(first_after(edges[name].falls, rst_down), f"{name} opening after the release")
                     for name in HELD)
        closing = [moment for name in PHI1_GATED if (moment := first_after(edges[name].rises, rst_down)) is not None]
        releases.append(clock._least(closing, "PHI1-gated switch closing after the release") - opened)
        number, lead = clock.first_phase(edges, rst_down, phases)
        firsts.append(number)
        leads_clk1.append(lead)
    result["reset_open_v"] = max(open_worst)
    result["reset_closed_v"] = max(closed_worst)
    result["reset_clear_ns"] = clock._most(clears, "reset asserted in normal operation")
    result["reset_close_ns"] = clock._most(closes, "reset asserted in normal operation")
    result["release_gap_ns"] = clock._least(releases, "release of RST")
    result["first_phase"] = next((first for first in firsts if first != 1), 1)
    result["first_clk1_ns"] = max(leads_clk1, key=abs)

    # Decision as applied, from each CLK1 fall to Y or YB rising
    applied = []
    for name in ("Y", "YB"):
        for rise in edges[name].rises:
            if inside(rise):
                applied.append(rise - clock._need(last_before(edges["CLK1"].falls, rise), f"CLK1 falling before {name}"))
    if not applied:
        raise ClockError("Y never changes in normal operation")
    if max(abs(value - decision) for value in applied) > DECISION_SLACK:
        raise ClockError(f"Y follows CLK1 by {min(applied) * 1e9:.3f} to {max(applied) * 1e9:.3f} ns, not the given "
                         f"{decision * 1e9:.3f} ns")
    result["decision_applied_ns"] = max(applied)

    result["supply_ua"] = clock.average_current(time, supply, edges, windows[0])
    return clock.in_units(result)


# Deck


def pattern_source(decisions: Mapping[int, int] = DECISIONS) -> str:
    """Decision levels, each set a quarter period before the CLK1 fall that samples it."""
    points, level = ["0 0"], 0
    for index in range(1, int(STOP / PERIOD) + 1):
        wanted = decisions.get(index, 0)
        if wanted != level:
            moment = (index - 0.25) * PERIOD
            points += [f"{moment:.12g} {level}", f"{moment + EDGE:.12g} {wanted}"]
            level = wanted
    return f"pwl({' '.join(points)})"


def build_deck(netlist: Path, header: Path, cell: str, vdd: float, decision: float, step: str = STEP,
               reltol: float = RELTOL, wire: float = WIRE) -> str:
    if not 2 * EDGE < decision < PERIOD / 4:
        raise ValueError(f"decision time {decision * 1e9:.3f} ns lies outside what the deck can apply")
    nets = [name.lower() for name in CONTROL_PORTS[:-2]]
    half = vdd / 2
    lines = [f"{cell} switch control", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             f".options reltol={reltol:g} trtol={TRTOL:g}", ".options klu bypass=1", "",
             "* Supply, clock and reset",
             "vpower vdd 0 {vdd}",
             f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2:.12g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.12g} {PERIOD:.12g})",
             f"vreset rst 0 {clock.reset_source(RESETS)}", "",
             "* Comparator: the pattern's level at each CLK1 fall reaches Y the decision time later, through an edge of",
             "* EDGE whose middle falls at the decision time; the block's YRST holds Y low",
             f"vpattern pattern 0 {pattern_source()}",
             "adigital [clk1 pattern yrst] [clk1_d pattern_d yrst_d] to_digital",
             f".model to_digital adc_bridge(in_low={half:.6g} in_high={half:.6g} rise_delay=1e-12 fall_delay=1e-12)",
             "aclock clk1_d clk1_fall falling",
             ".model falling d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             "adecide pattern_d clk1_fall null yrst_d y_d yb_d decide",
             f".model decide d_dff(clk_delay={decision - EDGE / 2:.6g} set_delay=1e-12 reset_delay={EDGE / 2:g} "
             "rise_delay=1e-12 fall_delay=1e-12)",
             "aanalog [y_d yb_d] [y yb] to_analog",
             f".model to_analog dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={EDGE:g} t_fall={EDGE:g})", "",
             f"xdut {' '.join(nets)} vdd 0 {cell}", "",
             "* Switch gate loads, the comparator's inputs and the routing to them"]
    lines += [f"cload_{name.lower()} {name.lower()} 0 {value:.4g}" for name, value in loads(wire).items()]
    columns = " ".join(f"v({name})" for name in nets)
    # Keep only the written vectors, which takes a fifth off the run's memory
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", f"save {columns} v(vdd) i(vpower)",
              f"tran {step} {STOP:.12g} 0 {LARGEST_STEP}", f"wrdata waves.txt {columns} v(vdd) i(vpower)", ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_waves(path: Path, vdd: float) -> tuple[numpy.ndarray, dict[str, numpy.ndarray], numpy.ndarray]:
    """Time, every port's voltage and the supply current from wrdata's single-scale table, run at vdd."""
    names = CONTROL_PORTS[:-2]
    table = ngspice.read_table(path, width=len(names) + 3)
    rail = table[:, -2]
    if numpy.abs(rail - vdd).max() > clock.SUPPLY_TOLERANCE:
        raise SimulationError(f"waveforms {path} were run at VDD from {rail.min():.4f} to {rail.max():.4f} V, "
                              f"not at the {vdd:g} V given to the bench")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}, -table[:, -1]


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.control",
                                     description="Conflict gaps, edge order, reset state and current of the switch control")
    clock.add_bench_arguments(parser, MINUTES)
    parser.add_argument("--wire", type=float, default=WIRE * 1e15, help=f"routing on each output in fF (default "
                                                                        f"{WIRE * 1e15:g})")
    arguments = parser.parse_args(argv)

    if not 0 <= arguments.wire < 1000:
        parser.error(f"routing load {arguments.wire:g} fF lies outside 0 to 1000 fF")
    given, vdd, decision = clock.bench_inputs(parser, arguments)

    text = build_deck(Path(given["netlist"]), Path(given["header"]), arguments.cell, vdd, decision, arguments.step,
                      arguments.reltol, arguments.wire * 1e-15)
    return clock.simulate(
        "control", text, given, arguments.cell, arguments.minutes,
        lambda folder: figures(*read_waves(folder / "waves.txt", vdd), vdd, decision))


if __name__ == "__main__":
    sys.exit(main())
