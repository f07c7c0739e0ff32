"""StrongARM latch tests."""

import klayout.db as db
import pytest

from chutile import tech
from chutile.blocks.latch import Sizes, latch
from chutile.build import build
from chutile.circuit import Circuit, Device

from rule_checks import crossing_bridges, layer, mirror_mismatch, region, routed_nets, without_bridges
from spice_reader import read

PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Internal nodes of the StrongARM latch and its RS latch
INTERNAL = {"TAIL", "DP", "DN", "XP", "XN", "MIDP", "MIDN"}

# Least width of each input device
INPUT_WIDTH_MIN = 2000

# Largest drawn box, the latch's area target in um2
AREA_MAX_UM2 = 400

# Twin nets whose crossings of the axis are the only wires that the two halves may draw differently
CROSSING_NETS = ("XP", "XN", "OUTP", "OUTN")


def input_devices(circuit):
    """Devices whose gate is INP or INN, in the circuit and its instances, as (input net, device)."""
    found = [(device.gate, device) for device in circuit.devices if device.gate in ("INP", "INN")]
    for instance in circuit.instances:
        nets = dict(zip(instance.circuit.ports, instance.nets))
        found += [(nets[device.gate], device) for device in instance.circuit.devices
                  if nets.get(device.gate) in ("INP", "INN")]
    return found


def narrow_inputs(circuit):
    """Input devices narrower than INPUT_WIDTH_MIN, and input nets with no device."""
    found = input_devices(circuit)
    problems = [f"{net} has no input device" for net in ("INP", "INN") if net not in {gate for gate, _ in found}]
    problems += [f"{device.name} on {net} is {device.width} nm wide" for net, device in found
                 if device.width < INPUT_WIDTH_MIN]
    return problems


def stray_nets(circuit, internal):
    """Nets outside the ports and the named internal nodes, and internal nodes with fewer than two connections."""
    allowed = set(circuit.ports) | internal
    uses = {}
    for device in circuit.devices:
        for net in device.nets:
            uses[net] = uses.get(net, 0) + 1
    for instance in circuit.instances:
        for net in instance.nets:
            uses[net] = uses.get(net, 0) + 1
    problems = [f"{net} is not a net of {circuit.name}" for net in sorted(set(uses) - allowed)]
    problems += [f"{net} has {uses.get(net, 0)} connections" for net in sorted(internal) if uses.get(net, 0) < 2]
    return problems


def bars_of(circuit, cell):
    """Met2 terminals of the placed cells as (net, box), with the pair's ports named by the latch's nets."""
    renames = {instance.circuit.name: dict(zip(instance.circuit.ports, instance.nets))
               for instance in circuit.instances}
    bars = []
    for placement in cell.placements:
        nets = renames.get(placement.cell.name, {})
        bars += [(nets.get(terminal.port, terminal.port), terminal.box) for terminal in placement.terminals()]
    return bars


def ring_pads(cell):
    """The met2 pads of each guard ring, which the ring joins through its tap and met1."""
    return [[terminal.box for terminal in placement.terminals()] for placement in cell.placements
            if "ring" in placement.cell.name]


# Build the latch
def test_builds(built_latch):
    circuit, cell = built_latch
    assert circuit.name == "latch"
    box = cell.bbox()
    assert box.width > 0 and box.height > 0


# Keep the port order
def test_ports(built_latch):
    assert built_latch[0].ports == PORTS


# Make both input devices at least 2 um wide
def test_input_width(built_latch):
    assert narrow_inputs(built_latch[0]) == []


# Flag input devices just too narrow
def test_input_width_check_flags():
    circuit, _ = latch("narrow", Sizes(input_width=1960, input_fingers=4))
    assert len(narrow_inputs(circuit)) == 2


# Flag an input pair with no device on one input
def test_input_width_check_flags_missing(built_latch):
    circuit = built_latch[0]
    instance = circuit.instances[0]
    moved = [net if net != "INN" else "VSS" for net in instance.nets]
    probe = Circuit(circuit.name, circuit.ports, list(circuit.devices))
    probe.instance(instance.name, instance.circuit, moved)
    assert narrow_inputs(probe) == ["INN has no input device"]


# Keep every device on the latch's nets
def test_device_nets(built_latch):
    circuit = built_latch[0]
    assert stray_nets(circuit, INTERNAL) == []
    for child in circuit.subcircuits():
        assert stray_nets(child, set()) == []


