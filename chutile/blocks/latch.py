"""StrongARM latch with RS latch."""

from dataclasses import dataclass

from chutile import tech
from chutile.blocks.bands import (PAD_GAP, TRACK, Row, band_pins, draw_bands, draw_rows, pad_track, port_pads,
                                  ring_terminals)
from chutile.blocks.preamp import SWITCH_N, SWITCH_P, switch_columns
from chutile.circuit import Circuit
from chutile.layout import Cell
from chutile.primitives.pair import pair
from chutile.route import route

PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Ports of a latch that resets its own inputs
INPUT_RESET_PORTS = PORTS[:3] + ["RESET", "RESETB", "VCM"] + PORTS[3:]

# Nets of the right half, which is the left half mirrored
MIRRORED = {"XP": "XN", "XN": "XP", "DP": "DN", "DN": "DP", "OUTP": "OUTN", "OUTN": "OUTP", "MIDP": "MIDN",
            "MIDN": "MIDP", "INP": "INN", "INN": "INP"}

# Weights of the nets' wire when the router compares plans: XP and XN set the regeneration time constant, and
# DP and DN the offset and the discharge
WEIGHTS = {"XP": 4, "XN": 4, "DP": 2, "DN": 2}

# Extra room between the core and the RS latch rows, for the spines of the nets that cross between the bands
SPINE_ROOM = 500


@dataclass
class Sizes:
    """Device sizes in nm: total widths, finger counts and the common length."""

    input_width: int = 4000
    input_fingers: int = 4
    tail_width: int = 4000
    tail_fingers: int = 4
    cross_n_width: int = 2000
    cross_p_width: int = 2000
    reset_width: int = 2000
    reset_internal_width: int = 1000
    nand_n_width: int = 1000
    nand_p_width: int = 1000
    length: int = 150
    switch_fingers: int = 4
    switch_n_width: int = 2000
    switch_n_length: int = 150
    switch_p_width: int = 3000
    switch_p_length: int = 180


def rows(sizes, input_reset=False):
    """The latch's finger rows outside the input pair, as (line, row); a row with a mirror name is of the left half.

    Lines run from the bottom of the n band ("tail", "cross") to the p band ("p"). Rows of the left half are
    listed innermost first. With input_reset, a reset nfet on RESET outermost in the cross line and a reset pfet on
    RESETB outermost in the p band hold each input at VCM while RESET is high, each an even number of fingers
    with VCM at both ends.
    """
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    tail = sizes.tail_width // sizes.tail_fingers
    tail_columns = ["VSS" if index % 2 == 0 else "TAIL" for index in range(sizes.tail_fingers + 1)]
    cross_n = sizes.cross_n_width // 4
    cross_p = sizes.cross_p_width // 2
    if sizes.reset_width // 2 != cross_p or sizes.reset_internal_width != cross_p:
        raise ValueError("reset_width: the reset pfets share the cross-coupled pfets' row and finger width, so "
                         f"reset_width must equal cross_p_width ({sizes.cross_p_width} nm) and "
                         f"reset_internal_width half of it")
    # Face DP towards the input pair, the supplies towards the rings' pads, and the XP and XN bars and gates of the
    # cross-coupled rows towards the other band, which keeps their spines short
    return [
        ("tail", Row("tail", nfet, tail, tail_columns, ["STROBE"] * sizes.tail_fingers, up=("TAIL",))),
        ("cross", Row("cross_p_n", nfet, cross_n, ["DP", "XP", "DP", "XP", "DP"], ["XN"] * 4, ("XP",),
                      ("XN",), mirror="cross_n_n", window=True)),
        ("cross", Row("nand_p_n", nfet, sizes.nand_n_width, ["OUTP", "MIDP", "VSS"], ["OUTN", "XP"],
                      ("VSS", "OUTP"), ("XP",), ("MIDP",), "nand_n_n")),
        ("p", Row("load_p", pfet, cross_p, ["VDD", "XP", "VDD", "XP", "VDD", "DP"],
                  ["XN", "XN", "STROBE", "STROBE", "STROBE"], ("VDD",), (), mirror="load_n")),
        ("p", Row("nand_p_p", pfet, sizes.nand_p_width, ["OUTP", "VDD", "OUTP"], ["OUTN", "XP"], ("VDD",),
                  ("OUTN",), mirror="nand_n_p")),
    ] + ([
        ("cross", Row("reset_nfet_p", SWITCH_N, sizes.switch_n_width, switch_columns(sizes.switch_fingers),
                      ["RESET"] * sizes.switch_fingers, up=("VCM",), mirror="reset_nfet_n",
                      length=sizes.switch_n_length)),
        ("p", Row("reset_pfet_p", SWITCH_P, sizes.switch_p_width, switch_columns(sizes.switch_fingers),
                  ["RESETB"] * sizes.switch_fingers, up=("VCM",), gate_up=("RESETB",), mirror="reset_pfet_n",
                  length=sizes.switch_p_length)),
    ] if input_reset else [])


