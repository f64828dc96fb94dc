"""Comparator layout: mirror-symmetric rows wired through channels and trunks."""

from __future__ import annotations

import argparse
import dataclasses
import re
import statistics
import sys
from pathlib import Path

from ..errors import KitError, ParameterError
from ..kits import Kit, get_kit
from ..layout import Canvas, lef_text
from ..layout.assembly import Placed, place, placement
from ..netlist import joined_lines
from ..primitives import build
from ..primitives.diff_pair import DifferentialPair
from ..primitives.guard_ring import draw_ring, guard_text, guarded_region, mark
from ..primitives.mirror import CurrentMirror, output_net
from ..primitives.mos import Transistor

TOP = "comparator"
CELL_GAP = 2.2
THICK = 0.32
PAD_STEP = 0.5
PAD = 0.32
PAD_SPACE = 0.14
TRACK = 0.4
TRACK_PITCH = 0.8
TRACK_END = 0.25
TRACK_SPACE = 0.3
TRACK_LEAST = 0.7
TRUNK = 0.4
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 0.6
EDGE_MARGIN = 2.0
RING_SPACING = 1.0
RING_WIDTH = 0.5
PORT_ORDER = ("INP", "INN", "CLK1", "CLK2", "RST", "IBIAS", "Y", "YB", "VDD", "VSS")
SUPPLIES = ("VDD", "VSS")
SHIELD = "VSS"
CLOCKS = ("CLK1", "CLK2", "RST")

# A device gated by RST is matched by one tied to the level that RST idles at
IDLE = {"RST": "VSS"}

QUIET, SUPPLY, SWITCHING = "quiet", "supply", "switching"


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
    block: str = ""


@dataclasses.dataclass(frozen=True)
class Group(Device):
    """Fingers of one device that share every terminal, drawn as one transistor cell."""

    fingers: int = 1

    @property
    def is_pmos(self) -> bool:
        return "pfet" in self.model


# Netlist reading

def _subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, instance lines as words)} of a SPICE file, with continuations joined."""
    found, current = {}, None
    for line in joined_lines(text):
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
            try:
                return float(value)
            except ValueError:
                raise ParameterError(f"{words[0]} gives {key} as {value!r}, which is no number in um") from None
    raise ParameterError(f"{words[0]} has no {key}")


def flatten(text: str, top: str = TOP) -> list[Device]:
    """Every kit transistor of the top subcircuit, with nets named from the top (x1/n becomes x1_n).

    A device's block is the instance of the top subcircuit that holds it, or "" for a device of the top itself."""
    circuits = _subcircuits(text)
    if top not in circuits:
        raise ParameterError(f"the schematic has no subcircuit {top}")
    devices: list[Device] = []

    def walk(name: str, nets: dict[str, str], prefix: str, block: str) -> None:
        for words in circuits[name][1]:
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            pins = positional[:-1]
            if model.startswith("sky130_fd_pr__"):
                if len(pins) != 4:
                    raise ParameterError(f"{words[0]} needs four terminals")
                mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
                devices.append(Device(prefix + words[0].lower(), *mapped, model.removeprefix("sky130_fd_pr__"),
                                      _value(words, "w"), _value(words, "l"), block))
            elif model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(pins):
                    raise ParameterError(f"{words[0]} gives {len(pins)} nets to {model}, which has {len(ports)} ports")
                inner = {port: nets.get(pin, f"{prefix}{pin}") for port, pin in zip(ports, pins)}
                walk(model, inner, f"{prefix}{words[0].lower()}_", block or words[0].lower())
            else:
                raise ParameterError(f"{words[0]} uses {model}, which is neither a kit device nor a subcircuit")

    walk(top, {port: port for port in circuits[top][0]}, "", "")
    return devices


def group(devices: list[Device]) -> list[Group]:
    """Merge the fingers of each device (instances named NAME_k with the same terminals and size)."""
    groups: dict[tuple, list[Device]] = {}
    for device in devices:
        stem = re.sub(r"_\d+$", "", device.name)
        key = (stem, device.drain, device.gate, device.source, device.body, device.model, device.width, device.length,
               device.block)
        groups.setdefault(key, []).append(device)
    merged, names = [], set()
    for (stem, drain, gate, source, body, model, width, length, block), members in groups.items():
        name = base = re.sub(r"\W", "_", stem)

        # Keep names apart where fingers of one stem differ in a terminal or a size
        count = 1
        while name in names:
            count += 1
            name = f"{base}_{count}"
        names.add(name)
        merged.append(Group(name, drain, gate, source, body, model, width, length, block, len(members)))
    return merged


