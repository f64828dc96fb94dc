"""Parameter sweeps read from the spec folder."""

from __future__ import annotations

import typing
from pathlib import Path

import yaml

from .errors import ParameterError
from .primitives import (CapArray, CapGroup, CurrentMirror, DifferentialPair, GuardRing, MimCapacitor, TransmissionGate,
                         Transistor)

SECTIONS = {"switches": TransmissionGate, "capacitors": MimCapacitor, "arrays": CapArray, "guard_rings": GuardRing,
            "transistors": Transistor, "diff_pairs": DifferentialPair, "mirrors": CurrentMirror}


class _StrictLoader(yaml.SafeLoader):
    """Refuses a key given twice in one mapping, which PyYAML would otherwise drop."""


def _mapping(loader, node, deep=False):
    keys = [loader.construct_object(key, deep=deep) for key, _ in node.value]
    repeated = sorted({str(key) for key in keys if keys.count(key) > 1})
    if repeated:
        raise yaml.constructor.ConstructorError(None, None, f"key given twice: {', '.join(repeated)}", node.start_mark)
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


_StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def read_yaml(path: Path):
    """A YAML file with no repeated keys, or ParameterError."""
    try:
        return yaml.load(Path(path).read_text(), Loader=_StrictLoader)
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None


def _tuple_fields(record_type) -> set[str]:
    hints = typing.get_type_hints(record_type)
    return {name for name, hint in hints.items() if typing.get_origin(hint) is tuple}


def load(path: Path) -> tuple[str, list]:
    """(kit name, records) of a sweep file, in file order."""
    path = Path(path)
    data = read_yaml(path)
    if not isinstance(data, dict) or not isinstance(data.get("kit"), str):
        raise ParameterError(f"{path} must be a mapping with a kit name")
    unknown = set(data) - set(SECTIONS) - {"kit"}
    if unknown:
        raise ParameterError(f"{path} has unknown sections: {', '.join(sorted(map(str, unknown)))}")
    records, names = [], set()
    for section, record_type in SECTIONS.items():
        entries = data.get(section) or []
        if not isinstance(entries, list):
            raise ParameterError(f"{path}: {section} must be a list of records")
        for entry in entries:
            if not isinstance(entry, dict):
                raise ParameterError(f"{path}: {section} entry {entry!r} must be a mapping")
            if record_type is CapArray:
                groups = entry.get("groups")
                if not isinstance(groups, list) or not all(isinstance(group, dict) for group in groups):
                    raise ParameterError(f"{path}: array {entry.get('name')!r} needs a list of groups")
                try:
                    entry = dict(entry, groups=tuple(CapGroup(**group) for group in groups))
                except TypeError as error:
                    raise ParameterError(f"{path}: array {entry.get('name')!r}: {error}") from None

            # Turn YAML lists into the tuples that the records hold
            tuples = _tuple_fields(record_type)
            entry = {key: tuple(value) if key in tuples and isinstance(value, list) else value for key, value in entry.items()}
            try:
                record = record_type(**entry)
            except TypeError as error:
                raise ParameterError(f"{path}: {section} entry {entry!r}: {error}") from None
            if record.name in names:
                raise ParameterError(f"{path}: the cell name {record.name} is used twice")
            names.add(record.name)
            records.append(record)
    return data["kit"], records
