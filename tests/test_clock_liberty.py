"""OpenSTA path study of the clock dead time"""

import shutil
import sys
from pathlib import Path

import numpy
import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import clock_liberty  # noqa: E402
from clock_liberty import BenchError, ReportError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "clock_liberty"
REPORTS = ("fall.rpt", "rise.rpt", "units.rpt", "annotation.rpt", "disabled.rpt", "design.txt", "wires.txt")
NS, PS, FF = 1e-9, 1e-12, 1e-15


@pytest.fixture(scope="module")
def stages() -> list:
    return clock_liberty.path(clock_liberty.clock_generator.ClockGenerator())


@pytest.fixture
def reports(tmp_path) -> Path:
    for name in REPORTS:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(folder: Path, name: str, old: str, new: str) -> None:
    text = (folder / name).read_text()
    assert old in text, old
    (folder / name).write_text(text.replace(old, new, 1))


def nets(stages) -> list[str]:
    return [clock_liberty.START] + [stage.net for stage in stages]


# Path report


def test_recorded_path_is_read_pin_by_pin():
    pins = clock_liberty.read_path((CASES / "fall.rpt").read_text(), "fall.rpt")
    first = next(pin for pin in pins if pin.pin == "phi1_delay_1/A")
    assert first.edge == "fall" and first.load is None and first.cell == "sky130_fd_sc_hd__clkdlybuf4s50_1"
    assert pins[-1].pin == "PHI2" and pins[-1].edge == "rise" and pins[-1].cell == "out"
    outputs = [pin for pin in pins if pin.load is not None]
    assert outputs and all(1 * FF < pin.load < 100 * FF for pin in outputs)
    assert all(0 < pin.slew < 1 * NS for pin in pins[1:])


def test_stages_add_up_to_the_path(stages):
    pins = clock_liberty.read_path((CASES / "fall.rpt").read_text(), "fall.rpt")
    timed = clock_liberty.stage_timing(pins, stages, "PHI2", "fall.rpt")
    arrivals = {pin.pin: pin.arrival for pin in pins}
    assert [step.stage.instance for step in timed] == [stage.instance for stage in stages]
    assert [step.edge for step in timed] == ["fall", "fall", "fall", "fall", "rise", "fall"]
    assert [step.output_edge for step in timed] == ["fall", "fall", "fall", "rise", "fall", "rise"]
    assert sum(step.delay for step in timed) == pytest.approx(arrivals["PHI2"] - arrivals["phi1_delay_1/A"], abs=1e-16)
    assert timed[3].arc == "A fall to Y rise"


def test_swapped_path_carries_the_other_edge_everywhere(reports, stages):
    timing = clock_liberty.read_timing(reports, stages, nets(stages))
    for own, swapped in zip(timing["paths"]["fall"], timing["paths"]["rise"]):
        assert swapped.edge == clock_liberty.OPPOSITE[own.edge]
        assert swapped.delay != own.delay
    assert timing["end_slews"]["fall"] > 0
    assert set(timing["wires"]) == set(nets(stages))


def test_garbled_pin_line_fails():
    text = (CASES / "fall.rpt").read_text()
    line = next(line for line in text.splitlines() if "phi2_gate/B" in line)
    garbled = text.replace(line, line.replace(".", ",", 1))
    with pytest.raises(ReportError, match="cannot be read"):
        clock_liberty.read_path(garbled, "garbled")


def test_missing_pin_line_fails():
    text = (CASES / "fall.rpt").read_text()
    line = next(line for line in text.splitlines() if "phi2_gate/B" in line)
    with pytest.raises(ReportError, match="arrives at"):
        clock_liberty.read_path(text.replace(line + "\n", ""), "cut")


def test_arrival_off_by_more_than_rounding_fails():
    text = (CASES / "fall.rpt").read_text()
    line = next(line for line in text.splitlines() if "phi2_true/A" in line)
    arrival = line.split()[2]
    moved = line.replace(arrival, f"{float(arrival) + 0.02:.2f}")
    with pytest.raises(ReportError, match="arrives at"):
        clock_liberty.read_path(text.replace(line, moved), "moved")


def test_report_without_a_path_fails():
    with pytest.raises(ReportError, match="No paths found"):
        clock_liberty.read_path("No paths found.\n", "empty")
    with pytest.raises(ReportError, match="no complete"):
        clock_liberty.read_path("", "empty")


def test_constrained_path_fails():
    text = (CASES / "fall.rpt").read_text().replace("(Path is unconstrained)", "data required time")
    with pytest.raises(ReportError, match="cannot be read"):
        clock_liberty.read_path(text, "constrained")


def test_stage_missing_from_the_path_fails(stages):
    pins = clock_liberty.read_path((CASES / "fall.rpt").read_text(), "fall.rpt")
    other = clock_liberty.Stage("phi3_gate", "nand2_1", "B", "Y", "phi3_n")
    with pytest.raises(ReportError, match="no pin phi3_gate/B"):
        clock_liberty.stage_timing(pins, stages[:4] + [other] + stages[5:], "PHI2", "fall.rpt")
    with pytest.raises(ReportError, match="another order"):
        clock_liberty.stage_timing(pins, [stages[1], stages[0]] + stages[2:], "PHI2", "fall.rpt")


