"""Standard-cell blocks placed and routed with OpenROAD."""

from __future__ import annotations

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from ..errors import KitError, ParameterError
from ..kits import Kit, get_kit, kit_root
from ..layout.lef import LEF_NAMES

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
FLOW = Path(__file__).with_name("stdcell_flow.tcl")
TAP = f"{LIBRARY}__tapvpwrvgnd_1"
FILLERS = tuple(f"{LIBRARY}__fill_{width}" for width in (1, 2, 4, 8))
SUPPLIES = ("VDD", "VSS")
FLOW_MINUTES = 30
VIA_PREFIX = "VIA_"
PROGRAM = "stdcell layout"
ROW_HEIGHT = 2.72


class FlowError(RuntimeError):
    """A place-and-route run that failed, or left views that cannot be used."""


@dataclasses.dataclass(frozen=True)
class Settings:
    utilization: float = 0.35
    aspect: float = 1.0
    core_space: float = 2.0
    seed: int = 42
    threads: int = 2
    strap_pitch: float = 27.14
    strap_width: float = 1.6

    def validate(self) -> None:
        if not 0.05 <= self.utilization <= 0.8:
            raise ParameterError(f"utilization {self.utilization:g} lies outside 0.05 to 0.8")
        if not 0.2 <= self.aspect <= 5.0:
            raise ParameterError(f"aspect ratio {self.aspect:g} lies outside 0.2 to 5")
        if self.core_space < 1.0:
            raise ParameterError(f"a core space of {self.core_space:g} um leaves no room for the edge pins")
        if self.threads < 1:
            raise ParameterError("the flow needs at least one thread")
        if self.strap_width <= 0 or self.strap_pitch <= 2 * self.strap_width:
            raise ParameterError(f"met4 straps {self.strap_width:g} um wide cannot pair at a {self.strap_pitch:g} um pitch")


@dataclasses.dataclass(frozen=True)
class Library:
    tech_lef: Path
    cell_lef: Path
    liberty: Path
    gds: Path


def library() -> Library:
    """The kit's files of the cell library, which must all be installed."""
    root = kit_root(KIT) / "libs.ref" / LIBRARY
    files = Library(root / "techlef" / f"{LIBRARY}__nom.tlef", root / "lef" / f"{LIBRARY}.lef",
                    root / "lib" / f"{LIBRARY}__tt_025C_1v80.lib", root / "gds" / f"{LIBRARY}.gds")
    missing = [str(path) for path in dataclasses.astuple(files) if not path.is_file()]
    if missing:
        raise KitError(f"the kit's {LIBRARY} files are missing: {', '.join(missing)}")
    return files


# Netlist reading

@dataclasses.dataclass(frozen=True)
class Netlist:
    top: str
    ports: tuple[str, ...]
    instances: dict[str, str]


