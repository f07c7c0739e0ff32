"""Comparator: three offset-stored stages and the latch."""

from dataclasses import dataclass, field

from chutile import tech
from chutile.blocks.bands import (TIED, TRACK, Row, band_pins, draw_bands, draw_rows, pad_track, port_pads,
                                  ring_terminals)
from chutile.blocks.latch import latch
from chutile.blocks.preamp import CAP_ROOM, StageSizes, preamp
from chutile.circuit import Circuit
from chutile.layout import Cell
from chutile.route import Pin, route

PORTS = ["INP", "INN", "VCM", "IBIAS", "RESET", "STROBE", "OUTP", "OUTN", "VDD", "VSS"]

# Nets of the right half, which is the left half mirrored
MIRRORED = {"INP": "INN", "O1N": "O1P", "G2N": "G2P", "O2P": "O2N", "G3P": "G3N", "O3N": "O3P", "G4N": "G4P",
            "OUTN": "OUTP"}
MIRRORED.update({right: left for left, right in list(MIRRORED.items())})

# Half the comparator's width: the reach of the pads of the nets that run the whole height, for spines outside
# the widest stage's capacitors
REACH = 17500

# Weights of the nets' wire: the floating inputs of the later stages
WEIGHTS = {"G2P": 3, "G2N": 3, "G3P": 3, "G3N": 3, "G4P": 3, "G4N": 3}


@dataclass
class Sizes:
    """Sizes of the comparator: the three stages, their MIM units (width, length) in nm, and the bias."""

    stages: list = field(default_factory=lambda: [
        StageSizes(input_width=32000, input_fingers=8, input_length=500, diode_width=1200, diode_length=500,
                   starve_units=4, tail_units=16, clamp_width=2000),
        StageSizes(input_width=4000, input_fingers=2, input_length=300, diode_width=1000, diode_length=500,
                   starve_units=2, tail_units=6, clamp_width=1000),
        StageSizes(input_width=2000, input_fingers=2, input_length=150, diode_width=1000, diode_length=500,
                   starve_units=2, tail_units=6, clamp_width=1000),
    ])
    coupling: list = field(default_factory=lambda: [(10000, 9600), (8500, 8500), (7000, 6900)])
    loads: list = field(default_factory=lambda: [(10000, 29500), None, None])
    bias_units: int = 2
    leg_units: int = 2
    pbias_units: int = 2
    unit_width: int = 2000
    unit_length: int = 1000
    inverter_n_width: int = 420
    inverter_p_width: int = 840
    inverter_length: int = 150


