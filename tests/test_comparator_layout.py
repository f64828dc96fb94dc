"""Comparator layout generator tests."""

from __future__ import annotations

import dataclasses
import functools
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from gossamer_charge import ParameterError
from gossamer_charge.blocks import comparator_layout as generator
from gossamer_charge.blocks.comparator_layout import (IDLE, PORT_ORDER, QUIET, SUPPLY, SWITCHING, TRACK, TRACK_SPACE,
                                                      Group, all_nets, draw, flatten, group, images, main, mirror_net,
                                                      net_classes, plan, units)
from gossamer_charge.kits import get_kit
from gossamer_charge.measure.rings import check_rings

ROOT = Path(__file__).resolve().parents[1]
COMPARATOR = ROOT / "cells" / "comparator.spice"
CASES = Path(__file__).parent / "cases" / "comparator"
SHAPES = CASES / "shapes.spice"
KIT = get_kit("sky130A")
EPSILON = 1e-6

# The mirror primitive ends its row with a dummy on RAIL at each side, which the schematic leaves out
MIRROR_DUMMIES = 2

MET4 = KIT.layer("met4")

REFUSED = {
    "no_top": "no subcircuit comparator",
    "outside": "outside a subcircuit",
    "resistor": "only X instances",
    "three_terminals": "four terminals",
    "unknown_cell": "neither a kit device nor a subcircuit",
    "no_width": "has no w",
    "width_not_a_number": "no number",
    "port_count": "gives 3 nets to half",
    "nmos_body": "body on TAIL",
    "wrong_dummies": "dummies",
    "unconnected_port": "RST",
}


# Comparator build shared by the module

@dataclasses.dataclass
class Built:
    devices: list[generator.Device]
    groups: list[Group]
    nets: set[str]
    classes: dict[str, str]
    plan: generator.Plan
    cells: dict[str, generator.Unit]
    boxes: dict[str, tuple[float, float, float, float]]
    stubs: list[tuple[str, int, generator._Stub]]

    def stubs_of(self, name: str) -> list[generator._Stub]:
        return [stub for owner, _, stub in self.stubs if owner == name]

    def stub_xs(self) -> dict[str, dict[int, list[float]]]:
        found: dict[str, dict[int, list[float]]] = defaultdict(lambda: defaultdict(list))
        for _, part, stub in self.stubs:
            found[stub.net][part].append(stub.x)
        return found

    def tracks(self) -> dict[str, dict[int, generator._Track]]:
        found: dict[str, dict[int, generator._Track]] = defaultdict(dict)
        for part, rows in self.plan.tracks.items():
            for row in rows:
                for track in row:
                    if not track.shield:
                        assert part not in found[track.net], f"{track.net} has two tracks in part {part}"
                        found[track.net][part] = track
        return found

    def sides(self) -> dict[str, set[str]]:
        found: dict[str, set[str]] = defaultdict(set)
        for _, _, stub in self.stubs:
            found[stub.net].add("left" if stub.x < -EPSILON else "right" if stub.x > EPSILON else "axis")
        return found


def _inside(box: tuple[float, float, float, float], x: float, y: float) -> bool:
    return box[0] - EPSILON <= x <= box[2] + EPSILON and box[1] - EPSILON <= y <= box[3] + EPSILON


@functools.cache
def _build(path: Path) -> Built:
    text = path.read_text()
    devices = flatten(text)
    groups = group(devices)
    made = plan(text, KIT)

    # Place every row as draw() does and key each cell's outline by name
    cells, boxes, owned = {}, {}, []
    for index, members in enumerate(made.rows):
        placed, _ = generator._place_row(None, members, made.row_y[index], KIT.grid)
        for unit in members:
            assert unit.name not in cells, f"two cells are named {unit.name}"
            cells[unit.name] = unit
        for item in placed:
            boxes[item.name] = item.box

    # Give each stub to the cell that holds its landing, or the rail that a pad is carried out from
    for row, stub in made.stubs:
        x, y = (stub.x, stub.y) if stub.rail is None else ((stub.rail[0] + stub.rail[2]) / 2,
                                                          (stub.rail[1] + stub.rail[3]) / 2)
        holders = [unit.name for unit in made.rows[row] if _inside(boxes[unit.name], x, y)]
        assert len(holders) == 1, f"stub of {stub.net} at ({stub.x:.3f}, {stub.y:.3f}) lies in {holders}"
        part = 2 * (row + 1) if stub.up else 2 * row + 1
        owned.append((holders[0], part, stub))
    return Built(devices, groups, all_nets(groups), net_classes(groups), made, cells, boxes, owned)


