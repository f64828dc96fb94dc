"""Guard ring of p+ or n+ tap."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Subcircuit
from .common import Views, check_length, check_types

KINDS = {"ptap": "psdm", "ntap": "nsdm"}
PORTS = ("RING",)
LARGEST_SIDE = 1000.0
WIDEST = 10.0
FARTHEST = 50.0

# The guarded region is marked on a layer that the kit's layer map, Magic tech file and rule decks leave unused.
# Magic calls it an unknown layer when it reads the GDS, and skips it.
MARKERS = {"sky130A": (150, 0)}


@dataclasses.dataclass(frozen=True)
class GuardRing:
    """A closed tap ring, width um wide, whose inner edge lies spacing um outside the guarded rectangle."""

    name: str
    kind: str
    inner_width: float
    inner_height: float
    spacing: float
    width: float


def marker_layer(kit: Kit) -> tuple[int, int]:
    try:
        return MARKERS[kit.name]
    except KeyError:
        raise ParameterError(f"{kit.name} has no guard marker layer") from None


def least_width(kit: Kit, kind: str) -> float:
    """Narrowest ring that the rules allow.

    licon.7 asks for 0.12 um of tap on one pair of opposite sides of a tap contact, and the ring
    gives that along its length, so across the ring only the mcon and its met1 enclosure must fit.
    An n+ ring also carries its n-well, which must be nwell.1 wide after difftap.10 on both sides.
    """
    least = max(kit.rule("difftap.1"), kit.rule("licon.1"), kit.rule("ct.1") + 2 * kit.rule("m1.4"))
    if kind == "ntap":
        least = max(least, kit.rule("nwell.1") - 2 * kit.rule("difftap.10"))
    return kit.snap_up(least)


def least_spacing(kit: Kit) -> float:
    return kit.rule("difftap.3")


def marker_text(params: GuardRing) -> str:
    return f"guard {params.kind} {PORTS[0]} {float(params.width)} {float(params.spacing)}"


def validate(params: GuardRing, kit: Kit) -> None:
    check_types(params)
    if params.kind not in KINDS:
        raise ParameterError(f"kind must be one of {', '.join(KINDS)}, not {params.kind!r}")
    marker_layer(kit)
    check_length(kit, "width", params.width, least_width(kit, params.kind), WIDEST)
    check_length(kit, "spacing", params.spacing, least_spacing(kit), FARTHEST)
    check_length(kit, "inner_width", params.inner_width, kit.grid, LARGEST_SIDE)
    check_length(kit, "inner_height", params.inner_height, kit.grid, LARGEST_SIDE)

    # Check the hole left in the implant or the well
    if params.kind == "ptap":
        rule, inset, least = "psdm.1", kit.rule("nsd.5b"), kit.rule("psdm.1")
    else:
        rule, inset, least = "nwell.2a", kit.rule("difftap.10"), kit.rule("nwell.2a")
    for what, side in (("inner_width", params.inner_width), ("inner_height", params.inner_height)):
        hole = side + 2 * params.spacing - 2 * inset
        if hole < least - 1e-9:
            raise ParameterError(f"{what} {side:g} um with spacing {params.spacing:g} um leaves a {hole:.3f} um hole "
                                 f"in the {params.kind} ring's {rule.split('.')[0]}, below the {least:g} um of {rule}")


def schematic(params: GuardRing, kit: Kit) -> Subcircuit:
    title = (f"{params.name}: {params.kind} guard ring {params.width:g} um wide, {params.spacing:g} um around "
             f"{params.inner_width:g} um x {params.inner_height:g} um")
    return Subcircuit(params.name, PORTS, (), title)


def draw(params: GuardRing, kit: Kit) -> Canvas:
    canvas = Canvas(kit, params.name)
    width, height = params.inner_width, params.inner_height
    spacing, ring = params.spacing, params.width
    low, high_x, high_y = -spacing - ring, width + spacing + ring, height + spacing + ring
    sides = (
        (low, low, high_x, -spacing),
        (low, height + spacing, high_x, high_y),
        (low, -spacing, -spacing, height + spacing),
        (width + spacing, -spacing, high_x, height + spacing),
    )

    # Draw the tap, li and met1 loops
    for layer in ("tap", "li", "met1"):
        for side in sides:
            canvas.rect(layer, *side)

    # Cover the loop with implant and well
    implant = kit.rule("nsd.5b")
    for x0, y0, x1, y1 in _loop(low - implant, low - implant, high_x + implant, high_y + implant, ring + 2 * implant):
        canvas.rect(KINDS[params.kind], x0, y0, x1, y1)
    if params.kind == "ntap":
        well = kit.rule("difftap.10")
        for x0, y0, x1, y1 in _loop(low - well, low - well, high_x + well, high_y + well, ring + 2 * well):
            canvas.rect("nwell", x0, y0, x1, y1)

    # Place contacts along every side
    # The left and right columns stop one cut space short of the bottom and top rows.
    for cut, size, space, across in (("licon", kit.rule("licon.1"), kit.rule("licon.2"), 0.0),
                                     ("mcon", kit.rule("ct.1"), kit.rule("ct.2"), kit.rule("m1.4"))):
        canvas.cut_array(cut, -spacing, low + across, width + spacing, -spacing - across, size, space)
        canvas.cut_array(cut, -spacing, height + spacing + across, width + spacing, high_y - across, size, space)
        canvas.cut_array(cut, low + across, -spacing + space, -spacing - across, height + spacing - space, size, space)
        canvas.cut_array(cut, width + spacing + across, -spacing + space, high_x - across, height + spacing - space, size, space)

    # Label the bottom side
    canvas.pin(PORTS[0], "met1", *sides[0])

    # Mark the guarded region and what it requires
    marker = canvas.layout.layer(*marker_layer(kit))
    region = canvas.box(0, 0, width, height)
    canvas.cell.shapes(marker).insert(region)
    centre = region.center()
    canvas.cell.shapes(marker).insert(db.Text(marker_text(params), db.Trans(centre.x, centre.y)))
    canvas.to_origin()
    return canvas


def _loop(x0: float, y0: float, x1: float, y1: float, band: float) -> tuple[tuple[float, float, float, float], ...]:
    return (
        (x0, y0, x1, y0 + band),
        (x0, y1 - band, x1, y1),
        (x0, y0 + band, x0 + band, y1 - band),
        (x1 - band, y0 + band, x1, y1 - band),
    )


def views(params: GuardRing, kit: Kit) -> Views:
    use = "GROUND" if params.kind == "ptap" else "POWER"
    return Views(params.name, schematic(params, kit), draw(params, kit), {"RING": "INOUT"}, {"RING": use})
