"""A single-cell drawing on klayout.db, in um on the kit's grid."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as db

from ..kits import Kit


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: tuple[float, float, float, float]


class Canvas:
    """One top cell. Coordinates are um and must lie on the kit's manufacturing grid."""

    def __init__(self, kit: Kit, name: str):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.pins: list[Pin] = []

    def index(self, layer: str, purpose: str = "drawing") -> int:
        spec = self.kit.layer(layer)
        datatype = {"drawing": spec.drawing, "label": spec.label, "pin": spec.pin}[purpose]
        if datatype is None:
            raise ValueError(f"{layer} has no {purpose} purpose")
        return self.layout.layer(spec.number, datatype)

    def box(self, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        nm = self.kit.nm
        return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        shape = self.box(x0, y0, x1, y1)
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def cut_array(self, cut: str, x0: float, y0: float, x1: float, y1: float, size: float, space: float) -> int:
        """Fill a region with square cuts, centred, and return how many were placed."""
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-9) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-9) + 1
        if columns < 1 or rows < 1 or x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
            raise ValueError(f"no room for a {cut} in ({x0}, {y0}, {x1}, {y1})")
        grid = self.kit.grid
        span_x = (columns - 1) * pitch + size
        span_y = (rows - 1) * pitch + size
        left = round((x0 + (x1 - x0 - span_x) / 2) / grid) * grid
        bottom = round((y0 + (y1 - y0 - span_y) / 2) / grid) * grid
        for column in range(columns):
            for row in range(rows):
                x = round((left + column * pitch) / grid) * grid
                y = round((bottom + row * pitch) / grid) * grid
                self.rect(cut, x, y, x + size, y + size)
        return columns * rows

    def pin(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """Pin shape and label on a metal, over drawn metal of the same net."""
        shape = self.box(x0, y0, x1, y1)
        self.cell.shapes(self.index(layer, "pin")).insert(shape)
        centre = shape.center()
        self.cell.shapes(self.index(layer, "label")).insert(db.Text(net, db.Trans(centre.x, centre.y)))
        self.pins.append(Pin(net, layer, (x0, y0, x1, y1)))

    def to_origin(self) -> None:
        """Move the drawing so that its extent starts at (0, 0)."""
        extent = self.cell.bbox()
        shift = db.Trans(-extent.left, -extent.bottom)
        self.cell.transform(shift)
        dx, dy = -extent.left / 1000, -extent.bottom / 1000
        self.pins = [Pin(pin.net, pin.layer, (round(pin.box[0] + dx, 3), round(pin.box[1] + dy, 3), round(pin.box[2] + dx, 3),
                                             round(pin.box[3] + dy, 3))) for pin in self.pins]

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def extent(self) -> db.Box:
        return self.cell.bbox()

    def write_gds(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
