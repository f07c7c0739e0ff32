"""Capacitor weight reader tests."""

import math
from pathlib import Path

import pytest

from chutile.model.weights import GROUPS, KIT_LIBRARY, MimModel, Side, Weights, kit_header, read_mim_model
from chutile.model.weights import read_weights

CASES = Path(__file__).parent / "cases"

# The kit's MIM figures as documented: 2 fF/um2 over the capm grown by 0.15 um on each side, and a relative sigma of
# 0.47 % um over the square root of the grown area
DOCUMENTED = MimModel(2e-15, 0.15, 4.7e-3)

# Each corner's area constant in fF/um2 and growth in um as the kit's parameter files give them, nominal plus the
# corner's shift, and the capacitance in fF of a 3 um by 3 um unit by hand
CORNERS = {
    "tt": ("tt", "typ", 2.0, 0.15, 2.0 * 3.15 ** 2),
    "ss_hot": ("ss", "high", 2.23, 0.245, 2.23 * 3.245 ** 2),
    "ff_cold": ("ff", "low", 1.78, 0.055, 1.78 * 3.055 ** 2),
}

# Nets of the small netlist's wiring in fF, as (side, place, value)
SMALL_WIRING = [("positive", "group6", 2.0), ("negative", "dummy", 0.03), ("positive", "ground", 5.0),
                ("negative", "ground", 4.0), ("positive", "cross0", 0.5), ("negative", "cross7", 0.25)]
SMALL_COUPLING = 1.0


def small():
    return (CASES / "cdac_small.spice").read_text()


def unit(width, length):
    """Capacitance in fF of a capm of width by length um by the documented figures."""
    return 2.0 * (width + 0.15) * (length + 0.15)


# Read the kit's MIM model at each corner
@pytest.mark.parametrize("corner", CORNERS)
def test_kit_mim_model(corner):
    process, cap, area_fF, growth, unit_fF = CORNERS[corner]
    mim = read_mim_model(kit_header(process, cap))
    print(f"{corner}: {mim.area * 1e15:g} fF/um2, grown by {mim.growth:g} um, matching {mim.matching:g} um, "
          f"unit {mim.capacitance(3, 3) * 1e15:.4f} fF against {unit_fF:.4f} fF by hand")

    # Compare in fF, since the absolute 1e-12 that pytest.approx keeps holds any two capacitances in F equal
    assert mim.area * 1e15 == pytest.approx(area_fF, rel=1e-12)
    assert mim.growth == pytest.approx(growth, rel=1e-12)
    assert mim.matching == pytest.approx(DOCUMENTED.matching, rel=1e-12)
    assert mim.capacitance(3, 3) * 1e15 == pytest.approx(unit_fF, rel=1e-12)


def test_mim_sigma_by_hand():
    sigma = DOCUMENTED.sigma(3, 3) / DOCUMENTED.capacitance(3, 3)
    print(f"a 3 um unit varies by {sigma * 100:.4f} %")
    assert sigma == pytest.approx(4.7e-3 / 3.15, rel=1e-12)


# Sum the small netlist into its weights
def test_reads_small_netlist():
    print("reading the small netlist with known sums")
    weights = read_weights(small(), DOCUMENTED)
    groups_p = [unit(3, group + 1) for group in range(GROUPS)]
    groups_p[1] *= 2
    groups_n = [unit(2, group + 1) for group in range(GROUPS)]
    expected = {
        "positive": {"groups": groups_p, "dummy": unit(3, 3), "ground": 0.0, "cross": [0.0] * 8},
        "negative": {"groups": groups_n, "dummy": unit(2, 2), "ground": 0.0, "cross": [0.0] * 8},
    }
    for side, place, value in SMALL_WIRING:
        entry = expected[side]
        if place.startswith("group"):
            entry["groups"][int(place[5:])] += value
        elif place.startswith("cross"):
            entry["cross"][int(place[5:])] += value
        else:
            entry[place] += value
    for name, entry in expected.items():
        side = getattr(weights, name)
        print(f"{name}: groups {[round(value * 1e15, 4) for value in side.groups]} fF")
        assert [value * 1e15 for value in side.groups] == pytest.approx(entry["groups"], rel=1e-12)
        assert side.dummy * 1e15 == pytest.approx(entry["dummy"], rel=1e-12)
        assert side.ground * 1e15 == pytest.approx(entry["ground"], rel=1e-12)
        assert [value * 1e15 for value in side.cross] == pytest.approx(entry["cross"], rel=1e-12, abs=1e-12)
    assert weights.coupling * 1e15 == pytest.approx(SMALL_COUPLING, rel=1e-12)


