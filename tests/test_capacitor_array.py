# ----------------------------------------------------------------------
# test_capacitor_array.py          MiM footprint and unit-capacitor array
# ----------------------------------------------------------------------

import dataclasses
import itertools

import klayout.db as kdb
import pytest

from mespix import kits
from mespix.cell import Box, Cell, Device
from mespix.kits import UnknownKit
from mespix.primitives import capacitor_array as ca
from mespix.writers import sg13g2, sky130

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


@pytest.mark.parametrize("exit", ca.TOP_EXITS)
@pytest.mark.parametrize("units", [{"A": 4, "B": 4}, {"B": 4, "A": 4}])
def test_centroids_of_drawn_units_coincide(units, exit):
    cell, pins, place = ca.capacitor_array("cap_array", units, NETS, top_exit=exit)
    plate = sky130.mim_plate({"w": 2.0, "l": 2.0})
    centres = {}
    for device in cell.devices:
        x, y = plate.moved(device.x, device.y).center
        centres.setdefault(device.nets["bottom"], []).append((x, y))
    centroid = {net: tuple(sum(axis) / len(points) for axis in zip(*points)) for net, points in centres.items()}
    assert len(centres["vin"]) == len(centres["vramp"]) == 4
    assert centroid["vin"] == pytest.approx(centroid["vramp"], abs=1e-9)


@pytest.mark.parametrize("routing, exit, layers", [
    ("lines", "north", {"x": "metal4", "vin": "metal2", "vramp": "metal2", "vss": "metal3"}),
    ("drops", "centre", {"x": "metal2", "vss": "metal3"}),
])
def test_nets_meet_only_their_own(routing, exit, layers):
    cell, pins, place = ca.capacitor_array("cap_array", {"A": 4, "B": 4}, NETS, bottom_routing=routing, top_exit=exit)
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
    assert {net: shape.layer for net, shape in pins.items()} == layers


# ----------------------------------------------------------------------
# Array over device rows
# ----------------------------------------------------------------------

def _drops(width=3.0):
    place = ca.placement({"A": 4, "B": 4})
    cell, pins = ca.draw(place, NETS, width=width, length=width, bottom_routing="drops", top_exit="centre")
    return place, cell, pins, ca.windows(place, NETS, width=width, length=width)


def test_drops_leave_no_bottom_plate_wiring():
    _, cell, _, _ = _drops()
    assert not [shape for shape in cell.shapes if shape.layer == "metal2"]
    assert {contact.net for contact in cell.contacts} == {"x"}


def test_one_window_per_unit_inside_its_bottom_plate():
    place, cell, _, found = _drops()
    rules = sky130.KIT.rules
    units = {window.unit: window for window in found if window.row is not None}
    assert len(units) == 8
    for device in cell.devices:
        if device.nets["bottom"] == "vss":
            assert device.name not in units
            continue
        window = units[device.name]
        unit = sky130.footprint("mim", device.params)
        plate = unit.pin("bottom").box.moved(device.x, device.y)
        capm = sky130.mim_plate(device.params).moved(device.x, device.y)
        strip = unit.pin("bottom", 1).box.moved(device.x, device.y)
        assert window.net == device.nets["bottom"]
        assert plate.contains(window.box)
        via2 = sky130.KIT.via("metal2", "metal3")
        assert window.box.x0 + via2.upper_margin == pytest.approx(capm.x1 + rules["mim_to_bottom_via"])
        assert window.box.x1 <= strip.x0
    band = [window for window in found if window.row is None]
    assert [(window.net, window.box.y0) for window in band] == [("vss", 0.0)]


