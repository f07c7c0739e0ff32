"""Spine router on met2, met3 and met4."""

import random

from chutile.layout import Box
from chutile.route.plan import Plan, Surroundings
from chutile.route.wires import (BRIDGE, LANDING, LINK, R, SPINE, VIA, Bridge, Pin, RoutingError, Spine, image)

__all__ = ["BRIDGE", "LANDING", "LINK", "SPINE", "VIA", "Bridge", "Pin", "RoutingError", "Spine", "route"]


def route(cell, pins, ports, mirror=None, axis=0, tries=200, seed=1, centred=None, weights=None):
    """Join each net's met2 bars and label every port.

    Bars of one net that face each other across free space are joined by a met2 link. The rest are joined by met3
    spines, each running over the bars that it lands on and no further, and spines that share no bar by met4
    bridges. A bar is stretched along its own track, by up to STRETCH nm of free met2, where that lets a spine land
    on it. A port with a single bar is labelled on that bar, and every other port on a spine of its own.

    With a mirror map, which names each net's twin on the other side of the vertical line x = axis (a net missing
    from it is its own twin), the bars must be mirror images of each other. The router then plans the left half,
    draws its mirror image on the right with the nets swapped, and joins each twin pair across the axis with two
    bridges, the only wires whose mirror images differ. centred, as (net, y), puts that net's bridge one pitch below
    y and its twin's one pitch above, so that the two are point images of each other about (axis, y) with a free
    track between them; give a y where the surroundings are alike above and below. Nets are planned greedily; when
    one finds no room, the plan starts again with the nets in another order, drawn from a fixed seed, up to tries
    times, and the plan with the least wire wins, each net's wire counted weights[net] times (once by default).
    """
    by_net = {}
    for pin in pins:
        if pin.box.height < VIA + 2 * R["via2.4"]:
            raise RoutingError(f"{pin.net}: bar {pin.box} is too narrow for a via2")
        if pin.box.width < 2 * LANDING:
            raise RoutingError(f"{pin.net}: bar {pin.box} is too short for a via2")
        by_net.setdefault(pin.net, []).append(pin.box)
    missing = [port for port in ports if port not in by_net]
    if missing:
        raise RoutingError(f"ports {', '.join(missing)} have no bar")
    if mirror is not None:
        mirror = {**{net: net for net in by_net}, **mirror}
        _check_mirrored(by_net, mirror, axis)
        half = [Pin(pin.net, Box(pin.box.x0, pin.box.y0, min(pin.box.x1, axis), pin.box.y1), pin.part)
                for pin in pins if pin.box.x0 < axis]
    else:
        half = list(pins)
    surroundings = Surroundings(cell.boxes("met2"), by_net, mirror, axis, _blocked(cell))

    # Plan in several net orders, the most constrained nets first, then shuffled, and keep the shortest
    nets = _constrained_first(half)
    shuffler = random.Random(seed)
    best, failed = None, None
    for _ in range(tries):
        try:
            plan = Plan(half, by_net, surroundings, ports, mirror, axis, centred, weights)
            plan.make(nets)
        except RoutingError as error:
            failed = failed or error
        else:
            if best is None or plan.length() < best.length():
                best = plan
        shuffler.shuffle(nets)
    if best is None:
        raise RoutingError(f"{failed} (and {tries - 1} other net orders)")
    best.draw(cell)


def _blocked(cell):
    """Met3 and met4 already in the cell, which spines and bridges keep their spacing to, as {layer: boxes}.

    The boxes are grown so that the plain spacing rule covers the wider rules: capm keeps capm.11 to met3 of
    another net, and met4 wider than 3 um keeps m4.5b. Bridges also keep off capm, so that no wire couples into a
    capacitor's top plate.
    """
    capm = cell.boxes("capm")
    met3 = cell.boxes("met3") + [box.grown(R["capm.11"] - R["m3.2"]) for box in capm]
    wide = R["m4.5b"] - R["m4.2"]
    met4 = [box.grown(wide) if min(box.width, box.height) > 3000 else box for box in cell.boxes("met4")]
    return {"met3": met3, "met4": met4 + capm}


def _constrained_first(pins):
    """Nets ordered by the width of the x range that all their bars share, narrowest first."""
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.box.x0, pin.box.x1))
        spans[pin.net] = (max(low, pin.box.x0), min(high, pin.box.x1))
    return sorted(spans, key=lambda net: (spans[net][1] - spans[net][0], net))


def _check_mirrored(by_net, mirror, axis):
    """Refuse bars that are not mirror images of their twins' bars."""
    for net, boxes in by_net.items():
        for box in boxes:
            if image(box, axis) not in by_net.get(mirror[net], []):
                raise RoutingError(f"{net}: bar {box} has no mirror image on {mirror[net]}")
