"""Spine router on met2, met3 and met4."""

import random
from dataclasses import dataclass

from chutile import tech
from chutile.layout import Box

R = tech.RULES

# Met2 links, met3 spines and met4 bridges
LINK = 300
SPINE = 340
BRIDGE = 340
VIA = R["via2.1a"]
END = VIA // 2 + 100
LANDING = VIA // 2 + R["via2.4a"]
SHORTEST = 720
STRETCH = 2000
LINK_LONGEST = 3000
SPINE_PITCH = SPINE + R["m3.2"]
BRIDGE_PITCH = BRIDGE + R["m4.2"]

# Twin nets keep a free track between their wires, so that the pair's coupling stays small and the halves equal
TWIN_SPACING = 1
STEP = 10

# Kept for the blocks that size their channels by it
PITCH = 1000


class RoutingError(ValueError):
    """A net that the router cannot join."""


@dataclass
class Pin:
    """Horizontal met2 bar of a net; bars with the same part are joined already, as the pads of a ring are."""

    net: str
    box: Box
    part: str = None


@dataclass(frozen=True)
class Spine:
    """Met3 wire from y0 to y1 at x, with a via2 on each of its net's bars that it crosses."""

    net: str
    x: int
    y0: int
    y1: int

    def mirrored(self, axis, net):
        return Spine(net, 2 * axis - self.x, self.y0, self.y1)


@dataclass(frozen=True)
class Bridge:
    """Met4 wire at y between the spines at left and right, with a via3 on each."""

    net: str
    y: int
    left: int
    right: int

    @property
    def x0(self):
        return _extent(self.left, self.right)[0]

    @property
    def x1(self):
        return _extent(self.left, self.right)[1]

    def mirrored(self, axis, net):
        return Bridge(net, self.y, 2 * axis - self.right, 2 * axis - self.left)


def _extent(left, right):
    """Ends of a bridge between two via centres, grown evenly for the metal area rule."""
    return _span(left, right)


