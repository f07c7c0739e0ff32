"""Preamplifier stage tests."""

import os
import re
from pathlib import Path

import pytest

from chutile import netlist, tech
from chutile.blocks.comparator import Sizes
from chutile.blocks.preamp import (MIRRORED, REACH, SWITCH_N, SWITCH_P, capacitor, core_ports, stage_ports,
                                   switch_columns)
from chutile.circuit import Circuit, Device
from chutile.layout import Box, Cell, Terminal
from chutile.primitives.mos import BAR

from rule_checks import crossing_bridges, layer, mirror_mismatch, not_enclosed, region, routed_nets
from rule_checks import without_bridges
from spice_reader import differences, read

R = tech.RULES

# The comparator's stages, built with it, and their sizes
STAGES = ["STAGE1", "STAGE2", "STAGE3"]
SIZES = dict(zip(STAGES, Sizes().stages))

# Stages that hold reset switches on their own inputs: all but the first, whose inputs the array's top plates hold
RESET = {"STAGE1": False, "STAGE2": True, "STAGE3": True}

# Nets of the left half of a stage, whose twins lie on the right, and those of its core, where the clamps join
# the two outputs on both sides
LEFT = ["INP", "OUTN", "NEXTN"]
CORE_LEFT = ["INP"]

# Folder of the kit's continuous models
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "continuous"

# The kit's nominal MIM figures as its documentation gives them, 2 fF/um2 over the capm grown by 0.15 um on each
# side, which is 2 fF/um2 of area and 0.15 fF/um of perimeter; the kit's models are held to them
MIM_AREA = 2.0
MIM_GROWTH = 0.15

# Capacitance targets in fF of the first stage's MIM units, as (kind, target), and their tolerance. The later
# coupling capacitors are held to the next stage's input capacitance instead, in the comparator's tests.
TARGETS = [("load", 600), ("coupling", 200)]
TOLERANCE = 0.03


def mim_figures(folder):
    """Area capacitance in fF/um2 and edge growth in um of the kit's MIM model, from its model folder.

    The model file must state the capacitance as the area constant times the capm sides, each grown by the edge
    constant, and the nominal parameter file must give both constants. A ValueError says what is missing.
    """
    folder = Path(folder)
    try:
        model = (folder / "models_capacitors.spice").read_text()
        parameters = (folder / "parameters_cap_nom.spice").read_text()
    except OSError as error:
        raise ValueError(f"mim figures: cannot read the kit's MIM model in {folder}: {error.strerror}") from None

    # Check the model's form
    body = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s(.*?)\.ends", model, re.S)
    forms = [r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", r"lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}",
             r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc"]
    if body is None or not all(re.search(form, body.group(1)) for form in forms):
        raise ValueError("mim figures: the kit's sky130_fd_pr__cap_mim_m3_1 is not area times grown sides")

    # Read the nominal constants
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", parameters, re.M)
        if found is None:
            raise ValueError(f"mim figures: no value of {name} in the kit's nominal parameters")
        values[name] = float(found.group(1))
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def kit_mim_figures():
    """The MIM figures of the kit's nominal models; a missing kit fails, as mim_figures says."""
    figures = mim_figures(KIT_MODELS)
    print(f"MIM figures from the kit's nominal models: {figures[0]:g} fF/um2, sides grown by {figures[1]:g} um")
    return figures


def unit_capacitance(width, length, figures):
    """Capacitance in fF of a MIM unit of width by length nm."""
    area, growth = figures
    return area * (width / 1000 + growth) * (length / 1000 + growth)


def transistors(circuit):
    """Transistors of a circuit and of its instances' circuits, named by the circuit's nets."""
    found = [device for device in circuit.devices if isinstance(device, Device)]
    for instance in circuit.instances:
        nets = dict(zip(instance.circuit.ports, instance.nets))
        for device in transistors(instance.circuit):
            found.append(Device(f"{instance.name}/{device.name}", device.model, nets.get(device.drain, device.drain),
                                nets.get(device.gate, device.gate), nets.get(device.source, device.source),
                                nets.get(device.body, device.body), device.width, device.length, device.fingers))
    return found


