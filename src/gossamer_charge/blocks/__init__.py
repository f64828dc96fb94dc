"""Generators of the modulator's blocks."""