def test_small_netlist_sigmas():
    print("the mismatch of two devices in one group adds in power")
    weights = read_weights(small(), DOCUMENTED)
    one = DOCUMENTED.sigma(3, 2)
    print(f"group 1 of two 3 um by 2 um devices: {weights.positive.sigmas[1] * 1e18:.3f} aF, "
          f"{math.sqrt(2) * one * 1e18:.3f} aF as sqrt(2) times one device's")

    # Compare in fF, as in the kit test above
    assert weights.positive.sigmas[1] * 1e15 == pytest.approx(math.sqrt(2) * one * 1e15, rel=1e-12)
    assert weights.negative.sigmas[GROUPS] * 1e15 == pytest.approx(DOCUMENTED.sigma(2, 2) * 1e15, rel=1e-12)


def test_reads_ideal_netlist():
    print("reading 128 units a side and a ring of dummies on VSS")
    weights = read_weights((CASES / "cdac_ideal.spice").read_text(), DOCUMENTED)
    unit_fF = unit(3, 3)
    for side in (weights.positive, weights.negative):
        assert [value * 1e15 for value in side.groups] == pytest.approx([unit_fF * 2 ** k for k in range(GROUPS)])
        assert side.dummy * 1e15 == pytest.approx(unit_fF)
        assert side.parasitic == 0
        assert side.total * 1e12 == pytest.approx(2.54016, rel=1e-12)
    assert weights.coupling == 0


def test_magic_case_and_substrate():
    print("lower-case nets and an untied substrate tied to node 0 are placed")
    text = small().replace("topp untied_substrate", "TOPP Untied_Substrate")
    assert read_weights(text, DOCUMENTED).positive.ground * 1e15 == pytest.approx(5.0)


def _without(text, *names):
    """The text without the lines of the named elements."""
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names])


def _with(text, line):
    """The text with one more line before the .ends of cdac."""
    return text.replace(".ends cdac", f"{line}\n.ends cdac")


