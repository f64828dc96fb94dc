"""Single-pole settling of one charge-sharing event."""

from __future__ import annotations

import math

FORMS = ("series", "paper")


def time_constant(r_on: float, c_a: float, c_b: float, form: str = "series") -> float:
    """Seconds. The series form R C_a C_b / (C_a + C_b) is what a switch between two capacitors gives;
    the paper's form R (C_a + C_b) is kept to reproduce its knee. A source (c_b infinite) gives R C_a."""
    values = (r_on, c_a, c_b)
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) for value in values):
        raise ValueError("on-resistance and capacitances must be numbers")
    if r_on <= 0 or c_a <= 0 or c_b <= 0 or math.isinf(r_on) or math.isinf(c_a):
        raise ValueError("on-resistance and capacitances must be positive and finite (c_b may be infinite)")
    if form == "series":
        return r_on * (c_a if math.isinf(c_b) else c_a * c_b / (c_a + c_b))
    if form == "paper":
        if math.isinf(c_b):
            raise ValueError("the paper's form has no meaning for a source")
        return r_on * (c_a + c_b)
    raise ValueError(f"form must be one of {', '.join(FORMS)}, not {form!r}")


def residual(window: float, r_on: float, c_a: float, c_b: float, form: str = "series") -> float:
    """e^(-T/tau) at the end of a window of T seconds."""
    if isinstance(window, bool) or not isinstance(window, (int, float)) or not window > 0 or math.isinf(window):
        raise ValueError("the window must be a positive number of seconds")
    return math.exp(-window / time_constant(r_on, c_a, c_b, form))


def largest_resistance(window: float, c_a: float, c_b: float, target: float) -> float:
    """The largest series-form on-resistance that settles to target within the window."""
    if not 0 < target < 1:
        raise ValueError("the target residual must lie in (0, 1)")
    return window / (time_constant(1.0, c_a, c_b, "series") * math.log(1 / target))
