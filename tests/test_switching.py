"""Switch stress and top-plate excursion measurements."""

import pytest

from chutile.checks.switching import (dummy_level, farthest_ratio, largest_stress, plate_kick, plate_level, settle_time,
                                     through_charge, top_excursion)
from chutile.model.noise import Device

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Limits of the switch bank section: gate to source or drain, and past the rails
STRESS_LIMIT = 1.98
EXCURSION_LIMIT = 0.100


def waveforms(**columns):
    """Vectors of a short transient with a time vector."""
    length = len(next(iter(columns.values())))
    return dict(columns, time=[index * 1e-9 for index in range(length)])


def node(net):
    return f"v({net})"


# Flag a gate-drain voltage just past the limit, and one just within it
@pytest.mark.parametrize("gate, flagged", [(2.181, True), (2.179, False)])
def test_stress_just_past_limit(gate, flagged):
    devices = [Device("xin.ms", NFET, ("y", "g", "a", "vss"))]
    vectors = waveforms(**{"v(y)": [0.2, 0.2], "v(g)": [0.0, gate], "v(a)": [0.9, 0.9], "v(vss)": [0.0, 0.0]})
    worst = largest_stress(devices, vectors, node)
    print(f"gate at {gate} V: {worst.volts:.3f} V at {worst.where}")
    assert (worst.volts > STRESS_LIMIT) == flagged
    assert worst.where == "xin.ms gate-drain" and worst.index == 1


# Pick the larger of two devices, in both orders, and a pfet's negative gate-source voltage by magnitude
@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_larger_either_order(order):
    devices = [Device("xa.mp", PFET, ("d", "ga", "s", "vdd")), Device("xb.mn", NFET, ("d", "gb", "s", "vss"))]
    if order:
        devices.reverse()
    vectors = waveforms(**{"v(d)": [1.0, 1.0], "v(s)": [1.8, 1.8], "v(ga)": [1.8, -0.1], "v(gb)": [0.0, 2.5],
                           "v(vdd)": [1.8, 1.8], "v(vss)": [0.0, 0.0]})
    worst = largest_stress(devices, vectors, node)
    print(f"order {order}: {worst.volts:.3f} V at {worst.where}")
    assert worst.volts == pytest.approx(1.9, abs=1e-9)
    assert worst.where == "xa.mp gate-source"


def test_stress_skips_capacitors():
    devices = [Device("xin.cboot", "sky130_fd_pr__cap_mim_m3_1", ("high", "low")),
               Device("xin.ms", NFET, ("y", "g", "a", "vss"))]
    vectors = waveforms(**{"v(y)": [0.5], "v(g)": [1.0], "v(a)": [0.5], "v(vss)": [0.0]})
    print("a MIM capacitor is not a switch")
    assert largest_stress(devices, vectors, node).volts == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("case", ["missing", "garbled", "unequal", "no-transistor", "empty"])
def test_stress_refuses(case):
    devices = [Device("xin.ms", NFET, ("y", "g", "a", "vss"))]
    vectors = waveforms(**{"v(y)": [0.2, 0.2], "v(g)": [0.0, 1.0], "v(a)": [0.9, 0.9], "v(vss)": [0.0, 0.0]})
    if case == "missing":
        del vectors["v(g)"]
    elif case == "garbled":
        vectors["v(g)"] = [0.0, float("nan")]
    elif case == "unequal":
        vectors["v(g)"] = [0.0]
    elif case == "no-transistor":
        devices = []
    else:
        vectors["time"] = []
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        largest_stress(devices, vectors, node)


# Flag a top plate just past 100 mV beyond either rail, and one just within
@pytest.mark.parametrize("value, flagged", [(1.9011, True), (1.8989, False), (-0.1011, True), (-0.0989, False)])
def test_excursion_just_past_limit(value, flagged):
    vectors = waveforms(**{"v(topp)": [0.9, value], "v(topn)": [0.9, 0.9]})
    worst = top_excursion(vectors, ["v(topp)", "v(topn)"], 0.0, 1.8)
    print(f"top plate at {value} V: {worst.volts * 1e3:.1f} mV past the rails")
    assert (worst.volts > EXCURSION_LIMIT) == flagged


