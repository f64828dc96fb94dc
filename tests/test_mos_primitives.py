"""Transistor, differential pair and current mirror: validation and views."""

import dataclasses
import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.measure.rings import check_rings, has_marker
from gossamer_charge.primitives import CurrentMirror, DifferentialPair, Transistor, build, diff_pair, mirror
from gossamer_charge.sweep import load

SWEEP = Path(__file__).resolve().parents[1] / "spec" / "primitives_sky130.yaml"
RECORDS = [record for record in load(SWEEP)[1] if isinstance(record, (Transistor, DifferentialPair, CurrentMirror))]
TRANSISTORS = [record for record in RECORDS if isinstance(record, Transistor)]
PAIRS = [record for record in RECORDS if isinstance(record, DifferentialPair)]
MIRRORS = [record for record in RECORDS if isinstance(record, CurrentMirror)]

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

# sky130 GDS layers
DIFF, POLY, NWELL, LVTN = (65, 20), (66, 20), (64, 20), (125, 44)
TAP, MARKER = (65, 44), (150, 0)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
LABEL_LAYERS = [(number, 5) for number in (67, 68, 69, 70, 71, 72)]

TRANSISTOR = Transistor("mos_test", "nfet_01v8", 1.0, 0.15, 2)
PAIR = DifferentialPair("dp_test", "pfet_01v8_lvt", 1.0, 0.35, 2)
MIRROR = CurrentMirror("cm_test", "nfet_01v8", 1.0, 0.5, 2, (4,))


def ids(records):
    return [record.name for record in records]


def ports(record) -> list[str]:
    if isinstance(record, Transistor):
        return ["D", "G", "S", "B"]
    if isinstance(record, DifferentialPair):
        return ["INP", "INN", "OUTP", "OUTN", "TAIL", "BULK"]
    return list(mirror.ports(record))


def active_fingers(record) -> int:
    if isinstance(record, Transistor):
        return record.fingers
    if isinstance(record, DifferentialPair):
        return 2 * record.fingers
    return record.reference_fingers + sum(record.output_fingers)


def body(record) -> str:
    return {Transistor: "B", DifferentialPair: "BULK", CurrentMirror: "RAIL"}[type(record)]


def guarded(record) -> bool:
    return getattr(record, "guard", False)


def gate_width(record) -> float:
    return record.unit_width if isinstance(record, CurrentMirror) else record.width


