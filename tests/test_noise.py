"""Comparator noise budget tests."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from chutile.checks.figures import agrees
from chutile.model.noise import (Device, contributions, device_groups, flatten, flicker, group, magnitude,
                                 noise_bandwidth, read_raw, sampled_array_noise, trnoise_amplitude)

ROOT = Path(__file__).resolve().parent.parent

# A flat netlist as Magic extracts it: one device of each kind, nets of inner parts named by path
FLAT = """* comparator, extracted
.subckt comparator INP INN VCM IBIAS RESET STROBE OUTP OUTN VDD VSS
X0 VSS IBIAS xstage3_xcore_tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 o1n INP xstage1_xcore_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 VDD pb o2n VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X3 g3p RESETB VCM VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18
X4 VCM RESET g2n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 g4p RESETB VCM VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18
X6 xlatch_dn g4n xlatch_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X8 o3p o3p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
X9 OUTN xlatch_xn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 o2p o2p
+ VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
X11 o1p g2p sky130_fd_pr__cap_mim_m3_1 w=10 l=9.6
X12 RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 o1p VSS 1f
.ends
"""
FLAT_GROUPS = {"x0": "stage3", "x1": "stage1", "x2": "stage2", "x3": "switch2", "x4": "switch1", "x5": "switch3",
               "x6": "latch", "x7": "bias", "x8": "stage3", "x9": "latch", "x10": "stage2", "x12": "bias",
               "x13": "bias"}

# A hierarchical netlist as the library writes it: a stage core with its reset switch on the next input
HIERARCHICAL = """* comparator, schematic
.subckt core INP OUTP NEXTP RESETB VCM VDD VSS
XPAIR OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8
XRESET_P_1 NEXTP RESETB VCM VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=4
XLOAD OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=2
.ends
.subckt stage INP OUTP NEXTP RESETB VCM VDD VSS
XCORE INP OUTP NEXTP RESETB VCM VDD VSS core
XCCP NEXTP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=9.6
.ends
.subckt comparator INP INN VCM IBIAS RESET STROBE OUTP OUTN VDD VSS
XSTAGE1 INP O1P G2P RESETB VCM VDD VSS stage
XSTAGE2 G2P O2P G3P RESETB VCM VDD VSS stage
XBIAS PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
XINVERT RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends
"""
HIERARCHICAL_GROUPS = {"xstage1.xcore.xpair": "stage1", "xstage1.xcore.xreset_p_1": "switch1",
                       "xstage1.xcore.xload": "stage1", "xstage2.xcore.xpair": "stage2",
                       "xstage2.xcore.xreset_p_1": "switch2", "xstage2.xcore.xload": "stage2", "xbias": "bias",
                       "xinvert": "bias"}

# Raw files as ngspice writes them in ASCII
RAW_REAL = """Title: * noise
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(inoise_total)\tvoltage
\t1\tv(onoise_total)\tvoltage
\t2\tv(onoise_total.m.xdut.x1.msky130_fd_pr__nfet_01v8)\tvoltage
Values:
 0\t1.0e-04
\t5.0e-03
\t5.0e-03
"""
RAW_COMPLEX = """Title: * ac
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(out)\tnotype
Values:
 0\t1.0e+03,0.0e+00
\t3.0e+00,4.0e+00

 1\t1.0e+04,0.0e+00
