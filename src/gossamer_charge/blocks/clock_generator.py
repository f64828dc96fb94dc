"""Four-phase clock generator from sky130_fd_sc_hd cells."""

from __future__ import annotations

import argparse
import dataclasses
import os
import shutil
import sys
from pathlib import Path

import yaml

from ..errors import KitError, ParameterError
from ..primitives.common import check_types
from . import stdcell_layout

LIBRARY = "sky130_fd_sc_hd"
KIT = "sky130A"

# Kit cells that the generator places, with their pins in the order of the kit's SPICE
PINS = {
    "inv_1": ("A", "Y"), "inv_2": ("A", "Y"), "inv_4": ("A", "Y"), "inv_8": ("A", "Y"),
    "buf_1": ("A", "X"), "buf_2": ("A", "X"), "buf_4": ("A", "X"), "buf_8": ("A", "X"),
    "nand2_1": ("A", "B", "Y"), "nand3_1": ("A", "B", "C", "Y"), "nor2_1": ("A", "B", "Y"),
    "nor3_1": ("A", "B", "C", "Y"), "and2_1": ("A", "B", "X"), "a21oi_1": ("A1", "A2", "B1", "Y"), "a22oi_1": ("A1", "A2", "B1", "B2", "Y"),
    "a31oi_1": ("A1", "A2", "A3", "B1", "Y"),
    "dfrtp_1": ("CLK", "D", "RESET_B", "Q"),
    "clkdlybuf4s50_1": ("A", "X"), "clkdlybuf4s25_1": ("A", "X"), "dlygate4sd1_1": ("A", "X"),
}
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("PHI1", "PHI2", "PHI3", "PHI4", "PHI1B", "PHI2B", "PHI3B", "PHI4B",
           "CLK1", "CLK1B", "CLK2", "CLK2B", "DACW", "DACWB")
PORTS = ("CLK", "RST") + OUTPUTS + ("VDD", "VSS")

# Switch controls of the decode, each with its complement: per stage k the input (PHIk), the DAC switch that Y high
# and Y low select, the first and second share and the bottom plate to VCM; then the shared switches
STAGES = (1, 2, 3, 4)
STAGE_CONTROLS = ("PHI", "DACH", "DACL", "FIRST", "SECOND", "BOTTOM")
SHARED_CONTROLS = ("ZERO", "FBSHARE", "FBH", "FBL", "HOLDRST")
CONTROLS = tuple(f"{kind}{stage}" for stage in STAGES for kind in STAGE_CONTROLS) + SHARED_CONTROLS
# The comparator's clocks and its reset, which holds Y low until the loop runs
CONTROL_OUTPUTS = tuple(name for control in CONTROLS for name in (control, f"{control}B")) + ("CLK1", "CLK2", "YRST")
CONTROL_PORTS = ("CLK", "RST", "Y", "YB") + CONTROL_OUTPUTS + ("VDD", "VSS")
# dlygate4sd3_1 is left out because its 0.42/0.5 um pfet_01v8_hvt stops ngspice at ss with negative Dsub and Pclm
DELAY_CELLS = ("clkdlybuf4s50_1", "clkdlybuf4s25_1", "dlygate4sd1_1")
DRIVES = (1, 2, 4, 8)


@dataclasses.dataclass(frozen=True)
class ClockGenerator:
    """Non-overlapping PHI1 to PHI4, CLK1, CLK2 and the DAC window, counted in kit delay cells."""

    name: str = "clock_generator"
    dead_cells: int = 3
    clk1_cells: int = 6
    order_cells: int = 2
    dacw_cells: int = 7
    delay_cell: str = "clkdlybuf4s50_1"
    phase_drive: int = 2
    clock_drive: int = 2
    dacw_drive: int = 2
    utilization: float = 0.55
    decode: bool = False
    reset_cells: int = 6
    move_cells: int = 2
    control_drive: int = 1
    zero_drive: int = 4


def ports(record: ClockGenerator) -> tuple[str, ...]:
    return CONTROL_PORTS if record.decode else PORTS