# Mirror images

def mirror_net(net: str, nets: set[str]) -> str:
    """The net that is this one's image about the axis (FIRSTP and FIRSTN, LATCHP_B and LATCHN_B, Y and YB,
    Y_PULL and YB_PULL, SETB and RESETB), or the net itself when it has none."""
    candidates = []
    for ours, theirs in (("P", "N"), ("N", "P"), ("p", "n"), ("n", "p")):
        for tail in ("", "_B", "_b"):
            if net.endswith(ours + tail):
                candidates.append(net[:len(net) - len(ours + tail)] + theirs + tail)
    for ours, theirs in (("Y", "YB"), ("YB", "Y"), ("SETB", "RESETB"), ("RESETB", "SETB")):
        candidates.append(re.sub(rf"(^|_){ours}(_|$)", rf"\g<1>{theirs}\g<2>", net))
    for candidate in candidates:
        if candidate != net and candidate in nets:
            return candidate
    return net


def _idle(net: str) -> str:
    return IDLE.get(net, net)


def images(first: Group, second: Group, nets: set[str]) -> bool:
    """Whether second is first drawn about the axis: the same device and size with every terminal on the image
    net, drain and source in either order, and a gate on RST matched by a gate at RST's idle level."""
    if (first.model, first.width, first.length, first.fingers, first.block) != \
            (second.model, second.width, second.length, second.fingers, second.block):
        return False
    image = {terminal: mirror_net(getattr(first, terminal), nets) for terminal in ("drain", "gate", "source", "body")}
    if _idle(image["gate"]) != _idle(second.gate) or _idle(image["body"]) != _idle(second.body):
        return False
    ends = sorted(map(_idle, (image["drain"], image["source"])))
    return ends == sorted(map(_idle, (second.drain, second.source)))


def all_nets(groups: list[Group]) -> set[str]:
    return {net for item in groups for net in (item.drain, item.gate, item.source, item.body)}


def net_classes(groups: list[Group]) -> dict[str, str]:
    """Supply, switching or quiet for every net. The clocks switch, a device whose gate switches makes its output
    switch where its other end is a supply, and switching spreads through the channels of devices."""
    nets = all_nets(groups)
    switching = {net for net in CLOCKS if net in nets}
    changed = True
    while changed:
        changed = False
        for item in groups:
            ends = (item.drain, item.source)
            for this, other in (ends, ends[::-1]):
                if other in SUPPLIES or other in switching:
                    continue
                if (item.gate in switching and this in SUPPLIES) or (this in switching and this not in SUPPLIES):
                    switching.add(other)
                    changed = True
    return {net: SUPPLY if net in SUPPLIES else SWITCHING if net in switching else QUIET for net in nets}


# Drawn cells

@dataclasses.dataclass
class Unit:
    """One drawn cell of the comparator and the schematic net on each of its pins.

    side is "centre" for a cell on the axis, or "left" or "right" for a cell whose image is its partner."""

    name: str
    is_pmos: bool
    canvas: Canvas
    nets: dict[str, str]
    block: str
    side: str = "centre"
    partner: "Unit | None" = None
    net_sides: dict[str, str] = dataclasses.field(default_factory=dict)


def _transistor(item: Group, kit: Kit, fingers: int, suffix: str = "", swapped: bool = False) -> Unit:
    record = Transistor(f"cmp_{item.name}{suffix}", item.model, item.width, item.length, fingers)
    drain, source = (item.source, item.drain) if swapped else (item.drain, item.source)
    nets = {"D": drain, "G": item.gate, "S": source, "B": item.body}
    return Unit(item.name + suffix, item.is_pmos, build(record, kit).canvas, nets, item.block)


def _swapped(first: Group, second: Group, nets: set[str]) -> bool:
    """Whether second is first's image only with its drain and source exchanged."""
    return _idle(mirror_net(first.drain, nets)) != _idle(second.drain)


def _pair(first: Unit, second: Unit, left_first: bool) -> list[Unit]:
    left, right = (first, second) if left_first else (second, first)
    left.side, right.side = "left", "right"
    left.partner, right.partner = right, left
    return [left, right]


