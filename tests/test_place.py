"""Row placement tests."""

import pytest

from chutile import place, tech
from chutile.layout import Box, Cell, Placement
from chutile.primitives.mos import finger_row
from chutile.primitives.pair import pair

R = tech.RULES
NFET = "nfet_01v8"
TWINS = {"XP": "XN", "XN": "XP"}


def _cell(name, *shapes):
    """A probe cell of (layer, x0, y0, x1, y1) shapes."""
    cell = Cell(name)
    for layer, *corners in shapes:
        cell.rect(layer, *corners)
    return cell


def _row(name, fingers):
    """A finger row of one gate net XN with XP columns between VDD columns."""
    columns = ["VDD" if index % 2 == 0 else "XP" for index in range(fingers + 1)]
    return finger_row(name, NFET, 420, 150, columns, ["XN"] * fingers)


def _centre(name, fingers):
    """A mirrored pair of 420 nm fingers."""
    return pair(name, NFET, 420 * fingers, 150, fingers, "mirrored")[1]


def _group(*placements):
    """Placements (cell, x, y, mirror, nets) as a group for place.separation."""
    return [(cell, x, y, mirror) for cell, x, y, mirror, _ in placements]


def _reflected(box):
    """A box mirrored about x = 0."""
    return Box(-box.x1, box.y0, -box.x0, box.y1)


def _diffusion(cell, x, mirror):
    """Left and right edge of a placed cell's diffusion."""
    boxes = [box.moved(x, 0, mirror) for box in cell.boxes("diff")]
    return min(box.x0 for box in boxes), max(box.x1 for box in boxes)


# Match a hand calculation for two met1 boxes
# The first box is 0 to 200 wide and 0 to 1000 high, the second 0 to 300 wide and 0 to 500 high.
@pytest.mark.parametrize("horizontal, first_mirror, second_at, second_mirror, expected", [
    (False, False, (0, 0), False, 1000 + R["m1.2"] - 0),
    (False, False, (0, 200), False, 1000 + R["m1.2"] - 200),
    (True, False, (0, 0), False, 200 + R["m1.2"] - 0),
    (True, False, (50, 0), False, 200 + R["m1.2"] - 50),
    (True, False, (0, 0), True, 200 + R["m1.2"] - (-300)),
    (True, True, (0, 0), False, 0 + R["m1.2"] - 0),
], ids=["vertical", "vertical-moved", "horizontal", "horizontal-moved", "second-mirrored", "first-mirrored"])
def test_separation_matches_hand_calculation(horizontal, first_mirror, second_at, second_mirror, expected):
    first = _cell("first", ("met1", 0, 0, 200, 1000))
    second = _cell("second", ("met1", 0, 0, 300, 500))
    shift = place.separation([(first, 0, 0, first_mirror)], [(second, *second_at, second_mirror)], horizontal)
    assert shift == expected


# Take the largest shift over the shared layers
@pytest.mark.parametrize("met1_top, poly_top", [(1000, 800), (800, 1000)])
@pytest.mark.parametrize("order", ["met1-first", "poly-first"])
def test_separation_takes_largest_layer(met1_top, poly_top, order):
    shapes = [("met1", 0, 0, 200, met1_top), ("poly", 300, 0, 500, poly_top)]
    if order == "poly-first":
        shapes.reverse()
    first = _cell("first", *shapes)
    second = _cell("second", ("met1", 0, 0, 200, 500), ("poly", 300, 0, 500, 500))
    expected = max(met1_top + R["m1.2"], poly_top + R["poly.2"])
    assert place.separation([(first, 0, 0, False)], [(second, 0, 0, False)], False) == expected


# Ignore a layer that only one group draws
def test_separation_ignores_unshared_layer():
    first = _cell("first", ("met1", 0, 0, 200, 1000), ("diff", 0, 0, 200, 5000))
    second = _cell("second", ("met1", 0, 0, 200, 500))
    assert place.separation([(first, 0, 0, False)], [(second, 0, 0, False)], False) == 1000 + R["m1.2"]


# Refuse two groups without a common spaced layer
@pytest.mark.parametrize("first, second", [
    ([(_cell("first", ("met1", 0, 0, 200, 1000)), 0, 0, False)],
     [(_cell("second", ("met2", 0, 0, 200, 1000)), 0, 0, False)]),
    ([(_cell("first", ("nsdm", 0, 0, 200, 1000)), 0, 0, False)],
     [(_cell("second", ("nsdm", 0, 0, 200, 1000)), 0, 0, False)]),
    ([(_cell("first", ("met1", 0, 0, 200, 1000)), 0, 0, False)], []),
], ids=["different-layers", "unspaced-layer", "empty-group"])
def test_separation_refuses_no_common_layer(first, second):
    with pytest.raises(ValueError, match="^separation:"):
        place.separation(first, second, True)


# Place side cells at their spacing plus the gap and mirror them with twin nets
@pytest.mark.parametrize("gap", [0, 500])
def test_lines_space_and_mirror_side_cells(gap):
    centre, inner, outer = _centre("c", 2), _row("inner", 2), _row("outer", 3)
    (line,) = place.lines([(centre, [inner, outer])], TWINS, gap)
    assert [(cell.name, mirror) for cell, _, _, mirror, _ in line] == [
        ("c", False), ("inner", False), ("inner", True), ("outer", False), ("outer", True)]
    middle, inner_left, inner_right, outer_left, outer_right = line

    # Check the spacing on both sides
    assert place.separation(_group(inner_left), _group(middle), True) == -gap
    assert place.separation(_group(outer_left), _group(inner_left), True) == -gap
    assert place.separation(_group(middle), _group(inner_right), True) == -gap
    assert place.separation(_group(inner_right), _group(outer_right), True) == -gap

    # Check each right cell against its left twin
    for left, right in ((inner_left, inner_right), (outer_left, outer_right)):
        cell, x, y, mirror, nets = left
        assert (mirror, nets) == (False, None)
        assert right[:4] == (cell, -x, y, True)
        assert right[4] == {terminal.port: TWINS.get(terminal.port, terminal.port) for terminal in cell.terminals}

        # Compare the terminals through the placements, named by the line's nets
        left_terminals = Placement(cell, "left", x, y).terminals()
        right_terminals = Placement(cell, "right", right[1], right[2], True, right[4]).terminals()
        expected = {(TWINS.get(terminal.port, terminal.port), _reflected(terminal.box)) for terminal in left_terminals}
        assert {(terminal.port, terminal.box) for terminal in right_terminals} == expected