def outputs(record: ClockGenerator) -> tuple[str, ...]:
    return CONTROL_OUTPUTS if record.decode else OUTPUTS


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]

    def net(self, pin: str) -> str:
        return dict(self.pins)[pin]


def validate(record: ClockGenerator, kit: str = KIT) -> None:
    """Refuse a record that the generator cannot build, before anything is written."""
    if kit != KIT:
        raise KitError(f"the clock generator is drawn in {LIBRARY}, which only {KIT} has, not {kit}")
    if not isinstance(record, ClockGenerator):
        raise ParameterError(f"{record!r} is not a clock generator record")
    try:
        _check(record)
    except ParameterError as error:
        raise ParameterError(f"ClockGenerator {record.name!r}: {error}") from None


def _check(record: ClockGenerator) -> None:
    check_types(record)
    for field in ("dead_cells", "clk1_cells", "order_cells", "dacw_cells"):
        value = getattr(record, field)
        if not 1 <= value <= 32:
            raise ParameterError(f"{field} {value} must be from 1 to 32 delay cells")
    if record.clk1_cells < record.order_cells + record.dead_cells:
        raise ParameterError(f"clk1_cells {record.clk1_cells} must be at least order_cells {record.order_cells} and "
                             f"dead_cells {record.dead_cells} together, because CLK1 rises a dead time after the "
                             "ring clock has dropped the old phase")
    if record.dacw_cells <= record.dead_cells:
        raise ParameterError(f"dacw_cells {record.dacw_cells} must exceed dead_cells {record.dead_cells}, "
                             "because DACW and CLK2 tap one chain behind CLK1B")
    if record.delay_cell not in DELAY_CELLS:
        raise ParameterError(f"delay_cell {record.delay_cell!r} is none of {', '.join(DELAY_CELLS)}")
    for field in ("reset_cells", "move_cells"):
        value = getattr(record, field)
        if not 1 <= value <= 32:
            raise ParameterError(f"{field} {value} must be from 1 to 32 delay cells")
    if record.decode and record.reset_cells < record.move_cells + 2:
        raise ParameterError(f"reset_cells {record.reset_cells} must be at least move_cells {record.move_cells} and 2 "
                             "more, because a first-share switch that RST reopens must stay open longer than the "
                             "bottom plate's delay")
    if record.control_drive not in DRIVES[:-1]:
        raise ParameterError(f"control_drive {record.control_drive} is none of {', '.join(map(str, DRIVES[:-1]))}, "
                             "because each complement takes a buffer of twice the drive")
    for field in ("phase_drive", "clock_drive", "dacw_drive", "control_drive", "zero_drive"):
        value = getattr(record, field)
        if value not in DRIVES:
            raise ParameterError(f"{field} {value} is none of the drives {', '.join(map(str, DRIVES))}")
    if not 0.1 <= record.utilization <= 0.7:
        raise ParameterError(f"utilization {record.utilization!r} must be from 0.1 to 0.7")


