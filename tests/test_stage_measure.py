"""Sampling stage figures on made-up readings."""

import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest
import yaml

from gossamer_charge.measure import ngspice, stage
from gossamer_charge.measure.ngspice import SimulationError
from gossamer_charge.measure.stage import (REFERENCES, Event, StageError, capacitances, control_source,
                                           curve_figures, curve_inputs, curve_point, event_residual, injected_charge,
                                           nonlinearity, read_log, read_rows, read_run, settling_figures, tables)

CASES = Path(__file__).resolve().parent / "cases" / "stage"
SIGNOFF = Path(__file__).resolve().parents[1] / "signoff" / "modulator_sky130.toml"
FF = 1e-15
# Limits of the stage's rows, as the configuration gives them
LIMITS = {row["figure"].split(".", 1)[1]: row["max"] for row in tomllib.loads(SIGNOFF.read_text())["spec"]
          if row["name"] in ("stage_residual", "stage_input_error")}


# Settling


def test_residual_is_the_worst_path_over_the_first_path_step():
    print("stage: residual over the first path's step")
    assert event_residual([(0.5, 1e-6)]) == pytest.approx(2e-6)
    # The bottom plate's path starts settled and still counts
    assert event_residual([(0.5, 1e-6), (0.0, 3e-6)]) == pytest.approx(6e-6)
    assert event_residual([(-0.5, 3e-6), (0.0, -1e-6)]) == pytest.approx(6e-6)


def test_residual_just_past_the_limit_fails_the_row():
    print("stage: residual just past 1e-4")
    limit = LIMITS["residual"]
    assert event_residual([(0.5, 0.5 * limit * 1.001)]) > limit
    assert event_residual([(0.5, 0.5 * limit * 0.999)]) < limit


@pytest.mark.parametrize("paths", [[], [(0.0, 1e-6)], [(0.5, math.nan)], [(math.inf, 1e-6)], [(0.5, 0.0), (0.0, math.nan)]])
def test_residual_refuses_garbled_paths(paths):
    print(f"stage: refuse paths {paths}")
    with pytest.raises(StageError):
        event_residual(paths)


def _settled(event_name: str, case_name: str, paths: list[tuple[float, float]], window: float = 40.8e-9):
    event = Event(event_name, tuple((f"a{index}", f"b{index}") for index in range(len(paths))), window)
    case = stage.Case(case_name, {}, {}, 1e-7, (), ())
    values = {}
    for index, (start, end) in enumerate(paths):
        values |= {f"{case_name}_path{index}_start": start, f"{case_name}_path{index}_end": end,
                   f"{case_name}_path{index}_late": 0.0}
    return event, case, values


def _events(sampling: list[float], first: float = 1e-9, second: float = 1e-9, zero: float = 1e-9):
    results = [_settled("sampling", f"sampling_{index}", [(0.5, 0.5 * value)]) for index, value in enumerate(sampling)]
    results += [_settled("first", "first", [(0.5, 0.5 * first), (0.0, 0.0)]),
                _settled("second", "second", [(0.5, 0.5 * second)]),
                _settled("precharge", "precharge_vrefp", [(0.5, 0.5 * 1e-3)]),
                _settled("zero", "zero", [(0.5, 0.5 * zero)])]
    extra = {"zero_ron_ohm": 195.0, "zero_ch2_ff": 21700.0, "zero_ch2z_ff": 21650.0}
    return [(event, case, values | extra if event.name == "zero" else values) for event, case, values in results]


@pytest.mark.parametrize("sampling", [[3e-6, 1e-6], [1e-6, 3e-6]])
def test_settling_takes_the_worst_case_of_an_event_in_either_order(sampling):
    print(f"stage: worst sampling case of {sampling}")
    figures = settling_figures(_events(sampling))
    assert figures["sampling_residual"] == pytest.approx(3e-6)
    assert figures["residual"] == pytest.approx(3e-6)


