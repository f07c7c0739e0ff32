"""Reset switch resistance by a second simulation."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

from chutile.blocks.preamp import SWITCH
from chutile.model.weights import kit_header

ROOT = Path(__file__).resolve().parents[1]

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("reset_switches", ROOT / "benches" / "reset_switches.py")
reset_switches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_switches)

# A node of about the second stage's input, and the agreement wanted: close enough to catch a factor of 2
NODE_FARAD = 215e-15
TOLERANCE = 0.15


def time_constant(process, temp, vdd, tmp_path):
    """Time in s for the switch to bring a node from 50 mV below VCM to 50 mV / e below it, by a transient."""
    start = reset_switches.VCM - reset_switches.OFFSET
    target = reset_switches.VCM - reset_switches.OFFSET / 2.718281828
    deck = "\n".join(["* reset switch transient", kit_header(process), f".temp {temp}", f"VDD vdd 0 {vdd}",
                      f"VCM vcm 0 {reset_switches.VCM}",
                      f"XM node 0 vcm vdd {SWITCH} w={reset_switches.WIDTH / 1000:g} l=0.35",
                      f"C1 node 0 {NODE_FARAD}", f".ic v(node)={start}", ".tran 0.05n 200n uic",
                      f".meas tran tau WHEN v(node)={target} RISE=1", ".end", ""])
    (tmp_path / "restore.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "restore.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("tau")]
    if len(lines) != 1 or "failed" in lines[0]:
        raise RuntimeError(f"ngspice gave no time constant:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(lines[0].split("=")[1].split()[0])


# Hold the .op resistance at slow process, -40 C and 1.62 V against the transient of a node through the switch
def test_resistance_matches_transient(tmp_path):
    resistance = reset_switches.resistance(SWITCH, 350, False, "ss", -40, 1.62)
    tau = time_constant("ss", -40, 1.62, tmp_path)
    print(f"{resistance / 1e3:.1f} kohm by .op times {NODE_FARAD * 1e15:g} fF is "
          f"{resistance * NODE_FARAD * 1e9:.2f} ns; the transient takes {tau * 1e9:.2f} ns")
    assert abs(tau - resistance * NODE_FARAD) <= TOLERANCE * resistance * NODE_FARAD


# Refuse a device that ngspice does not know
def test_refuses_unknown_model():
    print("an unknown model gives no current, which is an error")
    with pytest.raises(RuntimeError, match="no current"):
        reset_switches.resistance("sky130_fd_pr__nofet", 350, False, "ss", -40, 1.62)


# Refuse a current that flows the wrong way, as a switch on the wrong side of VCM would give
def test_refuses_reversed_current(monkeypatch):
    print("a current out of VCM into the node below it is an error")
    monkeypatch.setattr(reset_switches, "OFFSET", -0.05)
    with pytest.raises(RuntimeError, match="not positive"):
        reset_switches.resistance(SWITCH, 350, False, "ss", -40, 1.62)