def units(groups: list[Group], kit: Kit) -> list[Unit]:
    """Pairs named STEMp and STEMn with dummies STEMd become differential pairs, a diode with the devices that
    share its gate becomes a current mirror, and both sit on the axis. Every other device is a transistor cell,
    placed opposite its image. A device with no image and an even number of fingers is split in two halves that
    face each other, and any other one sits on the axis."""
    by_name = {item.name: item for item in groups}
    nets = all_nets(groups)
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
        pins = {"INP": first.gate, "INN": second.gate, "OUTN": first.drain, "OUTP": second.drain, "TAIL": first.source,
                "BULK": first.body}
        made.append(Unit(base, first.is_pmos, build(record, kit).canvas, pins, first.block))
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
        pins = {"IN": reference.drain, "RAIL": reference.source}
        pins |= {output_net(index): item.drain for index, item in enumerate(outputs)}
        made.append(Unit(name, reference.is_pmos, build(record, kit).canvas, pins, reference.block))
        used |= {name, *(item.name for item in outputs)}

    # Transistors opposite their images, on the axis, or split about it
    rest = [item for item in groups if item.name not in used]
    sides, net_sides = _orientations(rest, nets)
    paired: set[str] = set()
    for item in rest:
        if item.name in paired:
            continue
        image = next((other for other in rest if other is not item and other.name not in paired
                      and images(item, other, nets)), None)
        if image is not None and not images(item, item, nets):
            paired |= {item.name, image.name}
            made += _pair(_transistor(item, kit, item.fingers),
                          _transistor(image, kit, image.fingers, swapped=_swapped(item, image, nets)),
                          sides[item.name] == "left")
        elif not images(item, item, nets) and item.fingers % 2 == 0:
            half = item.fingers // 2
            made += _pair(_transistor(item, kit, half, "_a"), _transistor(item, kit, half, "_b"), True)
        else:
            made.append(_transistor(item, kit, item.fingers))
    for unit in made:
        unit.net_sides = net_sides
    return made


def _orientations(groups: list[Group], nets: set[str]) -> tuple[dict[str, str], dict[str, str]]:
    """Which of each pair of images goes left. A net's pins sit on one side where they can, so a device follows
    the side of its drain and source nets first and of its gate after, and the rest are placed by name."""
    side: dict[str, str] = {}
    net_side: dict[str, str] = {}
    pairs = []
    for index, item in enumerate(groups):
        for other in groups[index + 1:]:
            if images(item, other, nets) and not images(item, item, nets):
                pairs.append((item, other))
                break

    def known(net: str) -> str | None:
        return net_side.get(net)

    def settle(item: Group, other: Group, where: str) -> None:
        side[item.name], side[other.name] = where, "right" if where == "left" else "left"
        for terminal in ("drain", "gate", "source"):
            net = getattr(item, terminal)
            image = mirror_net(net, nets)
            if image != net and net not in net_side:
                net_side[net], net_side[image] = where, side[other.name]

    open_pairs = list(pairs)
    while open_pairs:
        for terminals in (("drain", "source"), ("gate",), None):
            chosen = None
            for item, other in open_pairs:
                if terminals is None:
                    chosen = (item, other, "left" if item.name < other.name else "right")
                    break
                for terminal in terminals:
                    found = known(getattr(item, terminal))
                    if found is not None:
                        chosen = (item, other, found)
                        break
                if chosen:
                    break
            if chosen:
                settle(*chosen)
                open_pairs.remove((chosen[0], chosen[1]))
                break
    return side, net_side


# Rows

@dataclasses.dataclass
class _Stub:
    """A via1 landing at (x, y) and a met2 stub from it; rail is the met1 rail to extend out to the landing."""

    net: str
    x: float
    y: float
    up: bool
    rail: tuple[float, float, float, float] | None = None