def device_records(devices):
    """Sorted records (kind, gate, channel nets, body, width, length, fingers) of transistors."""
    return sorted((device.kind, device.gate, tuple(sorted((device.drain, device.source))), device.body,
                   device.width, device.length, device.fingers) for device in devices)


def expected_core(sizes, input_reset=True):
    """Records of the transistors that a stage core of these sizes must hold, both halves, with the reset switches
    on its own inputs where it has them."""
    finger = sizes.input_width // sizes.input_fingers
    found = [
        # Input pair and its dummies on the tail
        ("nfet", "INP", ("OUTN", "TAIL"), "VSS", sizes.input_width, sizes.input_length, sizes.input_fingers),
        ("nfet", "INN", ("OUTP", "TAIL"), "VSS", sizes.input_width, sizes.input_length, sizes.input_fingers),
        ("nfet", "TAIL", ("TAIL", "TAIL"), "VSS", finger, sizes.input_length, 1),
        ("nfet", "TAIL", ("TAIL", "TAIL"), "VSS", finger, sizes.input_length, 1),
        # Tail units on IBIAS
        ("nfet", "IBIAS", ("TAIL", "VSS"), "VSS", sizes.unit_n_width * sizes.tail_units, sizes.unit_n_length,
         sizes.tail_units),
    ]
    for output, held in (("OUTN", "INP"), ("OUTP", "INN")):
        found += [
            # Diode load, starving units on PB, clamp with its gate on its own side
            ("pfet", output, (output, "VDD"), "VDD", sizes.diode_width, sizes.diode_length, 2),
            ("pfet", "PB", (output, "VDD"), "VDD", sizes.unit_p_width * sizes.starve_units, sizes.unit_p_length,
             sizes.starve_units),
            ("nfet", output, ("OUTN", "OUTP"), "VSS", sizes.clamp_width, sizes.clamp_length, 1),
        ]
        if input_reset:
            found += [
                ("nfet", "RESET", tuple(sorted((held, "VCM"))), "VSS", sizes.switch_n_width * sizes.switch_fingers,
                 sizes.switch_n_length, sizes.switch_fingers),
                ("pfet", "RESETB", tuple(sorted((held, "VCM"))), "VDD", sizes.switch_p_width * sizes.switch_fingers,
                 sizes.switch_p_length, sizes.switch_fingers),
            ]
    return sorted(found)


def polarity_problems(circuit):
    """Input devices whose drain is not the opposite output: INP's must drain OUTN and INN's OUTP."""
    wanted = {"INP": "OUTN", "INN": "OUTP"}
    found = [device for device in transistors(circuit) if device.gate in wanted]
    problems = [f"{net} has no device" for net in wanted if net not in {device.gate for device in found}]
    problems += [f"{device.name} on {device.gate} drains {device.drain}" for device in found
                 if device.drain != wanted[device.gate]]
    return problems


def wrong_sides(terminals, left, twins):
    """Terminals of the left nets that reach right of the axis, and of their twins that reach left of it."""
    right = {twins[net] for net in left}
    return [f"{terminal.port} {terminal.box}" for terminal in terminals
            if (terminal.port in left and terminal.box.x1 > 0) or (terminal.port in right and terminal.box.x0 < 0)]


def labelled(cell):
    """Names of the cell and the cells below it that carry labels."""
    found = [cell.name] if cell.labels else []
    for placement in cell.placements:
        found += [name for name in labelled(placement.cell) if name not in found]
    return found


def missing_ports(cell, ports):
    """Ports without a terminal of the cell."""
    have = {terminal.port for terminal in cell.terminals}
    return [port for port in ports if port not in have]


