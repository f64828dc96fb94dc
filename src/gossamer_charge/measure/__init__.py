"""Measurements on modulator records."""

from .spectrum import Sndr, SpectrumError, is_prime, prime_bin, sndr

__all__ = ["Sndr", "SpectrumError", "is_prime", "prime_bin", "sndr"]
