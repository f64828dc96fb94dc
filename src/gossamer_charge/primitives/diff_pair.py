"""Common-centroid differential pair."""

from __future__ import annotations

import dataclasses
import math

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_types
from .mos import DEVICES, Row, body_use, check_device, draw_cell, guard_name

MOST_FINGERS = 16
PORTS = ("INP", "INN", "OUTP", "OUTN", "TAIL", "BULK")
DRAINS = {"A": "OUTN", "B": "OUTP"}
GATES = {"A": "INP", "B": "INN"}


@dataclasses.dataclass(frozen=True)
class DifferentialPair:
    """Two matched devices of fingers gates each, width x length um per gate, sources on TAIL.

    Device A is gated by INP and drains to OUTN, and device B is gated by INN and drains to OUTP, so OUTP
    follows INP when each drain has a load, for nmos and pmos alike. fingers must be even, because one row
    holds a common centroid only then. The gates are placed ABBA, ABBAABBA and so on, between two dummies.
    With guard, the pair is enclosed in a tap ring on BULK, the net of its body.
    """

    name: str
    device: str
    width: float
    length: float
    fingers: int
    guard: bool = False


def validate(params: DifferentialPair, kit: Kit) -> None:
    check_types(params)
    check_device(kit, params.device, params.width, params.length)
    if not 2 <= params.fingers <= MOST_FINGERS or params.fingers % 2:
        raise ParameterError(f"fingers must be even, from 2 to {MOST_FINGERS}, not {params.fingers}")


def pattern(params: DifferentialPair) -> str:
    """Device of every active gate, left to right."""
    return "ABBA" * (params.fingers // 2)


def centroids(params: DifferentialPair) -> dict[str, float]:
    """Mean gate position of each device, in gate pitches from the first active gate."""
    order = pattern(params)
    return {device: math.fsum(index for index, name in enumerate(order) if name == device) / params.fingers for device in "AB"}


def schematic(params: DifferentialPair, kit: Kit) -> Subcircuit:
    model = kit.device(DEVICES[params.device])
    size = (("w", float(params.width)), ("l", float(params.length)))
    devices = []
    for device in "AB":
        for finger in range(params.fingers):
            devices.append(Device(f"M{device}{finger + 1}", (DRAINS[device], GATES[device], "TAIL", "BULK"), model, size))

    # The end dummies share A's outer drains and are held off from BULK
    for side in ("L", "R"):
        devices.append(Device(f"MD{side}", ("OUTN", "BULK", "BULK", "BULK"), model, size))
    title = f"{params.name}: {params.device} differential pair, 2 x {params.fingers} x {params.width:g}/{params.length:g}"
    if params.guard:
        title += f", in its {guard_name(params.device)} guard ring on BULK"
    return Subcircuit(params.name, PORTS, tuple(devices), title)


def row(params: DifferentialPair) -> Row:
    order = pattern(params)

    # Put drains at even columns, each shared by two gates of one device
    columns = [DRAINS[order[0]]]
    for index in range(1, len(order)):
        columns.append("TAIL" if index % 2 else DRAINS[order[index]])
    columns.append(DRAINS[order[-1]])
    stripes = ("BULK",) + tuple(GATES[device] for device in order) + ("BULK",)
    return Row(DEVICES[params.device], params.width, params.length, ("BULK", *columns, "BULK"), stripes,
               ("TAIL", "OUTN", "OUTP"), "BULK", "INP", "INN")


def draw(params: DifferentialPair, kit: Kit) -> Canvas:
    return draw_cell(params.name, kit, row(params), params.device, "BULK", params.guard)


def views(params: DifferentialPair, kit: Kit) -> Views:
    directions = {"INP": "INPUT", "INN": "INPUT", "OUTP": "INOUT", "OUTN": "INOUT", "TAIL": "INOUT", "BULK": "INOUT"}
    return Views(params.name, schematic(params, kit), draw(params, kit), directions, {"BULK": body_use(params.device)})
