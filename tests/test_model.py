"""Behavioural loop against closed forms, a second simulation and garbled values."""

import dataclasses

import numpy as np
import pytest

from gossamer_charge.measure import prime_bin, sndr
from gossamer_charge.modulator import LoopValues, simulate, simulate_single
from gossamer_charge.modulator.model import sine_inputs
from gossamer_charge.modulator.transfer import h1_impulse, h2_impulse

FLIP = 20
LENGTH = 400


def flipped_difference(values):
    """Open-loop response to one decision flipped from 0 to 1 at period FLIP."""
    quiet = np.zeros((1, LENGTH))
    bits = np.zeros(LENGTH, dtype=int)
    base = simulate(values, inputs=quiet, forced=bits, trace=True)
    bits[FLIP] = 1
    kicked = simulate(values, inputs=quiet, forced=bits, trace=True)
    return kicked.first_hold[0] - base.first_hold[0], kicked.decisions[0] - base.decisions[0]


@pytest.mark.parametrize("gamma, rho", [(100.0, 0.0), (100.0, 0.4), (40.0, 0.1)])
def test_first_hold_follows_equation_2(gamma, rho):
    values = LoopValues.nominal(gamma=gamma, rho=rho)
    hold, _ = flipped_difference(values)
    expected = -2 * values.vr * h1_impulse(gamma, rho, LENGTH - FLIP)
    print(f"gamma {gamma} rho {rho}: largest error {np.max(np.abs(hold[FLIP:] - expected)):.3g} V")
    assert np.max(np.abs(hold[:FLIP])) == 0
    np.testing.assert_allclose(hold[FLIP:], expected, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("gamma, beta, zeta, rho", [(100.0, 0.0175, 0.5, 0.0), (100.0, 0.01, 0.6, 0.0), (50.0, 0.03, 0.5, 0.4)])
def test_comparator_input_follows_equation_9(gamma, beta, zeta, rho):
    values = LoopValues.nominal(gamma=gamma, beta=beta, zeta=zeta, rho=rho)
    hold, decision = flipped_difference(values)

    # Drive the second stage: the shared plate carries (1 + rho) times the first hold, C_FB the flipped bit
    drive = np.zeros(LENGTH)
    drive[1:] = (1 + rho) * hold[:-1]
    drive[FLIP + 1] += beta * (-2 * values.vr)
    response = h2_impulse(gamma, beta, zeta, rho, LENGTH + 1)[1:]
    expected = 2 * np.convolve(drive, response)[:LENGTH]
    print(f"gamma {gamma} beta {beta} zeta {zeta} rho {rho}: peak {np.max(np.abs(expected)):.3g} V")
    np.testing.assert_allclose(decision, expected, rtol=1e-8, atol=1e-15)


def test_plain_loop_agrees_bit_for_bit():
    inputs = sine_inputs([0.6], 2048, 17)
    values = LoopValues.nominal(rho=0.2, residual_sample=1e-4, residual_h1=2e-3, residual_h2=1e-3, residual_h2z=3e-3,
                                residual_fb=1e-2, leakage_h1=(2e-15, -1e-15), leakage_h2=(1e-15, 0.0),
                                injection_fb=(2e-17, 1e-17), input_injection=((-0.4, 0.0, 0.4), (0.0, 1e-16, 4e-16)))
    values = values.with_mismatch(seed=7, unit_sigma=5e-4)
    bits, decisions = simulate_single(values, inputs[0])
    run = simulate(values, inputs=inputs)
    print(f"plain and vectorised loops: {sum(bits)} ones in {len(bits)} periods")
    assert np.array_equal(run.bits[0], np.asarray(bits))
    np.testing.assert_allclose(run.decisions[0], decisions, rtol=0, atol=1e-15)


def test_columns_are_independent():
    amplitudes = np.array([0.2, 0.7])
    both = simulate(LoopValues.nominal(), amplitudes, 4096, 31)
    alone = simulate(LoopValues.nominal(), amplitudes[::-1], 4096, 31)
    assert np.array_equal(both.bits[0], alone.bits[1])
    assert np.array_equal(both.bits[1], alone.bits[0])


def test_first_decision_after_reset_is_not_a_tie():
    run = simulate(LoopValues.nominal(), [0.0], 16, 3)
    assert run.decisions[0, 0] > 0


def test_noise_free_loop_reaches_second_order_sqnr():
    signal_bin = prime_bin(1 << 16, 10.24e6, 5e3)
    run = simulate(LoopValues.nominal(), [0.5], 1 << 16, signal_bin)
    figure = sndr(run.output[0], signal_bin, 256).sndr_db
    print(f"noise-free SQNR at 0.5 V: {figure:.1f} dB")
    assert 85 < figure < 110


def test_thermal_noise_is_repeatable_with_a_seed():
    values = LoopValues.nominal(thermal_noise=True, comparator_noise=90e-6)
    first = simulate(values, [0.5], 2048, 17, seed=4)
    second = simulate(values, [0.5], 2048, 17, seed=4)
    other = simulate(values, [0.5], 2048, 17, seed=5)
    assert np.array_equal(first.decisions, second.decisions)
    assert not np.array_equal(first.decisions, other.decisions)


def test_mismatch_moves_every_stage():
    values = LoopValues.nominal().with_mismatch(seed=3, unit_sigma=1e-3)
    stages = np.asarray(values.c_s)
    assert len(set(stages.ravel())) == 8
    assert np.all(np.abs(stages / 209e-15 - 1) < 6e-3)


@pytest.mark.parametrize("change", [
    {"c_s": ((209e-15,) * 3, (209e-15,) * 4)},
    {"c_h1": (-1e-12, 1e-12)},
    {"residual_h1": 1.0},
    {"residual_h2": float("nan")},
    {"vr": 0.0},
    {"comparator_noise": -1e-6},
    {"input_injection": ((0.0, -0.1), (0.0, 0.0))},
    {"temperature": True},
])
def test_garbled_values_are_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(LoopValues.nominal(), **change)


def test_garbled_inputs_are_refused():
    values = LoopValues.nominal()
    with pytest.raises(ValueError):
        simulate(values, [float("nan")], 64, 3)
    with pytest.raises(ValueError):
        simulate(values, inputs=np.zeros((1, 4)))
    with pytest.raises(ValueError):
        simulate(values, inputs=np.zeros((1, 64)), forced=np.full(64, 2))
    with pytest.raises(ValueError):
        simulate([values], inputs=np.zeros((2, 64)))
    with pytest.raises(ValueError):
        simulate_single(dataclasses.replace(values, thermal_noise=True), np.zeros(64))
