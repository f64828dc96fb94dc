"""Flavour of the share switches"""

import itertools
import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import yaml

from bench_runs import (CONFIG, ROOT, BenchError, command_line, read_log, run_script, signoff_version, source_state,
                        write_report)
from switch_ron import kohm
from switch_sizing import (DEAD_NS, FEEDBACK_MIM_FF, FEEDBACK_WIRING_FF, HOLD_UNITS, PERIOD_NS, TARGET, Switch, forms,
                           resistance, series_ff)

from gossamer_charge.measure import SpectrumError
from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import SAMPLES, amplitude_sweep, signal_bin
from gossamer_charge.modulator.model import simulate
from gossamer_charge.modulator.settling import largest_resistance

COMMAND = "python studies/share_switch_flavour.py"
OUT = ROOT / "doc" / "results" / "share_switch_flavour.md"
LIMITS = ROOT / "spec" / "modulator_sky130.yaml"
LEAKAGE_BENCH = "share_leakage"
RON_BENCH = "share_ron"
LEAKAGE_CORNERS = ("ff_hot", "tt", "ss_cold")
LEAKAGE_VDD = 1.8
RON_RUNS = (("ss_cold", 1.62), ("ss_cold", 1.8))

FLAVOURS = {"std": "tg_std_n100_p100_l15_15_f1", "lvt": "tg_lvt_n100_p100_l15_35_f1"}
PATHS = {
    "std_reduced": "standard gates, standard middle switch",
    "std_bare": "standard gates, no middle switch",
    "lvt_reduced": "lvt gates, lvt middle switch",
    "lvt_mixed": "lvt gates, standard middle switch",
    "lvt_bare": "lvt gates, no middle switch",
}
CHOSEN_PATH = {"std": "std_reduced", "lvt": "lvt_mixed"}
SIDES_MV = (200, 700, 1200)
HOLDS_MV = (600, 700, 800)
HOLD_F = 20.9e-12
PERIOD_S = PERIOD_NS * 1e-9

# Open paths on each hold node at any time, counted high: three of the four first shares on C_H1, and all four
# second shares and the feedback share on C_H2
OPEN_H1, OPEN_H2 = 3, 5

NODES_MV = tuple(range(200, 1201, 25))
SHARE_RANGE_MV = (500, 900)
FULL_RANGE_MV = (200, 1200)
VCM_MV = 700
C_S = 209e-15

# Single-gate figures of the on-resistance study at ss_cold and 1.62 V, in kOhm, as its table prints them
ON_RESISTANCE_PAGE = (("std", 700, 26.3), ("std", 800, 281.0), ("lvt", 700, 5.42), ("lvt", 800, 19.9))
PAGE_AGREEMENT = 0.01
SERIES_AGREEMENT = 0.02
CHARGE_AGREEMENT = 0.01
HAND_PATH, HAND_SIDE_MV, HAND_HOLD_MV = "lvt_mixed", 1200, 700

# The model's C_H1 must stay inside the measured hold levels
HOLD_SWING_LIMIT = 0.1

NOISE = {"thermal_noise": True, "comparator_noise": 90e-6}
LOOP_SEED = 1
BASELINE_COPIES = 4
SENSITIVITY_A = (1e-9, 10e-9, 100e-9)


@dataclass(frozen=True)
class Leak:
    current: float
    charge: float

    @property
    def step(self) -> float:
        return self.charge / HOLD_F

    @property
    def mean(self) -> float:
        return self.charge / PERIOD_S


def case_name(path: str, side_mv: int, hold_mv: int) -> str:
    return f"{path}_{side_mv}_{hold_mv}"


def leakage_names() -> list[str]:
    names = ["hold_capacitance"]
    for path in PATHS:
        for side in SIDES_MV:
            for hold in HOLDS_MV:
                case = case_name(path, side, hold)
                names += [f"leak_current_{case}", f"leak_late_{case}", f"leak_charge_{case}"]
    return names


def ron_name(kind: str, flavour: str, node_mv: int) -> str:
    return f"ron_{kind}_{flavour}_{node_mv}"


def ron_names() -> list[str]:
    return [ron_name(kind, flavour, node) for kind in ("series", "single") for flavour in FLAVOURS for node in NODES_MV]


def number(figures: dict, name: str) -> float:
    """A named figure, which must be a finite number."""
    if name not in figures:
        raise BenchError(f"no figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} is {value!r}, not a number")
    return float(value)


