"""Switch sizes from the single-pole settling model, both forms of tau, and the two planted faults."""

import dataclasses
import math
import sys
from pathlib import Path

from bench_runs import run_bench, source_state

from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import amplitude_sweep
from gossamer_charge.modulator.settling import largest_resistance, residual

COMMAND = "python studies/switch_sizing.py"
PERIOD_NS = 1e3 / 10.24
DEAD_NS = 2.0
# Comparator decision and DAC switching after the falling edge of CLK1, until the comparator is measured
DECISION_NS = 6.0
TARGET = 1e-4
HOLD_UNITS = 100
# The plan's minimum MIM at tt and its wiring and junctions, in fF
FEEDBACK_MIM_FF, FEEDBACK_WIRING_FF = 2.65, 1.0


@dataclasses.dataclass(frozen=True)
class Switch:
    """A gate scaled from the measured 1 um single-finger gate of the same flavour."""

    role: str
    gate: str
    cell: str
    width_um: float
    nodes_mv: tuple[int, ...]


SWITCHES = {
    "input": Switch("VIN to the C_S bottom plate", "lvt15_35", "tg_lvt_n50_p50_l15_35_f4", 2.0, tuple(range(300, 1101, 100))),
    "dac": Switch("VREFP or VREFN to the C_S top plate", "lvt15_35", "tg_lvt_n50_p50_l15_35_f4", 2.0, (200, 1200)),
    "share": Switch("C_S top plate to the hold nodes, two in series", "lvt15_35", "tg_lvt_n100_p100_l15_35_f1", 1.0,
                    (500, 600, 700, 800, 900)),
    "join": Switch("C_H2 to C_H2Z", "lvt15_35", "tg_lvt_n200_p200_l15_35_f4", 8.0, (600, 700, 800)),
    "feedback": Switch("VREF to C_FB", "std15_15", "tg_std_n42_p42_l15_15_f1", 0.42, (200, 1200)),
}


def resistance(ron, switch, quarter=False):
    """Worst on-resistance in kOhm over the switch's node range; the testbench prints ohms."""
    width = switch.width_um / (4 if quarter else 1)
    return max(ron[f"ron_{switch.gate}_{node}"] for node in switch.nodes_mv) / width / 1e3


def events(ron, c_s, quarter=False):
    """(name, window in s, R in ohms, C_a and C_b in F) of each event; a source is an infinite C_b."""
    c_h = HOLD_UNITS * c_s
    c_fb = FEEDBACK_MIM_FF + FEEDBACK_WIRING_FF
    sample = resistance(ron, SWITCHES["input"], quarter) + resistance(ron, SWITCHES["dac"], quarter)
    share = resistance(ron, SWITCHES["share"])
    half = (PERIOD_NS / 2 - DEAD_NS) * 1e-9
    rows = [
        ("sampling", half - DECISION_NS * 1e-9, sample, c_s, math.inf),
        ("C_S with C_H1", (PERIOD_NS - DEAD_NS) * 1e-9, 2 * share, c_s, c_h),
        ("C_S with C_H2 and C_FB", half, 2 * share, c_s, c_h + c_fb),
        ("C_H2 with C_H2Z", half, resistance(ron, SWITCHES["join"]), c_h, c_h),
        ("C_FB precharge", half, resistance(ron, SWITCHES["feedback"]), c_fb, math.inf),
    ]
    return [(name, window, kohm * 1e3, c_a * 1e-15, c_b * 1e-15) for name, window, kohm, c_a, c_b in rows]


def forms(window, ohms, c_a, c_b):
    """(series residual, paper residual); a source has only one form."""
    series = residual(window, ohms, c_a, c_b)
    return series, series if math.isinf(c_b) else residual(window, ohms, c_a, c_b, "paper")


def series_ff(c_a, c_b):
    return (c_a if math.isinf(c_b) else c_a * c_b / (c_a + c_b)) * 1e15


