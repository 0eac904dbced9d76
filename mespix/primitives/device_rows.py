# ----------------------------------------------------------------------
# device_rows.py                   device rows beside a track channel
# ----------------------------------------------------------------------
"""Rows of single devices and switches, their pins readied for stubs."""

from __future__ import annotations

from dataclasses import dataclass, field

from mespix import straps
from mespix.cell import Box, Cell, Device
from mespix.primitives import finger_rows, switch
from mespix.writers import for_kit

KINDS = ("nfet", "pfet")
SWITCHES = {"nfet": "nmos", "pfet": "pmos"}    # the switch kind that fits each row
BODIES = {"nfet": "vss", "pfet": "vdd"}
SUPPLIES = ("vdd", "vss")

DEVICE_GAP      = 1.2     # room for a gate via on the left and a jogged column on the right
SIDE_VIA        = 0.35    # centre of a jogged via beyond the device outline
GATE_INSET      = 0.2     # left end of a device's place to its gate via
PHASE_EXIT      = 0.45    # end of the phase strap to its via
COMPLEMENT_EXIT = 1.05    # end of the longer gate strap to the complement via


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    """A switch entry of a row: kind nmos or pmos, a size name, roles to instance names, terminals to nets.

    A thick switch is drawn with the kit's thick-oxide transistors, its dummies too. DUMMIES names
    a size that holds the widths of dummies a and b in um, and without it both are half-size.
    """
    kind: str
    size: str
    names: dict
    nets: dict
    name: str = "switch"
    thick: bool = False
    dummies: str | None = None


@dataclass
class Row:
    """One device row drawn about y = 0, with the metal2 stubs it still needs."""
    cell: Cell
    region: Box
    channel: list = field(default_factory=list)     # (net, x, y) of stubs towards the track channel
    supply: list = field(default_factory=list)      # (net, x, y) of stubs towards the ring
    gates: dict = field(default_factory=dict)       # device -> (x, y) of its gate via


# ----------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------

def place_device(row: Row, kit, kind: str, name: str, size, left: str, right: str, gate: str, x: float,
                 towards_channel: int, stubbed: bool = True) -> float:
    """One device at x with its pins readied for stubs; returns its right edge.

    The gate via of a device that is not STUBBED is left for the caller, who finds it in row.gates.
    """
    w, l = size
    params = {"w": w, "l": l, "nf": 1, "guard": 0}
    footprint = for_kit(kit.name).footprint(kind, params)
    y = kit.snap(-footprint.box.height / 2)
    row.cell.add_device(Device(name, kind, x, y, params, {"d": left, "s": right, "g": gate, "b": BODIES[kind]}))
    outline = footprint.box.moved(x, y)
    left_column, right_column = (pin.box.moved(x, y) for pin in (footprint.pin("d"), footprint.pin("s")))
    pads = sorted((pin.box.moved(x, y) for pin in footprint.pins["g"]), key=lambda box: box.y0)
    used, free = (pads[0], pads[-1]) if towards_channel < 0 else (pads[-1], pads[0])
    via = kit.via("metal1", "metal2")
    half = via.size / 2 + via.lower_margin

    # left column: via in place
    # A narrow device's column and landing can fall under the metal1 area, so the
    # landing is widened away from the device.
    column_x = left_column.center[0]
    straps.via_stack(row.cell, kit, column_x, 0.0, "metal1", "metal2", left)
    landing = Box(kit.snap(column_x - half), kit.snap(-half), kit.snap(column_x + half), kit.snap(half))
    pad = straps.widened_to_area(landing, kit.wire("metal1").area, True, kit.grid)
    if pad != landing:
        row.cell.add_shape("metal1", pad, left)
    (row.supply if left in SUPPLIES else row.channel).append((left, column_x, 0.0))

    # right column: jogged out beside the device
    side_x = kit.snap(outline.x1 + SIDE_VIA)
    row.cell.add_shape("metal1", Box(right_column.x0, -half, side_x + half, half), right)
    straps.via_stack(row.cell, kit, side_x, 0.0, "metal1", "metal2", right)
    (row.supply if right in SUPPLIES else row.channel).append((right, side_x, 0.0))

    # gate: the pad facing the channel, drawn out to a via left of the device
    gate_x = kit.snap(outline.x0 - SIDE_VIA)
    pad_y = kit.snap(used.center[1])
    row.cell.add_shape("metal1", Box(gate_x - half, used.y0, used.x1, used.y1), gate)
    straps.via_stack(row.cell, kit, gate_x, pad_y, "metal1", "metal2", gate)
    row.gates[name] = (gate_x, pad_y)
    if stubbed:
        row.channel.append((gate, gate_x, pad_y))

    # pad left free, grown to the metal1 minimum area
    grown = straps.grown_to_area(free, kit.wire("metal1").area, towards_channel < 0, kit.grid)
    if grown != free:
        row.cell.add_shape("metal1", grown, gate)
    return kit.snap(side_x + half)


