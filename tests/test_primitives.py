"""Primitive generator tests."""

import functools
from types import SimpleNamespace

import pytest

from chutile import netlist, tech
from chutile.circuit import Circuit
from chutile.layout import Box, Cell
from chutile.primitives.guard import CORNER, INNER_MIN, TAP, guard_ring
from chutile.primitives.mos import BAR_MIN_LENGTH, GATE_WINDOW
from chutile.primitives.mos import finger_row, gate_runs, mos, pack_tracks, row_devices
from chutile.primitives.pair import pair

import rule_checks
from rule_checks import CHECKS, PFET_CHECKS, layer, off_grid, too_close, too_narrow, wrong_size

NFET = "nfet_01v8"
PFET = "pfet_01v8"
RING_SIDES = ("bottom", "top", "left", "right")

# Shortest side that takes a pad clear of both corners
PAD_SIDE_MIN = BAR_MIN_LENGTH + 2 * (CORNER + TAP)


def _mos_case(model, width, length, fingers, dummies, body_tap):
    circuit, cell = mos("m", model, width, length, fingers, body_tap=body_tap, dummies=dummies)
    drawn = {"D", "G", "S"} | ({"B"} if body_tap else set())
    return circuit, cell, drawn


def _pair_case(model, width, length, fingers, pattern):
    circuit, cell = pair("p", model, width, length, fingers, pattern)
    return circuit, cell, {"DA", "GA", "DB", "GB", "S"}


def _row_case(model, finger_width, length, columns, gates, **options):
    """A bare finger row with a circuit of the devices it draws; the body is a port that the row leaves undrawn."""
    cell = finger_row("r", model, finger_width, length, columns, gates, **options)
    inner = set(options.get("inner", ()))
    drawn = (set(columns) - inner) | set(gates)
    devices = row_devices("M", model, finger_width, length, columns, gates, "B")
    return Circuit("r", sorted(drawn) + ["B"], devices), cell, drawn


def _ring_case(kind, inside_x, inside_y):
    sides = RING_SIDES if min(inside_x, inside_y) >= PAD_SIDE_MIN else ()
    circuit, cell = guard_ring("g", kind, 0, 0, inside_x, inside_y, "B", pads=sides)
    return circuit, cell, {"B"} if sides else set()


# Bare finger rows that exercise the row's options
ROWS = {
    "two-gates-below": {"columns": ["VDD", "XP", "VDD", "XP", "VDD", "DP"],
                        "gates": ["STROBE", "STROBE", "STROBE", "XN", "XN"]},
    "inner": {"columns": ["OUTP", "MIDP", "VSS"], "gates": ["OUTN", "XP"], "inner": {"MIDP"}, "gate_up": {"XP"}},
    "window": {"columns": ["S", "D", "S", "D", "S"], "gates": ["G"] * 4, "up": {"D"}, "window": True},
}


def _cases():
    """Every primitive case as (id, maker, whether it has p diffusion)."""
    cases = []

    # Add transistors at three sizes, plain, with dummies, with a body tap and with both
    for model in (NFET, PFET):
        for width, length, fingers in ((420, 150, 1), (3000, 500, 3), (10000, 1000, 4)):
            for dummies, body_tap in ((False, False), (True, False), (False, True), (True, True)):
                name = f"mos-{model[:4]}-{width}x{length}x{fingers}"
                if dummies:
                    name += "-dummies"
                if body_tap:
                    name += "-tap"
                maker = functools.partial(_mos_case, model, width, length, fingers, dummies, body_tap)
                cases.append((name, maker, model == PFET))

    # Add pairs in all three patterns
    for model, width, length, fingers, pattern in ((NFET, 840, 150, 2, "interdigitated"),
                                                   (NFET, 840, 150, 2, "centroid"),
                                                   (NFET, 4000, 150, 4, "centroid"),
                                                   (NFET, 8000, 300, 8, "interdigitated"),
                                                   (PFET, 4000, 150, 4, "centroid"),
                                                   (NFET, 4000, 150, 4, "mirrored"),
                                                   (PFET, 2000, 150, 2, "mirrored")):
        maker = functools.partial(_pair_case, model, width, length, fingers, pattern)
        cases.append((f"pair-{model[:4]}-{width}x{length}x{fingers}-{pattern}", maker, model == PFET))

    # Add bare rows with two gate nets below, an inner net and a gate window
    for name, options in ROWS.items():
        maker = functools.partial(_row_case, NFET, 420, 150, **options)
        cases.append((f"row-{name}", maker, False))

    # Add rings of both kinds, from the smallest inside up
    for kind in ("p", "n"):
        for inside_x, inside_y in ((INNER_MIN, INNER_MIN), (1500, 1500), (5000, 5000), (20000, 8000)):
            maker = functools.partial(_ring_case, kind, inside_x, inside_y)
            cases.append((f"ring-{kind}-{inside_x}x{inside_y}", maker, False))
    return cases


