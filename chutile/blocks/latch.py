"""StrongARM latch with RS latch."""

from dataclasses import dataclass

from chutile import tech
from chutile.circuit import Circuit
from chutile.layout import Cell
from chutile.primitives.guard import TAP, guard_ring
from chutile.primitives.mos import finger_row, row_devices
from chutile.primitives.pair import pair
from chutile.route import PITCH, Pin, route

PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Nets of the right half, which is the left half mirrored
MIRRORED = {"XP": "XN", "XN": "XP", "DP": "DN", "DN": "DP", "OUTP": "OUTN", "OUTN": "OUTP", "MIDP": "MIDN",
            "MIDN": "MIDP", "INP": "INN", "INN": "INP"}

# Clearances between rows, rings and wells in nm
ROW_GAP = 700
LAYER_GAP = 900
RING_CLEARANCE = 600
WELL_GAP = 300
CHANNEL_MARGIN = 100

# Channel edge clear of a ring's routing pad
RING_EDGE = 200

# Length of the supply pads on the rings
PAD = 4000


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
    mirror: str = None

    def body(self):
        return "VSS" if "nfet" in self.model else "VDD"


def rows(sizes):
    """The latch's finger rows outside the input pair, as (region, row)."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    tail = sizes.tail_width // sizes.tail_fingers
    tail_columns = ["VSS" if index % 2 == 0 else "TAIL" for index in range(sizes.tail_fingers + 1)]
    cross_n = sizes.cross_n_width // 4
    cross_p = sizes.cross_p_width // 2
    if sizes.reset_width // 2 != cross_p:
        raise ValueError("reset_width: the reset pfets share the cross-coupled pfets' rows and finger width, "
                         f"so it must equal cross_p_width ({sizes.cross_p_width} nm)")
    # Draw the left half and the centre; the right half is the left mirrored, with MIRRORED nets
    # Face XP, XN, DP and DN towards the channel between the n and p bands, so that they need no trunk
    return [
        ("tail", Row("tail", nfet, tail, tail_columns, ["STROBE"] * sizes.tail_fingers, up=("TAIL",))),
        ("n", Row("nand_p_n", nfet, sizes.nand_n_width, ["VSS", "MIDP", "OUTP"], ["XP", "OUTN"], ("OUTP",),
                  ("XP",), "nand_n_n")),
        ("n", Row("cross_p_n", nfet, cross_n, ["DP", "XP", "DP", "XP", "DP"], ["XN"] * 4, ("XP", "DP"),
                  ("XN",), "cross_n_n")),
        ("n", None),
        ("p", Row("nand_p_p", pfet, sizes.nand_p_width, ["OUTP", "VDD", "OUTP"], ["XP", "OUTN"], ("VDD",),
                  ("OUTN",), "nand_n_p")),
        ("p", Row("load_p", pfet, cross_p, ["VDD", "XP", "VDD", "XP", "VDD"], ["XN", "XN", "STROBE", "STROBE"],
                  ("VDD",), ("STROBE",), "load_n")),
        ("p", Row("reset_p", pfet, sizes.reset_internal_width, ["DP", "VDD"], ["STROBE"], ("VDD",),
                  ("STROBE",), "reset_n")),
    ]


def latch(name="latch", sizes=None, kit=tech.KIT):
    """StrongARM latch and NAND RS latch: its circuit and its layout.

    STROBE high fires the latch and low resets XP and XN high, where the RS latch holds its state. OUTP goes high
    when INP is above INN at the rising edge.
    """
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    circuit = Circuit(name, list(PORTS))
    cell = Cell(name)

    # Describe and draw the rows
    pair_circuit, pair_cell = pair(f"{name}_pair", "nfet_01v8", sizes.input_width, sizes.length,
                                   sizes.input_fingers, "centroid", kit=kit)
    pair_nets = {"DA": "DP", "GA": "INP", "DB": "DN", "GB": "INN", "S": "TAIL", "B": "VSS"}
    circuit.instance("PAIR", pair_circuit, [pair_nets[port] for port in pair_circuit.ports])
    halves = {"tail": ([], []), "n": ([], []), "p": ([], [])}
    for region, row in rows(sizes):
        if row is None:
            halves[region][1].append((pair_cell, pair_nets, False))
            continue
        row_cell = finger_row(f"{name}_{row.name}", row.model, row.finger_width, sizes.length, row.columns,
                              row.gates, up=row.up, gate_up=row.gate_up, kit=kit)
        copies = [(row.name, None)] + ([(row.mirror, MIRRORED)] if row.mirror else [])
        for copy, nets in copies:
            swap = (lambda net: nets.get(net, net)) if nets else (lambda net: net)
            for device in row_devices(f"{copy.upper()}_", row.model, row.finger_width, sizes.length,
                                      [swap(net) for net in row.columns], [swap(net) for net in row.gates],
                                      row.body()):
                circuit.add(device)
        if row.mirror:
            halves[region][0].append((row_cell, None, False))
        else:
            halves[region][1].append((row_cell, None, False))

    # Place each band's rows left to right, diffusion bottoms level, and the left half mirrored on the right
    bands = {"tail": [], "n": [], "p": []}
    for region, (left, centre) in halves.items():
        right = [(row_cell, {port: MIRRORED.get(port, port) for port in _ports(row_cell)}, True)
                 for row_cell, _, _ in reversed(left)]
        x = 0
        for row_cell, nets, mirror in left + centre + right:
            box = row_cell.bbox()
            origin = x + box.x1 if mirror else x - box.x0
            suffix = "_mirror" if mirror else ""
            placement = cell.place(row_cell, f"{row_cell.name}{suffix}", origin, 0, mirror=mirror, nets=nets)
            bands[region].append((placement, nets))
            x += box.width + ROW_GAP
        _centre_rows(bands[region])

    # Size the channels for the nets that reach them
    def nets_leaving(region, up):
        found = set()
        for placement, nets in bands[region]:
            for terminal in placement.cell.terminals:
                if (terminal.box.y0 > 0) == up:
                    found.add(nets[terminal.port] if nets else terminal.port)
        return found

    counts = [len(nets_leaving("tail", False) | {"VSS"}),
              len(nets_leaving("tail", True) | nets_leaving("n", False)),
              len(nets_leaving("n", True) | nets_leaving("p", False)),
              len(nets_leaving("p", True) | {"VDD"})]
    well_gap = 2 * RING_CLEARANCE + 2 * TAP + WELL_GAP + tech.RULES["difftap.10"]
    heights = [max(least, count * PITCH + 2 * CHANNEL_MARGIN)
               for least, count in zip((RING_CLEARANCE, LAYER_GAP, well_gap, RING_CLEARANCE), counts)]
    heights = [tech.snap(height) for height in heights]
    heights[0] += RING_EDGE
    heights[3] += RING_EDGE

    # Stack the bands and channels from the bottom of the n ring
    def lift(region, bottom):
        box = _union([placement.bbox() for placement, _ in bands[region]])
        for placement, _ in bands[region]:
            placement.y += bottom - box.y0
        return _union([placement.bbox() for placement, _ in bands[region]])

    tail_box = lift("tail", heights[0])
    n_box = lift("n", tail_box.y1 + heights[1])
    p_box = lift("p", n_box.y1 + heights[2])
    top = p_box.y1 + heights[3]
    channels = [(RING_EDGE, tail_box.y0), (tail_box.y1, n_box.y0), (n_box.y1, p_box.y0), (p_box.y1, top - RING_EDGE)]

    # Surround the n side with a p tap ring and the p side with an n tap ring in its well
    n_x0 = min(tail_box.x0, n_box.x0) - RING_CLEARANCE
    n_x1 = max(tail_box.x1, n_box.x1) + RING_CLEARANCE
    _, ring_cell = guard_ring(f"{name}_ring_vss", "p", tech.snap(n_x0, up=False), 0, tech.snap(n_x1),
                              n_box.y1 + RING_CLEARANCE, "VSS", pads=("bottom",), pad_length=PAD, kit=kit)
    rings = [(cell.place(ring_cell, ring_cell.name), True)]
    _, ring_cell = guard_ring(f"{name}_ring_vdd", "n", tech.snap(p_box.x0 - RING_CLEARANCE, up=False),
                              p_box.y0 - RING_CLEARANCE, tech.snap(p_box.x1 + RING_CLEARANCE), top, "VDD",
                              pads=("top",), pad_length=PAD, kit=kit)
    rings.append((cell.place(ring_cell, ring_cell.name), False))

    # Route every net on met3 and met4
    pins = []
    for placement, nets in bands["tail"] + bands["n"] + bands["p"]:
        for terminal in placement.terminals():
            pins.append(Pin(terminal.port, terminal.box, terminal.box.y0 > placement.y))
    for placement, up in rings:
        pins += [Pin(terminal.port, terminal.box, up) for terminal in placement.terminals()]
    route(cell, pins, channels, PORTS, mirror=MIRRORED)
    return circuit, cell


def _ports(row_cell):
    return {terminal.port for terminal in row_cell.terminals}


def _centre_rows(placements):
    """Shift a region's rows so that the region is centred on x = 0."""
    box = _union([placement.bbox() for placement, _ in placements])
    shift = tech.snap(-(box.x0 + box.x1) // 2)
    for placement, _ in placements:
        placement.x += shift


def _union(boxes):
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result
