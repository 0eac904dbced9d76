# ----------------------------------------------------------------------
# continuity.py                    supply ties of taps and plates through metal
# ----------------------------------------------------------------------
"""Every tap, ring and supply plate on its labelled supply through metal and vias alone."""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mespix.checks.guard_rings import (KINDS, GuardRingError, _logical_lines, _subcircuits, read_layout, stacked_layers,
                                       schematic_channels)
from mespix.checks.layers import Resolver, join_plate, plates
from mespix.kits import UnknownKit, get_kit

SHOWN = 4              # items named in one message before the rest are counted


class ContinuityError(GuardRingError):
    pass


@dataclass(frozen=True)
class Item:
    what: str            # p+ ring, n+ tap, dummy MiM, MiM bottom plate
    box: db.Box
    wanted: tuple        # labels, any one of which the item's piece may carry


@dataclass(frozen=True)
class Plates:
    name: str            # the capacitor's top plate layer
    region: db.Region
    bottom_name: str     # the metal below it
    bottom: db.Region


@dataclass
class Piece:
    labels: set
    layers: list         # conductors of the piece above the taps, bottom up
    box: db.Box          # of the piece's metal, or of its taps where it has none
    items: list


@dataclass(frozen=True)
class Result:
    cell: str
    tied: tuple          # (what, label, count)

    def __str__(self) -> str:
        parts = [f"{count} {what}{'' if count == 1 else 's'} on {label}" for what, label, count in self.tied]
        listed = parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}"
        return f"{listed}, each through metal alone"


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

def _layers(kit):
    """The kit's layer table, refused where it lacks what the ties are traced through."""
    if kit.layers is not None and not kit.layers.texts:
        raise ContinuityError(f"kit {kit.name} names no label layers")
    if kit.layers is not None and not kit.layers.plates:
        raise ContinuityError(f"kit {kit.name} names no capacitor plate layer, so its supply plates cannot be traced")
    layers = stacked_layers(kit, ["nwell", *(kind.tap_implant for kind in KINDS)], ContinuityError)
    stack = layers.stack
    conductors = stack[2::2]
    stray = sorted(set(layers.texts) - set(conductors))
    if stray:
        raise ContinuityError(f"kit {kit.name} labels {', '.join(stray)}, which is no metal of its stack")
    cuts = stack[1::2]
    stray = sorted(set(layers.plates) - set(cuts))
    if stray:
        raise ContinuityError(f"kit {kit.name} joins its plates through {', '.join(stray)}, "
                              "which is no cut of its stack")
    try:
        kit.device("mim")
    except KeyError as error:
        raise ContinuityError(error.args[0]) from None
    return layers


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def _length(value: str, key: str, number: int, name: str) -> float:
    """A MiM side in um, written bare or with the u suffix."""
    found = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u)?", value.lower())
    if not found or float(found.group(1)) <= 0.0:
        raise ContinuityError(f"cannot read {key}={value} on line {number} of {name}")
    return float(found.group(1))


