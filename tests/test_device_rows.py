# ----------------------------------------------------------------------
# test_device_rows.py              device rows beside a track channel
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from mespix.cell import Box, Cell
from mespix.kits import get_kit
from mespix.primitives import device_rows, guard_ring
from mespix.primitives.device_rows import DEVICE_GAP, GATE_INSET, SIDE_VIA, Switch
from mespix.writers import sg13g2, sky130

KIT = get_kit("sky130")
SIZES = {"small": (0.42, 0.15), "wide": (1.26, 0.3), "switch": (0.84, 0.25)}
HALF = 0.16
TWO = [("MA", "wide", "a", "vss", "g"), ("MB", "small", "b", "vss", "g")]


def _outline(device):
    return sky130.footprint(device.kind, device.params).box.moved(device.x, device.y)


def test_devices_sit_left_to_right_a_device_gap_apart():
    row = device_rows.draw(KIT, "nfet", TWO, SIZES, +1)
    first, second = (row.cell.device(name) for name in ("MA", "MB"))
    assert first.nets == {"d": "a", "s": "vss", "g": "g", "b": "vss"}
    assert row.gates["MA"][0] == GATE_INSET
    assert _outline(second).x0 - (_outline(first).x1 + SIDE_VIA + HALF) == pytest.approx(DEVICE_GAP, abs=KIT.grid)

    # channel nets towards the tracks, the supply towards the ring
    assert [net for net, _, _ in row.channel] == ["a", "g", "b", "g"]
    assert [net for net, _, _ in row.supply] == ["vss", "vss"]
    assert row.region.contains(_outline(first)) and row.region.contains(_outline(second))


def test_gates_on_direct_nets_get_no_stub():
    row = device_rows.draw(KIT, "pfet", TWO, SIZES, -1, direct={"g"})
    assert [net for net, _, _ in row.channel] == ["a", "b"]
    assert set(row.gates) == {"MA", "MB"}
    assert row.cell.device("MA").nets["b"] == "vdd"


@pytest.mark.parametrize("kind, switch_kind, body", [("nfet", "nmos", "vss"), ("pfet", "pmos", "vdd")])
def test_switch_entry_uses_its_names_and_nets(kind, switch_kind, body):
    names = {"main": "MS", "dummy_a": "MSA", "dummy_b": "MSB"}
    nets = {"a": "p", "b": "q", "phase": "on", "complement": "off"}
    row = device_rows.draw(KIT, kind, [Switch(switch_kind, "switch", names, nets)], SIZES, +1)
    assert [device.name for device in sorted(row.cell.devices, key=lambda device: device.x)] == ["MSA", "MS", "MSB"]
    assert row.cell.device("MS").nets == {"d": "p", "g": "on", "s": "q", "b": body}
    assert [net for net, _, _ in row.channel] == ["on", "off", "p", "q"]


@pytest.mark.parametrize("size, fails", [((0.42, 0.15), False), ((0.415, 0.15), True), ((0.42, 0.145), True)])
def test_sizes_under_the_kit_minimum_fail(size, fails):
    for entries in ([("MA", "size", "a", "vss", "g")], [Switch("nmos", "size", {}, {})]):
        if fails:
            with pytest.raises(device_rows.RowError, match="under the kit's minimum"):
                device_rows.draw(KIT, "nfet", entries, {"size": size}, +1)
        else:
            device_rows.draw(KIT, "nfet", entries, {"size": size}, +1)


@pytest.mark.parametrize("kind, entries, sizes, towards_channel, direct, message", [
    ("nmos", TWO, SIZES, +1, (), "unknown device kind 'nmos'"),
    ("nfet", TWO, SIZES, 0, (), "towards_channel is"),
    ("nfet", [], SIZES, +1, (), "list of entries"),
    ("nfet", [("MA", "small", "a", "vss")], SIZES, +1, (), "neither"),
    ("nfet", [("MA", "huge", "a", "vss", "g")], SIZES, +1, (), "MA asks for size 'huge'"),
    ("nfet", TWO, {"wide": (1.26, 0.3), "small": 0.42}, +1, (), "size 'small' must be"),
    ("nfet", [Switch("pmos", "switch", {}, {})], SIZES, +1, (), "a pmos switch does not fit"),
    ("nfet", [Switch("nmos", "switch", {"gate": "M1"}, {})], SIZES, +1, (), "has no role gate"),
    ("nfet", [Switch("nmos", "switch", {}, {"drain": "d"})], SIZES, +1, (), "has no terminal drain"),
    ("nfet", TWO, SIZES, +1, "g", "not the string"),
    ("nfet", TWO[:1] * 2, SIZES, +1, (), "device MA twice"),
])
def test_garbled_rows_fail(kind, entries, sizes, towards_channel, direct, message):
    with pytest.raises(ValueError, match=message):
        device_rows.draw(KIT, kind, entries, sizes, towards_channel, direct=direct)


def test_narrow_device_landings_hold_the_metal1_area():
    kit = get_kit("sg13g2")
    via = kit.via("metal1", "metal2")
    row = device_rows.draw(kit, "nfet", [("MA", "narrow", "a", "vss", "g")], {"narrow": (0.3, 0.13)}, +1)
    pads = [shape.box for shape in row.cell.shapes if shape.layer == "metal1"]
    for contact in row.cell.contacts:
        grown = contact.box.grown(via.lower_margin)
        landing = Box(*(kit.snap(value) for value in (grown.x0, grown.y0, grown.x1, grown.y1)))
        assert any(pad.contains(landing) and pad.width * pad.height >= kit.wire("metal1").area - 1e-9
                   for pad in pads) or landing.width * landing.height >= kit.wire("metal1").area, landing


