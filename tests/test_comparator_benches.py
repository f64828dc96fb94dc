"""Comparator study and its second-simulation check"""

import math
import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import comparator  # noqa: E402
import comparator_check  # noqa: E402
from bench_runs import BenchError, parse_figures, sim_faults  # noqa: E402

CASES = Path(__file__).parent / "cases" / "comparator_check"
CONFIG = STUDIES.parent / "signoff" / "modulator_sky130.toml"
LIMITS = comparator.row_limits(CONFIG)
CORNERS = ("tt", "ss_cold", "ff_hot")
THRESHOLD_LOG = """comparator: offset threshold +0.197144 mV
offset_mv = 0.197144
threshold_mv = 0.451050
threshold_plus_1mv_mv = 0.450073
threshold_minus_1mv_mv = 0.452026
threshold_plus_10mv_mv = 0.448120
threshold_minus_10mv_mv = 0.453979
memory_uv = -1.953
memory_10mv_uv = -5.859
decision_positive_ns = 1.2095
decision_negative_ns = 1.1393
decision_ns = 1.2095
"""


def write_log(folder: Path, text: str, name: str = "run.log") -> Path:
    folder.mkdir(parents=True)
    log = folder / name
    log.write_text(text)
    return log


def nominal(changes: dict | None = None) -> dict:
    """Nominal figures that meet every target, with each (bench, name, corner) in changes set to its value."""
    base = {"comparator_threshold": {"decision_ns": 1.2, "memory_uv": -2.0},
            "comparator_noise": {"noise_uv": 60.0, "gain_db": 37.0},
            "comparator_current": {"supply_ua": 35.0},
            "comparator_trnoise": {"trnoise_agreement_db": 0.1},
            "comparator_kickback": {"kick_diff_uv": 1.0}}
    figures = {bench: {(corner, 0): dict(values) for corner in CORNERS} for bench, values in base.items()}
    for (bench, name, corner), value in (changes or {}).items():
        figures[bench][corner, 0][name] = value
    return figures


def met(rows: list, label: str) -> bool:
    return {row[0]: row[3] for row in rows}[label]


def test_trnoise_sizing_by_hand():
    # 90 uV over 15 MHz is 5.4e-16 V^2/Hz (23.24 nV/rtHz); over 1 / (2 x 0.5 ns) = 1 GHz that is 734.8 uV rms
    sizing = comparator.trnoise_sizing(90.0, 15.0, 0.5e-9)
    assert sizing["density_nv"] == pytest.approx(23.238, rel=1e-4)
    assert sizing["sigma_uv"] == pytest.approx(734.85, rel=1e-4)
    assert sizing["band_mhz"] == pytest.approx(1000.0)


def test_trnoise_sigma_keeps_the_density():
    # Halving the step doubles the source bandwidth and raises sigma by sqrt(2) at the same density
    coarse = comparator.trnoise_sizing(60.0, 14.0, 1e-9)
    fine = comparator.trnoise_sizing(60.0, 14.0, 0.5e-9)
    assert fine["density_nv"] == pytest.approx(coarse["density_nv"])
    assert fine["sigma_uv"] == pytest.approx(coarse["sigma_uv"] * math.sqrt(2))


@pytest.mark.parametrize("noise, bandwidth, step", [(0.0, 15.0, 0.5e-9), (90.0, -1.0, 0.5e-9), (90.0, 15.0, 0.0)])
def test_trnoise_sizing_refuses_non_positive_values(noise, bandwidth, step):
    with pytest.raises(ValueError):
        comparator.trnoise_sizing(noise, bandwidth, step)


def test_spread_by_hand():
    # Mean 2, sample deviation sqrt(((-1)^2 + 0 + 1^2) / 2) = 1
    found = comparator.spread([3.0, 1.0, 2.0])
    assert found == {"mean": 2.0, "sigma": 1.0, "low": 1.0, "high": 3.0}


def test_spread_needs_two_values():
    with pytest.raises(ValueError):
        comparator.spread([1.0])


@pytest.mark.parametrize("name, label", [("tt", ("tt", 0)), ("ss_cold", ("ss_cold", 0)),
                                         ("ff_hot_sample_12", ("ff_hot", 12))])
