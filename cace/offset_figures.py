# ----------------------------------------------------------------------
# offset_figures.py                offset figures of the CACE runs
# ----------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "comparator_sky130.limits.toml"

MEASURE_FILE = "offset.meas"
STDERR_FILE = "ngspice_stderr.out"
FIGURE = "vos_mv"
SPEC = "offset_residual"

LINE = re.compile(r"(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SUFFIX = re.compile(r"(" + NUMBER.pattern + r")([fpnum]?)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FigureError(Exception):
    """A figure that is missing, failed or unreadable."""


# ----------------------------------------------------------------------
# Measure file of one run
# ----------------------------------------------------------------------

def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no measure file")

    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("Measurements for "):
            continue

        match = LINE.fullmatch(text)
        if not match:
            raise FigureError(f"{path}:{number}: unreadable line {text!r}")
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise FigureError(f"{path}:{number}: {name} is {value!r}")
        if name in figures:
            raise FigureError(f"{path}:{number}: {name} given twice")
        figures[name] = float(value)

    return figures


# CACE calls this after every run, and passes the run folder only when the
# template names CACE{simpath}.
def postprocess(results, conditions):
    simpath = conditions.get("simpath")
    if not simpath:
        raise FigureError("the template gives no CACE{simpath}")

    # ngspice only warns of some broken stimuli, such as PWL time points that
    # do not increase, so every line on its error output other than a note
    # fails the run.
    errors = Path(simpath) / STDERR_FILE
    if errors.is_file():
        for line in errors.read_text().splitlines():
            if line.strip() and not line.strip().startswith("Note:"):
                raise FigureError(f"{errors}: ngspice wrote {line.strip()!r}")

    path = Path(simpath) / MEASURE_FILE
    figures = read_figures(path)
    if FIGURE not in figures:
        raise FigureError(f"{path}: no {FIGURE}")
    return {FIGURE: [figures[FIGURE]]}


# ----------------------------------------------------------------------
# Table of a whole run
# ----------------------------------------------------------------------

def spice_number(text):
    match = SUFFIX.fullmatch(text.strip())
    if not match:
        raise FigureError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(4)]


def read_limits(path):
    with open(path, "rb") as file:
        limits = tomllib.load(file)

    rows = [row for row in limits.get("spec", []) if row.get("name") == SPEC]
    if len(rows) != 1:
        raise FigureError(f"{path}: {len(rows)} rows named {SPEC}")
    row = rows[0]
    for key in ("min", "max", "corners"):
        if key not in row:
            raise FigureError(f"{path}: {SPEC} has no {key}")

    supplies = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    missing = [name for name in row["corners"] if name not in supplies]
    if missing:
        raise FigureError(f"{path}: no corner {', '.join(missing)}")

    return row["min"], row["max"], {name: supplies[name] for name in row["corners"]}


# The summary gives each run's hold time. Its figures are rounded to four
# digits, so the value is read from the run's own measure file and the
# summary must agree with it to that rounding.
def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no simulation summary")

    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != ["run", "hold", FIGURE]:
        raise FigureError(f"{path}: header is not run, hold, {FIGURE}")

    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            raise FigureError(f"{path}:{number}: {len(row)} fields")
        run, hold, rounded = row
        if not NUMBER.fullmatch(rounded):
            raise FigureError(f"{path}:{number}: {FIGURE} is {rounded!r}")
        if hold in values:
            raise FigureError(f"{path}:{number}: hold {hold} given twice")
        spice_number(hold)

        measures = path.parent / run / MEASURE_FILE
        figures = read_figures(measures)
        if FIGURE not in figures:
            raise FigureError(f"{measures}: no {FIGURE}")
        value = figures[FIGURE]
        if abs(value - float(rounded)) > 5e-4 * (1 + abs(value)):
            raise FigureError(f"{path}:{number}: {FIGURE} {rounded} but {value:g} in {measures}")
        values[hold] = value

    if not values:
        raise FigureError(f"{path}: no runs")
    return values


def worst(values):
    return max(values, key=abs)


def offset_table(run_dir, limits_path=LIMITS):
    low, high, supplies = read_limits(limits_path)
    run_dir = Path(run_dir)

    columns = {}
    for corner in supplies:
        summary = run_dir / "parameters" / f"offset_{corner}" / "simulation_summary.csv"
        columns[corner] = read_summary(summary)

    holds = set(next(iter(columns.values())))
    for corner, values in columns.items():
        if set(values) != holds:
            raise FigureError(f"{corner}: holds {sorted(values)} differ from {sorted(holds)}")
    holds = sorted(holds, key=spice_number)

    def cell(value):
        text = f"{value:.2f}"
        return text if low <= value <= high else f"{text} (fail)"

    header = ["hold (us)"] + [f"{corner}, {vdd} V" for corner, vdd in supplies.items()]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]

    for hold in holds:
        entries = [f"{spice_number(hold) * 1e6:g}"]
        entries += [cell(columns[corner][hold]) for corner in supplies]
        lines.append("| " + " | ".join(entries) + " |")

    entries = ["largest magnitude"]
    entries += [cell(worst(columns[corner].values())) for corner in supplies]
    lines.append("| " + " | ".join(entries) + " |")

    entries = [f"within {low:g} to {high:g} mV"]
    for corner in supplies:
        inside = all(low <= value <= high for value in columns[corner].values())
        entries.append("pass" if inside else "fail")
    lines.append("| " + " | ".join(entries) + " |")

    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="vos_mv of a CACE run by hold time and corner")
    parser.add_argument("run", help="the run folder, RUN_... under the runs path of the datasheet")
    parser.add_argument("--limits", default=LIMITS, help="limits file holding the offset_residual row")
    arguments = parser.parse_args(argv)

    try:
        table = offset_table(arguments.run, arguments.limits)
    except (FigureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"offset_figures: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
