# ----------------------------------------------------------------------
# test_straps.py                   via stacks and pad growth
# ----------------------------------------------------------------------

import dataclasses

import pytest

from mespix import straps
from mespix.cell import Box, Cell
from mespix.kits import get_kit

KIT = get_kit("sky130")


def test_small_pad_grows_to_area_on_the_grid():
    pad = Box(0.0, 0.0, 0.29, 0.23)
    up = straps.grown_to_area(pad, 0.083, True, KIT.grid)
    down = straps.grown_to_area(pad, 0.083, False, KIT.grid)
    assert up.y0 == pad.y0 and down.y1 == pad.y1
    for grown in (up, down):
        assert grown.width * grown.height >= 0.083
        assert (grown.width * (grown.height - KIT.grid)) < 0.083
        assert round(grown.height / KIT.grid, 6) == round(grown.height / KIT.grid)


def test_large_pad_is_kept():
    pad = Box(0.0, 0.0, 0.3, 0.3)
    assert straps.grown_to_area(pad, 0.083, True, KIT.grid) is pad
    assert straps.widened_to_area(pad, 0.083, True, KIT.grid) is pad


def test_small_pad_widens_to_area_on_the_grid():
    pad = Box(1.0, 0.0, 1.29, 0.29)
    left = straps.widened_to_area(pad, 0.09, True, KIT.grid)
    right = straps.widened_to_area(pad, 0.09, False, KIT.grid)
    assert left == Box(0.975, 0.0, 1.29, 0.29) and right == Box(1.0, 0.0, 1.315, 0.29)


def test_via_stack_pads_passing_layers_to_minimum_area():
    cell = Cell("stack")
    straps.via_stack(cell, KIT, 1.0, 1.0, "metal1", "metal4")
    assert [(contact.lower, contact.upper) for contact in cell.contacts] == [
        ("metal1", "metal2"), ("metal2", "metal3"), ("metal3", "metal4")]
    for layer in ("metal2", "metal3"):
        pad = next(shape.box for shape in cell.shapes if shape.layer == layer)
        assert pad.width * pad.height >= KIT.wire(layer).area


def test_via_stack_must_go_up():
    with pytest.raises(ValueError, match="goes up"):
        straps.via_stack(Cell("down"), KIT, 0.0, 0.0, "metal3", "metal1")


def test_via_stack_walks_the_kit_stack():
    kit = dataclasses.replace(KIT, stack=KIT.stack[1:])
    cell = Cell("stack")
    straps.via_stack(cell, kit, 1.0, 1.0, "metal1", "metal3")
    assert [(contact.lower, contact.upper) for contact in cell.contacts] == [("metal1", "metal2"), ("metal2", "metal3")]
    assert [shape.layer for shape in cell.shapes] == ["metal2"]
    with pytest.raises(ValueError, match="kit sky130 has no layer li in its stack metal1, metal2"):
        straps.via_stack(Cell("li"), kit, 0.0, 0.0, "li", "metal1")


def test_via_stack_leaves_bare_layers_to_the_caller():
    cell = Cell("bare")
    straps.via_stack(cell, KIT, 1.0, 1.0, "metal1", "metal4", bare=("metal3",))
    assert len(cell.contacts) == 3
    assert [shape.layer for shape in cell.shapes] == ["metal2"]
