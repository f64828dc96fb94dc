"""Comparator layout: transistor cells in rows, wired through channels and trunks."""

from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from ..errors import KitError, ParameterError
from ..kits import Kit, get_kit
from ..layout import Canvas, lef_text
from ..layout.assembly import place, placement
from ..primitives.guard_ring import draw_ring, guard_text, guarded_region, mark
from ..primitives import build
from ..primitives.diff_pair import DifferentialPair
from ..primitives.mirror import CurrentMirror, output_net
from ..primitives.mos import Transistor

TOP = "comparator"
ROW_WIDTH = 70.0
CELL_GAP = 2.2
THICK = 0.32
PAD_STEP = 0.5
PAD = 0.32
PAD_SPACE = 0.14
TRACK = 0.4
TRACK_PITCH = 0.8
TRUNK = 0.4
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 0.6
RING_SPACING = 1.0
RING_WIDTH = 0.5
PORT_ORDER = ("INP", "INN", "CLK1", "CLK2", "RST", "IBIAS", "Y", "YB", "VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


@dataclasses.dataclass(frozen=True)
class Group(Device):
    """Fingers of one device that share every terminal, drawn as one transistor cell."""

    fingers: int

    @property
    def is_pmos(self) -> bool:
        return "pfet" in self.model


# Netlist reading

def _subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, instance lines as words)} of a SPICE file, with continuations joined."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ParameterError(f"instance outside a subcircuit: {line[:80]}")
        elif keyword.startswith("x"):
            found[current][1].append(words)
        else:
            raise ParameterError(f"the comparator schematic may hold only X instances, not: {line[:80]}")
    return found


def _value(words: list[str], key: str) -> float:
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key:
            return float(value)
    raise ParameterError(f"{words[0]} has no {key}")


def flatten(text: str, top: str = TOP) -> list[Device]:
    """Every kit transistor of the top subcircuit, with nets named from the top (x1/n becomes x1_n)."""
    circuits = _subcircuits(text)
    if top not in circuits:
        raise ParameterError(f"the schematic has no subcircuit {top}")
    devices: list[Device] = []

    def walk(name: str, nets: dict[str, str], prefix: str) -> None:
        for words in circuits[name][1]:
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            pins = positional[:-1]
            if model.startswith("sky130_fd_pr__"):
                if len(pins) != 4:
                    raise ParameterError(f"{words[0]} needs four terminals")
                mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
                devices.append(Device(prefix + words[0].lower(), *mapped, model.removeprefix("sky130_fd_pr__"),
                                      _value(words, "w"), _value(words, "l")))
            elif model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(pins):
                    raise ParameterError(f"{words[0]} gives {len(pins)} nets to {model}, which has {len(ports)} ports")
                inner = {port: nets.get(pin, f"{prefix}{pin}") for port, pin in zip(ports, pins)}
                walk(model, inner, f"{prefix}{words[0].lower()}_")
            else:
                raise ParameterError(f"{words[0]} uses {model}, which is neither a kit device nor a subcircuit")

    walk(top, {port: port for port in circuits[top][0]}, "")
    return devices


def group(devices: list[Device]) -> list[Group]:
    """Merge the fingers of each device (instances named NAME_k with the same terminals and size)."""
    groups: dict[tuple, list[Device]] = {}
    for device in devices:
        stem = re.sub(r"_\d+$", "", device.name)
        key = (stem, device.drain, device.gate, device.source, device.body, device.model, device.width, device.length)
        groups.setdefault(key, []).append(device)
    merged = []
    for (stem, drain, gate, source, body, model, width, length), members in groups.items():
        merged.append(Group(re.sub(r"\W", "_", stem), drain, gate, source, body, model, width, length, len(members)))
    return merged


# Placement and wiring

@dataclasses.dataclass
class _Stub:
    """A via1 landing at (x, y) and a met2 stub from it; rail is the met1 rail to extend out to the landing."""

    net: str
    x: float
    y: float
    up: bool
    rail: tuple[float, float, float, float] | None = None


@dataclasses.dataclass
class Unit:
    """One drawn cell of the comparator and the schematic net on each of its pins."""

    name: str
    is_pmos: bool
    canvas: Canvas
    nets: dict[str, str]
    width_estimate: float


