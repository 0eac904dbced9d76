# ----------------------------------------------------------------------
# comparator.py                    auto-zeroed inverter comparator layout
# ----------------------------------------------------------------------
"""The comparator from the device-row, channel, capacitor-array and guard-ring primitives."""

from __future__ import annotations

import math

from mespix import straps
from mespix.cell import Box, Cell
from mespix.kits import get_kit
from mespix.primitives import capacitor_array, device_rows, guard_ring
from mespix.primitives.channel import Channel, riser_pitch, track_pitch
from mespix.writers import for_kit

PORTS = ["vin", "vramp", "az", "az_b", "out", "out_b", "vbias", "vdd", "vss"]
DIRECTIONS = {"vin": "input", "vramp": "input", "az": "input", "az_b": "input", "out": "output",
              "out_b": "output", "vbias": "input", "vdd": "inout", "vss": "inout"}
USES = {"vdd": "power", "vss": "ground"}

# ----------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------

# The switch dummies are the widths of M4 (on x) and M5 (on y) at the switch's length.
# On SG13G2 the switch and its dummies are thick-oxide, because a thin-oxide switch
# leaks 0.2 nA to 0.5 nA from x at ff with its gate at 0 V.
SIZES = {
    "sky130": {
        "input_n":        (1.26, 0.3),
        "source_p":       (0.42, 1.0),
        "switch":         (0.84, 0.25),
        "switch_dummies": (0.42, 0.42),
        "switch_thick":   False,
        "nor_input_n":    (1.26, 0.3),
        "nor_source_p":   (0.42, 1.0),
        "nor_phase_n":    (0.42, 0.15),
        "nor_phase_p":    (1.68, 0.15),
        "output_n":       (0.42, 0.15),
        "output_p":       (0.84, 0.15),
        "unit":           (3.0, 3.0),
        "units":          4,
    },
    "sg13g2": {
        "input_n":        (2.0, 0.25),
        "source_p":       (0.5, 2.0),
        "switch":         (2.0, 0.45),
        "switch_dummies": (1.3, 2.0),
        "switch_thick":   True,
        "nor_input_n":    (4.0, 0.25),
        "nor_source_p":   (2.5, 2.0),
        "nor_phase_n":    (0.3, 0.13),
        "nor_phase_p":    (1.2, 0.13),
        "output_n":       (0.3, 0.13),
        "output_p":       (0.6, 0.13),
        "unit":           (5.0, 5.0),
        "units":          4,
    },
}


def nmos_row(sizes: dict) -> list:
    """The NMOS row left to right as (name, size, left column, right column, gate) and the switch.

    A supply always sits on the right column, which is jogged out beside the device.
    """
    return [
        ("M1", "input_n", "y", "vss", "x"),
        device_rows.Switch("nmos", "switch", {"main": "M3", "dummy_a": "M4", "dummy_b": "M5"},
                           {"a": "x", "b": "y", "phase": "az", "complement": "az_b", "vss": "vss"},
                           name="switch_az", thick=sizes["switch_thick"], dummies="switch_dummies"),
        ("M6", "nor_input_n", "out", "vss", "y"),
        ("M7", "nor_phase_n", "out", "vss", "az"),
        ("M10", "output_n", "out_b", "vss", "out"),
    ]


# PMOS row in the same form
PMOS_ROW = [
    ("M2", "source_p", "y", "vdd", "vbias"),
    ("M9", "nor_phase_p", "n1", "vdd", "az"),
    ("M8", "nor_source_p", "out", "n1", "vbias"),
    ("M11", "output_p", "out_b", "vdd", "out"),
]
# The channel between the rows, bottom to top, as (net, core row of the array served).
# vin and vramp have a track under each core row, and its units drop onto it. az and out
# lie below the lower vramp track, because M7's stubs pass under the last unit of that row.
# Every vin track has a quiet driven net or a free slot between it and the next vramp
# track. y is kept off the vin tracks, because it moves before the decision while vin, the
# photodiode in the pixel, floats. out and out_b never share a track gap: they switch in
# opposite directions at the decision, so their coupling counts twice in the delay. vbias
# lies furthest from x, because a step coupled onto it moves the first stage's switching
# point and reaches vin enlarged by the stage's gain over its own.
TRACKS = [
    ("x", None),
    ("az", None),
    ("out", None),
    ("vramp", "lower"),
    ("az_b", None),
    ("vin", "lower"),
    ("out_b", None),
    ("y", None),
    ("vramp", "upper"),
    ("n1", None),
    ("vin", "upper"),
    ("vbias", None),
]

