# ----------------------------------------------------------------------
# test_writer_sg13g2.py            SG13G2 writer: PCells, wells, cuts, labels
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from mespix.cell import Box, Cell, Device
from mespix.kits import UnknownKit, get_kit
from mespix.writers import for_kit, sg13g2
from mespix.writers.sg13g2 import WriterError

KIT = get_kit("sg13g2")
GDS = KIT.layers.gds


def _written(cell, folder):
    layout = db.Layout()
    layout.read(str(sg13g2.write(cell, folder)["gds"]))
    return layout, layout.cell(cell.name)


def _region(layout, top, name, recursive=True):
    index = layout.layer(*GDS[name])
    shapes = top.begin_shapes_rec(index) if recursive else top.shapes(index)
    return db.Region(shapes).merged()


def _region_of(box):
    return db.Region(db.Box(*(round(value * 1000) for value in (box.x0, box.y0, box.x1, box.y1))))


def _same(first, second):
    return (first ^ second).is_empty()


# ----------------------------------------------------------------------
# PCell parameters
# ----------------------------------------------------------------------

def test_pcell_length_needs_its_unit():
    layout = sg13g2._layout()
    assert sg13g2.pcell(layout, "nmos", {"w": "1u", "l": "0.13u", "ng": 1}).bbox().width() > 0
    for bare in (1.0, 1e-6, "1.0"):
        with pytest.raises(WriterError, match="needs its unit"):
            sg13g2.pcell(layout, "nmos", {"w": bare, "l": "0.13u", "ng": 1})
    assert sg13g2.length(1.2) == "1.2u" and sg13g2.length(0.13) == "0.13u"
    with pytest.raises(WriterError):
        sg13g2.length("1.2")


def test_unknown_pcell_or_parameter_fails():
    layout = sg13g2._layout()
    with pytest.raises(WriterError, match="no PCell"):
        sg13g2.pcell(layout, "nmoss", {"w": "1u", "l": "0.13u"})
    with pytest.raises(WriterError, match="no parameter width"):
        sg13g2.pcell(layout, "nmos", {"width": "1u", "l": "0.13u"})


def test_kit_carries_the_rule_names_of_sky130():
    thick = {name for name in KIT.rules if "thick" in name}
    assert set(KIT.rules) - thick == set(get_kit("sky130").rules)
    assert KIT.tap_path == () and KIT.mim_plates == ("metal5", "topmetal1")
    assert all(layer in KIT.wires for layer in KIT.stack)
    assert all(KIT.via(lower, upper) for lower, upper in zip(KIT.stack, KIT.stack[1:]))
    assert all(KIT.via(tap, "metal1") for tap in ("poly", "ptap", "ntap", "ndiode"))


def test_wrong_kit_name_is_refused():
    with pytest.raises(UnknownKit):
        for_kit("nokit")
    assert for_kit("sg13g2") is sg13g2


def test_device_parameters_are_checked():
    for kind, params in (("resistor", {"w": 1.0, "l": 1.0}),
                         ("nfet", {"l": 0.13}),
                         ("nfet", {"w": 0.145, "l": 0.13}),
                         ("nfet", {"w": 0.155, "l": 0.13}),
                         ("pfet", {"w": 1.0, "l": 0.125}),
                         ("pfet", {"w": 1.0, "l": 0.13, "nf": 0}),
                         ("pfet", {"w": "1u", "l": 0.13}),
                         ("nfet", {"w": 1.0, "l": 0.13, "guard": 1}),
                         ("mim", {"w": 1.135, "l": 5.0}),
                         ("mim", {"w": 75.0, "l": 75.005}),
                         ("photodiode", {"w": 0.355, "l": 9.0})):
        with pytest.raises(WriterError):
            sg13g2.footprint(kind, params)
    for kind, params in (("nfet", {"w": 0.15, "l": 0.13}), ("nfet", {"w": 0.16, "l": 0.13}),
                         ("mim", {"w": 1.14, "l": 5.0}), ("photodiode", {"w": 0.36, "l": 9.0})):
        assert sg13g2.footprint(kind, params).box.width > 0


