"""Reset switch resistance at VCM."""

import argparse
import math
import sys
from pathlib import Path

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile.blocks.comparator import Sizes  # noqa: E402
from chutile.blocks.preamp import SWITCH_N, SWITCH_P  # noqa: E402
from chutile.model.weights import kit_header, run_deck  # noqa: E402

# Devices of a switch in parallel: model, finger width in nm, fingers and length in nm. An nfet's gate is RESET, at
# VDD while the switch is on, and a pfet's gate is RESETB, at 0 V while it is on.
SIZES = Sizes().stages[1]
SWITCH = [(SWITCH_N, SIZES.switch_n_width, SIZES.switch_fingers, SIZES.switch_n_length),
          (SWITCH_P, SIZES.switch_p_width, SIZES.switch_fingers, SIZES.switch_p_length)]
CANDIDATES = [("nfet, 0.42 um", [(SWITCH_N, 420, 1, 150)]), ("pfet, 0.42 um", [(SWITCH_P, 420, 1, 150)]),
              ("the reset switch", SWITCH)]

# Conditions: process, temperature in C and supply in V
CONDITIONS = [("ss", -40, 1.62), ("ss", 125, 1.62), ("tt", -40, 1.62), ("ff", 125, 1.62)]

# Level of VCM, and the node's distance from it
VCM = 0.9
OFFSET = 0.05

# Levels of an inner input while the switch is off, across the swing after full-scale decisions and past VDD
LEVELS = (0.6, 1.2, 1.5, 1.62, 1.75)


def device_lines(devices, on):
    """One instance line a finger, between NODE and VCM, each gate on or off."""
    lines = []
    for index, (model, width, fingers, length) in enumerate(devices):
        nfet = "nfet" in model
        gate = ("VDD" if on else "0") if nfet else ("0" if on else "VDD")
        bulk = "0" if nfet else "VDD"
        lines += [f"XM{index}_{finger} NODE {gate} VCM {bulk} {model} w={width / 1000:g} l={length / 1000:g}"
                  for finger in range(fingers)]
    return lines


def node_current(devices, on, process, temp, vdd, level):
    """Current in A from the switch into a node held at level, by a plain .op."""
    deck = [f"* reset switch at {level} V", kit_header(process), f".temp {temp}", f"VDD VDD 0 {vdd}",
            f"VCM VCM 0 {VCM}", f"VNODE NODE 0 {level}"] + device_lines(devices, on) + [
            ".control", "op", "print i(VNODE)", ".endc", ".end"]
    output, errors = run_deck(deck)
    for text in output.splitlines():
        if text.startswith("i(vnode)"):
            current = float(text.split("=")[1])
            if not math.isfinite(current):
                raise RuntimeError(f"switch at {process}, {temp} C: current {current} A is not a number")
            return current
    raise RuntimeError(f"ngspice gave no current at {process}, {temp} C:\n{errors[-2000:]}")


def resistance(devices, process, temp, vdd, above=False):
    """Resistance in ohm of a closed switch between VCM and a node OFFSET below it, or above it with above."""
    offset = -OFFSET if above else OFFSET
    current = node_current(devices, True, process, temp, vdd, VCM - offset)
    if current * offset <= 0:
        raise RuntimeError(f"switch at {process}, {temp} C: current {current} A into the node flows away from VCM")
    return offset / current


def leakage(devices, process, temp, vdd, level):
    """Current in A through an open switch from a node at level, positive out of the node."""
    return -node_current(devices, False, process, temp, vdd, level)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Resistance of each candidate reset switch 50 mV below and above "
                                                 "VCM at 1.62 V, and the leakage of the reset switch while open.")
    parser.parse_args(arguments)
    for name, devices in CANDIDATES:
        for process, temp, vdd in CONDITIONS:
            below = resistance(devices, process, temp, vdd)
            above = resistance(devices, process, temp, vdd, above=True)
            print(f"{name} at {process}, {temp} C, {vdd} V: {below / 1000:.1f} kohm below VCM, "
                  f"{above / 1000:.1f} kohm above", flush=True)
    for level in LEVELS:
        current = leakage(SWITCH, "ff", 125, 1.62, level)
        print(f"the reset switch open at ff, 125 C, 1.62 V, node at {level} V: {current * 1e12:.1f} pA out of the "
              f"node", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
