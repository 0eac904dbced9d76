# ----------------------------------------------------------------------
# sky130.py                        SKY130 writer through batch Magic
# ----------------------------------------------------------------------
"""Renders a cell as a Magic Tcl script and runs it to write .mag and GDS."""

from __future__ import annotations

import math
from pathlib import Path

import jinja2

from mespix import magic
from mespix.cell import Box, Cell, Footprint, Shape
from mespix.kits import SKY130

KIT = SKY130

LAYERS = {
    "poly":   "poly",
    "li":     "locali",
    "metal1": "metal1",
    "metal2": "metal2",
    "metal3": "metal3",
    "metal4": "metal4",
    "metal5": "metal5",
    "ptap":   "psubdiff",
    "ntap":   "nsubdiff",
    "ndiode": "ndiode",
    "nwell":  "nwell",
}

CONTACTS = {
    ("poly", "li"):       "polycont",
    ("ptap", "li"):       "psubdiffcont",
    ("ntap", "li"):       "nsubdiffcont",
    ("ndiode", "li"):     "ndiodec",
    ("li", "metal1"):     "viali",
    ("metal1", "metal2"): "via1",
    ("metal2", "metal3"): "via2",
    ("metal3", "metal4"): "via3",
    ("metal4", "metal5"): "via4",
}


def _number(value: float) -> str:
    return f"{KIT.snap(value):.3f}"


def _box(box) -> dict:
    return {"x0": _number(box.x0), "y0": _number(box.y0), "x1": _number(box.x1), "y1": _number(box.y1)}


def _layer(name: str) -> str:
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"the SKY130 writer has no layer {name}") from None


