# ----------------------------------------------------------------------
# guard_rings.py                   guard-ring check of a block's GDS
# ----------------------------------------------------------------------
"""Every channel inside a closed tap ring of its kind on its supply, counted against the schematic."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mespix.checks.layers import LayerError, Resolver, join_plate, plates, require
from mespix.kits import UnknownKit, get_kit

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardRingError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    device: str          # key in the kit's device table
    channels: str
    tap: str
    implant: str         # over the channel
    tap_implant: str
    in_well: bool


KINDS = (
    Kind("nfet", "NMOS", "p+", "nimplant", "pimplant", False),
    Kind("pfet", "PMOS", "n+", "pimplant", "nimplant", True),
)


@dataclass(frozen=True)
class Ring:
    kind: Kind
    net: str
    enclosed: int
    channels: int
    where: str = ""      # given where the block has several rings of the kind

    def __str__(self) -> str:
        if not self.channels:
            return f"no {self.kind.channels} channels, so no {self.kind.tap} ring"
        place = f" at {self.where}" if self.where else ""
        return (f"{self.kind.tap} ring on {self.net}{place} around {self.enclosed} of {self.channels} "
                f"{self.kind.channels} channels")


@dataclass(frozen=True)
class Result:
    cell: str
    rings: tuple

    def __str__(self) -> str:
        return "; ".join(str(ring) for ring in self.rings)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def _logical_lines(text: str, name: str):
    """(line number, text) of each SPICE statement, continuations joined."""
    statements = []
    # The first line of a SPICE file is its title, whatever it holds.
    for number, line in enumerate(text.splitlines()[1:], start=2):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise GuardRingError(f"line {number} of {name} continues no statement")
            statements[-1] = (statements[-1][0], f"{statements[-1][1]} {stripped[1:]}")
        else:
            statements.append((number, stripped))
    return statements


def _library(kit) -> str:
    """Prefix of the primitive library that the kit's devices come from, such as sky130_fd_pr__."""
    shared = os.path.commonprefix([name.lower() for name in kit.devices.values()])
    return shared[:shared.rfind("__") + 2] if "__" in shared else ""


def _instance(model: str, values: dict, known: set, defined, library: str) -> tuple:
    """(None, subcircuit, multiplier) of an instance that is not a transistor of the kit."""
    name = model.lower()
    if name in defined:
        multiple = values.get("m", "1")
        if not re.fullmatch(r"[1-9][0-9]*", multiple):
            raise ValueError(f"m={multiple} is not a whole count")
        return None, name, int(multiple)
    if name in known:
        return None, None, 0

    # The kit lists only the primitives that mespix draws, so another primitive of the
    # same library, such as the photodiode, is read as holding no channel. A transistor
    # of that library is refused, because its channels would go uncounted.
    if library and name.startswith(library):
        if "fet" in name[len(library):]:
            raise ValueError(f"{model} is a transistor that the kit does not list")
        return None, None, 0
    raise ValueError(f"{model} is neither a device of the kit nor a .subckt of the netlist")


def _element(words: list, models: dict, known: set, defined=frozenset(), library: str = "") -> tuple:
    """(device kind, subcircuit, count) of one element line; ValueError where it cannot be read."""
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    parameters = words[len(positional):]
    if any(word.count("=") != 1 or word.startswith("=") for word in parameters):
        raise ValueError("parameters must be written name=value")
    values = dict(word.lower().split("=") for word in parameters)
    letter = words[0][0].lower()
    if not letter.isalpha():
        raise ValueError("not an element")

    if letter == "x":
        if len(positional) < 3:
            raise ValueError("an instance needs nodes and a subcircuit")
        model = positional[-1].lower()
        if model not in models:
            return _instance(positional[-1], values, known, defined, library)
    elif letter == "m":
        if len(positional) < 6:
            raise ValueError("a MOSFET needs four nodes and a model")
        model = positional[5].lower()
        if model not in models:
            raise ValueError(f"{positional[5]} is not a transistor of the kit")
    else:
        if len(positional) < 3:
            raise ValueError("an element needs two nodes")
        return None, None, 0

    # Kits name the finger count nf or ng.
    if "nf" in values and "ng" in values:
        raise ValueError("nf and ng both give the fingers")
    key = "ng" if "ng" in values else "nf"
    fingers, multiple = values.get(key, "1"), values.get("m", "1")
    if not (re.fullmatch(r"[1-9][0-9]*", fingers) and re.fullmatch(r"[1-9][0-9]*", multiple)):
        raise ValueError(f"{key}={fingers} m={multiple} is not a whole count")
    return models[model], None, int(fingers) * int(multiple)


