"""Clock generator record, netlists and logic."""

import dataclasses
import itertools
import os
import re
from collections.abc import Callable, Sequence
from pathlib import Path

import pytest
import yaml

from gossamer_charge import KitError, ParameterError
from gossamer_charge.blocks import clock_generator
from gossamer_charge.blocks.clock_generator import (STAGES, ClockGenerator, instances, load, spice, validate, verilog,
                                                    write)

CASES = Path(__file__).parent / "cases" / "clock_generator" / "invalid_records.yaml"
RECORDS = Path(__file__).resolve().parents[1] / "spec" / "clock_sky130.yaml"

# Unit delays of the logic model: one per gate, DELAY per delay cell, CLOCK_TO_Q per flop
DELAY = 4
CLOCK_TO_Q = 2
HALF_PERIOD = 150
SETTLED = 100
# Gate delays from a CLK1 fall to a new Y
LATCH = 3


def written_files(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def load_cases():
    return [pytest.param(entry, id=entry["id"]) for entry in yaml.safe_load(CASES.read_text())]


def decode_records() -> dict[str, ClockGenerator]:
    spec = next(record for record in load(RECORDS)[1] if record.decode)
    return {"decode": ClockGenerator(decode=True), "spec": spec}


@pytest.mark.parametrize("case", load_cases())
def test_invalid_record_is_refused_before_writing(case, tmp_path):
    with pytest.raises(ParameterError) as refused:
        write(ClockGenerator(**case["fields"]), tmp_path / "out")
    print(f"{case['id']}: {refused.value}")
    missing = [word for word in case["words"] if word not in str(refused.value)]
    assert not missing, f"the message lacks {missing}"
    assert written_files(tmp_path) == []


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        write(ClockGenerator(), tmp_path, kit="nokit")
    assert written_files(tmp_path) == []


def test_missing_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        write(ClockGenerator(), tmp_path)


def test_record_file_loads_both_variants():
    kit, records = load(RECORDS)
    assert kit == "sky130A"
    assert [record.name for record in records] == ["clock_generator", "clock_generator_long"]
    assert records[1].dead_cells > records[0].dead_cells


@pytest.mark.parametrize("text, words", [
    ("kit: sky130A\n", "kit and a list"),
    ("kit: sky130A\nrecords: []\n", "no record"),
    ("kit: sky130A\nrecords:\n  - dead_cells: 3\n", "with a name"),
    ("kit: sky130A\nrecords:\n  - {name: a}\n  - {name: a}\n", "used twice"),
    ("kit: sky130A\nrecords:\n  - {name: a, dead_time: 3}\n", "unknown fields dead_time"),
    ("kit: [sky130A\n", "sky130A"),
], ids=["no_records", "empty", "no_name", "twice", "unknown_field", "garbled"])
def test_malformed_record_file_is_refused(tmp_path, text, words):
    path = tmp_path / "records.yaml"
    path.write_text(text)
    with pytest.raises(ParameterError, match=words):
        load(path)


def test_missing_record_file_is_refused(tmp_path):
    with pytest.raises(ParameterError, match="missing.yaml"):
        load(tmp_path / "missing.yaml")


def test_command_writes_nothing_when_one_record_fails(tmp_path):
    path = tmp_path / "records.yaml"
    path.write_text("kit: sky130A\nrecords:\n  - {name: good}\n  - {name: bad, phase_drive: 3}\n")
    assert clock_generator.main([str(path), "--out", str(tmp_path / "out")]) == 2
    assert written_files(tmp_path / "out") == []


# Netlists


@pytest.fixture(params=[ClockGenerator(), *decode_records().values()], ids=["clock", *decode_records()])
def netlist_record(request):
    return request.param


def test_every_net_has_one_driver_and_is_read(netlist_record):
    cells = instances(netlist_record)
    inputs = [name for name in clock_generator.ports(netlist_record) if name in ("CLK", "RST", "Y", "YB")]
    outputs = clock_generator.outputs(netlist_record)
    print(f"{netlist_record.name}: {len(cells)} cells, inputs {inputs}, {len(outputs)} outputs")
    drivers, readers = {}, {}
    for cell in cells:
        *pins, output = cell.pins
        assert output[1] not in drivers, f"{output[1]} is driven twice"
        drivers[output[1]] = cell.name
        for _, net in pins:
            readers.setdefault(net, []).append(cell.name)
    for net in readers:
        assert net in drivers or net in inputs, f"{net} has no driver"
    for net in drivers:
        assert net in readers or net in outputs, f"{net} is read by nothing"
    assert set(outputs) <= set(drivers)
    assert set(inputs) <= set(readers)


def test_delay_counts_follow_the_record():
    short = ClockGenerator()
    long = ClockGenerator(name="longer", dead_cells=5, clk1_cells=6, order_cells=1, dacw_cells=8)
    count = lambda record: sum(cell.cell == record.delay_cell for cell in instances(record))
    # Four phase chains, the CLK1B chain and the CLK2B chain, which the ring clock taps
    assert count(short) == 4 * 3 + 7 + 6
    assert count(long) == 4 * 5 + 8 + 6


def test_ring_clock_taps_the_clk2b_chain():
    for order in (1, 2, 3):
        record = ClockGenerator(order_cells=order)
        flops = [cell for cell in instances(record) if cell.name.startswith("ring_flop")]
        assert len(flops) == 4
        assert {flop.net("CLK") for flop in flops} == {f"clk2b_delay_{order}"}


def test_decode_delay_counts_follow_the_record():
    for record in (ClockGenerator(decode=True), ClockGenerator(decode=True, reset_cells=3, move_cells=5)):
        count = sum(cell.cell == record.delay_cell for cell in instances(record))
        print(f"reset_cells {record.reset_cells}, move_cells {record.move_cells}: {count} delay cells")
        # Add the hold and precharge chains, the run flop's dead-time chain and one chain behind each share switch
        assert count == 4 * 3 + 7 + 6 + 2 * record.reset_cells + record.dead_cells + 8 * record.move_cells


def test_verilog_and_spice_hold_the_same_instances(netlist_record):
    record = netlist_record
    text = verilog(record)
    verilog_cells = re.findall(r"^\s+sky130_fd_sc_hd__(\w+) (\w+) \(", text, re.MULTILINE)
    spice_cells = re.findall(r"^X(\w+) .* sky130_fd_sc_hd__(\w+)$", spice(record), re.MULTILINE)
    print(f"{record.name}: {len(spice_cells)} instances in the SPICE, {len(verilog_cells)} in the Verilog")
    assert sorted((name, cell) for cell, name in verilog_cells) == sorted(spice_cells)
    assert len(spice_cells) == len(instances(record))

    # Compare the port lists with the record's ports
    names = clock_generator.ports(record)
    assert re.search(rf"^module {record.name} \(([^)]*)\);", text, re.MULTILINE)[1].split(", ") == list(names[:-2])
    assert re.search(rf"^\.subckt {record.name} (.*)$", spice(record), re.MULTILINE)[1].split() == list(names)


def test_spice_uses_the_kit_cells_with_their_pin_order(netlist_record):
    library = clock_generator.library_spice().read_text()
    order = {match[0]: match[1].split() for match in re.findall(r"^\.subckt (sky130_fd_sc_hd__\w+) (.*)$", library, re.MULTILINE)}
    text = spice(netlist_record)
    assert f".include {clock_generator.library_spice()}" in text
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        cell = words[-1]
        pins, nets = order[cell], words[1:-1]
        assert len(pins) == len(nets), line
        supplies = {pin: net for pin, net in zip(pins, nets) if pin in ("VGND", "VNB", "VPB", "VPWR")}
        assert supplies == {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}, line

        # Match the signal pins against the kit's order
        signal = [pin for pin in pins if pin not in supplies]
        assert signal == list(clock_generator.PINS[cell.removeprefix("sky130_fd_sc_hd__")]), line
    print(f"{netlist_record.name}: every instance follows the kit's pin order")


def test_every_cell_is_in_the_kit_lef(netlist_record):
    lef = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    kinds = sorted({cell.cell for cell in instances(netlist_record)})
    print(f"{netlist_record.name}: looking up {', '.join(kinds)}")
    for cell in kinds:
        assert f"MACRO sky130_fd_sc_hd__{cell}\n" in lef, cell


# Logic with unit delays


FUNCTIONS = {
    "inv": lambda a: not a, "buf": lambda a: a, "and2": lambda a, b: a and b,
    "nand2": lambda a, b: not (a and b), "nand3": lambda a, b, c: not (a and b and c),
    "nor2": lambda a, b: not (a or b), "nor3": lambda a, b, c: not (a or b or c),
    "a22oi": lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
    "a21oi": lambda a1, a2, b1: not ((a1 and a2) or b1),
    "a31oi": lambda a1, a2, a3, b1: not ((a1 and a2 and a3) or b1),
}


def simulate(record: ClockGenerator, resets: Sequence[tuple[int, int]], steps: int,
             decision: Sequence[bool] | Callable | None = None) -> dict[str, list[bool]]:
    """Every net at every step, with CLK starting low and RST high in each (rise, fall) window of resets.

    decision gives Y at each step, as a list or as a function of the step and the nets so far. YB follows it a gate
    later, as from the comparator's SR latch."""
    cells = instances(record)
    nets = {net for cell in cells for _, net in cell.pins} | {"CLK", "RST"}
    wave = {net: [False] * steps for net in nets}
    state = {cell.name: False for cell in cells if cell.cell.startswith("dfrtp")}
    for t in range(steps):
        wave["CLK"][t] = (t // HALF_PERIOD) % 2 == 1
        wave["RST"][t] = any(rise <= t < fall for rise, fall in resets)

        # Drive the decision inputs
        if "Y" in wave:
            if decision is not None:
                wave["Y"][t] = bool(decision(t, wave) if callable(decision) else decision[t])
            wave["YB"][t] = t == 0 or not wave["Y"][t - 1]

        for cell in cells:
            kind = cell.cell.rsplit("_", 1)[0]
            pins = dict(cell.pins)
            output = cell.pins[-1][1]
            if kind == "dfrtp":
                edge = t >= CLOCK_TO_Q + 1 and wave[pins["CLK"]][t - CLOCK_TO_Q] and not wave[pins["CLK"]][t - CLOCK_TO_Q - 1]
                if edge:
                    state[cell.name] = wave[pins["D"]][t - CLOCK_TO_Q - 1]
                if t >= CLOCK_TO_Q and not wave[pins["RESET_B"]][t - CLOCK_TO_Q]:
                    state[cell.name] = False
                wave[output][t] = state[cell.name]
                continue
            lag = DELAY if cell.cell == record.delay_cell else 1
            if t < lag:
                continue
            inputs = [wave[net][t - lag] for _, net in cell.pins[:-1]]
            wave[output][t] = (lambda a: a)(*inputs) if cell.cell == record.delay_cell else FUNCTIONS[kind](*inputs)
    return wave


def comparator(pattern):
    """Y of a comparator that takes the next decision of pattern at each CLK1 fall and holds it, low while the
    switch control holds its reset (YRST)."""
    decisions = itertools.cycle(pattern)

    def decide(t, wave):
        if t <= LATCH:
            return False
        if wave["YRST"][t - 1]:
            return False
        if wave["CLK1"][t - LATCH - 1] and not wave["CLK1"][t - LATCH]:
            return next(decisions)
        return wave["Y"][t - 1]

    return decide


def rises(values: list[bool]) -> list[int]:
    return [t for t in range(1, len(values)) if values[t] and not values[t - 1]]


def falls(values: list[bool]) -> list[int]:
    return [t for t in range(1, len(values)) if values[t - 1] and not values[t]]


@pytest.fixture(scope="module", params=[ClockGenerator(), ClockGenerator(name="longer", dead_cells=5, clk1_cells=8, dacw_cells=8)],
                ids=["default", "long"])
def logic(request):
    record = request.param
    # Release RST while CLK is high, in the fourth period
    reset_until = 7 * HALF_PERIOD + HALF_PERIOD // 2
    return record, reset_until, simulate(record, [(0, reset_until)], 40 * HALF_PERIOD)


def test_no_phase_while_reset_and_phi1_first(logic):
    record, reset_until, wave = logic
    for phase in clock_generator.OUTPUTS[:4]:
        assert not any(wave[phase][SETTLED:reset_until]), phase
    first = min((rises(wave[p])[0], p) for p in clock_generator.OUTPUTS[:4])
    assert first[1] == "PHI1"
    # PHI1 comes in a CLK-high half, with CLK1
    clk1 = [t for t in rises(wave["CLK1"]) if t < first[0] + HALF_PERIOD]
    assert clk1 and abs(clk1[-1] - first[0]) < HALF_PERIOD // 4


def test_phases_rotate_without_overlap(logic):
    record, reset_until, wave = logic
    phases = clock_generator.OUTPUTS[:4]
    order = sorted((t, p) for p in phases for t in rises(wave[p]))
    names = [p for _, p in order]
    assert names[:8] == ["PHI1", "PHI2", "PHI3", "PHI4"] * 2
    # Skip the first steps, while the model's nets leave their all-low start
    for t in range(SETTLED, len(wave["CLK"])):
        assert sum(wave[p][t] for p in phases) <= 1, t
        assert not (wave["CLK1"][t] and wave["CLK2"][t]), t


def test_edge_order_at_the_end_of_each_period(logic):
    record, reset_until, wave = logic
    for phase in clock_generator.OUTPUTS[:4]:
        for fall in [t for t in falls(wave[phase]) if t > SETTLED]:
            dacw = [t for t in falls(wave["DACW"]) if t <= fall]
            assert dacw and fall - dacw[-1] >= record.order_cells * DELAY, (phase, fall)
            clk1 = [t for t in rises(wave["CLK1"]) if t > fall]
            assert clk1 and clk1[0] - fall >= 1, (phase, fall)
    # DACW rises only after CLK1 has fallen for its chain
    for rise in [t for t in rises(wave["DACW"]) if t > SETTLED]:
        clk1 = [t for t in falls(wave["CLK1"]) if t < rise]
        assert clk1 and rise - clk1[-1] >= record.dacw_cells * DELAY


def test_complements_are_inverse(logic):
    record, reset_until, wave = logic
    for true, complement in [(name, f"{name}B") for name in ("PHI1", "PHI2", "PHI3", "PHI4", "CLK1", "CLK2", "DACW")]:
        differ = sum(wave[true][t] == wave[complement][t] for t in range(SETTLED, len(wave["CLK"])))
        assert differ <= 2 * len(rises(wave[true])) + 2, true


def test_records_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        ClockGenerator().dead_cells = 4


# Switch control of the decode record, with unit delays


# Decisions in turn, so that over twelve periods every stage is given Y high and Y low
PATTERN = (True, True, False)
# Steps after RST rises for the reset state to settle, past the reset_cells and move_cells chains
SLACK = 12
# Reset-held switches, and the switches that PHI1 closes first after a release
HOLD_PLATES = tuple(f"{kind}{stage}" for kind in ("FIRST", "BOTTOM") for stage in STAGES) + ("HOLDRST",)
PHI1_GATED = ("PHI1", "DACH1", "DACL1", "FIRST4", "SECOND3", "BOTTOM4")
RESET_OPEN = (tuple(f"{kind}{stage}" for kind in ("PHI", "DACH", "DACL", "SECOND") for stage in STAGES)
              + ("FBSHARE", "FBH"))
RESET_CLOSED = HOLD_PLATES + ("FBL", "YRST")


def conflicts():
    pairs = []
    for k in STAGES:
        pairs += [((f"FIRST{k}",), (f"SECOND{k}",)), ((f"PHI{k}",), (f"FIRST{k}",)), ((f"PHI{k}",), (f"BOTTOM{k}",)),
                  ((f"DACH{k}",), (f"DACL{k}",)), ((f"DACH{k}", f"DACL{k}"), (f"FIRST{k}", f"SECOND{k}")),
                  (("ZERO",), (f"SECOND{k}",))]
    return pairs + [(("FBH",), ("FBL",)), (("FBH", "FBL"), ("FBSHARE",)), (("HOLDRST",), ("FBSHARE",)),
                    (("ZERO",), ("FBSHARE",))]


def closed(wave: dict[str, list[bool]], names: tuple[str, ...]) -> list[bool]:
    return [any(values) for values in zip(*(wave[name] for name in names))]


def release_step(after: int, high: bool) -> int:
    """The middle of the first CLK-high or CLK-low half that begins after a step."""
    half = after // HALF_PERIOD + 1
    if (half % 2 == 1) != high:
        half += 1
    return half * HALF_PERIOD + HALF_PERIOD // 2


def first_after(edges: list[int], step: int) -> int:
    return next(t for t in edges if t >= step)


@pytest.fixture(scope="module", params=[pytest.param((record, high), id=f"{key}-{'high' if high else 'low'}")
                                        for key, record in decode_records().items() for high in (True, False)])
def decoded(request):
    record, high = request.param
    first = release_step(6 * HALF_PERIOD, high)

    # Find a DAC window with Y high after twelve periods of operation
    trial = simulate(record, [(0, first)], first + 30 * HALF_PERIOD, comparator(PATTERN))
    start = first_after([t for t in rises(trial["DACW"]) if trial["Y"][t]], first + 24 * HALF_PERIOD)
    again = (start + first_after(falls(trial["DACW"]), start)) // 2

    # Assert RST again there, and release it at the other CLK level
    second = release_step(again + 4 * HALF_PERIOD, not high)
    resets = ((0, first), (again, second))
    print(f"{record.name}: RST high over {resets}, released with CLK {'high' if high else 'low'} then the other")
    return record, resets, simulate(record, resets, second + 16 * HALF_PERIOD, comparator(PATTERN))


def test_decode_stimulus(decoded):
    record, resets, wave = decoded
    (_, first), (again, second) = resets
    print(f"{record.name}: releases at CLK {wave['CLK'][first]} and {wave['CLK'][second]}")
    assert wave["CLK"][first] != wave["CLK"][second]

    print(f"{record.name}: RST rises at {again} with DACW and Y high")
    assert wave["DACW"][again] and wave["Y"][again]

    # Collect the decision of each DAC window by stage
    for stage in STAGES:
        phase = wave[f"PHI{stage}"]
        seen = {wave["Y"][t] for t in rises(wave["DACW"]) if first < t < again and phase[t]}
        print(f"{record.name}: stage {stage} decisions {sorted(seen)}")
        assert seen == {False, True}, stage


def test_every_control_output_switches(decoded):
    record, resets, wave = decoded
    (_, first), (again, _) = resets
    for name in clock_generator.CONTROL_OUTPUTS:
        edges = [t for t in rises(wave[name]) + falls(wave[name]) if first <= t < again]
        print(f"{record.name}: {name} has {len(edges)} edges in normal operation")
        assert edges, name


def test_conflicting_switches_are_never_closed_together(decoded):
    record, resets, wave = decoded
    for one, other in conflicts():
        a, b = closed(wave, one), closed(wave, other)
        print(f"{record.name}: {' or '.join(one)} against {' or '.join(other)}")
        # Check the same step and one step either way, so that both are open for at least a step in between
        for t in range(SETTLED, len(a)):
            near = b[max(t - 1, 0):t + 2]
            assert not (a[t] and any(near)), (one, other, t)


def test_bottom_plate_waits_for_its_share_switch(decoded):
    record, resets, wave = decoded
    wait = record.move_cells * DELAY
    for stage in STAGES:
        shares = wave[f"FIRST{stage}"], wave[f"SECOND{stage}"]
        bottom = [t for t in rises(wave[f"BOTTOM{stage}"]) if t >= SETTLED]
        print(f"{record.name}: BOTTOM{stage} rises {len(bottom)} times, each {wait} steps after its share switch")
        for t in bottom:
            assert any(all(share[t - wait:t]) for share in shares), (stage, t)


def test_reset_state(decoded):
    record, resets, wave = decoded
    settle = (record.reset_cells + record.move_cells) * DELAY + SLACK
    for rise, fall in resets:
        print(f"{record.name}: reset state from {rise + settle} to {fall}")
        for name in RESET_OPEN:
            assert not any(wave[name][rise + settle:fall]), (name, rise)
        for name in RESET_CLOSED:
            assert all(wave[name][rise + settle:fall]), (name, rise)


def test_no_switch_closes_as_reset_asserts(decoded):
    record, resets, wave = decoded
    for rise, fall in resets[1:]:
        print(f"{record.name}: switches that RST opens stay open from {rise} to {fall}")
        for name in RESET_OPEN:
            assert not [t for t in rises(wave[name]) if rise <= t < fall], (name, rise)


def release_order(wave: dict[str, list[bool]], fall: int, held: tuple[str, ...]) -> tuple[int, int]:
    """The step that the last of the held switches opens and the first PHI1-gated switch closes after a release."""
    opened = max(first_after(falls(wave[name]), fall) for name in held)
    # Skip the DAC switch that the decisions after this release leave open
    closes = min(edges[0] for name in PHI1_GATED if (edges := [t for t in rises(wave[name]) if t >= fall]))
    return opened, closes


def test_hold_plates_open_before_phi1_after_release(decoded):
    record, resets, wave = decoded
    for _, fall in resets:
        opened, closes = release_order(wave, fall, HOLD_PLATES)
        print(f"{record.name}: after the release at {fall} the hold plates open at {opened}, PHI1 closes at {closes}")
        assert closes - opened >= DELAY, fall


def test_feedback_precharge_holds_until_the_loop_runs(decoded):
    record, resets, wave = decoded
    settle = (record.reset_cells + record.move_cells) * DELAY + SLACK
    for rise, fall in resets:
        opened = first_after(falls(wave["FBL"]), fall)
        shared = first_after(rises(wave["FBSHARE"]), fall)
        print(f"{record.name}: after the release at {fall} FBL opens at {opened} and FBSHARE closes at {shared}")
        assert all(wave["FBL"][rise + settle:opened]), fall
        assert not any(wave["FBH"][fall:shared]), fall
        assert shared - opened >= DELAY, fall


def test_control_complements_are_inverse(decoded):
    record, resets, wave = decoded
    for name in clock_generator.CONTROLS:
        differ = sum(wave[name][t] == wave[f"{name}B"][t] for t in range(SETTLED, len(wave[name])))
        print(f"{record.name}: {name} and {name}B agree at {differ} steps")
        assert differ <= 2 * len(rises(wave[name])) + 2, name
