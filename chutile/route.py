"""Channel router on met3 and met4."""

import random
from dataclasses import dataclass

from chutile import tech
from chutile.layout import Box

R = tech.RULES

# Met3 stubs and trunks, met4 tracks
STUB = 340
TRACK = 340
STUB_SPACE = R["m3.2"] + 20
PITCH = 1000
VIA = R["via2.1a"]
END = VIA // 2 + 100
LANDING = VIA // 2 + R["via2.4a"]
SHORTEST = 720
STEP = 20
TRUNK_CLEARANCE = 900


class RoutingError(ValueError):
    """A net that the router cannot place."""


@dataclass
class Pin:
    """Horizontal met2 bar of a net, left upwards or downwards."""

    net: str
    box: Box
    up: bool


def channel_of(pin, channels):
    """Index of the channel that a pin's stub runs into: the nearest one on its side."""
    if pin.up:
        found = [index for index, (y0, _) in enumerate(channels) if y0 >= pin.box.y1]
        return min(found, key=lambda index: channels[index][0]) if found else None
    found = [index for index, (_, y1) in enumerate(channels) if y1 <= pin.box.y0]
    return max(found, key=lambda index: channels[index][1]) if found else None


def tracks_needed(pins, channels):
    """How many tracks each channel needs: one for each net that reaches it."""
    nets = [set() for _ in channels]
    for pin in pins:
        index = channel_of(pin, channels)
        if index is not None:
            nets[index].add(pin.net)
    return [len(found) for found in nets]