def _subcircuits(statements: list, name: str) -> dict:
    """Element statements of each .subckt, by its name in lower case."""
    bodies = {}
    current = None
    for number, statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise GuardRingError(f"line {number} of {name} opens a .subckt inside .subckt {current}")
            if len(words) < 2:
                raise GuardRingError(f"line {number} of {name} opens a .subckt without a name")
            current = words[1].lower()
            if current in bodies:
                raise GuardRingError(f"line {number} of {name} defines .subckt {words[1]} a second time")
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise GuardRingError(f"line {number} of {name} ends no .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            bodies[current].append((number, statement))
    if current is not None:
        raise GuardRingError(f".subckt {current} in {name} has no .ends")
    return bodies


def schematic_channels(path: Path, cell: str, kit, required: bool = True) -> dict:
    """Channels of each kind in CELL's subcircuit and the subcircuits below it, fingers times m per transistor."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no schematic netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GuardRingError(f"cannot read the schematic netlist {path}: {error}") from None
    bodies = _subcircuits(_logical_lines(text, path.name), path.name)
    if cell.lower() not in bodies:
        raise GuardRingError(f"{path.name} holds no .subckt {cell}")

    # devices through the hierarchy
    # The thin-oxide models come first, so that messages name them first.
    models = {kit.device(kind.device).lower(): kind.device for kind in KINDS}
    models |= {model.lower(): kind.device for kind in KINDS for model in kit.transistors(kind.device)}
    known = {model.lower() for model in kit.devices.values()}
    library = _library(kit)
    counts = {kind.device: 0 for kind in KINDS}

    def visit(name: str, multiplier: int, above: tuple) -> None:
        for number, statement in bodies[name]:
            try:
                device, subcircuit, count = _element(statement.split(), models, known, bodies.keys(), library)
            except ValueError as error:
                raise GuardRingError(f"cannot read line {number} of {path.name} ({error}): {statement[:80]}") from None
            if device:
                counts[device] += multiplier * count
            elif subcircuit in above + (name,):
                raise GuardRingError(f"line {number} of {path.name} instances {subcircuit} inside itself, "
                                     f"through {' > '.join(above + (name, subcircuit))}")
            elif subcircuit:
                visit(subcircuit, multiplier * count, above + (name,))

    visit(cell.lower(), 1, ())
    if required and not any(counts.values()):
        raise GuardRingError(f"the .subckt {cell} in {path.name} holds no {' or '.join(models)}")
    return counts


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def read_layout(path: Path, cell: str, flatten: bool = True) -> db.Layout:
    """The GDS at PATH with CELL, one of its top cells, flattened unless told not to."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no layout at {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GuardRingError(f"{path.name} is not a GDS file: it does not begin with a HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path.name}: {str(error).splitlines()[0]}") from None
    tops = sorted(top.name for top in layout.top_cells())
    if cell not in tops:
        raise GuardRingError(f"{path.name} has no top cell {cell}; its top cells are {', '.join(tops) or 'none'}")
    if flatten:
        layout.cell(cell).flatten(True)
    return layout


SHAPES = ("nwell", "diff", "tap", "poly", "nimplant", "pimplant")


def stacked_layers(kit, shapes, error=GuardRingError):
    """The kit's layer table with its stack from the tap upwards, refused where a layer that a check
    reads, SHAPES, the stack or the plates, cannot be found or derived."""
    layers = kit.layers
    if layers is None:
        raise error(f"kit {kit.name} has no GDS layer table")
    stack = layers.stack
    if len(stack) < 3 or len(stack) % 2 == 0 or stack[0] != "tap":
        raise error(f"kit {kit.name} lists no stack of conductors and cuts from the tap upwards")
    try:
        joined = plates(kit)
        require(kit, [*shapes, *stack, *(name for pair in joined.values() for name in pair if name)])
    except LayerError as problem:
        raise error(str(problem)) from None
    return layers


def kit_layers(kit):
    """The kit's layer table, refused where a layer that the ring check reads cannot be found or derived."""
    return stacked_layers(kit, SHAPES)


