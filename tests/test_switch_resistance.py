"""Switch resistance by a second simulation and by hand."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from chutile.blocks.switch_bank import Sizes
from chutile.model.weights import kit_header

# The settling bench's figures at tt for the 64-unit group, in kohm: the positive side's pfet to VREF_TOP and the
# negative side's nfet to VREF_BOT, from one run of `make settling` on the extracted bank
BENCH_KOHM = {"pfet": 2.13, "nfet": 1.43}

# Agreement wanted: close enough to catch a factor of 2 or the wrong device
TOLERANCE = 0.10

# Gate levels of the reference switches at tt: their drivers swing between VREF_BOT and VRT2
GATE_LOW, GATE_HIGH = 0.2, 1.6 + 1.4 / 128


def dc_resistance(kind, width_nm, level, tmp_path):
    """On-resistance in kohm of one switch at tt by a DC operating point with 10 mV across it."""
    model = f"sky130_fd_pr__{kind}_01v8"
    gate, body = ("low", "vdd") if kind == "pfet" else ("high", "0")
    deck = "\n".join(["* switch resistance", kit_header("tt", "typ"), ".temp 27", "VDD vdd 0 1.8",
                      f"VHIGH high 0 {GATE_HIGH}", f"VLOW low 0 {GATE_LOW}",
                      f"VL level 0 {level}", "VT plate level -0.01",
                      f"XM1 plate {gate} level {body} {model} w={width_nm / 1000} l=0.15 nf=1",
                      ".control", "op", "print 0.01/abs(i(VT))", ".endc", ".end", ""])
    (tmp_path / "switch.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if "0.01/abs" in line]
    if result.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"ngspice gave no resistance:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(lines[0].split("=")[-1]) / 1e3


@pytest.mark.parametrize("kind, level", [("pfet", 1.6), ("nfet", 0.2)])
def test_bench_resistance_by_dc(kind, level, tmp_path):
    sizes = Sizes()
    width = sizes.reference_p if kind == "pfet" else sizes.reference_n
    found = dc_resistance(kind, width, level, tmp_path)
    print(f"{kind} of {width} nm at {level} V: {found:.3f} kohm by DC, {BENCH_KOHM[kind]} kohm in the bench")
    assert abs(found - BENCH_KOHM[kind]) <= TOLERANCE * BENCH_KOHM[kind]


# A number of the kit's model text, bare or first inside braces
NUMBER = r"-?[\d.]+(?:[Ee][-+]?\d+)?"

# Agreement of the hand calculation: within this ratio either way, which a factor of 2 breaks
HAND_RATIO = 1.4


def kit_bin(text, width, length):
    """Parameters of the kit's nfet_01v8 bin that holds a device of width and length in m, as {name: value}.

    A value in braces is read as its leading number, the nominal value before the corner's switches.
    """
    start = text.find(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    if start < 0:
        raise ValueError("the model text holds no subcircuit sky130_fd_pr__nfet_01v8")
    body = text[start:text.index(".ends", start)]
    for model in re.split(r"\n\.model ", body)[1:]:
        found = {}
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|" + NUMBER + ")", model):
            number = re.match(r"\{?\s*(" + NUMBER + ")", value)
            if number:
                found[name.lower()] = float(number.group(1))
        if all(key in found for key in ("lmin", "lmax", "wmin", "wmax")) and \
                found["lmin"] <= length < found["lmax"] and found["wmin"] <= width < found["wmax"]:
            return found
    raise ValueError(f"no bin of sky130_fd_pr__nfet_01v8 holds {width} m by {length} m")


def hand_resistance(text, width, length, gate_source, source_bulk):
    """On-resistance in kohm of an nfet in deep triode by the square law, from the bin's parameters.

    Each parameter is binned in 1/Leff, 1/Weff and their product. The threshold takes the body effect of k1 and
    k2, the mobility the vertical field's degradation of ua, ub and uc, and the series resistance rdsw and the
    diffusion's sheet resistance over nrd and nrs as the kit's subcircuit sets them. Short-channel terms of the
    threshold and the inversion layer's depth are left out.
    """
    model = kit_bin(text, width, length)
    weff, leff = width - 2 * model["wint"], length - 2 * model["lint"]

    def value(name):
        return (model.get(name, 0.0) + model.get("l" + name, 0.0) / leff + model.get("w" + name, 0.0) / weff
                + model.get("p" + name, 0.0) / (leff * weff))

    # Threshold with the body effect
    surface = 0.4 + 0.025865 * math.log(model["ndep"] / 1.45e10)
    body = -source_bulk
    threshold = (value("vth0") + value("k1") * (math.sqrt(surface - body) - math.sqrt(surface))
                 - value("k2") * body)
    overdrive = gate_source - threshold

    # Mobility in the vertical field
    field = (overdrive + 2 * threshold) / (6 * model["toxe"])
    mobility = value("u0") / (1 + (value("ua") + value("uc") * body) * field + value("ub") * field ** 2)
    oxide = 3.9 * 8.854e-12 / model["toxe"]

    # Channel, series and diffusion resistance
    channel = leff / (weff * mobility * oxide * overdrive)
    series = value("rdsw") / (weff * 1e6)
    microns = width * 1e6
    diffusion = 2 * (89.1 / microns + 443.5) * 0.14 / microns
    return (channel + series + diffusion) / 1e3


def kit_models():
    """Text of the kit's transistor models at tt, from the include of the bench's model lines."""
    paths = [line.split()[1] for line in kit_header("tt", "typ").splitlines()
             if line.startswith(".include") and line.endswith("models_fet.spice")]
    if len(paths) != 1:
        raise ValueError("the model lines name no single models_fet.spice")
    return Path(paths[0]).read_text()


def hand_agrees(found, expected):
    """Whether a hand figure lies within HAND_RATIO of the expected one, either way."""
    return 1 / HAND_RATIO <= expected / found <= HAND_RATIO


# Hold the 64-unit group's nfet to VREF_BOT against a hand calculation from the kit's model parameters
def test_nfet_resistance_by_hand():
    width = Sizes().reference_n
    found = hand_resistance(kit_models(), width * 1e-9, 150e-9, GATE_HIGH - 0.2, 0.2)
    print(f"nfet of {width} nm at 0.2 V: {found:.3f} kohm by hand, {BENCH_KOHM['nfet']} kohm in the bench")
    assert hand_agrees(found, BENCH_KOHM["nfet"])


# Flag a bench figure off by a factor of 2 either way
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hand_check_flags_factor_two(factor):
    found = hand_resistance(kit_models(), Sizes().reference_n * 1e-9, 150e-9, GATE_HIGH - 0.2, 0.2)
    assert not hand_agrees(found, factor * BENCH_KOHM["nfet"])


# Refuse model text without the device or without a bin for the size
@pytest.mark.parametrize("text", ["* no models here\n",
                                  ".subckt  sky130_fd_pr__nfet_01v8  d g s b\n.model m.1 nmos\n"
                                  "+ lmin = 8E-6 lmax = 2E-5 wmin = 7E-6 wmax = 1E-3\n.ends\n"])
def test_hand_refuses_missing_bin(text):
    with pytest.raises(ValueError):
        hand_resistance(text, 840e-9, 150e-9, 1.6, 0.2)
