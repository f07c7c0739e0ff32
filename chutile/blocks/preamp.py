"""Preamplifier stage with output offset storage."""

from dataclasses import dataclass

from chutile import tech
from chutile.blocks.bands import (PAD_GAP, TIED, TRACK, Row, band_pins, draw_bands, draw_rows, pad_track,
                                  port_pads, ring_terminals)
from chutile.circuit import Circuit
from chutile.layout import Cell
from chutile.primitives.mim import mim_array
from chutile.primitives.mos import BAR, _contacts
from chutile.primitives.pair import pair
from chutile.route import Pin, route

R = tech.RULES

CORE_PORTS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "PB", "RESET", "RESETB", "VCM", "VDD", "VSS"]

# Nets that only a stage with reset switches on its own inputs has
INPUT_RESET_NETS = ("RESET", "RESETB", "VCM")

# Reset switch of an input: an nfet on RESET beside a pfet on RESETB. Neither has much gate drive at VCM, mid-rail,
# at 1.62 V. Each pulls an input that is on its own side of VCM, the input as its source, and the 2 um nfet
# fingers settle the last millivolts. The pfet is 0.18 um long, since a 4 um pfet 0.15 um long leaks 19 nA at fast
# process and 125 C from an input at 1.55 V, which a full-scale decision reaches.
SWITCH_N = "sky130_fd_pr__nfet_01v8"
SWITCH_P = "sky130_fd_pr__pfet_01v8"

# Nets of the right half, which is the left half mirrored
MIRRORED = {"INP": "INN", "INN": "INP", "OUTP": "OUTN", "OUTN": "OUTP", "NEXTP": "NEXTN", "NEXTN": "NEXTP"}

# Extra room between the rows of a line, for spines
SPINE_ROOM = 500

# Reach of an input's pad from the axis, which bounds the floating wire of the later stages' inputs
INPUT_PAD = 4500

# Nets on the pad tracks below the p tap ring and above the n tap ring, nearest the ring first. The first track of
# each side holds the pads of the stage's signals, every other track one net across the whole stage.
BELOW = ["VSS", "IBIAS", "RESET"]
ABOVE = ["VDD", "PB", "VCM", "RESETB"]


@dataclass
class StageSizes:
    """Device sizes of one stage in nm: total widths, finger counts, lengths and unit counts."""

    input_width: int
    input_fingers: int
    input_length: int
    diode_width: int
    diode_length: int
    starve_units: int
    tail_units: int
    clamp_width: int
    unit_n_width: int = 2000
    unit_n_length: int = 1000
    unit_p_width: int = 2000
    unit_p_length: int = 1000
    clamp_length: int = 150
    switch_fingers: int = 4
    switch_n_width: int = 2000
    switch_n_length: int = 150
    switch_p_width: int = 3000
    switch_p_length: int = 180


