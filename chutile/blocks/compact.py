"""Compact blocks of finger rows."""

from dataclasses import dataclass, field

from chutile import tech
from chutile.blocks.bands import RING_CLEARANCE, TRACK, WELL_GAP, band_pins
from chutile.circuit import Capacitor, Device
from chutile.layout import Box, Cell
from chutile.place import fill_implants, separation
from chutile.primitives.guard import TAP, guard_ring
from chutile.primitives.mos import COLUMN, END, finger_row
from chutile.route import route
from chutile.route.wires import SPINE_PITCH

R = tech.RULES

# Room between rows of a line, for spines and links
ROW_GAP = 800

# Most fingers that one row chains
FINGERS_MAX = 6

# Room between the wells of a block, and between the bands and the capacitors
WELL_SPACE = R["nwell.2a"]
CAP_ROOM = 1500

# Room between the lowest ring and the first pad track
PAD_ROOM = 300

# Met2 reach of a capacitor's bars past its plate, room for spines beside it clear of the capm
CAP_REACH = 2500

# Gap at the axis of a mirrored block, between a pad and its twin's and between the halves' columns
AXIS_GAP = 1200


@dataclass
class Chain:
    """Fingers on shared diffusion: a finger row's columns and gates, and the devices that they draw."""

    model: str
    width: int
    length: int
    body: str
    columns: list
    gates: list
    devices: list = field(default_factory=list)

    @property
    def kind(self):
        return tech.DEVICES[self.model]["kind"]

    def span(self):
        """Width of the row's diffusion in nm."""
        count = len(self.gates)
        return 2 * END + count * self.length + (count - 1) * COLUMN


def flatten(circuit, prefix="", nets=None):
    """Transistors and capacitors of a circuit with its instances expanded, as (devices, capacitors).

    A net inside an instance that is not one of its ports is named by the instance path, as in X1/X2/NET.
    """
    nets = nets or {}

    def net(name):
        if name in nets:
            return nets[name]
        return f"{prefix}{name}" if prefix else name

    devices, capacitors = [], []
    for device in circuit.devices:
        if isinstance(device, Capacitor):
            capacitors.append(Capacitor(f"{prefix}{device.name}", device.model, net(device.top), net(device.bottom),
                                        device.width, device.length))
            continue
        if device.fingers != 1:
            raise ValueError(f"{device.name}: {device.fingers} fingers; a compact block draws one-finger devices")
        devices.append(Device(f"{prefix}{device.name}", device.model, net(device.drain), net(device.gate),
                              net(device.source), net(device.body), device.width, device.length))
    for instance in circuit.instances:
        inner = {port: net(outer) for port, outer in zip(instance.circuit.ports, instance.nets)}
        found, caps = flatten(instance.circuit, f"{prefix}{instance.name}/", inner)
        devices += found
        capacitors += caps
    return devices, capacitors


def inner_nets(devices, fixed):
    """Nets that may lie bare between two fingers: on two sources or drains, no gate, and not in fixed (ports and
    capacitor plates)."""
    count = {}
    for device in devices:
        for net in (device.drain, device.source):
            count[net] = count.get(net, 0) + 1
        count[device.gate] = count.get(device.gate, 0) + 100
    return {net for net, number in count.items() if number == 2 and net not in fixed}


def chains(devices, inner_able, width_max):
    """Chain devices of one model, size and body on shared diffusion, in the order given.

    A device joins the right end of a chain through a shared net, inner nets first, while no gate net of the row is
    also one of its columns, no gate net comes back after another, and the row stays within FINGERS_MAX fingers and
    width_max nm.
    """
    found, used = [], set()
    for index, first in enumerate(devices):
        if index in used:
            continue
        used.add(index)

        # Start with the inner-able net on the right, where a partner can continue
        start = [first.source, first.drain] if first.drain in inner_able else [first.drain, first.source]
        chain = Chain(first.model, first.width, first.length, first.body, start, [first.gate], [first])
        while len(chain.gates) < FINGERS_MAX:
            end = chain.columns[-1]
            best = None
            for other_index, other in enumerate(devices):
                if other_index in used or (other.model, other.width, other.length, other.body) != (
                        chain.model, chain.width, chain.length, chain.body):
                    continue
                if end not in (other.drain, other.source):
                    continue
                far = other.source if other.drain == end else other.drain
                gates = chain.gates + [other.gate]
                columns = chain.columns + [far]
                if set(gates) & set(columns):
                    continue
                if other.gate in chain.gates and other.gate != chain.gates[-1]:
                    continue
                trial = Chain(chain.model, chain.width, chain.length, chain.body, columns, gates)
                if trial.span() > width_max:
                    continue
                rank = 0 if end in inner_able else 1
                if best is None or rank < best[0]:
                    best = (rank, other_index, far)
            if best is None:
                break
            _, other_index, far = best
            used.add(other_index)
            other = devices[other_index]
            chain.columns.append(far)
            chain.gates.append(other.gate)
            chain.devices.append(other)
        found.append(chain)
    return found


