"""Kit registry."""

import os
from pathlib import Path

from ..errors import KitError
from .base import Corner, Kit, Layer


def _sky130a():
    from .sky130a import KIT
    return KIT


def _ihp_sg13g2():
    from .ihp_sg13g2 import load
    return load()


REGISTRY = {"sky130A": _sky130a, "ihp-sg13g2": _ihp_sg13g2}


def get_kit(name: str) -> Kit:
    """The kit of that name, or KitError when it is unknown or not built yet."""
    if isinstance(name, Kit):
        return name
    if not isinstance(name, str) or name not in REGISTRY:
        raise KitError(f"unknown kit {name!r}; known kits are {', '.join(sorted(REGISTRY))}")
    return REGISTRY[name]()


def kit_root(name: str) -> Path:
    """The kit's installed folder under PDK_ROOT."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {root.parent}")
    return root


__all__ = ["Corner", "Kit", "Layer", "get_kit", "kit_root", "REGISTRY"]
