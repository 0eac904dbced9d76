# ----------------------------------------------------------------------
# schedule.py                      V_ref schedule by Algorithm 1
# ----------------------------------------------------------------------
"""Readout times t_k and reference levels V_k for a photocurrent scale.

Algorithm 1 of "A Software-Controlled Pixel-Level A-D Conversion Method for
Digital Vision Chips", Section 4, with the mean dark current i_d of its
Section 3.1, Eq. (1), and the photodiode's charge curve Q(V) in place of
C (V_reset - V).
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from numbers import Real

# rounding guard, in steps, against floating-point noise on exact multiples
GUARD = 1e-9

# End points of a charge curve may sit this far off V_reset and V_min, in V,
# so that levels built by repeated subtraction still meet them.
LEVEL_TOLERANCE = 1e-9

SCALES = ("linear", "log")
DOCUMENT_LEVELS = 64


class ScheduleError(ValueError):
    """The scale cannot be met by any feasible schedule."""


class ScheduleInputError(ValueError):
    """An input is missing, garbled or out of order."""


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    currents: tuple            # i_1 .. i_(n-1), A
    times: tuple               # t_1 .. t_(n-1), s
    levels: tuple              # V_1 .. V_(n-1), V
    branches: tuple            # 1 where t_k = t_(k+1) - P_k, 2 where V_k = V_min
    t_max: float
    v_max: float
    dark_current: float = 0.0  # i_d, A
    charge: ChargeCurve | None = None
    capacitance: float | None = None
    v_reset: float | None = None

    @property
    def n(self) -> int:
        return len(self.times) + 1

    def charge_at(self, level: float) -> float:
        """Q(V) of the schedule's charge model."""
        return _charge_model(self.capacitance, self.v_reset, self.charge)[0](level)

    def level_at(self, charge: float) -> float:
        """V(Q), the inverse of Q(V)."""
        return _charge_model(self.capacitance, self.v_reset, self.charge)[1](charge)

    def boundaries(self) -> tuple:
        """Realised boundary currents Q(V_k) / t_k - i_d."""
        return tuple(self.charge_at(level) / time - self.dark_current for time, level in zip(self.times, self.levels))


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def _number(name: str, value, positive: bool = True) -> float:
    if value is None:
        raise ScheduleInputError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ScheduleInputError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ScheduleInputError(f"{name} must be finite, not {value}")
    if positive and value <= 0:
        raise ScheduleInputError(f"{name} must be positive, not {value}")
    return value


def _on_grid(name: str, value: float, step: float) -> None:
    steps = value / step
    if abs(steps - round(steps)) > 1e-6:
        raise ScheduleInputError(f"{name} = {value} is not a multiple of Delta t = {step}")


def _sequence(name: str, values) -> list:
    if values is None:
        raise ScheduleInputError(f"{name} is missing")
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ScheduleInputError(f"{name} must be a sequence, not {values!r}")
    return list(values)


# ----------------------------------------------------------------------
# Charge curve
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ChargeCurve:
    """Charge Q(V) that a constant current removes from pd between V_reset and V.

    Measured points are joined by straight segments, and the end segments are
    extended beyond the last points, so a curve whose points lie on one line
    gives the schedule of that one C. The points may be given in either order
    of level. schedule() asks for the first point at V_reset with Q = 0 and
    for the last point at V_min or below. The reset is the bench's time
    origin and is given as a point, because extending the measured levels up
    to V_reset would carry their error into Q(V_reset).
    """

    levels: tuple              # V, falling
    charges: tuple             # C, rising
    capacitances: tuple = field(init=False, repr=False, compare=False)   # F, one for each segment

    def __post_init__(self):
        levels = [_number(f"curve level {j}", value, positive=False)
                  for j, value in enumerate(_sequence("curve levels", self.levels))]
        charges = [_number(f"curve charge {j}", value, positive=False)
                   for j, value in enumerate(_sequence("curve charges", self.charges))]
        if len(levels) != len(charges):
            raise ScheduleInputError(f"{len(levels)} curve levels for {len(charges)} charges")
        if len(levels) < 2:
            raise ScheduleInputError(f"a charge curve needs two points or more, not {len(levels)}")

        if levels[0] < levels[-1]:
            levels.reverse()
            charges.reverse()
        for j in range(1, len(levels)):
            if levels[j] >= levels[j - 1]:
                raise ScheduleInputError(f"curve levels must be strictly monotonic, {levels[j]} V follows "
                                         f"{levels[j - 1]} V")
            if charges[j] <= charges[j - 1]:
                raise ScheduleInputError(f"curve charge must grow as the level falls, {charges[j]} C at "
                                         f"{levels[j]} V is not above {charges[j - 1]} C at {levels[j - 1]} V")

        capacitances = [(charges[j + 1] - charges[j]) / (levels[j] - levels[j + 1]) for j in range(len(levels) - 1)]
        object.__setattr__(self, "levels", tuple(levels))
        object.__setattr__(self, "charges", tuple(charges))
        object.__setattr__(self, "capacitances", tuple(capacitances))

    def charge_at(self, level: float) -> float:
        """Q(V)."""
        j = _segment([-value for value in self.levels], -level)
        return self.charges[j] + self.capacitances[j] * (self.levels[j] - level)

    def level_at(self, charge: float) -> float:
        """V(Q), the inverse of Q(V)."""
        j = _segment(self.charges, charge)
        return self.levels[j] - (charge - self.charges[j]) / self.capacitances[j]


