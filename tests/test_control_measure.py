"""Switch control figures on drawn waveforms."""

import math
import tomllib
from pathlib import Path

import numpy
import pytest

from gossamer_charge.blocks.clock_generator import CONTROL_OUTPUTS, CONTROL_PORTS, CONTROLS, STAGES
from gossamer_charge.measure import clock, control
from gossamer_charge.measure.clock import EDGE, PERIOD, ClockError, Edges
from gossamer_charge.measure.control import (DECISION_SLACK, DECISIONS, RESET_CLOSED, RESET_OPEN, RESET_SETTLE, RESETS,
                                             STOP, build_deck, closed_intervals, figures, loads, make_before_move,
                                             pattern_source, read_waves, separation, union)
from gossamer_charge.measure.ngspice import SimulationError

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff" / "modulator_sky130.toml"
VDD = 1.8
NS = 1e-9
INF = math.inf
PORTS = CONTROL_PORTS[:-2]

# Keep drawn times in ns
P = PERIOD / NS
END = STOP / NS
RAMP = 0.1
GRID = 0.25
ASSERTED = [asserted / NS for asserted, _ in RESETS]
RELEASED = [None if release is None else release / NS for _, release in RESETS]

# Place fixed edges after CLK rising, CLK falling and YRST rising
OPEN = 0.1
CLK2_FALL = 0.15
CLK1_FALL = 0.1
Y_RESET = 0.1

# Set the nominal delays
ORDER = 1.2
DEAD = 1.5
CLK1_AFTER = 2.0
CLOCK_DEAD = 1.6
DACW_DELAY = 4.0
MOVE = 0.8
SKEW = 0.1
CLEAR = 0.5
HOLD = 4.0
RELEASE = 0.4
FIRST_LEAD = 0.3
PRECHARGE_RELEASE = 0.2
DECISION = 1.0
CURRENT = 12.0


# Combine the spans where a signal is high


def tidy(spans):
    joined = []
    for start, end in sorted(spans):
        if end <= start:
            continue
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def both(*signals):
    result = signals[0]
    for other in signals[1:]:
        result = tidy([(max(a, c), min(b, d)) for a, b in result for c, d in other])
    return result


def either(*signals):
    return tidy([span for spans in signals for span in spans])


def inverse(spans):
    bounds = [-INF] + [moment for span in spans for moment in span] + [INF]
    return tidy(list(zip(bounds[::2], bounds[1::2])))


def later(spans, delay):
    return [(start + delay, end + delay) for start, end in spans]


def held_for(spans, delay):
    return both(spans, later(spans, delay))


def moved(rise=0.0, fall=0.0, periods=(-INF, INF)):
    """Move the edges of each span that begins within the periods."""
    first, last = periods[0] * P, periods[1] * P

    def edit(spans):
        return [(start + rise, end + fall) if first <= start < last else (start, end) for start, end in spans]
    return edit


def shift(name, rise=0.0, fall=0.0, periods=(-INF, INF)):
    return {"edits": [(name, moved(rise, fall, periods))]}


def extra(name, start, end):
    return {"edits": [(name, lambda spans: spans + [(start, end)])]}


def merged(*changes):
    result = {}
    for change in changes:
        for key, value in change.items():
            if isinstance(value, list):
                result[key] = result.get(key, []) + value
            elif isinstance(value, dict):
                result[key] = result.get(key, {}) | value
            else:
                result[key] = value
    return result


def outline(spans, name):
    """Corner times and levels of a signal with RAMP edges centred on its span ends."""
    level = float(any(start <= 0 < end for start, end in spans))
    times, levels = [0.0], [level]
    for start, end in spans:
        for moment, new in ((start, 1.0), (end, 0.0)):
            if 0 < moment < END:
                times += [moment - RAMP / 2, moment + RAMP / 2]
                levels += [1.0 - new, new]
    times.append(END)
    levels.append(levels[-1])
    if numpy.any(numpy.diff(times) <= 0):
        raise ValueError(f"{name} is drawn with edges closer than the ramp")
    return numpy.array(times), numpy.array(levels)


