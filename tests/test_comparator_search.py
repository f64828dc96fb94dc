"""Comparator threshold search, memory and decision time."""

import re
import threading
from pathlib import Path

import pytest

from gossamer_charge.measure import comparator, ngspice
from gossamer_charge.measure.comparator import (
    EDGE,
    RESET_END,
    WIDENINGS,
    ComparatorError,
    after_history,
    alternating,
    build_deck,
    clk1_rise,
    clk2_rise,
    decided,
    decision_figures,
    decision_time,
    find_threshold,
    grid_step,
    main,
    measure,
    near_bracket,
    read_decisions,
    read_time,
    read_trial,
    run_concurrently,
    settled,
)

CASES = Path(__file__).parent / "cases" / "comparator_search"
FAKE = CASES / "fake_comparator.spice"
HEADER = CASES / "plain_header.spice"
MEMORY_LIMIT_UV = 20
DECISION_LIMIT_NS = 4

# Known values of the ideal comparator in the fake netlist
FAKE_OFFSET_MV = -2.5
FAKE_MEMORY_GAIN = 0.1
FAKE_POSITIVE_NS = 150e3 * comparator.LOAD * 0.693147 / 1e-9
FAKE_NEGATIVE_NS = 250e3 * comparator.LOAD * 0.693147 / 1e-9


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run_command(capsys, *arguments):
    capsys.readouterr()
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.err.strip().splitlines()[-1] if captured.err.strip() else "(no progress)")
    return code, captured.out


class FakeComparator:
    """Decides on the input level at each CLK1 fall against a threshold moved by the input decided before.

    The move is memory / 2 for a history of 1 mV or more either way and in proportion below, so the settled
    threshold is exactly the offset and the memory after 1 mV and after 10 mV are both the given memory.
    """

    def __init__(self, offset, memory, times_ns=(1.0, 1.0, 1.0, 1.0), shift=0.0):
        self.offset, self.memory, self.shift = offset, memory, shift
        self.times = {k: value * 1e-9 for k, value in enumerate(times_ns, start=1)}
        self.trials = 0
        self.lock = threading.Lock()

    def threshold(self, previous):
        return self.offset + max(-1.0, min(1.0, (previous - self.offset) / 1e-3)) * self.memory / 2

    def trial(self, name, stimulus, decision):
        with self.lock:
            self.trials += 1
        previous = stimulus.level(RESET_END)
        for k in range(1, decision + 1):
            value = stimulus.level(decision_time(k))
            positive = value > self.threshold(previous) + (self.shift if k > 1 else 0.0)
            previous = value
        return positive

    def time_decisions(self, threshold):
        self.decided_about = threshold
        return self.times


# Bisection on plain functions


@pytest.mark.parametrize("threshold", [0.0, 3.217e-3, -19.1234e-3, 0.5e-6])
def test_bisection_finds_a_known_threshold(threshold):
    trials = []
    found = find_threshold(lambda value: trials.append(value) or value > threshold, -20e-3, 20e-3)
    print(f"threshold {threshold * 1e3:+.7f} mV found at {found * 1e3:+.7f} mV in {len(trials)} trials")
    assert abs(found - threshold) <= 1e-6
    assert len(trials) == 2 + 15


@pytest.mark.parametrize("threshold", [2.3e-3, -7.7e-3, 14.9e-3])
def test_bisection_widens_towards_the_flip(threshold):
    trials = []
    found = find_threshold(lambda value: trials.append(value) or value >= threshold, -0.5e-3, 0.5e-3)
    print(f"threshold {threshold * 1e3:+.4f} mV outside the bracket found at {found * 1e3:+.7f} mV in {len(trials)} trials")
    assert abs(found - threshold) <= 1e-6
    assert max(trials) - min(trials) <= 31.001e-3


@pytest.mark.parametrize("decision", [True, False])
def test_bracket_without_a_flip_raises(decision):
    trials = []
    with pytest.raises(ComparatorError, match=f"no flip after {WIDENINGS} widenings") as error:
        find_threshold(lambda value: trials.append(value) or decision, -0.5e-3, 0.5e-3)
    print(f"always {'high' if decision else 'low'}: {error.value}")
    assert len(trials) == 2 + WIDENINGS
    assert (max(trials) - min(trials)) == pytest.approx(1e-3 * (1 + 2 + 4 + 8 + 16 + 32))


