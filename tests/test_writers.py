"""Netlist and LEF writers."""

import pytest

from gossamer_charge import ParameterError
from gossamer_charge.kits import get_kit
from gossamer_charge.layout import Canvas, lef_text
from gossamer_charge.measure.ngspice import SimulationError, read_named_table
from gossamer_charge.netlist import Device, Subcircuit, joined_lines

NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture
def canvas():
    return Canvas(get_kit("sky130A"), "cell")


# Device lines

@pytest.mark.parametrize("params, text", [
    ((("w", 0.42), ("l", 0.15)), "w=0.42 l=0.15"),
    ((("w", 1.0), ("l", 20.0)), "w=1 l=20"),
    ((("w", 99.995), ("l", 0.355)), "w=99.995 l=0.355"),
    ((("nf", 2), ("mult", 1)), "nf=2 mult=1"),
    ((("w", 4.2), ("nf", 4)), "w=4.2 nf=4"),
], ids=["floats", "whole_floats", "five_digits", "ints", "mixed"])
def test_device_line(params, text):
    device = Device("MN1", ("A", "EN", "B", "VSS"), NFET, params)
    assert device.line() == f"XMN1 A EN B VSS {NFET} {text}"


def test_device_line_without_params():
    assert Device("C1", ("TOP", "BOT"), "cap", ()).line() == "XC1 TOP BOT cap"


def test_device_line_keeps_every_digit():
    value = 12.3456789
    line = Device("C1", ("TOP", "BOT"), "cap", (("w", value),)).line()
    assert float(line.split("w=")[1]) == value


def test_subcircuit_text():
    device = Device("MN1", ("A", "EN", "B", "VSS"), NFET, (("w", 0.42), ("l", 0.15)))
    text = Subcircuit("tg", ("A", "B", "EN", "VSS"), (device,), "tg: one finger").text()

    assert text.splitlines() == [
        "* tg: one finger",
        ".subckt tg A B EN VSS",
        f"XMN1 A EN B VSS {NFET} w=0.42 l=0.15",
        ".ends tg",
    ]
    assert text.endswith("\n")


# Canvas and LEF

def test_lef_refuses_canvas_off_origin(canvas):
    canvas.rect("met1", 1.0, 1.0, 2.0, 2.0)
    canvas.pin("A", "met1", 1.0, 1.0, 2.0, 2.0)

    with pytest.raises(ValueError, match="origin"):
        lef_text(canvas, {}, {})


def test_lef_after_move_to_origin(canvas):
    canvas.rect("met1", 1.0, 1.0, 2.0, 2.5)
    canvas.rect("li", 1.2, 1.2, 1.5, 1.5)
    canvas.pin("A", "met1", 1.0, 1.0, 2.0, 2.5)
    canvas.to_origin()

    text = lef_text(canvas, {"A": "INPUT"}, {})

    assert "  SIZE 1.000 BY 1.500 ;" in text
    assert "    DIRECTION INPUT ;" in text
    assert "        RECT 0.000 0.000 1.000 1.500 ;" in text
    assert canvas.pins[0].box == (0.0, 0.0, 1.0, 1.5)

    # Check the li shape went to the obstructions
    obstruction = text.split("  OBS", 1)[1]
    assert "LAYER li1 ;" in obstruction
    assert "RECT 0.200 0.200 0.500 0.500 ;" in obstruction


def test_canvas_refuses_off_grid_shape(canvas):
    with pytest.raises(ParameterError):
        canvas.rect("met1", 0.0, 0.0, 1.0025, 1.0)


def test_canvas_refuses_empty_shape(canvas):
    with pytest.raises(ValueError):
        canvas.rect("met1", 0.0, 0.0, 0.0, 1.0)


def test_canvas_refuses_unknown_layer(canvas):
    with pytest.raises(ParameterError):
        canvas.rect("met9", 0.0, 0.0, 1.0, 1.0)


def test_cut_array_fills_region(canvas):
    placed = canvas.cut_array("via3", 0.0, 0.0, 1.0, 0.6, 0.2, 0.2)

    assert placed == 6
    assert canvas.region("via3").count() == 6


def test_joined_lines_leave_out_comments_and_join_continuations():
    text = "* title\n\nX1 a b\n+ c  \n  * note\n+ d\nC1 a 0 1f\n"
    assert [line.split() for line in joined_lines(text)] == [["X1", "a", "b", "c", "d"], ["C1", "a", "0", "1f"]]
    assert joined_lines("+ orphan\n") == ["+ orphan"]
    assert joined_lines("") == []


# Named wrdata tables


def _named_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def test_named_table_reads_names_and_values(tmp_path):
    path = _named_table(tmp_path / "waves.txt", ["time", "v(a)"], [(index * 1e-9, index * 0.1) for index in range(5)])
    names, table = read_named_table(path, least_rows=5)
    assert names == ["time", "v(a)"] and table.shape == (5, 2)


@pytest.mark.parametrize("names, rows, message", [
    (["v(a)", "time"], [(index, index) for index in range(5)], "no time column"),
    (["time", "v(a)"], [(index, index) for index in range(4)], "at least 5 rows"),
    (["time", "v(a)", "v(b)"], [(index, index) for index in range(5)], "cannot be read|not 3 columns"),
    (["time", "v(a)"], [(1, 0), (2, 0), (2, 0), (3, 0), (4, 0)], "not advance"),
])
def test_named_table_refuses_a_bad_table(tmp_path, names, rows, message):
    path = _named_table(tmp_path / "waves.txt", names, rows)
    with pytest.raises(SimulationError, match=message):
        read_named_table(path, least_rows=5)


def test_named_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_named_table(tmp_path / "absent.txt")