def written_files(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def region(layout: db.Layout, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout: db.Layout, layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def devices(spice: str) -> list[list[str]]:
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("mos")
    built = {}
    for record in RECORDS:
        build(record, "sky130A", out=out)
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{record.name}.gds"))
        built[record.name] = (layout, (out / "spice" / f"{record.name}.spice").read_text(),
                              (out / "lef" / f"{record.name}.lef").read_text())
    print(f"built {len(built)} cells under {out}")
    return built


# Validation

INVALID = {
    "width_below_least": dataclasses.replace(TRANSISTOR, width=0.415),
    "width_off_grid": dataclasses.replace(TRANSISTOR, width=0.422),
    "width_above_most": dataclasses.replace(TRANSISTOR, width=100.005),
    "width_nan": dataclasses.replace(TRANSISTOR, width=float("nan")),
    "width_as_string": dataclasses.replace(TRANSISTOR, width="1.0"),
    "nfet_length_below_least": dataclasses.replace(TRANSISTOR, length=0.145),
    "length_off_grid": dataclasses.replace(TRANSISTOR, length=0.151),
    "length_above_most": dataclasses.replace(TRANSISTOR, length=20.005),
    "pfet_lvt_length_below_least": Transistor("mos_test", "pfet_01v8_lvt", 1.0, 0.345, 1),
    "no_fingers": dataclasses.replace(TRANSISTOR, fingers=0),
    "fingers_above_most": dataclasses.replace(TRANSISTOR, fingers=33),
    "fingers_as_float": dataclasses.replace(TRANSISTOR, fingers=2.0),
    "fingers_as_bool": dataclasses.replace(TRANSISTOR, fingers=True),
    "unknown_device": dataclasses.replace(TRANSISTOR, device="nfet_03v3"),
    "kit_key_as_device": dataclasses.replace(TRANSISTOR, device="nfet"),
    "device_as_int": dataclasses.replace(TRANSISTOR, device=1),
    "name_with_dash": dataclasses.replace(TRANSISTOR, name="mos-test"),
    "name_starting_with_digit": dataclasses.replace(TRANSISTOR, name="1mos"),
    "pair_odd_fingers": dataclasses.replace(PAIR, fingers=3),
    "pair_no_fingers": dataclasses.replace(PAIR, fingers=0),
    "pair_fingers_above_most": dataclasses.replace(PAIR, fingers=18),
    "pair_length_below_lvt_least": dataclasses.replace(PAIR, length=0.345),
    "pair_width_below_least": dataclasses.replace(PAIR, width=0.415),
    "pair_unknown_device": dataclasses.replace(PAIR, device="pfet_05v0"),
    "mirror_odd_reference": dataclasses.replace(MIRROR, reference_fingers=3, output_fingers=(6,)),
    "mirror_reference_above_most": dataclasses.replace(MIRROR, reference_fingers=18, output_fingers=(18,)),
    "mirror_no_outputs": dataclasses.replace(MIRROR, output_fingers=()),
    "mirror_nine_outputs": dataclasses.replace(MIRROR, output_fingers=(2,) * 9),
    "mirror_output_not_a_multiple": dataclasses.replace(MIRROR, output_fingers=(4, 3)),
    "mirror_output_below_reference": dataclasses.replace(MIRROR, reference_fingers=4, output_fingers=(2,)),
    "mirror_output_zero": dataclasses.replace(MIRROR, output_fingers=(0,)),
    "mirror_output_as_float": dataclasses.replace(MIRROR, output_fingers=(4.0,)),
    "mirror_output_as_bool": dataclasses.replace(MIRROR, reference_fingers=2, output_fingers=(True,)),
    "mirror_outputs_as_list": dataclasses.replace(MIRROR, output_fingers=[4]),
    "mirror_fingers_above_most": dataclasses.replace(MIRROR, reference_fingers=2, output_fingers=(32, 32)),
    "mirror_unit_width_below_least": dataclasses.replace(MIRROR, unit_width=0.415),
    "mirror_length_below_least": dataclasses.replace(MIRROR, length=0.145),
    "pair_guard_as_string": dataclasses.replace(PAIR, guard="yes"),
    "pair_guard_as_int": dataclasses.replace(PAIR, guard=1),
    "mirror_guard_as_string": dataclasses.replace(MIRROR, guard="true"),
    "mirror_guard_as_none": dataclasses.replace(MIRROR, guard=None),
}

AT_LIMIT = {
    "least_width_and_length": dataclasses.replace(TRANSISTOR, width=0.42, length=0.15),
    "pfet_lvt_least_length": Transistor("mos_test", "pfet_01v8_lvt", 0.42, 0.35, 1),
    "most_fingers": dataclasses.replace(TRANSISTOR, fingers=32),
    "int_sizes": dataclasses.replace(TRANSISTOR, width=1, length=1),
    "pair_most_fingers": dataclasses.replace(PAIR, fingers=16),
    "pair_odd_grid_length": dataclasses.replace(PAIR, device="nfet_01v8", length=0.155, width=0.425),
    "mirror_most_fingers": dataclasses.replace(MIRROR, reference_fingers=2, output_fingers=(30, 32)),
    "mirror_most_outputs": dataclasses.replace(MIRROR, output_fingers=(2, 4, 2, 2, 2, 2, 2, 2)),
    "mirror_most_reference": dataclasses.replace(MIRROR, reference_fingers=16, output_fingers=(16,)),
    "pair_guarded_nmos": dataclasses.replace(PAIR, device="nfet_01v8", guard=True),
    "pair_guarded_most_fingers": dataclasses.replace(PAIR, fingers=16, guard=True),
    "mirror_guarded_pmos": dataclasses.replace(MIRROR, device="pfet_01v8", guard=True),
    "mirror_guarded_most_outputs": dataclasses.replace(MIRROR, output_fingers=(2, 4, 2, 2, 2, 2, 2, 2), guard=True),
}


@pytest.mark.parametrize("record", INVALID.values(), ids=list(INVALID))
def test_invalid_record_is_refused_before_writing(record, tmp_path):
    with pytest.raises(ParameterError) as caught:
        build(record, "sky130A", out=tmp_path / "out")
    print(f"{record.name}: {caught.value}")
    assert written_files(tmp_path) == []


@pytest.mark.parametrize("record", AT_LIMIT.values(), ids=list(AT_LIMIT))
def test_record_at_limit_builds(record, tmp_path):
    build(record, "sky130A", out=tmp_path)
    for view in ("spice", "gds", "lef"):
        assert (tmp_path / view / f"{record.name}.{view}").stat().st_size > 0
    if guarded(record):
        results = check_rings(tmp_path / "gds" / f"{record.name}.gds", "sky130A")
        print(f"{record.name}: {[result.line() for result in results]}")
        assert [result.ok for result in results] == [True]


# Sweep coverage

def test_sweep_covers_every_device_and_finger_count():
    found = {(record.device, record.fingers) for record in TRANSISTORS}
    for device in MODELS:
        for fingers in (1, 2, 4):
            assert (device, fingers) in found, (device, fingers)
    assert any(record.device == "pfet_01v8_lvt" and record.fingers == 4 for record in PAIRS)
    assert any(record.device == "nfet_01v8" for record in PAIRS)
    ratios = {(record.device[0], (record.reference_fingers, *record.output_fingers)) for record in MIRRORS}
    assert ("n", (4, 4)) in ratios and ("n", (2, 4, 8)) in ratios and ("p", (2, 8)) in ratios
    assert all(record.guard for record in PAIRS + MIRRORS)


# Schematic

@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_schematic_has_one_device_per_finger(library, record):
    _, spice, _ = library[record.name]
    lines = devices(spice)
    model = MODELS[record.device]
    size = {f"w={gate_width(record):g}", f"l={record.length:g}"}

    assert spice.splitlines()[1].split()[2:] == ports(record)
    assert all(words[5] == model and set(words[6:]) == size for words in lines)
    assert not re.search(r"\b(m|nf)\s*=", spice, re.IGNORECASE)
    terminals = Counter(tuple(words[1:5]) for words in lines)
    if isinstance(record, Transistor):
        assert terminals == {("D", "G", "S", "B"): record.fingers}
    elif isinstance(record, DifferentialPair):
        assert terminals == {("OUTN", "INP", "TAIL", "BULK"): record.fingers, ("OUTP", "INN", "TAIL", "BULK"): record.fingers,
                             ("OUTN", "BULK", "BULK", "BULK"): 2}
    else:
        expected = {("IN", "IN", "RAIL", "RAIL"): record.reference_fingers}
        expected.update({(f"OUT{index}", "IN", "RAIL", "RAIL"): fingers for index, fingers in enumerate(record.output_fingers)})
        assert terminals == expected
    print(f"{record.name}: {len(lines)} devices")


# Layout

@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_gate_stripes(library, record):
    layout, _, _ = library[record.name]
    gates = region(layout, POLY) & region(layout, DIFF)
    dummies = 0 if isinstance(record, Transistor) else 2

    assert gates.count() == active_fingers(record) + dummies
    for gate in gates.each():
        assert gate.is_box()
        assert gate.bbox().width() == round(record.length * 1000)
        assert gate.bbox().height() == round(gate_width(record) * 1000)

    # Check the well and threshold marker
    well = region(layout, NWELL)
    assert (gates - well).is_empty() if record.device.startswith("p") else well.is_empty()
    implant = region(layout, LVTN)
    assert (gates - implant).is_empty() if record.device.endswith("_lvt") else implant.is_empty()


@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_cell_starts_at_origin(library, record):
    layout, _, _ = library[record.name]
    extent = layout.top_cell().bbox()
    assert layout.top_cell().name == record.name
    assert (extent.left, extent.bottom) == (0, 0)


@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_ports_are_labelled_on_met1(library, record):
    layout, _, _ = library[record.name]
    found = labels(layout, MET1_LABEL)

    for port in ports(record):
        points = [point for text, point in found if text == port]
        assert points, f"{port} has no met1 label"
        for point in points:
            marker = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not region(layout, MET1_PIN).interacting(marker).is_empty(), port
            assert not region(layout, MET1).interacting(marker).is_empty(), port

    # Allow no label that is not a port
    every = {text for layer in LABEL_LAYERS for text, _ in labels(layout, layer)}
    assert every == set(ports(record))


@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_lef_pins_and_size(library, record):
    layout, _, lef = library[record.name]
    names = re.findall(r"^  PIN (\S+)$", lef, re.MULTILINE)
    size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
    extent = layout.top_cell().bbox()

    assert sorted(names) == sorted(ports(record))
    assert (float(size.group(1)), float(size.group(2))) == pytest.approx((extent.width() / 1000, extent.height() / 1000))


# Common centroid

@pytest.mark.parametrize("fingers, expected", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_pair_pattern(fingers, expected):
    assert diff_pair.pattern(dataclasses.replace(PAIR, fingers=fingers)) == expected


@pytest.mark.parametrize("fingers", range(2, 17, 2))
def test_pair_centroids_agree(fingers):
    centres = diff_pair.centroids(dataclasses.replace(PAIR, fingers=fingers))
    assert centres["A"] == pytest.approx(centres["B"])


@pytest.mark.parametrize("record", PAIRS, ids=ids(PAIRS))
def test_pair_centroids_agree_in_layout(library, record):
    layout, _, _ = library[record.name]
    gates = region(layout, POLY) & region(layout, DIFF)
    poly = region(layout, POLY)

    # Sort the gates by the poly net they belong to: the INP bar is the lower one
    nets = sorted((piece for piece in poly.each() if (db.Region(piece) & gates).count() == record.fingers),
                  key=lambda piece: piece.bbox().bottom)
    assert len(nets) == 2
    centres = []
    for piece in nets:
        mine = gates & db.Region(piece)
        centres.append(math.fsum(gate.bbox().center().x for gate in mine.each()) / mine.count())
    print(f"{record.name}: A centroid {centres[0] / 1000:.3f} um, B centroid {centres[1] / 1000:.3f} um")
    assert centres[0] == pytest.approx(centres[1], abs=0.5)


@pytest.mark.parametrize("record", MIRRORS, ids=ids(MIRRORS))
def test_mirror_centroids(record):
    offsets = mirror.centroid_offsets(record)
    odd = [net for net, fingers in zip(mirror.ports(record), (record.reference_fingers, *record.output_fingers)) if (fingers // 2) % 2]
    print(f"{record.name}: {mirror.units(record)} offsets {offsets}")
    if len(odd) <= 1:
        assert all(abs(offset) < 1e-9 for offset in offsets.values())
    assert sorted(mirror.pattern(record)) == sorted(
        [net for net, fingers in zip(mirror.ports(record), (record.reference_fingers, *record.output_fingers)) for _ in range(fingers)])


# Placement

@pytest.mark.parametrize("record", RECORDS, ids=ids(RECORDS))
def test_one_pin_per_port(record):
    canvas = build(record).canvas
    ring = [body(record)] if guarded(record) else []
    assert sorted(pin.net for pin in canvas.pins) == sorted(ports(record) + ring)
    assert all(pin.layer == "met1" for pin in canvas.pins)


def test_cell_instantiates_in_another_layout():
    canvas = build(PAIR).canvas
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    cell = layout.create_cell(canvas.name)
    cell.copy_tree(canvas.cell)
    for x in (10.0, 30.0):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 5.0))))

    assert top.child_instances() == 2
    assert cell.bbox() == canvas.extent()

    # Check that every pin box lands on its own labelled met1 in the parent
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*MET1)))
    for pin in canvas.pins:
        box = db.DBox(*pin.box).moved(10.0, 5.0).to_itype(layout.dbu)
        assert (db.Region(box) - met1).is_empty(), pin.net