def test_inverted_decision_raises():
    with pytest.raises(ComparatorError, match="inverted"):
        find_threshold(lambda value: value < 1e-4, -0.5e-3, 0.5e-3)


def test_bad_bracket_raises():
    with pytest.raises(ComparatorError):
        find_threshold(lambda value: value > 0, 1e-3, -1e-3)
    with pytest.raises(ComparatorError):
        find_threshold(lambda value: value > 0, -1e-3, 1e-3, resolution=0)


# Rails of a decision


@pytest.mark.parametrize("y, yb, expected", [(1.79, 0.01, True), (0.0, 1.8, False), (1.63, 0.17, True), (0.17, 1.63, False)])
def test_complementary_rails_decide(y, yb, expected):
    assert decided(y, yb, 1.8, "trial") is expected


@pytest.mark.parametrize("y, yb", [(1.61, 0.0), (1.8, 0.19), (0.19, 1.8), (0.0, 1.61), (0.9, 0.9), (1.8, 1.8), (0.0, 0.0)])
def test_metastable_or_equal_outputs_raise(y, yb):
    with pytest.raises(ComparatorError, match="no decision") as error:
        decided(y, yb, 1.8, "trial")
    print(error.value)


# Stimulus


def test_history_steps_at_each_clock_rise():
    offset, history, value = -0.3e-3, 10e-3, -0.31e-3
    stimulus = after_history(offset, history, value)
    levels = [stimulus.level(at) for at in (RESET_END, decision_time(1), clk2_rise(1) + EDGE, clk1_rise(1) + EDGE,
                                            decision_time(2), read_time(2), decision_time(3), read_time(3))]
    assert levels == pytest.approx([9.7e-3, 9.7e-3, 4.7e-3, 9.7e-3, 9.7e-3, 4.7e-3, value, value])
    assert [step for step, _ in stimulus.steps] == [clk2_rise(1), clk1_rise(1), clk2_rise(2), clk1_rise(2)]
    assert stimulus.pwl().startswith("pwl(0 0.0097 9.915625e-08 0.0097 9.925625e-08 0.0047 ")

    decisions = alternating(offset)
    assert [decisions.level(decision_time(k)) for k in (1, 2, 3, 4)] == pytest.approx([0.7e-3, -1.3e-3, 0.7e-3, -1.3e-3])


def test_deck_instantiates_the_comparator():
    deck = build_deck("Comparator trial", after_history(0, 1e-3, 0), read_time(3) + 1e-9, ["meas tran y_end find v(y) at=1n"],
                      FAKE, HEADER, "20p", 1e-5)
    print(deck.splitlines()[0])
    assert deck.startswith("Comparator trial\n")
    assert f'.include "{HEADER.resolve()}"' in deck and f'.include "{FAKE.resolve()}"' in deck
    assert "\nxdut inp inn clk1 clk2 rst ibias y yb vdd 0 comparator\n" in deck
    assert f"\ncload y 0 {comparator.LOAD:g}\n" in deck and "\nibias vdd ibias 5e-06\n" in deck
    assert "\nset num_threads=1\ntran 20p 3.41296875e-07 0 50p\n" in deck and ".options reltol=1e-05" in deck
    assert "\nvclk1 clk1 0 pulse({vdd} 0 9.765625e-08 1e-10 " in deck and "sky130_fd_sc_hd" not in deck


def test_deck_drives_the_clocks_through_the_generator_stage(tmp_path):
    library = tmp_path / "cells.spice"
    deck = build_deck("Comparator trial", settled(0), read_time(1) + 1e-9, [], FAKE, HEADER, library=library, drive=4)
    print("\n".join(line for line in deck.splitlines() if "clk1" in line))
    assert f'.include "{library.resolve()}"' in deck and "\nvclk1 " not in deck
    for clock, load, load_bar in (("clk1", "4e-14", "4e-14"), ("clk2", "5e-14", "5e-14")):
        assert f"\nX{clock}_pre {clock}_in 0 0 vdd vdd {clock}_a sky130_fd_sc_hd__inv_1\n" in deck
        assert f"\nX{clock}_gate {clock}_a vdd 0 0 vdd vdd {clock}_n sky130_fd_sc_hd__nand2_1\n" in deck
        assert f"\nX{clock}_true {clock}_n 0 0 vdd vdd {clock} sky130_fd_sc_hd__inv_4\n" in deck
        assert f"\nX{clock}_complement {clock}_n 0 0 vdd vdd {clock}b sky130_fd_sc_hd__buf_4\n" in deck
        assert f"\ncload_{clock} {clock} 0 {load}\n" in deck and f"\ncload_{clock}b {clock}b 0 {load_bar}\n" in deck

    # Three inversions, so each ideal source is the complement of its clock
    assert "\nvclk1_in clk1_in 0 pulse(0 {vdd} 9.765625e-08 " in deck
    assert "\nvclk2_in clk2_in 0 pulse({vdd} 0 9.915625e-08 " in deck