def instances(record: ClockGenerator) -> tuple[Instance, ...]:
    """Every kit cell of the block, in netlist order."""
    cells: list[Instance] = []

    def add(name: str, cell: str, *nets: str) -> None:
        cells.append(Instance(name, cell, tuple(zip(PINS[cell], nets, strict=True))))

    def chain(name: str, start: str, count: int, taps: tuple[int, ...] = ()) -> dict[int, str]:
        """A chain of delay cells, returning its output after each tapped count."""
        net, outputs = start, {}
        for index in range(1, count + 1):
            output = f"{name}_{index}"
            add(f"{name}_{index}", record.delay_cell, net, output)
            net = output
            if index in taps or index == count:
                outputs[index] = net
        return outputs

    def driver(name: str, nand: str, true: str, complement: str, drive: int, complement_drive: int = 0) -> None:
        add(f"{name}_true", f"inv_{drive}", nand, true)
        add(f"{name}_complement", f"buf_{complement_drive or drive}", nand, complement)

    def control(name: str, nand: str, true: str, complement: str) -> None:
        """A switch control and its complement, the buffer twice as strong to make up for its extra stage."""
        driver(name, nand, true, complement, record.control_drive, 2 * record.control_drive)

    # Input clock, and a later copy for CLK2 so that it falls after DACW
    add("clock_in", "inv_2", "CLK", "clk_b")
    add("clock_high", "inv_1", "clk_b", "clk_i")
    add("clock_low", "buf_1", "clk_b", "clk_b2")

    # Reset: asserted at once, released on a falling CLK edge by two flops
    add("reset_in", "inv_1", "RST", "rst_b")
    add("reset_sync1", "dfrtp_1", "clk_b", "rst_b", "rst_b", "rst_s1")
    add("reset_sync2", "dfrtp_1", "clk_b", "rst_s1", "rst_b", "rst_s2")

    # CLK1 and CLK2 with a dead time each way; DACW taps the same chain behind CLK1B
    clk1b = chain("clk1b_delay", "CLK1B", record.dacw_cells, (record.dead_cells,))
    clk2b = chain("clk2b_delay", "CLK2B", record.clk1_cells, (record.order_cells,))
    add("clk2_gate", "nand2_1", "clk_b2", clk1b[record.dead_cells], "clk2_n")
    driver("clk2", "clk2_n", "CLK2", "CLK2B", record.clock_drive)
    if record.decode:
        # The DAC window opens only while the loop runs, so RST closes it before the comparator's Y is reset
        add("dacw_gate", "nand3_1", "clk_b", clk1b[record.dacw_cells], "run", "dacw_n")
        add("dacw_true", f"inv_{record.dacw_drive}", "dacw_n", "DACW")
    else:
        add("dacw_gate", "nand2_1", "clk_b", clk1b[record.dacw_cells], "dacw_n")
        driver("dacw", "dacw_n", "DACW", "DACWB", record.dacw_drive)

    # CLK1 rises late enough for the ring, which is clocked from the same chain once CLK2 and DACW have fallen
    add("clk1_gate", "nand2_1", "clk_i", clk2b[record.clk1_cells], "clk1_n")
    driver("clk1", "clk1_n", "CLK1", "CLK1B", record.clock_drive)
    ring_clock = clk2b[record.order_cells]

    # One-hot ring that restarts with PHI1 from the cleared state
    add("ring_next", "nor3_1", "ring_1", "ring_2", "ring_3", "ring_d1")
    for phase in range(1, 5):
        data = "ring_d1" if phase == 1 else f"ring_{phase - 1}"
        add(f"ring_flop{phase}", "dfrtp_1", ring_clock, data, "rst_s2", f"ring_{phase}")

    # Phases, each held off until the other three have been low for the dead time
    run_late = chain("run_delay", "run", record.dead_cells)[record.dead_cells] if record.decode else None
    late = {phase: chain(f"phi{phase}_delay", f"PHI{phase}", record.dead_cells)[record.dead_cells]
            for phase in range(1, 5)}
    for phase in range(1, 5):
        others = [late[other] for other in range(1, 5) if other != phase]
        add(f"phi{phase}_clear", "nor3_1", *others, f"phi{phase}_ok")
        if record.decode:
            # The first phase after a release waits as long as the next phase waits for the last one
            add(f"phi{phase}_gate", "nand3_1", f"ring_{phase}", f"phi{phase}_ok", run_late, f"phi{phase}_n")
        else:
            add(f"phi{phase}_gate", "nand2_1", f"ring_{phase}", f"phi{phase}_ok", f"phi{phase}_n")
        driver(f"phi{phase}", f"phi{phase}_n", f"PHI{phase}", f"PHI{phase}B", record.phase_drive)
    if not record.decode:
        return tuple(cells)

    # Reset of the hold plates, released with the ring; its switches close only after reset_cells, once every
    # PHIk-gated switch has opened
    add("hold_in", "inv_1", "rst_s2", "hold")
    hold_late = chain("hold_delay", "hold", record.reset_cells)[record.reset_cells]
    add("hold_gate", "nand2_1", "hold", hold_late, "holdrst_n")
    control("holdrst", "holdrst_n", "HOLDRST", "HOLDRSTB")

    # The loop runs from the first ring clock; until then C_FB is held at the reference that Y low selects, and the
    # comparator holds Y low
    add("run_flop", "dfrtp_1", ring_clock, "rst_s2", "rst_b", "run")
    add("precharge_in", "inv_1", "run", "precharge_reset")
    precharge_late = chain("precharge_delay", "precharge_reset", record.reset_cells)[record.reset_cells]
    add("precharge_hold", "and2_1", "precharge_reset", precharge_late, "precharge_held")
    add("comparator_reset", "buf_1", "precharge_held", "YRST")

    # Feedback capacitor: share on CLK1, precharge in the DAC window, zeroing on CLK2
    add("fbshare_gate", "nand2_1", "CLK1", "run", "fbshare_n")
    control("fbshare", "fbshare_n", "FBSHARE", "FBSHAREB")
    add("fbh_gate", "nand2_1", "DACW", "Y", "fbh_n")
    control("fbh", "fbh_n", "FBH", "FBHB")
    add("fbl_gate", "a21oi_1", "DACW", "YB", "precharge_held", "fbl_n")
    control("fbl", "fbl_n", "FBL", "FBLB")
    add("zero_in", "inv_1", "CLK2", "zero_n")
    driver("zero", "zero_n", "ZERO", "ZEROB", record.zero_drive)

    # Stage k samples in PHIk, shares with C_H1 in PHI(k+1) and with C_H2 in PHI(k+2) and CLK1; RST holds its first
    # share closed. Each bottom-plate switch closes move_cells after the top plate's share switch and opens with it
    for stage in STAGES:
        next_phase, later_phase = f"PHI{stage % 4 + 1}", f"PHI{(stage + 1) % 4 + 1}"
        add(f"dach{stage}_gate", "nand3_1", f"PHI{stage}", "DACW", "Y", f"dach{stage}_n")
        control(f"dach{stage}", f"dach{stage}_n", f"DACH{stage}", f"DACH{stage}B")
        add(f"dacl{stage}_gate", "nand3_1", f"PHI{stage}", "DACW", "YB", f"dacl{stage}_n")
        control(f"dacl{stage}", f"dacl{stage}_n", f"DACL{stage}", f"DACL{stage}B")
        add(f"first{stage}_gate", "nor2_1", next_phase, "HOLDRST", f"first{stage}_n")
        control(f"first{stage}", f"first{stage}_n", f"FIRST{stage}", f"FIRST{stage}B")
        add(f"second{stage}_gate", "nand3_1", later_phase, "CLK1", "run", f"second{stage}_n")
        control(f"second{stage}", f"second{stage}_n", f"SECOND{stage}", f"SECOND{stage}B")
        first_late = chain(f"first{stage}_delay", f"FIRST{stage}", record.move_cells)[record.move_cells]
        second_late = chain(f"second{stage}_delay", f"SECOND{stage}", record.move_cells)[record.move_cells]
        add(f"bottom{stage}_gate", "a22oi_1", f"FIRST{stage}", first_late, f"SECOND{stage}", second_late,
            f"bottom{stage}_n")
        control(f"bottom{stage}", f"bottom{stage}_n", f"BOTTOM{stage}", f"BOTTOM{stage}B")
    return tuple(cells)