# ----------------------------------------------------------------------
# Thick-oxide switches
# ----------------------------------------------------------------------

THICK_SIZES = {"thin": (1.0, 0.13), "az": (2.0, 0.45), "az_dummies": (1.3, 2.0)}
THICK_NAMES = {"main": "M3", "dummy_a": "M4", "dummy_b": "M5"}


def _thick_row(kind, switch_kind, dummies=None):
    entries = [("MA", "thin", "x", "y", "g1"),
               Switch(switch_kind, "az", THICK_NAMES, {"a": "a", "b": "b"}, thick=True, dummies=dummies),
               ("MB", "thin", "w", "z", "g2")]
    return device_rows.draw(get_kit("sg13g2"), kind, entries, THICK_SIZES, +1)


@pytest.mark.parametrize("kind, switch_kind, thick", [("nfet", "nmos", "nfet_thick"), ("pfet", "pmos", "pfet_thick")])
def test_thick_switch_sits_among_thin_devices(kind, switch_kind, thick):
    row = _thick_row(kind, switch_kind)
    kinds = {device.name: device.kind for device in row.cell.devices}
    assert kinds == {"MA": kind, "MB": kind, "M3": thick, "M4": thick, "M5": thick}
    assert row.cell.device("M3").params["w"] == 2.0 and row.cell.device("M4").params["w"] == 1.0
    assert {device.nets["b"] for device in row.cell.devices} == {device_rows.BODIES[kind]}


@pytest.mark.parametrize("kind, switch_kind", [("nfet", "nmos"), ("pfet", "pmos")])
def test_switch_dummies_take_their_widths_from_the_sizes(kind, switch_kind):
    row = _thick_row(kind, switch_kind, "az_dummies")
    widths = {device.name: (device.params["w"], device.params["l"]) for device in row.cell.devices}
    assert (widths["M3"], widths["M4"], widths["M5"]) == ((2.0, 0.45), (1.3, 0.45), (2.0, 0.45))
    assert row.cell.device("M4").x < row.cell.device("M3").x < row.cell.device("M5").x


@pytest.mark.parametrize("widths, message", [
    (None, "asks for dummy widths 'dummies'"),
    ((1.3, 2.0, 1.0), r"must be \(W of dummy a, W of dummy b\)"),
    ((0.2, 2.0), "switch switch dummy: nfet_thick width 0.2 um is under the kit's minimum"),
])
def test_garbled_dummy_widths_fail(widths, message):
    sizes = {"switch": (2.0, 0.45)} | ({"dummies": widths} if widths else {})
    entries = [Switch("nmos", "switch", {}, {}, thick=True, dummies="dummies")]
    with pytest.raises(device_rows.RowError, match=message):
        device_rows.draw(get_kit("sg13g2"), "nfet", entries, sizes, +1)


@pytest.mark.parametrize("kind, switch_kind, ring", [("nfet", "nmos", "ptap"), ("pfet", "pmos", "ntap")])
@pytest.mark.parametrize("dummies", [None, "az_dummies"])
def test_row_of_thin_and_thick_devices_keeps_the_oxide_rules(tmp_path, kind, switch_kind, ring, dummies):
    kit = get_kit("sg13g2")
    row = _thick_row(kind, switch_kind, dummies)
    cell = Cell(f"thick_{kind}")
    cell.place(row.cell)
    cell.place(guard_ring.ring(row.region, ring, device_rows.BODIES[kind], kit="sg13g2", name="ring")[0])
    layout = db.Layout()
    layout.read(str(sg13g2.write(cell, tmp_path)["gds"]))
    top = layout.cell(cell.name)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layers.gds[name]))).merged()

    def nm(rule):
        return round(kit.rules[rule] * 1000)

    # one oxide over the switch, clear of thin diffusion and gates
    oxide, activ = region("thickgateox"), region("activ")
    thin = activ - oxide
    assert oxide.count() == 1
    assert (activ & region("gatpoly") & oxide).count() == 3
    assert oxide.separation_check(thin, nm("thick_oxide_to_diff")).is_empty()
    assert oxide.separation_check(thin & region("gatpoly"), nm("thick_oxide_to_gate")).is_empty()
    assert oxide.width_check(nm("thick_oxide_width")).is_empty()
    assert (activ.interacting(oxide) - oxide).is_empty()
    assert activ.interacting(oxide).enclosed_check(oxide, nm("thick_oxide_over_diff")).is_empty()


def test_thick_switch_fails_where_the_kit_has_no_thick_oxide():
    entries = [Switch("nmos", "switch", {}, {}, thick=True)]
    with pytest.raises(device_rows.RowError, match="switch switch: kit sky130 has no thick-oxide nfet"):
        device_rows.draw(KIT, "nfet", entries, SIZES, +1)
    with pytest.raises(device_rows.RowError, match="takes thick as True or False"):
        device_rows.draw(KIT, "nfet", [Switch("nmos", "switch", {}, {}, thick="yes")], SIZES, +1)


@pytest.mark.parametrize("size, fails", [((0.3, 0.45), False), ((0.3, 0.44), True), ((0.29, 0.45), True)])
def test_thick_sizes_under_the_kit_minimum_fail(size, fails):
    entries = [Switch("nmos", "size", {}, {}, thick=True)]
    if fails:
        with pytest.raises(device_rows.RowError, match="nfet_thick .* under the kit's minimum"):
            device_rows.draw(get_kit("sg13g2"), "nfet", entries, {"size": size}, +1)
    else:
        device_rows.draw(get_kit("sg13g2"), "nfet", entries, {"size": size}, +1)
