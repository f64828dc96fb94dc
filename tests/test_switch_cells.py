"""Sampling stage, feedback and reset cells: records, netlists and drawings."""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gossamer_charge.blocks import switch_cells
from gossamer_charge.blocks.switch_cells import FeedbackCell, ResetCell, SamplingStage, load, plan, schematic
from gossamer_charge.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "spec" / "switch_cells_sky130.yaml"
CASES = Path(__file__).parent / "cases" / "switch_cells"
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)


def records():
    kit, found = load(RECORDS)
    return kit, {type(record): record for record in found}


def subcircuit_lines(text: str, name: str) -> list[list[str]]:
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    body = []
    for line in lines[start:]:
        body.append(line.split())
        if line.startswith(".ends"):
            break
    return body


def instances(text: str, name: str) -> dict[str, list[str]]:
    return {words[0]: words[1:] for words in subcircuit_lines(text, name) if words[0].startswith("X")}


def test_records_of_the_modulator():
    print("loading the switch-cell records")
    kit, found = records()
    assert kit.name == "sky130A"
    assert set(found) == {SamplingStage, FeedbackCell, ResetCell}
    stage = found[SamplingStage]
    assert stage.input_switch.fingers == 4 and stage.input_switch.flavour == "lvt"
    assert stage.dac_switch.fingers == 4 and stage.dac_switch.flavour == "lvt"
    assert found[FeedbackCell].capacitor.width == found[FeedbackCell].capacitor.length == 1.0


def test_stage_switches_and_plates():
    print("checking the stage's netlist")
    kit, found = records()
    text = schematic(found[SamplingStage], kit)
    switches = instances(text, "sampling_stage")
    assert len(switches) == 10

    # A, B, EN, ENB of each switch
    assert switches["XINPUT"][:4] == ["VIN", "BOT", "PHI", "PHIB"]
    assert switches["XDACH"][:4] == ["VREFP", "TOP", "DACH", "DACHB"]
    assert switches["XDACL"][:4] == ["VREFN", "TOP", "DACL", "DACLB"]
    assert switches["XBOTTOM"][:4] == ["BOT", "VCM", "BOTTOM", "BOTTOMB"]
    for path, hold in (("FIRST", "CH1"), ("SECOND", "CH2")):
        middle = f"{path}_MID"
        assert switches[f"X{path}_NEAR"][:4] == ["TOP", middle, path, f"{path}B"]
        assert switches[f"X{path}_FAR"][:4] == [middle, hold, path, f"{path}B"]
        # The middle node goes to VCM while the path is open, so its switch is driven inverted
        assert switches[f"X{path}_LEAK"][:4] == [middle, "VCM", f"{path}B", path]
    for words in switches.values():
        assert words[4:6] == ["VDD", "VSS"]
    ports = subcircuit_lines(text, "sampling_stage")[0][2:]
    assert ports[:8] == ["TOP", "BOT", "VIN", "VREFP", "VREFN", "VCM", "CH1", "CH2"]
    assert Counter(ports)["PHI"] == 1 and ports[-2:] == ["VDD", "VSS"]


def test_feedback_capacitor_is_not_reset_and_top_plate_first():
    print("checking the feedback cell")
    kit, found = records()
    text = schematic(found[FeedbackCell], kit)
    switches = instances(text, "feedback_cell")
    assert switches["XCFB"] == ["CFB", "VCM", "sky130_fd_pr__cap_mim_m3_1", "w=1", "l=1"]
    assert switches["XPRECHARGE_H"][:4] == ["VREFP", "CFB", "FBH", "FBHB"]
    assert switches["XPRECHARGE_L"][:4] == ["VREFN", "CFB", "FBL", "FBLB"]
    assert not any("HOLDRST" in words for words in switches.values())
    reset = instances(schematic(found[ResetCell], kit), "reset_cell")
    assert {words[0] for words in reset.values()} == {"CH1", "CH2", "CH2Z"}
    assert reset["XZERO"][:4] == ["CH2", "CH2Z", "ZERO", "ZEROB"]


def test_every_port_drawn_once_on_met3(tmp_path):
    print("drawing the three cells")
    assert switch_cells.main([str(RECORDS), "--out", str(tmp_path)]) == 0
    kit, found = records()
    for record in found.values():
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{record.name}.gds"))
        top = layout.top_cell()
        assert top.bbox().left == 0 and top.bbox().bottom == 0
        labels = Counter(shape.text.string for shape in top.shapes(layout.layer(*MET3_LABEL)).each() if shape.is_text())
        assert labels == Counter(plan(record).ports), record.name
        pins = db.Region(top.shapes(layout.layer(*MET3_PIN)))
        assert pins.count() == len(plan(record).ports)
        lef = (tmp_path / "lef" / f"{record.name}.lef").read_text()
        for port in plan(record).ports:
            assert f"  PIN {port}\n" in lef
        assert "USE POWER" in lef and "USE GROUND" in lef


def test_stage_parts_lie_on_their_own_rows(tmp_path):
    print("checking the channels of the stage")
    kit, found = records()
    canvas = switch_cells.draw(found[SamplingStage], kit)
    tracks = {pin.net: pin.box for pin in canvas.pins}
    row_low = min(box[3] for net, box in tracks.items() if net in ("TOP", "CH1", "VIN"))
    row_high = max(box[1] for net, box in tracks.items() if net in ("PHI", "VDD", "VSS"))
    # Controls below the switches and plates above them, so no control track runs beside a plate track
    assert row_high < row_low


@pytest.mark.parametrize("case", yaml.safe_load((CASES / "refused.yaml").read_text()), ids=lambda case: case["id"])
def test_refused_files_leave_nothing(case, tmp_path, capsys):
    print(f"refusing {case['id']}: {case['reason']}")
    data = yaml.safe_load(RECORDS.read_text())
    data["primitives"] = str(ROOT / "spec" / "primitives_sky130.yaml")
    data.update(case["change"])
    path = tmp_path / "records.yaml"
    path.write_text(yaml.safe_dump(data))
    out = tmp_path / "build"
    assert switch_cells.main([str(path), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    for word in case["words"]:
        assert word in message, message
    assert not out.exists()


@pytest.mark.parametrize("name", ["bad_stage.yaml", "garbled.yaml"])
def test_bad_switch_or_garbled_file(name, tmp_path, capsys):
    print(f"refusing {name}")
    out = tmp_path / "build"
    assert switch_cells.main([str(CASES / name), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert "switch cells:" in message
    if name == "bad_stage.yaml":
        assert "st_no_finger" in message and "fingers" in message
    assert not out.exists()


def test_missing_file(tmp_path, capsys):
    assert switch_cells.main([str(tmp_path / "absent.yaml"), "--out", str(tmp_path / "build")]) == 2
    assert "absent.yaml" in capsys.readouterr().err


def test_kit_of_the_sweep_must_match(tmp_path, capsys):
    print("refusing a sweep of another kit")
    sweep = yaml.safe_load((ROOT / "spec" / "primitives_sky130.yaml").read_text())
    sweep["kit"] = "ihp-sg13g2"
    (tmp_path / "sweep.yaml").write_text(yaml.safe_dump(sweep))
    data = yaml.safe_load(RECORDS.read_text())
    data["primitives"] = "sweep.yaml"
    (tmp_path / "records.yaml").write_text(yaml.safe_dump(data))
    assert switch_cells.main([str(tmp_path / "records.yaml"), "--out", str(tmp_path / "build")]) == 2
    assert "ihp-sg13g2" in capsys.readouterr().err
    assert get_kit("sky130A").name == "sky130A"