def latch(name="latch", sizes=None, reach=None, input_reset=False, kit=tech.KIT):
    """StrongARM latch and NAND RS latch: its circuit and its layout.

    STROBE high fires the latch and low resets XP and XN high, where the RS latch holds its state. OUTP goes high
    when INP is above INN at the rising edge. The right half of the layout is the left half mirrored, wiring
    included, with the nets of the two sides swapped; only the two crossings of XP with XN and of OUTP with OUTN
    differ.

    With reach, for use inside a block, the latch gets met2 pads outside its rings as its terminals: INP and INN,
    and STROBE and VSS across reach nm either side of the axis, below; OUTP and OUTN, and VDD across, above. Its
    labels are then left to the block. With input_reset, reset switches, an nfet on RESET beside a pfet on RESETB,
    hold INP and INN at VCM while RESET is high; RESET gets a pad across below, and VCM and RESETB above.
    """
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    ports = INPUT_RESET_PORTS if input_reset else PORTS
    circuit = Circuit(name, list(ports))
    cell = Cell(name)

    # Describe and draw the input pair and the rows
    pair_circuit, pair_cell = pair(f"{name}_pair", "nfet_01v8", sizes.input_width, sizes.length,
                                   sizes.input_fingers, "mirrored", kit=kit)
    pair_nets = {"DA": "DP", "GA": "INP", "DB": "DN", "GB": "INN", "S": "TAIL", "B": "VSS"}
    circuit.instance("PAIR", pair_circuit, [pair_nets[port] for port in pair_circuit.ports])
    lines = ["tail", "pair", "cross"]
    regions = {line: [None, []] for line in lines + ["p"]}
    regions["pair"][0] = pair_cell
    draw_rows(circuit, name, rows(sizes, input_reset), sizes.length, MIRRORED, regions, kit)

    # Place the lines of each band, the left half mirrored on the right, the RS latch rows of both bands aligned
    n_ring, p_ring, middle = draw_bands(cell, name, regions, lines, ["p"], MIRRORED,
                                        SPINE_ROOM, {pair_cell.name: pair_nets}, kit)
    if reach is not None:
        half = max(n_ring.x1, p_ring.x1)
        across = max(half, reach)
        low, high = pad_track(n_ring, below=True), pad_track(p_ring, below=False)

        # Keep a free track under the input pads
        below = ["VSS", "STROBE"] + (["RESET"] if input_reset else [])
        above = ["VDD"] + (["VCM", "RESETB"] if input_reset else [])
        pads = [("INP", -half, -PAD_GAP // 2, low)]
        pads += [(net, -across, across, low - (index + 2) * TRACK) for index, net in enumerate(below)]
        pads += [("OUTP", -half, -PAD_GAP // 2, high)]
        pads += [(net, -across, across, high + (index + 1) * TRACK) for index, net in enumerate(above)]
        port_pads(cell, pads, MIRRORED, part="latch")

    # Route every net, the left half mirrored on the right, crossing XP and XN in the middle of the gap between the
    # rings, where the ring sides are alike above and below
    route(cell, band_pins(cell), ports, mirror=MIRRORED, centred=("XP", middle), weights=WEIGHTS)
    if reach is not None:
        ring_terminals(cell, part="latch")
        cell.labels.clear()
    return circuit, cell
