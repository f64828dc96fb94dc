"""Passive integrator transfer functions."""

import math

import numpy as np
import pytest

from gossamer_charge.modulator import transfer

LENGTH = 64


def delta(length=LENGTH):
    x = np.zeros(length)
    x[0] = 1.0
    return x


def h1_recursion(gamma, rho, x):
    # y[k] = a y[k-1] + K x[k-1]
    total = gamma + rho + 1
    y = np.zeros(x.size)
    for k in range(1, x.size):
        y[k] = gamma / total * y[k - 1] + x[k - 1] / total
    return y


def h2_recursion(gamma, beta, zeta, rho, x):
    # y[k] = p y[k-1] + K (x[k-1] - (1 - zeta) x[k-2])
    total = gamma + rho + 1 + beta
    pole = 1 - zeta * (1 + rho + beta) / total
    y = np.zeros(x.size)
    for k in range(1, x.size):
        previous = x[k - 2] if k >= 2 else 0.0
        y[k] = pole * y[k - 1] + (x[k - 1] - (1 - zeta) * previous) / total
    return y


@pytest.mark.parametrize("rho", [0.0, 0.4])
@pytest.mark.parametrize("gamma", [10.0, 100.0])
def test_h1_impulse_matches_recursion(gamma, rho):
    result = transfer.h1_impulse(gamma, rho, LENGTH)
    np.testing.assert_allclose(result, h1_recursion(gamma, rho, delta()), rtol=0, atol=1e-15)


@pytest.mark.parametrize("rho", [0.0, 0.4])
@pytest.mark.parametrize("gamma, beta, zeta", [(100.0, 0.01, 0.5), (50.0, 0.2, 1.0), (20.0, 0.0, 0.3)])
def test_h2_impulse_matches_recursion(gamma, beta, zeta, rho):
    result = transfer.h2_impulse(gamma, beta, zeta, rho, LENGTH)
    np.testing.assert_allclose(result, h2_recursion(gamma, beta, zeta, rho, delta()), rtol=0, atol=1e-15)


def test_h1_impulse_first_samples_by_hand():
    # gamma = 3, rho = 0: K = 1/4, pole 3/4
    np.testing.assert_allclose(transfer.h1_impulse(3.0, 0.0, 4), [0.0, 0.25, 0.1875, 0.140625])


@pytest.mark.parametrize("rho", [0.0, 0.4])
def test_h1_dc_gain(rho):
    # H1(1) = (1/(g+r+1)) / (1 - g/(g+r+1)) = 1/(1+r)
    gamma = 20.0
    assert transfer.h1_response(1.0, gamma, rho) == pytest.approx(1 / (1 + rho), rel=1e-12)
    assert transfer.h1_impulse(gamma, rho, 4000).sum() == pytest.approx(1 / (1 + rho), rel=1e-9)


def test_h2_dc_gain():
    # H2(1) = K zeta / (zeta (1+r+b) K) = 1/(1+r+b)
    gamma, beta, zeta, rho = 100.0, 0.01, 0.5, 0.4
    assert transfer.h2_response(1.0, gamma, beta, zeta, rho) == pytest.approx(1 / (1 + rho + beta), rel=1e-12)


def test_pole_frequency():
    # gamma = 100 at 10.24 MHz is about 16.1 kHz
    assert transfer.pole_frequency(100.0, 0.0, 10.24e6) == pytest.approx(10.24e6 / (2 * math.pi * 101), rel=1e-12)
    assert transfer.pole_frequency(100.0, 0.0, 10.24e6) == pytest.approx(16.1e3, rel=0.005)
    assert transfer.pole_frequency(100.0, 0.4, 10.24e6) < transfer.pole_frequency(100.0, 0.0, 10.24e6)


def test_pole_frequency_near_the_exact_pole():
    # -ln(a) fs / (2 pi) of the z-plane pole, within 1 % for gamma = 100
    gamma, fs = 100.0, 10.24e6
    exact = -math.log(gamma / (gamma + 1)) * fs / (2 * math.pi)
    assert transfer.pole_frequency(gamma, 0.0, fs) == pytest.approx(exact, rel=0.01)


def test_g_est_against_hand_values():
    # H1(-1) = -K1/(1 + a1), H2(-1) = -K2 (2 - zeta)/(1 + p2)
    gamma, beta, zeta, rho = 100.0, 0.01, 0.5, 0.0
    h1 = -(1 / 101) / (1 + 100 / 101)
    total = gamma + 1 + beta
    h2 = -(2 - zeta) / total / (1 + 1 - zeta * (1 + beta) / total)
    assert transfer.g_est(gamma, beta, zeta, rho) == pytest.approx(1 / (h1 * h2), rel=1e-12)


@pytest.mark.parametrize("gamma, beta, zeta, rho", [(100.0, 0.01, 0.5, 0.0), (10.0, 0.2, 1.0, 0.4), (300.0, 0.0, 0.1, 0.0)])
def test_g_est_is_positive(gamma, beta, zeta, rho):
    assert transfer.g_est(gamma, beta, zeta, rho) > 0


def test_g_est_grows_with_gamma():
    assert transfer.g_est(200.0, 0.01, 0.5) > transfer.g_est(100.0, 0.01, 0.5)


@pytest.mark.parametrize("numerator, denominator", [
    ([0.0, 0.3, -0.1, 0.05], [1.0, -0.5]),
    ([0.2], [1.0, -0.9, 0.2]),
    ([1.0, 0.5], [2.0, -1.0, 0.25]),
])
def test_impulse_unequal_lengths(numerator, denominator):
    # Numerator longer than the denominator, and the reverse
    b, a = np.asarray(numerator) / denominator[0], np.asarray(denominator) / denominator[0]
    expected = np.zeros(LENGTH)
    for k in range(LENGTH):
        expected[k] = (b[k] if k < b.size else 0.0) - sum(a[i] * expected[k - i] for i in range(1, a.size) if k >= i)
    np.testing.assert_allclose(transfer.impulse(numerator, denominator, LENGTH), expected, rtol=0, atol=1e-15)


def test_response_matches_impulse_sum():
    numerator, denominator = transfer.h2_coefficients(50.0, 0.02, 0.5, 0.0)
    theta = 0.01
    h = transfer.impulse(numerator, denominator, 20000)
    expected = np.sum(h * np.exp(-1j * theta * np.arange(h.size)))
    assert transfer.response(numerator, denominator, np.exp(1j * theta)) == pytest.approx(expected, rel=1e-9)


def test_impulse_of_zero_length():
    assert transfer.impulse([1.0], [1.0, -0.5], 0).size == 0


@pytest.mark.parametrize("call", [
    lambda: transfer.h1_impulse(-1.0, 0.0, 8),
    lambda: transfer.h1_impulse(math.nan, 0.0, 8),
    lambda: transfer.h1_impulse(10.0, -0.1, 8),
    lambda: transfer.h2_impulse(10.0, -0.01, 0.5, 0.0, 8),
    lambda: transfer.h2_impulse(10.0, 0.01, 1.5, 0.0, 8),
    lambda: transfer.h2_impulse(10.0, 0.01, 0.0, 0.0, 8),
    lambda: transfer.impulse([1.0], [0.0, 1.0], 8),
    lambda: transfer.impulse([1.0], [], 8),
    lambda: transfer.impulse([math.inf], [1.0], 8),
    lambda: transfer.impulse([1.0], [1.0], -1),
    lambda: transfer.pole_frequency(100.0, 0.0, 0.0),
])
def test_garbled_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
