"""Switch bank and top-plate reset switches."""

from dataclasses import dataclass
from functools import cache

from chutile import tech
from chutile.blocks.compact import compact_block, flatten
from chutile.circuit import Capacitor, Circuit, Device

NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"

# Groups from the largest, as unit counts, and bit numbers
GROUPS = (64, 32, 16, 8, 4, 2, 1)
BITS = tuple(range(len(GROUPS) - 1, -1, -1))

PORTS = ([f"BP[{bit}]" for bit in BITS] + [f"BN[{bit}]" for bit in BITS]
         + ["DUMP", "DUMN", "VINP", "VINN", "VREF_TOP", "VREF_BOT", "VRT2", "VRB2", "SAMPLE", "PASS2"]
         + [f"B[{bit}]" for bit in BITS] + [f"E[{bit}]" for bit in BITS] + ["VDD", "VSS"])

RESET_PORTS = ["TOPP", "TOPN", "VCM", "RESET", "VDD", "VSS"]

# Width of the reset switches' cell in nm
RESET_WIDTH = 24000

# Gate length in nm of the MOS pair that loads each stage of the reset switches' delay chain
RESET_DELAY_LOAD = 2400

# Smallest width and length of the kit's 1.8 V devices, in nm
WIDTH_MIN = 420
LENGTH = 150

# Pfet width of the NOR gates that drive the nfet switches, whose series pfets would close them slowly
NOR_PFET = 2 * WIDTH_MIN

# Widest device of a gate, above which the gate is drawn as legs in parallel: the widest finger of a gate row's band
LEG_MAX = 1680

# Widest bootstrap capacitor of the switch bank, the room of the lane beside the gate rows; a larger one is drawn
# longer instead, with the same area
BOOT_WIDTH_MAX = 3600

# Rails of the reference switches' gate drivers
SPAN = ("VRT2", "VREF_BOT")

# Strongest gate driver of a reference switch, in least devices. Eight ramp even the longest switch's gate, 0.42 um
# by 4.8 um and about 17 fF, in some tens of picoseconds, while a driver scaled with that gate's area took 16 legs
# and most of the switch bank's rows.
DRIVER_MAX = 8


@dataclass
class Sizes:
    """Widths in nm of the 64-unit group's switches, scaled down with the group to the kit's least width.

    The input switch is an nfet with a bootstrapped gate beside a pfet. Each bootstrap capacitor is a MIM square
    of the given side in nm, at least boot_side_least. The boost waits for a chain of delay_stages inverters of
    delay_length nm, and the gap between the input and reference phases for the first gap_stages of them. In the
    switch bank the boost waits for boost_stages of them, since a drawn bootstrap's gate and upper plate carry wiring
    that the upper plate must charge through the precharge pfet before the boost. The
    groups other than the 64-unit ones enter and leave sampling exit_stages such inverters later, and take the
    raised level pass_stages later than the negative dummy. A group's bit sets decision_stages such inverters
    after the register sets it, and the negative dummy leaves VRB2 dummy_stages after PASS2 falls. The reset
    switches are wide, so that they hold the top plates while the register resets under RESET, and long, for
    little leakage onto the top plates at 125 C. The pfet reference switches are three times as wide as the nfets,
    a little weaker than them at tt with 0.7 V across at VCM, so that what imbalance remains errs downward. Below
    the kit's least width the switches take the lengths of reference_p_lengths and reference_n_lengths, as (units,
    nm), which benches/reference_lengths.py finds.
    """

    reference_p: int = 2520
    reference_n: int = 840
    reference_p_lengths: tuple = ((8, 190), (4, 330), (2, 640), (1, 1235))
    reference_n_lengths: tuple = ((16, 455), (8, 1085), (4, 2170), (2, 4470), (1, 4800))
    input_n: int = 1000
    input_p: int = 1000
    boot_side: int = 5000
    boot_side_least: int = 5000
    reset_n: int = 4000
    reset_p: int = 4000
    reset_length: int = 500
    reset_boot_side: int = 6000
    delay_stages: int = 4
    boost_stages: int = 6
    gap_stages: int = 2
    exit_stages: int = 8
    pass_stages: int = 4
    decision_stages: int = 4
    dummy_stages: int = 8
    delay_length: int = 2000


