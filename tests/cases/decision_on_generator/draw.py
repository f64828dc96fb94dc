"""Drawn waveforms of the decision study"""

import json
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "studies"))

import decision_on_generator as study  # noqa: E402

PERIOD = study.PERIOD
VDD = 1.8
THRESHOLD = 0.4e-3
# Drawn edges: CLK1 falls 0.5 ns after CLK and rises 4.5 ns after it, both through VDD/2
CLK1_FALL, CLK1_RISE, CLK1_RAMP = 0.5e-9, 4.5e-9, 0.2e-9
CLK2_RISE, CLK2_FALL, CLK2_RAMP = 2.5e-9, 0.5e-9, 0.3e-9
OUTPUT_RAMP = 0.1e-9
# YRST falls this long after the CLK rise of the ring clock
YRST_FALL = 3e-9
TIMES = {"drawn": (1.20e-9, 1.25e-9, 1.22e-9, 1.18e-9),
         "slowest_first": (1.30e-9, 1.20e-9, 1.22e-9, 1.18e-9),
         "slowest_last": (1.18e-9, 1.22e-9, 1.20e-9, 1.30e-9)}


def ramp(points: list, start: float, value: float, width: float) -> None:
    """Hold the last value until start, then move linearly to value."""
    points += [(start, points[-1][1]), (start + width, value)]


def draw(times, fault: str | None = None) -> tuple[study.Setup, dict]:
    periods = range(0, study.FIRST_FALL + len(study.SIGNS))
    waves = {name: [(0.0, value)] for name, value in (("clk", 0.0), ("clk1", 0.0), ("clk2", VDD), ("rst", VDD), ("yrst", VDD),
                                                       ("y", 0.0), ("yb", VDD), ("vdd", VDD))}

    # Clocks and reset
    for n in periods:
        if n:
            ramp(waves["clk"], n * PERIOD, 0.0, 0.2e-9)
            ramp(waves["clk1"], n * PERIOD + CLK1_FALL - CLK1_RAMP / 2, 0.0, CLK1_RAMP)
            ramp(waves["clk2"], n * PERIOD + CLK2_RISE - CLK2_RAMP / 2, VDD, CLK2_RAMP)
        ramp(waves["clk"], n * PERIOD + PERIOD / 2, VDD, 0.2e-9)
        ramp(waves["clk2"], n * PERIOD + PERIOD / 2 + CLK2_FALL - CLK2_RAMP / 2, 0.0, CLK2_RAMP)
        ramp(waves["clk1"], n * PERIOD + PERIOD / 2 + CLK1_RISE - CLK1_RAMP / 2, VDD, CLK1_RAMP)
    ramp(waves["rst"], study.RELEASE, 0.0, 0.2e-9)
    ramp(waves["yrst"], study.RING_CLOCK + YRST_FALL - 0.1e-9, 0.0, 0.2e-9)

    # Input steps just after the CLK1 rises before the timed decisions
    steps = tuple((study.FIRST_FALL + index) * PERIOD + PERIOD / 2 + CLK1_RISE + study.STEP_AFTER_RISE
                  for index in range(len(study.SIGNS) - 1))
    setup = study.Setup("tt", VDD, THRESHOLD, steps, study.STOP)
    stimulus = setup.stimulus()
    waves["diff"] = [(0.0, stimulus.start)]
    for at, value in stimulus.steps:
        ramp(waves["diff"], at, value, 0.1e-9)

    # Outputs, with the first decision after YRST falls leaving them in the reset state
    for index, (sign, time) in enumerate(zip(study.SIGNS[1:], times), start=1):
        edge = (study.FIRST_FALL + index) * PERIOD + CLK1_FALL
        rising, falling = ("y", "yb") if sign > 0 else ("yb", "y")
        if fault == "metastable" and index == 3:
            for name in ("y", "yb"):
                ramp(waves[name], edge + time, VDD / 2 - 0.1, OUTPUT_RAMP)
            continue
        if fault == "wrong_side" and index == 3:
            continue
        if fault == "rises_before_edge" and index == 3:
            edge -= 2e-9
        ramp(waves[rising], edge + time - OUTPUT_RAMP / 2, VDD, OUTPUT_RAMP)
        ramp(waves[falling], edge + time, 0.0, OUTPUT_RAMP)
    return setup, waves


def write(folder: Path, setup: study.Setup, waves: dict) -> None:
    folder.mkdir(exist_ok=True)
    (folder / "setup.json").write_text(setup.to_json() + "\n")
    grid = numpy.unique(numpy.concatenate([[at for at, _ in points] for points in waves.values()] + [[study.STOP]]))
    columns = [grid]
    for name in study.COLUMNS:
        at, value = zip(*waves[name])
        columns.append(numpy.interp(grid, at, value))
    header = " ".join(["time"] + [f"v({name})" for name in study.COLUMNS])
    numpy.savetxt(folder / "waves.txt", numpy.column_stack(columns), fmt="%.10e", header=header, comments="")
    print(f"wrote {folder.relative_to(HERE)} with {len(grid)} rows")


def main() -> None:
    for name, times in TIMES.items():
        write(HERE / name, *draw(times))
    for fault in ("metastable", "wrong_side", "rises_before_edge"):
        write(HERE / fault, *draw(TIMES["drawn"], fault))


if __name__ == "__main__":
    main()