def route(cell, pins, ports, mirror=None, axis=0, tries=100, seed=1):
    """Join each net's met2 bars and label every port.

    Bars of one net that face each other across free space are joined by a met2 link. The rest are joined by met3
    spines, each running over the bars that it lands on and no further, and spines that share no bar by met4
    bridges. A bar is stretched along its own track, by up to STRETCH nm of free met2, where that lets a spine land
    on it. A port with a single bar is labelled on that bar, and every other port on a spine of its own.

    With a mirror map, which names each net's twin on the other side of the vertical line x = axis (a net missing
    from it is its own twin), the bars must be mirror images of each other. The router then plans the left half,
    draws its mirror image on the right with the nets swapped, and joins each twin pair across the axis with two
    bridges, the only wires whose mirror images differ. Nets are planned greedily; when one finds no room, the plan
    starts again with the nets in another order, drawn from a fixed seed, up to tries times, and the shortest plan
    wins.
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
    obstacles = cell.boxes("met2")
    if mirror is not None:
        mirror = {**{net: net for net in by_net}, **mirror}
        _check_mirrored(by_net, mirror, axis)
        half = [Pin(pin.net, Box(pin.box.x0, pin.box.y0, min(pin.box.x1, axis), pin.box.y1), pin.part)
                for pin in pins if pin.box.x0 < axis]
    else:
        half = list(pins)

    # Plan in several net orders, the most constrained nets first, then shuffled, and keep the shortest
    nets = _constrained_first(half)
    shuffler = random.Random(seed)
    best, failed = None, None
    for _ in range(tries):
        try:
            plan = _Plan(half, by_net, obstacles, ports, mirror, axis)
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
            if _image(box, axis) not in by_net.get(mirror[net], []):
                raise RoutingError(f"{net}: bar {box} has no mirror image on {mirror[net]}")


class _Plan:
    """Links, stretches, spines and bridges of one half, or of a whole cell without a mirror map."""

    def __init__(self, pins, own, obstacles, ports, mirror, axis):
        self.pins, self.own, self.obstacles = pins, own, obstacles
        self.ports, self.mirror, self.axis = ports, mirror, axis
        self.links, self.stretches, self.spines, self.vias, self.bridges, self.crossing = [], [], [], [], [], []
        self.landed = {}

    def twin(self, net):
        return self.mirror[net] if self.mirror is not None else net

    def length(self):
        return (sum(box.height for _, box in self.links) + sum(box.width for _, box in self.stretches)
                + sum(spine.y1 - spine.y0 for spine in self.spines)
                + sum(bridge.right - bridge.left for bridge in self.bridges + self.crossing))

    def make(self, nets):
        """Plan the nets in this order, or raise a RoutingError."""
        half, parts = {}, {}
        for pin in self.pins:
            half.setdefault(pin.net, []).append(pin.box)
            if pin.part is not None:
                parts.setdefault((pin.net, pin.part), []).append(pin.box)
        self.groups = {net: [[box] for box in half[net]] for net in nets}
        for (net, _), boxes in parts.items():
            for box in boxes[1:]:
                if _group_of(self.groups[net], box) is not _group_of(self.groups[net], boxes[0]):
                    _merge(self.groups[net], boxes[0], box)
        for net in nets:
            self._link(net, half[net])
        for net in nets:
            self._spines(net)
        for net in nets:
            self._bridges(net)
        if self.mirror is not None:
            for net in nets:
                self._cross(net)

    # Met2 links and stretches

    def _metal2(self, net):
        """Met2 of other nets that a link or stretch of net must keep the spacing to."""
        others = [box for box in self.obstacles if box not in self.own[net]]
        others += [box for other, box in self.links + self.stretches if other != net]
        if self.mirror is not None:
            others += [_image(box, self.axis) for other, box in self.links + self.stretches
                       if self.mirror[other] != net]
        return others

    def _limit(self, net, box):
        """Rightmost x that met2 of net may reach in the left half: the axis for a bar across it, else short of it."""
        if self.mirror is None:
            return None
        if box.x1 >= self.axis and self.twin(net) == net:
            return self.axis
        return self.axis - R["m2.2"] // 2 - tech.GRID

    def _link(self, net, boxes):
        """Join bars of one net by met2 links where nothing else lies between them, nearest pairs first."""
        pairs = [(lower, upper) for lower in boxes for upper in boxes
                 if lower.y1 < upper.y0 <= lower.y1 + LINK_LONGEST]
        pairs.sort(key=lambda pair: (pair[1].y0 - pair[0].y1, pair[0].y0, pair[0].x0, pair[1].x0))
        for lower, upper in pairs:
            groups = self.groups[net]
            if _group_of(groups, lower) is _group_of(groups, upper):
                continue
            start = max(lower.x0, upper.x0) + LINK // 2
            stop = min(lower.x1, upper.x1) - LINK // 2
            options = []
            limit = self._limit(net, lower if lower.x1 <= upper.x1 else upper)
            if limit == self.axis and start <= self.axis <= stop:
                options.append(self.axis)
            if limit is not None:
                stop = min(stop, limit - LINK // 2 - R["m2.2"] // 2)
            middle = tech.snap((start + stop) // 2)
            options += sorted(range(_step_up(start), stop + 1, STEP), key=lambda x: (abs(x - middle), x))
            others = self._metal2(net)
            for x in options:
                box = Box(x - LINK // 2, lower.y0, x + LINK // 2, upper.y1)
                if all(not _near(box, other, R["m2.2"]) for other in others):
                    self.links.append((net, box))
                    _merge(groups, lower, upper)
                    break

    def _reach(self, net, box):
        """Furthest x to the left and right that a bar may be stretched to along its track."""
        low, high = box.x0 - STRETCH, box.x1 + STRETCH
        limit = self._limit(net, box)
        if limit is not None:
            high = min(high, max(box.x1, limit))
        for other in self._metal2(net):
            if other.y0 < box.y1 + R["m2.2"] and box.y0 < other.y1 + R["m2.2"]:
                if other.x1 <= box.x0:
                    low = max(low, other.x1 + R["m2.2"])
                elif other.x0 >= box.x1:
                    high = min(high, other.x0 - R["m2.2"])
                else:
                    low, high = max(low, box.x0), min(high, box.x1)
        return low, high

    # Met3 spines

    def _spines(self, net):
        """Place met3 spines that join the net's groups, each over a run of bars that share an x."""
        groups = self.groups[net]
        bars = [(box, index) + self._reach(net, box) for index, group in enumerate(groups) for box in group]
        bars = [(box, index, low + LANDING, high - LANDING) for box, index, low, high in bars]
        pieces = [{index} for index in range(len(groups))]
        wanted = (net in self.ports and len(self.own[net]) > 1) or (self.mirror is not None and self._crosses(net))
        while len(pieces) > 1:
            choice = self._best_spine(net, bars, pieces, single=False)
            if choice is None:
                break
            pieces = self._add_spine(net, choice, pieces)

        # Give each piece left unjoined a spine of its own, for the bridges
        for piece in list(pieces):
            if len(pieces) > 1 or (wanted and not any(spine.net == net for spine in self.spines)):
                if any(self.landed[spine] & piece for spine in self.spines if spine.net == net):
                    continue
                choice = self._best_spine(net, [bar for bar in bars if bar[1] in piece], [piece], single=True)
                if choice is None:
                    raise RoutingError(f"{net}: no room for a spine over its bars")
                self._add_spine(net, choice, [piece])

    def _add_spine(self, net, choice, pieces):
        spine, run = choice
        touched = {index for _, index, _, _ in run}
        self.spines.append(spine)
        self.landed[spine] = touched
        for box, _, _, _ in run:
            y = box.centre[1]
            self.vias.append((net, spine.x, y))
            if spine.x - LANDING < box.x0:
                self.stretches.append((net, Box(spine.x - LANDING, box.y0, box.x0, box.y1)))
            if spine.x + LANDING > box.x1:
                self.stretches.append((net, Box(box.x1, box.y0, spine.x + LANDING, box.y1)))
        joined = set().union(*[piece for piece in pieces if piece & touched])
        return [piece for piece in pieces if not piece & touched] + [joined]

    def _best_spine(self, net, bars, pieces, single):
        """The spine that joins the most pieces with the least wire, as (spine, bars landed on), or None.

        Between two neighbouring ends of landing ranges the bars that a spine can land on stay the same, so each
        such stretch of x is searched from the middle of the run outwards, and the first x that fits stands for it.
        """
        best = None
        for low, high in self._intervals(net, bars):
            landed = sorted([bar for bar in bars if bar[2] <= low and high <= bar[3]],
                            key=lambda bar: bar[0].centre[1])
            for first in range(len(landed)):
                for last in range(first, len(landed)):
                    run = landed[first:last + 1]
                    touched = {index for _, index, _, _ in run}
                    joined = len([piece for piece in pieces if piece & touched])
                    if joined < 2 and not single:
                        continue
                    y0, y1 = _span(run[0][0].centre[1], run[-1][0].centre[1])
                    middle = sum(bar[0].centre[0] for bar in run) // len(run)
                    for x in sorted(range(low, high + 1, STEP), key=lambda x: (abs(x - middle), x)):
                        stretch = sum(max(0, bar[0].x0 - (x - LANDING)) + max(0, x + LANDING - bar[0].x1)
                                      for bar in run)
                        score = (-joined, y1 - y0 + stretch, abs(x - middle))
                        if best is not None and score >= best[0]:
                            break
                        spine = Spine(net, x, y0, y1)
                        if self._spine_fits(spine, run):
                            best = (score, spine, run)
                            break
        return None if best is None else best[1:]

    def _intervals(self, net, bars):
        """Stretches of spine x, on the router's step, over which the bars that a spine lands on stay the same."""
        limit = None
        if self.mirror is not None:
            limit = self.axis - self._apart(net, self.twin(net)) * SPINE_PITCH // 2
            limit = min(limit, self.axis - SPINE_PITCH // 2)
        edges = set()
        for _, _, low, high in bars:
            if low <= high:
                edges.add(_step_up(low))
                edges.add(_step_down(high) + STEP)
        edges = sorted(edges)
        found = []
        for low, next_edge in zip(edges, edges[1:]):
            high = next_edge - STEP
            if limit is not None:
                # A net that is its own twin may also run on the axis itself
                if self.twin(net) == net and low <= self.axis <= high:
                    found.append((self.axis, self.axis))
                high = min(high, limit)
            if low <= high and any(bar[2] <= low and high <= bar[3] for bar in bars):
                found.append((low, high))
        return found

    def _apart(self, net, other):
        """Pitches that wires of two nets keep between their centres."""
        if net == other:
            return 0
        return TWIN_SPACING if self.mirror is not None and self.twin(net) == other else 1

    def _spine_fits(self, spine, run):
        """Whether a spine keeps the met3 spacing to other nets' spines and its stretches keep the met2 spacing."""
        placed = self._all_spines()
        if self.mirror is not None:
            placed.append(spine.mirrored(self.axis, self.twin(spine.net)))
        for other in placed:
            if abs(other.x - spine.x) < self._apart(spine.net, other.net) * SPINE_PITCH \
                    and spine.y0 < other.y1 + R["m3.2"] and other.y0 < spine.y1 + R["m3.2"]:
                return False
        others = [box for other, box in self.stretches if other != spine.net]
        if self.mirror is not None:
            others += [_image(box, self.axis) for other, box in self.stretches if self.twin(other) != spine.net]
        for box, _, _, _ in run:
            wanted = Box(min(box.x0, spine.x - LANDING), box.y0, max(box.x1, spine.x + LANDING), box.y1)
            if any(_near(wanted, other, R["m2.2"]) for other in others):
                return False
        return True

    def _all_spines(self):
        spines = list(self.spines)
        if self.mirror is not None:
            spines += [spine.mirrored(self.axis, self.twin(spine.net)) for spine in self.spines]
        return spines

    # Met4 bridges

    def _all_bridges(self):
        bridges = list(self.bridges) + list(self.crossing)
        if self.mirror is not None:
            bridges += [bridge.mirrored(self.axis, self.twin(bridge.net)) for bridge in self.bridges]
        return bridges

    def _bridges(self, net):
        """Join spines of one net that share no bar by met4 bridges."""
        spines = [spine for spine in self.spines if spine.net == net]
        pieces = []
        for spine in spines:
            touching = [piece for piece in pieces if any(self.landed[spine] & self.landed[other] for other in piece)]
            pieces = [piece for piece in pieces if piece not in touching]
            pieces.append([spine] + [other for piece in touching for other in piece])
        while len(pieces) > 1:
            choice = None
            for first in pieces[0]:
                for other in [spine for piece in pieces[1:] for spine in piece]:
                    bridge = self._bridge_between(net, first, other)
                    if bridge is not None and (choice is None or bridge.right - bridge.left < choice.right - choice.left):
                        choice = bridge
            if choice is None:
                raise RoutingError(f"{net}: no room for a met4 bridge between its spines")
            self.bridges.append(choice)
            ends = {choice.left, choice.right}
            joined = [piece for piece in pieces if any(spine.x in ends for spine in piece)]
            pieces = [piece for piece in pieces if piece not in joined]
            pieces.append([spine for piece in joined for spine in piece])

    def _bridge_between(self, net, first, second):
        """A met4 bridge from one spine to another at a height that both span, or None."""
        low = max(first.y0, second.y0) + END
        high = min(first.y1, second.y1) - END
        left, right = sorted((first.x, second.x))
        middle = tech.snap((low + high) // 2)
        for y in sorted(range(_step_up(low), high + 1, STEP), key=lambda y: (abs(y - middle), y)):
            bridge = Bridge(net, y, left, right)
            if self._bridge_fits(bridge):
                return bridge
        return None

    def _bridge_fits(self, bridge, crossing=False):
        """Whether a bridge keeps the met4 spacing to every bridge of another net, mirror images included.

        A crossing bridge keeps a free track to every other bridge, since its twin's bridge has other neighbours.
        """
        placed = self._all_bridges()
        if self.mirror is not None and not crossing:
            placed.append(bridge.mirrored(self.axis, self.twin(bridge.net)))
        for other in placed:
            apart = self._apart(bridge.net, other.net)
            if crossing and other.net != bridge.net:
                apart = TWIN_SPACING
            if abs(other.y - bridge.y) < apart * BRIDGE_PITCH \
                    and bridge.x0 < other.x1 + R["m4.2"] and other.x0 < bridge.x1 + R["m4.2"]:
                return False
        return True

    # Crossings of the axis

    def _crosses(self, net):
        """Whether a net of the left half needs a bridge across the axis."""
        twin = self.twin(net)
        if twin != net:
            return twin in self.groups
        return not any(box.x1 >= self.axis for group in self.groups[net] for box in group)

    def _cross(self, net):
        """Join a net's left half to its right half, which is the mirror image of its twin's left half."""
        twin = self.twin(net)
        if not self._crosses(net) or (twin != net and net > twin):
            return
        self._crossing_bridge(net, twin)
        if twin != net:
            self._crossing_bridge(twin, net)

    def _crossing_bridge(self, net, twin):
        """A bridge from a spine of net on the left to the mirror image of a spine of twin on the right."""
        lefts = [spine for spine in self.spines if spine.net == net]
        rights = [spine.mirrored(self.axis, net) for spine in self.spines if spine.net == twin]
        if not lefts or not rights:
            raise RoutingError(f"{net}: no spine to carry it across the axis")
        best = None
        for left in lefts:
            for right in rights:
                low = max(left.y0, right.y0) + END
                high = min(left.y1, right.y1) - END
                middle = tech.snap((low + high) // 2)
                for y in sorted(range(_step_up(low), high + 1, STEP), key=lambda y: (abs(y - middle), y)):
                    bridge = Bridge(net, y, left.x, right.x)
                    if self._bridge_fits(bridge, crossing=True):
                        score = (bridge.right - bridge.left, abs(y - middle))
                        if best is None or score < best[0]:
                            best = (score, bridge)
                        break
        if best is None:
            raise RoutingError(f"{net}: no room for a met4 bridge across the axis")
        self.crossing.append(best[1])

    # Drawing

    def draw(self, cell):
        """Draw the plan, its mirror image, the crossings and the port labels."""
        metal2 = list(self.links) + list(self.stretches)
        spines, vias, bridges = list(self.spines), list(self.vias), list(self.bridges)
        if self.mirror is not None:
            axis = self.axis
            metal2 += [(self.twin(net), _image(box, axis)) for net, box in self.links + self.stretches
                       if _image(box, axis) != box]
            spines += [spine.mirrored(axis, self.twin(spine.net)) for spine in self.spines if spine.x != axis]
            vias += [(self.twin(net), 2 * axis - x, y) for net, x, y in self.vias if x != axis]
            bridges += [bridge.mirrored(axis, self.twin(bridge.net)) for bridge in self.bridges
                        if bridge.mirrored(axis, bridge.net) != bridge]
            bridges += list(self.crossing)
        for _, box in metal2:
            cell.rect("met2", box.x0, box.y0, box.x1, box.y1)
        for spine in spines:
            cell.rect("met3", spine.x - SPINE // 2, spine.y0, spine.x + SPINE // 2, spine.y1)
        for _, x, y in vias:
            cell.rect("via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        for bridge in bridges:
            cell.rect("met4", bridge.x0, bridge.y - BRIDGE // 2, bridge.x1, bridge.y + BRIDGE // 2)
            for spine in spines:
                if spine.net == bridge.net and spine.x in (bridge.left, bridge.right) \
                        and spine.y0 + END <= bridge.y <= spine.y1 - END:
                    cell.rect("via3", spine.x - VIA // 2, bridge.y - VIA // 2, spine.x + VIA // 2,
                              bridge.y + VIA // 2)

        # Label each port on a spine of its own, or on its bar
        for port in self.ports:
            own = [spine for spine in spines if spine.net == port]
            if own:
                spine = min(own, key=lambda spine: (abs(spine.x - self.axis), spine.x, spine.y0))
                middle = tech.snap((spine.y0 + spine.y1) // 2)
                cell.pin(port, "met3", Box(spine.x - 150, middle - 150, spine.x + 150, middle + 150))
            else:
                box = self.own[port][0]
                x, y = tech.snap(box.centre[0]), tech.snap(box.centre[1])
                cell.pin(port, "met2", Box(x - 150, y - 130, x + 150, y + 130))


def _group_of(groups, box):
    return next(group for group in groups if box in group)


def _merge(groups, first, second):
    one, other = _group_of(groups, first), _group_of(groups, second)
    one.extend(other)
    groups.remove(other)


def _near(box, other, space):
    return box.x0 < other.x1 + space and other.x0 < box.x1 + space and box.y0 < other.y1 + space \
        and other.y0 < box.y1 + space


def _image(box, axis):
    return Box(2 * axis - box.x1, box.y0, 2 * axis - box.x0, box.y1)


def _span(low, high):
    """Ends of a wire between two via centres, grown evenly for the metal area rule."""
    low, high = low - END, high + END
    if high - low < SHORTEST:
        grow = tech.snap((SHORTEST - (high - low)) // 2)
        low, high = low - grow, high + grow
    return low, high


def _step_up(value):
    return -(-value // STEP) * STEP


def _step_down(value):
    return value // STEP * STEP