# ----------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------

DEVICES = (("nfet", {"w": 0.5, "l": 0.13, "nf": 2}, "metal1"),
           ("pfet", {"w": 1.0, "l": 0.25, "nf": 1}, "metal1"),
           ("mim", {"w": 5.0, "l": 5.0}, None),
           ("photodiode", {"w": 9.0, "l": 4.0}, "metal1"))


def test_footprint_pins_lie_in_written_metal(tmp_path):
    for kind, params, _ in DEVICES:
        footprint = sg13g2.footprint(kind, params)
        cell = Cell(f"fp_{kind}")
        cell.add_device(Device("X1", kind, 1.0, 2.0, params, {}))
        layout, top = _written(cell, tmp_path)
        assert top.bbox() == _region_of(footprint.box.moved(1.0, 2.0)).bbox()
        for terminal, shapes in footprint.pins.items():
            for shape in shapes:
                written = _region(layout, top, shape.layer)
                assert (_region_of(shape.box.moved(1.0, 2.0)) - written).is_empty(), (kind, terminal)
    assert set(sg13g2.footprint("nfet", DEVICES[0][1]).pins) == {"d", "s", "g"}
    assert set(sg13g2.footprint("pfet", DEVICES[1][1]).pins) == {"d", "s", "g", "nwell"}
    assert set(sg13g2.footprint("mim", DEVICES[2][1]).pins) == {"top", "bottom"}


def test_mos_columns_and_gate_pads():
    footprint = sg13g2.footprint("nfet", {"w": 0.5, "l": 0.13, "nf": 3})
    columns = footprint.pins["d"] + footprint.pins["s"]
    assert len(footprint.pins["d"]) == 2 and len(footprint.pins["s"]) == 2
    assert footprint.pins["d"][0].box.x0 < footprint.pins["s"][0].box.x0 < footprint.pins["d"][1].box.x0
    pads = footprint.pins["g"]
    assert len(pads) == 6
    for pad in pads:
        assert pad.box.width * pad.box.height >= KIT.wire("metal1").area - 1e-9
        gaps = [max(pad.box.y0 - column.box.y1, column.box.y0 - pad.box.y1) for column in columns]
        assert min(gaps) >= KIT.wire("metal1").spacing - 1e-9


def test_mim_plate_inside_its_metal():
    params = {"w": 5.0, "l": 5.0}
    plate, footprint = sg13g2.mim_plate(params), sg13g2.footprint("mim", params)
    assert plate == Box(0.6, 0.6, 5.6, 5.6)
    assert footprint.pin("bottom").box.contains(plate)


def test_mim_strip_brings_the_bottom_plate_up(tmp_path):
    params = {"w": 3.5, "l": 3.5}
    footprint = sg13g2.footprint("mim", params)
    plate, top, dielectric = footprint.pin("bottom").box, footprint.pin("top").box, sg13g2.mim_plate(params)
    strip = footprint.pin("bottom", 1).box
    metal = KIT.wire("topmetal1")
    assert footprint.pin("bottom", 1).layer == "topmetal1" and plate.contains(strip)
    assert min(strip.width, strip.height) >= metal.width - 1e-9
    assert strip.x0 - top.x1 >= metal.spacing - 1e-9 and strip.x0 - dielectric.x1 >= sg13g2.MIM_TO_TOP - 1e-9
    assert strip.center[1] == pytest.approx(dielectric.center[1])

    # one TopVia1 in the strip, the rest on the MIM
    cell = Cell("mim_strip")
    cell.add_device(Device("C1", "mim", 0.0, 0.0, params, {}))
    layout, top_cell = _written(cell, tmp_path)
    vias = _region(layout, top_cell, "topvia1")
    assert vias.count() == 1 and (vias - _region_of(strip.grown(-KIT.via("metal5", "topmetal1").upper_margin))).is_empty()


# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------

def _pmos_and_tap(gap, between=False):
    params = {"w": 1.0, "l": 0.13}
    footprint = sg13g2.footprint("pfet", params)
    cell = Cell("pmos_tap")
    cell.add_device(Device("M1", "pfet", 0.0, 0.0, params, {}))
    x0 = KIT.snap(footprint.box.x1 + KIT.rules["nwell_over_ntap"] + gap)
    cell.add_shape("ntap", Box(x0, 0.3, KIT.snap(x0 + 0.3), KIT.snap(footprint.box.y1 - 0.3)), "vdd")
    if between:
        middle = KIT.snap(footprint.box.x1 + gap / 2 - 0.15)
        cell.add_shape("ptap", Box(middle, 0.3, KIT.snap(middle + 0.3), 1.5), "vss")
    return cell


def _wells(cell, folder):
    layout, top = _written(cell, folder)
    return _region(layout, top, "nwell").count()


def test_pmos_and_its_tap_share_one_well(tmp_path):
    spacing = KIT.rules["nwell_spacing"]
    assert _wells(_pmos_and_tap(0.5), tmp_path) == 1
    assert _wells(_pmos_and_tap(spacing - 0.005), tmp_path) == 1
    assert _wells(_pmos_and_tap(spacing + 0.05), tmp_path) == 2


def test_well_fill_keeps_off_outside_diffusion(tmp_path):
    assert _wells(_pmos_and_tap(1.5, between=True), tmp_path) == 2


# ----------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------

def _legal(box, lower, upper):
    via = KIT.via(lower, upper)
    pieces = sg13g2.cuts(box, lower, upper)
    columns = sorted({piece.x0 for piece in pieces})
    rows = sorted({piece.y0 for piece in pieces})
    crowded = via.array_above and len(columns) > via.array_above and len(rows) > via.array_above
    spacing = via.array_spacing if crowded else via.spacing
    for piece in pieces:
        assert abs(piece.width - via.size) < 1e-9 and abs(piece.height - via.size) < 1e-9
        assert box.contains(piece)
        assert KIT.snap(piece.x0) == piece.x0 and KIT.snap(piece.y0) == piece.y0
    for axis in (columns, rows):
        assert all(later - earlier >= via.size + spacing - 1e-9 for earlier, later in zip(axis, axis[1:]))
    return len(columns), len(rows)


def test_contacts_fill_their_boxes_with_legal_cuts():
    assert _legal(Box(0, 0, 0.16, 0.16), "ptap", "metal1") == (1, 1)
    assert _legal(Box(0, 0, 0.50, 0.16), "ptap", "metal1") == (2, 1)
    assert _legal(Box(0, 0, 0.495, 0.16), "ptap", "metal1") == (1, 1)
    assert _legal(Box(0, 0, 1.54, 1.54), "ptap", "metal1") == (4, 4)
    assert _legal(Box(0, 0, 1.60, 1.60), "ptap", "metal1") == (5, 5)
    assert _legal(Box(0, 0, 1.86, 1.86), "poly", "metal1") == (5, 5)
    assert _legal(Box(0, 0, 1.8, 1.8), "metal1", "metal2") == (4, 4)
    assert _legal(Box(0, 0, 2.94, 1.26), "metal5", "topmetal1") == (4, 2)
    assert _legal(Box(0, 0, 2.935, 1.255), "metal5", "topmetal1") == (3, 1)
    for box, lower, upper in ((Box(0, 0, 0.155, 1.0), "ptap", "metal1"), (Box(0, 0, 0.185, 0.5), "metal1", "metal2")):
        with pytest.raises(WriterError):
            sg13g2.cuts(box, lower, upper)
    with pytest.raises(KeyError):
        sg13g2.cuts(Box(0, 0, 1, 1), "li", "metal1")