def row_cell(name, chain, inner_able):
    """Draw a chain as a finger row: alternate gate runs above and below, column bars by parity."""
    # Leave a series node between two fingers bare
    inner = tuple(net for position, net in enumerate(chain.columns)
                  if 0 < position < len(chain.columns) - 1 and net in inner_able
                  and chain.columns.count(net) == 1)

    # Put each column net's bar on the side of its first column's parity
    side = {}
    for position, net in enumerate(chain.columns):
        if net not in inner:
            side.setdefault(net, position % 2 == 1)
    up = tuple(net for net, above in side.items() if above)

    # Alternate the gate runs, so that no two neighbouring poly bars share a side
    gate_up, run, previous = set(), -1, None
    for net in chain.gates:
        if net != previous:
            run += 1
            if run % 2:
                gate_up.add(net)
        previous = net
    return finger_row(name, chain.model, chain.width, chain.length, chain.columns, chain.gates, up=up,
                      gate_up=tuple(gate_up), inner=inner)


def column_stack(cells):
    """Cells stacked in one column from y = 0, left edges of their diffusion aligned, as (cell, x, y)."""
    placed, below = [], None
    for cell in cells:
        x = -min(box.x0 for box in cell.boxes("diff"))
        if below is None:
            y = -cell.bbox().y0
        else:
            y = separation(below, [(cell, x, 0, False)], False)
        placed.append((cell, x, y))
        below = [(item, item_x, item_y, False) for item, item_x, item_y in placed]
    return placed