@pytest.mark.parametrize("order", [0, 1])
def test_excursion_picks_larger_either_order(order):
    vectors = waveforms(**{"v(topp)": [0.9, 1.85], "v(topn)": [0.9, -0.08]})
    names = ["v(topp)", "v(topn)"][::-1 if order else 1]
    worst = top_excursion(vectors, names, 0.0, 1.8)
    print(f"order {order}: {worst.volts * 1e3:.1f} mV at {worst.where}")
    assert worst.volts == pytest.approx(0.08, abs=1e-9)
    assert worst.where == "v(topn)"


def test_excursion_zero_within_rails():
    vectors = waveforms(**{"v(topp)": [0.2, 1.6]})
    print("a plate within the rails goes nowhere past them")
    assert top_excursion(vectors, ["v(topp)"], 0.0, 1.8).volts == 0.0


# Report no plate and the first point when every plate stays within the rails, on them included
def test_excursion_within_rails_reports_first_point():
    vectors = waveforms(**{"v(topp)": [0.2, 1.8], "v(topn)": [0.0, 1.6]})
    worst = top_excursion(vectors, ["v(topp)", "v(topn)"], 0.0, 1.8)
    print(f"plates on and within the rails: {worst.volts} V, {worst.where} at point {worst.index}")
    assert worst.volts == 0.0
    assert worst.where == "within the rails" and worst.index == 0


@pytest.mark.parametrize("case", ["missing", "garbled", "unequal", "no-name", "rails"])
def test_excursion_refuses(case):
    vectors = waveforms(**{"v(topp)": [0.9, 1.0]})
    names, low, high = ["v(topp)"], 0.0, 1.8
    if case == "missing":
        names = ["v(topn)"]
    elif case == "garbled":
        vectors["v(topp)"] = [0.9, "x"]
    elif case == "unequal":
        vectors["v(topp)"] = [0.9]
    elif case == "no-name":
        names = []
    else:
        low, high = 1.8, 0.0
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        top_excursion(vectors, names, low, high)


# Settle within a band: a value just outside it late in the window counts, one just inside does not
@pytest.mark.parametrize("late, expected", [(1.0 + 43e-6, 4e-9), (1.0 + 42e-6, 2e-9)])
def test_settle_just_past_band(late, expected):
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 0.5, 1.0, late, 1.0]
    found = settle_time(time, values, 0.0, 4e-9, 42.7e-6)
    print(f"late value {late:.6f} V: settled after {found * 1e9:.1f} ns")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_settle_from_begin():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    print("a window that starts after the step counts from its own start")
    assert settle_time(time, [0.0, 0.0, 1.0, 1.0], 1e-9, 3e-9, 1e-3) == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert settle_time(time, [0.0, 0.0, 1.0, 1.0], 0.0, 3e-9, 1e-3) == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert settle_time(time, [1.0, 1.0, 1.0, 1.0], 0.0, 3e-9, 1e-3) == 0.0


@pytest.mark.parametrize("case", ["unequal", "band", "window"])
def test_settle_refuses(case):
    time, values, begin, end, band = [0.0, 1e-9], [0.0, 1.0], 0.0, 1e-9, 1e-3
    if case == "unequal":
        values = [0.0]
    elif case == "band":
        band = 0.0
    else:
        begin, end = 2e-9, 3e-9
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        settle_time(time, values, begin, end, band)


# Follow the switching section's rule for each side, row by row
@pytest.mark.parametrize("side, sample, pass2, bit, extra, level", [
    ("P", 1, 1, 1, 1, "VINP"), ("N", 1, 0, 0, 0, "VINN"),
    ("P", 0, 0, 1, 1, "VREF_TOP"), ("P", 0, 0, 0, 1, "VREF_BOT"),
    ("P", 0, 1, 1, 1, "VRT2"), ("P", 0, 1, 0, 1, "VRB2"), ("P", 0, 1, 1, 0, "VREF_TOP"),
    ("N", 0, 0, 1, 0, "VREF_BOT"), ("N", 0, 0, 0, 0, "VREF_TOP"),
    ("N", 0, 1, 1, 0, "VRB2"), ("N", 0, 1, 0, 0, "VRT2"), ("N", 0, 1, 0, 1, "VREF_TOP")])
