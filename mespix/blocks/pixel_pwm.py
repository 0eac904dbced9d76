# ----------------------------------------------------------------------
# pixel_pwm.py                     PWM pixel layout around the comparator
# ----------------------------------------------------------------------
"""The PWM pixel from the comparator, the switch and guard-ring primitives."""

from __future__ import annotations

from dataclasses import dataclass

from mespix import straps
from mespix.blocks import comparator
from mespix.cell import Box, Cell, Device, bounding
from mespix.kits import get_kit
from mespix.primitives import guard_ring, switch
from mespix.primitives.channel import Channel
from mespix.writers import for_kit

PORTS = ["pd", "vrst", "rst", "rst_b", "az", "az_b", "vramp", "vbias", "vfunc", "out", "sel", "sel_b", "col", "vdd", "vss"]
DIRECTIONS = {"pd": "inout", "out": "output", "col": "inout", "vdd": "inout", "vss": "inout"}
USES = {"vdd": "power", "vss": "ground"}

# ----------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------

SIZES = {
    "sky130": {
        "photodiode": 9.0,                       # side of the square n+ region
        "hold":       10.32,                     # side of C_SH
        # prefix -> NMOS (W, L), PMOS (W, L)
        # The PMOS halves on hold are longer than 0.15 um. In the kit's
        # fast-corner model a 0.15 um PMOS held off with 1.58 V from gate to
        # drain leaks about 0.3 pA onto hold, and one of 0.18 um or 0.25 um
        # under 0.01 pA (with the kit's ngbehavior=hsa, as the sign-off runs
        # it), but the longer the PMOS, the higher its threshold. SW must
        # track V_func at ss, so its PMOS is 0.18 um long;
        # the select PMOS, which only reads, is 0.25 um long and 1.26 um wide,
        # so that the read still settles at ss.
        "switches": {
            "MRST": ((0.84, 0.15), (0.84, 0.15)),
            "MSW":  ((0.84, 0.15), (1.68, 0.18)),
            "MSEL": ((0.84, 0.15), (1.26, 0.25)),
        },
    },
}

# prefix -> a, b, NMOS main gate, PMOS main gate of each transmission gate, west to east
SWITCHES = {
    "MRST": ("vrst", "pd", "rst", "rst_b"),
    "MSW":  ("vfunc", "hold", "out", "out_b"),
    "MSEL": ("hold", "col", "sel", "sel_b"),
}

# Row lines cross the pixel on metal1 tracks, bottom to top. The south band
# serves the comparator's south edge. In the north band vdd lies lowest, so
# that the comparator's vdd reaches it below every column from the switches,
# and vbias next to it, because a coupling to vdd moves the sources' gates
# with their supply. The nets that switch during integration lie next,
# furthest from the photodiode, with the reset lines and vss between them and
# the pd wiring.
SOUTH_BAND = ["vss", "vramp", "az", "az_b"]
NORTH_BAND = ["vdd", "vbias", "sel_b", "sel", "vfunc", "rst_b", "rst", "vrst", "vss"]

# Local slots above the north band, bottom to top: pd from the reset switch to
# the photodiode's wire, out_b and out from the comparator to the sample
# switch. The photodiode sits on the pd slot, and the slots above it run east
# of its ring, under the switches. col leaves the select switch northwards,
# over the n+ ring to the east strip, because a decision in one row would
# otherwise couple onto col from the out jog while another row is read.
JOGS = ["pd", "out_b", "out"]

EDGE = 0.4             # first track centre from the pixel's south edge
STRAP_REACH = 0.35     # a gate strap run out beside its switch to the via
SWITCH_GAP = 0.7       # between neighbouring switches of a row
RING_SPACE = 0.5       # between the rings and their neighbours
STRIP = 1.5            # east of the comparator, for the vss riser and col
RISER_CLEARANCE = 0.4  # a switch column to a riser from the comparator


@dataclass
class Gate:
    """The NMOS and PMOS halves of one transmission gate, placed."""
    prefix: str
    nets: tuple
    nmos: object           # switch.Drawn, moved into place
    pmos: object
    columns: dict          # net -> x of each of its metal2 verticals


# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

def _drawn(kit, kind: str, prefix: str, width: float, length: float, nets: tuple):
    a, b, gate_n, gate_p = nets
    letter = "N" if kind == "nmos" else "P"
    names = {"main": f"{prefix}{letter}M", "dummy_a": f"{prefix}{letter}DA", "dummy_b": f"{prefix}{letter}DB"}
    phase, complement = (gate_n, gate_p) if kind == "nmos" else (gate_p, gate_n)
    layout = switch.placement(kind, width, length, names=names, kit=kit.name)
    return switch.draw(layout, {"a": a, "b": b, "phase": phase, "complement": complement, "vss": "vss",
                                "vdd": "vdd"}, name=f"{prefix}_{kind}")