def place_switch(row: Row, kit, entry: Switch, size, x: float, dummies=None) -> float:
    """A switch with its two dummies at x, a on the left and b on the right; returns its right edge.

    DUMMIES gives the widths of dummies a and b, or None for half-size ones.
    """
    w, l = size
    widths = dict(zip(("dummy_a", "dummy_b"), dummies)) if dummies is not None else None
    layout = switch.placement(entry.kind, w, l, names=entry.names, kit=kit.name, thick=entry.thick,
                              dummy_widths=widths)
    nets = {terminal: terminal for terminal in switch.TERMINALS} | dict(entry.nets)
    drawn = switch.draw(layout, entry.nets, name=entry.name)
    main = drawn.cell.device(layout.part("main").name)
    footprint = for_kit(kit.name).footprint(main.kind, main.params)
    dy = kit.snap(-(main.y + footprint.box.height / 2))
    dx = kit.snap(x - drawn.cell.outline(for_kit(kit.name).footprint).x0)
    row.cell.place(drawn.cell, dx, dy)
    moved = {net: [shape.moved(dx, dy) for shape in shapes] for net, shapes in drawn.terminals.items()}
    phase, complement, a, b = (nets[terminal] for terminal in ("phase", "complement", "a", "b"))

    # phase and complement leave beyond the right end of their straps, away from a
    upper = max((shape for shape in moved[phase] if shape.layer == "metal1"), key=lambda shape: shape.box.y1).box
    lower = min((shape for shape in moved[complement] if shape.layer == "metal1"), key=lambda shape: shape.box.y0).box
    phase_x = kit.snap(upper.x1 + PHASE_EXIT)
    complement_x = kit.snap(max(lower.x1, upper.x1) + COMPLEMENT_EXIT)
    row.cell.add_shape("metal1", Box(upper.x1 - 0.1, upper.y0, phase_x + 0.16, upper.y1), phase)
    row.cell.add_shape("metal1", Box(lower.x1 - 0.1, lower.y0, complement_x + 0.16, lower.y1), complement)
    straps.via_stack(row.cell, kit, phase_x, upper.center[1], "metal1", "metal2", phase)
    row.channel.append((phase, phase_x, upper.center[1]))
    straps.via_stack(row.cell, kit, complement_x, lower.center[1], "metal1", "metal2", complement)
    row.channel.append((complement, complement_x, lower.center[1]))

    # a and b from the ends of their metal2 straps
    via = kit.via("metal1", "metal2")
    inset = via.size / 2 + via.upper_margin
    strap = min((shape.box for shape in moved[a] if shape.layer == "metal2"), key=lambda box: box.x0)
    outside_x = kit.snap(x - SIDE_VIA)
    row.cell.add_shape("metal2", Box(outside_x - kit.wire("metal2").width / 2, strap.y0, strap.x1, strap.y1), a)
    row.channel.append((a, outside_x, strap.center[1]))
    strap = max((shape.box for shape in moved[b] if shape.layer == "metal2"), key=lambda box: box.x1)
    row.channel.append((b, kit.snap(strap.x1 - inset), strap.center[1]))
    return kit.snap(complement_x + 0.16)


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def _check_dummies(kit, kind: str, entry: Switch, sizes: dict, what: str) -> None:
    if entry.dummies not in sizes:
        raise RowError(f"{what} asks for dummy widths {entry.dummies!r}, which the sizes do not hold")
    widths = sizes[entry.dummies]
    if not isinstance(widths, (list, tuple)) or len(widths) != 2:
        raise RowError(f"dummy widths {entry.dummies!r} must be (W of dummy a, W of dummy b) in um, not {widths!r}")
    for width in widths:
        try:
            finger_rows.check_size(kind, width, sizes[entry.size][1], kit.name, entry.thick)
        except finger_rows.RowsError as error:
            raise RowError(f"{what} dummy: {error}") from None


