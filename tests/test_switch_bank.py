"""Switch bank and reset switches."""

import pytest

from chutile import netlist
from chutile.blocks.compact import flatten
from chutile.blocks.switch_bank import (LENGTH, PORTS, RESET_DELAY_LOAD, RESET_PORTS, RESET_WIDTH, WIDTH_MIN, Sizes,
                                      delay_inverter, driver_scale, gate_cells, reference_size, reset_cell,
                                      scaled, starved_delay, switch_bank, timing, top_reset)
from chutile.circuit import Circuit
from chutile.route.wires import STRETCH

from conftest import load_bench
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


@pytest.mark.parametrize("size, expected", [((420, 150), 1), ((3360, 150), 8), ((420, 1050), 7), ((420, 1205), 8),
                                            ((420, 4800), 8), ((425, 150), 2)])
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


# Set each group's bit late and move the negative dummy back late, so that plates move one group at a time, P2DB
# from a strong gate, since it runs along the bank
def test_late_bit_and_dummy():
    bank, sizes = switch_bank(), Sizes()
    instances = {instance.name: instance for instance in bank.instances}
    print(f"each bit sets {sizes.decision_stages} slow inverters late, the negative dummy leaves VRB2 "
          f"{sizes.dummy_stages} late")
    for bit in range(7):
        assert instances[f"G{bit}BLG"].circuit.name == "switch_bank_nand2"
        assert instances[f"G{bit}BLG"].nets[:2] == [f"G{bit}BLD{sizes.decision_stages - 1}", f"B[{bit}]"]
        assert instances[f"P{bit}TOPG"].nets[0] == f"G{bit}BL" and instances[f"G{bit}BINV"].nets[0] == f"G{bit}BL"
    assert instances["P2DG"].circuit.name == "switch_bank_nor2_x4"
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


def switched_share(devices, net):
    """Gate area of the devices that drive net and switch with their gates, over all gate area that the net sees.

    This is the share of the gate charge that a fast edge at the drivers' gates can couple onto the net. Fails on a
    net that no switching device drives.
    """
    drivers = [device for device in devices if net in (device.drain, device.source)
               and device.gate not in ("VDD", "VSS", net)]
    if not drivers:
        raise ValueError(f"no switching device drives {net}")
    switched = sum(device.width * device.length for device in drivers)
    load = sum(device.width * device.length for device in devices if device.gate == net)
    return switched / (switched + load)


# Drive each stage of the reset switches' delay chain through short switches, the long devices gated on the rails
def test_starved_delay():
    devices = {device.name: device for device in starved_delay(2000, RESET_DELAY_LOAD).devices}
    print(f"starved delay stage: {', '.join(sorted(devices))}")
    assert {devices[name].length for name in ("MN", "MP")} == {LENGTH}
    assert devices["MN"].gate == devices["MP"].gate == "A" and devices["MN"].drain == devices["MP"].drain == "Y"
    assert (devices["MNL"].gate, devices["MPL"].gate) == ("VDD", "VSS")
    assert (devices["MNL"].drain, devices["MPL"].drain) == (devices["MN"].source, devices["MP"].source)
    assert {devices[name].length for name in ("MNL", "MPL")} == {2000}
    assert {devices[name].gate for name in ("MCN", "MCP")} == {"Y"}
    assert {devices["MCN"].drain, devices["MCN"].source, devices["MCP"].drain, devices["MCP"].source} == {"VDD",
                                                                                                          "VSS"}


# Keep the share of switched gate charge on every net of the reset switches' chain small
def test_reset_chain_switched_share():
    devices, _ = flatten(top_reset())
    shares = {f"{side}TD{stage}": switched_share(devices, f"{side}TD{stage}") for side in "PN" for stage in range(4)}
    print("switched share of each chain net: " + ", ".join(f"{net} {share:.3f}" for net, share in shares.items()))
    assert max(shares.values()) < 0.1


# Flag the plain delay inverter's chain, in which half of a net's gate charge switches
def test_switched_share_flags_plain_chain():
    plain = Circuit("plain_chain", ["RESET", "VDD", "VSS"])
    for name, child, nets in timing(Sizes(), gate_cells(), delay_inverter(2000), "RESET", "P", reference=False):
        plain.instance(name, child, nets + ["VDD", "VSS"])
    devices, _ = flatten(plain)
    share = switched_share(devices, "PTD0")
    print(f"plain chain: PTD0 switched share {share:.3f}")
    assert share > 0.1


# Refuse a net that no switching device drives
def test_switched_share_refuses_undriven_net():
    devices, _ = flatten(top_reset())
    with pytest.raises(ValueError, match="NOWHERE"):
        switched_share(devices, "NOWHERE")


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
    assert len(devices) == 94 and len(capacitors) == 2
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


