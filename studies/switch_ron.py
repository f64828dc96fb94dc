"""Switch on-resistance over the node voltage"""

from pathlib import Path

from bench_runs import CONFIG, ROOT, run_bench, run_script, signoff_version, source_state, write_report

COMMAND = "python studies/switch_ron.py"
BENCH = "switch_ron"
OUT = ROOT / "doc" / "results" / "switch_ron.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (1.8, 1.62)
NODES_MV = tuple(range(0, 1801, 100))
WORST_FROM_MV, WORST_TO_MV = 200, 1400
SWITCHES = {
    "std15_35": ("tg_std_n100_p100_l15_35_f1", "nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.35"),
    "lvt15_35": ("tg_lvt_n100_p100_l15_35_f1", "nfet_01v8_lvt 1.0/0.15, pfet_01v8_lvt 1.0/0.35"),
    "std15_15": ("tg_std_n100_p100_l15_15_f1", "nfet_01v8 1.0/0.15, pfet_01v8 1.0/0.15"),
}

# Figures quoted by the architecture plan at ss_cold and 1.8 V, in kOhm
PLAN_POINTS = (("std15_35", 700, 3.2), ("std15_35", 1000, 710.0), ("std15_15", 1000, 168.0))
PLAN_LVT_BOUND = 14.0
AGREEMENT = 0.05


def kohm(value: float) -> str:
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def figure_name(short: str, millivolts: int) -> str:
    return f"ron_{short}_{millivolts}"


def worst(results: dict, short: str, corner: str, vdd: float) -> tuple[float, int]:
    """Highest on-resistance in kOhm over the node range, and its node in mV."""
    points = [(results[corner, vdd][figure_name(short, node)] / 1e3, node)
              for node in NODES_MV if WORST_FROM_MV <= node <= WORST_TO_MV]
    return max(points)


def signed_percent(measured: float, planned: float) -> str:
    return f"{100 * (measured / planned - 1):+.0f} %"


def main() -> int:
    names = [figure_name(short, node) for short in SWITCHES for node in NODES_MV]
    columns = [(corner, vdd) for vdd in SUPPLIES for corner in CORNERS]

    # Run every corner and supply
    results = {}
    for corner, vdd in columns:
        results[corner, vdd] = run_bench(BENCH, corner, vdd, names)
    version = signoff_version()

    lines = [f"Made by `{COMMAND}` (working tree {source_state()}, {version}).", "",
             "# Transmission-gate on-resistance on SKY130", "",
             "The switch_ron testbench holds each gate closed (EN at VDD, ENB at 0, body ties at VDD and 0), "
             "forces B to the node voltage and A 1 mV above it, and prints R_on as 1 mV divided by the current "
             "into A. It runs on the extracted netlists of these cells:", "",
             "| short name | cell | devices (W/L in um, one finger) |", "|---|---|---|"]
    lines += [f"| {short} | {cell} | {devices} |" for short, (cell, devices) in SWITCHES.items()]
    lines += ["", f"Every column below is one run of `signoff sim {CONFIG} {BENCH} --corner CORNER --at vdd=VDD` "
              "with the corner and supply in its header, and its log is kept in "
              f"build/studies/{BENCH}/CORNER_vddVDD/. Values are in kOhm. "
              "At 1.62 V the nodes at 1.7 V and 1.8 V lie above VDD, so the pfet junctions there are slightly "
              "forward biased.", ""]

    # Tables per switch
    header = " | ".join(f"{corner} {vdd:g} V" for corner, vdd in columns)
    for short, (cell, _) in SWITCHES.items():
        lines += [f"## {short} ({cell})", "", f"| node (V) | {header} |", "|---" * (len(columns) + 1) + "|"]
        for node in NODES_MV:
            cells = " | ".join(kohm(results[column][figure_name(short, node)] / 1e3) for column in columns)
            lines.append(f"| {node / 1000:.1f} | {cells} |")
        lines.append("")

    # Worst case at the slow corner
    lines += [f"## Worst case at ss_cold from {WORST_FROM_MV / 1000:.1f} V to {WORST_TO_MV / 1000:.1f} V", "",
              "| switch | worst at 1.8 V (kOhm) | node (V) | worst at 1.62 V (kOhm) | node (V) |", "|---|---|---|---|---|"]
    for short in SWITCHES:
        high, high_node = worst(results, short, "ss_cold", 1.8)
        low, low_node = worst(results, short, "ss_cold", 1.62)
        lines.append(f"| {short} | {kohm(high)} | {high_node / 1000:.1f} | {kohm(low)} | {low_node / 1000:.1f} |")
    lines.append("")

    # Comparison with the plan
    lines += ["## Comparison with the plan", "",
              "The plan quotes these figures for ss at -40 C and 1.8 V.", "",
              "| figure | plan (kOhm) | measured (kOhm) | difference |", "|---|---|---|---|"]
    differing = []
    for short, node, planned in PLAN_POINTS:
        measured = results["ss_cold", 1.8][figure_name(short, node)] / 1e3
        lines.append(f"| {short} at {node / 1000:.1f} V | about {kohm(planned)} | {kohm(measured)} | "
                     f"{signed_percent(measured, planned)} |")
        if abs(measured / planned - 1) > AGREEMENT:
            differing.append(f"{short} at {node / 1000:.1f} V ({signed_percent(measured, planned)})")
    lvt, lvt_node = worst(results, "lvt15_35", "ss_cold", 1.8)
    lines.append(f"| lvt15_35, worst from {WORST_FROM_MV / 1000:.1f} V to {WORST_TO_MV / 1000:.1f} V | below "
                 f"{kohm(PLAN_LVT_BOUND)} | {kohm(lvt)} at {lvt_node / 1000:.1f} V | "
                 f"{signed_percent(lvt, PLAN_LVT_BOUND)} of the bound |")
    lines.append("")

    if differing:
        lines.append(f"The measurement differs from the plan by more than {AGREEMENT * 100:.0f} % for "
                     f"{', '.join(differing)}. The other quoted points agree within {AGREEMENT * 100:.0f} %.")
    else:
        lines.append(f"Every quoted point agrees with the plan within {AGREEMENT * 100:.0f} %.")
    lines.append("")
    if lvt < PLAN_LVT_BOUND:
        lines.append(f"The lvt gate stays below {kohm(PLAN_LVT_BOUND)} kOhm on the 0.1 V grid, with a margin of only "
                     f"{100 * (1 - lvt / PLAN_LVT_BOUND):.0f} %. Note that the grid does not resolve the peak between "
                     f"{(lvt_node - 100) / 1000:.1f} V and {(lvt_node + 100) / 1000:.1f} V, so the true maximum can "
                     "be higher.")
    else:
        lines.append(f"The lvt gate exceeds the plan's bound of {kohm(PLAN_LVT_BOUND)} kOhm "
                     f"({kohm(lvt)} kOhm at {lvt_node / 1000:.1f} V).")
    lvt_low, lvt_low_node = worst(results, "lvt15_35", "ss_cold", 1.62)
    lines += ["", f"At 1.62 V the lvt gate reaches {kohm(lvt_low)} kOhm at {lvt_low_node / 1000:.1f} V, which the plan "
              "does not quote.", ""]

    write_report(OUT, lines)
    return 0


if __name__ == "__main__":
    run_script(main)