# Port edges: vin and out towards the photodiode and the sample switch (north), vramp,
# az and az_b towards the row lines (south).
NORTH = ["vin", "out", "out_b", "vbias", "vdd"]
SOUTH = ["vramp", "az", "az_b", "vss"]

RING_GAP = 0.3         # ring edge to the nearest track edge


class NoRoom(ValueError):
    pass


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

def _metal2(cell: Cell, kit) -> list:
    """(box, net) of every metal2 shape and contact margin drawn so far."""
    found = [(shape.box, shape.net) for shape in cell.shapes if shape.layer == "metal2"]
    for contact in cell.contacts:
        if "metal2" in (contact.lower, contact.upper):
            via = kit.via(contact.lower, contact.upper)
            found.append((contact.box.grown(via.upper_margin if contact.upper == "metal2" else via.lower_margin),
                          contact.net))
    return found


def _drop(cell: Cell, kit, window: Box, track_y: float, net: str, half: float,
          least: float = 0.0) -> tuple[float, float]:
    """Contact centre inside WINDOW, nearest to TRACK_Y but at least LEAST from it, whose metal2 down to the track
    clears every other net."""
    taken = [box for box, other in _metal2(cell, kit) if other != net]
    clearance = kit.wire("metal2").spacing
    low, high = window.y0 + half, window.y1 - half
    y = kit.snap(min(max(track_y, low), high))
    if abs(y - track_y) < least - 1e-9:
        choices = [value for value in (kit.snap(track_y + least), kit.snap(track_y - least))
                   if low - 1e-9 <= value <= high + 1e-9]
        if not choices:
            raise NoRoom(f"no room in {window} for the {net} contact {least} um off its track at y {track_y:.3f}")
        y = min(choices, key=lambda value: abs(value - window.center[1]))
    low, high = window.x0 + half, window.x1 - half
    steps = int(round((high - low) / kit.grid))
    centre = (low + high) / 2
    for x in sorted((kit.snap(low + index * kit.grid) for index in range(steps + 1)), key=lambda x: abs(x - centre)):
        reach = Box(x - half, min(y, track_y) - half, x + half, max(y, track_y) + half).grown(clearance - 1e-9)
        if not any(reach.overlaps(box) for box in taken):
            return x, y
    raise NoRoom(f"no room for the {net} contact to its track at y {track_y:.3f} in {window}")


def _clear_offsets(kit, channel: Channel, nmos, pmos, nmos_x: float, nmos_y: float, pmos_y: float, line_x: float,
                   line_top: float, start: float):
    """The PMOS row's x positions, nearest to START first, at which no stub of it passes a stub of the NMOS row
    or the x line.

    Stubs of the two rows run towards each other across the channel, each to its own track.
    A stub keeps the metal2 space from every landing of another net, and two stubs of one
    net that meet on their track either share their landing or keep that space too.
    """
    via = kit.via("metal1", "metal2")
    metal2 = kit.wire("metal2")
    landing = via.size + 2 * via.upper_margin
    least = landing / 2 + metal2.width / 2 + metal2.spacing

    def clash(net, x, low, top, other, other_x, other_top, other_low):
        apart = abs(x - other_x)
        beside = landing + metal2.spacing - 1e-9
        if net == other:
            return abs(top - other_low) < 1e-9 and 1e-9 < apart < beside
        overlap = min(top, other_top) - max(low, other_low)
        if overlap > 0:
            return apart < least
        return overlap > -beside and apart < beside

    def track(net):
        return channel.y(channel.slot(net))

    below = [(net, nmos_x + x, nmos_y + y, track(net)) for net, x, y in nmos.channel]
    below.append(("x", line_x, nmos_y + nmos.gates["M1"][1], line_top))
    for step in range(int(round(nmos.region.width / kit.grid)) + 1):
        for dx in sorted({kit.snap(start + step * kit.grid), kit.snap(start - step * kit.grid)}, reverse=True):
            above = [(net, dx + x, pmos_y + y, track(net)) for net, x, y in pmos.channel]
            if not any(clash(*stub, *other) for stub in below for other in above):
                yield dx