def test_run_labels(name, label):
    assert comparator.run_label(Path("spec/comparator_offset") / name) == label


def test_read_log_takes_the_named_figures(tmp_path):
    log = write_log(tmp_path / "tt", "gain_db             =  3.725800e+01\nnoise_uv = 60.497\nother = 1\n")
    assert comparator.read_log(log, ["gain_db", "noise_uv"]) == {"gain_db": 37.258, "noise_uv": 60.497}


def test_read_log_refuses_a_missing_figure(tmp_path):
    log = write_log(tmp_path / "tt", "gain_db = 37.2\nnoise_uv = \n")
    with pytest.raises(BenchError, match="noise_uv"):
        comparator.read_log(log, ["gain_db", "noise_uv"])


def test_read_log_refuses_an_ngspice_error(tmp_path):
    log = write_log(tmp_path / "tt", "Error: measure  crossing  when(WHEN) : out of interval\noffset_mv = 1.0\n")
    with pytest.raises(BenchError, match="ngspice reported"):
        comparator.read_log(log, ["offset_mv"])


def test_collect_keys_runs_by_corner_and_sample(tmp_path):
    for name, value in (("tt_sample_1", "0.5"), ("tt_sample_2", "-1.5")):
        write_log(tmp_path / "spec" / "comparator_offset" / name, f"offset_mv = {value}\n")
    found = comparator.collect(tmp_path, "comparator_offset", ["offset_mv"])
    assert found == {("tt", 1): {"offset_mv": 0.5}, ("tt", 2): {"offset_mv": -1.5}}


def test_collect_refuses_an_empty_folder(tmp_path):
    with pytest.raises(BenchError, match="no run.log"):
        comparator.collect(tmp_path, "comparator_noise", ["noise_uv"])


def test_command_line_runs_the_schematic():
    line = comparator.command_line(["comparator_offset"], ("tt", "ss_cold"), 30)
    assert line == ("signoff sim signoff/modulator_sky130.toml comparator_offset --schematic --corner tt,ss_cold "
                    "--samples 30 -j 3")


def test_collect_reads_the_command_log_of_the_threshold_bench(tmp_path):
    write_log(tmp_path / "spec" / "comparator_threshold" / "tt", THRESHOLD_LOG, "command.log")
    found = comparator.collect(tmp_path, "comparator_threshold", comparator.THRESHOLD_FIGURES)
    assert found["tt", 0]["decision_ns"] == 1.2095
    assert found["tt", 0]["memory_10mv_uv"] == -5.859


def test_collect_refuses_a_threshold_run_without_its_command_log(tmp_path):
    write_log(tmp_path / "spec" / "comparator_threshold" / "tt", THRESHOLD_LOG)
    with pytest.raises(BenchError, match="no command.log"):
        comparator.collect(tmp_path, "comparator_threshold", comparator.THRESHOLD_FIGURES)


def test_collect_refuses_a_threshold_log_that_lacks_a_figure(tmp_path):
    text = THRESHOLD_LOG.replace("decision_ns = 1.2095\n", "comparator: error: decision 1 made no decision\n")
    write_log(tmp_path / "spec" / "comparator_threshold" / "tt", text, "command.log")
    with pytest.raises(BenchError, match="decision_ns"):
        comparator.collect(tmp_path, "comparator_threshold", comparator.THRESHOLD_FIGURES)


def test_collect_refuses_a_garbled_threshold_figure(tmp_path):
    text = THRESHOLD_LOG.replace("memory_uv = -1.953", "memory_uv = -1.9x3")
    write_log(tmp_path / "spec" / "comparator_threshold" / "tt", text, "command.log")
    with pytest.raises(BenchError, match="memory_uv"):
        comparator.collect(tmp_path, "comparator_threshold", comparator.THRESHOLD_FIGURES)


def test_expected_runs_drop_the_nominal_run_of_a_sampled_bench():
    runs = {("tt", 0): {"kick_diff_uv": 1.0}, ("tt", 1): {"kick_diff_uv": 2.0}, ("tt", 2): {"kick_diff_uv": 3.0}}
    assert comparator.expected_runs(runs, ("tt",), 2, "kickback") == {("tt", 1): {"kick_diff_uv": 2.0},
                                                                      ("tt", 2): {"kick_diff_uv": 3.0}}


