"""Slices of the switch bank."""

import re
from functools import cache

from chutile import tech
from chutile.blocks.cdac import cdac
from chutile.blocks.compact import flatten
from chutile.blocks.switch_bank import BITS, PORTS, SPAN, switch_bank
from chutile.circuit import Circuit
from chutile.layout import Box, Cell
from chutile.rows.gates import N_WIDEST, P_WIDEST, Chain, Stack, gate_cell
from chutile.rows.slice import LINE, LINE_COUNT, PLATE_LINE, Lane, draw_slice, line_x

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# Met4 columns of the lines that run along the column, left to right; None leaves a column for risers. The phase
# lines carry the 64-unit groups' phases (M) or the others' by the slice, and BB and EB the negative selector's bit
# and raise level from the positive selector of the same group. The phases lie in blocks between the level lines,
# which hold still, since a line of the register's bits beside a phase kicks it when the register switches.
LINE_ORDER = ["VDD", "VSS", None, "B[6]", "E[6]", "B[5]", "E[5]", None, "B[4]", "E[4]", "B[3]", "E[3]", None,
              "B[2]", "E[2]", "B[1]", "E[1]", None, "B[0]", "E[0]", "SAMPLE", "PASS2", "VINP", "SIN", "SINB",
              "BOOST", "BOOSTB", "VREF_TOP", "SREF", "SREFB", "VRB2", "P2L", "P2DB", "VINN", None, "BB", None, "EB",
              None, None, "VREF_BOT", "VRT2"]
PHASES = ("SIN", "SINB", "BOOST", "BOOSTB", "SREF", "SREFB")

# Columns that every slice draws, bare where it does not use them
DRAWN = {index for index, net in enumerate(LINE_ORDER) if net is not None}
if len(LINE_ORDER) != LINE_COUNT:
    raise ValueError(f"LINE_ORDER has {len(LINE_ORDER)} columns, not {LINE_COUNT}")

# Slices and the instances and devices of the switch bank that each draws, by name
SLICES = {f"selector_{side.lower()}{bit}": rf"^{side}{bit}(RAISE|TOP|RT2|BOT|RB2|IN)" + (rf"|^G{bit}(BL|BINV|EINV)"
                                                                                          if side == "P" else "")
          for bit in BITS for side in ("P", "N")}
SLICES.update({"selector_dp": r"^DP", "selector_dn": r"^DN", "phase_m": r"^MT", "phase_sl": r"^(SL|T)",
               "phase_pass": r"^P2(L|D)(DELAY|G|I)"})

# Most legs of a wide gate in one cell
LEGS_PER_CELL = 7


def line_column(net):
    """Met4 column of a net that runs along the column, or None."""
    if net in LINE_ORDER:
        return LINE_ORDER.index(net)
    if net.startswith("M") and net[1:] in PHASES:
        return LINE_ORDER.index(net[1:])
    found = re.fullmatch(r"(BB|EB)(\d)", net)
    if found:
        return LINE_ORDER.index(found.group(1))
    return None


def collectors():
    """x of each bottom-plate collector on the array's lower edge, by port, read from the array's layout."""
    _, cell = _array()
    found = {}
    for port, layer, box in cell.labels:
        if layer == "met1":
            found[port] = (box.x0 + box.x1) // 2
    return found


@cache
def _array():
    return cdac()


@cache
def bank():
    """The switch bank's circuit, made once."""
    return switch_bank()


def part(name):
    """The circuit of one slice: the switch bank's instances and devices that it draws, with every net that
    leaves it as a port."""
    if name not in SLICES:
        raise ValueError(f"slice: unknown slice '{name}'; known are {', '.join(sorted(SLICES))}")
    whole = bank()
    pattern = re.compile(SLICES[name])
    mine = [item for item in whole.devices + whole.instances if pattern.search(item.name)]
    others = [item for item in whole.devices + whole.instances if not pattern.search(item.name)]
    if not mine:
        raise ValueError(f"slice {name}: no instance of the switch bank matches")

    inside = set()
    for item in mine:
        inside.update(item.nets)
    outside = set(PORTS)
    for item in others:
        outside.update(item.nets)
    ports = sorted(net for net in inside if net in outside)
    circuit = Circuit(name, ports)
    for item in mine:
        if hasattr(item, "circuit"):
            circuit.instance(item.name, item.circuit, item.nets)
        else:
            circuit.add(item)
    return circuit


