"""Reference switch lengths by current."""

import argparse
import sys
from pathlib import Path

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile import tech  # noqa: E402
from chutile.blocks.switch_bank import GROUPS, LENGTH, NFET, PFET, WIDTH_MIN, Sizes  # noqa: E402
from chutile.model.weights import kit_header, run_deck  # noqa: E402

# Levels at tt: the drivers' rails VRT2 and VREF_BOT, VREF_TOP, and the plate at VCM
LEVELS = {"vrt2": 1.6 + 1.4 / 128, "vref_bot": 0.2, "vref_top": 1.6, "vcm": 0.9}

# Search lengths in nm up to LONGEST, to STEP. A longer switch would take too much channel charge off a one-unit
# plate as it opens, so the smallest groups stop there and pass a little more than their share.
LONGEST = 4800
STEP = 10


def current(kind, width, length, corner="tt", temp=27, vdd=1.8):
    """Current in A of one reference switch at VCM with 0.7 V across, its gate at its driver's rail."""
    if kind == "n":
        line = f"XM VCM VRT2 VREF_BOT 0 {NFET} w={width / 1000:g} l={length / 1000:g}"
        model = NFET
    else:
        line = f"XM VCM VREF_BOT VREF_TOP VDD {PFET} w={width / 1000:g} l={length / 1000:g}"
        model = PFET
    deck = [f"* {kind} {width} {length}", kit_header(corner), f".temp {temp}", f"VDD VDD 0 {vdd}",
            f"VRT2 VRT2 0 {LEVELS['vrt2']}", f"VREF_BOT VREF_BOT 0 {LEVELS['vref_bot']}",
            f"VREF_TOP VREF_TOP 0 {LEVELS['vref_top']}", f"VCM VCM 0 {LEVELS['vcm']}", line,
            ".control", "op", f"print abs(@m.xm.m{model}[id])", ".endc", ".end"]
    output, errors = run_deck(deck)
    for text in output.splitlines():
        if text.startswith("abs(@m.xm.m"):
            return float(text.split("=")[1])
    raise RuntimeError(f"ngspice gave no current for {kind} {width} nm by {length} nm:\n{errors[-2000:]}")


def length_for(kind, units, width_64):
    """Length in nm at which a least-width switch passes units / 64 of the 64-unit switch's current."""
    wanted = current(kind, width_64, LENGTH) * units / 64
    low, high = LENGTH, LONGEST
    if current(kind, WIDTH_MIN, high) > wanted:
        excess = current(kind, WIDTH_MIN, high) / wanted - 1
        print(f"{kind}fet of {units} units: {high} nm passes {excess:.0%} more than its share", flush=True)
        return high

    # Halve the bracket, keeping the current at low above the wanted one
    while high - low > STEP:
        middle = tech.snap((low + high) // 2)
        if current(kind, WIDTH_MIN, middle) > wanted:
            low = middle
        else:
            high = middle
    return high if abs(current(kind, WIDTH_MIN, high) - wanted) < abs(current(kind, WIDTH_MIN, low) - wanted) else low


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Lengths of the least-width reference switches that pass their "
                                                 "group's share of the 64-unit switch's current at tt.")
    parser.parse_args(arguments)
    sizes = Sizes()
    for kind, width_64 in (("p", sizes.reference_p), ("n", sizes.reference_n)):
        lengths = {}
        for units in GROUPS[1:]:
            if width_64 * units / 64 >= WIDTH_MIN:
                continue
            lengths[units] = length_for(kind, units, width_64)
            print(f"{kind}fet of {units} units: {WIDTH_MIN} nm by {lengths[units]} nm", flush=True)
        print(f"reference_{kind}_lengths = {lengths}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
