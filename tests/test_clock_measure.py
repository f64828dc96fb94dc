"""Clock generator timing figures on drawn waveforms."""

import numpy
import pytest

from gossamer_charge.measure import clock
from gossamer_charge.measure.clock import PERIOD, RESETS, STOP, ClockError, figures, read_waves, stale_decisions

VDD = 1.8
NS = 1e-9
RAMP = 0.1 * NS
STEP = 0.01 * NS
# Delay of the first phase after a release, behind the ring clock, when no old phase must fall first
FIRST_LEAD = 0.3 * NS

NOMINAL = dict(dead=1.5, clock_dead=1.6, order=1.2, clk1_after=1.3, dacw_delay=4.0, skew=0.1, current=12.0)


class Drawing:
    """Edges of every port in ideal operation, with one parameter changed in one place if asked."""

    def __init__(self, dead=1.5, clock_dead=1.6, order=1.2, clk1_after=1.3, dacw_delay=4.0, skew=0.1, current=12.0,
                 late_dead=None, late_period=None, first=1, reset_leak=0.0, vdd=VDD, reset_drops=None):
        self.levels = {name: [] for name in clock.PORT_ORDER}
        self.vdd = vdd
        self.reset_drops = reset_drops or {}
        self.current = current
        periods = int(STOP / PERIOD) + 1
        starts = [PERIOD / 2 + n * PERIOD for n in range(periods)]

        # Reset: each release lets the ring start two CLK rises later
        active = {}
        for asserted, release in RESETS:
            if asserted > 0:
                self.edge("RST", asserted, 1)
            self.edge("RST", release, 0)
        for index, (asserted, release) in enumerate(RESETS):
            end = RESETS[index + 1][0] if index + 1 < len(RESETS) else STOP
            begin = next(n for n, start in enumerate(starts) if start > release + PERIOD / 2)
            for n in range(begin, periods):
                if starts[n] + PERIOD / 2 > end and n > begin:
                    # The phase high when RST rises clears at once
                    break
                active[n] = (n - begin + first - 1) % 4 + 1
        self.active = active

        for n, start in enumerate(starts):
            if start > STOP:
                break
            self.edge("CLK", start, 1)
            self.edge("CLK", start + PERIOD / 2, 0)
            self.edge("DACW", start + 0.1 * NS, 0)
            self.edge("CLK2", start + 0.15 * NS, 0)
            ring = start + 0.1 * NS + order * NS
            old, new = active.get(n - 1), active.get(n)
            gap = (late_dead if late_period == n and late_dead is not None else dead) * NS
            if old:
                self.edge(f"PHI{old}", ring, 0)
            if new:
                self.edge(f"PHI{new}", ring + gap if old else ring + FIRST_LEAD, 1)
            self.edge("CLK1", ring + clk1_after * NS, 1)
            clk1_fall = start + PERIOD / 2 + 0.1 * NS
            self.edge("CLK1", clk1_fall, 0)
            self.edge("CLK2", clk1_fall + clock_dead * NS, 1)
            self.edge("DACW", clk1_fall + dacw_delay * NS, 1)

        # Phases that RST clears
        for asserted, _ in RESETS[1:]:
            n = max(k for k in active if PERIOD / 2 + k * PERIOD < asserted)
            self.edge(f"PHI{active[n]}", asserted + 0.5 * NS, 0)
        self.skew = skew * NS
        self.reset_leak = reset_leak

    def edge(self, name, at, level):
        self.levels[name].append((at, level))

    def waves(self):
        time = numpy.arange(0.0, STOP, STEP)
        waves = {}
        for name in ("CLK", "RST", "PHI1", "PHI2", "PHI3", "PHI4", "CLK1", "CLK2", "DACW"):
            events = sorted(self.levels[name])
            start = 1 if name in ("RST", "CLK2", "DACW") else 0
            if name == "CLK2":
                start = 1
            points_t, points_v, level = [0.0], [start * self.vdd], start
            for at, new in events:
                if new == level:
                    continue
                points_t += [at, at + RAMP]
                points_v += [level * self.vdd, new * self.vdd]
                level = new
            points_t.append(STOP)
            points_v.append(level * self.vdd)
            waves[name] = numpy.interp(time, points_t, points_v)
        for name in ("PHI1", "PHI2", "PHI3", "PHI4", "CLK1", "CLK2", "DACW"):
            shift = int(round(self.skew / STEP))
            waves[f"{name}B"] = self.vdd - numpy.concatenate([numpy.full(shift, waves[name][0]), waves[name][: len(time) - shift]])
        if self.reset_leak:
            held = waves["RST"] > self.vdd / 2
            waves["PHI3"] = numpy.where(held, self.reset_leak, waves["PHI3"])

        # Move complements off the supply while RST is high, once the phases have cleared
        for (name, index), drop in self.reset_drops.items():
            asserted, release = RESETS[index]
            begin = asserted + clock.CLEAR_ALLOWANCE if asserted > 0 else 0.0
            held = (time >= begin) & (time <= release + RAMP)
            waves[name] = numpy.where(held, self.vdd - drop, waves[name])
        return time, waves, numpy.full(len(time), self.current * 1e-6)


