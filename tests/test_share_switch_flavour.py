"""Share switch flavour"""

import math
import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import share_switch_flavour as study  # noqa: E402
from bench_runs import BenchError, read_log  # noqa: E402

from gossamer_charge.measure import SpectrumError  # noqa: E402
from gossamer_charge.modulator import LoopValues  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "share_switch_flavour"
RON_LOG = CASES / "share_ron_ss_cold_vdd1.62.txt"
LEAKAGE_LOG = CASES / "share_leakage_ff_hot_vdd1.8.txt"
GARBLED_LOG = CASES / "share_ron_garbled.txt"


def uniform_leakage(current: float = -1e-13) -> dict[str, float]:
    figures = {"hold_capacitance": study.HOLD_F}
    for path in study.PATHS:
        for side in study.SIDES_MV:
            for hold in study.HOLDS_MV:
                case = study.case_name(path, side, hold)
                figures[f"leak_current_{case}"] = current
                figures[f"leak_late_{case}"] = current
                figures[f"leak_charge_{case}"] = current * study.PERIOD_S
    return figures


def set_charge(figures: dict, path: str, side: int, hold: int, current: float) -> None:
    figures[f"leak_charge_{study.case_name(path, side, hold)}"] = current * study.PERIOD_S


def uniform_ron(ohms: float = 1e3) -> dict[str, float]:
    return {name: ohms for name in study.ron_names()}


# Extremes


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_greatest_in_either_order(values):
    assert study.extreme(values, True) == ("b", 2.0)


@pytest.mark.parametrize("values", [{"a": -1.0, "b": -2.0}, {"b": -2.0, "a": -1.0}])
def test_least_in_either_order(values):
    assert study.extreme(values, False) == ("b", -2.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "3.6", None, True])
def test_extreme_refuses_a_value_that_is_not_a_number(value):
    with pytest.raises(BenchError, match="not a number"):
        study.extreme({"a": 1.0, "b": value}, True)


def test_extreme_of_nothing_fails():
    with pytest.raises(BenchError):
        study.extreme({}, False)


# Leakage


@pytest.mark.parametrize("first, second", [(-2e-13, -3e-13), (-3e-13, -2e-13)])
def test_path_extremes_in_either_order(first, second):
    figures = uniform_leakage(-2.5e-13)
    set_charge(figures, "lvt_mixed", 200, 600, first)
    set_charge(figures, "lvt_mixed", 1200, 800, second)
    assert study.path_extremes(figures, "lvt_mixed") == pytest.approx((-2e-13, -3e-13))


@pytest.mark.parametrize("positive, negative", [(4e-13, -3e-13), (3e-13, -4e-13)])
def test_largest_magnitude_takes_either_direction(positive, negative):
    figures = uniform_leakage(0.0)
    set_charge(figures, "std_bare", 700, 700, positive)
    set_charge(figures, "std_bare", 200, 800, negative)
    assert study.largest_magnitude(figures, "std_bare") == pytest.approx(4e-13)


def test_loop_leakage_is_opposite_on_the_sides_and_counts_open_paths():
    figures = uniform_leakage(-1e-13)
    set_charge(figures, "lvt_bare", 200, 700, -5e-13)
    leakage = study.loop_leakage(figures, "lvt_bare")
    assert leakage["leakage_h1"] == pytest.approx((3 * 5e-13, -3 * 5e-13))
    assert leakage["leakage_h2"] == pytest.approx((5 * 5e-13, -5 * 5e-13))


def test_step_and_mean_of_one_period():
    item = study.Leak(current=-5.545e-13, charge=-5.545e-13 * 97.65625e-9)
    assert item.step == pytest.approx(-5.545e-13 * 97.65625e-9 / 20.9e-12)
    assert item.step == pytest.approx(-2.591e-9, rel=1e-3)
    assert item.mean == pytest.approx(-5.545e-13)


def test_missing_leakage_figure_fails():
    figures = uniform_leakage()
    del figures[f"leak_charge_{study.case_name('std_reduced', 700, 800)}"]
    with pytest.raises(BenchError, match="no figure"):
        study.path_extremes(figures, "std_reduced")


def test_leakage_figure_that_is_not_a_number_fails():
    figures = uniform_leakage()
    figures[f"leak_current_{study.case_name('lvt_reduced', 1200, 600)}"] = math.nan
    with pytest.raises(BenchError, match="not a number"):
        study.leak(figures, "lvt_reduced", 1200, 600)


@pytest.mark.parametrize("value, passes", [(20.9e-12, True), (20.9e-12 * (1 + 0.9e-6), True),
                                           (20.9e-12 * (1 + 1.1e-6), False), (20.9e-12 * (1 - 1.1e-6), False),
                                           (10.45e-12, False)])
def test_hold_capacitor_edges(value, passes):
    figures = {"hold_capacitance": value}
    if passes:
        study.check_hold(figures)
    else:
        with pytest.raises(BenchError):
            study.check_hold(figures)


def test_missing_hold_capacitor_fails():
    with pytest.raises(BenchError, match="no figure"):
        study.check_hold({})