def scaled(width, units):
    """Width of a group's switch: the 64-unit group's width times units / 64, on the grid, at least the kit's."""
    return max(WIDTH_MIN, tech.snap(width * units // 64))


def reference_size(width, units, lengths=()):
    """Width and length of a group's reference switch, its current in proportion to the group.

    Below the kit's least width the switch keeps that width and grows in length instead: to the length that
    lengths gives for the group, as (units, nm) pairs, or else in proportion. The summed currents of the switches
    that move and of those that hold at each step then balance, so that the floating plates and the top plate
    do not jump together past the rails. A short switch saturates in velocity with 0.7 V across and a long one
    does not, so a length in proportion passes too much.
    """
    wanted = width * units / 64
    if wanted >= WIDTH_MIN:
        return tech.snap(int(wanted)), LENGTH
    given = dict(lengths)
    if units in given:
        return WIDTH_MIN, given[units]
    return WIDTH_MIN, tech.snap(int(LENGTH * WIDTH_MIN / wanted))


def driver_scale(width, length):
    """Strength of a switch's gate driver in least devices: the switch's gate area over the least device's, at most
    DRIVER_MAX."""
    return min(DRIVER_MAX, max(1, -(-(width * length) // (WIDTH_MIN * LENGTH))))


@cache
def gate_cells():
    """Static CMOS gates from the kit's least devices: inverters, NAND2 and NOR2, made once so that every cell that
    uses them shares one subcircuit of each."""
    cells = {}
    inverter = Circuit("switch_bank_inv", ["A", "Y", "VDD", "VSS"])
    inverter.add(Device("MN", NFET, "Y", "A", "VSS", "VSS", WIDTH_MIN, LENGTH))
    inverter.add(Device("MP", PFET, "Y", "A", "VDD", "VDD", WIDTH_MIN, LENGTH))
    cells["inv"] = inverter

    # Strong inverters that drive the phases of every selector. Every device of the bank is one finger: the kit's
    # models refuse some sizes split in two or four fingers (a negative pclm at ss), such as 3.36 um in four.
    # Devices wider than LEG_MAX are legs in parallel instead.
    for scale in (4, 8):
        strong = Circuit(f"switch_bank_inv_x{scale}", ["A", "Y", "VDD", "VSS"])
        count = legs(2 * scale * WIDTH_MIN, scale * WIDTH_MIN)
        for leg in range(count):
            suffix = f"L{leg}" if count > 1 else ""
            strong.add(Device(f"MN{suffix}", NFET, "Y", "A", "VSS", "VSS", scale * WIDTH_MIN // count, LENGTH))
            strong.add(Device(f"MP{suffix}", PFET, "Y", "A", "VDD", "VDD", 2 * scale * WIDTH_MIN // count, LENGTH))
        cells[f"inv_x{scale}"] = strong

    cells["nand2"] = logic("nand", 2)
    cells["nor2"] = logic("nor", 2)
    return cells


@cache
def logic(kind, count, scale=1, pfet=WIDTH_MIN, span=False):
    """NAND or NOR gate of count inputs, its nfets scale times the least and its pfets scale times pfet wide.

    The series devices run from the supply to the output in the order of the inputs, so the last input sits
    nearest the output. With span, the devices' sources sit on the ports HIGH and LOW, the rails of the output's
    swing, while their wells and taps stay on VDD and VSS.
    """
    if kind not in ("nand", "nor"):
        raise ValueError(f"logic: '{kind}' is neither nand nor nor")
    inputs = ["A", "B", "C", "D"][:count]
    suffix = (f"_x{scale}" if scale > 1 or pfet != WIDTH_MIN else "") + ("_span" if span else "")
    rails = ["HIGH", "LOW"] if span else []
    circuit = Circuit(f"switch_bank_{kind}{count}{suffix}", inputs + ["Y"] + rails + ["VDD", "VSS"])
    high, low = ("HIGH", "LOW") if span else ("VDD", "VSS")
    series, parallel = (NFET, PFET) if kind == "nand" else (PFET, NFET)
    width = {NFET: scale * WIDTH_MIN, PFET: scale * pfet}
    source = {NFET: low, PFET: high}
    body = {NFET: "VSS", PFET: "VDD"}

    # Split wide gates into legs in parallel, each a whole stack with its own series nodes
    count_legs = legs(*width.values())
    for leg in range(count_legs):
        tail = f"L{leg}" if count_legs > 1 else ""
        nodes = [source[series]] + [f"S{index}{tail}" for index in range(1, count)] + ["Y"]
        for index, net in enumerate(inputs):
            circuit.add(Device(f"M{'N' if series == NFET else 'P'}{index}{tail}", series, nodes[index + 1], net,
                               nodes[index], body[series], width[series] // count_legs, LENGTH))
            circuit.add(Device(f"M{'P' if parallel == PFET else 'N'}{index}{tail}", parallel, "Y", net,
                               source[parallel], body[parallel], width[parallel] // count_legs, LENGTH))
    return circuit


def legs(*widths):
    """Legs in parallel that devices of widths nm take together, each leg at most LEG_MAX wide and on the grid."""
    count = -(-max(widths) // LEG_MAX)
    while any((width // count) % tech.GRID or width % count for width in widths):
        count += 1
    return count


def driver(kind, scale):
    """Three-input gate that drives a reference switch: NAND3 for a pfet, NOR3 for an nfet, its devices scale times
    the least (a NOR3's series pfets NOR_PFET wide each), so that every switch's gate ramps alike whatever its
    size. The third input, nearest the output, takes the phase, which arrives last.

    The gate swings between its rails HIGH and LOW, which the bank ties to VRT2 and VREF_BOT. Each switch's drive
    is then the reference span at every supply, and the pfets and nfets mirror each other about VCM.
    """
    if kind == "nand3":
        return logic("nand", 3, scale, span=True)
    if kind == "nor3":
        return logic("nor", 3, scale, NOR_PFET, span=True)
    raise ValueError(f"driver: '{kind}' is neither nand3 nor nor3")


@cache
def high_inverter():
    """Inverter of a least nfet and a pfet eight times as wide, which trips well above the middle of its rails
    HIGH and LOW. Its wells and taps sit on VDD and VSS."""
    circuit = Circuit("switch_bank_inv_high", ["A", "Y", "HIGH", "LOW", "VDD", "VSS"])
    circuit.add(Device("MN", NFET, "Y", "A", "LOW", "VSS", WIDTH_MIN, LENGTH))
    circuit.add(Device("MP", PFET, "Y", "A", "HIGH", "VDD", 8 * WIDTH_MIN, LENGTH))
    return circuit


@cache
def delay_inverter(length):
    """Inverter of long devices for the boost delay."""
    circuit = Circuit(f"switch_bank_delay_l{length}", ["A", "Y", "VDD", "VSS"])
    circuit.add(Device("MN", NFET, "Y", "A", "VSS", "VSS", WIDTH_MIN, length))
    circuit.add(Device("MP", PFET, "Y", "A", "VDD", "VDD", WIDTH_MIN, length))
    return circuit


@cache
def starved_delay(length, load):
    """Slow inverter whose output a fast input edge cannot kick past a rail, for a chain driven from a port.

    Short switches at the output carry little gate charge. Long devices in series with them, their gates on the
    rails, set the current, and a MOS pair of gate length load on the output sets the delay. In the plain delay
    inverter the long devices switch, and a 0.1 ns edge at its input couples their channel charge onto its weak
    output: a chain of them driven by RESET took its first output 0.57 V past a rail at schematic level.
    """
    circuit = Circuit(f"switch_bank_starved_l{length}_c{load}", ["A", "Y", "VDD", "VSS"])
    circuit.add(Device("MN", NFET, "Y", "A", "SN", "VSS", WIDTH_MIN, LENGTH))
    circuit.add(Device("MNL", NFET, "SN", "VDD", "VSS", "VSS", WIDTH_MIN, length))
    circuit.add(Device("MP", PFET, "Y", "A", "SP", "VDD", WIDTH_MIN, LENGTH))
    circuit.add(Device("MPL", PFET, "SP", "VSS", "VDD", "VDD", WIDTH_MIN, length))

    # Load the output with a gate of each kind, as the next plain delay inverter would
    circuit.add(Device("MCN", NFET, "VSS", "Y", "VSS", "VSS", WIDTH_MIN, load))
    circuit.add(Device("MCP", PFET, "VDD", "Y", "VDD", "VDD", WIDTH_MIN, load))
    return circuit


@cache
def bootstrap(width, side, length, cap_width=None):
    """Bootstrapped nfet switch from A to Y: its gate at VDD while S is high, raised by the capacitor's VDD above A
    once BOOST is high.

    While S is low the gate sits at VSS through a cascode, the capacitor's lower plate at VSS and its upper plate
    at VDD. When S rises the upper plate drives the gate to VDD, unboosted, so that the plate can come near the
    input. When BOOST rises the lower plate goes to A and lifts the gate to A plus nearly VDD. The pfet that
    charges the upper plate and the pfet that passes it to the gate sit in a well on the upper plate. The capacitor
    is a square of side nm, or with cap_width a rectangle that wide of the same area.
    """
    cap_width = cap_width or side
    cap_length = tech.snap(-(-side * side // cap_width))
    circuit = Circuit(f"switch_bank_boot_w{width}_l{length}_c{side}" + (f"_{cap_width}" if cap_width != side else ""),
                      ["A", "Y", "S", "SB", "BOOST", "BOOSTB", "VDD", "VSS"])
    device = [
        # Switch
        ("MS", NFET, "Y", "G", "A", "VSS", width),
        # Precharge of the capacitor while not boosted
        ("MLOW", NFET, "LOW", "BOOSTB", "VSS", "VSS", WIDTH_MIN),
        ("MHIGH", PFET, "HIGH", "G", "VDD", "HIGH", WIDTH_MIN),
        # Gate to VSS while S is low, through a cascode with its gate on VDD
        ("MCAS", NFET, "G", "VDD", "CAS", "VSS", WIDTH_MIN),
        ("MOFF", NFET, "CAS", "SB", "VSS", "VSS", WIDTH_MIN),
        # Lower plate to A once BOOST is high
        ("MBOT", NFET, "LOW", "G", "BOT", "VSS", WIDTH_MIN),
        ("MBOOST", NFET, "BOT", "BOOST", "A", "VSS", WIDTH_MIN),
        # Upper plate to the gate, its pfet driven from the lower plate
        ("MPASS", PFET, "G", "DRIVE", "HIGH", "HIGH", WIDTH_MIN),
        ("MDRIVEP", PFET, "DRIVE", "S", "VDD", "VDD", WIDTH_MIN),
        ("MDRIVEN", NFET, "DRIVE", "S", "DOWN", "VSS", WIDTH_MIN),
        ("MDOWN", NFET, "DOWN", "BOOSTB", "VSS", "VSS", WIDTH_MIN),
        ("MFOLLOW", NFET, "DRIVE", "G", "LOW", "VSS", WIDTH_MIN),
    ]
    for name, model, drain, gate, source, body, size in device:
        circuit.add(Device(name, model, drain, gate, source, body, size, length if name == "MS" else LENGTH))
    circuit.add(Capacitor("CBOOT", MIM, "HIGH", "LOW", cap_width, cap_length))
    return circuit


def timing(sizes, gates, delay, control, prefix="", reference=True, strong=False, stages=None):
    """Instances that split one control into non-overlapping phases of the input and reference switches.

    With the control's copy through gap_stages slow inverters, the input phase SIN is their AND, rising late and
    falling at once, and the reference phase SREF their OR, rising at once and falling late, so that the input
    switches close only after the reference switches have opened and open before they close again. BOOST rises
    and falls at the delay chain's end. Each phase also comes inverted (SINB, SREFB, BOOSTB). Strong inverters
    drive the reference phase to every selector, SREFB one stage after SREF. Nets and instances take prefix before
    their names. Without reference, the reference phase is left out. With strong, the gates that drive the input
    phase and BOOST are four least devices strong too, for the long lines that carry them along the switch bank.
    stages sets the chain's length in place of delay_stages.
    """
    instances = []

    # Delay the control through the gap and boost chains
    previous, late = control, None
    stages = sizes.delay_stages if stages is None else stages
    for stage in range(stages):
        instances.append((f"{prefix}TDELAY{stage}", delay, [previous, f"{prefix}TD{stage}"]))
        previous = f"{prefix}TD{stage}"
        if stage == sizes.gap_stages - 1:
            late = previous
    if sizes.gap_stages % 2 or stages % 2 or late is None:
        raise ValueError(f"gap_stages and a chain of {stages} stages must be even, and gap_stages at most {stages}")

    # Input phase, reference phase and boost
    net = {name: prefix + name for name in ("SIN", "SINB", "SREF", "SREFB", "SREFR", "BOOST", "BOOSTB")}

    nand2, inverter = (logic("nand", 2, 4), gates["inv_x4"]) if strong else (gates["nand2"], gates["inv"])
    instances += [(f"{prefix}TSING", nand2, [late, control, net["SINB"]]),
                  (f"{prefix}TSINI", inverter, [net["SINB"], net["SIN"]])]
    if reference:
        instances += [(f"{prefix}TSREFG", gates["nor2"], [control, late, net["SREFR"]]),
                      (f"{prefix}TSREFI", gates["inv_x8"], [net["SREFR"], net["SREF"]]),
                      (f"{prefix}TSREFB", gates["inv_x4"], [net["SREF"], net["SREFB"]])]

    # Take BOOST from the chain's end, so that it falls only after the input phase has pulled the gate down.
    # Released first, the lower plate would take the pass pfet's gate to VSS while the switch's gate still sits a
    # boost above the input.
    instances += [(f"{prefix}TBOOSTG", inverter, [previous, net["BOOSTB"]]),
                  (f"{prefix}TBOOSTI", inverter, [net["BOOSTB"], net["BOOST"]])]
    return instances


def delayed(gates, delay, control, stages, name, edge, strong=False):
    """Instances that delay control through stages slow inverters: its rise late ("rise", an AND with the copy),
    its fall late ("fall", an OR with the copy) or both ("both", the copy itself), the other edge at once. The
    result is the net name. With strong, the gate and inverter that give the result are four least devices
    strong."""
    if stages % 2 or stages < 2:
        raise ValueError(f"{name}: a delay of {stages} inverters would invert the control or be none")
    instances, previous = [], control
    for stage in range(stages):
        output = name if edge == "both" and stage == stages - 1 else f"{name}D{stage}"
        instances.append((f"{name}DELAY{stage}", delay, [previous, output]))
        previous = output
    if edge == "both":
        return instances
    if edge not in ("rise", "fall"):
        raise ValueError(f"{name}: edge '{edge}' is neither rise, fall nor both")
    inputs = [previous, control] if edge == "rise" else [control, previous]
    kind = "nand" if edge == "rise" else "nor"
    gate = logic(kind, 2, 4) if strong else gates[f"{kind}2"]
    inverter = gates["inv_x4"] if strong else gates["inv"]
    instances += [(f"{name}G", gate, inputs + [f"{name}B"]), (f"{name}I", inverter, [f"{name}B", name])]
    return instances


def switch_bank(sizes=None, kit=tech.KIT):
    """The switch bank's circuit: a selector for each group of each side and for each dummy.

    Each selector decodes SAMPLE, PASS2, B[k] and E[k] with its own gates: a NAND3 drives each pfet reference
    switch and a NOR3 each nfet, with the reference phase as the last input. The input and reference phases do not
    overlap, so that a selector opens its old switch before it closes the new one. The drivers swing between
    VREF_BOT and VRT2, and the switches pass currents in proportion to their groups, so that the top plates step
    to their final values when plates move together (switch bank design note).
    """
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    circuit = Circuit("switch_bank", list(PORTS))
    gates = gate_cells()
    delay = delay_inverter(sizes.delay_length)
    # Let the 64-unit groups enter and leave sampling first and the rest exit_stages later, each while the others'
    # plates are driven. All plates that change together then move the same way, and no plate that closes first
    # can drag the others' floating plates through the top plate past the rails. The phases run along the whole
    # bank on long lines, so strong gates drive them.
    instances = timing(sizes, gates, delay, "SAMPLE", "M", strong=True, stages=sizes.boost_stages)
    instances += delayed(gates, delay, "SAMPLE", sizes.exit_stages, "SL", "both")
    instances += timing(sizes, gates, delay, "SL", strong=True, stages=sizes.boost_stages)

    # Raise the groups pass_stages after the negative dummy falls to VRB2, for the same reason
    instances += delayed(gates, delay, "PASS2", sizes.pass_stages, "P2L", "rise", strong=True)

    # Move the negative dummy back to VREF_TOP dummy_stages after PASS2 falls. When the register resets under
    # RESET, the groups then move first and the dummy alone, so that its plate does not float while the 64-unit
    # plate of its side swings the other way. Its own switches' gate charge still takes the plate below VSS.
    instances += delayed(gates, delay, "PASS2", sizes.dummy_stages, "P2D", "fall", strong=True)

    for bit, units in zip(BITS, GROUPS):
        # Set each group's bit decision_stages late, so that at a decision the old bit's plates move first and
        # the new bit's plates after them, neither floating while the other swings. The other order, the new bit
        # first, passes through a code above the input and drives a top plate past a rail at full scale.
        instances += delayed(gates, delay, f"B[{bit}]", sizes.decision_stages, f"G{bit}BL", "rise")

        # Invert the bit and E for the negative side
        instances += [(f"G{bit}BINV", gates["inv"], [f"G{bit}BL", f"BB{bit}"]),
                      (f"G{bit}EINV", gates["inv"], [f"E[{bit}]", f"EB{bit}"])]
        for side, vin, bit_net, raise_net in (("P", "VINP", f"G{bit}BL", f"E[{bit}]"),
                                             ("N", "VINN", f"BB{bit}", f"EB{bit}")):
            prefix, plate = f"{side}{bit}", f"B{side}[{bit}]"
            phase = "M" if units == GROUPS[0] else ""

            # Decode the raised level and each reference's gate, the drivers scaled with the switches
            reference_p = reference_size(sizes.reference_p, units, sizes.reference_p_lengths)
            reference_n = reference_size(sizes.reference_n, units, sizes.reference_n_lengths)
            nand3, nor3 = driver("nand3", driver_scale(*reference_p)), driver("nor3", driver_scale(*reference_n))
            instances += [
                (f"{prefix}RAISEB", gates["nand2"], [raise_net, "P2L", f"{prefix}RB"]),
                (f"{prefix}RAISE", gates["inv"], [f"{prefix}RB", f"{prefix}R"]),
                (f"{prefix}TOPG", nand3, [bit_net, f"{prefix}RB", phase + "SREFB", f"{prefix}TOPB", *SPAN]),
                (f"{prefix}RT2G", nand3, [bit_net, f"{prefix}R", phase + "SREFB", f"{prefix}RT2B", *SPAN]),
                (f"{prefix}BOTG", nor3, [bit_net, f"{prefix}R", phase + "SREF", f"{prefix}BOT", *SPAN]),
                (f"{prefix}RB2G", nor3, [bit_net, f"{prefix}RB", phase + "SREF", f"{prefix}RB2", *SPAN]),
            ]

            # Close the plate to one level
            for name, model, gate, level, (width, length) in (
                    ("TOP", PFET, f"{prefix}TOPB", "VREF_TOP", reference_p),
                    ("RT2", PFET, f"{prefix}RT2B", "VRT2", reference_p),
                    ("BOT", NFET, f"{prefix}BOT", "VREF_BOT", reference_n),
                    ("RB2", NFET, f"{prefix}RB2", "VRB2", reference_n)):
                body = "VDD" if model == PFET else "VSS"
                circuit.add(Device(f"{prefix}{name}", model, plate, gate, level, body, width, length))
                if units == 1 and model == NFET:
                    add_cancel(circuit, instances, f"{prefix}{name}", plate, gate, reference_n)
            add_input(circuit, instances, sizes, units, prefix, vin, plate, phase)

    # Positive dummy: VINP while sampling, else VREF_BOT
    dummy_p = reference_size(sizes.reference_p, 1, sizes.reference_p_lengths)
    dummy_n = reference_size(sizes.reference_n, 1, sizes.reference_n_lengths)
    nand3, nor3 = driver("nand3", driver_scale(*dummy_p)), driver("nor3", driver_scale(*dummy_n))
    instances.append(("DPBOTG", nor3, ["VSS", "VSS", "SREF", "DPBOT", *SPAN]))
    circuit.add(Device("DPBOT", NFET, "DUMP", "DPBOT", "VREF_BOT", "VSS", *dummy_n))
    add_cancel(circuit, instances, "DPBOT", "DUMP", "DPBOT", dummy_n)
    add_input(circuit, instances, sizes, 1, "DP", "VINP", "DUMP")

    # Negative dummy: VINN while sampling, else VREF_TOP in the first pass and VRB2 in the second
    instances += [("DNTOPG", nand3, ["P2DB", "VDD", "SREFB", "DNTOPB", *SPAN]),
                  ("DNRB2G", nor3, ["P2DB", "VSS", "SREF", "DNRB2", *SPAN])]
    circuit.add(Device("DNTOP", PFET, "DUMN", "DNTOPB", "VREF_TOP", "VDD", *dummy_p))
    circuit.add(Device("DNRB2", NFET, "DUMN", "DNRB2", "VRB2", "VSS", *dummy_n))
    add_cancel(circuit, instances, "DNRB2", "DUMN", "DNRB2", dummy_n)
    add_input(circuit, instances, sizes, 1, "DN", "VINN", "DUMN")

    for name, child, nets in instances:
        circuit.instance(name, child, nets + ["VDD", "VSS"])
    return circuit


def add_cancel(circuit, instances, name, plate, gate, size):
    """Half-size nfet on a one-unit plate that takes back the channel charge of the nfet reference switch name.

    The one-unit plates' nfet reference switches are the kit's least width made long, their gate a large part of a
    unit. As one opens, its gate's falling edge takes the floating plate below VSS. The cancelling nfet, its drain
    and source on the plate, has half the switch's gate area and its gate on the switch's gate through an inverter
    that trips high, so that it forms its channel from the plate as the switch lets go of it.
    """
    width, length = size
    instances.append((f"{name}CANCELI", high_inverter(), [gate, f"{name}CANCEL", *SPAN]))
    circuit.add(Device(f"{name}CANCEL", NFET, plate, f"{name}CANCEL", plate, "VSS", width, tech.snap(length // 2)))


def add_input(circuit, instances, sizes, units, prefix, vin, plate, phase=""):
    """Input switch of one selector: the bootstrapped nfet and the pfet beside it, on the phases named phase."""
    side = max(sizes.boot_side_least, tech.snap(sizes.boot_side * units // 64))
    boot = bootstrap(scaled(sizes.input_n, units), side, LENGTH, min(side, BOOT_WIDTH_MAX))
    nets = [phase + name for name in ("SIN", "SINB", "BOOST", "BOOSTB")]
    instances.append((f"{prefix}IN", boot, [vin, plate] + nets))
    circuit.add(Device(f"{prefix}INP", PFET, plate, phase + "SINB", vin, "VDD", scaled(sizes.input_p, units), LENGTH))


def top_reset(sizes=None, kit=tech.KIT):
    """Top-plate reset switches: TOPP and TOPN to VCM while RESET is high, each a bootstrapped nfet and a pfet with
    its own phase generator."""
    tech.check_kit(kit)
    sizes = sizes or Sizes()
    circuit = Circuit("top_reset", list(RESET_PORTS))
    gates = gate_cells()

    # Delay RESET through starved inverters, since RESET's fast edges would kick a plain chain past the rails
    delay = starved_delay(sizes.delay_length, RESET_DELAY_LOAD)
    boot = bootstrap(sizes.reset_n, sizes.reset_boot_side, sizes.reset_length)

    # Give each top plate its own phases, so that the two sides are mirror images of each other
    instances = []
    for side, top in (("P", "TOPP"), ("N", "TOPN")):
        instances += timing(sizes, gates, delay, "RESET", side, reference=False)
        phases = [side + name for name in ("SIN", "SINB", "BOOST", "BOOSTB")]
        instances.append((f"{top}IN", boot, ["VCM", top] + phases))
        circuit.add(Device(f"{top}P", PFET, top, side + "SINB", "VCM", "VDD", sizes.reset_p, sizes.reset_length))
    for name, child, nets in instances:
        circuit.instance(name, child, nets + ["VDD", "VSS"])
    return circuit


def reset_cell(sizes=None, kit=tech.KIT):
    """The top-plate reset switches: their circuit and their layout, a compact block whose right half, on TOPN,
    is the mirror image of its left half on TOPP."""
    circuit = top_reset(sizes, kit)
    devices, capacitors = flatten(circuit)
    left = [device for device in devices if _reset_side(device.name) == "P"]
    left_capacitors = [capacitor for capacitor in capacitors if _reset_side(capacitor.name) == "P"]
    nets = {net for device in left for net in device.nets} | {net for cap in left_capacitors for net in cap.nets}
    twins = {net: _reset_twin(net) for net in nets if _reset_twin(net) != net}
    cell = compact_block("top_reset", left, left_capacitors, RESET_PORTS, ["TOPP", "VCM", "RESET", "VDD", "VSS"],
                         RESET_WIDTH, twins=twins, labels=True, kit=kit)
    return circuit, cell


def _reset_side(name):
    """Side of a device of the reset switches, P for TOPP and N for TOPN, from its instance name."""
    return "P" if name.startswith(("TOPP", "P")) else "N"


def _reset_twin(net):
    """Net of the TOPN side that mirrors a net of the TOPP side; shared nets are their own twins."""
    if net.startswith("TOPP"):
        return "TOPN" + net[4:]
    if net.startswith("P") and net not in RESET_PORTS:
        return "N" + net[1:]
    return net
