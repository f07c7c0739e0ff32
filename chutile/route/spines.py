"""Met3 spine search."""

from chutile.layout import Box
from chutile.route.fits import SpineRoom
from chutile.route.wires import LANDING, SPINE_PITCH, STEP, RoutingError, Spine, span, step_down, step_up


def place_spines(plan, net):
    """Place met3 spines that join the net's groups, each over a run of bars that share an x."""
    groups = plan.groups[net]
    bars = [(box, index) + plan.reach(net, box) for index, group in enumerate(groups) for box in group]
    bars = [(box, index, low + LANDING, high - LANDING) for box, index, low, high in bars]
    pieces = [{index} for index in range(len(groups))]
    wanted = (net in plan.ports and len(plan.own[net]) > 1) or (plan.mirror is not None and plan.crosses(net))
    while len(pieces) > 1:
        choice = best_spine(plan, net, bars, pieces, single=False)
        if choice is None:
            break
        pieces = add_spine(plan, net, choice, pieces)

    # Give each piece left unjoined a spine of its own, for the bridges. Such a spine keeps the net's whole
    # height free of other nets' met3, so that a bridge from another piece can always reach it
    height = None
    if len(pieces) > 1:
        height = span(min(box.centre[1] for box, _, _, _ in bars), max(box.centre[1] for box, _, _, _ in bars))
    for piece in list(pieces):
        if len(pieces) > 1 or (wanted and not any(spine.net == net for spine in plan.spines)):
            if any(plan.landed[spine] & piece for spine in plan.spines if spine.net == net):
                continue
            choice = best_spine(plan, net, [bar for bar in bars if bar[1] in piece], [piece], single=True,
                                height=height)
            if choice is None:
                raise RoutingError(f"{net}: no room for a spine over its bars")
            add_spine(plan, net, choice, [piece])


def add_spine(plan, net, choice, pieces):
    """Put a spine in the plan with its vias and stretches, and give the pieces after it joins them."""
    spine, run = choice
    touched = {index for _, index, _, _ in run}
    plan.spines.append(spine)
    plan.landed[spine] = touched
    for box, _, _, _ in run:
        y = box.centre[1]
        plan.vias.append((net, spine.x, y))
        if spine.x - LANDING < box.x0:
            plan.stretches.append((net, Box(spine.x - LANDING, box.y0, box.x0, box.y1)))
        if spine.x + LANDING > box.x1:
            plan.stretches.append((net, Box(box.x1, box.y0, spine.x + LANDING, box.y1)))
    joined = set().union(*[piece for piece in pieces if piece & touched])
    return [piece for piece in pieces if not piece & touched] + [joined]


def best_spine(plan, net, bars, pieces, single, height=None):
    """The spine with the least wire for each piece that it joins, as (spine, bars landed on), or None.

    Between two neighbouring ends of landing ranges the bars that a spine can land on stay the same, so each
    such interval of x is searched in order of the wire that an x adds, and the first x that fits stands for it.
    A spine of a net that crosses the axis is charged for its part of the crossing bridge. height, when given,
    is the least span of the spine.
    """
    best = None
    crossing = plan.mirror is not None and plan.crosses(net)
    room = SpineRoom(plan, net)
    for low, high in intervals(plan, net, bars):
        landed = sorted([bar for bar in bars if bar[2] <= low and high <= bar[3]], key=lambda bar: bar[0].centre[1])
        for first in range(len(landed)):
            for last in range(first, len(landed)):
                run = landed[first:last + 1]
                touched = {index for _, index, _, _ in run}
                joined = len([piece for piece in pieces if piece & touched])
                if joined < 2 and not single:
                    continue
                y0, y1 = span(run[0][0].centre[1], run[-1][0].centre[1])
                if height is not None:
                    y0, y1 = min(y0, height[0]), max(y1, height[1])
                middle = sum(bar[0].centre[0] for bar in run) // len(run)
                cost = Cost(run, plan.axis if crossing else None)

                # Skip a run that cannot beat the best even with no stretch, then even at its cheapest x
                if best is not None and ((y1 - y0) / max(1, joined - 1), -joined) > best[0][:2]:
                    continue
                xs = range(low, high + 1, STEP)
                flat = cost.flat(xs)
                if best is not None and ((y1 - y0 + cost(xs[flat[0]])) / max(1, joined - 1), -joined) > best[0][:2]:
                    continue
                x = cost.best_free(xs, flat, room.barred(y0, y1, run, xs), middle)
                if x is not None:
                    score = ((y1 - y0 + cost(x)) / max(1, joined - 1), -joined, abs(x - middle))
                    if best is None or score < best[0]:
                        best = (score, Spine(net, x, y0, y1), run)
    return None if best is None else best[1:]


