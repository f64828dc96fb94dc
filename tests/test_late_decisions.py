"""Late decision rate study"""

import math
import sys
from pathlib import Path

import numpy
import pytest

# Import the study scripts, which import each other by name
STUDIES = Path(__file__).resolve().parents[1] / "studies"
if str(STUDIES) not in sys.path:
    sys.path.insert(0, str(STUDIES))

import late_decisions  # noqa: E402
from late_decisions import StudyError, Transient, density_at_zero, density_estimate, direct_count, fit_decision_times  # noqa: E402

AMPLITUDES = [1e-3, 100e-6, 10e-6, 3e-6, 1e-6]


# Fit


def test_fit_recovers_a_known_tau():
    times = [1.4e-9 + 80e-12 * math.log(1e-3 / amplitude) for amplitude in AMPLITUDES]
    fit = fit_decision_times(AMPLITUDES, times)
    assert fit.tau == pytest.approx(80e-12, rel=1e-9)
    assert fit.t0 == pytest.approx(1.4e-9, rel=1e-9)
    assert fit.residual < 1e-18


def test_fit_residual_and_inversion():
    rng = numpy.random.default_rng(1)
    times = [1.4e-9 + 80e-12 * math.log(1e-3 / amplitude) + 2e-12 * rng.standard_normal() for amplitude in AMPLITUDES]
    fit = fit_decision_times(AMPLITUDES, times)
    assert fit.tau == pytest.approx(80e-12, rel=0.05)
    assert 0.5e-12 < fit.residual < 4e-12
    available = 5.103e-9
    assert fit.time(fit.smallest_amplitude(available)) == pytest.approx(available, rel=1e-12)


@pytest.mark.parametrize("amplitudes, times", [
    ([1e-3, 1e-6], [1.4e-9, 2.0e-9]),
    ([1e-3, 0.0, 1e-6], [1.4e-9, 1.7e-9, 2.0e-9]),
    ([1e-3, -1e-5, 1e-6], [1.4e-9, 1.7e-9, 2.0e-9]),
    ([1e-3, 1e-5, 1e-6], [1.4e-9, 1.7e-9]),
])
def test_fit_refuses_too_few_points_and_non_positive_amplitudes(amplitudes, times):
    with pytest.raises(StudyError):
        fit_decision_times(amplitudes, times)


def test_fit_refuses_times_that_fall_with_amplitude():
    with pytest.raises(StudyError, match="tau"):
        fit_decision_times(AMPLITUDES, [2e-9 - 1e-11 * index for index in range(len(AMPLITUDES))])


# Density near zero


def test_density_of_a_drawn_normal():
    sigma = 150e-6
    levels = numpy.random.default_rng(2).normal(0.0, sigma, 100_000)
    expected = 1 / (math.sqrt(2 * math.pi) * sigma)
    density = density_at_zero(levels)
    assert abs(density.probability - expected) < 3 * density.error

    estimate = density_estimate(levels, 1e-6)
    assert estimate.probability == pytest.approx(2e-6 * density.probability)
    counted = direct_count(levels, 1e-6)
    assert 10 < counted.count < 1000
    assert abs(counted.probability - estimate.probability) < 3 * math.hypot(counted.error, estimate.error)


def test_density_without_samples_near_zero_fails():
    levels = numpy.concatenate([numpy.full(1000, 1e-3), numpy.full(1000, -1e-3)])
    with pytest.raises(StudyError, match="no sample"):
        density_estimate(levels, 1e-19)


def test_density_refuses_a_non_positive_threshold():
    with pytest.raises(StudyError):
        density_estimate(numpy.zeros(10), 0.0)


# Deck


def test_deck_carries_vntol(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(late_decisions.ngspice, "run", lambda deck, log, name, may_fail=(): decks.append(deck.read_text()))
    bench = Transient(tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path, 1e-4, "10p", 1e-6, 1e-10)
    stimulus = late_decisions.comparator.after_history(1e-4, -1e-3, 1e-4)
    bench.run("probe", "Late decisions: deck check", stimulus, 1e-7, [])
    assert ".options reltol=1e-06 vntol=1e-10" in decks[0]
    assert "tran 10p" in decks[0]
