"""The modulator's specification file as typed records."""

from __future__ import annotations

import dataclasses
import math
import typing
from pathlib import Path

from ..errors import ParameterError
from ..sweep import read_yaml


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    fs_hz: float
    osr: int
    band_hz: float
    vdd: float
    vdd_stretch: tuple[float, float]
    vcm: float
    vr: float
    input_swing: float
    ibias_a: float


@dataclasses.dataclass(frozen=True)
class DesignValues:
    unit_width_um: float
    unit_length_um: float
    c_s_f: float
    gamma: float
    zeta: float
    units_h1: int
    units_h2: int
    units_h2z: int
    feedback_width_um: float
    feedback_length_um: float
    beta: float
    comparator_noise_vrms: float
    settling_target: float
    input_switch: str
    dac_switch: str
    share_switch: str
    join_switch: str
    feedback_switch: str


@dataclasses.dataclass(frozen=True)
class Limits:
    sndr_peak_db: float
    sndr_mismatch_db: float
    mismatch_samples: int
    settling_error: float
    supply_current_ua: float
    area_um2: float
    model_bitstream_mismatches: int
    cap_ratio_pct: float
    sndr_supply_db: float
    dynamic_range_db: float


@dataclasses.dataclass(frozen=True)
class CornerEntry:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"


@dataclasses.dataclass(frozen=True)
class ModulatorSpec:
    kit: str
    operating_point: OperatingPoint
    design: DesignValues
    limits: Limits
    corners: tuple[CornerEntry, ...]


def _record(record_type, data, where: str):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} must be a mapping")
    hints = typing.get_type_hints(record_type)
    names = {field.name for field in dataclasses.fields(record_type)}
    missing = {field.name for field in dataclasses.fields(record_type)
               if field.default is dataclasses.MISSING} - set(data)
    if set(data) - names or missing:
        raise ParameterError(f"{where}: unknown keys {sorted(set(data) - names)}, missing keys {sorted(missing)}")
    values = {}
    for name, value in data.items():
        wanted = hints[name]
        if wanted is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where}.{name} must be a finite number, not {value!r}")
            value = float(value)
        elif wanted is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParameterError(f"{where}.{name} must be a whole number, not {value!r}")
        elif wanted is str:
            if not isinstance(value, str):
                raise ParameterError(f"{where}.{name} must be text, not {value!r}")
        else:
            if not isinstance(value, list) or len(value) != 2 or not all(isinstance(item, (int, float)) for item in value):
                raise ParameterError(f"{where}.{name} must be a pair of numbers, not {value!r}")
            value = (float(value[0]), float(value[1]))
        values[name] = value
    return record_type(**values)


def load_spec(path: Path) -> ModulatorSpec:
    """Read and type-check a modulator specification file."""
    data = read_yaml(path)
    if not isinstance(data, dict) or set(data) != {"kit", "operating_point", "design", "limits", "corners"}:
        raise ParameterError(f"{path} needs exactly kit, operating_point, design, limits and corners")
    if not isinstance(data["corners"], list) or not data["corners"]:
        raise ParameterError(f"{path}: corners must be a list")
    return ModulatorSpec(
        kit=str(data["kit"]),
        operating_point=_record(OperatingPoint, data["operating_point"], "operating_point"),
        design=_record(DesignValues, data["design"], "design"),
        limits=_record(Limits, data["limits"], "limits"),
        corners=tuple(_record(CornerEntry, entry, "corners") for entry in data["corners"]),
    )
