"""Guard ring check on drawn layouts."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge.measure.rings import RingError, check_rings, main
from gossamer_charge.primitives import GuardRing, build

ROOT = Path(__file__).resolve().parents[1]

# sky130 GDS layers, drawn here apart from the product code
TAP, PSDM, NSDM, NWELL = (65, 44), (94, 20), (93, 44), (64, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)
MARKER = (150, 0)
CUT = 170


def nm(microns):
    return round(microns * 1000)


def draw_ring(path, kind="ptap", width=0.5, spacing=1.0, inner=(5.0, 5.0), text=None, skip=(), gap=False,
              label="RING", label_at=None, bare_side=None, marked=True):
    """A tap ring around a marked region at the origin, drawn with klayout.db only."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_case")
    inner_w, inner_h = nm(inner[0]), nm(inner[1])
    space, band = nm(spacing), nm(width)

    # Draw the tap loop with its implant and well
    hole = db.Box(-space, -space, inner_w + space, inner_h + space)
    outer = hole.enlarged(band, band)
    ring = db.Region(outer) - db.Region(hole)
    if gap:
        ring -= db.Region(db.Box(inner_w + space - 10, inner_h // 2 - 300, outer.right + 10, inner_h // 2 + 300))
    layers = {"tap": TAP, "li": LI, "met1": MET1}
    for name, layer in layers.items():
        if name not in skip:
            top.shapes(layout.layer(*layer)).insert(ring)
    implant = NSDM if kind == "ntap" else PSDM
    top.shapes(layout.layer(*implant)).insert(ring.sized(125))
    if kind == "ntap":
        top.shapes(layout.layer(*NWELL)).insert(ring.sized(180))

    # Place one licon and one mcon in the middle of each side
    middles = {
        "bottom": (inner_w // 2, -space - band // 2),
        "top": (inner_w // 2, inner_h + space + band // 2),
        "left": (-space - band // 2, inner_h // 2),
        "right": (inner_w + space + band // 2, inner_h // 2),
    }
    for side, (x, y) in middles.items():
        if side == bare_side:
            continue
        cut = db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        for name, layer in (("licon", LICON), ("mcon", MCON)):
            if name not in skip:
                top.shapes(layout.layer(*layer)).insert(cut)

    # Label the bottom side
    if label is not None:
        x, y = label_at if label_at is not None else middles["bottom"]
        top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(label, db.Trans(x, y)))
        top.shapes(layout.layer(*MET1_PIN)).insert(db.Box(outer.left, outer.bottom, outer.right, -space))

    # Mark the guarded region
    if marked:
        top.shapes(layout.layer(*MARKER)).insert(db.Box(0, 0, inner_w, inner_h))
        if text is None:
            text = f"guard ptap RING {width} {spacing}"
        if text:
            top.shapes(layout.layer(*MARKER)).insert(db.Text(text, db.Trans(inner_w // 2, inner_h // 2)))
    layout.write(str(path))
    return path


def only_result(path):
    results = check_rings(path, "sky130A")
    assert len(results) == 1
    result = results[0]
    print(result.line())
    return result


def failure_of(path):
    result = only_result(path)
    assert not result.ok
    return "; ".join(result.failures)


# Good rings

def test_good_ring_passes(tmp_path):
    result = only_result(draw_ring(tmp_path / "good.gds"))

    assert result.ok
    assert (result.kind, result.net, result.width, result.spacing) == ("ptap", "RING", 0.5, 1.0)
    assert result.line().endswith(" ok")


def test_good_ntap_ring_passes(tmp_path):
    path = draw_ring(tmp_path / "ntap.gds", kind="ntap", text="guard ntap VDD 0.5 1.0", label="VDD")
    assert only_result(path).ok


@pytest.mark.parametrize("kind, width, spacing", [("ptap", 0.5, 0.5), ("ptap", 0.23, 0.27), ("ntap", 0.8, 0.5), ("ntap", 0.48, 0.27)])
def test_primitive_ring_passes(kind, width, spacing, tmp_path):
    record = GuardRing(f"gr_{kind}", kind, 5.0, 4.0, spacing, width)
    build(record, "sky130A", out=tmp_path)

    result = only_result(tmp_path / "gds" / f"{record.name}.gds")

    assert result.ok
    assert (result.kind, result.net, result.width, result.spacing) == (kind, "RING", width, spacing)


# Faulty rings

def test_ring_with_gap_fails(tmp_path):
    assert "does not close" in failure_of(draw_ring(tmp_path / "gap.gds", gap=True))


def test_missing_ring_fails(tmp_path):
    reason = failure_of(draw_ring(tmp_path / "missing.gds", skip=("tap", "li", "met1", "licon", "mcon"), label=None))
    assert "no p+ tap ring around the region" in reason


@pytest.mark.parametrize("drawn, required, reason", [
    ("ntap", "ptap", "the ring is n+ tap, but p+ tap is required"),
    ("ptap", "ntap", "the ring is p+ tap, but n+ tap is required"),
])
def test_ring_of_wrong_kind_fails(drawn, required, reason, tmp_path):
    path = draw_ring(tmp_path / "wrong_kind.gds", kind=drawn, text=f"guard {required} RING 0.5 1.0")
    assert reason in failure_of(path)


def test_ring_without_met1_fails(tmp_path):
    reason = failure_of(draw_ring(tmp_path / "no_met1.gds", skip=("met1",)))
    assert "no closed met1 loop over the ring" in reason
    assert "does not lie on the ring's met1" in reason


def test_ring_without_li_fails(tmp_path):
    assert "no closed li loop over the ring" in failure_of(draw_ring(tmp_path / "no_li.gds", skip=("li",)))


def test_ring_without_label_fails(tmp_path):
    assert "no RING label on met1" in failure_of(draw_ring(tmp_path / "no_label.gds", label=None))


def test_label_of_another_net_fails(tmp_path):
    assert "no RING label on met1" in failure_of(draw_ring(tmp_path / "other_net.gds", label="VSS"))


def test_label_off_the_ring_fails(tmp_path):
    reason = failure_of(draw_ring(tmp_path / "label_off.gds", label_at=(2500, 2500)))
    assert "the RING label does not lie on the ring's met1" in reason


def test_side_without_contacts_fails(tmp_path):
    reason = failure_of(draw_ring(tmp_path / "bare_side.gds", bare_side="left"))
    assert "no licon on the left side of the ring" in reason
    assert "no mcon on the left side of the ring" in reason


def test_region_without_guard_text_fails(tmp_path):
    assert "no guard text" in failure_of(draw_ring(tmp_path / "no_text.gds", text=""))


@pytest.mark.parametrize("text", ["guard ptap RING 0.5", "guard pwell RING 0.5 1.0", "guard ptap RING wide 1.0", "guard ptap RING 0.5 -1.0"])
def test_garbled_guard_text_fails(text, tmp_path):
    assert "guard text" in failure_of(draw_ring(tmp_path / "garbled.gds", text=text))


# Limits, just past and exactly at

@pytest.mark.parametrize("drawn, ok", [(0.495, False), (0.5, True)])
def test_width_limit(drawn, ok, tmp_path):
    result = only_result(draw_ring(tmp_path / "width.gds", width=drawn, text="guard ptap RING 0.5 1.0"))

    assert result.ok is ok
    if not ok:
        assert "narrower than 0.5 um (0.495 um" in "; ".join(result.failures)


@pytest.mark.parametrize("drawn, ok", [(0.995, False), (1.0, True)])
def test_spacing_limit(drawn, ok, tmp_path):
    result = only_result(draw_ring(tmp_path / "spacing.gds", spacing=drawn, text="guard ptap RING 0.5 1.0"))

    assert result.ok is ok
    if not ok:
        assert "closer than 1 um" in "; ".join(result.failures)


@pytest.mark.parametrize("width, spacing, ok", [(0.225, 0.27, False), (0.23, 0.265, False), (0.23, 0.27, True)])
def test_kit_minimums_raise_a_smaller_requirement(width, spacing, ok, tmp_path):
    path = draw_ring(tmp_path / "kit_minimum.gds", width=width, spacing=spacing, text="guard ptap RING 0.1 0.1")
    result = only_result(path)

    assert result.ok is ok
    assert (result.width, result.spacing) == (0.23, 0.27)


@pytest.mark.parametrize("text, drawn, ok", [("guard ptap RING 0.6 1.0", 0.5, False), ("guard ptap RING 0.4 1.0", 0.5, True)])
def test_marker_above_kit_minimum_is_required(text, drawn, ok, tmp_path):
    assert only_result(draw_ring(tmp_path / "marked.gds", width=drawn, text=text)).ok is ok


def test_innermost_ring_is_judged(tmp_path):
    # An outer ring at the right spacing must not hide an inner one that is too close
    path = draw_ring(tmp_path / "nested.gds", spacing=0.8, text="guard ptap RING 0.5 1.0")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    outer = db.Region(db.Box(-3000, -3000, 8000, 8000)) - db.Region(db.Box(-2000, -2000, 7000, 7000))
    for layer in (TAP, LI, MET1):
        top.shapes(layout.layer(*layer)).insert(outer)
    top.shapes(layout.layer(*PSDM)).insert(outer.sized(125))
    layout.write(str(path))

    assert "closer than 1 um" in failure_of(path)


# Layouts that can't be judged

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(RingError, match="no such file"):
        check_rings(tmp_path / "absent.gds", "sky130A")


def test_unreadable_file_is_refused(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)

    with pytest.raises(RingError, match="cannot read"):
        check_rings(path, "sky130A")


def test_layout_without_marker_is_refused(tmp_path):
    with pytest.raises(RingError, match="no guarded region"):
        check_rings(draw_ring(tmp_path / "unmarked.gds", marked=False), "sky130A")


# Command line

def test_command_passes_good_rings(tmp_path, capsys):
    paths = [str(draw_ring(tmp_path / "a.gds")), str(draw_ring(tmp_path / "b.gds", spacing=2.0))]

    assert main(paths) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rings: 2 checked, 0 failed"
    assert all(line.startswith("ring ring_case ") and line.endswith(" ok") for line in lines[:-1])


def test_command_fails_on_a_bad_ring(tmp_path, capsys):
    paths = [str(draw_ring(tmp_path / "good.gds")), str(draw_ring(tmp_path / "gap.gds", gap=True))]

    assert main(paths) == 1
    out = capsys.readouterr().out
    assert "FAIL: the p+ tap does not close around the region" in out
    assert out.splitlines()[-1] == "rings: 2 checked, 1 failed"


@pytest.mark.parametrize("case", ["missing", "unreadable", "unmarked"])
def test_command_refuses_layouts_it_cannot_judge(case, tmp_path, capsys):
    path = tmp_path / f"{case}.gds"
    if case == "unreadable":
        path.write_text("not a layout\n")
    elif case == "unmarked":
        draw_ring(path, marked=False)

    # A good ring beside it must not rescue the run
    assert main([str(draw_ring(tmp_path / "good.gds")), str(path)]) == 2
    assert "rings: 1 checked, 0 failed" in capsys.readouterr().out


def test_command_skips_unmarked_layouts(tmp_path, capsys):
    paths = [str(draw_ring(tmp_path / "unmarked.gds", marked=False)), str(draw_ring(tmp_path / "good.gds"))]

    assert main(["--skip-unmarked", *paths]) == 0
    assert "rings: 1 checked, 0 failed" in capsys.readouterr().out


def test_command_fails_when_nothing_is_marked(tmp_path, capsys):
    path = draw_ring(tmp_path / "unmarked.gds", marked=False)

    assert main(["--skip-unmarked", str(path)]) == 2
    assert "no layout holds a guarded region" in capsys.readouterr().out


def test_required_cell_without_marker_fails(tmp_path, capsys):
    paths = [str(draw_ring(tmp_path / "good.gds")), str(draw_ring(tmp_path / "block.gds", marked=False))]

    assert main(["--skip-unmarked", "--require", "block", *paths]) == 1
    out = capsys.readouterr().out
    assert "ring block FAIL" in out and "rings: 1 checked, 1 failed" in out


def test_required_cell_with_good_ring_passes(tmp_path, capsys):
    paths = [str(draw_ring(tmp_path / "good.gds")), str(draw_ring(tmp_path / "block.gds"))]

    assert main(["--skip-unmarked", "--require", "block", *paths]) == 0
    assert "rings: 2 checked, 0 failed" in capsys.readouterr().out


def test_required_cell_that_is_missing_fails(tmp_path, capsys):
    assert main(["--require", "block", str(draw_ring(tmp_path / "good.gds"))]) == 1


def test_module_runs_as_a_command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "gossamer_charge.measure.rings", str(draw_ring(tmp_path / "gap.gds", gap=True))],
                            cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    print(result.stdout)

    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "rings: 1 checked, 1 failed"


# Layouts with several regions

def test_rings_in_placed_cells_are_each_judged(tmp_path):
    # One good ring and one with a gap, both placed as instances of a top cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("assembly")
    for at, case in ((0, {}), (20000, {"gap": True})):
        part = db.Layout()
        part.read(str(draw_ring(tmp_path / f"part{at}.gds", **case)))
        cell = layout.create_cell(f"part{at}")
        cell.copy_tree(part.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(at, 0)))
    path = tmp_path / "assembly.gds"
    layout.write(str(path))

    results = check_rings(path, "sky130A")
    for result in results:
        print(result.line())

    assert [result.ok for result in results] == [True, False]
    assert results[1].region == "(20.000,0.000)-(25.000,5.000)"


def test_ties_inside_the_region_do_not_count_as_a_ring(tmp_path):
    path = draw_ring(tmp_path / "ties_only.gds", skip=("tap", "li", "met1", "licon", "mcon"), label=None)
    layout = db.Layout()
    layout.read(str(path))
    tie = db.Box(1000, 1000, 4000, 1410)
    layout.top_cell().shapes(layout.layer(*TAP)).insert(tie)
    layout.top_cell().shapes(layout.layer(*PSDM)).insert(tie.enlarged(125, 125))
    layout.write(str(path))

    assert "no p+ tap ring around the region" in failure_of(path)
