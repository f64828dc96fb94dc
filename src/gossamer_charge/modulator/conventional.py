"""Conventional passive loop with inter-stage loading."""

from __future__ import annotations

import dataclasses
import math
import operator
from collections.abc import Callable

import numpy as np

from gossamer_charge.measure.spectrum import SpectrumError, prime_bin, sndr

FS = 10.24e6
OSR = 256
N_SAMPLES = 1 << 16
SIGNAL_FREQUENCY = 9.2e3


@dataclasses.dataclass(frozen=True)
class Case:
    """One configuration of Fig. 4."""

    label: str
    title: str
    loading: bool
    boost: int = 1
    beta: float | None = None
    reference_on_h1: bool = True

    def feedback(self, gamma: float) -> float:
        """Stage-2 DAC weight when it is applied at C_H2, C_S2/(C_S2 + C_H1) unless beta is given."""
        return 1 / (gamma + 1) if self.beta is None else self.beta


CASES = {
    "a": Case("a", "inter-stage loading", loading=True),
    "b": Case("b", "loading, gain boosting N = 5", loading=True, boost=5),
    "c": Case("c", "buffer, beta = C_S2/(C_S2 + C_H1)", loading=False),
    "d": Case("d", "buffer, beta = 1", loading=False, beta=1.0),
}

# Not a case of Fig. 4. Loading as in equation 4, with the stage-2 DAC applied while C_S2
# shares with C_H2, which shows how much of case (a) comes from where that DAC enters.
VARIANTS = {
    "a'": Case("a'", "loading, stage-2 DAC at C_H2", loading=True, reference_on_h1=False),
}


@dataclasses.dataclass
class State:
    """Hold voltages and the last decision, one entry per input row."""

    v_h1: np.ndarray
    v_h2: np.ndarray
    y: np.ndarray

    @classmethod
    def reset(cls, rows: int) -> State:
        return cls(np.zeros(rows), np.zeros(rows), np.zeros(rows))


@dataclasses.dataclass(frozen=True)
class Sweep:
    case: Case
    gamma: float
    amplitudes_dbfs: np.ndarray
    sndr_db: np.ndarray

    @property
    def peak_index(self) -> int:
        return int(np.argmax(self.sndr_db))

    @property
    def peak_db(self) -> float:
        return float(self.sndr_db[self.peak_index])

    @property
    def peak_amplitude_dbfs(self) -> float:
        return float(self.amplitudes_dbfs[self.peak_index])

    @property
    def unmeasured_dbfs(self) -> np.ndarray:
        return self.amplitudes_dbfs[~np.isfinite(self.sndr_db)]


def _case(case) -> Case:
    known = CASES | VARIANTS
    if isinstance(case, Case):
        chosen = case
    elif case in known:
        chosen = known[case]
    else:
        raise ValueError(f"unknown case {case!r}, expected one of {', '.join(known)}")
    if operator.index(chosen.boost) < 1:
        raise ValueError(f"boost must be at least 1, got {chosen.boost}")
    if chosen.beta is not None and not (math.isfinite(chosen.beta) and chosen.beta >= 0):
        raise ValueError(f"beta must be finite and not negative, got {chosen.beta}")
    return chosen


def _gamma(gamma) -> float:
    gamma = float(gamma)
    if not (math.isfinite(gamma) and gamma > 0):
        raise ValueError(f"gamma must be a positive finite number, got {gamma}")
    return gamma


def _decide(level: np.ndarray) -> np.ndarray:
    return np.where(level > 0, 1.0, -1.0)


