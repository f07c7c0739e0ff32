"""Switch stress and top-plate excursion measurements."""

import pytest

from chutile.checks.switching import dummy_level, largest_stress, plate_level, settle_time, top_excursion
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
