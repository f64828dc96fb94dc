"""Record validation."""

from pathlib import Path

import pytest
import yaml

from gossamer_charge import ParameterError
from gossamer_charge.primitives import CapArray, CapGroup, MimCapacitor, TransmissionGate, build

CASES = Path(__file__).parent / "cases" / "invalid_records.yaml"
RECORD_TYPES = {"TransmissionGate": TransmissionGate, "MimCapacitor": MimCapacitor, "CapArray": CapArray}


def load_cases():
    entries = yaml.safe_load(CASES.read_text())
    return [pytest.param(entry, id=entry["id"]) for entry in entries]


def make_record(case):
    fields = dict(case["fields"])
    if case["type"] == "CapArray":
        fields["groups"] = tuple(CapGroup(**group) for group in fields["groups"])
    return RECORD_TYPES[case["type"]](**fields)


def written_files(folder: Path) -> list[Path]:
    if not folder.exists():
        return []
    return [path for path in folder.rglob("*") if path.is_file()]


def test_case_table_is_well_formed():
    entries = yaml.safe_load(CASES.read_text())
    ids = [entry["id"] for entry in entries]
    assert len(ids) == len(set(ids))
    for entry in entries:
        assert set(entry) == {"id", "type", "reason", "fields", "words"}, entry["id"]
        assert entry["type"] in RECORD_TYPES, entry["id"]
        assert entry["reason"].strip(), entry["id"]
        assert entry["words"] and all(isinstance(word, str) and word for word in entry["words"]), entry["id"]


@pytest.mark.parametrize("case", load_cases())
def test_invalid_record_is_refused_before_writing(case, tmp_path):
    record = make_record(case)
    out = tmp_path / "out"

    with pytest.raises(ParameterError) as refused:
        build(record, "sky130A", out=out)

    print(f"{case['id']}: {refused.value}")
    missing = [word for word in case["words"] if word not in str(refused.value)]
    assert not missing, f"the message lacks {missing}"
    assert written_files(out) == []
    assert written_files(tmp_path) == []


@pytest.mark.parametrize("record", [
    pytest.param(TransmissionGate("tg_least_width", 0.42, 0.42, 0.15, 0.15, 1), id="switch_width_0.42"),
    pytest.param(TransmissionGate("tg_lvt_least_length", 0.42, 0.42, 0.15, 0.35, 1, "lvt"), id="lvt_pmos_length_0.35"),
    pytest.param(TransmissionGate("tg_most_fingers", 0.42, 0.42, 0.15, 0.15, 32), id="switch_32_fingers"),
    pytest.param(TransmissionGate("tg_int_width", 1, 1, 0.15, 0.15, 1), id="switch_int_width"),
    pytest.param(MimCapacitor("mim_least", 1.0, 1.0), id="mim_1x1"),
    pytest.param(MimCapacitor("mim_least_width", 1.0, 4.005), id="mim_1x4.005"),
    pytest.param(TransmissionGate("tg_" + "x" * 61, 0.42, 0.42, 0.15, 0.15, 1), id="name_64_characters"),
    pytest.param(CapArray("cca_least_quarter", 10.02, 10.01, 2, (CapGroup("A", 4, "BA"), CapGroup("B", 4, "BB"))),
                 id="array_10.02x10.01"),
    pytest.param(CapArray("cca_singles_least", 4.38, 4.0, 3, (CapGroup("S0", 1, "B0"), CapGroup("S1", 1, "B1"),
                                                             CapGroup("S2", 1, "B2"), CapGroup("H", 6, "BH"))),
                 id="array_three_singles_4.38"),
])
def test_record_at_limit_builds(record, tmp_path):
    out = tmp_path / "out"

    build(record, "sky130A", out=out)

    for view, suffix in (("spice", "spice"), ("gds", "gds"), ("lef", "lef")):
        assert (out / view / f"{record.name}.{suffix}").stat().st_size > 0


def test_lvt_pmos_just_below_limit_is_refused():
    with pytest.raises(ParameterError, match="pmos_length"):
        build(TransmissionGate("tg_lvt_short", 0.42, 0.42, 0.15, 0.345, 1, "lvt"))


def test_standard_pmos_may_be_shorter_than_lvt_limit():
    build(TransmissionGate("tg_std_short", 0.42, 0.42, 0.15, 0.15, 1, "standard"))


def test_unknown_record_type_is_refused():
    with pytest.raises(ParameterError):
        build({"name": "tg", "nmos_width": 0.42})


def test_mim_above_largest_side_is_refused(tmp_path):
    with pytest.raises(ParameterError):
        build(MimCapacitor("mim_oversize", 100.005, 1.0), "sky130A", out=tmp_path / "out")
    assert not (tmp_path / "out").exists()