@pytest.fixture(scope="module")
def comparator() -> Built:
    built = _build(COMPARATOR)
    print(f"comparator: {len(built.devices)} devices, {len(built.groups)} groups, {len(built.plan.rows)} rows, "
          f"{len(built.cells)} cells, {len(built.stubs)} stubs, {len(built.plan.trunks)} trunks")
    return built


@pytest.fixture(scope="module")
def comparator_gds(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("comparator")
    assert main([str(COMPARATOR), "--out", str(out)]) == 0
    return out / "gds" / "comparator.gds"


def _one_sided(built: Built) -> list[str]:
    """Nets whose stubs, and whose image's stubs, all lie on one side."""
    sides = built.sides()
    return sorted(net for net, found in sides.items() if found in ({"left"}, {"right"})
                  and sides.get(mirror_net(net, built.nets), found) in ({"left"}, {"right"}))


def _crossing(built: Built) -> list[str]:
    """Nets whose stubs, or whose image's stubs, lie on both sides."""
    sides = built.sides()
    return sorted(net for net, found in sides.items()
                  if {"left", "right"} <= found | sides.get(mirror_net(net, built.nets), set()))


def _groups(path: Path) -> dict[str, list[Group]]:
    found: dict[str, list[Group]] = {}
    for item in group(flatten(path.read_text())):
        found.setdefault(item.name, []).append(item)
    return found


# Netlist reading

def test_hierarchy_is_flattened_with_prefixes_and_blocks():
    devices = {device.name: device for device in flatten((CASES / "hierarchy.spice").read_text())}
    print(f"flattened: {sorted(devices)}")
    assert set(devices) == {
        "xbuf_xi1_xn_1", "xbuf_xi1_xn_2", "xbuf_xi1_xp_1", "xbuf_xi2_xn_1", "xbuf_xi2_xn_2", "xbuf_xi2_xp_1",
        "xinv_xn_1", "xinv_xn_2", "xinv_xp_1", "xinv_xn_3", "xwide_1", "xwide_2"}
    first, second = devices["xbuf_xi1_xn_1"], devices["xbuf_xi2_xn_1"]
    assert (first.drain, first.gate, first.source, first.body) == ("xbuf_MID", "INP", "VSS", "VSS")
    assert (second.drain, second.gate) == ("Y", "xbuf_MID")
    assert first.block == second.block == "xbuf"
    assert devices["xinv_xp_1"].block == "xinv" and devices["xinv_xp_1"].model == "pfet_01v8"
    assert devices["xinv_xn_3"].block == "" and devices["xwide_2"].block == ""
    assert devices["xwide_2"].width == 0.84 and devices["xwide_2"].length == 0.15


def test_fingers_are_grouped_per_block():
    found = _groups(CASES / "hierarchy.spice")
    print("groups: " + ", ".join(f"{name} {[(item.block, item.fingers) for item in items]}"
                                 for name, items in sorted(found.items())))
    assert [item.fingers for item in found["xbuf_xi1_xn"]] == [2]
    assert [item.fingers for item in found["xbuf_xi2_xn"]] == [2]
    assert [item.fingers for item in found["xbuf_xi1_xp"]] == [1]

    # A top-level finger with the same stem and terminals as a block's fingers stays its own group, named apart
    assert [(item.block, item.fingers) for item in found["xinv_xn"]] == [("xinv", 2)]
    assert [(item.block, item.fingers) for item in found["xinv_xn_2"]] == [("", 1)]

    # Fingers of different widths are not merged, and every group has its own name
    assert sorted(item.width for name in ("xwide", "xwide_2") for item in found[name]) == [0.42, 0.84]
    assert all(len(items) == 1 for items in found.values())


def test_every_refused_case_is_listed():
    files = sorted(path.stem for path in (CASES / "refused").glob("*.spice"))
    print(f"refused cases: {files}")
    assert files and files == sorted(REFUSED)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_schematic_raises(name):
    text = (CASES / "refused" / f"{name}.spice").read_text()
    with pytest.raises(ParameterError, match=REFUSED[name]) as raised:
        draw(text, KIT)
    print(f"{name}: {raised.value}")


def test_refused_shapes_cases_differ_from_shapes_by_one_line():
    shapes = SHAPES.read_text().splitlines()[1:]
    for name in ("nmos_body", "wrong_dummies", "unconnected_port"):
        lines = (CASES / "refused" / f"{name}.spice").read_text().splitlines()[1:]
        changed = [(ours, theirs) for ours, theirs in zip(shapes, lines) if ours != theirs]
        print(f"{name}: {changed}")
        assert len(lines) == len(shapes) and len(changed) == 1


# Mirror images of nets

@pytest.mark.parametrize("net, image", [
    ("FIRSTP", "FIRSTN"), ("LATCHP_B", "LATCHN_B"), ("latchp_b", "latchn_b"), ("Y", "YB"),
    ("Y_PULL", "YB_PULL"), ("xdecision_Y_PULL", "xdecision_YB_PULL"), ("SETB", "RESETB"),
    ("xrelease_EQ_SP", "xrelease_EQ_SN")])
def test_mirror_net_of_a_pair(net, image):
    nets = {net, image, "VDD", "VSS"}
    print(f"{net} <-> {mirror_net(net, nets)}, {image} <-> {mirror_net(image, nets)}")
    assert mirror_net(net, nets) == image
    assert mirror_net(image, nets) == net


@pytest.mark.parametrize("net", ["BIASP", "TAIL1", "EQ", "xbias_BIASP", "VDD", "CLK1"])
def test_mirror_net_without_image(net):
    nets = {net, "FIRSTP", "FIRSTN", "Y", "YB", "TAIL2"}
    print(f"{net} <-> {mirror_net(net, nets)}")
    assert mirror_net(net, nets) == net


@pytest.mark.parametrize("net", ["FIRSTP", "LATCHN_B", "Y", "YB_PULL", "SETB", "RESETB"])
def test_mirror_net_whose_image_is_not_in_the_set(net):
    nets = {net, "VDD", "VSS"}
    print(f"{net} <-> {mirror_net(net, nets)} among {sorted(nets)}")
    assert mirror_net(net, nets) == net


def test_image_of_image_is_the_net_itself(comparator):
    pairs = sorted({tuple(sorted((net, mirror_net(net, comparator.nets)))) for net in comparator.nets
                    if mirror_net(net, comparator.nets) != net})
    print(f"{len(comparator.nets)} nets, images: {pairs}")
    for net in comparator.nets:
        assert mirror_net(mirror_net(net, comparator.nets), comparator.nets) == net
    assert ("FIRSTN", "FIRSTP") in pairs and ("Y", "YB") in pairs and ("RESETB", "SETB") in pairs


# Mirror images of devices

NETS = {"FIRSTP", "FIRSTN", "MIDP", "MIDN", "Y", "YB", "EQ", "RST", "VDD", "VSS", "CLK1"}


def _device(name, drain, gate, source, body="VSS", width=1.0, block="xfirst", fingers=1):
    return Group(name, drain, gate, source, body, "nfet_01v8", width, 0.15, block, fingers)


def _both_orders(first: Group, second: Group) -> tuple[bool, bool]:
    found = images(first, second, NETS), images(second, first, NETS)
    print(f"{first.name} and {second.name}: {found}")
    return found


def test_images_accept_drain_and_source_swapped():
    straight = _device("a", "MIDP", "CLK1", "Y")
    assert _both_orders(straight, _device("b", "MIDN", "CLK1", "YB")) == (True, True)
    assert _both_orders(straight, _device("b", "YB", "CLK1", "MIDN")) == (True, True)


def test_images_match_a_gate_on_rst_with_one_on_vss():
    assert _both_orders(_device("a", "Y", "RST", "VSS"), _device("b", "YB", "VSS", "VSS")) == (True, True)


@pytest.mark.parametrize("change", ["width", "block", "gate", "fingers", "drain"])
def test_images_refuse_a_different_device(change):
    first = _device("a", "MIDP", "CLK1", "Y", width=1.0, fingers=2)
    second = {
        "width": _device("b", "MIDN", "CLK1", "YB", width=1.005, fingers=2),
        "block": _device("b", "MIDN", "CLK1", "YB", block="xsecond", fingers=2),
        "gate": _device("b", "MIDN", "EQ", "YB", fingers=2),
        "fingers": _device("b", "MIDN", "CLK1", "YB", fingers=4),
        "drain": _device("b", "MIDP", "CLK1", "YB", fingers=2),
    }[change]
    assert _both_orders(first, second) == (False, False)


def test_switch_between_a_pair_is_its_own_image():
    short = _device("short", "FIRSTP", "EQ", "FIRSTN")
    print(f"short against itself: {images(short, short, NETS)}")
    assert images(short, short, NETS)
    assert not images(_device("load", "FIRSTP", "EQ", "VSS"), _device("load", "FIRSTP", "EQ", "VSS"), NETS)


def test_images_found_in_the_swapped_case():
    found = {name: items[0] for name, items in _groups(CASES / "swapped.spice").items()}
    nets = all_nets(list(found.values()))
    print(f"groups: {sorted(found)}")
    assert images(found["xswp"], found["xswn"], nets) and images(found["xswn"], found["xswp"], nets)
    assert images(found["xrst"], found["xtie"], nets) and images(found["xtie"], found["xrst"], nets)
    assert not images(found["xbal"], found["xbal"], nets)


def test_device_without_image_is_split_only_with_even_fingers():
    built = _build(CASES / "swapped.spice")
    print({name: (unit.side, _gates(unit)) for name, unit in sorted(built.cells.items())})
    halves = built.cells["xbal_a"], built.cells["xbal_b"]
    assert halves[0].partner is halves[1] and {unit.side for unit in halves} == {"left", "right"}
    assert [_gates(unit) for unit in halves] == [1, 1]
    assert built.cells["xodd"].side == "centre" and _gates(built.cells["xodd"]) == 3
    assert built.cells["xclk"].side == "centre"
    assert {built.cells["xrst"].side, built.cells["xtie"].side} == {"left", "right"}
    assert built.cells["xrst"].partner is built.cells["xtie"]


# Net classes

def test_net_classes_of_the_comparator(comparator):
    classes = comparator.classes
    for kind in (QUIET, SUPPLY, SWITCHING):
        print(f"{kind}: {sorted(net for net, found in classes.items() if found == kind)}")
    for net in ("INP", "FIRSTP", "PREAMPP", "TAIL1", "LOAD_GATE"):
        assert classes[net] == QUIET, net
    for net in ("CLK1", "EQ", "LATCHP", "SETB", "Y", "YB"):
        assert classes[net] == SWITCHING, net
    assert classes["VDD"] == classes["VSS"] == SUPPLY


def test_net_classes_of_a_small_case():
    groups = group(flatten((CASES / "classes.spice").read_text()))
    classes = net_classes(groups)
    print(f"classes: {dict(sorted(classes.items()))}")
    assert classes["HOLD"] == classes["SAMPLE"] == QUIET
    assert classes["PHASE"] == classes["PHASEB"] == classes["PASSED"] == SWITCHING
    assert classes["CLK1"] == classes["CLK2"] == classes["RST"] == SWITCHING
    assert classes["Y"] == SWITCHING and classes["YB"] == QUIET
    assert classes["VDD"] == classes["VSS"] == SUPPLY
    assert net_classes(groups[::-1]) == classes


# Drawn cells

def _gates(unit: generator.Unit) -> int:
    canvas = unit.canvas
    poly = db.Region(canvas.cell.begin_shapes_rec(canvas.index("poly")))
    diff = db.Region(canvas.cell.begin_shapes_rec(canvas.index("diff")))
    return (poly & diff).merged().count()


def _represented(unit: generator.Unit, groups: list[Group]) -> list[Group]:
    """The schematic groups a cell draws."""
    mine = [item for item in groups if item.block == unit.block]
    if "INP" in unit.nets:
        return [item for item in mine if item.name in (unit.name + "p", unit.name + "n", unit.name + "d")]
    if "IN" in unit.nets:
        reference = [item for item in mine if item.name == unit.name]
        outputs = [item for item in mine if item.name != unit.name and item.gate == unit.nets["IN"]
                   and item.drain in {net for pin, net in unit.nets.items() if pin.startswith("OUT")}
                   and item.model == reference[0].model]
        return reference + outputs
    stem = unit.name[:-2] if unit.partner is not None and unit.partner.name[:-2] == unit.name[:-2] \
        and unit.name[-2:] in ("_a", "_b") else unit.name
    found = [item for item in mine if item.name == stem]
    assert all(unit.nets == {"D": item.drain, "G": item.gate, "S": item.source, "B": item.body} for item in found)
    return found


def test_every_transistor_is_drawn_exactly_once(comparator):
    names = [item.name for item in comparator.groups]
    assert len(names) == len(set(names))
    drawn: dict[str, int] = defaultdict(int)
    for unit in comparator.cells.values():
        represented = _represented(unit, comparator.groups)
        gates = _gates(unit) - (MIRROR_DUMMIES if "IN" in unit.nets else 0)
        print(f"{unit.name}: {gates} gates for {[(item.name, item.fingers) for item in represented]}")
        assert represented, unit.name
        if len(represented) == 1:
            drawn[represented[0].name] += gates
        else:
            assert gates == sum(item.fingers for item in represented), unit.name
            for item in represented:
                drawn[item.name] += item.fingers
    fingers = {item.name: item.fingers for item in comparator.groups}
    print(f"{sum(drawn.values())} fingers drawn for {len(comparator.devices)} devices")
    assert dict(drawn) == fingers
    assert sum(drawn.values()) == len(comparator.devices)


def test_partners_sit_on_opposite_sides(comparator):
    sides = defaultdict(list)
    for unit in comparator.cells.values():
        sides[unit.side].append(unit.name)
        if unit.side == "centre":
            assert unit.partner is None, unit.name
        else:
            assert unit.partner is not None and unit.partner.partner is unit, unit.name
            assert {unit.side, unit.partner.side} == {"left", "right"}, unit.name
            assert unit.partner.is_pmos == unit.is_pmos and unit.partner.block == unit.block
    print({side: len(names) for side, names in sides.items()})
    assert len(sides["left"]) == len(sides["right"]) > 0
    assert set(sides) == {"centre", "left", "right"}


def test_input_pair_and_bias_mirror_sit_on_the_axis(comparator):
    pair = comparator.cells["xfirst_xpair1"]
    mirror = comparator.cells["xbias_xbiasp_diode"]
    print(f"pair {pair.nets}, mirror {mirror.nets}")
    assert pair.side == "centre" and pair.nets["INP"] == "INP" and pair.nets["INN"] == "INN"
    assert mirror.side == "centre" and mirror.nets["IN"] == "xbias_BIASP" and mirror.nets["RAIL"] == "VDD"
    assert sorted(net for pin, net in mirror.nets.items() if pin.startswith("OUT")) == ["LOAD_GATE", "TAIL1", "TAIL2"]
    for unit in (pair, mirror):
        box = comparator.boxes[unit.name]
        print(f"{unit.name}: x from {box[0]:.3f} to {box[2]:.3f}")
        assert box[0] < 0 < box[2]


def test_balance_device_is_split_in_halves(comparator):
    halves = [comparator.cells[name] for name in ("xfirst_xbalance1_a", "xfirst_xbalance1_b")]
    print([(unit.name, unit.side, _gates(unit)) for unit in halves])
    assert halves[0].partner is halves[1] and {unit.side for unit in halves} == {"left", "right"}
    assert [_gates(unit) for unit in halves] == [1, 1]
    assert "xfirst_xbalance1" not in comparator.cells


# Symmetry of the plan

def _mirrored(box, other) -> bool:
    return all(abs(a - b) < EPSILON for a, b in zip(box, (-other[2], other[1], -other[0], other[3])))


def test_partner_boxes_are_mirror_images(comparator):
    lefts = [unit for unit in comparator.cells.values() if unit.side == "left"]
    for unit in lefts:
        box, other = comparator.boxes[unit.name], comparator.boxes[unit.partner.name]
        assert _mirrored(box, other), f"{unit.name} {box} against {unit.partner.name} {other}"
    print(f"{len(lefts)} left cells mirror their partners")


def _image_stub_nets(unit: generator.Unit, net: str, nets: set[str]) -> set[str]:
    # Both halves of a split device carry the device's own nets
    if unit.name[-2:] in ("_a", "_b") and unit.partner.name[:-2] == unit.name[:-2]:
        return {net}
    image = mirror_net(net, nets)
    return {image} | {idle for gate, idle in IDLE.items() if gate == image} | \
        {gate for gate, idle in IDLE.items() if idle == image}


def _check_partner_stubs(built: Built) -> list[str]:
    faults = []
    for unit in built.cells.values():
        if unit.side != "left":
            continue
        ours, theirs = built.stubs_of(unit.name), built.stubs_of(unit.partner.name)
        if len(ours) != len(theirs):
            faults.append(f"{unit.name} has {len(ours)} stubs and {unit.partner.name} {len(theirs)}")
        for stub in ours:
            found = [other for other in theirs if abs(other.x + stub.x) < EPSILON and abs(other.y - stub.y) < EPSILON
                     and other.up == stub.up]
            wanted = _image_stub_nets(unit, stub.net, built.nets)
            if len(found) != 1 or found[0].net not in wanted:
                faults.append(f"{unit.name} {stub.net} at ({stub.x:.3f}, {stub.y:.3f}) meets "
                              f"{[other.net for other in found]} in {unit.partner.name}, not {sorted(wanted)}")
    return faults


def test_partner_stubs_are_mirror_images(comparator):
    faults = _check_partner_stubs(comparator)
    count = sum(len(comparator.stubs_of(unit.name)) for unit in comparator.cells.values() if unit.side == "left")
    print(f"{count} stubs of left cells checked")
    for fault in faults:
        print(fault)
    assert not faults


def test_swapped_images_are_drawn_as_images():
    faults = _check_partner_stubs(_build(CASES / "swapped.spice"))
    for fault in faults:
        print(fault)
    assert not faults


def test_nets_on_the_axis_are_mirrored_by_their_images(comparator):
    # The input pair lands INP and INN on the axis, in different parts, so compare their extents as sets
    sides, tracks, trunks = comparator.sides(), comparator.tracks(), comparator.plan.trunks
    on_axis = sorted(net for net, found in sides.items() if found == {"axis"}
                     and mirror_net(net, comparator.nets) != net)
    print(f"image nets with every stub on the axis: {on_axis}")
    assert {"INP", "INN"} <= set(on_axis)
    for net in on_axis:
        image = mirror_net(net, comparator.nets)
        ours = sorted((round(track.low, 3), round(track.high, 3)) for track in tracks[net].values())
        theirs = sorted((round(-track.high, 3), round(-track.low, 3)) for track in tracks[image].values())
        print(f"{net}: tracks {ours}, trunks {trunks.get(net)}; {image} mirrored {theirs}, trunks {trunks.get(image)}")
        assert ours == theirs
        assert sorted(trunks.get(net, [])) == pytest.approx(sorted(-x for x in trunks.get(image, [])))


@pytest.mark.parametrize("net", _one_sided(_build(COMPARATOR)))
def test_one_sided_net_is_mirrored_by_its_image(comparator, net):
    image = mirror_net(net, comparator.nets)
    tracks = comparator.tracks()
    trunks = comparator.plan.trunks
    print(f"{net} ({sorted(comparator.sides()[net])[0]}), image {image}, trunks {trunks.get(net)} and "
          f"{trunks.get(image)}")
    for part, track in sorted(tracks[net].items()):
        print(f"  part {part}: {net} from {track.low:.3f} to {track.high:.3f} at y = {track.y:.3f}")

    if image == net:
        if net in trunks:
            xs = sorted(trunks[net])
            assert len(xs) == 2 and abs(xs[0] + xs[1]) < EPSILON, xs
        assert net not in PORT_ORDER or net in trunks
        return

    for part, track in sorted(tracks[image].items()):
        print(f"  part {part}: {image} from {track.low:.3f} to {track.high:.3f} at y = {track.y:.3f}")
    assert sorted(tracks[image]) == sorted(tracks[net]), "the image's tracks lie in other parts"
    for part, track in tracks[net].items():
        other = tracks[image][part]
        assert abs(other.y - track.y) < EPSILON, part
        assert abs(other.low + track.high) < EPSILON and abs(other.high + track.low) < EPSILON, part
    assert (net in trunks) == (image in trunks)
    if net in trunks:
        assert sorted(trunks[image]) == pytest.approx(sorted(-x for x in trunks[net]))


def _neighbours(built: Built, part: int, track: generator._Track) -> str:
    """The nets next to a track, below and above it in its channel, that run alongside it."""
    channel = [other for found in (part - part % 2, part - part % 2 + 1) for row in built.plan.tracks.get(found, [])
               for other in row if other.high > track.low and other.low < track.high and other is not track]
    below = [other for other in channel if other.y < track.y - EPSILON]
    above = [other for other in channel if other.y > track.y + EPSILON]
    names = []
    for side in (below, above):
        if not side:
            names.append("-")
            continue
        nearest = min(abs(other.y - track.y) for other in side)
        names.append(",".join(sorted(other.net + (" shield" if other.shield else "") for other in side
                                     if abs(abs(other.y - track.y) - nearest) < EPSILON)))
    return f"{names[0]} below, {names[1]} above"


def test_nets_crossing_the_axis(comparator):
    crossing = _crossing(comparator)
    tracks, stubs, trunks = comparator.tracks(), comparator.stub_xs(), comparator.plan.trunks
    print(f"nets crossing the axis: {crossing}")
    assert {"LATCHP", "LATCHN", "Y", "YB"} <= set(crossing)

    done: set[str] = set()
    for net in crossing:
        if net in done:
            continue
        image = mirror_net(net, comparator.nets)
        done |= {net, image}
        assert image in crossing

        # Trunks sit in mirrored slots, or at x and -x for a net that is its own image
        if image == net:
            xs = sorted(trunks.get(net, []))
            print(f"{net}: own image, trunks {xs}")
            assert not xs or (len(xs) == 2 and abs(xs[0] + xs[1]) < EPSILON)
        else:
            print(f"{net} and {image}: trunks {trunks.get(net)} and {trunks.get(image)}")
            assert (net in trunks) == (image in trunks)
            if net in trunks:
                assert sorted(trunks[image]) == pytest.approx(sorted(-x for x in trunks[net]))

        for part in sorted(set(tracks[net]) | set(tracks[image])):
            ours, theirs = tracks[net].get(part), tracks[image].get(part)
            if ours is None or theirs is None:
                alone, track = (net, ours) if theirs is None else (image, theirs)
                print(f"  part {part}: only {alone}, from {track.low:.3f} to {track.high:.3f}")
                continue
            mirrored_stubs = sorted(-x for x in stubs[net][part]) == pytest.approx(sorted(stubs[image][part]))
            mirrored_ends = abs(ours.low + theirs.high) < EPSILON and abs(ours.high + theirs.low) < EPSILON
            apart = ours.high + TRACK_SPACE < theirs.low or theirs.high + TRACK_SPACE < ours.low
            if image != net:
                print(f"  part {part}: stubs {'mirrored' if mirrored_stubs else 'not mirrored'}, "
                      f"{'one row' if abs(ours.y - theirs.y) < EPSILON else 'two rows'}")
                for name, track in ((net, ours), (image, theirs)):
                    print(f"    {name} {track.low:.3f} to {track.high:.3f} at {track.y:.3f}, "
                          f"{_neighbours(comparator, part, track)}")
            else:
                print(f"  part {part}: {ours.low:.3f} to {ours.high:.3f} at {ours.y:.3f}, stubs "
                      f"{'symmetric' if mirrored_stubs else 'not symmetric'}")

            # A net and its image share a row where they do not overlap
            if apart:
                assert abs(ours.y - theirs.y) < EPSILON, part

            # A net and its image carry tracks of mirrored extent in every part they share
            if image != net or mirrored_stubs:
                assert mirrored_ends, part

        if image != net:
            length = sum(track.high - track.low for track in tracks[net].values())
            other = sum(track.high - track.low for track in tracks[image].values())
            print(f"  met3 on {net} {length:.2f} um, on {image} {other:.2f} um")


# Routing hygiene

def test_tracks_keep_their_spacing(comparator):
    count = 0
    for part, rows in sorted(comparator.plan.tracks.items()):
        for row in rows:
            ordered = sorted(row, key=lambda track: track.low)
            for first, second in zip(ordered, ordered[1:]):
                assert second.low - first.high >= TRACK_SPACE - EPSILON, f"part {part}: {first} and {second}"
            assert len({round(track.y, 6) for track in row}) == 1, f"part {part}: a row at two heights"
            count += len(row)

    # Tracks of different rows or parts may not come close either
    everything = [track for rows in comparator.plan.tracks.values() for row in rows for track in row]
    for index, first in enumerate(everything):
        for second in everything[index + 1:]:
            if abs(first.y - second.y) < TRACK + TRACK_SPACE - EPSILON:
                assert abs(first.y - second.y) < EPSILON, f"{first} and {second}"
                assert first.high + TRACK_SPACE <= second.low + EPSILON or \
                    second.high + TRACK_SPACE <= first.low + EPSILON, f"{first} and {second}"
    print(f"{count} tracks in {sum(len(rows) for rows in comparator.plan.tracks.values())} rows keep "
          f"{TRACK_SPACE} um")


def test_trunks_in_a_slot_do_not_overlap(comparator):
    slots: dict[float, list[str]] = defaultdict(list)
    for net, xs in comparator.plan.trunks.items():
        for x in xs:
            slots[round(x, 6)].append(net)
    spans = comparator.plan.spans
    for x, names in sorted(slots.items()):
        print(f"slot {x:+.2f}: " + ", ".join(f"{net} {spans[net]}" for net in names))
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                assert spans[first][1] < spans[second][0] or spans[second][1] < spans[first][0], \
                    f"{first} {spans[first]} and {second} {spans[second]} at x = {x}"


def test_every_stub_reaches_a_trunk_through_its_track(comparator):
    tracks, trunks, spans = comparator.tracks(), comparator.plan.trunks, comparator.plan.spans
    for owner, part, stub in comparator.stubs:
        track = tracks[stub.net].get(part)
        assert track is not None, f"{owner} {stub.net} in part {part} has no track"
        assert track.low + 0.1 <= stub.x + EPSILON and stub.x <= track.high - 0.1 + EPSILON, (owner, stub, track)
    for net, found in tracks.items():
        if len(found) > 1 or net in PORT_ORDER:
            assert net in trunks, f"{net} has tracks in parts {sorted(found)} and no trunk"
        for part, track in found.items():
            for x in trunks.get(net, []):
                assert track.low + 0.1 <= x + EPSILON and x <= track.high - 0.1 + EPSILON, (net, part, x)
            if net in spans:
                assert spans[net][0] <= part <= spans[net][1], (net, part, spans[net])
    print(f"{len(comparator.stubs)} stubs reach tracks of {len(tracks)} nets, {len(trunks)} of them trunked")


def test_quiet_and_switching_tracks_are_shielded(comparator):
    classes, made = comparator.classes, comparator.plan
    checked = 0
    for part, rows in sorted(made.tracks.items()):
        kinds = []
        for row in rows:
            found = {"shield" if track.shield else classes[track.net] for track in row}
            assert len(found) == 1, f"part {part}: row at {row[0].y:.3f} mixes {found}"
            kinds.append((found.pop(), row[0].y))
        print(f"part {part}: " + " ".join({QUIET: "Q", SUPPLY: "V", SWITCHING: "S", "shield": "|"}[kind]
                                          for kind, _ in kinds))
        quiet = [y for kind, y in kinds if kind == QUIET]
        switching = [y for kind, y in kinds if kind == SWITCHING]
        if not quiet or not switching:
            continue
        checked += 1
        shields = [y for kind, y in kinds if kind == "shield"]
        assert shields, f"part {part} holds quiet and switching tracks and no shield"
        assert any(max(quiet) < y < min(switching) or max(switching) < y < min(quiet) for y in shields), \
            f"part {part}: quiet rows at {quiet}, switching rows at {switching}, shields at {shields}"

        # The shield covers both classes, lies on the VSS trunks and within their span
        shield = next(track for row in rows for track in row if track.shield)
        guarded = [track for row in rows for track in row if classes.get(track.net) in (QUIET, SWITCHING)]
        assert shield.net == "VSS"
        assert shield.low <= min(track.low for track in guarded) and shield.high >= max(track.high for track in guarded)
        assert all(shield.low < x < shield.high for x in made.trunks["VSS"])
        assert made.spans["VSS"][0] <= part <= made.spans["VSS"][1]
    print(f"{checked} parts hold quiet and switching tracks")
    assert checked > 0

    # Report how close the classes come in each channel, across the boundary of its two parts
    for channel in range(len(made.rows) + 1):
        tracks = [track for part in (2 * channel, 2 * channel + 1) for row in made.tracks.get(part, [])
                  for track in row if not track.shield]
        gaps = [(abs(loud.y - quiet.y), quiet.net, loud.net) for quiet in tracks for loud in tracks
                if classes[quiet.net] == QUIET and classes[loud.net] == SWITCHING
                and loud.high > quiet.low and quiet.high > loud.low]
        if gaps:
            gap, quiet, loud = min(gaps)
            print(f"channel {channel}: quiet {quiet} runs {gap:.2f} um from switching {loud}")


# Drawn block

def _labels(gds: Path) -> tuple[dict[str, list[db.Point]], db.Region]:
    drawing = db.Layout()
    drawing.read(str(gds))
    top = drawing.top_cell()
    found: dict[str, list[db.Point]] = defaultdict(list)
    for shape in top.shapes(drawing.layer(MET4.number, MET4.label)).each():
        if shape.is_text():
            found[shape.text.string].append(db.Point(shape.text.x, shape.text.y))
    return found, db.Region(top.shapes(drawing.layer(MET4.number, MET4.drawing)))


def _check_drawn(gds: Path) -> None:
    results = check_rings(gds, KIT)
    print("; ".join(result.line() for result in results))
    assert len(results) == 1 and results[0].ok
    labels, metal = _labels(gds)
    print(f"met4 labels: {sorted(labels)}")
    assert set(PORT_ORDER) <= set(labels)
    for port in PORT_ORDER:
        for point in labels[port]:
            assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), port