CASES = _cases()
MAKERS = {name: maker for name, maker, _ in CASES}

# Known failures of the generators, by case and rule
MISSES = {}


@functools.lru_cache(maxsize=None)
def built(name):
    return MAKERS[name]()


def _rule_params():
    params = []
    for name, _, p_diffusion in CASES:
        rules = list(CHECKS) + (list(PFET_CHECKS) if p_diffusion else [])
        for rule in rules:
            marks = []
            if (name, rule) in MISSES:
                marks.append(pytest.mark.xfail(strict=True, reason=MISSES[(name, rule)]))
            params.append(pytest.param(name, rule, marks=marks, id=f"{name}-{rule}"))
    return params


# Check each generator's rules on its shapes
@pytest.mark.parametrize("name, rule", _rule_params())
def test_rule(name, rule):
    _, cell, _ = built(name)
    check = CHECKS.get(rule) or PFET_CHECKS[rule]
    problems = check(cell)
    assert not problems, f"{name} breaks {rule}: {problems}"


# Check that each drawn port has a met2 terminal on met2
@pytest.mark.parametrize("name", [name for name, _, _ in CASES])
def test_terminals(name):
    circuit, cell, drawn = built(name)
    ports = {terminal.port for terminal in cell.terminals}
    assert drawn <= set(circuit.ports)
    assert ports == drawn, f"terminals {sorted(ports)}, expected {sorted(drawn)}"
    met2 = layer(cell, "met2")
    for terminal in cell.terminals:
        assert terminal.layer == "met2"
        assert (rule_checks.region([terminal.box]) - met2).is_empty(), f"{terminal} is not on met2"


def _cell(*shapes):
    """A probe cell of (layer, x0, y0, x1, y1) shapes for testing the checks themselves."""
    cell = Cell("probe")
    for name, *corners in shapes:
        cell.rect(name, *corners)
    return cell


# Flag met1 just too close
@pytest.mark.parametrize("gap, flagged", [(135, True), (140, False)])
def test_check_flags_met1_spacing(gap, flagged):
    cell = _cell(("met1", 0, 0, 200, 1000), ("met1", 200 + gap, 0, 400 + gap, 1000))
    assert bool(too_close(cell, "met1", "m1.2")) == flagged


# Flag met2 just too narrow
@pytest.mark.parametrize("width, flagged", [(135, True), (140, False)])
def test_check_flags_met2_width(width, flagged):
    cell = _cell(("met2", 0, 0, width, 1000))
    assert bool(too_narrow(cell, "met2", "m2.1")) == flagged


# Flag a licon of the wrong size
@pytest.mark.parametrize("width, height, flagged", [(165, 170, True), (170, 175, True), (170, 170, False)])
def test_check_flags_licon_size(width, height, flagged):
    cell = _cell(("licon", 0, 0, width, height))
    assert bool(wrong_size(cell, "licon", 170)) == flagged


# Flag a coordinate off the grid
# Box refuses such a coordinate, so a stand-in cell carries it.
def test_check_flags_off_grid():
    box = SimpleNamespace(x0=0, y0=0, x1=422, y1=170)
    probe = SimpleNamespace(boxes=lambda name: [box] if name == "li" else [])
    assert off_grid(probe)


