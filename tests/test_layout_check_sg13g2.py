# ----------------------------------------------------------------------
# test_layout_check_sg13g2.py      guard rings and supply ties on SG13G2
# ----------------------------------------------------------------------

import dataclasses
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from mespix import kits
from mespix.__main__ import main
from mespix.cell import Box, Cell, Device
from mespix.checks import continuity, guard_rings
from mespix.checks.continuity import ContinuityError, schematic_plates
from mespix.checks.guard_rings import Block, GuardRingError, _element, read_layout
from mespix.checks.layers import LayerError, Resolver, require
from mespix.kits import get_kit
from mespix.primitives import guard_ring
from mespix.writers import sg13g2

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sg13g2"
KIT = get_kit("sg13g2")
GDS = KIT.layers.gds
LABELS = {name: sources[0] for name, sources in KIT.layers.texts.items()}
MOS = {"w": 1.0, "l": 0.5, "nf": 2}
NMOS_PASSED = "p+ ring on vss around 2 of 2 NMOS channels; no PMOS channels, so no n+ ring"
PMOS_PASSED = "no NMOS channels, so no p+ ring; n+ ring on vdd around 2 of 2 PMOS channels"


# ----------------------------------------------------------------------
# Cells through the writer
# ----------------------------------------------------------------------

def ringed(name, kind, ring_kind=None, net="vss", label_on_ring=True, params=MOS):
    """One transistor at the origin, with a guard ring of RING_KIND on NET around it if given."""
    cell = Cell(name)
    cell.add_device(Device("M1", kind, 0.0, 0.0, dict(params), {}))
    if ring_kind is None:
        return cell, None
    outline = sg13g2.footprint(kind, params).box
    ring, geometry = guard_ring.ring(outline, ring_kind, net, kit="sg13g2", name=f"{name}_ring")
    cell.place(ring)
    half = KIT.wire("metal1").width / 2
    if label_on_ring:
        x, y = KIT.snap(geometry.outer.center[0]), KIT.snap(geometry.outer.y0 + geometry.width / 2)
    else:
        x, y = KIT.snap(geometry.outer.x1 + 3.0), KIT.snap(geometry.outer.y0)
    cell.add_label(net, "metal1", Box(x - half, y - half, x + half, y + half))
    return cell, geometry


def written(cell, folder):
    return sg13g2.write(cell, folder)["gds"]