# Keep a side cell clear of its own mirror image on a line without a centre
def test_lines_clear_mirror_without_centre():
    (line,) = place.lines([(None, [_row("alone", 2)])], TWINS)
    left, right = line
    assert place.separation(_group(left), _group(right), True) <= 0
    assert _diffusion(right[0], right[1], True)[0] == -_diffusion(left[0], left[1], False)[1]


# Line up the diffusion of same-rank cells that differ in width
@pytest.mark.parametrize("order", ["narrow-first", "wide-first"])
@pytest.mark.parametrize("centres", [(2, 4), (4, 2)], ids=["small-centre-narrow", "large-centre-narrow"])
def test_lines_align_diffusion_of_same_rank(order, centres):
    narrow = (_centre("cn", centres[0]), [_row("narrow", 2)])
    wide = (_centre("cw", centres[1]), [_row("wide", 4)])
    specs = [narrow, wide] if order == "narrow-first" else [wide, narrow]
    placed = place.lines(specs, TWINS)

    # Find the shared edge
    lefts = [line[1] for line in placed]
    rights = [line[2] for line in placed]
    edges = {_diffusion(cell, x, mirror)[1] for cell, x, _, mirror, _ in lefts}
    assert len(edges) == 1, f"diffusion right edges {edges}"
    assert {_diffusion(cell, x, mirror)[0] for cell, x, _, mirror, _ in rights} == {-edges.pop()}

    # Keep every line clear and the tightest at the least shift
    shifts = [place.separation(_group(line[1]), _group(line[0]), True) for line in placed]
    assert max(shifts) == 0, f"shifts to the centres {shifts}"


# Refuse a centre cell whose middle is off the grid
def test_lines_refuse_centre_off_grid():
    centre = _cell("odd", ("met1", 0, 0, 205, 500))
    with pytest.raises(ValueError, match="^centre:"):
        place.lines([(centre, [])])


# Place a centre cell whose middle is on the grid about x = 0
def test_lines_centre_on_grid():
    centre = _cell("even", ("met1", 0, 0, 210, 500))
    assert place.lines([(centre, [])]) == [[(centre, -105, 0, False, None)]]


# Stack each line on the one below at the least shift
@pytest.mark.parametrize("start", [0, 100, -250])
def test_stack_lifts_by_least_shift(start):
    specs = [(_centre("c1", 2), [_row("a", 2)]),
             (None, [_row("b", 4), _row("c", 1)]),
             (_centre("c3", 8), [])]
    placed = place.lines(specs, TWINS)
    stacked = place.stack(placed, start)
    assert len(stacked) == 3
    assert place.bbox(stacked[0]).y0 == start
    for below, above in zip(stacked, stacked[1:]):
        assert place.separation(_group(*below), _group(*above), False) == 0

    # Keep x, mirror and nets as lines placed them
    for before, after in zip(placed, stacked):
        assert [(cell, x, mirror, nets) for cell, x, _, mirror, nets in before] == \
               [(cell, x, mirror, nets) for cell, x, _, mirror, nets in after]


# Close implant gaps under nsd.1 where the other implant is absent
@pytest.mark.parametrize("implant, other", [("nsdm", "psdm"), ("psdm", "nsdm")])
@pytest.mark.parametrize("gap, blocked, filled", [
    (300, False, True),
    (375, False, True),
    (380, False, False),
    (300, True, False),
])
@pytest.mark.parametrize("order", ["left-first", "right-first"])
def test_fill_implants_closes_narrow_gaps(implant, other, gap, blocked, filled, order):
    shapes = [(implant, 0, 0, 1000, 1000), (implant, 1000 + gap, 0, 2000 + gap, 1000)]
    if order == "right-first":
        shapes.reverse()
    if blocked:
        shapes.append((other, 1100, 400, 1200, 600))
    cell = _cell("implants", *shapes)
    place.fill_implants(cell)
    filler = Box(1000, 0, 1000 + gap, 1000)
    assert (filler in cell.boxes(implant)) == filled
    assert len(cell.boxes(implant)) == (3 if filled else 2)
    assert len(cell.boxes(other)) == (1 if blocked else 0)


# Close a vertical gap only over the span both implants share
def test_fill_implants_vertical_gap_over_shared_span():
    cell = _cell("implants", ("nsdm", 0, 0, 1000, 1000), ("nsdm", 500, 1300, 1500, 2300))
    place.fill_implants(cell)
    assert Box(500, 1000, 1000, 1300) in cell.boxes("nsdm")
    assert len(cell.boxes("nsdm")) == 3


# Fill a gap that the other implant only touches from outside
def test_fill_implants_fills_beside_other_implant():
    cell = _cell("implants", ("nsdm", 0, 0, 1000, 1000), ("nsdm", 1300, 0, 2300, 1000),
                 ("psdm", 1000, 1000, 1300, 1500))
    place.fill_implants(cell)
    assert Box(1000, 0, 1300, 1000) in cell.boxes("nsdm")