def test_charge_against_current_times_period():
    item = study.Leak(current=1e-13, charge=1e-13 * study.PERIOD_S * 1.005)
    assert study.charge_agrees(item) == pytest.approx(0.005)


def test_charge_check_with_no_current_fails():
    with pytest.raises(BenchError, match="zero"):
        study.charge_agrees(study.Leak(current=0.0, charge=1e-21))


def test_measured_leakage_case():
    figures = read_log(LEAKAGE_LOG, study.leakage_names())
    study.check_hold(figures)
    assert study.path_extremes(figures, "lvt_mixed") == pytest.approx((-554.289e-15, -554.701e-15), rel=1e-3)
    assert study.largest_magnitude(figures, "lvt_bare") > study.largest_magnitude(figures, "lvt_mixed")


def test_empty_measure_voids_the_run(tmp_path):
    names = study.leakage_names()
    text = LEAKAGE_LOG.read_text().replace(f"leak_charge_{study.case_name('std_bare', 1200, 700)} = ",
                                          f"leak_charge_{study.case_name('std_bare', 1200, 700)} = \n# ")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BenchError, match="holds no number"):
        read_log(log, names)


# On-resistance


@pytest.mark.parametrize("low, high", [(1500.0, 3000.0), (3000.0, 1500.0)])
def test_worst_resistance_in_either_order(low, high):
    figures = uniform_ron()
    figures[study.ron_name("series", "lvt", 600)] = low
    figures[study.ron_name("series", "lvt", 850)] = high
    node = 850 if high > low else 600
    assert study.worst_ron(figures, "lvt", study.SHARE_RANGE_MV) == (3.0, node)


def test_worst_resistance_keeps_to_its_range():
    figures = uniform_ron()
    figures[study.ron_name("series", "std", 1000)] = 1e6
    assert study.worst_ron(figures, "std", study.SHARE_RANGE_MV) == (1.0, 500)
    assert study.worst_ron(figures, "std", study.FULL_RANGE_MV) == (1e3, 1000)


def test_missing_resistance_fails():
    figures = uniform_ron()
    del figures[study.ron_name("series", "std", 725)]
    with pytest.raises(BenchError, match="no figure"):
        study.worst_ron(figures, "std", study.SHARE_RANGE_MV)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e3])
def test_resistance_that_is_not_a_positive_number_fails(value):
    figures = uniform_ron()
    figures[study.ron_name("series", "lvt", 700)] = value
    with pytest.raises(BenchError):
        study.worst_ron(figures, "lvt", study.SHARE_RANGE_MV)


def test_range_without_nodes_fails():
    with pytest.raises(BenchError, match="no node"):
        study.worst_ron(uniform_ron(), "lvt", (910, 920))


def test_residuals_by_hand():
    residuals = study.share_residuals(10.0)
    c_series_first = 209e-15 * 20.9e-12 / (209e-15 + 20.9e-12)
    c_series_second = 209e-15 * (20.9e-12 + 3.65e-15) / (209e-15 + 20.9e-12 + 3.65e-15)
    first = math.exp(-(1e3 / 10.24 - 2.0) * 1e-9 / (10e3 * c_series_first))
    second = math.exp(-(1e3 / 20.48 - 2.0) * 1e-9 / (10e3 * c_series_second))
    assert residuals["C_S with C_H1"] == pytest.approx(first, rel=1e-9)
    assert residuals["C_S with C_H2 and C_FB"] == pytest.approx(second, rel=1e-9)


def test_series_ratio():
    figures = uniform_ron(2e3)
    figures[study.ron_name("single", "std", 700)] = 1e3
    assert study.series_ratio(figures, "std", 700) == pytest.approx(2.0)


def test_series_ratio_without_a_single_gate_fails():
    figures = uniform_ron()
    figures[study.ron_name("single", "lvt", 700)] = 0.0
    with pytest.raises(BenchError):
        study.series_ratio(figures, "lvt", 700)


def test_measured_resistance_case():
    figures = read_log(RON_LOG, study.ron_names())
    lvt, lvt_node = study.worst_ron(figures, "lvt", study.SHARE_RANGE_MV)
    std, std_node = study.worst_ron(figures, "std", study.SHARE_RANGE_MV)
    assert (lvt_node, std_node) == (850, 875)
    assert lvt == pytest.approx(56.0029, rel=1e-6)
    assert std == pytest.approx(2545.87, rel=1e-6)
    assert study.series_ratio(figures, "lvt", lvt_node) == pytest.approx(2.0, rel=0.02)


def test_garbled_resistance_log_fails():
    with pytest.raises(BenchError, match="holds no number"):
        read_log(GARBLED_LOG, study.ron_names())


# Specification and choice


def test_limits_of_the_specification():
    import yaml
    limits = yaml.safe_load(study.LIMITS.read_text())
    assert study.limit(limits, "sndr_peak_db") == 70
    assert study.limit(limits, "sndr_supply_db") == 65


@pytest.mark.parametrize("limits", [{}, {"limits": {}}, {"limits": {"sndr_peak_db": "70 dB"}}, None,
                                    {"limits": {"sndr_peak_db": math.nan}}])
