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
CAPM, VIA3, VIA4, MET4, MET5 = (89, 44), (70, 44), (71, 44), (71, 20), (72, 20)

# Magic's MIM contact in nm: via3 cuts on capm grown by via3.4, gaps of up to 80 closed, and cut away under via4
# grown by its met4 enclosure via4.4; what is left must be via3.1 + 2 via3.4 wide
CONTACT_GROWTH, CONTACT_CLOSING, VIA4_ENCLOSURE, CONTACT_WIDTH = 60, 40, 190, 320


def nm(microns):
    return round(microns * 1000)


def array(*groups, rows=2, **changes):
    record = CapArray("cca_test", 10.0, 10.0, rows, tuple(CapGroup(*group) for group in groups))
    return dataclasses.replace(record, **changes)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def boxes(layout, layer):
    return [polygon.bbox() for polygon in region(layout, layer).each()]


def contact_slivers(layout):
    """Places where Magic would find a MIM contact narrower than its width rule."""
    capm = region(layout, CAPM).merged()
    contact = (region(layout, VIA3) & capm).sized(CONTACT_GROWTH).sized(CONTACT_CLOSING).sized(-CONTACT_CLOSING)
    left = contact - region(layout, VIA4).sized(VIA4_ENCLOSURE)
    return left.width_check(CONTACT_WIDTH)


def bare_via4(layout):
    """via4 cuts that met4 does not enclose by via4.4."""
    return region(layout, VIA4) - region(layout, MET4).sized(-VIA4_ENCLOSURE)


@dataclasses.dataclass
class Built:
    spice: str
    plates: list
    exits: list
    extent: db.Box
    slivers: int
    bare_via4: int


def read_built(out, record):
    """Read the written layout once and keep what the tests look at."""
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{record.name}.gds"))
    return Built((out / "spice" / f"{record.name}.spice").read_text(), boxes(layout, CAPM), boxes(layout, MET5),
                 layout.top_cell().bbox(), contact_slivers(layout).count(), bare_via4(layout).count())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    made = {}
    for record in ARRAYS:
        build(record, "sky130A", out=out)
        made[record.name] = read_built(out, record)
        print(f"built {record.name}: {len(made[record.name].plates)} units")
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


@pytest.mark.parametrize("changes, words", [
    ({"unit_width": 10.01}, ["cca_test", "unit_width", "10.01", "0.02 um"]),
    ({"unit_width": 10.03}, ["cca_test", "unit_width", "10.03", "0.02 um"]),
    ({"unit_length": 10.005}, ["cca_test", "unit_length", "10.005", "0.01 um"]),
    ({"unit_length": 10.0 + 1e-10}, ["cca_test", "unit_length", "10.0000000001", "0.005 um"]),
], ids=["width_quarter_off_grid", "width_three_quarters_off_grid", "length_half_off_grid", "length_1e-10"])
def test_unit_whose_wiring_leaves_the_grid_is_refused(changes, words):
    with pytest.raises(ParameterError) as refused:
        build(array(("A", 4, "BA"), ("B", 4, "BB"), **changes))
    print(refused.value)
    assert all(word in str(refused.value) for word in words)


@pytest.mark.parametrize("changes", [{"unit_width": 10.02}, {"unit_length": 10.01}], ids=["width_10.02", "length_10.01"])
def test_unit_just_on_the_wiring_grid_builds(changes):
    build(array(("A", 4, "BA"), ("B", 4, "BB"), **changes))


THREE_SINGLES = (("S0", 1, "B0"), ("S1", 1, "B1"), ("S2", 1, "B2"), ("H", 6, "BH"))


def test_three_single_units_need_room_for_two_tracks():
    with pytest.raises(ParameterError) as refused:
        build(array(*THREE_SINGLES, rows=3, unit_width=4.36))
    print(refused.value)
    assert "unit_width" in str(refused.value) and "4.38 um" in str(refused.value)

    views = build(array(*THREE_SINGLES, rows=3, unit_width=4.38))
    assert contact_slivers(views.canvas.layout).count() == 0