# Flag a diffusion contact just too near the edge or across it
@pytest.mark.parametrize("margin, flagged", [(35, True), (40, False), (-5, True)])
def test_check_flags_diffusion_enclosure(margin, flagged):
    cell = _cell(("diff", 0, 0, 1000, 1000), ("licon", margin, 400, margin + 170, 570))
    assert bool(rule_checks.diffusion_contacts(cell)) == flagged


# Flag met1 just too tight on an mcon
@pytest.mark.parametrize("margin, flagged", [(25, True), (30, False)])
def test_check_flags_met1_enclosure(margin, flagged):
    cell = _cell(("met1", 0, 0, 1000, 1000), ("mcon", margin, 400, margin + 170, 570))
    assert bool(rule_checks.met1_over_mcon(cell)) == flagged


# Flag an mcon without met1
def test_check_flags_mcon_off_met1():
    assert rule_checks.met1_over_mcon(_cell(("mcon", 0, 0, 170, 170)))


# Flag a contact partly off li
@pytest.mark.parametrize("contact", ["licon", "mcon"])
def test_check_flags_contact_off_li(contact):
    cell = _cell(("li", 0, 0, 170, 500), (contact, 0, 340, 170, 510))
    assert rule_checks.li_over_contacts(cell)


# Flag a short endcap at either end
@pytest.mark.parametrize("bottom, top, flagged", [(-125, 1130, True), (-130, 1125, True), (-130, 1130, False),
                                                  (-130, 990, True)])
def test_check_flags_endcap(bottom, top, flagged):
    cell = _cell(("diff", -500, 0, 650, 1000), ("poly", 0, bottom, 150, top))
    assert bool(rule_checks.gate_endcaps(cell)) == flagged


# Flag nwell just too tight on p diffusion
@pytest.mark.parametrize("margin, flagged", [(175, True), (180, False)])
def test_check_flags_well_enclosure(margin, flagged):
    cell = _cell(("diff", 0, 0, 1000, 1000), ("psdm", -125, -125, 1125, 1125),
                 ("nwell", -margin, -180, 1000 + 180, 1180))
    assert bool(rule_checks.well_over_p_diffusion(cell)) == flagged


# Refuse bad input with the parameter named


def refusal(name, make, parameter, miss=None):
    """A bad-input case; a listed miss carries its reason."""
    marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
    return pytest.param(make, parameter, marks=marks, id=name)