# Memory either side of the limit


@pytest.mark.parametrize("offset", [0.8765e-3, -0.4321e-3])
@pytest.mark.parametrize("memory_uv", [21.0, 19.0, -21.0])
def test_memory_either_side_of_the_limit(offset, memory_uv):
    # Both history brackets halve down to one grid of 1.95 uV steps, so a memory reads as a whole number of steps
    fake = FakeComparator(offset, memory_uv * 1e-6)
    result = measure(fake.trial, fake.time_decisions, jobs=2)
    print(f"offset {offset * 1e3:+.4f} mV, memory {memory_uv:+.1f} uV: read {result['memory_uv']:+.3f} uV "
          f"and {result['memory_10mv_uv']:+.3f} uV in {fake.trials} trials")

    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    for name in ("memory_uv", "memory_10mv_uv"):
        assert abs(result[name] - memory_uv) <= 2.0
        assert (abs(result[name]) > MEMORY_LIMIT_UV) == (abs(memory_uv) > MEMORY_LIMIT_UV)
    assert result["threshold_plus_1mv_mv"] - result["threshold_minus_1mv_mv"] == pytest.approx(result["memory_uv"] / 1e3)


# Decision time either side of the limit


@pytest.mark.parametrize("times_ns, positive, negative", [
    ((4.1, 3.2, 3.7, 3.0), 4.1, 3.2),
    ((3.7, 3.0, 4.1, 3.2), 4.1, 3.2),
    ((3.2, 4.1, 3.0, 3.7), 3.2, 4.1),
    ((3.0, 3.7, 3.2, 4.1), 3.2, 4.1),
    ((3.9, 3.2, 3.7, 3.0), 3.9, 3.2),
    ((3.0, 3.7, 3.2, 3.9), 3.2, 3.9),
])
def test_decision_time_is_the_slowest(times_ns, positive, negative):
    result = decision_figures({k: value * 1e-9 for k, value in enumerate(times_ns, start=1)})
    print(f"decisions {times_ns} ns: positive {result['decision_positive_ns']:.4f}, negative "
          f"{result['decision_negative_ns']:.4f}, slowest {result['decision_ns']:.4f} ns")

    assert result["decision_positive_ns"] == pytest.approx(positive)
    assert result["decision_negative_ns"] == pytest.approx(negative)
    assert result["decision_ns"] == pytest.approx(max(times_ns))
    assert (result["decision_ns"] > DECISION_LIMIT_NS) == (max(times_ns) > DECISION_LIMIT_NS)


def test_decision_time_passes_through_measure():
    fake = FakeComparator(0.2e-3, 5e-6, (3.0, 4.1, 3.9, 3.2))
    result = measure(fake.trial, fake.time_decisions, jobs=1)
    assert result["decision_positive_ns"] == pytest.approx(3.9)
    assert result["decision_negative_ns"] == pytest.approx(4.1)
    assert result["decision_ns"] == pytest.approx(4.1)