def test_centre_exit_keeps_its_distances():
    place, cell, pins, _ = _drops()
    rules = sky130.KIT.rules
    stack = next(shape.box for shape in cell.shapes if shape.layer == "metal3" and shape.net == "x")
    assert pins["x"].box.center == pytest.approx(stack.center, abs=0.003)
    for device in cell.devices:
        capm = sky130.mim_plate(device.params).moved(device.x, device.y)
        plate = sky130.footprint("mim", device.params).pin("bottom").box.moved(device.x, device.y)
        gap_x = max(capm.x0 - stack.x1, stack.x0 - capm.x1)
        gap_y = max(capm.y0 - stack.y1, stack.y0 - capm.y1)
        assert max(gap_x, gap_y) >= rules["mim_to_bottom_metal"] - 1e-9, device.name
        plate_gap = max(plate.x0 - stack.x1, stack.x0 - plate.x1, plate.y0 - stack.y1, stack.y0 - plate.y1)
        assert plate_gap >= rules["bottom_wide_spacing"] - 1e-9, device.name

    # the stack is as far from the C_RAMP units above as from the C_IN units below
    plates = [(device.nets["bottom"], sky130.footprint("mim", device.params).pin("bottom").box.moved(device.x, device.y))
              for device in cell.devices]
    above = min(plate.y0 - stack.y1 for net, plate in plates if net == "vramp" and plate.y0 > stack.y1)
    below = min(stack.y0 - plate.y1 for net, plate in plates if net == "vin" and plate.y1 < stack.y0)
    assert above == pytest.approx(below, abs=0.006)


def _clear(shapes=(), contacts=()):
    place, cell, pins, found = _drops()
    region = cell.outline(sky130.footprint)
    block = Cell("block")
    for layer, box, net in shapes:
        block.add_shape(layer, box, net)
    for lower, upper, box, net in contacts:
        block.add_contact(lower, upper, box, net)
    ca.keep_clear(block, region, found)
    return found


def _judged(fails, net, shapes=(), contacts=()):
    """keep_clear on the given routing, which must fail naming NET on metal3 where FAILS is set."""
    if fails:
        with pytest.raises(ca.ArrayError, match=f"{net} on metal3"):
            _clear(shapes, contacts)
    else:
        _clear(shapes, contacts)


def test_keep_clear_passes_lower_layers_and_own_windows():
    found = _drops()[3]
    window = next(window for window in found if window.net == "vin")
    centre = window.box.center
    drop = Box(centre[0] - 0.14, centre[1] - 0.14, centre[0] + 0.14, centre[1] + 0.14)
    _clear(shapes=[("metal2", Box(0, 5, 30, 5.14), "az"), ("metal1", Box(0, 6, 30, 6.32), "out")],
           contacts=[("metal2", "metal3", drop, "vin"), ("metal1", "metal2", drop, "vin")])


@pytest.mark.parametrize("inside, fails", [(0.0, False), (0.005, True)])
def test_keep_clear_at_the_edge_of_the_array(inside, fails):
    place, cell, pins, found = _drops()
    region = cell.outline(sky130.footprint)
    shapes = [("metal3", Box(region.x1 - inside, 5, region.x1 + 1, 6), "az")]
    _judged(fails, "az", shapes=shapes)


@pytest.mark.parametrize("outside, fails", [(0.0, False), (0.005, True)])
def test_keep_clear_at_the_edge_of_a_window(outside, fails):
    window = next(window for window in _drops()[3] if window.net == "vin")
    pad = Box(window.box.x1 - 0.37 + outside, window.box.y0, window.box.x1 + outside, window.box.y0 + 0.37)
    shapes = [("metal3", pad, "vin")]
    _judged(fails, "vin", shapes=shapes)


@pytest.mark.parametrize("outside, fails", [(0.0, False), (0.005, True)])
def test_keep_clear_counts_the_metal3_of_a_contact(outside, fails):
    window = next(window for window in _drops()[3] if window.net == "vin")
    via2 = sky130.KIT.via("metal2", "metal3")
    x1 = window.box.x1 - via2.upper_margin + outside
    cut = Box(x1 - via2.size, window.box.y0 + 0.5, x1, window.box.y0 + 0.5 + via2.size)
    contacts = [("metal2", "metal3", cut, "vin")]
    _judged(fails, "vin", contacts=contacts)


