"""Unit MIM capacitor on metal 3 (cap_mim_m3_1)."""

from __future__ import annotations

import dataclasses

from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_length, check_types

LARGEST_SIDE = 100.0
TAB = 1.0


@dataclasses.dataclass(frozen=True)
class MimCapacitor:
    """One MIM plate pair: top plate on met4 through via3, bottom plate on met3."""

    name: str
    width: float
    length: float


PORTS = ("TOP", "BOT")


def validate(params: MimCapacitor, kit: Kit) -> None:
    check_types(params)
    least = kit.rule("capm.1")
    check_length(kit, "width", params.width, least, LARGEST_SIDE)
    check_length(kit, "length", params.length, least, LARGEST_SIDE)


def schematic(params: MimCapacitor, kit: Kit) -> Subcircuit:
    device = Device("C1", ("TOP", "BOT"), kit.device("mim"), (("w", float(params.width)), ("l", float(params.length))))
    return Subcircuit(params.name, PORTS, (device,), f"{params.name}: MIM capacitor {params.width:g} um x {params.length:g} um")


def draw_unit(canvas: Canvas, kit: Kit, x: float, y: float, width: float, length: float) -> None:
    """One capacitor with its capm at (x, y): met3 bottom plate, via3 array and met4 top plate."""
    plate = kit.rule("capm.3")
    inset = kit.rule("capm.4")
    canvas.rect("capm", x, y, x + width, y + length)
    canvas.rect("met3", x - plate, y - plate, x + width + plate, y + length + plate)
    canvas.rect("met4", x, y, x + width, y + length)
    canvas.cut_array("via3", x + inset, y + inset, x + width - inset, y + length - inset, kit.rule("via3.1"), kit.rule("via3.2"))


def draw(params: MimCapacitor, kit: Kit) -> Canvas:
    canvas = Canvas(kit, params.name)
    width, length = params.width, params.length
    plate = kit.rule("capm.3")

    # Plates, with a met3 tab for the bottom pin
    draw_unit(canvas, kit, 0, 0, width, length)
    canvas.rect("met3", -plate - TAB, -plate, -plate, length + plate)

    # Pins
    canvas.pin("TOP", "met4", 0, 0, width, length)
    canvas.pin("BOT", "met3", -plate - TAB, -plate, -plate, length + plate)
    canvas.to_origin()
    return canvas


def views(params: MimCapacitor, kit: Kit) -> Views:
    return Views(params.name, schematic(params, kit), draw(params, kit), {"TOP": "INOUT", "BOT": "INOUT"}, {})
