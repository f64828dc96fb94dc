"""Transmission-gate switch: nmos and pmos fingers in parallel between A and B."""

from __future__ import annotations

import dataclasses

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas
from ..netlist import Device, Subcircuit
from .common import Views, check_length, check_types

FLAVOURS = {"standard": ("nfet", "pfet"), "lvt": ("nfet_lvt", "pfet_lvt")}
MOST_FINGERS = 32
PORTS = ("A", "B", "EN", "ENB", "VDD", "VSS")

# Spacing between the stacked rows of the cell, in um
GATE_BAR_GAP = 0.25
TAP_GAP = 0.3
MIDDLE_GAP = 0.8
TAP_HEIGHT = 0.41
BAR_HEIGHT = 0.33
RAIL_HEIGHT = 0.23


@dataclasses.dataclass(frozen=True)
class TransmissionGate:
    """Widths and lengths are per finger, in um. EN drives the nmos gates and ENB the pmos gates."""

    name: str
    nmos_width: float
    pmos_width: float
    nmos_length: float
    pmos_length: float
    fingers: int
    flavour: str = "standard"


def validate(params: TransmissionGate, kit: Kit) -> None:
    check_types(params)
    if params.flavour not in FLAVOURS:
        raise ParameterError(f"flavour must be one of {', '.join(FLAVOURS)}, not {params.flavour!r}")
    if not 1 <= params.fingers <= MOST_FINGERS:
        raise ParameterError(f"fingers must lie from 1 to {MOST_FINGERS}, not {params.fingers}")
    nmos, pmos = FLAVOURS[params.flavour]
    widest = kit.rule("mos.wmax")
    check_length(kit, "nmos_width", params.nmos_width, kit.rule("mos.wmin"), widest)
    check_length(kit, "pmos_width", params.pmos_width, kit.rule("mos.wmin"), widest)
    check_length(kit, "nmos_length", params.nmos_length, kit.rule(f"length_min.{nmos}"), kit.rule("length_max"))
    check_length(kit, "pmos_length", params.pmos_length, kit.rule(f"length_min.{pmos}"), kit.rule("length_max"))


def _column_net(column: int) -> str:
    return "A" if column % 2 == 0 else "B"


def schematic(params: TransmissionGate, kit: Kit) -> Subcircuit:
    nmos, pmos = (kit.device(device) for device in FLAVOURS[params.flavour])
    devices = []
    for finger in range(params.fingers):
        left, right = _column_net(finger), _column_net(finger + 1)
        devices.append(Device(f"MN{finger + 1}", (left, "EN", right, "VSS"), nmos,
                              (("w", float(params.nmos_width)), ("l", float(params.nmos_length)))))
    for finger in range(params.fingers):
        left, right = _column_net(finger), _column_net(finger + 1)
        devices.append(Device(f"MP{finger + 1}", (left, "ENB", right, "VDD"), pmos,
                              (("w", float(params.pmos_width)), ("l", float(params.pmos_length)))))
    title = (f"{params.name}: transmission gate, {params.fingers} x ({params.nmos_width:g}/{params.nmos_length:g} n, "
             f"{params.pmos_width:g}/{params.pmos_length:g} p), {params.flavour}")
    return Subcircuit(params.name, PORTS, tuple(devices), title)