def _stubs(nets: dict[str, str], placed: Placed, mirrored: bool = False, sides: dict[str, str] | None = None
           ) -> list[_Stub]:
    """Pins below the middle of the cell go down and the others up. A rail thick enough for a via lands inside
    the cell, each at its own x; a thin rail is carried out to a pad beside the cell, alternating sides so that
    rails next to each other never share a side. A mirrored cell gives the mirror image of its partner's stubs,
    so placed must then be where the partner sits. A cell centred on the axis is given the sides of its nets: its
    thick pins land as near their middle as room allows, and each thin rail goes to its net's side."""
    if sides is not None:
        return _centred_stubs(nets, placed, sides)
    middle = (placed.box[1] + placed.box[3]) / 2
    found: list[_Stub] = []
    for up in (False, True):
        chosen = sorted((pin for pin in placed.pins if ((pin.box[1] + pin.box[3]) / 2 >= middle) == up),
                        key=lambda pin: pin.box[1])
        thick = [pin for pin in chosen if pin.box[3] - pin.box[1] >= THICK - 1e-9]
        thin = [pin for pin in chosen if pin.box[3] - pin.box[1] < THICK - 1e-9]
        landed = _landings(thick, placed.name)
        for pin in thick:
            found.append(_Stub(nets[pin.net], landed[id(pin)], (pin.box[1] + pin.box[3]) / 2, up))
        for index, pin in enumerate(thin):
            step = index // 2
            if index % 2 == 0:
                x = placed.box[0] - PAD_SPACE - PAD / 2 - step * PAD_STEP
            else:
                x = placed.box[2] + PAD_SPACE + PAD / 2 + step * PAD_STEP
            found.append(_Stub(nets[pin.net], x, (pin.box[1] + pin.box[3]) / 2, up, pin.box))
    if mirrored:
        found = [_Stub(stub.net, -stub.x, stub.y, stub.up,
                       None if stub.rail is None else (-stub.rail[2], stub.rail[1], -stub.rail[0], stub.rail[3]))
                 for stub in found]
    return found


def _landings(thick: list, name: str) -> dict[int, float]:
    """Via landings on thick pins, one after the other from the left in the order of the pins' heights."""
    landed, x = {}, -1e9
    for pin in sorted(thick, key=lambda pin: pin.box[1]):
        x = max(pin.box[0] + 0.2, x + PAD + PAD_SPACE)
        if x > pin.box[2] - 0.2:
            raise ParameterError(f"{name} is too narrow for {len(thick)} landings")
        landed[id(pin)] = x
    return landed


