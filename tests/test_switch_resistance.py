"""Switch resistance by a second simulation."""

import subprocess

import pytest

from chutile.blocks.switch_bank import Sizes
from chutile.model.weights import kit_header

# The switch study's figures at tt for the 64-unit group, in kohm: the pfet to VREF_TOP and the nfet to VREF_BOT,
# from one run of `python3 benches/switch_study.py --corner tt`
STUDY_KOHM = {"pfet": 1.22, "nfet": 1.19}

# Agreement wanted: close enough to catch a factor of 2 or the wrong device
TOLERANCE = 0.10


def dc_resistance(kind, width_nm, level, tmp_path):
    """On-resistance in kohm of one switch at tt by a DC operating point with 10 mV across it."""
    model = f"sky130_fd_pr__{kind}_01v8"
    gate, body = ("0", "vdd") if kind == "pfet" else ("vdd", "0")
    deck = "\n".join(["* switch resistance", kit_header("tt", "typ"), ".temp 27", "VDD vdd 0 1.8",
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
def test_study_resistance_by_dc(kind, level, tmp_path):
    sizes = Sizes()
    width = sizes.reference_p if kind == "pfet" else sizes.reference_n
    found = dc_resistance(kind, width, level, tmp_path)
    print(f"{kind} of {width} nm at {level} V: {found:.3f} kohm by DC, {STUDY_KOHM[kind]} kohm in the study")
    assert abs(found - STUDY_KOHM[kind]) <= TOLERANCE * STUDY_KOHM[kind]
