"""Liberty path study of the clock dead time"""

import math
import sys
from pathlib import Path

import numpy
import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import clock_liberty  # noqa: E402
from clock_liberty import Library, LibertyError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "clock_liberty"
NS, PF, FF = 1e-9, 1e-12, 1e-15


@pytest.fixture(scope="module")
def library() -> Library:
    return Library.read(CASES / "two_cells.lib")


def garbled(old: str, new: str) -> Library:
    text = (CASES / "two_cells.lib").read_text()
    assert old in text
    return Library(text.replace(old, new, 1), "garbled")


# Header and pins


def test_units_and_thresholds(library):
    assert library.time_unit == NS
    assert library.capacitance_unit == PF
    assert library.derate == 1.0
    assert library.thresholds == {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
    assert library.voltage == 1.8


def test_unknown_units_are_refused():
    with pytest.raises(LibertyError, match="time_unit"):
        garbled('time_unit : "1ns"', 'time_unit : "1us"')
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        garbled('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "nf")')


def test_femtofarad_load_unit_scales_tables():
    library = garbled('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")')
    assert math.isclose(library.capacitance("demo__inv", "A", "rise"), 0.0021 * FF)


def test_pin_capacitance_follows_the_edge(library):
    assert math.isclose(library.capacitance("demo__inv", "A", "rise"), 2.1 * FF)
    assert math.isclose(library.capacitance("demo__inv", "A", "fall"), 1.9 * FF)
    assert math.isclose(library.capacitance("demo__buf", "A", "rise"), 1.5 * FF)


# Tables


def test_table_at_its_points(library):
    table = library.arc("demo__inv", "A", "Y").tables["cell_fall"]
    for transition, load, value in ((0.01, 0.001, 0.1), (0.01, 0.011, 0.2), (0.11, 0.001, 0.3), (0.11, 0.011, 0.8)):
        assert math.isclose(table(transition * NS, load * PF), value * NS)


def test_table_between_points_is_bilinear(library):
    table = library.arc("demo__inv", "A", "Y").tables["cell_fall"]
    assert math.isclose(table(0.06 * NS, 0.006 * PF), (0.1 + 0.2 + 0.3 + 0.8) / 4 * NS)
    assert math.isclose(table(0.035 * NS, 0.001 * PF), 0.15 * NS)


def test_table_is_extrapolated_linearly_outside_its_index(library):
    table = library.arc("demo__inv", "A", "Y").tables["cell_fall"]
    assert math.isclose(table(0.21 * NS, 0.001 * PF), 0.5 * NS)
    assert math.isclose(table(0.01 * NS, 0.0 * PF), 0.09 * NS)
    assert math.isclose(table(0.21 * NS, 0.021 * PF), (0.8 + 0.5 + 0.5 + 0.5) * NS)


def test_indices_come_from_the_template(library):
    table = library.arc("demo__buf", "A", "X").tables["cell_rise"]
    assert table.transitions == pytest.approx((0.01 * NS, 0.11 * NS))
    assert math.isclose(table(0.06 * NS, 0.006 * PF), 0.4 * NS)


# Arcs and edges


def test_negative_unate_arc_swaps_the_edge(library):
    arc = library.arc("demo__inv", "A", "Y")
    edge, delay, transition = arc.delay("fall", 0.01 * NS, 0.001 * PF)
    assert edge == "rise"
    assert math.isclose(delay, 0.12 * NS) and math.isclose(transition, 0.05 * NS)
    edge, delay, transition = arc.delay("rise", 0.01 * NS, 0.001 * PF)
    assert edge == "fall"
    assert math.isclose(delay, 0.1 * NS) and math.isclose(transition, 0.02 * NS)


def test_positive_unate_arc_keeps_the_edge(library):
    edge, delay, _ = library.arc("demo__buf", "A", "X").delay("fall", 0.01 * NS, 0.001 * PF)
    assert edge == "fall" and math.isclose(delay, 0.2 * NS)


def test_missing_cell_pin_and_arc_raise(library):
    with pytest.raises(LibertyError, match="no cell demo__nand2"):
        library.cell("demo__nand2")
    with pytest.raises(LibertyError, match="pins named B"):
        library.capacitance("demo__inv", "B", "rise")
    with pytest.raises(LibertyError, match="0 timing arcs from B to Y"):
        library.arc("demo__inv", "B", "Y")


def test_garbled_tables_raise():
    short_row = garbled('"0.3000000000, 0.8000000000");', '"0.3000000000");')
    with pytest.raises(LibertyError, match="rows"):
        short_row.arc("demo__inv", "A", "Y")
    word = garbled('"0.3000000000, 0.8000000000");', '"0.3000000000, fast");')
    with pytest.raises(LibertyError, match="not a number"):
        word.arc("demo__inv", "A", "Y")
    text = (CASES / "two_cells.lib").read_text()
    unclosed = Library(text[:text.index('cell ("demo__buf")') + 200], "cut")
    with pytest.raises(LibertyError, match="never closed"):
        unclosed.cell("demo__buf")


def test_non_unate_arc_has_no_edge():
    library = garbled('timing_sense : "negative_unate";', 'timing_sense : "non_unate";')
    with pytest.raises(LibertyError, match="non_unate"):
        library.arc("demo__inv", "A", "Y").delay("rise", 0.01 * NS, 0.001 * PF)


# Extracted wiring


def test_wire_capacitance_splits_supplies_and_signals():
    wires = clock_liberty.wire_capacitance((CASES / "wires.spice").read_text(), ["IN", "mid", "OUT"])
    expected = {"IN": (1.5 * FF, 0.2 * FF), "mid": (0.0, 0.5 * FF), "OUT": (1.5 * FF, 0.3 * FF)}
    for net, (ground, coupling) in expected.items():
        assert wires[net] == pytest.approx((ground, coupling), abs=1e-21), net


def test_capacitor_without_value_raises():
    with pytest.raises(ValueError, match="no number"):
        clock_liberty.wire_capacitance("C1 a b big\n", ["a"])


def test_slew_between_thresholds_of_a_ramp():
    time = numpy.linspace(0, 1 * NS, 1001)
    value = numpy.clip(1.8 - (time - 0.4 * NS) / (0.1 * NS) * 1.8, 0, 1.8)
    assert math.isclose(clock_liberty.slew(time, value, 0.45 * NS, "fall", 1.8, (0.2, 0.8)), 0.06 * NS, rel_tol=1e-6)


# Path and agreement check


def test_path_follows_the_generator():
    stages = clock_liberty.path(clock_liberty.clock_generator.ClockGenerator())
    assert [(stage.instance, stage.cell, stage.pin, stage.net) for stage in stages] == [
        ("phi1_delay_1", "clkdlybuf4s50_1", "A", "phi1_delay_1"),
        ("phi1_delay_2", "clkdlybuf4s50_1", "A", "phi1_delay_2"),
        ("phi1_delay_3", "clkdlybuf4s50_1", "A", "phi1_delay_3"),
        ("phi2_clear", "nor3_1", "A", "phi2_ok"),
        ("phi2_gate", "nand2_1", "B", "phi2_n"),
        ("phi2_true", "inv_2", "A", "PHI2")]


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


# Stages


@pytest.mark.parametrize("own, swapped", [(400e-12, 500e-12), (500e-12, 400e-12)])
def test_stage_must_lie_nearer_its_own_edge(own, swapped):
    toward_own = 0.1e-12 if own > swapped else -0.1e-12
    assert clock_liberty.edge_check("stage", 450e-12 + toward_own, own, swapped) is None
    problem = clock_liberty.edge_check("stage", 450e-12 - toward_own, own, swapped)
    assert problem and "no nearer its own edge" in problem


def test_stage_deck_saves_the_internal_nets():
    deck = clock_liberty.stage_deck(Path("cells.spice"), Path("header.spice"), ["PHI1", "inner", "PHI2"])
    assert "set wr_vecnames" in deck
    write = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert write.endswith(" v(dacwb) v(xdut.inner) i(vpower)") and write.count("v(phi2)") == 1


def ramp(time: numpy.ndarray, moment: float, edge: str) -> numpy.ndarray:
    rising = numpy.clip((time - moment) / (0.1 * NS) + 0.5, 0, 1) * 1.8
    return rising if edge == "rise" else 1.8 - rising


def test_missing_internal_net_column_fails(tmp_path):
    waves = tmp_path / "waves.txt"
    time = numpy.linspace(0, 1 * NS, 200)
    numpy.savetxt(waves, numpy.column_stack([time, time, time]), header="time v(phi1) v(xdut.inner)", comments=" ")
    _, found = clock_liberty.read_stage_waves(waves, ["PHI1", "inner"])
    assert set(found) == {"PHI1", "inner"}
    with pytest.raises(clock_liberty.BenchError, match=r"no column v\(xdut\.other\)"):
        clock_liberty.read_stage_waves(waves, ["PHI1", "inner", "other"])


def test_stage_without_an_edge_fails():
    stages = [clock_liberty.Stage("first", "buf", "A", "X", "inner"), clock_liberty.Stage("last", "inv", "A", "Y", "PHI2")]
    time = numpy.linspace(0, 4 * NS, 4001)
    waves = {"PHI1": ramp(time, 1 * NS, "fall"), "inner": ramp(time, 1.4 * NS, "fall"), "PHI2": ramp(time, 2 * NS, "rise")}
    timings = clock_liberty.stage_delays(time, waves, stages, ["fall", "fall"], [2 * NS], 1.8, {"fall": (0.2, 0.8)})
    assert [float(timing.delays[0]) for timing in timings] == pytest.approx([0.4 * NS, 0.6 * NS], abs=1e-15)
    waves["inner"] = numpy.full_like(time, 1.8)
    with pytest.raises(clock_liberty.BenchError, match="inner has no edge"):
        clock_liberty.stage_delays(time, waves, stages, ["fall", "fall"], [2 * NS], 1.8, {"fall": (0.2, 0.8)})
