"""Passive integrator transfer functions."""

from __future__ import annotations

import math
import operator

import numpy as np


def _positive(name: str, value) -> float:
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value}")
    return value


def _not_negative(name: str, value) -> float:
    value = float(value)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be a finite number of at least 0, got {value}")
    return value


def _coefficients(name: str, values) -> np.ndarray:
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty finite 1-D sequence")
    return values


def impulse(numerator, denominator, n: int) -> np.ndarray:
    """First n samples of the impulse response of B(z)/A(z), both in powers of z^-1."""
    b = _coefficients("numerator", numerator)
    a = _coefficients("denominator", denominator)
    n = operator.index(n)
    if n < 0:
        raise ValueError(f"n must not be negative, got {n}")
    if a[0] == 0:
        raise ValueError("the leading denominator coefficient must not be zero")

    # Normalise to a[0] = 1
    b, a = b / a[0], a / a[0]

    # Run the difference equation on a unit impulse
    response = np.zeros(n)
    for k in range(n):
        value = b[k] if k < b.size else 0.0
        for i in range(1, min(k, a.size - 1) + 1):
            value -= a[i] * response[k - i]
        response[k] = value
    return response


def response(numerator, denominator, z):
    """B(z)/A(z) at the points z (scalar or array, complex allowed)."""
    b = _coefficients("numerator", numerator)
    a = _coefficients("denominator", denominator)
    inverse = 1 / np.asarray(z, dtype=complex)
    value = np.polyval(b[::-1], inverse) / np.polyval(a[::-1], inverse)
    return value if value.ndim else complex(value)


def h1_coefficients(gamma: float, rho: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Numerator and denominator of equation 2, in powers of z^-1."""
    gamma = _positive("gamma", gamma)
    rho = _not_negative("rho", rho)
    total = gamma + rho + 1
    return np.array([0.0, 1 / total]), np.array([1.0, -gamma / total])


def h2_coefficients(gamma: float, beta: float, zeta: float, rho: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Numerator and denominator of equation 9, in powers of z^-1."""
    gamma = _positive("gamma", gamma)
    beta = _not_negative("beta", beta)
    zeta = _positive("zeta", zeta)
    rho = _not_negative("rho", rho)
    if zeta > 1:
        raise ValueError(f"zeta is C_H2/(C_H2 + C_H2Z) and cannot exceed 1, got {zeta}")
    total = gamma + rho + 1 + beta
    gain = 1 / total
    pole = 1 - zeta * (1 + rho + beta) / total
    return np.array([0.0, gain, -gain * (1 - zeta)]), np.array([1.0, -pole])


def h1_impulse(gamma: float, rho: float, n: int) -> np.ndarray:
    return impulse(*h1_coefficients(gamma, rho), n)


def h2_impulse(gamma: float, beta: float, zeta: float, rho: float, n: int) -> np.ndarray:
    return impulse(*h2_coefficients(gamma, beta, zeta, rho), n)


def h1_response(z, gamma: float, rho: float = 0.0):
    return response(*h1_coefficients(gamma, rho), z)


def h2_response(z, gamma: float, beta: float, zeta: float, rho: float = 0.0):
    return response(*h2_coefficients(gamma, beta, zeta, rho), z)


def g_est(gamma: float, beta: float, zeta: float, rho: float = 0.0) -> float:
    """Comparator gain that makes the loop gain 1 at fs/2 (Section II-C)."""
    product = h1_response(-1.0, gamma, rho) * h2_response(-1.0, gamma, beta, zeta, rho)
    return float(1 / product.real)


def pole_frequency(gamma: float, rho: float, fs: float) -> float:
    """-3 dB frequency of the first integrator, equation 3."""
    gamma = _positive("gamma", gamma)
    rho = _not_negative("rho", rho)
    fs = _positive("fs", fs)
    return fs / (2 * math.pi) / (gamma + rho + 1)