def test_expected_runs_keep_the_nominal_runs():
    runs = {(corner, 0): {"noise_uv": 50.0} for corner in CORNERS}
    assert comparator.expected_runs(runs, CORNERS, 0, "noise") == runs


@pytest.mark.parametrize("runs, samples", [({("tt", 1): {}}, 2), ({("tt", 1): {}, ("tt", 3): {}}, 2),
                                           ({("tt", 0): {}, ("ss_cold", 0): {}}, 0), ({("tt", 1): {}}, 0)])
def test_expected_runs_refuse_a_missing_or_unexpected_run(runs, samples):
    with pytest.raises(BenchError, match="left"):
        comparator.expected_runs(runs, ("tt",), samples, "bench")


def test_memories_and_working_threshold_match_the_thresholds():
    comparator.check_thresholds(parse_figures(THRESHOLD_LOG), "tt")


@pytest.mark.parametrize("name, value", [("memory_uv", -1.947), ("memory_10mv_uv", -5.865),
                                         ("threshold_mv", 0.451056), ("threshold_mv", 0.451044)])
def test_a_threshold_figure_just_past_its_rounding_fails(name, value):
    # Each value is 6 nV from what the thresholds give
    figures = parse_figures(THRESHOLD_LOG) | {name: value}
    with pytest.raises(BenchError, match=name):
        comparator.check_thresholds(figures, "tt")


@pytest.mark.parametrize("values, largest", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0),
                                             ([-2.0, 3.0], 3.0)])
def test_largest_magnitude_keeps_the_sign(values, largest):
    assert comparator.largest_magnitude(values) == largest


def test_largest_magnitude_needs_a_value():
    with pytest.raises(ValueError):
        comparator.largest_magnitude([])


def test_row_limits_come_from_the_configuration():
    print(f"limits: {LIMITS}")
    assert LIMITS == {"comparator_decision": 4, "comparator_memory": 20, "comparator_noise": 90,
                      "comparator_supply": 40, "comparator_trnoise": 1, "comparator_kickback": 20}


def test_a_configuration_without_a_row_bound_is_refused(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG.read_text().replace('name = "comparator_noise"', 'name = "comparator_noise_renamed"'))
    with pytest.raises(BenchError, match="comparator_noise"):
        comparator.row_limits(config)


@pytest.mark.parametrize("text", ["[[spec]\nname = ", None])
def test_a_garbled_or_missing_configuration_is_refused(tmp_path, text):
    config = tmp_path / "rows.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(BenchError, match="cannot read"):
        comparator.row_limits(config)


def test_every_target_is_met_inside_the_limits():
    rows = comparator.targets(nominal(), LIMITS)
    assert [row[0] for row in rows] == ["decision time", "memory after +-1 mV", "input-referred noise",
                                        "VDD plus IBIAS", "trnoise against .noise", "differential kickback",
                                        "preamplifier gain"]
    assert all(row[3] for row in rows)


@pytest.mark.parametrize("bench, name, limit, past, label", [
    ("comparator_threshold", "decision_ns", 4.0, 4.001, "decision time"),
    ("comparator_threshold", "memory_uv", 20.0, 20.01, "memory after +-1 mV"),
    ("comparator_threshold", "memory_uv", -20.0, -20.01, "memory after +-1 mV"),
    ("comparator_noise", "noise_uv", 90.0, 90.01, "input-referred noise"),
    ("comparator_current", "supply_ua", 40.0, 40.01, "VDD plus IBIAS"),
    ("comparator_trnoise", "trnoise_agreement_db", 1.0, 1.001, "trnoise against .noise"),
    ("comparator_trnoise", "trnoise_agreement_db", -1.0, -1.001, "trnoise against .noise"),
    ("comparator_kickback", "kick_diff_uv", 20.0, 20.01, "differential kickback"),
    ("comparator_noise", "gain_db", 30.0, 29.99, "preamplifier gain"),
])
def test_a_target_fails_just_past_its_limit(bench, name, limit, past, label):
    assert met(comparator.targets(nominal({(bench, name, "ss_cold"): limit}), LIMITS), label)
    assert not met(comparator.targets(nominal({(bench, name, "ss_cold"): past}), LIMITS), label)


