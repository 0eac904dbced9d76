# ----------------------------------------------------------------------
# straps.py                        wires and via stacks on fixed tracks
# ----------------------------------------------------------------------
"""Straight wires and via stacks that blocks use to join primitives."""

from __future__ import annotations

import math

from mespix.cell import Box, Cell
from mespix.kits import Kit


def climb(kit: Kit, lower: str, upper: str) -> list[tuple[str, str]]:
    """The consecutive layer pairs of the kit's stack from LOWER up to UPPER."""
    stack = list(kit.stack)
    for layer in (lower, upper):
        if layer not in stack:
            raise ValueError(f"kit {kit.name} has no layer {layer} in its stack {', '.join(stack)}")
    start, end = stack.index(lower), stack.index(upper)
    if end <= start:
        raise ValueError(f"a via stack goes up, not from {lower} to {upper}")
    return list(zip(stack[start:end], stack[start + 1:end + 1]))


def via_stack(cell: Cell, kit: Kit, x: float, y: float, lower: str, upper: str, net: str | None = None,
              bare: tuple = ()) -> Box:
    """Contacts from LOWER up to UPPER centred on (x, y); returns the largest landing box.

    A layer in BARE is passed through without a pad, for a caller that draws its own.
    """
    pairs = climb(kit, lower, upper)
    largest = Box(x, y, x, y)
    for bottom, top in pairs:
        via = kit.via(bottom, top)
        half = via.size / 2
        box = Box(kit.snap(x - half), kit.snap(y - half), kit.snap(x + half), kit.snap(y + half))
        cell.add_contact(bottom, top, box, net)
        largest = largest.union(box.grown(max(via.lower_margin, via.upper_margin)))

    # A layer that the stack only passes through gets a pad of the layer's minimum area.
    for layer in (top for _, top in pairs[:-1]):
        if layer in bare:
            continue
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


def widened_to_area(pad: Box, area: float, leftward: bool, grid: float) -> Box:
    """PAD widened to the left or right, on the grid, until it holds AREA."""
    if pad.width * pad.height >= area - 1e-9:
        return pad
    extra = math.ceil((area / pad.height - pad.width) / grid - 1e-9) * grid
    if leftward:
        return Box(round(pad.x0 - extra, 6), pad.y0, pad.x1, pad.y1)
    return Box(pad.x0, pad.y0, round(pad.x1 + extra, 6), pad.y1)