def verilog(record: ClockGenerator) -> str:
    """Structural Verilog of the block, for placement and routing."""
    names = ports(record)
    nets = sorted({net for cell in instances(record) for _, net in cell.pins} - set(names))
    inputs = ", ".join(names[:4] if record.decode else names[:2])
    lines = [f"// {record.name}: written by gossamer_charge.blocks.clock_generator from its record",
             f"module {record.name} ({', '.join(names[:-2])});",
             f"  input {inputs};",
             f"  output {', '.join(outputs(record))};"]
    lines += [f"  wire {net};" for net in nets]
    for cell in instances(record):
        pins = ", ".join(f".{pin}({net})" for pin, net in cell.pins)
        lines.append(f"  {LIBRARY}__{cell.cell} {cell.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def library_spice() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's cell netlists cannot be found")
    path = Path(root) / KIT / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"the kit's cell netlists are missing: {path}")
    return path


def cell_line(name: str, cell: str, nets: list[str], vdd: str = "VDD", vss: str = "VSS") -> str:
    """One kit cell instance, its signal pins in PINS order with the output last, on the kit's supply pins."""
    signal, output = nets[:-1], nets[-1]
    return f"X{name} {' '.join(signal)} {vss} {vss} {vdd} {vdd} {output} {LIBRARY}__{cell}"


