"""MOS transistor as a row of gate fingers."""

from __future__ import annotations

import dataclasses

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_length, check_types
from .guard_ring import enclose

# Device names of the records and the kit's keys for them
DEVICES = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "nfet_01v8_lvt": "nfet_lvt", "pfet_01v8_lvt": "pfet_lvt"}
MOST_FINGERS = 32
PORTS = ("D", "G", "S", "B")

# Heights of the stacked rows and the gaps between them, in um
TAP_HEIGHT = 0.41
TAP_GAP = 0.3
BAR_HEIGHT = 0.33
BAR_GAP = 0.25
RAIL_HEIGHT = 0.23
RAIL_GAP = 0.1
STRIP_MARGIN = 0.2
PAD_EXTRA = 0.05

# Guard ring of a guarded row, in um
# The body tap's implant reaches the row's extent, so the spacing must be at least nsd.5b + nsdm.1 (0.505 um).
GUARD_SPACING = 0.6
GUARD_WIDTH = 0.5


@dataclasses.dataclass(frozen=True)
class Transistor:
    """fingers gates of width x length um each, in one row with a source column at the left end."""

    name: str
    device: str
    width: float
    length: float
    fingers: int


@dataclasses.dataclass(frozen=True)
class Row:
    """One diffusion row, left to right: the net of every source or drain column and of every gate stripe.

    A stripe on the lower or upper net runs into that gate bar. A stripe on the body net is a dummy at an end
    of the row, and its poly is contacted to the end column outside it, which runs down to the body tap.
    Rails are met1 above the row, nearest first, and each column reaches its own rail with one mcon.
    """

    kit_device: str
    width: float
    length: float
    columns: tuple[str, ...]
    stripes: tuple[str, ...]
    rails: tuple[str, ...]
    body: str
    lower: str
    upper: str | None = None


def check_device(kit: Kit, device: str, width: float, length: float, width_name: str = "width") -> str:
    """The kit's key of a valid device and size."""
    if device not in DEVICES:
        raise ParameterError(f"device must be one of {', '.join(DEVICES)}, not {device!r}")
    key = DEVICES[device]
    kit.device(key)
    check_length(kit, width_name, width, kit.rule("mos.wmin"), kit.rule("mos.wmax"))
    check_length(kit, "length", length, kit.rule(f"length_min.{key}"), kit.rule("length_max"))
    return key


def validate(params: Transistor, kit: Kit) -> None:
    check_types(params)
    check_device(kit, params.device, params.width, params.length)
    if not 1 <= params.fingers <= MOST_FINGERS:
        raise ParameterError(f"fingers must lie from 1 to {MOST_FINGERS}, not {params.fingers}")


def schematic(params: Transistor, kit: Kit) -> Subcircuit:
    model = kit.device(DEVICES[params.device])
    size = (("w", float(params.width)), ("l", float(params.length)))
    devices = tuple(Device(f"M{finger + 1}", ("D", "G", "S", "B"), model, size) for finger in range(params.fingers))
    title = f"{params.name}: {params.device}, {params.fingers} x {params.width:g}/{params.length:g}"
    return Subcircuit(params.name, PORTS, devices, title)


def row(params: Transistor) -> Row:
    columns = tuple("S" if index % 2 == 0 else "D" for index in range(params.fingers + 1))
    return Row(DEVICES[params.device], params.width, params.length, columns, ("G",) * params.fingers, ("D", "S"), "B", "G")


