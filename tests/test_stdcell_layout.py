"""Standard-cell flow tests."""

from __future__ import annotations

import collections
import dataclasses
import os
import stat

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.blocks import clock_generator
from gossamer_charge.blocks.stdcell_layout import (FILLERS, TAP, FlowError, Routed, check_netlist, library, main,
                                                   merge, read_def, read_verilog)
from gossamer_charge.kits import get_kit

KIT = get_kit("sky130A")
PORTS = clock_generator.PORTS

TINY = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 5440 ) ;
ROW ROW_0 unithd 460 0 N DO 8 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - inverter sky130_fd_sc_hd__inv_1 + PLACED ( 1380 0 ) N ;
END COMPONENTS
PINS 3 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -300 ) ( 140 300 )
        + PLACED ( 230 2720 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met1 ( -2300 -240 ) ( 2300 240 )
        + FIXED ( 2300 2720 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met1 ( -2300 -240 ) ( 2300 240 )
        + FIXED ( 2300 0 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( inverter A ) ;
END NETS
END DESIGN
"""

GARBLED = {
    "empty": ("", "DESIGN, UNITS or DIEAREA"),
    "cut_in_a_statement": (TINY[:TINY.index("+ PLACED ( 230")], "ends inside a statement"),
    "cut_off": (TINY[:TINY.index("END PINS")], "cut off before END DESIGN"),
    "no_end": (TINY.replace("END DESIGN", ""), "cut off before END DESIGN"),
    "no_die": (TINY.replace("DIEAREA ( 0 0 ) ( 4600 5440 ) ;", ""), "DIEAREA"),
    "count": (TINY.replace("COMPONENTS 1 ;", "COMPONENTS 2 ;"), "declares 2 COMPONENTS and holds 1"),
    "unplaced": (TINY.replace("+ PLACED ( 1380 0 ) N ", ""), "not placed"),
    "broken_point": (TINY.replace("( 4600 5440 )", "( 4600 )"), "broken point"),
    "no_rows": (TINY.replace("ROW ROW_0 unithd 460 0 N DO 8 BY 1 STEP 460 0 ;", ""), "no rows"),
    "no_pins": (TINY[:TINY.index("PINS 3")] + TINY[TINY.index("NETS 1"):], "no PINS section"),
    "wrong_end": (TINY.replace("END PINS", "END COMPONENTS"), "ends with END COMPONENTS"),
    "binary": ("\x00\x01GDS\x02 ;", "DESIGN, UNITS or DIEAREA"),
}


@pytest.fixture(scope="module")
def netlist_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_generator")
    verilog, spice = clock_generator.write(clock_generator.ClockGenerator(), folder)
    print(f"wrote {verilog} and {spice}")
    return folder


def fake_openroad(folder, script):
    """An executable named openroad in its own folder, running the given shell script."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "openroad"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def run_main(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


# Missing or failing openroad

def test_missing_openroad_fails_and_writes_nothing(capsys, monkeypatch, tmp_path, netlist_folder):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "build"
    code, _, error = run_main(capsys, netlist_folder / "verilog" / "clock_generator.v", "--top", "clock_generator",
                              "--out", out)
    assert code == 2
    assert "openroad is not on PATH" in error
    assert not (out / "gds").exists()
    assert not (out / "lef").exists()


def test_a_failing_openroad_leaves_no_layout(capsys, monkeypatch, tmp_path, netlist_folder):
    folder = fake_openroad(tmp_path / "bin", "echo '[ERROR GRT-0118] Routing congestion too high.'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "build"
    stale = out / "gds" / "clock_generator.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("an older layout")
    code, _, error = run_main(capsys, netlist_folder / "verilog" / "clock_generator.v", "--top", "clock_generator",
                              "--out", out)
    assert code == 1
    assert "GRT-0118" in error
    assert not stale.exists()
    assert (out / "stdcell" / "clock_generator" / "flow.log").is_file()


def test_an_openroad_that_writes_no_def_is_refused(capsys, monkeypatch, tmp_path, netlist_folder):
    folder = fake_openroad(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "build"
    code, _, error = run_main(capsys, netlist_folder / "verilog" / "clock_generator.v", "--top", "clock_generator",
                              "--out", out)
    assert code == 1
    assert "wrote no clock_generator.def" in error
    assert not (out / "gds").exists()


def test_a_utilization_in_percent_is_refused(capsys, tmp_path, netlist_folder):
    out = tmp_path / "build"
    code, _, error = run_main(capsys, netlist_folder / "verilog" / "clock_generator.v", "--top", "clock_generator",
                              "--out", out, "--utilization", "35")
    assert code == 2
    assert "utilization 35" in error
    assert not (out / "stdcell").exists()


# DEF and netlist reading

def test_the_small_def_is_read():
    routed = read_def(TINY)
    print(routed)
    assert routed.design == "tiny"
    assert routed.die == (0.0, 0.0, 4.6, 5.44)
    assert routed.core == (0.46, 0.0, 4.14, 2.72)
    assert routed.components == {"inverter": "sky130_fd_sc_hd__inv_1"}
    assert routed.pins == {"A": "met2", "VDD": "met1", "VSS": "met1"}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_a_garbled_def_is_refused(name):
    text, words = GARBLED[name]
    with pytest.raises(FlowError) as refused:
        read_def(text)
    print(refused.value)
    assert words in str(refused.value)


def test_a_missing_def_is_refused(tmp_path):
    with pytest.raises(FlowError) as refused:
        merge(tmp_path / "missing.def", read_def(TINY), ("A",), KIT, library())
    print(refused.value)
    assert "cannot read" in str(refused.value)


def test_the_routed_cells_must_be_the_netlists(netlist_folder):
    netlist = read_verilog((netlist_folder / "verilog" / "clock_generator.v").read_text(), "clock_generator")
    assert len(netlist.instances) == len(clock_generator.instances(clock_generator.ClockGenerator()))
    assert netlist.ports == PORTS[:-2]
    pins = {port: "met3" for port in PORTS}
    same = Routed("clock_generator", 1000, (0, 0, 50, 50), (2, 2, 48, 48),
                  {**netlist.instances, "TAP_1": TAP, "FILLER_1": FILLERS[0]}, pins)
    check_netlist(netlist, same)

    resized = dict(same.components, clock_in="sky130_fd_sc_hd__inv_4")
    buffered = dict(same.components, rebuffer1="sky130_fd_sc_hd__buf_2")
    for components in (resized, buffered):
        with pytest.raises(FlowError) as refused:
            check_netlist(netlist, dataclasses.replace(same, components=components))
        print(refused.value)
        assert "differs from its netlist in 1 of its instances" in str(refused.value)
    with pytest.raises(FlowError, match="no pin for VDD"):
        check_netlist(netlist, dataclasses.replace(same, pins={port: "met3" for port in PORTS if port != "VDD"}))


def test_a_netlist_of_other_cells_is_refused():
    text = "module top (A, Y);\n  input A;\n  output Y;\n  my_inverter u1 (.A(A), .Y(Y));\nendmodule\n"
    with pytest.raises(ParameterError, match="only sky130_fd_sc_hd cells"):
        read_verilog(text, "top")
    with pytest.raises(ParameterError, match="no module other"):
        read_verilog(text, "other")


# Stream merge

def test_the_small_def_merges_with_the_kit_cells(tmp_path):
    path = tmp_path / "tiny.def"
    path.write_text(TINY)
    layout = merge(path, read_def(TINY), ("A",), KIT, library())
    top = layout.cell("tiny")
    assert [cell.name for cell in layout.top_cells()] == ["tiny"]
    inverter = layout.cell("sky130_fd_sc_hd__inv_1")
    poly = KIT.layer("poly")
    assert not inverter.shapes(layout.layer(poly.number, poly.drawing)).is_empty()

    met2 = KIT.layer("met2")
    labels = [shape.text_string for shape in top.shapes(layout.layer(met2.number, met2.label)).each() if shape.is_text()]
    assert labels == ["A"]
    pin = db.Region(top.shapes(layout.layer(met2.number, met2.pin)))
    drawn = db.Region(top.shapes(layout.layer(met2.number, met2.drawing)))
    assert pin.area() == 280 * 600
    assert (pin - drawn).is_empty()

    boundary = KIT.layer("boundary")
    outline = db.Region(top.shapes(layout.layer(boundary.number, boundary.drawing)))
    assert outline.bbox() == db.Box(0, 0, 4600, 5440)


def test_a_port_without_a_pin_is_refused(tmp_path):
    path = tmp_path / "tiny.def"
    path.write_text(TINY)
    with pytest.raises(FlowError, match="no label for B"):
        merge(path, read_def(TINY), ("A", "B"), KIT, library())


# Whole flow

def test_the_clock_generator_is_placed_and_routed(capsys, netlist_folder):
    out = netlist_folder
    code, printed, _ = run_main(capsys, out / "verilog" / "clock_generator.v", "--top", "clock_generator", "--out", out)
    assert code == 0
    assert f"{len(clock_generator.instances(clock_generator.ClockGenerator()))} cells" in printed
    run = out / "stdcell" / "clock_generator"
    assert "ends with no violations" in (run / "flow.log").read_text()

    layout = db.Layout()
    layout.read(str(out / "gds" / "clock_generator.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["clock_generator"]
    top = layout.top_cell()

    # Every port is labelled on the metal of its pin
    labels = {}
    for metal in KIT.metals:
        layer = KIT.layer(metal)
        for shape in top.shapes(layout.layer(layer.number, layer.label)).each():
            if shape.is_text():
                labels[shape.text_string] = metal
    print(f"labels: {labels}")
    assert set(labels) == set(PORTS)
    assert {labels[port] for port in PORTS if port not in ("VDD", "VSS")} <= {"met2", "met3"}
    assert labels["VDD"] == labels["VSS"] == "met4"

    # The placed cells are exactly the netlist's, with taps and fillers only
    netlist = read_verilog((out / "verilog" / "clock_generator.v").read_text(), "clock_generator")
    placed = collections.Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    cells = {name: count for name, count in placed.items() if not name.startswith("VIA_") and name != TAP
             and name not in FILLERS}
    assert cells == dict(collections.Counter(netlist.instances.values()))
    assert placed[TAP] > 0
    assert not [name for name in placed if "decap" in name]

    lef = (out / "lef" / "clock_generator.lef").read_text()
    assert "MACRO clock_generator" in lef
    for port in PORTS:
        assert f"PIN {port}\n" in lef