def spice(record: ClockGenerator) -> str:
    """The SPICE subcircuit of the same netlist, on the kit's own cell netlists."""
    lines = [f"* {record.name}: written by gossamer_charge.blocks.clock_generator from its record",
             f".include {library_spice()}",
             f".subckt {record.name} {' '.join(ports(record))}"]
    lines += [cell_line(cell.name, cell.cell, [net for _, net in cell.pins]) for cell in instances(record)]
    lines += [f".ends {record.name}", ""]
    return "\n".join(lines)


def write(record: ClockGenerator, out: Path, kit: str = KIT) -> tuple[Path, Path]:
    """Check the record whole, then write its Verilog and SPICE under out."""
    validate(record, kit)
    texts = {out / "verilog" / f"{record.name}.v": verilog(record), out / "spice" / f"{record.name}.spice": spice(record)}
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tuple(texts)


def load(path: Path) -> tuple[str, tuple[ClockGenerator, ...]]:
    """The kit and the records of a YAML list, refused whole if any entry is malformed."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(data, dict) or set(data) != {"kit", "records"} or not isinstance(data["records"], list):
        raise ParameterError(f"{path} must hold exactly a kit and a list of records")
    records, names = [], set()
    known = {field.name for field in dataclasses.fields(ClockGenerator)}
    for index, entry in enumerate(data["records"], start=1):
        if not isinstance(entry, dict) or "name" not in entry:
            raise ParameterError(f"{path}: record {index} must be a mapping with a name")
        unknown = sorted(set(entry) - known)
        if unknown:
            raise ParameterError(f"{path}: record {entry['name']!r} has unknown fields {', '.join(map(str, unknown))}")
        if entry["name"] in names:
            raise ParameterError(f"{path}: the cell name {entry['name']!r} is used twice")
        names.add(entry["name"])
        records.append(ClockGenerator(**entry))
    if not records:
        raise ParameterError(f"{path} lists no record")
    return str(data["kit"]), tuple(records)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.blocks.clock_generator")
    parser.add_argument("records", type=Path, help="YAML file with the kit and the records")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--layout", action="store_true", help="also place and route each record with OpenROAD")
    arguments = parser.parse_args(argv)
    try:
        kit, records = load(arguments.records)
        for record in records:
            validate(record, kit)
        for record in records:
            for path in write(record, arguments.out, kit):
                print(f"clock generator: {path}")
    except (KitError, ParameterError) as error:
        print(f"clock generator: {error}", file=sys.stderr)
        return 2
    if not arguments.layout:
        return 0

    # Place and route every record
    openroad = shutil.which("openroad")
    if openroad is None:
        print("clock generator: openroad is not on PATH, so no layout can be made; none was written", file=sys.stderr)
        return 2
    for record in records:
        try:
            stdcell_layout.build(arguments.out / "verilog" / f"{record.name}.v", record.name, arguments.out,
                                 stdcell_layout.Settings(utilization=record.utilization), openroad)
        except (OSError, KitError, ParameterError) as error:
            print(f"clock generator: {record.name}: {error}", file=sys.stderr)
            return 2
        except stdcell_layout.FlowError as error:
            print(f"clock generator: {record.name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
