"""Conventional passive loop and its linear model."""

import math

import numpy as np
import pytest

from gossamer_charge.modulator import conventional, transfer
from gossamer_charge.modulator.conventional import CASES, State

SHORT = 1 << 14
SWEEP_DBFS = np.arange(-12.0, 19.0, 2.0)
LINEAR_LENGTH = 300


def one_period(case, gamma, v_h1, v_h2, y, u):
    state = State(np.array([v_h1]), np.array([v_h2]), np.array([y]))
    _, final = conventional.modulate(case, gamma, [[u]], state=state, comparator=np.zeros_like)
    return final


def test_loading_step_follows_equation_4():
    # C_S = 1, C_H = 3. Stage 1: (3 * 0.2 + 0.5) / 4 = 0.275.
    # Equation 4: (-1 * (-0.1) + 3 * 0.275) / 4 = 0.23125, then C_H2: (3 * (-0.1) - 0.23125) / 4.
    final = one_period("a", 3.0, v_h1=0.2, v_h2=-0.1, y=0.0, u=0.5)
    assert final.v_h1[0] == pytest.approx(0.23125, abs=1e-15)
    assert final.v_h2[0] == pytest.approx(-0.1328125, abs=1e-15)


def test_loading_step_with_stage_2_reference():
    # y = +1 takes 1 from the stage-1 sample and C_S2 adds -C_S2 y to C_H1:
    # (3 * 0.2 + 0.5 - 1) / 4 = 0.025, then (0.1 + 3 * 0.025 - 1) / 4 = -0.20625
    final = one_period("a", 3.0, v_h1=0.2, v_h2=-0.1, y=1.0, u=0.5)
    assert final.v_h1[0] == pytest.approx(-0.20625, abs=1e-15)


def test_gain_boosting_loads_with_n_capacitors():
    # With V_H2 = 0 the copies leave alpha* = C_H1/(N C_S2 + C_H1) of the stage-1 voltage
    gamma = 100.0
    final = one_period("b", gamma, v_h1=0.0, v_h2=0.0, y=0.0, u=1.0)
    stage_1 = 1 / (gamma + 1)
    assert final.v_h1[0] == pytest.approx(gamma / (gamma + 5) * stage_1, rel=1e-12)

    # The stack puts C_S2 V_H1 of charge on C_H2 + C_S2/N
    assert final.v_h2[0] == pytest.approx(-final.v_h1[0] / (gamma + 1 / 5), rel=1e-12)


def test_buffer_leaves_c_h1_alone():
    final = one_period("c", 3.0, v_h1=0.2, v_h2=-0.1, y=0.0, u=0.5)
    assert final.v_h1[0] == pytest.approx(0.275, abs=1e-15)


def linear_run(case, gamma, gain, which):
    # Replace the comparator by gain G and drive either the input or the quantization error
    error = np.zeros(LINEAR_LENGTH)
    inputs = np.zeros((1, LINEAR_LENGTH))
    if which == "ntf":
        error[0] = 1.0
    else:
        inputs[0, 0] = 1.0
    errors = iter(error)
    output, _ = conventional.modulate(case, gamma, inputs, comparator=lambda level: gain * level + next(errors))
    return output[0]


@pytest.mark.parametrize("label", ["a", "b", "c", "d"])
@pytest.mark.parametrize("which", ["stf", "ntf"])
def test_linearised_loop_matches_closed_form(label, which):
    case, gamma, gain = CASES[label], 20.0, 3.0
    if case.loading:
        stf, ntf, denominator = conventional.loaded_polynomials(gain, gamma, case.boost)
    else:
        stf, ntf, denominator = conventional.buffered_polynomials(gain, gamma, case.feedback(gamma))
    expected = transfer.impulse(stf if which == "stf" else ntf, denominator, LINEAR_LENGTH)
    np.testing.assert_allclose(linear_run(case, gamma, gain, which), expected, rtol=0, atol=1e-12)


def test_equations_5_and_6_as_printed():
    # H2 = (1/(g+1)) / (1 - g/(g+1) z^-1), alpha_1 = alpha* = g/(g+1)
    gamma, gain = 50.0, 7.0
    z = np.exp(1j * np.linspace(0.001, 3.0, 9))
    alpha = gamma / (gamma + 1)
    h2 = (1 / (gamma + 1)) / (1 - alpha / z)
    denominator = 1 + ((gain * (1 - alpha * alpha) - 1 + alpha) * h2 - alpha * alpha) / z
    np.testing.assert_allclose(conventional.stf_loaded(z, gain, gamma), alpha * (1 - alpha) * h2 * gain / denominator,
                               rtol=1e-10)
    np.testing.assert_allclose(conventional.ntf_loaded(z, gain, gamma),
                               (1 - alpha * alpha / z - (1 - alpha) * h2 / z) / denominator, rtol=1e-10)


