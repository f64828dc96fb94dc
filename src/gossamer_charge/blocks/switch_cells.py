"""Sampling stage, feedback and reset cells of the modulator."""

from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

from ..errors import KitError, ParameterError
from ..kits import Kit, get_kit
from ..layout import Canvas, lef_text
from ..layout.assembly import place
from ..netlist import Device, Subcircuit
from ..primitives import build
from ..primitives.common import check_types
from ..primitives.mim import MimCapacitor
from ..primitives.switch import TransmissionGate
from ..sweep import load as load_sweep
from ..sweep import read_yaml

# Straps on met2 from each switch pin, tracks on met3 in a channel below the row (supplies and controls) and one
# above it (the plates and references)
STRAP = 0.28
STRAP_PITCH = 0.5
STRAP_INSET = 0.5
SLOT_GAP = 1.4
TRACK = 0.4
TRACK_PITCH = 0.8
TRACK_END = 0.3
CHANNEL_GAP = 1.0
VIA = 0.15
VIA_ENCLOSURE = 0.055
VIA_END = 0.085
VIA2 = 0.2
VIA3 = 0.2
# Each plate strap has a supply strap beside it, never a control
PIN_ORDER = ("A", "VSS", "EN", "ENB", "VDD", "B")
LOWER_PINS = ("VSS", "VDD", "EN", "ENB")
SUPPLIES = ("VSS", "VDD")
QUIET = SUPPLIES + ("VCM", "VREFP", "VREFN")
STAGE_CONTROLS = ("PHI", "DACH", "DACL", "FIRST", "SECOND", "BOTTOM")


@dataclasses.dataclass(frozen=True)
class SamplingStage:
    """Every switch of one stage on one side. The DAC switches drive the C_S top plate and the input switch its
    bottom plate; each share path is two switches with a middle node that the leakage switch holds at VCM."""

    name: str
    input_switch: TransmissionGate
    dac_switch: TransmissionGate
    share_switch: TransmissionGate
    leakage_switch: TransmissionGate
    bottom_switch: TransmissionGate


@dataclasses.dataclass(frozen=True)
class FeedbackCell:
    """C_FB with its two precharge switches and its share path to C_H2."""

    name: str
    capacitor: MimCapacitor
    precharge_switch: TransmissionGate
    share_switch: TransmissionGate
    leakage_switch: TransmissionGate


@dataclasses.dataclass(frozen=True)
class ResetCell:
    """The hold plates to VCM during reset, and the zeroing switch from C_H2 to C_H2Z."""

    name: str
    reset_switch: TransmissionGate
    zero_switch: TransmissionGate


Record = SamplingStage | FeedbackCell | ResetCell


@dataclasses.dataclass(frozen=True)
class Switch:
    """One transmission gate of a cell: its record and the nets on A, B, EN and ENB."""

    name: str
    gate: TransmissionGate
    a: str
    b: str
    enable: str
    enable_bar: str

    def nets(self) -> dict[str, str]:
        return {"A": self.a, "B": self.b, "EN": self.enable, "ENB": self.enable_bar, "VDD": "VDD", "VSS": "VSS"}


@dataclasses.dataclass(frozen=True)
class Plan:
    """What a cell holds, apart from how it is drawn."""

    ports: tuple[str, ...]
    switches: tuple[Switch, ...]
    capacitor: MimCapacitor | None = None
    capacitor_nets: tuple[str, str] = ("", "")
    title: str = ""
    tracks: tuple[str, ...] = ()


def _path(name: str, near: str, far: str, mid: str, control: str, gate: TransmissionGate,
          leakage: TransmissionGate) -> list[Switch]:
    """A share path: two switches in series, and the middle node held at VCM while the path is open."""
    return [Switch(f"{name}_NEAR", gate, near, mid, control, f"{control}B"),
            Switch(f"{name}_FAR", gate, mid, far, control, f"{control}B"),
            Switch(f"{name}_LEAK", leakage, mid, "VCM", f"{control}B", control)]