class Drawing:
    """Every port of the block over the bench's resets and decisions, with the changes asked for."""

    def __init__(self, order=ORDER, dead=DEAD, clk1_after=CLK1_AFTER, clock_dead=CLOCK_DEAD, dacw_delay=DACW_DELAY,
                 move=MOVE, skew=SKEW, decision=DECISION, current=CURRENT, vdd=VDD, holds=None, clears=None,
                 releases=None, firsts=None, first_leads=None, skews=None, levels=None, edits=()):
        self.vdd, self.decision, self.current = vdd, decision, current
        self.levels = levels or {}
        indices = range(len(RESETS))
        holds = {index: HOLD for index in indices} | (holds or {})
        clears = {index: CLEAR for index in indices} | (clears or {})
        releases = {index: RELEASE for index in indices} | (releases or {})
        firsts = {index: 1 for index in indices} | (firsts or {})
        first_leads = {index: FIRST_LEAD for index in indices} | (first_leads or {})
        changes = {}
        for name, change in edits:
            changes.setdefault(name, []).append(change)
        self.spans = spans = {}

        def put(name, drawn):
            for change in changes.get(name, []):
                drawn = change(drawn)
            spans[name] = tidy(drawn)
            return spans[name]

        # Start each period at a CLK rise, with its ring clock
        rises = [(n + 0.5) * P for n in range(math.ceil(END / P)) if (n + 0.5) * P < END]
        rings = [rise + OPEN + order for rise in rises]
        put("CLK", [(rise, rise + P / 2) for rise in rises])
        put("RST", [(-INF if asserted <= 0 else asserted, INF if release is None else release)
                    for asserted, release in zip(ASSERTED, RELEASED)])

        # Reset the hold plates, precharge C_FB and restart the ring around each reset
        holding, precharging, running, phases = [], [], [], {stage: [] for stage in STAGES}
        for index, (asserted, release) in enumerate(zip(ASSERTED, RELEASED)):
            closed = -INF if asserted <= 0 else asserted + holds[index]
            if release is None:
                holding.append((closed, INF))
                precharging.append((closed, INF))
                continue
            second_fall = (math.floor(release / P) + 2) * P
            first = next(n for n, ring in enumerate(rings) if ring > second_fall)
            following = ASSERTED[index + 1] if index + 1 < len(ASSERTED) else INF
            stopped = following + clears.get(index + 1, 0.0)
            holding.append((closed, second_fall + releases[index]))
            precharging.append((closed, rings[first] + PRECHARGE_RELEASE))
            running.append((rings[first], stopped))
            for n in range(first, len(rings)):
                if rings[n] >= following:
                    break
                stage = (firsts[index] - 1 + n - first) % 4 + 1
                rise = rings[n] + (first_leads[index] if n == first else dead)
                fall = rings[n + 1] if n + 1 < len(rings) and rings[n + 1] < following else stopped
                phases[stage].append((rise, fall))
        hold = put("HOLDRST", holding)
        yrst = put("YRST", precharging)
        run = tidy(running)

        # Draw the comparator clocks and the DAC window
        clk1 = put("CLK1", [(ring + clk1_after, rise + P / 2 + CLK1_FALL) for rise, ring in zip(rises, rings)])
        put("CLK2", [(-INF, rises[0] + CLK2_FALL)]
            + [(rise + P / 2 + CLK1_FALL + clock_dead, rise + P + CLK2_FALL) for rise in rises])
        dacw = put("DACW", both([(rise + P / 2 + CLK1_FALL + dacw_delay, rise + P + OPEN) for rise in rises], run))

        # Apply each decision that YRST does not hold
        events = [(start + Y_RESET, 0) for start, _ in yrst if start > -INF]
        for rise in rises:
            sampled = rise + P / 2 + CLK1_FALL
            if not any(start <= sampled < end for start, end in yrst):
                events.append((sampled + decision, DECISIONS.get(round((rise + P / 2) / P), 0)))
        high, opened = [], None
        for moment, level in sorted(events):
            if level and opened is None:
                opened = moment
            elif not level and opened is not None:
                high.append((opened, moment))
                opened = None
        if opened is not None:
            high.append((opened, INF))
        y = put("Y", high)
        yb = put("YB", inverse(y))

        # Gate the switch controls as the decode does
        phase = {stage: put(f"PHI{stage}", phases[stage]) for stage in STAGES}
        for stage in STAGES:
            put(f"DACH{stage}", both(phase[stage], dacw, y))
            put(f"DACL{stage}", both(phase[stage], dacw, yb))
            first_share = put(f"FIRST{stage}", either(phase[stage % 4 + 1], hold))
            second_share = put(f"SECOND{stage}", both(phase[(stage + 1) % 4 + 1], clk1))
            put(f"BOTTOM{stage}", either(held_for(first_share, move), held_for(second_share, move)))
        put("ZERO", spans["CLK2"])
        put("FBSHARE", both(clk1, run))
        put("FBH", both(dacw, y))
        put("FBL", either(both(dacw, yb), yrst))

        # Lag each complement by its skew
        skews = skews or {}
        for name in CONTROLS:
            spans[f"{name}B"] = inverse(later(spans[name], skews.get(name, skew)))

    def waves(self):
        outlines = {name: outline(self.spans[name], name) for name in PORTS}
        grid = numpy.unique(numpy.concatenate([numpy.arange(0.0, END, GRID), [END]]
                                              + [times for times, _ in outlines.values()]))

        # Merge corners that rounding has split, so a written table still advances in time
        grid = grid[numpy.concatenate([[True], numpy.diff(grid) > 1e-4])]
        waves = {name: self.vdd * numpy.interp(grid, times, levels) for name, (times, levels) in outlines.items()}

        # Hold the given levels while RST is high, over a little more than the span that the bench reads
        for (name, index), voltage in self.levels.items():
            asserted, release = ASSERTED[index], RELEASED[index]
            opened = name.removesuffix("B") in RESET_OPEN
            settle = clock.CLEAR_ALLOWANCE if opened else RESET_SETTLE
            begin = 0.0 if asserted <= 0 else asserted + settle / NS - 0.1
            end = END if release is None else release + 0.04
            waves[name] = numpy.where((grid >= begin) & (grid <= end), voltage, waves[name])
        return grid * NS, waves, numpy.full(grid.size, self.current * 1e-6)


def test_open_control_is_read_from_the_clearing_allowance():
    time, waves, supply = Drawing().waves()
    asserted = ASSERTED[1] * NS
    late = (time >= asserted + 3e-9) & (time <= asserted + 5e-9)
    waves["PHI1"] = numpy.where(late, 0.2, waves["PHI1"])
    waves["FIRST1"] = numpy.where(late, VDD - 0.3, waves["FIRST1"])
    result = figures(time, waves, supply, VDD, DECISION * NS)
    print(f"PHI1 at 0.2 V and FIRST1 0.3 V low from 3 to 5 ns after RST rises: open {result['reset_open_v']:.3f} V, "
          f"closed {result['reset_closed_v']:.3f} V")
    assert result["reset_open_v"] == pytest.approx(0.2, abs=1e-3)
    assert result["reset_closed_v"] < 0.01


def measure(given=None, **changes):
    drawing = Drawing(**changes)
    time, waves, supply = drawing.waves()
    return figures(time, waves, supply, drawing.vdd, (drawing.decision if given is None else given) * NS)


def run_void(waves_change, match, given=DECISION):
    time, waves, supply = Drawing().waves()
    waves_change(time, waves)
    with pytest.raises(ClockError, match=match) as raised:
        figures(time, waves, supply, VDD, given * NS)
    print(f"void: {raised.value}")


@pytest.fixture(scope="module")
def nominal():
    return measure()


@pytest.fixture(scope="module")
def rows():
    data = tomllib.loads(SIGNOFF.read_text())
    return {row["figure"].removeprefix("control."): row for row in data["spec"]
            if row["figure"].startswith("control.")}


# Read back the drawn figures


def release_for(gap):
    """Delay from the second CLK fall after a release to HOLDRST opening that leaves gap before PHI1 rises."""
    return P / 2 + OPEN + ORDER + FIRST_LEAD - gap