def bias(name, sizes, kit=tech.KIT):
    """Bias of the stages, IBIAS into an nfet diode mirrored into the pfet diode that sets PB, and RESETB.

    IBIAS is sunk into a diode of nfet units, and an output leg of nfet units outside it draws the current of the
    pfet diode on PB above them, half of each on either side of the axis. The tails of the stages mirror IBIAS and
    their starving pfets mirror PB. An inverter outermost, half on either side, makes RESETB from RESET for the
    reset switches' pfets in the later stages and the latch. The block is its own mirror image, wiring included.
    Pads across REACH nm: VSS, IBIAS and RESET below, VDD, PB and RESETB above.
    """
    if sizes.bias_units % 2 or sizes.leg_units % 2 or sizes.pbias_units % 2:
        raise ValueError(f"sizes: the bias block is drawn about its axis, so its unit counts must be even, not "
                         f"{sizes.bias_units}, {sizes.leg_units} and {sizes.pbias_units}")
    circuit = Circuit(name, ["IBIAS", "PB", "RESET", "RESETB", "VDD", "VSS"])
    cell = Cell(name)
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

    # Describe each half's rows: the nfet diode innermost, its leg and the inverter outside it, the pfet diode and
    # the inverter's pfet above
    def alternate(outer, inner, units):
        return [outer if index % 2 == 0 else inner for index in range(units + 1)]
    rows = [
        ("n", Row("diode", nfet, sizes.unit_width, alternate("VSS", "IBIAS", sizes.bias_units // 2),
                  ["IBIAS" + TIED] * (sizes.bias_units // 2), up=("IBIAS",), mirror="diode_right",
                  length=sizes.unit_length)),
        ("n", Row("leg", nfet, sizes.unit_width, alternate("VSS", "PB", sizes.leg_units // 2),
                  ["IBIAS"] * (sizes.leg_units // 2), up=("PB",), mirror="leg_right", length=sizes.unit_length)),
        ("p", Row("pdiode", pfet, sizes.unit_width, alternate("VDD", "PB", sizes.pbias_units // 2),
                  ["PB" + TIED] * (sizes.pbias_units // 2), up=("VDD",), mirror="pdiode_right",
                  length=sizes.unit_length)),
        ("n", Row("invert_n", nfet, sizes.inverter_n_width, ["VSS", "RESETB"], ["RESET"], up=("RESETB",),
                  mirror="invert_n_right", length=sizes.inverter_length)),
        ("p", Row("invert_p", pfet, sizes.inverter_p_width, ["VDD", "RESETB"], ["RESET"], up=("VDD", "RESETB"),
                  mirror="invert_p_right", length=sizes.inverter_length)),
    ]
    regions = {"n": [None, []], "p": [None, []]}
    draw_rows(circuit, name, rows, sizes.unit_length, {}, regions, kit)
    n_ring, p_ring, _ = draw_bands(cell, name, regions, ["n"], ["p"], {}, 0, {}, kit)

    # Lay the pads across the block
    low, high = pad_track(n_ring, below=True), pad_track(p_ring, below=False)
    below, above = ["VSS", "IBIAS", "RESET"], ["VDD", "PB", "RESETB"]
    pads = [(net, -REACH, REACH, low - index * TRACK) for index, net in enumerate(below)]
    pads += [(net, -REACH, REACH, high + index * TRACK) for index, net in enumerate(above)]
    port_pads(cell, pads, {}, part="bias")

    # Route every net, the left half mirrored on the right
    route(cell, band_pins(cell), [], mirror={})
    ring_terminals(cell, part="bias")
    return circuit, cell


def comparator(name="comparator", sizes=None, kit=tech.KIT):
    """Comparator: three preamplifier stages with output offset storage, the StrongARM latch and the bias.

    While RESET is high, the first stage's inputs are held at VCM from outside (the top plates of the array), and
    each later stage's inputs and the latch's inputs are held at VCM by reset switches, an nfet on RESET beside a
    pfet on RESETB, the bias block's inverse of RESET, so that each stage's output offset is stored on its coupling
    capacitors. STROBE's rising edge fires the latch; OUTP goes high when INP is above INN. IBIAS sinks the bias
    current, 5 uA nominal.

    The parts are stacked up the column from the first stage, whose inputs face the lower edge, to the latch and
    the bias block at the top, each stage's capacitors above it, so that each coupling capacitor's floating plate
    faces the reset switches and the input pair that it drives. The second stage and the latch are drawn
    mirrored, so that each side's signal stays on its own side. The whole comparator is its own mirror image
    about x = 0, but for the bridges that join twin nets across the axis, and it is 2 REACH nm wide.
    """
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    circuit = Circuit(name, list(PORTS))
    cell = Cell(name)

    # Describe the parts and their nets
    bias_circuit, bias_cell = bias(f"{name}_bias", sizes, kit)
    parts = [("BIAS", bias_circuit, bias_cell, False, {})]
    chain = [("INP", "INN"), ("G2P", "G2N"), ("G3P", "G3N"), ("G4P", "G4N")]
    for index, (stage_sizes, coupling, load) in enumerate(zip(sizes.stages, sizes.coupling, sizes.loads)):
        stage_circuit, stage_cell = preamp(f"{name}_stage{index + 1}", stage_sizes, coupling, load, REACH,
                                           index > 0, kit)
        nets = {"INP": chain[index][0], "INN": chain[index][1], "OUTP": f"O{index + 1}P",
                "OUTN": f"O{index + 1}N", "NEXTP": chain[index + 1][0], "NEXTN": chain[index + 1][1]}
        parts.append((f"STAGE{index + 1}", stage_circuit, stage_cell, index % 2 == 1, nets))
    latch_circuit, latch_cell = latch(f"{name}_latch", reach=REACH, input_reset=True, kit=kit)
    parts.append(("LATCH", latch_circuit, latch_cell, True, {"INP": "G4P", "INN": "G4N"}))
    for part, part_circuit, _, _, nets in parts:
        circuit.instance(part, part_circuit, [nets.get(port, port) for port in part_circuit.ports])

    # Stack the parts, each centred on the axis, the first stage at the bottom and the bias block at the top
    y = 0
    for part, _, part_cell, mirrored, nets in parts[1:] + parts[:1]:
        box = part_cell.bbox()
        lift = y - box.y0
        cell.place(part_cell, part, 0, lift, mirror=mirrored, nets=nets)
        y = lift + box.y1 + CAP_ROOM

    # Route every net between the parts, the left half mirrored on the right
    pins = [Pin(terminal.port, terminal.box, f"{placement.name}/{terminal.part}" if terminal.part else None)
            for placement in cell.placements for terminal in placement.terminals()]
    route(cell, pins, PORTS, mirror=MIRRORED, weights=WEIGHTS, tries=20)
    return circuit, cell