@pytest.mark.parametrize("first, second", [(1.5, 3.9), (3.9, 1.5)])
def test_the_slowest_decision_is_shown_in_either_order(first, second):
    rows = comparator.targets(nominal({("comparator_threshold", "decision_ns", "tt"): first,
                                           ("comparator_threshold", "decision_ns", "ff_hot"): second}), LIMITS)
    assert rows[0][2] == "3.900 ns"


@pytest.mark.parametrize("first, second", [(-15.0, 5.0), (5.0, -15.0)])
def test_the_largest_memory_is_shown_with_its_sign_in_either_order(first, second):
    rows = comparator.targets(nominal({("comparator_threshold", "memory_uv", "tt"): first,
                                           ("comparator_threshold", "memory_uv", "ff_hot"): second}), LIMITS)
    assert rows[1][2] == "-15.00 uV"


@pytest.mark.parametrize("first, second", [(35.0, 28.0), (28.0, 35.0)])
def test_the_least_gain_is_shown_in_either_order(first, second):
    rows = comparator.targets(nominal({("comparator_noise", "gain_db", "tt"): first,
                                           ("comparator_noise", "gain_db", "ss_cold"): second}), LIMITS)
    assert rows[6][2] == "28.0 dB"
    assert not rows[6][3]


def test_a_kickback_sample_past_the_limit_fails():
    assert met(comparator.targets(nominal(), LIMITS, [3.0, 20.0]), "differential kickback")
    assert not met(comparator.targets(nominal(), LIMITS, [20.01, 3.0]), "differential kickback")


def test_command_line_runs_the_extracted_layout():
    comparator.choose(True)
    try:
        line = comparator.command_line(["comparator_threshold"], ("tt",))
    finally:
        comparator.choose(False)
    assert line == "signoff sim signoff/modulator_sky130.toml comparator_threshold --corner tt -D histories=all -j 3"


def test_unmet_rows_of_signoff_sim_are_no_fault():
    output = (CASES / "sim_unmet_row.txt").read_text()
    assert "row comparator_kickback, not measured" in output
    assert sim_faults(output) == []


def test_failed_runs_of_signoff_sim_are_faults():
    faults = sim_faults((CASES / "sim_failed_run.txt").read_text())
    assert [line.split(":")[0] for line in faults] == ["comparator_threshold ss_cold", "comparator_offset tt mismatch"]


def test_a_figure_that_signoff_could_not_read_is_a_fault():
    assert sim_faults("comparator_noise tt: gain_db=42.698, noise_uv=none\n") == [
        "comparator_noise tt: gain_db=42.698, noise_uv=none"]


def test_a_sample_spread_is_no_fault():
    assert sim_faults("comparator_offset tt mismatch: offset_mv=-3.37..3.56(sigma 1.95)\n") == []


# Second-simulation check


def test_rising_crossing_by_hand():
    # 0.9 lies 0.5 / 0.8 of the way from 0.4 at 1 s to 1.2 at 2 s
    assert comparator_check.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 1.2, 1.8], 0.9, rising=True) == 1.625


def test_falling_crossing_by_hand():
    assert comparator_check.crossing([0.0, 1.0, 2.0], [1.8, 1.8, 0.0], 0.9, rising=False) == 1.5


def test_crossing_skips_one_before_the_start():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.8, 0.0, 1.8, 1.8]
    assert comparator_check.crossing(times, values, 0.9, rising=True, start=1.0) == 2.5


def test_a_waveform_without_the_crossing_raises():
    with pytest.raises(comparator_check.CheckError, match="no rising crossing"):
        comparator_check.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.8], 0.9, rising=True)


def test_a_crossing_in_the_other_direction_raises():
    with pytest.raises(comparator_check.CheckError, match="no falling crossing"):
        comparator_check.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.8], 0.9, rising=False)


def test_a_crossing_after_the_stop_raises():
    with pytest.raises(comparator_check.CheckError):
        comparator_check.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 1.8], 0.9, rising=True, stop=2.0)


def test_value_at_interpolates_and_refuses_outside():
    assert comparator_check.value_at([0.0, 2.0], [0.0, 1.8], 0.5) == pytest.approx(0.45)
    with pytest.raises(comparator_check.CheckError):
        comparator_check.value_at([0.0, 2.0], [0.0, 1.8], 2.5)