def sine_inputs(amplitudes, n_samples: int, signal_bin: int) -> np.ndarray:
    """Sines of the given peak amplitudes (DAC full scale = 1), as [row, period]."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    n_samples = operator.index(n_samples)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes must be a non-empty finite 1-D sequence")
    if n_samples < 1:
        raise ValueError(f"n_samples must be at least 1, got {n_samples}")
    phase = 2 * np.pi * operator.index(signal_bin) * np.arange(n_samples) / n_samples
    return amplitudes[:, None] * np.sin(phase)[None, :]


def modulate(case, gamma: float, inputs, state: State | None = None,
             comparator: Callable[[np.ndarray], np.ndarray] | None = None) -> tuple[np.ndarray, State]:
    """Output y[row, n] and the final state for input rows [row, period].

    The comparator receives -V_H2 and returns y. It defaults to the 1-bit decision, and a
    linear gain can be given instead to compare the loop with equations 5 to 8.
    """
    case = _case(case)
    gamma = _gamma(gamma)
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 2 or inputs.shape[1] == 0:
        raise ValueError("inputs must be a [row, period] array with at least one period")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs contain NaN or infinity")
    rows, periods = inputs.shape
    if state is None:
        state = State.reset(rows)
    v_h1, v_h2, y = (np.array(value, dtype=float) for value in (state.v_h1, state.v_h2, state.y))
    decide = _decide if comparator is None else comparator
    boost = case.boost
    beta = case.feedback(gamma)
    columns = np.ascontiguousarray(inputs.T)
    output = np.empty((periods, rows))

    # Apply the events of a period in order, each using the previous decision. Each stage is
    # then equation 2 (rho = 0) without its z^-1, and the loop linearises exactly to
    # equations 5 and 6 (loading) and 7 and 8 (buffer).
    #
    # C_S2 is cross-connected between the stages, because equation 4 has it return
    # -C_S2 V_H2 to C_H1. Stage 2 therefore inverts, and the comparator reads -V_H2. The
    # stage-2 DAC of Fig. 3a is taken as the reference charge -C_S2 y that C_S2 delivers
    # while it is joined to C_H1. Its weight is then C_S2/(C_S2 + C_H1), which is the beta
    # that the paper gives case (c) to match Fig. 3a.
    #
    # Gain boosting (Fig. 3b) is modelled as N copies of C_S2, each with its own reference
    # charge. They load C_H1 in parallel (N C_S2) and are stacked in series onto C_H2
    # (C_S2/N at N times the voltage, so the charge into C_H2 stays C_S2 V_H1). The stack
    # leaves V_H2/N on every copy, and that returns to C_H1 in parallel. This gives the
    # paper's alpha* = C_H1/(N C_S2 + C_H1) and second-stage zero C_H2/(C_S2/N + C_H2).
    for n in range(periods):
        # Share C_S1 with C_H1
        v_h1 = (gamma * v_h1 + columns[n] - y) / (gamma + 1)

        # Charge C_S2 from C_H1
        if case.loading and case.reference_on_h1:
            v_h1 = (gamma * v_h1 - v_h2 - boost * y) / (gamma + boost)
            stage_2_input = v_h1
        elif case.loading:
            v_h1 = (gamma * v_h1 - v_h2) / (gamma + boost)
            stage_2_input = v_h1 - beta * y
        else:
            stage_2_input = v_h1 - beta * y

        # Share C_S2 with C_H2, flipped
        v_h2 = (gamma * v_h2 - stage_2_input) / (gamma + 1 / boost)

        # Decide on -V_H2
        y = np.asarray(decide(-v_h2), dtype=float)
        output[n] = y

    return np.ascontiguousarray(output.T), State(v_h1, v_h2, y)


def sweep(case, gamma: float, amplitudes_dbfs, n_samples: int = N_SAMPLES, osr: float = OSR,
          fs: float = FS, frequency: float = SIGNAL_FREQUENCY) -> Sweep:
    """SNDR at every amplitude of a noise-free run.

    An overloaded record can lose its tone, which the estimator refuses. Such a row counts
    as -inf, but the sweep fails if no row can be measured.
    """
    case = _case(case)
    amplitudes_dbfs = np.atleast_1d(np.asarray(amplitudes_dbfs, dtype=float))
    if not np.all(np.isfinite(amplitudes_dbfs)):
        raise ValueError("amplitudes contain NaN or infinity")
    signal_bin = prime_bin(n_samples, fs, frequency)
    inputs = sine_inputs(10 ** (amplitudes_dbfs / 20), n_samples, signal_bin)
    output, _ = modulate(case, gamma, inputs)

    # Measure each row
    results = np.empty(len(output))
    refusals = []
    for row, record in enumerate(output):
        try:
            results[row] = sndr(record, signal_bin, osr, signal_width=3, dc_width=3).sndr_db
        except SpectrumError as error:
            results[row] = -math.inf
            refusals.append(error)
    if len(refusals) == len(output):
        raise refusals[-1]
    return Sweep(case, _gamma(gamma), amplitudes_dbfs, results)


def _stages(gamma: float, boost: int) -> tuple[float, float, float, float, float]:
    alpha_1 = gamma / (gamma + 1)
    alpha_star = gamma / (gamma + boost)
    gamma_2 = boost * gamma
    return alpha_1, 1 / (gamma + 1), alpha_star, gamma_2 / (gamma_2 + 1), 1 / (gamma_2 + 1)


def loaded_polynomials(G: float, gamma: float, boost: int = 1) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """STF numerator, NTF numerator and common denominator of equations 5 and 6, in powers of z^-1.

    Both fractions are multiplied through by the denominator of H2. G is the gain seen at -V_H2.
    With gain boosting the stack voltage is N times the per-copy voltage that loads C_H1, so
    the equations take N G, alpha* = C_H1/(N C_S2 + C_H1) and the pole of C_S2/N against C_H2.
    """
    gamma = _gamma(gamma)
    boost = operator.index(boost)
    if boost < 1:
        raise ValueError(f"boost must be at least 1, got {boost}")
    alpha_1, _, alpha_star, alpha_2, gain_2 = _stages(gamma, boost)
    gain = boost * G
    inner = (gain * (1 - alpha_star * alpha_1) - 1 + alpha_star) * gain_2
    denominator = np.array([1.0, inner - alpha_star * alpha_1 - alpha_2, alpha_2 * alpha_star * alpha_1])
    ntf = np.array([1.0, -(alpha_star * alpha_1 + alpha_2 + (1 - alpha_star) * gain_2),
                    alpha_2 * alpha_star * alpha_1])
    stf = np.array([alpha_star * (1 - alpha_1) * gain_2 * gain])
    return stf, ntf, denominator


def buffered_polynomials(G: float, gamma: float, beta: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """STF numerator, NTF numerator and common denominator of equations 7 and 8, in powers of z^-1."""
    gamma = _gamma(gamma)
    alpha_1, gain_1, _, alpha_2, gain_2 = _stages(gamma, 1)
    denominator = np.array([1.0, G * gain_2 * (gain_1 + beta) - alpha_1 - alpha_2,
                            alpha_1 * alpha_2 - G * gain_2 * beta * alpha_1])
    ntf = np.array([1.0, -(alpha_1 + alpha_2), alpha_1 * alpha_2])
    stf = np.array([G * gain_1 * gain_2])
    return stf, ntf, denominator


def _evaluate(coefficients: np.ndarray, z):
    return np.polyval(coefficients[::-1], 1 / np.asarray(z, dtype=complex))


def stf_loaded(z, G: float, gamma: float, boost: int = 1):
    stf, _, denominator = loaded_polynomials(G, gamma, boost)
    return _evaluate(stf, z) / _evaluate(denominator, z)


def ntf_loaded(z, G: float, gamma: float, boost: int = 1):
    _, ntf, denominator = loaded_polynomials(G, gamma, boost)
    return _evaluate(ntf, z) / _evaluate(denominator, z)


def stf_buffered(z, G: float, gamma: float, beta: float):
    stf, _, denominator = buffered_polynomials(G, gamma, beta)
    return _evaluate(stf, z) / _evaluate(denominator, z)


def ntf_buffered(z, G: float, gamma: float, beta: float):
    _, ntf, denominator = buffered_polynomials(G, gamma, beta)
    return _evaluate(ntf, z) / _evaluate(denominator, z)


def ntf_zeros(gamma: float, case="a") -> np.ndarray:
    """Zeros of the NTF of a case in the z-plane, largest first.

    They are the poles of the loop filter, so they depend neither on G nor on where the
    stage-2 DAC enters.
    """
    case = _case(case)
    if case.loading:
        _, ntf, _ = loaded_polynomials(1.0, gamma, case.boost)
    else:
        _, ntf, _ = buffered_polynomials(1.0, gamma, case.feedback(gamma))
    return np.sort_complex(np.roots(ntf))[::-1]