def read_verilog(text: str, top: str) -> Netlist:
    """Ports and instances of the top module of a structural netlist of kit cells."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    modules = {match.group(1): match for match in re.finditer(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                                                                text, flags=re.DOTALL)}
    if top not in modules:
        raise ParameterError(f"the netlist has no module {top}")
    match = modules[top]
    ports = tuple(word.strip() for word in match.group(2).split(",") if word.strip())
    instances: dict[str, str] = {}
    for statement in match.group(3).split(";"):
        words = statement.split()
        if not words or words[0] in ("input", "output", "inout", "wire", "assign"):
            continue
        if not words[0].startswith(f"{LIBRARY}__") or len(words) < 2:
            raise ParameterError(f"{top} may hold only {LIBRARY} cells, not: {' '.join(words)[:80]}")
        name = words[1].split("(")[0]
        if name in instances:
            raise ParameterError(f"{top} has two instances named {name}")
        instances[name] = words[0]
    if not instances:
        raise ParameterError(f"{top} holds no cells")
    return Netlist(top, ports, instances)


@dataclasses.dataclass(frozen=True)
class Routed:
    design: str
    units: int
    die: tuple[float, float, float, float]
    core: tuple[float, float, float, float]
    components: dict[str, str]
    pins: dict[str, str]


def _tokens(text: str) -> list[str]:
    text = re.sub(r"#[^\n]*", " ", text)
    return re.findall(r'"[^"]*"|[()]|;|[^\s();]+', text)


def _statements(tokens: list[str]) -> list[list[str]]:
    """Statements of a DEF, with each END and the word after it as one of its own."""
    found, current, index = [], [], 0
    while index < len(tokens):
        token = tokens[index]
        if token == "END" and not current:
            found.append(tokens[index:index + 2])
            index += 2
            continue
        if token == ";":
            found.append(current)
            current = []
        else:
            current.append(token)
        index += 1
    if current:
        raise FlowError(f"the DEF ends inside a statement: {' '.join(current[:8])}")
    return found


def _number(word: str, where: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise FlowError(f"the DEF gives {word!r} where {where} needs a number") from None


def _points(words: list[str], where: str) -> list[tuple[float, float]]:
    points, index = [], 0
    while index < len(words):
        if words[index] != "(":
            index += 1
            continue
        if index + 3 >= len(words) or words[index + 3] != ")":
            raise FlowError(f"the DEF has a broken point in {where}")
        points.append((_number(words[index + 1], where), _number(words[index + 2], where)))
        index += 4
    return points


def read_def(text: str) -> Routed:
    """Design name, die, rows, components and pins of a routed DEF, refused where anything is missing."""
    design, units, die = None, None, None
    rows: list[tuple[float, float]] = []
    entries: dict[str, dict[str, str]] = {}
    declared: dict[str, int] = {}
    section, ended = None, False
    for words in _statements(_tokens(text)):
        if not words:
            continue
        keyword = words[0]
        if keyword == "END":
            if words[1:] == ["DESIGN"]:
                ended = True
            elif section is not None and words[1:] != [section]:
                raise FlowError(f"the DEF's {section} section ends with END {' '.join(words[1:])}")
            section = None
        elif section is not None:
            if keyword != "-" or len(words) < 3:
                raise FlowError(f"the DEF has a broken {section} entry: {' '.join(words[:8])}")
            if not {"PLACED", "FIXED"} & set(words):
                raise FlowError(f"{section.lower()} entry {words[1]} of the DEF is not placed")
            if section == "COMPONENTS":
                entries[section][words[1]] = words[2]
            else:
                layers = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "LAYER"]
                if not layers:
                    raise FlowError(f"pin {words[1]} of the DEF has no shape")
                entries[section][words[1]] = layers[0]
        elif keyword in ("COMPONENTS", "PINS") and len(words) == 2:
            section = keyword
            declared[keyword] = int(_number(words[1], keyword))
            entries[keyword] = {}
        elif keyword == "DESIGN" and len(words) == 2:
            design = words[1]
        elif keyword == "UNITS" and words[1:3] == ["DISTANCE", "MICRONS"] and len(words) == 4:
            units = int(_number(words[3], "UNITS"))
        elif keyword == "DIEAREA":
            points = _points(words, "DIEAREA")
            if len(points) < 2:
                raise FlowError("the DEF's DIEAREA has fewer than two points")
            die = (min(x for x, _ in points), min(y for _, y in points), max(x for x, _ in points),
                   max(y for _, y in points))
        elif keyword == "ROW":
            if len(words) < 13 or words[6] != "DO" or words[10] != "STEP":
                raise FlowError(f"the DEF has a broken row: {' '.join(words)}")
            x, y = _number(words[3], "ROW"), _number(words[4], "ROW")
            rows += [(x, y), (x + _number(words[7], "ROW") * _number(words[11], "ROW"), y)]

    if design is None or not units or die is None:
        raise FlowError("the DEF lacks its DESIGN, UNITS or DIEAREA")
    if not ended or section is not None:
        raise FlowError(f"the DEF of {design} is cut off before END DESIGN")
    for keyword in ("COMPONENTS", "PINS"):
        if keyword not in declared:
            raise FlowError(f"the DEF of {design} has no {keyword} section")
        if declared[keyword] != len(entries[keyword]):
            raise FlowError(f"the DEF of {design} declares {declared[keyword]} {keyword} and holds "
                            f"{len(entries[keyword])}")
    if not rows:
        raise FlowError(f"the DEF of {design} has no rows")
    core = (min(x for x, _ in rows) / units, min(y for _, y in rows) / units, max(x for x, _ in rows) / units,
            max(y for _, y in rows) / units + ROW_HEIGHT)
    return Routed(design, units, tuple(value / units for value in die), core, entries["COMPONENTS"], entries["PINS"])


def check_netlist(netlist: Netlist, routed: Routed) -> None:
    """Refuse a routed design whose cells differ from the netlist's, taps and fillers aside."""
    if routed.design != netlist.top:
        raise FlowError(f"the DEF holds {routed.design}, not {netlist.top}")
    placed = {name: master for name, master in routed.components.items() if master != TAP and master not in FILLERS}
    changed = sorted(name for name in set(placed) | set(netlist.instances) if placed.get(name) != netlist.instances.get(name))
    if changed:
        shown = "; ".join(f"{name} is {netlist.instances.get(name, 'absent')} in the netlist and "
                          f"{placed.get(name, 'absent')} in the DEF" for name in changed[:4])
        raise FlowError(f"the routed {netlist.top} differs from its netlist in {len(changed)} of its instances: {shown}")
    missing = sorted((set(netlist.ports) | set(SUPPLIES)) - set(routed.pins))
    if missing:
        raise FlowError(f"the DEF of {netlist.top} has no pin for {', '.join(missing)}")


