"""SNDR of a coherent record."""

from __future__ import annotations

import dataclasses
import math
import operator

import numpy

MINIMUM_LENGTH = 1024
COHERENCE_LIMIT = 0.01


class SpectrumError(ValueError):
    """A record that cannot be measured."""


@dataclasses.dataclass(frozen=True)
class Sndr:
    sndr_db: float
    signal_power: float
    noise_power: float
    signal_bin: int
    band_bins: int
    noise_bins: int


def is_prime(number: int) -> bool:
    number = operator.index(number)
    if number < 2:
        return False
    if number < 4:
        return True
    if number % 2 == 0 or number % 3 == 0:
        return False
    divisor = 5
    while divisor * divisor <= number:
        if number % divisor == 0 or number % (divisor + 2) == 0:
            return False
        divisor += 6
    return True


def prime_bin(n_samples: int, fs: float, frequency: float) -> int:
    n_samples = operator.index(n_samples)
    if not (math.isfinite(fs) and fs > 0):
        raise SpectrumError(f"sample rate {fs} must be positive")
    if not (math.isfinite(frequency) and 0 < frequency <= fs / 2):
        raise SpectrumError(f"frequency {frequency} is not between 0 and fs/2 = {fs / 2}")
    target = frequency * n_samples / fs
    highest = n_samples // 2

    # Search both ways from the target
    below = next((k for k in range(min(math.floor(target), highest), 2, -1) if is_prime(k)), None)
    above = next((k for k in range(max(math.ceil(target), 3), highest + 1) if is_prime(k)), None)
    if below is None and above is None:
        raise SpectrumError(f"no prime bin between 3 and {highest} for {n_samples} samples")
    if above is None:
        return below
    if below is None:
        return above

    # Keep the lower bin on a tie
    return below if target - below <= above - target else above


def tone_offset(magnitude: numpy.ndarray, peak: int) -> float:
    """Fractional bin offset of a Hann-windowed tone whose largest bin is peak."""
    left, centre, right = magnitude[peak - 1], magnitude[peak], magnitude[peak + 1]
    total = left + 2 * centre + right
    if total == 0:
        return math.inf
    return float(2 * (right - left) / total)


def _as_record(record) -> numpy.ndarray:
    try:
        values = numpy.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from None
    if values.ndim != 1:
        raise SpectrumError(f"record must be 1-D, got shape {values.shape}")
    if values.size == 0:
        raise SpectrumError("record is empty")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("record contains NaN or infinity")
    length = values.size
    if length < MINIMUM_LENGTH or length & (length - 1):
        raise SpectrumError(f"record length {length} must be a power of two of at least {MINIMUM_LENGTH}")
    return values


def sndr(record, signal_bin: int, osr: float, signal_width: int = 3, dc_width: int = 3) -> Sndr:
    values = _as_record(record)
    length = values.size

    # Check the band and the bin layout
    if not (math.isfinite(osr) and osr >= 1):
        raise SpectrumError(f"osr {osr} must be at least 1")
    try:
        signal_bin = operator.index(signal_bin)
        signal_width = operator.index(signal_width)
        dc_width = operator.index(dc_width)
    except TypeError as error:
        raise SpectrumError(f"bins and widths must be integers: {error}") from None
    if signal_width < 0 or dc_width < 0:
        raise SpectrumError("signal_width and dc_width must not be negative")
    band_bins = math.floor(length / (2 * osr))
    if not is_prime(signal_bin):
        raise SpectrumError(f"signal bin {signal_bin} is not prime")
    low, high = signal_bin - signal_width, signal_bin + signal_width
    if low <= dc_width:
        raise SpectrumError(f"signal bins {low}..{high} overlap the DC bins 0..{dc_width}")
    if high > band_bins:
        raise SpectrumError(f"signal bins {low}..{high} reach past the band edge at bin {band_bins}")

    # Take the spectrum with a periodic Hann window
    # numpy.hanning has no periodic form, so the symmetric window of n + 1 points is cut to n.
    window = numpy.hanning(length + 1)[:-1]
    spectrum = numpy.fft.rfft(values * window)
    magnitude = numpy.abs(spectrum)
    power = magnitude**2

    # Judge coherence on the strongest in-band tone
    # The search stops one bin short of Nyquist because the offset needs the bin above the peak.
    first, last = dc_width + 1, min(band_bins, length // 2 - 1)
    peak = first + int(numpy.argmax(magnitude[first : last + 1]))
    offset = tone_offset(magnitude, peak)
    if not abs(offset) <= COHERENCE_LIMIT:
        raise SpectrumError(
            f"record is not coherent: the tone at bin {peak} is {offset:+.4f} bins off (limit {COHERENCE_LIMIT})"
        )

    # Sum signal and in-band noise
    counted = numpy.ones(band_bins + 1, dtype=bool)
    counted[: dc_width + 1] = False
    counted[low : high + 1] = False
    signal_power = float(power[low : high + 1].sum())
    noise_power = float(power[: band_bins + 1][counted].sum())
    if noise_power == 0:
        raise SpectrumError("in-band noise power is zero, so the SNDR would be infinite")
    sndr_db = 10 * math.log10(signal_power / noise_power) if signal_power > 0 else -math.inf

    return Sndr(
        sndr_db=sndr_db,
        signal_power=signal_power,
        noise_power=noise_power,
        signal_bin=signal_bin,
        band_bins=band_bins,
        noise_bins=int(counted.sum()),
    )