def traceable(cell):
    """A flat copy of the cell's met2 to met4 and their vias, without the via3 that lands on capm.

    Such a via3 joins met4 to the capm, the capacitor's top plate, and not to the met3 plate under it.
    """
    copy = Cell(f"{cell.name}_traced")
    capm = layer(cell, "capm")
    for name in ("met2", "met3", "met4", "via2", "via3"):
        for box in cell.boxes(name):
            if name != "via3" or (region([box]) & capm).is_empty():
                copy.rect(name, box.x0, box.y0, box.x1, box.y1)
    return copy


def bars_and_groups(cell):
    """Met2 terminals of the placed cells and of the cell itself as (net, box), and the groups joined below.

    The cells below join a ring's pads, and a cell's terminals of one port with the same part.
    """
    bars = [(terminal.port, terminal.box) for terminal in cell.terminals]
    groups = {}
    for placement in cell.placements:
        for terminal in placement.terminals():
            bars.append((terminal.port, terminal.box))
            if "ring" in placement.name:
                groups.setdefault((placement.name, None), []).append(terminal.box)
            elif terminal.part is not None:
                groups.setdefault((placement.name, terminal.port, terminal.part), []).append(terminal.box)
    return bars, [boxes for boxes in groups.values() if len(boxes) > 1]


def halves_mismatch(cell, twins):
    """Mirror mismatch of a routed cell once the bridges of twin nets across the axis are taken out, and those."""
    bars, groups = bars_and_groups(cell)
    crossings = crossing_bridges(traceable(cell), bars, sorted(twins), groups)
    removed = [box for found in crossings.values() for box in found]
    return mirror_mismatch(without_bridges(cell, removed)), {net: found for net, found in crossings.items() if found}


def moved_bar(cell):
    """A flat copy of the cell with its leftmost met2 bar of the left half moved 50 nm left."""
    copy = without_bridges(cell, [])
    bar = min((box for name, box in copy.shapes if name == "met2" and box.x1 < 0), key=lambda box: (box.x0, box.y0))
    copy.shapes.remove(("met2", bar))
    copy.rect("met2", bar.x0 - 50, bar.y0, bar.x1 - 50, bar.y1)
    return copy


@pytest.fixture(scope="module")
def stages(comparator_parts):
    """Each stage of the built comparator as {name: (circuit, cell)}."""
    return {name: comparator_parts[name][:2] for name in STAGES}


@pytest.fixture(scope="module")
def cores(stages):
    """Each stage's core as {name: (circuit, cell)}."""
    found = {}
    for name, (circuit, cell) in stages.items():
        (instance,) = [instance for instance in circuit.instances if instance.name == "CORE"]
        (placement,) = [placement for placement in cell.placements if placement.name == "CORE"]
        found[name] = (instance.circuit, placement.cell)
    return found


# Core

# Hold the pair, tail, loads, starving units, clamps and, after the first stage, the reset switches of the inputs
@pytest.mark.parametrize("stage", STAGES)
def test_core_devices(cores, stage):
    circuit = cores[stage][0]
    assert circuit.ports == core_ports(RESET[stage])
    assert device_records(transistors(circuit)) == expected_core(SIZES[stage], RESET[stage])


# Flag a core whose reset switch hangs on the wrong net, and a first stage with reset switches
def test_core_devices_check_flags(cores):
    circuit = cores["STAGE3"][0]
    probe = Circuit(circuit.name, circuit.ports, list(circuit.devices), list(circuit.instances))
    device = next(device for device in probe.devices if device.gate == "RESETB")
    probe.devices[probe.devices.index(device)] = Device(device.name, device.model, "OUTP", "RESETB", "VCM",
                                                        "VDD", device.width, device.length)
    assert device_records(transistors(probe)) != expected_core(SIZES["STAGE3"])
    first = cores["STAGE1"][0]
    assert device_records(transistors(first)) != expected_core(SIZES["STAGE1"], True)


