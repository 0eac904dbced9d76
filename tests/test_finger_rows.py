# ----------------------------------------------------------------------
# test_finger_rows.py              drawing of matched finger rows
# ----------------------------------------------------------------------

import itertools

import pytest

from mespix.blocks import structures
from mespix.cell import Cell
from mespix.kits import get_kit
from mespix.primitives import current_mirror, finger_rows, matched_pair
from mespix.primitives.finger_rows import RowsError
from mespix.writers import sky130

KIT = get_kit("sky130")


def _metal(cell):
    """(layer, box, net) of the cell's metal1 and metal2, contact landings and device pins included."""
    pieces = [(shape.layer, shape.box, shape.net) for shape in cell.shapes if shape.layer in ("metal1", "metal2")]
    pieces += [(label.layer, label.box, label.net) for label in cell.labels]
    for contact in cell.contacts:
        via = KIT.via(contact.lower, contact.upper)
        for layer, margin in ((contact.lower, via.lower_margin), (contact.upper, via.upper_margin)):
            if layer in ("metal1", "metal2"):
                pieces.append((layer, contact.box.grown(margin), contact.net))
    for device in cell.devices:
        if device.kind == "mim":
            continue
        footprint = sky130.footprint(device.kind, device.params)
        for terminal in ("d", "s", "g"):
            for pin in footprint.pins[terminal]:
                pieces.append(("metal1", pin.box.moved(device.x, device.y), device.nets[terminal]))
    return pieces


def _gap(first, second):
    return max(first.x0 - second.x1, second.x0 - first.x1, first.y0 - second.y1, second.y0 - first.y1)


PLACEMENTS = {
    "interdigitated": lambda: matched_pair.placement("interdigitated", 4, 2.0, 1.0),
    "centroid": lambda: matched_pair.placement("centroid", 4, 2.0, 1.0),
    "short centroid": lambda: matched_pair.placement("centroid", 2, 0.42, 0.17),
    "mirror": lambda: current_mirror.placement(4, 1, 2.0, 4.0),
    "pmos mirror": lambda: current_mirror.placement(4, 1, 1.0, 0.5, kind="pfet"),
}


def _spaced(cell):
    for (layer, box, net), (other_layer, other_box, other_net) in itertools.combinations(_metal(cell), 2):
        if layer == other_layer and net != other_net:
            assert _gap(box, other_box) >= KIT.wire(layer).spacing - 1e-9, (layer, net, box, other_net, other_box)


@pytest.mark.parametrize("name", PLACEMENTS)
def test_nets_keep_their_spacing_on_each_layer(name):
    _spaced(finger_rows.draw(PLACEMENTS[name](), {"b": "vss"}).cell)


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_centroid", "mirror_1to4", "switch_az"])
def test_ringed_structures_keep_their_spacing(name):
    _spaced(structures.STRUCTURES[name]("sky130"))


def test_devices_are_drawn_in_placement_order_with_their_nets():
    place = matched_pair.placement("centroid", 4, 2.0, 1.0)
    drawn = finger_rows.draw(place, {"b": "vss"})
    for row, text in enumerate(place.rows):
        devices = sorted((drawn.cell.device(place.names[row, column]) for column in range(len(text))),
                         key=lambda device: device.x)
        assert [device.name for device in devices] == [place.names[row, column] for column in range(len(text))]
        for device, letter in zip(devices, text):
            expected = {"d": "vss", "g": "vss", "s": "vss"} if letter == "D" else place.nets(letter)
            assert device.nets == expected | {"b": "vss"}
            assert (device.params["w"], device.params["l"], device.params["nf"]) == (2.0, 1.0, 1)
    assert drawn.cell.device(place.names[0, 0]).y > drawn.cell.device(place.names[1, 0]).y


def test_every_net_gets_one_riser_on_its_side():
    place = matched_pair.placement("centroid", 4, 2.0, 1.0)
    sides = {"da": "west", "db": "east", "ga": "west", "gb": "east", "s": "west", "b": "east"}
    drawn = finger_rows.draw(place, {"b": "vss"}, risers=sides)
    assert set(drawn.risers) == {"da", "db", "ga", "gb", "s", "vss"}
    centre = drawn.region.center[0]
    for terminal, side in sides.items():
        riser = drawn.risers["vss" if terminal == "b" else terminal]
        assert (riser.center[0] < centre) == (side == "west"), terminal
        assert drawn.region.contains(riser)


def test_terminals_given_one_net_share_a_riser():
    place = current_mirror.placement(4, 1, 2.0, 4.0)
    drawn = finger_rows.draw(place, {"b": "vss", "s": "vss"})
    assert set(drawn.risers) == {"in", "out", "vss"}


@pytest.mark.parametrize("place", [lambda: current_mirror.placement(4, 1, 1.0, 0.5, kind="pfet"),
                                   lambda: matched_pair.placement("centroid", 4, 1.0, 0.5, kind="pfet")])
def test_pfet_rows_lie_in_one_well(place):
    drawn = finger_rows.draw(place(), {"b": "vdd"})
    wells = [shape for shape in drawn.cell.shapes if shape.layer == "nwell"]
    assert len(wells) == 1 and wells[0].net == "vdd"
    for device in drawn.cell.devices:
        assert wells[0].box.contains(sky130.footprint("pfet", device.params).box.moved(device.x, device.y))


@pytest.mark.parametrize("l, fails", [(0.17, False), (0.16, True)])
def test_columns_too_close_for_two_stubs_fail(l, fails):
    place = matched_pair.placement("interdigitated", 2, 0.42, l)
    if fails:
        with pytest.raises(RowsError, match="two stubs need"):
            finger_rows.draw(place)
    else:
        finger_rows.draw(place)


SIDES = {"da": "west", "db": "east", "ga": "west", "gb": "east", "s": "west", "b": "east"}


@pytest.mark.parametrize("nets, risers, message", [
    ({"gate": "x"}, None, "no terminal gate"),
    ({}, SIDES | {"da": "north"}, "riser sides of da are not west or east"),
    ({}, {key: side for key, side in SIDES.items() if key != "s"}, "no riser side given for s"),
    ({}, SIDES | {"drain": "west"}, "unknown terminals drain"),
    ({"ga": "g", "gb": "g"}, SIDES, "terminals on net g ask for risers on both sides"),
])
def test_bad_drawing_options(nets, risers, message):
    with pytest.raises(RowsError, match=message):
        finger_rows.draw(matched_pair.placement("interdigitated", 2, 2.0, 1.0), nets, risers=risers)


@pytest.mark.parametrize("length, widened", [(0.495, True), (0.5, False)])
def test_short_stub_takes_the_landing_width(length, widened):
    kit = get_kit("sg13g2")
    via = kit.via("metal1", "metal2")
    landing = via.size + 2 * via.upper_margin
    cell = Cell("stub")
    finger_rows._stub(cell, kit, 1.0, 0.0, length, "g")
    (stub,) = cell.shapes
    assert stub.box.width == pytest.approx(landing if widened else kit.wire("metal2").width)
    assert stub.box.y0 == pytest.approx(-stub.box.width / 2) and stub.box.y1 == pytest.approx(length + stub.box.width / 2)