# Other reports of the run


def test_swapped_report_with_the_same_edges_fails(reports, stages):
    shutil.copy(reports / "fall.rpt", reports / "rise.rpt")
    with pytest.raises(ReportError, match="starts the path with a fall"):
        clock_liberty.read_timing(reports, stages, nets(stages))


def test_missing_report_fails(reports, stages):
    (reports / "annotation.rpt").unlink()
    with pytest.raises(ReportError, match="no .*annotation.rpt"):
        clock_liberty.read_timing(reports, stages, nets(stages))


def test_partly_annotated_net_fails(reports, stages):
    edit(reports, "annotation.rpt", "Found 0 partially", "Found 1 partially")
    with pytest.raises(ReportError, match="not every driver"):
        clock_liberty.read_timing(reports, stages, nets(stages))
    with pytest.raises(ReportError, match="not every driver"):
        clock_liberty.read_annotation("Found 0 unannotated drivers.\n", "short")


def test_other_units_fail(reports, stages):
    edit(reports, "units.rpt", "time 1ps", "time 1ns")
    with pytest.raises(ReportError, match="not in 1ps and 1fF"):
        clock_liberty.read_timing(reports, stages, nets(stages))


def test_disabled_arc_on_the_path_fails(reports, stages):
    (reports / "disabled.rpt").write_text((reports / "disabled.rpt").read_text() + "phi2_gate B Y loop\n")
    with pytest.raises(ReportError, match="phi2_gate B Y loop"):
        clock_liberty.read_timing(reports, stages, nets(stages))


def test_loops_are_listed_off_the_path(stages):
    arcs = clock_liberty.read_disabled((CASES / "disabled.rpt").read_text(), "disabled.rpt")
    assert any("loop" in reasons for *_, reasons in arcs)
    assert clock_liberty.disabled_on_path(arcs, stages) == []
    with pytest.raises(ReportError, match="not an instance"):
        clock_liberty.read_disabled("phi2_gate B\n", "short")


def test_missing_or_garbled_wire_fails(reports, stages):
    edit(reports, "wires.txt", "wire phi2_ok ", "wire phi2_okay ")
    with pytest.raises(ReportError, match="no wire capacitance for phi2_ok"):
        clock_liberty.read_timing(reports, stages, nets(stages))
    with pytest.raises(ReportError, match="not wire"):
        clock_liberty.read_wires("wire PHI1 small\n", ["PHI1"], "garbled")


def test_design_lists_the_liberty_and_every_cell():
    design = clock_liberty.read_design((CASES / "design.txt").read_text(), "design.txt")
    assert design.liberty == "sky130_fd_sc_hd__tt_025C_1v80"
    assert design.voltage == pytest.approx(1.8) and design.temperature == 25
    assert design.instances["phi2_clear"] == "sky130_fd_sc_hd__nor3_1"
    with pytest.raises(ReportError, match="cannot be read"):
        clock_liberty.read_design("liberty lib voltage high temperature 25\n", "garbled")
    with pytest.raises(ReportError, match="cannot be read"):
        clock_liberty.read_design("instance a cell\ninstance a cell\n", "twice")


# Timing run


def test_missing_openroad_fails(monkeypatch):
    monkeypatch.setattr(clock_liberty.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="openroad is not on PATH"):
        clock_liberty.run_timing({"top": ["clock_generator"]})


def test_settings_refuse_words_that_tcl_would_split():
    text = clock_liberty.timing_settings({"top": ["clock_generator"], "loads": ["PHI1", "20"]})
    assert "set top {clock_generator}" in text and "set loads {PHI1 20}" in text
    for word in ("two words", "{brace", "$name", "[command]", ""):
        with pytest.raises(BenchError, match="cannot be passed"):
            clock_liberty.tcl_list([word])


def test_side_inputs_of_the_path_gates(stages):
    record = clock_liberty.clock_generator.ClockGenerator()
    assert clock_liberty.side_inputs(record, stages) == [("phi2_clear", "B"), ("phi2_clear", "C"), ("phi2_gate", "A")]


def test_path_follows_the_generator(stages):
    assert [(stage.instance, stage.cell, stage.pin, stage.net) for stage in stages] == [
        ("phi1_delay_1", "clkdlybuf4s50_1", "A", "phi1_delay_1"),
        ("phi1_delay_2", "clkdlybuf4s50_1", "A", "phi1_delay_2"),
        ("phi1_delay_3", "clkdlybuf4s50_1", "A", "phi1_delay_3"),
        ("phi2_clear", "nor3_1", "A", "phi2_ok"),
        ("phi2_gate", "nand2_1", "B", "phi2_n"),
        ("phi2_true", "inv_2", "A", "PHI2")]


# Extracted wiring


