"""Reset switch resistance and leakage by a second simulation."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

from chutile.model.weights import kit_header

ROOT = Path(__file__).resolve().parents[1]

# Load the script as a module
SPEC = importlib.util.spec_from_file_location("reset_switches", ROOT / "benches" / "reset_switches.py")
reset_switches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_switches)

# A node of about the second stage's input, and the agreement wanted: close enough to catch a factor of 2
NODE_FARAD = 215e-15
TOLERANCE = 0.15

# A node for the leakage, large beside the switch's own few femtofarads, that the open switch moves by about a
# millivolt in the run
LEAK_FARAD = 100e-15
LEAK_SECONDS = 1e-6


def moved(devices, on, process, temp, vdd, start, farad, seconds, tmp_path):
    """Volts that the switch moves a node of farad from start in seconds, by a transient."""
    deck = "\n".join(["* reset switch transient", kit_header(process), f".temp {temp}", f"VDD VDD 0 {vdd}",
                      f"VCM VCM 0 {reset_switches.VCM}"] + reset_switches.device_lines(devices, on) +
                     [f"C1 NODE 0 {farad}", f".ic v(NODE)={start}", f".tran {seconds / 400:g} {seconds:g}",
                      f".meas tran level FIND v(NODE) AT={seconds:g}", ".end", ""])
    (tmp_path / "switch.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("level")]
    if len(lines) != 1 or "failed" in lines[0]:
        raise RuntimeError(f"ngspice gave no level:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(lines[0].split("=")[1].split()[0]) - start


# Hold the .op resistance at slow process, -40 C and 1.62 V against the first 2 ns of a node through the switch,
# whose current then is that of the .op within a few percent
def test_resistance_matches_transient(tmp_path):
    resistance = reset_switches.resistance(reset_switches.SWITCH, "ss", -40, 1.62)
    seconds = 2e-9
    rise = moved(reset_switches.SWITCH, True, "ss", -40, 1.62, reset_switches.VCM - reset_switches.OFFSET,
                 NODE_FARAD, seconds, tmp_path)
    expected = reset_switches.OFFSET / resistance * seconds / NODE_FARAD
    print(f"{resistance / 1e3:.1f} kohm by .op moves {NODE_FARAD * 1e15:g} fF by {expected * 1e3:.3f} mV in "
          f"{seconds * 1e9:g} ns; the transient moves it {rise * 1e3:.3f} mV")
    assert abs(rise - expected) <= TOLERANCE * expected


# Hold the leakage of the open switch at fast process, 125 C and 1.62 V from an input at 1.5 V against a transient
def test_leakage_matches_transient(tmp_path):
    current = reset_switches.leakage(reset_switches.SWITCH, "ff", 125, 1.62, 1.5)
    fall = -moved(reset_switches.SWITCH, False, "ff", 125, 1.62, 1.5, LEAK_FARAD, LEAK_SECONDS, tmp_path)
    expected = current * LEAK_SECONDS / LEAK_FARAD
    print(f"{current * 1e12:.1f} pA by .op lowers {LEAK_FARAD * 1e15:g} fF by {expected * 1e3:.3f} mV in "
          f"{LEAK_SECONDS * 1e9:g} ns; the transient lowers it {fall * 1e3:.3f} mV")
    assert expected > 0
    assert abs(fall - expected) <= TOLERANCE * expected


# Refuse a device that ngspice does not know
def test_refuses_unknown_model():
    print("an unknown model gives no current, which is an error")
    with pytest.raises(RuntimeError, match="no current"):
        reset_switches.resistance([("sky130_fd_pr__nofet", 420, 1, 150)], "ss", -40, 1.62)


# Refuse a current that flows the wrong way, as a switch wired to the wrong level would give
@pytest.mark.parametrize("above", [False, True], ids=["below", "above"])
def test_refuses_reversed_current(monkeypatch, above):
    print(f"a current away from VCM with the node {'above' if above else 'below'} it is an error")
    monkeypatch.setattr(reset_switches, "node_current", lambda *arguments: 1e-9 if above else -1e-9)
    with pytest.raises(RuntimeError, match="away from VCM"):
        reset_switches.resistance(reset_switches.SWITCH, "ss", -40, 1.62, above)
