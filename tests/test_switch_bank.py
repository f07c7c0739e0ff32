"""Switch bank and reset switches."""

import importlib.util
from pathlib import Path

import pytest

from chutile import netlist
from chutile.blocks.compact import flatten
from chutile.blocks.switch_bank import (PORTS, RESET_PORTS, RESET_WIDTH, WIDTH_MIN, Sizes, driver_scale,
                                      reference_size, reset_cell, scaled, switch_bank, top_reset)
from chutile.route.wires import STRETCH

from rule_checks import mirror_mismatch, routed_nets
from test_compact import bars_and_rings
from test_preamp import moved_bar, traceable

# Port order of the switch bank's issue text
EXPECTED_PORTS = ("BP[6] BP[5] BP[4] BP[3] BP[2] BP[1] BP[0] BN[6] BN[5] BN[4] BN[3] BN[2] BN[1] BN[0] DUMP DUMN "
                  "VINP VINN VREF_TOP VREF_BOT VRT2 VRB2 SAMPLE PASS2 B[6] B[5] B[4] B[3] B[2] B[1] B[0] "
                  "E[6] E[5] E[4] E[3] E[2] E[1] E[0] VDD VSS").split()


def test_ports():
    print(f"{len(PORTS)} ports of the bank, {len(RESET_PORTS)} of the reset switches")
    assert PORTS == EXPECTED_PORTS
    assert switch_bank().ports == EXPECTED_PORTS
    assert top_reset().ports == ["TOPP", "TOPN", "VCM", "RESET", "VDD", "VSS"]


# Scale a width with the group, down to the kit's least width
@pytest.mark.parametrize("units, expected", [(64, 1680), (32, 840), (16, 420), (1, 420)])
def test_scaled(units, expected):
    print(f"{units} units: {scaled(1680, units)} nm")
    assert scaled(1680, units) == expected


def test_reference_switches_per_group():
    devices = {device.name: device for device in switch_bank().devices}
    sizes = Sizes()
    print("each group of each side holds four reference switches and an input pfet")
    for side in "PN":
        assert devices[f"{side}6TOP"].width == sizes.reference_p
        assert devices[f"{side}6BOT"].width == sizes.reference_n
        assert devices[f"{side}5RT2"].width == sizes.reference_p // 2
        assert devices[f"{side}0RB2"].width == WIDTH_MIN
        assert devices[f"{side}6TOP"].drain == f"B{side}[6]" and devices[f"{side}6TOP"].source == "VREF_TOP"
        assert devices[f"{side}3RB2"].source == "VRB2" and devices[f"{side}3RB2"].kind == "nfet"


# Take each plate's input switch from its own side's input
def test_input_switches():
    bank = switch_bank()
    inputs = {instance.name: instance.nets for instance in bank.instances if instance.name.endswith("IN")}
    print(f"{len(inputs)} bootstrapped input switches")
    assert len(inputs) == 16
    assert inputs["P6IN"][:2] == ["VINP", "BP[6]"] and inputs["N0IN"][:2] == ["VINN", "BN[0]"]
    assert inputs["DPIN"][:2] == ["VINP", "DUMP"] and inputs["DNIN"][:2] == ["VINN", "DUMN"]


def test_netlist_has_no_multiplier():
    text = netlist.write(switch_bank())
    print(f"{len(text.splitlines())} lines of netlist")
    assert " m=" not in text
    assert text.count(".subckt switch_bank_boot_") == 3


# Keep each group's conductance in proportion to its units, by width and then by length
@pytest.mark.parametrize("units, expected", [(64, (3360, 150)), (16, (840, 150)), (8, (420, 150)),
                                             (4, (420, 300)), (1, (420, 1200))])
def test_reference_size(units, expected):
    print(f"{units} units: {reference_size(3360, units)}")
    assert reference_size(3360, units) == expected


def test_reference_conductance_in_proportion():
    print("width over length times 64 over units is the same for every group")
    ratios = {units: reference_size(1680, units)[0] / reference_size(1680, units)[1] * 64 / units for units in
              (64, 32, 16, 8, 4, 2, 1)}
    assert max(ratios.values()) / min(ratios.values()) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("size, expected", [((420, 150), 1), ((3360, 150), 8), ((420, 2400), 16), ((425, 150), 2)])
def test_driver_scale(size, expected):
    print(f"switch {size}: driver of {driver_scale(*size)} least devices")
    assert driver_scale(*size) == expected


# Keep every device one finger, since the kit's models refuse some sizes split in fingers at ss
def test_one_finger_each():
    bank, reset = switch_bank(), top_reset()
    circuits = [bank, reset] + bank.subcircuits() + reset.subcircuits()
    fingers = {device.fingers for circuit in circuits for device in circuit.devices if hasattr(device, "fingers")}
    print(f"finger counts in the bank and the reset switches: {sorted(fingers)}")
    assert fingers == {1}


