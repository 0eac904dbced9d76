# ----------------------------------------------------------------------
# comparator.py                    auto-zeroed inverter comparator layout
# ----------------------------------------------------------------------
"""The comparator from the switch, capacitor-array and guard-ring primitives."""

from __future__ import annotations

from dataclasses import dataclass, field

from mespix import straps
from mespix.cell import Box, Cell, Device, bounding
from mespix.kits import get_kit
from mespix.primitives import capacitor_array, guard_ring, switch
from mespix.writers import for_kit

PORTS = ["vin", "vramp", "az", "az_b", "out", "out_b", "vdd", "vss"]

# ----------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------

SIZES = {
    "sky130": {
        "inverter_n":  (1.26, 0.3),
        "inverter_p":  (2.52, 0.3),
        "switch":      (0.84, 0.25),
        "nor_input_n": (0.42, 0.3),
        "nor_input_p": (0.84, 0.3),
        "nor_phase_n": (0.42, 0.15),
        "nor_phase_p": (1.68, 0.15),
        "output_n":    (0.42, 0.15),
        "output_p":    (0.84, 0.15),
        "unit":        (3.0, 3.0),
        "units":       4,
    },
}

# Each row lists its devices left to right as (name, size, left column, right column, gate).
# A supply always sits on the right column, which is jogged out beside the device.
NMOS_ROW = [
    ("M1", "inverter_n", "y", "vss", "x"),
    ("switch",),
    ("M6", "nor_input_n", "out", "vss", "y"),
    ("M7", "nor_phase_n", "out", "vss", "az"),
    ("M10", "output_n", "out_b", "vss", "out"),
]
PMOS_ROW = [
    ("M2", "inverter_p", "y", "vdd", "x"),
    ("M9", "nor_phase_p", "n1", "vdd", "az"),
    ("M8", "nor_input_p", "out", "n1", "y"),
    ("M11", "output_p", "out_b", "vdd", "out"),
]
# out and out_b never share a track gap or a jumper gap: they switch in opposite
# directions at the decision, so their coupling counts twice in the delay.
NMOS_TRACKS = ["out", "az", "az_b", "out_b", "y", "x"]
PMOS_TRACKS = ["y", "out", "az", "n1", "out_b"]
JUMPERS = {"y": "left", "out": "right", "az": "right", "out_b": "right"}

# The floating node x is kept short and crosses every switching net in complementary pairs
# (az with az_b, out with out_b), because any coupling left over injects charge on x after
# auto-zero. M2 sits above M1, and one metal2 line joins their gates; the x track runs only
# between that line, the array's top-plate exit and the switch.
DIRECT = {"x"}

DEVICE_GAP = 1.2       # room for a gate via on the left and a jogged column on the right
SIDE_VIA = 0.35        # centre of a jogged via beyond the device outline
TRACK_PITCH = 0.8
ROW_GAP = 0.6          # between the outer edges of the two rings, nwell margin included
CHANNEL_GAP = 0.8      # ring edge to the nearest track
ARRAY_GAP = 1.2        # array edge to the nearest track, beyond the capm keep-out of metal3


@dataclass
class Row:
    """One device row drawn about y = 0, with the metal2 stubs it still needs."""
    cell: Cell
    region: Box
    channel: list = field(default_factory=list)     # (net, x, y) of stubs towards the track channel
    supply: list = field(default_factory=list)      # (net, x, y) of stubs towards the ring
    gates: dict = field(default_factory=dict)       # device -> (x, y) of its gate via


# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

