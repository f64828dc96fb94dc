"""Comparator study: trnoise sizing, spreads and run logs."""

import math
import sys
from pathlib import Path

import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import comparator  # noqa: E402
from bench_runs import BenchError  # noqa: E402


def write_log(folder: Path, text: str) -> Path:
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text(text)
    return log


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
    with pytest.raises(BenchError, match="no run log"):
        comparator.collect(tmp_path, "comparator_noise", ["noise_uv"])


def test_command_line_runs_the_schematic():
    line = comparator.command_line(["comparator_offset"], ("tt", "ss_cold"), 30)
    assert line == ("signoff sim signoff/modulator_sky130.toml comparator_offset --schematic --corner tt,ss_cold "
                    "--samples 30 -j 3")