# Place and route

def _tcl_word(value: object) -> str:
    text = str(value)
    if re.search(r"[{}\\\s]", text):
        raise ParameterError(f"{text!r} cannot be passed to the flow's Tcl")
    return "{" + text + "}"


def settings_text(top: str, verilog: Path, results: Path, settings: Settings, files: Library) -> str:
    values = {
        "top": top, "verilog": verilog.resolve(), "results": results.resolve(),
        "tech_lef": files.tech_lef, "cell_lef": files.cell_lef, "liberty": files.liberty,
        "utilization": settings.utilization, "aspect": settings.aspect, "core_space": settings.core_space,
        "seed": settings.seed, "threads": settings.threads,
        "strap_pitch": settings.strap_pitch, "strap_width": settings.strap_width,
    }
    lines = [f"# {top}: settings of the standard-cell flow"]
    lines += [f"set {name} {_tcl_word(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_openroad(openroad: str, script: Path, run: Path, settings_file: Path, variable: str, minutes: float,
                 what: str, log: Path, options: tuple[str, ...] = ()) -> None:
    """Run one Tcl script in openroad in run, with its settings file named by an environment variable and its output
    in log; a time-out or a non-zero exit raises."""
    environment = dict(os.environ, **{variable: str(settings_file.resolve())})
    command = [openroad, "-exit", "-no_init", *options, str(script.resolve())]
    (run / "command.txt").write_text(" ".join(command) + "\n")
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=run, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"openroad ran out of its {minutes:g} minutes on {what}; see {log}") from None
    if result.returncode != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "ERROR" in line or "Error" in line]
        reason = errors[-1].strip() if errors else f"exit {result.returncode}"
        raise FlowError(f"openroad failed on {what}: {reason}; see {log}")