@pytest.mark.parametrize("first, second", [(5e-6, 2e-6), (2e-6, 5e-6)])
def test_stage_residual_is_the_largest_of_three_events_and_leaves_out_precharge(first, second):
    print(f"stage: largest of the three events, first {first}, second {second}")
    figures = settling_figures(_events([1e-6], first, second, zero=9e-5))
    assert figures["residual"] == pytest.approx(5e-6)
    assert figures["precharge_residual"] == pytest.approx(1e-3)
    assert figures["zero_residual"] == pytest.approx(9e-5)


def test_settling_refuses_a_missing_value_or_event():
    print("stage: refuse a missing path value and a missing event")
    results = _events([1e-6])
    event, case, values = results[0]
    results[0] = (event, case, {key: value for key, value in values.items() if not key.endswith("_end")})
    with pytest.raises(StageError):
        settling_figures(results)
    with pytest.raises(StageError, match="zero"):
        settling_figures([result for result in _events([1e-6]) if result[0].name != "zero"])


def test_settling_refuses_a_nan():
    print("stage: refuse a NaN in a settling value")
    results = _events([1e-6])
    event, case, values = results[1]
    results[1] = (event, case, values | {"first_path1_end": math.nan})
    with pytest.raises(StageError):
        settling_figures(results)


# Injection


def _readings(charge: float, capacitance: float, reference: float, drift: float, level: float = 0.5):
    """Readings of a node that steps by charge over capacitance at the opening and drifts at a steady rate."""
    opened, after, pulse_before, pulse_after = 20e-9, 23e-9, 25.5e-9, 30.1e-9
    before = level - drift * 0.5e-9
    at_after = level + charge / capacitance + drift * (after - opened)
    at_pulse_before = at_after + drift * (pulse_before - after)
    at_pulse_after = at_pulse_before + reference / capacitance + drift * (pulse_after - pulse_before)
    return (before, at_after, at_pulse_before, at_pulse_after, reference, opened, after, pulse_before, pulse_after)


@pytest.mark.parametrize("charge", [1.3 * FF, -0.85 * FF])
@pytest.mark.parametrize("drift", [0.0, 2e3, -5e3])
def test_injected_charge_keeps_its_sign_and_takes_off_the_drift(charge, drift):
    print(f"stage: injection {charge / FF:+.2f} fC with drift {drift:g} V/s")
    readings = _readings(charge, 232e-15, 1 * FF, drift)
    assert injected_charge(*readings) == pytest.approx(charge, rel=1e-9)


def test_injected_charge_does_not_depend_on_the_node_capacitance():
    print("stage: injection on C_H1 and on the top plate")
    assert injected_charge(*_readings(-0.3 * FF, 21.7e-12, 100 * FF, 0.0)) == pytest.approx(-0.3 * FF, rel=1e-9)
    assert injected_charge(*_readings(-0.3 * FF, 232e-15, 1 * FF, 0.0)) == pytest.approx(-0.3 * FF, rel=1e-9)


def test_injected_charge_refuses_a_reference_that_moved_nothing_or_a_nan():
    print("stage: refuse an unmoved reference and a NaN")
    readings = list(_readings(1 * FF, 232e-15, 1 * FF, 0.0))
    readings[3] = readings[2]
    with pytest.raises(StageError):
        injected_charge(*readings)
    readings = list(_readings(1 * FF, 232e-15, 1 * FF, 0.0))
    readings[1] = math.nan
    with pytest.raises(StageError):
        injected_charge(*readings)


