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

def tap_path(kind: str, rules) -> list[tuple[str, str]]:
    """Layer pairs from the tap up to metal1, one contact for each pair."""
    layers = (kind, *rules.tap_path, "metal1")
    return list(zip(layers, layers[1:]))


def limits(kind: str, kit: str = "sky130") -> dict:
    """Smallest and default ring width and contact pitch, from the kit's contact rules."""
    rules = get_kit(kit)
    vias = [rules.via(lower, upper) for lower, upper in tap_path(kind, rules)]
    tap = vias[0]
    width = max(rules.snap(tap.size + 2 * tap.lower_margin), rules.wire(kind).width)
    pitch = max(via.pitch for via in vias)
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
    """Tap ring around region, its inner edge at the kit's tap spacing from the region."""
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
    pairs = tap_path(kind, rules)
    vias = [rules.via(lower, upper) for lower, upper in pairs]
    tap = vias[0]
    contacts = {side: [_square(x, y, tap.size, snap) for x, y in points] for side, points in centres.items()}

    # Each band above the tap is inset from the tap's edges by as much as its contacts
    # allow, so that it keeps its own spacing to the region.
    cell = Cell(name or f"ring_{kind}")
    for box in sides.values():
        cell.add_shape(kind, box, net)
    for index, (_, layer) in enumerate(pairs):
        touching = [(vias[index], vias[index].upper_margin)]
        if index + 1 < len(vias):
            touching.append((vias[index + 1], vias[index + 1].lower_margin))
        inset = tap.lower_margin - max(margin + (via.size - tap.size) / 2 for via, margin in touching)
        for box in _band(outer.grown(-inset), inner.grown(inset)):
            cell.add_shape(layer, box, net)
    for points in centres.values():
        for x, y in points:
            for (lower, upper), via in zip(pairs, vias):
                cell.add_contact(lower, upper, _square(x, y, via.size, snap), net)
    if kind == "ntap":
        cell.add_shape("nwell", outer.grown(rules.rules["nwell_over_ntap"]), net)

    return cell, Ring(kind, net, region, inner, outer, width, pitch, list(sides.values()), contacts)


def _square(x: float, y: float, size: float, snap) -> Box:
    half = size / 2
    return Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def _band(outer: Box, inner: Box) -> list[Box]:
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
