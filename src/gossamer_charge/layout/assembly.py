"""Placing drawn cells into a larger cell and wiring them."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .canvas import Canvas, Pin

# Metal stack of sky130 from li upwards, with the cut below each metal and its rule names
STACK = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3", "met5": "via4"}
CUT_RULES = {
    # cut: (size, spacing, enclosure below, enclosure above)
    "mcon": ("ct.1", "ct.2", 0.0, "m1.5"),
    "via": ("via.1a", "via.2", "via.5a", "m2.5"),
    "via2": ("via2.1a", "via2.2", "via2.5", "via2.5"),
    "via3": ("via3.1", "via3.2", "via3.5", "m4.3"),
    "via4": ("via4.1", "via4.2", "via4.4", "m5.3"),
}
WIDTHS = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1", "met5": "m5.1"}


@dataclasses.dataclass(frozen=True)
class Placed:
    """A cell copied into the assembly, with its pins moved to the assembly's coordinates."""

    name: str
    pins: tuple[Pin, ...]
    box: tuple[float, float, float, float]

    def pin(self, net: str) -> Pin:
        found = [pin for pin in self.pins if pin.net == net]
        if len(found) != 1:
            raise ValueError(f"{self.name} has {len(found)} pins named {net}")
        return found[0]


def place(target: Canvas, source: Canvas, x: float, y: float, mirror_x: bool = False, name: str = "") -> Placed:
    """Copy the drawing of source into target with its lower left corner at (x, y), without its labels.

    Labels and pin shapes stay behind, so that only the assembly's own ports are named in the result."""
    kit = target.kit
    extent = source.cell.bbox()
    if mirror_x:
        move = db.Trans(kit.nm(x) + extent.right, kit.nm(y) - extent.bottom) * db.Trans.M90
    else:
        move = db.Trans(kit.nm(x) - extent.left, kit.nm(y) - extent.bottom)
    for layer_name, spec in kit.layers.items():
        source_index = source.layout.find_layer(spec.number, spec.drawing)
        if source_index is None:
            continue
        region = db.Region(source.cell.begin_shapes_rec(source_index)).transformed(move)
        target.cell.shapes(target.index(layer_name)).insert(region)
    pins = []
    for pin in source.pins:
        box = move * source.box(*pin.box)
        pins.append(Pin(pin.net, pin.layer, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
    outline = move * extent
    return Placed(name or source.name, tuple(pins),
                  (outline.left / 1000, outline.bottom / 1000, outline.right / 1000, outline.top / 1000))


def cut_stack(canvas: Canvas, x0: float, y0: float, x1: float, y1: float, lower: str, upper: str) -> None:
    """Join two metals over a rectangle with every cut and metal between them."""
    kit = canvas.kit
    low, high = STACK.index(lower), STACK.index(upper)
    if low >= high:
        raise ValueError(f"{lower} must lie below {upper}")
    for level in range(low + 1, high + 1):
        metal = STACK[level]
        cut = CUTS[metal]
        size, space, _, _ = CUT_RULES[cut]
        margin = max(_enclosure(kit, CUT_RULES[cut][2]), _enclosure(kit, CUT_RULES[cut][3]))
        canvas.cut_array(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, kit.rule(size), kit.rule(space))
        canvas.rect(metal, x0, y0, x1, y1)
    canvas.rect(lower, x0, y0, x1, y1)


def _enclosure(kit, rule) -> float:
    return rule if isinstance(rule, float) else kit.rule(rule)


def wire(canvas: Canvas, layer: str, points: list[tuple[float, float]], width: float) -> None:
    """A Manhattan path of rectangles, each segment widened by half the width past its ends."""
    if width < canvas.kit.rule(WIDTHS[layer]) - 1e-9:
        raise ValueError(f"{layer} wire of {width} um is narrower than {WIDTHS[layer]}")
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        canvas.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
