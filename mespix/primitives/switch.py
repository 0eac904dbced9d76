# ----------------------------------------------------------------------
# switch.py                        MOS switch with half-size dummies
# ----------------------------------------------------------------------
"""NMOS, PMOS or transmission-gate switch with a half-size dummy on each side."""

from __future__ import annotations

from dataclasses import dataclass, field

from mespix import straps
from mespix.cell import Box, Cell, Device, Shape, bounding
from mespix.kits import get_kit
from mespix.primitives import finger_rows, guard_ring
from mespix.writers import for_kit

KINDS = ("nmos", "pmos", "tgate")
TERMINALS = ("a", "b", "phase", "complement", "vss", "vdd")

# instance name suffixes, after the caller's prefix
SUFFIXES = {
    "main":      "M",
    "dummy_a":   "DA",
    "dummy_b":   "DB",
    "n_main":    "NM",
    "n_dummy_a": "NDA",
    "n_dummy_b": "NDB",
    "p_main":    "PM",
    "p_dummy_a": "PDA",
    "p_dummy_b": "PDB",
}


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    role: str
    name: str
    kind: str                  # kit device kind, nfet or pfet or their thick-oxide kinds
    w: float
    l: float
    nets: dict                 # d, g, s, b -> terminal (a, b, phase, complement, vss, vdd)


@dataclass(frozen=True)
class Placement:
    kind: str
    order: tuple               # roles from left to right
    parts: dict                # role -> Part
    halves: tuple              # roles of each half, NMOS half first in a tgate
    gate_up: dict              # half index -> True when the main gate goes to the upper strap
    kit: str = "sky130"

    def part(self, role: str) -> Part:
        return self.parts[role]

    def dummies(self) -> list[Part]:
        return [part for role, part in self.parts.items() if "dummy" in role]

    def connections(self, nets: dict | None = None) -> dict:
        """Net -> (instance, terminal) pairs, terminals d, g, s and b."""
        nets = {terminal: terminal for terminal in TERMINALS} | dict(nets or {})
        found = {}
        for role in self.order:
            part = self.parts[role]
            for terminal, net in part.nets.items():
                found.setdefault(nets[net], []).append((part.name, terminal))
        return found


@dataclass
class Drawn:
    cell: Cell
    terminals: dict                              # net -> list of Shape on metal
    regions: dict = field(default_factory=dict)  # nmos, pmos -> Box that a guard ring must enclose


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def dummy_width(w: float, device: str, kit: str = "sky130") -> float:
    rules = get_kit(kit)
    return max(rules.snap(w / 2), rules.rules[f"min_width_{device}"])


def _check(kind: str, device: str, w: float, l: float, kit: str, thick: bool) -> str:
    """The kit's device kind for one half of the switch, its size checked."""
    try:
        finger_rows.check_size(device, w, l, kit, thick)
    except finger_rows.RowsError as error:
        raise SwitchError(f"{kind} switch: {error}") from None
    return get_kit(kit).thick(device) if thick else device


def _half(prefix: str, device: str, w: float, l: float, gate: str, other: str, body: str, mirrored: bool,
          names: dict, kit: str, widths: dict) -> tuple[list[str], dict]:
    roles = {"main": f"{prefix}main", "dummy_a": f"{prefix}dummy_a", "dummy_b": f"{prefix}dummy_b"}
    dummy_a, dummy_b = (widths.get(roles[side], dummy_width(w, device, kit)) for side in ("dummy_a", "dummy_b"))
    parts = {
        roles["main"]:    Part(roles["main"], names[roles["main"]], device, w, l, {"d": "a", "g": gate, "s": "b", "b": body}),
        roles["dummy_a"]: Part(roles["dummy_a"], names[roles["dummy_a"]], device, dummy_a, l, {"d": "a", "g": other, "s": "a", "b": body}),
        roles["dummy_b"]: Part(roles["dummy_b"], names[roles["dummy_b"]], device, dummy_b, l, {"d": "b", "g": other, "s": "b", "b": body}),
    }
    order = [roles["dummy_a"], roles["main"], roles["dummy_b"]]
    if mirrored:
        order.reverse()
        main = parts[roles["main"]]
        parts[roles["main"]] = Part(main.role, main.name, device, w, l, {"d": "b", "g": gate, "s": "a", "b": body})
    return order, parts