# A flat switch bank as an extraction gives it: a reference switch with its drain on the plate, one with its source
# there, a bootstrap's device on its inner net, and a gate's device
FLAT_BANK = (".subckt switch_bank BP[6] VREF_TOP VRT2 VINP VDD VSS\n"
             "X0 BP[6] p6topb VREF_TOP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n"
             "X1 VRT2 p6rt2b BP[6] VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n"
             "X2 xp6in_high xp6in_g VDD xp6in_high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
             "X3 p6topb p6rb VRT2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n"
             "C0 BP[6] VSS 1e-15\n.ends switch_bank\n")
RESET_AND_ARRAY = (".subckt top_reset TOPP TOPN VCM RESET VDD VSS\n"
                   "X0 TOPP RESET VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n"
                   "Cw0 RESET TOPN 3e-15\n.ends top_reset\n"
                   ".subckt cdac TOPP TOPN A VSS\nC1 TOPP A 1e-13\n.ends cdac\n")


# Take the reset switches and the array from the given netlist into the settling bench's deck, with the bank's
# schematic
def test_settling_takes_cells(tmp_path):
    settling = load_bench("settling")
    text, bank_devices, reset_devices = settling.dut_netlist(RESET_AND_ARRAY, schematic_bank=True)
    print(f"{len(reset_devices)} device of the given reset switches, {len(bank_devices)} of the bank")
    assert text.count(".subckt top_reset ") == 1 and text.count(".subckt cdac ") == 1
    assert [device.path for device in reset_devices] == ["x0"]
    assert len(bank_devices) > 500


# Take the switch bank too from the given netlist, as extracted
def test_settling_takes_the_extracted_bank():
    settling = load_bench("settling")
    text, bank_devices, _ = settling.dut_netlist(FLAT_BANK + RESET_AND_ARRAY)
    assert text.count(".subckt switch_bank ") == 1
    assert [device.path for device in bank_devices] == ["x0", "x1", "x2", "x3"]


# Find each plate's switches to a level, whichever end the extraction put on the plate
def test_settling_finds_plate_switches():
    settling = load_bench("settling")
    _, bank_devices, _ = settling.dut_netlist(FLAT_BANK + RESET_AND_ARRAY)
    currents = settling.plate_switches(bank_devices)
    assert currents == {"BP6": [("i(@m.xdut.x0.msky130_fd_pr__pfet_01v8[id])", "v(bp6)", "v(vref_top)"),
                                ("i(@m.xdut.x1.msky130_fd_pr__pfet_01v8[id])", "v(bp6)", "v(vrt2)")]}


# Direct a switch's current out of its plate by the voltage across it, since ngspice gives id in the direction that
# the device conducts in
def test_settling_directs_current_by_voltage():
    settling = load_bench("settling")
    found = settling.out_of_plate([2e-6, 3e-6, -4e-6, 1e-6], [0.9, 0.5, 0.5, 0.7], [0.2, 1.6, 0.2, 0.7])
    assert found == [2e-6, -3e-6, 4e-6, 0.0]
    with pytest.raises(ValueError, match="vectors of 2, 1 and 2 points"):
        settling.out_of_plate([1e-6, 1e-6], [0.5], [0.2, 0.2])


# Take a flat bank's switches: the devices on a plate and those on a bootstrap's inner net, not the gates'
def test_settling_takes_switches_of_a_flat_bank():
    settling = load_bench("settling")
    _, bank_devices, _ = settling.dut_netlist(FLAT_BANK + RESET_AND_ARRAY)
    chosen = settling.switches(bank_devices, "xdut", {"bp[6]", "vref_top", "vrt2", "vinp", "vdd", "vss"},
                               settling.PLATES["P"] + settling.PLATES["N"])
    assert [device.path for device in chosen] == ["xdut.x0", "xdut.x1", "xdut.x2"]
    assert chosen[2].nets == ("v(xdut.xp6in_high)", "v(xdut.xp6in_g)", "v(vdd)", "v(xdut.xp6in_high)")


# Refuse a netlist without the switch bank, the reset switches or the array
@pytest.mark.parametrize("missing", ["switch_bank", "top_reset", "cdac"])
def test_settling_refuses_netlist_without_cell(missing):
    settling = load_bench("settling")
    given = {"switch_bank": FLAT_BANK,
             "top_reset": ".subckt top_reset TOPP TOPN VCM RESET VDD VSS\n.ends top_reset\n",
             "cdac": ".subckt cdac TOPP TOPN VSS\n.ends cdac\n"}
    del given[missing]
    print(f"a netlist without {missing}")
    with pytest.raises(ValueError, match=missing):
        settling.dut_netlist("".join(given.values()))