def _moved(drawn, dx: float, dy: float):
    drawn.cell = _shifted(drawn.cell, dx, dy)
    drawn.terminals = {net: [shape.moved(dx, dy) for shape in shapes] for net, shapes in drawn.terminals.items()}
    drawn.regions = {kind: box.moved(dx, dy) for kind, box in drawn.regions.items()}
    return drawn


def _shifted(cell: Cell, dx: float, dy: float) -> Cell:
    moved = Cell(cell.name)
    moved.place(cell, dx, dy)
    return moved


def _stub(drawn, net: str, east: bool) -> Box:
    boxes = [shape.box for shape in drawn.terminals[net] if shape.layer == "metal2"]
    return max(boxes, key=lambda box: box.x1) if east else min(boxes, key=lambda box: box.x0)


def _metal2_west(drawn) -> float:
    return min(shape.box.x0 for shapes in drawn.terminals.values() for shape in shapes if shape.layer == "metal2")


def _strap(drawn, net: str) -> Box:
    return min((shape.box for shape in drawn.terminals[net] if shape.layer == "metal1"), key=lambda box: box.x0)


def _gates(kit, sizes: dict, x: float, nmos_y: float, gap: float) -> list[Gate]:
    """The three gates, NMOS halves on one row and PMOS halves GAP above it, each net on its own columns.

    Each PMOS half is shifted so that its middle gap lies over the NMOS half's.
    a and b then fall on both halves' metal2 stubs, the PMOS gate's net runs
    up through both middle gaps, and the NMOS gate's net has a column on each
    side of the gate. Each of a and b then lies between one column of each
    gate net, so that the two edges of a decision or a read couple equally
    onto hold and col.
    """
    wire = kit.wire("metal2")
    gates = []
    for prefix, nets in SWITCHES.items():
        a, b, gate_n, gate_p = nets
        (w_n, l_n), (w_p, l_p) = sizes["switches"][prefix]
        nmos = _drawn(kit, "nmos", prefix, w_n, l_n, nets)
        pmos = _drawn(kit, "pmos", prefix, w_p, l_p, nets)
        gap_n = (_stub(nmos, a, True).x1 + _stub(nmos, b, False).x0) / 2
        gap_p = (_stub(pmos, a, True).x1 + _stub(pmos, b, False).x0) / 2
        # a PMOS half longer than its NMOS half reaches west of it on metal2
        overhang = max(0.0, _metal2_west(nmos) - (_metal2_west(pmos) + gap_n - gap_p))
        origin = kit.snap(x + STRAP_REACH + overhang)
        nmos = _moved(nmos, origin, nmos_y)
        pmos = _moved(pmos, kit.snap(origin + gap_n - gap_p), 0.0)

        east_edge = max(nmos.regions["nmos"].x1, pmos.regions["pmos"].x1)
        columns = {gate_n: [kit.snap(origin - overhang - STRAP_REACH), kit.snap(east_edge + STRAP_REACH)],
                   gate_p: [kit.snap(origin + gap_n)]}
        # a and b at the outer ends of their stubs, halfway between the gate columns beside them
        for net, east in ((a, False), (b, True)):
            stubs = [_stub(half, net, east) for half in (nmos, pmos)]
            low = max(box.x0 for box in stubs) + wire.width / 2
            high = min(box.x1 for box in stubs) - wire.width / 2
            if low > high:
                raise ValueError(f"{prefix}: the {net} stubs of the NMOS and PMOS halves do not overlap")
            outer = columns[gate_n][1 if east else 0]
            middle = columns[gate_p][0]
            columns[net] = [kit.snap(min(max((outer + middle) / 2, low), high))]
        room = min(_stub(half, b, False).x0 - _stub(half, a, True).x1 for half in (nmos, pmos))
        if room < wire.width + 2 * wire.spacing:
            raise ValueError(f"{prefix}: no room for the {gate_p} column between the stubs")
        gates.append(Gate(prefix, nets, nmos, pmos, columns))
        right = max(nmos.cell.outline(for_kit(kit.name).footprint).x1,
                    pmos.cell.outline(for_kit(kit.name).footprint).x1)
        x = kit.snap(right + SWITCH_GAP)

    # PMOS row above the tallest NMOS half
    pmos_y = kit.snap(max(gate.nmos.regions["nmos"].y1 for gate in gates) + gap)
    for gate in gates:
        _moved(gate.pmos, 0.0, pmos_y)
    return gates