def _device(row: Row, kit, writer, kind: str, name: str, size, left: str, right: str, gate: str, x: float,
            towards_channel: int) -> float:
    """Place one device at x with its pins readied for stubs; returns its right edge."""
    w, l = size
    params = {"w": w, "l": l, "nf": 1, "guard": 0}
    footprint = writer.footprint(kind, params)
    y = kit.snap(-footprint.box.height / 2)
    body = "vss" if kind == "nfet" else "vdd"
    row.cell.add_device(Device(name, kind, x, y, params, {"d": left, "s": right, "g": gate, "b": body}))
    outline = footprint.box.moved(x, y)
    left_column, right_column = (pin.box.moved(x, y) for pin in (footprint.pin("d"), footprint.pin("s")))
    pads = sorted((pin.box.moved(x, y) for pin in footprint.pins["g"]), key=lambda box: box.y0)
    used, free = (pads[0], pads[-1]) if towards_channel < 0 else (pads[-1], pads[0])
    via = kit.via("metal1", "metal2")

    # left column: via in place
    column_x = left_column.center[0]
    straps.via_stack(row.cell, kit, column_x, 0.0, "metal1", "metal2", left)
    (row.supply if left in ("vdd", "vss") else row.channel).append((left, column_x, 0.0))

    # right column: jogged out beside the device
    side_x = kit.snap(outline.x1 + SIDE_VIA)
    half = via.size / 2 + via.lower_margin
    row.cell.add_shape("metal1", Box(right_column.x0, -half, side_x + half, half), right)
    straps.via_stack(row.cell, kit, side_x, 0.0, "metal1", "metal2", right)
    (row.supply if right in ("vdd", "vss") else row.channel).append((right, side_x, 0.0))

    # gate: the pad facing the channel, drawn out to a via left of the device
    gate_x = kit.snap(outline.x0 - SIDE_VIA)
    pad_y = kit.snap(used.center[1])
    row.cell.add_shape("metal1", Box(gate_x - half, used.y0, used.x1, used.y1), gate)
    straps.via_stack(row.cell, kit, gate_x, pad_y, "metal1", "metal2", gate)
    row.gates[name] = (gate_x, pad_y)
    if gate not in DIRECT or kind == "nfet":
        row.channel.append((gate, gate_x, pad_y))

    # pad left free, grown to the metal1 minimum area
    grown = straps.grown_to_area(free, kit.wire("metal1").area, towards_channel < 0, kit.grid)
    if grown != free:
        row.cell.add_shape("metal1", grown, gate)
    return kit.snap(side_x + half)


def _switch(row: Row, kit, size, x: float) -> float:
    """S_AZ with its two dummies, a on x and b on y."""
    w, l = size
    layout = switch.placement("nmos", w, l, names={"main": "M3", "dummy_a": "M4", "dummy_b": "M5"}, kit=kit.name)
    nets = {"a": "x", "b": "y", "phase": "az", "complement": "az_b", "vss": "vss"}
    drawn = switch.draw(layout, nets, name="switch_az")
    main = drawn.cell.device("M3")
    footprint = for_kit(kit.name).footprint("nfet", main.params)
    dy = kit.snap(-(main.y + footprint.box.height / 2))
    dx = kit.snap(x - drawn.cell.outline(for_kit(kit.name).footprint).x0)
    row.cell.place(drawn.cell, dx, dy)
    moved = {net: [shape.moved(dx, dy) for shape in shapes] for net, shapes in drawn.terminals.items()}

    # phase and complement leave beyond the right end of their straps, away from x
    upper = max((shape for shape in moved["az"] if shape.layer == "metal1"), key=lambda shape: shape.box.y1).box
    lower = min((shape for shape in moved["az_b"] if shape.layer == "metal1"), key=lambda shape: shape.box.y0).box
    phase_x = kit.snap(upper.x1 + 0.45)
    complement_x = kit.snap(max(lower.x1, upper.x1) + 1.05)
    row.cell.add_shape("metal1", Box(upper.x1 - 0.1, upper.y0, phase_x + 0.16, upper.y1), "az")
    row.cell.add_shape("metal1", Box(lower.x1 - 0.1, lower.y0, complement_x + 0.16, lower.y1), "az_b")
    straps.via_stack(row.cell, kit, phase_x, upper.center[1], "metal1", "metal2", "az")
    row.channel.append(("az", phase_x, upper.center[1]))
    straps.via_stack(row.cell, kit, complement_x, lower.center[1], "metal1", "metal2", "az_b")
    row.channel.append(("az_b", complement_x, lower.center[1]))

    # a and b from the ends of their metal2 straps
    via = kit.via("metal1", "metal2")
    inset = via.size / 2 + via.upper_margin
    strap = min((shape.box for shape in moved["x"] if shape.layer == "metal2"), key=lambda box: box.x0)
    outside_x = kit.snap(x - SIDE_VIA)
    row.cell.add_shape("metal2", Box(outside_x - kit.wire("metal2").width / 2, strap.y0, strap.x1, strap.y1), "x")
    row.channel.append(("x", outside_x, strap.center[1]))
    strap = max((shape.box for shape in moved["y"] if shape.layer == "metal2"), key=lambda box: box.x1)
    row.channel.append(("y", kit.snap(strap.x1 - inset), strap.center[1]))
    return kit.snap(complement_x + 0.16)


