"""Channel router tests."""

import pytest

from chutile import tech
from chutile.layout import Box, Cell
from chutile.route import PITCH, TRACK, RoutingError, Pin, route

from rule_checks import region, routed_nets, separations

BAR = 320

# Met2 enclosure of via2 at the bar's sides and ends
SIDES = tech.RULES["via2.4"]
ENDS = tech.RULES["via2.4a"]

# Two rows of bars with a channel between them. A and B have a bar in each row, C has one bar.
CHANNEL = (420, 420 + 2 * PITCH)
BOTTOM, TOP = 0, CHANNEL[1] + 100
BARS = [("A", 0, 3000, BOTTOM, True), ("B", 3500, 6500, BOTTOM, True), ("C", 7000, 8000, BOTTOM, True),
        ("B", 0, 3000, TOP, False), ("A", 3500, 6500, TOP, False)]

# Three rows with two channels. A and B reach both channels, so each needs a trunk.
MIDDLE = 420 + 2 * PITCH + 100
THREE_ROWS = [("A", 0, 3000, 0, True), ("B", 3500, 6500, 0, True),
              ("B", 0, 3000, MIDDLE, False), ("A", 3500, 6500, MIDDLE, True),
              ("A", 0, 3000, 2 * MIDDLE, False), ("B", 3500, 6500, 2 * MIDDLE, False)]
THREE_CHANNELS = [(420, 420 + 2 * PITCH), (MIDDLE + 420, MIDDLE + 420 + 2 * PITCH)]


def _routed(bars, channels, ports):
    """A cell with the bars, routed."""
    cell = Cell("channel")
    pins = []
    for net, x0, x1, y0, up in bars:
        pins.append(Pin(net, cell.rect("met2", x0, y0, x1, y0 + BAR), up))
    route(cell, pins, channels, ports)
    return cell, [(pin.net, pin.box) for pin in pins]


@pytest.fixture(scope="module")
def two_rows():
    return _routed(BARS, [CHANNEL], ["A", "B"])


@pytest.fixture(scope="module")
def three_rows():
    return _routed(THREE_ROWS, THREE_CHANNELS, ["A"])


# Draw stubs, vias and tracks
def test_draws_every_layer(two_rows):
    cell, _ = two_rows
    for name in ("met3", "via2", "via3", "met4"):
        assert cell.boxes(name), f"no {name}"


# Join each net's bars and no two nets
@pytest.mark.parametrize("case", ["two_rows", "three_rows"])
def test_nets_joined_and_apart(case, request):
    cell, bars = request.getfixturevalue(case)
    nets, shorts, opens = routed_nets(cell, bars)
    assert shorts == []
    assert opens == []
    assert {"A", "B"} <= set(nets)


# Keep stubs and trunks of different nets apart on met3 and tracks on met4
@pytest.mark.parametrize("case", ["two_rows", "three_rows"])
@pytest.mark.parametrize("name, rule", [("met3", "m3.2"), ("met4", "m4.2")])
def test_nets_keep_spacing(case, name, rule, request):
    cell, bars = request.getfixturevalue(case)
    nets, _, _ = routed_nets(cell, bars)
    assert separations(nets, name, rule) == []


# Check that the separation check catches stubs just too close
@pytest.mark.parametrize("gap, flagged", [(295, True), (300, False)])
def test_separation_check_flags(gap, flagged):
    nets = {"A": {"met3": [Box(0, 0, 340, 1000)]}, "B": {"met3": [Box(340 + gap, 500, 680 + gap, 1500)]}}
    assert bool(separations(nets, "met3", "m3.2")) == flagged


# Land every via2 on a bar and every via3 on a track
def test_vias_land(two_rows):
    cell, bars = two_rows
    met2, met3, met4 = (region(cell.boxes(name)) for name in ("met2", "met3", "met4"))
    for cut in cell.boxes("via2"):
        assert any(bar.x0 + ENDS <= cut.x0 and cut.x1 <= bar.x1 - ENDS and bar.y0 + SIDES <= cut.y0
                   and cut.y1 <= bar.y1 - SIDES for _, bar in bars), f"via2 {cut} is off every bar"
        assert (region([cut]) - met3).is_empty()
    for cut in cell.boxes("via3"):
        assert (region([cut]) - met3).is_empty() and (region([cut]) - met4).is_empty(), f"via3 {cut}"
    assert (region(cell.boxes("via2")) - met2).is_empty()


# Fit the tracks in their channel
def test_tracks_in_channel(two_rows):
    cell, _ = two_rows
    tracks = cell.boxes("met4")
    assert len(tracks) == 2
    for track in tracks:
        assert CHANNEL[0] <= track.y0 and track.y1 <= CHANNEL[1], track
        assert track.height == TRACK


# Leave a single bar that is no port unrouted
def test_single_bar_unrouted(two_rows):
    cell, bars = two_rows
    bar = next(box for net, box in bars if net == "C")
    assert not any(cut.x0 < bar.x1 and bar.x0 < cut.x1 and cut.y0 < bar.y1 and bar.y0 < cut.y1
                   for cut in cell.boxes("via2"))