def measure(**changes):
    drawing = Drawing(**changes)
    time, waves, supply = drawing.waves()
    return figures(time, waves, supply, drawing.vdd, 1.0 * NS)


@pytest.fixture(scope="module")
def nominal():
    return measure()


def test_ideal_figures_are_read_back(nominal):
    print(nominal)
    assert nominal["phase_dead_ns"] == pytest.approx(1.5, abs=0.005)
    assert nominal["clock_dead_ns"] == pytest.approx(1.6, abs=0.005)
    assert nominal["dacw_phase_ns"] == pytest.approx(1.2, abs=0.005)
    assert nominal["clk1_phase_ns"] == pytest.approx(1.3, abs=0.005)
    assert nominal["dacw_delay_ns"] == pytest.approx(4.0, abs=0.005)
    assert nominal["dacw_margin_ns"] == pytest.approx(4.0 - 1.0 - 2.0, abs=0.005)
    assert nominal["window_ns"] == pytest.approx(PERIOD / 2 / NS - 4.0, abs=0.01)
    assert nominal["complement_skew_ns"] == pytest.approx(0.1, abs=0.005)
    assert nominal["reset_phase_v"] == pytest.approx(0.0, abs=1e-9)
    assert nominal["reset_complement_v"] == pytest.approx(VDD, abs=1e-9)
    assert nominal["reset_complement_drop_v"] == pytest.approx(0.0, abs=1e-9)
    assert nominal["reset_clear_ns"] == pytest.approx(0.5, abs=0.01)
    assert nominal["first_phase"] == 1
    assert nominal["first_clk1_ns"] == pytest.approx((FIRST_LEAD / NS) - 1.3, abs=0.005)
    assert nominal["supply_ua"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("name, changes, figure, expected", [
    ("dead_just_short", {"dead": 0.99}, "phase_dead_ns", 0.99),
    ("clock_dead_just_short", {"clock_dead": 0.99}, "clock_dead_ns", 0.99),
    ("order_just_short", {"order": 0.49}, "dacw_phase_ns", 0.49),
    ("clk1_just_early", {"clk1_after": 0.99}, "clk1_phase_ns", 0.99),
    ("dacw_just_early", {"dacw_delay": 2.99}, "dacw_margin_ns", -0.01),
    ("window_just_short", {"dacw_delay": PERIOD / 2 / NS - 40.79}, "window_ns", 40.79),
    ("skew_just_long", {"skew": 0.51}, "complement_skew_ns", 0.51),
])
def test_figure_just_past_its_limit(name, changes, figure, expected):
    assert measure(**changes)[figure] == pytest.approx(expected, abs=0.006)


def test_releases_fall_clear_of_clk_edges_in_either_half():
    # CLK is low in the first half of each period and high in the second
    places = [(release / PERIOD) % 1 for _, release in RESETS]
    assert [place >= 0.5 for place in places] == [True, False]
    assert all(0.1 < place % 0.5 < 0.4 for place in places)


def test_phase_overlap_is_negative():
    assert measure(dead=-0.5)["phase_dead_ns"] == pytest.approx(-0.5, abs=0.006)


@pytest.mark.parametrize("period", [7, 12], ids=["first_window", "second_window"])
def test_least_dead_time_is_found_in_either_window(period):
    assert measure(late_dead=1.1, late_period=period)["phase_dead_ns"] == pytest.approx(1.1, abs=0.006)


def test_least_dead_time_is_the_smaller_of_two_unequal():
    # The nominal gaps against one shortened gap, then the shortened value raised above nominal
    assert measure(dead=1.4, late_dead=1.2, late_period=5)["phase_dead_ns"] == pytest.approx(1.2, abs=0.006)
    assert measure(dead=1.2, late_dead=1.4, late_period=5)["phase_dead_ns"] == pytest.approx(1.2, abs=0.006)


def test_wrong_first_phase_is_reported():
    assert measure(first=3)["first_phase"] == 3


def test_phase_high_during_reset_is_reported():
    assert measure(reset_leak=0.3)["reset_phase_v"] == pytest.approx(0.3, abs=1e-6)


def every_complement(drop):
    return {(f"{phase}B", index): drop for phase in clock.PHASES for index in range(len(RESETS))}


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("drop", [0.101, 0.099, -0.099, -0.101], ids=["past_max", "inside_max", "inside_min", "past_min"])
def test_reset_complement_drop_is_taken_against_the_supply(vdd, drop):
    # One complement sags in the second reset, or every complement sits above the supply
    drops = {("PHI2B", 1): drop} if drop > 0 else every_complement(drop)
    result = measure(vdd=vdd, reset_drops=drops)
    assert result["reset_complement_drop_v"] == pytest.approx(drop, abs=1e-6)
    assert result["reset_complement_v"] == pytest.approx(vdd - drop, abs=1e-6)


def test_held_complements_read_a_small_drop_at_the_low_supply():
    result = measure(vdd=1.62, reset_drops=every_complement(0.004))
    assert result["reset_complement_v"] == pytest.approx(1.616, abs=1e-6)
    assert result["reset_complement_drop_v"] == pytest.approx(0.004, abs=1e-6)


@pytest.mark.parametrize("drops", [
    {("PHI2B", 0): 0.05, ("PHI4B", 1): 0.08},
    {("PHI2B", 0): 0.08, ("PHI4B", 1): 0.05},
    {("PHI1B", 1): 0.03, ("PHI3B", 1): 0.08},
    {("PHI1B", 1): 0.08, ("PHI3B", 1): 0.03},
], ids=["second_reset_lower", "first_reset_lower", "later_phase_lower", "earlier_phase_lower"])
def test_largest_complement_drop_is_taken(drops):
    assert measure(reset_drops=drops)["reset_complement_drop_v"] == pytest.approx(0.08, abs=1e-6)


def test_missing_dacw_edges_void_the_run():
    drawing = Drawing()
    time, waves, supply = drawing.waves()
    waves["DACW"] = numpy.zeros_like(time)
    with pytest.raises(ClockError, match="DACW"):
        figures(time, waves, supply, VDD, 1.0 * NS)


def test_no_phase_after_release_voids_the_run():
    drawing = Drawing()
    time, waves, supply = drawing.waves()
    for phase in clock.PHASES:
        waves[phase] = numpy.zeros_like(time)
    with pytest.raises(ClockError, match="phase"):
        figures(time, waves, supply, VDD, 1.0 * NS)


# Waveform files


def write_table(path, rows, columns):
    path.write_text("\n".join(" ".join(f"{value:g}" for value in numpy.arange(columns) + row) for row in range(rows)))


def waves_table(supply=VDD, rows=200):
    """Time, every port, the supply voltage and the supply source's current, as the deck writes them."""
    supply = numpy.broadcast_to(numpy.asarray(supply, dtype=float), (rows,))
    return numpy.column_stack([numpy.arange(rows) * 1e-9] + [numpy.ones(rows)] * 16 + [supply, numpy.full(rows, -2e-6)])


def test_waves_file_reads_with_current_sign(tmp_path):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table())
    time, waves, supply = read_waves(path, VDD)
    assert set(waves) == set(clock.PORT_ORDER)
    assert supply[0] == pytest.approx(2e-6)


