"""SNDR estimator."""

import math

import numpy
import pytest

from gossamer_charge.measure import Sndr, SpectrumError, is_prime, prime_bin, sndr
from gossamer_charge.measure.spectrum import tone_offset

FS = 10.24e6
LENGTH = 1 << 16
AMPLITUDE = 0.5
SIGMA = 1e-3
TONE_BIN = 31


def tone(length, position, amplitude=AMPLITUDE):
    return amplitude * numpy.sin(2 * numpy.pi * position * numpy.arange(length) / length)


def noisy_tone(length=LENGTH, position=TONE_BIN, seed=1):
    rng = numpy.random.default_rng(seed)
    return tone(length, position) + rng.normal(0.0, SIGMA, length)


def hand_sndr_db(result):
    # Scale the noise by the share of the n/2 bins that were counted
    noise = SIGMA**2 * result.noise_bins / (LENGTH / 2)
    return 10 * math.log10((AMPLITUDE**2 / 2) / noise)


def first_order_bitstream(record):
    state = 0.0
    bits = numpy.empty(record.size)
    for index, value in enumerate(record.tolist()):
        bits[index] = 1.0 if state >= 0 else -1.0
        state += value - bits[index]
    return bits


# Hand-calculated sine in white noise


def test_sine_in_white_noise_matches_hand_figure():
    record = noisy_tone()
    result = sndr(record, TONE_BIN, osr=4)
    expected = hand_sndr_db(result)
    print(f"osr 4: estimate {result.sndr_db:.2f} dB, hand {expected:.2f} dB, {result.noise_bins} noise bins")

    assert isinstance(result, Sndr)
    assert result.band_bins == LENGTH // 8
    assert result.noise_bins == result.band_bins + 1 - 4 - 7
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_sine_in_white_noise_at_full_osr():
    # Allow 2 dB here, about 3.5 sigma, because only 118 bins are counted. The Hann window
    # correlates the power of neighbouring bins (4/9 one bin away, 1/36 two away), so the
    # noise sum has a relative variance of 1.94 / 118 and a deviation of 0.128, or 0.56 dB.
    record = noisy_tone()
    result = sndr(record, TONE_BIN, osr=256)
    expected = hand_sndr_db(result)
    print(f"osr 256: estimate {result.sndr_db:.2f} dB, hand {expected:.2f} dB, {result.noise_bins} noise bins")

    assert result.band_bins == 128
    assert result.noise_bins == 118
    assert result.sndr_db == pytest.approx(expected, abs=2.0)


def test_sine_in_white_noise_matches_time_domain_noise():
    record = noisy_tone()
    result = sndr(record, TONE_BIN, osr=4)

    # Remove the known sine and scale the residual to the counted bins
    residual = record - tone(LENGTH, TONE_BIN)
    noise = numpy.var(residual) * result.noise_bins / (LENGTH / 2)
    time_domain = 10 * math.log10((AMPLITUDE**2 / 2) / noise)
    print(f"osr 4: estimate {result.sndr_db:.2f} dB, time domain {time_domain:.2f} dB")

    assert result.sndr_db == pytest.approx(time_domain, abs=0.5)


def test_wrong_signal_bin_reads_low():
    record = noisy_tone()
    true_value = sndr(record, TONE_BIN, osr=4).sndr_db
    wrong = sndr(record, 61, osr=4).sndr_db
    print(f"true bin {true_value:.1f} dB, wrong bin {wrong:.1f} dB")

    assert wrong < true_value - 30


# First-order modulator slope


def test_first_order_bitstream_slope():
    bits = first_order_bitstream(tone(LENGTH, TONE_BIN))
    assert set(numpy.unique(bits)) == {-1.0, 1.0}

    full = sndr(bits, TONE_BIN, osr=256).sndr_db
    half = sndr(bits, TONE_BIN, osr=128).sndr_db
    print(f"first order: osr 256 {full:.1f} dB, osr 128 {half:.1f} dB, slope {full - half:.1f} dB")

    assert math.isfinite(full)
    assert 60 < full < 80
    assert 7 < full - half < 11


# Refusals