def test_contact_draws_cuts_and_grown_layers(tmp_path):
    cell = Cell("contacts")
    box = Box(0.0, 0.0, 1.0, 0.16)
    cell.add_contact("ptap", "metal1", box, "vss")
    layout, top = _written(cell, tmp_path)
    via = KIT.via("ptap", "metal1")
    assert _region(layout, top, "cont").count() == 3
    assert _same(_region(layout, top, "activ"), _region_of(box.grown(via.lower_margin)))
    assert _same(_region(layout, top, "psd"), _region_of(box.grown(via.lower_margin + sg13g2.PSD_OVER_PTAP)))
    assert _same(_region(layout, top, "metal1"), _region_of(box.grown(via.upper_margin)))
    cell.add_contact("li", "metal1", box, "vss")
    with pytest.raises(WriterError):
        sg13g2.write(cell, tmp_path)


# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

def test_labels_land_on_datatype_25_over_metal(tmp_path):
    cell = Cell("labels")
    cell.add_label("vdd", "metal1", Box(0.0, 0.0, 1.0, 0.3), port=0, use="power")
    cell.add_label("hold", "topmetal1", Box(0.0, 2.0, 2.0, 4.0))
    layout, top = _written(cell, tmp_path)
    for net, layer, point, port in (("vdd", "metal1", db.Point(500, 150), True),
                                    ("hold", "topmetal1", db.Point(1000, 3000), False)):
        number, _ = GDS[layer]
        texts = [shape.text for shape in top.shapes(layout.layer(number, 25)).each() if shape.is_text()]
        assert [(text.string, text.trans.disp) for text in texts] == [(net, db.Vector(point))]
        probe = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        assert (probe - _region(layout, top, layer, recursive=False)).is_empty()
        assert _region(layout, top, layer).count() == 1
        assert db.Region(top.shapes(layout.layer(number, 2))).is_empty() != port
    cell.add_label("x", "poly", Box(0.0, 0.0, 1.0, 1.0))
    with pytest.raises(WriterError, match="does not label"):
        sg13g2.write(cell, tmp_path)


# ----------------------------------------------------------------------
# Thick-oxide transistors
# ----------------------------------------------------------------------

THICK = (("nfet_thick", {"w": 2.0, "l": 0.45, "nf": 1}), ("nfet_thick", {"w": 0.6, "l": 0.5, "nf": 2}),
         ("pfet_thick", {"w": 1.0, "l": 0.4, "nf": 1}))
MARGIN = max(KIT.rules["thick_oxide_to_diff"], KIT.rules["thick_oxide_to_gate"]) - KIT.rules["diff_spacing"]


def _distance(outer, inner):
    """Least distance from the edges of INNER out to the edges of OUTER, which holds it."""
    return min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right,
               outer.top - inner.top) / 1000


@pytest.mark.parametrize("kind, params", THICK)
def test_thick_kinds_draw_their_footprints(tmp_path, kind, params):
    footprint = sg13g2.footprint(kind, params)
    cell = Cell(f"fp_{kind}")
    cell.add_device(Device("X1", kind, 1.0, 2.0, params, {}))
    layout, top = _written(cell, tmp_path)
    reach = _region(layout, top, "thickgateox").sized(round(MARGIN * 1000)).bbox()
    assert _region_of(footprint.box.moved(1.0, 2.0)).bbox() == top.bbox() + reach
    for terminal, shapes in footprint.pins.items():
        for shape in shapes:
            assert (_region_of(shape.box.moved(1.0, 2.0)) - _region(layout, top, shape.layer)).is_empty(), terminal
    expected = {"d", "s", "g", "nwell"} if kind == "pfet_thick" else {"d", "s", "g"}
    assert set(footprint.pins) == expected
    assert len(footprint.pins["g"]) == 2 * params["nf"]
    assert top.child_cells() == 1 and layout.cell(next(top.each_child_cell())).name.startswith(KIT.device(kind))


