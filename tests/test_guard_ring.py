"""Guard ring primitive: validation and views."""

from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.measure.rings import check_rings
from gossamer_charge.kits import get_kit
from gossamer_charge.layout import Canvas
from gossamer_charge.primitives import GuardRing, Transistor, build
from gossamer_charge.primitives.guard_ring import enclose
from gossamer_charge.sweep import load

SWEEP = Path(__file__).resolve().parents[1] / "spec" / "primitives_sky130.yaml"
RINGS = [record for record in load(SWEEP)[1] if isinstance(record, GuardRing)]

# sky130 GDS layers
TAP, PSDM, NSDM, NWELL = (65, 44), (94, 20), (93, 44), (64, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, MET1_LABEL, MET1_PIN = (68, 20), (68, 5), (68, 16)
MARKER = (150, 0)
POLY = (66, 20)

INVALID = {
    "unknown_kind": GuardRing("gr_bad", "pwell", 5.0, 5.0, 0.5, 0.5),
    "kind_as_int": GuardRing("gr_bad", 1, 5.0, 5.0, 0.5, 0.5),
    "width_as_string": GuardRing("gr_bad", "ptap", 5.0, 5.0, 0.5, "0.5"),
    "spacing_as_bool": GuardRing("gr_bad", "ptap", 5.0, 5.0, True, 0.5),
    "name_with_dash": GuardRing("gr-bad", "ptap", 5.0, 5.0, 0.5, 0.5),
    "ptap_width_below_mcon_fit": GuardRing("gr_bad", "ptap", 5.0, 5.0, 0.5, 0.225),
    "ntap_width_below_well_width": GuardRing("gr_bad", "ntap", 5.0, 5.0, 0.5, 0.475),
    "spacing_below_difftap_3": GuardRing("gr_bad", "ptap", 5.0, 5.0, 0.265, 0.5),
    "width_off_grid": GuardRing("gr_bad", "ptap", 5.0, 5.0, 0.5, 0.502),
    "inner_width_off_grid": GuardRing("gr_bad", "ptap", 5.001, 5.0, 0.5, 0.5),
    "negative_inner_height": GuardRing("gr_bad", "ptap", 5.0, -5.0, 0.5, 0.5),
    "zero_inner_width": GuardRing("gr_bad", "ptap", 0.0, 5.0, 0.5, 0.5),
    "nan_spacing": GuardRing("gr_bad", "ptap", 5.0, 5.0, float("nan"), 0.5),
    "infinite_width": GuardRing("gr_bad", "ptap", 5.0, 5.0, 0.5, float("inf")),
    "inner_above_largest": GuardRing("gr_bad", "ptap", 1000.005, 5.0, 0.5, 0.5),
    "ntap_well_hole_below_nwell_2a": GuardRing("gr_bad", "ntap", 1.085, 5.0, 0.27, 0.48),
    "ptap_implant_hole_below_psdm_1": GuardRing("gr_bad", "ptap", 5.0, 0.085, 0.27, 0.23),
}

AT_LIMIT = {
    "ptap_least_width_and_spacing": GuardRing("gr_least", "ptap", 2.0, 2.0, 0.27, 0.23),
    "ntap_least_width": GuardRing("gr_least", "ntap", 2.0, 2.0, 0.27, 0.48),
    "ntap_well_hole_at_nwell_2a": GuardRing("gr_least", "ntap", 1.09, 5.0, 0.27, 0.48),
    "ptap_implant_hole_at_psdm_1": GuardRing("gr_least", "ptap", 5.0, 0.09, 0.27, 0.23),
    "int_sizes": GuardRing("gr_ints", "ptap", 5, 5, 1, 1),
}


def written_files(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def read_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1
    return layout, tops[0]


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.Text]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings")
    for record in RINGS:
        print(f"building {record.name}")
        build(record, "sky130A", out=out)
    return out


# Validation

@pytest.mark.parametrize("record", INVALID.values(), ids=list(INVALID))
def test_invalid_ring_is_refused_before_writing(record, tmp_path):
    out = tmp_path / "out"

    with pytest.raises(ParameterError) as refused:
        build(record, "sky130A", out=out)
    print(refused.value)

    assert written_files(tmp_path) == []


@pytest.mark.parametrize("record, rule", [
    (INVALID["ptap_width_below_mcon_fit"], "0.23"),
    (INVALID["ntap_width_below_well_width"], "0.48"),
    (INVALID["spacing_below_difftap_3"], "0.27"),
    (INVALID["ntap_well_hole_below_nwell_2a"], "nwell.2a"),
    (INVALID["ptap_implant_hole_below_psdm_1"], "psdm.1"),
], ids=["ptap_width", "ntap_width", "spacing", "well_hole", "implant_hole"])
def test_refusal_names_the_limit(record, rule):
    with pytest.raises(ParameterError, match=rule.replace(".", r"\.")):
        build(record, "sky130A")


@pytest.mark.parametrize("record", AT_LIMIT.values(), ids=list(AT_LIMIT))
def test_ring_at_limit_builds_and_passes_the_check(record, tmp_path):
    build(record, "sky130A", out=tmp_path)

    for view in ("spice", "gds", "lef"):
        assert (tmp_path / view / f"{record.name}.{view}").stat().st_size > 0
    results = check_rings(tmp_path / "gds" / f"{record.name}.gds", "sky130A")
    assert [result.ok for result in results] == [True]


# Sweep

def test_sweep_covers_both_kinds():
    assert {record.kind for record in RINGS} == {"ptap", "ntap"}
    sizes = {(record.kind, record.inner_width, record.inner_height, record.spacing, record.width) for record in RINGS}
    assert ("ptap", 5.0, 5.0, 0.5, 0.5) in sizes
    assert ("ptap", 20.0, 10.0, 1.0, 1.0) in sizes
    assert any(kind == "ntap" and (width, height) == (5.0, 5.0) for kind, width, height, _, _ in sizes)
    assert any(kind == "ntap" and (width, height, ring) == (12.0, 12.0, 0.8) for kind, width, height, _, ring in sizes)


# Schematic

@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_schematic_is_one_port_and_no_device(record, library):
    lines = [line for line in (library / "spice" / f"{record.name}.spice").read_text().splitlines() if line and not line.startswith("*")]

    assert lines == [f".subckt {record.name} RING", f".ends {record.name}"]


# Layout

@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_ring_pin_on_met1(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    met1 = region(layout, top, MET1)

    labels = [text for text in texts(layout, top, MET1_LABEL)]
    assert [text.string for text in labels] == ["RING"]
    spot = db.Region(db.Box(labels[0].position(), labels[0].position()).enlarged(1, 1))
    assert not region(layout, top, MET1_PIN).interacting(spot).is_empty()
    assert not met1.interacting(spot).is_empty()

    # Check the met1 is one closed loop
    assert met1.count() == 1
    assert next(met1.each()).holes() == 1


@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_marker_and_text(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    marker = region(layout, top, MARKER)
    words = [text.string for text in texts(layout, top, MARKER)]

    assert marker.count() == 1
    box = next(marker.each()).bbox()
    assert (box.width(), box.height()) == (round(record.inner_width * 1000), round(record.inner_height * 1000))
    assert words == [f"guard {record.kind} RING {float(record.width)} {float(record.spacing)}"]
    assert marker.inside(db.Region(top.bbox())).count() == 1


@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_tap_loop_geometry(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    tap = region(layout, top, TAP)
    marker = next(region(layout, top, MARKER).each()).bbox()

    # Check the loop's hole and width
    assert tap.count() == 1
    loop = next(tap.each())
    assert loop.holes() == 1
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    spacing, width = round(record.spacing * 1000), round(record.width * 1000)
    assert hole == marker.enlarged(spacing, spacing)
    assert loop.bbox() == marker.enlarged(spacing + width, spacing + width)

    # Check the implant and well of the kind
    implant = region(layout, top, PSDM if record.kind == "ptap" else NSDM)
    other = region(layout, top, NSDM if record.kind == "ptap" else PSDM)
    well = region(layout, top, NWELL)
    assert (tap - implant).is_empty() and other.is_empty()
    if record.kind == "ntap":
        assert (tap.sized(180) - well).is_empty()
        assert well.width_check(840).is_empty()
    else:
        assert well.is_empty()


@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_contacts_lie_on_the_loop(record, library):
    layout, top = read_gds(library / "gds" / f"{record.name}.gds")
    tap, li, met1 = (region(layout, top, layer) for layer in (TAP, LI, MET1))
    licons, mcons = region(layout, top, LICON), region(layout, top, MCON)

    assert licons.count() >= 4 and mcons.count() >= 4
    assert (licons - tap).is_empty()
    assert (licons - li).is_empty()
    assert (mcons - (li & met1)).is_empty()


# Abstract

@pytest.mark.parametrize("record", RINGS, ids=[record.name for record in RINGS])
def test_lef_pin(record, library):
    text = (library / "lef" / f"{record.name}.lef").read_text()
    pin = text.split("  PIN RING", 1)[1].split("  END RING", 1)[0]

    assert "LAYER met1 ;" in pin
    assert "POLYGON" not in pin
    assert f"USE {'GROUND' if record.kind == 'ptap' else 'POWER'} ;" in pin
    assert text.count("  PIN ") == 1


# Enclosing a drawn cell

def poly_canvas(width: float, height: float) -> Canvas:
    canvas = Canvas(get_kit("sky130A"), "enclosed")
    canvas.rect("poly", 0.0, 0.0, width, height)
    return canvas


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_enclose_draws_the_primitive_ring(kind, tmp_path):
    kit = get_kit("sky130A")
    record = GuardRing("enclosed", kind, 5.0, 4.0, 0.5, 0.5)
    ringed = enclose(poly_canvas(5.0, 4.0), kit, kind, "RING", 0.5, 0.5)
    ringed.write_gds(tmp_path / "ringed.gds")
    build(record, "sky130A", out=tmp_path)
    mine, mine_top = read_gds(tmp_path / "ringed.gds")
    theirs, theirs_top = read_gds(tmp_path / "gds" / "enclosed.gds")

    # Compare every layer the ring draws
    for layer in (TAP, PSDM, NSDM, NWELL, LICON, LI, MCON, MET1, MET1_PIN, MARKER):
        assert (region(mine, mine_top, layer) ^ region(theirs, theirs_top, layer)).is_empty(), layer
    assert [text.string for text in texts(mine, mine_top, MARKER)] == [f"guard {kind} RING 0.5 0.5"]
    assert (region(mine, mine_top, POLY) ^ region(mine, mine_top, MARKER)).is_empty()
    assert [result.ok for result in check_rings(tmp_path / "ringed.gds", "sky130A")] == [True]


def test_enclose_joins_the_well_inside(tmp_path):
    kit = get_kit("sky130A")
    canvas = poly_canvas(4.0, 4.0)
    canvas.rect("nwell", 0.0, 0.0, 4.0, 2.0)
    enclose(canvas, kit, "ntap", "VPB", 0.5, 0.5).write_gds(tmp_path / "ringed.gds")
    layout, top = read_gds(tmp_path / "ringed.gds")
    well = region(layout, top, NWELL)

    assert well.count() == 1
    assert well.space_check(1270).is_empty() and well.notch_check(1270).is_empty()
    assert [result.ok for result in check_rings(tmp_path / "ringed.gds", "sky130A")] == [True]


def test_enclose_refuses_an_implant_too_close():
    kit = get_kit("sky130A")
    canvas = build(Transistor("mos_test", "nfet_01v8", 1.0, 0.15, 2)).canvas

    with pytest.raises(ParameterError, match=r"psdm\.1") as refused:
        enclose(canvas, kit, "ptap", "B", 0.27, 0.5)
    print(refused.value)


@pytest.mark.parametrize("kind, net, spacing, width", [
    ("pwell", "RING", 0.5, 0.5),
    ("ptap", "RING", 0.265, 0.5),
    ("ntap", "RING", 0.5, 0.475),
    ("ptap", "RING", 0.5, 0.502),
    ("ptap", "my-net", 0.5, 0.5),
], ids=["unknown_kind", "spacing_below_least", "ntap_width_below_least", "width_off_grid", "net_with_dash"])
def test_enclose_refuses_bad_arguments(kind, net, spacing, width):
    with pytest.raises(ParameterError) as refused:
        enclose(poly_canvas(5.0, 5.0), get_kit("sky130A"), kind, net, spacing, width)
    print(refused.value)


def test_enclose_refuses_an_empty_canvas():
    with pytest.raises(ParameterError, match="nothing to enclose"):
        enclose(Canvas(get_kit("sky130A"), "empty"), get_kit("sky130A"), "ptap", "RING", 0.5, 0.5)
