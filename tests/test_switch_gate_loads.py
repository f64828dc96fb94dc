"""Switch gate loads"""

import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import switch_gate_loads as study  # noqa: E402
from bench_runs import BenchError, read_log  # noqa: E402

CELL = """\
.subckt tg_test A B EN ENB VDD VSS
X0 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Cw1 A EN 1e-16
Cw2 EN ENB 2e-16
Cw3 EN VSS 4e-16
Cw4 ENB VDD 8e-16
.ends tg_test
"""

MODELS = """\
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}

.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 epsrox = 3.9 toxe = 4.148E-9
+ cgso = {1E-10/sw_func_tox_lv_ratio} cgdo = {1E-10/sw_func_tox_lv_ratio}

.model nlowvt_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 epsrox = 3.9 toxe = 4.148E-9
+ cgso = {2.392894381E-10/sw_func_tox_lv_ratio} cgdo = {2.392894381E-10/sw_func_tox_lv_ratio}
.ends
"""


def uniform_figures(value: float = 1.0) -> dict[str, float]:
    return {name: value for name in study.figure_names()}


def uniform_loads(en: float, enb: float) -> dict[tuple[str, str], float]:
    return {(switch, gate): en if gate == "en" else enb for switch in study.SWITCHES for gate in study.GATES}


# Largest-of picks


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_largest_in_either_order(values):
    assert study.largest(values) == ("b", 2.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "3.6", None])
def test_largest_refuses_a_value_that_is_not_a_number(value):
    with pytest.raises(BenchError):
        study.largest({"a": 1.0, "b": value})


def test_largest_of_nothing_fails():
    with pytest.raises(BenchError):
        study.largest({})


@pytest.mark.parametrize("edge, level", [("on", 200), ("off", 1200)])
def test_gate_load_picks_the_largest_edge_and_level(edge, level):
    print(f"raising the {edge} edge at {level} mV")
    figures = uniform_figures()
    figures[study.figure_name("enb", edge, "zero", level)] = 5.0
    load = study.gate_load(figures, "zero", "enb")
    assert (load.ff, load.edge, load.level_mv) == (5.0, edge, level)
    assert study.gate_load(figures, "zero", "en").ff == 1.0


def test_missing_figure_fails():
    figures = uniform_figures()
    del figures[study.figure_name("en", "off", "precharge", 700)]
    with pytest.raises(BenchError, match="en_off_ff_precharge_700"):
        study.gate_loads(figures)


@pytest.mark.parametrize("on, off", [(1.0, 1.02), (1.02, 1.0)])
def test_edge_spread_in_either_order(on, off):
    figures = uniform_figures()
    figures[study.figure_name("en", "on", "share", 700)] = on
    figures[study.figure_name("en", "off", "share", 700)] = off
    assert study.edge_spread(figures) == pytest.approx(max(on / off, off / on) - 1)


def test_edge_without_charge_fails():
    figures = uniform_figures()
    figures[study.figure_name("enb", "off", "input", 1200)] = 0.0
    with pytest.raises(BenchError):
        study.edge_spread(figures)


# Run logs


def test_log_gives_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = 1.5\n" for name in study.figure_names()))
    figures = read_log(log, study.figure_names())
    assert study.gate_loads(figures)["input", "en"].ff == 1.5


@pytest.mark.parametrize("garble", ["3.6x", "nan", ""])
def test_garbled_log_fails(tmp_path, garble):
    print(f"garbling one figure as {garble!r}")
    names = study.figure_names()
    lines = [f"{name} = 1.5" for name in names[1:]] + [f"{names[0]} = {garble}"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_log(log, names)


def test_log_with_an_ngspice_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector charge_en_on_input_200\n"
                   + "".join(f"{name} = 1.5\n" for name in study.figure_names()))
    with pytest.raises(BenchError):
        read_log(log, study.figure_names())


# Control outputs


def test_plain_control_counts_both_sides():
    true, complement = study.control_load(uniform_loads(1.0, 10.0), study.CONTROLS["HOLDRST"])
    assert (true, complement) == (6.0, 60.0)


def test_inverted_middle_switch_swaps_its_gates():
    true, complement = study.control_load(uniform_loads(1.0, 10.0), study.CONTROLS["FIRSTk, SECONDk"])
    assert (true, complement) == (2 * (2 * 1.0 + 10.0), 2 * (2 * 10.0 + 1.0))


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_control_takes_the_largest_corner_in_either_order(order):
    loads = {"tt": (1.0, 4.0), "ff_hot": (2.0, 3.0)}
    results = {}
    for corner in order:
        en, enb = loads[corner]
        results[corner] = {key: study.Load(value, "on", 700) for key, value in uniform_loads(en, enb).items()}
    (true_corner, true), (complement_corner, complement) = study.control_loads(results)["ZERO"]
    assert (true_corner, true) == ("ff_hot", 4.0)
    assert (complement_corner, complement) == ("tt", 8.0)


# Hand check


def test_wiring_counts_the_complement_twice():
    assert study.wiring_ff(CELL, "tg_test", "EN", "ENB") == pytest.approx(0.1 + 2 * 0.2 + 0.4)


def test_cell_without_wiring_fails():
    with pytest.raises(BenchError):
        study.wiring_ff(CELL, "tg_test", "VDDX", "ENB")


def test_garbled_wiring_fails():
    with pytest.raises(BenchError):
        study.wiring_ff(CELL.replace("4e-16", "4e-1x"), "tg_test", "EN", "ENB")


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        study.wiring_ff(CELL, "tg_other", "EN", "ENB")


def test_model_bin_is_found_by_width():
    name, card = study.model_card(MODELS, "sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.15)
    assert name == "nlowvt_model.2"
    assert study.model_value(card, "cgso") == pytest.approx(2.392894381e-10)


@pytest.mark.parametrize("width, name", [(0.42, "nlowvt_model.1"), (0.999, "nlowvt_model.1"), (1.0, "nlowvt_model.2")])
def test_bin_edges(width, name):
    assert study.model_card(MODELS, "sky130_fd_pr__nfet_01v8_lvt", width, 0.15)[0] == name


@pytest.mark.parametrize("width", [0.41, 3.0])
def test_width_in_no_bin_fails(width):
    with pytest.raises(BenchError):
        study.model_card(MODELS, "sky130_fd_pr__nfet_01v8_lvt", width, 0.15)


def test_model_value_over_another_parameter_fails():
    with pytest.raises(BenchError):
        study.model_value({"cgso": "{1E-10/sw_func_nsd_pw_cj}"}, "cgso")


def test_missing_model_value_fails():
    with pytest.raises(BenchError):
        study.model_value({}, "toxe")


def test_hand_estimate_of_the_zeroing_switch():
    _, card = study.model_card(MODELS, "sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.15)
    record = {"fingers": 4, "nmos_width": 2.0, "nmos_length": 0.15}
    hand = study.hand_estimate_ff(record, card, 1.5)
    assert hand["cox_ff_per_um2"] == pytest.approx(8.325, rel=1e-3)
    assert hand["channel"] == pytest.approx(9.99, rel=1e-3)
    assert hand["overlap"] == pytest.approx(3.829, rel=1e-3)
    assert hand["total"] == pytest.approx(9.99 + 3.829 + 1.5, rel=1e-3)


@pytest.mark.parametrize("ratio, agrees", [(0.49, False), (0.5, True), (1.0, True), (1.01, False)])
def test_hand_band_edges(ratio, agrees):
    assert study.hand_agrees(ratio) is agrees