def intervals(plan, net, bars):
    """Intervals of spine x, on the router's step, over which the bars that a spine lands on stay the same."""
    limit = None
    if plan.mirror is not None:
        limit = plan.axis - plan.apart(net, plan.twin(net)) * SPINE_PITCH // 2
        limit = min(limit, plan.axis - SPINE_PITCH // 2)
    edges = set()
    for _, _, low, high in bars:
        if low <= high:
            edges.add(step_up(low))
            edges.add(step_down(high) + STEP)
    edges = sorted(edges)
    found = []
    for low, next_edge in zip(edges, edges[1:]):
        high = next_edge - STEP
        if limit is not None:
            # A net that is its own twin may also run on the axis itself
            if plan.twin(net) == net and low <= plan.axis <= high:
                found.append((plan.axis, plan.axis))
            high = min(high, limit)
        if low <= high and any(bar[2] <= low and high <= bar[3] for bar in bars):
            found.append((low, high))
    return found


class Cost:
    """Wire that a spine at x adds: the met2 stretches to its bars, and its part of a crossing bridge.

    The cost is convex in x, so along a range of x it falls to a flat least and rises after it. That gives the
    least by bisection, and the best free x from the first free x on each side of the least, without costing
    every x.
    """

    def __init__(self, run, axis=None):
        self.ends = [(bar[0].x0, bar[0].x1) for bar in run]
        self.axis = axis

    def __call__(self, x):
        total = abs(self.axis - x) if self.axis is not None else 0
        for x0, x1 in self.ends:
            if x0 > x - LANDING:
                total += x0 - (x - LANDING)
            if x + LANDING > x1:
                total += x + LANDING - x1
        return total

    def flat(self, xs):
        """First and last index of the least cost in xs, found by bisection on the slope."""
        def first_rise(strict):
            low, high = 0, len(xs) - 1
            while low < high:
                middle = (low + high) // 2
                rise = self(xs[middle + 1]) - self(xs[middle])
                if rise > 0 or (rise == 0 and not strict):
                    high = middle
                else:
                    low = middle + 1
            return low
        return first_rise(strict=False), first_rise(strict=True)

    def best_free(self, xs, flat, barred, middle):
        """The x of xs not barred that comes first in order of (cost, distance from middle, x), or None.

        flat is the first and last index of the least cost. From the x of least cost nearest the middle that
        order only rises on either side, so the first free x on each side are the only ones to compare.
        """
        start, stop = flat
        pivot = _nearest(xs, start, stop, middle)
        if not barred[pivot]:
            return xs[pivot]
        sides = [index for index in (barred.rfind(0, 0, pivot), barred.find(0, pivot + 1)) if index >= 0]
        if not sides:
            return None
        return min((xs[index] for index in sides), key=lambda x: (self(x), abs(x - middle), x))


def _nearest(xs, start, stop, middle):
    """Index in start to stop of the x nearest middle, the lower on a tie."""
    guess = min(max((middle - xs[0]) // STEP, start), stop)
    candidates = [index for index in (guess - 1, guess, guess + 1) if start <= index <= stop]
    return min(candidates, key=lambda index: (abs(xs[index] - middle), xs[index]))
