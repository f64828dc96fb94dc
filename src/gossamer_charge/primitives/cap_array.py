"""Common-centroid MIM capacitor array with a ring of dummies."""

from __future__ import annotations

import dataclasses
import math

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_length, check_name, check_types
from .mim import draw_unit

SMALLEST_UNIT = 4.0
LARGEST_UNIT = 30.0
MOST_ROWS = 32
MOST_COLUMNS = 64
MOST_SINGLES = 4

# Wiring in um: bridges between units, exit tabs and the buses below the array
BRIDGE = 2.0
CENTRE_GAP = 3.0
RING_GAP = 3.0
TAB = 1.2
BUS = 1.6
BUS_SPACE = 1.0
BUS_CLEARANCE = 1.5
TRACK = 0.4
PIN_LENGTH = 3.0
SINGLE_OFFSET = 2.0


@dataclasses.dataclass(frozen=True)
class CapGroup:
    """units of one capacitor; bottom names its bottom-plate net, which groups may share."""

    name: str
    units: int
    bottom: str


@dataclasses.dataclass(frozen=True)
class CapArray:
    """Every group of rows units or a multiple of it fills whole columns; a group of one unit is placed
    in the centre column, whose other places are dummies. The first group is the reference of the ratios."""

    name: str
    unit_width: float
    unit_length: float
    rows: int
    groups: tuple[CapGroup, ...]
    dummy_net: str = "DUMMY"


def top_net(group: CapGroup) -> str:
    return f"TOP_{group.name}"


def bottom_nets(params: CapArray) -> list[str]:
    return list(dict.fromkeys(group.bottom for group in params.groups))


def ports(params: CapArray) -> tuple[str, ...]:
    return tuple([top_net(group) for group in params.groups] + bottom_nets(params) + [params.dummy_net])


def _singles(params: CapArray) -> list[CapGroup]:
    return [group for group in params.groups if group.units % params.rows]