def switch_columns(fingers):
    """Columns of a reset switch row: VCM at both ends and between every other pair of fingers, INP between the rest."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a reset switch has an even number of fingers, at least 2, not {fingers}")
    return ["VCM" if index % 2 == 0 else "INP" for index in range(fingers + 1)]


def _reset_ports(ports, input_reset):
    """The ports, with RESETB and VCM only where the part resets its own inputs."""
    return [port for port in ports if input_reset or port not in INPUT_RESET_NETS]


def core_ports(input_reset):
    """Ports of a core."""
    return _reset_ports(CORE_PORTS, input_reset)


def rows(sizes, input_reset=True):
    """The stage's rows outside the input pair, as (line, row), rows of the left half innermost first.

    The left half carries INP's device, whose drain is OUTN, the devices on OUTN and, with input_reset, the reset
    switch that holds INP at VCM: an nfet on RESET in the n band and a pfet on RESETB in the p band, each an even
    number of fingers with VCM at both ends.
    """
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    tail_columns = ["VSS" if index % 2 == 0 else "TAIL" for index in range(sizes.tail_units + 1)]
    starve_columns = ["VDD" if index % 2 == 0 else "OUTN" for index in range(sizes.starve_units + 1)]
    return [
        ("tail", Row("tail", nfet, sizes.unit_n_width, tail_columns, ["IBIAS"] * sizes.tail_units, up=("TAIL",),
                     length=sizes.unit_n_length)),
        ("small", Row("clamp_n", nfet, sizes.clamp_width, ["OUTP", "OUTN"], ["OUTN" + TIED], up=("OUTN", "OUTP"),
                      mirror="clamp_p", length=sizes.clamp_length)),
        ("p", Row("diode_n", pfet, sizes.diode_width // 2, ["VDD", "OUTN", "VDD"], ["OUTN" + TIED] * 2,
                  up=("VDD",), mirror="diode_p", length=sizes.diode_length)),
        ("p", Row("starve_n", pfet, sizes.unit_p_width, starve_columns, ["PB"] * sizes.starve_units,
                  up=("VDD",), gate_up=("PB",), mirror="starve_p", length=sizes.unit_p_length)),
    ] + ([
        ("small", Row("reset_nfet_n", SWITCH_N, sizes.switch_n_width, switch_columns(sizes.switch_fingers),
                      ["RESET"] * sizes.switch_fingers, up=("VCM",), mirror="reset_nfet_p",
                      length=sizes.switch_n_length)),
        ("p", Row("reset_pfet_n", SWITCH_P, sizes.switch_p_width, switch_columns(sizes.switch_fingers),
                  ["RESETB"] * sizes.switch_fingers, up=("VCM",), gate_up=("RESETB",), mirror="reset_pfet_p",
                  length=sizes.switch_p_length)),
    ] if input_reset else [])


def preamp_core(name, sizes, reach=None, input_reset=True, kit=tech.KIT):
    """Transistors of one stage inside their guard rings, routed, with met2 port pads outside the rings.

    The nfet input pair steers the tail current, a mirror of IBIAS, into diode-connected pfet loads, and starving
    pfets on PB carry part of each side's current, which raises the gain. Diode-connected nfets between the
    outputs clamp their swing after a full-scale input. With input_reset, reset switches, an nfet on RESET beside
    a pfet on RESETB, hold the stage's own inputs at VCM while RESET is high. OUTP rises when INP is above INN.

    The pads are the cell's terminals: INP and INN below, OUTP and OUTN above, and IBIAS below, PB above and,
    with input_reset, RESET below and VCM and RESETB above, each on a track across the whole stage and reach nm
    either side of the axis where that is further, with the rings' pads for VDD and VSS.
    """
    tech.check_kit(kit)
    ports = core_ports(input_reset)
    circuit = Circuit(name, ports)
    cell = Cell(name)

    # Describe and draw the input pair and the rows
    pair_circuit, pair_cell = pair(f"{name}_pair", "nfet_01v8", sizes.input_width, sizes.input_length,
                                   sizes.input_fingers, "mirrored", kit=kit)
    pair_nets = {"DA": "OUTN", "GA": "INP", "DB": "OUTP", "GB": "INN", "S": "TAIL", "B": "VSS"}
    circuit.instance("PAIR", pair_circuit, [pair_nets[port] for port in pair_circuit.ports])
    regions = {"tail": [None, []], "pair": [pair_cell, []], "small": [None, []], "p": [None, []]}
    draw_rows(circuit, name, rows(sizes, input_reset), sizes.input_length, MIRRORED, regions, kit)
    n_ring, p_ring, _ = draw_bands(cell, name, regions, ["tail", "pair", "small"], ["p"], MIRRORED, SPINE_ROOM,
                                   {pair_cell.name: pair_nets}, kit)

    # Lay the pads on tracks outside the rings, the signals' from the edge to the axis
    half = max(n_ring.x1, p_ring.x1)
    across = max(half, reach or 0)
    low = pad_track(n_ring, below=True)
    high = pad_track(p_ring, below=False)
    inner = -PAD_GAP // 2
    below = [net for net in BELOW if net in ports]
    above = [net for net in ABOVE if net in ports]
    pads = [("INP", -min(half, INPUT_PAD), inner, low)]
    pads += [(net, -across, across, low - (index + 1) * TRACK) for index, net in enumerate(below)]
    pads += [("OUTN", -half, inner, high)]
    pads += [(net, -across, across, high + (index + 1) * TRACK) for index, net in enumerate(above)]
    port_pads(cell, pads, MIRRORED, part="core")

    # Route every net, the left half mirrored on the right; a ring's pads are joined through the ring
    route(cell, band_pins(cell), ports, mirror=MIRRORED)

    # Offer the rings' pads as the cell's supply terminals
    ring_terminals(cell, part="core")
    cell.labels.clear()
    return circuit, cell


# Met2 reach of a capacitor's bars past its bottom plate, where spines beside it can land
REACH = 4000

STAGE_PORTS = ["INP", "INN", "OUTP", "OUTN", "NEXTP", "NEXTN", "IBIAS", "PB", "RESET", "RESETB", "VCM", "VDD",
               "VSS"]

# Room between the core and the capacitors, and between capacitors above each other
CAP_ROOM = 1200

# Met3 landing of a via3 on a capacitor's top plate pad, which starts at the pad's lower edge so that it keeps
# capm.11 and capm.2b, and via2 size
LANDING = 420
LANDING_HEIGHT = 600
VIA = R["via2.1a"]

# Room between a capacitor's met3 plate and the axis, for the spines that pass between the two columns, and the
# reach of its bars past the plate, which stop 300 nm short of the axis
AXIS_ROOM = 2900
CAP_REACH = 2600


def capacitor(name, width, length, reach=REACH, kit=tech.KIT, short_top=False):
    """One MIM unit with met2 bars for routing: BOTTOM along its bottom edge and TOP above it.

    Both bars reach reach nm past the bottom plate on either side. With short_top, the TOP bar starts at its via
    and reaches past the right edge alone, which keeps a floating top plate's wire short. The unit's own labels
    are dropped, since the block above names the nets.
    """
    circuit, unit = mim_array(f"{name}_unit", width, length, 1, 1, dummies=False, kit=kit)
    unit.labels.clear()
    cell = Cell(name)
    cell.place(unit, "UNIT")
    plate = next(t.box for t in unit.terminals if t.port == "BOTTOM")
    pad = next(t.box for t in unit.terminals if t.port == "TOP")
    x0, x1 = plate.x0 - reach, plate.x1 + reach

    # Drop the bottom plate's strip to met2
    y = (plate.y0 + plate.y1) // 2
    half = VIA // 2
    for x in _contacts(plate.x0, plate.x1, VIA, VIA + R["via2.2"], R["via2.4a"]):
        cell.rect("via2", x - half, y - half, x + half, y + half)
    bottom = cell.rect("met2", x0, y - BAR // 2, x1, y + BAR // 2)
    cell.terminal("BOTTOM", "met2", bottom)

    # Drop the top plate's pad through via3 and via2 to met2
    x, y = pad.centre
    x, y = tech.snap(x), tech.snap(y)
    cell.rect("via3", x - half, y - half, x + half, y + half)
    cell.rect("met3", x - LANDING // 2, pad.y0, x + LANDING // 2, pad.y0 + LANDING_HEIGHT)
    cell.rect("via2", x - half, y - half, x + half, y + half)
    start = x - LANDING // 2 if short_top else x0
    top = cell.rect("met2", start, y - BAR // 2, x1, y + BAR // 2)
    cell.terminal("TOP", "met2", top)
    return circuit, cell


def stage_ports(input_reset):
    """Ports of a stage."""
    return _reset_ports(STAGE_PORTS, input_reset)


def preamp(name, sizes, coupling, load=None, reach=None, input_reset=True, kit=tech.KIT):
    """One preamplifier stage: its core, the load capacitors and the coupling capacitors to the next stage.

    coupling and load are (width, length) of one MIM unit in nm; load may be None. Each coupling capacitor has its
    bottom plate on the stage's output and its top plate on the next stage's input NEXTP or NEXTN, which the next
    stage's reset switches hold at VCM while RESET is high. Each load capacitor has its bottom plate on the output
    and its top plate on VSS. The core sits at the bottom, the load capacitors above it and the coupling
    capacitors on top, each side's in one column AXIS_ROOM nm from the axis, so that the floating top plates
    face the next stage. The pads for the nets across the stage reach reach nm either side of the axis.

    The stage's terminals are the core's pads, the coupling capacitors' top plate bars on NEXTP and NEXTN above
    them, and the load capacitors' VSS bars.
    """
    caps = ([("CL", load, "VSS", "VSS")] if load else []) + [("CC", coupling, "NEXTN", "NEXTP")]
    drawn = [(prefix, capacitor(f"{name}_{prefix.lower()}", width, length, CAP_REACH, kit, prefix == "CC"),
              left_top, right_top) for prefix, (width, length), left_top, right_top in caps]
    core_circuit, core = preamp_core(f"{name}_core", sizes, reach, input_reset, kit)
    circuit = Circuit(name, stage_ports(input_reset))
    circuit.instance("CORE", core_circuit, list(core_circuit.ports))
    cell = Cell(name)
    cell.place(core, "CORE")

    # Stack each side's capacitors above the core, left for OUTN and right for OUTP
    top = max(t.box.y1 for t in core.terminals)
    y = top + CAP_ROOM
    for prefix, (cap_circuit, cap), left_top, right_top in drawn:
        box = cap.bbox()

        # Put the plate's inner edge AXIS_ROOM from the axis; the bars reach CAP_REACH past it
        x = -(box.x1 - CAP_REACH) - AXIS_ROOM
        lift = y - box.y0
        for side, mirror, top_net, output in (("N", False, left_top, "OUTN"), ("P", True, right_top, "OUTP")):
            circuit.instance(f"{prefix}{side}", cap_circuit, [top_net, output])
            cell.place(cap, f"{prefix}{side}", -x if mirror else x, lift, mirror=mirror,
                       nets={"TOP": top_net, "BOTTOM": output})
        y += box.height + CAP_ROOM

    # Join the outputs to the capacitors
    pins = [Pin(terminal.port, terminal.box) for placement in cell.placements for terminal in placement.terminals()
            if terminal.port in ("OUTP", "OUTN")]
    route(cell, pins, [], mirror=MIRRORED)

    # Offer the core's pads and the capacitors' outer bars as the stage's terminals
    for placement in cell.placements:
        for terminal in placement.terminals():
            if placement.name == "CORE" or terminal.port in ("NEXTP", "NEXTN"):
                cell.terminal(terminal.port, terminal.layer, terminal.box, "core")
            elif terminal.port == "VSS":
                cell.terminal(terminal.port, terminal.layer, terminal.box, placement.name)
    cell.labels.clear()
    return circuit, cell
