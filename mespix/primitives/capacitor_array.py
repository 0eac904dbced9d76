# ----------------------------------------------------------------------
# capacitor_array.py               unit-capacitor array in common centroid
# ----------------------------------------------------------------------
"""Unit MiM capacitors in common-centroid order inside a ring of dummy units."""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

from mespix import straps
from mespix.cell import Box, Cell, Device, Shape
from mespix.kits import get_kit
from mespix.primitives import order
from mespix.primitives.order import DUMMY
from mespix.writers import for_kit

PIN_DEPTH = 0.6


class ArrayError(ValueError):
    pass


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Placement:
    grid: tuple[str, ...]          # one string per row, top row first
    units: dict
    ring: int                      # rows and columns of dummies on each side
    names: dict                    # (row, column) -> instance name

    @property
    def rows(self) -> int:
        return len(self.grid)

    @property
    def columns(self) -> int:
        return len(self.grid[0])

    def positions(self, letter: str) -> list[tuple[int, int]]:
        return [(row, column) for row, text in enumerate(self.grid) for column, cell in enumerate(text) if cell == letter]

    def dummies(self) -> list[tuple[int, int]]:
        return self.positions(DUMMY)


def _check_units(units: dict) -> None:
    if not units:
        raise ArrayError("a capacitor array needs at least one capacitor")
    for letter, count in units.items():
        if not (isinstance(letter, str) and len(letter) == 1 and letter.isalpha() and letter.isupper()):
            raise ArrayError(f"capacitor name {letter!r} must be one capital letter")
        if letter == DUMMY:
            raise ArrayError(f"capacitor name {DUMMY} is kept for dummy units")
        if not isinstance(count, int) or isinstance(count, bool):
            raise ArrayError(f"unit count of {letter} must be an integer, not {count!r}")
        if count <= 0:
            raise ArrayError(f"unit count of {letter} is {count}; every capacitor needs at least two units")
        if count % 2:
            raise ArrayError(f"unit count of {letter} is {count}; common centroid needs an even count")


def _mirrored(sequence: list[str], rows: int, columns: int) -> list[list[str]] | None:
    if columns % 2:
        return None
    half = columns // 2
    grid = []
    for row in range(rows):
        left = sequence[row * half:(row + 1) * half]
        if row % 2:
            left = left[::-1]
        grid.append(left + left[::-1])
    return grid


def _point_symmetric(sequence: list[str], rows: int, columns: int) -> list[list[str]]:
    grid = [[""] * columns for _ in range(rows)]
    order = [(row, column if row % 2 == 0 else columns - 1 - column) for row in range(rows) for column in range(columns)]
    for (row, column), letter in zip(order, sequence):
        grid[row][column] = letter
        grid[rows - 1 - row][columns - 1 - column] = letter
    return grid


def _common_centroid(grid: list[list[str]], letters) -> bool:
    rows, columns = len(grid), len(grid[0])
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for letter in letters:
        cells = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == letter]
        if (Fraction(sum(r for r, _ in cells), len(cells)), Fraction(sum(c for _, c in cells), len(cells))) != centre:
            return False
    return True