@pytest.mark.parametrize("run, given", [(1.8, 1.62), (1.62, 1.8), (1.98, 1.8), (1.8, 1.98), (1.8, 1.7985), (1.8, 1.8015)])
def test_waves_run_at_another_supply_are_refused(tmp_path, run, given):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table(run))
    with pytest.raises(clock.SimulationError, match="VDD"):
        read_waves(path, given)


@pytest.mark.parametrize("run, given", [(1.62, 1.62), (1.98, 1.98), (1.8, 1.7995), (1.8, 1.8005)])
def test_waves_run_at_the_given_supply_are_read(tmp_path, run, given):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table(run))
    read_waves(path, given)


def test_supply_that_moves_in_one_row_is_refused(tmp_path):
    path = tmp_path / "waves.txt"
    supply = numpy.full(200, VDD)
    supply[150] = VDD - 0.002
    numpy.savetxt(path, waves_table(supply))
    with pytest.raises(clock.SimulationError, match="VDD"):
        read_waves(path, VDD)


@pytest.mark.parametrize("name, text", [
    ("missing", None),
    ("garbled", "0 1 2 x\n"),
    ("short_columns", "\n".join("0 1 2 3" for _ in range(200))),
    ("nan", "\n".join(" ".join(["nan"] * 19) for _ in range(200))),
    ("few_rows", "\n".join(" ".join(["1"] * 19) for _ in range(5))),
    ("no_supply_column", "\n".join(" ".join(["1"] * 18) for _ in range(200))),
])
def test_bad_waves_file_is_refused(tmp_path, name, text):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(clock.SimulationError):
        read_waves(path, VDD)