EXPECTED = {
    "phase_dead_ns": DEAD,
    "clock_dead_ns": CLOCK_DEAD,
    "share_gap_ns": max(DEAD, CLK1_AFTER),
    "input_share_gap_ns": DEAD,
    "input_bottom_gap_ns": DEAD + MOVE,
    "dac_gap_ns": 3.5 * P + DACW_DELAY,
    "dac_share_gap_ns": ORDER + DEAD,
    "zero_gap_ns": CLOCK_DEAD,
    "precharge_gap_ns": HOLD - CLEAR,
    "feedback_gap_ns": CLK1_AFTER - PRECHARGE_RELEASE,
    "reset_precharge_gap_ns": HOLD - CLEAR,
    "make_before_move_ns": MOVE,
    "dacw_phase_ns": ORDER,
    "clk1_phase_ns": CLK1_AFTER,
    "dacw_delay_ns": DACW_DELAY,
    "dacw_margin_ns": DACW_DELAY - DECISION - 2.0,
    "window_ns": P / 2 - DACW_DELAY,
    "complement_skew_ns": SKEW,
    "reset_open_v": 0.0,
    "reset_closed_v": 0.0,
    "reset_clear_ns": CLEAR,
    "reset_close_ns": HOLD + MOVE,
    "release_gap_ns": P / 2 + OPEN + ORDER + FIRST_LEAD - RELEASE,
    "first_phase": 1,
    "first_clk1_ns": FIRST_LEAD - CLK1_AFTER,
    "decision_applied_ns": DECISION,
    "supply_ua": CURRENT,
}


def test_every_figure_is_drawn(nominal):
    print(f"figures: {', '.join(nominal)}")
    assert set(nominal) == set(EXPECTED)


@pytest.mark.parametrize("figure, expected", EXPECTED.items(), ids=EXPECTED)
def test_drawn_figure_is_read_back(nominal, figure, expected):
    print(f"{figure} = {nominal[figure]:.4f}, drawn {expected:.4f}")
    assert nominal[figure] == pytest.approx(expected, abs=0.002)


def test_dac_window_that_rst_cuts_short_is_left_out(nominal):
    # Take DACH4, which closes after the CLK1 fall at 10 periods and which RST opens at 10.3 periods
    cut = Drawing().spans["DACH4"][-1]
    print(f"DACH4 closed for {cut[1] - cut[0]:.4f} ns before RST, window_ns = {nominal['window_ns']:.4f}")
    assert cut[1] - cut[0] < 30.0
    assert nominal["window_ns"] == pytest.approx(P / 2 - DACW_DELAY, abs=0.002)


def test_every_dac_switch_closes_in_normal_operation():
    drawing = Drawing()
    closings = {name: [start for start, _ in drawing.spans[name]] for name in CONTROLS}
    windows = [(2.5 * P, ASSERTED[1]), (14.5 * P, ASSERTED[2])]
    for name in (f"{kind}{stage}" for kind in ("DACH", "DACL") for stage in STAGES):
        print(f"{name} closes at {[round(moment / P, 2) for moment in closings[name]]} periods")
        assert any(start <= moment < end for moment in closings[name] for start, end in windows)


# Read each figure just past its signoff limit


def open_past_rails(excess):
    return {(name + suffix, index): level for index in range(len(RESETS)) for name in RESET_OPEN
            for suffix, level in (("", -excess), ("B", VDD + excess))}


def closed_past_rails(excess):
    return {(name + suffix, index): level for index in range(len(RESETS)) for name in RESET_CLOSED
            for suffix, level in (("", VDD + excess), ("B", -excess)) if name + suffix in PORTS}


def limit(figure, bound, changes, reading):
    return pytest.param(figure, bound, changes, reading, id=f"{figure}_{bound}")


DAC_RISE = CLK1_FALL + DACW_DELAY
LIMITS = [
    limit("share_gap_ns", "min", shift("SECOND3", rise=0.99 - CLK1_AFTER), 0.99),
    limit("input_share_gap_ns", "min", shift("FIRST2", rise=0.99 - DEAD), 0.99),
    limit("input_bottom_gap_ns", "min", shift("BOTTOM1", rise=0.99 - DEAD - MOVE), 0.99),
    limit("dac_gap_ns", "min", extra("DACL2", 8 * P + DAC_RISE - 1.99, 8 * P + DAC_RISE - 0.99), 0.99),
    limit("dac_share_gap_ns", "min", shift("FIRST3", rise=0.99 - ORDER - DEAD), 0.99),
    limit("zero_gap_ns", "min", shift("ZERO", rise=0.99 - CLOCK_DEAD), 0.99),
    limit("precharge_gap_ns", "min", shift("FBL", rise=0.99 - HOLD + CLEAR, periods=(10.3, 10.4)), 0.99),
    limit("feedback_gap_ns", "min", shift("FBSHARE", rise=0.99 - CLK1_AFTER + PRECHARGE_RELEASE), 0.99),
    limit("reset_precharge_gap_ns", "min", shift("HOLDRST", rise=0.99 - HOLD + CLEAR), 0.99),
    limit("make_before_move_ns", "min", {"move": 0.49}, 0.49),
    limit("phase_dead_ns", "min", {"dead": 0.99}, 0.99),
    limit("clock_dead_ns", "min", {"clock_dead": 0.99}, 0.99),
    limit("dacw_phase_ns", "min", {"order": 0.49}, 0.49),
    limit("clk1_phase_ns", "min", {"clk1_after": 0.99}, 0.99),
    limit("dacw_margin_ns", "min", {"dacw_delay": 2.99}, -0.01),
    limit("window_ns", "min", {"dacw_delay": P / 2 - 40.79}, 40.79),
    limit("complement_skew_ns", "max", {"skew": 0.51}, 0.51),
    limit("reset_open_v", "max", {"levels": {("PHI3", 1): 0.101}}, 0.101),
    limit("reset_open_v", "min", {"levels": open_past_rails(0.101)}, -0.101),
    limit("reset_closed_v", "max", {"levels": {("BOTTOM2B", 1): 0.101}}, 0.101),
    limit("reset_closed_v", "min", {"levels": closed_past_rails(0.101)}, -0.101),
    limit("reset_clear_ns", "max", {"clears": {1: 2.01}}, 2.01),
    limit("release_gap_ns", "min", {"releases": {0: release_for(0.99)}}, 0.99),
    limit("first_phase", "max", {"firsts": {1: 2}}, 2),
    limit("first_clk1_ns", "max", {"first_leads": {0: 2.51 + CLK1_AFTER}}, 2.51),
    limit("first_clk1_ns", "min", {"first_leads": {1: -2.51 + CLK1_AFTER}}, -2.51),
    limit("supply_ua", "max", {"current": 20.01}, 20.01),
]


