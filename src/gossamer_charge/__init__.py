"""gossamer-charge primitives and modulator."""

from .errors import KitError, ParameterError

__all__ = ["KitError", "ParameterError"]
__version__ = "0.1.0"
