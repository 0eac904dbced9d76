# ----------------------------------------------------------------------
# test_guard_ring_check.py         guard-ring layout check and its failures
# ----------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from mespix import xschem
from mespix.__main__ import main
from mespix.blocks import comparator
from mespix.checks.guard_rings import GuardRingError, _element, check, schematic_channels
from mespix.kits import get_kit
from mespix.writers import sky130

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/guard_ring"
KIT = get_kit("sky130")
GDS = KIT.layers.gds
LABELS = {name: sources[0] for name, sources in KIT.layers.texts.items()}
PASSED = "p+ ring on vss around 7 of 7 NMOS channels; n+ ring on vdd around 4 of 4 PMOS channels"


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    gds = sky130.write(comparator.build("sky130"), folder)["gds"]
    return gds, xschem.netlist(ROOT / "xschem/sky130/comparator.sch", folder)


# ----------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, name="pair"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*GDS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, conductor, net, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[conductor])).insert(db.DText(net, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def nfet(drawing, x, y, implant=True):
    drawing.box("diff", x, y, x + 0.8, y + 0.42)
    drawing.box("poly", x + 0.325, y - 0.13, x + 0.475, y + 0.55)
    if implant:
        drawing.box("nimplant", x - 0.125, y - 0.125, x + 0.925, y + 0.545)


def band(drawing, layer, x0, y0, x1, y1, width):
    drawing.box(layer, x0 - width, y0 - width, x1 + width, y0)
    drawing.box(layer, x0 - width, y1, x1 + width, y1 + width)
    drawing.box(layer, x0 - width, y0, x0, y1)
    drawing.box(layer, x1, y0, x1 + width, y1)


def ring(drawing, x0, y0, x1, y1, labels=(), contacts=True):
    """p+ ring whose inner edge is the given box, strapped on li."""
    width = 0.29
    band(drawing, "tap", x0, y0, x1, y1, width)
    band(drawing, "pimplant", x0 + 0.125, y0 + 0.125, x1 - 0.125, y1 - 0.125, width + 0.25)
    band(drawing, "li", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02, width - 0.04)
    middle = width / 2
    if contacts:
        x = x0
        while x < x1:
            for y in (y0 - middle, y1 + middle):
                drawing.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            x += 0.51
    for net in labels:
        drawing.label("li", net, (x0 + x1) / 2, y0 - middle)