def test_every_control_row_has_a_case_past_each_limit(rows):
    covered = {tuple(case.values[:2]) for case in LIMITS}
    wanted = {(figure, bound) for figure, row in rows.items() for bound in ("min", "max") if bound in row}

    # Skip the lower bound of first_phase, because no phase is numbered below 1
    wanted.discard(("first_phase", "min"))
    print(f"{len(rows)} control rows, {len(wanted)} limits")
    assert wanted <= covered


@pytest.mark.parametrize("figure, bound, changes, reading", LIMITS)
def test_figure_just_past_its_limit(rows, figure, bound, changes, reading):
    value = measure(**changes)[figure]
    limit = rows[figure][bound]
    print(f"{figure} = {value:.4f} against {bound} {limit:g}")
    assert value == pytest.approx(reading, abs=0.002)
    assert value < limit if bound == "min" else value > limit


@pytest.mark.parametrize("firsts, expected", [({0: 4}, 4), ({1: 2}, 2)], ids=["first_release", "second_release"])
def test_wrong_first_phase_after_either_release_is_reported(firsts, expected):
    result = measure(firsts=firsts)["first_phase"]
    print(f"first phase {result}, drawn {expected}")
    assert result == expected


# Pick the worst of two unequal values placed both ways round


def both_dac(stage, fall):
    return merged(shift(f"DACH{stage}", fall=fall), shift(f"DACL{stage}", fall=fall))


def dac_before(stage, rise, gap):
    """A DAC switch of the other kind that opens gap before this one closes."""
    return extra(f"DACL{stage}", rise - gap - 1.0, rise - gap)


def fbshare_after_release(gap):
    moment = 2 * P + RELEASE + gap - (2.5 * P + OPEN + ORDER + CLK1_AFTER)
    return shift("FBSHARE", rise=moment, periods=(2.5, 3))


PICKS = [
    pytest.param("share_gap_ns", (lambda x: shift("SECOND1", rise=x - CLK1_AFTER),
                                  lambda x: shift("SECOND3", rise=x - CLK1_AFTER)), (1.1, 1.3), 1.1, id="share_stages"),
    pytest.param("input_share_gap_ns", (lambda x: shift("FIRST2", rise=x - DEAD),
                                        lambda x: shift("FIRST4", rise=x - DEAD)), (1.1, 1.3), 1.1,
                 id="input_share_stages"),
    pytest.param("input_bottom_gap_ns", (lambda x: shift("BOTTOM1", rise=x - DEAD - MOVE),
                                         lambda x: shift("BOTTOM3", rise=x - DEAD - MOVE)), (1.1, 1.3), 1.1,
                 id="input_bottom_stages"),
    pytest.param("dac_gap_ns", (lambda x: dac_before(2, 8 * P + DAC_RISE, x),
                                lambda x: dac_before(4, 10 * P + DAC_RISE, x)), (1.1, 1.3), 1.1, id="dac_stages"),
    pytest.param("dac_share_gap_ns", (lambda x: shift("FIRST1", rise=x - ORDER - DEAD),
                                      lambda x: shift("FIRST3", rise=x - ORDER - DEAD)), (1.1, 1.3), 1.1,
                 id="dac_share_stages"),
    pytest.param("zero_gap_ns", (lambda x: shift("SECOND2", fall=CLOCK_DEAD - x),
                                 lambda x: shift("FBSHARE", fall=CLOCK_DEAD - x)), (1.1, 1.3), 1.1,
                 id="zero_second_or_feedback"),
    pytest.param("precharge_gap_ns", (lambda x: shift("FBL", rise=x - HOLD + CLEAR, periods=(10.3, 10.4)),
                                      lambda x: shift("FBH", fall=P / 2 + DACW_DELAY - x, periods=(5, 5.5))),
                 (1.1, 1.3), 1.1, id="precharge_reset_or_window"),
    pytest.param("feedback_gap_ns", (lambda x: shift("FBSHARE", rise=x - CLK1_AFTER + PRECHARGE_RELEASE,
                                                     periods=(2.5, 3)),
                                     lambda x: shift("FBSHARE", rise=x - CLK1_AFTER + PRECHARGE_RELEASE,
                                                     periods=(14.5, 15))), (1.1, 1.3), 1.1, id="feedback_releases"),
    pytest.param("reset_precharge_gap_ns", (fbshare_after_release,
                                            lambda x: shift("HOLDRST", rise=x - HOLD + CLEAR, periods=(15.7, INF))),
                 (1.1, 1.3), 1.1, id="reset_precharge_release_or_reset"),
    pytest.param("make_before_move_ns", (lambda x: shift("BOTTOM2", rise=x - MOVE),
                                         lambda x: shift("BOTTOM4", rise=x - MOVE)), (0.55, 0.65), 0.55,
                 id="make_before_move_stages"),
    pytest.param("phase_dead_ns", (lambda x: shift("PHI4", rise=x - DEAD, periods=(5.5, 6.5)),
                                   lambda x: shift("PHI2", rise=x - DEAD, periods=(15.5, 16))), (1.1, 1.3), 1.1,
                 id="phase_dead_windows"),
    # Keep CLK1 rising after the old phase falls, which is 1.15 ns after CLK2 falls
    pytest.param("clock_dead_ns", (lambda x: shift("CLK2", rise=x - CLOCK_DEAD, periods=(4, 5)),
                                   lambda x: shift("CLK1", rise=x - (OPEN + ORDER + CLK1_AFTER - CLK2_FALL),
                                                   periods=(6.5, 7))), (1.2, 1.4), 1.2, id="clock_dead_ways"),
    pytest.param("dacw_phase_ns", (lambda x: both_dac(1, ORDER - x), lambda x: both_dac(3, ORDER - x)), (0.6, 0.8),
                 0.6, id="dacw_phase_stages"),
    pytest.param("clk1_phase_ns", (lambda x: shift("CLK1", rise=x - CLK1_AFTER, periods=(5.5, 6)),
                                   lambda x: shift("CLK1", rise=x - CLK1_AFTER, periods=(15.5, 16))), (1.1, 1.3), 1.1,
                 id="clk1_phase_windows"),
    pytest.param("dacw_delay_ns", (lambda x: shift("DACH1", rise=x - DACW_DELAY),
                                   lambda x: shift("DACL3", rise=x - DACW_DELAY)), (3.3, 3.6), 3.3,
                 id="dacw_delay_switches"),
    pytest.param("window_ns", (lambda x: shift("DACL1", fall=x - P / 2 + DACW_DELAY),
                               lambda x: shift("DACH3", fall=x - P / 2 + DACW_DELAY)), (20.0, 22.0), 20.0,
                 id="window_switches"),
    pytest.param("complement_skew_ns", (lambda x: {"skews": {"FIRST2": x}}, lambda x: {"skews": {"ZERO": x}}),
                 (0.3, 0.4), 0.4, id="skew_controls"),
    pytest.param("reset_open_v", (lambda x: {"levels": {("PHI3", 0): x}},
                                  lambda x: {"levels": {("FBSHAREB", 2): VDD - x}}), (0.05, 0.08), 0.08,
                 id="open_resets"),
    pytest.param("reset_closed_v", (lambda x: {"levels": {("FIRST1", 1): VDD - x}},
                                    lambda x: {"levels": {("YRST", 2): VDD - x}}), (0.05, 0.08), 0.08,
                 id="closed_resets"),
    pytest.param("reset_clear_ns", (lambda x: {"clears": {1: x}}, lambda x: {"clears": {2: x}}), (0.7, 1.1), 1.1,
                 id="clear_resets"),
    pytest.param("reset_close_ns", (lambda x: {"holds": {1: x}}, lambda x: {"holds": {2: x}}), (3.5, 4.5),
                 4.5 + MOVE, id="close_resets"),
    pytest.param("release_gap_ns", (lambda x: {"releases": {0: release_for(x)}},
                                    lambda x: {"releases": {1: release_for(x)}}), (1.1, 1.3), 1.1,
                 id="release_gap_releases"),
    pytest.param("first_clk1_ns", (lambda x: {"first_leads": {0: x + CLK1_AFTER}},
                                   lambda x: {"first_leads": {1: x + CLK1_AFTER}}), (-2.2, 1.0), -2.2,
                 id="first_clk1_negative_larger"),
    pytest.param("first_clk1_ns", (lambda x: {"first_leads": {0: x + CLK1_AFTER}},
                                   lambda x: {"first_leads": {1: x + CLK1_AFTER}}), (2.2, -1.0), 2.2,
                 id="first_clk1_positive_larger"),
    pytest.param("decision_applied_ns", (lambda x: shift("Y", rise=x - DECISION, periods=(5, 6)),
                                         lambda x: shift("Y", fall=x - DECISION, periods=(8, 9))), (1.03, 1.06), 1.06,
                 id="decision_y_or_yb"),
]


