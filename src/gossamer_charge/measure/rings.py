"""Guard ring check on drawn layouts."""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from ..errors import KitError, ParameterError
from ..kits import Kit, get_kit
from ..primitives.guard_ring import KINDS, least_spacing, least_width, marker_layer

NAMES = {"ptap": "p+ tap", "ntap": "n+ tap"}


class RingError(Exception):
    """A layout that the ring check cannot judge."""


@dataclasses.dataclass(frozen=True)
class RingResult:
    cell: str
    region: str
    failures: tuple[str, ...]
    kind: str = ""
    net: str = ""
    width: float = 0.0
    spacing: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.failures

    def line(self) -> str:
        verdict = "ok" if self.ok else "FAIL: " + "; ".join(self.failures)
        return f"ring {self.cell} {self.region} {verdict}"


@dataclasses.dataclass(frozen=True)
class Requirement:
    kind: str
    net: str
    width: float
    spacing: float


class _Drawing:
    """Flattened regions and texts of the one top cell of a GDS file."""

    def __init__(self, path: Path, kit: Kit):
        path = Path(path)
        if not path.is_file():
            raise RingError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RingError(f"{path}: cannot read it as GDS ({str(error).splitlines()[0]})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RingError(f"{path}: holds {len(tops)} top cells, not one")
        self.top = tops[0]
        self.kit = kit

    def nm(self, microns: float) -> int:
        return round(microns / self.layout.dbu)

    def um(self, units: float) -> float:
        return units * self.layout.dbu

    def _index(self, number: int, datatype: int) -> int | None:
        return self.layout.find_layer(number, datatype)

    def region(self, number: int, datatype: int) -> db.Region:
        index = self._index(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, number: int, datatype: int) -> list[db.Text]:
        index = self._index(number, datatype)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def drawn(self, name: str) -> db.Region:
        layer = self.kit.layer(name)
        return self.region(layer.number, layer.drawing)

    def labels(self, name: str) -> list[db.Text]:
        layer = self.kit.layer(name)
        return [text for purpose in (layer.label, layer.pin) if purpose is not None for text in self.texts(layer.number, purpose)]


def _requirement(texts: list[db.Text], kit: Kit) -> Requirement | str:
    """The requirement written in the marker, raised to the kit minimums, or the reason it can't be read."""
    if not texts:
        return "the region has no guard text"
    if len(texts) > 1:
        return f"the region has {len(texts)} guard texts, not one"
    words = texts[0].string.split()
    if len(words) != 5 or words[0] != "guard" or words[1] not in KINDS:
        return f"cannot read the guard text {texts[0].string!r} (want 'guard ptap|ntap NET WIDTH SPACING')"
    try:
        width, spacing = float(words[3]), float(words[4])
    except ValueError:
        return f"cannot read the guard text {texts[0].string!r}: width and spacing must be numbers"
    if not (math.isfinite(width) and math.isfinite(spacing) and width > 0 and spacing > 0):
        return f"the guard text {texts[0].string!r} must give a positive width and spacing"
    kind = words[1]
    return Requirement(kind, words[2], max(width, least_width(kit, kind)), max(spacing, least_spacing(kit)))


def _loops(region: db.Region, target: db.Region) -> list[tuple[db.Polygon, db.Polygon]]:
    """(polygon, hole) pairs of the region whose hole holds the target, innermost first."""
    found = []
    for polygon in region.each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if (target - db.Region(hole)).is_empty():
                found.append((polygon, hole))
    return sorted(found, key=lambda pair: pair[1].area())


def _tap_of(drawing: _Drawing, kind: str) -> db.Region:
    tap, well = drawing.drawn("tap"), drawing.drawn("nwell")
    if kind == "ptap":
        return ((tap & drawing.drawn("psdm")) - well).merged()
    return (tap & drawing.drawn("nsdm") & well).merged()


def _sides(ring: db.Polygon, hole: db.Polygon) -> dict[str, db.Region]:
    """The stretch of ring beside each side of the hole, corners left out."""
    outer, inner = ring.bbox(), hole.bbox()
    boxes = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    return {side: db.Region(box) & db.Region(ring) for side, box in boxes.items()}


def _judge(drawing: _Drawing, marker: db.Polygon, texts: list[db.Text]) -> RingResult:
    cell = drawing.top.name
    box = marker.bbox()
    region = f"({drawing.um(box.left):.3f},{drawing.um(box.bottom):.3f})-({drawing.um(box.right):.3f},{drawing.um(box.top):.3f})"
    need = _requirement(texts, drawing.kit)
    if isinstance(need, str):
        return RingResult(cell, region, (need,))
    failures: list[str] = []

    def result() -> RingResult:
        return RingResult(cell, region, tuple(failures), need.kind, need.net, need.width, need.spacing)

    # Find the innermost tap loop of the right kind
    target = db.Region(marker)
    taps = _tap_of(drawing, need.kind)
    loops = _loops(taps, target)
    if not loops:
        other = "ntap" if need.kind == "ptap" else "ptap"
        if _loops(_tap_of(drawing, other), target):
            failures.append(f"the ring is {NAMES[other]}, but {NAMES[need.kind]} is required")
        # Taps inside the region are its own ties, so only those outside it hint at a broken ring.
        elif (taps - target).interacting(target.sized(4 * drawing.nm(need.spacing + need.width))).is_empty():
            failures.append(f"no {NAMES[need.kind]} ring around the region")
        else:
            failures.append(f"the {NAMES[need.kind]} does not close around the region")
        return result()
    ring, hole = loops[0]
    band = db.Region(ring)

    # Check the spacing and the width
    if not (target.sized(drawing.nm(need.spacing)) - db.Region(hole)).is_empty():
        failures.append(f"the ring's inner edge is closer than {need.spacing:g} um to the region")
    narrow = band.width_check(drawing.nm(need.width))
    if not narrow.is_empty():
        narrowest = min(pair.distance() for pair in narrow.each())
        failures.append(f"the ring is narrower than {need.width:g} um ({drawing.um(narrowest):g} um at {narrow.count()} places)")

    # Check the contacts along every side
    li, met1 = drawing.drawn("li"), drawing.drawn("met1")
    licons = drawing.drawn("licon").inside(band)
    mcons = drawing.drawn("mcon").inside(band & li & met1)
    for cut, found in (("licon", licons), ("mcon", mcons)):
        bare = [side for side, stretch in _sides(ring, hole).items() if (found & stretch).is_empty()]
        if bare:
            failures.append(f"no {cut} on the {', '.join(bare)} side{'s' * (len(bare) > 1)} of the ring")

    # Check the li and met1 loops over the tap
    for name, metal in (("li", li), ("met1", met1)):
        if not _loops((metal & band).merged(), target):
            failures.append(f"no closed {name} loop over the ring")

    # Check the net label on the met1 loop
    on_ring = met1.interacting(band)
    labels = [text for text in drawing.labels("met1") if text.string == need.net]
    placed = [text for text in labels if not on_ring.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).is_empty()]
    if not labels:
        failures.append(f"no {need.net} label on met1")
    elif not placed:
        failures.append(f"the {need.net} label does not lie on the ring's met1")
    return result()


