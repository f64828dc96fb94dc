"""Switch control at the corner crossings"""

import argparse
import resource
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gossamer_charge.measure import clock

from bench_runs import ROOT, RUNS, BenchError, run_script, run_sim, signoff_version, source_state, write_report

COMMAND = "python studies/control_crossings.py"
CONFIG = "signoff/modulator_sky130.toml"
OUT = ROOT / "doc" / "results" / "control_crossings.md"
FOLDER = RUNS / "control_crossings"

# Crossings of the plan that the corners leave out: the name, the corner whose models and passives are taken, and
# what is changed from it
CROSSINGS = (
    ("ss_85c", "ss at 85 C", "ss_cold", "temp=85"),
    ("ff_m40c", "ff at -40 C", "ff_hot", "temp=-40"),
    ("ff_85c_1v62", "ff at 85 C and 1.62 V", "ff_hot", "vdd=1.62"),
    ("ss_m40c_1v62", "ss at -40 C and 1.62 V", "ss_cold", "vdd=1.62"),
)
DECISION_ROW = "comparator_decision"


def rows(config: Path = ROOT / CONFIG) -> dict[str, dict]:
    """The [[spec]] rows of the control testbench and the comparator's decision row, by name."""
    data = tomllib.loads(config.read_text())
    found = {row["name"]: row for row in data.get("spec", []) if row.get("figure", "").startswith("control.")
             or row["name"] == DECISION_ROW}
    if DECISION_ROW not in found or len(found) < 2:
        raise BenchError(f"{config} has no {DECISION_ROW} row or no row of clock_generator")
    return found


def read_values(path: Path, rows_wanted: dict[str, dict]) -> dict[str, float]:
    """Each wanted row's one value in signoff's values table, refused where any is missing, repeated, in another unit
    or not a number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no values table: {error}") from None
    found: dict[str, float] = {}
    for name, row in rows_wanted.items():
        try:
            values = clock.row_values(text, name, row.get("unit", ""), positive=False)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
        if len(values) != 1:
            raise BenchError(f"{path} has {len(values)} values for {name}, not one")
        found[name] = next(iter(values.values()))
    return found


def verdict(row: dict, value: float) -> str:
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def run_crossing(key: str, corner: str, change: str, reuse: bool, reuse_comparator: bool) -> tuple[float, dict[str, float]]:
    """Decision time of the comparator and every control row at one crossing."""
    specification = rows()
    control_rows = {name: row for name, row in specification.items() if name != DECISION_ROW}
    comparator_out, control_out = FOLDER / key / "comparator", FOLDER / key / "control"
    if not (reuse or reuse_comparator):
        run_sim(f"signoff sim {CONFIG} comparator_threshold --corner {corner} --at {change} -j 1", comparator_out)
    decision = read_values(comparator_out / "spec" / "values.csv",
                           {DECISION_ROW: specification[DECISION_ROW]})[DECISION_ROW]
    if not reuse:
        run_sim(f"signoff sim {CONFIG} control --corner {corner} --at {change} -j 1 -D decisions={corner}={decision:g}",
                control_out)
    return decision, read_values(control_out / "spec" / "values.csv", control_rows)


def main() -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--reuse", action="store_true", help="read the last runs' values again, and simulate nothing")
    parser.add_argument("--reuse-comparator", action="store_true",
                        help="read the last comparator runs again, and run only the control testbench")
    arguments = parser.parse_args()
    command = COMMAND + (" --reuse" if arguments.reuse else " --reuse-comparator" if arguments.reuse_comparator else "")

    # Run the four crossings side by side, each comparator run on two cores
    specification = rows()
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(run_crossing, key, corner, change, arguments.reuse, arguments.reuse_comparator)
                   for key, _, corner, change in CROSSINGS}
        results = {key: future.result() for key, future in futures.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Judge every row at every crossing
    misses = []
    for key, label, _, _ in CROSSINGS:
        decision, values = results[key]
        for name, value in values.items():
            if verdict(specification[name], value) == "missed":
                misses.append(f"{name} at {label}: {value:g} {specification[name].get('unit', '')}".strip())
        print(f"{label}: decision {decision:.4f} ns, {sum(verdict(specification[n], v) == 'missed' for n, v in values.items())} "
              "rows missed")

    lines = [f"Made by `{command}` ({source_state()}, {signoff_version()}).", "",
             "# Switch control at the corner crossings", "",
             "The crossings that the three corners leave out are run once per release outside CI. At each one the "
             "comparator's threshold command is run first, and the control testbench then gives Y that crossing's own "
             "decision time, as CI does at the corners. The process, resistors and capacitors of each crossing are "
             "those of the named corner, with the temperature or supply changed by `--at`. With `--reuse-comparator` "
             "the comparator runs of the study's previous run are read again, since only the switch control changed.",
             "",
             "| crossing | commands |", "|---|---|"]
    for key, label, corner, change in CROSSINGS:
        decision, _ = results[key]
        lines.append(f"| {label} | `signoff sim {CONFIG} comparator_threshold --corner {corner} --at {change}`, then "
                     f"`signoff sim {CONFIG} control --corner {corner} --at {change} -D decisions={corner}={decision:g}` |")
    lines += ["", "## Rows", "", "| row | limit | " + " | ".join(label for _, label, _, _ in CROSSINGS) + " |",
              "|---|---|" + "---|" * len(CROSSINGS)]
    decision_cells = [f"{results[key][0]:.4f}" for key, _, _, _ in CROSSINGS]
    lines.append(f"| {DECISION_ROW} (ns) | {limit(specification[DECISION_ROW])} | " + " | ".join(decision_cells) + " |")
    for name, row in specification.items():
        if name == DECISION_ROW:
            continue
        cells = []
        for key, _, _, _ in CROSSINGS:
            value = results[key][1][name]
            mark = "" if verdict(row, value) == "met" else " (missed)"
            cells.append(f"{value:g}{mark}")
        unit = f" ({row['unit']})" if "unit" in row else ""
        lines.append(f"| {name}{unit} | {limit(row)} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["No row is missed at any crossing."]
    if arguments.reuse:
        lines += ["", f"The figures were read again from the runs under {FOLDER.relative_to(ROOT)}, so their CPU time "
                  "is not known here.", ""]
    else:
        lines += ["", f"The runs took {cpu:.0f} CPU-s in all (user plus system of every signoff and ngspice process), "
                  f"and their folders are under {FOLDER.relative_to(ROOT)}.", ""]
    write_report(OUT, lines)
    return 1 if misses else 0


if __name__ == "__main__":
    run_script(main)
