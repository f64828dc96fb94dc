"""Gate loads of the switch control's outputs"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from bench_runs import (ROOT, BenchError, command_line, run_bench, run_folder, run_script, signoff_version,
                        source_state, write_report)
from share_switch_flavour import run_folder as share_run_folder
from share_switch_flavour import timed_bench

COMMAND = "python studies/switch_gate_loads.py"
BENCH = "switch_gate_loads"
SHARE_BENCH = "share_gate_loads"
OUT = ROOT / "doc" / "results" / "switch_gate_loads.md"
RECORDS = ROOT / "spec" / "primitives_sky130.yaml"
CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = 1.8
LEVELS_MV = (200, 700, 1200)
EDGES = ("on", "off")
GATES = ("en", "enb")
MODULATOR_SIDES = 2

# Switches of the bench, by the short name in its figures
SWITCHES = {
    "input": ("tg_lvt_n50_p50_l15_35_f4", "input switch, each DAC switch"),
    "share": ("tg_lvt_n100_p100_l15_35_f1", "first share, second share, feedback share"),
    "vcm": ("tg_std_n100_p100_l15_15_f1", "leakage-reduction, bottom-to-VCM, hold reset"),
    "zero": ("tg_lvt_n200_p200_l15_35_f4", "zeroing switch (C_H2 to C_H2Z)"),
    "precharge": ("tg_std_n42_p42_l15_15_f1", "feedback precharge switch"),
}

# Testbench and case of each switch. The gate-load testbench still names its standard 1 um gate share.
SOURCES = {
    "input": (BENCH, "input"),
    "share": (SHARE_BENCH, "share"),
    "vcm": (BENCH, "share"),
    "zero": (BENCH, "zero"),
    "precharge": (BENCH, "precharge"),
}

# Switches on each control output and side: (switch, count, driven inverted)
CONTROLS = {
    "PHIk": (("input", 1, False),),
    "DACHk, DACLk": (("input", 1, False),),
    "FIRSTk, SECONDk": (("share", 2, False), ("vcm", 1, True)),
    "BOTTOMk": (("vcm", 1, False),),
    "ZERO": (("zero", 1, False),),
    "FBSHARE": (("share", 2, False), ("vcm", 1, True)),
    "FBH, FBL": (("precharge", 1, False),),
    "HOLDRST": (("vcm", 3, False),),
}

# Hand check on the zeroing switch's nmos gates with A and B at the reference low
HAND_SWITCH = "zero"
HAND_LEVEL_MV = 200
HAND_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
HAND_CORNER = "tt"
EPSILON_0 = 8.8541878128e-12

# Band of the measured over the hand figure, which takes the channel as inverted over the whole swing
HAND_LOWEST, HAND_HIGHEST = 0.5, 1.0

MODEL_VALUE = re.compile(r"^\{?([-+0-9.eE]+)(?:/sw_func_tox_lv_ratio)?\}?$")


@dataclass(frozen=True)
class Load:
    ff: float
    edge: str
    level_mv: int


def figure_name(gate: str, edge: str, switch: str, level_mv: int) -> str:
    return f"{gate}_{edge}_ff_{switch}_{level_mv}"


def figure_names() -> list[str]:
    return [figure_name(gate, edge, switch, level)
            for switch in SWITCHES for level in LEVELS_MV for gate in GATES for edge in EDGES]


def bench_names(bench: str) -> list[str]:
    """Names that one testbench prints for the switches it holds."""
    return [figure_name(gate, edge, case, level) for source, case in SOURCES.values() if source == bench
            for level in LEVELS_MV for gate in GATES for edge in EDGES]


def by_switch(printed: dict[str, dict[str, float]]) -> dict[str, float]:
    """Figures of every switch under its own name, from the figures that each testbench printed."""
    figures = {}
    for switch, (bench, case) in SOURCES.items():
        for level in LEVELS_MV:
            for gate in GATES:
                for edge in EDGES:
                    name = figure_name(gate, edge, case, level)
                    if name not in printed.get(bench, {}):
                        raise BenchError(f"{bench} printed no figure {name}")
                    figures[figure_name(gate, edge, switch, level)] = printed[bench][name]
    return figures


def largest(values: dict) -> tuple:
    """Key and value of the greatest value, which must all be numbers."""
    if not values:
        raise BenchError("nothing to take the largest of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{key} is {value!r}, not a number")
    key = max(values, key=values.get)
    return key, values[key]


def gate_load(figures: dict[str, float], switch: str, gate: str) -> Load:
    """Largest charge over VDD of one gate over both edges and every node level."""
    values = {}
    for level in LEVELS_MV:
        for edge in EDGES:
            name = figure_name(gate, edge, switch, level)
            if name not in figures:
                raise BenchError(f"no figure {name}")
            values[edge, level] = figures[name]
    (edge, level), value = largest(values)
    return Load(value, edge, level)


def gate_loads(figures: dict[str, float]) -> dict[tuple[str, str], Load]:
    return {(switch, gate): gate_load(figures, switch, gate) for switch in SWITCHES for gate in GATES}


def edge_spread(figures: dict[str, float]) -> float:
    """Largest relative difference between the turn-on and turn-off charge of one gate."""
    spreads = []
    for switch in SWITCHES:
        for gate in GATES:
            for level in LEVELS_MV:
                on, off = (figures[figure_name(gate, edge, switch, level)] for edge in EDGES)
                if min(on, off) <= 0:
                    raise BenchError(f"{gate} of {switch} at {level} mV moves no charge on one edge")
                spreads.append(abs(on - off) / min(on, off))
    return max(spreads)


def control_load(loads: dict[tuple[str, str], float], entries: tuple) -> tuple[float, float]:
    """True and complement load of one control output in fF, both sides of the modulator."""
    true, complement = 0.0, 0.0
    for switch, count, inverted in entries:
        nmos, pmos = loads[switch, "en"], loads[switch, "enb"]
        if inverted:
            nmos, pmos = pmos, nmos
        true += count * nmos
        complement += count * pmos
    return MODULATOR_SIDES * true, MODULATOR_SIDES * complement


def control_loads(results: dict[str, dict]) -> dict[str, tuple[tuple[str, float], tuple[str, float]]]:
    """Per control, the largest true and complement load over the corners, each with its corner."""
    table = {}
    for control, entries in CONTROLS.items():
        per_corner = {}
        for corner, loads in results.items():
            per_corner[corner] = control_load({key: load.ff for key, load in loads.items()}, entries)
        true = largest({corner: pair[0] for corner, pair in per_corner.items()})
        complement = largest({corner: pair[1] for corner, pair in per_corner.items()})
        table[control] = (true, complement)
    return table


def subcircuit(text: str, name: str) -> str:
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match[0]


def wiring_ff(cells: str, cell: str, net: str, opposite: str) -> float:
    """Extracted capacitance on a net of a cell in fF. Coupling to the opposite net counts twice because the two
    swing in opposite directions."""
    total, found = 0.0, False
    for line in subcircuit(cells, cell).splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c") or net not in words[1:3]:
            continue
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise BenchError(f"garbled capacitor in {cell}: {line.strip()}") from None
        total += 2 * value if opposite in words[1:3] else value
        found = True
    if not found:
        raise BenchError(f"the extracted {cell} has no wiring capacitance on {net}")
    return total


def model_value(card: dict[str, str], key: str) -> float:
    """A model parameter, given as a number or as a number over the oxide ratio, which is 1 at a typical corner."""
    if key not in card:
        raise BenchError(f"the model card holds no {key}")
    match = MODEL_VALUE.match(card[key])
    if not match:
        raise BenchError(f"{key} = {card[key]} is neither a number nor a number over sw_func_tox_lv_ratio")
    return float(match[1])


def model_card(models: str, device: str, width_um: float, length_um: float) -> tuple[str, dict[str, str]]:
    """Name and parameters of the bin of a device's model that holds this width and length."""
    body = subcircuit(models, device)
    instance = re.search(r"(?im)^m\S+\s+d\s+g\s+s\s+b\s+(\S+)", body)
    if not instance:
        raise BenchError(f"{device} instantiates no model")
    # Compare in whole nanometres, since 0.42e-6 is not the float that the card's 4.2E-7 reads as
    width, length = round(width_um * 1e3), round(length_um * 1e3)
    found = []
    cards = re.findall(rf"(?im)^\.model\s+{re.escape(instance[1])}\.(\d+)\s+[np]mos\s*\n((?:\+.*\n?)+)", body)
    for number, text in cards:
        card = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)}
        lmin, lmax, wmin, wmax = (round(model_value(card, key) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax"))
        if lmin <= length < lmax and wmin <= width < wmax:
            found.append((f"{instance[1]}.{number}", card))
    if len(found) != 1:
        raise BenchError(f"{len(found)} bins of {instance[1]} hold W = {width_um:g} um, L = {length_um:g} um")
    return found[0]


def models_file(deck: str) -> Path:
    paths = re.findall(r"(?im)^\.include\s+(\S*models_fet\.spice)\s*$", deck)
    if len(paths) != 1:
        raise BenchError(f"the deck includes {len(paths)} models_fet.spice files, not one")
    return Path(paths[0])


def hand_estimate_ff(record: dict, card: dict[str, str], wiring: float) -> dict[str, float]:
    """Gate capacitance of the nmos fingers with the channel inverted over the whole swing, plus overlap and
    wiring, in fF."""
    cox = model_value(card, "epsrox") * EPSILON_0 / model_value(card, "toxe")
    width = record["fingers"] * record["nmos_width"] * 1e-6
    area = width * record["nmos_length"] * 1e-6
    channel = cox * area * 1e15
    overlap = (model_value(card, "cgso") + model_value(card, "cgdo")) * width * 1e15
    return {"cox_ff_per_um2": cox * 1e3, "area_um2": area * 1e12, "channel": channel, "overlap": overlap,
            "wiring": wiring, "total": channel + overlap + wiring}


def hand_agrees(ratio: float) -> bool:
    return HAND_LOWEST <= ratio <= HAND_HIGHEST


def switch_record(name: str) -> dict:
    records = yaml.safe_load(RECORDS.read_text())["switches"]
    found = [record for record in records if record["name"] == name]
    if len(found) != 1:
        raise BenchError(f"{RECORDS.name} holds {len(found)} records of {name}")
    return found[0]


def fixed(value: float) -> str:
    return f"{value:.2f}" if value < 10 else f"{value:.1f}"


def main() -> int:
    started = os.times()

    # Run both testbenches at every corner
    figures = {}
    for corner in CORNERS:
        printed = {BENCH: run_bench(BENCH, corner, VDD, bench_names(BENCH)),
                   SHARE_BENCH: timed_bench(SHARE_BENCH, corner, VDD, bench_names(SHARE_BENCH), {})}
        figures[corner] = by_switch(printed)
    results = {corner: gate_loads(values) for corner, values in figures.items()}
    controls = control_loads(results)
    version = signoff_version()

    # Check one figure by hand
    print(f"checking {SWITCHES[HAND_SWITCH][0]} by hand", flush=True)
    folder = run_folder(BENCH, HAND_CORNER, VDD)
    cell = SWITCHES[HAND_SWITCH][0]
    record = switch_record(cell)
    models = models_file((folder / "run.sp").read_text())
    bin_name, card = model_card(models.read_text(), HAND_DEVICE, record["nmos_width"], record["nmos_length"])
    wiring = wiring_ff((folder / "cells.spice").read_text(), cell, "EN", "ENB")
    hand = hand_estimate_ff(record, card, wiring)
    measured_name = figure_name("en", "on", HAND_SWITCH, HAND_LEVEL_MV)
    measured = figures[HAND_CORNER][measured_name]
    ratio = measured / hand["total"]
    agrees = hand_agrees(ratio)
    print(f"hand {hand['total']:.2f} fF, measured {measured:.2f} fF, ratio {ratio:.2f}", flush=True)

    # Compare the two edges
    spread = max(edge_spread(values) for values in figures.values())

    done = os.times()
    cpu = sum(getattr(done, field) - getattr(started, field)
              for field in ("user", "system", "children_user", "children_system"))
    print(f"the study took {cpu:.0f} CPU seconds", flush=True)

    # Write the page
    levels_text = ", ".join(f"{level / 1000:.1f}" for level in LEVELS_MV[:-1]) + f" and {LEVELS_MV[-1] / 1000:.1f}"
    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             "# Gate loads of the switch control", "",
             "The switch control drives every switch of the sampling stages and feedback cells with a control and its "
             "complement. The true output drives EN (the nmos gates) and the complement drives ENB (the pmos gates), "
             "except on a middle-node leakage-reduction switch, which is driven inverted. You load each control output "
             "of the switch control's testbench with the capacitance given here.", "",
             "## Method", "",
             f"The {BENCH} testbench drives EN and ENB of each transmission gate as complementary 0.2 ns ramps from "
             f"separate sources, with A and B held at {levels_text} V (the reference low, the filter common mode and "
             "the reference high). Each source's current is integrated from 1 ns before to 10 ns after the turn-on "
             "edge and the turn-off edge, and the charge is divided by VDD. A gate's load is "
             "the largest of the two edges and the three levels. It contains the intrinsic and overlap capacitance of "
             "the devices and the extracted wiring of the cell, in which the EN-to-ENB coupling counts twice because "
             "the two nets swing in opposite directions.", "",
             f"The {SHARE_BENCH} testbench applies the same drive and integration to the low-threshold share "
             f"switch, {SWITCHES['share'][0]}, which the {BENCH} testbench does not hold. The standard 1 um gate "
             f"that the {BENCH} testbench names share is the vcm switch here.", "",
             f"Each corner is one run of `{command_line(BENCH, 'CORNER', VDD)}` and one of "
             f"`{command_line(SHARE_BENCH, 'CORNER', VDD)} -j 1` on the extracted netlists, with the kit's combined "
             f"continuous models, and their logs are kept in build/studies/{BENCH}/CORNER_vdd{VDD:g}/ and "
             f"{share_run_folder(SHARE_BENCH, 'CORNER', VDD)}/. Values are in fF.", "",
             "## Loads of each switch", "",
             "| switch | cell | used as | gate | tt | ss_cold | ff_hot | level of the largest (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for switch, (cell_name, use) in SWITCHES.items():
        for gate in GATES:
            loads = [results[corner][switch, gate] for corner in CORNERS]
            levels = ", ".join(f"{level / 1000:.1f}" for level in sorted({load.level_mv for load in loads}))
            figures_text = " | ".join(fixed(load.ff) for load in loads)
            lines.append(f"| {switch} | {cell_name} | {use} | {gate.upper()} | {figures_text} | {levels} |")
    lines += ["", f"The turn-on and turn-off edges of every gate agree within {100 * spread:.2f} %, as they must when "
              "the gate charge returns in full.", "",
              "## Loads of each control output", "",
              "Each switch is counted twice, once for the P side and once for the N side of the differential "
              "modulator. The loads of one corner are added, and the table gives the largest sum over the corners. "
              "Every switch is taken at its own worst node level, so the sums are slightly high where the switches of "
              "one control sit at different levels.", "",
              "| control | switches per side | true (fF) | corner | complement (fF) | corner |",
              "|---|---|---|---|---|---|"]
    for control, entries in CONTROLS.items():
        (true_corner, true), (complement_corner, complement) = controls[control]
        parts = [f"{count} {switch}" + (" inverted" if inverted else "") for switch, count, inverted in entries]
        lines.append(f"| {control} | {', '.join(parts)} | {fixed(true)} | {true_corner} | {fixed(complement)} | "
                     f"{complement_corner} |")

    lines += ["", "## Hand check", "",
              f"The nmos side of {cell} ({record['fingers']} fingers of "
              f"{record['nmos_width']:g}/{record['nmos_length']:g} um {HAND_DEVICE}) is checked at {HAND_CORNER} "
              f"with A and B at {HAND_LEVEL_MV / 1000:.1f} V. Cox comes from epsrox and toxe of the model bin "
              f"{bin_name} in {models.name}, the overlap from its cgso and cgdo over the drawn width, and the wiring "
              "from the cell's extracted netlist of the same run.", "",
              "| item | value |", "|---|---|",
              f"| Cox (fF/um^2) | {hand['cox_ff_per_um2']:.3f} |",
              f"| W L, all fingers (um^2) | {hand['area_um2']:.3f} |",
              f"| channel, Cox W L (fF) | {hand['channel']:.2f} |",
              f"| overlap, (cgso + cgdo) W (fF) | {hand['overlap']:.2f} |",
              f"| wiring on EN (fF) | {hand['wiring']:.2f} |",
              f"| hand total (fF) | {hand['total']:.2f} |",
              f"| measured, {measured_name} (fF) | {measured:.2f} |",
              f"| measured over hand | {ratio:.2f} |", "",
              "The hand figure takes the channel as inverted over the whole swing. The channel inverts only once the "
              "gate is a threshold above the node, and the drawn length exceeds the channel's, so the measurement is "
              f"expected to lie somewhat lower. The check requires a ratio from {HAND_LOWEST:g} to {HAND_HIGHEST:g}, "
              "which a gate load counted twice or only half would leave. "
              + (f"The ratio of {ratio:.2f} lies inside the band." if agrees else
                 f"The ratio of {ratio:.2f} lies outside the band, so the figures above must not be used until the "
                 "difference is explained.")]
    lines += ["", "## What was not run", "",
              "The supply is 1.8 V at every corner. Only the three node levels above are run, and the schematic "
              "netlists are not. Only the nmos side of one switch is checked by hand. The wiring between the switch "
              "control and the switches is not included, so the testbench must add it once the modulator is laid "
              "out.", "",
              f"The study took {cpu:.0f} CPU seconds, nearly all of them in the six runs.", ""]

    write_report(OUT, lines)
    return 0 if agrees else 1


if __name__ == "__main__":
    run_script(main)
