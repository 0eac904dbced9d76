# ----------------------------------------------------------------------
# straps.py                        wires and via stacks on fixed tracks
# ----------------------------------------------------------------------
"""Straight wires and via stacks that blocks use to join primitives."""

from __future__ import annotations

import math

from mespix.cell import Box, Cell
from mespix.kits import Kit

STACK = ["li", "metal1", "metal2", "metal3", "metal4", "metal5"]


def via_stack(cell: Cell, kit: Kit, x: float, y: float, lower: str, upper: str, net: str | None = None) -> Box:
    """Contacts from LOWER up to UPPER centred on (x, y); returns the largest landing box."""
    start, end = STACK.index(lower), STACK.index(upper)
    if end <= start:
        raise ValueError(f"a via stack goes up, not from {lower} to {upper}")
    largest = Box(x, y, x, y)
    for bottom, top in zip(STACK[start:end], STACK[start + 1:end + 1]):
        via = kit.via(bottom, top)
        half = via.size / 2
        box = Box(kit.snap(x - half), kit.snap(y - half), kit.snap(x + half), kit.snap(y + half))
        cell.add_contact(bottom, top, box, net)
        largest = largest.union(box.grown(max(via.lower_margin, via.upper_margin)))

    # A layer that the stack only passes through gets a pad of the layer's minimum area.
    for layer in STACK[start + 1:end]:
        side = kit.snap(max(largest.width, kit.wire(layer).area ** 0.5) + kit.grid)
        cell.add_shape(layer, Box(kit.snap(x - side / 2), kit.snap(y - side / 2), kit.snap(x + side / 2), kit.snap(y + side / 2)), net)
    return largest


def vertical(cell: Cell, kit: Kit, layer: str, x: float, y0: float, y1: float, net: str | None = None,
             width: float | None = None) -> Box:
    width = width or kit.wire(layer).width
    low, high = min(y0, y1), max(y0, y1)
    box = Box(kit.snap(x - width / 2), kit.snap(low - width / 2), kit.snap(x + width / 2), kit.snap(high + width / 2))
    cell.add_shape(layer, box, net)
    return box


def horizontal(cell: Cell, kit: Kit, layer: str, y: float, x0: float, x1: float, net: str | None = None,
               width: float | None = None) -> Box:
    width = width or kit.wire(layer).width
    low, high = min(x0, x1), max(x0, x1)
    box = Box(kit.snap(low - width / 2), kit.snap(y - width / 2), kit.snap(high + width / 2), kit.snap(y + width / 2))
    cell.add_shape(layer, box, net)
    return box


def grown_to_area(pad: Box, area: float, upward: bool, grid: float) -> Box:
    """PAD lengthened up or down, on the grid, until it holds AREA."""
    if pad.width * pad.height >= area - 1e-9:
        return pad
    extra = math.ceil((area / pad.width - pad.height) / grid - 1e-9) * grid
    if upward:
        return Box(pad.x0, pad.y0, pad.x1, round(pad.y1 + extra, 6))
    return Box(pad.x0, round(pad.y0 - extra, 6), pad.x1, pad.y1)