def test_missing_or_garbled_limit_fails(limits):
    with pytest.raises(BenchError):
        study.limit(limits, "sndr_peak_db")


@pytest.mark.parametrize("peak, floor, result", [(70.0, 70.0, True), (69.999, 70.0, False), (None, 65.0, False)])
def test_meets_edges(peak, floor, result):
    assert study.meets(peak, floor) is result


def test_meets_refuses_a_peak_that_is_not_a_number():
    with pytest.raises(BenchError):
        study.meets(math.nan, 70.0)


def test_both_meeting_keeps_the_standard_flavour():
    assert study.choose({"lvt": (82.0, 81.0), "std": (82.0, 65.0)}, 70.0, 65.0) == "std"


@pytest.mark.parametrize("peaks", [{"std": (82.0, 64.99), "lvt": (81.9, 81.4)},
                                   {"lvt": (81.9, 81.4), "std": (82.0, 64.99)},
                                   {"std": (69.99, 81.0), "lvt": (70.0, 65.0)},
                                   {"std": (82.0, None), "lvt": (81.9, 65.0)}])
def test_only_the_lvt_flavour_meets_both(peaks):
    assert study.choose(peaks, 70.0, 65.0) == "lvt"


@pytest.mark.parametrize("peaks", [{"std": (82.0, 50.0), "lvt": (69.99, 81.0)}, {}])
def test_no_flavour_meeting_both_fails(peaks):
    with pytest.raises(BenchError):
        study.choose(peaks, 70.0, 65.0)


def test_refused_record_gives_no_peak(monkeypatch):
    def refuse(*arguments, **options):
        raise SpectrumError("record is not coherent")

    monkeypatch.setattr(study, "amplitude_sweep", refuse)
    assert study.loop_peak(LoopValues.nominal()) is None
    assert study.decibels(None) == "no coherent tone"


# Runs and formatting


@pytest.mark.parametrize("count", [0, 2])
def test_run_folder_without_exactly_one_log_fails(tmp_path, count):
    for index in range(count):
        folder = tmp_path / "spec" / "share_ron" / f"run{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
    with pytest.raises(BenchError, match="run logs"):
        study.run_log(tmp_path)


@pytest.mark.parametrize("value, text", [(-554.7, "-555"), (86.7, "86.7"), (1490.4, "1490"),
                                         (0.1094, "0.109"), (0.0, "0")])
def test_three_figures(value, text):
    assert study.three(value) == text


# Gate loads of the chosen share switch


def test_gate_load_figures_come_from_both_testbenches():
    import switch_gate_loads as loads
    printed = {bench: {name: 1.0 for name in loads.bench_names(bench)} for bench in (loads.BENCH, loads.SHARE_BENCH)}
    printed[loads.SHARE_BENCH][loads.figure_name("en", "on", "share", 700)] = 7.0
    printed[loads.BENCH][loads.figure_name("en", "on", "share", 700)] = 3.0
    figures = loads.by_switch(printed)
    assert set(figures) == set(loads.figure_names())
    assert figures[loads.figure_name("en", "on", "share", 700)] == 7.0
    assert figures[loads.figure_name("en", "on", "vcm", 700)] == 3.0


def test_gate_load_figure_missing_from_the_share_testbench_fails():
    import switch_gate_loads as loads
    printed = {bench: {name: 1.0 for name in loads.bench_names(bench)} for bench in (loads.BENCH, loads.SHARE_BENCH)}
    del printed[loads.SHARE_BENCH][loads.figure_name("enb", "off", "share", 1200)]
    with pytest.raises(BenchError, match="printed no figure"):
        loads.by_switch(printed)


def test_share_controls_take_the_lvt_gates_and_a_standard_middle_switch():
    import switch_gate_loads as loads
    assert loads.SWITCHES["share"][0] == study.FLAVOURS["lvt"]
    assert loads.SWITCHES["vcm"][0] == study.FLAVOURS["std"]
    assert loads.CONTROLS["FIRSTk, SECONDk"] == (("share", 2, False), ("vcm", 1, True))
    assert loads.CONTROLS["HOLDRST"] == (("vcm", 3, False),)


# Check limits


@pytest.mark.parametrize("measured, passes", [(2.0, True), (2.039, True), (2.041, False), (1.959, False),
                                              (1.0, False), (4.0, False)])
def test_series_ratio_limit(measured, passes):
    assert study.within(measured, 2.0, study.SERIES_AGREEMENT) is passes


@pytest.mark.parametrize("measured, expected", [(math.nan, 2.0), (2.0, None), (1.0, 0.0)])
def test_check_without_numbers_fails(measured, expected):
    with pytest.raises(BenchError):
        study.within(measured, expected, 0.01)


@pytest.mark.parametrize("swing", [0.0219, study.HOLD_SWING_LIMIT])
def test_swing_inside_the_hold_levels(swing):
    study.check_swing(swing)


@pytest.mark.parametrize("swing", [study.HOLD_SWING_LIMIT * 1.001, math.nan])
def test_swing_outside_the_hold_levels_fails(swing):
    with pytest.raises(BenchError):
        study.check_swing(swing)