def _segment(points, value: float) -> int:
    return min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)


def _charge_model(capacitance: float | None, v_reset: float | None, charge: ChargeCurve | None):
    """Q(V) and V(Q) of a curve, or of one C below V_reset where there is none."""
    if charge is not None:
        return charge.charge_at, charge.level_at
    if capacitance is None or v_reset is None:
        raise ScheduleInputError("C and V_reset are needed for a schedule without a charge curve")
    return (lambda level: capacitance * (v_reset - level)), (lambda amount: v_reset - amount / capacitance)


# ----------------------------------------------------------------------
# Quantisation
# ----------------------------------------------------------------------

# Both levels and times round up. Q(V) grows as V falls, so a larger V_k or a
# later t_k moves the realised boundary Q(V_k) / t_k - i_d down, to at most
# one step below i_k. A pixel at i_k itself has then crossed V_k by t_k and
# gets code n - k, as the document's bins i_k <= i < i_(k-1) ask. The error
# falls on pixels less than one step below i_k, which also get code n - k.

def round_up(value: float, step: float) -> float:
    return round(math.ceil(value / step - GUARD) * step, 12)


# ----------------------------------------------------------------------
# Algorithm 1
# ----------------------------------------------------------------------

def schedule(currents, capacitance, v_reset, v_min, v_max, t_max, dt, dv, process_times, dark_current=0.0,
             charge=None) -> Schedule:
    """Largest feasible t_k and quantised V_k for k = n-1 down to 1.

    currents are i_1 > ... > i_(n-1), process_times P_1 .. P_(n-1) and
    dark_current the mean dark current i_d. charge is a ChargeCurve, or None
    for Q(V) = C (V_reset - V), and C may be None when a curve is given.
    Raises ScheduleError where the document terminates abnormally.
    """
    currents = [_number(f"i_{k}", value) for k, value in enumerate(_sequence("currents", currents), 1)]
    process_times = [_number(f"P_{k}", value, positive=False)
                     for k, value in enumerate(_sequence("process times", process_times), 1)]
    if charge is None or capacitance is not None:
        capacitance = _number("C", capacitance)
    v_reset = _number("V_reset", v_reset)
    v_min = _number("V_min", v_min)
    v_max = _number("V_max", v_max)
    t_max = _number("t_max", t_max)
    dt = _number("Delta t", dt)
    dv = _number("Delta V", dv)
    dark_current = _number("i_d", dark_current, positive=False)

    if dark_current < 0:
        raise ScheduleInputError(f"i_d must not be negative, not {dark_current}")
    if not currents:
        raise ScheduleInputError("currents are empty, so there is no boundary to schedule")
    if len(process_times) != len(currents):
        raise ScheduleInputError(f"{len(process_times)} process times for {len(currents)} boundaries")
    for k in range(1, len(currents)):
        if currents[k] >= currents[k - 1]:
            raise ScheduleInputError(f"currents must fall with k: i_{k + 1} = {currents[k]} is not below "
                                     f"i_{k} = {currents[k - 1]}")
    if any(value < 0 for value in process_times):
        raise ScheduleInputError("process times must not be negative")
    if v_min >= v_max:
        raise ScheduleInputError(f"V_min = {v_min} must lie below V_max = {v_max}")
    if v_min >= v_reset:
        raise ScheduleInputError(f"V_min = {v_min} must lie below V_reset = {v_reset}")

    # charge model
    if charge is not None and not isinstance(charge, ChargeCurve):
        raise ScheduleInputError(f"charge must be a ChargeCurve, not {charge!r}")
    if charge is not None:
        if abs(charge.levels[0] - v_reset) > LEVEL_TOLERANCE or charge.charges[0] != 0:
            raise ScheduleInputError(f"the charge curve must start at V_reset = {v_reset} V with Q = 0, not at "
                                     f"{charge.levels[0]} V with {charge.charges[0]} C")
        if charge.levels[-1] > v_min + LEVEL_TOLERANCE:
            raise ScheduleInputError(f"the charge curve ends at {charge.levels[-1]} V, above V_min = {v_min} V")
    charge_at, level_at = _charge_model(capacitance, v_reset, charge)

    _on_grid("t_max", t_max, dt)
    for k, value in enumerate(process_times, 1):
        _on_grid(f"P_{k}", value, dt)

    n = len(currents) + 1
    times = {n: t_max}
    levels = {n: v_max}
    branches = {}
    for k in range(n - 1, 0, -1):
        current, process = currents[k - 1] + dark_current, process_times[k - 1]
        time = round(times[k + 1] - process, 15)
        level = round_up(level_at(current * time), dv)

        if levels[k + 1] != v_min and level >= v_min:
            if time <= 0:
                raise ScheduleError(f"abnormal termination at k = {k}: t_{k} = t_{k + 1} - P_{k} = {time:.6g} s "
                                    f"is not after the reset")
            if level > levels[k + 1]:
                raise ScheduleError(f"abnormal termination at k = {k}: V_{k} = {level:.6g} V lies above "
                                    f"V_{k + 1} = {levels[k + 1]:.6g} V")
            times[k], levels[k], branches[k] = time, level, 1
            continue

        time = round_up(charge_at(v_min) / (current * dt), 1) * dt
        time = round(time, 15)
        if times[k + 1] - time < process - GUARD * dt:
            raise ScheduleError(f"abnormal termination at k = {k}: t_{k + 1} - t_{k} = "
                                f"{times[k + 1] - time:.6g} s is under P_{k} = {process:.6g} s")
        times[k], levels[k], branches[k] = time, v_min, 2

    return Schedule(tuple(currents), tuple(times[k] for k in range(1, n)), tuple(levels[k] for k in range(1, n)),
                    tuple(branches[k] for k in range(1, n)), t_max, v_max, dark_current, charge, capacitance, v_reset)