def main():
    names = [f"ron_{switch.gate}_{node}" for switch in SWITCHES.values() for node in switch.nodes_mv]
    c_s = run_bench("switch_settling", "ss_cold", 1.8, ["cs_ff_h1"])["cs_ff_h1"]
    lines = [f"Made by `{COMMAND}` (working tree {source_state()}), from `signoff sim` runs of the switch_ron and "
             "switch_settling testbenches on the extracted cells, and the behavioural loop with seed 1.", "",
             f"C_S is the extracted unit at ss_cold, {c_s:.1f} fF, and each hold capacitor is {HOLD_UNITS} units. "
             f"The windows assume {DEAD_NS:g} ns of dead time and {DECISION_NS:g} ns from the falling edge of CLK1 "
             "to the settled DAC, until the comparator is measured. Each R is the worst of the gate's measured "
             "1 um figure over the node range, divided by the drawn width.", "",
             "| switch | cell | width (um) | flavour | node range (V) |", "|---|---|---|---|---|"]
    for switch in SWITCHES.values():
        lines.append(f"| {switch.role} | {switch.cell} | {switch.width_um:g} | {switch.gate[:3]} | "
                     f"{min(switch.nodes_mv) / 1e3:g} to {max(switch.nodes_mv) / 1e3:g} |")
    residuals = {}
    for corner, vdd in (("ss_cold", 1.8), ("ss_cold", 1.62), ("tt", 1.8)):
        ron = run_bench("switch_ron", corner, vdd, sorted(set(names)))
        lines += ["", f"## {corner} at {vdd:g} V", "",
                  "| event | window (ns) | R (kOhm) | C_series (fF) | residual, series form | residual, paper form | "
                  f"largest R for {TARGET:g} (kOhm) |", "|---|---|---|---|---|---|---|"]
        for name, window, ohms, c_a, c_b in events(ron, c_s):
            series, paper = forms(window, ohms, c_a, c_b)
            residuals[corner, vdd, name] = series
            largest = largest_resistance(window, c_a, c_b, TARGET)
            lines.append(f"| {name} | {window * 1e9:.1f} | {ohms / 1e3:.3g} | {series_ff(c_a, c_b):.4g} | {series:.2g} | "
                         f"{paper:.2g} | {largest / 1e3:.3g} |")
        name, window, ohms, c_a, c_b = events(ron, c_s, quarter=True)[0]
        series, paper = forms(window, ohms, c_a, c_b)
        residuals[corner, vdd, "quarter"] = series
        lines.append(f"| sampling, one finger of four kept | {window * 1e9:.1f} | {ohms / 1e3:.3g} | "
                     f"{series_ff(c_a, c_b):.4g} | {series:.2g} | {paper:.2g} | |")

    # Predict the planted faults with the loop at ss_cold
    noise = {"thermal_noise": True, "comparator_noise": 90e-6}
    settled = {f"residual_{key}": residuals["ss_cold", 1.8, name] for key, name in
               (("sample", "sampling"), ("h1", "C_S with C_H1"), ("h2", "C_S with C_H2 and C_FB"),
                ("h2z", "C_H2 with C_H2Z"), ("fb", "C_FB precharge"))}
    nominal_beta = (FEEDBACK_MIM_FF + FEEDBACK_WIRING_FF) / 209.0
    halved_beta = (FEEDBACK_MIM_FF / 2 + FEEDBACK_WIRING_FF) / 209.0
    quarter = dict(settled, residual_sample=residuals["ss_cold", 1.8, "quarter"])
    cases = {"clean design": LoopValues.nominal(beta=nominal_beta, **noise, **settled),
             "cfb_halved": LoopValues.nominal(beta=halved_beta, **noise, **settled),
             "sampling_switch_quarter": LoopValues.nominal(beta=nominal_beta, **noise, **quarter)}
    print(f"switch sizing: loop runs for {', '.join(cases)}")
    sweep = amplitude_sweep(list(cases.values()))
    lines += ["", "## Planted faults in the loop", "",
              "Loop at ss_cold residuals with kT/C and 90 uVrms comparator noise. C_FB is the plan's minimum MIM "
              f"({FEEDBACK_MIM_FF:g} fF at tt) and {FEEDBACK_WIRING_FF:g} fF of wiring, and cfb_halved draws two such "
              "MIMs in series.", "",
              "| case | beta | sampling residual | peak SNDR (dB) | largest residual | predicted outcome |", "|---|---|---|---|---|---|"]
    for (name, values), peak in zip(cases.items(), sweep.peak_db):
        largest = max(getattr(values, key) for key in settled)
        if peak >= 70 and largest <= 1e-3:
            outcome = "meets sndr_peak and settling_error"
        else:
            outcome = ("fails settling_error" if largest > 1e-3 else "meets settling_error") + (
                ", fails sndr_peak" if peak < 70 else ", meets sndr_peak")
        lines.append(f"| {name} | {values.beta:.4f} | {values.residual_sample:.2g} | {peak:.1f} | {largest:.2g} | {outcome} |")
    Path("doc/results/switch_sizing.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
