"""Kit description shared by every process."""

from __future__ import annotations

import dataclasses
from collections.abc import Mapping

from ..errors import ParameterError


@dataclasses.dataclass(frozen=True)
class Layer:
    """One GDS layer with its drawing, label and pin purposes."""

    name: str
    number: int
    drawing: int
    label: int | None = None
    pin: int | None = None


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclasses.dataclass(frozen=True)
class Kit:
    """Layer map, rule values in um, device names, supply and corners of one process."""

    name: str
    grid: float
    layers: Mapping[str, Layer]
    rules: Mapping[str, float]
    devices: Mapping[str, str]
    vdd: float
    supply_range: tuple[float, float]
    corners: tuple[Corner, ...]
    metals: tuple[str, ...]
    cuts: tuple[str, ...]

    def layer(self, name: str) -> Layer:
        try:
            return self.layers[name]
        except KeyError:
            raise ParameterError(f"{self.name} has no layer named {name}") from None

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise ParameterError(f"{self.name} has no rule named {name}") from None

    def device(self, name: str) -> str:
        try:
            return self.devices[name]
        except KeyError:
            raise ParameterError(f"{self.name} has no device {name}") from None

    def nm(self, microns: float) -> int:
        """Database units (1 nm) of a length that must lie on the manufacturing grid."""
        steps = microns / self.grid
        if abs(steps - round(steps)) > 1e-6:
            raise ParameterError(f"{microns:g} um is off the {self.grid:g} um manufacturing grid of {self.name}")
        return round(microns * 1000)

    def on_grid(self, microns: float) -> bool:
        steps = microns / self.grid
        return abs(steps - round(steps)) <= 1e-6

    def snap_up(self, microns: float) -> float:
        """The nearest grid value at or above a length."""
        grid_nm = round(self.grid * 1000)
        value_nm = -(-round(microns * 1e6) // (grid_nm * 1000)) * grid_nm
        return value_nm / 1000