def _check(kit, kind: str, entries, sizes: dict, towards_channel, direct) -> None:
    if kind not in KINDS:
        raise RowError(f"unknown device kind {kind!r}; use {' or '.join(KINDS)}")
    if isinstance(towards_channel, bool) or towards_channel not in (1, -1):
        raise RowError(f"towards_channel is +1 for a channel above the row or -1 below, not {towards_channel!r}")
    if isinstance(direct, str):
        raise RowError(f"direct is a collection of nets, not the string {direct!r}")
    if isinstance(entries, str) or not isinstance(entries, (list, tuple)) or not entries:
        raise RowError(f"a row needs a list of entries, not {entries!r}")
    for entry in entries:
        if isinstance(entry, Switch):
            if entry.kind != SWITCHES[kind]:
                raise RowError(f"a {entry.kind} switch does not fit a row of {kind} devices; "
                               f"use a {SWITCHES[kind]} switch")
            key, what, thick = entry.size, f"switch {entry.name}", entry.thick
            if not isinstance(thick, bool):
                raise RowError(f"{what} takes thick as True or False, not {thick!r}")
        elif isinstance(entry, tuple) and len(entry) == 5 and all(isinstance(item, str) and item for item in entry):
            key, what, thick = entry[1], entry[0], False
        else:
            raise RowError(f"row entry {entry!r} is neither (name, size, left, right, gate) nor a Switch")
        if key not in sizes:
            raise RowError(f"{what} asks for size {key!r}, which the sizes do not hold")
        size = sizes[key]
        if not isinstance(size, (list, tuple)) or len(size) != 2:
            raise RowError(f"size {key!r} must be (W, L) in um, not {size!r}")
        try:
            finger_rows.check_size(kind, *size, kit.name, thick)
        except finger_rows.RowsError as error:
            raise RowError(f"{what}: {error}") from None
        if isinstance(entry, Switch) and entry.dummies is not None:
            _check_dummies(kit, kind, entry, sizes, what)


def draw(kit, kind: str, entries: list, sizes: dict, towards_channel: int, direct=(), name: str | None = None) -> Row:
    """The entries left to right about y = 0, for a channel above (+1) or below (-1) the row.

    An entry is a device (name, size, left, right, gate) or a Switch, its size a name in SIZES,
    which holds (W, L) in um. Gates on the nets in DIRECT get no stub towards the channel.
    """
    _check(kit, kind, entries, sizes, towards_channel, direct)
    writer = for_kit(kit.name)
    row = Row(Cell(name or f"row_{kind}"), Box(0, 0, 0, 0))
    x = 0.0
    for entry in entries:
        if isinstance(entry, Switch):
            dummies = sizes[entry.dummies] if entry.dummies is not None else None
            x = kit.snap(place_switch(row, kit, entry, sizes[entry.size], x + SIDE_VIA + GATE_INSET, dummies)
                         + DEVICE_GAP - SIDE_VIA - GATE_INSET)
            continue
        device, size, left, right, gate = entry
        x = kit.snap(place_device(row, kit, kind, device, sizes[size], left, right, gate, x + SIDE_VIA + GATE_INSET,
                                  towards_channel, gate not in direct) + DEVICE_GAP - SIDE_VIA - GATE_INSET)
    row.region = row.cell.outline(writer.footprint)
    return row