@pytest.mark.parametrize("order", ["as_listed", "swapped"])
@pytest.mark.parametrize("figure, places, values, expected", PICKS)
def test_worst_of_two_is_taken_either_way_round(figure, places, values, expected, order):
    placed = values if order == "as_listed" else values[::-1]
    value = measure(**merged(*(place(value) for place, value in zip(places, placed))))[figure]
    print(f"{figure} = {value:.4f} with {placed[0]:g} then {placed[1]:g}")
    assert value == pytest.approx(expected, abs=0.002)


def test_conflict_gap_taken_over_the_resets():
    # Close HOLDRST so soon after the third RST rise that the reset, not a phase change, gives the least gaps
    result = measure(holds={2: CLEAR + 1.0})
    print(f"share {result['share_gap_ns']:.4f}, reset precharge {result['reset_precharge_gap_ns']:.4f} ns")
    assert result["share_gap_ns"] == pytest.approx(1.0, abs=0.002)
    assert result["reset_precharge_gap_ns"] == pytest.approx(1.0, abs=0.002)


# Read overlaps and switches in the wrong order


@pytest.mark.parametrize("figure, changes", [
    ("share_gap_ns", shift("SECOND3", rise=-CLK1_AFTER - 0.4)),
    ("dac_gap_ns", extra("DACL2", 8 * P + DAC_RISE - 1.0, 8 * P + DAC_RISE + 0.4)),
    ("precharge_gap_ns", shift("FBL", rise=-HOLD + CLEAR - 0.4, periods=(10.3, 10.4))),
    ("make_before_move_ns", shift("BOTTOM2", rise=-MOVE - 0.4)),
], ids=["share_overlap", "dac_overlap", "precharge_overlap", "bottom_before_share"])
def test_overlap_or_early_bottom_plate_reads_negative(figure, changes):
    value = measure(**changes)[figure]
    print(f"{figure} = {value:.4f}")
    assert value == pytest.approx(-0.4, abs=0.002)


# Void the runs that give no figures


def flat(name, level):
    def change(time, waves):
        waves[name] = numpy.full_like(time, level)
        if f"{name}B" in waves:
            waves[f"{name}B"] = numpy.full_like(time, VDD - level)
    return change


@pytest.mark.parametrize("name", ["PHI2", "DACH1", "DACL3", "SECOND4", "BOTTOM1", "ZERO", "FBSHARE", "FBH"])
def test_control_that_never_closes_voids_the_run(name):
    run_void(flat(name, 0.0), f"{name} never closes in normal operation")


def test_precharge_closed_only_by_reset_voids_the_run():
    def follow_yrst(time, waves):
        waves["FBL"] = waves["YRST"].copy()
        waves["FBLB"] = VDD - waves["YRST"]
    run_void(follow_yrst, "FBL never closes in normal operation")