def test_plate_level(side, sample, pass2, bit, extra, level):
    print(f"{side} SAMPLE={sample} PASS2={pass2} B={bit} E={extra}: {level}")
    assert plate_level(side, sample, pass2, bit, extra) == level


@pytest.mark.parametrize("side, sample, pass2, level", [("P", 1, 0, "VINP"), ("P", 0, 1, "VREF_BOT"),
                                                        ("N", 0, 0, "VREF_TOP"), ("N", 0, 1, "VRB2"),
                                                        ("N", 1, 1, "VINN")])
def test_dummy_level(side, sample, pass2, level):
    print(f"dummy {side} SAMPLE={sample} PASS2={pass2}: {level}")
    assert dummy_level(side, sample, pass2) == level


def test_level_refuses_side():
    print("refusing side Q")
    with pytest.raises(ValueError):
        plate_level("Q", 0, 0, 0, 0)
    with pytest.raises(ValueError):
        dummy_level("Q", 0, 0)


# Flag a holding plate's kick just past a level, and count none within it
@pytest.mark.parametrize("value, expected", [(1.7001, 0.1001), (1.6, 0.0)])
def test_kick_of_holding_plate(value, expected):
    vectors = waveforms(**{"v(bp6)": [1.6, value, 1.6]})
    worst = plate_kick(vectors, [(0.0, 2e-9, {"v(bp6)": (1.6, 1.6)})])
    print(f"holding plate at {value} V: kick {worst.volts * 1e3:.1f} mV at {worst.where}")
    assert worst.volts == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert worst.index == (1 if expected else 0)


# Let a moving plate lie anywhere between its two levels, and count only what passes them
def test_kick_of_moving_plate():
    vectors = waveforms(**{"v(bp5)": [0.2, 0.9, 1.6, 1.65]})
    worst = plate_kick(vectors, [(0.0, 3.5e-9, {"v(bp5)": (0.2, 1.6)})])
    print(f"moving plate: kick {worst.volts * 1e3:.1f} mV at point {worst.index}")
    assert worst.volts == pytest.approx(0.05, rel=1e-9) and worst.index == 3


# Pick the larger kick of two plates, in both orders, and only within each plate's window
@pytest.mark.parametrize("order", [0, 1])
def test_kick_picks_larger_either_order(order):
    vectors = waveforms(**{"v(bp6)": [1.6, 1.8, 1.6, 1.6], "v(bn6)": [0.2, 0.2, 0.2, -0.15]})
    windows = [(0.0, 1.5e-9, {"v(bp6)": (1.6, 1.6)}), (1.5e-9, 3.5e-9, {"v(bn6)": (0.2, 0.2)})]
    worst = plate_kick(vectors, windows[::-1] if order else windows)
    print(f"order {order}: {worst.volts * 1e3:.1f} mV at {worst.where}")
    assert worst.volts == pytest.approx(0.35, rel=1e-9) and worst.where == "v(bn6)"


@pytest.mark.parametrize("case", ["missing", "garbled", "unequal", "no-window", "empty-window"])
def test_kick_refuses(case):
    vectors = waveforms(**{"v(bp6)": [1.6, 1.7]})
    windows = [(0.0, 1e-9, {"v(bp6)": (1.6, 1.6)})]
    if case == "missing":
        windows = [(0.0, 1e-9, {"v(bp5)": (1.6, 1.6)})]
    elif case == "garbled":
        vectors["v(bp6)"] = [1.6, float("nan")]
    elif case == "unequal":
        vectors["v(bp6)"] = [1.6]
    elif case == "no-window":
        windows = []
    else:
        windows = [(5e-9, 6e-9, {"v(bp6)": (1.6, 1.6)})]
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        plate_kick(vectors, windows)


