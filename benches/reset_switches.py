"""Reset switch resistance at VCM."""

import argparse
import math
import sys
from pathlib import Path

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile.blocks.preamp import SWITCH  # noqa: E402
from chutile.model.weights import kit_header, run_deck  # noqa: E402

# Candidate switches: model, length in nm, and whether it is an nfet, whose gate is RESET at VDD
CANDIDATES = [("sky130_fd_pr__nfet_01v8", 150, True), ("sky130_fd_pr__nfet_01v8_lvt", 150, True),
              ("sky130_fd_pr__pfet_01v8", 150, False), (SWITCH, 350, False)]
WIDTH = 420

# Conditions: process, temperature in C and supply in V
CONDITIONS = [("ss", -40, 1.62), ("ss", 125, 1.62), ("tt", -40, 1.62), ("ff", 125, 1.62)]

# Level of VCM, and the node's distance from it
VCM = 0.9
OFFSET = 0.05


def resistance(model, length, nfet, process, temp, vdd):
    """Resistance in ohm of one switch between VCM and a node OFFSET below it, by a plain .op."""
    gate, bulk = ("VDD", "0") if nfet else ("0", "VDD")
    deck = [f"* {model} {WIDTH} {length}", kit_header(process), f".temp {temp}", f"VDD VDD 0 {vdd}",
            f"VCM VCM 0 {VCM}", f"VNODE NODE 0 {VCM - OFFSET}",
            f"XM NODE {gate} VCM {bulk} {model} w={WIDTH / 1000:g} l={length / 1000:g}",
            ".control", "op", "print i(VNODE)", ".endc", ".end"]
    output, errors = run_deck(deck)
    for text in output.splitlines():
        if text.startswith("i(vnode)"):
            current = float(text.split("=")[1])
            if current <= 0 or not math.isfinite(current):
                raise RuntimeError(f"{model} at {process}, {temp} C: current {current} A into VCM is not positive")
            return OFFSET / current
    raise RuntimeError(f"ngspice gave no current for {model} at {process}, {temp} C:\n{errors[-2000:]}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Resistance of each candidate reset switch 50 mV from VCM, "
                                                 "0.42 um wide, at 1.62 V.")
    parser.parse_args(arguments)
    for model, length, nfet in CANDIDATES:
        for process, temp, vdd in CONDITIONS:
            value = resistance(model, length, nfet, process, temp, vdd)
            print(f"{model} L {length} nm at {process}, {temp} C, {vdd} V: {value / 1000:.1f} kohm", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
