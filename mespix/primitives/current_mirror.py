# ----------------------------------------------------------------------
# current_mirror.py                interdigitated current mirror
# ----------------------------------------------------------------------
"""A current mirror of integer ratio, interdigitated, with dummies."""

from __future__ import annotations

from mespix.kits import get_kit
from mespix.primitives import finger_rows, order
from mespix.primitives.finger_rows import Placement

# R is the diode-connected reference, O the output.
TERMINALS = {"R": {"d": "in", "g": "in", "s": "s"}, "O": {"d": "out", "g": "in", "s": "s"}}


def placement(ratio: int, fingers: int, w: float, l: float, dummies: int = 1, kind: str = "nfet",
              prefix: str = "M", kit: str = "sky130") -> Placement:
    """FINGERS fingers for the reference and RATIO times as many for the output, in one row.

    The row is mirror-symmetric where at most one of the two finger counts is
    odd (DOOROOD for 1:4 with one finger), so both centroids meet in its middle.
    """
    get_kit(kit)
    finger_rows.check_count("mirror ratio", ratio, 1)
    finger_rows.check_count("finger count", fingers, 1)
    finger_rows.check_count("dummy count", dummies, 0)
    finger_rows.check_size(kind, w, l, kit)
    rows = finger_rows.with_dummies([order.symmetric({"R": fingers, "O": ratio * fingers})], dummies)
    return Placement(rows, kind, w, l, {letter: dict(nets) for letter, nets in TERMINALS.items()},
                     finger_rows.default_names(rows, prefix), "b", kit)