def test_time_going_back_is_refused(tmp_path):
    path = tmp_path / "waves.txt"
    table = waves_table()
    table[:, 0] = numpy.r_[numpy.arange(150), numpy.arange(50)] * 1e-9
    numpy.savetxt(path, table)
    with pytest.raises(clock.SimulationError, match="advance"):
        read_waves(path, VDD)


# Bench inputs


@pytest.fixture
def inputs(bench_files):
    return ["--decision", "tt=1.147", *bench_files, "--corner", "tt"]


@pytest.mark.parametrize("vdd", ["nan", "inf", "0", "-1.8"])
def test_supply_that_is_not_a_voltage_is_refused(inputs, capsys, vdd):
    with pytest.raises(SystemExit) as stopped:
        clock.main(inputs + [f"--vdd={vdd}"])
    assert stopped.value.code == 2
    assert "not a positive number of volts" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, says", [("", "no vdd"), ("1,8", "not a positive number"), ("x", "not a positive number")])
def test_missing_or_garbled_supply_is_refused(inputs, capsys, monkeypatch, vdd, says):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit) as stopped:
        clock.main(inputs)
    assert stopped.value.code == 2
    assert says in capsys.readouterr().err


# Decision times


VALUES = "row,where,value,unit,netlist\ncomparator_decision,tt,1.1474,ns,layout\ncomparator_decision,ss_cold,1.4185,ns,layout\n" \
         "comparator_memory,tt,0.0,uV,layout\n"


def test_decisions_parse():
    assert clock.decisions("tt=1.147, ss_cold=1.419") == {"tt": pytest.approx(1.147e-9), "ss_cold": pytest.approx(1.419e-9)}


@pytest.mark.parametrize("text", ["tt", "tt=", "=1.1", "tt=x", "tt=-1", "tt=80"])
def test_garbled_decisions_are_refused(text):
    with pytest.raises(ValueError):
        clock.decisions(text)


def test_agreeing_decisions_pass():
    assert stale_decisions(VALUES, {"tt": 1.147e-9, "ss_cold": 1.419e-9}) == []