def _centred_stubs(nets: dict[str, str], placed: Placed, sides: dict[str, str]) -> list[_Stub]:
    middle = (placed.box[1] + placed.box[3]) / 2
    spacing = PAD + PAD_SPACE
    found: list[_Stub] = []
    for up in (False, True):
        chosen = [pin for pin in placed.pins if ((pin.box[1] + pin.box[3]) / 2 >= middle) == up]
        thick = [pin for pin in chosen if pin.box[3] - pin.box[1] >= THICK - 1e-9]
        thin = sorted((pin for pin in chosen if pin.box[3] - pin.box[1] < THICK - 1e-9), key=lambda pin: pin.box[1])

        # Land the pins nearest the row first, each as near its middle as the landings before it allow, or else
        # one after the other from the left as in any other cell
        landed: dict[int, float] = {}
        for pin in sorted(thick, key=lambda pin: abs((pin.box[1] + pin.box[3]) / 2 - middle)):
            centre = round((pin.box[0] + pin.box[2]) / 2 / 0.005) * 0.005
            candidates = (centre + (step + 1) // 2 * spacing * (1 if step % 2 else -1) for step in range(200))
            x = next((x for x in candidates if pin.box[0] + 0.2 <= x <= pin.box[2] - 0.2
                      and all(abs(x - other) >= spacing for other in landed.values())), None)
            if x is None:
                landed = {}
                break
            landed[id(pin)] = x
        if len(landed) < len(thick):
            landed = _landings(thick, placed.name)
        for pin in thick:
            found.append(_Stub(nets[pin.net], landed[id(pin)], (pin.box[1] + pin.box[3]) / 2, up))

        # Carry each thin rail to its net's side, keeping rails next to each other off the same side
        used: dict[str, list[int]] = {"left": [], "right": []}
        for index, pin in enumerate(thin):
            wanted = sides.get(nets[pin.net])
            choices = [wanted] if wanted else sorted(used, key=lambda side: (len(used[side]), side))
            for side in choices:
                if all(abs(index - other) >= 2 for other in used[side]):
                    break
            else:
                raise ParameterError(f"{placed.name} has thin rails next to each other on its {wanted} side")
            step = len(used[side])
            used[side].append(index)
            if side == "left":
                x = placed.box[0] - PAD_SPACE - PAD / 2 - step * PAD_STEP
            else:
                x = placed.box[2] + PAD_SPACE + PAD / 2 + step * PAD_STEP
            found.append(_Stub(nets[pin.net], x, (pin.box[1] + pin.box[3]) / 2, up, pin.box))
    return found


def _reach(unit: Unit, sides: dict[str, str] | None = None) -> tuple[float, float]:
    """How far the pads of thin rails stand out of the cell on its left and right."""
    probe = _stubs(unit.nets, placement(unit.canvas, 0.0, 0.0), sides=sides)
    width = unit.canvas.extent().width() / 1000
    left = max([-stub.x + PAD / 2 for stub in probe if stub.x < 0] + [0.0])
    right = max([stub.x - width + PAD / 2 for stub in probe if stub.x > width] + [0.0])
    return left, right


def rows(made: list[Unit], order: list[str]) -> list[list[Unit]]:
    """An nmos row and a pmos row for each block, bottom up in the order of the top subcircuit."""
    found = []
    for block in order:
        for pmos in (False, True):
            members = [unit for unit in made if unit.block == block and unit.is_pmos == pmos]
            if members:
                found.append(members)
    return found


def _place_row(canvas: Canvas | None, members: list[Unit], y: float, grid: float
               ) -> tuple[list[Placed], list[_Stub]]:
    """Centre cells side by side on the axis, then each pair outwards, the left cell the right one's mirror. A
    centre cell alone in its row is centred on the axis and lands its pins as mirror images where it can."""
    def snap(value: float) -> float:
        return round(value / grid) * grid

    def put(unit: Unit, x: float, mirrored: bool) -> Placed:
        if canvas is None:
            return placement(unit.canvas, x, y, mirrored, unit.name)
        return place(canvas, unit.canvas, x, y, mirrored, unit.name)

    centre = [unit for unit in members if unit.side == "centre"]
    rights = [unit for unit in members if unit.side == "right"]
    sides = {id(centre[0]): centre[0].net_sides} if len(centre) == 1 else {}
    widths = {id(unit): unit.canvas.extent().width() / 1000 for unit in members}
    reaches = {id(unit): _reach(unit, sides.get(id(unit))) for unit in members}
    boxes: list[Placed] = []
    stubs: list[_Stub] = []

    # Centre cells, spaced by their pads
    span = sum(widths[id(unit)] for unit in centre)
    gaps = [max(CELL_GAP, reaches[id(first)][1] + reaches[id(second)][0] + PAD_SPACE + 0.2)
            for first, second in zip(centre, centre[1:])]
    x = -snap((span + sum(gaps)) / 2)
    for index, unit in enumerate(centre):
        placed = put(unit, x, False)
        boxes.append(placed)
        stubs += _stubs(unit.nets, placed, sides=sides.get(id(unit)))
        x += widths[id(unit)] + (gaps[index] if index < len(gaps) else 0.0)
    edge = x if centre else 0.0
    outer = reaches[id(centre[-1])][1] if centre else 0.0

    # Pairs outwards
    for right in rights:
        left = right.partner
        gap = max(CELL_GAP if centre or right is not rights[0] else CELL_GAP / 2,
                  outer + reaches[id(right)][0] + PAD_SPACE + 0.2)
        x = snap(edge + gap)
        placed = put(right, x, False)
        boxes.append(placed)
        stubs += _stubs(right.nets, placed)
        width = widths[id(right)]
        mirrored = put(left, -x - width, True)
        boxes.append(mirrored)
        stubs += _stubs(left.nets, placement(right.canvas, x, y, False, left.name), mirrored=True)
        edge, outer = x + width, reaches[id(right)][1]
    return boxes, stubs


# Routing

@dataclasses.dataclass
class _Track:
    net: str
    low: float
    high: float
    y: float = 0.0
    shield: bool = False


def _slot_x(index: int) -> float:
    return (index + 0.5) * TRUNK_PITCH


def _packed(items: list[list[_Track]]) -> list[list[_Track]]:
    """Track rows by the left-edge rule: each group of tracks (one net, or a net and its image) takes the lowest
    row where all of its tracks fit."""
    rows_found: list[list[_Track]] = []
    for tracks in sorted(items, key=lambda group: min(track.low for track in group)):
        for row in rows_found:
            if all(track.low > other.high + TRACK_SPACE or track.high < other.low - TRACK_SPACE
                   for track in tracks for other in row):
                row.extend(tracks)
                break
        else:
            rows_found.append(list(tracks))
    return rows_found


@dataclasses.dataclass
class Plan:
    """Where every cell, stub, track and trunk of the comparator goes, about an axis at x = 0.

    Part 2c of the channels holds the tracks of the up stubs of row c - 1, and part 2c + 1 those of the down stubs
    of row c, so stubs from the rows on either side of a channel never meet."""

    rows: list[list[Unit]]
    row_y: list[float]
    stubs: list[tuple[int, _Stub]]
    tracks: dict[int, list[list[_Track]]]
    trunks: dict[str, list[float]]
    spans: dict[str, tuple[int, int]]
    top: float

    @property
    def bottom_part(self) -> int:
        return -1

    @property
    def top_part(self) -> int:
        return 2 * len(self.rows) + 2

    def track_y(self) -> dict[tuple[int, str], float]:
        return {(part, track.net): track.y for part, found in self.tracks.items() for row in found for track in row
                if not track.shield}


def _trunks(parts: dict[int, dict[str, list[float]]], nets: set[str], count: int
            ) -> tuple[dict[str, list[float]], dict[str, tuple[int, int]]]:
    """Trunk slots, each net's image in the mirrored slot and a net that is its own image in both, and the parts
    that each trunk spans. A port runs on to the edge nearer its tracks."""
    reach: dict[str, set[int]] = {}
    for part, members in parts.items():
        for net in members:
            reach.setdefault(net, set()).add(part)
    bottom_part, top_part, middle_part = -1, 2 * count + 2, count
    spans: dict[str, tuple[int, int]] = {}
    for net in reach:
        low, high = min(reach[net]), max(reach[net])
        if net in PORT_ORDER:
            if (low + high) / 2 < middle_part:
                low = bottom_part
            else:
                high = top_part
        if high > low or net in PORT_ORDER:
            spans[net] = (low, high)

    taken: dict[int, list[tuple[int, int]]] = {}

    def free(slot: int, span: tuple[int, int]) -> bool:
        return all(span[1] < other[0] or span[0] > other[1] for other in taken.get(slot, []))

    trunks: dict[str, list[float]] = {}
    done: set[str] = set()
    for name in sorted(spans, key=lambda net: (spans[net][0] - spans[net][1], net)):
        if name in done:
            continue
        image = mirror_net(name, nets)
        own = [x for part in reach[name] for x in parts[part][name]]
        if image == name:
            left, right = None, name
        elif statistics.median(own) <= 0:
            left, right = name, image
        else:
            left, right = image, name
        present = [net for net in (left, right) if net in spans]
        span = (min(spans[net][0] for net in present), max(spans[net][1] for net in present))
        home = [x for net in present for part in reach[net] for x in parts[part][net]
                if (x < 0) == (net == left)] or own
        wanted = max(0, round(statistics.median(abs(x) for x in home) / TRUNK_PITCH - 0.5))
        for step in range(400):
            slot = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
            if slot >= 0 and free(slot, span) and free(-slot - 1, span):
                break
        else:
            raise ParameterError(f"no trunk slot is free for {name}")
        taken.setdefault(slot, []).append(span)
        taken.setdefault(-slot - 1, []).append(span)
        x = _slot_x(slot)
        if left is None:
            trunks[right] = [-x, x]
        else:
            if left in spans:
                trunks[left] = [-x]
            if right in spans:
                trunks[right] = [x]
        done |= {name, image}
    if SHIELD not in trunks:
        raise ParameterError(f"{SHIELD} reaches one channel only, so it can give no shield")
    return trunks, spans


def _tracks(parts: dict[int, dict[str, list[float]]], trunks: dict[str, list[float]], nets: set[str],
            classes: dict[str, str], count: int, kit: Kit) -> dict[int, list[list[_Track]]]:
    """Track rows of every part: quiet nets, then supplies, then switching nets bottom up in a lower part and the
    other way round in an upper part, with a grounded shield between quiet and switching tracks. A net and its
    image share a row where they do not overlap."""
    part_rows: dict[int, list[list[_Track]]] = {}
    for part in range(0, 2 * count + 2):
        members = parts.get(part, {})
        if not members:
            part_rows[part] = []
            continue
        by_class: dict[str, list[list[_Track]]] = {QUIET: [], SUPPLY: [], SWITCHING: []}
        seen: set[str] = set()
        for net in sorted(members):
            if net in seen:
                continue
            image = mirror_net(net, nets)
            group_nets = [net] if image == net or image not in members else [net, image]
            tracks = []
            for name in group_nets:
                xs = members[name] + trunks.get(name, [])
                low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
                short = max(0.0, TRACK_LEAST - (high - low)) / 2
                tracks.append(_Track(name, -kit.snap_up(short - low), kit.snap_up(high + short)))

            # Give a net and its image tracks of mirrored extent, so both carry the same wire
            if len(tracks) == 2:
                first, second = tracks
                low, high = min(first.low, -second.high), max(first.high, -second.low)
                first.low, first.high, second.low, second.high = low, high, -high, -low
            if len(tracks) == 2 and not (tracks[0].high + TRACK_SPACE < tracks[1].low
                                         or tracks[1].high + TRACK_SPACE < tracks[0].low):
                by_class[classes[net]] += [[tracks[0]], [tracks[1]]]
            else:
                by_class[classes[net]].append(tracks)
            seen |= set(group_nets)
        blocks = [_packed(by_class[name]) for name in (QUIET, SUPPLY, SWITCHING)]
        if part % 2:
            blocks.reverse()
        quiet_block = blocks[0] if part % 2 == 0 else blocks[2]
        switching_block = blocks[2] if part % 2 == 0 else blocks[0]
        if quiet_block and switching_block:
            everything = [track.low for block in blocks for row in block for track in row] + trunks[SHIELD]
            ends = [track.high for block in blocks for row in block for track in row] + trunks[SHIELD]
            shield = _Track(SHIELD, min(everything) - TRACK_END, max(ends) + TRACK_END, shield=True)
            blocks[1] = blocks[1] + [[shield]] if part % 2 == 0 else [[shield]] + blocks[1]
        part_rows[part] = [row for block in blocks for row in block]
    return part_rows


def read(text: str, kit: Kit) -> tuple[list[list[Unit]], set[str], dict[str, str]]:
    """The rows of drawn cells, every net and the class of each net, from the schematic."""
    devices = flatten(text)
    groups = group(devices)
    for item in groups:
        if not item.is_pmos and item.body != "VSS":
            raise ParameterError(f"nmos {item.name} has its body on {item.body}; only VSS is possible without a deep n-well")
    nets = all_nets(groups)
    missing = [port for port in PORT_ORDER if port not in nets]
    if missing:
        raise ParameterError(f"the schematic leaves ports unconnected to any device: {', '.join(missing)}")
    order = list(dict.fromkeys(device.block for device in devices))
    return rows(units(groups, kit), order), nets, net_classes(groups)


def plan(text: str, kit: Kit) -> Plan:
    stacked, nets, classes = read(text, kit)
    grid = kit.grid

    # Find each row's height and stubs from a trial placement at y = 0
    heights, trial_stubs = [], []
    for members in stacked:
        boxes, found = _place_row(None, members, 0.0, grid)
        heights.append(max(box.box[3] for box in boxes))
        trial_stubs.append(found)

    # Sort the stubs into the parts of the channels
    parts: dict[int, dict[str, list[float]]] = {}
    for row, found in enumerate(trial_stubs):
        for stub in found:
            part = 2 * (row + 1) if stub.up else 2 * row + 1
            parts.setdefault(part, {}).setdefault(stub.net, []).append(stub.x)
    trunks, spans = _trunks(parts, nets, len(stacked))
    part_rows = _tracks(parts, trunks, nets, classes, len(stacked), kit)

    # Stack rows and channels
    part_height = {part: len(found) * TRACK_PITCH for part, found in part_rows.items()}
    row_y, y = [], 0.0
    for index in range(len(stacked)):
        below = part_height.get(2 * index, 0.0) + part_height.get(2 * index + 1, 0.0)
        y += below + 2 * CHANNEL_MARGIN + (1.0 if index else 0.0)
        row_y.append(y)
        y += heights[index]
    top = y + part_height.get(2 * len(stacked), 0.0) + 2 * CHANNEL_MARGIN
    for part, found in part_rows.items():
        channel = part // 2
        if part % 2 == 0:
            base = (row_y[channel - 1] + heights[channel - 1] if channel else 0.0) + CHANNEL_MARGIN
        else:
            base = row_y[channel] - CHANNEL_MARGIN - len(found) * TRACK_PITCH if channel < len(stacked) else 0.0
        for index, row in enumerate(found):
            for track in row:
                track.y = base + index * TRACK_PITCH + TRACK_PITCH / 2

    # Find the stubs where the rows really go
    stubs: list[tuple[int, _Stub]] = []
    for index, members in enumerate(stacked):
        _, found = _place_row(None, members, row_y[index], grid)
        stubs += [(index, stub) for stub in found]
    return Plan(stacked, row_y, stubs, part_rows, trunks, spans, top)


def draw(text: str, kit: Kit) -> Canvas:
    layout = plan(text, kit)
    canvas = Canvas(kit, TOP)
    for index, members in enumerate(layout.rows):
        _place_row(canvas, members, layout.row_y[index], kit.grid)

    # Draw landings and stubs down or up to their tracks
    track_y = layout.track_y()
    for row, stub in layout.stubs:
        part = 2 * (row + 1) if stub.up else 2 * row + 1
        if stub.rail is not None:
            x0, y0, x1, y1 = stub.rail
            canvas.rect("met1", min(x0, stub.x - PAD / 2), y0, max(x1, stub.x + PAD / 2), y1)
            canvas.rect("met1", stub.x - PAD / 2, stub.y - PAD / 2, stub.x + PAD / 2, stub.y + PAD / 2)
        canvas.cut_array("via", stub.x - 0.075, stub.y - 0.075, stub.x + 0.075, stub.y + 0.075, kit.rule("via.1a"),
                         kit.rule("via.2"))
        target = track_y[part, stub.net]
        low, high = sorted((stub.y, target))
        canvas.rect("met2", stub.x - PAD / 2, low - 0.2, stub.x + PAD / 2, high + 0.2)
        canvas.cut_array("via2", stub.x - 0.1, target - 0.1, stub.x + 0.1, target + 0.1, kit.rule("via2.1a"),
                         kit.rule("via2.2"))

    # Draw the tracks, with a via up to every trunk that crosses them
    for found in layout.tracks.values():
        for row in found:
            for track in row:
                canvas.rect("met3", track.low, track.y - TRACK / 2, track.high, track.y + TRACK / 2)
                for x in layout.trunks.get(track.net, []):
                    canvas.cut_array("via3", x - 0.1, track.y - 0.1, x + 0.1, track.y + 0.1, kit.rule("via3.1"),
                                     kit.rule("via3.2"))

    # Draw the trunks, with the ports labelled at the edge they run to
    label_top = layout.top + EDGE_MARGIN
    label_bottom = -EDGE_MARGIN
    for net, xs in layout.trunks.items():
        ys = [y for (part, name), y in track_y.items() if name == net]
        if not ys:
            continue
        low, high = min(ys) - TRUNK / 2, max(ys) + TRUNK / 2
        low_part, high_part = layout.spans[net]
        if net in PORT_ORDER and low_part == layout.bottom_part:
            low = label_bottom
        if net in PORT_ORDER and high_part == layout.top_part:
            high = label_top
        for index, x in enumerate(sorted(xs)):
            canvas.rect("met4", x - TRUNK / 2, low, x + TRUNK / 2, high)
            if net in PORT_ORDER and index == len(xs) - 1:
                if low == label_bottom:
                    canvas.pin(net, "met4", x - TRUNK / 2, low, x + TRUNK / 2, low + 1.0)
                else:
                    canvas.pin(net, "met4", x - TRUNK / 2, high - 1.0, x + TRUNK / 2, high)

    # Mark the core as guarded, then ring it with a p+ tap on VSS
    canvas.to_origin()
    guarded = guarded_region(canvas, kit, "ptap", "VSS", RING_SPACING, RING_WIDTH)
    mark(canvas, kit, guarded, guard_text("ptap", "VSS", RING_WIDTH, RING_SPACING))
    draw_ring(canvas, kit, "ptap", "VSS", guarded, RING_SPACING, RING_WIDTH)
    canvas.to_origin()
    return canvas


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
