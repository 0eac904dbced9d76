# ----------------------------------------------------------------------
# test_switch.py                   MOS footprints and the switch primitive
# ----------------------------------------------------------------------

import itertools

import klayout.db as db
import pytest

from mespix.cell import Box, Cell, Device
from mespix.kits import UnknownKit, get_kit
from mespix.primitives import switch
from mespix.writers import sky130

SIZES = list(itertools.product(("nfet", "pfet"), (0.42, 0.84, 1.0), (0.15, 0.5, 1.0), (1, 2)))
PITCH = 6.0


def _region(boxes, dx=0.0, dy=0.0):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(round((box.x0 + dx) * 1000), round((box.y0 + dy) * 1000),
                             round((box.x1 + dx) * 1000), round((box.y1 + dy) * 1000)))
    return region.merged()


# ----------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------

def test_nfet_footprint_as_probed():
    footprint = sky130.footprint("nfet", {"w": 0.84, "l": 0.5, "nf": 1, "guard": 0})
    assert footprint.box == Box(0.0, 0.0, 1.08, 1.72)
    assert footprint.pin("d").box == Box(0.03, 0.44, 0.26, 1.28)
    assert footprint.pin("s").box == Box(0.82, 0.44, 1.05, 1.28)
    assert [pad.box for pad in footprint.pins["g"]] == [Box(0.31, 1.44, 0.77, 1.67), Box(0.31, 0.05, 0.77, 0.28)]


