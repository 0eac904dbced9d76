# ----------------------------------------------------------------------
# structures.py                    primitive test structures
# ----------------------------------------------------------------------
"""Test structures of the primitives, transistors inside a substrate ring."""

from __future__ import annotations

from mespix import straps
from mespix.blocks import comparator
from mespix.cell import Box, Cell, Device
from mespix.kits import get_kit
from mespix.primitives import capacitor_array, current_mirror, finger_rows, guard_ring, matched_pair, switch
from mespix.writers import for_kit

# ----------------------------------------------------------------------
# Sizes, W and L in um
# ----------------------------------------------------------------------

# SKY130 draws the switch and the array at the comparator's sizes.
SIZES = {
    "sky130": {
        "pair":           (2.0, 1.0),
        "pair_fingers":   4,
        "mirror":         (2.0, 4.0),
        "mirror_ratio":   4,
        "mirror_fingers": 1,
        "switch":         comparator.SIZES["sky130"]["switch"],
        "unit":           comparator.SIZES["sky130"]["unit"],
        "units":          comparator.SIZES["sky130"]["units"],
    },
    "sg13g2": {
        "pair":           (2.0, 1.0),
        "pair_fingers":   4,
        "mirror":         (2.0, 4.0),
        "mirror_ratio":   4,
        "mirror_fingers": 1,
        "switch":         (0.6, 0.25),
        "unit":           (3.5, 3.5),
        "units":          4,
        "photodiode":     (9.0, 9.0),
    },
}

# ports in order, with riser side and edge
PAIR_PORTS = {"da": ("west", "south"), "db": ("east", "south"), "ga": ("west", "north"),
              "gb": ("east", "north"), "s": ("west", "south"), "vss": ("east", "south")}
MIRROR_PORTS = {"in": ("west", "north"), "out": ("east", "south"), "s": ("west", "south"),
                "vss": ("east", "south")}
SWITCH_PORTS = ["a", "b", "phase", "complement", "vss"]
ARRAY_PORTS = ["top", "a", "b", "vss"]
PHOTODIODE_PORTS = ["pd", "vss"]

LABEL_DEPTH = 0.3


class StructureError(ValueError):
    pass


def _ringed(name: str, drawn: finger_rows.Drawn, ports: dict, kit) -> Cell:
    """The rows inside a p+ ring on vss, each riser run out to its edge and labelled there."""
    ring, geometry = guard_ring.ring(drawn.region, "ptap", "vss", kit=kit.name, name=f"{name}_ring")
    cell = Cell(name)
    cell.place(drawn.cell)
    cell.place(ring)
    for index, (net, (_, edge)) in enumerate(ports.items(), start=1):
        riser = drawn.risers[net]
        if edge == "north":
            end = geometry.outer.y1
            cell.add_shape("metal2", Box(riser.x0, riser.y0, riser.x1, end), net)
            label = Box(riser.x0, end - LABEL_DEPTH, riser.x1, end)
        else:
            end = geometry.outer.y0
            cell.add_shape("metal2", Box(riser.x0, end, riser.x1, riser.y1), net)
            label = Box(riser.x0, end, riser.x1, end + LABEL_DEPTH)

        # vss joins the ring where its riser crosses it
        if net == "vss":
            band = end + geometry.width / 2 if edge == "south" else end - geometry.width / 2
            straps.via_stack(cell, kit, riser.center[0], kit.snap(band), "metal1", "metal2", net)
        use = "ground" if net == "vss" else "signal"
        cell.add_label(net, "metal2", label, port=index, direction="inout", use=use)
    return cell


def _riser_sides(ports: dict) -> dict:
    """Riser side of each primitive terminal, the body b standing for vss."""
    return {("b" if net == "vss" else net): side for net, (side, _) in ports.items()}


# ----------------------------------------------------------------------
# Structures
# ----------------------------------------------------------------------

def pair(arrangement: str, kit_name: str = "sky130") -> Cell:
    kit = get_kit(kit_name)
    w, l = SIZES[kit.name]["pair"]
    place = matched_pair.placement(arrangement, SIZES[kit.name]["pair_fingers"], w, l, kit=kit.name)
    drawn = finger_rows.draw(place, {"b": "vss"}, name="pair", risers=_riser_sides(PAIR_PORTS))
    return _ringed(f"pair_{arrangement}", drawn, PAIR_PORTS, kit)


def pair_interdigitated(kit_name: str = "sky130") -> Cell:
    return pair("interdigitated", kit_name)


def pair_centroid(kit_name: str = "sky130") -> Cell:
    return pair("centroid", kit_name)


