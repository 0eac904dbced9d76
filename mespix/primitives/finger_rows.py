# ----------------------------------------------------------------------
# finger_rows.py                   rows of matched single-finger devices
# ----------------------------------------------------------------------
"""Rows of single-finger devices joined on metal1 tracks by metal2 stubs."""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

from mespix import straps
from mespix.cell import Box, Cell, Device, bounding
from mespix.kits import get_kit
from mespix.primitives.channel import riser_pitch, track_pitch
from mespix.primitives.order import DUMMY
from mespix.writers import for_kit

KINDS = ("nfet", "pfet")
SIDES = ("west", "east")


class RowsError(ValueError):
    pass


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Placement:
    rows: tuple[str, ...]          # one string a row, top row first
    kind: str                      # nfet or pfet
    w: float
    l: float
    terminals: dict                # letter -> {d, g, s} terminals, dummies wholly on the body
    names: dict                    # (row, column) -> instance name
    body: str = "b"
    kit: str = "sky130"

    def positions(self, letter: str) -> list[tuple[int, int]]:
        return [(row, column) for row, text in enumerate(self.rows) for column, cell in enumerate(text) if cell == letter]

    def dummies(self) -> list[tuple[int, int]]:
        return self.positions(DUMMY)

    def centroid(self, letter: str) -> tuple[Fraction, Fraction]:
        cells = self.positions(letter)
        if not cells:
            raise RowsError(f"no finger of {letter} is placed")
        return (Fraction(sum(row for row, _ in cells), len(cells)),
                Fraction(sum(column for _, column in cells), len(cells)))

    def nets(self, letter: str) -> dict:
        if letter == DUMMY:
            return {terminal: self.body for terminal in ("d", "g", "s")}
        return dict(self.terminals[letter])

    def terminal_names(self) -> list[str]:
        """Every terminal in use, in the order the letters name them, the body last."""
        found = [net for letter in self.terminals for net in self.terminals[letter].values()]
        return list(dict.fromkeys(found + [self.body]))