# Count the charge that one plate passes from one level to another while two of its switches conduct
def test_through_charge_of_overlap():
    currents = {"i(top)": [0.0, -1e-6, -1e-6, -1e-6], "i(bot)": [0.0, 0.5e-6, 2e-6, 2e-6]}
    vectors = waveforms(**currents)
    found = through_charge(vectors, {"BP6": ["i(top)", "i(bot)"]}, [(0.0, 3.5e-9)])
    by_hand = (0.25e-6 + 0.75e-6 + 1e-6) * 1e-9
    print(f"overlap passes {found.coulombs * 1e15:.4f} fC, {by_hand * 1e15:.4f} fC by hand")
    assert found.coulombs == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert found.plate == "BP6" and found.window == 0


# Count no charge through a plate that only charges, from one switch
def test_through_charge_none_when_one_switch_conducts():
    vectors = waveforms(**{"i(top)": [0.0, -5e-6, -1e-6, 0.0], "i(bot)": [0.0, 0.0, 0.0, 0.0]})
    found = through_charge(vectors, {"BP6": ["i(top)", "i(bot)"]}, [(0.0, 3.5e-9)])
    print(f"one switch: {found.coulombs} C through")
    assert found.coulombs == 0.0


# Pick the plate and window with more charge through, in both orders
@pytest.mark.parametrize("order", [0, 1])
def test_through_charge_picks_larger_either_order(order):
    vectors = waveforms(**{"i(a)": [1e-6, 1e-6, 0.0, 0.0], "i(b)": [-1e-6, -1e-6, 0.0, 0.0],
                           "i(c)": [0.0, 0.0, 2e-6, 2e-6], "i(d)": [0.0, 0.0, -2e-6, -2e-6]})
    plates = {"BP1": ["i(a)", "i(b)"], "BP2": ["i(c)", "i(d)"]}
    windows = [(0.0, 1.5e-9), (1.5e-9, 3.5e-9)]
    if order:
        plates = dict(reversed(list(plates.items())))
    found = through_charge(vectors, plates, windows)
    print(f"order {order}: {found.coulombs * 1e15:.3f} fC on {found.plate} in window {found.window}")
    assert found.coulombs == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert found.plate == "BP2" and found.window == 1


@pytest.mark.parametrize("case", ["missing", "garbled", "unequal", "no-plate", "no-switch", "no-window", "one-point"])
def test_through_charge_refuses(case):
    vectors = waveforms(**{"i(a)": [1e-6, 0.0], "i(b)": [-1e-6, 0.0]})
    plates, windows = {"BP6": ["i(a)", "i(b)"]}, [(0.0, 1e-9)]
    if case == "missing":
        plates = {"BP6": ["i(a)", "i(c)"]}
    elif case == "garbled":
        vectors["i(b)"] = [-1e-6, "x"]
    elif case == "unequal":
        vectors["i(b)"] = [-1e-6]
    elif case == "no-plate":
        plates = {}
    elif case == "no-switch":
        plates = {"BP6": []}
    elif case == "no-window":
        windows = []
    else:
        windows = [(0.0, 0.5e-9)]
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        through_charge(vectors, plates, windows)


# Pick the ratio farthest from one, up or down, in both orders
@pytest.mark.parametrize("order", [0, 1])
def test_farthest_ratio_either_order(order):
    ratios = {"positive": 1.5, "negative": 0.6}
    if order:
        ratios = dict(reversed(list(ratios.items())))
    name, value = farthest_ratio(ratios)
    print(f"order {order}: {name} at {value}")
    assert (name, value) == ("negative", 0.6)


@pytest.mark.parametrize("ratios", [{}, {"positive": 0.0}, {"positive": -1.0}, {"positive": float("nan")},
                                    {"positive": float("inf")}, {"positive": "1.0"}])
def test_farthest_ratio_refuses(ratios):
    print(f"refusing {ratios}")
    with pytest.raises(ValueError):
        farthest_ratio(ratios)
