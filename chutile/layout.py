"""Layout cells on gdstk."""

from dataclasses import dataclass, field
from datetime import datetime

import gdstk

from chutile import tech

# Time written into every GDS header
GDS_TIMESTAMP = datetime(1970, 1, 1)


@dataclass(frozen=True)
class Box:
    """Rectangle in nm."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % tech.GRID:
                raise ValueError(f"coordinate {value} nm is off the {tech.GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx, dy, mirror=False):
        """Box after mirroring about x = 0 (if asked) and moving by dx, dy."""
        if mirror:
            return Box(dx - self.x1, self.y0 + dy, dx - self.x0, self.y1 + dy)
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Terminal:
    """Piece of metal that carries a port of a cell; terminals of one port with the same part are joined already."""

    port: str
    layer: str
    box: Box
    part: str = None


@dataclass
class Placement:
    """Instance of a cell, moved and optionally mirrored about its y axis, with the nets on its ports."""

    cell: "Cell"
    name: str
    x: int
    y: int
    mirror: bool = False
    nets: dict = None

    def net(self, port):
        """The parent's net on a port of the cell."""
        return (self.nets or {}).get(port, port)

    def terminals(self, port=None):
        """The cell's terminals in the parent's frame, named by the parent's nets."""
        return [Terminal(self.net(t.port), t.layer, t.box.moved(self.x, self.y, self.mirror), t.part)
                for t in self.cell.terminals if port is None or t.port == port]

    def bbox(self):
        return self.cell.bbox().moved(self.x, self.y, self.mirror)


@dataclass
class Cell:
    """Layout cell: rectangles on named layers, instances, terminals and labels."""

    name: str
    shapes: list = field(default_factory=list)
    placements: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        """Add a rectangle and return its box."""
        if layer not in tech.LAYERS:
            raise ValueError(f"layer: unknown layer '{layer}'")
        box = Box(int(x0), int(y0), int(x1), int(y1))
        self.shapes.append((layer, box))
        return box

    def place(self, cell, name, x=0, y=0, mirror=False, nets=None):
        placement = Placement(cell, name, int(x), int(y), mirror, nets)
        self.placements.append(placement)
        return placement

    def terminal(self, port, layer, box, part=None):
        self.terminals.append(Terminal(port, layer, box, part))

    def pin(self, port, layer, box):
        """Label a port on metal of this cell; the box must lie on metal of that net."""
        if layer not in tech.LABELS:
            raise ValueError(f"layer: ports are labelled on metal, not on '{layer}'")
        self.labels.append((port, layer, box))

    def boxes(self, layer):
        """Every rectangle on a layer, instances included, in this cell's frame."""
        found = [box for name, box in self.shapes if name == layer]
        for placement in self.placements:
            found += [box.moved(placement.x, placement.y, placement.mirror) for box in placement.cell.boxes(layer)]
        return found

    def bbox(self):
        boxes = [box for _, box in self.shapes]
        boxes += [placement.bbox() for placement in self.placements]
        if not boxes:
            raise ValueError(f"cell {self.name} is empty")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def gds_cell(self, library, made):
        """The gdstk cell of this cell and its children, made once each."""
        if self.name in made:
            if made[self.name][1] is not self:
                raise ValueError(f"two different cells are named {self.name}")
            return made[self.name][0]
        cell = gdstk.Cell(self.name)
        made[self.name] = (cell, self)
        library.add(cell)
        for layer, box in self.shapes:
            number, kind = tech.LAYERS[layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=number, datatype=kind))
        for port, layer, box in self.labels:
            number, kind = tech.PINS[layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=number, datatype=kind))
            number, kind = tech.LABELS[layer]
            x, y = box.centre
            cell.add(gdstk.Label(port, (x / 1000, y / 1000), layer=number, texttype=kind))
        for placement in self.placements:
            child = placement.cell.gds_cell(library, made)
            cell.add(_reference(child, placement))
        return cell

    def write_gds(self, path):
        """Write this cell and its children to a GDS file."""
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.gds_cell(library, {})

        # Stamp the header with the epoch instead of the time of writing, so that a rebuild gives the same bytes
        library.write_gds(str(path), timestamp=GDS_TIMESTAMP)


def _reference(child, placement):
    """Reference for a placement; a mirror about y is a reflection about x turned by 180 degrees."""
    if placement.mirror:
        return gdstk.Reference(child, (placement.x / 1000, placement.y / 1000), rotation=3.141592653589793,
                               x_reflection=True)
    return gdstk.Reference(child, (placement.x / 1000, placement.y / 1000))