class Block:
    """Shapes, channels, taps and nets of one flattened cell."""

    def __init__(self, layout: db.Layout, cell: str, kit):
        self.layout, self.top, self.kit, self.layers, self.cell = layout, layout.cell(cell), kit, kit.layers, cell
        region = Resolver(kit, self._region)
        self.shapes = {name: region(name) for name in SHAPES}
        well = self.shapes["nwell"]
        self.taps = {}
        for kind in KINDS:
            taps = self.shapes["tap"] & self.shapes[kind.tap_implant]
            self.taps[kind.device] = (taps & well) if kind.in_well else (taps - well)
        self._channels()
        self._connect()

    def _region(self, name: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*self.layers.gds[name])))

    def _channels(self) -> None:
        well = self.shapes["nwell"]
        self.channels = {kind.device: [] for kind in KINDS}
        self.stray = []
        for channel in (self.shapes["poly"] & self.shapes["diff"]).merged().each():
            piece = db.Region(channel)
            for kind in KINDS:
                placed = (piece - well) if kind.in_well else (piece & well)
                if placed.is_empty() and (piece - self.shapes[kind.implant]).is_empty():
                    self.channels[kind.device].append(channel)
                    break
            else:
                self.stray.append(channel)

    def _connect(self) -> None:
        # conductors
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        region = Resolver(self.kit, lambda name: self.netlist.make_polygon_layer(
            self.layout.layer(*self.layers.gds[name]), name), self.netlist.register)
        stack = self.layers.stack
        layer = {name: region(name) for name in stack}
        for name in stack:
            self.netlist.connect(layer[name])
        self.tap_layer = layer[stack[0]]

        # cuts
        joined = plates(self.kit)
        for index in range(1, len(stack) - 1, 2):
            below, cut, above = stack[index - 1], stack[index], stack[index + 1]
            if cut not in joined:
                self.netlist.connect(layer[cut], layer[below])
                self.netlist.connect(layer[cut], layer[above])
                continue
            plate, own_cut = joined[cut]
            join_plate(self.netlist, (cut, plate), layer[cut], region(plate), [layer[below]], layer[above],
                       region(own_cut) if own_cut else None)

        # labels and pins
        self.text_layers = []
        self.labels = set()
        for conductor, sources in self.layers.texts.items():
            for number, source in enumerate(sources):
                texts = self.netlist.make_text_layer(self.layout.layer(*source), f"{conductor}_text{number}")
                self.netlist.connect(layer[conductor], texts)
                self.text_layers.append(self.netlist.layer_index(f"{conductor}_text{number}"))
                self.labels |= {text.string for text in texts.each()}
        self.netlist.extract_netlist()

    def net_labels(self, ring: db.Polygon) -> set:
        """Labels on the net of a tap polygon."""
        region = db.Region(ring)
        for net in self.netlist.netlist().top_circuit().each_net():
            if not self.netlist.shapes_of_net(net, self.tap_layer, True).interacting(region).is_empty():
                return {text.string for index in self.text_layers
                        for text in self.netlist.texts_of_net(net, index, True).each()}
        raise GuardRingError("a tap ring was not found in the extracted nets")


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def _where(layout: db.Layout, box: db.Box) -> str:
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"


def _leftmost(shapes) -> db.Box:
    return min((shape.bbox() for shape in shapes), key=lambda box: (box.left, box.bottom))


def _closed(taps: db.Region) -> list:
    """(ring, openings) of every tap polygon with a hole, each opening a filled region."""
    rings = []
    for polygon in taps.merged().each():
        openings = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
        if openings:
            rings.append((polygon, openings))
    return rings


def _problem(block: Block, kind: Kind, net: str, ring: db.Polygon, where: str):
    """What keeps a ring from being on NET alone, or None."""
    labels = block.net_labels(ring)
    others = ", ".join(sorted(labels - {net}))
    name = f"the {kind.tap} ring{f' at {where}' if where else ''}"
    if labels == {net}:
        return None
    if net in labels:
        return f"{name} on {net} is also on {others}"
    if labels:
        return f"{name} is on {others}, not {net}"
    if net not in block.labels:
        return f"{name} is not contacted to {net}, and no label names {net}"
    return f"{name} is not contacted to {net}"


