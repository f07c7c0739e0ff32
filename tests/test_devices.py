"""Kit devices of every built and extracted netlist."""

import subprocess
import tomllib
from pathlib import Path

import pytest

from chutile.checks.devices import ALLOWED, devices, foreign_devices

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sar_frontend.toml"

# A small schematic and an extracted netlist, as the build and Magic write them
SCHEMATIC = """* pair
.subckt pair A B S VSS
XMA A G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMB B G S VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 nf=1
.ends pair
.subckt top A B S G VDD VSS
XPAIR A B S VSS pair
XP G G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XC A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends top
"""
EXTRACTED = """* top, extracted by Magic
.subckt top A B S G VDD VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 G G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 A B 1.2f
Rfloat0 S 0 1e12
.ends top
"""


def library_cells():
    """Cells of the library that have a schematic and a layout."""
    config = tomllib.loads(CONFIG.read_text())
    undrawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout") == "" or
               cell.get("schematic") == ""}
    return [name for name in config["library"]["cells"] if name not in undrawn]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Folder of the extracted netlists of every cell, from signoff's extraction of the built layouts."""
    out = tmp_path_factory.mktemp("pex")
    print("running signoff run --only pex on the built layouts", flush=True)
    run = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "pex", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"signoff extraction failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return out / "netlists"


# Hold every built schematic to the architecture's three devices
@pytest.mark.parametrize("cell", library_cells())
def test_schematic_uses_allowed_devices(cell):
    path = ROOT / "build" / "spice" / f"{cell}.spice"
    print(f"reading the kit devices of {path.relative_to(ROOT)}")
    foreign = foreign_devices(path.read_text())
    assert foreign == [], f"{cell}: devices outside {ALLOWED}: {foreign[:5]}"


# Hold every extracted netlist to the same three devices
@pytest.mark.parametrize("cell", library_cells())
def test_extracted_uses_allowed_devices(extracted, cell):
    path = extracted / f"{cell}.spice"
    print(f"reading the kit devices of the extracted {cell}")
    foreign = foreign_devices(path.read_text(), extracted=True)
    assert foreign == [], f"{cell}: devices outside {ALLOWED}: {foreign[:5]}"


# Read the devices of a schematic, the subcircuits of the same netlist left out
def test_reads_schematic():
    print("reading a schematic of a pair, a pfet and a capacitor")
    found = devices(SCHEMATIC)
    assert [model for _, model in found] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8",
                                              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"]
    assert foreign_devices(SCHEMATIC) == []


# Read an extraction's devices past its wiring capacitors and floating-net resistors
def test_reads_extracted():
    print("reading an extracted netlist with a capacitor and a resistor")
    assert [model for _, model in devices(EXTRACTED, extracted=True)] == ["sky130_fd_pr__nfet_01v8",
                                                                           "sky130_fd_pr__pfet_01v8"]


# Flag a kit device outside the architecture's three, in either kind of netlist
@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt",
                                   "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po"])
@pytest.mark.parametrize("extracted_kind", [False, True], ids=["schematic", "extracted"])
def test_flags_other_kit_device(model, extracted_kind):
    text = EXTRACTED if extracted_kind else SCHEMATIC
    text = text.replace("sky130_fd_pr__pfet_01v8 ", f"{model} ", 1)
    print(f"a {model} in the {'extracted netlist' if extracted_kind else 'schematic'}")
    assert [found for _, found in foreign_devices(text, extracted_kind)] == [model]


# Refuse an element that is no kit device, a subcircuit that the netlist does not hold, and a garbled netlist
@pytest.mark.parametrize("text, extracted_kind, message", [
    (SCHEMATIC.replace(".ends top", "R1 A B 1k\n.ends top"), False, "not a kit device"),
    (SCHEMATIC.replace(".ends top", "C1 A B 1p\n.ends top"), False, "not a kit device"),
    (EXTRACTED.replace(".ends top", "L1 A B 1n\n.ends top"), True, "not a kit device"),
    (SCHEMATIC.replace("XPAIR A B S VSS pair", "XPAIR A B S VSS other"), False, "neither a subcircuit"),
    (SCHEMATIC.replace(".ends pair", ".model m nmos\n.ends pair"), False, "unknown dot line"),
    ("+ w=1\n" + SCHEMATIC, False, "continuation"),
    ("XONLY\n", False, "no nets and model"),
    ("* empty\n.subckt top A\n.ends top\n", False, "no kit device"),
    ("", True, "no kit device"),
], ids=["resistor", "capacitor", "inductor-extracted", "unknown-subcircuit", "model-card", "stray-continuation",
        "bare-instance", "no-device", "empty"])
def test_refuses_bad_netlist(text, extracted_kind, message):
    print(f"refusing a netlist: {message}")
    with pytest.raises(ValueError, match=message):
        devices(text, extracted_kind)


# Refuse a cell whose netlist is missing
def test_refuses_missing_netlist(tmp_path):
    print("a cell with no netlist file fails")
    with pytest.raises(FileNotFoundError):
        foreign_devices((tmp_path / "missing.spice").read_text())
