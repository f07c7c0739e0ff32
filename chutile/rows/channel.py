"""Left-edge channel assignment."""

# Grid of the points that a channel joins, in nm: pins lie on every second point, met4 columns on every third
GRID = 210

# Least step from the last point of one net to the first point of the next on the same track, in nm, so that
# two met3 trunks that each reach 190 nm past their vias keep the met3 spacing
GAP = 680


class ChannelError(ValueError):
    """A channel that cannot be assigned."""


def assign(spans, tracks=None, gap=GAP, grid=GRID):
    """Track of each net of a channel, given as {net: (x0, x1)} in nm, by the left-edge rule.

    The nets are taken in order of their left ends, ties by name, and each goes on the lowest track whose last net
    ends at least gap before it. That needs exactly as many tracks as the most spans that overlap at one x, since no
    pin enters the channel from above. A span with an end off the grid, or reversed, is refused. With tracks
    given, a net that finds no free track is refused by name, never dropped.
    """
    for net, (x0, x1) in spans.items():
        if x0 % grid or x1 % grid:
            raise ChannelError(f"{net}: a point at {x0 if x0 % grid else x1} nm is off the {grid} nm grid")
        if x1 < x0:
            raise ChannelError(f"{net}: span {x0} to {x1} nm runs backwards")
    ends, found = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for track, end in enumerate(ends):
            if end + gap <= x0:
                ends[track] = x1
                found[net] = track
                break
        else:
            if tracks is not None and len(ends) >= tracks:
                raise ChannelError(f"{net}: no free track among the channel's {tracks}")
            found[net] = len(ends)
            ends.append(x1)
    return found


def density(spans, gap=GAP):
    """Most spans that one x meets, each span grown by gap past its right end: the tracks that any assignment
    needs."""
    events = []
    for x0, x1 in spans.values():
        events += [(x0, 1), (x1 + gap, -1)]
    count = most = 0
    for _, step in sorted(events, key=lambda event: (event[0], event[1])):
        count += step
        most = max(most, count)
    return most
