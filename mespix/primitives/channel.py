# ----------------------------------------------------------------------
# channel.py                       metal1 tracks reached by metal2 stubs
# ----------------------------------------------------------------------
"""Horizontal metal1 tracks at fixed slots, joined to pins by metal2 stubs."""

from __future__ import annotations

import math

from mespix import straps
from mespix.cell import Box, Cell

ROUTING_STEP = 0.1     # pitches are rounded up to this step


class ChannelError(ValueError):
    pass


# ----------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------

def _landing(kit, layer: str) -> float:
    via = kit.via("metal1", "metal2")
    return via.size + 2 * (via.lower_margin if layer == "metal1" else via.upper_margin)


def _rounded(value: float) -> float:
    return round(math.ceil(round(value / ROUTING_STEP, 6)) * ROUTING_STEP, 6)


def track_pitch(kit) -> float:
    """Tracks at landing width, and two risers of one column ending on neighbouring tracks."""
    return _rounded(max(_landing(kit, layer) + kit.wire(layer).spacing for layer in ("metal1", "metal2")))


def riser_pitch(kit) -> float:
    """Metal2 risers side by side with a landing each, one routing step in hand."""
    return round(_rounded(_landing(kit, "metal2") + kit.wire("metal2").spacing) + ROUTING_STEP, 6)


def _number(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChannelError(f"{what} must be a number of um, not {value!r}")
    return value


class Channel:
    """One metal1 track a slot, bottom to top, drawn from its leftmost to its rightmost connection."""

    def __init__(self, kit, nets: list[str], first_y: float, pitch: float, width: float | None = None):
        if isinstance(nets, str) or not isinstance(nets, (list, tuple)) or not nets:
            raise ChannelError(f"a channel needs a list of nets, one a slot, not {nets!r}")
        for net in nets:
            if not isinstance(net, str) or not net:
                raise ChannelError(f"a track's net must be a name, not {net!r}")
        via = kit.via("metal1", "metal2")
        landing = kit.snap(via.size + 2 * via.lower_margin)
        self.kit = kit
        self.nets = list(nets)
        self.first_y = _number("the first track's y", first_y)
        self.pitch = _number("the track pitch", pitch)
        self.width = landing if width is None else _number("the track width", width)
        self.connections = [[] for _ in self.nets]

        # limits
        wire = kit.wire("metal1")
        if self.width < wire.width - 1e-9:
            raise ChannelError(f"track width {self.width} um is under the metal1 minimum {wire.width} um")
        least = max(self.width, landing) + wire.spacing
        if self.pitch < least - 1e-9:
            raise ChannelError(f"track pitch {self.pitch} um is under the {least:.3f} um that keeps the metal1 spacing")

    def y(self, slot: int) -> float:
        self._check(slot)
        return self.kit.snap(self.first_y + slot * self.pitch)

    def slots(self, net: str) -> list[int]:
        return [slot for slot, other in enumerate(self.nets) if other == net]

    def slot(self, net: str) -> int:
        found = self.slots(net)
        if not found:
            raise ChannelError(f"no track carries {net}")
        if len(found) > 1:
            raise ChannelError(f"{net} has the tracks in slots {', '.join(map(str, found))}; name the slot")
        return found[0]

    def stub(self, cell: Cell, net: str, x: float, y: float, slot: int | None = None, landed: bool = False) -> Box:
        """Metal2 from (x, y) to the track, and a via stack on the track; returns the metal2.

        LANDED tells that (x, y) is the centre of a via landing on metal2.
        """
        slot = self.slot(net) if slot is None else slot
        self._check(slot)
        if self.nets[slot] != net:
            raise ChannelError(f"slot {slot} carries {self.nets[slot]}, not {net}")
        track_y = self.y(slot)

        # A landing closer to the track's landing than the metal2 space leaves a notch
        # between the two, so such a short stub is drawn at the landing width.
        via = self.kit.via("metal1", "metal2")
        landing = self.kit.snap(via.size + 2 * via.upper_margin)
        gap = abs(track_y - y) - landing
        width = landing if landed and 1e-9 < gap < self.kit.wire("metal2").spacing - 1e-9 else None
        box = straps.vertical(cell, self.kit, "metal2", x, y, track_y, net, width=width)
        straps.via_stack(cell, self.kit, x, track_y, "metal1", "metal2", net)
        self.join(slot, x)
        return box

    def join(self, slot: int, x: float) -> None:
        self._check(slot)
        self.connections[slot].append(self.kit.snap(_number("a connection's x", x)))

    def draw(self, cell: Cell) -> list[Box]:
        """Every track, in slot order; each needs two connections."""
        tracks = []
        for slot, xs in enumerate(self.connections):
            if len(xs) < 2:
                raise ChannelError(f"track {self.nets[slot]} in slot {slot} has {len(xs)} of the 2 connections "
                                   f"it needs")
            tracks.append(straps.horizontal(cell, self.kit, "metal1", self.y(slot), min(xs), max(xs), self.nets[slot],
                                            width=self.width))
        return tracks

    def _check(self, slot) -> None:
        if isinstance(slot, bool) or not isinstance(slot, int) or not 0 <= slot < len(self.nets):
            raise ChannelError(f"no slot {slot!r}; the channel has slots 0 to {len(self.nets) - 1}")
