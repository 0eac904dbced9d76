# ----------------------------------------------------------------------
# transfer.py                      transfer-curve bench of the PWM pixel
# ----------------------------------------------------------------------
"""python -m mespix.transfer, a command bench that signoff runs once a corner."""

from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from mespix import calibration, schedule
from mespix.calibration import LEVELS, CalibrationError

MARGINS = (0.03, 0.02, 0.01, 0.005)
SCALES = ("linear", "log")


@dataclass(frozen=True)
class Probe:
    current: float         # photocurrent, A
    code: int              # expected held code
    boundary: int          # k of the boundary it straddles, 0 for a bin middle
    margin: float          # above (+) or below (-) the boundary, 0 for a bin middle


# ----------------------------------------------------------------------
# Pixels
# ----------------------------------------------------------------------

def probes(realised, n: int = LEVELS, margins=MARGINS) -> list[Probe]:
    """A pixel each margin above and below each realised boundary, then the bin middles.

    Above boundary k the pixel must hold code n - k, below it n - k - 1.
    """
    realised = list(realised)
    if len(realised) != n - 1 or any(not value > 0 or not math.isfinite(value) for value in realised):
        raise CalibrationError(f"{len(realised)} realised boundaries for n = {n}, or one is no current")
    if any(later >= earlier for earlier, later in zip(realised, realised[1:])):
        raise CalibrationError("realised boundaries must fall with k")
    if not margins or any(not 0 < margin < 1 for margin in margins):
        raise CalibrationError(f"margins {margins} must lie between 0 and 1")
    found = []
    for margin in margins:
        for k, current in enumerate(realised, 1):
            found.append(Probe(current * (1 + margin), n - k, k, margin))
            found.append(Probe(current * (1 - margin), n - k - 1, k, -margin))
    found += [Probe(pixel.current, pixel.code, 0, 0.0) for pixel in calibration.pixels(realised, n)]
    return found


def wrong(probe: Probe, held: float | None, trip: float | None, n: int = LEVELS) -> bool:
    """A pixel that never tripped or holds another code."""
    return trip is None or calibration.held_code(held, n) != probe.code


def smallest_margin(found: list[Probe], errors: list[bool]) -> float | None:
    """The smallest margin at which, and at every larger one, every boundary holds; None if 3 % fails."""
    if len(found) != len(errors):
        raise CalibrationError("pixels and their results differ in number")
    margins = sorted({abs(probe.margin) for probe in found if probe.boundary}, reverse=True)
    if not margins:
        raise CalibrationError("no pixel straddles a boundary")
    failed = {abs(probe.margin) for probe, error in zip(found, errors) if probe.boundary and error}
    held = None
    for margin in margins:
        if margin in failed:
            break
        held = margin
    return held


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def study(header: Path, netlist: Path, folder: Path, vdd: float) -> dict:
    """Every figure of the study at one corner; writes boundaries.csv and pixels.csv."""
    result = calibration.measure(header, netlist, folder, vdd)
    figures = {"cpd_ff": result.capacitance * 1e15, "dark_current_pa": result.dark_current * 1e12}
    boundary_rows, pixel_rows = [], []
    for kind in SCALES:
        planned = calibration.plan(result, kind)
        realised = planned.boundaries()
        print(f"mespix: {kind} schedule\n" + schedule.table(planned), file=sys.stderr)
        for k, (intended, actual) in enumerate(zip(planned.currents, realised), 1):
            boundary_rows.append([kind, k, f"{intended:.6e}", f"{actual:.6e}", f"{planned.times[k - 1]:.6e}",
                                  f"{planned.levels[k - 1]:.3f}"])

        # one frame for each margin and one for the bin middles
        found = probes(realised)
        groups = [[probe for probe in found if abs(probe.margin) == margin and probe.boundary] for margin in MARGINS]
        groups.append([probe for probe in found if not probe.boundary])
        errors = []
        ordered = []
        for index, group in enumerate(groups):
            held, trips = calibration.frame(header, netlist, folder, vdd, planned, result.rungs, result.coupling,
                                            [probe.current for probe in group], f"{kind}_{index}")
            for probe, volts, trip in zip(group, held, trips):
                error = wrong(probe, volts, trip)
                ordered.append(probe)
                errors.append(error)
                pixel_rows.append([kind, probe.boundary, f"{probe.margin:+.3f}", f"{probe.current:.6e}", probe.code,
                                   f"{volts:.4f}", calibration.held_code(volts),
                                   "" if trip is None else f"{trip:.6e}", int(error)])
                print(f"mespix: {kind} k {probe.boundary} margin {probe.margin * 100:+.1f} % at "
                      f"{probe.current * 1e9:.5g} nA, code {probe.code}: held {volts:.4f} V, code "
                      f"{calibration.held_code(volts)}{' WRONG' if error else ''}", file=sys.stderr)

        widest = max(MARGINS)
        figures[f"{kind}_errors"] = float(sum(error for probe, error in zip(ordered, errors)
                                              if abs(probe.margin) == widest or not probe.boundary))
        margin = smallest_margin(ordered, errors)
        if margin is None:
            print(f"mespix: the {kind} scale fails at {widest * 100:g} %, so it has no margin", file=sys.stderr)
        else:
            figures[f"{kind}_margin_pct"] = margin * 100
        figures[f"{kind}_boundary_error_pct"] = max(abs(actual / intended - 1) for intended, actual
                                                    in zip(planned.currents, realised)) * 100

    _write(folder / "boundaries.csv", ["scale", "k", "intended_a", "realised_a", "t_k_s", "v_k_v"], boundary_rows)
    _write(folder / "pixels.csv", ["scale", "k", "margin", "current_a", "expected", "held_v", "held_code", "trip_s",
                                   "wrong"], pixel_rows)
    return figures


def _write(path: Path, header: list, rows: list) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None) -> int:
    return calibration.command(study)


if __name__ == "__main__":
    sys.exit(main())
