"""Comparator tests."""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from chutile import netlist, tech
from chutile.blocks import latch as latch_block
from chutile.blocks.latch import Sizes as LatchSizes
from chutile.blocks import preamp as preamp_block
from chutile.blocks.bands import PAD_GAP
from chutile.blocks.comparator import MIRRORED, REACH, Sizes, bias
from chutile.circuit import Circuit, Device
from chutile.layout import Cell, Terminal

from rule_checks import crossing_bridges, layer, mirror_mismatch, region, routed_nets, without_bridges
from spice_reader import differences
from test_bands import closed_rings, outside_ring
from test_preamp import bars_and_groups, kit_mim_figures, labelled, missing_ports, moved_bar, off_target
from test_preamp import device_records, switch_models, traceable, transistors, unit_capacitance, wrong_sides

PORTS = ["INP", "INN", "VCM", "IBIAS", "RESET", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Signal nets drawn on the left half; their twins lie on the right
LEFT = ["INP", "O1N", "G2N", "O2P", "G3P", "O3N", "G4N", "OUTN"]

# Parts in their order up the comparator, and each stage's inputs, outputs and next stage's inputs
PARTS = ["BIAS", "STAGE1", "STAGE2", "STAGE3", "LATCH"]
STAGE_NETS = {
    "STAGE1": {"INP": "INP", "INN": "INN", "OUTP": "O1P", "OUTN": "O1N", "NEXTP": "G2P", "NEXTN": "G2N"},
    "STAGE2": {"INP": "G2P", "INN": "G2N", "OUTP": "O2P", "OUTN": "O2N", "NEXTP": "G3P", "NEXTN": "G3N"},
    "STAGE3": {"INP": "G3P", "INN": "G3N", "OUTP": "O3P", "OUTN": "O3N", "NEXTP": "G4P", "NEXTN": "G4N"},
}

# Twin maps of the cells that are routed about their axis, by their path below the comparator
TWIN_MAPS = {(): MIRRORED, ("LATCH",): latch_block.MIRRORED}
TWIN_MAPS.update({(stage,): preamp_block.MIRRORED for stage in STAGE_NETS})
TWIN_MAPS.update({(stage, "CORE"): preamp_block.MIRRORED for stage in STAGE_NETS})

# Folder of the kit's continuous models, and the oxide of the kit's nfet_01v8 as documented, 4.148 nm of relative
# permittivity 3.9, which gives 8.33 fF/um2
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "continuous"
OXIDE_NM = 4.148
OXIDE_PERMITTIVITY = 3.9
VACUUM_PERMITTIVITY = 8.8541878e-12

# Least ratio of a later coupling capacitor to the next stage's input gate capacitance
COUPLING_RATIO = 10

# Widest that the comparator may be drawn, the front end's column of three 12.5 um pixel columns, and the layout
# that the build writes
COLUMN_WIDTH_NM = 37500
BUILT_LAYOUT = Path(__file__).parent.parent / "build" / "gds" / "comparator.gds"


def drawn_width(path):
    """Width in nm of the drawn box of the single top cell of a GDS file.

    A ValueError says that the file is missing or unreadable, or holds no single top cell with shapes.
    """
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"width: cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"width: {path} has {len(tops)} top cells, not one")
    box = tops[0].bbox()
    if box.empty():
        raise ValueError(f"width: the top cell {tops[0].name} of {path} is empty")
    return round(box.width() * layout.dbu * 1000)


def width_problems(width, limit=COLUMN_WIDTH_NM):
    """A drawn width wider than the column, as text."""
    return [f"drawn {width / 1000:.3f} um wide, above the column's {limit / 1000:.3f} um"] if width > limit else []


def box_layout(path, width):
    """Write a GDS file with one top cell, one met1 box width nm wide."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, width, 1000))
    layout.write(str(path))
    return path


def oxide_capacitance(folder):
    """Gate oxide capacitance in fF/um2 of the kit's sky130_fd_pr__nfet_01v8, from toxe and epsrox of its bins.

    A ValueError says what is missing, or that the bins disagree.
    """
    try:
        text = (Path(folder) / "models_fet.spice").read_text()
    except OSError as error:
        raise ValueError(f"oxide: cannot read the kit's transistor models in {folder}: {error.strerror}") from None
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s(.*?)^\.ends sky130_fd_pr__nfet_01v8", text, re.S | re.M)
    if body is None:
        raise ValueError("oxide: no sky130_fd_pr__nfet_01v8 in the kit's transistor models")
    values = {}
    for name in ("toxe", "epsrox"):
        found = set(re.findall(rf"\b{name}\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", body.group(1)))
        if len(found) != 1:
            raise ValueError(f"oxide: sky130_fd_pr__nfet_01v8 has {len(found)} values of {name}, not one")
        values[name] = float(found.pop())
    return values["epsrox"] * VACUUM_PERMITTIVITY / values["toxe"] * 1e3


def kit_oxide_capacitance():
    """The oxide capacitance of the kit's nfet_01v8 model; a missing kit fails, as oxide_capacitance says."""
    value = oxide_capacitance(KIT_MODELS)
    print(f"oxide capacitance from the kit's nfet_01v8 model: {value:.3f} fF/um2")
    return value


def gate_capacitance(width, length, oxide):
    """Gate to source capacitance in fF of a saturated transistor of width by length nm, two thirds of W L Cox."""
    return 2 / 3 * (width / 1000) * (length / 1000) * oxide


def instance_nets(circuit):
    """Each instance's nets by its subcircuit's ports, as {instance: {port: net}}."""
    return {instance.name: dict(zip(instance.circuit.ports, instance.nets)) for instance in circuit.instances}


def chain_problems(circuit):
    """Breaks in the signal chain, as text.

    Each stage's NEXT nets must be the next stage's inputs, the latch's inputs the third stage's NEXT nets, and the
    comparator's inputs and outputs those of the first stage and the latch.
    """
    nets = instance_nets(circuit)
    found = []
    links = [(("STAGE1", "INP"), "INP"), (("STAGE1", "INN"), "INN"), (("LATCH", "OUTP"), "OUTP"),
             (("LATCH", "OUTN"), "OUTN")]
    for stage, after in zip(STAGE_NETS, ["STAGE2", "STAGE3", "LATCH"]):
        inputs = nets.get(after, {})
        links += [((stage, "NEXTP"), inputs.get("INP")), ((stage, "NEXTN"), inputs.get("INN"))]
    for (part, port), wanted in links:
        have = nets.get(part, {}).get(port)
        if have is None or have != wanted:
            found.append(f"{part} {port} is on {have}, not {wanted}")
    return found


def placement_problems(circuit, cell):
    """Parts whose placement carries other nets than their instance, or that are missing."""
    placements = {placement.name: placement for placement in cell.placements}
    found = []
    for name, nets in instance_nets(circuit).items():
        placement = placements.get(name)
        if placement is None:
            found.append(f"{name} is not placed")
            continue
        found += [f"{name} {port} is placed on {placement.net(port)}, not {net}" for port, net in nets.items()
                  if placement.net(port) != net]
    return found


def placed_terminals(cell):
    """Terminals of every placement in the cell's frame, named by its nets."""
    return [terminal for placement in cell.placements for terminal in placement.terminals()]


def unmirrored_bars(terminals, twins):
    """Terminals whose mirror image is not a terminal of the twin net."""
    have = {(terminal.port, terminal.box) for terminal in terminals}
    return [f"{terminal.port} {terminal.box}" for terminal in terminals
            if (twins.get(terminal.port, terminal.port), terminal.box.moved(0, 0, mirror=True)) not in have]


def label_problems(cell, circuit):
    """Ports labelled other than once, labels off metal, and labels off their own net's metal."""
    bars, groups = bars_and_groups(cell)
    nets, _, _ = routed_nets(traceable(cell), bars, groups)
    found = []
    counts = {}
    for port, name, box in cell.labels:
        counts[port] = counts.get(port, 0) + 1
        if name not in tech.LABELS:
            found.append(f"{port} is labelled on {name}")
        elif not (region([box]) - region(nets.get(port, {}).get(name, []))).is_empty():
            found.append(f"{port} label {box} is off its {name}")
    found += [f"{port} is labelled {counts.get(port, 0)} times" for port in circuit.ports if counts.get(port) != 1]
    found += [f"{port} is no port" for port in counts if port not in circuit.ports]
    return found


def moved_boxes(boxes, placements):
    """Boxes of a cell placed through a chain of placements, outermost last, in the outer frame."""
    for placement in placements:
        boxes = [box.moved(placement.x, placement.y, placement.mirror) for box in boxes]
    return boxes


def all_crossings(cell, path=()):
    """Bridges across the axis of every cell routed about its axis, this one included, in this cell's frame."""
    found = []
    twins = TWIN_MAPS.get(path)
    if twins is not None:
        bars, groups = bars_and_groups(cell)
        found += [box for boxes in crossing_bridges(traceable(cell), bars, sorted(twins), groups).values()
                  for box in boxes]
    for placement in cell.placements:
        inner = all_crossings(placement.cell, path + (placement.name,))
        found += moved_boxes(inner, [placement])
    return found


def part_of(cell, name):
    """The placement of a part by name."""
    (placement,) = [placement for placement in cell.placements if placement.name == name]
    return placement


@pytest.fixture(scope="module")
def crossings(built_comparator):
    """Bridges across the axis in the comparator and its parts, in the comparator's frame."""
    found = all_crossings(built_comparator[1])
    print(f"{len(found)} bridges cross the axis in the comparator and its parts")
    return found


# Build the comparator and keep its port order
def test_ports(built_comparator):
    circuit = built_comparator[0]
    assert circuit.name == "comparator" and circuit.ports == PORTS
    assert [instance.name for instance in circuit.instances] == PARTS


# Write the comparator's netlist and read it back unchanged
def test_netlist(built_comparator):
    circuit = built_comparator[0]
    assert differences(netlist.write(circuit), circuit) == []


# Flag a netlist with its ports in another order
def test_netlist_check_flags(built_comparator):
    circuit = built_comparator[0]
    text = netlist.write(circuit).replace(".subckt comparator INP INN ", ".subckt comparator INN INP ")
    assert differences(text, circuit)


# Chain the stages and the latch
def test_chain(built_comparator):
    circuit, cell = built_comparator
    assert chain_problems(circuit) == []
    assert placement_problems(circuit, cell) == []
    for stage, nets in STAGE_NETS.items():
        assert {port: instance_nets(circuit)[stage][port] for port in nets} == nets


# Flag a chain whose second stage drives the third stage's inputs crossed, and a latch on other inputs
@pytest.mark.parametrize("part, swap", [("STAGE2", {"G3P": "G3N", "G3N": "G3P"}), ("LATCH", {"G4P": "G3P"})],
                         ids=["crossed", "latch"])
def test_chain_check_flags(built_comparator, part, swap):
    circuit, cell = built_comparator
    probe = Circuit(circuit.name, circuit.ports)
    for instance in circuit.instances:
        nets = [swap.get(net, net) for net in instance.nets] if instance.name == part else instance.nets
        probe.instance(instance.name, instance.circuit, nets)
    assert chain_problems(probe)
    assert placement_problems(probe, cell)


# Keep each signal on its side, by the x of the placed terminals
def test_sides(built_comparator):
    cell = built_comparator[1]
    assert sorted(LEFT + [MIRRORED[net] for net in LEFT]) == sorted(MIRRORED)
    terminals = placed_terminals(cell)
    assert {net for net in LEFT if any(terminal.port == net for terminal in terminals)} == set(LEFT)
    assert wrong_sides(terminals, LEFT, MIRRORED) == []


# Flag a comparator whose second stage is placed unmirrored
def test_sides_check_flags(built_comparator):
    cell = built_comparator[1]
    placement = part_of(cell, "STAGE2")
    flipped = Cell("probe")
    flipped.place(placement.cell, "STAGE2", placement.x, placement.y, not placement.mirror, placement.nets)
    assert wrong_sides(placed_terminals(flipped), LEFT, MIRRORED)


# Leave every part's cells without labels and label each port once on metal of its net
def test_labels(built_comparator):
    circuit, cell = built_comparator
    assert [name for placement in cell.placements for name in labelled(placement.cell)] == []
    assert label_problems(cell, circuit) == []


# Flag a part with a label, a port labelled twice, and a label off its net
def test_labels_check_flags(built_comparator):
    circuit, cell = built_comparator
    probe = Cell("probe", list(cell.shapes), list(cell.placements), list(cell.terminals), list(cell.labels))
    port, name, box = probe.labels[0]
    probe.labels.append((port, name, box))
    probe.labels[1] = (probe.labels[1][0], probe.labels[1][1], box)
    problems = label_problems(probe, circuit)
    assert any("labelled 2 times" in entry for entry in problems)
    assert any(entry.startswith(f"{probe.labels[1][0]} label") for entry in problems)
    part, top = Cell("part"), Cell("top")
    part.pin("VSS", "met2", box)
    top.place(part, "PART")
    assert labelled(top) == ["part"]


# Join every net between the parts without shorts or opens
def test_routing(built_comparator):
    cell = built_comparator[1]
    bars, groups = bars_and_groups(cell)
    _, shorts, opens = routed_nets(traceable(cell), bars, groups)
    assert shorts == [] and opens == []


def _pair_diffusion(cell):
    """Diffusion of the first stage's input pair in the comparator's frame."""
    stage = part_of(cell, "STAGE1")
    core = part_of(stage.cell, "CORE")
    (pair,) = [placement for placement in core.cell.placements if placement.name.endswith("_pair")]
    return region(moved_boxes(pair.cell.boxes("diff"), [pair, core, stage]))


def _rings(cell, part, implant):
    """Closed rings of tap under an implant in one part, in the comparator's frame."""
    probe = Cell("probe")
    placement = part_of(cell, part)
    probe.place(placement.cell, part, placement.x, placement.y, placement.mirror)
    return closed_rings(probe, implant)


# Surround the first stage's input pair by a p tap ring
def test_first_pair_ring(built_comparator):
    cell = built_comparator[1]
    diffusion = _pair_diffusion(cell)
    rings = [ring for ring in _rings(cell, "STAGE1", "psdm") if outside_ring(ring, diffusion) == []]
    assert not diffusion.is_empty() and len(rings) == 1


# Flag a first stage without its p tap ring
def test_first_pair_ring_check_flags(built_comparator):
    cell = built_comparator[1]
    stage = part_of(cell, "STAGE1")
    core = part_of(stage.cell, "CORE")
    bare_core = Cell("core", list(core.cell.shapes), [placement for placement in core.cell.placements
                                                      if not placement.name.endswith("ring_vss")])
    bare_stage = Cell("stage")
    bare_stage.place(bare_core, "CORE", core.x, core.y, core.mirror)
    probe = Cell("probe")
    probe.place(bare_stage, "STAGE1", stage.x, stage.y, stage.mirror)
    rings = [ring for ring in _rings(probe, "STAGE1", "psdm") if outside_ring(ring, _pair_diffusion(cell)) == []]
    assert rings == []


# Surround the latch's n devices by a p tap ring and its p devices by an n tap ring in its well
@pytest.mark.parametrize("implant, devices", [("psdm", "nsdm"), ("nsdm", "psdm")])
def test_latch_rings(built_comparator, implant, devices):
    cell = built_comparator[1]
    (ring,) = _rings(cell, "LATCH", implant)
    placement = part_of(cell, "LATCH")
    probe = Cell("probe")
    probe.place(placement.cell, "LATCH", placement.x, placement.y, placement.mirror)
    diffusion = layer(probe, "diff") & layer(probe, devices)
    assert not diffusion.is_empty() and outside_ring(ring, diffusion) == []
    if implant == "nsdm":
        assert (db.Region(ring) - layer(probe, "nwell")).is_empty()


# Flag a latch without its n tap ring
def test_latch_rings_check_flags(built_comparator):
    placement = part_of(built_comparator[1], "LATCH")
    bare = Cell("latch", list(placement.cell.shapes), [inner for inner in placement.cell.placements
                                                        if not inner.name.endswith("ring_vdd")])
    probe = Cell("probe")
    probe.place(bare, "LATCH", placement.x, placement.y, placement.mirror)
    assert closed_rings(probe, "nsdm") == [] and len(closed_rings(probe, "psdm")) == 1


# Place every part's terminals as mirror images of their twins' terminals
def test_bars_mirrored(built_comparator):
    assert unmirrored_bars(placed_terminals(built_comparator[1]), MIRRORED) == []


# Flag a terminal on the wrong net
def test_bars_mirrored_check_flags(built_comparator):
    terminals = placed_terminals(built_comparator[1])
    index = next(index for index, terminal in enumerate(terminals) if terminal.port == "G3P")
    terminals[index] = Terminal("G3N", terminals[index].layer, terminals[index].box)
    assert len(unmirrored_bars(terminals, MIRRORED)) == 2


# Draw the built comparator within the front end's column
def test_width():
    width = drawn_width(BUILT_LAYOUT)
    print(f"{BUILT_LAYOUT.name} is drawn {width / 1000:.3f} um wide")
    assert width_problems(width) == []


# Pass a box exactly as wide as the column and flag one 5 nm wider
@pytest.mark.parametrize("width, flagged", [(COLUMN_WIDTH_NM, False), (COLUMN_WIDTH_NM + 5, True)],
                         ids=["at", "past"])
def test_width_check_flags(tmp_path, width, flagged):
    measured = drawn_width(box_layout(tmp_path / "probe.gds", width))
    assert measured == width
    assert bool(width_problems(measured)) == flagged


# Refuse a missing layout, a garbled one and one without shapes
@pytest.mark.parametrize("content, message", [(None, "cannot read"), (b"not a layout", "cannot read"),
                                              ("empty", "is empty")], ids=["missing", "garbled", "empty"])
def test_width_refuses(tmp_path, content, message):
    path = tmp_path / "probe.gds"
    if content == "empty":
        layout = db.Layout()
        layout.create_cell("probe")
        layout.write(str(path))
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(ValueError, match=message):
        drawn_width(path)


# Hold the latch's inputs at VCM with reset nfets and pfets of the latch's switch sizes
def test_latch_input_reset(built_comparator):
    assert latch_reset_records(built_comparator[0]) == expected_latch_resets()


# Flag a latch whose reset switch holds an inner node
def test_latch_input_reset_check_flags(built_comparator):
    circuit = built_comparator[0]
    probe = Circuit(circuit.name, circuit.ports)
    for instance in circuit.instances:
        inner = instance.circuit
        if instance.name == "LATCH":
            inner = Circuit(inner.name, inner.ports, [
                Device(device.name, device.model, "DP" if device.drain == "INP" else device.drain, device.gate,
                       "DP" if device.source == "INP" else device.source, device.body, device.width, device.length,
                       device.fingers)
                for device in inner.devices], list(inner.instances))
        probe.instance(instance.name, inner, instance.nets)
    assert latch_reset_records(probe) != expected_latch_resets()


# Draw the latch's reset switches as an nfet on RESET beside a pfet on RESETB, as the stages' are
def test_latch_reset_switches_both_kinds(built_comparator):
    latch = next(instance.circuit for instance in built_comparator[0].instances if instance.name == "LATCH")
    assert switch_models(latch) == sorted([("RESET", preamp_block.SWITCH_N)] * 2
                                          + [("RESETB", preamp_block.SWITCH_P)] * 2)


def latch_reset_records(circuit):
    """Records of the latch's transistors on RESET or RESETB."""
    latch = next(instance.circuit for instance in circuit.instances if instance.name == "LATCH")
    return [record for record in device_records(transistors(latch)) if record[1] in ("RESET", "RESETB")]


def expected_latch_resets():
    """Records of the reset nfets and pfets that the latch's inputs need."""
    sizes = LatchSizes()
    fingers = sizes.switch_fingers
    return sorted([("nfet", "RESET", (held, "VCM"), "VSS", sizes.switch_n_width * fingers, sizes.switch_n_length,
                    fingers) for held in ("INN", "INP")] +
                  [("pfet", "RESETB", (held, "VCM"), "VDD", sizes.switch_p_width * fingers, sizes.switch_p_length,
                    fingers) for held in ("INN", "INP")])


# Give the bias block its diode, leg and pfet diode in units and the inverter of RESET, half of each on either side
def test_bias_devices(comparator_parts):
    sizes = Sizes()
    records = device_records(transistors(comparator_parts["BIAS"][0]))
    unit = ("VSS", sizes.unit_width, sizes.unit_length, 1)
    inverter = [("nfet", "RESET", ("RESETB", "VSS"), "VSS", sizes.inverter_n_width, sizes.inverter_length, 1),
                ("pfet", "RESET", ("RESETB", "VDD"), "VDD", sizes.inverter_p_width, sizes.inverter_length, 1)]
    assert records == sorted(
        [("nfet", "IBIAS", ("IBIAS", "VSS"), *unit)] * sizes.bias_units
        + [("nfet", "IBIAS", ("PB", "VSS"), *unit)] * sizes.leg_units
        + [("pfet", "PB", ("PB", "VDD"), "VDD", sizes.unit_width, sizes.unit_length, 1)] * sizes.pbias_units
        + inverter * 2)


# Refuse an odd unit count, which the block cannot split about its axis
def test_bias_refuses_odd_units():
    with pytest.raises(ValueError, match="even"):
        bias("odd", Sizes(leg_units=3))


# Draw the whole comparator, bias block included, as its own mirror image, the bridges across the axis aside
def test_halves_mirrored(built_comparator, crossings):
    assert mirror_mismatch(without_bridges(built_comparator[1], crossings)) == []


# Flag a comparator with one bar of the left half moved off the mirror
def test_halves_check_flags(built_comparator, crossings):
    cell = built_comparator[1]
    assert any(entry.startswith("met2") for entry in mirror_mismatch(moved_bar(without_bridges(cell, crossings))))


# Give the first stage its load and coupling capacitance
@pytest.mark.parametrize("prefix, target", [("CL", 600), ("CC", 200)])
def test_first_stage_capacitors(built_comparator, prefix, target):
    circuit = next(instance.circuit for instance in built_comparator[0].instances if instance.name == "STAGE1")
    figures = kit_mim_figures()
    for side in ("N", "P"):
        (instance,) = [instance for instance in circuit.instances if instance.name == f"{prefix}{side}"]
        (device,) = instance.circuit.devices
        value = unit_capacitance(device.width, device.length, figures)
        print(f"{prefix}{side} of the first stage: {value:.1f} fF")
        assert not off_target(value, target)


def input_gate(circuit, part):
    """The device on a part's INP input, with the part's circuit."""
    part_circuit = next(instance.circuit for instance in circuit.instances if instance.name == part)
    (device,) = [device for device in transistors(part_circuit) if device.gate == "INP"]
    return device


def coupling_ratios(circuit, oxide, figures):
    """Each later coupling capacitor over the input gate capacitance of the part after it, as (stage, ratio)."""
    ratios = []
    for stage, after in (("STAGE2", "STAGE3"), ("STAGE3", "LATCH")):
        part = next(instance.circuit for instance in circuit.instances if instance.name == stage)
        (device,) = next(instance.circuit for instance in part.instances if instance.name == "CCN").devices
        gate = input_gate(circuit, after)
        ratios.append((stage, unit_capacitance(device.width, device.length, figures)
                       / gate_capacitance(gate.width, gate.length, oxide)))
    return ratios


# Make the later coupling capacitors at least 10 times the next stage's input gate capacitance
def test_coupling_over_next_input(built_comparator):
    ratios = coupling_ratios(built_comparator[0], kit_oxide_capacitance(), kit_mim_figures())
    for stage, ratio in ratios:
        print(f"{stage} coupling is {ratio:.1f} times the next input's gate capacitance")
    assert [stage for stage, ratio in ratios if ratio < COUPLING_RATIO] == []


def _widened(circuit, scale):
    """A copy of a circuit whose input pairs, at any depth, are scale times wider."""
    if circuit.name.endswith("_pair"):
        return Circuit(circuit.name, circuit.ports, [Device(
            device.name, device.model, device.drain, device.gate, device.source, device.body, device.width * scale,
            device.length, device.fingers) for device in circuit.devices])
    copy = Circuit(circuit.name, circuit.ports, list(circuit.devices))
    for instance in circuit.instances:
        copy.instance(instance.name, _widened(instance.circuit, scale), instance.nets)
    return copy


# Flag the coupling before a part whose input pair is made wide enough, and only that one
@pytest.mark.parametrize("part, scale, flagged", [("LATCH", 4, "STAGE3"), ("STAGE3", 10, "STAGE2")])
def test_coupling_check_flags(built_comparator, part, scale, flagged):
    circuit = built_comparator[0]
    probe = Circuit(circuit.name, circuit.ports)
    for instance in circuit.instances:
        inner = _widened(instance.circuit, scale) if instance.name == part else instance.circuit
        probe.instance(instance.name, inner, instance.nets)
    ratios = coupling_ratios(probe, kit_oxide_capacitance(), kit_mim_figures())
    assert [stage for stage, ratio in ratios if ratio < COUPLING_RATIO] == [flagged]


# Work out two thirds of W L Cox
def test_gate_capacitance_by_hand():
    print("4 um by 0.15 um at 8.325 fF/um2 is 3.33 fF")
    assert gate_capacitance(4000, 150, 8.325) == pytest.approx(3.33)


def _fet_models(folder, text):
    (folder / "models_fet.spice").write_text(text)
    return folder


NFET_MODEL = (".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n.model nshort_model.1 nmos\n"
              "+ rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9\n.model nshort_model.2 nmos\n"
              "+ rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9\n.ends sky130_fd_pr__nfet_01v8\n")


# Read the oxide of a model folder, and the kit's as documented
def test_oxide_capacitance_read(tmp_path):
    value = oxide_capacitance(_fet_models(tmp_path, NFET_MODEL))
    assert value == pytest.approx(8.325, abs=0.001)
    assert kit_oxide_capacitance() == pytest.approx(value)
    documented = OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / (OXIDE_NM * 1e-9) * 1e3
    assert kit_oxide_capacitance() == pytest.approx(documented, rel=1e-3)


# Refuse bins that disagree, a missing oxide, a missing device and a missing folder
@pytest.mark.parametrize("text, message", [
    (NFET_MODEL.replace("toxe = 4.148E-9", "toxe = 4.2E-9", 1), "2 values of toxe"),
    (NFET_MODEL.replace("epsrox = 3.9 ", ""), "0 values of epsrox"),
    (NFET_MODEL.replace("nfet_01v8", "pfet_01v8"), "no sky130_fd_pr__nfet_01v8"),
], ids=["bins-disagree", "no-permittivity", "no-device"])
def test_oxide_capacitance_refuses_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=f"^oxide: .*{message}"):
        oxide_capacitance(_fet_models(tmp_path, text))


