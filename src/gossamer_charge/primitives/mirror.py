"""Current mirror with interdigitated outputs."""

from __future__ import annotations

import dataclasses
import math

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_types
from .mos import DEVICES, Row, body_use, check_device, draw_cell, guard_name

MOST_REFERENCE_FINGERS = 16
MOST_OUTPUTS = 8
MOST_FINGERS = 64
REFERENCE = "IN"


@dataclasses.dataclass(frozen=True)
class CurrentMirror:
    """A diode-connected reference of reference_fingers gates and outputs of output_fingers gates each.

    Every gate is unit_width x length um, every gate is on IN and every source on RAIL, and the body is
    tied to RAIL. Each output's finger count must be a whole multiple of the reference's, which sets its
    ratio, and the reference's must be even, so every drain column is shared by two gates of one device
    and the row ends on RAIL columns with a dummy outside each. With guard, the mirror is enclosed in a tap
    ring on RAIL, the net of its body.
    """

    name: str
    device: str
    unit_width: float
    length: float
    reference_fingers: int
    output_fingers: tuple[int, ...]
    guard: bool = False


def output_net(index: int) -> str:
    return f"OUT{index}"


def ports(params: CurrentMirror) -> tuple[str, ...]:
    return (REFERENCE, *(output_net(index) for index in range(len(params.output_fingers))), "RAIL")


def validate(params: CurrentMirror, kit: Kit) -> None:
    check_types(params)
    check_device(kit, params.device, params.unit_width, params.length, "unit_width")
    reference = params.reference_fingers
    if not 2 <= reference <= MOST_REFERENCE_FINGERS or reference % 2:
        raise ParameterError(f"reference_fingers must be even, from 2 to {MOST_REFERENCE_FINGERS}, not {reference}")
    if not 1 <= len(params.output_fingers) <= MOST_OUTPUTS:
        raise ParameterError(f"a mirror needs 1 to {MOST_OUTPUTS} outputs, not {len(params.output_fingers)}")
    for index, fingers in enumerate(params.output_fingers):
        if isinstance(fingers, bool) or fingers < reference or fingers % reference:
            raise ParameterError(f"output {index} has {fingers!r} fingers, which is no whole multiple of the "
                                 f"{reference} reference fingers")
    total = reference + sum(params.output_fingers)
    if total > MOST_FINGERS:
        raise ParameterError(f"the mirror has {total} fingers, above the most {MOST_FINGERS}")


def schematic(params: CurrentMirror, kit: Kit) -> Subcircuit:
    model = kit.device(DEVICES[params.device])
    size = (("w", float(params.unit_width)), ("l", float(params.length)))
    devices = [Device(f"MR{finger + 1}", (REFERENCE, REFERENCE, "RAIL", "RAIL"), model, size)
               for finger in range(params.reference_fingers)]
    for index, fingers in enumerate(params.output_fingers):
        devices += [Device(f"MO{index}_{finger + 1}", (output_net(index), REFERENCE, "RAIL", "RAIL"), model, size)
                    for finger in range(fingers)]
    ratio = ":".join(str(fingers // params.reference_fingers) for fingers in (params.reference_fingers, *params.output_fingers))
    title = (f"{params.name}: {params.device} current mirror {ratio}, {params.reference_fingers} reference gates of "
             f"{params.unit_width:g}/{params.length:g}")
    if params.guard:
        title += f", in its {guard_name(params.device)} guard ring on RAIL"
    return Subcircuit(params.name, ports(params), tuple(devices), title)


def units(params: CurrentMirror) -> list[str]:
    """Drain net of every pair of gates, left to right.

    The left half interleaves the devices in proportion to their pairs and the right half mirrors it.
    A device with an odd number of pairs puts its last pair in the middle, so only when two or more
    devices do that are their centroids off the centre.
    """
    counts = {REFERENCE: params.reference_fingers // 2}
    counts.update({output_net(index): fingers // 2 for index, fingers in enumerate(params.output_fingers)})
    halves = {net: count // 2 for net, count in counts.items()}
    total = sum(halves.values())
    order = list(counts)
    left, placed = [], {net: 0 for net in counts}
    for step in range(total):
        # Pick the device furthest behind its share
        net = max((net for net in order if placed[net] < halves[net]),
                  key=lambda net: ((step + 1) * halves[net] / total - placed[net], -order.index(net)))
        placed[net] += 1
        left.append(net)
    middle = [net for net in order if counts[net] % 2]
    return left + middle + left[::-1]


def pattern(params: CurrentMirror) -> list[str]:
    """Drain net of every active gate, left to right."""
    return [net for net in units(params) for _ in range(2)]


def centroid_offsets(params: CurrentMirror) -> dict[str, float]:
    """Distance of each device's centroid from the row's centre, in gate pitches."""
    gates = pattern(params)
    middle = (len(gates) - 1) / 2
    offsets = {}
    for net in ports(params)[:-1]:
        places = [index for index, name in enumerate(gates) if name == net]
        offsets[net] = math.fsum(places) / len(places) - middle
    return offsets


def row(params: CurrentMirror) -> Row:
    columns = ["RAIL", "RAIL"]
    for net in units(params):
        columns += [net, "RAIL"]
    columns.append("RAIL")
    gates = len(columns) - 3
    stripes = ("RAIL",) + (REFERENCE,) * gates + ("RAIL",)
    rails = ("RAIL", *(output_net(index) for index in range(len(params.output_fingers))))
    return Row(DEVICES[params.device], params.unit_width, params.length, tuple(columns), stripes, rails, "RAIL", REFERENCE)


def draw(params: CurrentMirror, kit: Kit) -> Canvas:
    return draw_cell(params.name, kit, row(params), params.device, "RAIL", params.guard)


def views(params: CurrentMirror, kit: Kit) -> Views:
    directions = {net: "INOUT" for net in ports(params)}
    return Views(params.name, schematic(params, kit), draw(params, kit), directions, {"RAIL": body_use(params.device)})
