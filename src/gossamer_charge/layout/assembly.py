"""Placing drawn cells into a larger cell."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .canvas import Canvas, Pin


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


def _move(target_kit, source: Canvas, x: float, y: float, mirror_x: bool) -> db.Trans:
    extent = source.cell.bbox()
    if mirror_x:
        return db.Trans(target_kit.nm(x) + extent.right, target_kit.nm(y) - extent.bottom) * db.Trans.M90
    return db.Trans(target_kit.nm(x) - extent.left, target_kit.nm(y) - extent.bottom)


def placement(source: Canvas, x: float, y: float, mirror_x: bool = False, name: str = "") -> Placed:
    """Where source's outline and pins would lie with its lower left corner at (x, y), drawing nothing."""
    move = _move(source.kit, source, x, y, mirror_x)
    pins = []
    for pin in source.pins:
        box = move * source.box(*pin.box)
        pins.append(Pin(pin.net, pin.layer, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
    outline = move * source.cell.bbox()
    return Placed(name or source.name, tuple(pins),
                  (outline.left / 1000, outline.bottom / 1000, outline.right / 1000, outline.top / 1000))


def place(target: Canvas, source: Canvas, x: float, y: float, mirror_x: bool = False, name: str = "") -> Placed:
    """Copy the drawing of source into target with its lower left corner at (x, y), without its labels.

    Labels and pin shapes stay behind, so that only the assembly's own ports are named in the result."""
    kit = target.kit
    move = _move(kit, source, x, y, mirror_x)
    for layer_name, spec in kit.layers.items():
        source_index = source.layout.find_layer(spec.number, spec.drawing)
        if source_index is None:
            continue
        region = db.Region(source.cell.begin_shapes_rec(source_index)).transformed(move)
        target.cell.shapes(target.index(layer_name)).insert(region)
    return placement(source, x, y, mirror_x, name)