def check_hold(figures: dict) -> None:
    """The testbench's hold capacitor must be the 20.9 pF that the steps are taken on."""
    value = number(figures, "hold_capacitance")
    if abs(value / HOLD_F - 1) > 1e-6:
        raise BenchError(f"the testbench's hold capacitor is {value:.4g} F, not {HOLD_F:.4g} F")


def leak(figures: dict, path: str, side_mv: int, hold_mv: int) -> Leak:
    case = case_name(path, side_mv, hold_mv)
    return Leak(number(figures, f"leak_current_{case}"), number(figures, f"leak_charge_{case}"))


def extreme(values: dict, greatest: bool) -> tuple:
    """Key and value of the greatest or the least value, which must all be numbers."""
    if not values:
        raise BenchError("nothing to take the extreme of")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{key} is {value!r}, not a number")
    key = (max if greatest else min)(values, key=values.get)
    return key, values[key]


def path_extremes(figures: dict, path: str) -> tuple[float, float]:
    """Most positive and most negative mean current into the hold node over every side and hold level."""
    means = {(side, hold): leak(figures, path, side, hold).mean for side in SIDES_MV for hold in HOLDS_MV}
    return extreme(means, True)[1], extreme(means, False)[1]


def largest_magnitude(figures: dict, path: str) -> float:
    """Largest mean current of a path in either direction over every side and hold level."""
    return max(abs(value) for value in path_extremes(figures, path))


def loop_leakage(figures: dict, path: str) -> dict[str, tuple[float, float]]:
    """Worst constant leakage of each hold node for the loop: every open path at its largest current, into the P
    side and out of the N side."""
    worst = largest_magnitude(figures, path)
    return {"leakage_h1": (OPEN_H1 * worst, -OPEN_H1 * worst), "leakage_h2": (OPEN_H2 * worst, -OPEN_H2 * worst)}


def charge_agrees(item: Leak) -> float:
    """Relative difference between the charge over the period and the starting current times the period."""
    expected = item.current * PERIOD_S
    if expected == 0:
        raise BenchError("the starting current is zero, so the charge cannot be checked against it")
    return abs(item.charge / expected - 1)


def within(measured: float, expected: float, tolerance: float) -> bool:
    """Whether a figure lies within a relative tolerance of what it is checked against."""
    for value in (measured, expected):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{value!r} is not a number")
    if expected == 0:
        raise BenchError("nothing to compare against")
    return abs(measured / expected - 1) <= tolerance


def check_swing(swing: float) -> None:
    """The loop's hold node must stay inside the measured hold levels."""
    if not math.isfinite(swing) or swing > HOLD_SWING_LIMIT:
        raise BenchError(f"C_H1 swings {swing * 1e3:.1f} mV from VCM, outside the measured hold levels")


def worst_ron(figures: dict, flavour: str, span: tuple[int, int]) -> tuple[float, int]:
    """Highest series on-resistance in kOhm over a node range, and its node in mV, through switch_sizing."""
    nodes = tuple(node for node in NODES_MV if span[0] <= node <= span[1])
    if not nodes:
        raise BenchError(f"no node between {span[0]} and {span[1]} mV")
    for node in nodes:
        if number(figures, ron_name("series", flavour, node)) <= 0:
            raise BenchError(f"the {flavour} path's on-resistance at {node} mV is not positive")
    values = {node: resistance(figures, Switch("share path", f"series_{flavour}", FLAVOURS[flavour], 1.0, (node,)))
              for node in nodes}
    node, value = extreme(values, True)
    return value, node


def share_events() -> list[tuple[str, float, float, float]]:
    """(event, window in s, C_a, C_b) of the two share events, with the windows of the sizing study."""
    c_h = HOLD_UNITS * C_S
    c_fb = (FEEDBACK_MIM_FF + FEEDBACK_WIRING_FF) * 1e-15
    return [("C_S with C_H1", (PERIOD_NS - DEAD_NS) * 1e-9, C_S, c_h),
            ("C_S with C_H2 and C_FB", (PERIOD_NS / 2 - DEAD_NS) * 1e-9, C_S, c_h + c_fb)]


def share_residuals(kohm: float) -> dict[str, float]:
    """Series-form residual of each share event through a path of this on-resistance."""
    return {name: forms(window, kohm * 1e3, c_a, c_b)[0] for name, window, c_a, c_b in share_events()}