def placement(kind: str, w: float, l: float, w_p: float | None = None, prefix: str = "",
              names: dict | None = None, kit: str = "sky130", thick: bool = False,
              dummy_widths: dict | None = None, l_p: float | None = None) -> Placement:
    """Order and connections of the devices; names maps roles (main, dummy_a, ...) to instance names.

    W_P and L_P size the PMOS half of a transmission gate, W and L by default.
    THICK draws every device of the switch with the kit's thick-oxide transistors. DUMMY_WIDTHS
    maps dummy roles to widths in um, and a dummy not named there is drawn at half size.
    """
    get_kit(kit)
    if kind not in KINDS:
        raise SwitchError(f"unknown switch kind {kind!r}; use {', '.join(KINDS)}")
    if kind == "tgate":
        roles = [role for role in SUFFIXES if role[:2] in ("n_", "p_")]
    else:
        roles = ["main", "dummy_a", "dummy_b"]
    names = dict(names or {})
    unknown = sorted(set(names) - set(roles))
    if unknown:
        raise SwitchError(f"{kind} switch has no role {', '.join(unknown)}; its roles are {', '.join(roles)}")
    names = {role: names.get(role, f"{prefix}{SUFFIXES[role]}") for role in roles}
    if len(set(names.values())) != len(names):
        raise SwitchError(f"instance names of the {kind} switch repeat: {sorted(names.values())}")
    widths = dict(dummy_widths or {})
    unknown = sorted(set(widths) - {role for role in roles if "dummy" in role})
    if unknown:
        raise SwitchError(f"{kind} switch has no dummy {', '.join(unknown)}; its dummies are "
                          f"{', '.join(role for role in roles if 'dummy' in role)}")

    # dummies of their own widths
    l_p = l if l_p is None else l_p
    for role, width in widths.items():
        pmos = kind == "pmos" or role.startswith("p_")
        _check(kind, "pfet" if pmos else "nfet", width, l_p if role.startswith("p_") else l, kit, thick)

    if kind == "nmos":
        device = _check(kind, "nfet", w, l, kit, thick)
        order, parts = _half("", device, w, l, "phase", "complement", "vss", False, names, kit, widths)
        return Placement(kind, tuple(order), parts, (tuple(order),), {0: True}, kit)
    if kind == "pmos":
        device = _check(kind, "pfet", w, l, kit, thick)
        order, parts = _half("", device, w, l, "phase", "complement", "vdd", False, names, kit, widths)
        return Placement(kind, tuple(order), parts, (tuple(order),), {0: True}, kit)

    # The PMOS half is mirrored, so both b sides meet in the middle, and its main gate goes down, so the
    # upper straps of both halves carry phase.
    w_p = w if w_p is None else w_p
    n_device = _check(kind, "nfet", w, l, kit, thick)
    p_device = _check(kind, "pfet", w_p, l_p, kit, thick)
    n_order, n_parts = _half("n_", n_device, w, l, "phase", "complement", "vss", False, names, kit, widths)
    p_order, p_parts = _half("p_", p_device, w_p, l_p, "complement", "phase", "vdd", True, names, kit, widths)
    return Placement(kind, tuple(n_order + p_order), n_parts | p_parts, (tuple(n_order), tuple(p_order)),
                     {0: True, 1: False}, kit)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@dataclass