@pytest.mark.parametrize("given", [1.1474 * 1.021, 1.1474 * 0.979], ids=["high", "low"])
def test_decision_just_past_two_percent_is_stale(given):
    problems = stale_decisions(VALUES, {"tt": given * 1e-9, "ss_cold": 1.419e-9})
    assert len(problems) == 1 and problems[0].startswith("tt")


def test_missing_and_extra_corners_are_stale():
    assert [p.split(":")[0] for p in stale_decisions(VALUES, {"tt": 1.147e-9, "ff_hot": 0.933e-9})] == ["ff_hot", "ss_cold"]


@pytest.mark.parametrize("text", [
    "",
    "a,b\n1,2\n",
    "row,where,value,unit\ncomparator_decision,tt,x,ns\n",
    "row,where,value,unit\ncomparator_decision,tt,nan,ns\n",
    "row,where,value,unit\ncomparator_decision,tt,1.1,us\n",
])
def test_garbled_values_table_is_refused(text):
    with pytest.raises(ValueError):
        stale_decisions(text, {"tt": 1.147e-9})


# Deck loads


def test_deck_loads_the_switches_and_the_comparator(tmp_path):
    deck = clock.build_deck(tmp_path / "cell.spice", tmp_path / "header.spice", "clock_generator")
    print("\n".join(line for line in deck.splitlines() if line.startswith("cload")))
    assert "\ncload_clk1 clk1 0 4e-14\n" in deck and "\ncload_clk2 clk2 0 5e-14\n" in deck
    assert "\ncload_comparator_clk1 clk1 0 5.6e-14\n" in deck and "\ncload_comparator_clk2 clk2 0 1.45e-14\n" in deck
    assert deck.count("\ncload_comparator_") == 2


# Shared readers


def test_transition_of_a_ramp():
    time = numpy.linspace(0, 10e-9, 1001)
    falling = numpy.clip(1.8 - (time - 4e-9) / 1e-9 * 1.8, 0, 1.8)
    rising = 1.8 - falling
    assert clock.transition(time, falling, 4.5e-9, False, 1.8) == pytest.approx(0.6e-9, rel=1e-6)
    assert clock.transition(time, rising, 4.5e-9, True, 1.8) == pytest.approx(0.6e-9, rel=1e-6)
    assert clock.transition(time, rising, 4.5e-9, True, 1.8, (0.1, 0.9)) == pytest.approx(0.8e-9, rel=1e-6)


def test_transition_without_both_levels_fails():
    time = numpy.linspace(0, 10e-9, 1001)
    stalled = numpy.clip((time - 4e-9) / 1e-9 * 1.8, 0, 1.2)
    with pytest.raises(ClockError, match="does not pass both"):
        clock.transition(time, stalled, 4.4e-9, True, 1.8)


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\ncomparator_decision,tt,1.2,ns\ncomparator_decision,tt,1.3,ns\n", "twice"),
    ("row,where,value,unit\ncomparator_decision,tt,0,ns\n", "above zero"),
    ("row,where,value,unit\ncomparator_decision,tt,1.2\n", "line 2"),
])
def test_row_values_refuse_a_bad_entry(text, words):
    with pytest.raises(ValueError, match=words):
        clock.row_values(text)


def test_row_values_take_zero_and_negative_figures_when_asked():
    text = "row,where,value,unit\ncontrol_first_clk1,tt,-2.43,ns\ncontrol_first_clk1,ss_cold,0,ns\n"
    assert clock.row_values(text, "control_first_clk1", positive=False) == {"tt": -2.43, "ss_cold": 0.0}
    with pytest.raises(ValueError, match="above zero"):
        clock.row_values(text, "control_first_clk1")
    with pytest.raises(ValueError, match="not a number"):
        clock.row_values(text.replace("-2.43", "nan"), "control_first_clk1", positive=False)


def test_row_values_keep_only_the_row_asked_for():
    text = "row,where,value,unit\ncomparator_decision,tt,1.2,ns\nother,tt,5,uA\ncomparator_decision,ff_hot,0.9,ns\n"
    assert clock.row_values(text) == {"tt": 1.2, "ff_hot": 0.9}
    assert clock.row_values(text, "other", "uA") == {"tt": 5.0}
