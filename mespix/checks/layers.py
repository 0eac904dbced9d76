# ----------------------------------------------------------------------
# layers.py                        drawn and derived layers of a kit
# ----------------------------------------------------------------------
"""Regions of a kit's layers by name, drawn or derived from drawn layers."""

from __future__ import annotations

OPERATIONS = {
    "and":             lambda first, second: first & second,
    "or":              lambda first, second: first + second,
    "not":             lambda first, second: first - second,
    "overlapping":     lambda first, second: first.overlapping(second),
    "not_overlapping": lambda first, second: first.not_overlapping(second),
}


class LayerError(ValueError):
    pass


# ----------------------------------------------------------------------
# Recipes
# ----------------------------------------------------------------------

def _recipe(kit, name: str):
    """The names that NAME is derived from, with its operation, or None for a drawn layer."""
    recipe = kit.layers.derived.get(name)
    if recipe is None:
        return None
    if name in kit.layers.gds:
        raise LayerError(f"kit {kit.name} both draws {name} and derives it")
    if isinstance(recipe, str):
        return (recipe,), None
    if (isinstance(recipe, tuple) and len(recipe) == 3 and all(isinstance(part, str) for part in recipe)
            and recipe[1] in OPERATIONS):
        return (recipe[0], recipe[2]), recipe[1]
    raise LayerError(f"kit {kit.name} derives {name} from {recipe!r}, which is neither a layer name nor "
                     f"(layer, operation, layer) with an operation of {', '.join(OPERATIONS)}")


def require(kit, names) -> None:
    """Refuse the kit unless every name comes from drawn layers through readable recipes."""
    missing = set()

    def visit(name: str, above: tuple) -> None:
        if name in above:
            raise LayerError(f"kit {kit.name} derives {name} from itself, through {' > '.join(above + (name,))}")
        recipe = _recipe(kit, name)
        if recipe is None:
            if name not in kit.layers.gds:
                missing.add(name)
            return
        for operand in recipe[0]:
            visit(operand, above + (name,))

    for name in sorted(set(names)):
        visit(name, ())
    if missing:
        raise LayerError(f"kit {kit.name} has no GDS layer for {', '.join(sorted(missing))}")


def plates(kit) -> dict:
    """(plate, its own cut or None) for each cut of the stack that lands on a capacitor plate."""
    found = {}
    for cut, value in kit.layers.plates.items():
        if isinstance(value, str):
            found[cut] = (value, None)
        elif isinstance(value, tuple) and len(value) == 2 and all(isinstance(part, str) for part in value):
            found[cut] = value
        else:
            raise LayerError(f"kit {kit.name} gives the plate of {cut} as {value!r}, which is neither a plate layer "
                             "nor (plate layer, the plate's own cut)")
    return found


# ----------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------

class Resolver:
    """Region of each named layer, each drawn layer read once through SOURCE.

    REGISTER, where given, names each derived region in a LayoutToNetlist, which will
    connect only the regions it knows by name.
    """

    def __init__(self, kit, source, register=None):
        self.kit, self.source, self.register = kit, source, register
        self.found = {}

    def __call__(self, name: str):
        if name not in self.found:
            recipe = _recipe(self.kit, name)
            if recipe is None:
                region = self.source(name)
            elif recipe[1] is None:
                region = self(recipe[0][0])
            else:
                first, second = (self(operand) for operand in recipe[0])
                region = OPERATIONS[recipe[1]](first, second)
                if self.register:
                    self.register(region, name)
            self.found[name] = region
        return self.found[name]


# ----------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------

def join_plate(netlist, names: tuple, cut, plate, below: list, above, own_cut=None) -> None:
    """Connect a cut that may land on a plate, and the plate's own cut where the kit has one.

    A cut on the top plate also lies over the metal below the plate, so there it joins
    the plate and the metal above only.
    """
    cut_name, plate_name = names
    landed, plain = cut & plate, cut - plate
    netlist.register(landed, f"{cut_name}_on_{plate_name}")
    netlist.register(plain, f"{cut_name}_off_{plate_name}")
    netlist.connect(plate)
    for piece in (landed, plain):
        netlist.connect(piece)
        netlist.connect(piece, above)
    netlist.connect(landed, plate)
    for region in below:
        netlist.connect(plain, region)
    if own_cut is not None:
        netlist.connect(own_cut)
        netlist.connect(own_cut, plate)
        netlist.connect(own_cut, above)