# ----------------------------------------------------------------------
# Scales and process times of the document's Section 5
# ----------------------------------------------------------------------

def scale(kind: str, i_0: float, n: int = DOCUMENT_LEVELS) -> list:
    """i_1 .. i_(n-1) of Eq. (2) or Eq. (3), every (64 / n)th boundary where n < 64."""
    i_0 = _number("I_0", i_0)
    if kind not in SCALES:
        raise ScheduleInputError(f"unknown scale {kind!r}; use {', '.join(SCALES)}")
    if isinstance(n, bool) or not isinstance(n, int) or n < 2 or DOCUMENT_LEVELS % n:
        raise ScheduleInputError(f"n = {n!r} must divide {DOCUMENT_LEVELS}")
    stride = DOCUMENT_LEVELS // n
    indices = [stride * k for k in range(1, n)]
    if kind == "linear":
        return [0.03 * i_0 * (DOCUMENT_LEVELS - index) for index in indices]
    return [0.03 * i_0 * 1.12 ** (DOCUMENT_LEVELS - index) for index in indices]


def process_times(n: int, dt: float, least: float = 0.0) -> list:
    """P_k = (3 floor(log2 k) + 7) Delta t, or LEAST rounded up to Delta t where that is larger."""
    dt = _number("Delta t", dt)
    least = _number("least process time", least, positive=False)
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise ScheduleInputError(f"n = {n!r} must be an integer of at least 2")
    lowest = round_up(least / dt, 1) * dt
    return [round(max((3 * math.floor(math.log2(k)) + 7) * dt, lowest), 15) for k in range(1, n)]


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(result: Schedule) -> str:
    """The schedule as a text table, one row for each boundary, below a line giving i_d and Q(V)."""
    if result.charge is None:
        model = f"Q(V) = C (V_reset - V), C = {result.capacitance * 1e15:.5g} fF"
    else:
        curve = result.charge
        model = f"Q(V) from {len(curve.levels)} points, {curve.levels[0]:.3f} V to {curve.levels[-1]:.3f} V"
    lines = [f"dark current {result.dark_current * 1e9:.5g} nA, {model}",
             f"{'k':>3} {'code':>4} {'i_k (nA)':>12} {'t_k (us)':>12} {'V_k (V)':>8} {'branch':>6} "
             f"{'realised (nA)':>14}"]
    realised = result.boundaries()
    for k in range(1, result.n):
        lines.append(f"{k:>3} {result.n - k:>4} {result.currents[k - 1] * 1e9:>12.5g} "
                     f"{result.times[k - 1] * 1e6:>12.6g} {result.levels[k - 1]:>8.3f} "
                     f"{result.branches[k - 1]:>6} {realised[k - 1] * 1e9:>14.5g}")
    lines.append(f"{result.n:>3} {0:>4} {'':>12} {result.t_max * 1e6:>12.6g} {result.v_max:>8.3f}")
    return "\n".join(lines)