@pytest.mark.parametrize("shift", [0.25e-3, -0.4e-3])
def test_decisions_alternate_about_the_periodic_threshold(shift):
    # Every decision after the first sees a threshold moved by shift, as a release of the shorts can move it
    fake = FakeComparator(0.1e-3, 4e-6, shift=shift)
    result = measure(fake.trial, fake.time_decisions, jobs=2)
    print(f"shift {shift * 1e3:+.2f} mV: settled {result['offset_mv']:+.4f} mV, periodic {result['threshold_mv']:+.4f} mV")
    assert result["offset_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["threshold_mv"] == pytest.approx(0.1 + shift * 1e3, abs=2e-3)
    assert fake.decided_about == pytest.approx(0.1e-3 + shift, abs=2e-6)


# Log readers


def test_trial_log_decides():
    assert read_trial(CASES / "trial_low.txt", "trial_low") is False


@pytest.mark.parametrize("case, message", [
    ("trial_missing.txt", "yb_end 0 times"),
    ("trial_garbled.txt", "not a number"),
    ("trial_error.txt", "unknown subckt"),
    ("trial_failed_measure.txt", "out of interval"),
    ("trial_metastable.txt", "no decision"),
])
def test_bad_trial_log_raises(case, message):
    with pytest.raises(ngspice.SimulationError, match=re.escape(message)) as error:
        read_trial(CASES / case, case)
    print(f"{case}: {error.value}")


def test_missing_log_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        read_trial(tmp_path / "absent.log", "absent")
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        read_decisions(tmp_path / "absent.log", "absent")


def test_decision_log_gives_each_time():
    times = read_decisions(CASES / "decision.txt", "decision")
    print(", ".join(f"{times[k] / 1e-9:.4f} ns" for k in sorted(times)))
    assert times[1] == pytest.approx(98.74633e-9 - 97.70625e-9, abs=1e-15)
    assert times[2] == pytest.approx(197.0957e-9 - 195.3625e-9, abs=1e-15)
    assert times[4] > times[3]


@pytest.mark.parametrize("case, message", [("decision_no_cross.txt", "decision 2: YB does not cross"),
                                           ("decision_wrong_side.txt", "decision 3 ends low")])
def test_bad_decision_log_names_the_decision(case, message):
    with pytest.raises(ComparatorError, match=message) as error:
        read_decisions(CASES / case, "decision")
    print(f"{case}: {error.value}")


def test_failed_measure_outside_may_fail_raises():
    text = (CASES / "decision_no_cross.txt").read_text()
    with pytest.raises(ngspice.SimulationError, match="cross_2"):
        ngspice.check(text, "decision", CASES / "decision_no_cross.txt", may_fail=["cross_1"])
    ngspice.check(text, "decision", CASES / "decision_no_cross.txt", may_fail=["cross_2"])


# Concurrent searches


def test_first_failure_stops_the_other_tasks():
    cancelled, started = threading.Event(), []

    def fail():
        raise ComparatorError("broken")

    def later(name):
        started.append(name)
        return name

    tasks = {"first": fail, **{f"task_{index}": (lambda index=index: later(index)) for index in range(3)}}
    with pytest.raises(ComparatorError, match="broken"):
        run_concurrently(tasks, 1, cancelled)
    assert cancelled.is_set() and started == []
    assert run_concurrently({"a": lambda: 1, "b": lambda: 2}, 2, threading.Event()) == {"a": 1, "b": 2}


# Command


def test_command_needs_its_inputs(capsys, monkeypatch, tmp_path):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    for arguments in ([], ["--netlist", FAKE, "--header", HEADER], ["--netlist", tmp_path / "absent.spice", "--header", HEADER,
                      "--folder", tmp_path]):
        with pytest.raises(SystemExit) as exit:
            main([str(argument) for argument in arguments])
        message = capsys.readouterr().err.strip().splitlines()[-1]
        print(message)
        assert exit.value.code == 2 and "error:" in message


def test_command_fails_when_ngspice_fails(capsys, tmp_path):
    code, out = run_command(capsys, "--netlist", CASES / "misnamed_comparator.spice", "--header", HEADER, "--folder", tmp_path,
                            "--clocks", "ideal")
    assert code == 1 and out == ""
    assert "unknown subckt" in (tmp_path / "offset_01" / "offset_01.log").read_text()


def test_command_measures_the_fake_comparator(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FAKE))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out = run_command(capsys, "--clocks", "ideal")
    print(out)
    values = figures(out)

    # Thresholds to the search resolution and decision times to 5 ps
    assert code == 0
    assert list(values) == ["offset_mv", "threshold_mv", "threshold_plus_1mv_mv", "threshold_minus_1mv_mv", "threshold_plus_10mv_mv",
                            "threshold_minus_10mv_mv", "memory_uv", "memory_10mv_uv", "decision_positive_ns",
                            "decision_negative_ns", "decision_ns"]
    assert values["offset_mv"] == pytest.approx(FAKE_OFFSET_MV, abs=1e-3)
    assert values["threshold_mv"] == pytest.approx(FAKE_OFFSET_MV, abs=2e-3)
    for name, history_mv in (("plus_1mv", 1), ("minus_1mv", -1), ("plus_10mv", 10), ("minus_10mv", -10)):
        assert values[f"threshold_{name}_mv"] == pytest.approx(FAKE_OFFSET_MV + FAKE_MEMORY_GAIN * history_mv, abs=2e-3)
    assert values["memory_uv"] == pytest.approx(2 * FAKE_MEMORY_GAIN * 1e3, abs=2.5)
    assert values["memory_10mv_uv"] == pytest.approx(20 * FAKE_MEMORY_GAIN * 1e3, abs=2.5)
    assert values["decision_positive_ns"] == pytest.approx(FAKE_POSITIVE_NS, abs=5e-3)
    assert values["decision_negative_ns"] == pytest.approx(FAKE_NEGATIVE_NS, abs=5e-3)
    assert values["decision_ns"] == values["decision_negative_ns"]

    # Keep each run's deck and log in its own folder
    for name in ("offset_01", "plus_10mv_03", "decision"):
        assert (tmp_path / name / f"{name}.sp").is_file() and (tmp_path / name / f"{name}.log").is_file()


