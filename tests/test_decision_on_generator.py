"""Decision time on the clock generator"""

import json
import shutil
import sys
from pathlib import Path

import numpy
import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import decision_on_generator as study  # noqa: E402
from decision_on_generator import Corner, Decision, StudyError  # noqa: E402
from gossamer_charge.blocks.clock_generator import CONTROL_OUTPUTS, CONTROL_PORTS  # noqa: E402
from gossamer_charge.measure import comparator, control  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "decision_on_generator"
DRAWN = (1.20e-9, 1.25e-9, 1.22e-9, 1.18e-9)


@pytest.fixture
def drawn(tmp_path):
    """A copy of the drawn run that a test may change."""
    folder = tmp_path / "drawn"
    shutil.copytree(CASES / "drawn", folder)
    return folder


def decision(time: float) -> Decision:
    return Decision(1, 0.0, time, 0.1e-9, 0.2e-9, 45e-9)


def redraw(folder: Path, edges: dict[str, list[tuple[float, float]]]) -> None:
    """Replace nodes of a run's waveforms with straight lines through the given points, keeping every other node."""
    path = folder / "waves.txt"
    names = path.read_text().splitlines()[0].split()
    table = numpy.loadtxt(path, skiprows=1)
    moments = [at for points in edges.values() for at, _ in points]
    # Round the grid to what the table keeps, so that no two rows share a time
    grid = numpy.unique(numpy.round(numpy.concatenate([table[:, 0], moments]), 16))
    columns = [grid] + [numpy.interp(grid, table[:, 0], table[:, index]) for index in range(1, len(names))]
    for name, points in edges.items():
        at, value = zip(*points)
        columns[names.index(f"v({name})")] = numpy.interp(grid, at, value)
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def yrst_falling(fall: float, vdd: float = 1.8) -> list[tuple[float, float]]:
    return [(0.0, vdd), (fall - 1e-12, vdd), (fall + 1e-12, 0.0), (study.STOP, 0.0)]


# Reading decisions


def test_drawn_run_gives_its_decision_times():
    print("reading the drawn run")
    found = study.read_run(CASES / "drawn")
    assert [item.time for item in found] == pytest.approx(DRAWN, rel=1e-9)
    assert [item.sign for item in found] == [1, -1, 1, -1]
    assert all(item.clk1_fall == pytest.approx(0.12e-9, rel=1e-6) for item in found)
    assert all(item.clk2_rise == pytest.approx(0.18e-9, rel=1e-6) for item in found)
    assert all(item.clk1_high == pytest.approx(study.PERIOD / 2 - 4e-9, rel=1e-9) for item in found)
    assert study.slowest(found).time == pytest.approx(1.25e-9, rel=1e-9)


@pytest.mark.parametrize("case, index", [("slowest_first", 0), ("slowest_last", 3)])
def test_slowest_decision_is_picked_in_either_order(case, index):
    print(f"reading {case}")
    found = study.read_run(CASES / case)
    assert study.slowest(found) is found[index]
    assert study.slowest(found).time == pytest.approx(1.30e-9, rel=1e-9)


@pytest.mark.parametrize("times", [(1.1e-9, 1.3e-9), (1.3e-9, 1.1e-9)])
def test_slowest_of_two_in_either_order(times):
    assert study.slowest([decision(time) for time in times]).time == 1.3e-9


def test_slowest_of_nothing_fails():
    with pytest.raises(StudyError):
        study.slowest([])


@pytest.mark.parametrize("case, words", [
    ("metastable", "made no decision"),
    ("wrong_side", "ends low on an input above"),
    ("rises_before_edge", "does not rise through VDD/2"),
])
def test_missing_or_wrong_decision_voids_the_run(case, words):
    print(f"reading {case}, which must fail")
    with pytest.raises(StudyError, match=words):
        study.read_run(CASES / case)


def test_comparator_is_released_after_the_ring_clock():
    setup = study.Setup.read(CASES / "drawn" / "setup.json")
    time, waves = study.read_waves(CASES / "drawn" / "waves.txt")
    assert setup.ring_clock == pytest.approx(3.5 * study.PERIOD, rel=1e-12)
    assert study.comparator_release(time, waves, setup) == pytest.approx(3.5 * study.PERIOD + 3e-9, rel=1e-9)
    assert study.FIRST_FALL == 4