class _Row:
    """One half drawn about y = 0: devices, bridges, dummy straps and gate pads."""
    device: str                # nfet or pfet, whatever the oxide
    devices: list
    shapes: list
    contacts: list
    reach: list                # bridges and metal2 straps of a and b
    outer: dict                # side (a, b) -> via on the dummy's outer column
    upper: tuple               # (net, pads joined to the strap, pads left free)
    lower: tuple
    box: Box

    def moved(self, dx: float) -> _Row:
        def shift(pads):
            return [pad.moved(dx, 0.0) for pad in pads]

        return _Row(self.device, [device.moved(dx, 0.0) for device in self.devices], shift(self.shapes),
                    [(lower, upper, box.moved(dx, 0.0), net) for lower, upper, box, net in self.contacts],
                    shift(self.reach), {side: box.moved(dx, 0.0) for side, box in self.outer.items()},
                    (self.upper[0], shift(self.upper[1]), shift(self.upper[2])),
                    (self.lower[0], shift(self.lower[1]), shift(self.lower[2])), self.box.moved(dx, 0.0))


def _via_at(x: float, y: float, kit) -> Box:
    half = kit.via("metal1", "metal2").size / 2
    return Box(kit.snap(x - half), kit.snap(y - half), kit.snap(x + half), kit.snap(y + half))


def _row(layout: Placement, roles: tuple, gate_up: bool, nets: dict, kit) -> _Row:
    writer = for_kit(kit.name)
    parts = [layout.parts[role] for role in roles]
    device = kit.polarity(parts[0].kind)
    gap = kit.rules["diff_spacing"] - (2 * kit.rules["nwell_over_pdiff"] if device == "pfet" else 0.0)

    # devices in a row, centred on y = 0
    devices, placed, x = [], {}, 0.0
    for index, part in enumerate(parts):
        params = {"w": part.w, "l": part.l, "nf": 1, "guard": 0}
        footprint = writer.footprint(part.kind, params)
        if index:
            x = kit.snap(x + gap)
        y = kit.snap(-footprint.box.height / 2)
        devices.append(Device(part.name, part.kind, x, y, params, {terminal: nets[net] for terminal, net in part.nets.items()}))
        placed[part.role] = {terminal: [pin.moved(x, y) for pin in pins] for terminal, pins in footprint.pins.items()}
        placed[part.role]["box"] = footprint.box.moved(x, y)
        x = kit.snap(x + footprint.box.width)

    main_role = next(role for role in roles if role.endswith("main"))
    columns = sorted(placed[main_role]["d"] + placed[main_role]["s"], key=lambda shape: shape.box.x0)
    shapes, contacts, reach, outer = [], [], [], {}

    # bridge from each dummy to the main device, metal2 across the dummy
    for role in roles:
        if role == main_role:
            continue
        side = "a" if role.endswith("dummy_a") else "b"
        dummy = sorted(placed[role]["d"] + placed[role]["s"], key=lambda shape: shape.box.x0)
        left = roles.index(role) < roles.index(main_role)
        near, far = (dummy[-1], dummy[0]) if left else (dummy[0], dummy[-1])
        facing = columns[0] if left else columns[-1]
        span = Box(min(near.box.x0, facing.box.x0), max(near.box.y0, facing.box.y0),
                   max(near.box.x1, facing.box.x1), min(near.box.y1, facing.box.y1))
        bridge, outer[side] = _via_at(span.center[0], 0.0, kit), _via_at(far.box.center[0], 0.0, kit)
        margin = kit.via("metal1", "metal2").upper_margin

        # A dummy's column can be shorter than the bridge's landing, which would leave a
        # notch beside the main device's column, so the bridge spans the landing's height.
        landing = bridge.grown(kit.via("metal1", "metal2").lower_margin)
        span = Box(span.x0, min(span.y0, kit.snap(landing.y0)), span.x1, max(span.y1, kit.snap(landing.y1)))
        across = Box(min(bridge.x0, outer[side].x0) - margin, bridge.y0 - margin,
                     max(bridge.x1, outer[side].x1) + margin, bridge.y1 + margin)
        contacts += [("metal1", "metal2", bridge, nets[side]), ("metal1", "metal2", outer[side], nets[side])]
        for shape in (Shape("metal1", span, nets[side]), Shape("metal2", across, nets[side])):
            shapes.append(shape)
            reach.append(shape)

        # A narrow dummy's outer column and its landing can fall under the metal1 area,
        # so the landing is widened away from the row.
        landing = outer[side].grown(kit.via("metal1", "metal2").lower_margin)
        pad = straps.widened_to_area(landing, kit.wire("metal1").area, left, kit.grid)
        if pad != landing:
            shapes.append(Shape("metal1", pad, nets[side]))

    # The main gate's pads go to one strap and the dummies' to the other. A pad left free is
    # grown away from its device to the metal1 minimum area.
    area = kit.wire("metal1").area
    gate = layout.parts[main_role].nets["g"]
    other = next(part.nets["g"] for part in parts if part.role != main_role)
    upper_used, upper_free, lower_used, lower_free = [], [], [], []
    for role in roles:
        pads = sorted(placed[role]["g"], key=lambda shape: shape.box.y0)
        low, high = pads[0].box, pads[-1].box
        net = gate if role == main_role else other
        if (role == main_role) == gate_up:
            upper_used.append(high)
            free = straps.grown_to_area(low, area, False, kit.grid)
            lower_free.append(free)
        else:
            lower_used.append(low)
            free = straps.grown_to_area(high, area, True, kit.grid)
            upper_free.append(free)
        if free not in (low, high):
            shapes.append(Shape("metal1", free, nets[net]))
    upper_net, lower_net = (gate, other) if gate_up else (other, gate)

    box = bounding([placed[role]["box"] for role in roles] + [shape.box for shape in shapes])
    return _Row(device, devices, shapes, contacts, reach, outer, (upper_net, upper_used, upper_free),
                (lower_net, lower_used, lower_free), box)