STACK = ("licon", "li", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")


def stack(drawing, x, y, missing=None):
    """Contacts and metal squares from the tap up to metal4 at (x, y)."""
    for layer in STACK:
        if layer != missing:
            half = 0.3 if layer in KIT.layers.texts else 0.1
            drawing.box(layer, x - half, y - half, x + half, y + half)


def two_nfets():
    """Two nfets 3 um apart, the layout of pair.spice before its rings."""
    drawing = Drawing()
    nfet(drawing, 0.0, 0.0)
    nfet(drawing, 3.0, 0.0)
    return drawing


def pair(tmp_path, rings, order=(0, 1), labels=("vss",)):
    """Two nfets, left and right, with rings around the listed ones: 'both', 0 or 1."""
    drawing = Drawing()
    for index in order:
        nfet(drawing, 3.0 * index, 0.0)
    for index in order:
        if index in rings:
            ring(drawing, 3.0 * index - 0.4, -0.4, 3.0 * index + 1.2, 0.82, labels)
    if "both" in rings:
        ring(drawing, -0.4, -0.4, 4.2, 0.82, labels)
    drawing.label("li", "vss", 20.0, 20.0)
    drawing.box("li", 19.9, 19.9, 20.1, 20.1)
    return drawing.write(tmp_path / "pair.gds")


def fails(gds, netlist, match, **options):
    with pytest.raises(GuardRingError, match=match):
        check(gds, netlist, cell=options.pop("cell", "pair"), **options)


# ----------------------------------------------------------------------
# The comparator and edits of its layout
# ----------------------------------------------------------------------

def test_clean_comparator_passes(views, capsys):
    assert str(check(*views)) == PASSED
    assert main(["rings", str(views[0]), str(views[1]), "--kit", "sky130"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"mespix: comparator on sky130: {PASSED}"


def edited(views, tmp_path, edit):
    layout = db.Layout()
    layout.read(str(views[0]))
    top = layout.cell("comparator")
    top.flatten(True)
    edit(layout, top)
    path = tmp_path / "comparator.gds"
    layout.write(str(path))
    return path


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))


def ring_polygon(layout, top, kind):
    taps = region(layout, top, "tap")
    well = region(layout, top, "nwell")
    taps = (taps & region(layout, top, "pimplant")) - well if kind == "p+" else taps & region(layout, top, "nimplant") & well
    return next(polygon for polygon in taps.merged().each() if polygon.holes())


def replace(layout, top, name, shapes):
    layer = layout.layer(*GDS[name])
    top.shapes(layer).clear()
    top.shapes(layer).insert(shapes)


@pytest.mark.parametrize("kind, channels", [("p+", "7 NMOS"), ("n+", "4 PMOS")])
@pytest.mark.parametrize("through", [True, False])
def test_gap_of_one_tap_width_opens_the_ring(views, tmp_path, kind, channels, through):
    """A cut of difftap.1 width through the west side fails; the same cut one grid step short passes."""
    def cut(layout, top):
        polygon = ring_polygon(layout, top, kind)
        outer = polygon.bbox()
        inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        gap = round(KIT.rules["tap_width"] / layout.dbu)
        start = outer.left - 10 if through else outer.left + round(KIT.grid / layout.dbu)
        middle = outer.center().y
        box = db.Box(start, middle - gap // 2, inner.left + 10, middle + gap - gap // 2)
        replace(layout, top, "tap", region(layout, top, "tap") - db.Region(box))

    path = edited(views, tmp_path, cut)
    if through:
        with pytest.raises(GuardRingError, match=rf"no closed {re.escape(kind)} ring encloses all {channels} channels"):
            check(path, views[1])
    else:
        assert str(check(path, views[1])) == PASSED


@pytest.mark.parametrize("kind, net", [("p+", "vss"), ("n+", "vdd")])
def test_ring_without_contacts_is_not_contacted(views, tmp_path, kind, net):
    def strip(layout, top):
        contacts = region(layout, top, "licon")
        replace(layout, top, "licon", contacts - contacts.interacting(db.Region(ring_polygon(layout, top, kind))))

    with pytest.raises(GuardRingError, match=rf"^the {re.escape(kind)} ring is not contacted to {net}$"):
        check(edited(views, tmp_path, strip), views[1])


@pytest.mark.parametrize("kind, channels", [("p+", "7 NMOS"), ("n+", "4 PMOS")])
def test_tap_on_the_wrong_side_of_the_well_is_no_ring(views, tmp_path, kind, channels):
    """The p+ ring moved into n-well, or the n+ ring out of it, no longer counts as a ring."""
    def move(layout, top):
        taps = db.Region(ring_polygon(layout, top, kind))
        well = region(layout, top, "nwell")
        replace(layout, top, "nwell", well + taps if kind == "p+" else well - taps)

    with pytest.raises(GuardRingError, match=rf"encloses all {channels} channels \(0 closed {re.escape(kind)} rings"):
        check(edited(views, tmp_path, move), views[1])


def test_ground_label_renamed_puts_the_ring_on_that_net(views, tmp_path):
    def rename(layout, top):
        for shape in top.shapes(layout.layer(*LABELS["metal3"])).each():
            if shape.is_text() and shape.text_string == "vss":
                shape.text_string = "sub"

    with pytest.raises(GuardRingError, match=r"^the p\+ ring is on sub, not vss$"):
        check(edited(views, tmp_path, rename), views[1])


def test_empty_layout_fails(views, tmp_path):
    drawing = Drawing("comparator")
    path = drawing.write(tmp_path / "comparator.gds")
    with pytest.raises(GuardRingError, match="has 0 NMOS channels against the schematic's 7 "
                                             "and 0 PMOS channels against the schematic's 4"):
        check(path, views[1])


def test_wrong_top_cell_fails(views, tmp_path):
    def rename(layout, top):
        top.name = "comparator_old"

    with pytest.raises(GuardRingError, match="has no top cell comparator; its top cells are comparator_old"):
        check(edited(views, tmp_path, rename), views[1])


def test_missing_and_garbled_layouts_fail(views, tmp_path):
    with pytest.raises(GuardRingError, match="no layout at"):
        check(tmp_path / "missing.gds", views[1])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(GuardRingError, match="junk.gds is not a GDS file"):
        check(junk, views[1])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(views[0].read_bytes()[:1000])
    with pytest.raises(GuardRingError, match="cannot read cut.gds"):
        check(cut, views[1])


def test_one_nfet_more_in_the_schematic_fails(views):
    netlist = CASES / "comparator_extra_nfet.spice"
    built = [line for line in views[1].read_text().splitlines() if line.startswith("X")]
    case = [line for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert len(case) == len(built) + 1 and [line for line in case if not line.startswith("XM12 ")] == built
    with pytest.raises(GuardRingError, match=r"^comparator.gds has 7 NMOS channels against the schematic's 8$"):
        check(views[0], netlist)


def in_block(tmp_path, comparator_gds, views):
    """The comparator instanced in a block beside two nfets in a p+ ring of their own."""
    drawing = Drawing("block")
    drawing.layout.read(str(comparator_gds))
    drawing.cell.insert(db.CellInstArray(drawing.layout.cell("comparator").cell_index(), db.Trans()))
    nfet(drawing, -10.0, 0.0)
    nfet(drawing, -7.0, 0.0)
    ring(drawing, -10.4, -0.4, -5.8, 0.82, ["vss"])
    netlist = tmp_path / "block.spice"
    netlist.write_text((CASES / "block.spice").read_text() + views[1].read_text())
    return drawing.write(tmp_path / "block.gds"), netlist


def test_comparator_in_a_block_keeps_its_rings(views, tmp_path):
    result = check(*in_block(tmp_path, views[0], views), cell="block", rings=2)
    assert re.fullmatch(r"p\+ ring on vss at \(-10.690, -0.690\) um around 2 of 9 NMOS channels; "
                        r"p\+ ring on vss at \([-0-9.]+, [-0-9.]+\) um around 7 of 9 NMOS channels; "
                        r"n\+ ring on vdd around 4 of 4 PMOS channels", str(result)), str(result)


def test_comparator_in_a_block_without_its_p_ring_fails(views, tmp_path):
    def remove(layout, top):
        replace(layout, top, "tap", region(layout, top, "tap") - db.Region(ring_polygon(layout, top, "p+")))

    with pytest.raises(GuardRingError, match=r"^no closed p\+ ring encloses 7 of the 9 NMOS channels "
                                             r"\(1 closed p\+ ring found\), the first at \("):
        check(*in_block(tmp_path, edited(views, tmp_path, remove), views), cell="block")


def test_unknown_kit_fails(views, capsys):
    with pytest.raises(GuardRingError, match="unknown kit 'nokit'"):
        check(*views, kit_name="nokit")
    assert main(["rings", str(views[0]), str(views[1]), "--kit", "nokit"]) == 1
    assert capsys.readouterr().err.startswith("mespix: error: unknown kit 'nokit'")


# ----------------------------------------------------------------------
# Synthetic rings
# ----------------------------------------------------------------------

def test_one_ring_around_both_passes(tmp_path):
    result = check(pair(tmp_path, ["both"]), CASES / "pair.spice", cell="pair")
    assert str(result) == "p+ ring on vss around 2 of 2 NMOS channels; no PMOS channels, so no n+ ring"


def test_separate_rings_around_each_device_fail_where_one_is_drawn(tmp_path):
    with pytest.raises(GuardRingError, match="2 p\\+ rings enclose the 2 NMOS channels, more than the 1 that pair"):
        check(pair(tmp_path, [0, 1]), CASES / "pair.spice", cell="pair")


def test_separate_rings_around_each_device_pass_where_two_are_drawn(tmp_path):
    result = check(pair(tmp_path, [0, 1]), CASES / "pair.spice", cell="pair", rings=2)
    assert str(result) == ("p+ ring on vss at (-0.690, -0.690) um around 1 of 2 NMOS channels; "
                           "p+ ring on vss at (2.310, -0.690) um around 1 of 2 NMOS channels; "
                           "no PMOS channels, so no n+ ring")


@pytest.mark.parametrize("ringed, where", [(0, "3.325"), (1, "0.325")])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_device_outside_every_ring_fails_naming_it(tmp_path, ringed, where, order):
    fails(pair(tmp_path, [ringed], order), CASES / "pair.spice",
          rf"^no closed p\+ ring encloses 1 of the 2 NMOS channels \(1 closed p\+ ring found\), "
          rf"at \({where}, 0.000\) um$")


def test_both_devices_outside_every_ring_fail(tmp_path):
    drawing = two_nfets()
    ring(drawing, 10.0, 0.0, 11.0, 1.0, ["vss"])
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice",
          r"^no closed p\+ ring encloses all 2 NMOS channels \(1 closed p\+ ring found\), "
          r"the first at \(0.325, 0.000\) um$")


def test_nested_rings_are_each_reported(tmp_path):
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 1.2, 0.82, ["vss"])
    ring(drawing, -1.4, -1.4, 4.2, 1.82, ["vss"])
    assert str(check(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice", cell="pair", rings=2)) == (
        "p+ ring on vss at (-1.690, -1.690) um around 2 of 2 NMOS channels; "
        "p+ ring on vss at (-0.690, -0.690) um around 1 of 2 NMOS channels; no PMOS channels, so no n+ ring")


def test_inner_ring_on_another_net_inside_a_ring_on_vss_passes(tmp_path):
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 1.2, 0.82, ["out"])
    ring(drawing, -1.4, -1.4, 4.2, 1.82, ["vss"])
    assert str(check(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice", cell="pair")) == (
        "p+ ring on vss at (-1.690, -1.690) um around 2 of 2 NMOS channels; no PMOS channels, so no n+ ring")


def test_second_ring_on_another_net_fails_naming_it(tmp_path):
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 1.2, 0.82, ["vss"])
    ring(drawing, 2.6, -0.4, 4.2, 0.82, ["out"])
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice",
          r"^the p\+ ring at \(2.310, -0.690\) um is on out, not vss$")