def test_injection_figures_name_every_switch_and_need_every_reading():
    print("stage: every injection figure and a missing reading")
    values = {}
    for injection in stage.injections():
        moments = stage.injection_times(len(injection.nodes))
        for index, node in enumerate(injection.nodes):
            reference = stage.reference_charge(node)
            values[f"{injection.name}_{node}_before"] = 0.5
            values[f"{injection.name}_{node}_after"] = 0.5 - 0.5e-3
            values[f"{injection.name}_{node}_pulse_before"] = 0.5 - 0.5e-3
            values[f"{injection.name}_{node}_pulse_after"] = 0.5 - 0.5e-3 + 5e-3
            assert moments["pulse_before"][index] > moments["after"][0]
    figures = stage.injection_figures(values)
    wanted = {"dach_top", "dacl_top", "first_ch1", "first_top", "second_ch2", "fbshare_ch2", "precharge_h_cfb",
              "precharge_l_cfb", "zero_ch2", "zero_ch2z", "bottom_bot"}
    assert {f"inject_{name}_fc" for name in wanted} <= set(figures)
    # A step of -0.5 mV against 5 mV for the reference charge is a tenth of that charge, with the opposite sign
    assert figures["inject_first_ch1_fc"] == pytest.approx(-stage.reference_charge("ch1") / 10 / FF, rel=1e-6)
    values.pop("zero_ch2z_after")
    with pytest.raises(StageError, match="zero_ch2z_after"):
        stage.injection_figures(values)


# Input curve


SAMPLE = 216.7 * FF
PARASITIC = 15.2 * FF
HOLD = 21.7e-12
REFERENCE_CHARGE = stage.reference_charge("top")


def _curve_read(vin: float, reference_level: float, extra: float = 0.0, sample: float = SAMPLE,
                parasitic: float = PARASITIC):
    """Readings of one ideal run, with extra charge reaching C_H1."""
    calibration = REFERENCE_CHARGE / (sample + parasitic)
    top_step = reference_level - calibration
    input_charge = -sample * top_step
    delivered = sample * (reference_level - vin) + parasitic * reference_level + extra
    settled = delivered / (HOLD + sample + parasitic)
    charge = HOLD * settled
    # The hold capacitor took what the top plate gave up less what stays on the top plate at the settled level
    return {"top_calibrate_before": 0.0, "top_calibrate_after": calibration,
            "input_charge_before": -sample * calibration * 1e12, "input_charge_after": (-sample * calibration + input_charge) * 1e12,
            "top_sampled": reference_level, "hold_charge_before": 0.0, "hold_charge_after": charge * 1e12,
            "hold_settled": settled}


def test_capacitances_of_one_run():
    print("stage: C_S and the top plate's parasitic from one run")
    sample, parasitic = capacitances(_curve_read(-0.4, 0.5))
    assert sample == pytest.approx(SAMPLE, rel=1e-9)
    assert parasitic == pytest.approx(PARASITIC, rel=1e-9)


def test_ideal_charge_and_error():
    print("stage: ideal charge against C_S times the step")
    read = _curve_read(-0.4, 0.5, extra=0.02 * FF)
    point = curve_point(-0.4, 0.5, read, SAMPLE, PARASITIC)
    settled = read["hold_settled"]
    assert point.ideal == pytest.approx(SAMPLE * (0.9 - settled) + PARASITIC * (0.5 - settled), rel=1e-12)
    assert point.ideal == pytest.approx(195.03 * FF + 7.6 * FF - (SAMPLE + PARASITIC) * settled, rel=1e-4)
    # The extra charge is all that the error holds
    assert point.error == pytest.approx(0.02 * FF, rel=1e-6)


@pytest.mark.parametrize("missing", ["hold_settled", "input_charge_after"])
def test_curve_point_refuses_a_missing_reading(missing):
    print(f"stage: refuse a run without {missing}")
    read = _curve_read(0.0, 0.5)
    read.pop(missing)
    with pytest.raises(StageError, match=missing):
        capacitances(read)


def test_curve_point_refuses_a_nan():
    print("stage: refuse a NaN reading")
    read = _curve_read(0.0, 0.5) | {"hold_charge_after": math.nan}
    with pytest.raises(StageError):
        curve_point(0.0, 0.5, read, SAMPLE, PARASITIC)


def test_nonlinearity_of_a_line_with_one_bent_point():
    print("stage: nonlinearity of a line with one point off it")
    inputs = curve_inputs(9)
    errors = [1.6 * FF + 0.05 * FF * vin for vin in inputs]
    assert nonlinearity(inputs, errors, SAMPLE) == pytest.approx(0.0, abs=1e-9)
    bent = list(errors)
    bent[4] += 0.02 * FF
    # One point of nine off by d leaves its own distance at d (1 - 1/9), since the middle point adds nothing to the slope
    assert nonlinearity(inputs, bent, SAMPLE) == pytest.approx(0.02 * FF * (1 - 1 / 9) / SAMPLE, rel=1e-9)