def schematic_plates(path: Path, cell: str, kit, supplies) -> Counter:
    """MiM capacitors of CELL's hierarchy by (supply, width, length) of their bottom plates, m counted."""
    path = Path(path)
    statements = _logical_lines(path.read_text(), path.name)
    bodies = _subcircuits(statements, path.name)
    ports = {}
    for _, statement in statements:
        words = statement.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    model = kit.device("mim").lower()
    wanted = {supply.lower(): supply for supply in supplies}
    counts = Counter()

    # Nets are followed down through the ports only, so a supply must reach each subcircuit as a port.
    def visit(name: str, nets: dict, multiplier: int) -> None:
        for number, statement in bodies[name]:
            words = statement.split()
            if words[0][0].lower() != "x":
                continue
            positional = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            target, nodes = positional[-1].lower(), [node.lower() for node in positional[1:-1]]
            multiple = values.get("m", "1")
            if not re.fullmatch(r"[1-9][0-9]*", multiple):
                raise ContinuityError(f"m={multiple} on line {number} of {path.name} is not a whole count")
            if target == model:
                if len(nodes) != 2:
                    raise ContinuityError(f"line {number} of {path.name} gives a MiM {len(nodes)} nodes, not 2")

                # A dummy has both plates on one net and is traced as a dummy in the layout.
                top, bottom = (nets.get(node) or f"{name}/{node}" for node in nodes)
                supply = wanted.get(nets.get(nodes[1]))
                if supply and top != bottom:
                    sides = [_length(values.get(key, ""), key.upper(), number, path.name) for key in ("w", "l")]
                    counts[(supply, *sides)] += multiplier * int(multiple)
            elif target in bodies:
                visit(target, {port: nets.get(node) for port, node in zip(ports[target], nodes)},
                      multiplier * int(multiple))

    visit(cell.lower(), {port: port for port in ports[cell.lower()]}, 1)
    return counts


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _top_labels(layout: db.Layout, top: db.Cell, layers) -> dict:
    """Layer index of the top cell's own labels on its own metal, for each conductor, before flattening."""
    found = {}
    for conductor, sources in layers.texts.items():
        metal = db.Region(top.shapes(layout.layer(*layers.gds[conductor])))
        index = layout.insert_layer(db.LayerInfo(f"{conductor} labels"))
        for source in sources:
            texts = db.Texts(top.shapes(layout.layer(*source)))
            top.shapes(index).insert(texts.interacting(metal))
        found[conductor] = index
    return found


class Pieces:
    """Connected metal of the flattened cell, with the taps and MiM plates that each piece holds."""

    def __init__(self, layout: db.Layout, cell: str, kit):
        self.layout = layout
        layers = kit.layers
        top = layout.cell(cell)
        labels = _top_labels(layout, top, layers)
        top.flatten(True)
        self.netlist = netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        source = Resolver(kit, lambda name: netlist.make_polygon_layer(layout.layer(*layers.gds[name]), name),
                          netlist.register)

        # taps of each kind, outside or inside the well, kept apart where they butt
        stack = layers.stack
        well, tap = source("nwell"), source(stack[0])
        self.taps = {}
        for kind in KINDS:
            taps = tap & source(kind.tap_implant)
            taps = (taps & well) if kind.in_well else (taps - well)
            netlist.register(taps, f"{kind.tap}_taps")
            netlist.connect(taps)
            self.taps[kind] = taps

        # conductors and cuts
        self.plates = []
        self.conductors = {name: source(name) for name in stack[2::2]}
        for region in self.conductors.values():
            netlist.connect(region)
        joined = plates(kit)
        for index in range(1, len(stack) - 1, 2):
            below, cut, above = stack[index - 1], source(stack[index]), stack[index + 1]
            lower = list(self.taps.values()) if index == 1 else [self.conductors[below]]
            if stack[index] not in joined:
                netlist.connect(cut)
                for region in lower + [self.conductors[above]]:
                    netlist.connect(cut, region)
                continue
            plate_name, own_cut = joined[stack[index]]
            plate = source(plate_name)
            join_plate(netlist, (stack[index], plate_name), cut, plate, lower, self.conductors[above],
                       source(own_cut) if own_cut else None)
            self.plates.append(Plates(plate_name, plate, below, self.conductors[below]))

        # labels
        self.text_layers = []
        self.labels = set()
        for conductor, index in labels.items():
            texts = netlist.make_text_layer(index, f"{conductor}_labels")
            netlist.connect(self.conductors[conductor], texts)
            self.text_layers.append(netlist.layer_index(f"{conductor}_labels"))
            self.labels |= {text.string for text in texts.each()}
        netlist.extract_netlist()
        self.nets = list(netlist.netlist().top_circuit().each_net()) if netlist.netlist().top_circuit() else []

    def of(self, net, region) -> db.Region:
        return self.netlist.shapes_of_net(net, region, True)

    def net_labels(self, net) -> set:
        return {text.string for index in self.text_layers
                for text in self.netlist.texts_of_net(net, index, True).each()}

    def piece(self, net, items: list) -> Piece:
        layers, box = [], db.Box()
        for name, region in self.conductors.items():
            shapes = self.of(net, region)
            if not shapes.is_empty():
                layers.append(name)
                box += shapes.bbox()
        if box.empty():
            for taps in self.taps.values():
                box += self.of(net, taps).bbox()
        return Piece(self.net_labels(net), layers, box, items)


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def _where(layout: db.Layout, box: db.Box) -> str:
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"