def test_a_third_channel_fails_the_count(tmp_path):
    drawing = Drawing()
    for x in (0.0, 2.0, 4.0):
        nfet(drawing, x, 0.0)
    ring(drawing, -0.4, -0.4, 5.2, 0.82, ["vss"])
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice", r"has 3 NMOS channels against the schematic's 2$")


def groups(tmp_path, sizes):
    """Rows of nfets, one ring on vss around each row."""
    drawing = Drawing("quad")
    for row, size in enumerate(sizes):
        y = 3.0 * row
        for index in range(size):
            nfet(drawing, 2.0 * index, y)
        ring(drawing, -0.4, y - 0.4, 2.0 * size - 0.8, y + 0.82, ["vss"])
    return drawing.write(tmp_path / "quad.gds")


@pytest.mark.parametrize("rings", [0, True, "2"])
def test_garbled_number_of_rings_fails(tmp_path, rings):
    with pytest.raises(GuardRingError, match="whole number"):
        check(groups(tmp_path, [2, 2]), CASES / "quad.spice", cell="quad", rings=rings)


def test_two_rings_where_one_is_drawn_fail(tmp_path):
    with pytest.raises(GuardRingError, match="more than the 1"):
        check(groups(tmp_path, [2, 2]), CASES / "quad.spice", cell="quad")