def series_ratio(figures: dict, flavour: str, node_mv: int) -> float:
    series = number(figures, ron_name("series", flavour, node_mv))
    single = number(figures, ron_name("single", flavour, node_mv))
    if single <= 0 or series <= 0:
        raise BenchError(f"on-resistance of the {flavour} gate at {node_mv} mV is not positive")
    return series / single


def limit(limits: dict, name: str) -> float:
    try:
        value = limits["limits"][name]
    except (KeyError, TypeError):
        raise BenchError(f"the specification gives no {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the specification's {name} is {value!r}, not a number")
    return float(value)


def meets(peak: float | None, floor: float) -> bool:
    """A peak SNDR meets its floor; a record that the estimator refused meets nothing."""
    if peak is None:
        return False
    if isinstance(peak, bool) or not isinstance(peak, (int, float)) or not math.isfinite(peak):
        raise BenchError(f"peak SNDR {peak!r} is not a number")
    return peak >= floor


def choose(peaks: dict[str, tuple[float | None, float | None]], peak_limit: float, supply_limit: float) -> str:
    """The flavour whose loop meets both rows, (peak SNDR with leakage at ff_hot, peak SNDR at the stretch supply).
    The standard flavour is kept when both meet them."""
    if not peaks:
        raise BenchError("no flavour to choose from")
    meeting = [flavour for flavour, (leaky, supply) in peaks.items()
               if meets(leaky, peak_limit) and meets(supply, supply_limit)]
    if not meeting:
        raise BenchError("no flavour meets both the peak SNDR with leakage and the SNDR at the stretch supply")
    return "std" if "std" in meeting else meeting[0]


def loop_peak(values: LoopValues) -> float | None:
    """Peak SNDR of one loop over the amplitude sweep, or None when the estimator finds no coherent tone."""
    try:
        return float(amplitude_sweep([values], samples=SAMPLES, seed=LOOP_SEED).peak_db[0])
    except SpectrumError as error:
        print(f"  no coherent tone: {error}", flush=True)
        return None


def decibels(peak: float | None) -> str:
    return "no coherent tone" if peak is None else f"{peak:.1f}"


def hold_swing() -> float:
    """Largest excursion of the P side of C_H1 from VCM in the noisy nominal loop at the top amplitude."""
    run = simulate(LoopValues.nominal(**NOISE), [0.8], SAMPLES, signal_bin(), LOOP_SEED, trace=True)
    return float(abs(run.first_hold).max())


def run_folder(bench: str, corner: str, vdd: float) -> str:
    return f"build/studies/share_switch/{bench}/{corner}_vdd{vdd:g}"


def run_log(out: Path) -> Path:
    logs = sorted((out / "spec").glob("*/*/run.log"))
    if len(logs) != 1:
        raise BenchError(f"{out} holds {len(logs)} run logs, not one")
    return logs[0]


def timed_bench(bench: str, corner: str, vdd: float, names: list[str], cpu: dict) -> dict[str, float]:
    """The named figures of one single-threaded run, with its CPU seconds kept in cpu."""
    out = ROOT / run_folder(bench, corner, vdd)
    command = f"{command_line(bench, corner, vdd)} -j 1"
    print(f"running {command}", flush=True)
    before = os.times()
    done = subprocess.run([*command.split(), "--out", str(out)], cwd=ROOT, capture_output=True, text=True, check=False)
    after = os.times()
    cpu[bench, corner, vdd] = (after.children_user - before.children_user
                               + after.children_system - before.children_system)
    if done.returncode != 0:
        raise BenchError(f"{command} exited with {done.returncode}:\n{done.stdout}{done.stderr}")

    # Read the deck's own log, since signoff shortens what it prints
    try:
        return read_log(run_log(out), names)
    except BenchError as error:
        raise BenchError(f"{command}: {error}") from None