@pytest.mark.parametrize("after, released", [
    (0.01e-9, True), (-0.01e-9, False),
    (study.PERIOD / 4 - 0.01e-9, True), (study.PERIOD / 4 + 0.01e-9, False),
])
def test_yrst_just_inside_and_just_past_its_window(drawn, after, released):
    fall = study.RING_CLOCK + after
    print(f"YRST falling {after * 1e9:+.3f} ns after the ring clock's CLK rise")
    redraw(drawn, {"yrst": yrst_falling(fall)})
    if released:
        study.read_run(drawn)
        time, waves = study.read_waves(drawn / "waves.txt")
        setup = study.Setup.read(drawn / "setup.json")
        assert study.comparator_release(time, waves, setup) == pytest.approx(fall, abs=1e-15)
    else:
        with pytest.raises(StudyError, match="not within a quarter period"):
            study.read_run(drawn)


@pytest.mark.parametrize("points, words", [
    ([(0.0, 1.8), (study.STOP, 1.8)], "YRST falls never"),
    ([(0.0, 0.0), (study.STOP, 0.0)], "YRST is low at the start"),
    (yrst_falling(study.RING_CLOCK + 3e-9)[:-1] + [(6 * study.PERIOD, 0.0), (6 * study.PERIOD + 0.2e-9, 1.8),
                                                   (study.STOP, 1.8)], "YRST rises again"),
])
def test_yrst_that_does_not_release_the_comparator_once_fails(drawn, points, words):
    redraw(drawn, {"yrst": points})
    with pytest.raises(StudyError, match=words):
        study.read_run(drawn)


def test_comparator_out_of_reset_when_yrst_falls_fails(drawn):
    swap = study.RING_CLOCK + 5e-9
    redraw(drawn, {"y": [(0.0, 1.8), (swap, 1.8), (swap + 0.1e-9, 0.0), (study.STOP, 0.0)],
                   "yb": [(0.0, 0.0), (swap, 0.0), (swap + 0.1e-9, 1.8), (study.STOP, 1.8)]})
    with pytest.raises(StudyError, match="Y is high"):
        study.read_run(drawn)


def test_run_that_ends_before_the_last_decision_fails(drawn):
    lines = (drawn / "waves.txt").read_text().splitlines()
    (drawn / "waves.txt").write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(StudyError, match="falls 4 times|ends at"):
        study.read_run(drawn)