def switch_models(circuit):
    """Gate and model of each of a part's transistors on RESET or RESETB."""
    return sorted((device.gate, device.model) for device in transistors(circuit) if device.gate in ("RESET", "RESETB"))


# Reset switches of both kinds on each input
RESET_SWITCHES = sorted([("RESET", SWITCH_N)] * 2 + [("RESETB", SWITCH_P)] * 2)


# Draw the reset switches of the later stages as an nfet on RESET beside a pfet on RESETB, the architecture's devices
@pytest.mark.parametrize("stage", ["STAGE2", "STAGE3"])
def test_reset_switches_both_kinds(cores, stage):
    assert switch_models(cores[stage][0]) == RESET_SWITCHES


# Put VCM at both ends of a reset switch's row and the held input between every other pair of fingers
def test_switch_columns():
    print("columns of a two- and a four-finger reset switch")
    assert switch_columns(2) == ["VCM", "INP", "VCM"]
    assert switch_columns(4) == ["VCM", "INP", "VCM", "INP", "VCM"]


# Refuse an odd or too small finger count, which would leave the held input at an end
@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_switch_columns_refuse(fingers):
    print(f"{fingers} fingers")
    with pytest.raises(ValueError, match="even number of fingers"):
        switch_columns(fingers)


# Flag a core whose reset pfet is drawn as an nfet
def test_reset_switch_model_check_flags(cores):
    circuit = cores["STAGE2"][0]
    probe = Circuit(circuit.name, circuit.ports, list(circuit.devices), list(circuit.instances))
    device = next(device for device in probe.devices if device.gate == "RESETB")
    probe.devices[probe.devices.index(device)] = Device(device.name, SWITCH_N, device.drain,
                                                        device.gate, device.source, device.body, device.width,
                                                        device.length)
    assert switch_models(probe) != RESET_SWITCHES


# Drain OUTN from INP's device and OUTP from INN's
@pytest.mark.parametrize("stage", STAGES)
def test_core_polarity(cores, stage):
    assert polarity_problems(cores[stage][0]) == []


# Flag a core whose pair drains the outputs the wrong way round, and one without INN's device
@pytest.mark.parametrize("swap, expected", [({"OUTN": "OUTP", "OUTP": "OUTN"}, 2), ({"INN": "VSS"}, 1)],
                         ids=["outputs-swapped", "inn-missing"])
def test_core_polarity_check_flags(cores, swap, expected):
    circuit = cores["STAGE3"][0]
    (pair,) = circuit.instances
    probe = Circuit(circuit.name, circuit.ports, list(circuit.devices))
    probe.instance(pair.name, pair.circuit, [swap.get(net, net) for net in pair.nets])
    assert len(polarity_problems(probe)) == expected


# Keep INP on the left of the core and INN on the right
@pytest.mark.parametrize("stage", STAGES)
def test_core_sides(cores, stage):
    cell = cores[stage][1]
    terminals = list(cell.terminals) + [terminal for placement in cell.placements
                                        for terminal in placement.terminals()]
    assert wrong_sides(terminals, CORE_LEFT, MIRRORED) == []


# Flag a core whose INP bar lies on the right
def test_core_sides_check_flags(cores):
    cell = cores["STAGE3"][1]
    terminals = [terminal for placement in cell.placements if placement.mirror for terminal in placement.terminals()]
    moved = [Terminal("INP" if terminal.port == "INN" else terminal.port, terminal.layer, terminal.box)
             for terminal in terminals]
    assert wrong_sides(moved, CORE_LEFT, MIRRORED)


# Draw the right half of the core as the mirror image of the left, its crossings aside
@pytest.mark.parametrize("stage", STAGES)
def test_core_halves_mirrored(cores, stage):
    found, crossings = halves_mismatch(cores[stage][1], MIRRORED)
    print(f"{stage} core crosses the axis with {sorted(crossings)}")
    assert found == []
    assert set(crossings) <= set(MIRRORED) and all(len(boxes) == 1 for boxes in crossings.values())


