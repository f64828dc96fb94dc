"""SPICE, GDS and LEF views of the swept cells."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge.primitives import MimCapacitor, TransmissionGate, build
from gossamer_charge.sweep import load

SWEEP = Path(__file__).resolve().parents[1] / "spec" / "primitives_sky130.yaml"
KIT_NAME, RECORDS = load(SWEEP)
SWITCHES = [record for record in RECORDS if isinstance(record, TransmissionGate)]
CAPACITORS = [record for record in RECORDS if isinstance(record, MimCapacitor)]
SINGLE_CELLS = SWITCHES + CAPACITORS

SWITCH_PORTS = ["A", "B", "EN", "ENB", "VDD", "VSS"]
MIM_PORTS = ["TOP", "BOT"]
MODELS = {
    "standard": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "lvt": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# sky130 GDS layers
METALS = {"met1": 68, "met3": 70, "met4": 71}
LABEL, PIN, DRAWING = 5, 16, 20
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
LVTN = (125, 44)
CAPM = (89, 44)
PORT_METALS = {**{port: "met1" for port in SWITCH_PORTS}, "TOP": "met4", "BOT": "met3"}


def ids(records):
    return [record.name for record in records]


def build_all(tmp_path_factory, folder, records):
    out = tmp_path_factory.mktemp(folder)
    for record in records:
        build(record, KIT_NAME, out=out)
    return out


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return build_all(tmp_path_factory, "views", SINGLE_CELLS)


# SPICE reading

def subcircuits(text: str) -> list[list[str]]:
    """Lines of each .subckt block, the .subckt line first."""
    blocks, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = [line]
            blocks.append(current)
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return blocks


def instance(line: str) -> tuple[str, list[str], str, dict[str, float]]:
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    params = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1], params


# GDS reading

def read_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    tops = list(layout.each_top_cell())
    assert len(tops) == 1
    return layout, layout.cell(tops[0])


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


# LEF reading

def read_lef(text: str) -> dict:
    macro = {"pins": {}, "obs": False, "size": None, "class": None, "name": None}
    pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro["name"] = words[1]
        elif words[0] == "CLASS":
            macro["class"] = words[1]
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            assert words[1] not in macro["pins"], f"PIN {words[1]} given twice"
            pin = macro["pins"][words[1]] = {"layers": set(), "rects": 0}
        elif words[0] == "OBS":
            macro["obs"] = True
            pin = None
        elif words[0] == "END" and pin is not None and len(words) == 2:
            pin = None
        elif pin is not None and words[0] in ("DIRECTION", "USE"):
            pin[words[0].lower()] = words[1]
        elif pin is not None and words[0] == "LAYER":
            pin["layers"].add(words[1])
        elif pin is not None and words[0] in ("RECT", "POLYGON"):
            pin["rects"] += 1
    return macro


# SPICE view

@pytest.mark.parametrize("record", SWITCHES, ids=ids(SWITCHES))
def test_switch_netlist(record, library):
    text = (library / "spice" / f"{record.name}.spice").read_text()
    blocks = subcircuits(text)
    nmos_model, pmos_model = MODELS[record.flavour]

    # Check the header and ports
    assert len(blocks) == 1
    header = blocks[0][0].split()
    assert header[1] == record.name
    assert header[2:] == SWITCH_PORTS
    assert text.count(".ends") == 1

    # Sort devices by polarity
    devices = [instance(line) for line in blocks[0][1:]]
    assert all(name.startswith("X") for name, _, _, _ in devices)
    assert len({name for name, _, _, _ in devices}) == len(devices)
    nmos = [device for device in devices if device[2] == nmos_model]
    pmos = [device for device in devices if device[2] == pmos_model]
    assert len(nmos) == record.fingers
    assert len(pmos) == record.fingers
    assert len(devices) == 2 * record.fingers

    # Check terminals and sizes of each finger
    for group, gate, body, width, length in ((nmos, "EN", "VSS", record.nmos_width, record.nmos_length),
                                             (pmos, "ENB", "VDD", record.pmos_width, record.pmos_length)):
        for _, nets, _, params in group:
            drain, gate_net, source, body_net = nets
            assert {drain, source} == {"A", "B"}
            assert (gate_net, body_net) == (gate, body)
            assert params["w"] == pytest.approx(width, abs=1e-9)
            assert params["l"] == pytest.approx(length, abs=1e-9)


@pytest.mark.parametrize("record", CAPACITORS, ids=ids(CAPACITORS))
def test_mim_netlist(record, library):
    text = (library / "spice" / f"{record.name}.spice").read_text()
    blocks = subcircuits(text)

    assert len(blocks) == 1
    assert blocks[0][0].split()[1:] == [record.name, *MIM_PORTS]
    devices = [instance(line) for line in blocks[0][1:]]
    assert len(devices) == 1
    _, nets, model, params = devices[0]
    assert nets == MIM_PORTS
    assert model == MIM_MODEL
    assert params["w"] == pytest.approx(record.width, abs=1e-9)
    assert params["l"] == pytest.approx(record.length, abs=1e-9)


@pytest.mark.parametrize("record", SINGLE_CELLS, ids=ids(SINGLE_CELLS))
def test_netlist_has_no_multiplier(record, library):
    text = (library / "spice" / f"{record.name}.spice").read_text()
    for line in text.splitlines():
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


# GDS view

@pytest.mark.parametrize("record", SINGLE_CELLS, ids=ids(SINGLE_CELLS))
def test_gds_top_cell_at_origin(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")

    assert top.name == record.name
    assert layout.dbu == pytest.approx(0.001)
    extent = top.bbox()
    assert (extent.left, extent.bottom) == (0, 0)
    assert extent.width() > 0 and extent.height() > 0


@pytest.mark.parametrize("record", SINGLE_CELLS, ids=ids(SINGLE_CELLS))
def test_gds_port_labels(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    ports = SWITCH_PORTS if isinstance(record, TransmissionGate) else MIM_PORTS

    for port in ports:
        number = METALS[PORT_METALS[port]]
        found = [point for text, point in labels(layout, top, (number, LABEL)) if text == port]
        assert len(found) == 1, f"{port} needs one label on {number}/{LABEL}"

        # Check the label sits on a pin shape and drawn metal
        marker = db.Region(db.Box(found[0], found[0]).enlarged(1, 1))
        assert not region(layout, top, (number, PIN)).interacting(marker).is_empty(), port
        assert not region(layout, top, (number, DRAWING)).interacting(marker).is_empty(), port

    # Allow no stray labels on the metals
    every_label = [text for number in METALS.values() for text, _ in labels(layout, top, (number, LABEL))]
    assert sorted(every_label) == sorted(ports)


@pytest.mark.parametrize("record", SWITCHES, ids=ids(SWITCHES))
def test_switch_gate_stripes(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    gates = (region(layout, top, POLY) & region(layout, top, DIFF)).merged()
    well = region(layout, top, NWELL)

    # Count separate gates, one per finger and polarity
    assert gates.count() == 2 * record.fingers

    # Check each gate's size, pmos inside the well
    pmos = gates.inside(well)
    nmos = gates.outside(well)
    assert pmos.count() == record.fingers
    assert nmos.count() == record.fingers
    for group, width, length in ((nmos, record.nmos_width, record.nmos_length), (pmos, record.pmos_width, record.pmos_length)):
        for gate in group.each():
            assert gate.is_box()
            assert gate.bbox().width() == round(length * 1000)
            assert gate.bbox().height() == round(width * 1000)


@pytest.mark.parametrize("record", SWITCHES, ids=ids(SWITCHES))
def test_switch_threshold_implant(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    gates = region(layout, top, POLY) & region(layout, top, DIFF)
    implant = region(layout, top, LVTN)

    if record.flavour == "lvt":
        assert (gates - implant).is_empty()
    else:
        assert implant.is_empty()


@pytest.mark.parametrize("record", CAPACITORS, ids=ids(CAPACITORS))
def test_mim_plate(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    plate = region(layout, top, CAPM)

    assert plate.count() == 1
    shape = next(plate.each())
    assert shape.is_box()
    assert shape.bbox().width() == round(record.width * 1000)
    assert shape.bbox().height() == round(record.length * 1000)


# LEF view

@pytest.mark.parametrize("record", SINGLE_CELLS, ids=ids(SINGLE_CELLS))
def test_lef_abstract(record, library):
    text = (library / "lef" / f"{record.name}.lef").read_text()
    macro = read_lef(text)
    ports = SWITCH_PORTS if isinstance(record, TransmissionGate) else MIM_PORTS

    assert macro["name"] == record.name
    assert macro["class"] == "BLOCK"
    assert macro["obs"]
    assert sorted(macro["pins"]) == sorted(ports)
    for port in ports:
        pin = macro["pins"][port]
        assert pin["layers"] == {PORT_METALS[port]}, port
        assert pin["rects"] >= 1, port
    assert text.rstrip().endswith("END LIBRARY")


@pytest.mark.parametrize("record", SWITCHES, ids=ids(SWITCHES))
def test_lef_switch_pin_use(record, library):
    pins = read_lef((library / "lef" / f"{record.name}.lef").read_text())["pins"]

    assert (pins["VDD"]["use"], pins["VSS"]["use"]) == ("POWER", "GROUND")
    assert (pins["EN"]["direction"], pins["ENB"]["direction"]) == ("INPUT", "INPUT")
    assert (pins["A"]["use"], pins["B"]["use"]) == ("SIGNAL", "SIGNAL")


@pytest.mark.parametrize("record", SINGLE_CELLS, ids=ids(SINGLE_CELLS))
def test_lef_size_matches_gds(record, library):
    macro = read_lef((library / "lef" / f"{record.name}.lef").read_text())
    _, top = read_gds(library / "gds" / f"{record.name}.gds")
    extent = top.bbox()

    assert macro["size"] == pytest.approx((extent.width() / 1000, extent.height() / 1000), abs=1e-9)


def test_views_match_written_files(tmp_path):
    record = SWITCHES[0]
    views = build(record, KIT_NAME, out=tmp_path)

    assert (tmp_path / "spice" / f"{record.name}.spice").read_text() == views.spice
    assert (tmp_path / "lef" / f"{record.name}.lef").read_text() == views.lef


# Views common to every other swept cell: arrays, rings, transistors, pairs and mirrors

OTHER_CELLS = [record for record in RECORDS if record not in SINGLE_CELLS]


@pytest.fixture(scope="module")
def other_library(tmp_path_factory):
    return build_all(tmp_path_factory, "other_views", OTHER_CELLS)


@pytest.mark.parametrize("record", OTHER_CELLS, ids=ids(OTHER_CELLS))
def test_every_cell_has_its_views_at_the_origin(record, other_library):
    spice = (other_library / "spice" / f"{record.name}.spice").read_text()
    ports = next(line.split()[2:] for line in spice.splitlines() if line.lower().startswith(".subckt"))
    assert not [line for line in spice.splitlines() if re.search(r"\sm\s*=", line, re.IGNORECASE)]

    _, top = read_gds(other_library / "gds" / f"{record.name}.gds")
    extent = top.bbox()
    assert (extent.left, extent.bottom) == (0, 0)

    macro = read_lef((other_library / "lef" / f"{record.name}.lef").read_text())
    assert macro["name"] == record.name and macro["class"] == "BLOCK"
    assert sorted(macro["pins"]) == sorted(ports)
    assert macro["size"] == pytest.approx((extent.width() / 1000, extent.height() / 1000), abs=1e-9)
