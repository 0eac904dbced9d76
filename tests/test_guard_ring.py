# ----------------------------------------------------------------------
# test_guard_ring.py               tap ring closure, pitch and options
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from mespix.cell import Box
from mespix.kits import get_kit
from mespix.primitives import guard_ring
from mespix.writers import sky130

KIT = get_kit("sky130")
REGION = Box(0.0, 0.0, 3.81, 2.33)


def _taps(cell, kind):
    return [shape.box for shape in cell.shapes if shape.layer == kind]


def test_rings_close_around_region():
    for kind in guard_ring.KINDS:
        cell, ring = guard_ring.ring(REGION, kind, "vss" if kind == "ptap" else "vdd")
        assert guard_ring.encloses(_taps(cell, kind), REGION)
        assert ring.closed()
        assert ring.inner == REGION.grown(KIT.rules["tap_spacing"])


def test_gap_of_one_minimum_width_is_found():
    cell, ring = guard_ring.ring(REGION, "ptap", "vss")
    gap = KIT.wire("ptap").width
    taps = _taps(cell, "ptap")
    west = next(box for box in taps if box.x0 == ring.outer.x0 and box.y0 == ring.inner.y0)
    middle = (west.y0 + west.y1) / 2
    cut = [Box(west.x0, west.y0, west.x1, middle - gap / 2), Box(west.x0, middle + gap / 2, west.x1, west.y1)]
    assert not guard_ring.encloses([box for box in taps if box is not west] + cut, REGION)
    assert guard_ring.encloses([box for box in taps if box is not west] + cut[:1] + [Box(west.x0, middle - gap / 2, west.x1, west.y1)], REGION)


def test_contacts_at_pitch():
    for pitch in (0.51, 0.68):
        cell, ring = guard_ring.ring(REGION, "ntap", "vdd", pitch=pitch)
        for side, boxes in ring.contacts.items():
            assert len(boxes) >= 2
            axis = 0 if side in ("south", "north") else 1
            centres = [box.center[axis] for box in boxes]
            assert all(abs(later - earlier - pitch) < 1e-6 for earlier, later in zip(centres, centres[1:]))
            assert all(any(tap.contains(box) for tap in ring.taps) for box in boxes)
        taps = [contact for contact in cell.contacts if contact.lower == "ntap"]
        straps = [contact for contact in cell.contacts if contact.upper == "metal1"]
        assert [contact.box for contact in taps] == [contact.box for contact in straps]


def test_ntap_well_covers_ring_and_region():
    cell, ring = guard_ring.ring(REGION, "ntap", "vdd")
    wells = [shape.box for shape in cell.shapes if shape.layer == "nwell"]
    assert len(wells) == 1 and wells[0].contains(ring.outer) and wells[0].contains(REGION)
    cell, ring = guard_ring.ring(REGION, "ptap", "vss")
    assert not [shape for shape in cell.shapes if shape.layer == "nwell"]


def test_drawn_ring_has_one_hole(tmp_path):
    cell, ring = guard_ring.ring(REGION, "ptap", "vss", name="ring_closed")
    layout = db.Layout()
    layout.read(str(sky130.write(cell, tmp_path)["gds"]))
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 44))).merged()
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    inside = db.Region(db.Box(round(REGION.x0 * 1000), round(REGION.y0 * 1000), round(REGION.x1 * 1000), round(REGION.y1 * 1000)))
    assert (inside - hole).is_empty()


def test_bad_options():
    with pytest.raises(guard_ring.RingError, match="unknown guard ring kind"):
        guard_ring.ring(REGION, "pwell", "vss")
    with pytest.raises(guard_ring.RingError, match="ring width 0"):
        guard_ring.ring(REGION, "ptap", "vss", width=0)
    with pytest.raises(guard_ring.RingError, match="pitch"):
        guard_ring.ring(REGION, "ptap", "vss", pitch=0.2)
    with pytest.raises(guard_ring.RingError, match="no area"):
        guard_ring.ring(Box(1.0, 1.0, 1.0, 2.0), "ptap", "vss")