def test_drawn_comparator_is_ringed_and_labelled(comparator_gds):
    _check_drawn(comparator_gds)


def test_drawn_comparator_keeps_metal_spacing(comparator_gds):
    drawing = db.Layout()
    drawing.read(str(comparator_gds))
    top = drawing.top_cell()
    for name in ("met3", "met4"):
        spec = KIT.layer(name)
        metal = db.Region(top.begin_shapes_rec(drawing.layer(spec.number, spec.drawing)))
        close = metal.isolated_check(KIT.nm(TRACK_SPACE))
        print(f"{name}: {metal.count()} shapes, {close.count()} pairs closer than {TRACK_SPACE} um")
        assert close.is_empty()


def test_missing_schematic_exits_with_two(tmp_path):
    code = main([str(tmp_path / "absent.spice"), "--out", str(tmp_path)])
    print(f"absent schematic: exit {code}")
    assert code == 2
    assert not (tmp_path / "gds").exists()


def test_refused_schematic_exits_with_two(tmp_path):
    for name in ("wrong_dummies", "width_not_a_number"):
        code = main([str(CASES / "refused" / f"{name}.spice"), "--out", str(tmp_path)])
        print(f"{name}: exit {code}")
        assert code == 2, name
    assert not (tmp_path / "gds").exists()


def test_shapes_still_draws(tmp_path):
    assert main([str(SHAPES), "--out", str(tmp_path)]) == 0
    _check_drawn(tmp_path / "gds" / "comparator.gds")
    made = {unit.name: unit for unit in units(group(flatten(SHAPES.read_text())), KIT)}
    print({name: (unit.side, unit.nets) for name, unit in sorted(made.items())})
    assert made["xin"].nets == {"INP": "INP", "INN": "INN", "OUTN": "YB", "OUTP": "Y", "TAIL": "TAIL", "BULK": "VSS"}
    assert made["xbias"].nets == {"IN": "IBIAS", "RAIL": "VSS", "OUT0": "TAIL"}
    assert made["xreset"].nets == {"D": "Y", "G": "RST", "S": "VSS", "B": "VSS"}