@pytest.mark.parametrize("shapes, contacts, net", [
    ([("metal3", Box(0, 5, 30, 5.3), "az")], [], "az"),
    ([("metal4", Box(10, 0, 10.3, 17), "out")], [], "out"),
    ([], [("metal3", "metal4", Box(20, 8, 20.32, 8.32), "y")], "y"),
])
def test_keep_clear_fails_on_upper_layers_under_the_array(shapes, contacts, net):
    with pytest.raises(ca.ArrayError, match=f"{net} on metal[34] .* under the capacitor array"):
        _clear(shapes, contacts)


def test_keep_clear_fails_on_a_drop_of_the_wrong_net():
    found = _drops()[3]
    window = next(window for window in found if window.net == "vin")
    centre = window.box.center
    drop = Box(centre[0] - 0.14, centre[1] - 0.14, centre[0] + 0.14, centre[1] + 0.14)
    with pytest.raises(ca.ArrayError, match="vramp on metal3"):
        _clear(contacts=[("metal2", "metal3", drop, "vramp")])


# ----------------------------------------------------------------------
# Other plate layers
# ----------------------------------------------------------------------

@pytest.fixture
def higher_plates(monkeypatch):
    """SKY130 with its MiM plates moved up to metal4 and metal5."""
    kit = dataclasses.replace(kits.SKY130, mim_plates=("metal4", "metal5"))
    monkeypatch.setitem(kits.KITS, "sky130", kit)
    return kit


def _layers(cell, net):
    return {shape.layer for shape in cell.shapes if shape.net == net}


def test_plates_drawn_on_the_kit_plate_layers(higher_plates):
    cell, pins, _ = ca.capacitor_array("cap_array", {"A": 4, "B": 4}, NETS, bottom_routing="lines", top_exit="north")
    assert {net: shape.layer for net, shape in pins.items()} == {"x": "metal5", "vin": "metal2", "vramp": "metal2",
                                                                 "vss": "metal4"}
    assert _layers(cell, "x") == {"metal5"}
    assert _layers(cell, "vss") == {"metal4", "metal5"}

    # each bottom-plate line climbs through a metal3 pad to its patch on metal4
    for net in ("vin", "vramp"):
        contacts = [contact for contact in cell.contacts if contact.net == net]
        assert {(contact.lower, contact.upper) for contact in contacts} == {("metal2", "metal3"), ("metal3", "metal4")}
        assert _layers(cell, net) == {"metal2", "metal3", "metal4"}
        pads = [shape.box for shape in cell.shapes if shape.net == net and shape.layer == "metal3"]
        assert all(pad.width * pad.height >= higher_plates.wire("metal3").area for pad in pads)


def test_centre_exit_climbs_to_the_top_plate(higher_plates):
    place, cell, pins, found = _drops()
    assert pins["x"].layer == "metal2"
    assert [(contact.lower, contact.upper) for contact in cell.contacts] == [
        ("metal2", "metal3"), ("metal3", "metal4"), ("metal4", "metal5")]
    stack = [shape for shape in cell.shapes if shape.net == "x" and shape.layer in ("metal3", "metal4")]
    assert sorted(shape.layer for shape in stack) == ["metal3", "metal4"]
    assert all(pins["x"].box.center == pytest.approx(shape.box.center, abs=0.003) for shape in stack)

    # a window lands on the bottom plate through the metal3 to metal4 contact
    landing = higher_plates.via("metal3", "metal4")
    unit = next(window for window in found if window.net == "vin")
    device = next(device for device in cell.devices if device.name == unit.unit)
    dielectric = sky130.mim_plate(device.params).moved(device.x, device.y)
    assert unit.box.x0 + landing.upper_margin == pytest.approx(dielectric.x1 + higher_plates.rules["mim_to_bottom_via"])


def test_keep_clear_guards_the_kit_plate_layers(higher_plates):
    _clear(shapes=[("metal3", Box(0, 5, 30, 5.3), "az")])
    with pytest.raises(ca.ArrayError, match="az on metal4 .* route there in the layers below metal4"):
        _clear(shapes=[("metal4", Box(0, 5, 30, 5.3), "az")])
    with pytest.raises(ca.ArrayError, match="out on metal5"):
        _clear(shapes=[("metal5", Box(10, 0, 11.6, 17), "out")])


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

