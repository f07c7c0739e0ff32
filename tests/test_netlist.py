"""Netlister tests."""

import re

import pytest

from chutile import netlist
from chutile.circuit import Circuit
from chutile.primitives.mos import mos, row_devices
from chutile.primitives.pair import pair

from spice_reader import differences, read

NFET = "sky130_fd_pr__nfet_01v8"

# Circuits to netlist, by id
CIRCUITS = {
    "mos-420x150x1": lambda: mos("m", "nfet_01v8", 420, 150, 1)[0],
    "mos-3000x500x3-dummies": lambda: mos("m", "nfet_01v8", 3000, 500, 3, dummies=True)[0],
    "mos-pfet-10000x1000x4-tap": lambda: mos("m", "pfet_01v8", 10000, 1000, 4, body_tap=True)[0],
    "pair-840x150x2": lambda: pair("p", "nfet_01v8", 840, 150, 2)[0],
    "pair-8000x300x8-centroid": lambda: pair("p", "nfet_01v8", 8000, 300, 8, "centroid")[0],
}


def _circuit(name, built_latch):
    return built_latch[0] if name == "latch" else CIRCUITS[name]()


# Match ports, devices and instances to the circuit
@pytest.mark.parametrize("name", list(CIRCUITS) + ["latch"])
def test_subcircuits_match_circuit(name, built_latch):
    circuit = _circuit(name, built_latch)
    text = netlist.write(circuit)
    assert differences(text, circuit) == []


# Refuse m on every line
@pytest.mark.parametrize("name", list(CIRCUITS) + ["latch"])
def test_no_multiplier(name, built_latch):
    text = netlist.write(_circuit(name, built_latch))
    assert not re.search(r"(^|\s)m\s*=", text, flags=re.I | re.M)


# Write total width in um
@pytest.mark.parametrize("width, fingers, written", [(420, 1, "w=0.42"), (3000, 3, "w=3"), (10000, 4, "w=10")])
def test_width_is_total_in_microns(width, fingers, written):
    circuit, _ = mos("m", "nfet_01v8", width, 150, fingers)
    line = next(line for line in netlist.write(circuit).splitlines() if line.startswith("XM1 "))
    assert f" {written} " in f" {line} ", line
    assert f" nf={fingers}" in line


# Sum fingers per gate net, with the larger group on either side
@pytest.mark.parametrize("columns, gates", [
    (["S", "D", "S", "D", "S"], ["A", "A", "A", "B"]),
    (["S", "D", "S", "D", "S"], ["B", "A", "A", "A"]),
    (["S", "D", "S", "D", "S"], ["B", "B", "B", "A"]),
    (["S", "D", "S", "D", "S"], ["A", "B", "B", "B"]),
    (["D", "S", "D", "S", "D"], ["A", "A", "A", "B"]),
    (["D", "S", "D", "S", "D"], ["B", "A", "A", "A"]),
], ids=["S-AAAB", "S-BAAA", "S-BBBA", "S-ABBB", "D-AAAB", "D-BAAA"])
def test_row_devices_sum_fingers(columns, gates):
    devices = row_devices("M", NFET, 500, 150, columns, gates, "VSS")
    by_gate = {}
    for device in devices:
        assert device.gate not in by_gate, f"gate {device.gate} has two devices"
        by_gate[device.gate] = device
    assert set(by_gate) == set(gates)
    for gate, device in by_gate.items():
        count = gates.count(gate)
        assert (device.fingers, device.width) == (count, 500 * count), device
        assert {device.drain, device.source} == {"S", "D"}
        assert device.body == "VSS"


# Keep the devices of a row with dummies
def test_row_devices_dummies():
    devices = row_devices("M", NFET, 500, 150, ["S", "D", "S"], ["A", "A"], "VSS", dummies=True)
    dummies = [device for device in devices if device.name.startswith("MD")]
    assert [(device.drain, device.gate, device.source, device.fingers) for device in dummies] == \
        [("S", "S", "S", 1), ("S", "S", "S", 1)]


# Refuse two different subcircuits of one name
def test_refuses_duplicate_subcircuit_names():
    first, _ = mos("same", "nfet_01v8", 420, 150)
    second, _ = mos("same", "pfet_01v8", 420, 150)
    top = Circuit("top", ["A"])
    top.instance("X1", first, ["A", "A", "A", "A"])
    top.instance("X2", second, ["A", "A", "A", "A"])
    with pytest.raises(ValueError, match="same"):
        netlist.write(top)


# Check that the comparison catches a garbled netlist
def _pair_text():
    circuit, _ = pair("p", "nfet_01v8", 840, 150, 2)
    return circuit, netlist.write(circuit)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".subckt p DA GA DB GB S B", ".subckt p GA DA DB GB S B"),
    lambda text: text.replace(".subckt p DA GA DB GB S B", ".subckt p DA GA DB GB S"),
    lambda text: text.replace("w=0.84", "w=0.42"),
    lambda text: text.replace("nf=2", "nf=1", 1),
    lambda text: text.replace("w=0.84 l=0.15 nf=2", "w=0.42 l=0.15 nf=1 m=2", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMB ")),
    lambda text: text.replace("XMA DA GA S B", "XMA DA GA S S"),
    lambda text: text.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 1),
], ids=["ports-swapped", "port-missing", "finger-width", "fingers", "multiplier", "device-missing", "net",
        "model"])
def test_comparison_flags_garbled(garble):
    circuit, text = _pair_text()
    assert differences(garble(text), circuit)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends p", ""),
    lambda text: text.replace(" nf=2", "", 1),
    lambda text: text.replace("XMA DA GA S B", "XMA DA GA S"),
    lambda text: text.replace(".subckt p", "MA p"),
], ids=["no-ends", "no-nf", "three-nets", "bad-card"])
def test_reader_refuses_garbled(garble):
    _, text = _pair_text()
    with pytest.raises(ValueError):
        read(garble(text))


# Flag an instance with the wrong net count
def test_comparison_flags_instance_nets(built_latch):
    circuit = built_latch[0]
    text = netlist.write(circuit).replace(" TAIL VSS latch_pair", " TAIL latch_pair")
    assert any("XPAIR has 5 nets" in line for line in differences(text, circuit))