def run_flow(openroad: str, verilog: Path, top: str, run: Path, settings: Settings, files: Library) -> Path:
    """Run the Tcl flow in its own folder and return the folder of its results."""
    results = run / "results"
    shutil.rmtree(results, ignore_errors=True)
    run.mkdir(parents=True, exist_ok=True)
    settings_file = run / "settings.tcl"
    settings_file.write_text(settings_text(top, verilog, results, settings, files))
    log = run / "flow.log"
    run_openroad(openroad, FLOW, run, settings_file, "STDCELL_SETTINGS", FLOW_MINUTES, top, log)
    for name in (f"{top}.def", f"{top}.lef", f"{top}.v"):
        if not (results / name).is_file():
            raise FlowError(f"openroad wrote no {name}; see {log}")
    return results


# Stream merge

def _reader_options(kit: Kit, files: Library) -> db.LoadLayoutOptions:
    lines = []
    for metal in kit.metals:
        layer = kit.layer(metal)
        name = LEF_NAMES[metal]
        lines += [f"{name}.drawing : {layer.number}/{layer.drawing}", f"{name}.pin : {layer.number}/{layer.pin}",
                  f"{name}.label : {layer.number}/{layer.label}"]
    for cut in kit.cuts:
        layer = kit.layer(cut)
        lines.append(f"{cut}.drawing : {layer.number}/{layer.drawing}")
    boundary = kit.layer("boundary")
    lines.append(f"OUTLINE : {boundary.number}/{boundary.drawing}")
    config = db.LEFDEFReaderConfiguration()
    config.layer_map = db.LayerMap.from_string("\n".join(lines))
    config.create_other_layers = False
    config.lef_files = [str(files.tech_lef), str(files.cell_lef)]
    config.read_lef_with_def = False
    for option in ("produce_blockages", "produce_fills", "produce_lef_labels", "produce_lef_pins",
                   "produce_obstructions", "produce_placement_blockages", "produce_regions"):
        setattr(config, option, False)
    for option in ("produce_routing", "produce_special_routing", "produce_via_geometry", "produce_pins", "produce_labels",
                   "produce_cell_outlines"):
        setattr(config, option, True)
    config.cell_outline_layer = "OUTLINE"
    config.routing_suffix = config.special_routing_suffix = config.via_geometry_suffix = ".drawing"
    config.pins_suffix = ".pin"
    config.labels_suffix = ".label"
    config.via_cellname_prefix = VIA_PREFIX
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def merge(def_path: Path, routed: Routed, ports: tuple[str, ...], kit: Kit, files: Library) -> db.Layout:
    """One layout of the routed design with the kit's cell drawings, its ports named and the die as its boundary."""
    top = routed.design
    source = db.Layout()
    try:
        source.read(str(def_path), _reader_options(kit, files))
    except RuntimeError as error:
        raise FlowError(f"KLayout cannot read {def_path}: {error}") from None
    if not source.has_cell(top):
        raise FlowError(f"{def_path} gives KLayout no cell {top}")

    # Replace the LEF abstracts of the cells by the kit's drawings
    top_index = source.cell(top).cell_index()
    for cell in source.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith(VIA_PREFIX):
            cell.clear()
    source.read(str(files.gds))
    layout = db.Layout()
    layout.dbu = source.dbu
    layout.create_cell(top).copy_tree(source.cell(top))
    cell = layout.cell(top)
    blank = sorted(child.name for child in layout.each_cell() if child.name != top and child.is_empty())
    if blank:
        raise FlowError(f"the kit's GDS has no drawing of {', '.join(blank)}")
    masters = {child.name for child in layout.each_cell()}
    unknown = sorted(set(routed.components.values()) - masters)
    if unknown:
        raise FlowError(f"the merged layout lacks {', '.join(unknown)}")

    # Draw every pin shape as metal too, because the DEF reader puts it on the pin purpose alone
    labelled: dict[str, str] = {}
    for metal in kit.metals:
        layer = kit.layer(metal)
        pin = layout.layer(layer.number, layer.pin)
        drawing = layout.layer(layer.number, layer.drawing)
        cell.shapes(drawing).insert(db.Region(cell.shapes(pin)))
        for shape in cell.shapes(layout.layer(layer.number, layer.label)).each():
            if shape.is_text():
                labelled.setdefault(shape.text_string, metal)
    unlabelled = sorted((set(ports) | set(SUPPLIES)) - set(labelled))
    if unlabelled:
        raise FlowError(f"the layout of {top} has no label for {', '.join(unlabelled)}")

    return layout


