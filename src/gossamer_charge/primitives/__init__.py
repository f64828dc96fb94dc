"""Primitives: typed records that become SPICE, GDS and LEF."""

from __future__ import annotations

from pathlib import Path

from ..errors import ParameterError
from ..kits import Kit, get_kit
from . import mim, switch
from .common import Views
from .mim import MimCapacitor
from .switch import TransmissionGate

MODULES = {MimCapacitor: mim, TransmissionGate: switch}


def build(params, kit: Kit | str = "sky130A", out: Path | None = None) -> Views:
    """Validate the whole record, then make its views, and write them under out when given."""
    kit = get_kit(kit)
    module = MODULES.get(type(params))
    if module is None:
        raise ParameterError(f"{type(params).__name__} is not a primitive record")
    module.validate(params, kit)
    made = module.views(params, kit)
    if out is not None:
        made.write(Path(out))
    return made


__all__ = ["MimCapacitor", "TransmissionGate", "Views", "build"]