@pytest.mark.parametrize("kind, params", THICK)
def test_thick_oxide_encloses_the_device_by_the_rules(tmp_path, kind, params):
    cell = Cell(f"oxide_{kind}")
    cell.add_device(Device("X1", kind, 0.0, 0.0, params, {}))
    layout, top = _written(cell, tmp_path)
    oxide = _region(layout, top, "thickgateox")
    activ = _region(layout, top, "activ")
    gates = activ & _region(layout, top, "gatpoly")
    assert oxide.count() == 1
    (polygon,) = oxide.each()
    assert _distance(polygon.bbox(), activ.bbox()) >= KIT.rules["thick_oxide_over_diff"] - 1e-9
    assert _distance(polygon.bbox(), gates.bbox()) >= KIT.rules["thick_oxide_over_gate"] - 1e-9

    # outline past the oxide
    outline = _region_of(sg13g2.footprint(kind, params).box).bbox()
    assert _distance(outline, polygon.bbox()) == pytest.approx(MARGIN)


def test_thin_kinds_draw_no_thick_oxide(tmp_path):
    cell = Cell("thin")
    cell.add_device(Device("X1", "nfet", 0.0, 0.0, {"w": 2.0, "l": 0.45, "nf": 1}, {}))
    layout, top = _written(cell, tmp_path)
    assert _region(layout, top, "thickgateox").is_empty()
    assert top.bbox() == _region_of(sg13g2.footprint("nfet", {"w": 2.0, "l": 0.45, "nf": 1}).box).bbox()


@pytest.mark.parametrize("kind, params, message", [
    ("nfet_thick", {"w": 0.29, "l": 0.45}, "width 0.29 um is under the kit's minimum 0.3 um"),
    ("nfet_thick", {"w": 1.0, "l": 0.4}, "length 0.4 um is under the kit's minimum 0.45 um"),
    ("pfet_thick", {"w": 1.0, "l": 0.35}, "length 0.35 um is under the kit's minimum 0.4 um"),
])
def test_thick_kinds_keep_their_minimum_sizes(kind, params, message):
    with pytest.raises(WriterError, match=message):
        sg13g2.footprint(kind, params)


def test_kit_tells_each_thick_kind_and_its_polarity():
    assert KIT.thick("nfet") == "nfet_thick" and KIT.thick("pfet") == "pfet_thick"
    assert KIT.polarity("pfet_thick") == "pfet" and KIT.polarity("nfet") == "nfet"
    assert KIT.transistors("nfet") == ["sg13_lv_nmos", "sg13_hv_nmos"]
    sky = get_kit("sky130")
    assert sky.transistors("pfet") == ["sky130_fd_pr__pfet_01v8"]
    with pytest.raises(KeyError, match="kit sky130 has no thick-oxide nfet"):
        sky.thick("nfet")
    with pytest.raises(KeyError, match="kit sky130 has no device kind nfet_thick"):
        sky.device("nfet_thick")
    with pytest.raises(UnknownKit, match="nokit"):
        get_kit("nokit").thick("nfet")


def test_thick_oxides_closer_than_their_space_are_merged(tmp_path):
    params = {"w": 1.0, "l": 0.45, "nf": 1}
    width = sg13g2.footprint("nfet_thick", params).box.width
    cell = Cell("merged")
    for index, x in enumerate((0.0, width + KIT.rules["diff_spacing"], 3 * width)):
        cell.add_device(Device(f"X{index}", "nfet_thick", x, 0.0, params, {}))
    layout, top = _written(cell, tmp_path)
    oxide = _region(layout, top, "thickgateox")
    assert oxide.count() == 2
    assert oxide.space_check(round(KIT.rules["thick_oxide_spacing"] * 1000)).is_empty()
    assert oxide.width_check(round(KIT.rules["thick_oxide_width"] * 1000)).is_empty()
