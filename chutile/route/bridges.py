"""Met4 bridges and crossings of the axis."""

from chutile import tech
from chutile.route.fits import bridge_fits, spine_fits
from chutile.route.wires import BRIDGE_PITCH, END, STEP, Bridge, RoutingError, Spine, step_up


def place_bridges(plan, net):
    """Join spines of one net that share no bar by met4 bridges."""
    indices = [index for index, spine in enumerate(plan.spines) if spine.net == net]
    pieces = []
    for index in indices:
        touching = [piece for piece in pieces
                    if any(plan.landed[plan.spines[index]] & plan.landed[plan.spines[other]] for other in piece)]
        pieces = [piece for piece in pieces if piece not in touching]
        pieces.append([index] + [other for piece in touching for other in piece])
    while len(pieces) > 1:
        # Try every pair of spines from the plan as it stands, keeping the spines that the shortest lengthened
        choice = None
        saved = (list(plan.spines), dict(plan.landed))
        for first in pieces[0]:
            for other in [index for piece in pieces[1:] for index in piece]:
                bridge = bridge_between(plan, net, plan.spines[first], plan.spines[other])
                if bridge is not None and (choice is None or bridge.right - bridge.left <
                                           choice[0].right - choice[0].left):
                    choice = (bridge, first, other, (list(plan.spines), dict(plan.landed)))
                plan.spines, plan.landed = list(saved[0]), dict(saved[1])
        if choice is None:
            raise RoutingError(f"{net}: no room for a met4 bridge between its spines")
        bridge, first, other, (plan.spines, plan.landed) = choice
        plan.bridges.append(bridge)
        joined = [piece for piece in pieces if first in piece or other in piece]
        pieces = [piece for piece in pieces if piece not in joined]
        pieces.append([index for piece in joined for index in piece])


def bridge_between(plan, net, first, second):
    """A met4 bridge from one spine to another, lengthening either spine where met3 allows, or None."""
    return reach_height(plan, first, second, lambda y: Bridge(net, y, *sorted((first.x, second.x))),
                        lambda bridge: bridge_fits(plan, bridge))


def reach_height(plan, first, second, make, fits):
    """The bridge at the height that needs the least lengthening of two spines, with the spines lengthened.

    make(y) gives the bridge at y and fits(bridge) says whether it keeps its spacing. Lengthened spines replace
    the first and second in the plan; second may be the mirror image of a planned spine.
    """
    low = min(first.y0, second.y0) + END
    high = max(first.y1, second.y1) - END
    middle = tech.snap((max(first.y0, second.y0) + min(first.y1, second.y1)) // 2)

    def extra(spine, y):
        return max(0, spine.y0 - (y - END)) + max(0, y + END - spine.y1)

    heights = sorted(range(step_up(low), high + 1, STEP),
                     key=lambda y: (extra(first, y) + extra(second, y), abs(y - middle), y))
    for y in heights:
        bridge = make(y)
        if fits(bridge) and lengthen_both(plan, first, second, y):
            return bridge
    return None


def lengthen_both(plan, first, second, y):
    """Lengthen the planned spines behind two spines to carry a via3 at y, one after the other, or neither."""
    spines = []
    for spine in (planned(plan, first), planned(plan, second)):
        if spine not in spines:
            spines.append(spine)
    done = []
    for spine in spines:
        longer = lengthened(plan, spine, y)
        if longer is None:
            for old, new in reversed(done):
                replace(plan, new, old)
            return False
        replace(plan, spine, longer)
        done.append((spine, longer))
    return True


def lengthened(plan, spine, y):
    """The spine, or its planned original when it is a mirror image, lengthened to carry a via3 at y, or None."""
    original = planned(plan, spine)
    low, high = min(original.y0, y - END), max(original.y1, y + END)
    if (low, high) == (original.y0, original.y1):
        return original
    longer = Spine(original.net, original.x, low, high)
    return longer if spine_fits(plan, longer, []) else None


def planned(plan, spine):
    """The spine of the plan that is this spine or whose mirror image it is."""
    if spine in plan.spines:
        return spine
    return next(original for original in plan.spines
                if original.mirrored(plan.axis, plan.twin(original.net)) == spine)


def replace(plan, old, new):
    """Put a lengthened spine in the place of its original."""
    old = planned(plan, old)
    if old != new:
        plan.spines[plan.spines.index(old)] = new
        plan.landed[new] = plan.landed.pop(old)


def centred_crossing(plan, net, y):
    """Bridges of a twin pair one track either side of y, point images of each other about (axis, y)."""
    twin = plan.twin(net)
    if twin == net or not plan.crosses(net):
        raise RoutingError(f"{net}: centred, but it has no twin to cross with")
    low, high = tech.snap(y - BRIDGE_PITCH, up=False), tech.snap(y + BRIDGE_PITCH)
    for one, other, at in ((net, twin, low), (twin, net, high)):
        lefts = [spine for spine in plan.spines if spine.net == one]
        rights = [spine.mirrored(plan.axis, one) for spine in plan.spines if spine.net == other]
        pairs = sorted(((left, right) for left in lefts for right in rights),
                       key=lambda pair: pair[1].x - pair[0].x)
        for left, right in pairs:
            bridge = Bridge(one, at, left.x, right.x)
            if bridge_fits(plan, bridge, crossing=True) and lengthen_both(plan, left, right, at):
                plan.crossing.append(bridge)
                break
        else:
            raise RoutingError(f"{one}: no spine pair can reach {at} nm for its crossing")


def cross(plan, net):
    """Join a net's left half to its right half, which is the mirror image of its twin's left half."""
    twin = plan.twin(net)
    if not plan.crosses(net) or (twin != net and net > twin):
        return
    if any(bridge.net in (net, twin) for bridge in plan.crossing):
        return
    crossing_bridge(plan, net, twin)
    if twin != net:
        crossing_bridge(plan, twin, net)


def crossing_bridge(plan, net, twin):
    """A bridge from a spine of net on the left to the mirror image of a spine of twin on the right."""
    lefts = [spine for spine in plan.spines if spine.net == net]
    rights = [spine.mirrored(plan.axis, net) for spine in plan.spines if spine.net == twin]
    if not lefts or not rights:
        raise RoutingError(f"{net}: no spine to carry it across the axis")
    pairs = sorted(((left, right) for left in lefts for right in rights), key=lambda pair: pair[1].x - pair[0].x)
    for left, right in pairs:
        bridge = reach_height(plan, left, right, lambda y: Bridge(net, y, left.x, right.x),
                              lambda bridge: bridge_fits(plan, bridge, crossing=True))
        if bridge is not None:
            plan.crossing.append(bridge)
            return
    raise RoutingError(f"{net}: no room for a met4 bridge across the axis")
