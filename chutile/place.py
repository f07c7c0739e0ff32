"""Row placement about a mirror axis."""

from chutile import tech
from chutile.layout import Box

R = tech.RULES

# Spacing that two placed cells keep on each layer, by the kit's rule; implants and wells merge
SPACING = {
    "diff": R["difftap.3"],
    "tap": R["difftap.3"],
    "poly": R["poly.2"],
    "licon": R["licon.2"],
    "li": R["li.3"],
    "mcon": R["ct.2"],
    "met1": R["m1.2"],
    "via1": R["via.2"],
    "met2": R["m2.2"],
    "npc": 270,
}


def extents(cells, horizontal):
    """Lowest and highest edge of each layer over placed cells, given as (cell, x, y, mirror), along one axis."""
    found = {}
    for cell, x, y, mirror in cells:
        for layer in SPACING:
            for box in cell.boxes(layer):
                box = box.moved(x, y, mirror)
                low, high = (box.x0, box.x1) if horizontal else (box.y0, box.y1)
                if layer in found:
                    low, high = min(low, found[layer][0]), max(high, found[layer][1])
                found[layer] = (low, high)
    return found


def separation(first, second, horizontal):
    """Least shift along one axis that puts the second group of placed cells clear of the first on every layer."""
    below, above = extents(first, horizontal), extents(second, horizontal)
    shifts = [below[layer][1] + SPACING[layer] - above[layer][0] for layer in below if layer in above]
    if not shifts:
        raise ValueError("separation: the two groups share no layer")
    return tech.snap(max(shifts))


def lines(specs, twins=None, gap=0):
    """Lines of cells about x = 0, each as placements (cell, x, y, mirror, nets) at y = 0.

    Each spec is (centre, sides): centre is a cell that is its own mirror image, or None, and sides lists the cells
    of the left half, innermost first. Each side cell goes to the left of the one before, as close as the spacing
    allows and gap nm further, and its mirror image goes to the right with the nets that twins maps each port to.
    Side cells of the same rank in all lines share the right edge of their diffusion, so that rows of equal
    fingers line up.
    """
    twins = twins or {}
    placed = []
    for centre, _ in specs:
        found = []
        if centre is not None:
            box = centre.bbox()
            if (box.x0 + box.x1) % (2 * tech.GRID):
                raise ValueError(f"centre: {centre.name} has its middle off the {tech.GRID} nm grid")
            found.append((centre, -(box.x0 + box.x1) // 2, 0, False, None))
        placed.append(found)
    for rank in range(max(len(sides) for _, sides in specs)):
        edges = []
        for (_, sides), found in zip(specs, placed):
            if rank < len(sides):
                edges.append(_edge(sides[rank], found) - (gap if found else 0) + _diffusion_edge(sides[rank]))
        edge = min(edges)
        for (_, sides), found in zip(specs, placed):
            if rank < len(sides):
                cell = sides[rank]
                shift = edge - _diffusion_edge(cell)
                nets = {terminal.port: twins.get(terminal.port, terminal.port) for terminal in cell.terminals}
                found.append((cell, shift, 0, False, None))
                found.append((cell, -shift, 0, True, nets))
    return placed


def _edge(cell, found):
    """Shift that puts a cell to the left of the placed cells, or clear of its own mirror image on an empty line."""
    left = [(other, x, y, mirror) for other, x, y, mirror, _ in found]
    if left:
        return -separation([(cell, 0, 0, False)], left, True)
    shift = -tech.snap(separation([(cell, 0, 0, False)], [(cell, 0, 0, True)], True) // 2 + tech.GRID)
    return min(shift, -cell.bbox().x1)


def _diffusion_edge(cell):
    return max(box.x1 for box in cell.boxes("diff"))


def stack(lines, start=0):
    """Lift each line above the one before, as close as the spacing allows; returns the lines moved."""
    result, below = [], None
    for placements in lines:
        group = [(cell, x, y, mirror) for cell, x, y, mirror, _ in placements]
        if below is None:
            lowest = min(box.y0 for box in _boxes(group))
            lift = start - lowest
        else:
            lift = separation(below, group, False)
        moved = [(cell, x, y + lift, mirror, nets) for cell, x, y, mirror, nets in placements]
        result.append(moved)
        below = [(cell, x, y, mirror) for cell, x, y, mirror, _ in moved]
    return result


def bbox(placements):
    """Box around placed cells given as (cell, x, y, mirror, nets)."""
    boxes = _boxes([(cell, x, y, mirror) for cell, x, y, mirror, _ in placements])
    return Box(min(box.x0 for box in boxes), min(box.y0 for box in boxes), max(box.x1 for box in boxes),
               max(box.y1 for box in boxes))


def _boxes(group):
    return [cell.bbox().moved(x, y, mirror) for cell, x, y, mirror in group]


def fill_implants(cell):
    """Close gaps narrower than the implant spacing between implants of one type, where no other implant lies."""
    space = R["nsd.1"]
    for layer, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        boxes = cell.boxes(layer)
        blocked = cell.boxes(other)
        fillers = []
        for index, first in enumerate(boxes):
            for second in boxes[index + 1:]:
                for a, b in ((first, second), (second, first)):
                    low, high = max(a.y0, b.y0), min(a.y1, b.y1)
                    if high > low and 0 < b.x0 - a.x1 < space:
                        fillers.append(Box(a.x1, low, b.x0, high))
                    low, high = max(a.x0, b.x0), min(a.x1, b.x1)
                    if high > low and 0 < b.y0 - a.y1 < space:
                        fillers.append(Box(low, a.y1, high, b.y0))
        for box in fillers:
            if not any(box.x0 < item.x1 and item.x0 < box.x1 and box.y0 < item.y1 and item.y0 < box.y1
                       for item in blocked):
                cell.rect(layer, box.x0, box.y0, box.x1, box.y1)