def test_oxide_capacitance_refuses_missing(tmp_path):
    with pytest.raises(ValueError, match="^oxide: cannot read"):
        oxide_capacitance(tmp_path / "nokit")


# Latch inside the comparator

@pytest.fixture(scope="module")
def latch_part(comparator_parts):
    """The latch as the comparator built it, with pads reaching REACH."""
    return comparator_parts["LATCH"][:2]


def pad_problems(cell, reach):
    """Problems of the latch's terminals, as text.

    Every terminal must be a ring's pad or a pad outside the rings' tap, of part "latch". STROBE, VSS and VDD need a
    pad across reach nm either side, and INP and INN one pad each that ends PAD_GAP / 2 from the axis.
    """
    rings = [placement for placement in cell.placements if "ring" in placement.name]
    ring_pads = {(terminal.port, terminal.box) for placement in rings for terminal in placement.terminals()}
    inside = [region(moved_boxes(placement.cell.boxes("tap"), [placement])).bbox() for placement in rings]
    found = []
    for terminal in cell.terminals:
        own = ("met2", terminal.box) in cell.shapes
        outside = all(terminal.box.y1 < box.bottom or terminal.box.y0 > box.top for box in inside)
        if (terminal.port, terminal.box) not in ring_pads and not (own and outside):
            found.append(f"{terminal.port} {terminal.box} is neither a ring's pad nor a pad outside the rings")
        if terminal.part != "latch":
            found.append(f"{terminal.port} {terminal.box} is of part {terminal.part}")
    for port in ("STROBE", "VSS", "VDD"):
        if not any((terminal.box.x0, terminal.box.x1) == (-reach, reach) for terminal in cell.terminals
                   if terminal.port == port):
            found.append(f"{port} has no pad across {reach} nm either side")
    for port, side in (("INP", -1), ("INN", 1)):
        pads = [terminal.box for terminal in cell.terminals if terminal.port == port and ("met2", terminal.box)
                in cell.shapes]
        if len(pads) != 1 or (pads[0].x1 if side < 0 else -pads[0].x0) != -PAD_GAP // 2:
            found.append(f"{port} pads {pads} do not end {PAD_GAP // 2} nm from the axis on their side")
    return found


