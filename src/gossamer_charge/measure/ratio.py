"""Capacitor group ratios of extracted arrays."""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import sys
import tempfile
from collections.abc import Mapping, Sequence
from pathlib import Path

import yaml

from . import ngspice
from .ngspice import spice_number

FREQUENCY = 1e6
DUMMY_NET = "DUMMY"

CARDS = {".include", ".inc", ".lib", ".param", ".option", ".options", ".end", ".global"}
CAPACITANCE = re.compile(r"^cap_(\d+)\s*=\s*(\S+)", re.MULTILINE)


class RatioError(ValueError):
    """A netlist, sweep or simulation that gives no trustworthy ratio."""


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    units: int
    bottom: str

    @property
    def top(self) -> str:
        return f"TOP_{self.name}"


@dataclasses.dataclass(frozen=True)
class Array:
    name: str
    groups: tuple[Group, ...]
    dummy_net: str

    @property
    def reference(self) -> Group:
        return self.groups[0]

    @property
    def ports(self) -> tuple[str, ...]:
        bottoms = tuple(dict.fromkeys(group.bottom for group in self.groups))
        return (*(group.top for group in self.groups), *bottoms, self.dummy_net)


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    value: float | None
    params: tuple[tuple[str, str], ...]


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]

    def port(self, wanted: str) -> str | None:
        return next((port for port in self.ports if port.upper() == wanted.upper()), None)

    def between(self, first: str, second: str) -> list[Element]:
        pair = {first.upper(), second.upper()}
        return [element for element in self.elements
                if element.name[0] in "cCxX" and {node.upper() for node in element.nodes[:2]} == pair]


@dataclasses.dataclass(frozen=True)
class GroupRatio:
    ratio: float
    error_pct: float


# Sweep


def read_sweep(path: Path) -> list[Array]:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise RatioError(f"sweep {path} does not exist") from None
    except yaml.YAMLError as error:
        raise RatioError(f"sweep {path} is not valid YAML: {error}") from None

    entries = data.get("arrays") if isinstance(data, dict) else None
    if not entries:
        raise RatioError(f"sweep {path} has no arrays section")
    return [_array(entry, path) for entry in entries]


def _array(entry: object, path: Path) -> Array:
    try:
        groups = tuple(Group(str(group["name"]), group["units"], str(group["bottom"])) for group in entry["groups"])
        array = Array(str(entry["name"]), groups, str(entry.get("dummy_net", DUMMY_NET)))
    except (KeyError, TypeError) as error:
        raise RatioError(f"sweep {path}: array entry {entry!r} lacks {error}") from None

    if not groups:
        raise RatioError(f"sweep {path}: array {array.name} has no groups")
    for group in groups:
        if isinstance(group.units, bool) or not isinstance(group.units, int) or group.units < 1:
            raise RatioError(f"sweep {path}: group {group.name} of {array.name} needs a positive whole number of units")
    if len({port.upper() for port in array.ports}) != len(array.ports):
        raise RatioError(f"sweep {path}: array {array.name} names one net twice among {', '.join(array.ports)}")
    return array


# Netlist


