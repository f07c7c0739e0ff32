"""Compact block tests."""

import pytest

from chutile.blocks.compact import FINGERS_MAX, chains, compact_block, flatten, inner_nets, row_cell
from chutile.blocks.switch_bank import gate_cells
from chutile.circuit import Capacitor, Circuit, Device

from rule_checks import mirror_mismatch, routed_nets

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def nfet(name, drain, gate, source, width=420, length=150):
    return Device(name, NFET, drain, gate, source, "VSS", width, length)


def bars_and_rings(cell):
    """Met2 terminals of a block's children and of the block as (net, box), and each ring's pads."""
    bars = [(terminal.port, terminal.box) for placement in cell.placements for terminal in placement.terminals()]
    bars += [(terminal.port, terminal.box) for terminal in cell.terminals]
    rings = [[terminal.box for terminal in placement.terminals()] for placement in cell.placements
             if "ring" in placement.name]
    return bars, rings


# Name the nets inside an instance by its path, and its ports by the parent's nets
def test_flatten_names_nets_by_path():
    gates = gate_cells()
    parent = Circuit("parent", ["IN", "OUT", "VDD", "VSS"])
    parent.instance("X1", gates["nand2"], ["IN", "IN", "MID", "VDD", "VSS"])
    parent.instance("X2", gates["inv"], ["MID", "OUT", "VDD", "VSS"])
    parent.add(Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", "OUT", "VSS", 2000, 2000))
    devices, capacitors = flatten(parent)
    print(f"{len(devices)} devices, {len(capacitors)} capacitor")
    names = {device.name: device for device in devices}
    assert len(devices) == 6 and len(capacitors) == 1
    assert names["X1/MN1"].source == "X1/S1" and names["X1/MN0"].drain == "X1/S1"
    assert names["X1/MN1"].drain == "MID" and names["X2/MN"].gate == "MID"
    assert (capacitors[0].top, capacitors[0].bottom) == ("OUT", "VSS")


# Refuse a device of more than one finger, which a compact block does not draw
def test_flatten_refuses_fingers():
    circuit = Circuit("folded", ["D", "G", "VSS"])
    circuit.add(Device("M1", NFET, "D", "G", "VSS", "VSS", 840, 150, fingers=2))
    with pytest.raises(ValueError, match="fingers"):
        flatten(circuit)


# Chain series devices through their inner net into one row
def test_chains_series_through_inner_net():
    devices = [nfet("M1", "S1", "A", "VSS"), nfet("M2", "Y", "B", "S1"), nfet("M3", "Y", "C", "VSS", width=840)]
    inner = inner_nets(devices, {"Y", "VSS"})
    found = chains(devices, inner, 20000)
    print([(chain.columns, chain.gates) for chain in found])
    assert "S1" in inner
    assert found[0].columns == ["VSS", "S1", "Y"] and found[0].gates == ["A", "B"]
    assert len(found) == 2, "a device of another width starts its own row"


# Keep a device out of a row where its gate is a column of the row, in either order
@pytest.mark.parametrize("order", [0, 1])
def test_chains_refuse_gate_on_column(order):
    devices = [nfet("M1", "X", "A", "VSS"), nfet("M2", "A", "X", "VSS")]
    devices = devices if order == 0 else devices[::-1]
    found = chains(devices, inner_nets(devices, {"X", "A", "VSS"}), 20000)
    assert len(found) == 2


# Split a chain one finger past the most that a row holds
def test_chains_split_past_fingers_max():
    nets = ["VSS"] + [f"S{index}" for index in range(1, FINGERS_MAX + 1)] + ["Y"]
    devices = [nfet(f"M{index}", nets[index + 1], f"G{index}", nets[index]) for index in range(FINGERS_MAX + 1)]
    found = chains(devices, inner_nets(devices, {"Y", "VSS"}), 100000)
    print([len(chain.gates) for chain in found])
    assert [len(chain.gates) for chain in found] == [FINGERS_MAX, 1]
    shorter = chains(devices[:FINGERS_MAX], inner_nets(devices[:FINGERS_MAX], {"Y", "VSS"}), 100000)
    assert [len(chain.gates) for chain in shorter] == [FINGERS_MAX]


# Split a chain that would pass the width given
def test_chains_split_past_width():
    devices = [nfet("M1", "S1", "A", "VSS"), nfet("M2", "Y", "B", "S1")]
    whole = chains(devices, inner_nets(devices, {"Y", "VSS"}), 20000)
    span = whole[0].span()
    split = chains(devices, inner_nets(devices, {"Y", "VSS"}), span - 5)
    print(f"two fingers span {span} nm")
    assert len(whole) == 1 and len(split) == 2


# Leave an inner net uncontacted and contact the rest
def test_row_leaves_inner_net_bare():
    devices = [nfet("M1", "S1", "A", "VSS"), nfet("M2", "Y", "B", "S1")]
    inner = inner_nets(devices, {"Y", "VSS"})
    found = chains(devices, inner, 20000)
    cell = row_cell("row", found[0], inner)
    ports = {terminal.port for terminal in cell.terminals}
    print(sorted(ports))
    assert ports == {"VSS", "Y", "A", "B"}


# Refuse a port that has no pad track
def test_block_refuses_port_without_pad():
    devices, capacitors = flatten(gate_cells()["inv"])
    with pytest.raises(ValueError, match="no pad track"):
        compact_block("probe", devices, capacitors, ["A", "Y", "VDD", "VSS"], ["A", "Y", "VDD"], 20000)


# Route a small block of two gates without shorts or opens, within its width, its pads below the rings
def two_gates(first, second, output):
    """Devices of a NAND2 on first and second into an inverter to output, the NAND's output named MID plus the
    last letter of output."""
    gates = gate_cells()
    middle = "MID" + output[-1] if len(output) > 1 else "MID"
    circuit = Circuit("two_gates", [first, second, output, "VDD", "VSS"])
    circuit.instance("G1", gates["nand2"], [first, second, middle, "VDD", "VSS"])
    circuit.instance("G2", gates["inv"], [middle, output, "VDD", "VSS"])
    return flatten(circuit)


@pytest.fixture(scope="module")
def small_block():
    devices, capacitors = two_gates("A", "B", "Y")
    ports = ["A", "B", "Y", "VDD", "VSS"]
    return compact_block("small", devices, capacitors, ports, ports, 12000, labels=True)


def test_block_routes(small_block):
    bars, rings = bars_and_rings(small_block)
    _, shorts, opens = routed_nets(small_block, bars, rings)
    box = small_block.bbox()
    print(f"small block {box.width} nm by {box.height} nm, {len(bars)} bars")
    assert shorts == [] and opens == []
    assert box.width <= 12000 + 400
    pads = {terminal.port: terminal.box for terminal in small_block.terminals}
    assert set(pads) == {"A", "B", "Y", "VDD", "VSS"}
    lowest_ring = min(placement.bbox().y0 for placement in small_block.placements if "ring" in placement.name)
    assert all(pad.y1 < lowest_ring for pad in pads.values())
    assert {port for port, _, _ in small_block.labels} == set(pads)


# Draw a mirrored block: the right half the left's image on the twin nets, wiring included
@pytest.fixture(scope="module")
def mirrored_block():
    devices, capacitors = two_gates("AP", "EN", "YP")
    twins = {"AP": "AN", "YP": "YN", "G1/S1": "G1N/S1", "MIDP": "MIDN"}
    ports = ["AP", "AN", "YP", "YN", "EN", "VDD", "VSS"]
    return compact_block("mirrored", devices, capacitors, ports, ["AP", "YP", "EN", "VDD", "VSS"], 16000,
                         twins=twins, labels=True)


def test_mirrored_block(mirrored_block):
    bars, rings = bars_and_rings(mirrored_block)
    _, shorts, opens = routed_nets(mirrored_block, bars, rings)
    pads = {terminal.port: terminal.box for terminal in mirrored_block.terminals}
    print(f"{len(bars)} bars, pads {sorted(pads)}")
    assert shorts == [] and opens == []
    assert mirror_mismatch(mirrored_block) == []
    assert pads["AP"].x1 < 0 < pads["AN"].x0 and pads["AP"].y0 == pads["AN"].y0
    assert pads["EN"].x0 < 0 < pads["EN"].x1


# Refuse a mirrored block whose port has no pad track, itself or through its twin
def test_mirrored_block_refuses_port_without_pad():
    devices, capacitors = flatten(gate_cells()["inv"])
    with pytest.raises(ValueError, match="no pad track"):
        compact_block("probe", devices, capacitors, ["A", "B", "Y", "VDD", "VSS"], ["A", "Y", "VDD", "VSS"],
                      16000, twins={"A": "Z"})