def three(value: float) -> str:
    """Three significant figures without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def femto(value: float) -> str:
    return three(value * 1e15)


def nano_volts(value: float) -> str:
    return three(value * 1e9)


def leakage_lines(leakage: dict) -> list[str]:
    hot = leakage["ff_hot"]
    lines = ["## Off-state leakage", "",
             f"The {LEAKAGE_BENCH} testbench holds each path open onto a 20.9 pF hold capacitor whose far plate is at "
             "VCM, with the C_S side of the path at 0.2, 0.7 or 1.2 V (VREFN, VCM, VREFP) and the hold node preset to "
             "0.6, 0.7 or 0.8 V. The operating point settles every node, including the floating middle node of a path "
             "without its middle switch, and the transient then runs one period (97.66 ns). The charge is the integral "
             "of the current through a 0 V source in front of the hold capacitor, positive into the hold node, and the "
             "step is that charge over 20.9 pF. The steps are a few nV, far below the transient's voltage tolerance "
             "(reltol times the node voltage, 7 uV), so they are not read from the node. gmin is lowered to 1e-15 S "
             "because ngspice puts it across every junction, and its share of each figure is gmin (VDD - 2 V_hold), at most 0.6 fA.", "",
             f"Each corner is one run of `{command_line(LEAKAGE_BENCH, 'CORNER', LEAKAGE_VDD)} -j 1`, and its log is "
             f"kept in {run_folder(LEAKAGE_BENCH, 'CORNER', LEAKAGE_VDD)}/. The paths are:", "",
             "| path | gates and middle switch |", "|---|---|"]
    lines += [f"| {path} | {text} |" for path, text in PATHS.items()]

    # Every level at ff_hot
    lines += ["", "### ff_hot at 1.8 V", "",
              "Mean current in fA over the period, and in parentheses the step on 20.9 pF in nV.", "",
              "| C_S side (V) | hold (V) | " + " | ".join(PATHS) + " |", "|---" * (2 + len(PATHS)) + "|"]
    for side in SIDES_MV:
        for hold in HOLDS_MV:
            cells = []
            for path in PATHS:
                item = leak(hot, path, side, hold)
                cells.append(f"{femto(item.mean)} ({nano_volts(item.step)})")
            lines.append(f"| {side / 1000:g} | {hold / 1000:g} | " + " | ".join(cells) + " |")

    # Extremes at every corner
    extremes = {(corner, path): path_extremes(leakage[corner], path) for corner in LEAKAGE_CORNERS for path in PATHS}
    lines += ["", "### Every corner", "",
              "Most positive and most negative mean current of each path over every level, in fA.", "",
              "| path | " + " | ".join(f"{corner}, most positive | {corner}, most negative" for corner in LEAKAGE_CORNERS)
              + " |", "|---" * (1 + 2 * len(LEAKAGE_CORNERS)) + "|"]
    for path in PATHS:
        cells = [femto(value) for corner in LEAKAGE_CORNERS for value in extremes[corner, path]]
        lines.append(f"| {path} | " + " | ".join(cells) + " |")

    # Reading
    def largest(corner, path):
        return max(abs(value) for value in extremes[corner, path])

    hot_largest = max(largest("ff_hot", path) for path in PATHS)
    std, lvt = largest("ff_hot", CHOSEN_PATH["std"]), largest("ff_hot", CHOSEN_PATH["lvt"])
    spread = {path: max(abs(leak(hot, path, side, hold).mean) for side in SIDES_MV for hold in HOLDS_MV)
              / min(abs(leak(hot, path, side, hold).mean) for side in SIDES_MV for hold in HOLDS_MV)
              for path in ("std_reduced", "lvt_mixed")}
    same_middle = all(abs(leak(hot, "lvt_mixed", side, hold).mean / leak(hot, "lvt_reduced", side, hold).mean - 1) < 0.01
                      for side in SIDES_MV for hold in HOLDS_MV)
    cold_largest = max(largest(corner, path) for corner in LEAKAGE_CORNERS[1:] for path in PATHS)
    lines += ["", f"At ff_hot no path leaks more than {femto(hot_largest)} fA. With the middle switch in place, the "
              "current does not follow the C_S-side level, and over every level it changes by at most "
              f"{max(spread.values()):.2f} times. It is therefore the leakage of the inner gate's own hold-side "
              "junctions, not channel current, since both gates sit near mid-rail with their gates at the rails and "
              "are far below threshold. The lvt path leaks at "
              f"most {femto(lvt)} fA, {lvt / std:.1f} times the standard path's {femto(std)} fA, which moves 20.9 pF "
              f"by {nano_volts(lvt * PERIOD_S / HOLD_F)} nV per period. The middle switch lowers the lvt path's worst "
              f"current {largest('ff_hot', 'lvt_bare') / lvt:.2f} times, from {femto(largest('ff_hot', 'lvt_bare'))} "
              f"fA, but the standard path's only {largest('ff_hot', 'std_bare') / std:.3f} times, because its "
              "channels leak far less than its junctions.",
              "", ("A standard middle switch gives the lvt path the same figures as an lvt one within 1 %, since the "
                   "closed switch only has to hold the middle node at VCM." if same_middle else
                   "A standard middle switch does not give the lvt path the same figures as an lvt one, so the mixed "
                   "path's own figures are the ones used."),
              "", f"At tt and ss_cold no path leaks more than {femto(cold_largest)} fA, and gmin's share of those "
              "figures is not negligible.", ""]
    return lines


def ron_lines(ron: dict, worst: dict, residuals: dict, settling_limit: float) -> list[str]:
    columns = [(run, flavour) for run in RON_RUNS for flavour in FLAVOURS]
    peaks = {node for _, node in worst.values()}
    lines = ["## On-resistance", "",
             f"The {RON_BENCH} testbench closes both gates of a path (EN at VDD, ENB at 0), forces the far end to the "
             "node voltage and the near end 1 mV above it, and prints R_on as 1 mV over the current. It sweeps the node "
             "from 0.2 V to 1.2 V in 25 mV steps, and it measures one gate of each cell alone in the same way. Each "
             f"supply is one run of `signoff sim {CONFIG} {RON_BENCH} --corner ss_cold --at vdd=VDD -j 1`, and its log "
             f"is kept in build/studies/share_switch/{RON_BENCH}/ss_cold_vddVDD/. Series R_on in kOhm, on "
             "0.1 V steps and at each peak:", "",
             "| node (V) | " + " | ".join(f"{flavour}, {corner} {vdd:g} V" for (corner, vdd), flavour in columns) + " |",
             "|---" * (1 + len(columns)) + "|"]
    for node in NODES_MV:
        if node % 100 and node not in peaks:
            continue
        cells = [kohm(number(ron[run], ron_name('series', flavour, node)) / 1e3) for run, flavour in columns]
        lines.append(f"| {node / 1000:.3f} | " + " | ".join(cells) + " |")

    # Residuals
    name, window, c_a, c_b = share_events()[1]
    first, second = (event[0] for event in share_events())
    lines += ["", "## Settling of the share events", "",
              "The worst series R_on from 0.5 V to 0.9 V gives tau = R_on C_series with C_S = 209 fF and 100 units per "
              "hold capacitor, through the sizing study's functions and with its windows "
              f"({PERIOD_NS - DEAD_NS:.1f} ns for {first} and {PERIOD_NS / 2 - DEAD_NS:.1f} ns for {second}). The "
              f"last column is the largest series R_on that reaches the sizing target of {TARGET:g} in the shorter "
              "window.", "",
              "| run | flavour | worst 0.5 V to 0.9 V (kOhm) | node (V) | worst 0.2 V to 1.2 V (kOhm) | node (V) | "
              f"at VCM (kOhm) | C_series (fF) | residual, {first} | residual, {second} | "
              f"largest R for {TARGET:g} (kOhm) |", "|---" * 11 + "|"]
    for run, flavour in columns:
        value, node = worst[run, flavour]
        full, full_node = worst_ron(ron[run], flavour, FULL_RANGE_MV)
        at_vcm = number(ron[run], ron_name("series", flavour, VCM_MV)) / 1e3
        events = residuals[run, flavour]
        lines.append(f"| {run[0]} {run[1]:g} V | {flavour} | {kohm(value)} | {node / 1000:.3f} | {kohm(full)} | "
                     f"{full_node / 1000:.3f} | {kohm(at_vcm)} | {series_ff(c_a, c_b):.4g} | {events[first]:.2g} | "
                     f"{events[second]:.2g} | {kohm(largest_resistance(window, c_a, c_b, TARGET) / 1e3)} |")
    low, high = RON_RUNS
    lvt_low, lvt_high = max(residuals[low, "lvt"].values()), max(residuals[high, "lvt"].values())
    std_low, std_high = max(residuals[low, "std"].values()), max(residuals[high, "std"].values())
    lines += ["", f"At ss_cold and {low[1]:g} V the standard path reaches {kohm(worst[low, 'std'][0])} kOhm at "
              f"{worst[low, 'std'][1] / 1000:.3f} V, where neither of its devices is on, and leaves {std_low:.2g}. "
              f"Even at {high[1]:g} V it leaves {std_high:.2g} with its worst figure at "
              f"{worst[high, 'std'][1] / 1000:.3f} V. "
              f"The lvt path leaves at most {lvt_low:.2g}, which is "
              f"{'above' if lvt_low > settling_limit else 'within'} the specification's {settling_limit:g} for "
              f"settling_error. That row is judged at {high[1]:g} V, where the lvt path leaves {lvt_high:.2g}, and the "
              "share events settle near VCM, where the lvt path is far below its worst figure. Note that the "
              "extracted C_S at ss_cold is about 17 % above 209 fF, which lengthens every tau by the same fraction.", ""]
    return lines


def main() -> int:
    started = os.times()
    limits = yaml.safe_load(LIMITS.read_text())
    peak_limit, supply_limit = limit(limits, "sndr_peak_db"), limit(limits, "sndr_supply_db")
    settling_limit = limit(limits, "settling_error")
    cpu = {}

    # Run the leakage testbench at every corner
    leakage = {}
    for corner in LEAKAGE_CORNERS:
        leakage[corner] = timed_bench(LEAKAGE_BENCH, corner, LEAKAGE_VDD, leakage_names(), cpu)
        check_hold(leakage[corner])
    hot = leakage["ff_hot"]

    # Run the on-resistance testbench at both supplies
    ron = {run: timed_bench(RON_BENCH, *run, ron_names(), cpu) for run in RON_RUNS}
    version = signoff_version()

    # Check the hold levels against the loop's swing
    print("share switch flavour: C_H1 swing of the nominal loop", flush=True)
    swing = hold_swing()
    check_swing(swing)

    # Take the residuals of each flavour at each supply
    worst = {(run, flavour): worst_ron(ron[run], flavour, SHARE_RANGE_MV) for run in RON_RUNS for flavour in FLAVOURS}
    residuals = {key: share_residuals(value) for key, (value, _) in worst.items()}
    first, second = (event[0] for event in share_events())

    # Judge leakage and settling in the loop, one case per sweep so that every case draws the same noise
    cases = {"no leakage": LoopValues.nominal(**NOISE)}
    for path in PATHS:
        cases[f"ff_hot leakage, {path}"] = LoopValues.nominal(**NOISE, **loop_leakage(hot, path))
    for current in SENSITIVITY_A:
        pair = (current, -current)
        cases[f"{current * 1e9:g} nA on each hold node"] = LoopValues.nominal(**NOISE, leakage_h1=pair, leakage_h2=pair)
    for run in RON_RUNS:
        for flavour in FLAVOURS:
            events = residuals[run, flavour]
            cases[f"{run[0]} {run[1]:g} V residuals, {flavour}"] = LoopValues.nominal(
                **NOISE, residual_h1=events[first], residual_h2=events[second])
    peaks = {}
    for name, values in cases.items():
        print(f"share switch flavour: loop with {name}", flush=True)
        peaks[name] = loop_peak(values)

    # Show the spread of identical loops that draw different noise
    print(f"share switch flavour: {BASELINE_COPIES} loops without leakage", flush=True)
    baseline = [float(value) for value in amplitude_sweep([cases["no leakage"]] * BASELINE_COPIES, samples=SAMPLES,
                                                          seed=LOOP_SEED).peak_db]

    # Choose the flavour
    supply_run = RON_RUNS[0]
    outcome = {flavour: (peaks[f"ff_hot leakage, {CHOSEN_PATH[flavour]}"],
                         peaks[f"{supply_run[0]} {supply_run[1]:g} V residuals, {flavour}"]) for flavour in FLAVOURS}
    chosen = choose(outcome, peak_limit, supply_limit)

    # Check figures by hand
    hand = leak(hot, HAND_PATH, HAND_SIDE_MV, HAND_HOLD_MV)
    hand_step = hand.current * PERIOD_S / HOLD_F
    charge_difference = charge_agrees(hand)
    ratios = {key: series_ratio(ron[key[0]], key[1], node) for key, (_, node) in worst.items()}
    page = {(flavour, node): number(ron[supply_run], ron_name("single", flavour, node)) / 1e3
            for flavour, node, _ in ON_RESISTANCE_PAGE}
    checks = [within(hand.charge, hand.current * PERIOD_S, CHARGE_AGREEMENT)]
    checks += [within(ratio, 2.0, SERIES_AGREEMENT) for ratio in ratios.values()]
    checks += [within(page[flavour, node], quoted, PAGE_AGREEMENT) for flavour, node, quoted in ON_RESISTANCE_PAGE]
    agrees = all(checks)

    done = os.times()
    total_cpu = sum(getattr(done, field) - getattr(started, field)
                    for field in ("user", "system", "children_user", "children_system"))
    print(f"the study took {total_cpu:.0f} CPU seconds", flush=True)

    # Write the page
    other = "std" if chosen == "lvt" else "lvt"
    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             "# Flavour of the share switches", "",
             "Each share path (the C_S top plate to C_H1, the C_S top plate to C_H2, and C_FB to C_H2) is two "
             "transmission gates in series. While the path is open, a middle switch, driven inverted, ties the node "
             "between them to VCM (0.7 V). The candidates are two 1 um single-finger cells:", "",
             "| flavour | cell | devices (W/L in um) |", "|---|---|---|",
             f"| std | {FLAVOURS['std']} | nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.15 |",
             f"| lvt | {FLAVOURS['lvt']} | nfet_01v8_lvt 1.0/0.15, pfet_01v8_lvt 1.0/0.35 |", "",
             f"The series gates of every share path use the {chosen} cell, and the middle switches stay standard. "
             "The choice is made on the extracted cells with the kit's combined continuous models, from the leakage at "
             "ff_hot and the on-resistance at ss_cold, each judged by its effect on the behavioural loop.", ""]
    lines += leakage_lines(leakage)
    lines += ron_lines(ron, worst, residuals, settling_limit)

    # Loop
    sensitivity = {current: peaks[f"{current * 1e9:g} nA on each hold node"] for current in SENSITIVITY_A}
    tolerated = list(itertools.takewhile(lambda current: meets(sensitivity[current], peak_limit), SENSITIVITY_A))
    measured_largest = max(abs(value) for path in PATHS for value in loop_leakage(hot, path)["leakage_h2"])
    lines += ["## Effect on the loop", "",
              f"The behavioural loop runs {SAMPLES} periods, OSR 256, seed {LOOP_SEED}, with kT/C noise and 90 uVrms "
              "comparator noise, over differential amplitudes from 0.1 V to 0.8 V, and the table gives the peak SNDR. "
              "The model takes one constant leakage per hold node and side, so the signal-dependent leakage is taken "
              "as its worst constant. Every open path is put at its largest current over every C_S-side level and hold "
              "level, into the P side and out of the N side. The measured current is nearly all junction leakage "
              "that flows the same way on both sides, so this fully differential form overstates its effect. There "
              f"are {OPEN_H1} open paths on C_H1 and {OPEN_H2} on C_H2 (four second shares and the feedback share), which "
              "counts the closed path of each phase as open. C_H2Z, which no share path touches, is given no leakage. "
              "The residual rows take the worst residuals of the share events above and leave every other event "
              "settled. Each case is a sweep of its own with the same seed.", "",
              f"The P side of C_H1 stays within {swing * 1e3:.1f} mV of VCM at 0.8 V input, inside the measured hold "
              "levels.", "",
              "| case | leakage_h1, P and N (pA) | leakage_h2, P and N (pA) | residual_h1 | residual_h2 | "
              "peak SNDR (dB) |", "|---|---|---|---|---|---|"]
    for name, values in cases.items():
        h1 = ", ".join(three(value * 1e12) for value in values.leakage_h1)
        h2 = ", ".join(three(value * 1e12) for value in values.leakage_h2)
        lines.append(f"| {name} | {h1} | {h2} | {values.residual_h1:.2g} | {values.residual_h2:.2g} | "
                     f"{decibels(peaks[name])} |")
    measured = [peaks[f"ff_hot leakage, {path}"] for path in PATHS]
    if any(peak is None for peak in measured):
        raise BenchError("the estimator found no coherent tone in a loop with the measured leakage")
    reference = peaks["no leakage"]
    if reference is None:
        raise BenchError("the estimator found no coherent tone in the loop without leakage")
    change = max(abs(peak - reference) for peak in measured)
    resolution = max(baseline) - min(baseline)
    lines += ["", f"Every case draws the same noise, and the measured leakage moves the peak SNDR by at most "
              f"{change:.2f} dB from the loop without it. {BASELINE_COPIES} copies of that loop with noise drawn "
              f"independently spread from {min(baseline):.1f} dB to {max(baseline):.1f} dB, which is the resolution "
              "of a single run, so " + ("the measured leakage has no effect that these runs can see. "
                                        if change <= resolution else "the largest change exceeds that resolution. ")
              + (f"Even {max(tolerated) * 1e9:g} nA of constant differential leakage on both hold nodes, "
                 f"{three(max(tolerated) / measured_largest)} times the largest leakage in the table, keeps the loop at or "
                 f"above the specification's {peak_limit:g} dB." if tolerated else
                 f"Already {SENSITIVITY_A[0] * 1e9:g} nA of constant differential leakage takes the loop below the "
                 f"specification's {peak_limit:g} dB."), ""]

    # Choice
    lines += ["## Choice", "",
              f"| flavour | peak SNDR with ff_hot leakage (dB) | peak SNDR with ss_cold {supply_run[1]:g} V residuals (dB) |",
              "|---|---|---|"]
    lines += [f"| {flavour} | {decibels(leaky)} | {decibels(supply)} |" for flavour, (leaky, supply) in outcome.items()]
    lines += ["", f"The sndr_peak row needs {peak_limit:g} dB at ff_hot, and the sndr_supply stretch row needs "
              f"{supply_limit:g} dB at ss_cold and {supply_run[1]:g} V. "
              + (f"Both flavours meet them, and the {chosen} flavour is kept. "
                 if meets(outcome[other][0], peak_limit) and meets(outcome[other][1], supply_limit)
                 else f"Only the {chosen} flavour meets both. ")
              + (f"The {chosen} flavour is used for the first share, the second share and the feedback share (the "
                 "last at 0.42 um), whose plates start at VREFN or VREFP and settle near VCM, so the weak region of the "
                 "standard gate lies in their path. The middle switches, the bottom-to-VCM switches and the hold reset keep standard devices. One "
                 "side of each is at VCM, so the device that conducts keeps an overdrive of VDD - VCM on the nfet or "
                 "VCM on the pfet, and standard devices leak less." if chosen == "lvt" else
                 "Every share switch stays standard, as the plan's rule for switches near VCM asks."), ""]

    # Hand check
    lines += ["## Hand check", "",
              f"Leakage of {HAND_PATH} at ff_hot with the C_S side at {HAND_SIDE_MV / 1000:g} V and the hold node at "
              f"{HAND_HOLD_MV / 1000:g} V:", "",
              f"- current at the operating point, I = {hand.current * 1e15:.4g} fA",
              f"- I T / C = {hand.current * 1e15:.4g} fA x {PERIOD_NS:.2f} ns / 20.9 pF = {hand_step * 1e9:.4g} nV",
              f"- the transient's charge over the period, {hand.charge * 1e21:.4g} zC, over 20.9 pF = "
              f"{hand.step * 1e9:.4g} nV, {100 * charge_difference:.2g} % from I T / C", "",
              "Series R_on against one gate at each worst node:", "",
              "| run | flavour | node (V) | series over single |", "|---|---|---|---|"]
    for (run, flavour), ratio in ratios.items():
        lines.append(f"| {run[0]} {run[1]:g} V | {flavour} | {worst[run, flavour][1] / 1000:.3f} | {ratio:.3f} |")
    lines += ["", "One gate against the on-resistance study's table (Transmission-gate on-resistance on SKY130, std15_15 "
              f"and lvt15_35 at ss_cold and {supply_run[1]:g} V):", "",
              "| flavour | node (V) | this testbench (kOhm) | on-resistance study (kOhm) |", "|---|---|---|---|"]
    lines += [f"| {flavour} | {node / 1000:.1f} | {page[flavour, node]:.3g} | {quoted:g} |"
              for flavour, node, quoted in ON_RESISTANCE_PAGE]
    lines += ["", f"The checks require the charge within {100 * CHARGE_AGREEMENT:g} % of I T, every series over single "
              f"ratio within {100 * SERIES_AGREEMENT:g} % of 2, and one gate within {100 * PAGE_AGREEMENT:g} % of the "
              "on-resistance study, so a factor of two in the period, the capacitor or the count of gates would show. "
              + ("Every check passes." if agrees else
                 "At least one check fails, so the figures above must not be used until it is explained."), ""]

    # Cost
    lines += ["## CPU time", "", "| testbench | corner | VDD (V) | CPU (s) |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {vdd:g} | {seconds:.1f} |" for (bench, corner, vdd), seconds in cpu.items()]
    lines += ["", f"Each run is single-threaded. The whole study took {total_cpu:.0f} CPU seconds, with the loop runs.", ""]

    write_report(OUT, lines)
    return 0 if agrees else 1


if __name__ == "__main__":
    run_script(main)