# Label each port on its own track
@pytest.mark.parametrize("case, ports", [("two_rows", ["A", "B"]), ("three_rows", ["A"])],
                         ids=["two_rows", "three_rows"])
def test_ports_labelled(case, ports, request):
    cell, bars = request.getfixturevalue(case)
    nets, _, _ = routed_nets(cell, bars)
    labels = {port: (name, box) for port, name, box in cell.labels}
    assert sorted(labels) == sorted(ports)
    for port, (name, box) in labels.items():
        assert name == "met4"
        assert (region([box]) - region(nets[port]["met4"])).is_empty(), f"label {port} is off its track"


# Draw trunks outside the frame for nets in two channels
def test_trunks_outside(three_rows):
    cell, bars = three_rows
    frame_x0 = min(box.x0 for _, box in bars)
    frame_x1 = max(box.x1 for _, box in bars)
    trunks = [box for box in cell.boxes("met3") if box.x1 <= frame_x0 or box.x0 >= frame_x1]
    assert len(trunks) == 2


# Take the nearest channel on the bar's side, whatever the channel order
@pytest.mark.parametrize("up", [True, False], ids=["up", "down"])
@pytest.mark.parametrize("reverse", [False, True], ids=["near-first", "far-first"])
def test_nearest_channel(up, reverse):
    cell = Cell("channel")
    bar = cell.rect("met2", 0, 0, 3000, BAR)
    near, far = ((420, 1820), (3000, 4400)) if up else ((-1500, -100), (-4080, -2680))
    channels = [far, near] if reverse else [near, far]
    route(cell, [Pin("A", bar, up)], channels, ["A"])
    tracks = cell.boxes("met4")
    assert len(tracks) == 1
    assert near[0] <= tracks[0].y0 and tracks[0].y1 <= near[1], tracks[0]


# Refuse a port with no bar
def test_refuses_port_without_bar():
    with pytest.raises(RoutingError, match="ports D have no bar"):
        _routed(BARS, [CHANNEL], ["A", "D"])


# Refuse a bar just too narrow for a via2, and accept one just wide enough
@pytest.mark.parametrize("height", [275, 280])
def test_bar_height_limit(height):
    cell = Cell("channel")
    pins = [Pin("A", cell.rect("met2", 0, 0, 3000, height), True),
            Pin("A", cell.rect("met2", 0, TOP, 3000, TOP + BAR), False)]
    if height < tech.RULES["via2.1a"] + 2 * tech.RULES["via2.4"]:
        with pytest.raises(RoutingError, match="^A: .*too narrow"):
            route(cell, pins, [CHANNEL], ["A"])
    else:
        route(cell, pins, [CHANNEL], ["A"])
        assert len(cell.boxes("via2")) == 2


# Refuse a bar just too short for a via2 landing, and accept one just long enough
@pytest.mark.parametrize("length", [365, 370])
def test_bar_length_limit(length):
    cell = Cell("channel")
    pins = [Pin("A", cell.rect("met2", 0, 0, length, BAR), True),
            Pin("A", cell.rect("met2", 0, TOP, 3000, TOP + BAR), False)]
    if length < tech.RULES["via2.1a"] + 2 * tech.RULES["via2.4a"]:
        with pytest.raises(RoutingError, match="^A: no room"):
            route(cell, pins, [CHANNEL], ["A"])
    else:
        route(cell, pins, [CHANNEL], ["A"])
        assert len(cell.boxes("via2")) == 2


# Refuse a bar with no channel on its side, both ways
@pytest.mark.parametrize("up, channel, side", [(True, (-1500, -100), "above"), (False, (420, 1820), "below")],
                         ids=["up", "down"])
def test_refuses_bar_without_channel(up, channel, side):
    cell = Cell("channel")
    pins = [Pin("A", cell.rect("met2", 0, 0, 3000, BAR), up)]
    with pytest.raises(RoutingError, match=f"^A: no channel {side}"):
        route(cell, pins, [channel], ["A"])


# Refuse a channel just too low for its tracks, and accept one just high enough
@pytest.mark.parametrize("height, fits", [(PITCH // 2 + PITCH + TRACK // 2 - 5, False),
                                          (PITCH // 2 + PITCH + TRACK // 2, True)], ids=["too-low", "just-high"])
def test_channel_height_limit(height, fits):
    cell = Cell("channel")
    top = CHANNEL[0] + height + 100
    pins = [Pin("A", cell.rect("met2", 0, 0, 3000, BAR), True),
            Pin("B", cell.rect("met2", 3500, 0, 6500, BAR), True),
            Pin("B", cell.rect("met2", 0, top, 3000, top + BAR), False),
            Pin("A", cell.rect("met2", 3500, top, 6500, top + BAR), False)]
    channels = [(CHANNEL[0], CHANNEL[0] + height)]
    if fits:
        route(cell, pins, channels, ["A", "B"])
        assert len(cell.boxes("met4")) == 2
    else:
        with pytest.raises(RoutingError, match="too low for 2 tracks"):
            route(cell, pins, channels, ["A", "B"])
