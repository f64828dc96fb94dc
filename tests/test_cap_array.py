"""Common-centroid capacitor array: placement, validation and views."""

import dataclasses
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.primitives import CapArray, CapGroup, build
from gossamer_charge.primitives.cap_array import centroid_offsets, column_groups, dummy_count, ports
from gossamer_charge.sweep import load

SWEEP = Path(__file__).resolve().parents[1] / "spec" / "primitives_sky130.yaml"
ARRAYS = [record for record in load(SWEEP)[1] if isinstance(record, CapArray)]
SMALL = [record for record in ARRAYS if sum(group.units for group in record.groups) < 100]
CAPM, MET5 = (89, 44), (72, 20)


def array(*groups, rows=2, **changes):
    record = CapArray("cca_test", 10.0, 10.0, rows, tuple(CapGroup(*group) for group in groups))
    return dataclasses.replace(record, **changes)


def shapes(layout, layer):
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox() for polygon in region.each()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    made = {}
    for record in SMALL:
        build(record, "sky130A", out=out)
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{record.name}.gds"))
        made[record.name] = (layout, (out / "spice" / f"{record.name}.spice").read_text())
    return made


# Placement

@pytest.mark.parametrize("record", ARRAYS, ids=[record.name for record in ARRAYS])
def test_every_group_shares_the_centroid(record):
    offsets = centroid_offsets(record)
    print(f"{record.name}: column centroid offsets {offsets}")
    assert all(abs(offset) < 1e-9 for offset in offsets.values())
    columns = column_groups(record)
    assert columns == columns[::-1]


def test_sweep_holds_the_required_ratios():
    ratios = {tuple(group.units for group in record.groups) for record in ARRAYS}
    assert (4, 4) in ratios and (2, 8) in ratios and (2, 16, 16) in ratios
    shared = next(record for record in ARRAYS if [group.units for group in record.groups] == [2, 16, 16])
    assert len({group.bottom for group in shared.groups}) == 1
    side = next(record for record in ARRAYS if record.name == "cca_modulator_side")
    samples = [group for group in side.groups if group.units == 1]
    holds = [group for group in side.groups if group.units == 100]
    assert len(samples) == 4 and len({group.bottom for group in samples}) == 4
    assert len(holds) == 3 and len({group.bottom for group in holds}) == 1


def test_interleaving_follows_the_group_order_when_shares_tie():
    columns = [group.name if group else "-" for group in column_groups(array(("A", 4, "BA"), ("B", 4, "BB")))]
    assert columns == ["A", "B", "B", "A"]
    columns = [group.name if group else "-" for group in column_groups(array(("B", 4, "BB"), ("A", 4, "BA")))]
    assert columns == ["B", "A", "A", "B"]


def test_single_units_take_the_centre_column():
    record = array(("S0", 1, "B0"), ("S1", 1, "B1"), ("H", 12, "BH"), rows=6)
    columns = column_groups(record)
    assert columns[len(columns) // 2] is None and columns.count(None) == 1
    assert dummy_count(record) == 2 * (len(columns) + 2) + 2 * 6 + 4


# Validation

@pytest.mark.parametrize("record, reason", [
    (array(("A", 3, "BA"), ("B", 4, "BB")), "units not a multiple of the rows"),
    (array(("A", 2, "BA"), ("B", 2, "BB"), rows=2), "two groups with an odd column count"),
    (array(*[(f"S{index}", 1, f"B{index}") for index in range(5)], ("H", 20, "BH"), rows=10), "five single units"),
    (array(("A", 4, "BA"), ("A", 4, "BB")), "repeated group name"),
    (array(("A", 4, "BOT"), ("B", 4, "TOP_A")), "bottom net equal to a top net"),
    (array(("A", 4, "BA"), ("B", 4, "B-B")), "bottom net that is not a name"),
    (array(("A", 4, "BA"), ("B", 4, "BB"), dummy_net="BA"), "dummy net equal to a bottom net"),
    (array(("A", 0, "BA"),), "a group with no unit"),
    (array(("A", 4, "BA"), unit_width=3.995), "unit just below 4 um"),
    (array(("A", 4, "BA"), unit_width=10.001), "unit off the grid"),
    (array(("A", 4, "BA"), rows=0), "no rows"),
    (array(("A", 4.0, "BA"),), "units given as a float"),
    (array(("A", 4, "BA"), groups=[CapGroup("A", 4, "BA")]), "groups given as a list"),
    (array(("A", 4, "BA"), groups=()), "no group"),
])
def test_invalid_array_is_refused(tmp_path, record, reason):
    with pytest.raises(ParameterError):
        build(record, "sky130A", out=tmp_path / "out")
    assert not (tmp_path / "out").exists(), reason


def test_smallest_unit_builds():
    build(array(("A", 2, "BA"), ("B", 2, "BB"), unit_width=4.0, unit_length=4.0, rows=1))


# Views

@pytest.mark.parametrize("record", SMALL, ids=[record.name for record in SMALL])
def test_schematic_has_every_unit_and_dummy(built, record):
    _, spice = built[record.name]
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    tops = Counter(words[1] for words in lines)
    for group in record.groups:
        assert tops[f"TOP_{group.name}"] == group.units
    assert tops[record.dummy_net] == dummy_count(record)
    assert spice.splitlines()[1].split()[2:] == list(ports(record))
    assert " m=" not in spice


@pytest.mark.parametrize("record", SMALL, ids=[record.name for record in SMALL])
def test_layout_has_one_capm_per_unit(built, record):
    layout, _ = built[record.name]
    plates = shapes(layout, CAPM)
    assert len(plates) == sum(group.units for group in record.groups) + dummy_count(record)
    assert {(box.width(), box.height()) for box in plates} == {(10000, 10000)}


@pytest.mark.parametrize("record", SMALL, ids=[record.name for record in SMALL])
def test_column_exits_have_equal_length(built, record):
    layout, _ = built[record.name]
    exits = shapes(layout, MET5)
    print(f"{record.name}: {len(exits)} met5 exits of heights {sorted({box.height() for box in exits})}")
    assert len(exits) == len(column_groups(record))
    assert len({box.height() for box in exits}) == 1