# Flag a core with one bar of the left half moved off the mirror
def test_core_halves_check_flags(cores):
    assert any(entry.startswith("met2") for entry in mirror_mismatch(moved_bar(cores["STAGE3"][1])))


# Route the core without shorts or opens
@pytest.mark.parametrize("stage", STAGES)
def test_core_routing(cores, stage):
    cell = cores[stage][1]
    bars, groups = bars_and_groups(cell)
    _, shorts, opens = routed_nets(traceable(cell), bars, groups)
    assert shorts == [] and opens == []


# Leave no labels in the core or below it, and offer a terminal for every port
@pytest.mark.parametrize("stage", STAGES)
def test_core_terminals(cores, stage):
    cell = cores[stage][1]
    assert labelled(cell) == []
    assert missing_ports(cell, core_ports(RESET[stage])) == []
    assert {terminal.part for terminal in cell.terminals} == {"core"}
    assert all(terminal.layer == "met2" for terminal in cell.terminals)


# Flag a core with a label left and one without its VCM pad
def test_core_terminals_check_flags(cores):
    cell = cores["STAGE3"][1]
    probe = Cell("probe", placements=list(cell.placements), terminals=[terminal for terminal in cell.terminals
                                                                       if terminal.port != "VCM"])
    probe.pin("VCM", "met2", Box(0, 0, 300, 260))
    top = Cell("top")
    top.place(probe, "probe")
    assert labelled(top) == ["probe"]
    assert missing_ports(probe, core_ports(True)) == ["VCM"]


# Stage

# Put each coupling capacitor from the output to the next stage's input on its side, and the load capacitors
# from the output to VSS
@pytest.mark.parametrize("stage", STAGES)
def test_stage_capacitors(stages, stage):
    circuit = stages[stage][0]
    index = STAGES.index(stage)
    assert circuit.ports == stage_ports(RESET[stage])
    wanted = {"CORE": core_ports(RESET[stage]), "CCN": ["NEXTN", "OUTN"], "CCP": ["NEXTP", "OUTP"]}
    if Sizes().loads[index]:
        wanted.update({"CLN": ["VSS", "OUTN"], "CLP": ["VSS", "OUTP"]})
    assert {instance.name: instance.nets for instance in circuit.instances} == wanted
    sizes = {"CC": Sizes().coupling[index], "CL": Sizes().loads[index]}
    for instance in circuit.instances[1:]:
        assert instance.circuit.ports == ["TOP", "BOTTOM"]
        assert [(device.top, device.bottom, device.width, device.length) for device in instance.circuit.devices] == [
            ("TOP", "BOTTOM", *sizes[instance.name[:2]])]


# Keep the stage's nets on their sides
@pytest.mark.parametrize("stage", STAGES)
def test_stage_sides(stages, stage):
    cell = stages[stage][1]
    terminals = list(cell.terminals) + [terminal for placement in cell.placements
                                        for terminal in placement.terminals()]
    assert wrong_sides(terminals, LEFT, MIRRORED) == []


# Draw the stage as its own mirror image, its core's crossings aside, and add no crossing of its own
@pytest.mark.parametrize("stage", STAGES)
def test_stage_halves_mirrored(stages, cores, stage):
    found, crossings = halves_mismatch(stages[stage][1], MIRRORED)
    assert found == []
    assert crossings == halves_mismatch(cores[stage][1], MIRRORED)[1]


# Flag a stage with one bar of the left half moved off the mirror
def test_stage_halves_check_flags(stages):
    assert any(entry.startswith("met2") for entry in mirror_mismatch(moved_bar(stages["STAGE3"][1])))


# Join the outputs to the capacitors without shorts or opens. The load capacitors' VSS bars are left to the
# comparator, and so is each coupling capacitor's top plate bar, the next stage's input.
@pytest.mark.parametrize("stage", STAGES)
def test_stage_routing(stages, stage):
    cell = stages[stage][1]
    bars, groups = bars_and_groups(cell)
    _, shorts, opens = routed_nets(traceable(cell), bars, groups)
    assert shorts == []
    assert opens == (["VSS"] if Sizes().loads[STAGES.index(stage)] else [])


