# ----------------------------------------------------------------------
# test_channel.py                  metal1 tracks reached by metal2 stubs
# ----------------------------------------------------------------------

import math

import pytest

from mespix.cell import Box, Cell
from mespix.kits import get_kit
from mespix.primitives.channel import Channel, ChannelError, riser_pitch, track_pitch

KIT = get_kit("sky130")
LANDING = 0.32


def test_tracks_span_exactly_their_connections():
    cell = Cell("channel")
    channel = Channel(KIT, ["a", "b"], 1.0, 0.5)
    channel.stub(cell, "a", 2.0, 0.0)
    channel.stub(cell, "a", 5.0, 3.0)
    channel.stub(cell, "b", 1.0, 3.0)
    channel.join(1, 4.0)
    channel.draw(cell)
    half = LANDING / 2
    tracks = {shape.net: shape.box for shape in cell.shapes if shape.layer == "metal1"}
    assert tracks == {"a": Box(2.0 - half, 1.0 - half, 5.0 + half, 1.0 + half),
                      "b": Box(1.0 - half, 1.5 - half, 4.0 + half, 1.5 + half)}

    # stubs end on their tracks, a via on each
    stubs = [shape.box for shape in cell.shapes if shape.layer == "metal2"]
    assert [(box.center[0], box.y0, box.y1) for box in stubs] == [(2.0, -0.07, 1.07), (5.0, 0.93, 3.07),
                                                                 (1.0, 1.43, 3.07)]
    assert [contact.box.center for contact in cell.contacts] == [(2.0, 1.0), (5.0, 1.0), (1.0, 1.5)]


def test_track_with_one_connection_fails():
    channel = Channel(KIT, ["a", "b"], 1.0, 0.5)
    channel.join(0, 0.0)
    channel.join(0, 2.0)
    channel.join(1, 2.0)
    with pytest.raises(ChannelError, match="track b in slot 1 has 1 of the 2 connections"):
        channel.draw(Cell("channel"))


def test_repeated_net_has_a_slot_each():
    channel = Channel(KIT, ["vin", "x", "vin"], 1.0, 0.5)
    assert [channel.y(slot) for slot in range(3)] == [1.0, 1.5, 2.0]
    assert channel.slots("vin") == [0, 2] and channel.slot("x") == 1
    with pytest.raises(ChannelError, match="vin has the tracks in slots 0, 2"):
        channel.slot("vin")
    with pytest.raises(ChannelError, match="no track carries vramp"):
        channel.slot("vramp")
    with pytest.raises(ChannelError, match="slot 1 carries x, not vin"):
        channel.stub(Cell("channel"), "vin", 0.0, 0.0, slot=1)
    channel.stub(Cell("channel"), "vin", 0.0, 0.0, slot=2)
    assert channel.connections == [[], [], [0.0]]


def test_default_width_lands_a_via():
    assert Channel(KIT, ["a"], 0.0, 0.5).width == LANDING


@pytest.mark.parametrize("pitch, width, fails", [(0.46, None, False), (0.455, None, True),
                                                 (0.5, 0.14, False), (0.5, 0.135, True),
                                                 (0.5, 0.36, False), (0.5, 0.365, True)])
def test_limits(pitch, width, fails):
    if fails:
        with pytest.raises(ChannelError, match="track (pitch|width)"):
            Channel(KIT, ["a", "b"], 0.0, pitch, width)
    else:
        Channel(KIT, ["a", "b"], 0.0, pitch, width)


@pytest.mark.parametrize("nets, first_y, pitch, message", [
    ("vin", 0.0, 0.5, "list of nets"),
    ([], 0.0, 0.5, "list of nets"),
    (["a", 3], 0.0, 0.5, "must be a name"),
    (["a"], "1.0", 0.5, "first track's y"),
    (["a"], 0.0, math.nan, "track pitch must be a number"),
])
def test_garbled_channel_fails(nets, first_y, pitch, message):
    with pytest.raises(ChannelError, match=message):
        Channel(KIT, nets, first_y, pitch)


@pytest.mark.parametrize("slot", [2, -1, True, "0"])
def test_garbled_slot_fails(slot):
    channel = Channel(KIT, ["a", "b"], 0.0, 0.5)
    with pytest.raises(ChannelError, match="the channel has slots 0 to 1"):
        channel.y(slot)
    with pytest.raises(ChannelError, match="the channel has slots 0 to 1"):
        channel.join(slot, 0.0)


# ----------------------------------------------------------------------
# Pitches and short stubs
# ----------------------------------------------------------------------

def test_pitches_are_the_sky130_values_on_sky130():
    assert (track_pitch(KIT), riser_pitch(KIT)) == (0.5, 0.6)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_pitches_keep_the_landings_apart(name):
    kit = get_kit(name)
    via = kit.via("metal1", "metal2")
    lower, upper = via.size + 2 * via.lower_margin, via.size + 2 * via.upper_margin
    assert track_pitch(kit) >= lower + kit.wire("metal1").spacing - 1e-9
    assert track_pitch(kit) >= upper + kit.wire("metal2").spacing - 1e-9
    assert riser_pitch(kit) >= upper + kit.wire("metal2").spacing - 1e-9
    Channel(kit, ["a", "b"], 0.0, track_pitch(kit))


@pytest.mark.parametrize("start, landed, width", [(0.45, True, 0.29), (0.45, False, 0.2), (0.7, True, 0.2),
                                                  (0.25, True, 0.2)])
def test_short_landed_stub_takes_the_landing_width(start, landed, width):
    cell = Cell("channel")
    Channel(get_kit("sg13g2"), ["a"], 0.0, 0.5).stub(cell, "a", 1.0, start, landed=landed)
    (stub,) = [shape.box for shape in cell.shapes if shape.layer == "metal2"]
    assert stub.width == pytest.approx(width)
