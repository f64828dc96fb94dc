"""Record validation and the views of one built primitive."""

from __future__ import annotations

import dataclasses
import re
import typing
from decimal import Decimal
from pathlib import Path

from ..errors import ParameterError
from ..kits import Kit
from ..layout import Canvas, lef_text
from ..netlist import Subcircuit

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LONGEST_NAME = 64


def check_name(what: str, value: str) -> None:
    if len(value) > LONGEST_NAME:
        raise ParameterError(f"{what} {value[:16]!r}... has {len(value)} characters, above the most {LONGEST_NAME}")
    if not NAME.fullmatch(value):
        raise ParameterError(f"{what} {value!r} must be a letter and then letters, digits or underscores")


def check_types(record, name_kind: str = "cell name") -> None:
    """Every field holds its annotated type. An int stands for a float, a bool for nothing else."""
    if not dataclasses.is_dataclass(record) or isinstance(record, type):
        raise ParameterError(f"{record!r} is not a parameter record")
    hints = typing.get_type_hints(type(record))
    for field in dataclasses.fields(record):
        wanted, value = hints[field.name], getattr(record, field.name)
        if wanted is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool)
        elif wanted is int:
            good = isinstance(value, int) and not isinstance(value, bool)
        elif typing.get_origin(wanted) is tuple:
            item_type = typing.get_args(wanted)[0]
            good = isinstance(value, tuple) and all(isinstance(item, item_type) for item in value)
            wanted = tuple
        else:
            good = isinstance(value, wanted)
        if not good:
            raise ParameterError(f"{field.name} must be {wanted.__name__}, not {type(value).__name__} ({value!r})")
    check_name(name_kind, record.name)


def grid_steps(kit: Kit, value: float) -> int | None:
    """Whole grid steps in a length, or None when it is off the grid by any amount.

    The shortest decimal that reads back as the float is compared, so 0.42 is on the 0.005 um grid and
    0.42 + 1e-10 is not, where a tolerance would round the second silently."""
    exact, grid = Decimal(repr(float(value))), Decimal(repr(float(kit.grid)))
    steps, rest = divmod(exact, grid)
    return int(steps) if rest == 0 else None


def check_length(kit: Kit, what: str, value: float, least: float, most: float, steps: int = 1, why: str = "") -> None:
    """A positive length from least to most, on the grid, and a whole multiple of steps grid steps (for the reason why)."""
    if value != value or value <= 0:
        raise ParameterError(f"{what} must be positive, not {value!r} um")
    if value < least - 1e-9:
        raise ParameterError(f"{what} {value!r} um is below the least {least:g} um")
    if value > most + 1e-9:
        raise ParameterError(f"{what} {value!r} um is above the most {most:g} um")
    count = grid_steps(kit, value)
    if count is None:
        raise ParameterError(f"{what} {value!r} um is off the {kit.grid:g} um manufacturing grid")
    if count % steps:
        raise ParameterError(f"{what} {value!r} um is no multiple of {kit.grid * steps:g} um ({steps} steps of the "
                             f"{kit.grid:g} um grid){', ' + why if why else ''}")


@dataclasses.dataclass
class Views:
    """The schematic, drawing and abstract of one cell."""

    name: str
    schematic: Subcircuit
    canvas: Canvas
    directions: dict[str, str]
    uses: dict[str, str]

    @property
    def spice(self) -> str:
        return self.schematic.text()

    @property
    def lef(self) -> str:
        return lef_text(self.canvas, self.directions, self.uses)

    def write(self, out: Path) -> dict[str, Path]:
        out = Path(out)
        paths = {"spice": out / "spice" / f"{self.name}.spice", "gds": out / "gds" / f"{self.name}.gds", "lef": out / "lef" / f"{self.name}.lef"}
        spice, lef = self.spice, self.lef
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        paths["spice"].write_text(spice)
        self.canvas.write_gds(paths["gds"])
        paths["lef"].write_text(lef)
        return paths
