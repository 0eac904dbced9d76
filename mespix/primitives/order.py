# ----------------------------------------------------------------------
# order.py                         even spreading of matched units
# ----------------------------------------------------------------------
"""Orders of matched units: even spreading and mirror-symmetric rows."""

from __future__ import annotations

from fractions import Fraction

# the letter of a dummy unit or finger
DUMMY = "D"


def spread(counts: dict) -> list[str]:
    """Every letter COUNTS times, spread as evenly as possible over one sequence.

    At each place the letter furthest behind its even share is taken, and a tie
    goes to the letter named first.
    """
    counts = {letter: count for letter, count in counts.items() if count}
    length = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    names = list(counts)
    sequence = []
    for index in range(length):
        letter = max(counts, key=lambda name: (Fraction(counts[name] * (index + 1), length) - placed[name],
                                               -names.index(name)))
        placed[letter] += 1
        sequence.append(letter)
    return sequence


def palindrome(counts: dict) -> list[str] | None:
    """A mirror-symmetric sequence of the letters, or None where two counts are odd."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    half = spread({letter: count // 2 for letter, count in counts.items()})
    return half + odd + half[::-1]


def symmetric(counts: dict) -> list[str]:
    """The palindrome where one exists, otherwise the even spread."""
    return palindrome(counts) or spread(counts)