def _rings(block: Block, kind: Kind, net: str, most: int) -> list:
    channels = block.channels[kind.device]
    if not channels:
        return [Ring(kind, net, 0, 0)]

    # channels in each ring
    closed = _closed(block.taps[kind.device])
    members = [{index for index, channel in enumerate(channels)
                if any((db.Region(channel) - opening).is_empty() for opening in openings)}
               for _, openings in closed]
    ringed = set().union(*members)
    outside = [channel for index, channel in enumerate(channels) if index not in ringed]
    if outside:
        if len(outside) == len(channels) == 1:
            which = f"the only {kind.channels} channel"
        elif len(outside) == len(channels):
            which = f"all {len(channels)} {kind.channels} channels"
        else:
            which = f"{len(outside)} of the {len(channels)} {kind.channels} channels"
        found = f"{len(closed)} closed {kind.tap} ring{'' if len(closed) == 1 else 's'} found"
        first = "at" if len(outside) == 1 else "the first at"
        raise GuardRingError(f"no closed {kind.tap} ring encloses {which} ({found}), "
                             f"{first} {_where(block.layout, _leftmost(outside))}")

    # nets
    # A channel needs one of its rings on NET alone, so a ring on another net nested with
    # a ring on NET fails nothing; it is left out of the result.
    guarding = sorted(((ring, inside) for (ring, _), inside in zip(closed, members) if inside),
                      key=lambda pair: (pair[0].bbox().left, pair[0].bbox().bottom))
    several = len(guarding) > 1
    unguarded = set(range(len(channels)))
    passed, problems = [], []
    for ring, inside in guarding:
        where = _where(block.layout, ring.bbox()) if several else ""
        problem = _problem(block, kind, net, ring, where)
        if problem:
            problems.append((inside, problem))
        else:
            passed.append(Ring(kind, net, len(inside), len(channels), where))
            unguarded -= inside
    if unguarded:
        raise GuardRingError("; ".join(sorted({problem for inside, problem in problems if inside & unguarded})))

    # A ring around each device would pass the rules above, so the block states how many it draws.
    if len(passed) > most:
        raise GuardRingError(f"{len(passed)} {kind.tap} rings enclose the {len(channels)} {kind.channels} channels, "
                             f"more than the {most} that {block.cell} is drawn with")
    return passed


def check(layout_path: Path, netlist_path: Path, kit_name: str = "sky130", cell: str = "comparator",
          ground: str = "vss", supply: str = "vdd", rings: int = 1, transistors: bool = True) -> Result:
    """Every channel inside a closed ring of its kind on its supply, with at most RINGS rings of each kind.

    A cell declared without transistors passes only where neither its schematic nor its
    layout holds a channel.
    """
    try:
        kit = get_kit(kit_name)
    except UnknownKit as error:
        raise GuardRingError(str(error)) from None
    kit_layers(kit)
    expected = schematic_channels(netlist_path, cell, kit, required=transistors)
    if not transistors and any(expected.values()):
        counts = " and ".join(f"{expected[kind.device]} {kind.channels}" for kind in KINDS if expected[kind.device])
        raise GuardRingError(f"{cell} is checked as a cell without transistors, but {Path(netlist_path).name} "
                             f"gives it {counts} channels")
    block = Block(read_layout(layout_path, cell), cell, kit)

    # channels against the schematic
    if block.stray:
        where = _where(block.layout, _leftmost(block.stray))
        if len(block.stray) == 1:
            raise GuardRingError(f"found 1 channel that is neither NMOS nor PMOS, at {where}")
        raise GuardRingError(f"found {len(block.stray)} channels that are neither NMOS nor PMOS, the first at {where}")
    differences = [f"{len(block.channels[kind.device])} {kind.channels} channels against the schematic's "
                   f"{expected[kind.device]}" for kind in KINDS
                   if len(block.channels[kind.device]) != expected[kind.device]]
    if differences:
        raise GuardRingError(f"{Path(layout_path).name} has {' and '.join(differences)}")

    # rings
    nets = {"nfet": ground, "pfet": supply}
    if isinstance(rings, bool) or not isinstance(rings, int) or rings < 1:
        raise GuardRingError(f"the number of rings of each kind must be a whole number of at least 1, not {rings!r}")
    return Result(cell, tuple(ring for kind in KINDS for ring in _rings(block, kind, nets[kind.device], rings)))