def test_nonlinearity_just_past_the_limit():
    print("stage: nonlinearity just past 0.126 mV")
    inputs = curve_inputs(9)
    limit = LIMITS["input_error_mv"] * 1e-3
    for scale, past in ((1.001, True), (0.999, False)):
        errors = [0.0] * 9
        errors[4] = limit * SAMPLE * scale / (1 - 1 / 9)
        assert (nonlinearity(inputs, errors, SAMPLE) > limit) is past


@pytest.mark.parametrize("inputs, errors", [([0.0, 0.1], [0.0, 0.0]), ([0.0, 0.1, 0.2], [0.0, math.nan, 0.0]),
                                            ([0.0, 0.1, 0.1], [0.0, 0.0, 0.0]), ([0.0, 0.1, 0.2], [0.0, 0.0])])
def test_nonlinearity_refuses_a_short_or_garbled_curve(inputs, errors):
    print(f"stage: refuse the curve {inputs} {errors}")
    with pytest.raises(StageError):
        nonlinearity(inputs, errors, SAMPLE)


def _curve_values(bends: dict[str, float], references=REFERENCES):
    """Printed readings of both orders and references, each curve bent in its middle by the given charge."""
    values = {}
    levels = {"vrefp": 0.5, "vrefn": -0.5}
    for reference in references:
        for order in ("real", "first"):
            for vin in curve_inputs(9):
                extra = bends.get(f"{order}_{reference}", 0.0) if abs(vin) < 1e-9 else 0.0
                label = f"{order}_{reference}_{stage._vin_label(vin)}"
                read = _curve_read(vin, levels[reference], extra)
                values |= {f"{label}_{name}": value for name, value in read.items()}
    return values


@pytest.mark.parametrize("bends, worst", [({"real_vrefp": 0.03 * FF, "real_vrefn": 0.01 * FF}, "vrefp"),
                                          ({"real_vrefp": 0.01 * FF, "real_vrefn": 0.03 * FF}, "vrefn")])
def test_input_error_is_the_worst_reference_in_either_order(bends, worst):
    print(f"stage: input error worst at {worst}")
    figures, curves = curve_figures(_curve_values(bends), REFERENCES, 9)
    assert figures["input_error_mv"] == pytest.approx(figures[f"nonlinearity_real_{worst}_mv"])
    assert figures["input_error_mv"] > 0.1
    assert figures["input_error_first_mv"] == pytest.approx(0.0, abs=1e-9)
    assert len(curves) == 4