def draw_row(canvas: Canvas, kit: Kit, row: Row) -> None:
    """Draw the row with its body tap below, the gate bars and the rails above, and pin every net on met1."""
    contact = kit.rule("licon.1")
    to_gate = kit.rule("licon.11")
    overhang = kit.rule("poly.8")
    poly_space = kit.rule("poly.2")
    enclosure = kit.rule("licon.8")
    inset = kit.rule("licon.8a")
    via = kit.rule("ct.1")
    npc = kit.rule("npc.enclosure")
    implant = kit.rule("nsd.5a")
    pmos = row.kit_device.startswith("p")
    last_stripe = len(row.stripes) - 1
    if len(row.columns) != len(row.stripes) + 1:
        raise ValueError(f"{len(row.stripes)} stripes need {len(row.stripes) + 1} columns, not {len(row.columns)}")

    # Place columns and stripes along the row
    pitch = row.length + contact + 2 * to_gate
    xs = [index * pitch for index in range(len(row.columns))]
    diff_end = contact / 2 + kit.rule("licon.5a")
    diff_left, diff_right = xs[0] - diff_end, xs[-1] + diff_end
    strip_left, strip_right = diff_left - STRIP_MARGIN, diff_right + STRIP_MARGIN

    def stripe_left(index: int) -> float:
        return xs[index] + contact / 2 + to_gate

    # Stack the rows from the bottom
    gap = BAR_GAP if row.upper is None else max(BAR_GAP, kit.snap_up(overhang + poly_space))
    tap_low, tap_high = 0.0, TAP_HEIGHT
    lower_low = tap_high + TAP_GAP
    lower_high = lower_low + BAR_HEIGHT
    diff_low = lower_high + gap
    diff_high = diff_low + row.width
    upper_low = diff_high + gap
    upper_high = upper_low + BAR_HEIGHT
    first_rail = upper_high + kit.rule("m1.2") if row.upper is not None else diff_high + RAIL_GAP
    rail_low = {net: first_rail + index * (RAIL_HEIGHT + kit.rule("m1.2")) for index, net in enumerate(row.rails)}

    # Draw the body tap
    tap_implant, diff_implant = ("nsdm", "psdm") if pmos else ("psdm", "nsdm")
    canvas.rect("tap", strip_left, tap_low, strip_right, tap_high)
    canvas.rect(tap_implant, strip_left - implant, tap_low - implant, strip_right + implant, tap_high + implant)
    canvas.cut_array("licon", strip_left + kit.rule("licon.7"), tap_low + 0.06, strip_right - kit.rule("licon.7"), tap_high - 0.06,
                     contact, kit.rule("licon.2"))
    canvas.rect("li", strip_left, tap_low, strip_right, tap_high)
    canvas.cut_array("mcon", strip_left + 0.06, tap_low + 0.06, strip_right - 0.06, tap_high - 0.06, via, kit.rule("ct.2"))
    canvas.rect("met1", strip_left, tap_low, strip_right, tap_high)
    if row.body not in row.rails:
        canvas.pin(row.body, "met1", strip_left, tap_low, strip_right, tap_high)

    # Draw diffusion, implant, well and threshold marker
    canvas.rect("diff", diff_left, diff_low, diff_right, diff_high)
    canvas.rect(diff_implant, diff_left - implant, diff_low - implant, diff_right + implant, diff_high + implant)
    if pmos:
        well = kit.rule("difftap.8")
        canvas.rect("nwell", strip_left - well, tap_low - well, strip_right + well, diff_high + well)
    if row.kit_device.endswith("_lvt"):
        margin = kit.rule("lvtn.4b")
        canvas.rect("lvtn", diff_left - margin, diff_low - margin, diff_right + margin, diff_high + margin)

    # Draw gate stripes and dummy pads
    cut_lefts = []
    tapped = set()
    for index, net in enumerate(row.stripes):
        left = stripe_left(index)
        right = left + row.length
        if net == row.lower:
            canvas.rect("poly", left, lower_low, right, diff_high + overhang)
        elif net == row.upper:
            canvas.rect("poly", left, diff_low - overhang, right, upper_high)
        elif net == row.body and index in (0, last_stripe):
            outer = 0 if index == 0 else index + 1
            if row.columns[outer] != row.body:
                raise ValueError(f"the dummy at stripe {index} needs a {row.body} column outside it")
            tapped.add(outer)
            canvas.rect("poly", left, lower_low, right, diff_high + overhang)

            # Widen the stripe outwards at the bar row for its contact
            if index == 0:
                cut = right - enclosure - contact
                canvas.rect("poly", min(left, cut - enclosure), lower_low, right, lower_high)
                canvas.rect("li", xs[outer] - contact / 2, lower_low, cut + contact, lower_high)
            else:
                cut = left + enclosure
                canvas.rect("poly", left, lower_low, max(right, cut + contact + enclosure), lower_high)
                canvas.rect("li", cut, lower_low, xs[outer] + contact / 2, lower_high)
            canvas.rect("licon", cut, lower_low + inset, cut + contact, lower_high - inset)
            cut_lefts.append(cut)
        else:
            raise ValueError(f"stripe {index} on {net} joins no gate bar and is no end dummy")

    # Draw the lower gate bar, cut back from the dummies by a poly space
    lower = [index for index, net in enumerate(row.stripes) if net == row.lower]
    bar_left = stripe_left(lower[0] - 1) + row.length + poly_space if lower[0] > 0 else diff_left
    bar_right = stripe_left(lower[-1] + 1) - poly_space if lower[-1] < last_stripe else diff_right
    canvas.rect("poly", bar_left, lower_low, bar_right, lower_high)
    canvas.cut_array("licon", bar_left + inset, lower_low + inset, bar_right - inset, lower_high - inset, contact, kit.rule("licon.2"))
    canvas.rect("li", bar_left, lower_low, bar_right, lower_high)
    canvas.cut_array("mcon", bar_left + 0.06, lower_low + 0.06, bar_right - 0.06, lower_high - 0.06, via, kit.rule("ct.2"))
    canvas.rect("met1", bar_left, lower_low, bar_right, lower_high)
    canvas.pin(row.lower, "met1", bar_left, lower_low, bar_right, lower_high)

    # Cover every contact of the bar row with one npc, because separate pieces would be closer than npc.2
    npc_left = min([bar_left + inset] + cut_lefts) - npc
    npc_right = max([bar_right - inset] + [cut + contact for cut in cut_lefts]) + npc
    canvas.rect("npc", npc_left, lower_low + inset - npc, npc_right, lower_high - inset + npc)

    # Draw the upper gate bar, contacted beyond each end of the risers and strapped on met1 over them
    if row.upper is not None:
        risers = [xs[index] for index, net in enumerate(row.columns) if net in rail_low]
        space = kit.rule("li.3")
        cuts = (risers[0] - contact / 2 - space - contact, risers[-1] + contact / 2 + space)
        canvas.rect("poly", cuts[0] - enclosure, upper_low, cuts[1] + contact + enclosure, upper_high)
        for cut, outwards in zip(cuts, (-PAD_EXTRA, PAD_EXTRA)):
            canvas.rect("licon", cut, upper_low + inset, cut + contact, upper_high - inset)
            canvas.rect("npc", cut - npc, upper_low + inset - npc, cut + contact + npc, upper_high - inset + npc)
            canvas.rect("li", min(cut, cut + outwards), upper_low, max(cut + contact, cut + contact + outwards), upper_high)
            canvas.rect("mcon", cut, upper_low + inset, cut + contact, upper_high - inset)
        strap = (cuts[0] - kit.rule("m1.5"), upper_low, cuts[1] + contact + kit.rule("m1.5"), upper_high)
        canvas.rect("met1", *strap)
        canvas.pin(row.upper, "met1", *strap)

    # Run source and drain columns on li, each to its own rail, the bar or the tap
    for index, (x, net) in enumerate(zip(xs, row.columns)):
        if net not in rail_low and net != row.lower and index not in tapped:
            raise ValueError(f"column {index} on {net} reaches no rail, bar or tap")
        canvas.cut_array("licon", x - contact / 2, diff_low + 0.06, x + contact / 2, diff_high - 0.06, contact, kit.rule("licon.2"))
        bottom = tap_low if index in tapped else lower_low if net == row.lower else diff_low - 0.02
        top = rail_low[net] + RAIL_HEIGHT if net in rail_low else diff_high + 0.02
        canvas.rect("li", x - contact / 2, bottom, x + contact / 2, top)
        if net in rail_low:
            canvas.rect("mcon", x - contact / 2, rail_low[net] + 0.03, x + contact / 2, rail_low[net] + 0.03 + via)

    # Draw the rails
    for net, low in rail_low.items():
        canvas.rect("met1", strip_left, low, strip_right, low + RAIL_HEIGHT)
        canvas.pin(net, "met1", strip_left, low, strip_right, low + RAIL_HEIGHT)


