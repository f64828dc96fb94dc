import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import bench_cpu  # noqa: E402
from bench_runs import BenchError  # noqa: E402


def test_read_times_takes_the_last_time_line():
    text = "signoff output\ncpu 1.00 0.50 3.00\nmore\ncpu 10.25 0.75 12.50\n"
    assert bench_cpu.read_times(text, "run") == (11.0, 12.5)


@pytest.mark.parametrize("text", ["", "cpu 1.0 0.5\n", "cpu one 0.5 3.0\n", "Command exited with non-zero status 1\n"])
def test_read_times_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(BenchError, match="no time line"):
        bench_cpu.read_times(text, "run")


def test_used_benches_keep_only_those_that_rows_read():
    config = {"bench": [{"name": "first"}, {"name": "unused"}, {"name": "second"}],
              "spec": [{"figure": "second.value"}, {"figure": "first.value"}, {"figure": "cell.area_um2"}]}
    assert bench_cpu.used_benches(config) == ["first", "second"]


def test_table_totals_both_sweeps_and_marks_a_missing_run():
    before = {("old", corner): (10.0, 10.0) for corner in bench_cpu.CORNERS}
    after = {("new", corner): (2.5, 2.5) for corner in bench_cpu.CORNERS}
    lines = bench_cpu.table(before, after)
    print("\n".join(lines))
    assert "| old | tt | 10 | not run |" in lines and "| new | ff_hot | not run | 2 |" in lines
    assert lines[-1] == "| all | | 30 | 8 |"