@pytest.mark.parametrize(
    "record, signal_bin, osr",
    [
        pytest.param(tone(LENGTH, TONE_BIN + 0.3), TONE_BIN, 4, id="not-coherent"),
        pytest.param([], TONE_BIN, 4, id="empty"),
        pytest.param(numpy.where(numpy.arange(LENGTH) == 100, numpy.nan, noisy_tone()), TONE_BIN, 4, id="nan"),
        pytest.param(numpy.where(numpy.arange(LENGTH) == 100, numpy.inf, noisy_tone()), TONE_BIN, 4, id="infinity"),
        pytest.param(noisy_tone().reshape(2, -1), TONE_BIN, 4, id="two-dimensional"),
        pytest.param(noisy_tone()[:3000], TONE_BIN, 4, id="length-3000"),
        pytest.param(noisy_tone(), 33, 4, id="bin-not-prime"),
        pytest.param(noisy_tone(), 5, 4, id="bin-in-dc"),
        pytest.param(noisy_tone(), 127, 256, id="bin-past-band"),
        pytest.param(noisy_tone(), TONE_BIN, 0, id="osr-zero"),
        pytest.param(noisy_tone(), TONE_BIN, 0.5, id="osr-below-one"),
    ],
)
def test_refusal(record, signal_bin, osr):
    with pytest.raises(SpectrumError):
        sndr(record, signal_bin, osr)


def test_zero_noise_is_refused():
    # Leave no noise bin in the band so the noise sum is exactly zero
    record = tone(1024, 7)
    with pytest.raises(SpectrumError, match="zero"):
        sndr(record, 7, osr=48)


# Limits


@pytest.mark.parametrize("offset, accepted", [(0.0, True), (0.009, True), (-0.009, True), (0.012, False), (-0.012, False)])
def test_coherence_limit(offset, accepted):
    rng = numpy.random.default_rng(2)
    record = tone(LENGTH, TONE_BIN + offset) + rng.normal(0.0, SIGMA, LENGTH)

    # Check the offset estimate before the limit
    window = numpy.hanning(LENGTH + 1)[:-1]
    magnitude = numpy.abs(numpy.fft.rfft(record * window))
    assert tone_offset(magnitude, TONE_BIN) == pytest.approx(offset, abs=1e-4)

    if accepted:
        assert sndr(record, TONE_BIN, osr=4).sndr_db > 40
    else:
        with pytest.raises(SpectrumError, match="coherent"):
            sndr(record, TONE_BIN, osr=4)


def test_length_limit():
    assert math.isfinite(sndr(noisy_tone(1024), TONE_BIN, osr=4).sndr_db)
    with pytest.raises(SpectrumError, match="power of two"):
        sndr(noisy_tone(512), TONE_BIN, osr=4)


# Prime bins


def test_is_prime():
    primes = [number for number in range(40) if is_prime(number)]
    assert primes == [2, 3, 5, 7, 11, 13, 17, 19, 23, 29, 31, 37]
    assert is_prime(65521)
    assert not is_prime(65535)


@pytest.mark.parametrize("frequency", [5e3, 10e3, 19e3, 1234.5, 100e3])
def test_prime_bin_is_nearest_prime(frequency):
    chosen = prime_bin(LENGTH, FS, frequency)
    target = frequency * LENGTH / FS
    nearest = min((k for k in range(3, LENGTH // 2 + 1) if is_prime(k)), key=lambda k: (abs(k - target), k))
    assert is_prime(chosen)
    assert chosen == nearest


def test_prime_bin_examples():
    assert prime_bin(LENGTH, FS, 5e3) == 31
    assert prime_bin(LENGTH, FS, 9 * FS / LENGTH) == 7
    assert prime_bin(LENGTH, FS, 4 * FS / LENGTH) == 3
    assert prime_bin(LENGTH, FS, FS / LENGTH) == 3


@pytest.mark.parametrize(
    "n_samples, frequency",
    [(LENGTH, 0.0), (LENGTH, -1e3), (LENGTH, FS), (LENGTH, math.nan), (4, 1e3)],
)
def test_prime_bin_refuses_impossible_frequency(n_samples, frequency):
    with pytest.raises(SpectrumError):
        prime_bin(n_samples, FS, frequency)