def test_two_rings_around_two_groups_pass(tmp_path):
    result = check(groups(tmp_path, [2, 2]), CASES / "quad.spice", cell="quad", rings=2)
    assert str(result) == ("p+ ring on vss at (-0.690, -0.690) um around 2 of 4 NMOS channels; "
                           "p+ ring on vss at (-0.690, 2.310) um around 2 of 4 NMOS channels; "
                           "no PMOS channels, so no n+ ring")


@pytest.mark.parametrize("sizes, drawn", [([2, 1], 3), ([2, 3], 5)])
def test_groups_one_channel_off_the_hierarchical_count_fail(tmp_path, sizes, drawn):
    fails(groups(tmp_path, sizes), CASES / "quad.spice",
          rf"^quad.gds has {drawn} NMOS channels against the schematic's 4$", cell="quad")


def test_group_outside_every_ring_fails_naming_its_first_channel(tmp_path):
    drawing = Drawing("quad")
    for x in (0.0, 2.0, 8.0, 10.0):
        nfet(drawing, x, 0.0)
    ring(drawing, -0.4, -0.4, 3.2, 0.82, ["vss"])
    fails(drawing.write(tmp_path / "quad.gds"), CASES / "quad.spice",
          r"^no closed p\+ ring encloses 2 of the 4 NMOS channels \(1 closed p\+ ring found\), "
          r"the first at \(8.325, 0.000\) um$", cell="quad")


@pytest.mark.parametrize("labels, match", [
    (("out",), r"^the p\+ ring is on out, not vss$"),
    (("vss", "out"), r"^the p\+ ring on vss is also on out$"),
    ((), r"^the p\+ ring is not contacted to vss$"),
])
def test_ring_on_another_net_fails(tmp_path, labels, match):
    fails(pair(tmp_path, ["both"], labels=labels), CASES / "pair.spice", match)