def units(groups: list[Group], kit: Kit) -> list[Unit]:
    """Pairs named STEMp and STEMn with dummies STEMd become differential pairs, a diode with the devices that
    share its gate becomes a current mirror, and every other device is a transistor cell."""
    by_name = {item.name: item for item in groups}
    used: set[str] = set()
    made: list[Unit] = []

    # Differential pairs
    for name, first in by_name.items():
        base = name[:-1]
        second, dummy = by_name.get(base + "n"), by_name.get(base + "d")
        if not name.endswith("p") or second is None or dummy is None:
            continue
        alike = (first.model, first.width, first.length, first.fingers, first.source, first.body) == \
                (second.model, second.width, second.length, second.fingers, second.source, second.body)
        dummies = (dummy.drain, dummy.gate, dummy.source, dummy.body, dummy.fingers, dummy.model, dummy.width, dummy.length) == \
                  (first.drain, first.body, first.body, first.body, 2, first.model, first.width, first.length)
        if not alike or not dummies:
            raise ParameterError(f"{base}: the pair and its dummies must match the differential pair primitive")
        record = DifferentialPair(f"cmp_{base}", first.model, first.width, first.length, first.fingers)
        nets = {"INP": first.gate, "INN": second.gate, "OUTN": first.drain, "OUTP": second.drain, "TAIL": first.source,
                "BULK": first.body}
        made.append(Unit(base, first.is_pmos, build(record, kit).canvas, nets, 2 * first.fingers * (first.length + 0.6) + 4))
        used |= {name, second.name, dummy.name}

    # Current mirrors
    for name, reference in by_name.items():
        if name in used or reference.drain != reference.gate or reference.source != reference.body:
            continue
        outputs = [item for item in groups if item.name not in used and item is not reference and item.gate == reference.drain
                   and (item.model, item.width, item.length, item.source, item.body)
                   == (reference.model, reference.width, reference.length, reference.source, reference.body)]
        if not outputs or reference.fingers % 2 or any(item.fingers % reference.fingers for item in outputs):
            continue
        record = CurrentMirror(f"cmp_{name}", reference.model, reference.width, reference.length, reference.fingers,
                               tuple(item.fingers for item in outputs))
        nets = {"IN": reference.drain, "RAIL": reference.source}
        nets |= {output_net(index): item.drain for index, item in enumerate(outputs)}
        fingers = reference.fingers + sum(item.fingers for item in outputs)
        made.append(Unit(name, reference.is_pmos, build(record, kit).canvas, nets, fingers * (reference.length + 0.6) + 4))
        used |= {name, *(item.name for item in outputs)}

    # Single transistors
    for item in groups:
        if item.name in used:
            continue
        record = Transistor(f"cmp_{item.name}", item.model, item.width, item.length, item.fingers)
        nets = {"D": item.drain, "G": item.gate, "S": item.source, "B": item.body}
        made.append(Unit(item.name, item.is_pmos, build(record, kit).canvas, nets, item.fingers * (item.length + 0.6) + 2))
    return made


def _rows(made: list[Unit]) -> list[list[Unit]]:
    """nmos and pmos rows, each at most ROW_WIDTH wide by the estimates."""
    rows: list[list[Unit]] = []
    for pmos in (False, True):
        current, width = [], 0.0
        for unit in (unit for unit in made if unit.is_pmos == pmos):
            if current and width + unit.width_estimate + CELL_GAP > ROW_WIDTH:
                rows.append(current)
                current, width = [], 0.0
            current.append(unit)
            width += unit.width_estimate + CELL_GAP
        if current:
            rows.append(current)
    return rows


