# ----------------------------------------------------------------------
# cell.py                          kit-neutral cell description
# ----------------------------------------------------------------------
"""Devices, shapes, contacts and labels of a cell, in micrometres."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field

# port directions and uses as LEF names them
DIRECTIONS = (None, "input", "output", "inout")
USES = (None, "signal", "power", "ground")

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box with negative size: {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[float, float]:
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin: float) -> Box:
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other: Box) -> bool:
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def overlaps(self, other: Box) -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def bounding(boxes) -> Box:
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no boxes to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


# ----------------------------------------------------------------------
# Contents
# ----------------------------------------------------------------------

@dataclass
class Device:
    """A kit device drawn by the kit's own generator, lower-left corner at (x, y)."""
    name: str
    kind: str
    x: float
    y: float
    params: dict
    nets: dict

    def moved(self, dx: float, dy: float, prefix: str = "") -> Device:
        return dataclasses.replace(self, name=prefix + self.name, x=self.x + dx, y=self.y + dy)


@dataclass
class Shape:
    """A rectangle on a kit-neutral layer (li, metal1 to metal5, poly, ptap, ntap, nwell)."""
    layer: str
    box: Box
    net: str | None = None

    def moved(self, dx: float, dy: float) -> Shape:
        return dataclasses.replace(self, box=self.box.moved(dx, dy))


@dataclass
class Contact:
    """A contact or via between two kit-neutral layers, its cuts filling the box."""
    lower: str
    upper: str
    box: Box
    net: str | None = None

    def moved(self, dx: float, dy: float) -> Contact:
        return dataclasses.replace(self, box=self.box.moved(dx, dy))


@dataclass
class Label:
    """A net name on a layer; a port when its index is set, with its LEF direction and use."""
    net: str
    layer: str
    box: Box
    port: int | None = None
    direction: str | None = None
    use: str | None = None

    def moved(self, dx: float, dy: float) -> Label:
        return dataclasses.replace(self, box=self.box.moved(dx, dy))


@dataclass
class Footprint:
    """What a kit generator draws for a device: its outline and the pins of each terminal."""
    box: Box
    pins: dict

    def pin(self, terminal: str, index: int = 0) -> Shape:
        return self.pins[terminal][index]


@dataclass
class Cell:
    name: str
    devices: list[Device] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    contacts: list[Contact] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"cell {self.name} has no device {name}")

    def add_device(self, device: Device) -> Device:
        if any(other.name == device.name for other in self.devices):
            raise ValueError(f"cell {self.name} has device {device.name} twice")
        self.devices.append(device)
        return device

    def add_shape(self, layer: str, box: Box, net: str | None = None) -> Shape:
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        return shape

    def add_contact(self, lower: str, upper: str, box: Box, net: str | None = None) -> Contact:
        contact = Contact(lower, upper, box, net)
        self.contacts.append(contact)
        return contact

    def add_label(self, net: str, layer: str, box: Box, port: int | None = None,
                  direction: str | None = None, use: str | None = None) -> Label:
        if direction not in DIRECTIONS or use not in USES:
            raise ValueError(f"label {net}: direction {direction!r} or use {use!r} is not one that mespix writes")
        if port is None and (direction or use):
            raise ValueError(f"label {net} has a direction or use but is no port")
        label = Label(net, layer, box, port, direction, use)
        self.labels.append(label)
        return label

    def place(self, other: Cell, dx: float = 0.0, dy: float = 0.0, prefix: str = "") -> None:
        """Copy another cell's contents in, moved by (dx, dy); its labels stay out of this cell."""
        for device in other.devices:
            self.add_device(device.moved(dx, dy, prefix))
        self.shapes += [shape.moved(dx, dy) for shape in other.shapes]
        self.contacts += [contact.moved(dx, dy) for contact in other.contacts]

    def outline(self, footprint) -> Box:
        """Bounding box of every device and shape; FOOTPRINT gives a device's outline."""
        boxes = [footprint(device.kind, device.params).box.moved(device.x, device.y) for device in self.devices]
        boxes += [shape.box for shape in self.shapes] + [contact.box for contact in self.contacts]
        return bounding(boxes)

    def ports(self) -> list[str]:
        ported = sorted((label for label in self.labels if label.port is not None), key=lambda label: label.port)
        return list(dict.fromkeys(label.net for label in ported))
