"""Peak SNDR of the loop over an amplitude sweep."""

from __future__ import annotations

import dataclasses

import numpy as np

from ..measure import prime_bin, sndr
from .model import simulate
from .values import LoopValues

FS = 10.24e6
OSR = 256
SAMPLES = 1 << 16
SIGNAL_HZ = 5e3
# Differential peak amplitudes in V: the input range ends at 0.8 V
AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


@dataclasses.dataclass(frozen=True)
class Sweep:
    """sndr_db[v, a] for every LoopValues v and amplitude a, and the peak over amplitude of each."""

    amplitudes: tuple[float, ...]
    sndr_db: np.ndarray

    @property
    def peak_db(self) -> np.ndarray:
        return self.sndr_db.max(axis=1)

    @property
    def peak_amplitude(self) -> np.ndarray:
        return np.asarray(self.amplitudes)[self.sndr_db.argmax(axis=1)]


def signal_bin(samples: int = SAMPLES, fs: float = FS, frequency: float = SIGNAL_HZ) -> int:
    return prime_bin(samples, fs, frequency)


def amplitude_sweep(values: list[LoopValues], amplitudes=AMPLITUDES, samples: int = SAMPLES, osr: float = OSR,
                    seed: int = 1, fs: float = FS) -> Sweep:
    """Run every LoopValues at every amplitude in one pass of the loop."""
    values = list(values)
    if not values:
        raise ValueError("no loop values to sweep")
    amplitudes = tuple(float(amplitude) for amplitude in amplitudes)
    if not amplitudes or not all(0 < amplitude <= 1.0 for amplitude in amplitudes):
        raise ValueError("amplitudes must lie in (0, 1] V")
    bin_number = signal_bin(samples, fs)
    columns = [value for value in values for _ in amplitudes]
    run = simulate(columns, np.tile(amplitudes, len(values)), samples, bin_number, seed)
    figures = np.array([sndr(row, bin_number, osr).sndr_db for row in run.output])
    return Sweep(amplitudes, figures.reshape(len(values), len(amplitudes)))