def _row(kit, sizes: dict, devices: list, kind: str, towards_channel: int) -> Row:
    writer = for_kit(kit.name)
    row = Row(Cell(f"row_{kind}"), Box(0, 0, 0, 0))
    x = 0.0
    for entry in devices:
        if entry[0] == "switch":
            x = kit.snap(_switch(row, kit, sizes["switch"], x + SIDE_VIA + 0.2) + DEVICE_GAP - SIDE_VIA - 0.2)
            continue
        name, size, left, right, gate = entry
        x = kit.snap(_device(row, kit, writer, kind, name, sizes[size], left, right, gate, x + SIDE_VIA + 0.2,
                             towards_channel) + DEVICE_GAP - SIDE_VIA - 0.2)
    row.region = row.cell.outline(writer.footprint)
    return row


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

def build(kit_name: str = "sky130") -> Cell:
    kit = get_kit(kit_name)
    writer = for_kit(kit.name)
    sizes = SIZES[kit.name]
    cell = Cell("comparator")

    # capacitor array at the bottom, C_IN (A, vin) and C_RAMP (B, vramp)
    units = sizes["units"]
    width, length = sizes["unit"]
    place = capacitor_array.placement({"A": units, "B": units}, rows=2, ring=True)
    names = {"A": [f"C{index}" for index in range(1, units + 1)],
             "B": [f"C{index}" for index in range(units + 1, 2 * units + 1)],
             "D": [f"C{index}" for index in range(2 * units + 1, 2 * units + 1 + len(place.dummies()))]}
    array, pins, _ = capacitor_array.capacitor_array("cap_array", {"A": units, "B": units}, {"A": "vin", "B": "vramp"},
                                                      top="x", dummy="vss", width=width, length=length, names=names,
                                                      kit=kit.name)
    array_box = array.outline(writer.footprint)
    cell.place(array, -array_box.x0, -array_box.y0)
    pins = {net: shape.moved(-array_box.x0, -array_box.y0) for net, shape in pins.items()}
    array_box = array_box.moved(-array_box.x0, -array_box.y0)
    top_x = kit.snap(pins["x"].box.center[0])

    # NMOS row above the track channel, the x stubs centred on the array's top-plate exit
    nmos = _row(kit, sizes, NMOS_ROW, "nfet", -1)
    pmos = _row(kit, sizes, PMOS_ROW, "pfet", +1)
    clearance = {kind: guard_ring.clearance(kind, kit=kit.name) for kind in ("ptap", "ntap")}
    nmos_tracks_top = array_box.y1 + ARRAY_GAP + (len(NMOS_TRACKS) - 1) * TRACK_PITCH
    nmos_y = kit.snap(nmos_tracks_top + CHANNEL_GAP + clearance["ptap"] - nmos.region.y0)
    x_stubs = [x for net, x, _ in nmos.channel if net == "x"]
    nmos_x = kit.snap(top_x - (min(x_stubs) + max(x_stubs)) / 2)
    cell.place(nmos.cell, nmos_x, nmos_y)
    nmos_region = nmos.region.moved(nmos_x, nmos_y)
    ring_n, ring_n_geometry = guard_ring.ring(nmos_region, "ptap", "vss", kit=kit.name, name="ring_vss")
    cell.place(ring_n)

    # PMOS row above, M2's gate via over M1's
    pmos_y = kit.snap(ring_n_geometry.outer.y1 + ROW_GAP + clearance["ntap"] - pmos.region.y0)
    pmos_x = kit.snap(nmos_x + nmos.gates["M1"][0] - pmos.gates["M2"][0])
    cell.place(pmos.cell, pmos_x, pmos_y)
    pmos_region = pmos.region.moved(pmos_x, pmos_y)
    ring_p, ring_p_geometry = guard_ring.ring(pmos_region, "ntap", "vdd", kit=kit.name, name="ring_vdd")
    cell.place(ring_p)

    # track channels
    nwell = kit.rules["nwell_over_ntap"]
    nmos_track_y = {net: kit.snap(nmos_tracks_top - index * TRACK_PITCH) for index, net in enumerate(NMOS_TRACKS)}
    pmos_track_y = {net: kit.snap(ring_p_geometry.outer.y1 + nwell + CHANNEL_GAP + index * TRACK_PITCH)
                    for index, net in enumerate(PMOS_TRACKS)}
    spans = {("n", net): [] for net in NMOS_TRACKS} | {("p", net): [] for net in PMOS_TRACKS}

    def stubs(row, dx, dy, channel, tracks, ring):
        for net, x, y in row.channel:
            x, y = kit.snap(x + dx), kit.snap(y + dy)
            straps.vertical(cell, kit, "metal2", x, y, tracks[net], net)
            straps.via_stack(cell, kit, x, tracks[net], "metal2", "metal3", net)
            spans[channel, net].append(x)
        for net, x, y in row.supply:
            x, y = kit.snap(x + dx), kit.snap(y + dy)
            side = ring.outer.y1 - ring.width / 2 if channel == "n" else ring.outer.y0 + ring.width / 2
            side = kit.snap(side)
            straps.vertical(cell, kit, "metal2", x, y, side, net)
            straps.via_stack(cell, kit, x, side, "metal1", "metal2", net)

    stubs(nmos, nmos_x, nmos_y, "n", nmos_track_y, ring_n_geometry)
    stubs(pmos, pmos_x, pmos_y, "p", pmos_track_y, ring_p_geometry)

    # x: one metal2 line from M1's gate via to M2's, and the top plates up to the x track
    line_x = kit.snap(nmos_x + nmos.gates["M1"][0])
    straps.vertical(cell, kit, "metal2", line_x, nmos_y + nmos.gates["M1"][1], pmos_y + pmos.gates["M2"][1], "x")
    top_pin = pins["x"].box
    straps.vertical(cell, kit, "metal4", top_x, top_pin.y1 - kit.wire("metal4").width, nmos_track_y["x"], "x",
                    width=top_pin.width)
    straps.via_stack(cell, kit, top_x, nmos_track_y["x"], "metal3", "metal4", "x")
    spans["n", "x"].append(top_x)

    # jumpers between the two channels, metal4 beside the rings
    outer = bounding([ring_n_geometry.outer, ring_p_geometry.outer.grown(nwell), array_box])
    right = kit.snap(outer.x1 + 0.5)
    rings_left = min(ring_n_geometry.outer.x0, ring_p_geometry.outer.x0 - nwell)
    place_x = {"left": kit.snap(rings_left - 0.5), "right": kit.snap(right + 0.5)}
    for net, side in JUMPERS.items():
        x = place_x[side]
        place_x[side] = kit.snap(x - TRACK_PITCH if side == "left" else x + TRACK_PITCH)
        straps.vertical(cell, kit, "metal4", x, nmos_track_y[net], pmos_track_y[net], net)
        for tracks, channel in ((nmos_track_y, "n"), (pmos_track_y, "p")):
            straps.via_stack(cell, kit, x, tracks[net], "metal3", "metal4", net)
            spans[channel, net].append(x)

    # tracks, the port tracks running out to the right edge
    via = kit.via("metal2", "metal3")
    track = via.size + 2 * via.upper_margin
    edge = kit.snap(place_x["right"] + 1.0)
    for (channel, net), xs in spans.items():
        tracks = nmos_track_y if channel == "n" else pmos_track_y
        if xs:
            end = max(xs + [edge] * (channel == "n" and net in PORTS))
            straps.horizontal(cell, kit, "metal3", tracks[net], min(xs), end, net, width=track)

    # array dummies to vss, metal4 up the right side to the ring
    band = pins["vss"].box
    tie_x = kit.snap(place_x["right"])
    ring_y = kit.snap(ring_n_geometry.outer.y0 + ring_n_geometry.width / 2)
    straps.horizontal(cell, kit, "metal3", band.center[1], band.x1, tie_x, "vss", width=band.height)
    straps.via_stack(cell, kit, tie_x, band.center[1], "metal3", "metal4", "vss")
    straps.vertical(cell, kit, "metal4", tie_x, band.center[1], ring_y, "vss", width=0.4)
    straps.horizontal(cell, kit, "metal1", ring_y, ring_n_geometry.outer.x1 - 0.2, tie_x, "vss", width=0.4)
    straps.via_stack(cell, kit, tie_x, ring_y, "metal1", "metal4", "vss")

    # labels: ports on metal in this cell, and the inner net x
    for index, net in enumerate(PORTS, start=1):
        if net in ("vin", "vramp"):
            cell.add_label(net, pins[net].layer, pins[net].box, port=index)
        elif net == "vss":
            corner = ring_n_geometry.outer
            cell.add_label(net, "metal1", Box(corner.x0, corner.y0, corner.x0 + 0.4, corner.y0 + 0.3), port=index)
        elif net == "vdd":
            corner = ring_p_geometry.outer
            cell.add_label(net, "metal1", Box(corner.x0, corner.y1 - 0.3, corner.x0 + 0.4, corner.y1), port=index)
        else:
            y = nmos_track_y[net]
            cell.add_label(net, "metal3", Box(edge - 0.3, y - track / 2, edge, y + track / 2), port=index)
    x_y, x_left = nmos_track_y["x"], min(spans["n", "x"])
    cell.add_label("x", "metal3", Box(x_left - track / 2, x_y - track / 2, x_left + track / 2, x_y + track / 2))
    return cell