def plan(record: Record) -> Plan:
    if isinstance(record, SamplingStage):
        controls = tuple(name for control in STAGE_CONTROLS for name in (control, f"{control}B"))
        ports = ("TOP", "BOT", "VIN", "VREFP", "VREFN", "VCM", "CH1", "CH2") + controls + SUPPLIES[::-1]
        first = _path("FIRST", "TOP", "CH1", "FIRST_MID", "FIRST", record.share_switch, record.leakage_switch)
        second = _path("SECOND", "TOP", "CH2", "SECOND_MID", "SECOND", record.share_switch, record.leakage_switch)

        # Every switch on the top plate sits at the left end, so its track stays short
        switches = [Switch("DACH", record.dac_switch, "VREFP", "TOP", "DACH", "DACHB"),
                    Switch("DACL", record.dac_switch, "VREFN", "TOP", "DACL", "DACLB"),
                    first[0], second[0], first[2], second[2], first[1], second[1],
                    Switch("BOTTOM", record.bottom_switch, "BOT", "VCM", "BOTTOM", "BOTTOMB"),
                    Switch("INPUT", record.input_switch, "VIN", "BOT", "PHI", "PHIB")]
        # C_H1 and C_H2 tracks lie between the references, so neither couples to the other or to VIN
        return Plan(ports, tuple(switches), title=f"{record.name}: sampling stage of one side",
                    tracks=("TOP", "BOT", "VIN", "VREFP", "CH1", "VREFN", "CH2"))
    if isinstance(record, FeedbackCell):
        ports = ("CH2", "VREFP", "VREFN", "VCM", "FBH", "FBHB", "FBL", "FBLB", "FBSHARE", "FBSHAREB", "VDD", "VSS")
        far, near, leak = _path("SHARE", "CH2", "CFB", "SHARE_MID", "FBSHARE", record.share_switch, record.leakage_switch)
        near = dataclasses.replace(near, name="SHARE_NEAR")
        far = dataclasses.replace(far, name="SHARE_FAR")

        # Every switch on C_FB sits next to the capacitor with C_FB on its B rail, so one met1 bar joins them and
        # the wiring stays a small part of C_FB
        switches = [far, leak, near, Switch("PRECHARGE_H", record.precharge_switch, "VREFP", "CFB", "FBH", "FBHB"),
                    Switch("PRECHARGE_L", record.precharge_switch, "VREFN", "CFB", "FBL", "FBLB")]
        return Plan(ports, tuple(switches), record.capacitor, ("CFB", "VCM"), f"{record.name}: feedback capacitor and its switches")
    if isinstance(record, ResetCell):
        ports = ("CH1", "CH2", "CH2Z", "VCM", "HOLDRST", "HOLDRSTB", "ZERO", "ZEROB", "VDD", "VSS")
        switches = (Switch("RESET_H1", record.reset_switch, "CH1", "VCM", "HOLDRST", "HOLDRSTB"),
                    Switch("RESET_H2", record.reset_switch, "CH2", "VCM", "HOLDRST", "HOLDRSTB"),
                    Switch("RESET_H2Z", record.reset_switch, "CH2Z", "VCM", "HOLDRST", "HOLDRSTB"),
                    Switch("ZERO", record.zero_switch, "CH2", "CH2Z", "ZERO", "ZEROB"))
        return Plan(ports, switches, title=f"{record.name}: hold-plate reset and zeroing")
    raise ParameterError(f"{type(record).__name__} is not a switch-cell record")


def validate(record: Record, kit: Kit) -> None:
    if not isinstance(record, (SamplingStage, FeedbackCell, ResetCell)):
        raise ParameterError(f"{record!r} is not a switch-cell record")
    try:
        check_types(record)
    except ParameterError as error:
        raise ParameterError(f"{getattr(record, 'name', '?')}: {error}") from None
    for field in dataclasses.fields(record):
        part = getattr(record, field.name)
        if isinstance(part, (TransmissionGate, MimCapacitor)):
            try:
                build(part, kit)
            except ParameterError as error:
                raise ParameterError(f"{record.name}: {field.name}: {error}") from None


def schematic(record: Record, kit: Kit) -> str:
    """The cell's subcircuit after those of the primitives it uses."""
    layout = plan(record)
    texts, seen = [], set()
    for switch in layout.switches:
        if switch.gate.name not in seen:
            seen.add(switch.gate.name)
            texts.append(build(switch.gate, kit).spice)
    devices = [Device(switch.name, tuple(switch.nets()[port] for port in ("A", "B", "EN", "ENB", "VDD", "VSS")),
                      switch.gate.name, ()) for switch in layout.switches]
    if layout.capacitor is not None:
        devices.append(Device("CFB", layout.capacitor_nets, kit.device("mim"),
                              (("w", float(layout.capacitor.width)), ("l", float(layout.capacitor.length)))))
    texts.append(Subcircuit(record.name, layout.ports, tuple(devices), layout.title).text())
    return "\n".join(texts)


