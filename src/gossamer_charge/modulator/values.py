"""Typed values of the loop: capacitors, references, non-idealities."""

from __future__ import annotations

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
SIDES = 2
STAGES = 4

Pair = tuple[float, float]
PerStage = tuple[tuple[float, float, float, float], tuple[float, float, float, float]]


def _pair(value) -> Pair:
    if isinstance(value, (int, float)):
        return (float(value), float(value))
    return (float(value[0]), float(value[1]))


@dataclasses.dataclass(frozen=True)
class LoopValues:
    """One side is index 0 (P), the other index 1 (N). Farads, volts, amperes, coulombs and seconds.

    c_p is the parasitic of each C_S top plate (the summing plate), which travels with the plate. It
    holds the DAC reference after sampling and the shared node's voltage after each charge-sharing
    event. The P side's stages take the N input and pass the lower reference when y is high, so C_S
    keeps the loop's sign. With vin the side's half input and dac the reference that y selects (+vr
    for y = 1 on the P side), C_S holds vin - dac with its top plate at -dac and its bottom plate at
    -vin (volts from VCM). The top plate floats during the CLK1 half of sampling while the bottom
    plate moves to VIN, so the sampling residual acts on the state that the C_H2 share left. Fixed
    parasitics of the hold nodes belong in c_h1, c_h2 and c_h2z. Residuals are e^(-T/tau) of each
    event, and an injection is the charge that opening switches leave on the named node (positive
    into it).
    """

    c_s: PerStage
    c_h1: Pair
    c_h2: Pair
    c_h2z: Pair
    c_fb: Pair
    c_p: PerStage = ((0.0,) * STAGES, (0.0,) * STAGES)
    vr: float = 0.5
    fs: float = 10.24e6
    temperature: float = 300.15
    thermal_noise: bool = False
    comparator_noise: float = 0.0
    comparator_offset: float = 0.0
    residual_sample: float = 0.0
    residual_h1: float = 0.0
    residual_h2: float = 0.0
    residual_h2z: float = 0.0
    residual_fb: float = 0.0
    leakage_h1: Pair = (0.0, 0.0)
    leakage_h2: Pair = (0.0, 0.0)
    leakage_h2z: Pair = (0.0, 0.0)
    injection_sample: Pair = (0.0, 0.0)
    injection_h1: Pair = (0.0, 0.0)
    injection_h2: Pair = (0.0, 0.0)
    injection_h2z: Pair = (0.0, 0.0)
    injection_fb: Pair = (0.0, 0.0)
    input_injection: tuple[tuple[float, ...], tuple[float, ...]] = ((), ())

    def __post_init__(self):
        check(self)

    @classmethod
    def nominal(cls, c_s: float = 209e-15, gamma: float = 100.0, beta: float = 0.0175, zeta: float = 0.5,
                rho: float = 0.0, **others) -> "LoopValues":
        """Equal sides and stages, from the ratios of the plan: C_H1 = C_H2 = gamma C_S, C_FB = beta C_S."""
        c_h2 = gamma * c_s
        c_h2z = c_h2 * (1 - zeta) / zeta
        return cls(c_s=((c_s,) * STAGES,) * SIDES, c_h1=(gamma * c_s,) * SIDES, c_h2=(c_h2,) * SIDES,
                   c_h2z=(c_h2z,) * SIDES, c_fb=(beta * c_s,) * SIDES, c_p=((rho * c_s,) * STAGES,) * SIDES, **others)

    def with_mismatch(self, seed: int, unit_sigma: float, units_h: int = 100, offset_sigma: float = 0.0) -> "LoopValues":
        """A sample with each C_S off by a relative unit_sigma and each hold capacitor by unit_sigma / sqrt(units_h)."""
        rng = np.random.default_rng(seed)

        def spread(values, sigma):
            return tuple(float(value * (1 + sigma * rng.standard_normal())) for value in values)

        c_s = tuple(spread(stages, unit_sigma) for stages in self.c_s)
        hold = unit_sigma / math.sqrt(units_h)
        offset = self.comparator_offset + offset_sigma * float(rng.standard_normal())
        return dataclasses.replace(self, c_s=c_s, c_h1=spread(self.c_h1, hold), c_h2=spread(self.c_h2, hold),
                                   c_h2z=spread(self.c_h2z, hold), comparator_offset=offset)

    @property
    def gamma(self) -> float:
        return float(np.mean(self.c_h1) / np.mean(self.c_s))

    @property
    def beta(self) -> float:
        return float(np.mean(self.c_fb) / np.mean(self.c_s))

    @property
    def zeta(self) -> float:
        return float(np.mean(self.c_h2) / (np.mean(self.c_h2) + np.mean(self.c_h2z)))


def check(values: LoopValues) -> None:
    """Refuse shapes, signs and values that the loop cannot use."""
    def finite(name, number):
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise ValueError(f"{name} must be a finite number, not {number!r}")

    for name in ("c_s", "c_p"):
        table = getattr(values, name)
        if len(table) != SIDES or any(len(row) != STAGES for row in table):
            raise ValueError(f"{name} must hold {STAGES} values for each of {SIDES} sides")
        for row in table:
            for number in row:
                finite(name, number)
                if number < 0 or (name == "c_s" and number == 0):
                    raise ValueError(f"{name} must be positive, not {number!r}")
    for name in ("c_h1", "c_h2", "c_h2z", "c_fb", "leakage_h1", "leakage_h2", "leakage_h2z", "injection_sample",
                 "injection_h1", "injection_h2", "injection_h2z", "injection_fb"):
        pair = getattr(values, name)
        if len(pair) != SIDES:
            raise ValueError(f"{name} must hold one value for each side")
        for number in pair:
            finite(name, number)
            if name.startswith("c_") and (number < 0 or (number == 0 and name not in ("c_fb", "c_h2z"))):
                raise ValueError(f"{name} must be positive, not {number!r}")
    for name in ("vr", "fs", "temperature", "comparator_noise", "comparator_offset", "residual_sample", "residual_h1",
                 "residual_h2", "residual_h2z", "residual_fb"):
        finite(name, getattr(values, name))
    if values.vr <= 0 or values.fs <= 0 or values.temperature <= 0 or values.comparator_noise < 0:
        raise ValueError("vr, fs and temperature must be positive and comparator_noise not negative")
    for name in ("residual_sample", "residual_h1", "residual_h2", "residual_h2z", "residual_fb"):
        if not 0 <= getattr(values, name) < 1:
            raise ValueError(f"{name} must lie in [0, 1), not {getattr(values, name)!r}")
    voltages, charges = values.input_injection
    if len(voltages) != len(charges) or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise ValueError("input_injection needs as many charges as voltages, with rising voltages")
    for number in (*voltages, *charges):
        finite("input_injection", number)
