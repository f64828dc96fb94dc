"""SPICE subcircuits written from parameter records."""

from __future__ import annotations

import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    """One instance of a kit subcircuit, given without its X prefix."""

    name: str
    nets: tuple[str, ...]
    model: str
    params: tuple[tuple[str, float | int], ...]

    def line(self) -> str:
        values = " ".join(f"{key}={value:.15g}" if isinstance(value, float) else f"{key}={value}" for key, value in self.params)
        return f"X{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    title: str = ""

    def text(self) -> str:
        lines = [f"* {self.title or self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)


def joined_lines(text: str) -> list[str]:
    """The statements of a SPICE file, stripped, with comments and blank lines left out and continuations joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