\t6.0e+00,8.0e+00
"""


# Read raw files
def test_reads_real_raw():
    print("reading an integrated-noise plot")
    vectors = read_raw(RAW_REAL)
    assert vectors["v(onoise_total)"] == [5e-3]
    assert len(vectors) == 3


def test_reads_complex_raw():
    print("reading an AC plot")
    vectors = read_raw(RAW_COMPLEX)
    assert vectors["frequency"] == [1e3, 1e4]
    assert vectors["v(out)"] == [3 + 4j, 6 + 8j]


@pytest.mark.parametrize("text, message", [
    ("", "no 'Variables:'"),
    (RAW_REAL.replace("No. Variables: 3", "No. Variables: x"), "how many variables"),
    (RAW_REAL.replace("No. Points: 1", "No. Points: 2"), "holds 3 values"),
    (RAW_REAL.replace("\t5.0e-03\n\t5.0e-03", "\t5.0e-03\n\tfive"), "garbled value"),
    (RAW_REAL.replace("Values:", "Points:"), "no 'Values:'"),
    (RAW_REAL.replace("\t1\tv(onoise_total)\tvoltage", "v(onoise_total)"), "garbled variable"),
    (RAW_REAL.replace("No. Points: 1", "No. Points: 0").partition("Values:")[0] + "Values:\n", "holds no data"),
], ids=["empty", "count", "points", "value", "values", "variable", "no-points"])
def test_refuses_bad_raw(text, message):
    print(f"refusing a raw file: {message}")
    with pytest.raises(ValueError, match=message):
        read_raw(text)


# Group devices
def test_groups_flat_netlist():
    print("grouping the devices of a flat extracted netlist")
    assert device_groups(FLAT) == FLAT_GROUPS


def test_groups_hierarchical_netlist():
    print("grouping the devices of a hierarchical netlist by path and by the nets they reach")
    assert device_groups(HIERARCHICAL) == HIERARCHICAL_GROUPS
    devices = {device.path: device for device in flatten(HIERARCHICAL)}
    assert devices["xstage2.xcore.xreset_p_1"].nets == ("g3p", "resetb", "vcm", "vdd")
    assert devices["xstage1.xcore.xpair"].nets == ("o1p", "inp", "xstage1.xcore.tail", "vss")


@pytest.mark.parametrize("netlist, message", [
    (FLAT.replace(".subckt comparator", ".subckt other"), "no subcircuit comparator"),
    (FLAT.replace("X7 pb pb VDD VDD sky130_fd_pr__pfet_01v8", "X7 pb pb VDD VDD mystery"), "neither"),
    (HIERARCHICAL.replace("XCORE INP OUTP NEXTP RESETB", "XCORE INP OUTP RESETB"), "ports of core"),
    ("* nothing\n.subckt comparator A\nC0 A 0 1f\n.ends\n", "no transistor"),
], ids=["no-top", "unknown-model", "port-count", "no-transistor"])
def test_refuses_bad_netlist(netlist, message):
    print(f"refusing a netlist: {message}")
    with pytest.raises(ValueError, match=message):
        device_groups(netlist)


@pytest.mark.parametrize("gate", ["reset", "resetb"])
def test_refuses_switch_that_holds_nothing(gate):
    print(f"a reset switch on {gate} that holds no stage input is an error")
    with pytest.raises(ValueError, match="holds none"):
        group(Device("x3", "sky130_fd_pr__pfet_01v8", ("o1p", gate, "vcm", "vdd")))


# Put the inverter of RESET, which has no VCM on its channel, with the bias
def test_groups_inverter_with_bias():
    print("the inverter that makes RESETB is a bias device, not a switch")
    assert group(Device("x12", "sky130_fd_pr__nfet_01v8", ("resetb", "reset", "vss", "vss"))) == "bias"
    assert group(Device("x3", "sky130_fd_pr__pfet_01v8", ("g3p", "resetb", "vcm", "vdd"))) == "switch2"


def test_groups_built_schematic():
    print("grouping the devices of the built comparator's schematic")
    netlist = ROOT / "build" / "spice" / "comparator.spice"
    assert netlist.exists(), f"{netlist} is missing: run make first"
    groups = device_groups(netlist.read_text())
    counts = {name: list(groups.values()).count(name) for name in set(groups.values())}
    print(counts)
    assert set(counts) == {"stage1", "stage2", "stage3", "switch1", "switch2", "switch3", "latch", "bias"}
    # Count an nfet and a pfet on each side of each stage's input
    assert counts["switch1"] == counts["switch2"] == counts["switch3"] == 4


# Add device terms
def noise_vectors(total, terms):
    vectors = {"v(onoise_total)": [total], "v(inoise_total)": [1.0]}
    for path, value in terms.items():
        vectors[f"v(onoise_total.m.xdut.{path}.msky130_fd_pr__nfet_01v8)"] = [value]
        vectors[f"v(onoise_total.m.xdut.{path}.msky130_fd_pr__nfet_01v8.id)"] = [value]
    return vectors


def test_adds_terms_in_power():
    print("terms of 3 and 4 in one group make 5")
    groups = {"x1": "stage1", "x2": "stage1", "x3": "switch1"}
    total, shares = contributions(noise_vectors(math.sqrt(34), {"x1": 3, "x2": 4, "x3": 3}), groups)
    assert total == pytest.approx(math.sqrt(34))
    assert shares["stage1"] == pytest.approx(5)
    assert shares["switch1"] == pytest.approx(3)
    assert shares["latch"] == 0


@pytest.mark.parametrize("total, terms, message", [
    (5.0, {"x1": 3, "x2": 4, "x9": 1}, "not a transistor"),
    (3.0, {"x1": 3}, "no term of 1"),
    (5.06, {"x1": 3, "x2": 4}, "add up"),
    (4.94, {"x1": 3, "x2": 4}, "add up"),
], ids=["unknown-device", "missing-device", "sum-low", "sum-high"])
def test_refuses_terms_that_do_not_add_up(total, terms, message):
    print(f"refusing device terms: {message}")
    with pytest.raises(ValueError, match=message):
        contributions(noise_vectors(total, terms), {"x1": "stage1", "x2": "stage2"})


def test_sum_just_inside():
    print("terms 0.9 % off the total still add up")
    contributions(noise_vectors(5.045, {"x1": 3, "x2": 4}), {"x1": "stage1", "x2": "stage2"})


def test_refuses_plot_without_total():
    with pytest.raises(ValueError, match="no onoise_total"):
        contributions({}, {"x1": "stage1"})


def test_adds_flicker_terms():
    print("flicker terms of 3 and 4 make 5, the other terms left out")
    vectors = noise_vectors(5.0, {"x1": 3, "x2": 4})
    vectors["v(onoise_total.m.xdut.x1.msky130_fd_pr__nfet_01v8.1overf)"] = [3.0]
    vectors["v(onoise_total.m.xdut.x2.msky130_fd_pr__pfet_01v8.1overf)"] = [4.0]
    assert flicker(vectors) == pytest.approx(5.0)


def test_refuses_plot_without_flicker():
    with pytest.raises(ValueError, match="no flicker"):
        flicker(noise_vectors(5.0, {"x1": 3, "x2": 4}))


# Read gains and bandwidths
def pole(corner, points=40):
    """AC plot of a single pole at corner Hz with a gain of 10, from 1 kHz to 1 THz."""
    frequencies = [10 ** (3 + index / points) for index in range(9 * points + 1)]
    return {"frequency": frequencies, "v(out)": [10 / (1 + 1j * frequency / corner) for frequency in frequencies]}


def test_reads_magnitude():
    print("gain at the point nearest 1 kHz")
    assert magnitude(read_raw(RAW_COMPLEX), "v(out)", 1.05e3) == pytest.approx(5)


@pytest.mark.parametrize("name, frequency, message", [("v(other)", 1e3, "no v"), ("v(out)", 1e6, "no point near")])
def test_refuses_magnitude(name, frequency, message):
    with pytest.raises(ValueError, match=message):
        magnitude(read_raw(RAW_COMPLEX), name, frequency)


def test_single_pole_bandwidth_by_hand():
    print("a single pole at 10 MHz has a noise bandwidth of pi / 2 x 10 MHz")
    bandwidth = noise_bandwidth(pole(1e7), "v(out)", 1e4, 3e4, 1e-10)
    print(f"{bandwidth / 1e6:.3f} MHz")
    assert bandwidth == pytest.approx(math.pi / 2 * 1e7, rel=0.01)


def test_bandwidth_weighs_interpolated_noise():
    print("samples every 10 ns, interpolated, cut a 10 MHz pole's bandwidth")
    plain = noise_bandwidth(pole(1e7), "v(out)", 1e4, 3e4, 1e-10)
    weighed = noise_bandwidth(pole(1e7), "v(out)", 1e4, 3e4, 1e-8)
    assert weighed < 0.8 * plain


@pytest.mark.parametrize("low, sample_time", [(500.0, 1e-9), (3e4, 1e-12)], ids=["low", "high"])
def test_refuses_bandwidth_beyond_plot(low, sample_time):
    with pytest.raises(ValueError, match="spans"):
        noise_bandwidth(pole(1e7), "v(out)", 1e4, low, sample_time)


def test_trnoise_amplitude_by_hand():
    print("100 uV over 10 MHz with samples every 2 ns needs 500 uV samples")
    assert trnoise_amplitude(100e-6, 1e7, 2e-9) == pytest.approx(500e-6)


@pytest.mark.parametrize("arguments", [(-1e-6, 1e7, 2e-9), (1e-6, 0, 2e-9), (1e-6, 1e7, 0)])
def test_trnoise_amplitude_refuses(arguments):
    with pytest.raises(ValueError):
        trnoise_amplitude(*arguments)


@pytest.mark.parametrize("temp, capacitance", [(-273.15, 2.54e-12), (27, 0.0)], ids=["absolute-zero", "no-capacitance"])
def test_array_noise_refuses(temp, capacitance):
    with pytest.raises(ValueError):
        sampled_array_noise(temp, capacitance)


def test_array_noise_by_hand():
    print("sqrt(2 kT / 2.54 pF) is 57 uV at 27 C and 66 uV at 125 C")
    assert sampled_array_noise(27) == pytest.approx(57.1e-6, rel=0.002)
    assert sampled_array_noise(125) == pytest.approx(65.8e-6, rel=0.002)


# Compare the S-curve with the .noise budget
SCURVE_DECISIONS = 60
SCURVE_JOBS = 4
SCURVE_TOLERANCE = 0.25

# One figure line of the bench's own output
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def bench_figures(log, names):
    """Figures that the noise bench printed, one line each; signoff's summary line shortens long lists."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return found