def draw(params: TransmissionGate, kit: Kit) -> Canvas:
    canvas = Canvas(kit, params.name)
    grid = kit.grid
    contact = kit.rule("licon.1")
    to_gate = kit.rule("licon.11")
    diff_end = contact / 2 + kit.rule("licon.5a")
    implant = kit.rule("nsd.5a")
    longest = max(params.nmos_length, params.pmos_length)
    pitch = longest + contact + 2 * to_gate
    columns = [index * pitch for index in range(params.fingers + 1)]
    diff_left, diff_right = columns[0] - diff_end, columns[-1] + diff_end
    strip_left, strip_right = diff_left - 0.2, diff_right + 0.2

    def gate_left(column: int, length: float) -> float:
        slack = (longest - length) / 2
        slack = int(slack / grid + 1e-9) * grid
        return columns[column] + contact / 2 + to_gate + slack

    # Rows from the bottom
    tap_low = 0.0
    en_bar_low = tap_low + TAP_HEIGHT + TAP_GAP
    ndiff_low = en_bar_low + BAR_HEIGHT + GATE_BAR_GAP
    ndiff_high = ndiff_low + params.nmos_width
    pdiff_low = ndiff_high + MIDDLE_GAP
    pdiff_high = pdiff_low + params.pmos_width
    enb_bar_low = pdiff_high + GATE_BAR_GAP
    ntap_low = enb_bar_low + BAR_HEIGHT + TAP_GAP
    ntap_high = ntap_low + TAP_HEIGHT

    # Body ties
    for low, implant_layer, net in ((tap_low, "psdm", "VSS"), (ntap_low, "nsdm", "VDD")):
        high = low + TAP_HEIGHT
        canvas.rect("tap", strip_left, low, strip_right, high)
        canvas.rect(implant_layer, strip_left - implant, low - implant, strip_right + implant, high + implant)
        canvas.cut_array("licon", strip_left + kit.rule("licon.7"), low + 0.06, strip_right - kit.rule("licon.7"), high - 0.06,
                         contact, kit.rule("licon.2"))
        canvas.rect("li", strip_left, low, strip_right, high)
        canvas.cut_array("mcon", strip_left + 0.06, low + 0.06, strip_right - 0.06, high - 0.06, kit.rule("ct.1"), kit.rule("ct.2"))
        canvas.rect("met1", strip_left, low, strip_right, high)
        canvas.pin(net, "met1", strip_left, low, strip_right, high)

    # Diffusions and implants
    canvas.rect("diff", diff_left, ndiff_low, diff_right, ndiff_high)
    canvas.rect("nsdm", diff_left - implant, ndiff_low - implant, diff_right + implant, ndiff_high + implant)
    canvas.rect("diff", diff_left, pdiff_low, diff_right, pdiff_high)
    canvas.rect("psdm", diff_left - implant, pdiff_low - implant, diff_right + implant, pdiff_high + implant)
    well = kit.rule("difftap.8")
    canvas.rect("nwell", strip_left - well, pdiff_low - well, strip_right + well, ntap_high + well)
    if params.flavour == "lvt":
        margin = kit.rule("lvtn.4b")
        canvas.rect("lvtn", diff_left - margin, ndiff_low - margin, diff_right + margin, pdiff_high + margin)

    # Gate fingers and their bars
    for finger in range(params.fingers):
        x = gate_left(finger, params.nmos_length)
        canvas.rect("poly", x, en_bar_low, x + params.nmos_length, ndiff_high + kit.rule("poly.8"))
        x = gate_left(finger, params.pmos_length)
        canvas.rect("poly", x, pdiff_low - kit.rule("poly.8"), x + params.pmos_length, enb_bar_low + BAR_HEIGHT)
    for low, net in ((en_bar_low, "EN"), (enb_bar_low, "ENB")):
        high = low + BAR_HEIGHT
        canvas.rect("poly", diff_left, low, diff_right, high)
        inset = kit.rule("licon.8a")
        placed_low, placed_high = low + inset, high - inset
        canvas.cut_array("licon", diff_left + inset, placed_low, diff_right - inset, placed_high, contact, kit.rule("licon.2"))
        npc = kit.rule("npc.enclosure")
        canvas.rect("npc", diff_left + inset - npc, placed_low - npc, diff_right - inset + npc, placed_high + npc)
        canvas.rect("li", diff_left, low, diff_right, high)
        canvas.cut_array("mcon", diff_left + 0.06, low + 0.06, diff_right - 0.06, high - 0.06, kit.rule("ct.1"), kit.rule("ct.2"))
        canvas.rect("met1", diff_left, low, diff_right, high)
        canvas.pin(net, "met1", diff_left, low, diff_right, high)

    # Source and drain columns, joined from nmos to pmos on li
    rail_a_low = ndiff_high + 0.1
    rail_b_low = rail_a_low + RAIL_HEIGHT + 0.14
    for column, x in enumerate(columns):
        for low, high in ((ndiff_low, ndiff_high), (pdiff_low, pdiff_high)):
            canvas.cut_array("licon", x - contact / 2, low + 0.06, x + contact / 2, high - 0.06, contact, kit.rule("licon.2"))
        canvas.rect("li", x - contact / 2, ndiff_low - 0.02, x + contact / 2, pdiff_high + 0.02)
        rail = rail_a_low if _column_net(column) == "A" else rail_b_low
        canvas.rect("mcon", x - contact / 2, rail + 0.03, x + contact / 2, rail + 0.03 + kit.rule("ct.1"))

    # Rails for A and B
    for low, net in ((rail_a_low, "A"), (rail_b_low, "B")):
        canvas.rect("met1", strip_left, low, strip_right, low + RAIL_HEIGHT)
        canvas.pin(net, "met1", strip_left, low, strip_right, low + RAIL_HEIGHT)
    canvas.to_origin()
    return canvas


def views(params: TransmissionGate, kit: Kit) -> Views:
    directions = {"A": "INOUT", "B": "INOUT", "EN": "INPUT", "ENB": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
    uses = {"VDD": "POWER", "VSS": "GROUND"}
    return Views(params.name, schematic(params, kit), draw(params, kit), directions, uses)
