# ----------------------------------------------------------------------
# guard_ring.py                    substrate and well tap rings
# ----------------------------------------------------------------------
"""A closed tap ring around a region, strapped on metal1."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from mespix.cell import Box, Cell
from mespix.kits import get_kit

KINDS = ("ptap", "ntap")


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    region: Box
    inner: Box                                  # inner edge of the tap diffusion
    outer: Box
    width: float
    pitch: float
    taps: list = field(default_factory=list)      # tap diffusion, one box a side
    contacts: dict = field(default_factory=dict)  # side -> tap contact boxes along it

    def closed(self) -> bool:
        return encloses(self.taps, self.region)


# ----------------------------------------------------------------------
# Closure
# ----------------------------------------------------------------------

def encloses(boxes, region: Box) -> bool:
    """Whether the union of boxes separates region from the outside, with no gap of any width."""
    boxes = list(boxes)
    if not boxes:
        return False
    xs = sorted({value for box in [*boxes, region] for value in (box.x0, box.x1)})
    ys = sorted({value for box in [*boxes, region] for value in (box.y0, box.y1)})
    xs = [xs[0] - 1.0, *xs, xs[-1] + 1.0]
    ys = [ys[0] - 1.0, *ys, ys[-1] + 1.0]

    # grid of compressed cells, marked where any box covers the cell
    columns, rows = len(xs) - 1, len(ys) - 1
    covered = [[False] * rows for _ in range(columns)]
    for box in boxes:
        for i in range(columns):
            if box.x0 <= xs[i] and xs[i + 1] <= box.x1:
                for j in range(rows):
                    if box.y0 <= ys[j] and ys[j + 1] <= box.y1:
                        covered[i][j] = True

    # flood from the border through uncovered cells
    reached = [[False] * rows for _ in range(columns)]
    stack = [(i, j) for i in range(columns) for j in (0, rows - 1)] + [(i, j) for i in (0, columns - 1) for j in range(rows)]
    while stack:
        i, j = stack.pop()
        if not (0 <= i < columns and 0 <= j < rows) or reached[i][j] or covered[i][j]:
            continue
        reached[i][j] = True
        stack += [(i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)]

    inside = [(i, j) for i in range(columns) for j in range(rows)
              if region.x0 <= xs[i] and xs[i + 1] <= region.x1 and region.y0 <= ys[j] and ys[j + 1] <= region.y1]
    return bool(inside) and not any(reached[i][j] for i, j in inside)


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def limits(kind: str, kit: str = "sky130") -> dict:
    """Smallest and default ring width and contact pitch, from the kit's contact rules."""
    rules = get_kit(kit)
    tap = rules.via(kind, "li")
    strap = rules.via("li", "metal1")
    width = max(rules.snap(tap.size + 2 * tap.lower_margin), rules.wire(kind).width)
    pitch = max(tap.pitch, strap.pitch)
    return {"width": width, "pitch": pitch}


def clearance(kind: str, width: float | None = None, kit: str = "sky130") -> float:
    """Distance from a region's edge to the outer edge of its ring, nwell included for ntap."""
    rules = get_kit(kit).rules
    width = limits(kind, kit)["width"] if width is None else width
    return rules["tap_spacing"] + width + (rules["nwell_over_ntap"] if kind == "ntap" else 0.0)


def _contacts_along(start: float, stop: float, pitch: float, snap) -> list[float]:
    if stop < start - 1e-9:
        return []
    count = math.floor((stop - start) / pitch + 1e-9) + 1
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [snap(first + index * pitch) for index in range(count)]


def ring(region: Box, kind: str = "ptap", net: str = "vss", width: float | None = None,
         pitch: float | None = None, kit: str = "sky130", name: str | None = None) -> tuple[Cell, Ring]:
    """Tap ring around region, its inner edge at the kit's tap spacing (difftap.3) from the region."""
    rules = get_kit(kit)
    if kind not in KINDS:
        raise RingError(f"unknown guard ring kind {kind!r}; use {' or '.join(KINDS)}")
    smallest = limits(kind, kit)
    width = smallest["width"] if width is None else width
    pitch = smallest["pitch"] if pitch is None else pitch
    if width < smallest["width"] - 1e-9:
        raise RingError(f"ring width {width} um is under {smallest['width']} um, the width of a tap contact with its margins")
    if pitch < smallest["pitch"] - 1e-9:
        raise RingError(f"contact pitch {pitch} um is under the kit's {smallest['pitch']} um")
    if rules.snap(width) != round(width, 6) or rules.snap(pitch) != round(pitch, 6):
        raise RingError(f"ring width {width} um and pitch {pitch} um must lie on the {rules.grid} um grid")
    if region.width <= 0 or region.height <= 0:
        raise RingError(f"guard ring region {region} has no area")

    snap = rules.snap
    inner = Box(*(snap(value) for value in (region.x0, region.y0, region.x1, region.y1))).grown(rules.rules["tap_spacing"])
    inner = Box(*(snap(value) for value in (inner.x0, inner.y0, inner.x1, inner.y1)))
    outer = Box(*(snap(value) for value in (inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y1 + width)))
    sides = {
        "south": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "north": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "west":  Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "east":  Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }

    # contact centres along the middle of each side, corners on south and north
    middle = snap(width / 2)
    along_x = _contacts_along(outer.x0 + middle, outer.x1 - middle, pitch, snap)
    along_y = _contacts_along(outer.y0 + middle + pitch, outer.y1 - middle - pitch, pitch, snap)
    centres = {
        "south": [(x, outer.y0 + middle) for x in along_x],
        "north": [(x, outer.y1 - middle) for x in along_x],
        "west":  [(outer.x0 + middle, y) for y in along_y],
        "east":  [(outer.x1 - middle, y) for y in along_y],
    }
    half = rules.via(kind, "li").size / 2
    contacts = {side: [Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half)) for x, y in points]
                for side, points in centres.items()}

    # tap, li and metal1 rings; li and metal1 are inset so that they keep their own spacing to the region
    cell = Cell(name or f"ring_{kind}")
    tap = rules.via(kind, "li")
    strap = rules.via("li", "metal1")
    li_inset = tap.lower_margin - tap.upper_margin
    metal_inset = tap.lower_margin - strap.upper_margin
    for box in sides.values():
        cell.add_shape(kind, box, net)
    for layer, inset in (("li", li_inset), ("metal1", metal_inset)):
        for box in _band(outer.grown(-inset), inner.grown(inset)):
            cell.add_shape(layer, box, net)
    for boxes in contacts.values():
        for box in boxes:
            cell.add_contact(kind, "li", box, net)
            cell.add_contact("li", "metal1", box, net)
    if kind == "ntap":
        cell.add_shape("nwell", outer.grown(rules.rules["nwell_over_ntap"]), net)

    return cell, Ring(kind, net, region, inner, outer, width, pitch, list(sides.values()), contacts)


def _band(outer: Box, inner: Box) -> list[Box]:
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