# Flag a trace in which a capacitor's bottom plate meets its top plate
def test_stage_routing_check_flags(stages):
    cell = stages["STAGE3"][1]
    bars, groups = bars_and_groups(cell)
    probe = traceable(cell)
    (placement,) = [placement for placement in cell.placements if placement.name == "CCN"]
    top, bottom = (terminal.box for terminal in placement.terminals())
    probe.rect("met2", max(top.x0, bottom.x0), min(top.y0, bottom.y0), max(top.x0, bottom.x0) + 300,
               max(top.y1, bottom.y1))
    assert routed_nets(probe, bars, groups)[1]


# Leave no labels, offer every port, the core's pads and the coupling capacitors' bars as one part, and each load
# capacitor's VSS bar as its own
@pytest.mark.parametrize("stage", STAGES)
def test_stage_terminals(stages, stage):
    cell = stages[stage][1]
    assert labelled(cell) == []
    assert missing_ports(cell, stage_ports(RESET[stage])) == []
    parts = {(terminal.port, terminal.part) for terminal in cell.terminals}
    loads = {("VSS", "CLN"), ("VSS", "CLP")} if Sizes().loads[STAGES.index(stage)] else set()
    assert parts == {(port, "core") for port in stage_ports(RESET[stage])} | loads


# Write the stage's netlist with its capacitors and read it back unchanged
@pytest.mark.parametrize("stage", STAGES)
def test_stage_netlist(stages, stage):
    circuit = stages[stage][0]
    text = netlist.write(circuit)
    assert differences(text, circuit) == []
    assert any(" sky130_fd_pr__cap_mim_m3_1 " in line for line in text.splitlines())


# Flag a capacitor line with another size or a multiplier
@pytest.mark.parametrize("garble", [lambda line: line.replace(" w=", " w=1"), lambda line: line + " m=2"],
                         ids=["width", "multiplier"])
def test_stage_netlist_check_flags(stages, garble):
    circuit = stages["STAGE3"][0]
    lines = netlist.write(circuit).splitlines()
    index = next(index for index, line in enumerate(lines) if "cap_mim_m3_1" in line)
    lines[index] = garble(lines[index])
    assert differences("\n".join(lines), circuit)


# Refuse a capacitor line without its length or with a third net
@pytest.mark.parametrize("line", ["XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3",
                                  "XC1 TOP BOTTOM VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3"],
                         ids=["no-length", "three-nets"])
def test_reader_refuses_garbled_capacitor(line):
    with pytest.raises(ValueError, match="kit capacitor"):
        read(f".subckt c TOP BOTTOM\n{line}\n.ends c\n")


# Capacitor

@pytest.fixture(scope="module")
def coupling():
    """The first coupling capacitor of the comparator, the largest of the coupling units."""
    return capacitor("coupling", *Sizes().coupling[0])


def bar_problems(cell):
    """Bars that are missing, off their track height, or that do not reach REACH past the bottom plate both ways."""
    (unit,) = cell.placements
    plate = region([box.moved(unit.x, unit.y, unit.mirror) for box in unit.cell.boxes("met3")]).bbox()
    found = []
    bars = {terminal.port: terminal.box for terminal in cell.terminals}
    if sorted(bars) != ["BOTTOM", "TOP"] or len(cell.terminals) != 2:
        return [f"terminals {sorted(terminal.port for terminal in cell.terminals)}"]
    for port, box in bars.items():
        if box.height != BAR:
            found.append(f"{port} is {box.height} nm high")
        if (box.x0, box.x1) != (plate.left - REACH, plate.right + REACH):
            found.append(f"{port} spans {box.x0} to {box.x1}, the plate {plate.left} to {plate.right}")
    if bars["TOP"].y0 <= plate.top or bars["BOTTOM"].y1 >= plate.bottom + 400:
        found.append("TOP is not above the plate or BOTTOM not on its strip")
    return found