BAD_INPUT = [
    refusal("mos-width-1-finger", lambda: mos("m", NFET, 415, 150, 1), "width"),
    refusal("mos-width-2-fingers", lambda: mos("m", NFET, 835, 150, 2), "width"),
    refusal("mos-width-2-fingers-on-grid", lambda: mos("m", NFET, 830, 150, 2), "width"),
    refusal("mos-width-zero", lambda: mos("m", NFET, 0, 150, 1), "width"),
    refusal("mos-fingers-zero", lambda: mos("m", NFET, 420, 150, 0), "fingers"),
    refusal("mos-fingers-negative", lambda: mos("m", NFET, 420, 150, -1), "fingers"),
    refusal("mos-fingers-text", lambda: mos("m", NFET, 840, 150, "2"), "fingers"),
    refusal("mos-length-short", lambda: mos("m", NFET, 420, 145, 1), "length"),
    refusal("mos-length-off-grid", lambda: mos("m", NFET, 420, 152, 1), "length"),
    refusal("mos-lvt-model", lambda: mos("m", "pfet_01v8_lvt", 420, 350, 1), "model"),
    refusal("mos-pfet-length-short", lambda: mos("m", PFET, 420, 145, 1), "length"),
    refusal("mos-model", lambda: mos("m", "nfet_99v9", 420, 150, 1), "model"),
    refusal("mos-kit", lambda: mos("m", NFET, 420, 150, 1, kit="nokit"), "kit"),
    refusal("pair-width-2-fingers", lambda: pair("p", NFET, 835, 150, 2), "width"),
    refusal("pair-width-2-fingers-on-grid", lambda: pair("p", NFET, 830, 150, 2), "width"),
    refusal("pair-fingers-zero", lambda: pair("p", NFET, 840, 150, 0), "fingers"),
    refusal("pair-fingers-negative", lambda: pair("p", NFET, 840, 150, -2), "fingers"),
    refusal("pair-fingers-odd", lambda: pair("p", NFET, 1260, 150, 3), "fingers"),
    refusal("pair-length-short", lambda: pair("p", NFET, 840, 145, 2), "length"),
    refusal("pair-length-off-grid", lambda: pair("p", NFET, 840, 152, 2), "length"),
    refusal("pair-model", lambda: pair("p", "nfet_99v9", 840, 150, 2), "model"),
    refusal("pair-pattern", lambda: pair("p", NFET, 840, 150, 2, "spiral"), "pattern"),
    refusal("pair-kit", lambda: pair("p", NFET, 840, 150, 2, kit="nokit"), "kit"),
    refusal("ring-narrow", lambda: guard_ring("g", "p", 0, 0, INNER_MIN - 5, INNER_MIN, "B"), "size"),
    refusal("ring-low", lambda: guard_ring("g", "p", 0, 0, INNER_MIN, INNER_MIN - 5, "B"), "size"),
    refusal("ring-kind", lambda: guard_ring("g", "x", 0, 0, 5000, 5000, "B"), "kind"),
    refusal("ring-kind-capital", lambda: guard_ring("g", "P", 0, 0, 5000, 5000, "B"), "kind"),
    refusal("ring-off-grid", lambda: guard_ring("g", "p", 0, 0, 5002, 5000, "B"), "x1"),
    refusal("ring-pad-side", lambda: guard_ring("g", "p", 0, 0, 5000, 5000, "B", pads=("middle",)), "pads"),
    refusal("ring-pad-short", lambda: guard_ring("g", "p", 0, 0, PAD_SIDE_MIN - 5, 5000, "B", pads=("top",)),
            "pads"),
    refusal("ring-kit", lambda: guard_ring("g", "p", 0, 0, 5000, 5000, "B", kit="nokit"), "kit"),
    refusal("row-columns-few", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "S"], ["G"] * 3), "columns"),
    refusal("row-columns-many", lambda: finger_row("r", NFET, 420, 150, ["S", "D"] * 2 + ["S"], ["G"] * 3),
            "columns"),
    refusal("row-no-fingers", lambda: finger_row("r", NFET, 420, 150, ["S"], []), "gates"),
    refusal("row-finger-width", lambda: finger_row("r", NFET, 415, 150, ["S", "D"], ["G"]), "finger_width"),
    refusal("row-kit", lambda: finger_row("r", NFET, 420, 150, ["S", "D"], ["G"], kit="nokit"), "kit"),
    refusal("row-gates-interleaved", lambda: finger_row("r", NFET, 420, 150, ["S", "D"] * 3 + ["S"],
                                                        ["A", "A", "B", "B", "A", "A"]), "gates"),
    refusal("row-gates-adjacent-single", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "S"], ["A", "B"]),
            "gates"),
    refusal("row-gates-adjacent-single-above", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "S"],
                                                                  ["A", "B"], gate_up={"A", "B"}), "gates"),
    refusal("row-gates-205-apart", lambda: finger_row("r", NFET, 420, 185, ["S", "D", "S", "D"], ["A", "A", "B"]),
            "gates"),
    refusal("row-inner-not-column", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"],
                                                       gate_up={"B"}, inner={"X"}), "inner"),
    refusal("row-inner-gate-net", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"],
                                                     gate_up={"B"}, inner={"A"}), "inner"),
    refusal("row-inner-up", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"], up={"D"},
                                               gate_up={"B"}, inner={"D"}), "inner"),
    refusal("row-inner-body", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"], gate_up={"B"},
                                                 inner={"D"}, body="D"), "inner"),
    refusal("row-inner-outer-left-dummies", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"],
                                                               gate_up={"B"}, inner={"S"}, dummies=True), "inner"),
    refusal("row-inner-outer-right-dummies", lambda: finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"],
                                                                gate_up={"B"}, inner={"T"}, dummies=True), "inner"),
    refusal("netlist-kit", lambda: netlist.write(mos("m", NFET, 420, 150, 1)[0], kit="nokit"), "kit"),
]