def placement(units: dict, rows: int = 2, ring: bool = True, names: dict | None = None) -> Placement:
    """Common-centroid grid of the capacitors' units, with a ring of dummies when RING is set.

    Rows are palindromes with the letter order turned round on every other row
    (ABBA over BAAB for four units each) where that puts every centroid on the
    array centre; otherwise the units are placed in point-symmetric pairs.
    NAMES maps each capacitor letter, and D for the dummies, to instance names
    in reading order; the default is C1, C2, ... capacitor by capacitor, then
    the dummies.
    """
    _check_units(units)
    total = sum(units.values())
    if not isinstance(rows, int) or rows < 1 or total % rows:
        raise ArrayError(f"{total} units do not fill {rows} rows")
    columns = total // rows

    sequence = order.spread({letter: count // 2 for letter, count in units.items()})
    core = _mirrored(sequence, rows, columns)
    if core is None or not _common_centroid(core, units):
        core = _point_symmetric(sequence, rows, columns)

    margin = 1 if ring else 0
    width = columns + 2 * margin
    grid = [DUMMY * width for _ in range(margin)]
    grid += [DUMMY * margin + "".join(row) + DUMMY * margin for row in core]
    grid += [DUMMY * width for _ in range(margin)]

    result = Placement(tuple(grid), dict(units), margin, {})
    result.names.update(_names(result, names))
    return result


def _names(place: Placement, names: dict | None) -> dict:
    groups = [(letter, place.positions(letter)) for letter in place.units] + [(DUMMY, place.dummies())]
    if names is None:
        counter = 0
        assigned = {}
        for _, cells in groups:
            for cell in cells:
                counter += 1
                assigned[cell] = f"C{counter}"
        return assigned

    unknown = set(names) - {letter for letter, _ in groups}
    if unknown:
        raise ArrayError(f"instance names given for unknown capacitors {sorted(unknown)}")
    assigned = {}
    for letter, cells in groups:
        given = list(names.get(letter, []))
        if len(given) != len(cells):
            raise ArrayError(f"{letter} has {len(cells)} units but {len(given)} instance names")
        assigned.update(zip(cells, given))
    if len(set(assigned.values())) != len(assigned):
        raise ArrayError("instance names of the array must be unique")
    return assigned


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Pitch:
    x: float
    y: float


@dataclass(frozen=True)
class _Unit:
    """One MiM unit as the generator draws it, relative to its lower-left corner."""
    plate: Box                     # dielectric
    bottom: Box                    # bottom plate metal
    strip: Box                     # top plate metal of the strip that brings the bottom plate up
    top: Box                       # top plate metal


def _landing(kit):
    """The contact that lands on the bottom plate from the layer below it."""
    return kit.via(*straps.climb(kit, "metal2", kit.mim_plates[0])[-1])


def _unit(kit: str, width: float, length: float) -> _Unit:
    writer = for_kit(kit)
    params = {"w": width, "l": length}
    unit = writer.footprint("mim", params)
    return _Unit(writer.mim_plate(params), unit.pin("bottom", 0).box, unit.pin("bottom", 1).box, unit.pin("top").box)


def pitch(kit: str = "sky130", width: float = 2.0, length: float = 2.0) -> Pitch:
    """Unit pitch from the kit's MiM rules and the generator's footprint."""
    rules = get_kit(kit)
    unit = _unit(kit, width, length)
    plate, bottom, strip, top = unit.plate, unit.bottom, unit.strip, unit.top
    bottom_metal, top_metal = (rules.wire(layer) for layer in rules.mim_plates)
    keepout = rules.rules["mim_to_bottom_metal"]
    low, high = _spine_margins(rules, plate, strip)

    # The generator's strip extends the bottom plate to the right, so the next
    # unit's dielectric sits one keep-out beyond the strip's bottom-plate metal.
    x = max(bottom.x1 - plate.x0 + keepout,
            plate.x1 - bottom.x0 + keepout,
            bottom.width + bottom_metal.spacing,
            plate.width + rules.rules["mim_plate_spacing"],
            strip.x1 + 2 * top_metal.spacing + top_metal.width - top.x0)
    y = max(plate.y1 - bottom.y0 + keepout,
            bottom.y1 - plate.y0 + keepout,
            bottom.height + bottom_metal.spacing,
            plate.height + rules.rules["mim_plate_spacing"],
            top.height + top_metal.spacing,
            high + top_metal.width + low)
    step = 2 * rules.grid
    return Pitch(math.ceil(round(x / step, 6)) * step, math.ceil(round(y / step, 6)) * step)


def _spine_margins(rules, plate: Box, strip: Box) -> tuple[float, float]:
    """Room a spine between two rows leaves below the upper unit's corner and above the lower unit's corner.

    The spine keeps the top-plate space from the strips and the top metal's space from the dielectric.
    """
    top_metal, keepout = rules.wire(rules.mim_plates[1]), rules.rules["mim_to_top_metal"]
    return (max(top_metal.spacing - strip.y0, keepout - plate.y0),
            max(strip.y1 + top_metal.spacing, plate.y1 + keepout))


def _channel_width(space: float, step: float) -> float:
    return math.floor(round(space / step, 6)) * step


BOTTOM_ROUTING = ("lines", "drops")
TOP_EXITS = ("north", "centre")


@dataclass(frozen=True)
class Window:
    """Where a block may drop a via stack from metal2 onto one unit's bottom plate."""
    unit: str
    net: str
    row: int | None                # None for the dummy band
    box: Box                       # bottom-plate metal of the stack, margins included, must lie inside


@dataclass(frozen=True)
class _Frame:
    step: Pitch
    left: float
    base: float
    split: float                   # extra pitch of the centre column gap
    rows: int
    columns: int
    snap: object

    def corner(self, row: int, column: int) -> tuple[float, float]:
        extra = self.split if column >= self.columns // 2 else 0.0
        return (self.snap(self.left + column * self.step.x + extra),
                self.snap(self.base + (self.rows - 1 - row) * self.step.y))


def _centre_gap(kit: str, width: float, length: float) -> tuple[float, float]:
    """Extra pitch of the centre column gap, and the width of the top-plate stack's pad on the bottom-plate layer."""
    rules = get_kit(kit)
    unit = _unit(kit, width, length)
    plate, bottom = unit.plate, unit.bottom
    keepout, spacing = rules.rules["mim_to_bottom_metal"], rules.rules["bottom_wide_spacing"]
    landing, rise = _landing(rules), rules.via(*rules.mim_plates)
    pad = rules.snap(max(landing.size + 2 * landing.upper_margin, rise.size + 2 * rise.lower_margin))
    gap = (max(plate.x1 + keepout, bottom.x1 + spacing) + pad + rules.grid
           + max(keepout - plate.x0, spacing - bottom.x0))
    step = 2 * rules.grid
    gap = math.ceil(round(gap / step, 6)) * step
    return round(max(0.0, gap - pitch(kit, width, length).x), 6), pad


def _frame(place: Placement, bottom_routing: str, top_exit: str, width: float, length: float, kit: str) -> _Frame:
    if bottom_routing not in BOTTOM_ROUTING:
        raise ArrayError(f"unknown bottom-plate routing {bottom_routing!r}; use {' or '.join(BOTTOM_ROUTING)}")
    if top_exit not in TOP_EXITS:
        raise ArrayError(f"unknown top-plate exit {top_exit!r}; use {' or '.join(TOP_EXITS)}")
    if top_exit == "centre" and place.columns % 2:
        raise ArrayError(f"a centre exit needs an even number of columns, not {place.columns}")
    rules = get_kit(kit)
    split = _centre_gap(kit, width, length)[0] if top_exit == "centre" else 0.0
    left = PIN_DEPTH if bottom_routing == "lines" else 0.0
    return _Frame(pitch(kit, width, length), left, PIN_DEPTH, split, place.rows, place.columns, rules.snap)


def windows(place: Placement, nets: dict, width: float = 2.0, length: float = 2.0, bottom_routing: str = "drops",
            top_exit: str = "centre", dummy: str = "vss", kit: str = "sky130") -> list[Window]:
    """Contact windows of every active unit, left of its strip and clear of its dielectric, and the dummy band."""
    rules = get_kit(kit)
    frame = _frame(place, bottom_routing, top_exit, width, length, kit)
    unit = _unit(kit, width, length)
    bottom, strip, dielectric = unit.bottom, unit.strip, unit.plate
    inset = _landing(rules).upper_margin
    local = Box(dielectric.x1 + rules.rules["mim_to_bottom_via"] - inset, bottom.y0, strip.x0, bottom.y1)
    found = []
    for row, text in enumerate(place.grid):
        for column, letter in enumerate(text):
            if letter == DUMMY:
                continue
            x, y = frame.corner(row, column)
            box = Box(frame.snap(local.x0 + x), frame.snap(local.y0 + y), frame.snap(local.x1 + x), frame.snap(local.y1 + y))
            found.append(Window(place.names[row, column], nets[letter], row, box))
    if place.ring:
        right = frame.snap(frame.left + (place.columns - 1) * frame.step.x + frame.split + bottom.width)
        found.append(Window("band", dummy, None, Box(frame.left, 0.0, right, frame.base)))
    return found


def keep_clear(cell: Cell, region: Box, allowed: list[Window], layers: tuple | None = None, kit: str = "sky130") -> None:
    """Fail when CELL puts LAYERS inside REGION anywhere but in a contact window of its own net.

    A block routes under an array in the layers below the bottom plates only;
    the bottom-plate layer there is the plates' own, reached through the
    windows. LAYERS are the plate layers unless given. A contact counts with
    the metal that it draws on each of its layers.
    """
    rules = get_kit(kit)
    plate, _ = rules.mim_plates
    layers = rules.mim_plates if layers is None else layers

    def snapped(box):
        return Box(*(rules.snap(value) for value in (box.x0, box.y0, box.x1, box.y1)))

    pieces = [(shape.layer, shape.box, shape.net) for shape in cell.shapes]
    for contact in cell.contacts:
        via = rules.via(contact.lower, contact.upper)
        pieces += [(contact.lower, snapped(contact.box.grown(via.lower_margin)), contact.net),
                   (contact.upper, snapped(contact.box.grown(via.upper_margin)), contact.net)]
    for layer, box, net in pieces:
        if layer not in layers or not box.overlaps(region):
            continue
        if layer == plate and any(window.net == net and window.box.contains(box) for window in allowed):
            continue
        raise ArrayError(f"{net or 'unnamed'} on {layer} at {box} lies under the capacitor array; "
                         f"route there in the layers below {layers[0]}")


def draw(place: Placement, nets: dict, top: str = "x", dummy: str = "vss", width: float = 2.0, length: float = 2.0,
         kit: str = "sky130", name: str = "cap_array", bottom_routing: str = "lines",
         top_exit: str = "north") -> tuple[Cell, dict]:
    """Draw the array as a cell; returns the cell and the pin Shape of each net.

    NETS maps each capacitor letter to its bottom-plate net. The top plates of
    all active units form net TOP, and both plates of every dummy are on DUMMY,
    with a pin on the bottom-plate layer along the south edge.

    With BOTTOM_ROUTING lines, each capacitor's units are joined on metal2 under
    the array, with pins at the west and east edges. With drops, the array draws
    no bottom-plate wiring and the block joins the units through the windows.
    TOP_EXIT north takes TOP out on the top-plate layer at the north edge.
    Centre widens the gap between the middle columns and drops TOP there from
    the spine to a metal2 pin, so that an array placed over device rows
    reaches them directly.
    """
    rules = get_kit(kit)
    writer = for_kit(kit)
    letters = list(place.units)
    missing = [letter for letter in letters if letter not in nets]
    if missing:
        raise ArrayError(f"no bottom-plate net given for {', '.join(missing)}")
    if len(letters) > 2:
        raise ArrayError("the array is routed for one or two capacitors")
    if len({top, dummy, *(nets[letter] for letter in letters)}) != len(letters) + 2:
        raise ArrayError("top, dummy and bottom-plate nets must all differ")
    frame = _frame(place, bottom_routing, top_exit, width, length, kit)

    params = {"w": width, "l": length, "nx": 1, "ny": 1}
    unit = writer.footprint("mim", params)
    plate_box = unit.pin("top").box
    bottom = unit.pin("bottom", 0).box
    strip = unit.pin("bottom", 1).box
    dielectric = writer.mim_plate(params)
    step = frame.step
    snap = rules.snap
    lower_plate, upper_plate = rules.mim_plates
    top_metal = rules.wire(upper_plate)
    rising = rules.via(*straps.climb(rules, "metal2", lower_plate)[0])
    landing = _landing(rules)
    spine_low, spine_high = _spine_margins(rules, dielectric, strip)

    rows, columns, ring = place.rows, place.columns, place.ring
    array_width = (columns - 1) * step.x + frame.split + bottom.width
    array_height = (rows - 1) * step.y + bottom.height
    left, base = frame.left, frame.base
    corner = frame.corner

    def at(box: Box, row: int, column: int) -> Box:
        x, y = corner(row, column)
        return Box(snap(box.x0 + x), snap(box.y0 + y), snap(box.x1 + x), snap(box.y1 + y))

    cell = Cell(name)

    # units
    for row, text in enumerate(place.grid):
        for column, letter in enumerate(text):
            x, y = corner(row, column)
            if letter == DUMMY:
                unit_nets = {"top": dummy, "bottom": dummy}
            else:
                unit_nets = {"top": top, "bottom": nets[letter]}
            cell.add_device(Device(place.names[row, column], "mim", x, y, dict(params), unit_nets))

    core_rows = range(ring, rows - ring)
    core_columns = range(ring, columns - ring)

    # top plates: spine between each pair of core rows
    first, last = core_columns[0], core_columns[-1]
    spines = []
    for index in range(0, len(core_rows), 2):
        upper_row = core_rows[index]
        lower_row = core_rows[index + 1] if index + 1 < len(core_rows) else upper_row + 1
        below = snap(base + (rows - 1 - lower_row) * step.y)
        spine = Box(at(plate_box, 0, first).x0, snap(below + spine_high),
                    at(plate_box, 0, last).x1, snap(below + step.y - spine_low))
        spines.append(spine)
        cell.add_shape(upper_plate, spine, top)
        for column in core_columns:
            above = at(plate_box, upper_row, column)
            cell.add_shape(upper_plate, Box(above.x0, spine.y0, above.x1, above.y0), top)
            if lower_row in core_rows:
                beneath = at(plate_box, lower_row, column)
                cell.add_shape(upper_plate, Box(beneath.x0, beneath.y1, beneath.x1, spine.y1), top)

    bus_column = ring + len(core_columns) // 2
    outer_top = snap(base + array_height)
    outer_right = snap(left + array_width)
    if top_exit == "north":
        pins = _north_exit(cell, place, frame, at, spines, top, bus_column, outer_top, unit, letters, rules)
    else:
        pins = _centre_exit(cell, place, frame, spines, top, width, length, kit)

    # bottom plates: one metal2 line per capacitor in every core row
    if bottom_routing == "lines":
        line_width = max(rules.wire("metal2").width, rising.size + 2 * rising.lower_margin)
        patch = _channel_width(math.sqrt(rules.wire(lower_plate).area), 10 * rules.grid) + 10 * rules.grid
        via_x0 = dielectric.x1 + rules.rules["mim_to_bottom_via"] + (patch - landing.size) / 2
        for slot, letter in enumerate(letters):
            net = nets[letter]
            centre = bottom.y0 + bottom.height * (1 + 2 * slot) / 4
            ends = []
            for row in core_rows:
                columns_here = [column for column in core_columns if place.grid[row][column] == letter]
                if not columns_here:
                    continue
                for column in columns_here:
                    cut = at(Box(via_x0, centre - landing.size / 2, via_x0 + landing.size, centre + landing.size / 2), row, column)
                    straps.via_stack(cell, rules, *cut.center, "metal2", lower_plate, net)
                    cell.add_shape(lower_plate, cut.grown((patch - landing.size) / 2), net)
                _, y = corner(row, 0)
                line_y0, line_y1 = snap(y + centre - line_width / 2), snap(y + centre + line_width / 2)
                if slot == 0:
                    far = at(Box(via_x0 + landing.size, 0, via_x0 + landing.size, 0), row, columns_here[-1]).x1
                    cell.add_shape("metal2", Box(0.0, line_y0, far, line_y1), net)
                else:
                    near = at(Box(via_x0, 0, via_x0, 0), row, columns_here[0]).x0
                    cell.add_shape("metal2", Box(near, line_y0, snap(outer_right + PIN_DEPTH), line_y1), net)
                ends += [line_y0, line_y1]
            if slot == 0:
                bar = Box(0.0, min(ends), PIN_DEPTH, max(ends))
            else:
                bar = Box(outer_right, min(ends), snap(outer_right + PIN_DEPTH), max(ends))
            cell.add_shape("metal2", bar, net)
            pins[net] = Shape("metal2", bar, net)

    # dummies: own plates tied on the top-plate layer, neighbours joined on the bottom-plate layer
    if ring:
        dummies = set(place.dummies())
        tie = Box(plate_box.x0, plate_box.y0, strip.x1, plate_box.y1)
        for row, column in sorted(dummies):
            cell.add_shape(upper_plate, at(tie, row, column), dummy)
        opening = {(0, bus_column - 1), (0, bus_column)} if top_exit == "north" else set()
        # Vertical joins are held one bottom-plate space inside the plate edges, so
        # that they never meet a horizontal join at a corner of the ring: Magic checks
        # the top cell's own paint there and flags a point contact or a diagonal
        # neck as width and spacing errors.
        inset = rules.wire(lower_plate).spacing
        for row, column in sorted(dummies):
            if (row, column + 1) in dummies and {(row, column), (row, column + 1)} != opening:
                here, there = at(bottom, row, column), at(bottom, row, column + 1)
                cell.add_shape(lower_plate, Box(here.x1, here.y0, there.x0, here.y1), dummy)
            if (row + 1, column) in dummies:
                here, there = at(bottom, row, column), at(bottom, row + 1, column)
                cell.add_shape(lower_plate, Box(snap(here.x0 + inset), there.y1, snap(here.x1 - inset), here.y0), dummy)
        band = Box(left, 0.0, outer_right, base)
        cell.add_shape(lower_plate, band, dummy)
        pins[dummy] = Shape(lower_plate, band, dummy)

    # ports
    order = [top] + [nets[letter] for letter in letters if nets[letter] in pins] + ([dummy] if ring else [])
    for index, net in enumerate(order):
        shape = pins[net]
        cell.add_label(net, shape.layer, shape.box, port=index)
    return cell, pins


def _north_exit(cell: Cell, place: Placement, frame: _Frame, at, spines: list, top: str, bus_column: int,
                outer_top: float, unit, letters: list, rules) -> dict:
    """Top plates out on the top-plate layer at the north edge; returns the pin."""
    snap = rules.snap
    _, layer = rules.mim_plates
    metal = rules.wire(layer)
    plate_box, strip = unit.pin("top").box, unit.pin("bottom", 1).box
    ring = place.ring
    core_rows = range(ring, place.rows - ring)
    core_columns = range(ring, place.columns - ring)

    # The bus runs over its own plates and turns into the dummy row only above
    # the core, so that it passes no bottom-plate strip. An exit beside a strip
    # adds about 0.4 fF to that capacitor alone.
    bus_plate = at(plate_box, core_rows[0], bus_column)
    lowest = min(spine.y0 for spine in spines)
    if ring:
        row_y = frame.corner(core_rows[0], 0)[1]
        channel = (snap(row_y + strip.y1 + metal.spacing), snap(row_y + frame.step.y + strip.y0 - metal.spacing))
        gap_x0 = frame.corner(0, bus_column - 1)[0] + strip.x1 + metal.spacing
        gap_x1 = frame.corner(0, bus_column)[0] + plate_box.x0 - metal.spacing
        exit_width = _channel_width(gap_x1 - gap_x0, 10 * rules.grid)
        exit_x0 = snap((gap_x0 + gap_x1 - exit_width) / 2)
        exit_x1 = snap(exit_x0 + exit_width)
        cell.add_shape(layer, Box(bus_plate.x0, lowest, bus_plate.x1, channel[1]), top)
        cell.add_shape(layer, Box(exit_x0, channel[0], bus_plate.x1, channel[1]), top)
        cell.add_shape(layer, Box(exit_x0, channel[0], exit_x1, snap(outer_top + PIN_DEPTH)), top)
    else:
        exit_x0, exit_x1 = bus_plate.x0, bus_plate.x1
        cell.add_shape(layer, Box(exit_x0, lowest, exit_x1, snap(outer_top + PIN_DEPTH)), top)

    # The bus crosses the bottom-plate border of its own unit; an equal stub
    # on the nearest unit of every other capacitor keeps the wiring coupling
    # of the top net the same to each bottom net.
    stub_top = channel[1] if ring else outer_top
    row_text = place.grid[core_rows[0]]
    for letter in letters:
        if letter == row_text[bus_column]:
            continue
        candidates = [column for column in core_columns if row_text[column] == letter]
        if candidates:
            column = min(candidates, key=lambda column: (abs(column - bus_column), column))
            plate = at(plate_box, core_rows[0], column)
            cell.add_shape(layer, Box(plate.x0, plate.y0, plate.x1, stub_top), top)
    return {top: Shape(layer, Box(exit_x0, outer_top, exit_x1, snap(outer_top + PIN_DEPTH)), top)}


def _centre_exit(cell: Cell, place: Placement, frame: _Frame, spines: list, top: str, width: float, length: float,
                 kit: str) -> dict:
    """Top plates down from the middle spine to metal2 in the centre gap; returns the pin."""
    rules = get_kit(kit)
    snap = rules.snap
    unit = _unit(kit, width, length)
    bottom, dielectric = unit.bottom, unit.plate
    _, pad = _centre_gap(kit, width, length)
    lower_plate, upper_plate = rules.mim_plates
    rising = rules.via(*straps.climb(rules, "metal2", upper_plate)[0])

    # stack centred in the gap and on the middle spine, equally far from the units above and below
    left_unit = frame.corner(0, frame.columns // 2 - 1)[0]
    right_unit = frame.corner(0, frame.columns // 2)[0]
    spacing = rules.rules["bottom_wide_spacing"]
    low = left_unit + max(dielectric.x1 + rules.rules["mim_to_bottom_metal"], bottom.x1 + spacing)
    high = right_unit + min(dielectric.x0 - rules.rules["mim_to_bottom_metal"], bottom.x0 - spacing)
    x = snap((low + high) / 2)
    spine = spines[len(spines) // 2]
    y = snap(spine.center[1])
    height = snap(max(pad, rules.wire(lower_plate).area / pad) + rules.grid)
    cell.add_shape(lower_plate, Box(snap(x - pad / 2), snap(y - height / 2), snap(x + pad / 2), snap(y + height / 2)), top)
    straps.via_stack(cell, rules, x, y, "metal2", upper_plate, top, bare=(lower_plate,))
    landing = Box(snap(x - rising.size / 2 - rising.lower_margin), snap(y - rising.size / 2 - rising.lower_margin),
                  snap(x + rising.size / 2 + rising.lower_margin), snap(y + rising.size / 2 + rising.lower_margin))

    # The pin is grown downwards to the metal2 area, along the line that a block
    # brings up to it from the device rows, so that it grows no wider than its landing.
    grown = straps.grown_to_area(landing, rules.wire("metal2").area, False, rules.grid)
    if grown != landing:
        landing = grown
        cell.add_shape("metal2", landing, top)
    return {top: Shape("metal2", landing, top)}


def capacitor_array(name: str, units: dict, nets: dict, top: str = "x", dummy: str = "vss", width: float = 2.0,
                    length: float = 2.0, rows: int = 2, ring: bool = True, names: dict | None = None,
                    kit: str = "sky130", bottom_routing: str = "lines",
                    top_exit: str = "north") -> tuple[Cell, dict, Placement]:
    """Place and draw in one call; returns the cell, the pins and the placement."""
    get_kit(kit)
    place = placement(units, rows=rows, ring=ring, names=names)
    cell, pins = draw(place, nets, top=top, dummy=dummy, width=width, length=length, kit=kit, name=name,
                      bottom_routing=bottom_routing, top_exit=top_exit)
    return cell, pins, place
