# ----------------------------------------------------------------------
# matched_pair.py                  matched transistor pair
# ----------------------------------------------------------------------
"""Two matched transistors, interdigitated or in common centroid, with dummies."""

from __future__ import annotations

from mespix.kits import get_kit
from mespix.primitives import finger_rows, order
from mespix.primitives.finger_rows import Placement, RowsError

ARRANGEMENTS = ("interdigitated", "centroid")
TERMINALS = {"A": {"d": "da", "g": "ga", "s": "s"}, "B": {"d": "db", "g": "gb", "s": "s"}}


def placement(arrangement: str, fingers: int, w: float, l: float, dummies: int = 1, kind: str = "nfet",
              lead: str = "A", prefix: str = "M", kit: str = "sky130") -> Placement:
    """FINGERS fingers of each device, DUMMIES dummy fingers at both ends of every row.

    Interdigitated is one row, mirror-symmetric where the finger count is even
    (DABBAD for two fingers each). Centroid is two rows, the second the first
    with A and B exchanged (ABBA over BAAB for four fingers each), so it needs
    an even finger count. LEAD is the device whose finger comes first.
    """
    get_kit(kit)
    if arrangement not in ARRANGEMENTS:
        raise RowsError(f"unknown pair arrangement {arrangement!r}; use {' or '.join(ARRANGEMENTS)}")
    finger_rows.check_count("finger count", fingers, 1)
    finger_rows.check_count("dummy count", dummies, 0)
    finger_rows.check_size(kind, w, l, kit)
    if lead not in TERMINALS:
        raise RowsError(f"lead device {lead!r} is neither A nor B")
    other = "B" if lead == "A" else "A"

    if arrangement == "interdigitated":
        sequences = [order.symmetric({lead: fingers, other: fingers})]
    else:
        if fingers % 2:
            raise RowsError(f"common centroid needs an even finger count, one half in each row, not {fingers}")
        first = order.symmetric({lead: fingers // 2, other: fingers // 2})
        sequences = [first, [other if letter == lead else lead for letter in first]]

    rows = finger_rows.with_dummies(sequences, dummies)
    return Placement(rows, kind, w, l, {letter: dict(nets) for letter, nets in TERMINALS.items()},
                     finger_rows.default_names(rows, prefix), "b", kit)