def test_wire_capacitance_splits_supplies_and_signals():
    wires = clock_liberty.wire_capacitance((CASES / "wires.spice").read_text(), ["IN", "mid", "OUT"])
    expected = {"IN": (1.5 * FF, 0.2 * FF), "mid": (0.0, 0.5 * FF), "OUT": (1.5 * FF, 0.3 * FF)}
    for net, (ground, coupling) in expected.items():
        assert wires[net] == pytest.approx((ground, coupling), abs=1e-21), net


def test_capacitor_without_value_raises():
    with pytest.raises(ValueError, match="no number"):
        clock_liberty.wire_capacitance("C1 a b big\n", ["a"])


# Agreement check


def test_check_just_inside_and_just_past_the_band():
    measured, band = 2.0 * NS, clock_liberty.BAND
    assert clock_liberty.check(measured * (1 - band + 0.001), measured, band) == []
    assert clock_liberty.check(measured * (1 + band - 0.001), measured, band) == []
    for total in (measured * (1 - band - 0.001), measured * (1 + band + 0.001)):
        problems = clock_liberty.check(total, measured, band)
        assert len(problems) == 1 and "outside the band" in problems[0]


def test_check_fails_when_twice_the_sum_agrees():
    measured = 2.0 * NS
    problems = clock_liberty.check(measured / 2, measured, band=0.6)
    assert any("twice the sum" in problem for problem in problems)


@pytest.mark.parametrize("own, swapped", [(400 * PS, 500 * PS), (500 * PS, 400 * PS)])
def test_stage_must_lie_nearer_its_own_edge(own, swapped):
    toward_own = 0.1 * PS if own > swapped else -0.1 * PS
    assert clock_liberty.edge_check("stage", 450 * PS + toward_own, own, swapped) is None
    problem = clock_liberty.edge_check("stage", 450 * PS - toward_own, own, swapped)
    assert problem and "no nearer its own edge" in problem


def test_recorded_delay_cell_nearer_its_swapped_edge_is_a_miss(reports, stages):
    timing = clock_liberty.read_timing(reports, stages, nets(stages))
    own, swapped = timing["paths"]["fall"][0], timing["paths"]["rise"][0]
    beyond = swapped.delay + 1 * PS if swapped.delay > own.delay else swapped.delay - 1 * PS
    measured = clock_liberty.Timing(stages[0], "fall", numpy.array([beyond]), numpy.array([60 * PS]))
    row = clock_liberty.Comparison(measured, own, swapped)
    assert row.problem and "phi1_delay_1" in row.problem
    assert clock_liberty.stage_lines([row])[2].endswith("| swapped edge |")


# Measurement


def test_slew_between_thresholds_of_a_ramp():
    time = numpy.linspace(0, 1 * NS, 1001)
    value = numpy.clip(1.8 - (time - 0.4 * NS) / (0.1 * NS) * 1.8, 0, 1.8)
    assert clock_liberty.slew(time, value, 0.45 * NS, "fall", 1.8, (0.2, 0.8)) == pytest.approx(0.06 * NS, rel=1e-6)


def test_stage_deck_saves_the_internal_nets():
    deck = clock_liberty.stage_deck(Path("cells.spice"), Path("header.spice"), ["PHI1", "inner", "PHI2"])
    assert "set wr_vecnames" in deck
    write = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert write.endswith(" v(xdut.inner) i(vpower)") and write.count("v(phi2)") == 1


def ramp(time: numpy.ndarray, moment: float, edge: str) -> numpy.ndarray:
    rising = numpy.clip((time - moment) / (0.1 * NS) + 0.5, 0, 1) * 1.8
    return rising if edge == "rise" else 1.8 - rising


def test_missing_internal_net_column_fails(tmp_path):
    waves = tmp_path / "waves.txt"
    time = numpy.linspace(0, 1 * NS, 200)
    numpy.savetxt(waves, numpy.column_stack([time, time, time]), header="time v(phi1) v(xdut.inner)", comments=" ")
    _, found = clock_liberty.read_stage_waves(waves, ["PHI1", "inner"])
    assert set(found) == {"PHI1", "inner"}
    with pytest.raises(BenchError, match=r"no column v\(xdut\.other\)"):
        clock_liberty.read_stage_waves(waves, ["PHI1", "inner", "other"])


def test_stage_without_an_edge_fails():
    stages = [clock_liberty.Stage("first", "buf", "A", "X", "inner"), clock_liberty.Stage("last", "inv", "A", "Y", "PHI2")]
    time = numpy.linspace(0, 4 * NS, 4001)
    waves = {"PHI1": ramp(time, 1 * NS, "fall"), "inner": ramp(time, 1.4 * NS, "fall"), "PHI2": ramp(time, 2 * NS, "rise")}
    timings = clock_liberty.stage_delays(time, waves, stages, ["fall", "fall"], [2 * NS], 1.8, {"fall": (0.2, 0.8)})
    assert [float(timing.delays[0]) for timing in timings] == pytest.approx([0.4 * NS, 0.6 * NS], abs=1e-15)
    waves["inner"] = numpy.full_like(time, 1.8)
    with pytest.raises(BenchError, match="inner has no edge"):
        clock_liberty.stage_delays(time, waves, stages, ["fall", "fall"], [2 * NS], 1.8, {"fall": (0.2, 0.8)})
