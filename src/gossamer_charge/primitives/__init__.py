"""Primitives: typed records that become SPICE, GDS and LEF."""

from __future__ import annotations

from pathlib import Path

from ..errors import ParameterError
from ..kits import Kit, get_kit
from . import cap_array, diff_pair, guard_ring, mim, mirror, mos, switch
from .cap_array import CapArray, CapGroup
from .common import Views
from .diff_pair import DifferentialPair
from .guard_ring import GuardRing
from .mim import MimCapacitor
from .mirror import CurrentMirror
from .mos import Transistor
from .switch import TransmissionGate

MODULES = {MimCapacitor: mim, TransmissionGate: switch, CapArray: cap_array, GuardRing: guard_ring,
           Transistor: mos, DifferentialPair: diff_pair, CurrentMirror: mirror}


def build(params, kit: Kit | str = "sky130A", out: Path | None = None) -> Views:
    """Validate the whole record, then make its views, and write them under out when given."""
    kit = get_kit(kit)
    module = MODULES.get(type(params))
    if module is None:
        raise ParameterError(f"{type(params).__name__} is not a primitive record")
    try:
        module.validate(params, kit)
    except ParameterError as error:
        raise ParameterError(f"{type(params).__name__} {params.name!r}: {error}") from None
    made = module.views(params, kit)
    if out is not None:
        made.write(Path(out))
    return made


__all__ = ["CapArray", "CapGroup", "CurrentMirror", "DifferentialPair", "GuardRing", "MimCapacitor", "TransmissionGate", "Transistor",
           "Views", "build"]
