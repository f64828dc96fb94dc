"""Drawing helpers and view writers on klayout.db."""

from .canvas import Canvas, Pin
from .lef import lef_text

__all__ = ["Canvas", "Pin", "lef_text"]