def stack_problems(cell):
    """Places where the via stacks from the bars to the plates break an enclosure or a spacing.

    BOTTOM's via2 must land on the bottom plate's strip clear of the capm; TOP's single via2 must sit under a via3
    on the top plate's met4 pad, both in a met3 landing apart from the bottom plate and the capm.
    """
    bars = {terminal.port: terminal.box for terminal in cell.terminals}
    via2, via3 = layer(cell, "via2"), layer(cell, "via3")
    capm = layer(cell, "capm")
    found = []

    # Land BOTTOM on the plate's strip
    (unit,) = cell.placements
    strip = next(terminal.box for terminal in unit.terminals() if terminal.port == "BOTTOM")
    cuts = via2.interacting(region([bars["BOTTOM"]]))
    if cuts.is_empty():
        found.append("BOTTOM has no via2")
    found += not_enclosed(region([bars["BOTTOM"]]), cuts, R["via2.4"], "via2.4 on BOTTOM")
    found += not_enclosed(region([strip]), cuts, R["m3.4"], "m3.4 on the strip")
    found += [f"capm.8: {pair.bbox()}" for pair in cuts.separation_check(capm, R["capm.8"]).each()]

    # Stack TOP up to its pad
    pad = next(terminal.box for terminal in unit.terminals() if terminal.port == "TOP")
    cuts = via2.interacting(region([bars["TOP"]]))
    if cuts.count() != 1:
        return found + [f"TOP has {cuts.count()} via2"]
    landing = layer(cell, "met3").interacting(cuts)
    over = via3 & cuts
    if over.is_empty():
        found.append("TOP's via2 has no via3 over it")
    found += not_enclosed(region([bars["TOP"]]), cuts, R["via2.4"], "via2.4 on TOP")
    found += not_enclosed(landing, cuts, R["m3.4"], "m3.4 on the landing")
    found += not_enclosed(landing, over, R["via3.4"], "via3.4 on the landing")
    found += not_enclosed(region([pad]), over, R["m4.3"], "m4.3 on the pad")
    plate = layer(cell, "met3") - landing
    found += [f"m3.2: {pair.bbox()}" for pair in landing.separation_check(plate, R["m3.2"]).each()]
    found += [f"capm.11: {pair.bbox()}" for pair in landing.separation_check(capm, R["capm.11"]).each()]
    if not (landing & plate).is_empty():
        found.append("the landing touches the bottom plate")
    return found


def _shifted(cell, name, dy, pick):
    """A copy of the capacitor with one shape of a layer, the lowest or highest, moved up by dy."""
    copy = Cell("probe", list(cell.shapes), list(cell.placements), list(cell.terminals))
    box = pick((box for layer_name, box in cell.shapes if layer_name == name), key=lambda box: box.y0)
    copy.shapes[copy.shapes.index((name, box))] = (name, box.moved(0, dy))
    for terminal in list(copy.terminals):
        if terminal.box == box:
            copy.terminals[copy.terminals.index(terminal)] = Terminal(terminal.port, terminal.layer, box.moved(0, dy))
    return copy


# Draw BOTTOM and TOP bars REACH past the plate on both sides, and one MIM device
@pytest.mark.parametrize("index", range(3))
def test_capacitor_bars(index):
    width, length = Sizes().coupling[index]
    circuit, cell = capacitor("c", width, length)
    assert bar_problems(cell) == []
    assert [(device.top, device.bottom, device.width, device.length) for device in circuit.devices] == [
        ("TOP", "BOTTOM", width, length)]
    assert labelled(cell) == []


