"""Rule checks on drawn shapes."""

import klayout.db as db

from chutile import tech
from chutile.layout import Cell

R = tech.RULES


def region(boxes):
    """Merged klayout region of boxes in nm, at a database unit of 1 nm."""
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    found.merge()
    return found


def layer(cell, name):
    return region(cell.boxes(name))


def _where(edges):
    """First few flagged places of a klayout check, for the failure message."""
    return [str(pair.bbox()) for pair in list(edges.each())[:3]]


def off_grid(cell):
    """Boxes on any layer with a coordinate off the drawing grid."""
    found = []
    for name in tech.LAYERS:
        for box in cell.boxes(name):
            if any(value % tech.GRID for value in (box.x0, box.y0, box.x1, box.y1)):
                found.append(f"{name} {box}")
    return found


def wrong_size(cell, name, size):
    """Cut boxes that are not exactly size by size."""
    return [f"{name} {box}" for box in cell.boxes(name) if box.width != size or box.height != size]


def too_narrow(cell, name, rule):
    """Places where a layer is narrower than its width rule."""
    return [f"{name} below {rule}: {place}" for place in _where(layer(cell, name).width_check(R[rule]))]


def too_close(cell, name, rule):
    """Places where a layer is closer to itself than its spacing rule."""
    return [f"{name} below {rule}: {place}" for place in _where(layer(cell, name).space_check(R[rule]))]


# Width and spacing rules of the routing layers
METAL_RULES = {"met2": ("m2.1", "m2.2"), "met3": ("m3.1", "m3.2"), "met4": ("m4.1", "m4.2")}


def spacing_problems(cell, layers=("met2", "met3", "met4")):
    """Places where a routing layer of the whole cell is too narrow or too close to itself, whatever its nets."""
    unknown = [name for name in layers if name not in METAL_RULES]
    if unknown or not layers:
        raise ValueError(f"layers: no width and spacing rules for {unknown or 'an empty list'}")
    found = []
    for name in layers:
        width, spacing = METAL_RULES[name]
        found += too_narrow(cell, name, width) + too_close(cell, name, spacing)
    return found


def mirror_mismatch(cell, axis=0, layers=None):
    """Layers whose shapes differ from their mirror image about the vertical line x = axis, with a few places.

    Compares geometry only, instances included. A cell with nothing on any of the layers raises, since a check
    that compares nothing would pass any cell.
    """
    layers = list(tech.LAYERS) if layers is None else list(layers)
    unknown = [name for name in layers if name not in tech.LAYERS]
    if unknown or not layers:
        raise ValueError(f"layers: unknown layers {unknown or 'in an empty list'}")
    if 2 * axis != int(2 * axis):
        raise ValueError(f"axis: {axis} nm is not on a half nm, so no mirror image is on the database grid")

    # Reflect each layer about the axis and keep what the two do not share
    reflection = db.Trans(db.Trans.M90, db.Vector(int(2 * axis), 0))
    found, drawn = [], False
    for name in layers:
        shapes = layer(cell, name)
        drawn = drawn or not shapes.is_empty()
        difference = shapes ^ shapes.transformed(reflection)
        if not difference.is_empty():
            places = ", ".join(str(polygon.bbox()) for polygon in list(difference.each())[:3])
            found.append(f"{name} is no mirror image at {places}")
    if not drawn:
        raise ValueError(f"cell {cell.name} has nothing on {', '.join(layers)} to compare")
    return found


def not_enclosed(outer, inner, distance, label):
    """Inner shapes outside the outer region, or enclosed by less than distance."""
    found = [f"{label}: {polygon.bbox()} is not covered" for polygon in (inner - outer).each()]
    found += [f"{label}: {place}" for place in _where(outer.enclosing_check(inner, distance))]
    return found


def diffusion_contacts(cell):
    """Licons on diffusion must lie inside it by licon.5a."""
    diffusion = layer(cell, "diff")
    contacts = layer(cell, "licon").interacting(diffusion)
    return not_enclosed(diffusion, contacts, R["licon.5a"], "licon.5a")


def met1_over_mcon(cell):
    return not_enclosed(layer(cell, "met1"), layer(cell, "mcon"), R["m1.4"], "m1.4")


def li_over_contacts(cell):
    """Every licon and mcon lies on li."""
    contacts = layer(cell, "licon") + layer(cell, "mcon")
    return [f"li cover: {polygon.bbox()} is not on li" for polygon in (contacts - layer(cell, "li")).each()]


def gate_endcaps(cell):
    """Poly runs on past the diffusion by poly.8 at both ends of every gate."""
    poly = layer(cell, "poly")
    endcap = R["poly.8"]
    found = []
    for gate in (poly & layer(cell, "diff")).each():
        box = gate.bbox()
        vertical = db.Region(db.Box(box.left, box.bottom - endcap, box.right, box.top + endcap))
        horizontal = db.Region(db.Box(box.left - endcap, box.bottom, box.right + endcap, box.top))
        if not (vertical - poly).is_empty() and not (horizontal - poly).is_empty():
            found.append(f"poly.8: gate {box} has a short endcap")
    return found