def compact_block(name, devices, capacitors, ports, pads, width, unit_of=None, twins=None, labels=False, tries=200,
                  kit=tech.KIT):
    """Draw flattened devices and capacitors as finger rows in guard rings, with met2 port pads below, routed.

    Devices are drawn in units, by default one for each instance (the first part of a device's path), each unit a
    column whose nfet rows lie in the n band and whose pfet rows lie above them in the p band, so that a gate's
    nets run straight up. Columns go left to right in tiers of at most width nm. Each tier's n band sits in a p
    tap ring on VSS and its p band in an n tap ring on VDD. Pfets with another body get a well and ring of their
    own above the p band, over their column, and the capacitors lie at the top. pads lists the ports in the
    order of their tracks, the first nearest the rings; each pad spans the whole block. The pads are the block's
    terminals. Its ports are labelled with labels, else left to the block above.

    With twins, a map of each net of the right half to its twin, the devices and capacitors are those of the left
    half, drawn left of x = 0, and the right half is their mirror image on the twin nets, wiring included. A port
    and its twin then share one pad track, each on its own half, and a port that is its own twin spans the block.
    """
    tech.check_kit(kit)
    mirrored = twins is not None
    twins = dict(twins or {})
    twins.update({twin: net for net, twin in list(twins.items())})
    for port in ports:
        if port not in pads and twins.get(port) not in pads:
            raise ValueError(f"{name}: port {port} has no pad track")
    unit_of = unit_of or (lambda device_name: device_name.split("/")[0])
    half = width // 2 - AXIS_GAP // 2 if mirrored else width
    origin = -(width // 2) if mirrored else 0
    inside = half - 2 * (TAP + RING_CLEARANCE)
    fixed = set(ports) | {net for cap in capacitors for net in (cap.top, cap.bottom)}
    cell = Cell(name)

    def put(child, placement_name, x, y, nets=None):
        """Place a child of the left half, and its mirror image on the twin nets."""
        placement = cell.place(child, placement_name, origin + x, y, nets=nets)
        if mirrored:
            ports_of = {terminal.port for terminal in child.terminals}
            twin_nets = {port: twins.get((nets or {}).get(port, port), (nets or {}).get(port, port))
                         for port in ports_of}
            cell.place(child, f"{placement_name}_mirror", -(origin + x), y, mirror=True, nets=twin_nets)
        return placement

    # Chain each unit's devices and draw its rows
    units = {}
    for device in devices:
        units.setdefault(unit_of(device.name), []).append(device)
    inner_able = inner_nets(devices, fixed)
    columns, number = [], 0
    for unit, members in units.items():
        column = {"n": [], "p": [], "well": []}
        for chain in chains(members, inner_able, inside):
            key = "n" if chain.kind == "nfet" else ("p" if chain.body == "VDD" else "well")
            column[key].append((chain.body, row_cell(f"{name}_row{number}", chain, inner_able)))
            number += 1
        columns.append(column)

    # Pack the columns into tiers
    tiers, tier, right = [], [], TAP + RING_CLEARANCE
    for column in columns:
        stacks = {key: column_stack([row for _, row in column[key]]) for key in ("n", "p")}

        # Keep every row's bbox right of the column's start, with the diffusion edges aligned
        left = min([item.bbox().x0 + x for key in stacks for item, x, _ in stacks[key]] + [0])
        stacks = {key: [(item, x - left, y) for item, x, y in stacks[key]] for key in stacks}
        wide = max([item.bbox().x1 + x for key in stacks for item, x, _ in stacks[key]] + [0])

        # Leave room for a spine of each net of the column
        nets = {terminal.port for key in ("n", "p") for _, row in column[key] for terminal in row.terminals}
        wide = max(wide, len(nets) * SPINE_PITCH)

        # Start a new tier where the column would pass the half's edge
        if tier and right + ROW_GAP + wide > half - TAP - RING_CLEARANCE:
            tiers.append(tier)
            tier, right = [], TAP + RING_CLEARANCE
        x = right + (ROW_GAP if tier else 0)
        tier.append((x, stacks, column["well"]))
        right = x + wide
    tiers.append(tier)

    # Stack the tiers, each an n band and a p band in their rings, with any other wells above
    rings, base, wells = [], 0, 0
    for index, tier in enumerate(tiers):
        start = base
        for kind, net, key in (("p", "VSS", "n"), ("n", "VDD", "p")):
            box = _band(put, tier, key, start + TAP + RING_CLEARANCE)
            ring, outer = _ring(f"{name}_ring_{net.lower()}{index}", kind, origin + TAP, origin + width - TAP, box,
                                net, kit)
            cell.place(ring, ring.name)
            rings.append(outer)
            start = outer.y1 + WELL_GAP + R["difftap.10"]
        top = rings[-1].y1
        start = rings[-1].y1 + 2 * R["difftap.10"] + WELL_SPACE
        for x, _, well_rows in tier:
            bodies = {}
            for body, row in well_rows:
                bodies.setdefault(body, []).append(row)
            for body, rows in bodies.items():
                placed = column_stack(rows)

                # Keep the well's ring inside the block's left edge
                left = min(row.bbox().x0 + row_x for row, row_x, _ in placed)
                x = max(x, TAP + RING_CLEARANCE - left)
                box = None
                for row, row_x, row_y in placed:
                    placement = put(row, row.name, x + row_x, start + TAP + RING_CLEARANCE + row_y)
                    box = placement.bbox() if box is None else box.union(placement.bbox())
                ring, outer = _ring(f"{name}_ring_well{wells}", "n", box.x0 - RING_CLEARANCE,
                                    tech.snap(box.x1 + RING_CLEARANCE), box, body, kit)
                wells += 1
                put(ring, ring.name, -origin, 0)
                x = outer.x1 - origin + 2 * R["difftap.10"] + WELL_SPACE
                top = max(top, outer.y1)
        base = top + R["difftap.10"] + WELL_GAP
    fill_implants(cell)

    # Put the capacitors side by side at the top
    if capacitors:
        from chutile.blocks.preamp import capacitor
        x, y, line_top = 0, base + CAP_ROOM, base + CAP_ROOM
        for number, cap in enumerate(capacitors):
            _, drawn = capacitor(f"{name}_cap{number}", cap.width, cap.length, reach=CAP_REACH, kit=kit)
            box = drawn.bbox()
            if box.width > half:
                raise ValueError(f"{name}: a capacitor of {box.width} nm with its bars is wider than {half} nm")

            # Start a new line of capacitors where this one would pass the half's edge
            if x + box.width > half:
                x, y = 0, line_top + CAP_ROOM
            put(drawn, f"CAP{number}", x - box.x0, y - box.y0, nets={"TOP": cap.top, "BOTTOM": cap.bottom})
            x += box.width + CAP_ROOM
            line_top = max(line_top, y + box.height)

    # Lay one pad track for each port below the lowest ring, a port and its twin on the same track
    first = rings[0].y0 - PAD_ROOM - TRACK // 2
    for index, port in enumerate(pads):
        y = tech.snap(first - index * TRACK)
        y0, y1 = y - TRACK // 2 + R["m2.2"] // 2, y + TRACK // 2 - R["m2.2"] // 2
        if twins.get(port, port) == port:
            if port in ports:
                cell.terminal(port, "met2", cell.rect("met2", origin, y0, origin + width, y1))
            continue
        for net, x0, x1 in ((port, origin, -(AXIS_GAP // 2)), (twins[port], AXIS_GAP // 2, origin + width)):
            if net in ports:
                cell.terminal(net, "met2", cell.rect("met2", x0, y0, x1, y1))

    # Route every net, then keep the pads as the block's terminals
    route(cell, band_pins(cell), list(ports), mirror=twins if mirrored else None, tries=tries)
    if not labels:
        cell.labels.clear()
    return cell


def _band(put, tier, key, y0):
    """Place the rows of one band of a tier, each column's stack from y0; their box in the left half."""
    box = None
    for x, stacks, _ in tier:
        for row, row_x, row_y in stacks[key]:
            placement = put(row, row.name, x + row_x, y0 + row_y)
            box = placement.bbox() if box is None else box.union(placement.bbox())
    if box is None:
        raise ValueError(f"a tier has no {key} rows")
    return box


def _ring(name, kind, left, right, box, net, kit):
    """Tap ring from left to right inside, around box in height, with a pad along its bottom and its top; the ring
    and its outer box."""
    y0, y1 = box.y0 - RING_CLEARANCE, box.y1 + RING_CLEARANCE
    _, ring = guard_ring(name, kind, left, y0, right, y1, net, pads=("bottom", "top"), pad_length=right - left,
                         kit=kit)
    return ring, Box(left - TAP, y0 - TAP, right + TAP, y1 + TAP)
