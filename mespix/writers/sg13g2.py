# ----------------------------------------------------------------------
# sg13g2.py                        SG13G2 writer through klayout.db PCells
# ----------------------------------------------------------------------
"""Places the kit's SG13_dev PCells and draws wires, contacts and labels into a GDS."""

from __future__ import annotations

import copy
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from mespix.cell import Box, Cell, Footprint, Shape
from mespix.kits import SG13G2

KIT        = SG13G2
LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU        = 0.001


class WriterError(ValueError):
    pass


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

PSD_OVER_PTAP    = 0.03     # pSD.c1
DIODE_OVER_ACTIV = 0.02     # recognition layer beyond the Activ, as the dantenna PCell draws it

# GDS layers of each kit-neutral layer, with their growth in um
LAYERS = {
    "metal1":    (("metal1", 0.0),),
    "metal2":    (("metal2", 0.0),),
    "metal3":    (("metal3", 0.0),),
    "metal4":    (("metal4", 0.0),),
    "metal5":    (("metal5", 0.0),),
    "topmetal1": (("topmetal1", 0.0),),
    "poly":      (("gatpoly", 0.0),),
    "ptap":      (("activ", 0.0), ("psd", PSD_OVER_PTAP)),
    "ntap":      (("activ", 0.0), ("nwell", KIT.rules["nwell_over_ntap"])),
    "ndiode":    (("activ", 0.0), ("diode", DIODE_OVER_ACTIV)),
    "nwell":     (("nwell", 0.0),),
}

CUTS = {
    ("poly", "metal1"):      "cont",
    ("ptap", "metal1"):      "cont",
    ("ntap", "metal1"):      "cont",
    ("ndiode", "metal1"):    "cont",
    ("metal1", "metal2"):    "via1",
    ("metal2", "metal3"):    "via2",
    ("metal3", "metal4"):    "via3",
    ("metal4", "metal5"):    "via4",
    ("metal5", "topmetal1"): "topvia1",
}


def _nm(value: float) -> int:
    return int(round(value / DBU))


def _steps(value: float) -> int:
    return int(round(value / KIT.grid))


def _dbox(box: Box, grow: float = 0.0) -> db.Box:
    return db.Box(_nm(box.x0 - grow), _nm(box.y0 - grow), _nm(box.x1 + grow), _nm(box.y1 + grow))


def _box(box: db.Box) -> Box:
    return Box(round(box.left * DBU, 6), round(box.bottom * DBU, 6), round(box.right * DBU, 6), round(box.top * DBU, 6))


def _index(layout: db.Layout, name: str) -> int:
    return layout.layer(*KIT.layers.gds[name])


def _paint(layout: db.Layout, cell: db.Cell, layer: str, box: Box) -> None:
    try:
        parts = LAYERS[layer]
    except KeyError:
        raise WriterError(f"the SG13G2 writer has no layer {layer}") from None
    for name, grow in parts:
        cell.shapes(_index(layout, name)).insert(_dbox(box, grow))


# ----------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------

LENGTH_DEFAULT = re.compile(r"[0-9]*\.?[0-9]+[un]")
LENGTH_VALUE   = re.compile(r"[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?[unp]")