def test_footprints_match_magic(tmp_path):
    cell = Cell("footprints")
    for index, (kind, w, l, nf) in enumerate(SIZES):
        cell.add_device(Device(f"XM{index}", kind, PITCH * (index % 6), PITCH * (index // 6),
                               {"w": w, "l": l, "nf": nf, "guard": 0}, {}))
    gds = sky130.write(cell, tmp_path)["gds"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def drawn(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    metal1, nwell = drawn(68, 20), drawn(64, 20)
    body = drawn(65, 20) + drawn(66, 20) + drawn(67, 20) + metal1 + nwell
    for index, (kind, w, l, nf) in enumerate(SIZES):
        x, y = PITCH * (index % 6), PITCH * (index // 6)
        window = db.Region(db.Box(round(x * 1000) - 500, round(y * 1000) - 500, round(x * 1000) + 5000, round(y * 1000) + 5000))
        footprint = sky130.footprint(kind, {"w": w, "l": l, "nf": nf, "guard": 0})
        pins = footprint.pins["d"] + footprint.pins["s"] + footprint.pins["g"]
        assert len(footprint.pins["d"]) + len(footprint.pins["s"]) == nf + 1
        assert (_region([pin.box for pin in pins], x, y) ^ (metal1 & window)).is_empty(), (kind, w, l, nf)
        assert (body & window).bbox() == _region([footprint.box], x, y).bbox(), (kind, w, l, nf)
        if kind == "pfet":
            assert (nwell & window).bbox() == _region([footprint.pin("nwell").box], x, y).bbox()


def test_footprint_refuses_other_options():
    with pytest.raises(ValueError, match="guard"):
        sky130.footprint("nfet", {"w": 1.0, "l": 0.15, "guard": 1})
    with pytest.raises(ValueError, match="minimum"):
        sky130.footprint("pfet", {"w": 0.3, "l": 0.15})


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def test_order_and_dummy_counts():
    assert switch.placement("nmos", 0.84, 0.5).order == ("dummy_a", "main", "dummy_b")
    assert switch.placement("pmos", 0.84, 0.5).order == ("dummy_a", "main", "dummy_b")
    tgate = switch.placement("tgate", 0.84, 0.15)
    assert tgate.order == ("n_dummy_a", "n_main", "n_dummy_b", "p_dummy_b", "p_main", "p_dummy_a")
    assert [len(switch.placement(kind, 0.84, 0.5).dummies()) for kind in switch.KINDS] == [2, 2, 4]


def test_dummy_width_is_half_and_never_under_minimum():
    for w, expected in ((0.84, 0.42), (2.0, 1.0), (1.3, 0.65), (0.6, 0.42), (0.42, 0.42)):
        layout = switch.placement("tgate", w, 0.5)
        assert {part.w for part in layout.dummies()} == {expected}
        assert layout.part("n_main").w == w


def test_dummies_take_widths_of_their_own():
    layout = switch.placement("nmos", 2.0, 0.45, kit="sg13g2", thick=True,
                              dummy_widths={"dummy_a": 1.3, "dummy_b": 2.0})
    assert [(layout.part(role).w, layout.part(role).l) for role in layout.order] == [(1.3, 0.45), (2.0, 0.45),
                                                                                      (2.0, 0.45)]
    tgate = switch.placement("tgate", 0.84, 0.15, dummy_widths={"p_dummy_b": 1.26})
    assert {part.role: part.w for part in tgate.dummies()} == {"n_dummy_a": 0.42, "n_dummy_b": 0.42,
                                                               "p_dummy_a": 0.42, "p_dummy_b": 1.26}
    drawn = switch.draw(layout)
    devices = sorted(drawn.cell.devices, key=lambda device: device.x)
    assert [device.params["w"] for device in devices] == [1.3, 2.0, 2.0]


def test_dummy_widths_of_no_dummy_or_under_the_minimum_fail():
    with pytest.raises(switch.SwitchError, match="nmos switch has no dummy main"):
        switch.placement("nmos", 0.84, 0.5, dummy_widths={"main": 0.42})
    with pytest.raises(switch.SwitchError, match="tgate switch: pfet width 0.3 um is under"):
        switch.placement("tgate", 0.84, 0.5, dummy_widths={"p_dummy_a": 0.3})


def test_tgate_pmos_half_takes_a_length_of_its_own():
    layout = switch.placement("tgate", 0.84, 0.15, 1.68, l_p=0.25)
    lengths = {role[:2]: set() for role in layout.order}
    for role in layout.order:
        lengths[role[:2]].add(layout.part(role).l)
    assert lengths == {"n_": {0.15}, "p_": {0.25}}
    assert layout.part("p_dummy_b").w == 0.84
    assert switch.placement("tgate", 0.84, 0.15).part("p_main").l == 0.15
    with pytest.raises(switch.SwitchError, match="tgate switch: pfet"):
        switch.placement("tgate", 0.84, 0.15, l_p=0.1)


def test_dummies_tie_to_their_side():
    layout = switch.placement("nmos", 0.84, 0.5, names={"main": "M3", "dummy_a": "M4", "dummy_b": "M5"})
    connections = layout.connections({"a": "x", "b": "y", "phase": "az", "complement": "az_b"})
    assert sorted(connections["x"]) == [("M3", "d"), ("M4", "d"), ("M4", "s")]
    assert sorted(connections["y"]) == [("M3", "s"), ("M5", "d"), ("M5", "s")]
    assert connections["az"] == [("M3", "g")]
    assert sorted(connections["az_b"]) == [("M4", "g"), ("M5", "g")]


def test_drawn_order_and_terminals():
    layout = switch.placement("tgate", 0.84, 0.15, prefix="XR")
    drawn = switch.draw(layout, nets={"a": "in", "b": "out"})
    names = [device.name for device in sorted(drawn.cell.devices, key=lambda device: device.x)]
    assert names == [layout.part(role).name for role in layout.order]
    assert names[:3] == ["XRNDA", "XRNM", "XRNDB"]
    assert set(drawn.terminals) == {"in", "out", "phase", "complement"}
    assert all(shape.layer in ("metal1", "metal2") for shapes in drawn.terminals.values() for shape in shapes)
    assert not drawn.cell.labels
    assert drawn.regions["nmos"].x1 < drawn.regions["pmos"].x0


def test_bad_options():
    with pytest.raises(switch.SwitchError, match="unknown switch kind"):
        switch.placement("cmos", 0.84, 0.5)
    with pytest.raises(switch.SwitchError, match="minimum"):
        switch.placement("nmos", 0.3, 0.5)
    with pytest.raises(switch.SwitchError, match="minimum"):
        switch.placement("pmos", 0.84, 0.0)
    with pytest.raises(switch.SwitchError, match="no role"):
        switch.placement("nmos", 0.84, 0.5, names={"n_main": "M1"})
    with pytest.raises(switch.SwitchError, match="nmos switch: nfet w must be a number"):
        switch.placement("nmos", "0.84", 0.5)
    with pytest.raises(switch.SwitchError, match="repeat"):
        switch.placement("nmos", 0.84, 0.5, names={"main": "M1", "dummy_a": "M1"})


def test_small_landings_hold_the_metal1_area():
    kit = get_kit("sg13g2")
    via = kit.via("metal1", "metal2")
    area = kit.wire("metal1").area
    cell = switch.draw(switch.placement("nmos", 0.6, 0.25, kit="sg13g2")).cell
    pads = [shape.box for shape in cell.shapes if shape.layer == "metal1"]
    landings = [contact.box.grown(via.lower_margin) for contact in cell.contacts]
    assert len(landings) == 4
    for landing in landings:
        assert any(pad.contains(landing) and pad.width * pad.height >= area - 1e-9 for pad in pads), landing


def test_bridges_span_their_landings_beside_the_narrowest_dummies():
    kit = get_kit("sg13g2")
    via = kit.via("metal1", "metal2")
    layout = switch.placement("nmos", 0.3, 0.25, kit="sg13g2")
    assert {part.w for part in layout.dummies()} == {kit.rules["min_width_nfet"]}
    cell = switch.draw(layout).cell
    pads = [shape.box.grown(1e-6) for shape in cell.shapes if shape.layer == "metal1"]
    for contact in cell.contacts:
        landing = contact.box.grown(via.lower_margin)
        assert any(pad.contains(landing) for pad in pads), landing


# ----------------------------------------------------------------------
# Thick oxide
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, devices", [("nmos", {"nfet_thick"}), ("pmos", {"pfet_thick"}),
                                           ("tgate", {"nfet_thick", "pfet_thick"})])
def test_thick_switch_draws_every_device_thick(kind, devices):
    layout = switch.placement(kind, 2.0, 0.45, kit="sg13g2", thick=True)
    assert {part.kind for part in layout.parts.values()} == devices
    assert {part.w for part in layout.dummies()} == {1.0}
    drawn = switch.draw(layout)
    assert {device.kind for device in drawn.cell.devices} == devices
    assert set(drawn.regions) == ({"nmos", "pmos"} if kind == "tgate" else {kind})
    assert any(shape.layer == "nwell" for shape in drawn.cell.shapes) == (kind != "nmos")


def test_thick_dummies_keep_the_thick_minimum_width():
    layout = switch.placement("nmos", 0.4, 0.45, kit="sg13g2", thick=True)
    assert {part.w for part in layout.dummies()} == {get_kit("sg13g2").rules["min_width_nfet_thick"]}


def test_thick_switch_fails_on_a_kit_without_thick_oxide():
    with pytest.raises(switch.SwitchError, match="nmos switch: kit sky130 has no thick-oxide nfet"):
        switch.placement("nmos", 0.84, 0.5, thick=True)
    with pytest.raises(switch.SwitchError, match="under the kit's minimum 0.45 um"):
        switch.placement("nmos", 2.0, 0.4, kit="sg13g2", thick=True)
    with pytest.raises(UnknownKit, match="nokit"):
        switch.placement("nmos", 2.0, 0.45, kit="nokit", thick=True)