# Flag a device on a stray net
def test_device_nets_check_flags(built_latch):
    circuit = built_latch[0]
    probe = Circuit(circuit.name, circuit.ports, list(circuit.devices), list(circuit.instances))
    probe.add(Device("STRAY", "nfet_01v8", "XP", "XPP", "VSS", "VSS", 420, 150))
    assert stray_nets(probe, INTERNAL) == ["XPP is not a net of latch"]


# Label each port on metal of its own net
def test_pin_labels(built_latch):
    circuit, cell = built_latch
    labels = {}
    for port, name, box in cell.labels:
        labels.setdefault(port, []).append((name, box))
    assert sorted(labels) == sorted(PORTS)
    nets, _, _ = routed_nets(cell, bars_of(circuit, cell), ring_pads(cell))
    for port, found in labels.items():
        for name, box in found:
            assert name in tech.LABELS, f"{port} is labelled on {name}"
            assert (region([box]) - region(nets[port].get(name, []))).is_empty(), f"{port} label is off its net"


# Route without shorts or opens
def test_routing_joins_nets(built_latch):
    circuit, cell = built_latch
    _, shorts, opens = routed_nets(cell, bars_of(circuit, cell), ring_pads(cell))
    assert shorts == []
    assert opens == []


# Close a p tap ring and an n tap ring, the n ring in its well
@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_tap_rings(built_latch, implant):
    cell = built_latch[1]
    taps = layer(cell, "tap") & layer(cell, implant)
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    assert len(rings) == 1, f"{len(rings)} closed rings of tap under {implant}"
    if implant == "nsdm":
        assert (taps - layer(cell, "nwell")).is_empty()


# Draw the right half as the mirror image of the left, crossings aside
def test_halves_mirrored(built_latch):
    circuit, cell = built_latch
    crossings = crossing_bridges(cell, bars_of(circuit, cell), CROSSING_NETS, ring_pads(cell))
    print(f"comparing the halves of the latch without {sum(len(found) for found in crossings.values())} crossings")
    assert all(len(crossings[net]) == 1 for net in CROSSING_NETS), crossings
    assert mirror_mismatch(without_bridges(cell, [box for found in crossings.values() for box in found])) == []


# Flag a latch with one bar of one half moved off the mirror
def test_halves_check_flags_moved_bar(built_latch):
    circuit, cell = built_latch
    crossings = crossing_bridges(cell, bars_of(circuit, cell), CROSSING_NETS, ring_pads(cell))
    probe = without_bridges(cell, [box for found in crossings.values() for box in found])
    bar = next(box for name, box in probe.shapes if name == "met2" and box.x1 < 0)
    probe.shapes.remove(("met2", bar))
    probe.rect("met2", bar.x0 - 50, bar.y0, bar.x1 - 50, bar.y1)
    assert any(entry.startswith("met2") for entry in mirror_mismatch(probe))


# Keep the XP and XN crossings point images of each other
def test_crossings_point_images(built_latch):
    circuit, cell = built_latch
    crossings = crossing_bridges(cell, bars_of(circuit, cell), ("XP", "XN"), ring_pads(cell))
    (plus,), (minus,) = crossings["XP"], crossings["XN"]
    middle = (plus.y0 + minus.y1) // 2
    assert (minus.x0, minus.x1) == (-plus.x1, -plus.x0)
    assert (minus.y0, minus.y1) == (2 * middle - plus.y1, 2 * middle - plus.y0)


# Hold the drawn box to the area target
def test_area(built_latch):
    box = built_latch[1].bbox()
    area = box.width * box.height / 1e6
    print(f"latch box {box.width / 1000:.2f} um by {box.height / 1000:.2f} um, {area:.2f} um2")
    assert area <= AREA_MAX_UM2


# Write the build files
def test_build_files(tmp_path, capsys):
    build(["latch"], tmp_path)
    assert "built latch" in capsys.readouterr().out
    gds = tmp_path / "gds" / "latch.gds"
    spice = tmp_path / "spice" / "latch.spice"
    assert gds.stat().st_size > 0 and spice.stat().st_size > 0

    # Read the GDS back with its port labels
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "latch"
    texts = set()
    for number, kind in tech.LABELS.values():
        index = layout.find_layer(number, kind)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    assert texts == set(PORTS)

    # Read the netlist back
    assert read(spice.read_text())["latch"]["ports"] == PORTS


# Refuse an unknown cell
def test_build_refuses_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell 'nolatch'"):
        build(["nolatch"], tmp_path)


# Refuse another kit
def test_refuses_kit():
    with pytest.raises(ValueError, match="^kit:"):
        latch(kit="nokit")