@pytest.mark.parametrize("level", [0.0, VDD], ids=["low", "high"])
def test_hold_plate_reset_that_never_closes_voids_the_run(level):
    run_void(flat("HOLDRST", level), "HOLDRST never closes")


def test_no_phase_after_either_release_voids_the_run():
    def no_phases(time, waves):
        for stage in STAGES:
            waves[f"PHI{stage}"] = numpy.zeros_like(time)
    run_void(no_phases, "phase rising after the release at 68.4 ns")


def test_no_phase_after_the_second_release_voids_the_run():
    def no_late_phases(time, waves):
        for stage in STAGES:
            waves[f"PHI{stage}"] = numpy.where(time > 11 * PERIOD, 0.0, waves[f"PHI{stage}"])
    run_void(no_late_phases, "phase rising after the release at 1191.4 ns")


@pytest.mark.parametrize("offset", [1.01, -1.01], ids=["late", "early"])
def test_decision_past_the_slack_voids_the_run(offset):
    with pytest.raises(ClockError, match="Y follows CLK1") as raised:
        measure(given=DECISION + offset * DECISION_SLACK / NS)
    print(f"void: {raised.value}")


def test_one_late_decision_voids_the_run():
    with pytest.raises(ClockError, match="Y follows CLK1") as raised:
        measure(**shift("Y", rise=1.01 * DECISION_SLACK / NS, periods=(5, 6)))
    print(f"void: {raised.value}")


@pytest.mark.parametrize("offset", [0.99, -0.99], ids=["late", "early"])
def test_decision_within_the_slack_is_measured(offset):
    given = DECISION + offset * DECISION_SLACK / NS
    result = measure(given=given)
    print(f"given {given:.3f} ns: applied {result['decision_applied_ns']:.4f}, margin {result['dacw_margin_ns']:.4f}")
    assert result["decision_applied_ns"] == pytest.approx(DECISION, abs=0.002)
    assert result["dacw_margin_ns"] == pytest.approx(DACW_DELAY - given - 2.0, abs=0.002)


def test_no_y_change_voids_the_run():
    def still(time, waves):
        flat("Y", 0.0)(time, waves)
        waves["YB"] = numpy.full_like(time, VDD)
    run_void(still, "Y never changes in normal operation")


def test_missing_port_fails():
    time, waves, supply = Drawing().waves()
    del waves["ZEROB"]
    with pytest.raises(KeyError) as raised:
        figures(time, waves, supply, VDD, DECISION * NS)
    print(f"missing {raised.value}")


# Check the deck


@pytest.fixture
def deck(tmp_path):
    return build_deck(tmp_path / "cell.spice", tmp_path / "header.spice", "clock_generator", VDD, 1.215 * NS)


def pwl(line):
    inner = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", repr(VDD)).split()
    return [(float(moment), float(level)) for moment, level in zip(inner[::2], inner[1::2])]


def test_deck_loads_every_output(deck):
    lines = [line for line in deck.splitlines() if line.startswith("cload_")]
    print("\n".join(lines[:3] + ["..."] + lines[-3:]))
    assert set(loads()) == set(CONTROL_OUTPUTS)
    wanted = [f"cload_{name.lower()} {name.lower()} 0 {value:.4g}" for name, value in loads().items()]
    assert sorted(lines) == sorted(wanted)
    for line in ("cload_phi1 phi1 0 2.75e-14", "cload_phi1b phi1b 0 2.988e-14", "cload_clk1 clk1 0 7.6e-14",
                 "cload_clk2 clk2 0 3.45e-14", "cload_yrst yrst 0 2.5e-14", "cload_zerob zerob 0 5.01e-14"):
        assert line in lines


def test_deck_loads_take_the_given_routing(tmp_path):
    text = build_deck(tmp_path / "cell.spice", tmp_path / "header.spice", "clock_generator", VDD, 1.215 * NS, wire=0.0)
    lines = [line for line in text.splitlines() if line.startswith("cload_")]
    print("\n".join(lines[:2]))
    assert "cload_phi1 phi1 0 7.5e-15" in lines and "cload_clk1 clk1 0 5.6e-14" in lines
    assert len(lines) == len(CONTROL_OUTPUTS)


def test_deck_drives_y_through_the_bridges(deck):
    lines = deck.splitlines()
    bridges = [line for line in lines if line.startswith(("a", ".model"))]
    print("\n".join(bridges))
    assert "adigital [clk1 pattern yrst] [clk1_d pattern_d yrst_d] to_digital" in lines
    assert "aclock clk1_d clk1_fall falling" in lines
    assert "adecide pattern_d clk1_fall null yrst_d y_d yb_d decide" in lines
    assert "aanalog [y_d yb_d] [y yb] to_analog" in lines
    assert any(line.startswith(".model to_digital adc_bridge(in_low=0.9 in_high=0.9 ") for line in lines)
    assert any(line.startswith(".model decide d_dff(clk_delay=1.115e-09 ") for line in lines)
    assert any(line.startswith(".model to_analog dac_bridge(out_low=0 out_high=1.8 ") for line in lines)
    assert f"xdut {' '.join(name.lower() for name in PORTS)} vdd 0 clock_generator" in lines


def test_deck_writes_the_columns_that_the_reader_takes(deck):
    line = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    print(line[:60] + " ...")
    assert line.split()[2:] == [f"v({name.lower()})" for name in PORTS] + ["v(vdd)", "i(vpower)"]