@dataclasses.dataclass(frozen=True)
class _Slot:
    switch: Switch
    pins: dict[str, tuple[float, float, float, float]]
    straps: dict[str, float]


def _via1(canvas: Canvas, pin_box: tuple[float, float, float, float], x: float, grow: str) -> tuple[float, float]:
    """A via1 on a met1 pin at x, with a pad that grows away from the neighbouring rail; returns its y span."""
    grid = canvas.kit.grid
    _, low, _, high = pin_box
    if high - low >= VIA + 2 * VIA_END - 1e-9:
        bottom = round(((low + high) / 2 - VIA / 2) / grid) * grid
    elif grow == "down":
        bottom = high - VIA_ENCLOSURE - VIA
        canvas.rect("met1", x - VIA / 2 - VIA_ENCLOSURE, bottom - VIA_END, x + VIA / 2 + VIA_ENCLOSURE, high)
    else:
        bottom = low + VIA_ENCLOSURE
        canvas.rect("met1", x - VIA / 2 - VIA_ENCLOSURE, low, x + VIA / 2 + VIA_ENCLOSURE, bottom + VIA + VIA_END)
    canvas.rect("via", x - VIA / 2, bottom, x + VIA / 2, bottom + VIA)
    return bottom, bottom + VIA


def _row(canvas: Canvas, kit: Kit, switches: tuple[Switch, ...]) -> tuple[list[_Slot], float, float]:
    """Place the switches bottom-aligned, each with a zone of six straps to the right of its left edge."""
    made = {switch.gate.name: build(switch.gate, kit).canvas for switch in switches}
    slots, x = [], 0.0
    for switch in switches:
        placed = place(canvas, made[switch.gate.name], x, 0.0)
        straps = {pin: x + STRAP_INSET + index * STRAP_PITCH + STRAP / 2 for index, pin in enumerate(PIN_ORDER)}
        zone_right = max(straps.values()) + STRAP / 2 + VIA_ENCLOSURE
        slots.append(_Slot(switch, {pin.net: pin.box for pin in placed.pins}, straps))
        x = kit.snap_up(max(placed.box[2], zone_right) + SLOT_GAP)
    height = max(source.extent().height() / 1000 for source in made.values())
    return slots, x - SLOT_GAP, height


def _channels(kit: Kit, layout: Plan, slots: list[_Slot], row_top: float) -> dict[str, float]:
    """Track centres: supplies and controls below the row, the plates and references above it."""
    lower, upper = [], []
    for slot in slots:
        for pin in PIN_ORDER:
            net = slot.switch.nets()[pin]
            target = lower if pin in LOWER_PINS else upper
            if net not in target and net != layout.capacitor_nets[0]:
                target.append(net)
    bottom_net = layout.capacitor_nets[1]
    if bottom_net and bottom_net not in upper:
        upper.append(bottom_net)

    # Supplies next to the row, then the controls in port order; VCM next to the row, then inner nets, then ports
    def port_index(net: str) -> int:
        if net in layout.tracks:
            return layout.tracks.index(net)
        return len(layout.tracks) + layout.ports.index(net) if net in layout.ports else -1

    lower.sort(key=lambda net: (net not in SUPPLIES, port_index(net)))
    upper.sort(key=lambda net: (net != "VCM", net in layout.ports, port_index(net)))
    centre = {net: -CHANNEL_GAP - TRACK / 2 - index * TRACK_PITCH for index, net in enumerate(lower)}
    centre |= {net: row_top + CHANNEL_GAP + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(upper)}
    return {net: round(value / kit.grid) * kit.grid for net, value in centre.items()}