def route(cell, pins, channels, ports, tries=200, seed=1, mirror=None):
    """Join each net's bars through met3 stubs to met4 tracks in the channels, and tracks through met3 trunks.

    channels lists the free bands (y0, y1) between rows of devices. A stub runs from its bar to the nearest channel
    on its side, where its net has one track. A net that reaches several channels gets a trunk outside the frame
    at the side nearer its bars. A net with one bar is routed only when it is a port; every port's track is
    labelled. Stubs keep the met3 spacing unless they belong to one net and share an x, and each track has a height of its own in its channel,
    so no two nets can touch. Stub positions are chosen greedily; when a net finds no room, the plan starts again
    with the nets in another order, drawn from a fixed seed, up to tries times. mirror maps each net of a
    mirrored pair to the other; bars of such pairs, and of nets that are their own mirror, get mirrored stubs
    where there is room.
    """
    by_net = {}
    for pin in pins:
        if pin.box.height < VIA + 2 * R["via2.4"]:
            raise RoutingError(f"{pin.net}: bar {pin.box} is too narrow for a via2")
        if channel_of(pin, channels) is None:
            raise RoutingError(f"{pin.net}: no channel {'above' if pin.up else 'below'} the bar at {pin.box}")
        by_net.setdefault(pin.net, []).append(pin)
    missing = [port for port in ports if port not in by_net]
    if missing:
        raise RoutingError(f"ports {', '.join(missing)} have no bar")
    nets = [net for net in sorted(by_net) if len(by_net[net]) > 1 or net in ports]

    # Give each net a track height in each channel it reaches
    track_y = {}
    for index, (y0, y1) in enumerate(channels):
        here = {pin.net: [] for pin in pins if pin.net in nets and channel_of(pin, channels) == index}
        for pin in pins:
            if pin.net in here and channel_of(pin, channels) == index:
                here[pin.net].append(pin.up)

        # Put nets from below low and nets from above high, so that their stubs do not cross
        def rank(net):
            sides = set(here[net])
            return (0 if sides == {True} else 1 if len(sides) == 2 else 2, net)

        ordered = sorted(here, key=rank)
        if y0 + PITCH // 2 + (len(ordered) - 1) * PITCH + TRACK // 2 > y1:
            raise RoutingError(f"channel {index} from {y0} to {y1} nm is too low for {len(ordered)} tracks")
        for position, net in enumerate(ordered):
            track_y[(net, index)] = y0 + PITCH // 2 + position * PITCH

    # Place the stubs
    order = nets[:]
    shuffler = random.Random(seed)
    failed = None
    for _ in range(tries):
        try:
            stubs = _stubs(order, by_net, channels, track_y, mirror)
            break
        except RoutingError as error:
            failed = failed or error
            shuffler.shuffle(order)
    else:
        raise RoutingError(f"{failed} (and {tries - 1} other net orders)")

    # Draw stubs with their vias
    frame = cell.bbox()
    spans = {}
    for net, x, pin, index, _, _ in stubs:
        y = track_y[(net, index)]
        low, high = _stub_span(pin.box.centre[1], y)
        y_bar = pin.box.centre[1]
        cell.rect("met3", x - STUB // 2, low, x + STUB // 2, high)
        cell.rect("via2", x - VIA // 2, y_bar - VIA // 2, x + VIA // 2, y_bar + VIA // 2)
        cell.rect("via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        spans.setdefault((net, index), []).append(x)

    # Draw trunks outside the frame, mirrored pairs in the same slot on both sides
    reaching = {net: sorted({index for (other, index) in spans if other == net}) for net in nets}
    trunked = [net for net in nets if len(reaching[net]) > 1]
    slots, taken = {}, [0, 0]
    for net in trunked:
        if net in slots:
            continue
        middle = sum(pin.box.centre[0] for pin in by_net[net]) / len(by_net[net])
        side = 0 if middle < (frame.x0 + frame.x1) / 2 else 1
        twin = (mirror or {}).get(net)
        if twin in trunked and twin not in slots:
            slot = max(taken)
            slots[net], slots[twin] = (side, slot), (1 - side, slot)
            taken = [slot + 1, slot + 1]
        else:
            slots[net] = (side, taken[side])
            taken[side] += 1
    trunk_x = {}
    for net, (side, slot) in slots.items():
        offset = TRUNK_CLEARANCE + slot * PITCH
        x = tech.snap(frame.x0 - offset if side == 0 else frame.x1 + offset)
        trunk_x[net] = x
        low = track_y[(net, reaching[net][0])] - END
        high = track_y[(net, reaching[net][-1])] + END
        cell.rect("met3", x - STUB // 2, low, x + STUB // 2, high)
        for index in reaching[net]:
            y = track_y[(net, index)]
            cell.rect("via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    # Draw tracks, out to the trunk where there is one
    labelled = set()
    for (net, index), xs in sorted(spans.items()):
        y = track_y[(net, index)]
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
        x0 = min(xs) - TRACK // 2 - 100
        x1 = max(xs) + TRACK // 2 + 100
        if x1 - x0 < SHORTEST:
            x1 = x0 + SHORTEST
        box = cell.rect("met4", tech.snap(x0, up=False), y - TRACK // 2, tech.snap(x1), y + TRACK // 2)
        if net in ports and net not in labelled:
            middle = tech.snap((box.x0 + box.x1) // 2)
            cell.pin(net, "met4", Box(middle - 150, box.y0, middle + 150, box.y1))
            labelled.add(net)


def _stubs(order, by_net, channels, track_y, mirror):
    """Stub positions (net, x, pin, channel, bottom, top) for the nets in this order, or a RoutingError.

    With a mirror map, a bar and its twin (the bar of the mirrored net whose span is its own mirrored about
    x = 0) get stubs at x and -x, and a bar that is its own twin gets one at x = 0 or two at x and -x.
    """
    placed, done = [], set()
    for net in order:
        for pin in sorted(by_net[net], key=lambda pin: (pin.box.x0, pin.box.y0)):
            if id(pin) in done:
                continue
            index = channel_of(pin, channels)
            twin = _twin(pin, by_net.get(mirror.get(net, net), []), channels, index) if mirror is not None else None
            pins = [pin] if twin is None else [pin, twin]
            spots = _mirrored_x(pins, track_y, channels, placed) if twin is not None else None
            if spots is None:
                pins = [pin]
                x = _stub_x(pin, track_y[(net, index)], placed)
                if x is None:
                    raise RoutingError(f"{net}: no room for a stub from the bar at {pin.box} to channel {index}")
                spots = [(pin, x)]
            for one, x in spots:
                y = track_y[(one.net, channel_of(one, channels))]
                placed.append((one.net, x, one, channel_of(one, channels), *_stub_span(one.box.centre[1], y)))
                done.add(id(one))
    return placed


def _twin(pin, candidates, channels, index):
    """The bar of the mirrored net whose span mirrors this one about x = 0 (within 10 nm), same channel."""
    found = [other for other in candidates if channel_of(other, channels) == index
             and abs(other.box.x0 + pin.box.x1) <= 10 and abs(other.box.x1 + pin.box.x0) <= 10]
    found.sort(key=lambda other: (abs(other.box.centre[1] - pin.box.centre[1]), other.box.y0))
    return found[0] if found else None


def _mirrored_x(pins, track_y, channels, placed):
    """Spots [(pin, x)] at mirrored places for a bar and its twin, or None where none is free."""
    pin, twin = pins
    first, last = pin.box.x0 + LANDING, pin.box.x1 - LANDING
    low = max(first, -(twin.box.x1 - LANDING))
    high = min(last, -(twin.box.x0 + LANDING))
    reach = max(abs(low), abs(high))
    options = [x for step in range(0, reach + 1, STEP) for x in sorted({step, -step}) if low <= x <= high]
    for x in options:
        spots = [(pin, x)] if twin is pin and x == 0 else [(pin, x), (twin, -x)]
        trial = list(placed)
        fits = True
        for one, at in spots:
            y = track_y[(one.net, channel_of(one, channels))]
            if not _clear(one, at, y, trial):
                fits = False
                break
            trial.append((one.net, at, one, None, *_stub_span(one.box.centre[1], y)))
        if fits:
            return spots
    return None


def _stub_x(pin, y, placed):
    """An x on the bar where a stub to height y clears every other stub, or None: first an x that a stub of the
    same net already uses, then the leftmost."""
    first, last = pin.box.x0 + LANDING, pin.box.x1 - LANDING
    shared = sorted({other_x for net, other_x, *_ in placed if net == pin.net and first <= other_x <= last})
    for x in shared + list(range(tech.snap(first), last + 1, STEP)):
        if _clear(pin, x, y, placed):
            return x
    return None


def _clear(pin, x, y, placed):
    """Whether a stub from this bar at x to height y keeps the met3 spacing to every placed stub."""
    low, high = _stub_span(pin.box.centre[1], y)
    for net, other_x, _, _, other_low, other_high in placed:
        if net == pin.net and other_x == x:
            continue
        if abs(other_x - x) < STUB + STUB_SPACE and low < other_high + STUB_SPACE and other_low < high + STUB_SPACE:
            return False
    return True


def _stub_span(y_bar, y):
    """Bottom and top of a stub from a bar to a track, long enough for the met3 area rule."""
    low, high = min(y_bar, y) - END, max(y_bar, y) + END
    if high - low < SHORTEST:
        grow = tech.snap((SHORTEST - (high - low)) // 2)
        low, high = low - grow, high + grow
    return low, high