@pytest.mark.parametrize("make, parameter", BAD_INPUT)
def test_refuses_bad_input(make, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        make()


# Build at the limits that the refusals guard
@pytest.mark.parametrize("make", [
    lambda: mos("m", NFET, 420, 150, 1),
    lambda: mos("m", NFET, 840, 150, 2),
    lambda: pair("p", NFET, 840, 150, 2),
    lambda: guard_ring("g", "n", 0, 0, INNER_MIN, INNER_MIN, "B"),
    lambda: (None, finger_row("r", NFET, 420, 150, ["S", "D", "S"], ["G", "G"])),
    lambda: (None, finger_row("r", NFET, 420, 190, ["S", "D", "S", "D"], ["A", "A", "B"])),
    lambda: (None, finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"], gate_up={"B"}, inner={"D"},
                              dummies=True)),
    lambda: (None, finger_row("r", NFET, 420, 150, ["S", "D", "T"], ["A", "B"], gate_up={"B"}, inner={"S"})),
], ids=["mos", "mos-2-fingers", "pair", "ring", "row", "row-gates-210-apart", "row-inner-beside-dummies",
        "row-inner-outer-without-dummies"])
def test_builds_at_limit(make):
    _, cell = make()
    assert cell.bbox().width > 0


# Space two gate runs on one side at exactly the poly spacing
# A single finger of 190 nm grows by 70 nm each side to a 330 nm contacted bar, which leaves 280 - 70 = 210 nm
# to the bar of a two-finger run; at 185 nm the left growth snaps to 75 nm and the row is refused above.
def test_gate_runs_at_poly_spacing():
    cell = finger_row("r", NFET, 420, 190, ["S", "D", "S", "D"], ["A", "A", "B"])
    bars = sorted((box for box in cell.boxes("poly") if box.y1 < 0), key=lambda box: box.x0)
    assert len(bars) == 2
    assert bars[1].x0 - bars[0].x1 == tech.RULES["poly.2"]
    assert not too_close(cell, "poly", "poly.2")