def mirror_1to4(kit_name: str = "sky130") -> Cell:
    kit = get_kit(kit_name)
    sizes = SIZES[kit.name]
    w, l = sizes["mirror"]
    place = current_mirror.placement(sizes["mirror_ratio"], sizes["mirror_fingers"], w, l, kit=kit.name)
    drawn = finger_rows.draw(place, {"b": "vss"}, name="mirror", risers=_riser_sides(MIRROR_PORTS))
    return _ringed("mirror_1to4", drawn, MIRROR_PORTS, kit)


def switch_az(kit_name: str = "sky130") -> Cell:
    """S_AZ with its half-size dummies, vss labelled on the ring and the rest on their straps."""
    kit = get_kit(kit_name)
    w, l = SIZES[kit.name]["switch"]
    layout = switch.placement("nmos", w, l, names={"main": "M3", "dummy_a": "M4", "dummy_b": "M5"}, kit=kit.name)
    drawn = switch.draw(layout, name="switch")
    ring, geometry = guard_ring.ring(drawn.regions["nmos"], "ptap", "vss", kit=kit.name, name="switch_az_ring")
    cell = Cell("switch_az")
    cell.place(drawn.cell)
    cell.place(ring)
    for index, net in enumerate(SWITCH_PORTS, start=1):
        use = "ground" if net == "vss" else "signal"
        if net == "vss":
            x, y = kit.snap(geometry.outer.center[0]), kit.snap(geometry.outer.y0 + geometry.width / 2)
            half = kit.wire("metal1").width / 2
            box, layer = Box(x - half, y - half, x + half, y + half), "metal1"
        else:
            layer = "metal2" if net in ("a", "b") else "metal1"
            box = next(shape.box for shape in drawn.terminals[net] if shape.layer == layer)
        cell.add_label(net, layer, box, port=index, direction="inout", use=use)
    return cell


def capacitor_array_structure(kit_name: str = "sky130") -> Cell:
    """The array of C_IN and C_RAMP units with its dummy ring, its bottom plates on the array's own lines."""
    kit = get_kit(kit_name)
    sizes = SIZES[kit.name]
    width, length = sizes["unit"]
    units = sizes["units"]
    array, pins, _ = capacitor_array.capacitor_array("capacitor_array", {"A": units, "B": units}, {"A": "a", "B": "b"},
                                                     top="top", dummy="vss", width=width, length=length, kit=kit.name,
                                                     top_exit="centre")
    cell = Cell("capacitor_array")
    cell.place(array)
    for index, net in enumerate(ARRAY_PORTS, start=1):
        use = "ground" if net == "vss" else "signal"
        cell.add_label(net, pins[net].layer, pins[net].box, port=index, direction="inout", use=use)
    return cell


def photodiode(kit_name: str = "sg13g2") -> Cell:
    """The photodiode inside a p+ ring on vss, its contact strip run out south through the ring on metal2."""
    kit = get_kit(kit_name)
    try:
        kit.device("photodiode")
    except KeyError as error:
        raise StructureError(f"no photodiode structure on {kit.name}: {error.args[0]}") from None
    width, length = SIZES[kit.name]["photodiode"]
    params = {"w": width, "l": length}
    footprint = for_kit(kit.name).footprint("photodiode", params)
    ring, geometry = guard_ring.ring(footprint.box, "ptap", "vss", kit=kit.name, name="photodiode_ring")
    cell = Cell("photodiode")
    cell.add_device(Device("D1", "photodiode", 0.0, 0.0, params, {"n": "pd", "b": "vss"}))
    cell.place(ring)

    # pd out to the south edge
    strip = footprint.pin("n").box
    x, y = kit.snap(strip.center[0]), kit.snap(strip.center[1])
    half = kit.wire("metal2").width / 2
    straps.via_stack(cell, kit, x, y, "metal1", "metal2", "pd")
    cell.add_shape("metal2", Box(kit.snap(x - half), geometry.outer.y0, kit.snap(x + half), y), "pd")

    # ports
    cell.add_label("pd", "metal1", strip, port=1, direction="inout", use="signal")
    x, y = kit.snap(geometry.outer.center[0]), kit.snap(geometry.outer.y1 - geometry.width / 2)
    half = kit.wire("metal1").width / 2
    cell.add_label("vss", "metal1", Box(x - half, y - half, x + half, y + half), port=2, direction="inout", use="ground")
    return cell


STRUCTURES = {
    "pair_interdigitated": pair_interdigitated,
    "pair_centroid":       pair_centroid,
    "mirror_1to4":         mirror_1to4,
    "switch_az":           switch_az,
    "capacitor_array":     capacitor_array_structure,
    "photodiode":          photodiode,
}