def test_decision_time_from_written_waveforms():
    # CLK1 passes 0.9 V at 97.70625 ns and Y at 99 ns
    waves = comparator_check.read_waveforms(CASES / "decision.txt")
    assert comparator_check.decision_delay(waves, 1) == pytest.approx(1.29375e-9, abs=1e-15)
    assert comparator_check.decision_of(waves, 1, "decision")


def test_outputs_between_the_rails_make_no_decision():
    waves = comparator_check.read_waveforms(CASES / "undecided.txt")
    with pytest.raises(comparator_check.CheckError, match="made no decision"):
        comparator_check.decision_of(waves, 1, "undecided")


@pytest.mark.parametrize("y, yb, high", [(1.62, 0.18, True), (0.18, 1.62, False)])
def test_outputs_at_the_rail_margin_decide(y, yb, high):
    assert comparator_check.decided(y, yb, 1.8, "margin") == high


@pytest.mark.parametrize("y, yb", [(1.619, 0.0), (0.0, 1.619), (1.8, 1.8), (0.0, 0.0)])
def test_outputs_just_past_the_rail_margin_make_no_decision(y, yb):
    with pytest.raises(comparator_check.CheckError):
        comparator_check.decided(y, yb, 1.8, "margin")


def test_a_garbled_waveform_file_fails():
    with pytest.raises(comparator_check.CheckError, match="line 3"):
        comparator_check.read_waveforms(CASES / "garbled.txt")


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(comparator_check.CheckError, match="no waveform file"):
        comparator_check.read_waveforms(tmp_path / "waveforms.txt")


def test_a_short_row_fails(tmp_path):
    path = tmp_path / "waveforms.txt"
    path.write_text(" time v(clk1) v(y)\n 0 1.8 0\n 1e-9 1.8\n")
    with pytest.raises(comparator_check.CheckError, match="line 3"):
        comparator_check.read_waveforms(path)


def test_history_stimulus_by_hand():
    # Held at offset + 1 mV, halved at each CLK2 rise and restored at the next CLK1 rise, then the tested value
    points = comparator_check.after_history(0.2e-3, 1e-3, 0.45e-3)
    levels = [level for _, level in points]
    assert levels == pytest.approx([1.2e-3, 1.2e-3, 0.7e-3, 0.7e-3, 1.2e-3, 1.2e-3, 0.7e-3, 0.7e-3, 0.45e-3])
    assert points[2][0] == pytest.approx(97.65625e-9 + 1.5e-9 + 0.1e-9)
    assert points[-1][0] == pytest.approx(3 * 97.65625e-9 - 44e-9 + 0.1e-9)


def test_a_decision_whose_y_never_reaches_half_the_supply_has_no_time():
    waves = comparator_check.read_waveforms(CASES / "undecided.txt")
    with pytest.raises(comparator_check.CheckError, match="no rising crossing"):
        comparator_check.decision_delay(waves, 1)


def test_check_runs_by_hand():
    runs = {run.name: run for run in comparator_check.plan(parse_figures(THRESHOLD_LOG))}
    assert runs["decision"].points == ((0.0, pytest.approx(1.451050e-3)),)
    assert runs["settled_low"].points == ((0.0, pytest.approx(0.194144e-3)),)
    assert runs["settled_high"].points == ((0.0, pytest.approx(0.200144e-3)),)
    assert runs["plus_1mv_low"].points[0] == (0.0, pytest.approx(1.197144e-3))
    assert runs["plus_1mv_low"].points[-1][1] == pytest.approx(0.447073e-3)
    assert runs["minus_1mv_high"].points[0] == (0.0, pytest.approx(-0.802856e-3))
    assert runs["minus_1mv_high"].points[-1][1] == pytest.approx(0.455026e-3)
    assert [run.positive for run in runs.values()] == [True, False, True, False, True, False, True]
    assert [run.decision for run in runs.values()] == [1, 1, 1, 3, 3, 3, 3]


def test_command_line_asks_the_threshold_bench_for_every_history():
    line = comparator.command_line(["comparator_threshold"], ("tt",))
    assert " -D histories=all " in line
