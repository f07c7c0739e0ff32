"""Primitive generator tests."""

import functools
from types import SimpleNamespace

import pytest

from chutile import netlist
from chutile.layout import Cell
from chutile.primitives.guard import CORNER, INNER_MIN, TAP, guard_ring
from chutile.primitives.mos import BAR_MIN_LENGTH
from chutile.primitives.mos import finger_row, mos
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


def _ring_case(kind, inside_x, inside_y):
    sides = RING_SIDES if min(inside_x, inside_y) >= PAD_SIDE_MIN else ()
    circuit, cell = guard_ring("g", kind, 0, 0, inside_x, inside_y, "B", pads=sides)
    return circuit, cell, {"B"} if sides else set()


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

    # Add pairs in both patterns
    for model, width, length, fingers, pattern in ((NFET, 840, 150, 2, "interdigitated"),
                                                   (NFET, 840, 150, 2, "centroid"),
                                                   (NFET, 4000, 150, 4, "centroid"),
                                                   (NFET, 8000, 300, 8, "interdigitated"),
                                                   (PFET, 4000, 150, 4, "centroid")):
        maker = functools.partial(_pair_case, model, width, length, fingers, pattern)
        cases.append((f"pair-{model[:4]}-{width}x{length}x{fingers}-{pattern}", maker, model == PFET))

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
], ids=["mos", "mos-2-fingers", "pair", "ring", "row"])
def test_builds_at_limit(make):
    _, cell = make()
    assert cell.bbox().width > 0