def _gate_wiring(cell: Cell, kit, gate: Gate) -> dict:
    """Straps run out to the NMOS gate's two columns and vias on every landing; returns net -> (low, high) y."""
    a, b, gate_n, gate_p = gate.nets
    via = kit.via("metal1", "metal2")
    half = via.size / 2 + via.lower_margin
    spans = {}

    # NMOS gate: the NMOS half's phase strap and the PMOS half's complement strap run out to both sides
    west, east = gate.columns[gate_n]
    ys = []
    for drawn in (gate.nmos, gate.pmos):
        strap = _strap(drawn, gate_n)
        cell.add_shape("metal1", Box(kit.snap(west - half), strap.y0, kit.snap(east + half), strap.y1), gate_n)
        for column in (west, east):
            straps.via_stack(cell, kit, column, strap.center[1], "metal1", "metal2", gate_n)
        ys.append(strap.center[1])
    spans[gate_n] = (min(ys), max(ys))

    # PMOS gate: vias on both straps in the middle gap
    column = gate.columns[gate_p][0]
    ys = []
    for drawn in (gate.nmos, gate.pmos):
        strap = _strap(drawn, gate_p)
        straps.via_stack(cell, kit, column, strap.center[1], "metal1", "metal2", gate_p)
        ys.append(strap.center[1])
    spans[gate_p] = (min(ys), max(ys))

    # a and b on their stubs
    for net, east in ((a, False), (b, True)):
        ys = [_stub(drawn, net, east).center[1] for drawn in (gate.nmos, gate.pmos)]
        spans[net] = (min(ys), max(ys))
    return spans


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

