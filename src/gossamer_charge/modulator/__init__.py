"""Behavioural model of the charge-sharing-rotation modulator."""

from .model import Run, simulate, simulate_single
from .values import LoopValues

__all__ = ["LoopValues", "Run", "simulate", "simulate_single"]
