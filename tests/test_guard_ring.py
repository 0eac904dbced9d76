# ----------------------------------------------------------------------
# test_guard_ring.py               tap ring closure, pitch and options
# ----------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from mespix import kits
from mespix.cell import Box
from mespix.kits import Via, get_kit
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


def _bands_hold_contacts(cell):
    """Every contact lies inside a band of each of its layers, its margins included."""
    rules = get_kit("sky130")
    for contact in cell.contacts:
        via = rules.via(contact.lower, contact.upper)
        for layer, margin in ((contact.lower, via.lower_margin), (contact.upper, via.upper_margin)):
            bands = [shape.box for shape in cell.shapes if shape.layer == layer]
            assert any(band.contains(contact.box.grown(margin - 1e-9)) for band in bands), (layer, contact.box)


def test_sky130_bands_hold_their_contacts():
    for kind in guard_ring.KINDS:
        cell, _ = guard_ring.ring(REGION, kind, "vss")
        _bands_hold_contacts(cell)


# ----------------------------------------------------------------------
# Other tap paths
# ----------------------------------------------------------------------

def _without_li(kit):
    """KIT with its taps contacted straight to metal1 and no li at all."""
    tap = Via(0.16, 0.07, 0.05, 0.36)
    vias = {pair: via for pair, via in kit.vias.items() if "li" not in pair}
    vias |= {("ptap", "metal1"): tap, ("ntap", "metal1"): tap}
    wires = {layer: wire for layer, wire in kit.wires.items() if layer != "li"}
    return dataclasses.replace(kit, tap_path=(), vias=vias, wires=wires, stack=kit.stack[1:])


def test_ring_without_tap_path_contacts_metal1_directly(monkeypatch):
    kit = _without_li(KIT)
    monkeypatch.setitem(kits.KITS, "sky130", kit)
    tap = kit.via("ptap", "metal1")
    assert guard_ring.limits("ptap") == {"width": 0.3, "pitch": tap.pitch}
    for kind in guard_ring.KINDS:
        cell, ring = guard_ring.ring(REGION, kind, "vss")
        assert {(contact.lower, contact.upper) for contact in cell.contacts} == {(kind, "metal1")}
        assert not [shape for shape in cell.shapes if shape.layer == "li"]
        assert all(contact.box.width == pytest.approx(tap.size) for contact in cell.contacts)
        metal = [shape.box for shape in cell.shapes if shape.layer == "metal1"]
        inset = tap.lower_margin - tap.upper_margin
        assert min(box.x0 for box in metal) == pytest.approx(ring.outer.x0 + inset)
        assert max(box.y1 for box in metal) == pytest.approx(ring.outer.y1 - inset)
        assert ring.closed()
        _bands_hold_contacts(cell)


def test_ring_bands_grow_for_a_larger_upper_contact(monkeypatch):
    kit = dataclasses.replace(KIT, vias=KIT.vias | {("li", "metal1"): Via(0.23, 0.03, 0.06, 0.56)})
    monkeypatch.setitem(kits.KITS, "sky130", kit)
    cell, ring = guard_ring.ring(REGION, "ptap", "vss")
    assert ring.pitch == 0.56
    sizes = {(contact.lower, contact.upper): round(contact.box.width, 6) for contact in cell.contacts}
    assert sizes == {("ptap", "li"): 0.17, ("li", "metal1"): 0.23}
    _bands_hold_contacts(cell)


def test_bad_options():
    with pytest.raises(guard_ring.RingError, match="unknown guard ring kind"):
        guard_ring.ring(REGION, "pwell", "vss")
    with pytest.raises(guard_ring.RingError, match="ring width 0"):
        guard_ring.ring(REGION, "ptap", "vss", width=0)
    with pytest.raises(guard_ring.RingError, match="pitch"):
        guard_ring.ring(REGION, "ptap", "vss", pitch=0.2)
    with pytest.raises(guard_ring.RingError, match="no area"):
        guard_ring.ring(Box(1.0, 1.0, 1.0, 2.0), "ptap", "vss")