def _strap_limits(row: _Row, spacing: float) -> tuple[float, float]:
    """Lowest bottom edge of the upper strap and highest top edge of the lower strap."""
    _, used, free = row.upper
    upper = max([pad.y1 + spacing for pad in free] + [pad.y0 for pad in used])
    _, used, free = row.lower
    lower = min([pad.y0 - spacing for pad in free] + [pad.y1 for pad in used])
    return upper, lower


def _straps(row: _Row, upper: float, lower: float, height: float, nets: dict, cell: Cell) -> dict:
    found = {}
    for (net, used, _), strap in ((row.upper, Box(row.box.x0, upper, row.box.x1, upper + height)),
                                  (row.lower, Box(row.box.x0, lower - height, row.box.x1, lower))):
        found[net] = strap
        cell.add_shape("metal1", strap, nets[net])
        for pad in used:
            cell.add_shape("metal1", Box(pad.x0, min(pad.y0, strap.y0), pad.x1, max(pad.y1, strap.y1)), nets[net])
    return found


def draw(layout: Placement, nets: dict | None = None, name: str | None = None, gap: float | None = None) -> Drawn:
    """The switch as a cell with its lower-left corner at (0, 0), and each net's metal for straps."""
    kit = get_kit(layout.kit)
    nets = {terminal: terminal for terminal in TERMINALS} | dict(nets or {})
    unknown = sorted(set(nets) - set(TERMINALS))
    if unknown:
        raise SwitchError(f"switch has no terminal {', '.join(unknown)}; its terminals are {', '.join(TERMINALS)}")
    via = kit.via("metal1", "metal2")
    strap = kit.snap(via.size + 2 * via.lower_margin)
    spacing = kit.wire("metal1").spacing

    rows = [_row(layout, roles, layout.gate_up[index], nets, kit) for index, roles in enumerate(layout.halves)]
    limits = [_strap_limits(row, spacing) for row in rows]
    upper = kit.snap(max(limit[0] for limit in limits))
    lower = kit.snap(min(limit[1] for limit in limits))

    # halves side by side, the gap leaving room for a tgate's two guard rings
    if gap is None:
        gap = guard_ring.clearance("ptap", kit=kit.name) + kit.rules["ptap_to_nwell"] + guard_ring.clearance("ntap", kit=kit.name)
    gap = kit.snap(gap)
    x, moved = 0.0, []
    for row in rows:
        moved.append(row.moved(kit.snap(x - row.box.x0)))
        x = kit.snap(x + row.box.width + gap)

    local = Cell("local")
    terminals = {nets[terminal]: [] for terminal in ("a", "b", "phase", "complement")}
    regions, straps = {}, []
    for row in moved:
        for device in row.devices:
            local.add_device(device)
        local.shapes += row.shapes
        for lower_layer, upper_layer, box, net in row.contacts:
            local.add_contact(lower_layer, upper_layer, box, net)
        straps.append(_straps(row, upper, lower, strap, nets, local))
        for net, box in straps[-1].items():
            terminals[nets[net]].append(Shape("metal1", box, nets[net]))
        terminals[nets["a"]] += [shape for shape in row.reach if shape.net == nets["a"]]
        terminals[nets["b"]] += [shape for shape in row.reach if shape.net == nets["b"]]
        half = Box(row.box.x0, lower - strap, row.box.x1, upper + strap)
        regions["pmos" if row.device == "pfet" else "nmos"] = half
        if row.device == "pfet":
            local.add_shape("nwell", half.grown(kit.rules["nwell_over_pdiff"]), nets["vdd"])
    if len(moved) == 2:
        _join_halves(local, straps, [row.outer for row in moved], terminals, nets, kit)

    # lower-left corner to (0, 0)
    bottom = kit.snap(lower - strap)
    cell = Cell(name or f"switch_{layout.kind}")
    cell.place(local, 0.0, -bottom)
    terminals = {net: [shape.moved(0.0, -bottom) for shape in shapes] for net, shapes in terminals.items()}
    regions = {kind: box.moved(0.0, -bottom) for kind, box in regions.items()}
    return Drawn(cell, terminals, regions)


