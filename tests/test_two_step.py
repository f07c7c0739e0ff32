"""Two-step model and dnl bench tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chutile.model.two_step import CODES, References, carry14_sigma_lsb, carry_step, convert, figures, level_figures
from chutile.model.two_step import linearity
from chutile.model.two_step import pass2_charges, pass2_step, sampled_noise, top_plates, transitions
from chutile.model.weights import GROUPS, Side, Weights, kit_header, read_mim_model, read_weights

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "dnl_model.py"

# Unit of 3 um by 3 um at tt in F, and its relative mismatch sigma from the kit's 0.47 % um
UNIT = 2e-15 * 3.15 ** 2
UNIT_SIGMA = 4.7e-3 / 3.15

REFERENCES = References()
VF = 1.4
STEP = VF / 128

# Codes of the design review's hand checks, by input VINP - VINN in V
HAND_CODES = {0.5: 11117, -1.0: 2340, 0.699: 12282}

# Boltzmann constant in J/K
BOLTZMANN = 1.380649e-23


def ideal():
    return Weights.ideal(UNIT)


def side(msb=64.0, dummy=1.0, unit=UNIT):
    """One side with binary groups below an MSB group of msb units and a dummy of dummy units."""
    return Side(tuple(unit * 2 ** k for k in range(GROUPS - 1)) + (msb * unit,), dummy * unit)


# Convert the design review's hand inputs
@pytest.mark.parametrize("vin", HAND_CODES)
def test_hand_codes(vin):
    code = convert(ideal(), vin)
    print(f"{vin:+.3f} V gives code {code}, {HAND_CODES[vin]} by hand")
    assert code == HAND_CODES[vin]


def test_codes_follow_ideal_relation():
    print("ideal codes are floor((VIN / VF + 1) 8192) away from the levels")
    inputs = np.linspace(-VF, VF, 4001)[1:-1]
    exact = (inputs / VF + 1) * CODES / 2
    clear = np.abs(exact - np.round(exact)) > 1e-6
    assert np.array_equal(convert(ideal(), inputs)[clear], np.floor(exact[clear]).astype(int))


def test_msb_test_top_plates():
    print("the MSB test puts each top plate at VCM - (VIN_side - VCM), inside 0.2 V to 1.6 V at full scale")
    for vin in (-VF, 0.3, VF):
        positive, negative = top_plates(ideal(), vin, 0b1000000)
        assert positive == pytest.approx(0.9 - vin / 2, abs=1e-12)
        assert negative == pytest.approx(0.9 + vin / 2, abs=1e-12)
        assert 0.2 - 1e-12 <= min(positive, negative) and max(positive, negative) <= 1.6 + 1e-12


# Solve both top plates with cross capacitances and coupling, by hand
# Cross capacitances in fF of one top plate to the other side's groups (slots 0 to 6) and dummy (slot 7), two sets
CROSS_A = {0: 0.4, 4: 1.1, 7: 0.7}
CROSS_B = {1: 0.2, 6: 1.9, 7: 0.3}

# Ground capacitance of each top plate and coupling between them in fF
GROUND_FF = 4.0
COUPLING_FF = 12.0


@pytest.mark.parametrize("order", ["a-positive", "a-negative"])
def test_top_plates_cross_and_coupling(order):
    cross_p, cross_n = (CROSS_A, CROSS_B) if order == "a-positive" else (CROSS_B, CROSS_A)
    unit_fF = UNIT * 1e15
    own = [unit_fF * 2 ** k for k in range(GROUPS)] + [unit_fF]

    # Move each bottom plate at VIN = +0.3 V and B = 1010000 in the first pass, groups 0 to 6 and the dummy.
    # The positive plates sample 1.05 V and go to 1.6 V where B is set, else 0.2 V, the dummy to 0.2 V.
    # The negative plates sample 0.75 V and go to 0.2 V where B is set, else 1.6 V, the dummy to 1.6 V.
    move_p = [-0.85, -0.85, -0.85, -0.85, 0.55, -0.85, 0.55, -0.85]
    move_n = [0.85, 0.85, 0.85, 0.85, -0.55, 0.85, -0.55, 0.85]

    # Sum the charge in fC pushed onto each top plate, by its own and by the other side's plates
    charge_p = sum(c * v for c, v in zip(own, move_p)) + sum(c * move_n[slot] for slot, c in cross_p.items())
    charge_n = sum(c * v for c, v in zip(own, move_n)) + sum(c * move_p[slot] for slot, c in cross_n.items())
    total_p = sum(own) + GROUND_FF + sum(cross_p.values())
    total_n = sum(own) + GROUND_FF + sum(cross_n.values())

    # Solve (total_p + Cc) dp - Cc dn = charge_p and (total_n + Cc) dn - Cc dp = charge_n by Cramer's rule
    determinant = (total_p + COUPLING_FF) * (total_n + COUPLING_FF) - COUPLING_FF * COUPLING_FF
    move_top_p = (charge_p * (total_n + COUPLING_FF) + COUPLING_FF * charge_n) / determinant
    move_top_n = ((total_p + COUPLING_FF) * charge_n + COUPLING_FF * charge_p) / determinant

    # Give the model the same capacitances in F
    def side_with(cross):
        return Side(tuple(c * 1e-15 for c in own[:GROUPS]), own[GROUPS] * 1e-15, GROUND_FF * 1e-15,
                    tuple(cross.get(slot, 0.0) * 1e-15 for slot in range(GROUPS + 1)))

    weights = Weights(side_with(cross_p), side_with(cross_n), COUPLING_FF * 1e-15)
    positive, negative = top_plates(weights, 0.3, 0b1010000)
    print(f"{order}: top plates {positive * 1e3:.6f} mV and {negative * 1e3:.6f} mV, "
          f"{(0.9 + move_top_p) * 1e3:.6f} mV and {(0.9 + move_top_n) * 1e3:.6f} mV by hand")
    assert positive == pytest.approx(0.9 + move_top_p, abs=1e-9)
    assert negative == pytest.approx(0.9 + move_top_n, abs=1e-9)


# Hold the charge balance when PASS2 rises
def test_charge_balance_ideal():
    added, removed = pass2_charges(ideal())
    print(f"ideal: {added * 1e15:.6f} fC added by 127 units, {removed * 1e15:.6f} fC removed by the dummy")

    # Compare in fC, since the absolute 1e-12 that pytest.approx keeps holds any two charges in C equal
    assert added * 1e15 == pytest.approx(127 * UNIT * STEP * 1e15, rel=1e-12)
    assert added * 1e15 == pytest.approx(removed * 1e15, rel=1e-12)
    assert pass2_step(ideal()) == pytest.approx((0.0, 0.0), abs=1e-15)


@pytest.mark.parametrize("excess", [0.01, -0.01, 31e-18 / UNIT, -31e-18 / UNIT],
                         ids=["heavier-dummy", "lighter-dummy", "heavier-31aF", "lighter-31aF"])
def test_charge_balance_unequal(excess):
    weights = Weights(side(), side(dummy=1 + excess))
    added, removed = pass2_charges(weights)
    total = (127 + 1 + excess) * UNIT
    predicted = 127 * STEP * (UNIT - (1 + excess) * UNIT) / total
    positive, negative = pass2_step(weights)
    print(f"dummy {excess * UNIT * 1e18:+.1f} aF: negative top plate moves {negative * 1e6:+.3f} uV, "
          f"{predicted * 1e6:+.3f} uV by hand")
    assert (added - removed) * 1e15 == pytest.approx(-127 * STEP * excess * UNIT * 1e15, rel=1e-9)
    assert negative == pytest.approx(predicted, rel=1e-9)
    assert positive == pytest.approx(0.0, abs=1e-15)
    assert math.copysign(1, negative) == -math.copysign(1, excess)


def test_charge_balance_per_unit():
    print("a unit's difference between dummy and mean unit moves the negative top plate by 10.85 mV")
    excess = 1e-3
    _, negative = pass2_step(Weights(side(), side(dummy=1 + excess)))
    assert -negative == pytest.approx(127 * STEP * excess / (128 + excess), rel=1e-9)
    assert -negative / excess * 1e3 == pytest.approx(10.9, abs=0.05)


# Find missing codes with the MSB group at 63 units
def test_msb_63_units():
    weights = Weights(side(msb=63), side(msb=63))
    levels = transitions(weights)
    dnl10, _ = linearity(levels[15::16])
    missing = [int(index) + 1 for index in np.flatnonzero(dnl10 < -1 + 1e-9)]
    found = level_figures(levels)
    print(f"missing 10-bit codes {missing}, DNL at 10 bits {found['dnl10_lsb']:.4f} LSB")
    assert missing == list(range(504, 512))
    assert found["dnl10_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_ideal_figures():
    found = figures(ideal())
    print(f"ideal weights: {found}")
    assert all(value < 1e-9 for value in found.values())


# Find the largest DNL whichever way the MSB group errs
@pytest.mark.parametrize("error", [0.05, -0.05], ids=["heavy-msb", "light-msb"])
def test_msb_error_both_ways(error):
    weights = Weights(side(msb=64 + error), side(msb=64 + error))
    levels = transitions(weights)
    dnl10, _ = linearity(levels[15::16])
    found = level_figures(levels)
    hand = abs(error) * 128 / 16
    print(f"MSB {error:+} units: DNL of code 511 {dnl10[510]:+.4f} LSB, largest {found['dnl10_lsb']:.4f} LSB, "
          f"{hand:.2f} by hand")
    assert found["dnl10_lsb"] == pytest.approx(hand, rel=0.01)
    assert abs(dnl10[510]) == pytest.approx(found["dnl10_lsb"], rel=1e-9)
    assert math.copysign(1, dnl10[510]) == math.copysign(1, error)


@pytest.mark.parametrize("order", ["positive", "negative"])
def test_one_side_error_both_orders(order):
    erring, right = side(msb=64.05), side()
    weights = Weights(erring, right) if order == "positive" else Weights(right, erring)
    found = figures(weights)
    print(f"MSB 0.05 units heavy on the {order} side only: {found['dnl10_lsb']:.4f} LSB, 0.2 by hand")
    assert found["dnl10_lsb"] == pytest.approx(0.2, rel=0.01)


def test_linearity_by_hand():
    print("levels 0, 1, 3, 4 give an LSB of 4/3")
    dnl, inl = linearity([0.0, 1.0, 3.0, 4.0])
    assert dnl == pytest.approx([-0.25, 0.5, -0.25])
    assert inl == pytest.approx([0.0, -0.25, 0.25, 0.0])
    assert np.max(np.abs(linearity([0.0, 2.0, 3.0, 4.0])[0])) == np.max(np.abs(linearity([0.0, 1.0, 2.0, 4.0])[0]))


@pytest.mark.parametrize("levels, message", [([0.0, 1.0], "too few"), ([0.0, 1.0, 0.0], "does not lie above")],
                         ids=["too-few", "falling"])
def test_linearity_refused(levels, message):
    with pytest.raises(ValueError, match=message):
        linearity(levels)


def test_level_figures_refuse_short_list():
    with pytest.raises(ValueError, match="expected 16383"):
        level_figures(np.arange(1023.0))


def test_transitions_refuse_unreached_code():
    with pytest.raises(ValueError, match="beyond an input of 2 VF"):
        transitions(ideal(), codes=[CODES])


def test_references_refused():
    with pytest.raises(ValueError, match="must lie above"):
        References(0.2, 1.6)


# Read kT/C from a netlist
def test_sampled_noise_from_netlist():
    weights = read_weights((CASES / "cdac_ideal.spice").read_text(), read_mim_model(kit_header("tt")))
    capacitance = 2.54016e-12
    hand = math.sqrt(2 * BOLTZMANN * 300.15 / capacitance)
    value = sampled_noise(weights, 27)
    print(f"kT/C {value * 1e6:.2f} uV from the netlist's {weights.positive.total * 1e12:.5f} pF, "
          f"{hand * 1e6:.2f} uV by hand")
    assert value == pytest.approx(hand, rel=1e-9)
    assert value * 1e6 == pytest.approx(57, abs=0.5)


def test_sampled_noise_unequal_both_orders():
    small, large = Weights.ideal(UNIT / 2).positive, Weights.ideal(UNIT).positive
    hand = math.sqrt(BOLTZMANN * 300.15 * (1 / small.total + 1 / large.total))
    print(f"unequal sides: {hand * 1e6:.2f} uV by hand")
    assert sampled_noise(Weights(small, large), 27) == pytest.approx(hand, rel=1e-9)
    assert sampled_noise(Weights(large, small), 27) == pytest.approx(hand, rel=1e-9)


def test_sampled_noise_refuses_temperature():
    with pytest.raises(ValueError, match="absolute zero"):
        sampled_noise(ideal(), -274)


# Sigma of the MSB carry from the kit's matching
def test_carry14_sigma_by_hand():
    weights = Weights.ideal(UNIT, sigma=UNIT_SIGMA * UNIT)
    positive = 64 * (127 / 128) ** 2 + 63 * (129 / 128) ** 2
    negative = 64 + 63 + (127 / 128) ** 2
    hand = 64 * math.sqrt(positive + negative) * UNIT_SIGMA
    value = carry14_sigma_lsb(weights)
    print(f"carry sigma {value:.4f} LSB, {hand:.4f} LSB by hand")
    assert value == pytest.approx(hand, rel=1e-4)


def test_carry14_sigma_against_samples():
    weights = Weights.ideal(UNIT, sigma=UNIT_SIGMA * UNIT)
    generator = np.random.default_rng(1)
    edges = np.concatenate([[0], np.cumsum([2 ** k for k in range(GROUPS)])])
    steps = []
    for _ in range(1000):
        sides = []
        for _ in range(2):
            units = UNIT * (1 + UNIT_SIGMA * generator.standard_normal(128))
            sides.append(Side(tuple(units[edges[k]:edges[k + 1]].sum() for k in range(GROUPS)), units[127]))
        steps.append(carry_step(Weights(*sides)) / REFERENCES.lsb)
    sampled = np.std(steps, ddof=1)
    value = carry14_sigma_lsb(weights)
    print(f"carry sigma {value:.3f} LSB, {sampled:.3f} LSB over 1000 fixed-seed samples")
    assert sampled == pytest.approx(value, rel=0.08)


def test_carry14_sigma_without_spread():
    assert carry14_sigma_lsb(ideal()) == 0


# Run the dnl bench by hand and as signoff runs it
def _bench(arguments, environment=None):
    print(f"running {BENCH.name} {' '.join(arguments)}")
    run = subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True, timeout=120,
                         cwd=ROOT, env=environment)
    print(run.stdout[-400:], run.stderr)
    return run


def _figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())
            if value}


def test_bench_by_hand():
    run = _bench(["--netlist", str(CASES / "cdac_wired.spice"), "--corner", "tt"])
    assert run.returncode == 0
    printed = _figures(run.stdout)
    weights = read_weights((CASES / "cdac_wired.spice").read_text(), read_mim_model(kit_header("tt")))
    for name, value in figures(weights).items():
        assert printed[name] == pytest.approx(value, rel=1e-5)
    assert printed["positive_group6_fF"] == pytest.approx(64 * UNIT * 1e15 + 1.3, rel=1e-5)
    assert printed["negative_dummy_fF"] == pytest.approx(UNIT * 1e15 + 0.03, rel=1e-5)
    assert {"carry14_sigma_lsb", "positive_parasitic_fF", "negative_parasitic_fF", "coupling_fF"} <= set(printed)


def test_bench_as_signoff_runs_it(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit_header("ss", "high") + ".temp 125\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "cdac_wired.spice"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_CORNER="ss_hot", SIGNOFF_VREF_TOP="1.6", SIGNOFF_VREF_BOT="0.2", SIGNOFF_VCM="0.9",
                       SIGNOFF_TEMP="125")
    run = _bench([], environment)
    assert run.returncode == 0
    assert _figures(run.stdout)["positive_group0_fF"] == pytest.approx(2.23 * 3.245 ** 2, rel=1e-5)


@pytest.mark.parametrize("arguments, message", [
    (["--netlist", str(CASES / "cdac_small.spice"), "--corner", "nokit"], "corner 'nokit' is not in"),
    (["--netlist", str(CASES / "nokit.spice"), "--corner", "tt"], "No such file"),
    (["--netlist", str(CASES / "cdac_small.spice"), "--corner", "tt", "--cell", "other"], "no .subckt other"),
    (["--netlist", str(CASES / "cdac_small.spice")], "give --corner, or run under signoff"),
], ids=["corner", "netlist", "cell", "no-corner"])
def test_bench_fails(arguments, message):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = _bench(arguments, environment)
    assert run.returncode != 0
    assert message in run.stderr
    assert "dnl10_lsb" not in run.stdout