def edited(path, edit):
    """The flattened GDS at PATH after EDIT(layout, top), written beside it."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    edit(layout, top)
    out = path.with_name(f"edited_{path.name}")
    layout.write(str(out))
    return out


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))


def replace(layout, top, name, shapes):
    layer = layout.layer(*GDS[name])
    top.shapes(layer).clear()
    top.shapes(layer).insert(shapes)


@pytest.fixture(scope="module")
def nmos_ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmos_ring")
    cell, geometry = ringed("nmos_ring", "nfet", "ptap", "vss")
    return written(cell, folder), CASES / "nmos_ring.spice", geometry


# ----------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------

def test_nmos_inside_its_ring_passes_both_checks(nmos_ring, capsys):
    gds, netlist, _ = nmos_ring
    assert main(["rings", str(gds), str(netlist), "--kit", "sg13g2", "--cell", "nmos_ring"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"mespix: nmos_ring on sg13g2: {NMOS_PASSED}",
        "mespix: nmos_ring on sg13g2: 1 p+ ring on vss, each through metal alone"]


def test_nmos_without_its_ring_fails(tmp_path):
    cell, _ = ringed("nmos_ring", "nfet")
    cell.add_label("vss", "metal1", Box(6.0, 0.0, 6.16, 0.16))
    with pytest.raises(GuardRingError, match=r"^no closed p\+ ring encloses all 2 NMOS channels "
                                             r"\(0 closed p\+ rings found\), the first at \("):
        guard_rings.check(written(cell, tmp_path), CASES / "nmos_ring.spice", "sg13g2", "nmos_ring")


def test_pmos_in_nwell_inside_its_ring_passes_both_checks(tmp_path):
    cell, _ = ringed("pmos_ring", "pfet", "ntap", "vdd")
    gds = written(cell, tmp_path)
    assert str(guard_rings.check(gds, CASES / "pmos_ring.spice", "sg13g2", "pmos_ring")) == PMOS_PASSED
    assert str(continuity.check(gds, CASES / "pmos_ring.spice", "sg13g2", "pmos_ring")) == (
        "1 n+ ring on vdd, each through metal alone")


@pytest.mark.parametrize("fingers, drawn", [(1, 2), (3, 2)])
def test_finger_count_one_off_the_schematic_fails(nmos_ring, tmp_path, fingers, drawn):
    netlist = tmp_path / "nmos_ring.spice"
    netlist.write_text((CASES / "nmos_ring.spice").read_text().replace("ng=2", f"ng={fingers}"))
    with pytest.raises(GuardRingError, match=rf"^nmos_ring.gds has {drawn} NMOS channels against the schematic's "
                                             rf"{fingers}$"):
        guard_rings.check(nmos_ring[0], netlist, "sg13g2", "nmos_ring")


@pytest.mark.parametrize("through", [True, False])
def test_gap_of_one_activ_width_opens_the_ring(nmos_ring, through):
    """A cut of Act.a width through the west side fails; the same cut one grid step short passes."""
    gds, netlist, geometry = nmos_ring

    def cut(layout, top):
        step = round(KIT.grid / layout.dbu)
        gap = round(KIT.rules["tap_width"] / layout.dbu)
        outer, inner = (round(value / layout.dbu) for value in (geometry.outer.x0, geometry.inner.x0))
        middle = round(geometry.outer.center[1] / layout.dbu)
        start = outer - 10 if through else outer + step
        box = db.Region(db.Box(start, middle - gap // 2, inner + 10, middle + gap - gap // 2))
        replace(layout, top, "activ", region(layout, top, "activ") - box)

    path = edited(gds, cut)
    if through:
        with pytest.raises(GuardRingError, match=r"encloses all 2 NMOS channels \(0 closed p\+ rings found\)"):
            guard_rings.check(path, netlist, "sg13g2", "nmos_ring")
    else:
        assert str(guard_rings.check(path, netlist, "sg13g2", "nmos_ring")) == NMOS_PASSED


def test_ring_without_psd_is_no_p_ring(nmos_ring):
    def strip(layout, top):
        replace(layout, top, "psd", db.Region())

    with pytest.raises(GuardRingError, match=r"\(0 closed p\+ rings found\)"):
        guard_rings.check(edited(nmos_ring[0], strip), nmos_ring[1], "sg13g2", "nmos_ring")


def test_ring_cut_from_its_label_fails_both_checks(tmp_path, capsys):
    cell, geometry = ringed("nmos_ring", "nfet", "ptap", "vss", label_on_ring=False)
    gds = written(cell, tmp_path)
    assert main(["rings", str(gds), str(CASES / "nmos_ring.spice"), "--kit", "sg13g2", "--cell", "nmos_ring"]) == 1
    errors = capsys.readouterr().err.splitlines()
    corner = f"({geometry.outer.x0:.3f}, {geometry.outer.y0:.3f}) um"
    assert errors[0] == "mespix: error: the p+ ring is not contacted to vss"
    assert re.fullmatch(rf"mespix: error: the p\+ ring at {re.escape(corner)} must reach vss through metal, but its "
                        r"metal1 piece at \([-0-9.]+, [-0-9.]+\) um reaches no label", errors[1]), errors[1]


# ----------------------------------------------------------------------
# Device diffusion is no tap
# ----------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shapes):
        self.cell.shapes(self.layout.layer(*GDS[layer])).insert(shapes)

    def box(self, layer, x0, y0, x1, y1):
        self.add(layer, db.DBox(x0, y0, x1, y1))

    def band(self, layer, outer, width):
        inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
        self.add(layer, (db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*inner).to_itype(0.001))))

    def contacted(self, x, y, net):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layout.layer(*LABELS["metal1"])).insert(db.DText(net, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def mos(drawing, x, y, p_type):
    drawing.box("activ", x, y, x + 1.2, y + 1.0)
    drawing.box("gatpoly", x + 0.35, y - 0.2, x + 0.85, y + 1.2)
    if p_type:
        drawing.box("psd", x - 0.1, y - 0.1, x + 1.3, y + 1.1)


BAND = (-2.0, -2.0, 3.2, 3.0)
STUB = (0.3, 2.7, 0.8, 3.3)       # GatPoly over the band's north side, short of its inner edge
CHANNEL = (0.3, 2.7, 0.8, 3.0)


def decoy(tmp_path, p_type):
    """A device inside a closed band of the other type's diffusion, made a transistor by a GatPoly stub.

    The stub's channel takes the band's type by a patch of NWell or a hole in it, so both
    channel counts match the schematic.
    """
    drawing = Drawing("decoy")
    mos(drawing, 0.0, 0.0, p_type=not p_type)
    drawing.band("activ", BAND, 0.5)
    drawing.box("gatpoly", *STUB)
    drawing.contacted(-1.75, -1.75, "vss" if p_type else "vdd")
    if p_type:
        drawing.band("psd", (-2.05, -2.05, 3.25, 3.05), 0.6)
        drawing.box("nwell", *CHANNEL)
    else:
        well = db.Region(db.DBox(-2.5, -2.5, 3.7, 3.5).to_itype(0.001))
        drawing.add("nwell", well - db.Region(db.DBox(*CHANNEL).to_itype(0.001)))

        # a real p+ ring around everything, for the stub's NMOS channel
        drawing.band("activ", (-4.0, -4.0, 5.2, 5.0), 0.5)
        drawing.band("psd", (-4.05, -4.05, 5.25, 5.05), 0.6)
        drawing.contacted(-3.75, -3.75, "vss")
    return drawing.write(tmp_path / "decoy.gds")


def naive(monkeypatch):
    """SG13G2 as kit 'naive', which takes every Activ piece for a tap."""
    derived = {**KIT.layers.derived, "tap": "activ"}
    monkeypatch.setitem(kits.KITS, "naive", dataclasses.replace(
        KIT, name="naive", layers=dataclasses.replace(KIT.layers, derived=derived)))


def test_pmos_diffusion_is_no_p_ring(tmp_path, monkeypatch):
    gds = decoy(tmp_path, p_type=True)
    with pytest.raises(GuardRingError, match=r"^no closed p\+ ring encloses the only NMOS channel "
                                             r"\(0 closed p\+ rings found\), at \(0.350, 0.000\) um$"):
        guard_rings.check(gds, CASES / "decoy.spice", "sg13g2", "decoy")

    # the same band passes for a p+ ring where every Activ piece is a tap
    naive(monkeypatch)
    with pytest.raises(GuardRingError, match=r"^no closed n\+ ring encloses the only PMOS channel"):
        guard_rings.check(gds, CASES / "decoy.spice", "naive", "decoy")


def test_nmos_diffusion_is_no_n_ring(tmp_path, monkeypatch):
    gds = decoy(tmp_path, p_type=False)
    with pytest.raises(GuardRingError, match=r"^no closed n\+ ring encloses the only PMOS channel "
                                             r"\(0 closed n\+ rings found\), at \(0.350, 0.000\) um$"):
        guard_rings.check(gds, CASES / "decoy.spice", "sg13g2", "decoy")
    naive(monkeypatch)
    assert str(guard_rings.check(gds, CASES / "decoy.spice", "naive", "decoy")) == (
        "p+ ring on vss around 1 of 1 NMOS channels; n+ ring on vdd around 1 of 1 PMOS channels")


@pytest.mark.parametrize("crossed", [True, False])
def test_taps_are_activ_pieces_that_no_gatpoly_crosses(tmp_path, crossed):
    """pSD Activ outside NWell and plain Activ inside it are taps only where no gate crosses them."""
    drawing = Drawing("taps")
    drawing.box("activ", 0.0, 0.0, 1.2, 1.0)
    drawing.box("psd", -0.1, -0.1, 1.3, 1.1)
    drawing.box("activ", 5.0, 0.0, 6.2, 1.0)
    drawing.box("nwell", 4.0, -1.0, 7.2, 2.0)
    if crossed:
        drawing.box("gatpoly", 0.35, -0.2, 0.85, 1.2)
        drawing.box("gatpoly", 5.35, -0.2, 5.85, 1.2)
    path = drawing.write(tmp_path / "taps.gds")
    block = Block(read_layout(path, "taps"), "taps", KIT)
    assert [block.taps[kind].count() for kind in ("nfet", "pfet")] == ([0, 0] if crossed else [1, 1])

    # Each crossed piece is a transistor on the wrong side of the well, so neither kind.
    assert not any(block.channels.values()) and len(block.stray) == (2 if crossed else 0)


# ----------------------------------------------------------------------
# MiM plates
# ----------------------------------------------------------------------

PLATE = 5.0
PLATE_CELL = {"w": PLATE, "l": PLATE}


def mim(name, strap_gap=None, top_via=None, dummy=False):
    """C1 at the origin, hold on TopMetal1, and a Metal5 strap to vss from the bottom plate's east edge.

    STRAP_GAP moves the strap's west end from that edge (negative overlaps it); TOP_VIA
    puts a TopVia1 on the MIM ('on') or on the Metal5 margin beside it ('off').
    """
    cell = Cell(name)
    cell.add_device(Device("C1", "mim", 0.0, 0.0, dict(PLATE_CELL), {}))
    footprint = sg13g2.footprint("mim", PLATE_CELL)
    bottom = next(shape.box for shape in footprint.pins["bottom"] if shape.layer == "metal5")
    top = footprint.pin("top").box
    plate = sg13g2.mim_plate(PLATE_CELL)
    if strap_gap is not None:
        x0, x1 = KIT.snap(bottom.x1 + strap_gap), KIT.snap(bottom.x1 + 3.0)
        cell.add_shape("metal5", Box(x0, 0.2, x1, 0.6), "vss")
        cell.add_label("vss", "metal5", Box(x1 - 0.4, 0.2, x1, 0.6))
    if not dummy:
        cell.add_label("hold", "topmetal1", Box(top.x0 + 1.0, top.y0 + 1.0, top.x0 + 2.0, top.y0 + 2.0))
    if top_via == "on":
        x, y = plate.center
        cell.add_contact("metal5", "topmetal1", Box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
    elif top_via == "off":
        x, y = KIT.snap((bottom.x0 + plate.x0) / 2), plate.center[1]
        cell.add_shape("topmetal1", Box(KIT.snap(x - 0.5), KIT.snap(y - 0.5), top.x0 + 0.5, KIT.snap(y + 0.5)))
        cell.add_contact("metal5", "topmetal1", Box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
    return cell


def ties(cell, folder, netlist):
    return continuity.check(written(cell, folder), CASES / netlist, "sg13g2", cell.name)


@pytest.mark.parametrize("step, passes", [(-KIT.grid, True), (0.0, True), (KIT.grid, False)])
def test_bottom_plate_strapped_to_vss_passes_and_one_grid_step_off_fails(tmp_path, step, passes):
    cell = mim("mim_tie", strap_gap=step)
    if passes:
        assert str(ties(cell, tmp_path, "mim_tie.spice")) == "1 MiM bottom plate on vss, each through metal alone"
    else:
        with pytest.raises(ContinuityError, match=r"^the MiM bottom plate at \(0.600, 0.600\) um must reach vss "
                                                  r"through metal, but its metal5 (to topmetal1 )?piece at "
                                                  r"\(0.000, 0.000\) um reaches no label$"):
            ties(cell, tmp_path, "mim_tie.spice")


def test_topvia1_on_the_mim_joins_the_top_plate_only(tmp_path):
    assert str(ties(mim("mim_tie", strap_gap=0.0, top_via="on"), tmp_path, "mim_tie.spice")) == (
        "1 MiM bottom plate on vss, each through metal alone")


def test_topvia1_beside_the_mim_joins_both_plates(tmp_path):
    with pytest.raises(ContinuityError, match=r"^the dummy MiM at \(0.600, 0.600\) um must reach vss or vdd through "
                                              r"metal, but its metal5 to topmetal1 piece at .* reaches hold and vss; "
                                              r"the schematic ties 1 MiM of 5 x 5 um to vss by the bottom plate, but "
                                              r"no MiM of that size is drawn$"):
        ties(mim("mim_tie", strap_gap=0.0, top_via="off"), tmp_path, "mim_tie.spice")


def test_dummy_joined_through_vmim_and_topvia1_passes(tmp_path):
    assert str(ties(mim("mim_dummy", strap_gap=0.0, top_via="off", dummy=True), tmp_path, "mim_dummy.spice")) == (
        "1 dummy MiM on vss, each through metal alone")


def test_schematic_dummies_are_not_supply_plates():
    assert schematic_plates(CASES / "mim_dummy.spice", "mim_dummy", KIT, ("vss", "vdd")) == Counter()
    assert schematic_plates(CASES / "mim_tie.spice", "mim_tie", KIT, ("vss", "vdd")) == Counter(
        {("vss", 5.0, 5.0): 1})


# ----------------------------------------------------------------------
# Cells without transistors
# ----------------------------------------------------------------------

def test_cell_without_transistors_is_refused_unless_declared(tmp_path, capsys):
    gds = written(mim("mim_tie", strap_gap=0.0), tmp_path)
    netlist = CASES / "mim_tie.spice"
    with pytest.raises(GuardRingError, match="the .subckt mim_tie in mim_tie.spice holds no sg13_lv_nmos or "
                                             "sg13_lv_pmos"):
        guard_rings.check(gds, netlist, "sg13g2", "mim_tie")
    assert main(["rings", str(gds), str(netlist), "--kit", "sg13g2", "--cell", "mim_tie", "--no-transistors"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "mespix: mim_tie on sg13g2: no NMOS channels, so no p+ ring; no PMOS channels, so no n+ ring",
        "mespix: mim_tie on sg13g2: 1 MiM bottom plate on vss, each through metal alone"]


def test_declared_without_transistors_fails_where_one_is_drawn_or_listed(nmos_ring, tmp_path):
    gds, netlist, _ = nmos_ring
    with pytest.raises(GuardRingError, match=r"^nmos_ring is checked as a cell without transistors, but "
                                             r"nmos_ring.spice gives it 2 NMOS channels$"):
        guard_rings.check(gds, netlist, "sg13g2", "nmos_ring", transistors=False)
    empty = tmp_path / "nmos_ring.spice"
    empty.write_text("title\n.subckt nmos_ring d g s vss\n.ends\n")
    with pytest.raises(GuardRingError, match=r"^nmos_ring.gds has 2 NMOS channels against the schematic's 0$"):
        guard_rings.check(gds, empty, "sg13g2", "nmos_ring", transistors=False)


def test_nothing_to_trace_fails(tmp_path):
    cell = Cell("mim_tie")
    cell.add_label("vss", "metal1", Box(0.0, 0.0, 0.16, 0.16))
    netlist = tmp_path / "mim_tie.spice"
    netlist.write_text("title\n.subckt mim_tie hold vss\n.ends\n")
    with pytest.raises(ContinuityError, match=r"^mim_tie.gds holds no tap, ring or MiM plate that the check can "
                                              r"trace to vss or vdd$"):
        continuity.check(written(cell, tmp_path), netlist, "sg13g2", "mim_tie")


# ----------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------

def thin(monkeypatch, **changes):
    """SG13G2 as kit 'thin', its layer table changed."""
    layers = dataclasses.replace(KIT.layers, **changes)
    monkeypatch.setitem(kits.KITS, "thin", dataclasses.replace(KIT, name="thin", layers=layers))


DERIVED = KIT.layers.derived


@pytest.mark.parametrize("change, message", [
    ({"derived": {name: recipe for name, recipe in DERIVED.items() if name != "tap"}},
     "kit thin has no GDS layer for tap"),
    ({"derived": {name: recipe for name, recipe in DERIVED.items() if name != "nimplant"}},
     "kit thin has no GDS layer for nimplant"),
    ({"gds": {name: value for name, value in GDS.items() if name != "psd"}}, "kit thin has no GDS layer for psd"),
    ({"gds": {name: value for name, value in GDS.items() if name not in ("vmim", "gatpoly")}},
     "kit thin has no GDS layer for gatpoly, vmim"),
    ({"derived": {**DERIVED, "tap": ("activ", "xor", "gatpoly")}},
     "kit thin derives tap from ('activ', 'xor', 'gatpoly'), which is neither a layer name nor (layer, operation, "
     "layer) with an operation of and, or, not, overlapping, not_overlapping"),
    ({"derived": {**DERIVED, "pimplant": "nimplant", "nimplant": ("activ", "not", "pimplant")}},
     "kit thin derives nimplant from itself, through nimplant > pimplant > nimplant"),
    ({"derived": {**DERIVED, "activ": "gatpoly"}}, "kit thin both draws activ and derives it"),
    ({"plates": {"topvia1": ("mim",)}},
     "kit thin gives the plate of topvia1 as ('mim',), which is neither a plate layer nor (plate layer, the "
     "plate's own cut)"),
])
def test_kit_without_what_the_checks_read_fails(nmos_ring, monkeypatch, change, message):
    thin(monkeypatch, **change)
    gds, netlist, _ = nmos_ring
    for check in (guard_rings.check, continuity.check):
        with pytest.raises(GuardRingError) as error:
            check(gds, netlist, "thin", "nmos_ring")
        assert str(error.value) == message


def test_unplated_kit_is_refused_by_the_tie_check_only(nmos_ring, monkeypatch):
    thin(monkeypatch, plates={})
    gds, netlist, _ = nmos_ring
    assert str(guard_rings.check(gds, netlist, "thin", "nmos_ring")) == NMOS_PASSED
    with pytest.raises(ContinuityError, match="^kit thin names no capacitor plate layer"):
        continuity.check(gds, netlist, "thin", "nmos_ring")


def test_unknown_kit_fails(nmos_ring, capsys):
    gds, netlist, _ = nmos_ring
    for check in (guard_rings.check, continuity.check):
        with pytest.raises(GuardRingError, match="^unknown kit 'nokit'"):
            check(gds, netlist, "nokit", "nmos_ring")
    assert main(["rings", str(gds), str(netlist), "--kit", "nokit", "--cell", "nmos_ring"]) == 1
    assert capsys.readouterr().err.splitlines()[0].startswith("mespix: error: unknown kit 'nokit'")


def test_resolver_reads_each_drawn_layer_once():
    read = []
    region = Resolver(KIT, lambda name: read.append(name) or db.Region())
    for name in ("tap", "diff", "nimplant", "pimplant", "poly", "tap"):
        region(name)
    assert sorted(read) == ["activ", "gatpoly", "psd"]
    with pytest.raises(LayerError, match="no GDS layer for ptap"):
        require(KIT, ["ptap"])


# ----------------------------------------------------------------------
# Schematic fingers
# ----------------------------------------------------------------------

MODELS = {KIT.device("nfet"): "nfet", KIT.device("pfet"): "pfet"}
KNOWN = set(KIT.devices.values())


@pytest.mark.parametrize("words, counted", [
    (["XM1", "d", "g", "s", "b", "sg13_lv_nmos", "w=2u", "l=1u", "ng=2", "m=3"], ("nfet", None, 6)),
    (["XM1", "d", "g", "s", "b", "sg13_lv_pmos", "w=2u", "l=1u"], ("pfet", None, 1)),
    (["XC1", "top", "bottom", "cap_cmim", "w=5u", "l=5u"], (None, None, 0)),
    (["XD1", "vss", "pd", "dantenna", "w=9u", "l=9u"], (None, None, 0)),
])
def test_sg13g2_element_lines_are_counted(words, counted):
    assert _element(words, MODELS, KNOWN) == counted


@pytest.mark.parametrize("words, match", [
    (["XM1", "d", "g", "s", "b", "sg13_lv_nmos", "ng=0"], r"ng=0 m=1 is not a whole count"),
    (["XM1", "d", "g", "s", "b", "sg13_lv_nmos", "ng=2", "nf=2"], "nf and ng both give the fingers"),
    (["XM1", "d", "g", "s", "b", "sg13_hv_svaricap", "ng=1"], "neither a device of the kit nor a .subckt"),
])
def test_unreadable_sg13g2_element_lines_fail(words, match):
    with pytest.raises(ValueError, match=match):
        _element(words, MODELS, KNOWN)


# ----------------------------------------------------------------------
# Thick-oxide channels
# ----------------------------------------------------------------------

THICK_MODELS = {model: kind for kind in ("nfet", "pfet") for model in KIT.transistors(kind)}


@pytest.mark.parametrize("words, counted", [
    (["XM1", "d", "g", "s", "b", "sg13_hv_nmos", "w=2u", "l=0.45u", "ng=2", "m=2"], ("nfet", None, 4)),
    (["XM1", "d", "g", "s", "b", "sg13_hv_pmos", "w=1u", "l=0.4u"], ("pfet", None, 1)),
])
def test_thick_oxide_lines_are_counted_with_their_polarity(words, counted):
    assert _element(words, THICK_MODELS, KNOWN) == counted


@pytest.mark.parametrize("cell, kind, ring_kind, net, passed", [
    ("thick_nmos_ring", "nfet_thick", "ptap", "vss", NMOS_PASSED),
    ("thick_pmos_ring", "pfet_thick", "ntap", "vdd", PMOS_PASSED),
])
def test_thick_oxide_channels_count_against_the_schematic(tmp_path, cell, kind, ring_kind, net, passed):
    drawn, _ = ringed(cell, kind, ring_kind, net)
    gds = written(drawn, tmp_path)
    netlist = CASES / "thick_ring.spice"
    assert guard_rings.schematic_channels(netlist, cell, KIT) == {"nfet": 2 * (kind == "nfet_thick"),
                                                                  "pfet": 2 * (kind == "pfet_thick")}
    assert str(guard_rings.check(gds, netlist, "sg13g2", cell)) == passed
    assert str(continuity.check(gds, netlist, "sg13g2", cell)).startswith(f"1 {ring_kind[0]}+ ring on {net}")


def test_thick_channel_one_off_the_schematic_fails(tmp_path):
    drawn, _ = ringed("thick_nmos_ring", "nfet_thick", "ptap", "vss")
    netlist = tmp_path / "thick_ring.spice"
    netlist.write_text((CASES / "thick_ring.spice").read_text().replace("ng=2", "ng=3"))
    with pytest.raises(GuardRingError, match="has 2 NMOS channels against the schematic's 3"):
        guard_rings.check(written(drawn, tmp_path), netlist, "sg13g2", "thick_nmos_ring")