def _join_halves(cell: Cell, straps: list, outer: list, terminals: dict, nets: dict, kit) -> None:
    via = kit.via("metal1", "metal2")
    inset, margin = via.lower_margin, via.upper_margin

    def add(layer, box, net):
        shape = Shape(layer, box, nets[net])
        cell.shapes.append(shape)
        terminals[nets[net]].append(shape)

    # gate straps over the gap on metal2
    for net in ("phase", "complement"):
        left, right = straps[0][net], straps[1][net]
        first = Box(kit.snap(left.x1 - inset - via.size), left.y0 + inset, kit.snap(left.x1 - inset), left.y1 - inset)
        second = Box(kit.snap(right.x0 + inset), right.y0 + inset, kit.snap(right.x0 + inset + via.size), right.y1 - inset)
        cell.add_contact("metal1", "metal2", first, nets[net])
        cell.add_contact("metal1", "metal2", second, nets[net])
        add("metal2", Box(first.x0 - margin, first.y0 - margin, second.x1 + margin, second.y1 + margin), net)

    # b meets in the middle on metal2, a goes over the top
    n_outer, p_outer = outer
    add("metal2", Box(n_outer["b"].x0 - margin, n_outer["b"].y0 - margin, p_outer["b"].x1 + margin, p_outer["b"].y1 + margin), "b")
    top = max(strap.y1 for strap in straps[0].values())
    track_y0 = kit.snap(top + kit.wire("metal2").spacing)
    track_y1 = kit.snap(track_y0 + via.size + 2 * margin)
    left, right = n_outer["a"], p_outer["a"]
    add("metal2", Box(left.x0 - margin, left.y0 - margin, left.x1 + margin, track_y1), "a")
    add("metal2", Box(left.x0 - margin, track_y0, right.x1 + margin, track_y1), "a")
    add("metal2", Box(right.x0 - margin, right.y0 - margin, right.x1 + margin, track_y1), "a")