def _listed(names: list) -> str:
    if len(names) > SHOWN:
        names = names[:SHOWN - 1] + [f"{len(names) - SHOWN + 1} more"]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _size(layout: db.Layout, box: db.Box, grid: float) -> tuple:
    sides = sorted((box.width() * layout.dbu, box.height() * layout.dbu))
    return tuple(round(side / grid) for side in sides)


def _plates(pieces: Pieces, required: Counter, grid: float, supplies: tuple) -> tuple:
    """(net, item) of every dummy MiM and of every plate that the schematic ties to a supply, and problems."""
    layout = pieces.layout
    items, problems, sized = [], [], {}
    for plates in pieces.plates:
        drawn = sorted(plates.region.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        tops, bottoms = {}, {}
        for net in pieces.nets:
            for polygon in pieces.of(net, plates.region).merged().each():
                tops[polygon.bbox()] = net.cluster_id
            shapes = pieces.of(net, plates.bottom)
            if not shapes.is_empty():
                for polygon in plates.region.merged().overlapping(shapes).each():
                    bottoms.setdefault(polygon.bbox(), []).append(net)

        # The array's dummy units have both plates on one net, which must be a supply.
        for polygon in drawn:
            box = polygon.bbox()
            nets = bottoms.get(box, [])
            if not nets:
                problems.append(f"the {plates.name} plate at {_where(layout, box)} has no {plates.bottom_name} "
                                "under it")
            elif any(net.cluster_id == tops.get(box) for net in nets):
                items += [(net, Item("dummy MiM", box, supplies)) for net in nets]
            else:
                sized.setdefault(_size(layout, box, grid), []).append((box, nets))

    # plates that the schematic ties to a supply, matched by size
    for (supply, width, length), count in sorted(required.items()):
        drawn = sized.get(tuple(sorted((round(width / grid), round(length / grid)))), [])
        labels = [set().union(*(pieces.net_labels(net) for net in nets)) for _, nets in drawn]
        on = [index for index in range(len(drawn)) if supply in labels[index]]
        floating = [index for index in range(len(drawn)) if not labels[index]]
        claimed = on + floating[:max(count - len(on), 0)]
        for index in claimed:
            box, nets = drawn[index]
            items += [(net, Item("MiM bottom plate", box, (supply,))) for net in nets]
        if len(claimed) >= count:
            continue
        size = f"{count} MiM{'' if count == 1 else 's'} of {width:g} x {length:g} um"
        if not drawn:
            problems.append(f"the schematic ties {size} to {supply} by the bottom plate, but no MiM of that size "
                            "is drawn")
            continue
        other = min((index for index in range(len(drawn)) if index not in claimed),
                    key=lambda index: (drawn[index][0].left, drawn[index][0].bottom))
        problems.append(f"the schematic ties {size} to {supply} by the bottom plate, but {len(on)} of the "
                        f"{len(drawn)} drawn reach {supply}, and the bottom plate at {_where(layout, drawn[other][0])} "
                        f"reaches {' and '.join(sorted(labels[other]))} instead")
    return items, problems


def _verdict(pieces: Pieces, piece: Piece) -> str | None:
    """What keeps a piece's items from reaching their supply through metal, or None."""
    if len(piece.labels) == 1:
        failing = [item for item in piece.items if next(iter(piece.labels)) not in item.wanted]
        if not failing:
            return None
    else:
        failing = piece.items
    layout = pieces.layout
    failing = sorted(failing, key=lambda item: (item.box.left, item.box.bottom, item.what))
    names = _listed([f"the {item.what} at {_where(layout, item.box)}" for item in failing])
    wants = list(dict.fromkeys(item.wanted for item in failing))
    need = " and ".join(" or ".join(wanted) for wanted in wants)
    several = len(failing) > 1
    if not piece.layers:
        return f"{names} must reach {need} through metal, but {'they have' if several else 'it has'} no contact"
    span = piece.layers[0] if len(piece.layers) == 1 else f"{piece.layers[0]} to {piece.layers[-1]}"
    found = " and ".join(sorted(piece.labels)) or "no label"
    absent = [" or ".join(wanted) for wanted in wants if not set(wanted) & pieces.labels]
    note = f", and no label names {' or '.join(absent)}" if absent else ""
    return (f"{names} must reach {need} through metal, but {'their' if several else 'its'} {span} piece at "
            f"{_where(layout, piece.box)} reaches {found}{note}")


def check(layout_path: Path, netlist_path: Path, kit_name: str = "sky130", cell: str = "comparator",
          ground: str = "vss", supply: str = "vdd") -> Result:
    """Every tap on its kind's supply, and every supply plate on its supply, through metal and vias alone."""
    try:
        kit = get_kit(kit_name)
    except UnknownKit as error:
        raise ContinuityError(str(error)) from None
    _layers(kit)
    channels = schematic_channels(netlist_path, cell, kit, required=False)
    required = schematic_plates(netlist_path, cell, kit, (ground, supply))
    layout = read_layout(layout_path, cell, flatten=False)
    pieces = Pieces(layout, cell, kit)
    nets = {"nfet": (ground,), "pfet": (supply,)}

    # taps of each kind, each polygon an item of its piece
    found = {}
    problems = []
    for kind in KINDS:
        if channels[kind.device] and pieces.taps[kind].is_empty():
            count = channels[kind.device]
            plural = "" if count == 1 else "s"
            problems.append(f"no {kind.tap} tap is drawn for the {count} {kind.channels} channel{plural}")
        for net in pieces.nets:
            for polygon in pieces.of(net, pieces.taps[kind]).merged().each():
                what = f"{kind.tap} {'ring' if polygon.holes() else 'tap'}"
                found.setdefault(net.cluster_id, (net, []))[1].append(Item(what, polygon.bbox(), nets[kind.device]))

    # plates
    plates, plate_problems = _plates(pieces, required, kit.grid, (ground, supply))
    problems += plate_problems
    for net, item in plates:
        found.setdefault(net.cluster_id, (net, []))[1].append(item)

    # pieces against their labels
    failed, tied = [], Counter()
    for net, items in found.values():
        piece = pieces.piece(net, items)
        verdict = _verdict(pieces, piece)
        if verdict:
            failed.append((piece.box.left, piece.box.bottom, verdict))
        else:
            label = next(iter(piece.labels))
            for item in items:
                tied[item.what, label] += 1
    problems = [verdict for *_, verdict in sorted(failed)] + problems
    if problems:
        raise ContinuityError("; ".join(problems))
    if not tied:
        raise ContinuityError(f"{Path(layout_path).name} holds no tap, ring or MiM plate that the check can trace "
                              f"to {ground} or {supply}")
    order = ["p+ ring", "p+ tap", "n+ ring", "n+ tap", "dummy MiM", "MiM bottom plate"]
    return Result(cell, tuple((what, label, count) for (what, label), count
                              in sorted(tied.items(), key=lambda entry: (order.index(entry[0][0]), entry[0][1]))))