def test_reads_bench_figures():
    print("reading the bench's figure lines")
    assert bench_figures("running\nvn_uV = 101.5\nother = 2\n", ["vn_uV"]) == {"vn_uV": 101.5}


@pytest.mark.parametrize("log, message", [
    ("other = 1\n", "printed no vn_uV"),
    ("vn_uV = 1\nvn_uV = 2\n", "twice"),
    ("vn_uV = many\n", "not a number"),
], ids=["missing", "twice", "garbled"])
def test_refuses_bad_bench_figures(log, message):
    with pytest.raises(ValueError, match=message):
        bench_figures(log, ["vn_uV"])


def test_scurve_matches_noise_budget(tmp_path):
    print(f"running the noise bench at tt with {SCURVE_DECISIONS} decisions a level in {SCURVE_JOBS} chunks")
    environment = dict(os.environ, NOISE_DECISIONS=str(SCURVE_DECISIONS), NOISE_JOBS=str(SCURVE_JOBS))
    run = subprocess.run(["signoff", "sim", "signoff/sar_frontend.toml", "noise", "--corner", "tt", "--out",
                          str(tmp_path)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    log = (tmp_path / "spec" / "noise" / "tt" / "command.log").read_text()
    figures = bench_figures(log, ["vn_uV", "vn_error_uV", "predicted_uV"])
    measured, predicted, error = figures["vn_uV"], figures["predicted_uV"], figures["vn_error_uV"]
    print(f"S-curve {measured:.1f} +- {error:.1f} uV against {predicted:.1f} uV integrated from .noise")
    assert error < 0.1 * measured
    assert agrees(measured, predicted, SCURVE_TOLERANCE)
    assert not agrees(2 * measured, predicted, SCURVE_TOLERANCE)
    assert not agrees(measured / 2, predicted, SCURVE_TOLERANCE)
