"""Switch control crossings"""

import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import control_crossings as study  # noqa: E402
from bench_runs import BenchError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_rows_of_the_configuration_hold_every_control_row_and_the_decision():
    rows = study.rows()
    print(f"{len(rows)} rows read")
    assert study.DECISION_ROW in rows
    assert "control_share_gap" in rows and "control_current" in rows
    assert not [name for name in rows if name.startswith("control_long_")]
    assert "control_decision_load" not in rows


def test_configuration_without_the_decision_row_is_refused(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "control_share_gap"\nfigure = "control.share_gap_ns"\nmin = 1\n'
                    'cell = "clock_generator"\n')
    print(path.read_text())
    with pytest.raises(BenchError, match="comparator_decision"):
        study.rows(path)


@pytest.mark.parametrize("row, value, expected", [
    ({"min": 1.0}, 0.999, "missed"),
    ({"min": 1.0}, 1.0, "met"),
    ({"max": 0.5}, 0.501, "missed"),
    ({"max": 0.5}, 0.5, "met"),
    ({"min": -2.5, "max": 2.5}, -2.51, "missed"),
    ({"min": -2.5, "max": 2.5}, 2.51, "missed"),
    ({"min": -2.5, "max": 2.5}, 0.0, "met"),
], ids=["below_min", "at_min", "above_max", "at_max", "below_band", "above_band", "inside_band"])
def test_verdict_just_past_each_limit(row, value, expected):
    print(f"{value} against {study.limit(row)}: {study.verdict(row, value)}")
    assert study.verdict(row, value) == expected


WANTED = {"control_share_gap": {"unit": "ns"}, "control_current": {"unit": "uA"}}


def test_values_are_read_for_the_named_rows(tmp_path):
    path = values_file(tmp_path, "control_share_gap,ss_cold vdd=1.62,3.839,ns,layout\n"
                                 "control_current,ss_cold vdd=1.62,28.417,uA,layout\n"
                                 "comparator_memory,ss_cold vdd=1.62,0.0,uV,layout\n")
    found = study.read_values(path, WANTED)
    print(found)
    assert found == {"control_share_gap": 3.839, "control_current": 28.417}


def test_negative_and_unitless_values_are_read(tmp_path):
    path = values_file(tmp_path, "control_first_clk1,tt,-2.43,ns,layout\ncontrol_first_phase,tt,1.0,,layout\n")
    found = study.read_values(path, {"control_first_clk1": {"unit": "ns"}, "control_first_phase": {}})
    print(found)
    assert found == {"control_first_clk1": -2.43, "control_first_phase": 1.0}


@pytest.mark.parametrize("text, words", [
    ("control_share_gap,tt,2.1,ns,layout\n", "0 values for control_current"),
    ("control_share_gap,tt,2.1,ns,layout\ncontrol_share_gap,tt,2.2,ns,layout\ncontrol_current,tt,1,uA,layout\n",
     "twice"),
    ("control_share_gap,tt,2.1,ns,layout\ncontrol_share_gap,ff_hot,2.2,ns,layout\ncontrol_current,tt,1,uA,layout\n",
     "2 values for control_share_gap"),
    ("control_share_gap,tt,none,ns,layout\ncontrol_current,tt,1,uA,layout\n", "not a number"),
    ("control_share_gap,tt,2.1,us,layout\ncontrol_current,tt,1,uA,layout\n", "not ns"),
    ("control_share_gap\n", "one field for each column"),
], ids=["missing", "twice", "two_places", "garbled_value", "other_unit", "short_line"])
def test_bad_values_are_refused(tmp_path, text, words):
    path = values_file(tmp_path, text)
    with pytest.raises(BenchError, match=words):
        study.read_values(path, WANTED)


def test_missing_values_file_is_refused(tmp_path):
    with pytest.raises(BenchError, match="no values table"):
        study.read_values(tmp_path / "values.csv", {"control_current": {"unit": "uA"}})