def test_rules_are_read_by_their_kit_neutral_names():
    assert all({"mim_to_metal3", "mim_to_via2", "metal3_wide_spacing"}.isdisjoint(kit.rules) for kit in kits.KITS.values())
    rules = kits.SG13G2.rules
    place = ca.placement({"A": 4, "B": 4})
    found = ca.windows(place, NETS, width=3.5, length=3.5, kit="sg13g2")
    cell, pins = ca.draw(place, NETS, width=3.5, length=3.5, kit="sg13g2", bottom_routing="drops", top_exit="centre")
    landing = kits.SG13G2.via("metal4", "metal5")
    for window in (window for window in found if window.row is not None):
        device = cell.device(window.unit)
        dielectric = sg13g2.mim_plate(device.params).moved(device.x, device.y)
        assert window.box.x0 + landing.upper_margin == pytest.approx(dielectric.x1 + rules["mim_to_bottom_via"])

    # the top plate's metal2 pin and the stack's bottom-plate pad keep their distances
    pad = next(shape.box for shape in cell.shapes if shape.layer == "metal5" and shape.net == "x")
    for device in cell.devices:
        unit = sg13g2.footprint("mim", device.params)
        plate = unit.pin("bottom").box.moved(device.x, device.y)
        assert max(plate.x0 - pad.x1, pad.x0 - plate.x1, plate.y0 - pad.y1, pad.y0 - plate.y1) >= rules["bottom_wide_spacing"]
    assert pins["x"].box.width * pins["x"].box.height >= kits.SG13G2.wire("metal2").area


@pytest.mark.parametrize("side", [3.5, 4.0, 5.0])
def test_top_plate_metal_keeps_its_spaces_on_larger_units(side):
    kit = kits.SG13G2
    top_metal, keepout = kit.wire("topmetal1"), kit.rules["mim_to_top_metal"]
    place = ca.placement({"A": 4, "B": 4})
    cell, _ = ca.draw(place, NETS, width=side, length=side, kit="sg13g2", bottom_routing="drops", top_exit="centre")
    step = ca.pitch("sg13g2", side, side)
    dielectrics = [sg13g2.mim_plate(device.params).moved(device.x, device.y) for device in cell.devices]
    spines = [shape.box for shape in cell.shapes if shape.layer == "topmetal1" and shape.box.width > step.x]
    assert spines
    for spine in spines:
        for plate in dielectrics:
            if plate.x0 < spine.x1 and spine.x0 < plate.x1:
                assert max(plate.y0 - spine.y1, spine.y0 - plate.y1) >= keepout - 1e-9

    # the dummies' top plates of neighbouring rows
    unit = sg13g2.footprint("mim", {"w": side, "l": side, "nx": 1, "ny": 1}).pin("top").box
    assert step.y - unit.height >= top_metal.spacing - 1e-9


# ----------------------------------------------------------------------
# Bad options
# ----------------------------------------------------------------------

@pytest.mark.parametrize("units, kit, options, error, message", [
    ({"A": 3, "B": 4}, "sky130", {}, ca.ArrayError, "even"),
    ({"A": 0, "B": 4}, "sky130", {}, ca.ArrayError, "at least two"),
    ({"A": 4, "B": 4}, "nokit", {}, UnknownKit, "nokit"),
    ({"A": 4, "B": 4}, "sky130", {"bottom_routing": "metal3"}, ca.ArrayError, "bottom-plate routing 'metal3'"),
    ({"A": 4, "B": 4}, "sky130", {"top_exit": "south"}, ca.ArrayError, "top-plate exit 'south'"),
    ({"A": 2, "B": 4}, "sky130", {"top_exit": "centre"}, ca.ArrayError, "even number of columns, not 5"),
])
def test_bad_options(units, kit, options, error, message):
    with pytest.raises(error, match=message):
        ca.capacitor_array("cap_array", units, NETS, kit=kit, **options)
