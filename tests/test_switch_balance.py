"""Switch bank balance of up and down currents."""

import os
import subprocess

import pytest
from conftest import load_bench

from chutile import netlist
from chutile.blocks.switch_bank import BITS, GROUPS, NFET, PFET, Sizes, switch_bank
from chutile.model.weights import kit_header

# Agreement of the bench's ratio with the two devices alone: close enough to catch a factor of 2 or a swapped pair
TOLERANCE = 0.05

# Share of each group's current that its switch may pass, over its share of the 64-unit switch's. The one-unit
# nfets stop at the generator's longest length and pass more.
SHARE = 0.10
ONE_UNIT_NFET = (1.5, 2.0)


def operating_currents(lines, names, folder):
    """Drain currents in A of the named kit devices in a deck of device lines at tt, by a DC operating point."""
    prints = [f"print abs(@m.x{name}.m{model}[id])" for name, model in names]
    deck = ["* currents at VCM", kit_header("tt"), ".temp 27", "VDD VDD 0 1.8", "VRT2 VRT2 0 1.6109375",
            "VREF_BOT VREF_BOT 0 0.2", "VREF_TOP VREF_TOP 0 1.6", "VCM VCM 0 0.9", *lines, ".control", "op",
            *prints, ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "currents.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "currents.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("abs(@m.")]
    if result.returncode != 0 or len(found) != len(names):
        raise RuntimeError(f"ngspice gave {len(found)} of {len(names)} currents:\n{result.stderr[-2000:]}")
    return found


def pair_ratio(folder, pfet_width, nfet_width):
    """Up over down current of the 64-unit group's pfet and nfet alone, each with 0.7 V across at VCM."""
    lines = [f"XUP VCM VREF_BOT VREF_TOP VDD {PFET} w={pfet_width / 1000:g} l=0.15",
             f"XDOWN VCM VRT2 VREF_BOT 0 {NFET} w={nfet_width / 1000:g} l=0.15"]
    up, down = operating_currents(lines, [("up", PFET), ("down", NFET)], folder)
    return up / down


def agrees(bench, alone):
    """Whether the bench's ratio lies within TOLERANCE of the two devices' own."""
    return abs(bench / alone - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def bench_ratios(tmp_path_factory):
    """The settling bench's up and down ratios at tt on the switch bank's schematic."""
    settling = load_bench("settling")
    corner = settling.corner_by_hand("tt")
    print("running the settling bench's operating point at tt")
    return settling.ratios(tmp_path_factory.mktemp("ratio"), corner, netlist.write(switch_bank()))


# Hold the bench's 64-unit pair against the two devices alone, and flag a pfet twice as wide
@pytest.mark.parametrize("factor, agreed", [(1, True), (2, False)])
def test_pair_ratio_by_two_devices(bench_ratios, tmp_path, factor, agreed):
    sizes = Sizes()
    alone = pair_ratio(tmp_path, factor * sizes.reference_p, sizes.reference_n)
    print(f"pfet of {factor} times its width: {alone:.3f} alone, {bench_ratios['pair64']:.3f} in the bench")
    assert agrees(bench_ratios["pair64"], alone) == agreed


# Flag the pair swapped, down over up
def test_pair_ratio_flags_swap(bench_ratios, tmp_path):
    sizes = Sizes()
    alone = 1 / pair_ratio(tmp_path, sizes.reference_p, sizes.reference_n)
    print(f"swapped: {alone:.3f} alone, {bench_ratios['pair64']:.3f} in the bench")
    assert not agrees(bench_ratios["pair64"], alone)


# Keep each side's summed up and down currents within a fifth of each other at tt
def test_sides_balanced_at_tt(bench_ratios):
    print(f"positive side {bench_ratios['positive']:.3f}, negative side {bench_ratios['negative']:.3f}")
    assert 0.8 <= bench_ratios["positive"] <= 1.2 and 0.8 <= bench_ratios["negative"] <= 1.2


def group_currents(folder):
    """Each group's positive reference switches' currents at VCM as drawn in the schematic, {(kind, units): A}."""
    devices = {device.name: device for device in switch_bank().devices}
    lines, names = [], []
    for bit, units in zip(BITS, GROUPS):
        for kind, switch, model in (("p", "TOP", PFET), ("n", "BOT", NFET)):
            device = devices[f"P{bit}{switch}"]
            name = f"{kind}{units}"
            gate, level, body = ("VREF_BOT", "VREF_TOP", "VDD") if kind == "p" else ("VRT2", "VREF_BOT", "0")
            lines.append(f"X{name} VCM {gate} {level} {body} {model} w={device.width / 1000:g} "
                         f"l={device.length / 1000:g}")
            names.append((name, model))
    return dict(zip([(name[0], int(name[1:])) for name, _ in names], operating_currents(lines, names, folder)))


# Keep every group's switch at its share of the 64-unit switch's current, as the summed balance needs
def test_group_currents_in_proportion(tmp_path):
    currents = group_currents(tmp_path)
    for (kind, units), current in sorted(currents.items()):
        share = current / (currents[(kind, 64)] * units / 64)
        print(f"{kind}fet of {units} units: {current * 1e6:.2f} uA, {share:.3f} of its share")
        if (kind, units) == ("n", 1):
            assert ONE_UNIT_NFET[0] <= share <= ONE_UNIT_NFET[1]
        elif kind == "n" and units == 32:
            # The 32-unit nfet is the kit's least device, short, and saturates in velocity like the 64-unit one
            assert abs(share - 1) <= 2 * SHARE
        else:
            assert abs(share - 1) <= SHARE