def stacks_of(name, child, devices):
    """Stacks that draw one instance's flattened devices, as a list of cells' stacks (one list a cell)."""
    kind = child.name
    if kind.startswith("switch_bank_boot"):
        return [_bootstrap(devices)]
    found = re.match(r"switch_bank_(nand|nor)(\d)", kind)
    if found:
        return _logic(found.group(1), int(found.group(2)), devices)
    if kind.startswith(("switch_bank_inv", "switch_bank_delay")):
        return [[_inverter(devices)]]
    raise ValueError(f"{name}: no drawing for {kind}")


def _by_local(devices):
    """Devices by their name inside their instance."""
    return {device.name.split("/")[-1]: device for device in devices}


def _split(width, widest):
    """Fingers and finger width of a device of width nm in a band at most widest nm wide."""
    count = -(-width // widest)
    while (width // count) % tech.GRID or width % count:
        count += 1
    return count, width // count


def device_stack(device):
    """A single device as fingers in parallel, its source and drain alternating."""
    widest = N_WIDEST if device.kind == "nfet" else P_WIDEST
    count, finger = _split(device.width, widest)
    columns = [device.source if index % 2 == 0 else device.drain for index in range(count + 1)]
    chain = Chain(device.model, finger, columns, [device.gate] * count, [device.length] * count, device.body)
    return Stack(n=chain) if device.kind == "nfet" else Stack(p=chain)


def _inverter(devices):
    """Inverter, delay inverter or its legs: one stack, its n and p fingers on the input, sources and outputs
    alternating."""
    chains = {}
    for kind in ("nfet", "pfet"):
        group = sorted((device for device in devices if device.kind == kind), key=lambda device: device.name)
        widest = N_WIDEST if kind == "nfet" else P_WIDEST
        fingers, width = [], None
        for device in group:
            count, finger = _split(device.width, widest)
            if width not in (None, finger):
                raise ValueError(f"{device.name}: legs of unequal width")
            width = finger
            fingers += [device] * count
        first = fingers[0]
        columns = [first.source if index % 2 == 0 else first.drain for index in range(len(fingers) + 1)]
        chains[kind] = Chain(first.model, width, columns, [first.gate] * len(fingers),
                             [first.length] * len(fingers), first.body)
    return Stack(n=chains["nfet"], p=chains["pfet"])


def _logic(kind, inputs, devices):
    """NAND or NOR gate: each leg a series stack and a parallel one on the same fingers, every second leg mirrored
    so that neighbouring legs share a column, at most LEGS_PER_CELL legs a cell."""
    local = _by_local(devices)
    series_letter, parallel_letter = ("N", "P") if kind == "nand" else ("P", "N")
    legs = sorted({re.sub(r"^M[NP]\d", "", name) for name in local})
    cells = []
    for first in range(0, len(legs), LEGS_PER_CELL):
        series_columns, series_gates, parallel_columns, parallel_gates = [], [], [], []
        for number, leg in enumerate(legs[first:first + LEGS_PER_CELL]):
            series = [local[f"M{series_letter}{index}{leg}"] for index in range(inputs)]
            parallel = [local[f"M{parallel_letter}{index}{leg}"] for index in range(inputs)]
            columns = [series[0].source] + [device.drain for device in series]
            gates = [device.gate for device in series]
            rail, output = parallel[0].source, parallel[0].drain
            other = [rail if index % 2 == 0 else output for index in range(inputs + 1)]
            other_gates = [device.gate for device in parallel]
            if number % 2:
                columns, gates, other, other_gates = columns[::-1], gates[::-1], other[::-1], other_gates[::-1]
            for target, values, skip in ((series_columns, columns, bool(series_columns)),
                                         (parallel_columns, other, bool(parallel_columns))):
                if skip and target[-1] != values[0]:
                    raise ValueError(f"leg {leg}: its end column {values[0]} does not meet {target[-1]}")
                target += values[1:] if skip else values
            series_gates += gates
            parallel_gates += other_gates
        sample_series = local[f"M{series_letter}0{legs[first]}"]
        sample_parallel = local[f"M{parallel_letter}0{legs[first]}"]
        made = {}
        for letter, sample, columns, gates in ((series_letter, sample_series, series_columns, series_gates),
                                               (parallel_letter, sample_parallel, parallel_columns, parallel_gates)):
            made[letter] = Chain(sample.model, sample.width, columns, gates, [sample.length] * len(gates),
                                 sample.body)
        cells.append([Stack(n=made["N"], p=made["P"])])
    return cells


def _bootstrap(devices):
    """Bootstrapped switch: its nfets in two chains, the pfet that drives the pass gate over them, the two pfets of
    the upper plate in an island well, and the switch."""
    net = _by_local(devices)
    a, low, drive, down = net["MBOOST"].source, net["MLOW"].drain, net["MDRIVEN"].drain, net["MDOWN"].drain
    bot, vss = net["MBOT"].source, net["MDOWN"].source
    g, high = net["MS"].gate, net["MHIGH"].drain
    length = net["MBOOST"].length
    first = Chain(NFET, net["MBOOST"].width, [a, bot, low, drive, down, vss, low],
                  [net[name].gate for name in ("MBOOST", "MBOT", "MFOLLOW", "MDRIVEN", "MDOWN", "MLOW")],
                  [length] * 6, "VSS")
    driver = Chain(PFET, net["MDRIVEP"].width, [net["MDRIVEP"].source, drive], [net["MDRIVEP"].gate], [length],
                   "VDD", start=3)
    cascode = Chain(NFET, net["MOFF"].width, [net["MOFF"].source, net["MOFF"].drain, g],
                    [net["MOFF"].gate, net["MCAS"].gate], [length] * 2, "VSS")
    island = Chain(PFET, net["MHIGH"].width, [net["MHIGH"].source, high, g],
                   [net["MHIGH"].gate, net["MPASS"].gate], [length] * 2, net["MHIGH"].body)
    return [Stack(n=first, p=driver), Stack(n=cascode), Stack(p=island), device_stack(net["MS"])]


# Reference switches and the cancelling devices and inverters beside them, by the end of their names
SWITCH = re.compile(r"(TOP|RT2|BOT|RB2)G?(CANCELI?)?$")

# Order of a selector's parts along its rows
PART_ORDER = ["BLDELAY", "BLG", "BLI", "BINV", "EINV", "RAISEB", "RAISE", "INP", "IN", "TOPG", "TOP", "RT2G", "RT2",
              "BOTG", "BOTCANCELI", "BOTCANCEL", "BOT", "RB2G", "RB2CANCELI", "RB2CANCEL", "RB2"]


def _order(group):
    """Place of an instance or device along a slice's rows: a selector's parts in PART_ORDER, delay stages by
    their number, and any other part after them in the circuit's order."""
    suffix = re.sub(r"^([PN]\d|G\d|D[PN])", "", group)
    stage = re.fullmatch(r"BLDELAY(\d+)", suffix)
    if stage:
        return (0, int(stage.group(1)))
    if suffix in PART_ORDER and suffix != group:
        return (PART_ORDER.index(suffix), 0)
    return (len(PART_ORDER), 0)


def gates_of(name, circuit):
    """The gate cells of a slice's circuit, in order, and its capacitors."""
    devices, capacitors = flatten(circuit)
    groups = {}
    for device in devices:
        groups.setdefault(device.name.split("/")[0], []).append(device)

    # Find the nets that leave their group: ports, capacitor plates, wells and nets of two groups
    outside = set(circuit.ports) | {net for cap in capacitors for net in cap.nets}
    owner = {}
    for group, members in groups.items():
        for device in members:
            outside.add(device.body)
            for net in (device.drain, device.gate, device.source):
                if owner.setdefault(net, group) != group:
                    outside.add(net)

    # Draw each instance as one or more cells, the reference switches beside their drivers in rows on the
    # drivers' rails
    children = {instance.name: instance.circuit for instance in circuit.instances}
    cells = []
    for group, members in sorted(groups.items(), key=lambda item: _order(item[0])):
        child = children.get(group)
        found = stacks_of(group, child, members) if child else [[device_stack(device) for device in members]]
        span = SWITCH.search(group) is not None or child is not None and (
            child.name.endswith("_span") or child.name == "switch_bank_inv_high")
        bottom, top = (SPAN[1], SPAN[0]) if span else ("VSS", "VDD")
        for number, stacks in enumerate(found):
            cell_name = f"{name}_{group.lower()}" + (f"_{number}" if len(found) > 1 else "")
            cells.append(gate_cell(cell_name, stacks, bottom, top, outside=outside))
    return cells, capacitors


def slice_lines(circuit):
    """Each net of a slice's circuit that runs on a line, the rails among them, by its column."""
    lines = {}
    for net in circuit.ports + ["VDD", "VSS"]:
        column = line_column(net)
        if column is not None:
            lines[net] = column
    for rail in SPAN:
        lines.setdefault(rail, line_column(rail))
    return lines


def slice_cell(name, reach=None, labels=True, plate_reach=None):
    """A slice of the switch bank: its circuit and its layout, with its ports labelled unless labels is false.
    reach and plate_reach are the reach of its lines and plate lines, as draw_slice takes them."""
    circuit = part(name)
    gates, capacitors = gates_of(name, circuit)

    # Put each port and rail on its line
    lines = slice_lines(circuit)

    # Take the plate's collector, and the lane of the plate's side for the bootstrap capacitor
    plate_lines = collectors()
    plates = [port for port in circuit.ports if port in plate_lines]
    if len(plates) > 1:
        raise ValueError(f"slice {name}: plates {plates}")
    plate = (plates[0], plate_lines[plates[0]]) if plates else None
    side = "N" if plates and plates[0].startswith(("BN", "DUMN")) else "P"
    lanes = [Lane(cap.top, cap.bottom, cap.width, cap.length, side) for cap in capacitors]
    missing = [port for port in circuit.ports if port not in lines and (plate is None or port != plate[0])]
    if missing:
        raise ValueError(f"slice {name}: ports {missing} have no line")

    # Draw every line, bare where the slice does not use it
    cell, _ = draw_slice(name, gates, lines, plate, plate_lines, circuit.ports if labels else [], lanes,
                         drawn=DRAWN, reach=reach, plate_reach=plate_reach)
    return circuit, cell


# Slices of the bank from its upper edge, which abuts the array, down: the smallest groups and the dummies nearest
# the array, so that their plates' lines are the shortest, since a line's capacitance slows a small group most.
# The other groups' phases run from phase_sl up and the 64-unit groups' from phase_m up, on the same columns, and
# each group's BB and EB from its positive selector to the negative one just below.
STACK = (["selector_p0", "selector_n0", "selector_dp", "selector_dn"]
         + [f"selector_{side}{bit}" for bit in range(1, 6) for side in ("p", "n")]
         + ["phase_sl", "selector_p6", "selector_n6", "phase_m", "phase_pass"])


def bank_reach(order=STACK):
    """Reach of every line in each slice of a stack, as {slice: {column: (lower edge, upper edge)}}.

    The bank's ports run the whole stack, edge to edge. Any other net's line runs from the highest slice that uses
    it to the lowest, through the slices between, and stops at its last via in those two. Two nets that would share
    a column in one slice are refused.
    """
    used = [slice_lines(part(name)) for name in order]
    outer = set(PORTS)
    spans = {}
    for index, lines in enumerate(used):
        for net, column in lines.items():
            first, last = spans.get((net, column), (index, index))
            spans[(net, column)] = (min(first, index), max(last, index))
    reach = {name: {} for name in order}
    owner = {}
    for (net, column), (first, last) in sorted(spans.items(), key=lambda item: item[1]):
        if net in outer:
            first, last = -1, len(order)
        for index in range(max(first, 0), min(last, len(order) - 1) + 1):
            other = owner.setdefault((index, column), net)
            if other != net:
                raise ValueError(f"{order[index]}: {net} and {other} would share column {column}")
            reach[order[index]][column] = (index < last, index > first)
    for name in order:
        for column in DRAWN:
            reach[name].setdefault(column, (False, False))
    return reach


def bank_cell():
    """The switch bank: its circuit, and its slices stacked by abutment in the order of STACK, the plates labelled
    on their collectors' lines at the upper edge and every other port on its line at the lower edge."""
    circuit = bank()
    reach = bank_reach()
    cell = Cell("switch_bank")

    # Run each plate's line from its own slice up to the array only
    plate_lines = collectors()
    owner = {}
    for index, name in enumerate(STACK):
        for port in part(name).ports:
            if port in plate_lines:
                owner[plate_lines[port]] = index
    y = 0
    for index, name in reversed(list(enumerate(STACK))):
        plate_reach = {x: (mine > index, mine >= index) for x, mine in owner.items()}
        _, piece = slice_cell(name, reach[name], labels=False, plate_reach=plate_reach)
        cell.place(piece, name, 0, y)
        y += piece.bbox().height

    # Label the plates above and the rest below
    for port in circuit.ports:
        if port in plate_lines:
            x = plate_lines[port]
            cell.pin(port, "met1", Box(x - PLATE_LINE // 2, y - 400, x + PLATE_LINE // 2, y))
        else:
            x = line_x(line_column(port))
            cell.pin(port, "met4", Box(x - LINE // 2, 0, x + LINE // 2, 400))
    return circuit, cell

