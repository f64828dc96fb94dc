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

    # Scale the DAC step by 1 + rho, because the top plate's parasitic holds VDAC as well
    expected = -2 * values.vr * (1 + rho) * h1_impulse(gamma, rho, LENGTH - FLIP)
    print(f"gamma {gamma} rho {rho}: largest error {np.max(np.abs(hold[FLIP:] - expected)):.3g} V")
    assert np.max(np.abs(hold[:FLIP])) == 0
    np.testing.assert_allclose(hold[FLIP:], expected, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("rho", [0.0, 0.4])
def test_input_path_follows_equation_2(rho):
    values = LoopValues.nominal(rho=rho)
    bits = np.zeros(LENGTH, dtype=int)
    quiet = np.zeros((1, LENGTH))
    pulse = quiet.copy()
    pulse[0, FLIP] = 0.2
    base = simulate(values, inputs=quiet, forced=bits, trace=True).first_hold[0]
    moved = simulate(values, inputs=pulse, forced=bits, trace=True).first_hold[0]

    # Expect half the 0.2 V pulse on the P side, without 1 + rho, because the parasitic holds VDAC and not VIN
    expected = 0.1 * h1_impulse(100.0, rho, LENGTH - FLIP)
    print(f"rho {rho}: largest input-path error {np.max(np.abs(moved[FLIP:] - base[FLIP:] - expected)):.3g} V")
    np.testing.assert_allclose(moved[FLIP:] - base[FLIP:], expected, rtol=1e-9, atol=1e-15)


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


# C_S = 1 and C_H1 = 100. In the model's signs the P side's top plate takes VDAC = -0.5 V (y = 1) and its
# bottom plate VIN = -0.2 V (0.4 V differential), and C_H1 gains C_S (VDAC - VIN) + c_p VDAC:
#   rho 0:      -0.3 / 101 = -2.970297e-3
#   rho 0.25:   (-0.3 + 0.25 x (-0.5)) / 101.25 = -0.425 / 101.25 = -4.197531e-3
#   y = 0:      (0.7 + 0.25 x 0.5) / 101.25 = 0.825 / 101.25 = 8.148148e-3
# With the input switch on the top plate the parasitic would hold +0.2 V and give
#   (-0.3 + 0.25 x 0.2) / 101.25 = -2.469136e-3 and 0.75 / 101.25 = 7.407407e-3.
@pytest.mark.parametrize("rho, bit, by_hand, with_vin", [
    (0.0, 1, -0.3 / 101, -0.3 / 101),
    (0.25, 1, -0.425 / 101.25, -0.25 / 101.25),
    (0.25, 0, 0.825 / 101.25, 0.75 / 101.25),
])
def test_top_plate_parasitic_carries_vdac(rho, bit, by_hand, with_vin):
    values = LoopValues.nominal(gamma=100.0, rho=rho)
    run = simulate(values, inputs=np.full((1, 16), 0.4), forced=np.full(16, bit), trace=True)
    first = run.first_hold[0, 1]
    print(f"rho {rho} y {bit}: first C_H1 value {first:.6e} V, by hand {by_hand:.6e} V, with VIN {with_vin:.6e} V")
    assert run.first_hold[0, 0] == 0
    assert first == pytest.approx(by_hand, rel=1e-12)
    if rho:
        assert abs(first - with_vin) > 1e-4


# The same stage with residual_sample 0.01 and rho 0.25. From reset both plates sit at VCM, so the floating
# top plate follows the bottom plate by 1/1.25 and starts DACW at 0.2 x 0.25/1.25 = 0.04 V across C_S.
#   across: -0.3 + 0.01 x (0.04 + 0.3) = -0.2966 V, top plate: -0.5 + 0.0034 = -0.4966 V
#   C_H1: (-0.2966 + 0.25 x (-0.4966)) / 101.25 = -0.42075 / 101.25 = -4.155556e-3
# A start that ignores the bottom plate's move (0 V across C_S) would give
#   (-0.297 + 0.25 x (-0.497)) / 101.25 = -0.42125 / 101.25 = -4.160494e-3
def test_sampling_settles_from_the_floating_top_plate():
    values = LoopValues.nominal(gamma=100.0, rho=0.25, residual_sample=0.01)
    run = simulate(values, inputs=np.full((1, 16), 0.4), forced=np.ones(16), trace=True)
    first = run.first_hold[0, 1]
    print(f"settling from the floating plate: first C_H1 value {first:.6e} V")
    assert first == pytest.approx(-0.42075 / 101.25, rel=1e-12)
    assert abs(first - -0.42125 / 101.25) > 1e-6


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
    {"c_p": ((-1e-15,) + (0.0,) * 3, (0.0,) * 4)},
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
