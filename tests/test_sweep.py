"""Primitive sweep, signoff cell list and the views command."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gossamer_charge import ParameterError
from gossamer_charge.primitives import CapArray, MimCapacitor, TransmissionGate
from gossamer_charge.sweep import load
from gossamer_charge.views import main

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "spec" / "primitives_sky130.yaml"
SIGNOFF = ROOT / "signoff" / "primitives_sky130.toml"

TINY_SWEEP = """\
kit: sky130A
switches:
  - {name: tg_tiny, nmos_width: 0.42, pmos_width: 0.84, nmos_length: 0.15, pmos_length: 0.15, fingers: 2}
capacitors:
  - {name: mim_tiny, width: 1.0, length: 2.0}
"""

GARBLED_SWEEPS = {
    "not_yaml": "kit: sky130A\nswitches: [{name: tg, nmos_width: 0.42\n",
    "not_a_mapping": "- kit: sky130A\n",
    "empty": "",
    "missing_kit": "capacitors:\n  - {name: mim_a, width: 1.0, length: 1.0}\n",
    "unknown_section": "kit: sky130A\nresistors:\n  - {name: res_a, width: 1.0, length: 5.0}\n",
    "duplicate_name": (
        "kit: sky130A\n"
        "switches:\n"
        "  - {name: cell_a, nmos_width: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}\n"
        "capacitors:\n"
        "  - {name: cell_a, width: 1.0, length: 1.0}\n"
    ),
    "unknown_field": (
        "kit: sky130A\n"
        "switches:\n"
        "  - {name: tg_a, nmos_widht: 0.42, pmos_width: 0.42, nmos_length: 0.15, pmos_length: 0.15, fingers: 1}\n"
    ),
    "missing_field": "kit: sky130A\ncapacitors:\n  - {name: mim_a, width: 1.0}\n",
    "entry_not_a_mapping": "kit: sky130A\ncapacitors:\n  - mim_a\n",
}


@pytest.fixture(scope="module")
def sweep():
    return load(SWEEP)


def write_sweep(folder: Path, text: str, name: str = "sweep.yaml") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def run_views(*arguments: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "gossamer_charge.views", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


# Project sweep

def test_sweep_kit(sweep):
    kit_name, _ = sweep
    assert kit_name == "sky130A"


def test_sweep_switch_coverage(sweep):
    _, records = sweep
    switches = [record for record in records if isinstance(record, TransmissionGate)]
    widths = [width for record in switches for width in (record.nmos_width, record.pmos_width)]
    lengths = {length for record in switches for length in (record.nmos_length, record.pmos_length)}

    assert len(switches) >= 8
    assert {record.flavour for record in switches} == {"standard", "lvt"}
    assert min(widths) == pytest.approx(0.42)
    assert max(widths) == pytest.approx(10.0)
    assert {0.15, 0.35} <= lengths
    assert {1, 2, 4} <= {record.fingers for record in switches}


def test_sweep_capacitor_coverage(sweep):
    _, records = sweep
    capacitors = [record for record in records if isinstance(record, MimCapacitor)]
    sides = [side for record in capacitors for side in (record.width, record.length)]

    assert len(capacitors) >= 4
    assert min(sides) == pytest.approx(1.0)
    assert max(sides) == pytest.approx(30.0)
    assert any(record.width != record.length for record in capacitors)
    assert any(record.width == record.length == 1.0 for record in capacitors)
    assert any(record.width == record.length == 30.0 for record in capacitors)


def test_sweep_array_coverage(sweep):
    _, records = sweep
    arrays = [record for record in records if isinstance(record, CapArray)]
    widths = {record.unit_width for record in arrays}
    lengths = {record.unit_length for record in arrays}
    uneven = [record.name for record in arrays
              if (record.unit_width / record.unit_length) % 1 and (record.unit_length / record.unit_width) % 1]
    print(f"{len(arrays)} arrays, widths {sorted(widths)}, lengths {sorted(lengths)}, uneven units {uneven}")

    assert len(arrays) >= 10 and len(uneven) >= 6
    assert {10.1, 10.2, 10.3} <= lengths
    assert min(widths | lengths) == pytest.approx(4.0) and max(widths | lengths) == pytest.approx(30.0)
    assert {2, 3} <= {record.rows for record in arrays}
    assert {2, 3} <= {len(record.groups) for record in arrays}


def test_ratio_bench_measures_every_array(sweep):
    _, records = sweep
    with SIGNOFF.open("rb") as handle:
        benches = tomllib.load(handle)["bench"]
    ratio = next(bench for bench in benches if bench["name"] == "ratio")

    assert ratio["cell"] == [record.name for record in records if isinstance(record, CapArray)]


def test_signoff_cells_match_sweep(sweep):
    _, records = sweep
    with SIGNOFF.open("rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]

    assert len(cells) == len(set(cells))
    assert cells == [record.name for record in records]


# Garbled sweeps

@pytest.mark.parametrize("text", GARBLED_SWEEPS.values(), ids=list(GARBLED_SWEEPS))
def test_garbled_sweep_is_refused(text, tmp_path):
    with pytest.raises(ParameterError):
        load(write_sweep(tmp_path, text))


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.yaml")


def test_section_not_a_list_is_refused(tmp_path):
    with pytest.raises(ParameterError):
        load(write_sweep(tmp_path, "kit: sky130A\nswitches: 5\n"))


def test_repeated_section_is_refused(tmp_path):
    text = ("kit: sky130A\n"
            "capacitors:\n  - {name: mim_a, width: 1.0, length: 1.0}\n"
            "capacitors:\n  - {name: mim_b, width: 2.0, length: 2.0}\n")
    with pytest.raises(ParameterError):
        load(write_sweep(tmp_path, text))


# Views command

def test_views_command_builds_tiny_sweep(tmp_path):
    sweep = write_sweep(tmp_path, TINY_SWEEP)
    out = tmp_path / "out"

    result = run_views(str(sweep), "--out", str(out))

    assert result.returncode == 0, result.stderr
    for name in ("tg_tiny", "mim_tiny"):
        for view in ("spice", "gds", "lef"):
            assert (out / view / f"{name}.{view}").stat().st_size > 0


def test_views_command_refuses_invalid_sweep(tmp_path):
    sweep = write_sweep(tmp_path, TINY_SWEEP.replace("width: 1.0, length: 2.0", "width: 0.99, length: 2.0"))
    out = tmp_path / "out"

    result = run_views(str(sweep), "--out", str(out))

    assert result.returncode == 2
    assert "0.99" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", GARBLED_SWEEPS.values(), ids=list(GARBLED_SWEEPS))
def test_views_refuses_garbled_sweep(text, tmp_path, capsys):
    out = tmp_path / "out"

    assert main([str(write_sweep(tmp_path, text)), "--out", str(out)]) == 2
    assert not out.exists()


def test_views_refuses_unknown_kit(tmp_path, capsys):
    out = tmp_path / "out"
    sweep = write_sweep(tmp_path, TINY_SWEEP.replace("kit: sky130A", "kit: nokit"))

    assert main([str(sweep), "--out", str(out)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_views_refuses_kit_given_as_list(tmp_path, capsys):
    out = tmp_path / "out"
    sweep = write_sweep(tmp_path, TINY_SWEEP.replace("kit: sky130A", "kit: [sky130A]"))

    assert main([str(sweep), "--out", str(out)]) == 2
    assert not out.exists()


def test_views_checks_every_sweep_before_writing(tmp_path, capsys):
    good = write_sweep(tmp_path, TINY_SWEEP, "good.yaml")
    bad = write_sweep(tmp_path, "kit: sky130A\ncapacitors:\n  - {name: mim_small, width: 0.5, length: 1.0}\n", "bad.yaml")
    out = tmp_path / "out"

    assert main([str(good), str(bad), "--out", str(out)]) == 2
    assert not out.exists()