# Set each group's bit late and move the negative dummy back late, so that plates move one group at a time
def test_late_bit_and_dummy():
    bank, sizes = switch_bank(), Sizes()
    instances = {instance.name: instance for instance in bank.instances}
    print(f"each bit sets {sizes.decision_stages} slow inverters late, the negative dummy leaves VRB2 "
          f"{sizes.dummy_stages} late")
    for bit in range(7):
        assert instances[f"G{bit}BLG"].circuit.name == "switch_bank_nand2"
        assert instances[f"G{bit}BLG"].nets[:2] == [f"G{bit}BLD{sizes.decision_stages - 1}", f"B[{bit}]"]
        assert instances[f"P{bit}TOPG"].nets[0] == f"G{bit}BL" and instances[f"G{bit}BINV"].nets[0] == f"G{bit}BL"
    assert instances["P2DG"].circuit.name == "switch_bank_nor2"
    assert instances["P2DG"].nets[:2] == ["PASS2", f"P2DD{sizes.dummy_stages - 1}"]
    assert instances["DNTOPG"].nets[0] == "P2DB" and instances["DNRB2G"].nets[0] == "P2DB"


# Cancel the charge of each one-unit nfet reference switch with a half-size nfet on its plate
def test_cancel_on_one_unit_plates():
    bank = switch_bank()
    devices = {device.name: device for device in bank.devices}
    instances = {instance.name: instance for instance in bank.instances}
    switches = [("P0BOT", "BP[0]"), ("P0RB2", "BP[0]"), ("N0BOT", "BN[0]"), ("N0RB2", "BN[0]"), ("DPBOT", "DUMP"),
                ("DNRB2", "DUMN")]
    print(f"{len(switches)} one-unit nfet reference switches, each with a cancelling nfet")
    for name, plate in switches:
        switch, cancel = devices[name], devices[f"{name}CANCEL"]
        assert cancel.drain == plate and cancel.source == plate and cancel.kind == "nfet"
        assert cancel.width * cancel.length * 2 == switch.width * switch.length
        assert instances[f"{name}CANCELI"].nets[:2] == [switch.gate, cancel.gate]
    assert sorted(name for name in devices if name.endswith("CANCEL")) == sorted(f"{name}CANCEL"
                                                                                 for name, _ in switches)


# Build the reset switches' cell once
@pytest.fixture(scope="module")
def built_reset():
    print("building top_reset")
    return reset_cell()


# Draw every device of the circuit and label every port on its net
def test_reset_cell(built_reset):
    circuit, cell = built_reset
    devices, capacitors = flatten(circuit)
    box = cell.bbox()
    labels = {port for port, _, _ in cell.labels}
    print(f"top_reset {box.width / 1000:.2f} um by {box.height / 1000:.2f} um, {len(devices)} devices")
    assert len(devices) == 62 and len(capacitors) == 2
    assert labels == set(RESET_PORTS)
    assert box.width <= RESET_WIDTH + 2 * STRETCH, "the router stretches a bar at most STRETCH past the pads"


# Draw the TOPN half as the mirror image of the TOPP half, wiring included
def test_reset_cell_mirrored(built_reset):
    _, cell = built_reset
    mismatch = mirror_mismatch(cell)
    print(f"{len(mismatch)} layers differ from their mirror image")
    assert mismatch == []


# Flag a reset cell with one bar moved off the mirror
def test_reset_mirror_check_flags_moved_bar(built_reset):
    _, cell = built_reset
    assert any(entry.startswith("met2") for entry in mirror_mismatch(moved_bar(cell)))


# Route the reset switches without shorts or opens
def test_reset_cell_routed(built_reset):
    _, cell = built_reset
    bars, rings = bars_and_rings(cell)
    _, shorts, opens = routed_nets(traceable(cell), bars, rings)
    print(f"{len(bars)} bars, {len(shorts)} shorts, {len(opens)} opens")
    assert shorts == [] and opens == []


def load_study():
    """The switch study script as a module."""
    path = Path(__file__).resolve().parents[1] / "benches" / "switch_study.py"
    spec = importlib.util.spec_from_file_location("switch_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Swap the schematic's reset switches for a given netlist in the study's deck
def test_study_takes_reset_netlist(tmp_path):
    study = load_study()
    given = tmp_path / "top_reset.spice"
    given.write_text(".subckt top_reset TOPP TOPN VCM RESET VDD VSS\n"
                     "X0 TOPP RESET VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n"
                     "Cw0 RESET TOPN 3e-15\n.ends top_reset\n")
    text, _, reset_devices = study.dut_netlist(given)
    print(f"{len(reset_devices)} device of the given reset switches")
    assert text.count(".subckt top_reset ") == 1 and text.count(".ends top_reset") == 1
    assert [device.path for device in reset_devices] == ["x0"]
    schematic = study.dut_netlist()[2]
    assert len(schematic) == 64, "62 transistors and 2 capacitors"


# Refuse a reset netlist without the subcircuit top_reset
def test_study_refuses_reset_netlist_without_cell(tmp_path):
    study = load_study()
    given = tmp_path / "other.spice"
    given.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError, match="top_reset"):
        study.dut_netlist(given)
