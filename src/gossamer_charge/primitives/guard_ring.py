"""Guard ring of p+ or n+ tap."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Subcircuit
from .common import Views, check_length, check_name, check_types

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


def guard_text(kind: str, net: str, width: float, spacing: float) -> str:
    return f"guard {kind} {net} {float(width)} {float(spacing)}"


def marker_text(params: GuardRing) -> str:
    return guard_text(params.kind, PORTS[0], params.width, params.spacing)


def _check_hole(kind: str, what: str, side: float, spacing: float, rule: str, inset: float, least: float) -> None:
    hole = side + 2 * spacing - 2 * inset
    if hole < least - 1e-9:
        raise ParameterError(f"{what} {side:g} um with spacing {spacing:g} um leaves a {hole:.3f} um hole "
                             f"in the {kind} ring's {rule.split('.')[0]}, below the {least:g} um of {rule}")


def _check_ring(kit: Kit, kind: str, spacing: float, width: float) -> None:
    if kind not in KINDS:
        raise ParameterError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    marker_layer(kit)
    check_length(kit, "width", width, least_width(kit, kind), WIDEST)
    check_length(kit, "spacing", spacing, least_spacing(kit), FARTHEST)


def validate(params: GuardRing, kit: Kit) -> None:
    check_types(params)
    _check_ring(kit, params.kind, params.spacing, params.width)
    check_length(kit, "inner_width", params.inner_width, kit.grid, LARGEST_SIDE)
    check_length(kit, "inner_height", params.inner_height, kit.grid, LARGEST_SIDE)

    # Check the hole left in the implant or the well
    if params.kind == "ptap":
        rule, inset, least = "psdm.1", kit.rule("nsd.5b"), kit.rule("psdm.1")
    else:
        rule, inset, least = "nwell.2a", kit.rule("difftap.10"), kit.rule("nwell.2a")
    for what, side in (("inner_width", params.inner_width), ("inner_height", params.inner_height)):
        _check_hole(params.kind, what, side, params.spacing, rule, inset, least)


def schematic(params: GuardRing, kit: Kit) -> Subcircuit:
    title = (f"{params.name}: {params.kind} guard ring {params.width:g} um wide, {params.spacing:g} um around "
             f"{params.inner_width:g} um x {params.inner_height:g} um")
    return Subcircuit(params.name, PORTS, (), title)


def draw_ring(canvas: Canvas, kit: Kit, kind: str, net: str, guarded: tuple[float, float, float, float],
               spacing: float, ring: float) -> None:
    """Draw a closed tap ring around the guarded rectangle (left, bottom, right, top) and pin it on met1."""
    left, bottom, right, top = guarded
    low_x, low_y = left - spacing - ring, bottom - spacing - ring
    high_x, high_y = right + spacing + ring, top + spacing + ring
    sides = (
        (low_x, low_y, high_x, bottom - spacing),
        (low_x, top + spacing, high_x, high_y),
        (low_x, bottom - spacing, left - spacing, top + spacing),
        (right + spacing, bottom - spacing, high_x, top + spacing),
    )

    # Draw the tap, li and met1 loops
    for layer in ("tap", "li", "met1"):
        for side in sides:
            canvas.rect(layer, *side)

    # Cover the loop with implant and well
    implant = kit.rule("nsd.5b")
    for x0, y0, x1, y1 in _loop(low_x - implant, low_y - implant, high_x + implant, high_y + implant, ring + 2 * implant):
        canvas.rect(KINDS[kind], x0, y0, x1, y1)
    if kind == "ntap":
        well = kit.rule("difftap.10")
        for x0, y0, x1, y1 in _loop(low_x - well, low_y - well, high_x + well, high_y + well, ring + 2 * well):
            canvas.rect("nwell", x0, y0, x1, y1)
        _merge_wells(canvas, kit)

    # Place contacts along every side
    # The left and right columns stop one cut space short of the bottom and top rows.
    for cut, size, space, across in (("licon", kit.rule("licon.1"), kit.rule("licon.2"), 0.0),
                                     ("mcon", kit.rule("ct.1"), kit.rule("ct.2"), kit.rule("m1.4"))):
        canvas.cut_array(cut, left - spacing, low_y + across, right + spacing, bottom - spacing - across, size, space)
        canvas.cut_array(cut, left - spacing, top + spacing + across, right + spacing, high_y - across, size, space)
        canvas.cut_array(cut, low_x + across, bottom - spacing + space, left - spacing - across, top + spacing - space, size, space)
        canvas.cut_array(cut, right + spacing + across, bottom - spacing + space, high_x - across, top + spacing - space, size, space)

    # Label the bottom side
    canvas.pin(net, "met1", *sides[0])


def _merge_wells(canvas: Canvas, kit: Kit) -> None:
    """Fill every gap narrower than nwell.2a between n-well shapes, so the ring's well joins any well it guards."""
    # Size by one unit less than half the rule, so that a gap of exactly nwell.2a stays open.
    reach = kit.nm(kit.rule("nwell.2a") / 2) - 1
    wells = canvas.region("nwell")
    gaps = wells.sized(reach).sized(-reach) - wells
    if not gaps.is_empty():
        canvas.cell.shapes(canvas.index("nwell")).insert(gaps)


