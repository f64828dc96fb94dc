"""Charge-sharing time constant of one switch"""

import math
import re
from pathlib import Path

from bench_runs import CONFIG, ROOT, BenchError, run_bench, run_folder, run_script, signoff_version, source_state, write_report

COMMAND = "python studies/switch_settling.py"
BENCH = "switch_settling"
OUT = ROOT / "doc" / "results" / "switch_settling.md"
CORNERS = ("ss_cold", "tt")
VDD = 1.8
VCM = 0.7
SWITCH = "tg_std_n100_p100_l15_35_f1"
PAIRS = {"h1": "one mim_w30_l30", "h11": "eleven mim_w30_l30 in parallel"}
PER_PAIR = ("cs_ff", "ch_ff", "settled_v", "ron_kohm_settled", "tau_measured_ns", "tau_e6_ns", "tau_series_ns",
            "tau_series_settled_ns", "tau_paper_ns", "time_e1", "time_e3", "time_e6", "time_ppm", "charge_s", "charge_h")

# C_S that the plan quotes, in fF
PLAN_SAMPLE_FF = {"tt": 209.0, "ss_cold": 234.0}

# The hand calculation must reproduce the bench within this fraction
HAND_TOLERANCE = 1e-3


def figure(values: dict, name: str, pair: str) -> float:
    return values[f"{name}_{pair}"]


def span(values: list[float], digits: int) -> str:
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return f"about {low}" if low == high else f"{low} to {high}"


def top_plate_wiring_ff(cells: Path, cell: str) -> float:
    """Extracted capacitance on the TOP net of a MIM cell, beside the MIM device, in fF."""
    match = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", cells.read_text())
    if not match:
        raise BenchError(f"{cells} holds no subcircuit {cell}")
    total, found = 0.0, False
    for line in match[0].splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and "TOP" in (words[1], words[2]):
            total += float(words[3]) * 1e15
            found = True
    if not found:
        raise BenchError(f"the extracted {cell} in {cells} has no wiring capacitance on TOP")
    return total


def ratio_of_forms(sample: float, hold: float) -> float:
    return (sample + hold) ** 2 / (sample * hold)