def render(cell: Cell) -> str:
    """The Magic Tcl script that draws the cell."""
    devices = [{"name": device.name, "model": KIT.device(device.kind), "x": _number(device.x), "y": _number(device.y),
                "params": list(device.params.items())} for device in cell.devices]
    shapes = [{"layer": _layer(shape.layer), **_box(shape.box)} for shape in cell.shapes]
    contacts = []
    for contact in cell.contacts:
        via = KIT.via(contact.lower, contact.upper)
        shapes.append({"layer": _layer(contact.lower), **_box(contact.box.grown(via.lower_margin))})
        shapes.append({"layer": _layer(contact.upper), **_box(contact.box.grown(via.upper_margin))})
        contacts.append({"layer": CONTACTS[contact.lower, contact.upper], **_box(contact.box)})
    labels = [{"net": label.net, "layer": _layer(label.layer), "port": label.port, "direction": label.direction,
               "use": label.use, **_box(label.box)} for label in cell.labels]

    environment = jinja2.Environment(loader=jinja2.PackageLoader("mespix", "templates"), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template("sky130_cell.tcl.j2")
    return template.render(cell=cell, devices=devices, shapes=shapes, contacts=contacts, labels=labels)


def write(cell: Cell, folder: Path) -> dict:
    """Write FOLDER/NAME.tcl and run it; returns the paths of the script, .mag, GDS and LEF."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell.name}.tcl"
    script.write_text(render(cell))
    paths = {"script": script, "mag": folder / f"{cell.name}.mag", "gds": folder / f"{cell.name}.gds",
             "lef": folder / f"{cell.name}.lef"}
    magic.run_script(script, folder, [paths["mag"], paths["gds"], paths["lef"]])
    lef = paths["lef"]
    lef.write_text(f"# {lef.name} written by Magic's lef write from the layout of mespix.writers.sky130; "
                   "generated, not edited by hand\n" + lef.read_text())
    return paths


# ----------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------

# Values that sky130_fd_pr__cap_mim_m3_1_draw passes to cap_device, in um
MIM = {
    "bottom_surround":  0.2,     # metal3 beyond the capm edge
    "cap_surround":     0.2,     # capm beyond the mimcc contact
    "top_surround":     0.005,   # metal4 beyond the mimcc contact
    "end_spacing":      1.2,     # capm-side metal3 edge to the via3 strip
    "contact":          0.32,
    "end_surround":     0.1,     # metal3 beyond the via3 strip
    "metal_surround":   0.08,    # metal4 beyond the via3 strip
}


def mim_plate(params: dict) -> Box:
    """The capm (dielectric) rectangle of one MiM unit, relative to its lower-left corner."""
    width, length = float(params["w"]), float(params["l"])
    edge = MIM["bottom_surround"]
    return Box(edge, edge, KIT.snap(edge + width), KIT.snap(edge + length))


def _mim_footprint(params: dict) -> Footprint:
    if int(params.get("nx", 1)) != 1 or int(params.get("ny", 1)) != 1:
        raise ValueError("the mim footprint covers one unit (nx 1 ny 1)")
    plate = mim_plate(params)
    inset = MIM["cap_surround"] - MIM["top_surround"]
    strip_x = plate.x1 + MIM["bottom_surround"] + MIM["end_spacing"]
    strip_half = MIM["contact"] / 2 + MIM["metal_surround"]
    strip_y = MIM["end_surround"] - MIM["metal_surround"] / 2

    snap = KIT.snap
    outline = Box(0.0, 0.0, snap(strip_x + MIM["contact"] / 2 + MIM["end_surround"]), snap(plate.y1 + MIM["bottom_surround"]))
    top = Box(snap(plate.x0 + inset), snap(plate.y0 + inset), snap(plate.x1 - inset), snap(plate.y1 - inset))
    strip = Box(snap(strip_x - strip_half), snap(strip_y), snap(strip_x + strip_half), snap(outline.y1 - strip_y))
    return Footprint(outline, {
        "top":    [Shape("metal4", top)],
        "bottom": [Shape("metal3", outline), Shape("metal4", strip)],
    })


# Values of sky130::ruleset and of the nfet and pfet draw procedures, in um
MOS = {
    "diff_surround":    0.06,    # diffusion beyond the licon
    "gate_to_diffcont": 0.145,   # gate edge to the diffusion contact centre
    "contact":          0.17,
    "poly_surround":    0.08,    # poly beyond the poly licon
    "mcon_long":        0.06,    # metal1 beyond the mcon along a contact row
    "mcon_short":       0.03,
    "min_effl":         0.185,   # below this l the finger pitch is stretched
    "min_allc":         0.26,    # below this l the gate contacts alternate
    "well_surround":    0.18,    # pfet nwell beyond diffusion and poly
}
GATE_TO_POLYCONT = {"nfet": 0.275, "pfet": 0.32}
MOS_DEFAULTS = {"guard": 0, "m": 1, "topc": 1, "botc": 1, "viasrc": 100, "viadrn": 100, "viagate": 100,
                "diffcov": 100, "polycov": 100, "doverlap": 1}


def _steps(value: float) -> int:
    # Magic rounds each box move to its 5 nm unit, half a unit upwards (0.0925 um becomes 0.095 um).
    return math.floor(value / KIT.grid + 0.5 + 1e-9)


def _mos_footprint(kind: str, params: dict) -> Footprint:
    """Columns alternate drain and source from the left, as the generator names them (drain first)."""
    width, length, fingers = float(params["w"]), float(params["l"]), int(params.get("nf", 1))
    if width < KIT.rules[f"min_width_{kind}"] - 1e-9:
        raise ValueError(f"{kind} width {width} um is under the kit's minimum {KIT.rules[f'min_width_{kind}']} um")
    if length < KIT.rules[f"min_length_{kind}"] - 1e-9:
        raise ValueError(f"{kind} length {length} um is under the kit's minimum {KIT.rules[f'min_length_{kind}']} um")
    if fingers < 1:
        raise ValueError(f"{kind} needs at least one finger, not nf {fingers}")
    for key, default in MOS_DEFAULTS.items():
        if key in params and float(params[key]) != default:
            raise ValueError(f"the {kind} footprint covers {key} {default} only, not {params[key]}")

    # finger and core in 5 nm steps, centred on the core
    half_gate = _steps(length / 2)
    half_pitch = _steps(max(length, MOS["min_effl"]) / 2) if fingers > 1 else half_gate
    half_width = _steps(width / 2)
    contact = _steps(MOS["contact"] / 2)
    column = contact + _steps(MOS["diff_surround"])
    finger = half_pitch + _steps(MOS["gate_to_diffcont"]) + column
    pitch = 2 * (finger - column)
    core_x = (fingers - 1) * pitch // 2 + finger
    pad_y = half_width + _steps(GATE_TO_POLYCONT[kind])
    core_y = pad_y + contact + _steps(MOS["poly_surround"])
    well = _steps(MOS["well_surround"])
    outline_x, outline_y = (core_x + well, pad_y + well) if kind == "pfet" else (core_x, core_y)

    def box(x0, y0, x1, y1):
        return Box(round((outline_x + x0) * KIT.grid, 6), round((outline_y + y0) * KIT.grid, 6),
                   round((outline_x + x1) * KIT.grid, 6), round((outline_y + y1) * KIT.grid, 6))

    # source and drain columns
    column_x = contact + _steps(MOS["mcon_short"])
    column_y = _steps((width - 2 * MOS["diff_surround"]) / 2) + _steps(MOS["mcon_long"])
    columns = []
    for index in range(fingers + 1):
        centre = -core_x + column + index * pitch
        columns.append(Shape("metal1", box(centre - column_x, -column_y, centre + column_x, column_y)))

    # gate pads, one finger in two at each end when the contacts alternate
    pad_x = _steps(max(length - 2 * MOS["poly_surround"], MOS["contact"]) / 2) + _steps(MOS["mcon_long"])
    pad_half = contact + _steps(MOS["mcon_short"])
    alternate = fingers > 1 and length < MOS["min_allc"]
    tops, bottoms = [], []
    for index in range(fingers):
        centre = -core_x + finger + index * pitch
        if not alternate or index % 2:
            tops.append(Shape("metal1", box(centre - pad_x, pad_y - pad_half, centre + pad_x, pad_y + pad_half)))
        if not alternate or not index % 2:
            bottoms.append(Shape("metal1", box(centre - pad_x, -pad_y - pad_half, centre + pad_x, -pad_y + pad_half)))

    outline = box(-outline_x, -outline_y, outline_x, outline_y)
    pins = {"d": columns[0::2], "s": columns[1::2], "g": tops + bottoms}
    if kind == "pfet":
        pins["nwell"] = [Shape("nwell", outline)]
    return Footprint(outline, pins)


def _nfet_footprint(params: dict) -> Footprint:
    return _mos_footprint("nfet", params)


def _pfet_footprint(params: dict) -> Footprint:
    return _mos_footprint("pfet", params)


FOOTPRINTS = {
    "mim": _mim_footprint,
    "nfet": _nfet_footprint,
    "pfet": _pfet_footprint,
}


def footprint(kind: str, params: dict) -> Footprint:
    """Outline and terminal pins that Magic's generator draws for a device, lower-left corner at (0, 0)."""
    try:
        compute = FOOTPRINTS[kind]
    except KeyError:
        raise KeyError(f"the SKY130 writer has no footprint for device kind {kind}") from None
    return compute(params)