def draw(text: str, kit: Kit) -> Canvas:
    groups = group(flatten(text))
    for item in groups:
        if not item.is_pmos and item.body != "VSS":
            raise ParameterError(f"nmos {item.name} has its body on {item.body}; only VSS is possible without a deep n-well")
    made = units(groups, kit)
    canvas = Canvas(kit, TOP)
    stubs: list[tuple[int, _Stub]] = []
    row_boxes: list[tuple[float, float, float, float]] = []

    # Place the rows, leaving room for the up channel of each row and the down channel of the next
    rows = _rows(made)

    # Find each row's channel nets from a trial placement at y = 0
    heights, up_nets, down_nets, trials = [], [], [], []
    for members in rows:
        trial = _row(None, members, 0.0)
        heights.append(max(box[3] for box in trial[0]))
        trials.append(trial[1])
    everything = {stub.net for found in trials for stub in found}

    def with_partners(nets: set[str]) -> set[str]:
        return nets | {partner(net, everything) for net in nets} - {None}

    for found in trials:
        up_nets.append(with_partners({stub.net for stub in found if stub.up}))
        down_nets.append(with_partners({stub.net for stub in found if not stub.up}))

    y = 0.0
    for index, members in enumerate(rows):
        boxes, found = _row(canvas, members, y)
        row_boxes.append((0.0, y, max(box[2] for box in boxes), y + heights[index]))
        stubs += [(index, stub) for stub in found]
        following = down_nets[index + 1] if index + 1 < len(rows) else set()
        y += heights[index] + 4 * CHANNEL_MARGIN + TRACK_PITCH * (len(up_nets[index]) + len(following)) + 1.0

    # Give every net a track in each channel it reaches, and its pair partner a track of the same reach beside it
    channels: dict[tuple[int, bool], list[_Stub]] = {}
    for row, stub in stubs:
        channels.setdefault((row, stub.up), []).append(stub)
    reach: dict[str, set] = {}
    tracks: dict[tuple[int, bool], dict[str, float]] = {}
    for (row, up), members in channels.items():
        nets = paired_order(with_partners({stub.net for stub in members}), everything)
        _, low, _, high = row_boxes[row]
        base = high + CHANNEL_MARGIN if up else low - CHANNEL_MARGIN
        step = TRACK_PITCH if up else -TRACK_PITCH
        tracks[row, up] = {net: base + index * step + (TRACK / 2 if up else -TRACK / 2) for index, net in enumerate(nets)}
        for net in nets:
            reach.setdefault(net, set()).add((row, up))
    for (row, up), placed_tracks in tracks.items():
        if up and (row + 1, False) in tracks:
            above = min(y for y in tracks[row + 1, False].values())
            below = max(y for y in placed_tracks.values())
            if above - below < TRACK_PITCH:
                raise ParameterError(f"channels between rows {row} and {row + 1} overlap")

    # Trunks on met4 to the right of every row, for nets in several channels and for the ports
    right = max(box[2] for box in row_boxes) + 2.0
    trunked = paired_order({net for net in reach if len(reach[net]) > 1 or net in PORT_ORDER
                            or (partner(net, everything) in reach and len(reach[partner(net, everything)]) > 1)},
                           everything)
    missing = [port for port in PORT_ORDER if port not in reach]
    if missing:
        raise ParameterError(f"the schematic leaves ports unconnected to any device: {', '.join(missing)}")
    trunk_x = {net: right + index * TRUNK_PITCH for index, net in enumerate(trunked)}

    # Draw the landings, stubs, tracks and trunks
    for (row, up), members in channels.items():
        for stub in members:
            if stub.rail is not None:
                x0, y0, x1, y1 = stub.rail
                canvas.rect("met1", min(x0, stub.x - PAD / 2), y0, max(x1, stub.x + PAD / 2), y1)
                canvas.rect("met1", stub.x - PAD / 2, stub.y - PAD / 2, stub.x + PAD / 2, stub.y + PAD / 2)
            canvas.cut_array("via", stub.x - 0.075, stub.y - 0.075, stub.x + 0.075, stub.y + 0.075, kit.rule("via.1a"),
                             kit.rule("via.2"))
            track_y = tracks[row, up][stub.net]
            low, high = sorted((stub.y, track_y))
            canvas.rect("met2", stub.x - PAD / 2, low - 0.2, stub.x + PAD / 2, high + 0.2)
            canvas.cut_array("via2", stub.x - 0.1, track_y - 0.1, stub.x + 0.1, track_y + 0.1, kit.rule("via2.1a"),
                             kit.rule("via2.2"))
        for net, track_y in tracks[row, up].items():
            other = partner(net, everything)
            xs = [stub.x for stub in members if stub.net in (net, other)]
            end = trunk_x.get(net, max(xs))
            canvas.rect("met3", min(xs) - 0.25, track_y - TRACK / 2, end + 0.25, track_y + TRACK / 2)
            if net in trunk_x:
                canvas.cut_array("via3", end - 0.1, track_y - 0.1, end + 0.1, track_y + 0.1, kit.rule("via3.1"),
                                 kit.rule("via3.2"))
    label_top = max(y for placed_tracks in tracks.values() for y in placed_tracks.values()) + 2.0
    for net, x in trunk_x.items():
        other = partner(net, everything)
        ys = [tracks[key][name] for name in (net, other) if name in trunk_x for key in reach[name]]
        low, high = min(ys) - TRUNK / 2, max(ys) + TRUNK / 2
        if net in PORT_ORDER:
            high = label_top
        canvas.rect("met4", x - TRUNK / 2, low, x + TRUNK / 2, high)
        if net in PORT_ORDER:
            canvas.pin(net, "met4", x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)

    # Mark the core as guarded, then ring it with a p+ tap on VSS
    canvas.to_origin()
    guarded = guarded_region(canvas, kit, "ptap", "VSS", RING_SPACING, RING_WIDTH)
    mark(canvas, kit, guarded, guard_text("ptap", "VSS", RING_WIDTH, RING_SPACING))
    draw_ring(canvas, kit, "ptap", "VSS", guarded, RING_SPACING, RING_WIDTH)
    canvas.to_origin()
    return canvas


