"""Batch ngspice runs and their logs."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
from collections.abc import Collection, Iterable
from pathlib import Path

import numpy

NGSPICE_MINUTES = 10

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa]?)[a-z]*")
NGSPICE_ERROR = re.compile(
    r"^[^\S\n]*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|no such (device|vector)|"
    r"unknown subckt|could not find|unable to open|too (few|many) parameters|^[^\S\n]*meas\b.*\bfailed!",
    re.IGNORECASE | re.MULTILINE,
)
FAILED_MEASURE = re.compile(r"\bmeas(?:ure)?\s+(?:(?:tran|ac|dc|op|noise)\s+)?(\w+)", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)[^\S\n]*$", re.MULTILINE)


class SimulationError(ValueError):
    """An ngspice run or log that gives no trustworthy value."""


# Inputs of a testbench command that signoff runs, each with its environment variable
SIGNOFF_INPUTS = {
    "netlist": ("SIGNOFF_NETLIST", "netlist with the cells"),
    "header": ("SIGNOFF_HEADER", "model lines of the corner, setting vdd"),
    "folder": ("SIGNOFF_DIR", "run folder"),
    "corner": ("SIGNOFF_CORNER", "corner name"),
    "vdd": ("SIGNOFF_VDD", "supply in V"),
}


def add_signoff_arguments(parser: argparse.ArgumentParser, names: Iterable[str]) -> None:
    """An option for each named input, defaulting to signoff's environment."""
    for name in names:
        variable, meaning = SIGNOFF_INPUTS[name]
        parser.add_argument(f"--{name}", help=f"{meaning} (default ${variable})")


def signoff_inputs(parser: argparse.ArgumentParser, arguments: argparse.Namespace, names: Iterable[str]) -> dict[str, str]:
    """Each named input from its option or signoff's environment; a missing one, or a netlist or header that is no
    file, stops the command through the parser."""
    given = {}
    for name in names:
        variable = SIGNOFF_INPUTS[name][0]
        value = getattr(arguments, name)
        if value is None:
            value = os.environ.get(variable)
        if value in (None, ""):
            parser.error(f"no {name}: pass --{name} or set ${variable}")
        given[name] = str(value)
    for name in ("netlist", "header"):
        if name in given and not Path(given[name]).is_file():
            parser.error(f"{name} {given[name]} does not exist")
    return given


def spice_number(word: str) -> float | None:
    match = NUMBER.fullmatch(word.lower())
    if not match:
        return None
    return float(match[1]) * SCALES[match[2]]


def run(deck: Path, log: Path, label: str, may_fail: Collection[str] = (), minutes: float = NGSPICE_MINUTES) -> str:
    """Run ngspice in batch mode on one thread in the deck's folder, keep its output as the log and refuse any error."""
    deck, log = Path(deck), Path(log)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {label} ran longer than {minutes:g} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)

    if done.returncode != 0:
        raise SimulationError(f"ngspice on {label} exited with {done.returncode} (log {log})")
    check(output, label, log, may_fail)
    return output


def check(output: str, label: str, log: Path, may_fail: Collection[str] = ()) -> None:
    """Raise on the first error line, except a failed measure that the caller expects and reports itself."""
    excused = {name.lower() for name in may_fail}
    for failed in NGSPICE_ERROR.finditer(output):
        line = output[output.rfind("\n", 0, failed.start()) + 1 :].split("\n", 1)[0].strip()
        measure = FAILED_MEASURE.search(line)
        if measure and measure[1].lower() in excused:
            continue
        raise SimulationError(f"ngspice on {label} reported '{line[:120]}' (log {log})")


def values(output: str, names: Iterable[str], label: str, log: Path, may_fail: Collection[str] = ()) -> dict[str, float]:
    """The printed value of each name. A name in may_fail may be absent, every other one must appear once as a finite number."""
    printed: dict[str, list[str]] = {}
    for name, word in VALUE_LINE.findall(output):
        printed.setdefault(name.lower(), []).append(word)

    found = {}
    for name in names:
        words = printed.get(name.lower(), [])
        if not words and name in may_fail:
            continue
        if len(words) != 1:
            raise SimulationError(f"ngspice on {label} printed {name} {len(words)} times, not once (log {log})")
        value = spice_number(words[0])
        if value is None or not math.isfinite(value):
            raise SimulationError(f"ngspice on {label} printed {name} as '{words[0][:40]}', not a number (log {log})")
        found[name] = value
    return found


def read_log(log: Path, names: Iterable[str], label: str, may_fail: Collection[str] = ()) -> dict[str, float]:
    """The values of names in a kept log, after the same error check as the run."""
    log = Path(log)
    try:
        output = log.read_text()
    except FileNotFoundError:
        raise SimulationError(f"ngspice log {log} of {label} does not exist") from None
    check(output, label, log, may_fail)
    return values(output, names, label, log, may_fail)


def read_table(path: Path, what: str = "waveforms", width: int | None = None, least_rows: int = 100,
               skip: int = 0) -> numpy.ndarray:
    """Values of a wrdata table with time in its first column, refused unless whole, finite and advancing in time."""
    try:
        table = numpy.loadtxt(path, skiprows=skip, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{what} {path} cannot be read: {error}") from None
    if (width is not None and table.shape[1] != width) or table.shape[0] < least_rows:
        raise SimulationError(f"{what} {path} hold {table.shape[1]} columns and {table.shape[0]} rows, "
                              f"not {width if width is not None else 'any number of'} columns and at least "
                              f"{least_rows} rows")
    if not numpy.isfinite(table).all():
        raise SimulationError(f"{what} {path} hold a value that is not a number")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{what} {path} do not advance in time")
    return table


def read_named_table(path: Path, what: str = "waveforms", least_rows: int = 100) -> tuple[list[str], numpy.ndarray]:
    """Column names and values of a wrdata table whose first line names the columns, the first of them time."""
    try:
        with open(path) as file:
            names = file.readline().split()
    except OSError as error:
        raise SimulationError(f"{what} {path} cannot be read: {error}") from None
    if names[:1] != ["time"]:
        raise SimulationError(f"{what} {path} have no time column first")
    return names, read_table(path, what, len(names), least_rows, skip=1)