# Narrow brackets on the whole bracket's grid


@pytest.mark.parametrize("first, other", [(0.2e-3, 0.21e-3), (0.21e-3, 0.2e-3), (0.2e-3, 0.35e-3), (0.35e-3, -0.1e-3)])
def test_near_bracket_lands_in_the_whole_search_bin(first, other):
    low, high = -0.3e-3, 0.7e-3
    step = grid_step(low, high)
    whole = find_threshold(lambda value: value > other, low, high)
    found_first = find_threshold(lambda value: value > first, low, high)
    narrow = find_threshold(lambda value: value > other, *near_bracket(found_first, step))
    print(f"first {first * 1e6:.1f} uV, other {other * 1e6:.1f} uV: whole {whole * 1e6:.4f} uV, narrow {narrow * 1e6:.4f} uV")
    assert step == pytest.approx(1e-3 / 512)
    assert narrow == pytest.approx(whole, abs=1e-12)


def test_near_bracket_is_on_the_grid():
    step = 1e-3 / 512
    low, high = near_bracket(0.2e-3 + step / 2, step, steps=8)
    assert (low, high) == pytest.approx((0.2e-3 - 4 * step, 0.2e-3 + 4 * step))


@pytest.mark.parametrize("low, high", [(1e-3, 1e-3), (1e-3, 0.0)])
def test_grid_of_an_empty_bracket_fails(low, high):
    with pytest.raises(ComparatorError, match="no grid"):
        grid_step(low, high)


# Near histories only


def test_near_histories_leave_out_the_wide_ones():
    fake = FakeComparator(0.4e-3, 4e-6)
    result = measure(fake.trial, fake.time_decisions, jobs=1, histories=("plus_1mv", "minus_1mv"))
    print(f"near histories only: {sorted(result)} in {fake.trials} trials")
    assert "memory_uv" in result and "threshold_minus_1mv_mv" in result
    assert not any("10mv" in name for name in result)


@pytest.mark.parametrize("histories", [("plus_1mv",), ("plus_1mv", "minus_1mv", "plus_5mv"), ()])
def test_histories_without_both_near_ones_fail(histories):
    fake = FakeComparator(0.4e-3, 4e-6)
    with pytest.raises(ComparatorError, match="must hold"):
        measure(fake.trial, fake.time_decisions, jobs=1, histories=histories)


def test_command_with_near_histories_prints_no_wide_figures(capsys, tmp_path):
    code, out = run_command(capsys, "--netlist", FAKE, "--header", HEADER, "--folder", tmp_path, "--clocks", "ideal",
                            "--histories", "near")
    print(out)
    assert code == 0
    assert list(figures(out)) == ["offset_mv", "threshold_mv", "threshold_plus_1mv_mv", "threshold_minus_1mv_mv",
                                  "memory_uv", "decision_positive_ns", "decision_negative_ns", "decision_ns"]
    assert not list(tmp_path.glob("*10mv*"))