def guard_kind(device: str) -> str:
    return "ntap" if device.startswith("p") else "ptap"


def guard_name(device: str) -> str:
    return "n+" if device.startswith("p") else "p+"


def guard(canvas: Canvas, kit: Kit, device: str, body: str) -> Canvas:
    """Enclose the drawn row in a tap ring on its body net, p+ for nmos and n+ in the row's own n-well for pmos."""
    return enclose(canvas, kit, guard_kind(device), body, GUARD_SPACING, GUARD_WIDTH)


def body_use(device: str) -> str:
    return "POWER" if device.startswith("p") else "GROUND"


def draw_cell(name: str, kit: Kit, drawn: Row, device: str, body: str, guarded: bool) -> Canvas:
    """One row as a cell at the origin, enclosed in its guard ring on the body net when asked."""
    canvas = Canvas(kit, name)
    draw_row(canvas, kit, drawn)
    if guarded:
        return guard(canvas, kit, device, body)
    canvas.to_origin()
    return canvas


def draw(params: Transistor, kit: Kit) -> Canvas:
    return draw_cell(params.name, kit, row(params), params.device, "B", False)


def views(params: Transistor, kit: Kit) -> Views:
    directions = {"D": "INOUT", "G": "INPUT", "S": "INOUT", "B": "INOUT"}
    return Views(params.name, schematic(params, kit), draw(params, kit), directions, {"B": body_use(params.device)})
