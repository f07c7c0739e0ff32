"""Routing plan of one half."""

import bisect

from chutile import tech
from chutile.layout import Box
from chutile.route import bridges, spines
from chutile.route.fits import apart, mark
from chutile.route.wires import (BRIDGE, END, LINK, LINK_LONGEST, R, SPINE, STEP, STRETCH, VIA, image, near,
                                 step_up)


class Surroundings:
    """Metal that the cell holds before routing, sorted for each net once for every plan that is tried."""

    def __init__(self, obstacles, own, mirror, axis, blocked):
        self.blocked = blocked or {"met3": [], "met4": []}
        self.others, self.own = {}, {}
        for net, boxes in own.items():
            mine = set(boxes)
            self.own[net] = [box for box in obstacles if box in mine]
            self.others[net] = [box for box in obstacles if box not in mine]
            if mirror is not None:
                # Keep the mirror image clear of met2 too, which need not be symmetric
                twin = set(own.get(mirror[net], []))
                self.others[net] += [image(box, axis) for box in obstacles if box not in twin]


class Plan:
    """Links, stretches, spines and bridges of one half, or of a whole cell without a mirror map."""

    def __init__(self, pins, own, surroundings, ports, mirror, axis, centred=None, weights=None):
        self.pins, self.own, self.surroundings = pins, own, surroundings
        self.blocked = surroundings.blocked
        self.ports, self.mirror, self.axis, self.centred = ports, mirror, axis, centred
        self.weights = weights or {}
        self.links, self.stretches, self.spines, self.vias, self.bridges, self.crossing = [], [], [], [], [], []
        self.landed = {}

    def twin(self, net):
        return self.mirror[net] if self.mirror is not None else net

    def apart(self, net, other):
        return apart(self, net, other)

    def length(self):
        """Wire of the plan, each net's counted by its weight."""
        def weight(net):
            return self.weights.get(net, 1)
        return (sum(weight(net) * box.height for net, box in self.links)
                + sum(weight(net) * box.width for net, box in self.stretches)
                + sum(weight(spine.net) * (spine.y1 - spine.y0) for spine in self.spines)
                + sum(weight(bridge.net) * (bridge.right - bridge.left) for bridge in self.bridges + self.crossing))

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
            self.link(net, half[net])
        for net in nets:
            spines.place_spines(self, net)
        for net in nets:
            bridges.place_bridges(self, net)
        if self.mirror is not None:
            if self.centred is not None:
                bridges.centred_crossing(self, *self.centred)
            for net in nets:
                bridges.cross(self, net)

    def all_spines(self):
        """Spines of the plan and their mirror images."""
        found = list(self.spines)
        if self.mirror is not None:
            found += [spine.mirrored(self.axis, self.twin(spine.net)) for spine in self.spines]
        return found

    def all_bridges(self):
        """Bridges of the plan, the mirror images of those that do not cross, and the crossings."""
        found = list(self.bridges) + list(self.crossing)
        if self.mirror is not None:
            found += [bridge.mirrored(self.axis, self.twin(bridge.net)) for bridge in self.bridges]
        return found

    def crosses(self, net):
        """Whether a net of the left half needs a bridge across the axis."""
        twin = self.twin(net)
        if twin != net:
            return twin in self.groups
        return not any(box.x1 >= self.axis for group in self.groups[net] for box in group)

    # Met2 links and stretches

    def metal2(self, net):
        """Met2 of other nets that a link or stretch of net must keep the spacing to."""
        others = self.surroundings.others[net] + [box for other, box in self.links + self.stretches if other != net]
        if self.mirror is not None:
            others += [image(box, self.axis) for other, box in self.links + self.stretches
                       if self.mirror[other] != net]
        return others

    def limit(self, net, box):
        """Rightmost x that met2 of net may reach in the left half: the axis for a bar across it, else short of it."""
        if self.mirror is None:
            return None
        if box.x1 >= self.axis and self.twin(net) == net:
            return self.axis
        return self.axis - R["m2.2"] // 2 - tech.GRID

    def link(self, net, boxes):
        """Join bars of one net by met2 links where nothing else lies between them, nearest pairs first."""
        pairs = [(lower, upper) for lower in boxes for upper in boxes
                 if lower.y1 < upper.y0 <= lower.y1 + LINK_LONGEST]
        pairs.sort(key=lambda pair: (pair[1].y0 - pair[0].y1, pair[0].y0, pair[0].x0, pair[1].x0))
        metal2 = None
        for lower, upper in pairs:
            groups = self.groups[net]
            if _group_of(groups, lower) is _group_of(groups, upper):
                continue
            start = max(lower.x0, upper.x0) + LINK // 2
            stop = min(lower.x1, upper.x1) - LINK // 2
            options = []
            limit = self.limit(net, lower if lower.x1 <= upper.x1 else upper)
            if limit == self.axis and start <= self.axis <= stop:
                options.append(self.axis)
            if limit is not None:
                stop = min(stop, limit - LINK // 2 - R["m2.2"] // 2)
            middle = tech.snap((start + stop) // 2)

            # Bar the x at which a link would come near the met2 beside its height, which then needs no test of y
            if metal2 is None:
                metal2 = self.metal2(net)
            own = [other for other in self.surroundings.own[net]
                   if not near(other, lower, 0) and not near(other, upper, 0)]
            space = R["m2.2"]
            barred = [(other.x0 - space - LINK // 2, other.x1 + space + LINK // 2) for other in metal2 + own
                      if lower.y0 < other.y1 + space and other.y0 < upper.y1 + space]

            # Take the axis if it is an option and free, else the free x nearest the middle
            xs = range(step_up(start), stop + 1, STEP)
            free = [x for x in options if not any(low < x < high for low, high in barred)]
            x = free[0] if free else nearest_free(xs, mark(xs, barred), middle)
            if x is not None:
                self.links.append((net, Box(x - LINK // 2, lower.y0, x + LINK // 2, upper.y1)))
                _merge(groups, lower, upper)

                # Take the new link into the met2 of the next pairs, since its mirror image may count
                metal2 = None

    def reach(self, net, box):
        """Furthest x to the left and right that a bar may be stretched to along its track."""
        low, high = box.x0 - STRETCH, box.x1 + STRETCH
        limit = self.limit(net, box)
        if limit is not None:
            high = min(high, max(box.x1, limit))
        # Keep clear of the net's own other met2 too, which a stretch would come near without touching
        own = [other for other in self.surroundings.own[net] if not near(other, box, 0)]
        for other in self.metal2(net) + own:
            if other.y0 < box.y1 + R["m2.2"] and box.y0 < other.y1 + R["m2.2"]:
                if other.x1 <= box.x0:
                    low = max(low, other.x1 + R["m2.2"])
                elif other.x0 >= box.x1:
                    high = min(high, other.x0 - R["m2.2"])
                else:
                    low, high = max(low, box.x0), min(high, box.x1)
        return low, high

    # Drawing

    def draw(self, cell):
        """Draw the plan, its mirror image, the crossings and the port labels."""
        metal2 = list(self.links) + list(self.stretches)
        spines, vias, bridges = list(self.spines), list(self.vias), list(self.bridges)
        if self.mirror is not None:
            axis = self.axis
            metal2 += [(self.twin(net), image(box, axis)) for net, box in self.links + self.stretches
                       if image(box, axis) != box]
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


def nearest_free(xs, barred, middle):
    """The x of an ascending range that the mask barred leaves free, first in order of (distance from middle, x),
    or None. That order rises on either side of middle, so only the first free x on each side compete."""
    right = bisect.bisect_left(xs, middle)
    sides = [index for index in (barred.rfind(0, 0, right), barred.find(0, right)) if index >= 0]
    if not sides:
        return None
    return min((xs[index] for index in sides), key=lambda x: (abs(x - middle), x))


def _group_of(groups, box):
    return next(group for group in groups if box in group)


def _merge(groups, first, second):
    one, other = _group_of(groups, first), _group_of(groups, second)
    one.extend(other)
    groups.remove(other)