def build(kit_name: str = "sky130") -> Cell:
    kit = get_kit(kit_name)
    writer = for_kit(kit.name)
    sizes = SIZES[kit.name]
    snap = kit.snap
    wire2 = kit.wire("metal2").width
    cell = Cell("pixel_pwm")

    # comparator between the two bands, as its generator draws it
    block = comparator.build(kit.name)
    outline = block.outline(writer.footprint)
    # Row lines at the via pitch, the least that keeps the metal1 spacing between landings.
    pitch = kit.via("metal1", "metal2").pitch
    south = Channel(kit, SOUTH_BAND, EDGE, pitch)
    base = snap(south.y(len(SOUTH_BAND) - 1) + south.width / 2 + 0.25)
    cell.place(block, 0.0, base, prefix="x1_")
    ports = {label.net: label.box.moved(0.0, base) for label in block.labels}
    top = snap(base + outline.height)
    width = snap(outline.x1 + STRIP)

    # row lines run edge to edge, the jogs between their connections
    north = Channel(kit, NORTH_BAND + JOGS, snap(top + 0.5), pitch)
    for channel, nets in ((south, SOUTH_BAND), (north, NORTH_BAND)):
        for slot in range(len(nets)):
            channel.join(slot, snap(channel.width / 2))
            channel.join(slot, snap(width - channel.width / 2))
    diode_y = snap(north.y(north.slot("pd")) + north.width / 2 + 0.2)
    region_y = snap(north.y(len(NORTH_BAND) + len(JOGS) - 1) + north.width / 2 + 0.2)
    band_vss = north.slot("vss")

    # comparator's south edge down to the south band
    for net in ("vramp", "az", "az_b"):
        south.stub(cell, net, snap(ports[net].center[0]), base)
    band = ports["vss"]
    tie_x = snap(band.x0 + 1.0)
    straps.via_stack(cell, kit, tie_x, snap(band.center[1]), "metal2", "metal3", "vss")
    south.stub(cell, "vss", tie_x, band.center[1])

    # comparator's north edge up to the north band and the jogs
    for net in ("vdd", "vbias", "out", "out_b"):
        north.stub(cell, net, snap(ports[net].center[0]), top)

    # photodiode with its p+ ring, contacted on its south edge over the comparator's vin
    side = sizes["photodiode"]
    reach = guard_ring.clearance("ptap", kit=kit.name)
    pin_x = snap(ports["vin"].center[0])
    diode = Box(snap(reach + 0.3), snap(diode_y + reach), snap(reach + 0.3 + side), snap(diode_y + reach + side))
    if not diode.x0 < pin_x < diode.x1:
        raise ValueError("the comparator's vin lies outside the photodiode's width")
    cell.add_shape("ndiode", diode, "pd")
    tap = kit.via("ndiode", "li")
    contact_y = snap(diode.y0 + tap.size / 2 + tap.lower_margin)
    half = tap.size / 2
    cell.add_contact("ndiode", "li", Box(snap(pin_x - half), snap(contact_y - half), snap(pin_x + half),
                                         snap(contact_y + half)), "pd")
    straps.via_stack(cell, kit, pin_x, contact_y, "li", "metal2", "pd")
    ring, ring_geometry = guard_ring.ring(diode, "ptap", "vss", kit=kit.name, name="ring_photodiode")
    cell.place(ring)
    straps.vertical(cell, kit, "metal2", pin_x, contact_y, top, "pd")
    straps.via_stack(cell, kit, pin_x, north.y(north.slot("pd")), "metal1", "metal2", "pd")
    north.join(north.slot("pd"), pin_x)
    _tie(cell, kit, north, "vss", snap(ring_geometry.outer.x0 + 0.3), ring_geometry, band_vss)

    # switch rows: NMOS halves in a p+ ring, PMOS halves above in an n+ ring
    reach_n = guard_ring.clearance("ptap", kit=kit.name)
    reach_p = guard_ring.clearance("ntap", kit=kit.name)
    start = snap(ring_geometry.outer.x1 + RING_SPACE + 2.0 + reach_n)
    nmos_y = snap(region_y + reach_n)
    gates = _gates(kit, sizes, start, nmos_y, reach_n + kit.rules["ptap_to_nwell"] + reach_p)
    pmos_base = snap(gates[0].pmos.regions["pmos"].y0)

    # out and out_b rise from the comparator past the band to their jogs, clear of every column
    columns = [x for gate in gates for xs in gate.columns.values() for x in xs]
    for net in ("out", "out_b"):
        riser = snap(ports[net].center[0])
        if any(abs(x - riser) < RISER_CLEARANCE for x in columns):
            raise ValueError(f"a switch column lies within {RISER_CLEARANCE} um of the {net} riser at x {riser}")
    regions = {}
    for kind, y in (("nmos", nmos_y), ("pmos", pmos_base)):
        boxes = [getattr(gate, kind).regions[kind] for gate in gates]
        reaches = [Box(snap(column - 0.25), y, snap(column + 0.25), y + 0.1)
                   for gate in gates for column in gate.columns[gate.nets[2]]]
        regions[kind] = bounding(boxes + reaches)
    for gate in gates:
        cell.place(gate.nmos.cell)
        cell.place(gate.pmos.cell)
    ring_n, ring_n_geometry = guard_ring.ring(regions["nmos"], "ptap", "vss", kit=kit.name, name="ring_switches_n")
    ring_p, ring_p_geometry = guard_ring.ring(regions["pmos"], "ntap", "vdd", kit=kit.name, name="ring_switches_p")
    cell.place(ring_n)
    cell.place(ring_p)

    # hold and col up over the n+ ring, every other net down to its row line or jog
    hold_top = snap(ring_p_geometry.outer.y1 + kit.rules["nwell_over_ntap"] + 0.4)
    hold_columns = []
    col_columns = []
    # The NMOS gate's columns run up past the PMOS half, beside a and b, as the PMOS gate's does.
    for gate in gates:
        spans = _gate_wiring(cell, kit, gate)
        spans[gate.nets[2]] = (spans[gate.nets[2]][0], max(spans[gate.nets[2]][1], spans[gate.nets[3]][1]))
        for net, (low, high) in spans.items():
            for x in gate.columns[net]:
                if net == "hold":
                    straps.vertical(cell, kit, "metal2", x, low, hold_top, net)
                    hold_columns.append(x)
                elif net == "col":
                    straps.vertical(cell, kit, "metal2", x, low, hold_top, net)
                    straps.via_stack(cell, kit, x, hold_top, "metal1", "metal2", net)
                    col_columns.append(x)
                else:
                    north.stub(cell, net, x, high)

    # ring ties: p+ ring to the vss row line, n+ ring down over the p+ ring's west side to vdd
    _tie(cell, kit, north, "vss", snap(ring_n_geometry.outer.x1 - 0.3), ring_n_geometry, band_vss)
    _tie(cell, kit, north, "vdd", snap(ring_p_geometry.outer.x0 + 0.3), ring_p_geometry, north.slot("vdd"))

    # hold capacitor centred over the switches, its top plate out west on metal4 to a stack down to metal2
    params = {"w": sizes["hold"], "l": sizes["hold"], "nx": 1, "ny": 1}
    unit = writer.footprint("mim", params)
    devices = bounding([getattr(gate, kind).regions[kind] for gate in gates for kind in ("nmos", "pmos")])
    cap_x = snap(devices.center[0] - unit.box.width / 2)
    cap_y = snap(devices.center[1] - unit.box.height / 2)
    cell.add_device(Device("C1", "mim", cap_x, cap_y, params, {"top": "hold", "bottom": "vss"}))
    plate = unit.pin("top").box.moved(cap_x, cap_y)
    stack_x = snap(cap_x - 1.4)
    stack_y = snap(hold_top)
    plate_x = snap(plate.x0 + 0.3)
    straps.via_stack(cell, kit, stack_x, stack_y, "metal2", "metal4", "hold")
    straps.horizontal(cell, kit, "metal4", stack_y, stack_x, plate_x, "hold")
    straps.vertical(cell, kit, "metal4", plate_x, stack_y, plate.center[1], "hold")
    straps.horizontal(cell, kit, "metal2", stack_y, stack_x, max(hold_columns), "hold")

    # bottom plate out east on metal3 to the vss riser of the east strip
    bottom = unit.pin("bottom", 0).box.moved(cap_x, cap_y)
    vss_x = snap(outline.x1 + 0.5)
    tie_y = snap(bottom.y0 + 0.5)
    straps.horizontal(cell, kit, "metal3", tie_y, bottom.x1 - 0.3, vss_x, "vss")
    straps.via_stack(cell, kit, vss_x, tie_y, "metal2", "metal3", "vss")
    straps.vertical(cell, kit, "metal2", vss_x, south.y(south.slot("vss")), tie_y, "vss")
    for channel, slot in ((south, south.slot("vss")), (north, band_vss)):
        straps.via_stack(cell, kit, vss_x, channel.y(slot), "metal1", "metal2", "vss")

    # col runs the full height on the east strip, joined over the n+ ring
    height = snap(max(ring_geometry.outer.y1, cap_y + unit.box.height, hold_top + 0.4) + 0.4)
    col_x = snap(width - 0.5)
    cell.add_shape("metal2", Box(snap(col_x - wire2 / 2), 0.0, snap(col_x + wire2 / 2), height), "col")
    straps.via_stack(cell, kit, col_x, hold_top, "metal1", "metal2", "col")
    straps.horizontal(cell, kit, "metal1", hold_top, min(col_columns), col_x, "col", width=north.width)

    # jogs beside the photodiode clear of its ring
    for slot in range(north.slot("pd") + 1, len(north.nets)):
        if min(north.connections[slot]) < ring_geometry.outer.x1 + 1.0:
            raise ValueError(f"the {north.nets[slot]} jog reaches the photodiode's ring")

    south.draw(cell)
    north.draw(cell)
    _labels(cell, kit, south, north, col_x, pin_x, ports, hold_columns, hold_top)
    return cell