def test_late_input_step_fails(drawn):
    setup = json.loads((drawn / "setup.json").read_text())
    setup["steps"][2] += 1e-9
    (drawn / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(StudyError, match="does not follow a CLK1 rise"):
        study.read_run(drawn)


def test_input_away_from_the_deck_level_fails(drawn):
    setup = json.loads((drawn / "setup.json").read_text())
    setup["threshold"] += 1e-6
    (drawn / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(StudyError, match="the input at"):
        study.read_run(drawn)


def test_other_supply_fails(drawn):
    setup = json.loads((drawn / "setup.json").read_text())
    setup["vdd"] = 1.62
    (drawn / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(StudyError, match="VDD runs"):
        study.read_run(drawn)


def test_missing_waveforms_fail(drawn):
    (drawn / "waves.txt").unlink()
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_run(drawn)


def test_garbled_waveforms_fail(drawn):
    text = (drawn / "waves.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (drawn / "waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(StudyError, match="cannot be read"):
        study.read_run(drawn)


def test_waveforms_with_other_columns_fail(drawn):
    text = (drawn / "waves.txt").read_text().replace("v(yb)", "v(ybar)", 1)
    (drawn / "waves.txt").write_text(text)
    with pytest.raises(StudyError, match="columns"):
        study.read_run(drawn)


@pytest.mark.parametrize("text", ["", "{\"corner\": \"tt\"}", "not json"])
def test_missing_or_garbled_run_description_fails(drawn, text):
    if text:
        (drawn / "setup.json").write_text(text)
    else:
        (drawn / "setup.json").unlink()
    with pytest.raises(StudyError, match="run description"):
        study.read_run(drawn)


# Agreement with the row


@pytest.mark.parametrize("measured, agreed", [
    (1.0199e-9, True), (0.9801e-9, True),
    (1.0201e-9, False), (0.9799e-9, False),
])
def test_row_just_inside_and_just_past_two_percent(measured, agreed):
    problems = study.misses({"tt": 1e-9}, {"tt": measured})
    assert (not problems) == agreed
    assert study.agrees(1e-9, measured) == agreed


def test_row_values_are_read():
    found = study.rows((CASES / "values.csv").read_text())
    assert found == pytest.approx({"tt": 1.215e-9, "ss_cold": 1.525e-9, "ff_hot": 0.98e-9}, rel=1e-12)


def test_corner_without_the_row_is_a_miss():
    found = study.rows((CASES / "values_no_ff_hot.csv").read_text())
    problems = study.misses({"tt": 1.215e-9, "ff_hot": 0.98e-9}, found)
    assert len(problems) == 1 and problems[0].startswith("ff_hot: the values table holds no")


@pytest.mark.parametrize("case, words", [
    ("values_word.csv", "not a number"),
    ("values_garbled.csv", "no row, where, value and unit"),
    ("values_cut.csv", "line 3 of the values table"),
])
def test_garbled_values_table_fails(case, words):
    with pytest.raises(StudyError, match=words):
        study.rows((CASES / case).read_text())


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        study.main([str(tmp_path / "values.csv"), "--reuse"])


@pytest.mark.parametrize("text", ["tt=0.41,ss_cold=0.20", "tt=0.41,ss_cold=x,ff_hot=0.72",
                                  "tt=0.41,ss_cold=0.20,nokit=0.72", "tt=0.41;ss_cold=0.20;ff_hot=0.72"])
def test_garbled_thresholds_fail(text):
    with pytest.raises(StudyError):
        study.parse_thresholds(text)


def test_thresholds_are_read_in_millivolts():
    found = study.parse_thresholds("tt=0.412476,ss_cold=0.197388,ff_hot=0.722534")
    assert found["ss_cold"] == pytest.approx(0.197388e-3, rel=1e-12)


# Model header


def test_header_of_a_recorded_bench_deck():
    header = study.header_lines((CASES / "bench_tt.sp").read_text(), Corner("tt", 1.8, 27))
    lines = header.splitlines()
    assert lines[0] == "* tt" and lines[-2:] == [".temp 27", ".param vdd=1.8"]
    assert sum("libs.tech/combined/continuous/" in line for line in lines) == 9


@pytest.mark.parametrize("corner, words", [(Corner("ss_cold", 1.8, -40), ".temp"), (Corner("tt", 1.62, 27), "vdd")])
def test_header_of_another_corner_fails(corner, words):
    with pytest.raises(StudyError, match=words):
        study.header_lines((CASES / "bench_tt.sp").read_text(), corner)


def test_header_without_the_continuous_set_fails():
    text = (CASES / "bench_tt.sp").read_text().replace("combined/continuous/", "combined/other/")
    with pytest.raises(StudyError, match="continuous"):
        study.header_lines(text, Corner("tt", 1.8, 27))


def test_deck_steps_the_input_and_saves_the_columns():
    setup = study.Setup.read(CASES / "drawn" / "setup.json")
    text = study.deck(setup, CASES / "bench_tt.sp", "Decision time on the clock generator at tt")
    lines = text.splitlines()
    assert "xcomparator inp inn clk1 clk2 yrst ibias y yb vdd 0 comparator" in lines
    assert f"tran {study.TRAN_STEP} {study.STOP:.12g} 0 {study.TRAN_STEP}" in lines
    assert "wrdata waves.txt v(clk) v(rst) v(yrst) v(clk1) v(clk2) v(y) v(yb) v(diff) v(vdd)" in lines
    assert setup.stimulus().pwl() in text


def test_deck_instantiates_the_block_with_its_control_ports():
    setup = study.Setup.read(CASES / "drawn" / "setup.json")
    text = study.deck(setup, CASES / "bench_tt.sp", "Decision time on the clock generator at tt")
    block = [line for line in text.splitlines() if line.startswith("xclock ")]
    assert len(block) == 1
    nets = block[0].split()[1:]
    assert nets[:4] == ["clk", "rst", "y", "yb"] and nets[-3:] == ["vdd", "0", "clock_generator"]
    assert nets[4:-3] == [name.lower() for name in CONTROL_OUTPUTS]
    assert len(nets) - 1 == len(CONTROL_PORTS)


def test_every_output_is_loaded_once():
    setup = study.Setup.read(CASES / "drawn" / "setup.json")
    text = study.deck(setup, CASES / "bench_tt.sp", "Decision time on the clock generator at tt")
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("cload_")}
    assert set(loads) == {name.lower() for name in CONTROL_OUTPUTS} | {"y", "yb"}
    for name, value in control.loads().items():
        wanted = control.WIRE if name in ("CLK1", "CLK2", "YRST") else value
        assert loads[name.lower()] == pytest.approx(wanted, rel=1e-3), name
    assert loads["y"] == loads["yb"] == comparator.WIRING
    assert loads["phi1"] == pytest.approx(7.5e-15 + 20e-15, rel=1e-3)
