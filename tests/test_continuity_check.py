# ----------------------------------------------------------------------
# test_continuity_check.py         supply ties through metal and their failures
# ----------------------------------------------------------------------

import dataclasses
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from mespix import kits, xschem
from mespix.__main__ import main
from mespix.blocks import comparator, pixel_pwm
from mespix.checks.continuity import ContinuityError, check, schematic_plates
from mespix.checks.guard_rings import GuardRingError
from mespix.kits import get_kit
from mespix.writers import sky130

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/continuity"
KIT = get_kit("sky130")
GDS = KIT.layers.gds
LABELS = {name: sources[0] for name, sources in KIT.layers.texts.items()}
PASSED = "1 p+ tap on vss, 1 n+ tap on vdd and 1 MiM bottom plate on vss, each through metal alone"


# ----------------------------------------------------------------------
# Synthetic layouts
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, name="tie"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*GDS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, conductor, net, x, y, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*LABELS[conductor])).insert(db.DText(net, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact(drawing, x, y, licon=True):
    """Tap contact, li, mcon and metal1 pads centred on (x, y)."""
    for layer, half in (("licon", 0.085), ("li", 0.15), ("mcon", 0.085), ("metal1", 0.15)):
        if licon or layer != "licon":
            drawing.box(layer, x - half, y - half, x + half, y + half)


def rails(drawing, labels=("vss", "vdd")):
    """vss along the bottom and vdd along the top, on metal1."""
    drawing.box("metal1", 0.0, 0.0, 20.0, 0.5)
    drawing.box("metal1", 0.0, 10.0, 20.0, 10.5)
    for net, y in (("vss", 0.25), ("vdd", 10.25)):
        if net in labels:
            drawing.label("metal1", net, 0.25, y)


def tie(drawing, kind="p+", x=2.0, y=2.0, rail=0.25, strap=True, licon=True):
    """A 0.5 um square tap of KIND at (x, y), contacted and strapped on metal1 to the rail at y RAIL."""
    drawing.box("tap", x, y, x + 0.5, y + 0.5)
    drawing.box("pimplant" if kind == "p+" else "nimplant", x - 0.125, y - 0.125, x + 0.625, y + 0.625)
    if kind == "n+":
        drawing.box("nwell", x - 1.0, y - 1.0, x + 1.5, y + 1.5)
    contact(drawing, x + 0.25, y + 0.25, licon)
    if strap:
        drawing.box("metal1", x + 0.1, min(y + 0.25, rail), x + 0.4, max(y + 0.25, rail))


def band(drawing, layer, x0, y0, x1, y1, width):
    drawing.box(layer, x0 - width, y0 - width, x1 + width, y0)
    drawing.box(layer, x0 - width, y1, x1 + width, y1 + width)
    drawing.box(layer, x0 - width, y0, x0, y1)
    drawing.box(layer, x1, y0, x1 + width, y1)


def ring(drawing, kind, x0, y0, x1, y1, rail=None):
    """A tap ring of KIND whose inner edge is the given box, contacted once and strapped to RAIL if given."""
    band(drawing, "tap", x0, y0, x1, y1, 0.3)
    band(drawing, "pimplant" if kind == "p+" else "nimplant", x0 + 0.125, y0 + 0.125, x1 - 0.125, y1 - 0.125, 0.55)
    x, y = (x0 + x1) / 2, (y0 - 0.15 if kind == "p+" else y1 + 0.15)
    contact(drawing, x, y)
    if rail is not None:
        drawing.box("metal1", x - 0.15, min(y, rail), x + 0.15, max(y, rail))


def hold(drawing, x=8.0, width=4.0, length=4.0, joined=True):
    """C1 with its capm of WIDTH x LENGTH over metal3 at x, hold on metal4, the bottom plate down to the vss rail."""
    drawing.box("metal3", x, 1.0, x + width + 1.0, 3.0 + length)
    drawing.box("mim", x + 0.5, 2.5, x + 0.5 + width, 2.5 + length)
    middle = (x + 0.5 + width / 2, 2.5 + length / 2)
    drawing.box("via3", middle[0] - 0.1, middle[1] - 0.1, middle[0] + 0.1, middle[1] + 0.1)
    drawing.box("metal4", x + 1.0, 3.0, x + width, 2.0 + length)
    drawing.label("metal4", "hold", *middle)
    if joined:
        down(drawing, x + 2.5)


def down(drawing, x):
    """via2 from metal3 at y 1.5 over metal2 to via1 on the vss rail."""
    drawing.box("via2", x - 0.1, 1.4, x + 0.1, 1.6)
    drawing.box("metal2", x - 0.15, 0.1, x + 0.15, 1.7)
    drawing.box("via1", x - 0.1, 0.15, x + 0.1, 0.35)


def dummy(drawing, x=14.0, joined=True):
    """A 3 um MiM with its top plate on metal4 joined to its bottom plate through a via3 beside the capm."""
    drawing.box("metal3", x, 1.0, x + 4.0, 6.0)
    drawing.box("mim", x + 0.5, 2.5, x + 3.5, 5.5)
    drawing.box("via3", x + 1.9, 3.9, x + 2.1, 4.1)
    drawing.box("via3", x + 0.2, 5.6, x + 0.4, 5.8)
    drawing.box("metal4", x, 2.8, x + 4.0, 6.0)
    if joined:
        down(drawing, x + 2.0)


def base(labels=("vss", "vdd"), p_tap=None, n_tap=None, plate=None):
    """Rails, a p+ tap on vss, an n+ tap on vdd and C1 on vss; each part changed by its options or left out by False."""
    drawing = Drawing()
    rails(drawing, labels)
    if p_tap is not False:
        tie(drawing, **(p_tap or {}))
    if n_tap is not False:
        tie(drawing, **{"kind": "n+", "y": 7.0, "rail": 10.25, **(n_tap or {})})
    if plate is not False:
        hold(drawing, **(plate or {}))
    return drawing


def run(drawing, tmp_path, netlist="tie.spice", **options):
    return check(drawing.write(tmp_path / "tie.gds"), CASES / netlist, cell="tie", **options)


def fails(drawing, tmp_path, message, **options):
    with pytest.raises(ContinuityError) as error:
        run(drawing, tmp_path, **options)
    assert str(error.value) == message


NO_LABEL = "must reach vss through metal, but its li to metal1 piece at (2.100, 2.100) um reaches no label"


# ----------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------

def test_taps_and_plate_on_their_supplies_pass(tmp_path):
    assert str(run(base(), tmp_path)) == PASSED


def test_tap_cut_from_its_label_fails(tmp_path):
    fails(base(p_tap={"strap": False}), tmp_path, f"the p+ tap at (2.000, 2.000) um {NO_LABEL}")


def test_tap_without_contact_fails(tmp_path):
    fails(base(p_tap={"licon": False}), tmp_path,
          "the p+ tap at (2.000, 2.000) um must reach vss through metal, but it has no contact")


@pytest.mark.parametrize("step, passes", [(-KIT.grid, True), (0.0, True), (KIT.grid, False)])
def test_strap_overlapped_by_one_grid_step_passes_and_opened_by_one_fails(tmp_path, step, passes):
    drawing = base(p_tap={"strap": False})
    drawing.box("metal1", 2.1, 0.25, 2.4, 1.0)
    drawing.box("metal1", 2.1, 1.0 + step, 2.4, 2.25)
    if passes:
        assert str(run(drawing, tmp_path)) == PASSED
    else:
        fails(drawing, tmp_path, "the p+ tap at (2.000, 2.000) um must reach vss through metal, but its li to metal1 "
                                 "piece at (2.100, 1.005) um reaches no label")


@pytest.mark.parametrize("kind, rail, where, net", [("p+", 0.25, "(15.200, 1.700)", "vss"),
                                                    ("n+", 10.25, "(15.200, 6.700)", "vdd")])
@pytest.mark.parametrize("strapped", [True, False])
def test_ring_beside_a_tied_tap_needs_its_own_metal(tmp_path, kind, rail, where, net, strapped):
    """The ring shares the substrate or the well with a tied tap, which is no tie through metal."""
    drawing = base()
    if kind == "p+":
        ring(drawing, kind, 15.5, 2.0, 17.5, 4.0, rail if strapped else None)
    else:
        drawing.box("nwell", 1.0, 6.0, 19.0, 9.6)
        ring(drawing, kind, 15.5, 7.0, 17.5, 8.5, rail if strapped else None)
    if strapped:
        assert str(run(drawing, tmp_path)).startswith("1 p+ ring on vss, 1 p+ tap on vss" if kind == "p+" else
                                                      "1 p+ tap on vss, 1 n+ ring on vdd, 1 n+ tap on vdd")
    else:
        piece = "(16.350, 1.700)" if kind == "p+" else "(16.350, 8.500)"
        fails(drawing, tmp_path, f"the {kind} ring at {where} um must reach {net} through metal, but its li to metal1 "
                                 f"piece at {piece} um reaches no label")


def test_n_tap_on_vss_fails_as_the_wrong_supply(tmp_path):
    fails(base(n_tap={"x": 5.0, "rail": 0.25}), tmp_path,
          "the n+ tap at (5.000, 7.000) um must reach vdd through metal, but its li to metal3 piece at "
          "(0.000, 0.000) um reaches vss")


def test_p_tap_on_vdd_fails_as_the_wrong_supply(tmp_path):
    fails(base(p_tap={"rail": 10.25}, n_tap={"x": 5.0}), tmp_path,
          "the p+ tap at (2.000, 2.000) um must reach vss through metal, but its li to metal1 piece at "
          "(0.000, 2.100) um reaches vdd")


def test_tap_on_two_labels_fails(tmp_path):
    drawing = base()
    drawing.label("metal1", "a", 19.0, 0.25)
    fails(drawing, tmp_path, "the p+ tap at (2.000, 2.000) um and the MiM bottom plate at (8.500, 2.500) um must "
                             "reach vss through metal, but their li to metal3 piece at (0.000, 0.000) um reaches a "
                             "and vss")


@pytest.mark.parametrize("order", [(2.0, 5.0), (5.0, 2.0)])
def test_cut_pieces_are_named_left_to_right_in_either_order(tmp_path, order):
    drawing = base(p_tap=False)
    for x in order:
        tie(drawing, x=x, strap=False)
    fails(drawing, tmp_path, f"the p+ tap at (2.000, 2.000) um {NO_LABEL}; the p+ tap at (5.000, 2.000) um must reach "
                             "vss through metal, but its li to metal1 piece at (5.100, 2.100) um reaches no label")


@pytest.mark.parametrize("order", [(2.0, 5.0, 8.0, 11.0, 14.0), (14.0, 11.0, 8.0, 5.0, 2.0)])
def test_taps_of_one_cut_piece_are_named_left_to_right(tmp_path, order):
    drawing = base(p_tap=False, plate=False)
    for x in order:
        tie(drawing, x=x, strap=False)
    drawing.box("metal1", 2.1, 2.1, 14.4, 2.4)
    fails(drawing, tmp_path, "the p+ tap at (2.000, 2.000) um, the p+ tap at (5.000, 2.000) um, the p+ tap at "
                             "(8.000, 2.000) um and 2 more must reach vss through metal, but their li to metal1 piece "
                             "at (2.100, 2.100) um reaches no label; the schematic ties 1 MiM of 4 x 4 um to vss by "
                             "the bottom plate, but no MiM of that size is drawn")


def test_no_tap_of_a_kind_with_channels_fails(tmp_path):
    fails(base(p_tap=False), tmp_path, "no p+ tap is drawn for the 1 NMOS channel")


# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

def test_missing_label_fails_and_says_so(tmp_path):
    fails(base(labels=("vdd",)), tmp_path, "the p+ tap at (2.000, 2.000) um and the MiM bottom plate at (8.500, "
                                           "2.500) um must reach vss through metal, but their li to metal3 piece at "
                                           "(0.000, 0.000) um reaches no label, and no label names vss")


@pytest.mark.parametrize("place", ["off the rail", "in a subcell"])
def test_label_off_metal_or_in_a_subcell_does_not_count(tmp_path, place):
    drawing = base(labels=("vdd",))
    if place == "off the rail":
        drawing.label("metal1", "vss", 0.25, 0.75)
    else:
        below = drawing.layout.create_cell("below")
        drawing.box("metal1", 0.0, 0.0, 0.5, 0.5, cell=below)
        drawing.label("metal1", "vss", 0.25, 0.25, cell=below)
        drawing.cell.insert(db.CellInstArray(below.cell_index(), db.Trans()))
    with pytest.raises(ContinuityError, match=r"reaches no label, and no label names vss$"):
        run(drawing, tmp_path)


def test_other_ground_name_is_asked_of_the_labels(tmp_path):
    with pytest.raises(ContinuityError, match=r"^the p\+ tap at \(2.000, 2.000\) um must reach gnd through metal"):
        run(base(), tmp_path, ground="gnd")


# ----------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------

def test_plate_cut_from_vss_fails(tmp_path):
    fails(base(plate={"joined": False}), tmp_path,
          "the MiM bottom plate at (8.500, 2.500) um must reach vss through metal, but its metal3 piece at "
          "(8.000, 1.000) um reaches no label")


def test_plate_on_another_net_fails(tmp_path):
    drawing = base(plate={"joined": False})
    drawing.label("metal3", "a", 8.2, 1.2)
    fails(drawing, tmp_path, "the schematic ties 1 MiM of 4 x 4 um to vss by the bottom plate, but 0 of the 1 drawn "
                             "reach vss, and the bottom plate at (8.500, 2.500) um reaches a instead")


@pytest.mark.parametrize("order", [((8.0, "a"), (14.0, "b")), ((14.0, "b"), (8.0, "a"))])
def test_plate_on_another_net_is_named_leftmost_first_in_either_order(tmp_path, order):
    drawing = base(plate=False)
    for x, net in order:
        hold(drawing, x=x, joined=False)
        drawing.label("metal3", net, x + 0.2, 1.2)
    fails(drawing, tmp_path, "the schematic ties 1 MiM of 4 x 4 um to vss by the bottom plate, but 0 of the 2 drawn "
                             "reach vss, and the bottom plate at (8.500, 2.500) um reaches a instead")


@pytest.mark.parametrize("length, passes", [(4.0, True), (4.0 + KIT.grid, False)])
def test_plate_one_grid_step_off_the_schematic_size_is_not_c1(tmp_path, length, passes):
    drawing = base(plate={"length": length})
    if passes:
        assert str(run(drawing, tmp_path)) == PASSED
    else:
        fails(drawing, tmp_path, "the schematic ties 1 MiM of 4 x 4 um to vss by the bottom plate, but no MiM of "
                                 "that size is drawn")


def test_plate_without_metal_under_it_fails(tmp_path):
    drawing = base()
    drawing.box("mim", 15.0, 2.0, 17.0, 4.0)
    fails(drawing, tmp_path, "the mim plate at (15.000, 2.000) um has no metal3 under it")


@pytest.mark.parametrize("joined", [True, False])
def test_dummy_must_reach_a_supply(tmp_path, joined):
    drawing = base()
    dummy(drawing, joined=joined)
    if joined:
        assert str(run(drawing, tmp_path)) == ("1 p+ tap on vss, 1 n+ tap on vdd, 1 dummy MiM on vss and 1 MiM "
                                               "bottom plate on vss, each through metal alone")
    else:
        fails(drawing, tmp_path, "the dummy MiM at (14.500, 2.500) um must reach vss or vdd through metal, but its "
                                 "metal3 to metal4 piece at (14.000, 1.000) um reaches no label")


def test_supply_plates_are_counted_through_the_hierarchy():
    assert schematic_plates(CASES / "plates.spice", "top", KIT, ("vss", "vdd")) == Counter(
        {("vss", 4.0, 4.0): 1, ("vss", 2.0, 3.0): 6, ("vdd", 5.0, 5.0): 3})


# ----------------------------------------------------------------------
# Kit and inputs
# ----------------------------------------------------------------------

def thin(monkeypatch, **changes):
    """The SKY130 kit as kit 'thin', with its layer table or devices changed."""
    monkeypatch.setitem(kits.KITS, "thin", dataclasses.replace(KIT, name="thin", **changes))


@pytest.mark.parametrize("change, message", [
    ({"layers": None}, "kit thin has no GDS layer table"),
    ({"layers": dataclasses.replace(KIT.layers, gds={name: value for name, value in GDS.items() if name != "licon"})},
     "kit thin has no GDS layer for licon"),
    ({"layers": dataclasses.replace(KIT.layers, plates={})},
     "kit thin names no capacitor plate layer, so its supply plates cannot be traced"),
    ({"layers": dataclasses.replace(KIT.layers, texts={})}, "kit thin names no label layers"),
    ({"layers": dataclasses.replace(KIT.layers, stack=KIT.layers.stack[:-1])},
     "kit thin lists no stack of conductors and cuts from the tap upwards"),
    ({"devices": {name: model for name, model in KIT.devices.items() if name != "mim"}},
     "kit thin has no device kind mim"),
])
def test_kit_without_what_the_ties_need_fails(tmp_path, monkeypatch, change, message):
    thin(monkeypatch, **change)
    with pytest.raises(ContinuityError) as error:
        run(base(), tmp_path, kit_name="thin")
    assert str(error.value) == message


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(ContinuityError, match="unknown kit 'nokit'"):
        run(base(), tmp_path, kit_name="nokit")


def test_garbled_and_missing_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("tie layout written as text, not as GDS\n")
    with pytest.raises(GuardRingError, match="garbled.gds is not a GDS file"):
        check(garbled, CASES / "tie.spice", cell="tie")
    whole = base().write(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(GuardRingError, match="cannot read cut.gds"):
        check(tmp_path / "cut.gds", CASES / "tie.spice", cell="tie")
    with pytest.raises(GuardRingError, match="no layout at"):
        check(tmp_path / "missing.gds", CASES / "tie.spice", cell="tie")
    other = Drawing("other")
    with pytest.raises(GuardRingError, match="other.gds has no top cell tie; its top cells are other"):
        check(other.write(tmp_path / "other.gds"), CASES / "tie.spice", cell="tie")


@pytest.mark.parametrize("netlist, message", [
    ("unreadable_width.spice", "cannot read W=four on line 9 of unreadable_width.spice"),
    ("three_nodes.spice", "line 9 of three_nodes.spice gives a MiM 3 nodes, not 2"),
    ("missing.spice", "no schematic netlist at"),
])
def test_unreadable_netlists_fail(tmp_path, netlist, message):
    with pytest.raises(GuardRingError, match=message):
        run(base(), tmp_path, netlist=netlist)


# ----------------------------------------------------------------------
# The comparator and the pixel
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    views = {}
    for name, module in (("comparator", comparator), ("pixel_pwm", pixel_pwm)):
        gds = sky130.write(module.build("sky130"), folder)["gds"]
        views[name] = gds, xschem.netlist(ROOT / f"xschem/sky130/{name}.sch", folder)
    return views


def test_comparator_and_pixel_pass(blocks):
    assert str(check(*blocks["comparator"])) == ("1 p+ ring on vss, 1 n+ ring on vdd and 16 dummy MiMs on vss, "
                                                 "each through metal alone")
    assert str(check(*blocks["pixel_pwm"], cell="pixel_pwm")) == (
        "3 p+ rings on vss, 2 n+ rings on vdd, 16 dummy MiMs on vss and 1 MiM bottom plate on vss, "
        "each through metal alone")


def riser_cut(blocks, tmp_path):
    """The pixel's GDS with its vss riser on metal2 opened halfway between the two bands' vss tracks."""
    cell = pixel_pwm.build("sky130")
    riser = max((shape.box for shape in cell.shapes if shape.layer == "metal2" and shape.net == "vss"),
                key=lambda box: box.height)
    x = riser.center[0]
    landings = sorted(contact.box.center[1] for contact in cell.contacts
                      if contact.net == "vss" and (contact.lower, contact.upper) == ("metal1", "metal2")
                      and abs(contact.box.center[0] - x) < 1e-6)
    middle = (landings[0] + landings[-1]) / 2
    layout = db.Layout()
    layout.read(str(blocks["pixel_pwm"][0]))
    top = layout.cell("pixel_pwm")
    layer = layout.layer(*GDS["metal2"])
    top.flatten(True)
    gap = db.DBox(x - 0.3, middle - 0.2, x + 0.3, middle + 0.2).to_itype(layout.dbu)
    kept = db.Region(top.shapes(layer)) - db.Region(gap)
    top.shapes(layer).clear()
    top.shapes(layer).insert(kept)
    path = tmp_path / "pixel_pwm.gds"
    layout.write(str(path))
    return path, blocks["pixel_pwm"][1]


def test_pixel_with_its_vss_riser_cut_fails(blocks, tmp_path):
    with pytest.raises(ContinuityError, match=r"^the p\+ ring at .* and the MiM bottom plate at .* must reach vss "
                                              r"through metal, but their li to metal4 piece at .* reaches no label$"):
        check(*riser_cut(blocks, tmp_path), cell="pixel_pwm")


def test_command_runs_both_checks_and_fails_on_either(blocks, tmp_path, capsys):
    gds, netlist = blocks["pixel_pwm"]
    assert main(["rings", str(gds), str(netlist), "--kit", "sky130", "--cell", "pixel_pwm", "--rings", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].endswith("1 MiM bottom plate on vss, each through metal alone")

    gds, netlist = riser_cut(blocks, tmp_path)
    assert main(["rings", str(gds), str(netlist), "--kit", "sky130", "--cell", "pixel_pwm", "--rings", "2"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors[0].startswith("mespix: error: the p+ ring at ") and errors[0].endswith("is not contacted to vss")
    assert errors[1].startswith("mespix: error: the p+ ring at ") and errors[1].endswith("reaches no label")