def test_no_label_names_the_ground(tmp_path):
    fails(pair(tmp_path, ["both"], labels=()), CASES / "pair.spice", r"not contacted to gnd, and no label names gnd$",
          ground="gnd")


@pytest.mark.parametrize("missing", [None, "licon", "mcon", "via1", "via2", "via3"])
def test_ring_reaches_its_label_through_every_cut(tmp_path, missing):
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 4.2, 0.82, contacts=False)
    stack(drawing, 1.9, -0.545, missing)
    drawing.label("metal4", "vss", 1.9, -0.545)
    path = drawing.write(tmp_path / "pair.gds")
    if missing is None:
        assert str(check(path, CASES / "pair.spice", cell="pair")).startswith("p+ ring on vss around 2 of 2")
    else:
        fails(path, CASES / "pair.spice", r"^the p\+ ring is not contacted to vss$")


def test_via3_on_the_mim_plate_joins_the_plate_only(tmp_path):
    """A via3 on the MiM top plate lies over metal3 too, but must not join metal3 to metal4."""
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 4.2, 0.82, contacts=False)
    stack(drawing, 1.9, -0.545, missing="via3")
    drawing.box("metal3", 1.6, -0.845, 10.0, 3.0)
    drawing.box("mim", 6.0, 0.0, 9.0, 2.5)
    drawing.box("via3", 7.0, 1.0, 7.2, 1.2)
    drawing.box("metal4", 6.5, 0.5, 8.5, 2.0)
    drawing.label("metal3", "vss", 2.0, 2.0)
    drawing.label("metal4", "x", 8.0, 1.5)
    assert str(check(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice", cell="pair")).startswith(
        "p+ ring on vss")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_channels_without_implant_fail_naming_the_leftmost(tmp_path, order):
    drawing = Drawing()
    for index in order:
        nfet(drawing, 3.0 * index, 0.5 * index, implant=False)
    ring(drawing, -0.4, -0.4, 4.2, 1.32, ["vss"])
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice",
          r"^found 2 channels that are neither NMOS nor PMOS, the first at \(0.325, 0.000\) um$")


def test_pmos_outside_the_well_is_neither_kind(tmp_path):
    drawing = Drawing()
    nfet(drawing, 0.0, 0.0)
    nfet(drawing, 3.0, 0.0, implant=False)
    drawing.box("pimplant", 2.875, -0.125, 3.925, 0.545)
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "pair.spice", r"found 1 channel that is neither")


# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

def test_missing_empty_and_unreadable_netlists_fail(views, tmp_path):
    with pytest.raises(GuardRingError, match="no schematic netlist at"):
        check(views[0], tmp_path / "missing.spice")
    empty = tmp_path / "comparator.spice"
    empty.write_text("")
    with pytest.raises(GuardRingError, match="comparator.spice holds no .subckt comparator"):
        check(views[0], empty)
    empty.write_text("title\n.subckt comparator vss\n.ends\n")
    with pytest.raises(GuardRingError, match="holds no sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8"):
        check(views[0], empty)
    with pytest.raises(GuardRingError, match=r"cannot read line 8 of unreadable_fingers.spice \(nf=two m=1"):
        schematic_channels(CASES / "unreadable_fingers.spice", "pair", KIT)


def test_subcircuits_are_counted_through_the_hierarchy():
    assert schematic_channels(CASES / "hierarchy.spice", "top", KIT) == {"nfet": 13, "pfet": 8}
    assert schematic_channels(CASES / "hierarchy.spice", "stage", KIT) == {"nfet": 4, "pfet": 2}
    assert schematic_channels(CASES / "quad.spice", "quad", KIT) == {"nfet": 4, "pfet": 0}


def test_pixel_counts_its_own_devices_and_the_comparator(tmp_path):
    netlist = xschem.netlist(ROOT / "xschem/sky130/pixel_pwm.sch", tmp_path)
    assert schematic_channels(netlist, "pixel_pwm", KIT) == {"nfet": 9 + 7, "pfet": 9 + 4}


