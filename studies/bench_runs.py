"""Bench runs through signoff sim"""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives_sky130.toml"
RUNS = ROOT / "build" / "studies"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error\b|fatal\b)", re.IGNORECASE)
SUMMARY_FIGURE = re.compile(r"^\w+=(?!none$)[^,]+$")


class BenchError(RuntimeError):
    pass


def command_line(bench: str, corner: str, vdd: float) -> str:
    return f"signoff sim {CONFIG} {bench} --corner {corner} --at vdd={vdd:g}"


def source_state() -> str:
    """Commit of the working tree, marked when it holds local changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return f"{commit} with local changes" if git("status", "--porcelain") else commit


def parse_figures(text: str) -> dict[str, float]:
    """Every 'name = number' line; a value that is not a number is kept as nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            figures[match[1].lower()] = math.nan
    return figures


def run_folder(bench: str, corner: str, vdd: float) -> Path:
    """Folder of the one deck run that run_bench made at this corner and supply."""
    out = RUNS / bench / f"{corner}_vdd{vdd:g}"
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise BenchError(f"{command_line(bench, corner, vdd)} left {len(logs)} run logs under {out}, not one")
    return logs[0].parent


def run_bench(bench: str, corner: str, vdd: float, names: list[str]) -> dict[str, float]:
    """The named figures of one bench run, or BenchError if any is missing."""
    out = RUNS / bench / f"{corner}_vdd{vdd:g}"
    command = command_line(bench, corner, vdd)
    print(f"running {command}", flush=True)
    done = subprocess.run([*command.split(), "--out", str(out)], cwd=ROOT, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise BenchError(f"{command} exited with {done.returncode}:\n{done.stdout}{done.stderr}")

    # Read the deck's own log, since signoff shortens what it prints
    try:
        return read_log(run_folder(bench, corner, vdd) / "run.log", names)
    except BenchError as error:
        raise BenchError(f"{command}: {error}") from None


def read_log(log: Path, names: list[str]) -> dict[str, float]:
    """The named figures of one run log, or BenchError if ngspice failed or a figure is missing."""
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r} in {log}")
    figures = parse_figures(text)
    missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise BenchError(f"{log} holds no number for {', '.join(missing[:5])} ({len(missing)} of {len(names)} figures)")
    return {name: figures[name] for name in names}


def sim_faults(output: str) -> list[str]:
    """Lines of signoff sim's output that report a failed run, or anything but figures and row verdicts."""
    faults = []
    for line in output.splitlines():
        if not line.strip() or line.startswith(("row ", "Not a sign-off.")):
            continue
        _, colon, summary = line.partition(": ")
        if not colon or not all(SUMMARY_FIGURE.match(word) for word in summary.split(", ")):
            faults.append(line)
    return faults


def run_sim(command: str, out: Path) -> str:
    """Run signoff sim into out and return what it printed. Its rows are judged by the caller, so an unmet row
    is printed and passed over, but a failed run or an unfinished command raises BenchError."""
    print(f"running {command}", flush=True)
    started = time.monotonic()
    done = subprocess.run([*command.split(), "--out", str(out)], cwd=ROOT, capture_output=True, text=True, check=False)
    print(f"finished in {time.monotonic() - started:.0f} s with exit status {done.returncode}", flush=True)
    faults = sim_faults(done.stdout)
    finished = any(line.startswith("Not a sign-off.") for line in done.stdout.splitlines())
    if done.returncode not in (0, 1) or faults or not finished:
        shown = "\n".join(faults) if faults else done.stdout + done.stderr
        raise BenchError(f"{command} exited with {done.returncode}:\n{shown}")
    for line in done.stdout.splitlines():
        if line.startswith("row "):
            print(f"  signoff {line}", flush=True)
    return done.stdout


def write_report(out: Path, lines: list[str]) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)}")


def run_script(main) -> None:
    """Exit with main's status, or 1 with the message of a failed bench run."""
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def signoff_version() -> str:
    return subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True).stdout.strip()