def test_deck_asserts_reset_three_times_and_holds_the_last(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vreset rst 0 "))
    points = pwl(line)
    print(line)
    expected = [(0.0, VDD), (0.7 * PERIOD, VDD), (0.7 * PERIOD + EDGE, 0.0), (10.3 * PERIOD, 0.0),
                (10.3 * PERIOD + EDGE, VDD), (12.2 * PERIOD, VDD), (12.2 * PERIOD + EDGE, 0.0), (15.7 * PERIOD, 0.0),
                (15.7 * PERIOD + EDGE, VDD)]
    assert [moment for moment, _ in points] == pytest.approx([moment for moment, _ in expected], rel=1e-9)
    assert [level for _, level in points] == [level for _, level in expected]
    levels = [level for _, level in points]
    asserted = (levels[0] == VDD) + sum(after > before for before, after in zip(levels, levels[1:]))
    assert asserted == 3 and points[-1] == (pytest.approx(15.7 * PERIOD + EDGE), VDD)


@pytest.mark.parametrize("decision", [2 * EDGE, 0.99 * 2 * EDGE, PERIOD / 4, 1.001 * PERIOD / 4, -1.0 * NS],
                         ids=["two_edges", "under_two_edges", "quarter_period", "over_quarter_period", "negative"])
def test_deck_refuses_a_decision_it_cannot_apply(tmp_path, decision):
    with pytest.raises(ValueError, match="decision time") as raised:
        build_deck(tmp_path / "cell.spice", tmp_path / "header.spice", "clock_generator", VDD, decision)
    print(raised.value)


@pytest.mark.parametrize("decision", [1.01 * 2 * EDGE, 0.999 * PERIOD / 4], ids=["over_two_edges", "under_quarter"])
def test_deck_takes_a_decision_just_inside_its_range(tmp_path, decision):
    text = build_deck(tmp_path / "cell.spice", tmp_path / "header.spice", "clock_generator", VDD, decision)
    print(f"{decision * 1e9:.4f} ns accepted")
    assert f"clk_delay={decision - EDGE / 2:.6g}" in text


def test_pattern_sets_each_decision_a_quarter_period_before_its_clk1_fall():
    points = pwl(pattern_source())
    times, levels = numpy.array(points).T
    for index in range(1, int(STOP / PERIOD) + 1):
        level = numpy.interp(index * PERIOD, times, levels)
        print(f"CLK1 fall {index}: pattern {level:g}")
        assert level == DECISIONS.get(index, 0)
    for (before, old), (after, new) in zip(points, points[1:]):
        if old != new:
            assert before / PERIOD + 0.25 == pytest.approx(round(before / PERIOD + 0.25), abs=1e-9)
            assert after - before == pytest.approx(EDGE)


def test_pattern_of_a_small_mapping():
    points = pwl(pattern_source({2: 1, 3: 0, 5: 1}))
    print(points)
    expected = [(0, 0), (1.75 * PERIOD, 0), (1.75 * PERIOD + EDGE, 1), (2.75 * PERIOD, 1), (2.75 * PERIOD + EDGE, 0),
                (4.75 * PERIOD, 0), (4.75 * PERIOD + EDGE, 1), (5.75 * PERIOD, 1), (5.75 * PERIOD + EDGE, 0)]
    assert points == [(pytest.approx(moment, rel=1e-9, abs=1e-18), level) for moment, level in expected]


# Read the waveform files


def waves_table(supply=VDD, rows=200, width=len(PORTS) + 3):
    """Time, every port, the supply and the supply source's current, as the deck writes them."""
    ports = [numpy.full(rows, float(column)) for column in range(width - 3)]
    rail = numpy.broadcast_to(numpy.asarray(supply, dtype=float), (rows,))
    return numpy.column_stack([numpy.arange(rows) * 1e-9] + ports + [rail, numpy.full(rows, -2e-6)])


def test_waves_file_reads_every_port_in_order(tmp_path):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table())
    time, waves, supply = read_waves(path, VDD)
    print(f"{len(waves)} ports, supply {supply[0] * 1e6:g} uA")
    assert list(waves) == list(PORTS)
    assert [waves[name][0] for name in PORTS] == list(range(len(PORTS)))
    assert supply[0] == pytest.approx(2e-6)


@pytest.mark.parametrize("run, given", [(1.8, 1.62), (1.62, 1.8), (1.8, 1.7985), (1.8, 1.8015)])
def test_waves_run_at_another_supply_are_refused(tmp_path, run, given):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table(run))
    with pytest.raises(SimulationError, match="VDD") as raised:
        read_waves(path, given)
    print(raised.value)


@pytest.mark.parametrize("run, given", [(1.8, 1.7995), (1.8, 1.8005)])
def test_waves_run_within_the_tolerance_are_read(tmp_path, run, given):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, waves_table(run))
    print(f"run at {run} V, given {given} V")
    read_waves(path, given)


@pytest.mark.parametrize("name, text", [
    ("missing", None),
    ("garbled", "0 1 2 x\n"),
    ("clock_bench_width", "\n".join(" ".join(["1"] * 19) for _ in range(200))),
    ("one_column_short", "\n".join(" ".join(["1"] * (len(PORTS) + 2)) for _ in range(200))),
    ("nan", "\n".join(" ".join(["nan"] * (len(PORTS) + 3)) for _ in range(200))),
    ("few_rows", "\n".join(" ".join(["1"] * (len(PORTS) + 3)) for _ in range(5))),
])
def test_bad_waves_file_is_refused(tmp_path, name, text):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError) as raised:
        read_waves(path, VDD)
    print(f"{name}: {raised.value}")


# Check the bench inputs


@pytest.fixture
def inputs(bench_files):
    return ["--decision", "tt=1.215,ss_cold=1.524", *bench_files]


def refused(arguments, capsys, says):
    with pytest.raises(SystemExit) as stopped:
        control.main(arguments)
    error = capsys.readouterr().err
    print(error.strip().splitlines()[-1])
    assert stopped.value.code == 2
    assert says in error


@pytest.mark.parametrize("vdd, says", [("", "no vdd"), ("1,8", "not a positive number"), ("x", "not a positive number"),
                                       ("nan", "not a positive number"), ("0", "not a positive number"),
                                       ("-1.8", "not a positive number")])
def test_missing_or_garbled_supply_is_refused(inputs, capsys, monkeypatch, vdd, says):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    refused(inputs + ["--corner", "tt"], capsys, says)


def test_corner_without_a_decision_time_is_refused(inputs, capsys):
    refused(inputs + ["--corner", "ss_hot", "--vdd", "1.8"], capsys, "no decision time for corner ss_hot")


