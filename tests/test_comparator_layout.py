"""Comparator layout generator: netlist reading, cell choice and the drawn block."""

from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.kits import get_kit
from gossamer_charge.measure.rings import check_rings
from gossamer_charge.blocks.comparator_layout import PORT_ORDER, draw, flatten, group, main, paired_order, partner, units

CASES = Path(__file__).parent / "cases" / "comparator"
SHAPES = (CASES / "shapes.spice").read_text()
KIT = get_kit("sky130A")


def test_fingers_are_grouped_by_terminals():
    groups = {item.name: item for item in group(flatten(SHAPES))}
    print(f"groups: {sorted(groups)}")
    assert groups["xtail"].fingers == 4 and groups["xinp"].fingers == 2
    assert (groups["xinp"].drain, groups["xinp"].gate, groups["xinp"].source) == ("YB", "INP", "TAIL")


def test_pairs_mirrors_and_transistors_are_recognised():
    made = {unit.name: unit for unit in units(group(flatten(SHAPES)), KIT)}
    assert made["xin"].nets == {"INP": "INP", "INN": "INN", "OUTN": "YB", "OUTP": "Y", "TAIL": "TAIL", "BULK": "VSS"}
    assert made["xbias"].nets == {"IN": "IBIAS", "RAIL": "VSS", "OUT0": "TAIL"}
    assert made["xreset"].nets == {"D": "Y", "G": "RST", "S": "VSS", "B": "VSS"}


def test_hierarchy_is_flattened_with_prefixes():
    text = """.subckt half A Z VDD VSS
XN_1 Z A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP_1 Z A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends
.subckt comparator IN OUT VDD VSS
X1 IN MID VDD VSS half
X2 MID OUT VDD VSS half
.ends
"""
    devices = flatten(text)
    assert {device.name for device in devices} == {"x1_xn_1", "x1_xp_1", "x2_xn_1", "x2_xp_1"}
    assert {device.drain for device in devices} == {"MID", "OUT"}


@pytest.mark.parametrize("text, reason", [
    (".subckt other A\n.ends\n", "no comparator subcircuit"),
    ("XA 1 2 3 4 sky130_fd_pr__nfet_01v8 W=1 L=1\n", "instance outside a subcircuit"),
    (".subckt comparator A B VDD VSS\nR1 A B 1k\n.ends\n", "an ideal resistor"),
    (".subckt comparator A B VDD VSS\nXA A B VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n", "three terminals"),
    (".subckt comparator A B VDD VSS\nXA A B VSS VSS unknown_cell W=1 L=1\n.ends\n", "an unknown subcircuit"),
    (".subckt comparator A B VDD VSS\nXA A B VSS VSS sky130_fd_pr__nfet_01v8 L=1\n.ends\n", "no width"),
])
def test_garbled_schematic_is_refused(text, reason):
    with pytest.raises(ParameterError):
        draw(text, KIT)


def test_nmos_body_off_ground_is_refused():
    text = SHAPES.replace("XRESET_1 Y RST VSS VSS", "XRESET_1 Y RST VSS TAIL")
    with pytest.raises(ParameterError, match="body"):
        draw(text, KIT)


def test_pair_with_wrong_dummies_is_refused():
    text = SHAPES.replace("XIND_1 YB VSS VSS VSS", "XIND_1 Y VSS VSS VSS")
    with pytest.raises(ParameterError, match="dummies"):
        draw(text, KIT)


def test_unconnected_port_is_refused():
    text = SHAPES.replace("XRESET_1 Y RST VSS VSS", "XRESET_1 Y CLK1 VSS VSS")
    with pytest.raises(ParameterError, match="RST"):
        draw(text, KIT)


def test_block_is_ringed_and_labelled(tmp_path):
    assert main([str(CASES / "shapes.spice"), "--out", str(tmp_path)]) == 0
    gds = tmp_path / "gds" / "comparator.gds"
    results = check_rings(gds, KIT)
    print("; ".join(result.line() for result in results))
    assert len(results) == 1 and results[0].ok
    layout = db.Layout()
    layout.read(str(gds))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(71, 5)).each() if shape.is_text()}
    assert set(PORT_ORDER) <= texts


def test_missing_schematic_exits_with_two(tmp_path):
    assert main([str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 2


def test_pair_partners_are_found_by_name():
    nets = {"FIRSTP", "FIRSTN", "latchp_b", "latchn_b", "INP", "INN", "biasp", "Y", "YB"}
    assert partner("FIRSTP", nets) == "FIRSTN" and partner("FIRSTN", nets) == "FIRSTP"
    assert partner("latchn_b", nets) == "latchp_b" and partner("latchp_b", nets) == "latchn_b"
    assert partner("INN", nets) == "INP"
    assert partner("biasp", nets) is None
    assert partner("Y", nets) is None


def test_pairs_are_ordered_side_by_side_whatever_the_input_order():
    nets = {"ap", "zz", "an", "mid"}
    assert paired_order(nets, nets) == ["an", "ap", "mid", "zz"]
    assert paired_order({"zz", "ap", "mid", "an"}, nets) == ["an", "ap", "mid", "zz"]
    assert paired_order({"ap", "zz"}, nets) == ["ap", "zz"]