def test_release_order_gain_is_measured_separately():
    print("stage: input-first curve bent, release order straight")
    figures, _ = curve_figures(_curve_values({"first_vrefp": 0.3 * FF}, ("vrefp",)), ("vrefp",), 9)
    assert figures["input_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["input_error_first_mv"] == pytest.approx(0.3 * FF * (1 - 1 / 9) / SAMPLE * 1e3, rel=1e-6)


def test_curve_refuses_a_missing_point():
    print("stage: refuse a curve with a point missing")
    values = _curve_values({}, ("vrefp",))
    values = {key: value for key, value in values.items() if not key.startswith("real_vrefp_p100_")}
    with pytest.raises(StageError):
        curve_figures(values, ("vrefp",), 9)


# Decks and logs


def test_control_sources_are_complementary_ramps():
    print("stage: complementary control ramps")
    true, true_drive, complement, complement_drive = control_source("FIRST", ((1e-9, 5e-9),))
    assert true.startswith("vfirst first_drive vss pwl(0 {0*vdd} 1e-09 {0*vdd} 1.2e-09 {1*vdd} 5e-09 {1*vdd} 5.2e-09 {0*vdd})")
    assert true_drive == "rfirst first_drive first 200"
    assert complement.startswith("vfirstb firstb_drive vss pwl(0 {1*vdd} 1e-09 {1*vdd} 1.2e-09 {0*vdd}")
    assert complement_drive == "rfirstb firstb_drive firstb 200"
    closed = control_source("PHI", ((0.0, None),))[0]
    assert closed == "vphi phi_drive vss pwl(0 {1*vdd})"
    with pytest.raises(ValueError):
        control_source("PHI", ((1e-9, 1.1e-9),))


def test_decks_repeat_the_unit_and_never_multiply_it(tmp_path):
    print("stage: decks with 100 units for each hold capacitor")
    groups = stage.cases(("vrefp",), 3)
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    for case in [case for _, case in groups["settling"]] + groups["injection"] + groups["curve"]:
        text = stage.build_deck(case, netlist, header)
        assert text.splitlines()[0].startswith("sampling stage: ")
        assert not re.search(r"(?im)^x.*\bm\s*=", text)
        for net in ("ch1_array", "ch2", "ch2z_array"):
            assert len(re.findall(rf"(?m)^xhold_\w+ {net} 0 mim_w10_l10$", text)) == 100
        assert len(re.findall(r"(?m)^xsample top bot mim_w10_l10$", text)) == 1
        assert "set num_threads=1" in text
        assert all(f"print {name}" in text for name in case.prints)


def test_real_order_releases_the_dac_switch_first():
    print("stage: curve edges in both orders")
    real, first = stage.curve_timing(False), stage.curve_timing(True)
    assert real.input_open - real.dac_open == pytest.approx(0.5e-9)
    assert real.share - real.input_open == pytest.approx(1e-9)
    assert first.dac_open - first.input_open == pytest.approx(0.5e-9)
    assert real.bottom - real.share == pytest.approx(1.5e-9)
    assert real.dac_open - real.dac_close == pytest.approx(40.8e-9)


def test_a_log_with_a_failed_measure_or_missing_line_is_void(tmp_path):
    print("stage: refuse a failed measure and a missing line")
    failed = (CASES / "failed_measure.txt").read_text()
    with pytest.raises(SimulationError, match="failed"):
        ngspice.check(failed, "first at tt", tmp_path / "log")
    missing = (CASES / "missing_line.txt").read_text()
    with pytest.raises(SimulationError, match="first_path0_end"):
        ngspice.values(missing, ("first_path0_start", "first_path0_end", "first_path0_late"), "first at tt",
                       tmp_path / "log")


# Generator


def _run_folder(tmp_path: Path, values: str, corners=("tt", "ss_cold", "ff_hot")) -> Path:
    spec = tmp_path / "spec"
    for corner in corners:
        (spec / "stage" / corner).mkdir(parents=True)
        shutil.copy(CASES / f"command_{corner}.txt", spec / "stage" / corner / "command.log")
    (spec / "values.csv").write_text(values)
    return spec / "values.csv"


def test_generator_writes_every_corner_in_si_units(tmp_path):
    print("stage: injection table from a run")
    values = _run_folder(tmp_path, (CASES / "values.csv").read_text())
    found = read_run(values)
    text = tables(found, "signoff sim of the stage bench", "python -m gossamer_charge.measure.stage --tables X",
                  "2026-12-23, commit abc1234 + local changes")
    assert text.startswith("# Generated by python -m gossamer_charge.measure.stage --tables X")
    data = yaml.safe_load(text)
    assert set(data["corners"]) == {"tt", "ss_cold", "ff_hot"}
    tt = data["corners"]["tt"]
    assert tt["injection"]["dach_top"] == pytest.approx(found["tt"]["inject_dach_top_fc"] * FF)
    assert len(tt["input_curve"]["inputs"]) == 9
    assert len(tt["input_curve"]["release_order_vrefp"]) == 9
    assert abs(tt["input_curve"]["release_order_vrefp"][0]) < 1e-13


@pytest.mark.parametrize("case, message", [("values_missing_row.csv", "lacks stage_input_error"),
                                           ("values_nan.csv", "not a number"),
                                           ("values_garbled.csv", "one field"),
                                           ("values_disagrees.csv", "in the values table")])
def test_generator_refuses_a_broken_table(tmp_path, case, message):
    print(f"stage: refuse {case}")
    values = _run_folder(tmp_path, (CASES / case).read_text())
    with pytest.raises(StageError, match=message):
        read_run(values)


def test_generator_refuses_a_missing_log_or_figure(tmp_path):
    print("stage: refuse a run without a log or a figure")
    values = _run_folder(tmp_path, (CASES / "values.csv").read_text(), corners=("tt", "ss_cold"))
    with pytest.raises(StageError, match="ff_hot"):
        read_run(values)
    values = _run_folder(tmp_path / "other", (CASES / "values.csv").read_text())
    log = values.parent / "stage" / "tt" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("inject_zero_ch2z_fc")))
    with pytest.raises(StageError, match="inject_zero_ch2z_fc"):
        tables(read_run(values), "run", "command", "revision")