# Flag a TOP bar cut short
def test_capacitor_bars_check_flags(coupling):
    _, cell = coupling
    probe = Cell("probe", list(cell.shapes), list(cell.placements))
    for terminal in cell.terminals:
        box = terminal.box
        probe.terminal(terminal.port, "met2", Box(box.x0 + 5, box.y0, box.x1, box.y1) if terminal.port == "TOP"
                       else box)
    assert bar_problems(probe)


# Stack the vias from each bar to its plate
@pytest.mark.parametrize("index", range(3))
def test_capacitor_via_stack(index):
    _, cell = capacitor("c", *Sizes().coupling[index])
    assert stack_problems(cell) == []


# Flag a TOP bar moved off its via2, a BOTTOM bar moved off the strip's vias, and a landing moved onto the capm
@pytest.mark.parametrize("name, dy, pick", [("met2", 100, max), ("met2", -100, min), ("met3", -10, max)],
                         ids=["top-bar", "bottom-bar", "landing"])
def test_capacitor_via_stack_check_flags(coupling, name, dy, pick):
    assert stack_problems(_shifted(coupling[1], name, dy, pick))


def off_target(value, target):
    """Whether a capacitance is further than TOLERANCE from its target."""
    return abs(value - target) > TOLERANCE * target


# Give the first stage's load and coupling units their targets by the kit's figures
@pytest.mark.parametrize("kind, target", TARGETS)
def test_capacitance(kind, target):
    width, length = (Sizes().loads if kind == "load" else Sizes().coupling)[0]
    value = unit_capacitance(width, length, kit_mim_figures())
    print(f"first stage {kind}: {width / 1000:g} um by {length / 1000:g} um, {value:.1f} fF")
    assert not off_target(value, target)


# Flag a unit just over 3 % off its target on either side, and pass one just under
@pytest.mark.parametrize("value, flagged", [(193.8, True), (194.2, False), (205.8, False), (206.2, True)])
def test_capacitance_check_flags(value, flagged):
    assert off_target(value, 200) == flagged


# Read the kit's figures as the documented ones
def test_mim_figures_documented():
    area, growth = kit_mim_figures()
    assert (round(area, 6), round(growth, 6)) == (MIM_AREA, MIM_GROWTH)


def _kit_copy(folder, model=None, parameters=None):
    """A model folder with the kit's MIM files, or with made-up text in place of either."""
    model = model if model is not None else (
        ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1\n+ w=1 l=1\n.param  wc = {w+sw_cap_mim_dw*1e6}\n"
        "+ lc = {l+sw_cap_mim_dw*1e6}\n+ carea = {sw_cap_mim_ca*wc*lc*(1)}\nc1 c0  c1 c = {carea}\n"
        ".ends sky130_fd_pr__cap_mim_m3_1\n")
    parameters = parameters if parameters is not None else (
        ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    (folder / "models_capacitors.spice").write_text(model)
    (folder / "parameters_cap_nom.spice").write_text(parameters)
    return folder


# Read the figures from a model folder
def test_mim_figures_read(tmp_path):
    area, growth = mim_figures(_kit_copy(tmp_path))
    assert (round(area, 6), round(growth, 6)) == (2.0, 0.15)


# Refuse a missing folder, a model of another form and a missing constant
@pytest.mark.parametrize("model, parameters, message", [
    ("c1 c0 c1 c = {1e-15}\n", None, "not area times grown sides"),
    (None, ".param sw_cap_mim_ca = {2e-15}\n", "no value of sw_cap_mim_dw"),
    (None, ".param sw_cap_mim_dw = {1.5e-07}\n", "no value of sw_cap_mim_ca"),
], ids=["model-form", "no-growth", "no-area"])
def test_mim_figures_refuse_garbled(tmp_path, model, parameters, message):
    with pytest.raises(ValueError, match=f"^mim figures: .*{message}"):
        mim_figures(_kit_copy(tmp_path, model, parameters))


def test_mim_figures_refuse_missing(tmp_path):
    with pytest.raises(ValueError, match="^mim figures: cannot read"):
        mim_figures(tmp_path / "nokit")
