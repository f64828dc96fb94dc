"""LEF abstracts of drawn cells: CLASS BLOCK, pins on their own metal, other metal as obstruction."""

from __future__ import annotations

import klayout.db as db

LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


def _shape_lines(polygon: db.Polygon, dbu: float) -> list[str]:
    if polygon.is_box():
        box = polygon.bbox()
        return [f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"]
    if polygon.holes():
        # LEF polygons have no holes, so a ring is written as its trapezoids
        pieces = db.Region(polygon).decompose_trapezoids_to_region()
        return [line for piece in pieces.each() for line in _shape_lines(piece, dbu)]
    points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull())
    return [f"        POLYGON {points} ;"]


def lef_text(canvas, directions: dict[str, str], uses: dict[str, str]) -> str:
    """LEF of the canvas's cell, with the origin at the lower left of its extent."""
    dbu = canvas.layout.dbu
    extent = canvas.extent()
    if extent.left != 0 or extent.bottom != 0:
        raise ValueError(f"{canvas.name} must start at the origin before its LEF is written")
    shift = db.Trans()
    metals = {layer: canvas.region(layer).transformed(shift) for layer in LEF_NAMES if layer in canvas.kit.layers}
    claimed = {layer: db.Region() for layer in metals}
    pins: dict[str, list[tuple[str, db.Polygon]]] = {}
    for pin in canvas.pins:
        marker = db.Region(canvas.box(*pin.box)).transformed(shift)
        for polygon in metals[pin.layer].interacting(marker).each():
            pins.setdefault(pin.net, []).append((pin.layer, polygon))
            claimed[pin.layer].insert(polygon)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {canvas.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {canvas.name} 0 0 ;",
        f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;",
    ]
    for net in sorted(pins):
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;", f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer in sorted({layer for layer, _ in pins[net]}):
            lines.append(f"      LAYER {LEF_NAMES[layer]} ;")
            for placed_layer, polygon in pins[net]:
                if placed_layer == layer:
                    lines += _shape_lines(polygon, dbu)
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, region in metals.items():
        rest = region - claimed[layer]
        if rest.is_empty():
            continue
        lines.append(f"      LAYER {LEF_NAMES[layer]} ;")
        for polygon in rest.merged().each():
            lines += _shape_lines(polygon, dbu)
    lines += ["  END", f"END {canvas.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