@pytest.mark.parametrize("name, words", [
    ("A-1", ["cca_test", "group name", "'A-1'"]),
    ("1A", ["cca_test", "group name", "'1A'"]),
    ("G" * 65, ["cca_test", "group name", "65 characters", "64"]),
], ids=["hyphen", "leading_digit", "65_characters"])
def test_bad_group_name_is_reported_as_a_group_name(name, words):
    with pytest.raises(ParameterError) as refused:
        build(array((name, 4, "BA"), ("B", 4, "BB")))
    print(refused.value)
    assert all(word in str(refused.value) for word in words)
    assert "cell name" not in str(refused.value)


def test_group_name_of_64_characters_builds():
    build(array(("G" * 64, 4, "BA"), ("B", 4, "BB")))


# Unit sizes at the grid steps and the edges where the via3 array's centring margin changes
WIDTHS = (4.0, 4.02, 4.38, 4.76, 5.2, 6.38, 7.3, 12.34)
LENGTHS = (4.0, 4.01, 4.15, 10.1, 10.2, 10.3, 10.35)


@pytest.mark.parametrize("width", WIDTHS)
def test_every_unit_size_keeps_the_mim_contacts_wide(width):
    records = [array(("A", 1, "BA"), ("B", 2, "BB"), rows=1, unit_width=width, unit_length=length) for length in LENGTHS]
    records += [array(("S0", 1, "B0"), ("S1", 1, "B1"), ("H", 4, "BH"), unit_width=width, unit_length=length)
                for length in LENGTHS]
    if width >= 4.38:
        records += [array(*THREE_SINGLES, rows=3, unit_width=width, unit_length=length) for length in LENGTHS]
    for record in records:
        layout = build(record).canvas.layout
        slivers = contact_slivers(layout).count()
        bare = bare_via4(layout).count()
        print(f"{record.unit_width} x {record.unit_length} um, {len(record.groups)} groups: {slivers} slivers, {bare} bare via4")
        assert slivers == 0 and bare == 0


# Views

@pytest.mark.parametrize("record", ARRAYS, ids=[record.name for record in ARRAYS])
def test_schematic_has_every_unit_and_dummy(built, record):
    spice = built[record.name].spice
    lines = [line.split() for line in spice.splitlines() if line.startswith("X")]
    tops = Counter(words[1] for words in lines)
    for group in record.groups:
        assert tops[f"TOP_{group.name}"] == group.units
    assert tops[record.dummy_net] == dummy_count(record)
    assert spice.splitlines()[1].split()[2:] == list(ports(record))
    assert " m=" not in spice


@pytest.mark.parametrize("record", ARRAYS, ids=[record.name for record in ARRAYS])
def test_layout_has_one_capm_per_unit(built, record):
    plates = built[record.name].plates
    print(f"{record.name}: {len(plates)} capm plates")
    assert len(plates) == sum(group.units for group in record.groups) + dummy_count(record)
    assert {(box.width(), box.height()) for box in plates} == {(nm(record.unit_width), nm(record.unit_length))}


@pytest.mark.parametrize("record", ARRAYS, ids=[record.name for record in ARRAYS])
def test_mim_contacts_stay_wide_under_every_via4(built, record):
    assert built[record.name].slivers == 0
    assert built[record.name].bare_via4 == 0


@pytest.mark.parametrize("record", ARRAYS, ids=[record.name for record in ARRAYS])
def test_column_exits_have_equal_length(built, record):
    exits, extent = built[record.name].exits, built[record.name].extent
    columns = [box for box in exits if box.bottom > extent.bottom and box.top < extent.top]
    print(f"{record.name}: {len(columns)} met5 column exits of heights {sorted({box.height() for box in columns})}")
    assert len(columns) == len([group for group in column_groups(record) if group is not None])
    assert len({box.height() for box in columns}) == 1

    # Single units leave on their own tracks, which reach the cell's edge
    singles = [group for group in record.groups if group.units % record.rows]
    assert len(exits) - len(columns) == len(singles)