def parse_netlist(text: str) -> dict[str, Subckt]:
    """Subcircuits by lower-case name. Raises RatioError on any line that is not understood."""
    lines = _joined(text)
    if not lines:
        raise RatioError("the netlist is empty")

    subckts: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...], list[Element]] | None = None
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()

        # Open and close subcircuits
        if keyword == ".subckt":
            if current:
                raise RatioError(f"line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise RatioError(f"line {number}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise RatioError(f"line {number}: .ends without .subckt")
            name, ports, elements = current
            if name.lower() in subckts:
                raise RatioError(f"line {number}: subcircuit {name} is defined twice")
            subckts[name.lower()] = Subckt(name, ports, tuple(elements))
            current = None

        # Accept model and option cards as they are
        elif keyword in CARDS:
            continue

        # Read elements
        elif keyword[0] in "xcr":
            if not current:
                raise RatioError(f"line {number}: element outside a subcircuit: {line[:80]}")
            current[2].append(_element(words, number, line))
        else:
            raise RatioError(f"line {number}: cannot read '{line[:80]}'")

    if current:
        raise RatioError(f"subcircuit {current[0]} has no .ends")
    if not subckts:
        raise RatioError("the netlist holds no subcircuit")
    return subckts


def _joined(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RatioError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def _element(words: list[str], number: int, line: str) -> Element:
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    keyed = [word for word in words[1:] if "=" in word]
    if words[1 : 1 + len(positional)] != positional or any(word.startswith("=") or word.endswith("=") for word in keyed):
        raise RatioError(f"line {number}: cannot read '{line[:80]}'")
    params = tuple(tuple(word.split("=", 1)) for word in keyed)

    # Take the model from the end of an instance
    if name[0] in "xX":
        if len(positional) < 2:
            raise RatioError(f"line {number}: instance without nodes or model: '{line[:80]}'")
        return Element(name, tuple(positional[:-1]), positional[-1], None, params)

    # Read two nodes and a value
    value = spice_number(positional[2]) if len(positional) == 3 else None
    if value is None or not math.isfinite(value) or value < 0:
        raise RatioError(f"line {number}: cannot read the value of '{line[:80]}'")
    return Element(name, tuple(positional[:2]), "", value, params)


def check_array(subckts: Mapping[str, Subckt], array: Array) -> Subckt:
    subckt = subckts.get(array.name.lower())
    if subckt is None:
        raise RatioError(f"array {array.name} is not in the netlist")
    missing = [port for port in array.ports if subckt.port(port) is None]
    if missing:
        raise RatioError(f"array {array.name} lacks the ports {', '.join(missing)} (has {' '.join(subckt.ports)})")
    for group in array.groups:
        if not subckt.between(group.top, group.bottom):
            raise RatioError(f"array {array.name}: group {group.name} has no capacitor between {group.top} and {group.bottom}")
    return subckt


# Simulation


def _node(index: int, port: str) -> str:
    return f"p{index}_{re.sub(r'[^0-9a-z]+', '_', port.lower())}"


def build_deck(cell: str, ports: Sequence[str], pairs: Sequence[tuple[str, str]], netlist: Path, header: Path,
               frequency: float = FREQUENCY) -> str:
    """An ngspice deck that drives each pair's first port with 1 V AC and prints cap_N from the second port's current."""
    nodes = {port.upper(): _node(index, port) for index, port in enumerate(ports)}
    for drive, sense in pairs:
        if drive.upper() not in nodes or sense.upper() not in nodes or drive.upper() == sense.upper():
            raise RatioError(f"{cell}: cannot measure between {drive} and {sense} on ports {' '.join(ports)}")

    lines = [f"* capacitance between port pairs of {cell}", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', ""]

    # Hold every port at 0 V through its own source
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes.values()]
    lines += [f"xcell {' '.join(nodes.values())} {cell}", "", ".control", "set num_threads=1", "set numdgt=10"]

    # Drive one port at a time
    for index, (drive, sense) in enumerate(pairs):
        driven, sensed = nodes[drive.upper()], nodes[sense.upper()]
        lines += [
            f"alter v{driven} acmag=1",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let cap_{index} = mag(i(v{sensed})) / (2 * pi * {frequency:g})",
            f"print cap_{index}",
            f"alter v{driven} acmag=0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_capacitances(cell: str, ports: Sequence[str], pairs: Sequence[tuple[str, str]], netlist: Path, header: Path,
                         folder: Path, frequency: float = FREQUENCY) -> list[float]:
    folder = Path(folder)
    deck = folder / f"ratio_{cell}.sp"
    log = folder / f"ratio_{cell}.log"
    deck.write_text(build_deck(cell, ports, pairs, netlist, header, frequency))

    # Run ngspice and refuse any error
    try:
        output = ngspice.run(deck, log, cell)
    except ngspice.SimulationError as error:
        raise RatioError(str(error)) from None

    # Refuse any missing or unphysical value
    found = {int(index): spice_number(value) for index, value in CAPACITANCE.findall(output)}
    values = [found.get(index) for index in range(len(pairs))]
    for (drive, sense), value in zip(pairs, values):
        if value is None or not math.isfinite(value) or value <= 0:
            raise RatioError(f"ngspice on {cell} gave no capacitance between {drive} and {sense} (log {log})")
    return values


def measure_array(array: Array, subckt: Subckt, netlist: Path, header: Path, folder: Path) -> dict[str, float]:
    pairs = [(subckt.port(group.top), subckt.port(group.bottom)) for group in array.groups]
    values = measure_capacitances(subckt.name, subckt.ports, pairs, netlist, header, folder)
    return {group.name: value for group, value in zip(array.groups, values)}


# Ratios


def ratio_errors(capacitances: Mapping[str, float], units: Mapping[str, int], reference: str) -> dict[str, GroupRatio]:
    """Each group's ratio to the reference group, normalised by the requested ratio, and its deviation in percent."""
    if set(capacitances) != set(units) or reference not in units:
        raise RatioError(f"groups {sorted(capacitances)} and units {sorted(units)} do not match, reference {reference}")
    for name, value in capacitances.items():
        if not (math.isfinite(value) and value > 0):
            raise RatioError(f"group {name} has capacitance {value}")

    result = {}
    for name, value in capacitances.items():
        ratio = (value / capacitances[reference]) / (units[name] / units[reference])
        result[name] = GroupRatio(ratio, 0.0 if name == reference else 100 * abs(ratio - 1))
    return result


def largest_error(errors: Mapping[object, float | GroupRatio]) -> tuple[object, float]:
    """The key and value of the largest error in percent."""
    if not errors:
        raise RatioError("there is no group to judge")
    values = {key: value.error_pct if isinstance(value, GroupRatio) else value for key, value in errors.items()}
    key = max(values, key=values.__getitem__)
    return key, values[key]


# Command


def _figure_name(*parts: str) -> str:
    return re.sub(r"\W+", "_", "_".join(parts).lower())


def _given(option: str | None, variable: str, what: str) -> Path:
    value = option or os.environ.get(variable)
    if not value:
        raise RatioError(f"no {what}: pass it or set ${variable}")
    path = Path(value)
    if not path.is_file():
        raise RatioError(f"{what} {path} does not exist")
    return path


def run(sweep: Path, netlist: Path, header: Path, folder: Path) -> dict[tuple[str, str], GroupRatio]:
    arrays = read_sweep(sweep)
    subckts = parse_netlist(netlist.read_text())
    checked = [(array, check_array(subckts, array)) for array in arrays]

    results = {}
    for array, subckt in checked:
        units = {group.name: group.units for group in array.groups}
        mim = sum(1 for element in subckt.elements if "cap_mim" in element.model.lower())
        print(f"ratio: {array.name}: {len(array.groups)} groups, {mim} MIM instances, ngspice in {folder}", file=sys.stderr)

        capacitances = measure_array(array, subckt, netlist, header, folder)
        for name, ratio in ratio_errors(capacitances, units, array.reference.name).items():
            results[array.name, name] = ratio
            print(f"{_figure_name('ratio', array.name, name)} = {ratio.ratio:.8g}")
            print(f"{_figure_name('cap_ff', array.name, name)} = {capacitances[name] * 1e15:.8g}")
    return results


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.ratio", description="Capacitor group ratios of the extracted arrays")
    parser.add_argument("--sweep", type=Path, required=True, help="primitive sweep with an arrays section")
    parser.add_argument("--netlist", help="extracted netlists (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model lines of the corner (default $SIGNOFF_HEADER)")
    arguments = parser.parse_args(argv)

    try:
        netlist = _given(arguments.netlist, "SIGNOFF_NETLIST", "netlist")
        header = _given(arguments.header, "SIGNOFF_HEADER", "header")
        if os.environ.get("SIGNOFF_DIR"):
            results = run(arguments.sweep, netlist, header, Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="ratio_") as folder:
                results = run(arguments.sweep, netlist, header, Path(folder))
        (array, group), worst = largest_error(results)
    except (RatioError, OSError) as error:
        print(f"ratio: error: {error}", file=sys.stderr)
        return 1

    # Print the figure under both names, because signoff reads ratio.error_pct from the bench named ratio
    print(f"ratio: largest deviation in {array} group {group}", file=sys.stderr)
    print(f"ratio_error_pct = {worst:.6g}")
    print(f"error_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
