# ----------------------------------------------------------------------
# test_capacitor_array.py          MiM footprint and unit-capacitor array
# ----------------------------------------------------------------------

import itertools

import klayout.db as kdb
import pytest

from mespix.cell import Box, Cell, Device
from mespix.kits import UnknownKit
from mespix.primitives import capacitor_array as ca
from mespix.writers import sky130

NETS = {"A": "vin", "B": "vramp"}

GDS_LAYERS = {"metal3": (70, 20), "metal4": (71, 20), "capm": (89, 44)}


def _boxes(layout, top, layer, window):
    index = layout.find_layer(*GDS_LAYERS[layer])
    region = kdb.Region(top.begin_shapes_rec(index)).merged() & kdb.Region(window.to_itype(layout.dbu))
    return sorted((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
                  for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()))


def _rounded(box, dx, dy):
    return (round(box.x0 + dx, 3), round(box.y0 + dy, 3), round(box.x1 + dx, 3), round(box.y1 + dy, 3))


# ----------------------------------------------------------------------
# MiM footprint against Magic
# ----------------------------------------------------------------------

def test_mim_footprint_matches_magic(tmp_path):
    sizes = [(2.0, 2.0), (3.0, 5.0), (4.5, 3.2)]
    cell = Cell("mim_sizes")
    for index, (width, length) in enumerate(sizes):
        cell.add_device(Device(f"C{index}", "mim", 20.0 * index, 10.0, {"w": width, "l": length}, {}))
    paths = sky130.write(cell, tmp_path)

    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    for device, (width, length) in zip(cell.devices, sizes):
        params = {"w": width, "l": length}
        unit = sky130.footprint("mim", params)
        window = kdb.DBox(device.x - 1, device.y - 1, device.x + 15, device.y + 15)
        metal4 = [_rounded(shape.box, device.x, device.y) for shape in unit.pins["top"] + unit.pins["bottom"][1:]]
        assert _boxes(layout, top, "metal3", window) == [_rounded(unit.pin("bottom").box, device.x, device.y)]
        assert _boxes(layout, top, "metal4", window) == sorted(metal4)
        assert _boxes(layout, top, "capm", window) == [_rounded(sky130.mim_plate(params), device.x, device.y)]
        assert unit.box == unit.pin("bottom").box


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def test_common_centroid_order():
    place = ca.placement({"A": 4, "B": 4})
    assert place.grid == ("DDDDDD", "DABBAD", "DBAABD", "DDDDDD")
    assert ca.placement({"A": 4, "B": 4}, ring=False).grid == ("ABBA", "BAAB")


def test_dummy_ring_and_names():
    place = ca.placement({"A": 4, "B": 4})
    assert len(place.dummies()) == 16
    names = {letter: sorted(place.names[cell] for cell in place.positions(letter)) for letter in "ABD"}
    assert names["A"] == sorted(f"C{n}" for n in range(1, 5))
    assert names["B"] == sorted(f"C{n}" for n in range(5, 9))
    assert names["D"] == sorted(f"C{n}" for n in range(9, 25))

    given = {"A": [f"CIN{n}" for n in range(4)], "B": [f"CR{n}" for n in range(4)], "D": [f"CD{n}" for n in range(16)]}
    assert set(ca.placement({"A": 4, "B": 4}, names=given).names.values()) == set(itertools.chain(*given.values()))


@pytest.mark.parametrize("units", [{"A": 4, "B": 4}, {"B": 4, "A": 4}])
def test_centroids_of_drawn_units_coincide(units):
    cell, pins, place = ca.capacitor_array("cap_array", units, NETS)
    plate = sky130.mim_plate({"w": 2.0, "l": 2.0})
    centres = {}
    for device in cell.devices:
        x, y = plate.moved(device.x, device.y).center
        centres.setdefault(device.nets["bottom"], []).append((x, y))
    centroid = {net: tuple(sum(axis) / len(points) for axis in zip(*points)) for net, points in centres.items()}
    assert len(centres["vin"]) == len(centres["vramp"]) == 4
    assert centroid["vin"] == pytest.approx(centroid["vramp"], abs=1e-9)


def test_nets_meet_only_their_own():
    cell, pins, place = ca.capacitor_array("cap_array", {"A": 4, "B": 4}, NETS)
    shapes = [(shape.layer, shape.box, shape.net) for shape in cell.shapes]
    for contact in cell.contacts:
        via = sky130.KIT.via(contact.lower, contact.upper)
        shapes += [(contact.lower, contact.box.grown(via.lower_margin), contact.net),
                   (contact.upper, contact.box.grown(via.upper_margin), contact.net)]
    for device in cell.devices:
        for terminal, pieces in sky130.footprint("mim", device.params).pins.items():
            shapes += [(piece.layer, piece.box.moved(device.x, device.y), device.nets[terminal]) for piece in pieces]

    def touch(a: Box, b: Box) -> bool:
        return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1

    for (layer_a, box_a, net_a), (layer_b, box_b, net_b) in itertools.combinations(shapes, 2):
        if layer_a == layer_b and net_a != net_b:
            assert not touch(box_a, box_b), f"{net_a} meets {net_b} on {layer_a} at {box_a} and {box_b}"
    assert {net: shape.layer for net, shape in pins.items()} == {"x": "metal4", "vin": "metal2", "vramp": "metal2", "vss": "metal3"}


# ----------------------------------------------------------------------
# Bad options
# ----------------------------------------------------------------------

@pytest.mark.parametrize("units, kit, error, message", [
    ({"A": 3, "B": 4}, "sky130", ca.ArrayError, "even"),
    ({"A": 0, "B": 4}, "sky130", ca.ArrayError, "at least two"),
    ({"A": 4, "B": 4}, "nokit", UnknownKit, "nokit"),
])
def test_bad_options(units, kit, error, message):
    with pytest.raises(error, match=message):
        ca.capacitor_array("cap_array", units, NETS, kit=kit)