# Offer the pads and the rings' pads as the latch's only terminals, every port, no labels
def test_latch_terminals(latch_part):
    circuit, cell = latch_part
    assert circuit.ports == latch_block.INPUT_RESET_PORTS
    assert labelled(cell) == []
    assert missing_ports(cell, latch_block.INPUT_RESET_PORTS) == []
    assert pad_problems(cell, REACH) == []


# Flag a latch pad short of the reach, a terminal inside the rings and one of another part
def test_latch_terminals_check_flags(latch_part):
    cell = latch_part[1]
    strobe = next(terminal for terminal in cell.terminals if terminal.port == "STROBE")
    inner = next(terminal for placement in cell.placements if "ring" not in placement.name
                 for terminal in placement.terminals())
    probe = Cell("probe", list(cell.shapes), list(cell.placements), list(cell.terminals))
    probe.terminals[probe.terminals.index(strobe)] = Terminal("STROBE", "met2", strobe.box, "core")
    probe.terminals.append(Terminal(inner.port, "met2", inner.box, "latch"))
    problems = pad_problems(probe, REACH + 5)
    assert any("of part core" in entry for entry in problems)
    assert any("neither" in entry for entry in problems)
    assert any("no pad across" in entry for entry in problems)


# Route the latch with its pads without shorts or opens
def test_latch_routing(latch_part):
    cell = latch_part[1]
    bars, groups = bars_and_groups(cell)
    _, shorts, opens = routed_nets(traceable(cell), bars, groups)
    assert shorts == [] and opens == []


# Draw the latch with its pads as its own mirror image, its crossings aside
def test_latch_halves_mirrored(latch_part):
    cell = latch_part[1]
    removed = all_crossings(cell, ("LATCH",))
    assert mirror_mismatch(without_bridges(cell, removed)) == []