def _tie(cell: Cell, kit, channel: Channel, net: str, x: float, ring, slot: int) -> None:
    """A ring's south side down to its supply's row line."""
    y = kit.snap(ring.outer.y0 + ring.width / 2)
    straps.via_stack(cell, kit, x, y, "metal1", "metal2", net)
    channel.stub(cell, net, x, y, slot)


def _labels(cell: Cell, kit, south: Channel, north: Channel, col_x: float, pin_x: float, ports: dict,
            hold_columns: list, hold_top: float) -> None:
    snap = kit.snap
    wire2 = kit.wire("metal2").width

    def port(net: str, layer: str, box: Box) -> None:
        cell.add_label(net, layer, box, port=PORTS.index(net) + 1, direction=DIRECTIONS.get(net, "input"),
                       use=USES.get(net, "signal"))

    # row lines at the west edge, col at the south edge
    for channel, nets in ((south, SOUTH_BAND), (north, NORTH_BAND)):
        for slot, net in enumerate(nets):
            if net == "vss" and channel is north:
                continue
            y = channel.y(slot)
            port(net, "metal1", Box(0.0, snap(y - 0.07), 0.3, snap(y + 0.07)))
    port("col", "metal2", Box(snap(col_x - wire2 / 2), 0.0, snap(col_x + wire2 / 2), 0.3))

    # pd and out for the benches, hold and x for probes
    y = north.y(north.slot("pd"))
    port("pd", "metal2", Box(snap(pin_x - wire2 / 2), snap(y + 0.3), snap(pin_x + wire2 / 2), snap(y + 0.6)))
    box = ports["out"]
    x = snap(box.center[0])
    port("out", "metal2", Box(snap(x - wire2 / 2), snap(box.y1 + 0.1), snap(x + wire2 / 2), snap(box.y1 + 0.4)))
    x = hold_columns[0]
    cell.add_label("hold", "metal2", Box(snap(x - wire2 / 2), snap(hold_top - 0.5), snap(x + wire2 / 2),
                                         snap(hold_top - 0.3)))
    cell.add_label("x", "metal2", ports["x"])