@pytest.mark.parametrize("wire", ["-0.001", "1000", "nan"])
def test_routing_outside_its_range_is_refused(inputs, capsys, wire):
    refused(inputs + ["--corner", "tt", "--vdd", "1.8", f"--wire={wire}"], capsys, "lies outside 0 to 1000 fF")


@pytest.mark.parametrize("wire, line", [("0", "cload_phi1 phi1 0 7.5e-15"), ("999.9", "cload_phi1 phi1 0 1.007e-12")])
def test_routing_just_inside_its_range_reaches_the_deck(inputs, capsys, monkeypatch, tmp_path, wire, line):
    def run(deck, log, label, minutes):
        raise SimulationError("no simulator in this test")

    monkeypatch.setattr(control.ngspice, "run", run)
    code = control.main(inputs + ["--corner", "tt", "--vdd", "1.8", f"--wire={wire}"])
    deck = (tmp_path / "run" / "control.sp").read_text()
    print(f"--wire={wire}: {line in deck.splitlines()}, exit {code}")
    assert code == 1 and line in deck.splitlines()


def test_garbled_decision_is_refused(inputs, capsys):
    arguments = inputs + ["--corner", "tt", "--vdd", "1.8"]
    arguments[1] = "tt="
    refused(arguments, capsys, "is not CORNER=NANOSECONDS")


def test_bench_runs_with_its_corner_decision_time(inputs, capsys, monkeypatch, tmp_path):
    drawing = Drawing(decision=1.524)
    time, waves, supply = drawing.waves()

    # Stand in for ngspice with the drawn run
    def run(deck, log, label, minutes):
        table = numpy.column_stack([time] + [waves[name] for name in PORTS] + [numpy.full(time.size, VDD), -supply])
        numpy.savetxt(Path(deck).parent / "waves.txt", table, fmt="%.12g")
        return ""

    monkeypatch.setattr(control.ngspice, "run", run)
    code = control.main(inputs + ["--corner", "ss_cold", "--vdd", "1.8"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    lines = captured.out.splitlines()
    assert code == 0
    assert "clk_delay=1.424e-09" in (tmp_path / "run" / "control.sp").read_text()
    assert "decision_applied_ns = 1.5240" in lines
    assert f"dacw_margin_ns = {DACW_DELAY - 1.524 - 2.0:.4f}" in lines
    assert "first_phase = 1" in lines
    assert len(lines) == len(EXPECTED)


# Check the span helpers


def test_closed_intervals_pair_rises_with_falls():
    time = numpy.linspace(0.0, 10.0, 11)
    cases = [
        (Edges(numpy.array([1.0, 5.0]), numpy.array([3.0, 7.0])), [(1.0, 3.0), (5.0, 7.0)]),
        (Edges(numpy.array([5.0, 1.0]), numpy.array([7.0, 3.0])), [(1.0, 3.0), (5.0, 7.0)]),
        (Edges(numpy.array([4.0]), numpy.array([2.0])), [(0.0, 2.0), (4.0, 10.0)]),
        (Edges(numpy.array([6.0]), numpy.array([])), [(6.0, 10.0)]),
        (Edges(numpy.array([]), numpy.array([])), []),
    ]
    for edges, expected in cases:
        spans = closed_intervals(time, edges)
        print(f"rises {edges.rises}, falls {edges.falls}: {spans}")
        assert spans == expected


@pytest.mark.parametrize("first, second, expected", [
    ([(0.0, 1.0)], [(3.0, 4.0)], 2.0),
    ([(0.0, 2.0)], [(1.0, 3.0)], -1.0),
    ([(0.0, 1.0), (10.0, 11.0)], [(1.5, 2.0), (11.3, 12.0)], 0.3),
    ([(0.0, 1.0), (10.0, 11.0)], [(1.3, 2.0), (11.5, 12.0)], 0.3),
    ([(0.0, 10.0)], [(2.0, 3.0)], -1.0),
], ids=["apart", "overlap", "later_pair_closer", "earlier_pair_closer", "contained"])
def test_separation_either_way_round(first, second, expected):
    print(f"{first} and {second}: {separation(first, second)}")
    assert separation(first, second) == pytest.approx(expected)
    assert separation(second, first) == pytest.approx(expected)


def test_separation_of_nothing_is_none():
    assert separation([], [(0.0, 1.0)]) is None
    assert separation([(0.0, 1.0)], []) is None


def test_union_sorts_the_spans_of_every_name():
    spans = {"A": [(5.0, 6.0)], "B": [(1.0, 2.0), (8.0, 9.0)], "C": [(3.0, 4.0)]}
    print(union(spans, ("A", "B")))
    assert union(spans, ("A", "B")) == [(1.0, 2.0), (5.0, 6.0), (8.0, 9.0)]
    assert union(spans, ("B", "A")) == [(1.0, 2.0), (5.0, 6.0), (8.0, 9.0)]


@pytest.mark.parametrize("rises, shares, expected", [
    ([3.0], [(1.0, 5.0)], [2.0]),
    ([0.5], [(1.0, 5.0)], [-0.5]),
    ([5.0], [(1.0, 2.0), (6.0, 8.0)], [-1.0]),
    ([5.0], [(1.0, 4.0), (7.0, 8.0)], [-1.0]),
    ([5.0], [(7.0, 8.0), (1.0, 4.0)], [-1.0]),
    ([3.0], [(1.0, 5.0), (2.0, 6.0)], [2.0]),
    ([3.0], [(2.0, 6.0), (1.0, 5.0)], [2.0]),
    ([3.0, 7.0], [(2.0, 4.0), (6.5, 9.0)], [1.0, 0.5]),
    ([], [], []),
], ids=["held", "before", "nearer_after", "nearer_before", "nearer_before_listed_last", "longer_first",
        "longer_last", "each_rise", "nothing"])
def test_make_before_move(rises, shares, expected):
    leads = make_before_move(numpy.array(rises), shares)
    print(f"rises {rises}, shares {shares}: {leads}")
    assert leads == pytest.approx(expected)


def test_make_before_move_without_a_share_fails():
    with pytest.raises(ClockError, match="never do"):
        make_before_move(numpy.array([3.0]), [])
