"""CPU time of every bench run"""

import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench_runs import ROOT, BenchError, run_script, source_state, write_report

CONFIG = "signoff/modulator_sky130.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "doc" / "results" / "bench_cpu.md"
RUNS = ROOT / "build" / "studies" / "bench_cpu"
JOBS = 4
TIMES = re.compile(r"^cpu (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$", re.M)


def used_benches(config: dict) -> list[str]:
    """Benches that some row of the configuration reads, in the order of the file."""
    figures = {row["figure"].split(".")[0] for row in config.get("spec", [])}
    return [bench["name"] for bench in config.get("bench", []) if bench["name"] in figures]


def read_times(text: str, what: str) -> tuple[float, float]:
    """CPU seconds (user plus system) and wall seconds from the last line that /usr/bin/time wrote."""
    found = TIMES.findall(text)
    if not found:
        raise BenchError(f"{what}: no time line in its output")
    user, system, wall = map(float, found[-1])
    return user + system, wall


def time_run(tree: Path, bench: str, corner: str, out: Path) -> tuple[float, float]:
    """Run one bench at one corner through signoff sim and return its CPU and wall seconds."""
    command = ["/usr/bin/time", "-f", "cpu %U %S %e", "signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out)]
    print(f"running {' '.join(command[3:])} in {tree}", flush=True)
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True, check=False)
    failed = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:") and "error" in line.lower()]
    if done.returncode not in (0, 1) or failed or "Not a sign-off." not in done.stdout:
        raise BenchError(f"{bench} at {corner} in {tree} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    cpu, wall = read_times(done.stderr, f"{bench} at {corner}")
    print(f"{bench} at {corner}: {cpu:.0f} CPU seconds, {wall:.0f} s", flush=True)
    return cpu, wall


def measure(tree: Path, label: str, jobs: int) -> dict[tuple[str, str], tuple[float, float]]:
    config = tomllib.loads((tree / CONFIG).read_text())
    runs = [(bench, corner) for bench in used_benches(config) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(time_run, tree, *run, RUNS / label / f"{run[0]}_{run[1]}") for run in runs}
        return {run: future.result() for run, future in futures.items()}


def table(before: dict, after: dict) -> list[str]:
    lines = ["| bench | corner | before (CPU s) | after (CPU s) |", "|---|---|---|---|"]
    benches = list(dict.fromkeys([bench for bench, _ in before] + [bench for bench, _ in after]))
    for bench in benches:
        for corner in CORNERS:
            cells = [f"{runs[bench, corner][0]:.0f}" if (bench, corner) in runs else "not run" for runs in (before, after)]
            lines.append(f"| {bench} | {corner} | {cells[0]} | {cells[1]} |")
    totals = [sum(cpu for cpu, _ in runs.values()) for runs in (before, after)]
    lines.append(f"| all | | {totals[0]:.0f} | {totals[1]:.0f} |")
    return lines


def save(label: str, tree: Path, runs: dict, jobs: int) -> None:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True,
                            check=True).stdout.strip()
    state = source_state() if tree == ROOT else commit
    data = {"tree": state, "jobs": jobs,
            "runs": [[bench, corner, cpu, wall] for (bench, corner), (cpu, wall) in runs.items()]}
    (RUNS / f"{label}.json").write_text(json.dumps(data, indent=1))


def load(label: str) -> tuple[str, int, dict]:
    path = RUNS / f"{label}.json"
    try:
        data = json.loads(path.read_text())
        return data["tree"], data["jobs"], {(bench, corner): (cpu, wall) for bench, corner, cpu, wall in data["runs"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no {label} sweep in {path}: {error}") from None


def main() -> int:
    parser = argparse.ArgumentParser(description="CPU time of every bench run of the modulator configuration")
    parser.add_argument("--before", type=Path, help="time the work tree of an earlier commit, its views built")
    parser.add_argument("--after", action="store_true", help="time this work tree")
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args()

    # Time the trees asked for, then report once both sweeps exist
    RUNS.mkdir(parents=True, exist_ok=True)
    for label, tree in (("before", arguments.before), ("after", ROOT if arguments.after else None)):
        if tree is not None:
            started = time.monotonic()
            save(label, tree.resolve(), measure(tree.resolve(), label, arguments.jobs), arguments.jobs)
            print(f"{label}: swept in {time.monotonic() - started:.0f} s", flush=True)
    (earlier, before_jobs, before), (later, after_jobs, after) = load("before"), load("after")
    lines = [f"Made by `python studies/bench_cpu.py` (before: {earlier}; after: {later}).", "",
             "# CPU time of the bench runs", "",
             f"Each bench that a row of {CONFIG} reads was run alone at each corner with `signoff sim {CONFIG} BENCH "
             "--corner CORNER -j 1`, under `/usr/bin/time`, which counts the user and system time of signoff and of "
             f"every ngspice run below it. Up to {before_jobs} (before) and {after_jobs} (after) of these runs shared the "
             "machine at a time, beside other work, so "
             "a run alone takes somewhat less. The views of each tree were built by its own `make views`. Both trees "
             "run the threshold command with its default jobs, and the later one searches after +-1 mV only "
             "(`histories = \"near\"`).", "",
             *table(before, after), ""]
    write_report(OUT, lines)
    return 0


if __name__ == "__main__":
    run_script(main)