def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(GuardRingError, match=r"^cannot read line 9 of undefined_subcircuit.spice \(inverter is "
                                             r"neither a device of the kit nor a .subckt of the netlist\): "
                                             r"x1 g d vdd vss inverter$"):
        schematic_channels(CASES / "undefined_subcircuit.spice", "pair", KIT)
    drawing = two_nfets()
    ring(drawing, -0.4, -0.4, 4.2, 0.82, ["vss"])
    fails(drawing.write(tmp_path / "pair.gds"), CASES / "undefined_subcircuit.spice", "inverter is neither")


PAIR = "XM1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n"


@pytest.mark.parametrize("text, match", [
    (f".subckt pair d g vss\n{PAIR}X1 d g vss pair\n.ends\n",
     r"line 4 of .* instances pair inside itself, through pair > pair$"),
    (f".subckt pair d g vss\n{PAIR}X1 d g vss half\n.ends\n.subckt half d g vss\nX1 d g vss pair\n.ends\n",
     r"line 7 of .* instances pair inside itself, through pair > half > pair$"),
    (f".subckt pair d g vss\n{PAIR}.subckt half d g vss\n.ends\n.ends\n",
     r"line 4 of .* opens a .subckt inside .subckt pair$"),
    (f".subckt pair d g vss\n{PAIR}.ends\n.ends\n", r"line 5 of .* ends no .subckt$"),
    (f".subckt pair d g vss\n{PAIR}", r".subckt pair in .* has no .ends$"),
    (f".subckt pair d g vss\n{PAIR}.ends\n.subckt PAIR d g vss\n.ends\n",
     r"line 5 of .* defines .subckt PAIR a second time$"),
    (f".subckt pair d g vss\n{PAIR}X1 d g vss half m=0\n.ends\n.subckt half d g vss\n{PAIR}.ends\n",
     r"\(m=0 is not a whole count\)"),
    (f".subckt pair d g vss\n{PAIR}X1 d g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42\n.ends\n",
     r"\(sky130_fd_pr__nfet_01v8_lvt is a transistor that the kit does not list\)"),
])
def test_unreadable_hierarchies_fail(tmp_path, text, match):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(f"title\n{text}")
    with pytest.raises(GuardRingError, match=match):
        schematic_channels(netlist, "pair", KIT)


NFET = "sky130_fd_pr__nfet_01v8"
MODELS = {KIT.device("nfet"): "nfet", KIT.device("pfet"): "pfet"}
KNOWN = set(KIT.devices.values())


@pytest.mark.parametrize("words, counted", [
    (["XM1", "d", "g", "s", "b", NFET, "nf=2", "m=3"], ("nfet", None, 6)),
    (["XM1", "d", "g", "s", "b", "SKY130_FD_PR__PFET_01V8"], ("pfet", None, 1)),
    (["XC1", "x", "vin", "sky130_fd_pr__cap_mim_m3_1", "W=3", "L=3", "m=1"], (None, None, 0)),
    (["XD1", "vss", "pd", "sky130_fd_pr__diode_pw2nd_05v5", "area=100", "perim=40"], (None, None, 0)),
    (["x1", "a", "b", "Inverter"], (None, "inverter", 1)),
    (["x1", "a", "b", "inverter", "m=4", "w=2"], (None, "inverter", 4)),
    (["R1", "a", "b", "1k"], (None, None, 0)),
])
def test_element_lines_are_counted(words, counted):
    assert _element(words, MODELS, KNOWN, {"inverter"}, "sky130_fd_pr__") == counted


@pytest.mark.parametrize("words, match", [
    (["XU1", "a", "b", "inverter"], "neither a device of the kit nor a .subckt"),
    (["XD1", "vss", "pd", "sky130_fd_pr__diode_pw2nd_05v5"], "neither a device of the kit nor a .subckt"),
    (["XM1", NFET], "needs nodes"),
    (["XM1", "d", "g", "s", "b", NFET, "nf=0"], "not a whole count"),
    (["XM1", "d", "g", "s", "b", NFET, "m=1.5"], "not a whole count"),
    (["XM1", "d", "g", "s", "b", NFET, "nf", "=", "2"], "name=value"),
    (["MN1", "d", "g", "s", NFET], "four nodes"),
    (["MN1", "d", "g", "s", "b", "nmos"], "not a transistor of the kit"),
    (["#junk", "a", "b"], "not an element"),
])
def test_unreadable_element_lines_fail(words, match):
    """Without a library prefix, a primitive that the kit does not list is refused like a missing subcircuit."""
    with pytest.raises(ValueError, match=match):
        _element(words, MODELS, KNOWN)
