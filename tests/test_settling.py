"""Single-pole settling forms against hand calculations."""

import math

import pytest

from gossamer_charge.modulator.settling import largest_resistance, residual, time_constant


def test_series_form_by_hand():
    # 3.298 kOhm, 244.7 fF and 2122.2 fF: 244.7 x 2122.2 / 2366.9 = 219.40 fF, so 0.72358 ns
    assert time_constant(3298.0, 244.7e-15, 2122.2e-15) == pytest.approx(0.72358e-9, rel=1e-4)


def test_paper_form_by_hand():
    # 3.298 kOhm times 2366.9 fF is 7.806 ns
    assert time_constant(3298.0, 244.7e-15, 2122.2e-15, "paper") == pytest.approx(7.806e-9, rel=1e-4)


def test_forms_differ_by_the_capacitor_ratio():
    c_s, c_h = 209e-15, 20.9e-12
    ratio = time_constant(1e3, c_s, c_h, "paper") / time_constant(1e3, c_s, c_h)
    assert ratio == pytest.approx((c_s + c_h) ** 2 / (c_s * c_h))


def test_order_of_the_capacitors_does_not_matter():
    assert time_constant(1e3, 1e-12, 3e-12) == time_constant(1e3, 3e-12, 1e-12)
    assert time_constant(1e3, 1e-12, 3e-12, "paper") == time_constant(1e3, 3e-12, 1e-12, "paper")


def test_source_gives_r_c():
    assert time_constant(1e3, 1e-12, math.inf) == pytest.approx(1e-9)


def test_residual_at_one_and_just_past_the_target():
    tau = time_constant(10e3, 200e-15, math.inf)
    assert residual(tau, 10e3, 200e-15, math.inf) == pytest.approx(math.exp(-1))
    largest = largest_resistance(40e-9, 200e-15, math.inf, 1e-4)
    assert residual(40e-9, largest, 200e-15, math.inf) == pytest.approx(1e-4)
    assert residual(40e-9, largest * 1.01, 200e-15, math.inf) > 1e-4


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-12, 1e-12), (1e3, -1e-12, 1e-12), (1e3, 1e-12, float("nan")), (1e3, "1p", 1e-12), (True, 1e-12, 1e-12),
])
def test_garbled_values_are_refused(arguments):
    with pytest.raises(ValueError):
        time_constant(*arguments)


def test_unknown_form_and_bad_window_are_refused():
    with pytest.raises(ValueError):
        time_constant(1e3, 1e-12, 1e-12, "parallel")
    with pytest.raises(ValueError):
        residual(0.0, 1e3, 1e-12, 1e-12)
    with pytest.raises(ValueError):
        largest_resistance(1e-9, 1e-12, 1e-12, 1.5)