def mark(canvas: Canvas, kit: Kit, guarded: tuple[float, float, float, float], text: str) -> None:
    marker = canvas.layout.layer(*marker_layer(kit))
    region = canvas.box(*guarded)
    canvas.cell.shapes(marker).insert(region)
    centre = region.center()
    canvas.cell.shapes(marker).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def draw(params: GuardRing, kit: Kit) -> Canvas:
    canvas = Canvas(kit, params.name)
    guarded = (0.0, 0.0, params.inner_width, params.inner_height)
    draw_ring(canvas, kit, params.kind, PORTS[0], guarded, params.spacing, params.width)

    # Mark the guarded region and what it requires
    mark(canvas, kit, guarded, marker_text(params))
    canvas.to_origin()
    return canvas


def enclose(canvas: Canvas, kit: Kit, kind: str, net: str, spacing: float, width: float) -> Canvas:
    """Ring the whole drawing of canvas with a tap ring on net, mark it as guarded and move it to the origin.

    An ntap ring's n-well is joined to any n-well inside that comes within nwell.2a of it. The implant inside
    is left alone, so the spacing must keep the ring's implant clear of the same implant inside.
    """
    guarded = guarded_region(canvas, kit, kind, net, spacing, width)
    draw_ring(canvas, kit, kind, net, guarded, spacing, width)
    mark(canvas, kit, guarded, guard_text(kind, net, width, spacing))
    canvas.to_origin()
    return canvas


def guarded_region(canvas: Canvas, kit: Kit, kind: str, net: str, spacing: float, width: float
                   ) -> tuple[float, float, float, float]:
    """The extent of canvas, once a ring of this kind, spacing and width is known to fit around it."""
    _check_ring(kit, kind, spacing, width)
    check_name("net name", net)
    extent = canvas.extent()
    if extent.empty():
        raise ParameterError(f"{canvas.name} has nothing to enclose")
    dbu = canvas.layout.dbu
    guarded = (extent.left * dbu, extent.bottom * dbu, extent.right * dbu, extent.top * dbu)
    if not all(kit.on_grid(value) for value in guarded):
        raise ParameterError(f"{canvas.name} has an extent off the {kit.grid:g} um manufacturing grid")

    # Check the implant hole and the implant clearance
    implant, inset = KINDS[kind], kit.rule("nsd.5b")
    rule = f"{implant}.1"
    least = kit.rule(rule)
    for what, side in (("width", guarded[2] - guarded[0]), ("height", guarded[3] - guarded[1])):
        _check_hole(kind, f"{canvas.name} {what}", side, spacing, rule, inset, least)
    hole = canvas.box(*guarded).enlarged(kit.nm(spacing - inset), kit.nm(spacing - inset))
    near = db.Region(hole) - db.Region(hole.enlarged(-kit.nm(least), -kit.nm(least)))
    if not (canvas.region(implant) & near).is_empty():
        raise ParameterError(f"spacing {spacing:g} um brings the {kind} ring's {implant} within {least:g} um "
                             f"of the {implant} inside {canvas.name} ({rule})")
    return guarded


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