def test_log_reader_refuses_a_repeated_or_garbled_figure():
    print("stage: refuse a repeated and a garbled figure")
    with pytest.raises(StageError, match="twice"):
        read_log("residual = 1e-9\nresidual = 2e-9\n", "log")
    with pytest.raises(StageError, match="not a number"):
        read_log("residual = nan\n", "log")


def test_rows_need_both_figures_at_every_corner():
    print("stage: rows at every corner")
    text = "row,where,value,unit,netlist\nstage_residual,tt,1e-9,,layout\nstage_input_error,tt,0.07,mV,layout\n"
    assert read_rows(text) == {"tt": {"stage_residual": 1e-9, "stage_input_error": 0.07}}
    with pytest.raises(StageError, match="twice"):
        read_rows(text + "stage_residual,tt,2e-9,,layout\n")


# Configuration


def test_signoff_rows_and_bench():
    print("stage: bench and rows in the configuration")
    config = tomllib.loads(SIGNOFF.read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "stage")
    assert bench["command"].endswith("-m gossamer_charge.measure.stage")
    assert bench["cell"][0] == "sampling_stage"
    assert {"feedback_cell", "reset_cell", "mim_w10_l10"} <= set(bench["cell"])
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["stage_residual"]["figure"] == "stage.residual"
    assert rows["stage_residual"]["max"] == 1e-4
    assert rows["stage_input_error"]["figure"] == "stage.input_error_mv"
    assert rows["stage_input_error"]["max"] == 0.126
    assert {rows[name]["cell"] for name in ("stage_residual", "stage_input_error")} == {"sampling_stage"}


def test_model_constants_are_the_operating_point():
    print("stage: operating point")
    assert stage.VREFP - stage.VCM == pytest.approx(0.5)
    assert stage.VCM - stage.VREFN == pytest.approx(0.5)
    assert numpy.allclose(curve_inputs(9), numpy.linspace(-0.4, 0.4, 9))


# Command inputs


def test_command_takes_its_inputs_from_signoff_or_refuses(tmp_path, monkeypatch, capsys, bench_files):
    print("stage: inputs from the options, the environment, or a refusal")
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(SystemExit) as stopped:
        stage.main([*bench_files])
    assert stopped.value.code == 2
    assert "no corner: pass --corner or set $SIGNOFF_CORNER" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        stage.main(["--netlist", str(tmp_path / "absent.spice"), *bench_files[2:], "--corner", "tt"])
    assert "absent.spice does not exist" in capsys.readouterr().err


def test_signoff_inputs_prefer_the_option_to_the_environment(tmp_path, monkeypatch):
    print("stage: option before environment")
    parser = stage.argparse.ArgumentParser()
    ngspice.add_signoff_arguments(parser, ("folder", "corner"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    given = ngspice.signoff_inputs(parser, parser.parse_args(["--corner", "tt"]), ("folder", "corner"))
    assert given == {"folder": str(tmp_path), "corner": "tt"}
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(SystemExit):
        ngspice.signoff_inputs(parser, parser.parse_args([]), ("folder", "corner"))