def write_gds(layout: db.Layout, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def check_lef(text: str, top: str, ports: tuple[str, ...]) -> None:
    if not re.search(rf"^MACRO {re.escape(top)}\s*$", text, flags=re.MULTILINE):
        raise FlowError(f"the flow's LEF has no macro {top}")
    pins = set(re.findall(r"^\s*PIN (\S+)", text, flags=re.MULTILINE))
    missing = sorted((set(ports) | set(SUPPLIES)) - pins)
    if missing:
        raise FlowError(f"the flow's LEF of {top} has no pin {', '.join(missing)}")


# Command

def build(verilog: Path, top: str, out: Path, settings: Settings, openroad: str) -> tuple[Path, Path]:
    settings.validate()
    kit = get_kit(KIT)
    files = library()
    netlist = read_verilog(verilog.read_text(), top)
    gds = out / "gds" / f"{top}.gds"
    lef = out / "lef" / f"{top}.lef"

    # Remove the last views first, so that a failed run leaves none behind
    for path in (gds, lef):
        path.unlink(missing_ok=True)

    run = out / "stdcell" / top
    print(f"{PROGRAM}: placing and routing {top} ({len(netlist.instances)} cells) in {run}")
    start = time.monotonic()
    results = run_flow(openroad, verilog, top, run, settings, files)
    print(f"{PROGRAM}: openroad took {time.monotonic() - start:.1f} s")

    def_path = results / f"{top}.def"
    routed = read_def(def_path.read_text())
    check_netlist(netlist, routed)
    lef_text = (results / f"{top}.lef").read_text()
    check_lef(lef_text, top, netlist.ports)
    layout = merge(def_path, routed, netlist.ports, kit, files)

    write_gds(layout, gds)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(lef_text)

    taps = sum(master == TAP for master in routed.components.values())
    fillers = sum(master in FILLERS for master in routed.components.values())
    x0, y0, x1, y1 = routed.die
    c0, c1, c2, c3 = routed.core
    print(f"{PROGRAM}: {top} die {x1 - x0:.3f} x {y1 - y0:.3f} um ({(x1 - x0) * (y1 - y0):.1f} um2), "
          f"core {c2 - c0:.3f} x {c3 - c1:.3f} um ({(c2 - c0) * (c3 - c1):.1f} um2), "
          f"{len(netlist.instances)} cells, {taps} taps, {fillers} fillers")
    return gds, lef


def main(argv: list[str] | None = None) -> int:
    defaults = Settings()
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.blocks.stdcell_layout")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--utilization", type=float, default=defaults.utilization)
    parser.add_argument("--aspect", type=float, default=defaults.aspect)
    parser.add_argument("--core-space", type=float, default=defaults.core_space)
    parser.add_argument("--seed", type=int, default=defaults.seed)
    parser.add_argument("--threads", type=int, default=defaults.threads)
    arguments = parser.parse_args(argv)

    openroad = shutil.which("openroad")
    if openroad is None:
        print(f"{PROGRAM}: openroad is not on PATH, so {arguments.top} cannot be placed and routed; no layout was written",
              file=sys.stderr)
        return 2
    settings = Settings(arguments.utilization, arguments.aspect, arguments.core_space, arguments.seed, arguments.threads)
    try:
        gds, lef = build(arguments.verilog, arguments.top, arguments.out, settings, openroad)
    except (OSError, KitError, ParameterError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2
    except FlowError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"{PROGRAM}: {gds} and {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