def _capacitor(canvas: Canvas, kit: Kit, layout: Plan, plate_pins: list, centre: dict[str, float], ends: dict[str, float],
               row_right: float) -> None:
    """C_FB beside the row: its top plate pins are joined by one met1 bar, which a via stack takes to met4."""
    top_net, bottom_net = layout.capacitor_nets
    levels = {(box[1], box[3]) for box in plate_pins}
    if len(levels) != 1:
        raise ParameterError(f"{canvas.name}: the pins of {top_net} lie on {len(levels)} rails, so no bar can join them")
    (low, high), = levels
    middle = round((low + high) / 2 / kit.grid) * kit.grid
    stack = kit.snap_up(row_right + 1.0)
    canvas.rect("met1", min(box[0] for box in plate_pins), low, stack + 0.16, high)
    canvas.rect("met1", stack - 0.16, middle - 0.16, stack + 0.16, middle + 0.16)
    canvas.rect("via", stack - VIA / 2, middle - VIA / 2, stack + VIA / 2, middle + VIA / 2)
    canvas.rect("met2", stack - 0.2, middle - 0.2, stack + 0.2, middle + 0.2)
    canvas.rect("via2", stack - VIA2 / 2, middle - VIA2 / 2, stack + VIA2 / 2, middle + VIA2 / 2)
    canvas.rect("met3", stack - 0.25, middle - 0.25, stack + 0.25, middle + 0.25)
    canvas.rect("via3", stack - VIA3 / 2, middle - VIA3 / 2, stack + VIA3 / 2, middle + VIA3 / 2)

    # The capm keeps capm.11 from the stack's met3 pad
    source = build(layout.capacitor, kit).canvas
    capm = source.region("capm").bbox()
    capm_left, capm_middle = capm.left / 1000, (capm.bottom + capm.top) / 2000
    placed = place(canvas, source, kit.snap_up(stack + 0.25 + kit.rule("capm.11") + 0.1 - capm_left),
                   kit.snap_up(middle - capm_middle))
    plate = placed.pin("TOP").box
    canvas.rect("met4", stack - 0.2, middle - 0.2, plate[0] + 0.5, middle + 0.2)

    # Bottom plate up to its track
    tab = placed.pin("BOT").box
    track = centre[bottom_net]
    canvas.rect("met3", tab[0], tab[1], tab[0] + 0.5, track + TRACK / 2)
    ends[bottom_net] = tab[0] + 0.5


def draw(record: Record, kit: Kit) -> Canvas:
    layout = plan(record)
    canvas = Canvas(kit, record.name)
    slots, row_right, row_top = _row(canvas, kit, layout.switches)
    centre = _channels(kit, layout, slots, row_top)

    # Straps from every pin to its track
    reach: dict[str, list[float]] = {net: [] for net in centre}
    plate_pins = []
    for slot in slots:
        nets = slot.switch.nets()
        for pin in PIN_ORDER:
            if nets[pin] == layout.capacitor_nets[0]:
                plate_pins.append(slot.pins[pin])
                continue
            strap_x = slot.straps[pin]

            # Lengthen the pin only as far as its own strap, so the plate rails run beside each other no further
            box = slot.pins[pin]
            if strap_x + VIA / 2 + VIA_END > box[2]:
                canvas.rect("met1", box[0], box[1], strap_x + VIA / 2 + VIA_END, box[3])
            low, high = _via1(canvas, slot.pins[pin], strap_x, "down" if pin == "A" else "up")
            track = centre[nets[pin]]
            bottom, top = (track - VIA2 / 2 - VIA_END, high + VIA_END) if track < low else (low - VIA_END, track + VIA2 / 2 + VIA_END)
            canvas.rect("met2", strap_x - STRAP / 2, bottom, strap_x + STRAP / 2, top)
            canvas.rect("via2", strap_x - VIA2 / 2, track - VIA2 / 2, strap_x + VIA2 / 2, track + VIA2 / 2)
            reach[nets[pin]].append(strap_x)

    # Capacitor right of the row at the height of its top plate's bar, the bottom plate up to its track on met3
    ends = dict.fromkeys(centre, 0.0)
    if layout.capacitor is not None:
        _capacitor(canvas, kit, layout, plate_pins, centre, ends, row_right)

    # Tracks: ports from the left edge to their last strap, inner nets between their straps; the quiet nets run
    # the whole row, so they shield the plate tracks from each other
    for net, middle in centre.items():
        high = max(max(reach[net]) + TRACK_END, ends[net], row_right if net in QUIET else 0.0)
        low = 0.0 if net in layout.ports else min(reach[net]) - TRACK_END
        canvas.rect("met3", low, middle - TRACK / 2, high, middle + TRACK / 2)
        if net in layout.ports:
            canvas.pin(net, "met3", low, middle - TRACK / 2, high, middle + TRACK / 2)
    missing = [port for port in layout.ports if port not in centre]
    if missing:
        raise ParameterError(f"{record.name}: ports {', '.join(missing)} reach no switch")
    canvas.to_origin()
    return canvas


