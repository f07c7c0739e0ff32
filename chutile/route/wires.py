"""Router wires and geometry."""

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
STRETCH = 3000
LINK_LONGEST = 3000
SPINE_PITCH = SPINE + R["m3.2"]
BRIDGE_PITCH = BRIDGE + R["m4.2"]

# Pitches between spines of twin nets, and between a crossing bridge and the bridges of nets other than its
# twin. A crossing bridge keeps a free track to those, since its twin's bridge has other neighbours and the
# halves would no longer couple equally.
TWIN_SPACING = 1
CROSSING_SPACING = 2

# Step of the searches for a spine's x and a bridge's y
STEP = 10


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
        return span(self.left, self.right)[0]

    @property
    def x1(self):
        return span(self.left, self.right)[1]

    def mirrored(self, axis, net):
        return Bridge(net, self.y, 2 * axis - self.right, 2 * axis - self.left)


def near(box, other, space):
    """Whether two boxes come closer than space, or overlap."""
    return box.x0 < other.x1 + space and other.x0 < box.x1 + space and box.y0 < other.y1 + space \
        and other.y0 < box.y1 + space


def image(box, axis):
    """Mirror image of a box about x = axis."""
    return Box(2 * axis - box.x1, box.y0, 2 * axis - box.x0, box.y1)


def span(low, high):
    """Ends of a wire between two via centres, grown evenly for the metal area rule."""
    low, high = low - END, high + END
    if high - low < SHORTEST:
        grow = tech.snap((SHORTEST - (high - low)) // 2)
        low, high = low - grow, high + grow
    return low, high


def step_up(value):
    return -(-value // STEP) * STEP


def step_down(value):
    return value // STEP * STEP