def build(kit_name: str = "sky130") -> Cell:
    kit = get_kit(kit_name)
    writer = for_kit(kit.name)
    sizes = SIZES[kit.name]
    plate = kit.mim_plates[0]
    track_step, riser_step = track_pitch(kit), riser_pitch(kit)
    cell = Cell("comparator")

    # capacitor array, C_IN (A, vin) and C_RAMP (B, vramp), over the device rows
    units = sizes["units"]
    width, length = sizes["unit"]
    nets = {"A": "vin", "B": "vramp"}
    names = {"A": [f"C{index}" for index in range(1, units + 1)],
             "B": [f"C{index}" for index in range(units + 1, 2 * units + 1)]}
    place = capacitor_array.placement({"A": units, "B": units}, rows=2, ring=True)
    names["D"] = [f"C{index}" for index in range(2 * units + 1, 2 * units + 1 + len(place.dummies()))]
    place = capacitor_array.placement({"A": units, "B": units}, rows=2, ring=True, names=names)
    options = {"width": width, "length": length, "kit": kit.name, "bottom_routing": "drops", "top_exit": "centre"}
    array, pins = capacitor_array.draw(place, nets, top="x", dummy="vss", name="cap_array", **options)
    windows = capacitor_array.windows(place, nets, dummy="vss", **options)
    array_box = array.outline(writer.footprint)
    line_x = kit.snap(pins["x"].box.center[0])

    # channel height: vin and vramp tracks as nearly under their units as the pitch allows
    landing = kit.via(*straps.climb(kit, "metal2", plate)[-1])
    half = landing.size / 2 + landing.upper_margin
    core = sorted({window.row for window in windows if window.row is not None})
    reach = {}
    for side, row in (("upper", core[0]), ("lower", core[-1])):
        boxes = [window.box for window in windows if window.row == row]
        reach[side] = (max(box.y0 for box in boxes) + half, min(box.y1 for box in boxes) - half)
    # The first slot is set where the drops need the least metal2 beyond their units.
    intervals = [(reach[side][0] - slot * track_step, reach[side][1] - slot * track_step)
                 for slot, (net, side) in enumerate(TRACKS) if side]

    def excess(start):
        return round(sum(max(low - start, 0.0, start - high) for low, high in intervals), 6)

    candidates = sorted({kit.snap(value) for interval in intervals for value in interval})
    least = min(excess(value) for value in candidates)
    best = [value for value in candidates if excess(value) == least]
    first = kit.snap((best[0] + best[-1]) / 2)
    track_nets = [net for net, side in TRACKS]
    channel = Channel(kit, track_nets, first, track_step)
    via1, rising = kit.via("metal1", "metal2"), kit.via(*straps.climb(kit, "metal2", plate)[0])
    drop_half = max(via1.size / 2 + via1.upper_margin, rising.size / 2 + rising.lower_margin)

    # A drop right over its track leaves only the two landings on metal2, so on a kit
    # whose landing holds less than the metal2 area the contact moves off the track.
    drop_width = 2 * drop_half
    drop_least = max(0.0, math.ceil(round((kit.wire("metal2").area / drop_width - drop_width) / kit.grid, 6))
                     * kit.grid)

    # NMOS row below the channel, PMOS row above
    nmos = device_rows.draw(kit, "nfet", nmos_row(sizes), sizes, +1)
    pmos = device_rows.draw(kit, "pfet", PMOS_ROW, sizes, -1)
    reach_n = guard_ring.clearance("ptap", kit=kit.name)
    reach_p = guard_ring.clearance("ntap", kit=kit.name) - kit.rules["nwell_over_ntap"]
    nmos_x = kit.snap(line_x - nmos.gates["M1"][0])
    nmos_y = kit.snap(channel.y(0) - channel.width / 2 - RING_GAP - reach_n - nmos.region.y1)
    pmos_y = kit.snap(channel.y(len(TRACKS) - 1) + channel.width / 2 + RING_GAP + reach_p - pmos.region.y0)

    def rows_and_drops(pmos_x):
        """The rows, their rings and stubs, the x line and every drop, on a channel of their own."""
        channel = Channel(kit, track_nets, first, track_step)
        routing = Cell("routing")
        routing.place(nmos.cell, nmos_x, nmos_y)
        routing.place(pmos.cell, pmos_x, pmos_y)
        ring_n, ring_n_geometry = guard_ring.ring(nmos.region.moved(nmos_x, nmos_y), "ptap", "vss", kit=kit.name,
                                                  name="ring_vss")
        ring_p, ring_p_geometry = guard_ring.ring(pmos.region.moved(pmos_x, pmos_y), "ntap", "vdd", kit=kit.name,
                                                  name="ring_vdd")
        routing.place(ring_n)
        routing.place(ring_p)

        # stubs: channel nets to their tracks, supplies to the far side of their ring
        def stubs(row, dx, dy, supply_y):
            for net, x, y in row.channel:
                channel.stub(routing, net, kit.snap(x + dx), kit.snap(y + dy), landed=True)
            for net, x, y in row.supply:
                x, y = kit.snap(x + dx), kit.snap(y + dy)
                straps.vertical(routing, kit, "metal2", x, y, supply_y, net)
                straps.via_stack(routing, kit, x, supply_y, "metal1", "metal2", net)

        stubs(nmos, nmos_x, nmos_y, kit.snap(ring_n_geometry.outer.y0 + ring_n_geometry.width / 2))
        stubs(pmos, pmos_x, pmos_y, kit.snap(ring_p_geometry.outer.y1 - ring_p_geometry.width / 2))

        # x: one metal2 line from M1's gate via up to the array's drop
        # The floating node is kept short: the top plates drop onto this line from the centre
        # gap, and the x track runs only from it to the switch.
        straps.vertical(routing, kit, "metal2", line_x, nmos_y + nmos.gates["M1"][1], pins["x"].box.y1, "x")

        # bottom plates dropped straight onto their tracks
        for window in windows:
            if window.row is None:
                continue
            side = "upper" if window.row == core[0] else "lower"
            slot = next(slot for slot, entry in enumerate(TRACKS) if entry == (window.net, side))
            x, y = _drop(routing, kit, window.box, channel.y(slot), window.net, kit.snap(max(half, drop_half)),
                         drop_least)
            straps.via_stack(routing, kit, x, y, "metal2", plate, window.net)
            channel.stub(routing, window.net, x, y, slot, landed=True)
        return channel, routing, ring_n_geometry, ring_p_geometry

    # The PMOS row takes the nearest place at which its stubs clear those of the NMOS row
    # and every bottom plate still finds room for its drop between them.
    start = kit.snap(line_x - pmos.gates["M2"][0])
    failures = []
    for pmos_x in _clear_offsets(kit, channel, nmos, pmos, nmos_x, nmos_y, pmos_y, line_x, pins["x"].box.y1, start):
        try:
            channel, routing, ring_n_geometry, ring_p_geometry = rows_and_drops(pmos_x)
            break
        except NoRoom as error:
            failures.append(error)
    else:
        last = f"; at the last, {failures[-1]}" if failures else ""
        raise ValueError(f"no place within {nmos.region.width:.2f} um of x {start} keeps the PMOS row's stubs "
                         f"clear{last}")

    # risers: vin and vramp at the west end of the channel, the rest beyond the rings
    north, south = array_box.y1, array_box.y0
    west = kit.snap(min(window.box.x0 for window in windows if window.row is not None) - riser_step)
    # The east risers keep beyond the bottom plates of C_IN and C_RAMP as well as the
    # rings, so that no switching riser passes under vin or crosses a drop.
    plates = [writer.footprint(unit.kind, unit.params).pin("bottom").box.moved(unit.x, unit.y).x1
              for unit in array.devices if unit.nets["bottom"] in nets.values()]
    east = kit.snap(max(ring_n_geometry.outer.x1, ring_p_geometry.outer.x1 + kit.rules["nwell_over_ntap"], *plates)
                    + riser_step)
    # A column holds one riser going south and one going north from a higher track. The az
    # column keeps the out and out_b risers apart, for the same reason as their tracks.
    risers = {"vin": (west, north), "vramp": (kit.snap(west - riser_step), south),
              "az_b": (east, south), "out_b": (east, north), "az": (kit.snap(east + riser_step), south),
              "out": (kit.snap(east + 2 * riser_step), north), "vbias": (kit.snap(east + 3 * riser_step), north)}
    ends = {}
    for net, (x, edge) in risers.items():
        slots = channel.slots(net)
        ys = [channel.y(slot) for slot in slots]
        start = min(ys) if edge == north else max(ys)
        wire = kit.wire("metal2").width
        box = Box(kit.snap(x - wire / 2), min(start, edge), kit.snap(x + wire / 2), max(start, edge))
        routing.add_shape("metal2", box, net)
        for slot in slots:
            straps.via_stack(routing, kit, x, channel.y(slot), "metal1", "metal2", net)
            channel.join(slot, x)
        ends[net] = box

    # supplies: vdd up to the north edge, the array's dummy band down to the NMOS ring
    wire = kit.wire("metal2").width
    vdd_x = kit.snap(ring_p_geometry.outer.x0 + 1.0)
    vdd_y = kit.snap(ring_p_geometry.outer.y1 - ring_p_geometry.width / 2)
    straps.via_stack(routing, kit, vdd_x, vdd_y, "metal1", "metal2", "vdd")
    ends["vdd"] = Box(kit.snap(vdd_x - wire / 2), vdd_y, kit.snap(vdd_x + wire / 2), north)
    routing.add_shape("metal2", ends["vdd"], "vdd")
    band = pins["vss"].box
    tie_x = kit.snap(ring_n_geometry.outer.x0 + 1.0)
    tie_y = kit.snap(ring_n_geometry.outer.y0 + ring_n_geometry.width / 2)
    straps.via_stack(routing, kit, tie_x, kit.snap(band.center[1]), "metal2", plate, "vss")
    straps.vertical(routing, kit, "metal2", tie_x, band.center[1], tie_y, "vss")
    straps.via_stack(routing, kit, tie_x, tie_y, "metal1", "metal2", "vss")

    # tracks
    channel.draw(routing)

    # nothing but the bottom-plate drops may reach the plate layers under the array
    capacitor_array.keep_clear(routing, array_box, windows, kit=kit.name)
    cell.place(array)
    cell.place(routing)

    # labels: ports on the edges, and the inner net x on its line
    for index, net in enumerate(PORTS, start=1):
        kind = {"port": index, "direction": DIRECTIONS[net], "use": USES.get(net, "signal")}
        if net == "vss":
            cell.add_label(net, plate, Box(band.x0, band.y0, band.x0 + 0.6, band.y1), **kind)
        elif net in NORTH:
            box = ends[net]
            cell.add_label(net, "metal2", Box(box.x0, box.y1 - 0.3, box.x1, box.y1), **kind)
        else:
            box = ends[net]
            cell.add_label(net, "metal2", Box(box.x0, box.y0, box.x1, box.y0 + 0.3), **kind)
    wire = kit.wire("metal2").width
    x_y = channel.y(channel.slot("x"))
    cell.add_label("x", "metal2", Box(line_x - wire / 2, x_y - wire / 2, line_x + wire / 2, x_y + wire / 2))

    # y for the delay bench's probes, on its track beside the PMOS row's stub
    y_x = kit.snap(pmos_x + next(x for net, x, _ in pmos.channel if net == "y"))
    y_y = channel.y(channel.slot("y"))
    cell.add_label("y", "metal2", Box(y_x - wire / 2, y_y - wire / 2, y_x + wire / 2, y_y + wire / 2))
    return cell
