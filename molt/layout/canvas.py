"""Rectangles on the kit's layers, in integer nanometres, written out with gdstk."""

from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

LAYER_ALIASES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "nBuLay": "nBuLay.drawing",
    "ThickGateOx": "ThickGateOx.drawing",
    "Metal1": "Metal1.drawing",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "prBoundary": "prBoundary.boundary",
}


NM_PER_UM = 1000


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise LayoutError(f"inverted box {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def span(boxes):
    boxes = list(boxes)
    if not boxes:
        raise LayoutError("no boxes to span")
    whole = boxes[0]
    for box in boxes[1:]:
        whole = whole.union(box)
    return whole


def touching(a, b):
    """Whether boxes a and b overlap or share an edge or a corner."""
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


class Groups:
    """Disjoint sets over the indices 0 to count - 1, which join touching shapes into nets."""

    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, index):
        parent = self.parent
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


@dataclass
class Pin:
    net: str
    layer: str
    box: Box
    use: str = "SIGNAL"
    direction: str = "INPUT"


@dataclass
class Canvas:
    rules: object
    name: str
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    pins: list = field(default_factory=list)
    boundary: Box = None

    def layer_name(self, layer):
        return LAYER_ALIASES.get(layer, layer)

    def rect(self, layer, box):
        grid = self.rules.grid
        if any(value % grid for value in (box.x1, box.y1, box.x2, box.y2)):
            raise LayoutError(f"{self.name}: {layer} box {box} is off the {grid} nm grid")
        if box.width == 0 or box.height == 0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self.shapes[self.layer_name(layer)].append(box)
        return box

    def pin(self, net, metal, box, use="SIGNAL", direction="INPUT"):
        """A port: its metal, the kit's pin shape and a text label at the middle."""
        self.rect(metal, box)
        self.pins.append(Pin(net, metal, box, use, direction))
        return box

    def boxes(self, layer):
        return list(self.shapes.get(self.layer_name(layer), []))

    def cell(self, library):
        cell = library.new_cell(self.name)
        for name, boxes in self.shapes.items():
            number, kind = self.rules.layer(name)
            for box in boxes:
                cell.add(gdstk.rectangle((box.x1 / NM_PER_UM, box.y1 / NM_PER_UM), (box.x2 / NM_PER_UM, box.y2 / NM_PER_UM), layer=number, datatype=kind))
        for pin in self.pins:
            number, kind = self.rules.layer(f"{pin.layer}.pin")
            text_number, text_kind = self.rules.layer(f"{pin.layer}.text")
            box = pin.box
            cell.add(gdstk.rectangle((box.x1 / NM_PER_UM, box.y1 / NM_PER_UM), (box.x2 / NM_PER_UM, box.y2 / NM_PER_UM), layer=number, datatype=kind))
            cell.add(gdstk.Label(pin.net, (box.cx / NM_PER_UM, box.cy / NM_PER_UM), layer=text_number, texttype=text_kind))
        if self.boundary is not None:
            number, kind = self.rules.layer("prBoundary.boundary")
            box = self.boundary
            cell.add(gdstk.rectangle((box.x1 / NM_PER_UM, box.y1 / NM_PER_UM), (box.x2 / NM_PER_UM, box.y2 / NM_PER_UM), layer=number, datatype=kind))
        return cell

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell(library)
        library.write_gds(str(path))