def check_count(what: str, value, least: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise RowsError(f"{what} must be an integer, not {value!r}")
    if value < least:
        raise RowsError(f"{what} is {value}; it must be at least {least}")


def check_size(kind: str, w, l, kit: str, thick: bool = False) -> None:
    rules = get_kit(kit).rules
    if kind not in KINDS:
        raise RowsError(f"unknown device kind {kind!r}; use {' or '.join(KINDS)}")
    if thick:
        try:
            kind = get_kit(kit).thick(kind)
        except KeyError as error:
            raise RowsError(error.args[0]) from None
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RowsError(f"{kind} {name} must be a number of um, not {value!r}")
    if w < rules[f"min_width_{kind}"] - 1e-9:
        raise RowsError(f"{kind} width {w} um is under the kit's minimum {rules[f'min_width_{kind}']} um")
    if l < rules[f"min_length_{kind}"] - 1e-9:
        raise RowsError(f"{kind} length {l} um is under the kit's minimum {rules[f'min_length_{kind}']} um")


def with_dummies(sequences: list[list[str]], dummies: int) -> tuple[str, ...]:
    return tuple(DUMMY * dummies + "".join(sequence) + DUMMY * dummies for sequence in sequences)


def default_names(rows: tuple[str, ...], prefix: str) -> dict:
    """PREFIX, letter and count in reading order: MA1, MA2, MB1, ..., MD1."""
    counters, names = {}, {}
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            counters[letter] = counters.get(letter, 0) + 1
            names[row, column] = f"{prefix}{letter}{counters[letter]}"
    return names


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@dataclass
class Drawn:
    cell: Cell
    risers: dict                   # net -> metal2 Box joining its tracks
    region: Box                    # everything drawn, for a guard ring


@dataclass(frozen=True)
class _Finger:
    """Pins of one finger relative to its row: columns at y = 0, gate via above."""
    box: Box
    drain_x: float
    source_x: float
    gate: tuple[float, float]
    free_pad: Box | None           # bottom gate pad grown to the metal1 minimum area, where it had to grow
    low: float                     # lowest metal1 of the finger
    high: float                    # highest metal1 of the finger


def _finger(place: Placement, kit) -> tuple[dict, _Finger]:
    writer = for_kit(kit.name)
    params = {"w": place.w, "l": place.l, "nf": 1, "guard": 0}
    footprint = writer.footprint(place.kind, params)
    via = kit.via("metal1", "metal2")
    landing = via.size + 2 * via.lower_margin
    dy = kit.snap(-footprint.box.height / 2)
    drain, source = (footprint.pin(terminal).box.moved(0.0, dy) for terminal in ("d", "s"))

    # two stubs side by side
    needed = via.size + 2 * via.upper_margin + kit.wire("metal2").spacing
    if source.center[0] - drain.center[0] < needed - 1e-9:
        raise RowsError(f"l {place.l} um leaves the drain and source columns {source.center[0] - drain.center[0]:.3f} um "
                        f"apart, under the {needed:.2f} um that two stubs need")

    pads = sorted((pad.box.moved(0.0, dy) for pad in footprint.pins["g"]), key=lambda box: box.y0)
    bottom, top = pads[0], pads[-1]
    gate = (kit.snap(top.center[0]), kit.snap(top.y0 + landing / 2))
    grown = straps.grown_to_area(bottom, kit.wire("metal1").area, False, kit.grid)
    finger = _Finger(footprint.box.moved(0.0, dy), kit.snap(drain.center[0]), kit.snap(source.center[0]), gate,
                     grown if grown != bottom else None, min(grown.y0, drain.y0), max(top.y1, gate[1] + landing / 2))
    return params, finger


def _sides(place: Placement, risers: dict | None) -> dict:
    terminals = place.terminal_names()
    if risers is None:
        return {terminal: SIDES[index % 2] for index, terminal in enumerate(terminals)}
    missing = [terminal for terminal in terminals if terminal not in risers]
    unknown = sorted(set(risers) - set(terminals))
    wrong = sorted(terminal for terminal, side in risers.items() if side not in SIDES)
    if missing:
        raise RowsError(f"no riser side given for {', '.join(missing)}")
    if unknown:
        raise RowsError(f"riser sides given for unknown terminals {', '.join(unknown)}")
    if wrong:
        raise RowsError(f"riser sides of {', '.join(wrong)} are not {' or '.join(SIDES)}")
    return dict(risers)


def draw(place: Placement, nets: dict | None = None, name: str = "rows", risers: dict | None = None) -> Drawn:
    """The rows with their tracks, each net's tracks joined by one metal2 riser at the west or east end.

    Below each row run the metal1 tracks of its drains and sources, above it those
    of its gates. Each finger reaches them with vertical metal2 stubs, the
    drain and source downwards and the gate upwards, so no two stubs cross.
    """
    kit = get_kit(place.kit)
    terminals = place.terminal_names()
    nets = {terminal: terminal for terminal in terminals} | dict(nets or {})
    unknown = sorted(set(nets) - set(terminals))
    if unknown:
        raise RowsError(f"no terminal {', '.join(unknown)}; the terminals are {', '.join(terminals)}")
    sides = _sides(place, risers)
    params, finger = _finger(place, kit)
    via = kit.via("metal1", "metal2")
    landing = kit.snap(via.size + 2 * via.lower_margin)
    spacing = kit.wire("metal1").spacing
    track_step, riser_step = track_pitch(kit), riser_pitch(kit)
    gap = kit.rules["diff_spacing"] - (2 * kit.rules["nwell_over_pdiff"] if place.kind == "pfet" else 0.0)
    pitch = kit.snap(finger.box.width + gap)

    def up(value):
        return math.ceil(round(value / kit.grid, 6)) * kit.grid

    # terminals on one net
    net_order = list(dict.fromkeys(nets[terminal] for terminal in terminals))
    side_of = {}
    for terminal in terminals:
        if side_of.setdefault(nets[terminal], sides[terminal]) != sides[terminal]:
            raise RowsError(f"terminals on net {nets[terminal]} ask for risers on both sides")

    def wired(letter, terminal):
        return nets[place.nets(letter)[terminal]]

    # heights from the bottom row up
    centres, tracks = {}, {}
    last = None
    for row in reversed(range(len(place.rows))):
        letters = list(place.rows[row])
        below = sorted({wired(letter, terminal) for letter in letters for terminal in ("d", "s")}, key=net_order.index)
        above = sorted({wired(letter, "g") for letter in letters}, key=net_order.index)
        for net in reversed(below):
            last = 0.0 if last is None else kit.snap(last + track_step)
            tracks[row, "below", net] = last
        centres[row] = kit.snap(up(last + landing / 2 + spacing - finger.low))
        last = kit.snap(up(centres[row] + finger.high + spacing + landing / 2) - track_step)
        for net in above:
            last = kit.snap(last + track_step)
            tracks[row, "above", net] = last

    # fingers and their stubs
    cell = Cell(name)
    spans = {key: [] for key in tracks}
    for row, text in enumerate(place.rows):
        centre = centres[row]
        for column, letter in enumerate(text):
            x = kit.snap(column * pitch)
            device_nets = {key: wired(letter, key) for key in ("d", "g", "s")} | {"b": nets[place.body]}
            cell.add_device(Device(place.names[row, column], place.kind, x, kit.snap(centre + finger.box.y0),
                                   dict(params), device_nets))
            for key, column_x in (("d", finger.drain_x), ("s", finger.source_x)):
                stub_x = kit.snap(x + column_x)
                _stub(cell, kit, stub_x, centre, tracks[row, "below", device_nets[key]], device_nets[key])
                spans[row, "below", device_nets[key]].append(stub_x)
            gate_x, gate_y = kit.snap(x + finger.gate[0]), kit.snap(centre + finger.gate[1])
            _stub(cell, kit, gate_x, gate_y, tracks[row, "above", device_nets["g"]], device_nets["g"])
            spans[row, "above", device_nets["g"]].append(gate_x)
            if finger.free_pad:
                cell.add_shape("metal1", finger.free_pad.moved(x, centre), device_nets["g"])

    # one well over every row
    if place.kind == "pfet":
        outlines = [finger.box.moved(kit.snap(column * pitch), centres[row])
                    for row, text in enumerate(place.rows) for column in range(len(text))]
        cell.add_shape("nwell", bounding(outlines).grown(kit.rules["nwell_over_pdiff"]), nets[place.body])

    # risers beyond the row ends
    stubs = [x for places in spans.values() for x in places]
    west, east = min(stubs), max(stubs)
    counts = dict.fromkeys(SIDES, 0)
    found = {}
    for net in net_order:
        keys = [key for key in tracks if key[2] == net]
        if not keys:
            continue
        counts[side_of[net]] += 1
        step = counts[side_of[net]] * riser_step
        riser_x = kit.snap(west - step if side_of[net] == "west" else east + step)
        for key in keys:
            spans[key].append(riser_x)
            straps.via_stack(cell, kit, riser_x, tracks[key], "metal1", "metal2", net)
        heights = [tracks[key] for key in keys]
        found[net] = straps.vertical(cell, kit, "metal2", riser_x, min(heights), max(heights), net)

    for key, places in spans.items():
        straps.horizontal(cell, kit, "metal1", tracks[key], min(places), max(places), key[2], width=landing)

    region = cell.outline(for_kit(kit.name).footprint)
    return Drawn(cell, found, region)


def _stub(cell: Cell, kit, x: float, y: float, target: float, net: str) -> None:
    via = kit.via("metal1", "metal2")
    landing = kit.snap(via.size + 2 * via.upper_margin)

    # Two landings closer than the metal2 space leave a notch between them, so such a
    # short stub is drawn at their width.
    width = landing if abs(target - y) - landing < kit.wire("metal2").spacing - 1e-9 else None
    straps.via_stack(cell, kit, x, y, "metal1", "metal2", net)
    straps.vertical(cell, kit, "metal2", x, y, target, net, width=width)
    straps.via_stack(cell, kit, x, target, "metal1", "metal2", net)