def lef(record: Record, canvas: Canvas) -> str:
    ports = plan(record).ports
    directions = {port: "INPUT" if port.startswith(CONTROL_PREFIXES) else "INOUT" for port in ports}
    return lef_text(canvas, directions, {"VDD": "POWER", "VSS": "GROUND"})


CONTROL_PREFIXES = STAGE_CONTROLS + ("FBH", "FBL", "FBSHARE", "HOLDRST", "ZERO")


def write(record: Record, kit: Kit, out: Path) -> tuple[Path, ...]:
    """Check the record, then write its SPICE, GDS and LEF under out."""
    validate(record, kit)
    canvas = draw(record, kit)
    paths = (out / "spice" / f"{record.name}.spice", out / "gds" / f"{record.name}.gds", out / "lef" / f"{record.name}.lef")
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    paths[0].write_text(schematic(record, kit))
    canvas.write_gds(paths[1])
    paths[2].write_text(lef(record, canvas))
    return paths


SECTIONS = {"stages": SamplingStage, "feedback": FeedbackCell, "resets": ResetCell}


def load(path: Path) -> tuple[Kit, tuple[Record, ...]]:
    """The kit and records of a YAML file; switches and capacitors name cells of a primitives sweep, whose path is
    taken from the file's own folder."""
    path = Path(path)
    data = read_yaml(path)
    if not isinstance(data, dict) or not {"kit", "primitives"} <= set(data):
        raise ParameterError(f"{path} must hold a kit, a primitives sweep and lists of {', '.join(SECTIONS)}")
    unknown = sorted(map(str, set(data) - {"kit", "primitives"} - set(SECTIONS)))
    if unknown:
        raise ParameterError(f"{path} has unknown sections: {', '.join(unknown)}")
    kit = get_kit(str(data["kit"]))
    sweep = Path(str(data["primitives"]))
    if not sweep.is_absolute():
        sweep = path.parent / sweep
    sweep_kit, parts = load_sweep(sweep)
    if get_kit(sweep_kit).name != kit.name:
        raise ParameterError(f"{path}: the primitives sweep is for {sweep_kit}, not {kit.name}")
    named = {part.name: part for part in parts if isinstance(part, (TransmissionGate, MimCapacitor))}
    records, names = [], set()
    for section, record_type in SECTIONS.items():
        entries = data.get(section) or []
        if not isinstance(entries, list):
            raise ParameterError(f"{path}: {section} must be a list of records")
        fields = {field.name for field in dataclasses.fields(record_type)}
        for entry in entries:
            if not isinstance(entry, dict) or "name" not in entry:
                raise ParameterError(f"{path}: every {section} entry must be a mapping with a name")
            unknown = sorted(set(entry) - fields)
            lacking = sorted(fields - set(entry))
            if unknown or lacking:
                raise ParameterError(f"{path}: {entry['name']!r} has unknown fields {unknown} and lacks {lacking}")
            resolved = {}
            for key, value in entry.items():
                if key == "name":
                    resolved[key] = value
                elif value not in named:
                    raise ParameterError(f"{path}: {entry['name']!r}: {key} names {value!r}, which the primitives sweep lacks")
                else:
                    resolved[key] = named[value]
            if entry["name"] in names:
                raise ParameterError(f"{path}: the cell name {entry['name']!r} is used twice")
            names.add(entry["name"])
            records.append(record_type(**resolved))
    if not records:
        raise ParameterError(f"{path} lists no record")
    return kit, tuple(records)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.blocks.switch_cells")
    parser.add_argument("records", type=Path, help="YAML file with the kit, the primitives sweep and the records")
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        kit, records = load(arguments.records)
        for record in records:
            validate(record, kit)
        for record in records:
            for path in write(record, kit, arguments.out):
                print(f"switch cells: {path}")
    except (KitError, ParameterError) as error:
        print(f"switch cells: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
