"""Spacing checks of spines and bridges."""

from chutile.layout import Box
from chutile.route.wires import (BRIDGE, BRIDGE_PITCH, CROSSING_SPACING, LANDING, R, SPINE, SPINE_PITCH,
                                 TWIN_SPACING, image, near)

SPACE3 = R["m3.2"]
SPACE2 = R["m2.2"]

# No end to a range of x
OPEN = float("inf")


def apart(plan, net, other):
    """Pitches that wires of two nets keep between their centres."""
    if net == other:
        return 0
    return TWIN_SPACING if plan.mirror is not None and plan.twin(net) == other else 1


def spine_fits(plan, spine, run):
    """Whether a spine keeps the met3 spacing to other nets' spines and its stretches keep the met2 spacing."""
    mirrored = plan.mirror is not None
    images = [spine.x] + ([2 * plan.axis - spine.x] if mirrored else [])
    for x in images:
        metal = Box(x - SPINE // 2, spine.y0, x + SPINE // 2, spine.y1)
        if any(near(metal, box, SPACE3) for box in plan.blocked["met3"]):
            return False

    # Take the spines of the plan, their mirror images and the spine's own image as (net, x), at their heights
    placed = [(other.net, other.x, other) for other in plan.spines]
    if mirrored:
        placed += [(plan.twin(other.net), 2 * plan.axis - other.x, other) for other in plan.spines]
        placed.append((plan.twin(spine.net), 2 * plan.axis - spine.x, spine))
    for net, x, other in placed:
        # Spines of one net either share their x or keep the pitch too, or their met3 would come too close
        if spine.y0 < other.y1 + SPACE3 and other.y0 < spine.y1 + SPACE3:
            pitches = apart(plan, spine.net, net) or (1 if x != spine.x else 0)
            if abs(x - spine.x) < pitches * SPINE_PITCH:
                return False
    others = other_stretches(plan, spine.net)
    for box, _, _, _ in run:
        wanted = Box(min(box.x0, spine.x - LANDING), box.y0, max(box.x1, spine.x + LANDING), box.y1)
        if any(near(wanted, other, SPACE2) for other in others):
            return False
    return True


def other_stretches(plan, net):
    """Met2 stretches of other nets, mirror images included, that a spine's stretches keep the spacing to."""
    others = [box for other, box in plan.stretches if other != net]
    if plan.mirror is not None:
        others += [image(box, plan.axis) for other, box in plan.stretches if plan.twin(other) != net]
    return others


def inside(xs, low, high):
    """First and last index of the x of the range xs strictly between low and high, which may be open."""
    count, start, step = len(xs), xs.start, xs.step
    first = 0 if low == -OPEN else max(0, (low - start) // step + 1)
    last = count - 1 if high == OPEN else min(count - 1, -((start - high) // step) - 1)
    return first, last


def mark(xs, ranges):
    """Mask of the range xs, one byte an x, nonzero where the x lies strictly inside one of ranges."""
    mask = bytearray(len(xs))
    for low, high in ranges:
        first, last = inside(xs, low, high)
        if first <= last:
            mask[first:last + 1] = bytes([1]) * (last - first + 1)
    return mask


class SpineRoom:
    """Where a spine of one net may stand in a plan that does not change, the fast form of spine_fits.

    For a spine of fixed height every spacing of spine_fits bars an open range of x, so the ranges are gathered
    once for each run of bars and each x is then tested against them alone.
    """

    def __init__(self, plan, net):
        self.plan, self.net = plan, net
        self.mirrored = plan.mirror is not None
        self.axis = plan.axis
        self.placed = [(spine, apart(plan, net, spine.net)) for spine in plan.all_spines()]
        self.stretches = other_stretches(plan, net)
        self.twin_pitches = apart(plan, net, plan.twin(net)) if self.mirrored else 0

    def barred(self, y0, y1, run, xs):
        """Mask of the range xs, one byte an x, nonzero where a spine from y0 to y1 over the bars of run would not
        fit, as spine_fits would say."""
        barred, excepted = [], []

        # Keep met3 of the cell clear, for the spine and its mirror image
        for box in self.plan.blocked["met3"]:
            if y0 < box.y1 + SPACE3 and box.y0 < y1 + SPACE3:
                low, high = box.x0 - SPINE // 2 - SPACE3, box.x1 + SPINE // 2 + SPACE3
                barred.append((low, high))
                if self.mirrored:
                    barred.append((2 * self.axis - high, 2 * self.axis - low))

        # Keep the pitch to spines in the plan, or share the x of one of the net's own
        for other, pitches in self.placed:
            if y0 < other.y1 + SPACE3 and other.y0 < y1 + SPACE3:
                if pitches:
                    barred.append((other.x - pitches * SPINE_PITCH, other.x + pitches * SPINE_PITCH))
                else:
                    excepted.append((other.x - SPINE_PITCH, other.x + SPINE_PITCH, other.x))

        # Keep each landing stretch clear of other nets' met2
        for bar, _, _, _ in run:
            for other in self.stretches:
                if bar.y0 < other.y1 + SPACE2 and other.y0 < bar.y1 + SPACE2:
                    high = OPEN if bar.x0 < other.x1 + SPACE2 else other.x1 + SPACE2 + LANDING
                    low = -OPEN if other.x0 < bar.x1 + SPACE2 else other.x0 - SPACE2 - LANDING
                    barred.append((low, high))

        mask = mark(xs, barred)

        # Share an own spine's x exactly or keep the pitch to it
        for low, high, allowed in excepted:
            first, last = inside(xs, low, high)
            for index in range(first, last + 1):
                if xs[index] != allowed:
                    mask[index] = 1

        # Keep the pitch to the spine's own mirror image, which on the axis is the spine itself
        if self.mirrored:
            reach = max(self.twin_pitches, 1) * SPINE_PITCH
            first, last = inside(xs, self.axis - reach, self.axis + reach)
            for index in range(first, last + 1):
                x = xs[index]
                pitches = self.twin_pitches or (1 if x != self.axis else 0)
                if abs(2 * self.axis - 2 * x) < pitches * SPINE_PITCH:
                    mask[index] = 1
        return mask


def bridge_fits(plan, bridge, crossing=False):
    """Whether a bridge keeps the met4 spacing to every bridge of another net, mirror images included.

    A crossing bridge keeps a free track to every other bridge, since its twin's bridge has other neighbours.
    """
    placed = plan.all_bridges()
    if plan.mirror is not None and not crossing:
        placed.append(bridge.mirrored(plan.axis, plan.twin(bridge.net)))
    images = [bridge] + ([bridge.mirrored(plan.axis, bridge.net)] if plan.mirror is not None and not crossing
                         else [])
    for each in images:
        metal = Box(each.x0, each.y - BRIDGE // 2, each.x1, each.y + BRIDGE // 2)
        if any(near(metal, box, R["m4.2"]) for box in plan.blocked["met4"]):
            return False
    for other in placed:
        pitches = apart(plan, bridge.net, other.net) or (1 if other.y != bridge.y else 0)
        if crossing and other.net not in (bridge.net, plan.twin(bridge.net)):
            pitches = CROSSING_SPACING
        if abs(other.y - bridge.y) < pitches * BRIDGE_PITCH \
                and bridge.x0 < other.x1 + R["m4.2"] and other.x0 < bridge.x1 + R["m4.2"]:
            return False
    return True