def _stubs(unit: Unit, placed) -> list[_Stub]:
    """Pins below the middle of the cell go down and the others up. A rail thick enough for a via lands inside
    the cell, each at its own x; a thin rail is carried out to a pad beside the cell, alternating sides so that
    rails next to each other never share a side."""
    middle = (placed.box[1] + placed.box[3]) / 2
    found: list[_Stub] = []
    for up in (False, True):
        chosen = sorted((pin for pin in placed.pins if ((pin.box[1] + pin.box[3]) / 2 >= middle) == up),
                        key=lambda pin: pin.box[1])
        thick = [pin for pin in chosen if pin.box[3] - pin.box[1] >= THICK - 1e-9]
        thin = [pin for pin in chosen if pin.box[3] - pin.box[1] < THICK - 1e-9]
        x = -1e9
        for pin in thick:
            x = max(pin.box[0] + 0.2, x + PAD + PAD_SPACE)
            if x > pin.box[2] - 0.2:
                raise ParameterError(f"{unit.name} is too narrow for {len(thick)} landings")
            found.append(_Stub(unit.nets[pin.net], x, (pin.box[1] + pin.box[3]) / 2, up))
        for index, pin in enumerate(thin):
            step = index // 2
            if index % 2 == 0:
                x = placed.box[0] - PAD_SPACE - PAD / 2 - step * PAD_STEP
            else:
                x = placed.box[2] + PAD_SPACE + PAD / 2 + step * PAD_STEP
            found.append(_Stub(unit.nets[pin.net], x, (pin.box[1] + pin.box[3]) / 2, up, pin.box))
    return found


def partner(net: str, nets: set[str]) -> str | None:
    """The other net of a differential pair by its name (FIRSTP and FIRSTN, LATCHP_B and LATCHN_B, INP and INN)."""
    for ours, theirs in (("p", "n"), ("n", "p"), ("P", "N"), ("N", "P")):
        for tail in ("", "_b"):
            if net.endswith(ours + tail):
                other = net[:len(net) - len(ours + tail)] + theirs + tail
                if other in nets and other != net:
                    return other
    return None


def paired_order(nets: set[str], everything: set[str]) -> list[str]:
    """Nets in name order, each pair next to each other."""
    order: list[str] = []
    for net in sorted(nets):
        if net in order:
            continue
        order.append(net)
        other = partner(net, everything)
        if other in nets and other not in order:
            order.append(other)
    return order


def _row(canvas: Canvas | None, members: list[Unit], y: float) -> tuple[list[tuple], list[_Stub]]:
    """Place a row left to right at height y (or only work out where it would go), with its stubs."""
    x, boxes, found = 0.0, [], []
    for unit in members:
        if canvas is not None:
            placed = place(canvas, unit.canvas, x, y, name=unit.name)
        else:
            placed = placement(unit.canvas, x, y, name=unit.name)
        boxes.append(placed.box)
        found += _stubs(unit, placed)
        x = placed.box[2] + CELL_GAP
    return boxes, found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.blocks.comparator_layout")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--kit", default="sky130A")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        canvas = draw(arguments.schematic.read_text(), kit)
    except (OSError, KitError, ParameterError, ValueError) as error:
        print(f"comparator layout: {error}", file=sys.stderr)
        return 2
    directions = {port: "INOUT" for port in PORT_ORDER}
    gds = arguments.out / "gds" / f"{TOP}.gds"
    lef = arguments.out / "lef" / f"{TOP}.lef"
    canvas.write_gds(gds)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(lef_text(canvas, directions, {"VDD": "POWER", "VSS": "GROUND"}))
    print(f"comparator layout: {gds} and {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