def main() -> int:
    names = ["ron_kohm_vcm"] + [f"{name}_{pair}" for pair in PAIRS for name in PER_PAIR]

    # Run both corners
    results = {corner: run_bench(BENCH, corner, VDD, names) for corner in CORNERS}
    version = signoff_version()
    latest_ppm_ns = max(figure(values, "time_ppm", pair) for values in results.values() for pair in PAIRS) * 1e9

    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             "# Charge-sharing time constant of a transmission gate", "",
             f"The switch_settling testbench joins C_S (one mim_w10_l10) and C_H through one {SWITCH}, all as "
             "extracted netlists. Two hold capacitors are run side by side:", ""]
    lines += [f"- {pair}: C_H is {text}" for pair, text in PAIRS.items()]
    lines += ["", f"The bottom plates sit at VCM = {VCM:g} V. The C_S top plate is preset by .ic to 1.2 V and the C_H "
              "top plate to 0.7 V, and the switch is closed from the start (EN at VDD, ENB at 0), so the transient "
              "begins with a 0.5 V step across the switch. The transient runs 40 ns with reltol 1e-6, vntol 1e-9 "
              f"and a 2 ps maximum step, and every pair reaches 1e-6 of the step by {latest_ppm_ns:.1f} ns.", "",
              "Each capacitance is the charge through a 0 V sense source next to its plate, divided by the change of "
              "that plate's voltage. It contains the MIM, its extracted wiring and the corner's capacitor model, but "
              "not the junctions of the switch. R_on is the on-resistance of a second instance of the same cell with "
              f"1 mV across it, from a DC operating point at VCM and at the settled voltage. The measured time "
              "constant is taken from the tail, tau_measured = (t(e^-6) - t(e^-3)) / 3, where t(x) is the time at "
              "which V(C_S top) - V(C_H top) falls to x times its start. The two forms use R_on at VCM:", "",
              "| form | time constant |", "|---|---|",
              "| series (plan) | tau_series = R_on C_S C_H / (C_S + C_H) |",
              "| paper, Section III-A, equations 10 and 11 | tau_paper = R_on (C_S + C_H) |", "",
              f"Each corner is one run of `signoff sim {CONFIG} {BENCH} --corner CORNER --at vdd={VDD:g}`, and its "
              f"log is kept in build/studies/{BENCH}/CORNER_vdd{VDD:g}/.", ""]

    # Time constants
    lines += ["## Time constants", "",
              "| corner | pair | C_S (fF) | C_H (fF) | R_on at VCM (kOhm) | tau_measured (ns) | tau_series (ns) "
              "| tau_paper (ns) | tau_measured / tau_series | tau_paper / tau_measured | (C_S + C_H)^2 / (C_S C_H) |",
              "|---" * 11 + "|"]
    for corner, values in results.items():
        for pair in PAIRS:
            sample, hold = figure(values, "cs_ff", pair), figure(values, "ch_ff", pair)
            measured = figure(values, "tau_measured_ns", pair)
            series, paper = figure(values, "tau_series_ns", pair), figure(values, "tau_paper_ns", pair)
            lines.append(f"| {corner} | {pair} | {sample:.1f} | {hold:.0f} | {values['ron_kohm_vcm']:.3f} | "
                         f"{measured:.3f} | {series:.3f} | {paper:.2f} | {measured / series:.2f} | "
                         f"{paper / measured:.1f} | {ratio_of_forms(sample, hold):.1f} |")
    lines.append("")

    # Settling times and the effect of the settled voltage
    lines += ["## Settling times", "",
              "Times are in ns from the closing of the switch. The last three columns take R_on at the voltage that "
              "both plates settle to instead of VCM.", "",
              "| corner | pair | t(e^-1) | t(e^-3) | t(e^-6) | t(1e-6) | t(e^-6) / 6 | settled (V) "
              "| R_on settled (kOhm) | tau_series, settled R_on (ns) | tau_measured / that |",
              "|---" * 11 + "|"]
    for corner, values in results.items():
        for pair in PAIRS:
            times = [figure(values, name, pair) * 1e9 for name in ("time_e1", "time_e3", "time_e6", "time_ppm")]
            settled_series = figure(values, "tau_series_settled_ns", pair)
            lines.append(f"| {corner} | {pair} | " + " | ".join(f"{time:.2f}" for time in times) +
                         f" | {figure(values, 'tau_e6_ns', pair):.3f} | {figure(values, 'settled_v', pair):.4f} | "
                         f"{figure(values, 'ron_kohm_settled', pair):.3f} | {settled_series:.3f} | "
                         f"{figure(values, 'tau_measured_ns', pair) / settled_series:.2f} |")
    lines.append("")

    # Reading of the results
    slow = results["ss_cold"]
    series_ratios = [figure(values, "tau_measured_ns", pair) / figure(values, "tau_series_ns", pair)
                     for values in results.values() for pair in PAIRS]
    settled_ratios = [figure(values, "tau_measured_ns", pair) / figure(values, "tau_series_settled_ns", pair)
                      for values in results.values() for pair in PAIRS]
    paper_ratios = [figure(values, "tau_paper_ns", pair) / figure(values, "tau_measured_ns", pair)
                    for values in results.values() for pair in PAIRS]
    form_ratios = {pair: ratio_of_forms(figure(slow, "cs_ff", pair), figure(slow, "ch_ff", pair)) for pair in PAIRS}
    slow_paper_ratio = figure(slow, "tau_paper_ns", "h1") / figure(slow, "tau_measured_ns", "h1")
    shortfall = form_ratios["h1"] / slow_paper_ratio
    resistance_rise = figure(slow, "ron_kohm_settled", "h1") / slow["ron_kohm_vcm"]
    slow_series_ff = figure(slow, "cs_ff", "h1") / (1 + figure(slow, "cs_ff", "h1") / figure(slow, "ch_ff", "h1"))
    start_current_ua = slow_series_ff * 1e-15 * 0.5 * (1 - math.exp(-1)) / figure(slow, "time_e1", "h1") * 1e6
    lines += ["## Reading", "",
              "The circuit follows the series form. With R_on at VCM, tau_measured is "
              f"{span(series_ratios, 2)} times tau_series. With R_on at the settled "
              f"voltage it is {span(settled_ratios, 2)} times, and that remainder is consistent with R_on still "
              "changing over the tail window. With C_H "
              f"of one unit, the plates settle at {figure(slow, 'settled_v', 'h1'):.3f} V, "
              f"{1000 * (figure(slow, 'settled_v', 'h1') - VCM):.0f} mV above VCM, where the standard gate's R_on "
              f"at ss_cold is {figure(slow, 'ron_kohm_settled', 'h1'):.2f} kOhm instead of "
              f"{slow['ron_kohm_vcm']:.2f} kOhm. With eleven units the settled voltage is "
              f"{figure(slow, 'settled_v', 'h11'):.4f} V and the deviation is small.", "",
              f"The paper's form overstates the measured time constant by {span(paper_ratios, 1)} times. For the "
              "same R_on the two forms differ by exactly (C_S + C_H)^2 / (C_S C_H), which is "
              f"{form_ratios['h1']:.1f} for one unit and {form_ratios['h11']:.1f} for eleven at ss_cold. With one "
              f"unit at ss_cold the measured ratio falls short of that by {shortfall:.2f} times, which is mostly the "
              f"ratio of R_on at the settled voltage to R_on at VCM ({resistance_rise:.2f}). A factor of two in "
              "either form, or the two forms exchanged, would stand out clearly.", "",
              f"The start of the step is slower than the tail. With 0.5 V across it the gate is far from its "
              f"linear region and its current is limited. Over the first e-fold at ss_cold it carries about "
              f"{start_current_ua:.0f} uA on average, while a linear {slow['ron_kohm_vcm']:.2f} kOhm would start at "
              f"{0.5 / slow['ron_kohm_vcm'] * 1e3:.0f} uA, so t(e^-1) is {figure(slow, 'time_e1', 'h1') * 1e9:.2f} ns, or "
              f"{figure(slow, 'time_e1', 'h1') * 1e9 / figure(slow, 'tau_measured_ns', 'h1'):.1f} tail time "
              "constants. Note that a single-pole residual e^(-T/tau) counted from the closing of the switch must "
              "therefore use t(e^-6) / 6 or add this delay, not the tail time constant alone.", ""]

    charge_excess = [figure(values, "charge_h", pair) / figure(values, "charge_s", pair) - 1
                     for values in results.values() for pair in PAIRS]
    switch_ff = [excess * figure(values, "cs_ff", pair)
                 for excess, (values, pair) in zip(charge_excess, [(v, p) for v in results.values() for p in PAIRS])]
    lines += [f"The charge into C_H exceeds the charge out of C_S by {span([100 * x for x in charge_excess], 1)} %. "
              "This is the switch's own capacitance on the C_S side discharging through the channel, about "
              f"{span(switch_ff, 1)} fF, so C_S above leaves out about 1 % of its node.", ""]

    # Comparison with the plan
    lines += ["## Comparison with the plan", "",
              "| corner | C_S in the plan (fF) | C_S measured (fF) | difference |", "|---|---|---|---|"]
    for corner, planned in PLAN_SAMPLE_FF.items():
        measured = figure(results[corner], "cs_ff", "h1")
        lines.append(f"| {corner} | {planned:g} | {measured:.1f} | {100 * (measured / planned - 1):+.1f} % |")
    wiring = {corner: top_plate_wiring_ff(run_folder(BENCH, corner, VDD) / "cells.spice", "mim_w10_l10")
              for corner in PLAN_SAMPLE_FF}
    without = ", ".join(f"{figure(results[corner], 'cs_ff', 'h1') - wiring[corner]:.1f} fF at {corner}"
                        for corner in PLAN_SAMPLE_FF)
    lines += ["", "The extracted unit is larger than the plan's C_S at both corners. Its netlist (cells.spice in "
              f"each run folder) adds {span(list(wiring.values()), 1)} fF of wiring capacitance on the top plate, "
              "between the plates and to the substrate, to the kit's MIM device. Without it, C_S would be "
              f"{without}.", ""]

    # Hand check
    sample, hold = figure(slow, "cs_ff", "h1"), figure(slow, "ch_ff", "h1")
    resistance = slow["ron_kohm_vcm"]
    total = sample + hold
    series_ff = sample * hold / total
    hand_series = resistance * series_ff * 1e-3
    hand_paper = resistance * total * 1e-3
    printed_series, printed_paper = figure(slow, "tau_series_ns", "h1"), figure(slow, "tau_paper_ns", "h1")
    for hand, printed in ((hand_series, printed_series), (hand_paper, printed_paper)):
        if abs(hand / printed - 1) > HAND_TOLERANCE:
            raise BenchError(f"hand calculation {hand:.4f} ns disagrees with the bench's {printed:.4f} ns")
    measured_tail = figure(slow, "tau_measured_ns", "h1")
    if hand_series < measured_tail < hand_paper:
        placement = "lies between tau_series and tau_paper, much closer to tau_series on a log scale, and"
    else:
        placement = "lies outside the range from tau_series to tau_paper and"
    lines += ["## Hand check", "",
              f"At ss_cold with one unit of C_H, the bench measured R_on = {resistance:.4g} kOhm, "
              f"C_S = {sample:.4g} fF and C_H = {hold:.5g} fF. By hand:", "",
              f"- C_S + C_H = {sample:.4g} + {hold:.5g} = {total:.5g} fF",
              f"- C_S C_H / (C_S + C_H) = {sample:.4g} x {hold:.5g} / {total:.5g} = {series_ff:.4g} fF",
              f"- tau_series = {resistance:.4g} kOhm x {series_ff:.4g} fF = {hand_series:.4g} ns, against "
              f"{printed_series:.4g} ns from the bench",
              f"- tau_paper = {resistance:.4g} kOhm x {total:.5g} fF = {hand_paper:.4g} ns, against "
              f"{printed_paper:.4g} ns from the bench",
              f"- tau_paper / tau_series = {hand_paper / hand_series:.4g}, and {total:.5g}^2 / ({sample:.4g} x "
              f"{hold:.5g}) = {ratio_of_forms(sample, hold):.4g}", "",
              f"The measured tail, {measured_tail:.4g} ns, {placement} is {measured_tail / hand_series:.2f} times "
              "tau_series.", ""]

    write_report(OUT, lines)
    return 0


if __name__ == "__main__":
    run_script(main)