# Guard ring

GUARDED = [record for record in PAIRS + MIRRORS if record.guard]


@pytest.mark.parametrize("record", GUARDED, ids=ids(GUARDED))
def test_guarded_cell_has_one_marker(library, record):
    layout, _, _ = library[record.name]
    marker = region(layout, MARKER)
    words = [text for text, _ in labels(layout, MARKER)]
    kind = "ntap" if record.device.startswith("p") else "ptap"

    # Check the marker covers every gate
    assert marker.count() == 1
    assert words == [f"guard {kind} {body(record)} 0.5 0.6"]
    gates = region(layout, POLY) & region(layout, DIFF)
    assert (gates - marker).is_empty()


@pytest.mark.parametrize("record", GUARDED, ids=ids(GUARDED))
def test_guarded_cell_passes_the_ring_check(tmp_path, record):
    build(record, "sky130A", out=tmp_path)
    results = check_rings(tmp_path / "gds" / f"{record.name}.gds", "sky130A")
    for result in results:
        print(result.line())

    assert [result.ok for result in results] == [True]
    assert results[0].net == body(record)
    assert results[0].kind == ("ntap" if record.device.startswith("p") else "ptap")


@pytest.mark.parametrize("record", GUARDED, ids=ids(GUARDED))
def test_ring_label_is_the_body_net(library, record):
    layout, _, lef = library[record.name]
    tap = region(layout, TAP)
    ring = max(tap.each(), key=lambda polygon: polygon.area())
    met1 = region(layout, MET1).interacting(db.Region(ring))

    # Check the only label on the ring's met1
    on_ring = [text for text, point in labels(layout, MET1_LABEL)
               if not met1.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()]
    assert ring.holes() == 1
    assert on_ring == [body(record)]
    pin = lef.split(f"  PIN {body(record)}", 1)[1].split(f"  END {body(record)}", 1)[0]
    assert pin.count("RECT") >= 5


@pytest.mark.parametrize("record", [record for record in GUARDED if record.device.startswith("p")],
                         ids=ids([record for record in GUARDED if record.device.startswith("p")]))
def test_pmos_ring_well_joins_the_row_well(library, record):
    layout, _, _ = library[record.name]
    well = region(layout, NWELL)
    gates = region(layout, POLY) & region(layout, DIFF)

    assert well.count() == 1
    assert (region(layout, TAP) - well).is_empty()
    assert (gates - well).is_empty()
    assert well.space_check(1270).is_empty() and well.notch_check(1270).is_empty()


@pytest.mark.parametrize("record", [PAIR, MIRROR], ids=["pair", "mirror"])
def test_unguarded_cell_has_no_marker(tmp_path, record):
    build(record, "sky130A", out=tmp_path)
    assert not has_marker(tmp_path / "gds" / f"{record.name}.gds", "sky130A")


@pytest.mark.parametrize("record", [PAIR, MIRROR], ids=["pair", "mirror"])
def test_guard_keeps_the_schematic(record):
    plain, ringed = build(record), build(dataclasses.replace(record, guard=True))

    assert devices(plain.spice) == devices(ringed.spice)
    assert plain.spice.splitlines()[1:] == ringed.spice.splitlines()[1:]