def validate(params: CapArray, kit: Kit) -> None:
    check_types(params)
    if not params.groups:
        raise ParameterError("an array needs at least one group")
    for group in params.groups:
        check_types(group, "group name")
        if group.units < 1:
            raise ParameterError(f"group {group.name} needs at least one unit, not {group.units}")
        check_name(f"bottom net of group {group.name}", group.bottom)
    check_name("dummy net", params.dummy_net)
    names = [group.name for group in params.groups]
    if len(set(names)) != len(names):
        raise ParameterError(f"group names must differ: {', '.join(names)}")
    nets = [top_net(group) for group in params.groups] + bottom_nets(params) + [params.dummy_net]
    if len(set(nets)) != len(nets):
        raise ParameterError(f"top, bottom and dummy nets must differ: {', '.join(nets)}")
    check_length(kit, "unit_width", params.unit_width, SMALLEST_UNIT, LARGEST_UNIT, 4,
                 "because the straps and exits lie at a quarter and three quarters of the unit width")
    check_length(kit, "unit_length", params.unit_length, SMALLEST_UNIT, LARGEST_UNIT, 2,
                 "because the ring straps and the single-unit tabs are centred on the unit length")
    if not 1 <= params.rows <= MOST_ROWS:
        raise ParameterError(f"rows must lie from 1 to {MOST_ROWS}, not {params.rows}")

    # Columns and the centre column
    singles = _singles(params)
    for group in singles:
        if group.units != 1:
            raise ParameterError(f"group {group.name} has {group.units} units: use a multiple of the {params.rows} rows, "
                                 "or one unit for the centre column")
    if len(singles) > min(MOST_SINGLES, params.rows):
        raise ParameterError(f"the centre column holds at most {min(MOST_SINGLES, params.rows)} single units, "
                             f"not {len(singles)}")
    odd = [group.name for group in params.groups if group not in singles and (group.units // params.rows) % 2]
    if len(odd) > 1 or (odd and singles):
        raise ParameterError("only one group may have an odd number of columns, and none when single units take "
                             f"the centre column (odd: {', '.join(odd) or 'none'})")
    if len(column_groups(params)) > MOST_COLUMNS:
        raise ParameterError(f"the array needs more than {MOST_COLUMNS} columns")

    # Side by side exits of the centre column
    if len(singles) > 2:
        inner, outer = _single_tracks(params, kit)
        least = kit.rule("m5.1") + kit.rule("m5.2")
        if outer - inner < least - 1e-9:
            widest_via = 2 * _via4_reach(kit)
            raise ParameterError(f"unit_width {params.unit_width!r} um leaves no room for two single-unit exits side by "
                                 f"side on met5, so {len(singles)} single units need a unit width of at least "
                                 f"{least + widest_via:g} um")


def column_groups(params: CapArray) -> list[CapGroup | None]:
    """The group of each core column, left to right; None is the centre column of single units.

    The left half interleaves the groups in proportion to their columns, and the right half mirrors it,
    so every group's centroid lies on the array's centre line."""
    whole = [group for group in params.groups if group.units % params.rows == 0]
    halves = {group.name: group.units // params.rows // 2 for group in whole}
    left, placed = [], {name: 0 for name in halves}
    total = sum(halves.values())
    for step in range(total):
        # Pick the group that is furthest behind its share
        group = max((group for group in whole if placed[group.name] < halves[group.name]),
                    key=lambda group: ((step + 1) * halves[group.name] / total - placed[group.name], -whole.index(group)))
        placed[group.name] += 1
        left.append(group)
    odd = [group for group in whole if (group.units // params.rows) % 2]
    centre: list[CapGroup | None] = odd if odd else ([None] if _singles(params) else [])
    return left + centre + left[::-1]


def schematic(params: CapArray, kit: Kit) -> Subcircuit:
    model = kit.device("mim")
    size = (("w", float(params.unit_width)), ("l", float(params.unit_length)))
    devices = []
    for group in params.groups:
        for unit in range(group.units):
            devices.append(Device(f"C{group.name}_{unit}", (top_net(group), group.bottom), model, size))
    for unit in range(dummy_count(params)):
        devices.append(Device(f"CD_{unit}", (params.dummy_net, params.dummy_net), model, size))
    units = ", ".join(f"{group.name} {group.units}" for group in params.groups)
    return Subcircuit(params.name, ports(params), tuple(devices),
                      f"{params.name}: common-centroid MIM array ({units}) of {params.unit_width:g} um x "
                      f"{params.unit_length:g} um units")


def _via4_reach(kit: Kit) -> float:
    return kit.rule("via4.1") / 2 + kit.rule("via4.4")


def _landing(kit: Kit, wanted: float, span: float) -> float:
    """Centre of a via4 on a unit's top plate, from the capm edge, as near the wanted centre as Magic allows.

    Magic merges the via3 cuts of a unit into one MIM contact, which reaches the capm edge less the via3 array's
    centring margin, and it cuts that contact away under a via4 grown by via4.4. A via4 that ends just inside the
    contact leaves a sliver narrower than via3.1 + 2 via3.4, so the via4 is moved to the met4 edge, where its grown
    area covers the contact's edge at every unit size."""
    reach = _via4_reach(kit)
    contact_edge = kit.rule("capm.4") + (kit.rule("via3.1") + kit.rule("via3.2")) / 2 - kit.rule("via3.4")
    clear = contact_edge + kit.rule("via3.1") + 2 * kit.rule("via3.4")
    if wanted - reach < clear - 1e-9:
        wanted = reach
    if span - wanted - reach < clear - 1e-9:
        wanted = span - reach
    return round(wanted, 3)


def _single_tracks(params: CapArray, kit: Kit) -> tuple[float, float]:
    """Inner and outer met5 tracks of the single units, from the left edge of the centre column's capm."""
    middle = params.unit_width / 2
    return (_landing(kit, middle - SINGLE_OFFSET, params.unit_width),
            _landing(kit, middle + SINGLE_OFFSET, params.unit_width))


def dummy_count(params: CapArray) -> int:
    columns = len(column_groups(params))
    fillers = params.rows - len(_singles(params)) if _singles(params) else 0
    return 2 * (columns + 2) + 2 * params.rows + fillers


@dataclasses.dataclass
class _Grid:
    """capm lower-left corners of every place, ring included, indexed from -1."""

    xs: dict[int, float]
    ys: dict[int, float]
    width: float
    length: float

    def box(self, row: int, column: int) -> tuple[float, float, float, float]:
        x, y = self.xs[column], self.ys[row]
        return x, y, x + self.width, y + self.length


def _grid(params: CapArray, kit: Kit, columns: list[CapGroup | None]) -> _Grid:
    gap = kit.snap_up(max(kit.rule("capm.2b") + 2 * kit.rule("capm.3"), kit.rule("capm.11") + kit.rule("capm.3")))
    centre = columns.index(None) if None in columns else None
    xs, x = {}, 0.0
    for column in range(-1, len(columns) + 1):
        xs[column] = round(x, 3)
        wide = centre is not None and column in (centre - 1, centre)
        x += params.unit_width + (CENTRE_GAP if wide else gap)
    ys, y = {-1: 0.0}, params.unit_length + RING_GAP
    for row in range(params.rows):
        ys[row] = round(y, 3)
        y += params.unit_length + gap
    ys[params.rows] = round(ys[params.rows - 1] + params.unit_length + RING_GAP, 3)
    return _Grid(xs, ys, params.unit_width, params.unit_length)


def _bridge(canvas: Canvas, layers: tuple[str, ...], lower: tuple, upper: tuple, vertical: bool, centre: float) -> None:
    """Join two neighbouring units across their gap, on each layer, with a strap BRIDGE wide."""
    for layer in layers:
        if vertical:
            canvas.rect(layer, centre - BRIDGE / 2, lower[3], centre + BRIDGE / 2, upper[1])
        else:
            canvas.rect(layer, lower[2], centre - BRIDGE / 2, upper[0], centre + BRIDGE / 2)


def draw(params: CapArray, kit: Kit) -> Canvas:
    canvas = Canvas(kit, params.name)
    columns = column_groups(params)
    grid = _grid(params, kit, columns)
    rows, count = params.rows, len(columns)
    width, length = params.unit_width, params.unit_length
    plate = kit.rule("capm.3")
    singles = _singles(params)
    centre = columns.index(None) if None in columns else None
    first_single = (rows - len(singles)) // 2
    single_rows = {first_single + index: group for index, group in enumerate(singles)}

    def net_of(row: int, column: int) -> str:
        if row in (-1, rows) or column in (-1, count):
            return "dummy"
        if column == centre:
            return single_rows[row].name if row in single_rows else "dummy"
        return columns[column].name

    # Units
    for row in range(-1, rows + 1):
        for column in range(-1, count + 1):
            x, y, _, _ = grid.box(row, column)
            draw_unit(canvas, kit, x, y, width, length)

    # Straps within each column: tops on met4 left of centre, bottoms on met3 right of centre
    for column in range(-1, count + 1):
        x = grid.xs[column]
        for row in range(-1, rows):
            here, above = net_of(row, column), net_of(row + 1, column)
            if here != above or (here != "dummy" and column == centre):
                continue
            if here == "dummy":
                _bridge(canvas, ("met3", "met4"), grid.box(row, column), grid.box(row + 1, column), True, x + width / 2)
            else:
                _bridge(canvas, ("met4",), grid.box(row, column), grid.box(row + 1, column), True, x + width / 4)
                _bridge(canvas, ("met3",), grid.box(row, column), grid.box(row + 1, column), True, x + 3 * width / 4)

    # Dummy ring along the bottom and top rows
    for row in (-1, rows):
        for column in range(-1, count):
            _bridge(canvas, ("met3", "met4"), grid.box(row, column), grid.box(row, column + 1), False,
                    grid.ys[row] + length / 2)

    # Tie the dummies' top plates to their bottom plates once
    left_gap = grid.xs[-1] + width + 0.35
    right_gap = grid.xs[0] - 0.35
    middle = grid.ys[-1] + length / 2
    canvas.cut_array("via3", left_gap, middle - BRIDGE / 2 + 0.1, right_gap, middle + BRIDGE / 2 - 0.1,
                     kit.rule("via3.1"), kit.rule("via3.2"))

    # Buses below the ring, one slot per top net and per bottom net
    whole = [group for group in params.groups if group not in singles]
    top_slots = {top_net(group): index for index, group in enumerate(whole)}
    # Bottom buses sit below the top buses, so no top bus lies over a bottom bus
    bottom_slots = {net: len(top_slots) + index for index, net in enumerate(dict.fromkeys(group.bottom for group in whole))}
    bus_top = grid.ys[-1] - plate - BUS_CLEARANCE

    def slot(index: int) -> tuple[float, float]:
        high = bus_top - index * (BUS + BUS_SPACE)
        return high - BUS, high

    bus_left, bus_right = grid.xs[-1], grid.xs[count] + width
    for net, index in top_slots.items():
        low, high = slot(index)
        canvas.rect("met4", bus_left, low, bus_right, high)
        canvas.pin(net, "met4", bus_left, low, bus_right, high)
    for net, index in bottom_slots.items():
        low, high = slot(index)
        canvas.rect("met1", bus_left, low, bus_right, high)
        canvas.pin(net, "met1", bus_left, low, bus_right, high)
    top_end = slot(max(top_slots.values(), default=0))[0]
    bottom_end = slot(max(bottom_slots.values(), default=0))[0]

    # Land the exit vias at the lower or upper edge of a unit
    via4, via4_space = kit.rule("via4.1"), kit.rule("via4.2")
    via4_low = _landing(kit, 0.0, length) - via4 / 2
    via4_high = _landing(kit, length, length) - via4 / 2

    # Column exits: every column runs to the last bus, so each unit carries the same wiring
    for column, group in enumerate(columns):
        if group is None:
            continue
        x, y, _, _ = grid.box(0, column)
        track = x + _landing(kit, width / 4, width)
        low, high = slot(top_slots[top_net(group)])
        canvas.rect("met5", track - kit.rule("m5.1") / 2, top_end, track + kit.rule("m5.1") / 2,
                    y + via4_low + via4 + kit.rule("m5.3"))
        canvas.cut_array("via4", track - via4 / 2, y + via4_low, track + via4 / 2, y + via4_low + via4, via4, via4_space)
        canvas.cut_array("via4", track - via4 / 2, low + (BUS - via4) / 2, track + via4 / 2, low + (BUS + via4) / 2,
                         via4, via4_space)

        # Bottom plate tab, via2 and met2 down to the bottom bus
        tab_x = x + 3 * width / 4
        canvas.rect("met3", tab_x - 0.5, y - plate - 0.6, tab_x + 0.5, y - plate)
        canvas.cut_array("via2", tab_x - 0.2, y - plate - 0.515, tab_x + 0.2, y - 0.24, kit.rule("via2.1a"),
                         kit.rule("via2.2"))
        canvas.rect("met2", tab_x - TRACK / 2, bottom_end, tab_x + TRACK / 2, y - plate - 0.05)
        low, high = slot(bottom_slots[group.bottom])
        canvas.cut_array("via", tab_x - 0.1, low + 0.4, tab_x + 0.1, high - 0.4, kit.rule("via.1a"), kit.rule("via.2"))

    # Single units: tops on met5 over the centre column, bottoms through side tabs on met2
    if singles:
        x_centre = grid.xs[centre]
        lowest = min(top_end, bottom_end) - BUS_CLEARANCE
        highest = grid.ys[rows] + length + plate + BUS_CLEARANCE
        half = len(singles) // 2
        inner_track, outer_track = _single_tracks(params, kit)
        for index, (row, group) in enumerate(sorted(single_rows.items())):
            down = index < max(half, 1)
            # The single nearer its exit takes the inner track, so the other passes under its tab unconnected
            inner = index == 0 if down else index == len(singles) - 1
            _, y, _, _ = grid.box(row, centre)
            track = x_centre + (inner_track if inner else outer_track)
            end = lowest - PIN_LENGTH if down else highest + PIN_LENGTH
            start = y + (via4_low if down else via4_high)
            canvas.cut_array("via4", track - via4 / 2, start, track + via4 / 2, start + via4, via4, via4_space)
            rail = kit.rule("m5.1") / 2
            if down:
                canvas.rect("met5", track - rail, end, track + rail, start + via4 + kit.rule("m5.3"))
                canvas.pin(top_net(group), "met5", track - rail, end, track + rail, end + PIN_LENGTH)
            else:
                canvas.rect("met5", track - rail, start - kit.rule("m5.3"), track + rail, end)
                canvas.pin(top_net(group), "met5", track - rail, end - PIN_LENGTH, track + rail, end)

            tab_low, tab_high = y + length / 2 - 0.5, y + length / 2 + 0.5
            canvas.rect("met3", x_centre - plate - TAB, tab_low, x_centre - plate, tab_high)
            wire = x_centre - (0.44 if inner else 1.1)
            canvas.cut_array("via2", wire - 0.1, tab_low + 0.1, wire + 0.1, tab_high - 0.1, kit.rule("via2.1a"),
                             kit.rule("via2.2"))
            if down:
                canvas.rect("met2", wire - TRACK / 2, end, wire + TRACK / 2, tab_high)
                canvas.pin(group.bottom, "met2", wire - TRACK / 2, end, wire + TRACK / 2, end + PIN_LENGTH)
            else:
                canvas.rect("met2", wire - TRACK / 2, tab_low, wire + TRACK / 2, end)
                canvas.pin(group.bottom, "met2", wire - TRACK / 2, end - PIN_LENGTH, wire + TRACK / 2, end)

    # Dummy pin on the ring
    x, y, right, top = grid.box(-1, -1)
    canvas.pin(params.dummy_net, "met3", x - plate, y - plate, right + plate, top + plate)
    canvas.to_origin()
    return canvas


def views(params: CapArray, kit: Kit) -> Views:
    directions = {net: "INOUT" for net in ports(params)}
    return Views(params.name, schematic(params, kit), draw(params, kit), directions, {})


def centroid_offsets(params: CapArray) -> dict[str, float]:
    """Distance of each column group's centroid from the array's centre line, in columns."""
    columns = column_groups(params)
    middle = (len(columns) - 1) / 2
    offsets = {}
    for group in params.groups:
        places = [index for index, column in enumerate(columns) if column is not None and column.name == group.name]
        if places:
            offsets[group.name] = math.fsum(places) / len(places) - middle
    return offsets
