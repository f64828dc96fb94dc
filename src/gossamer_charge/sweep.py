"""Parameter sweeps read from the spec folder."""

from __future__ import annotations

from pathlib import Path

import yaml

from .errors import ParameterError
from .primitives import MimCapacitor, TransmissionGate

SECTIONS = {"switches": TransmissionGate, "capacitors": MimCapacitor}


def load(path: Path) -> tuple[str, list]:
    """(kit name, records) of a sweep file, in file order."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ParameterError(f"cannot read the sweep {path}: {error}") from None
    if not isinstance(data, dict) or "kit" not in data:
        raise ParameterError(f"{path} must be a mapping with a kit")
    unknown = set(data) - set(SECTIONS) - {"kit"}
    if unknown:
        raise ParameterError(f"{path} has unknown sections: {', '.join(sorted(unknown))}")
    records, names = [], set()
    for section, record_type in SECTIONS.items():
        for entry in data.get(section) or []:
            try:
                record = record_type(**entry)
            except TypeError as error:
                raise ParameterError(f"{path}: {section} entry {entry!r}: {error}") from None
            if record.name in names:
                raise ParameterError(f"{path}: the cell name {record.name} is used twice")
            names.add(record.name)
            records.append(record)
    return data["kit"], records