def check_rings(gds_path: Path | str, kit: Kit | str = "sky130A") -> list[RingResult]:
    """One result per guarded region of the layout's top cell, or RingError when the layout can't be judged."""
    kit = get_kit(kit)
    drawing = _Drawing(Path(gds_path), kit)
    markers = drawing.region(*marker_layer(kit))
    if markers.is_empty():
        raise RingError(f"{gds_path}: holds no guarded region")
    texts = drawing.texts(*marker_layer(kit))
    results = []
    for marker in sorted(markers.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        inside = [text for text in texts if marker.inside(text.position())]
        results.append(_judge(drawing, marker, inside))
    return results


def has_marker(gds_path: Path | str, kit: Kit | str = "sky130A") -> bool:
    kit = get_kit(kit)
    return not _Drawing(Path(gds_path), kit).region(*marker_layer(kit)).is_empty()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.measure.rings")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--skip-unmarked", action="store_true",
                        help="leave out layouts with no guarded region, and fail only when none has one")
    parser.add_argument("--require", action="append", default=[], metavar="CELL",
                        help="a cell that must hold a guarded region (repeat for more)")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        marker_layer(kit)
    except (KitError, ParameterError) as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2

    checked = failed = 0
    broken = False
    guarded_cells = set()
    for path in arguments.layouts:
        try:
            if arguments.skip_unmarked and not has_marker(path, kit):
                continue
            results = check_rings(path, kit)
            guarded_cells.add(path.stem)
        except RingError as error:
            print(f"rings: {error}")
            broken = True
            continue
        for result in results:
            print(result.line())
            checked += 1
            failed += not result.ok
    if checked == 0 and not broken:
        print("rings: no layout holds a guarded region")
        broken = True
    for cell in arguments.require:
        if cell not in guarded_cells:
            print(f"ring {cell} FAIL: the layout holds no guarded region, and it must have one")
            failed += 1
    print(f"rings: {checked} checked, {failed} failed")
    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
