"""The modulator's specification file against the locked limits."""

import tomllib
from pathlib import Path

import pytest

from gossamer_charge import ParameterError
from gossamer_charge.modulator.spec import load_spec
from gossamer_charge.sweep import load as load_sweep

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "modulator_sky130.yaml"
LOCKED = ROOT / "signoff" / "modulator_sky130.limits.toml"

# Repeated limit, the locked row it repeats, and the bound it must equal
REPEATED = [
    ("sndr_peak_db", "sndr_peak", "min"),
    ("sndr_mismatch_db", "sndr_mismatch", "min"),
    ("mismatch_samples", "sndr_mismatch", "samples"),
    ("settling_error", "settling_error", "max"),
    ("supply_current_ua", "supply_current", "max"),
    ("area_um2", "area", "max"),
    ("model_bitstream_mismatches", "model_bitstream", "max"),
    ("cap_ratio_pct", "cap_ratio", "max"),
    ("sndr_supply_db", "sndr_supply", "min"),
    ("dynamic_range_db", "dynamic_range", "min"),
]


@pytest.fixture(scope="module")
def locked():
    return tomllib.loads(LOCKED.read_text())


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.mark.parametrize("field, row, bound", REPEATED)
def test_repeated_limit_equals_locked_row(spec, locked, field, row, bound):
    rows = {entry["name"]: entry for entry in locked["spec"]}
    assert getattr(spec.limits, field) == rows[row][bound]


def test_every_locked_row_is_repeated(locked):
    assert {entry["name"] for entry in locked["spec"]} == {row for _, row, _ in REPEATED}


def test_stretch_supplies_and_corners_equal_locked(spec, locked):
    rows = {entry["name"]: entry for entry in locked["spec"]}
    assert list(spec.operating_point.vdd_stretch) == rows["sndr_supply"]["at"]["vdd"]
    corners = {entry["name"]: entry for entry in locked["corner"]}
    assert [corner.name for corner in spec.corners] == list(corners)
    for corner in spec.corners:
        entry = corners[corner.name]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert corner.passives == entry.get("cap", "typical")


def test_design_values_hang_together(spec):
    design, point = spec.design, spec.operating_point
    assert design.gamma == design.units_h1 == design.units_h2
    assert design.zeta == pytest.approx(design.units_h2 / (design.units_h2 + design.units_h2z))
    assert point.fs_hz / (2 * point.osr) == pytest.approx(point.band_hz)
    assert point.vcm - point.input_swing - point.vr >= -0.2 - 1e-9
    assert point.vcm + point.input_swing + point.vr <= point.vdd + 0.2 + 1e-9


def test_design_switches_are_swept_primitives(spec):
    _, records = load_sweep(ROOT / "spec" / "primitives_sky130.yaml")
    swept = {record.name: record for record in records}
    design = spec.design
    for cell in (design.input_switch, design.dac_switch, design.share_switch, design.join_switch, design.feedback_switch):
        assert cell in swept
    assert swept[design.input_switch].flavour == "lvt" and swept[design.input_switch].fingers == 4
    assert swept[design.share_switch].flavour == "standard"


@pytest.mark.parametrize("text", [
    "kit: sky130A\n",
    "kit: sky130A\noperating_point: 3\ndesign: {}\nlimits: {}\ncorners: []\n",
    ": not yaml [",
])
def test_garbled_spec_is_refused(tmp_path, text):
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    with pytest.raises(ParameterError):
        load_spec(path)


def test_wrong_type_in_spec_is_refused(tmp_path):
    text = SPEC.read_text().replace("osr: 256", "osr: 256.5")
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    with pytest.raises(ParameterError):
        load_spec(path)


def test_missing_spec_file_is_refused(tmp_path):
    with pytest.raises(ParameterError):
        load_spec(tmp_path / "absent.yaml")