def library() -> db.Library:
    """The kit's PCell library, registered on first use from the kit under PDK_ROOT."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WriterError("PDK_ROOT is not set; the SG13G2 writer needs the kit's PCell library")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    folders = [python, python / "pycell4klayout-api" / "source" / "python"]
    if not all(folder.is_dir() for folder in folders):
        raise WriterError(f"no SG13G2 PCell library under {python}")
    for folder in reversed(folders):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The library writes each preprocessed PCell module to NAME_pre.py in the
    # temporary folder and deletes it after loading, so two writers importing at
    # once delete each other's files. Each import gets a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="mespix-pycells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise WriterError(f"importing sg13g2_pycell_lib registered no library {LIBRARY}")
    return found


def length(value: float) -> str:
    """A length in um as a PCell parameter string, on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"a length must be a number of um, not {value!r}")
    text = f"{_steps(value) * KIT.grid:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def pcell(layout: db.Layout, name: str, params: dict) -> db.Cell:
    """A static copy of PCell NAME of the kit's library in LAYOUT.

    The library draws its default device for an unknown PCell or parameter name and
    reads a bare number as metres, so each is refused here before the PCell is asked.
    """
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise WriterError(f"library {LIBRARY} has no PCell {name!r}")
    declared = {parameter.name: parameter for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - set(declared))
    if unknown:
        raise WriterError(f"PCell {name} has no parameter {', '.join(unknown)}; it takes {', '.join(declared)}")
    for key, value in params.items():
        default = declared[key].default
        if isinstance(default, str) and LENGTH_DEFAULT.fullmatch(default):
            if not (isinstance(value, str) and LENGTH_VALUE.fullmatch(value)):
                raise WriterError(f"PCell {name} parameter {key} is a length and needs its unit, as in '1.2u', "
                                  f"not {value!r}")

    proxy = layout.create_cell(name, LIBRARY, params)
    if proxy is None:
        raise WriterError(f"library {LIBRARY} drew nothing for PCell {name}")
    static = layout.convert_cell_to_static(proxy.cell_index())
    layout.delete_cell(proxy.cell_index())
    return layout.cell(static)


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    region = db.Region(cell.begin_shapes_rec(_index(layout, name)))
    region.merge()
    return region


def _boxes(region: db.Region) -> list[Box]:
    return sorted((_box(polygon.bbox()) for polygon in region.each()), key=lambda box: (box.x0, box.y0))


# ----------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------

def cuts(box: Box, lower: str, upper: str) -> list[Box]:
    """The cuts of a contact from LOWER to UPPER, as many as fill BOX at the kit's size and spacing."""
    via = KIT.via(lower, upper)
    size = _steps(via.size)
    width, height = _steps(box.width), _steps(box.height)
    if width < size or height < size:
        raise WriterError(f"contact {lower} to {upper} at {box} is smaller than one {via.size} um cut")

    def fit(span, spacing):
        return (span + spacing) // (size + spacing)

    spacing = _steps(via.spacing)
    columns, rows = fit(width, spacing), fit(height, spacing)
    if via.array_above and columns > via.array_above and rows > via.array_above:
        spacing = _steps(via.array_spacing)
        columns, rows = fit(width, spacing), fit(height, spacing)

    def starts(origin, span, count):
        first = _steps(origin) + (span - count * size - (count - 1) * spacing) // 2
        return [first + index * (size + spacing) for index in range(count)]

    grid = KIT.grid
    return [Box(round(x * grid, 6), round(y * grid, 6), round((x + size) * grid, 6), round((y + size) * grid, 6))
            for y in starts(box.y0, height, rows) for x in starts(box.x0, width, columns)]


def _contact(layout: db.Layout, cell: db.Cell, lower: str, upper: str, box: Box) -> None:
    try:
        cut = CUTS[lower, upper]
    except KeyError:
        raise WriterError(f"the SG13G2 writer has no contact from {lower} to {upper}") from None
    via = KIT.via(lower, upper)
    _paint(layout, cell, lower, box.grown(via.lower_margin))
    _paint(layout, cell, upper, box.grown(via.upper_margin))
    shapes = cell.shapes(_index(layout, cut))
    for piece in cuts(box, lower, upper):
        shapes.insert(_dbox(piece))


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

