"""StrongARM latch with RS latch."""

from dataclasses import dataclass

from chutile import tech
from chutile.circuit import Circuit
from chutile.layout import Cell
from chutile.place import bbox, fill_implants, stack
from chutile.place import lines as place_lines
from chutile.primitives.guard import TAP, guard_ring
from chutile.primitives.mos import finger_row, row_devices
from chutile.primitives.pair import pair
from chutile.route import Pin, route

PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Nets of the right half, which is the left half mirrored
MIRRORED = {"XP": "XN", "XN": "XP", "DP": "DN", "DN": "DP", "OUTP": "OUTN", "OUTN": "OUTP", "MIDP": "MIDN",
            "MIDN": "MIDP", "INP": "INN", "INN": "INP"}

# Clearance from the rows to the inside of a ring, and from the p tap ring to the nwell of the n tap ring, in nm
RING_CLEARANCE = 250
WELL_GAP = 150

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


@dataclass
class Row:
    """One finger row of the latch: the same description draws it and lists its devices."""

    name: str
    model: str
    finger_width: int
    columns: list
    gates: list
    up: tuple = ()
    gate_up: tuple = ()
    inner: tuple = ()
    mirror: str = None
    window: bool = False

    def body(self):
        return "VSS" if "nfet" in self.model else "VDD"


def rows(sizes):
    """The latch's finger rows outside the input pair, as (line, row); a row with a mirror name is of the left half.

    Lines run from the bottom of the n band ("tail", "cross") to the p band ("p"). Rows of the left half are listed
    innermost first.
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
    ]


def latch(name="latch", sizes=None, kit=tech.KIT):
    """StrongARM latch and NAND RS latch: its circuit and its layout.

    STROBE high fires the latch and low resets XP and XN high, where the RS latch holds its state. OUTP goes high
    when INP is above INN at the rising edge. The right half of the layout is the left half mirrored, wiring
    included, with the nets of the two sides swapped; only the two crossings of XP with XN and of OUTP with OUTN
    differ.
    """
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    circuit = Circuit(name, list(PORTS))
    cell = Cell(name)

    # Describe and draw the input pair and the rows
    pair_circuit, pair_cell = pair(f"{name}_pair", "nfet_01v8", sizes.input_width, sizes.length,
                                   sizes.input_fingers, "mirrored", kit=kit)
    pair_nets = {"DA": "DP", "GA": "INP", "DB": "DN", "GB": "INN", "S": "TAIL", "B": "VSS"}
    circuit.instance("PAIR", pair_circuit, [pair_nets[port] for port in pair_circuit.ports])
    lines = {"tail": [None, []], "pair": [pair_cell, []], "cross": [None, []], "p": [None, []]}
    centre_nets = {pair_cell.name: pair_nets}
    for region, row in rows(sizes):
        row_cell = finger_row(f"{name}_{row.name}", row.model, row.finger_width, sizes.length, row.columns,
                              row.gates, up=row.up, gate_up=row.gate_up, inner=row.inner, window=row.window,
                              kit=kit)
        copies = [(row.name, None)] + ([(row.mirror, MIRRORED)] if row.mirror else [])
        for copy, nets in copies:
            swap = (lambda net: nets.get(net, net)) if nets else (lambda net: net)
            for device in row_devices(f"{copy.upper()}_", row.model, row.finger_width, sizes.length,
                                      [swap(net) for net in row.columns], [swap(net) for net in row.gates],
                                      row.body()):
                circuit.add(device)
        if row.mirror:
            lines[region][1].append(row_cell)
        else:
            lines[region][0] = row_cell

    # Place the lines of each band, the left half mirrored on the right, the RS latch rows of both bands aligned
    placed = {}
    for group, found in zip(lines, place_lines([lines[region] for region in lines], MIRRORED, SPINE_ROOM)):
        placed[group] = [(row_cell, x, y, mirror, centre_nets.get(row_cell.name, nets))
                         for row_cell, x, y, mirror, nets in found]
    n_band = stack([placed["tail"], placed["pair"], placed["cross"]])
    n_box = bbox([item for group in n_band for item in group])
    ring_top = n_box.y1 + RING_CLEARANCE + TAP
    well_bottom = ring_top + WELL_GAP
    p_start = well_bottom + tech.RULES["difftap.10"] + TAP + RING_CLEARANCE
    p_band = stack([placed["p"]], start=p_start)
    p_box = bbox([item for group in p_band for item in group])
    for group in n_band + p_band:
        for row_cell, x, y, mirror, nets in group:
            suffix = "_mirror" if mirror else ""
            cell.place(row_cell, f"{row_cell.name}{suffix}", x, y, mirror=mirror, nets=nets)

    # Close narrow implant gaps between rows
    fill_implants(cell)

    # Surround the n band with a p tap ring and the p band with an n tap ring in its well
    half = max(-n_box.x0, n_box.x1) + RING_CLEARANCE
    _, ring_cell = guard_ring(f"{name}_ring_vss", "p", -half, n_box.y0 - RING_CLEARANCE, half,
                              n_box.y1 + RING_CLEARANCE, "VSS", pads=("bottom", "top"), pad_length=2 * half, kit=kit)
    cell.place(ring_cell, ring_cell.name)
    half = max(-p_box.x0, p_box.x1) + RING_CLEARANCE
    _, ring_cell = guard_ring(f"{name}_ring_vdd", "n", -half, p_box.y0 - RING_CLEARANCE, half,
                              p_box.y1 + RING_CLEARANCE, "VDD", pads=("bottom", "top"), pad_length=2 * half, kit=kit)
    cell.place(ring_cell, ring_cell.name)

    # Route every net, the left half mirrored on the right; a ring's pads are joined through the ring
    pins = [Pin(terminal.port, terminal.box, placement.name if "ring" in placement.name else None)
            for placement in cell.placements for terminal in placement.terminals()]

    # Cross XP and XN in the middle of the gap between the rings, where the ring sides are alike above and below
    middle = tech.snap((ring_top + well_bottom + tech.RULES["difftap.10"]) // 2)
    route(cell, pins, PORTS, mirror=MIRRORED, centred=("XP", middle), weights=WEIGHTS)
    return circuit, cell