def well_over_p_diffusion(cell):
    """P diffusion lies inside nwell by difftap.8."""
    p_diffusion = layer(cell, "diff") & layer(cell, "psdm")
    return not_enclosed(layer(cell, "nwell"), p_diffusion, R["difftap.8"], "difftap.8")


# Checks that every generator claims, by name
CHECKS = {
    "grid": off_grid,
    "poly.1a": lambda cell: too_narrow(cell, "poly", "poly.1a"),
    "licon.1": lambda cell: wrong_size(cell, "licon", R["licon.1"]),
    "licon.2": lambda cell: too_close(cell, "licon", "licon.2"),
    "ct.1": lambda cell: wrong_size(cell, "mcon", R["ct.1"]),
    "ct.2": lambda cell: too_close(cell, "mcon", "ct.2"),
    "via.1a": lambda cell: wrong_size(cell, "via1", R["via.1a"]),
    "via.2": lambda cell: too_close(cell, "via1", "via.2"),
    "li.1": lambda cell: too_narrow(cell, "li", "li.1"),
    "li.3": lambda cell: too_close(cell, "li", "li.3"),
    "m1.1": lambda cell: too_narrow(cell, "met1", "m1.1"),
    "m1.2": lambda cell: too_close(cell, "met1", "m1.2"),
    "m2.1": lambda cell: too_narrow(cell, "met2", "m2.1"),
    "m2.2": lambda cell: too_close(cell, "met2", "m2.2"),
    "licon.5a": diffusion_contacts,
    "m1.4": met1_over_mcon,
    "li cover": li_over_contacts,
    "poly.8": gate_endcaps,
}

# Checks for cells with p diffusion
PFET_CHECKS = {"difftap.8": well_over_p_diffusion}


def _touch(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def _overlap(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def routed_nets(cell, bars, joined=()):
    """Trace the met2 to met4 shapes from bars given as (net, box).

    joined lists groups of bars that their own cell joins below met2, as the pads of a guard ring are. Returns the
    shapes of each net as {net: {layer: [box]}}, the shapes that join two nets, and the nets whose bars fall into
    more than one group. Shapes that no bar reaches are left out.
    """
    shapes = [(name, box) for name in ("met2", "met3", "met4") for box in cell.boxes(name)]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(first, second):
        parent[root(first)] = root(second)

    # Join touching shapes on one layer
    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            if shapes[first][0] == shapes[second][0] and _touch(shapes[first][1], shapes[second][1]):
                join(first, second)

    # Join the layers through their vias
    for via, below, above in (("via2", "met2", "met3"), ("via3", "met3", "met4")):
        for cut in cell.boxes(via):
            landed = [index for index, (name, box) in enumerate(shapes)
                      if name in (below, above) and _overlap(box, cut)]
            for index in landed[1:]:
                join(landed[0], index)

    # Join the bars that their cell joins
    for group in joined:
        landed = [index for index, (name, box) in enumerate(shapes)
                  if name == "met2" and any(_overlap(box, bar) for bar in group)]
        for index in landed[1:]:
            join(landed[0], index)

    # Name each group by the bars in it
    names, groups = {}, {}
    for net, bar in bars:
        for index, (name, box) in enumerate(shapes):
            if name == "met2" and _overlap(box, bar):
                names.setdefault(root(index), set()).add(net)
                groups.setdefault(net, set()).add(root(index))
    nets, shorts = {}, []
    for index, (name, box) in enumerate(shapes):
        found = names.get(root(index), set())
        if len(found) > 1:
            shorts.append(f"{name} {box} joins {', '.join(sorted(found))}")
        for net in found:
            nets.setdefault(net, {}).setdefault(name, []).append(box)
    opens = sorted(net for net, found in groups.items() if len(found) > 1)
    return nets, shorts, opens


def separations(nets, name, rule):
    """Places where shapes of two different nets on a layer come closer than a spacing rule."""
    regions = {net: region(layers.get(name, [])) for net, layers in nets.items()}
    found = []
    ordered = sorted(regions)
    for position, first in enumerate(ordered):
        for second in ordered[position + 1:]:
            for place in _where(regions[first].separation_check(regions[second], R[rule])):
                found.append(f"{name} of {first} and {second} below {rule}: {place}")
    return found


def crossing_bridges(cell, bars, nets, joined=(), axis=0):
    """Met4 of the given nets that spans the axis and is not its own mirror image, as {net: [box]}."""
    traced, _, _ = routed_nets(cell, bars, joined)
    return {net: [box for box in traced.get(net, {}).get("met4", [])
                  if box.x0 < axis < box.x1 and box.x0 - axis != axis - box.x1] for net in nets}


def without_bridges(cell, bridges):
    """A copy of the cell's shapes without the given met4 bridges and the via3 under them."""
    copy = Cell(f"{cell.name}_without")
    for name in tech.LAYERS:
        for box in cell.boxes(name):
            if name == "met4" and box in bridges:
                continue
            if name == "via3" and not (region([box]) & region(bridges)).is_empty():
                continue
            copy.rect(name, box.x0, box.y0, box.x1, box.y1)
    return copy