GATE_PAD      = 0.30     # square GatPoly and Metal1 pad over one Cont (Cnt.a, Cnt.d and M1.d)
GATE_PAD_GAP  = 0.18     # pad to the body's Metal1 (M1.b)
FINGER_GRID   = 0.01     # a finger under 0.3 um off this grid gets no contacts from the PCell
FULL_FINGER   = 0.30
MOS_FIXED     = {"guard": 0, "m": 1}
MOS_PCELLS    = {"nfet": "nmos", "pfet": "pmos", "nfet_thick": "nmosHV", "pfet_thick": "pmosHV"}
OXIDE_MARGIN  = max(KIT.rules["thick_oxide_to_diff"], KIT.rules["thick_oxide_to_gate"]) - KIT.rules["diff_spacing"]
MIM_FIXED     = {"nx": 1, "ny": 1}
MIM_SIDE      = 1.14     # MIM.a
MIM_AREA      = 5625.0   # MIM.g
MIM_TO_TOP    = KIT.rules["mim_to_top_metal"]
DIODE_CONTACT = {"inset": 0.1, "pitch": 1.0}


def _number(kind: str, params: dict, key: str) -> float:
    try:
        value = params[key]
    except KeyError:
        raise WriterError(f"{kind} needs parameter {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"{kind} {key} must be a number of um, not {value!r}")
    if abs(_steps(value) * KIT.grid - value) > 1e-9:
        raise WriterError(f"{kind} {key} {value} um is off the {KIT.grid} um grid")
    return float(value)


def _check_keys(kind: str, params: dict, known: tuple, fixed: dict) -> None:
    unknown = sorted(set(params) - set(known) - set(fixed))
    if unknown:
        raise WriterError(f"{kind} has no parameter {', '.join(unknown)}")
    for key, value in fixed.items():
        if key in params and params[key] != value:
            raise WriterError(f"the SG13G2 writer draws {kind} with {key} {value} only, not {params[key]!r}")


def _name(*parts) -> str:
    return "_".join(str(part) for part in parts).replace(".", "p")


def _mos(layout: db.Layout, kind: str, params: dict) -> tuple[db.Cell, dict]:
    """A transistor with a gate pad above and below each finger; w is one finger's width, as on SKY130."""
    _check_keys(kind, params, ("w", "l", "nf"), MOS_FIXED)
    width, gate = _number(kind, params, "w"), _number(kind, params, "l")
    fingers = params.get("nf", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise WriterError(f"{kind} nf must be a whole number of fingers, not {fingers!r}")
    if width < KIT.rules[f"min_width_{kind}"] - 1e-9:
        raise WriterError(f"{kind} width {width} um is under the kit's minimum {KIT.rules[f'min_width_{kind}']} um")
    if gate < KIT.rules[f"min_length_{kind}"] - 1e-9:
        raise WriterError(f"{kind} length {gate} um is under the kit's minimum {KIT.rules[f'min_length_{kind}']} um")
    if width < FULL_FINGER - 1e-9 and abs(round(width / FINGER_GRID) * FINGER_GRID - width) > 1e-9:
        raise WriterError(f"{kind} finger width {width} um is under {FULL_FINGER} um and off the {FINGER_GRID} um grid, "
                          "where the PCell draws no contacts")

    name = _name(KIT.device(kind), "w", width, "l", gate, "nf", fingers)
    cell = pcell(layout, MOS_PCELLS[kind], {"w": length(width * fingers), "l": length(gate), "ng": fingers})
    cell.name = name

    # body and fingers as the PCell drew them
    columns = _boxes(_region(layout, cell, "metal1"))
    gates = _boxes(_region(layout, cell, "gatpoly"))
    body = _region(layout, cell, "metal1") + _region(layout, cell, "activ")
    body_box = _box(body.bbox())
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise WriterError(f"the {kind} PCell drew {len(columns)} source and drain columns and {len(gates)} "
                          f"fingers for nf {fingers}")

    # gate pads above and below every finger
    contact = KIT.via("poly", "metal1")
    tops, bottoms = [], []
    for finger in gates:
        side = max(0, math.ceil(round((GATE_PAD - finger.width) / 2 / KIT.grid, 6))) * KIT.grid
        x0, x1 = round(finger.x0 - side, 6), round(finger.x1 + side, 6)
        top = Box(x0, round(body_box.y1 + GATE_PAD_GAP, 6), x1, round(body_box.y1 + GATE_PAD_GAP + GATE_PAD, 6))
        bottom = Box(x0, round(body_box.y0 - GATE_PAD_GAP - GATE_PAD, 6), x1, round(body_box.y0 - GATE_PAD_GAP, 6))
        for pad in (top, bottom):
            _paint(layout, cell, "poly", pad)
            _paint(layout, cell, "metal1", pad)
            for piece in cuts(pad.grown(-contact.lower_margin), "poly", "metal1"):
                cell.shapes(_index(layout, "cont")).insert(_dbox(piece))
        if finger.y1 < top.y0:
            _paint(layout, cell, "poly", Box(finger.x0, finger.y1, finger.x1, top.y0))
        if finger.y0 > bottom.y1:
            _paint(layout, cell, "poly", Box(finger.x0, bottom.y1, finger.x1, finger.y0))
        tops.append(Shape("metal1", top))
        bottoms.append(Shape("metal1", bottom))

    # The PCell names its leftmost column S; the footprint calls it d, as on SKY130, and
    # LVS takes the two as interchangeable.
    pins = {"d": [Shape("metal1", box) for box in columns[0::2]],
            "s": [Shape("metal1", box) for box in columns[1::2]],
            "g": tops + bottoms}
    if KIT.polarity(kind) == "pfet":
        well = _box(cell.bbox())
        _paint(layout, cell, "nwell", well)
        pins["nwell"] = [Shape("nwell", well)]
    return cell, pins


def _mim(layout: db.Layout, kind: str, params: dict) -> tuple[db.Cell, dict]:
    _check_keys(kind, params, ("w", "l"), MIM_FIXED)
    width, side = _number(kind, params, "w"), _number(kind, params, "l")
    if min(width, side) < MIM_SIDE - 1e-9:
        raise WriterError(f"mim sides {width} um by {side} um are under the kit's {MIM_SIDE} um")
    if width * side > MIM_AREA + 1e-9:
        raise WriterError(f"mim of {width} um by {side} um is over the kit's {MIM_AREA} um2 for one device")
    cell = pcell(layout, "cmim", {"w": length(width), "l": length(side)})
    cell.name = _name(KIT.device(kind), "w", width, "l", side)
    lower, upper = KIT.mim_plates
    dielectric = _box(_region(layout, cell, "mim").bbox())
    (plate,), (top,) = (_boxes(_region(layout, cell, name)) for name in KIT.mim_plates)

    # The strip beside the MIM brings the bottom plate up to the top-plate layer, as the
    # SKY130 generator's does, so that an array can tie a dummy's plates together there.
    metal, rise = KIT.wire(upper), KIT.via(lower, upper)
    span = max(metal.width, rise.size + 2 * rise.upper_margin)
    x0 = KIT.snap(max(dielectric.x1 + MIM_TO_TOP, top.x1 + metal.spacing))
    y0 = KIT.snap(dielectric.center[1] - span / 2)
    strip = Box(x0, y0, round(x0 + span, 6), round(y0 + span, 6))
    plate = Box(plate.x0, plate.y0, max(plate.x1, strip.x1), plate.y1)
    _paint(layout, cell, lower, plate)
    _paint(layout, cell, upper, strip)
    for piece in cuts(strip.grown(-rise.upper_margin), lower, upper):
        cell.shapes(_index(layout, CUTS[lower, upper])).insert(_dbox(piece))
    return cell, {"bottom": [Shape(lower, plate), Shape(upper, strip)], "top": [Shape(upper, top)]}


def _photodiode(layout: db.Layout, kind: str, params: dict) -> tuple[db.Cell, dict]:
    """N diffusion under the diode recognition layer, contacted by one row along its south edge."""
    _check_keys(kind, params, ("w", "l"), {})
    width, side = _number(kind, params, "w"), _number(kind, params, "l")
    contact = KIT.via("ndiode", "metal1")
    inset = DIODE_CONTACT["inset"]
    least = 2 * inset + contact.size
    if min(width, side) < least - 1e-9:
        raise WriterError(f"photodiode sides {width} um by {side} um are under the {least} um of one contact")

    cell = layout.create_cell(_name(KIT.device(kind), "w", width, "l", side))
    diode = Box(0.0, 0.0, width, side)
    _paint(layout, cell, "ndiode", diode)

    # one row of cuts at the contact pitch
    pitch = DIODE_CONTACT["pitch"]
    count = math.floor((width - least) / pitch + 1e-9) + 1
    first = math.floor(round((width - (count - 1) * pitch - contact.size) / 2 / KIT.grid, 6)) * KIT.grid
    row = []
    for index in range(count):
        x0 = round(first + index * pitch, 6)
        row.append(Box(x0, inset, round(x0 + contact.size, 6), round(inset + contact.size, 6)))
    for piece in row:
        cell.shapes(_index(layout, "cont")).insert(_dbox(piece))
    strip = Box(row[0].x0, row[0].y0, row[-1].x1, row[-1].y1).grown(contact.upper_margin)
    strip = Box(*(round(value, 6) for value in (strip.x0, strip.y0, strip.x1, strip.y1)))
    _paint(layout, cell, "metal1", strip)
    return cell, {"n": [Shape("metal1", strip)]}


DEVICES = {
    "nfet":       _mos,
    "pfet":       _mos,
    "nfet_thick": _mos,
    "pfet_thick": _mos,
    "mim":        _mim,
    "photodiode": _photodiode,
}


def _device(layout: db.Layout, kind: str, params: dict) -> tuple[db.Cell, dict]:
    try:
        draw = DEVICES[kind]
    except KeyError:
        raise WriterError(f"kit {KIT.name} has no PCell for device kind {kind!r}") from None
    return draw(layout, kind, dict(params))


def _outline(layout: db.Layout, cell: db.Cell) -> db.Box:
    """A device's extent, reaching OXIDE_MARGIN past any thick gate oxide.

    Thin-oxide diffusion and gates placed at the diffusion spacing from the outline then
    keep TGO.b and TGO.d, as the rows and rings place them.
    """
    box = cell.bbox()
    oxide = _region(layout, cell, "thickgateox")
    if not oxide.is_empty():
        box += oxide.sized(_nm(OXIDE_MARGIN)).bbox()
    return box


def _layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


# ----------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------

_FOOTPRINTS: dict = {}


def _key(kind: str, params: dict):
    try:
        return kind, tuple(sorted(params.items()))
    except TypeError:
        raise WriterError(f"{kind} parameters {params!r} are not plain values") from None


def footprint(kind: str, params: dict) -> Footprint:
    """Outline and terminal pins of a device as write() draws it, lower-left corner at (0, 0).

    Each device is drawn once in a scratch layout and its shapes are read back.
    """
    key = _key(kind, params)
    if key not in _FOOTPRINTS:
        layout = _layout()
        cell, pins = _device(layout, kind, params)
        outline = _box(_outline(layout, cell))
        dx, dy = -outline.x0, -outline.y0

        def moved(box):
            return Box(*(round(value, 6) for value in (box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)))

        _FOOTPRINTS[key] = Footprint(moved(outline), {terminal: [Shape(shape.layer, moved(shape.box)) for shape in shapes]
                                                      for terminal, shapes in pins.items()})
    return copy.deepcopy(_FOOTPRINTS[key])


def mim_plate(params: dict) -> Box:
    """The MIM dielectric of one cmim unit, relative to its lower-left corner."""
    layout = _layout()
    cell, _ = _device(layout, "mim", params)
    corner = cell.bbox()
    plate = _region(layout, cell, "mim").bbox().moved(-corner.left, -corner.bottom)
    return _box(plate)


# ----------------------------------------------------------------------
# Wells and thick oxide
# ----------------------------------------------------------------------

def _join(layout: db.Layout, cell: db.Cell, layer: str, spacing: float, keep_off: db.Region, clearance: float,
          width: float) -> None:
    """Fill every gap of LAYER narrower than SPACING, CLEARANCE away from KEEP_OFF, with no sliver under WIDTH."""
    shapes = _region(layout, cell, layer)
    if shapes.is_empty():
        return
    reach = _nm(spacing / 2)
    fill = shapes.sized(reach).sized(-reach) - shapes
    fill -= keep_off.sized(_nm(clearance))
    joined = (shapes + fill).merged()
    half = _nm(width / 2)
    fill -= joined - joined.sized(-half).sized(half)
    cell.shapes(_index(layout, layer)).insert(fill.merged())


def join_wells(layout: db.Layout, cell: db.Cell) -> None:
    """Close every gap between n-wells narrower than the different-net well space.

    The pmos PCell draws its own NWell and an ntap brings another, and two wells closer
    than NW.b1 must be one: the gap is filled wherever the fill keeps its distance from
    diffusion outside the wells.
    """
    outside = _region(layout, cell, "activ") - _region(layout, cell, "nwell")
    _join(layout, cell, "nwell", KIT.rules["nwell_spacing"], outside, KIT.rules["nwell_to_ndiff"],
          KIT.rules["nwell_width"])


def join_oxide(layout: db.Layout, cell: db.Cell) -> None:
    """Merge thick gate oxides closer than TGO.e, keeping the fill off thin-oxide devices."""
    thin = _region(layout, cell, "activ") - _region(layout, cell, "thickgateox")
    clearance = max(KIT.rules["thick_oxide_to_diff"], KIT.rules["thick_oxide_to_gate"])
    _join(layout, cell, "thickgateox", KIT.rules["thick_oxide_spacing"], thin, clearance,
          KIT.rules["thick_oxide_width"])


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def draw(cell: Cell) -> db.Layout:
    """The cell in a new layout, its devices as static subcells."""
    layout = _layout()
    top = layout.create_cell(cell.name)

    # devices
    placed = {}
    for device in cell.devices:
        key = _key(device.kind, device.params)
        if key not in placed:
            child, _ = _device(layout, device.kind, device.params)
            if child.name == cell.name:
                raise WriterError(f"cell {cell.name} has the name of one of its devices")
            placed[key] = child
        child = placed[key]
        corner = _outline(layout, child)
        top.insert(db.CellInstArray(child.cell_index(),
                                    db.Trans(_nm(device.x) - corner.left, _nm(device.y) - corner.bottom)))

    # shapes and contacts
    for shape in cell.shapes:
        _paint(layout, top, shape.layer, shape.box)
    for contact in cell.contacts:
        _contact(layout, top, contact.lower, contact.upper, contact.box)

    # labels and pins
    for label in cell.labels:
        try:
            text_layer, pin_layer = KIT.layers.texts[label.layer]
        except KeyError:
            raise WriterError(f"label {label.net} is on {label.layer}, which the SG13G2 writer does not label") from None
        _paint(layout, top, label.layer, label.box)
        x, y = label.box.center
        top.shapes(layout.layer(*text_layer)).insert(db.Text(label.net, db.Trans(_nm(x), _nm(y))))
        if label.port is not None:
            top.shapes(layout.layer(*pin_layer)).insert(_dbox(label.box))

    join_wells(layout, top)
    join_oxide(layout, top)
    return layout


def write(cell: Cell, folder: Path) -> dict:
    """Write FOLDER/NAME.gds; returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    layout = draw(cell)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path = folder / f"{cell.name}.gds"
    layout.write(str(path), options)
    return {"gds": path}