# Refuse garbled or incomplete netlists with a clear message
FAILURES = {
    "capacitor-short": (lambda: _with(small(), "Cw9 TOPP VSS"), "cannot read capacitor"),
    "capacitor-value": (lambda: _with(small(), "Cw9 TOPP VSS 1e-15x"), "cannot read capacitor"),
    "capacitor-negative": (lambda: _with(small(), "Cw9 TOPP VSS -1e-15"), "cannot read capacitor"),
    "inductor": (lambda: _with(small(), "L1 TOPP VSS 1n"), "cannot read 'L1"),
    "transistor": (lambda: _with(small(), "X99 TOPP BP[0] VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1"),
                   "cannot read 'X99"),
    "mim-multiplier": (lambda: _with(small(), "X99 TOPP BP[0] sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=2"),
                       "cannot read 'X99"),
    "mim-no-length": (lambda: _with(small(), "X99 TOPP BP[0] sky130_fd_pr__cap_mim_m3_1 w=3"), "cannot read 'X99"),
    "mim-metres": (lambda: _with(small(), "X99 TOPP BP[0] sky130_fd_pr__cap_mim_m3_1 l=3u w=3u"), "at least 1.0 um"),
    "mim-just-narrow": (lambda: _with(small(), "X99 TOPP BP[0] sky130_fd_pr__cap_mim_m3_1 l=3 w=0.995"),
                        "at least 1.0 um"),
    "wire-resistance": (lambda: _with(small(), "Rw0 TOPP TOPP__1 12.5"), "wire resistance"),
    "resistance-just-over-tie": (lambda: _with(small(), "Rw0 untied_substrate 0 1.01"), "wire resistance"),
    "resistance-just-under-leak": (lambda: _with(small(), "Rfloat9 untied_substrate 0 0.99e12"), "wire resistance"),
    "resistor-garbled": (lambda: _with(small(), "Rw0 TOPP VSS"), "cannot read resistor"),
    "ports-joined": (lambda: _with(small(), "Rtie0 BP[0] BP[1] 1m"), "joined"),
    "top-to-ground-joined": (lambda: _with(small(), "Rtie0 TOPN VSS 1m"), "joined"),
    "floating-net": (lambda: _with(small(), "Cw9 TOPP a_12_40# 1e-15"), "net a_12_40#: cannot place"),
    "floating-substrate": (lambda: _without(small(), "Rsubstrate"), "net untied_substrate: cannot place"),
    "missing-positive-group": (lambda: _without(small(), "X4"), "positive side: no MIM device in group 3$"),
    "missing-negative-group": (lambda: _without(small(), "X12"), "negative side: no MIM device in group 3$"),
    "missing-positive-dummy": (lambda: _without(small(), "X8"), "positive side: no MIM device in the dummy"),
    "missing-negative-dummy": (lambda: _without(small(), "X16"), "negative side: no MIM device in the dummy"),
    "wiring-only-group": (lambda: _without(small(), "X7"), "positive side: no MIM device in group 6"),
    "no-capacitor": (lambda: ".subckt cdac TOPP TOPN VSS\n.ends cdac\n", "no capacitor in .subckt cdac"),
    "no-cell": (lambda: small().replace("cdac", "other"), "no .subckt cdac"),
    "no-ends": (lambda: small().replace(".ends cdac", ""), "has no .ends"),
    "twice": (lambda: small() + small().split(".ends latch")[1], "a second .subckt cdac"),
    "outside": (lambda: "V1 TOPP 0 1\n" + small(), "line 1: cannot read 'V1 TOPP 0 1' outside a subcircuit"),
    "continuation-first": (lambda: "+ TOPP\n" + small(), "continuation line"),
    "empty": (lambda: "", "no .subckt cdac"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_refuses(case):
    make, message = FAILURES[case]
    print(f"refusing {case}")
    with pytest.raises(ValueError, match=message):
        read_weights(make(), DOCUMENTED)


# Accept the values just inside each limit
@pytest.mark.parametrize("line", ["X99 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                                  "Rtie9 untied_substrate 0 1",
                                  "Rfloat9 untied_substrate 0 1e12"],
                         ids=["mim-smallest", "tie-largest", "leak-smallest"])
def test_accepts_limit(line):
    print(f"accepting '{line}'")
    assert read_weights(_with(small(), line), DOCUMENTED).positive.ground * 1e15 == pytest.approx(5.0)


# Read a value in meg, the suffix of three letters, as exactly 1e6
def test_reads_meg_suffix():
    print("a wiring capacitor of 1e-21meg F adds 1 fF to ground")
    text = _with(small(), "Cw9 TOPP VSS 1e-21meg")
    assert read_weights(text, DOCUMENTED).positive.ground * 1e15 == pytest.approx(6.0, rel=1e-9)


# Refuse kit headers that do not give one MIM model
def _header(folder, models=None, parameters=None, global_models=None, switches=".param MC_MM_SWITCH=0\n"
            ".param MC_PR_SWITCH=0\n.param corner_factor=1\n"):
    """A header over a model folder with the kit's MIM files, or made-up text in place of any of them."""
    kit = KIT_LIBRARY.parent / "continuous"
    for name, text in (("models_capacitors.spice", models), ("parameters_cap_nom.spice", parameters),
                       ("models_global.spice", global_models)):
        (folder / name).write_text(text if text is not None else (kit / name).read_text())
    includes = "".join(f".include {folder / name}\n" for name in ("parameters_cap_nom.spice",
                                                                  "models_global.spice", "models_capacitors.spice"))
    return switches + includes


def test_header_copy_reads(tmp_path):
    print("a header over copies of the kit's files reads as the kit")
    assert read_mim_model(_header(tmp_path)) == read_mim_model(kit_header("tt"))


@pytest.mark.parametrize("change, message", [
    ({"models": ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1\nc1 c0 c1 c = {1e-15}\n.ends\n"}, "not area times"),
    ({"parameters": ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n"}, "no value of sw_cap_mim_dw"),
    ({"parameters": ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n"}, "no value of sw_cap_mim_ca"),
    ({"global_models": ".param\n+ sw_mm_cvpp = 9.000e-03\n"}, "no value of sw_mm_cmim"),
    ({"switches": ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"}, "MC_MM_SWITCH=0"),
    ({"switches": ".param MC_MM_SWITCH=0\n.param corner_factor=1\n"}, "MC_PR_SWITCH=0"),
    ({"switches": ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"}, "no corner_factor"),
], ids=["model-form", "no-growth", "no-area", "no-matching", "mismatch-on", "no-process-switch", "no-factor"])
def test_header_refused(tmp_path, change, message):
    print(f"refusing a header with {message}")
    with pytest.raises(ValueError, match=f"^mim model: .*{message}"):
        read_mim_model(_header(tmp_path, **change))


def test_header_without_cap_parameters():
    header = kit_header("tt").replace("parameters_cap_nom", "parameters_res_nom")
    with pytest.raises(ValueError, match="includes 0 files named parameters_cap"):
        read_mim_model(header)


def test_header_with_missing_file(tmp_path):
    header = _header(tmp_path).replace(str(tmp_path), str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="^mim model: cannot read"):
        read_mim_model(header)


@pytest.mark.parametrize("process, cap, library, message", [
    ("nokit", "typ", KIT_LIBRARY, "no section nokit"),
    ("tt", "nominal", KIT_LIBRARY, "cap 'nominal'"),
    ("tt", "typ", Path("nokit/sky130.lib.spice"), "cannot read"),
], ids=["section", "cap", "library"])
def test_kit_header_refused(process, cap, library, message):
    with pytest.raises(ValueError, match=f"^kit header: .*{message}"):
        kit_header(process, cap, library)


# Refuse weights of the wrong shape
@pytest.mark.parametrize("make, message", [
    (lambda: Side((1.0,) * 6, 1.0), "groups: 6 values"),
    (lambda: Side((1.0,) * 7, 1.0, cross=(0.0,) * 7), "cross: 7 values"),
    (lambda: Side((1.0,) * 7, 0.0), "positive weight"),
    (lambda: Side((1.0,) * 6 + (0.0,), 1.0), "positive weight"),
    (lambda: Side((1.0,) * 7, 1.0, ground=-1.0), "must not be negative"),
    (lambda: Side((1.0,) * 7, 1.0, sigmas=(0.0,) * 7 + (-1.0,)), "must not be negative"),
], ids=["groups", "cross", "dummy-zero", "group-zero", "ground", "sigma"])
def test_side_refused(make, message):
    with pytest.raises(ValueError, match=message):
        make()


def test_ideal_weights():
    weights = Weights.ideal(2.0, sigma=0.5)
    assert weights.positive.groups == (2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
    assert weights.positive.sigmas[6] == pytest.approx(4.0) and weights.negative.sigmas[GROUPS] == 0.5
