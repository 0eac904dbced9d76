# ----------------------------------------------------------------------
# test_matched_pair.py             matched pair and current mirror placements
# ----------------------------------------------------------------------

from fractions import Fraction

import pytest

from mespix.kits import UnknownKit
from mespix.primitives import current_mirror, matched_pair, order
from mespix.primitives.finger_rows import RowsError


def _centre(place):
    rows, columns = len(place.rows), len(place.rows[0])
    return Fraction(rows - 1, 2), Fraction(columns - 1, 2)


# ----------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------

def test_spread_takes_turns_and_skips_empty_counts():
    assert order.spread({"A": 2, "B": 2}) == list("ABAB")
    assert order.spread({"R": 0, "O": 2}) == list("OO")


@pytest.mark.parametrize("counts, sequence", [
    ({"O": 4, "R": 1}, "OOROO"),
    ({"R": 1, "O": 4}, "OOROO"),
    ({"A": 1, "B": 1}, "AB"),
    ({"B": 1, "A": 1}, "BA"),
])
def test_spread_in_both_orders(counts, sequence):
    assert order.spread(counts) == list(sequence)


def test_palindrome_needs_at_most_one_odd_count():
    assert order.palindrome({"R": 1, "O": 4}) == list("OOROO")
    assert order.palindrome({"A": 3, "B": 3}) is None
    assert order.symmetric({"A": 3, "B": 3}) == list("ABABAB")


# ----------------------------------------------------------------------
# Matched pair
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arrangement, fingers, rows", [
    ("interdigitated", 2, ("DABBAD",)),
    ("interdigitated", 4, ("DABABBABAD",)),
    ("interdigitated", 3, ("DABABABD",)),
    ("centroid", 4, ("DABBAD", "DBAABD")),
    ("centroid", 2, ("DABD", "DBAD")),
])
def test_finger_order(arrangement, fingers, rows):
    assert matched_pair.placement(arrangement, fingers, 2.0, 1.0).rows == rows


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_common_centroid_shares_the_array_centre(fingers):
    place = matched_pair.placement("centroid", fingers, 2.0, 1.0, dummies=2)
    assert place.centroid("A") == place.centroid("B") == _centre(place)
    assert [len(place.positions(letter)) for letter in "AB"] == [fingers, fingers]


def test_interdigitated_with_an_odd_count_is_off_centre_by_one_finger():
    place = matched_pair.placement("interdigitated", 3, 2.0, 1.0)
    assert place.centroid("B")[1] - place.centroid("A")[1] == 1


@pytest.mark.parametrize("arrangement", matched_pair.ARRANGEMENTS)
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummies_at_both_ends_of_every_row(arrangement, dummies):
    place = matched_pair.placement(arrangement, 4, 2.0, 1.0, dummies=dummies)
    assert len(place.dummies()) == 2 * dummies * len(place.rows)
    for text in place.rows:
        core = text[dummies:len(text) - dummies]
        assert text.startswith("D" * dummies) and text.endswith("D" * dummies) and "D" not in core


@pytest.mark.parametrize("arrangement", matched_pair.ARRANGEMENTS)
def test_both_arrangements_in_both_orders(arrangement):
    first = matched_pair.placement(arrangement, 4, 2.0, 1.0, lead="A")
    second = matched_pair.placement(arrangement, 4, 2.0, 1.0, lead="B")
    exchange = str.maketrans("AB", "BA")
    assert second.rows == tuple(text.translate(exchange) for text in first.rows)
    for place, lead in ((first, "A"), (second, "B")):
        assert place.rows[0][1] == lead
        assert place.centroid("A") == place.centroid("B")


def test_dummies_sit_on_the_body_and_the_devices_share_a_source():
    place = matched_pair.placement("centroid", 4, 2.0, 1.0)
    assert place.nets("D") == {"d": "b", "g": "b", "s": "b"}
    assert place.nets("A") == {"d": "da", "g": "ga", "s": "s"}
    assert place.nets("B") == {"d": "db", "g": "gb", "s": "s"}
    assert len(set(place.names.values())) == len(place.names)


@pytest.mark.parametrize("options, message", [
    ({"arrangement": "centroid", "fingers": 3}, "even finger count"),
    ({"arrangement": "spiral"}, "unknown pair arrangement"),
    ({"fingers": 0}, "finger count is 0"),
    ({"fingers": 2.0}, "finger count must be an integer"),
    ({"fingers": True}, "finger count must be an integer"),
    ({"dummies": -1}, "dummy count is -1"),
    ({"lead": "C"}, "neither A nor B"),
    ({"w": 0.41}, "under the kit's minimum"),
    ({"l": 0.14}, "under the kit's minimum"),
    ({"w": "2u"}, "must be a number"),
    ({"w": float("nan")}, "must be a number"),
    ({"kind": "npn"}, "unknown device kind"),
])
def test_bad_pair_options(options, message):
    arguments = {"arrangement": "interdigitated", "fingers": 4, "w": 2.0, "l": 1.0} | options
    with pytest.raises(RowsError, match=message):
        matched_pair.placement(**arguments)


def test_smallest_device_is_placed():
    place = matched_pair.placement("centroid", 2, 0.42, 0.15)
    assert (place.w, place.l) == (0.42, 0.15)


def test_unknown_kit_fails():
    with pytest.raises(UnknownKit, match="nokit"):
        matched_pair.placement("centroid", 4, 2.0, 1.0, kit="nokit")


# ----------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio, fingers, row", [
    (4, 1, "DOOROOD"),
    (4, 2, "DOOROOOOROOD"),
    (1, 2, "DROORD"),
    (1, 1, "DROD"),
])
def test_mirror_order(ratio, fingers, row):
    place = current_mirror.placement(ratio, fingers, 2.0, 4.0)
    assert place.rows == (row,)
    assert len(place.positions("O")) == ratio * len(place.positions("R")) == ratio * fingers


@pytest.mark.parametrize("ratio, fingers", [(4, 1), (4, 2), (3, 2), (2, 3)])
def test_mirror_centroids_meet_where_one_count_is_even(ratio, fingers):
    place = current_mirror.placement(ratio, fingers, 2.0, 4.0)
    assert place.centroid("R") == place.centroid("O") == _centre(place)


@pytest.mark.parametrize("dummies", [0, 2])
def test_mirror_dummies_at_both_ends(dummies):
    place = current_mirror.placement(4, 1, 2.0, 4.0, dummies=dummies)
    assert place.rows == ("D" * dummies + "OOROO" + "D" * dummies,)


def test_reference_is_diode_connected():
    place = current_mirror.placement(4, 1, 2.0, 4.0)
    assert place.nets("R") == {"d": "in", "g": "in", "s": "s"}
    assert place.nets("O") == {"d": "out", "g": "in", "s": "s"}


@pytest.mark.parametrize("options, message", [
    ({"ratio": 0}, "mirror ratio is 0; it must be at least 1"),
    ({"ratio": 1.5}, "mirror ratio must be an integer"),
    ({"fingers": 0}, "finger count is 0"),
    ({"dummies": -1}, "dummy count is -1"),
    ({"l": 0.14}, "under the kit's minimum"),
    ({"kind": "npn"}, "unknown device kind"),
])
def test_bad_mirror_options(options, message):
    arguments = {"ratio": 4, "fingers": 1, "w": 2.0, "l": 4.0} | options
    with pytest.raises(RowsError, match=message):
        current_mirror.placement(**arguments)