def _column_centres(cell):
    """Centres of the contacted columns, left to right, from their li on the diffusion."""
    diffusion = cell.boxes("diff")[0]
    stripes = [box for box in cell.boxes("li") if box.y0 < diffusion.y1 and box.y1 > diffusion.y0]
    return sorted((box.x0 + box.x1) // 2 for box in stripes)


def _bars(cell):
    """The met2 terminal of each net, by net."""
    return {terminal.port: terminal.box for terminal in cell.terminals}


# Span each column bar over its own columns only
def test_bars_span_their_own_columns():
    options = ROWS["two-gates-below"]
    cell = finger_row("r", NFET, 420, 150, options["columns"], options["gates"])
    centres = _column_centres(cell)
    assert len(centres) == len(options["columns"])
    reach = tech.RULES["via.1a"] // 2 + tech.RULES["m2.5"]
    bars = _bars(cell)
    for net in set(options["columns"]):
        own = [x for x, column in zip(centres, options["columns"]) if column == net]
        bar = bars[net]
        assert bar.x0 <= own[0] - reach and bar.x1 >= own[-1] + reach, f"{net} bar {bar} misses a column"
        assert bar.width == max(BAR_MIN_LENGTH, own[-1] - own[0] + 2 * reach), f"{net} bar {bar} is too long"

    # Keep the DP bar off the first XP column
    assert bars["DP"].x0 > centres[1] + tech.RULES["via.1a"] // 2 + tech.RULES["m2.5"]


# Share a track between the row's bars that keep the met2 spacing
def test_row_packs_disjoint_bars_on_one_track():
    options = ROWS["two-gates-below"]
    bars = _bars(finger_row("r", NFET, 420, 150, options["columns"], options["gates"]))
    assert bars["XP"].y0 == bars["DP"].y0
    assert bars["VDD"].y0 != bars["XP"].y0
    assert bars["DP"].x0 - bars["XP"].x1 >= tech.RULES["m2.2"]


# Share a track at the met2 spacing and split it just under it or on overlap
@pytest.mark.parametrize("first, second, shared", [
    ((0, 600), (740, 1340), True),
    ((0, 600), (735, 1335), False),
    ((0, 600), (300, 900), False),
    ((0, 600), (600, 1200), False),
])
@pytest.mark.parametrize("order", ["left-first", "right-first"])
def test_pack_tracks_shares_disjoint_spans(first, second, shared, order):
    spans = {"A": first, "B": second} if order == "left-first" else {"B": second, "A": first}
    tracks = pack_tracks(spans)
    assert (tracks["A"] == tracks["B"]) == shared, tracks
    assert tracks["A"] == 0


# Take the spans in order of their left ends whichever way round they come
@pytest.mark.parametrize("spans", [{"A": (1000, 1600), "B": (0, 600)}, {"B": (0, 600), "A": (1000, 1600)}])
def test_pack_tracks_starts_from_the_left(spans):
    assert pack_tracks(spans) == {"A": 0, "B": 0}


# Reuse the first track that has room
def test_pack_tracks_reuses_first_free_track():
    tracks = pack_tracks({"A": (0, 600), "B": (300, 900), "C": (740, 1340), "D": (1040, 1640)})
    assert tracks == {"A": 0, "B": 1, "C": 0, "D": 1}


# Pack no nets onto no tracks
def test_pack_tracks_empty():
    assert pack_tracks({}) == {}


# List gate runs left to right
@pytest.mark.parametrize("gates, runs", [
    (["A", "A", "B", "A", "A"], [("A", 0, 1), ("B", 2, 2), ("A", 3, 4)]),
    (["B", "A", "A", "A"], [("B", 0, 0), ("A", 1, 3)]),
    ([None, "G", "G", None], [(None, 0, 0), ("G", 1, 2), (None, 3, 3)]),
    (["G"], [("G", 0, 0)]),
    ([], []),
])
def test_gate_runs_in_order(gates, runs):
    assert gate_runs(gates) == runs


def _reflected(box, twice):
    """A box mirrored about the vertical line x = twice / 2."""
    return Box(twice - box.x1, box.y0, twice - box.x0, box.y1)


def _mirror_faults(cell):
    """Layers whose drawing differs from its mirror image about the middle of the cell's box."""
    box = cell.bbox()
    return rule_checks.mirror_mismatch(cell, axis=(box.x0 + box.x1) / 2)


# Flag a probe that is not its own mirror image
@pytest.mark.parametrize("shapes, flagged", [
    ((("met1", 0, 0, 200, 500), ("met1", 800, 0, 1000, 500), ("poly", 300, 0, 700, 100)), False),
    ((("met1", 0, 0, 200, 500), ("met1", 800, 0, 1000, 500), ("poly", 300, 0, 705, 100)), True),
    ((("met1", 0, 0, 200, 500), ("met1", 800, 0, 1000, 505)), True),
    ((("met1", 0, 0, 200, 500), ("met2", 800, 0, 1000, 500)), True),
])
def test_check_flags_asymmetry(shapes, flagged):
    assert bool(_mirror_faults(_cell(*shapes))) == flagged


# Refuse to mirror an empty cell
def test_check_mirror_refuses_empty_cell():
    with pytest.raises(ValueError):
        _mirror_faults(Cell("empty"))


MIRRORED = ["pair-nfet-4000x150x4-mirrored", "pair-pfet-2000x150x2-mirrored"]
TWINS = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


# Draw the mirrored pair as its own mirror image on every layer
@pytest.mark.parametrize("name", MIRRORED)
def test_mirrored_pair_is_symmetric(name):
    _, cell, _ = built(name)
    faults = _mirror_faults(cell)
    assert not faults, f"{name} differs from its mirror image: {faults}"


# Mirror the terminals with A and B swapped
@pytest.mark.parametrize("name", MIRRORED)
def test_mirrored_pair_terminals_swap(name):
    _, cell, _ = built(name)
    box = cell.bbox()
    twice = box.x0 + box.x1
    terminals = {(terminal.port, terminal.box) for terminal in cell.terminals}
    mirrored = {(TWINS.get(port, port), _reflected(bar, twice)) for port, bar in terminals}
    assert mirrored == terminals
    assert {port for port, _ in terminals} == {"DA", "DB", "GA", "GB", "S"}


# Contact both gates of the mirrored pair below the row
@pytest.mark.parametrize("name", MIRRORED)
def test_mirrored_pair_gates_below(name):
    _, cell, _ = built(name)
    diffusion = layer(cell, "diff").bbox()
    bars = _bars(cell)
    assert bars["GA"].y1 < diffusion.bottom and bars["GB"].y1 < diffusion.bottom
    assert bars["GA"].x1 <= (diffusion.left + diffusion.right) // 2 <= bars["GB"].x0


WINDOW_LAYERS = ("licon", "li", "mcon", "met1", "via1", "met2")


def _gate_bar(cell):
    """The one poly bar below the diffusion."""
    bars = [box for box in cell.boxes("poly") if box.y1 < cell.boxes("diff")[0].y0]
    assert len(bars) == 1, bars
    return bars[0]


def _outside_window(cell):
    """Shapes on the gate bar's band that reach past GATE_WINDOW about the middle of the bar."""
    bar = _gate_bar(cell)
    middle = (bar.x0 + bar.x1) // 2
    low, high = middle - GATE_WINDOW // 2, middle + GATE_WINDOW // 2
    found = []
    for name in WINDOW_LAYERS:
        for box in cell.boxes(name):
            if box.y0 < bar.y1 and box.y1 > bar.y0 and (box.x0 < low or box.x1 > high):
                found.append(f"{name} {box}")
    return found


def _window_row(window):
    options = dict(ROWS["window"], window=window)
    return finger_row("r", NFET, 420, 150, **options)


# Keep the contacts and metal of a long gate run within its window
def test_window_holds_gate_metal():
    cell = _window_row(True)
    assert not _outside_window(cell), _outside_window(cell)

    # Find contacts and each metal in the window
    bar = _gate_bar(cell)
    for name in WINDOW_LAYERS:
        assert any(box.y0 < bar.y1 and box.y1 > bar.y0 for box in cell.boxes(name)), f"no {name} on the gate bar"


# Run the poly bar over every finger of a windowed run
def test_window_keeps_poly_bar_over_run():
    cell = _window_row(True)
    bar = _gate_bar(cell)
    gates = [polygon.bbox() for polygon in (layer(cell, "poly") & layer(cell, "diff")).each()]
    assert len(gates) == 4
    assert bar.x0 <= min(gate.left for gate in gates) and bar.x1 >= max(gate.right for gate in gates)
    assert bar.width > GATE_WINDOW


# Flag gate metal past the window on a row drawn without one
def test_check_flags_metal_outside_window():
    assert _outside_window(_window_row(False))


# Leave an inner column without contacts, li or metal
def test_inner_column_is_bare():
    options = ROWS["inner"]
    cell = finger_row("r", NFET, 420, 150, **options)
    centres = _column_centres(cell)
    assert len(centres) == 2
    gates = sorted((polygon.bbox() for polygon in (layer(cell, "poly") & layer(cell, "diff")).each()),
                   key=lambda gate: gate.left)
    low, high = gates[0].right, gates[1].left
    diffusion = cell.boxes("diff")[0]
    for name in ("licon", "li", "mcon", "met1", "via1"):
        over = [box for box in cell.boxes(name)
                if box.x0 < high and box.x1 > low and box.y0 < diffusion.y1 and box.y1 > diffusion.y0]
        assert not over, f"{name} on the inner column: {over}"