def test_equations_7_and_8_as_printed():
    gamma, gain, beta = 50.0, 7.0, 0.3
    z = np.exp(1j * np.linspace(0.001, 3.0, 9))
    h = (1 / (gamma + 1)) / (1 - gamma / (gamma + 1) / z)
    denominator = 1 + h * h * gain / z + beta * h * gain / z
    np.testing.assert_allclose(conventional.stf_buffered(z, gain, gamma, beta), h * h * gain / denominator, rtol=1e-10)
    np.testing.assert_allclose(conventional.ntf_buffered(z, gain, gamma, beta), 1 / denominator, rtol=1e-10)


def test_ntf_at_dc():
    # Loaded: alpha*(1-alpha_1) / (alpha*(1-alpha_1) + G(1-alpha* alpha_1)). Buffered: 1/(1 + G(1+beta)).
    gamma, gain, beta = 100.0, 40.0, 0.02
    alpha = gamma / (gamma + 1)
    loaded = alpha * (1 - alpha) / (alpha * (1 - alpha) + gain * (1 - alpha * alpha))
    assert conventional.ntf_loaded(1.0, gain, gamma) == pytest.approx(loaded, rel=1e-10)
    assert conventional.ntf_buffered(1.0, gain, gamma, beta) == pytest.approx(1 / (1 + gain * (1 + beta)), rel=1e-10)


def test_buffered_zeros_are_the_integrator_poles():
    gamma = 100.0
    np.testing.assert_allclose(conventional.ntf_zeros(gamma, "c"), [gamma / (gamma + 1)] * 2, atol=1e-6)


@pytest.mark.parametrize("boost, spread", [(1, 0.35), (2, 0.15), (5, 0.05)])
def test_loading_moves_the_first_zero_to_alpha_1_alpha_star(boost, spread):
    # Distances from z = 1: the zero is past alpha_1 and close to alpha_1 alpha*
    gamma = 100.0
    case = conventional.Case("x", "boosted", loading=True, boost=boost)
    first = conventional.ntf_zeros(gamma, case).real.min()
    alpha_1 = gamma / (gamma + 1)
    product = alpha_1 * gamma / (gamma + boost)
    assert first < alpha_1
    assert (1 - first) / (1 - product) == pytest.approx(1.0, abs=spread)


def test_gain_boosting_pushes_the_zero_further_out():
    zeros = [conventional.ntf_zeros(100.0, label).real.min() for label in ("c", "a", "b")]
    assert zeros[0] > zeros[1] > zeros[2]


def test_buffered_cases_beat_loading_at_gamma_100():
    print(f"sweep {SWEEP_DBFS[0]:+.0f} to {SWEEP_DBFS[-1]:+.0f} dBFS, {SHORT} samples")
    peaks = {}
    for label in ("a", "c", "d"):
        peaks[label] = conventional.sweep(label, 100.0, SWEEP_DBFS, n_samples=SHORT).peak_db
        print(f"case ({label}): peak {peaks[label]:.1f} dB")
    assert peaks["c"] > peaks["a"] + 10
    assert peaks["d"] > peaks["a"]


def test_rows_are_independent():
    inputs = conventional.sine_inputs([0.1, 0.5, 0.9], 2048, 13)
    forward, _ = conventional.modulate("a", 50.0, inputs)
    backward, _ = conventional.modulate("a", 50.0, inputs[::-1])
    np.testing.assert_array_equal(forward, backward[::-1])


@pytest.mark.parametrize("order", [1, -1])
def test_peak_is_the_largest_in_either_order(order):
    amplitudes = np.array([-6.0, -3.0, -1.0])[::order]
    values = np.array([61.0, 70.5, 64.0])[::order]
    result = conventional.Sweep(CASES["a"], 100.0, amplitudes, values)
    assert result.peak_db == 70.5
    assert result.peak_amplitude_dbfs == -3.0


@pytest.mark.parametrize("call", [
    lambda: conventional.modulate("a", -100.0, np.zeros((1, 16))),
    lambda: conventional.modulate("a", 0.0, np.zeros((1, 16))),
    lambda: conventional.modulate("a", 100.0, np.zeros((1, 0))),
    lambda: conventional.modulate("a", 100.0, [[0.0, math.nan]]),
    lambda: conventional.modulate("e", 100.0, np.zeros((1, 16))),
    lambda: conventional.sine_inputs([0.5, math.nan], 1024, 13),
    lambda: conventional.sine_inputs([0.5], 0, 13),
    lambda: conventional.sweep("a", 100.0, [-6.0, math.nan], n_samples=1024),
    lambda: conventional.sweep("a", -1.0, [-6.0], n_samples=1024),
    lambda: conventional.sweep("c", 100.0, [-6.0, -3.0], n_samples=SHORT, frequency=1e6),
    lambda: conventional.loaded_polynomials(3.0, 100.0, 0),
])
def test_garbled_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
