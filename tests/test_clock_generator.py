"""Clock generator record, netlists and logic."""

import dataclasses
import os
import re
from pathlib import Path

import pytest
import yaml

from gossamer_charge import KitError, ParameterError
from gossamer_charge.blocks import clock_generator
from gossamer_charge.blocks.clock_generator import ClockGenerator, instances, load, spice, validate, verilog, write

CASES = Path(__file__).parent / "cases" / "clock_generator" / "invalid_records.yaml"
RECORDS = Path(__file__).resolve().parents[1] / "spec" / "clock_sky130.yaml"

# Unit delays of the logic model: one per gate, DELAY per delay cell, CLOCK_TO_Q per flop
DELAY = 4
CLOCK_TO_Q = 2
HALF_PERIOD = 150
SETTLED = 100


def written_files(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def load_cases():
    return [pytest.param(entry, id=entry["id"]) for entry in yaml.safe_load(CASES.read_text())]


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


def test_every_net_has_one_driver_and_is_read():
    cells = instances(ClockGenerator())
    drivers, readers = {}, {}
    for cell in cells:
        *inputs, output = cell.pins
        assert output[1] not in drivers, f"{output[1]} is driven twice"
        drivers[output[1]] = cell.name
        for _, net in inputs:
            readers.setdefault(net, []).append(cell.name)
    for net in readers:
        assert net in drivers or net in ("CLK", "RST"), f"{net} has no driver"
    for net in drivers:
        assert net in readers or net in clock_generator.OUTPUTS, f"{net} is read by nothing"
    assert set(clock_generator.OUTPUTS) <= set(drivers)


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


def test_verilog_and_spice_hold_the_same_instances():
    record = ClockGenerator()
    text = verilog(record)
    verilog_cells = re.findall(r"^\s+sky130_fd_sc_hd__(\w+) (\w+) \(", text, re.MULTILINE)
    spice_cells = re.findall(r"^X(\w+) .* sky130_fd_sc_hd__(\w+)$", spice(record), re.MULTILINE)
    assert sorted((name, cell) for cell, name in verilog_cells) == sorted(spice_cells)
    assert len(spice_cells) == len(instances(record))


def test_spice_uses_the_kit_cells_with_their_pin_order():
    library = clock_generator.library_spice().read_text()
    order = {match[0]: match[1].split() for match in re.findall(r"^\.subckt (sky130_fd_sc_hd__\w+) (.*)$", library, re.MULTILINE)}
    text = spice(ClockGenerator())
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


def test_every_cell_is_in_the_kit_lef():
    lef = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    for cell in {cell.cell for cell in instances(ClockGenerator())}:
        assert f"MACRO sky130_fd_sc_hd__{cell}\n" in lef, cell


# Logic with unit delays


FUNCTIONS = {
    "inv": lambda a: not a, "buf": lambda a: a, "nand2": lambda a, b: not (a and b),
    "nand3": lambda a, b, c: not (a and b and c), "nor3": lambda a, b, c: not (a or b or c),
}


def simulate(record: ClockGenerator, reset_until: int, steps: int) -> dict[str, list[bool]]:
    """Every net at every step: CLK starts low, RST is high until reset_until."""
    cells = instances(record)
    nets = {net for cell in cells for _, net in cell.pins} | {"CLK", "RST"}
    wave = {net: [False] * steps for net in nets}
    state = {cell.name: False for cell in cells if cell.cell.startswith("dfrtp")}
    for t in range(steps):
        wave["CLK"][t] = (t // HALF_PERIOD) % 2 == 1
        wave["RST"][t] = t < reset_until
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
    return record, reset_until, simulate(record, reset_until, 40 * HALF_PERIOD)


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
