"""Gates drawn as standard cells."""

from dataclasses import dataclass, field

from chutile import tech
from chutile.layout import Box, Cell
from chutile.primitives.mos import _contacts

R = tech.RULES

# Pin grid: every diffusion column and every pin lies a whole number of slots from the cell's left edge
SLOT = 420

# Row heights from its lower edge: rails, the n and p bands, and the line of gate contacts and pins between them
HEIGHT = 5000
RAIL = 480
N_BOTTOM = 600
N_WIDEST = 1680
MIDDLE = 2770
P_BOTTOM = 3100
P_WIDEST = 1680
WELL_BOTTOM = P_BOTTOM - R["difftap.8"]

# Centres of the contacts on the lower and upper rail
LOW_CONTACT = RAIL // 2
HIGH_CONTACT = HEIGHT - RAIL // 2

# Diffusion past the contacts of an end column, and room from a contact to a gate
HALF = R["licon.1"] // 2
END = HALF + R["licon.5c"]
GATE_ROOM = 2 * (HALF + R["licon.11"])

# Gate contact: poly pad, li pad and met1 pin pad about the contact's centre, as half widths and half heights
POLY_PAD = (HALF + R["licon.8"] + 10, HALF + R["licon.8a"])
LI_PAD = (HALF, HALF + R["li.5"])
PIN_PAD = (130, 160)
NPC_REACH = HALF + R["licon.15"]

# Poly past the diffusion
ENDCAP = R["poly.8"]

# Tap: diffusion half width and height
TAP_HALF = HALF + R["licon.5c"]
TAP_HEIGHT = 420

# Room that an island well keeps to the row's well
WELL_SPACE = R["nwell.2a"]


@dataclass
class Chain:
    """Fingers of one kind on shared diffusion, all width nm wide: the net of each column and each finger's gate
    net and length. The chain's first finger is finger start of its stack."""

    model: str
    width: int
    columns: list
    gates: list
    lengths: list
    body: str
    start: int = 0

    def __post_init__(self):
        self.model = tech.device_model(self.model)
        if len(self.columns) != len(self.gates) + 1 or len(self.lengths) != len(self.gates):
            raise ValueError(f"chain: {len(self.columns)} columns, {len(self.gates)} gates and {len(self.lengths)} "
                             "lengths; a chain needs one more column than fingers and a length for each")
        if self.width % tech.GRID or self.width < tech.DEVICES[self.model]["w_min"]:
            raise ValueError(f"width: {self.width} nm is off the grid or below the kit's least")
        widest = N_WIDEST if self.kind == "nfet" else P_WIDEST
        if self.width > widest:
            raise ValueError(f"width: {self.width} nm is wider than the row's {widest} nm band")

    @property
    def kind(self):
        return tech.DEVICES[self.model]["kind"]

    @property
    def fingers(self):
        return range(self.start, self.start + len(self.gates))


@dataclass
class Stack:
    """An n chain below a p chain, fingers of the same index on one poly finger; either may be None."""

    n: Chain = None
    p: Chain = None

    def chains(self):
        return [chain for chain in (self.n, self.p) if chain is not None]


@dataclass
class Gate:
    """A gate drawn as a cell of one row's height: its pins as (net, x), the gaps in the row's well that its
    island wells need as (x0, x1), and the nets of the rails it needs."""

    cell: Cell
    width: int
    pins: list
    gaps: list = field(default_factory=list)
    bottom: str = "VSS"
    top: str = "VDD"


def slots(length):
    """Slots that a finger of length nm spans between its two column centres."""
    return max(2, -(-(length + GATE_ROOM) // SLOT))


def gate_cell(name, stacks, bottom="VSS", top="VDD", outside=()):
    """Draw stacks side by side as a cell of one row: diffusion, poly, contacts, li and the met1 pins.

    An n column on the lower rail's net and a p column on the upper rail's net run in li to the rail. A column on a
    net that is in no other column of the cell, no gate and not in outside is a series node, left bare. Every
    other column and each run of fingers on one gate net gets a pin: a met1 pad with via1 on the line MIDDLE, at its
    own slot. A p chain whose body is not VDD sits in an island well of its own, with a tap on its body and a gap in
    the row's well about it.
    """
    cell = Cell(name)
    column_count = {}
    gate_nets = set()
    for stack in stacks:
        for chain in stack.chains():
            for net in chain.columns:
                column_count[net] = column_count.get(net, 0) + 1
            gate_nets.update(chain.gates)
    bare = {net for net, count in column_count.items()
            if count == 1 and net not in gate_nets and net not in outside and net not in (bottom, top)}

    pins, gaps, contacts = [], [], []
    slot, well_right = 1, None
    for stack in stacks:
        if not stack.chains():
            raise ValueError(f"{name}: a stack has neither an n nor a p chain")
        island = stack.p is not None and stack.p.body != "VDD"

        # Keep the row's well and an island's well apart
        first = slot
        if stack.p is not None and well_right is not None:
            while True:
                positions = _positions(stack, first)
                p_left = positions[stack.p.start] * SLOT - END - R["difftap.8"]
                room = WELL_SPACE if (island or well_right[1]) else 0
                if p_left >= well_right[0] + room:
                    break
                first += 1
        positions = _positions(stack, first)
        _draw_stack(cell, stack, positions, bottom, top, bare, pins, contacts, name)

        # Draw an island's tap and well, and mark the gap in the row's well
        last = positions[-1]
        if island:
            tap = _tap(cell, "n", (last + 2) * SLOT, P_BOTTOM)
            _li(cell, (last + 2) * SLOT, MIDDLE - HALF, tap.y1 - TAP_HEIGHT // 2 + HALF + R["li.5"])
            _pin(cell, (last + 2) * SLOT)
            pins.append((stack.p.body, (last + 2) * SLOT))
            diffusion_left = positions[stack.p.start] * SLOT - END
            top_edge = max(P_BOTTOM + stack.p.width, tap.y1) + R["difftap.8"]
            top_edge = max(top_edge, WELL_BOTTOM + R["nwell.1"])
            well = Box(diffusion_left - R["difftap.8"], WELL_BOTTOM, tap.x1 + R["difftap.10"], top_edge)
            cell.rect("nwell", well.x0, well.y0, well.x1, well.y1)
            gaps.append((well.x0 - WELL_SPACE, well.x1 + WELL_SPACE))
            last += 2
            well_right = (well.x1, True)
        elif stack.p is not None:
            well_right = (positions[stack.p.start + len(stack.p.gates)] * SLOT + END + R["difftap.8"], False)
        slot = last + 2

    # Leave room at the right for a gap that reaches past the last stack
    width = (slot - 1) * SLOT
    for x0, x1 in gaps:
        if x0 < 0:
            raise ValueError(f"{name}: an island well's gap reaches {-x0} nm past the cell's left edge")
        width = max(width, tech.snap(-(-x1 // SLOT) * SLOT))

    # Draw one npc strip over the gate contacts
    if contacts:
        cell.rect("npc", min(contacts) - NPC_REACH, MIDDLE - NPC_REACH, max(contacts) + NPC_REACH,
                  MIDDLE + NPC_REACH)
    taken = [x for _, x in pins]
    if len(set(taken)) != len(taken):
        raise ValueError(f"{name}: two pins share a slot")
    return Gate(cell, width, sorted(pins, key=lambda pin: pin[1]), gaps, bottom, top)


def _positions(stack, first):
    """Slot of each column of a stack whose first column is at slot first."""
    count = max(chain.start + len(chain.gates) for chain in stack.chains())
    lengths = [None] * count
    for chain in stack.chains():
        for index, length in zip(chain.fingers, chain.lengths):
            if lengths[index] is not None and lengths[index] != length:
                raise ValueError(f"finger {index}: the n and p fingers differ in length")
            lengths[index] = length
    if None in lengths:
        raise ValueError("a stack has a finger that neither chain draws")
    positions = [first]
    for length in lengths:
        positions.append(positions[-1] + slots(length))
    return positions


def _draw_stack(cell, stack, positions, bottom, top, bare, pins, contacts, name):
    """Draw one stack's diffusion, contacts, li, poly and pins."""
    column_nets = {}
    for chain in stack.chains():
        n_side = chain.kind == "nfet"
        low = N_BOTTOM if n_side else P_BOTTOM
        high = low + chain.width
        x0 = positions[chain.start] * SLOT - END
        x1 = positions[chain.start + len(chain.gates)] * SLOT + END
        cell.rect("diff", x0, low, x1, high)
        implant = "nsdm" if n_side else "psdm"
        cell.rect(implant, x0 - R["nsd.5a"], low - R["nsd.5a"], x1 + R["nsd.5a"], high + R["nsd.5a"])
        ys = _contacts(low, high, R["licon.1"], R["licon.1"] + R["licon.2"], R["licon.5c"])
        for offset, net in enumerate(chain.columns):
            if net in bare:
                continue
            x = positions[chain.start + offset] * SLOT
            for y in ys:
                cell.rect("licon", x - HALF, y - HALF, x + HALF, y + HALF)
            li_low, li_high = ys[0] - HALF - R["li.5"], ys[-1] + HALF + R["li.5"]
            if n_side and net == bottom:
                _li(cell, x, LOW_CONTACT - HALF, li_high)
                cell.rect("mcon", x - HALF, LOW_CONTACT - HALF, x + HALF, LOW_CONTACT + HALF)
            elif not n_side and net == top:
                _li(cell, x, li_low, HIGH_CONTACT + HALF)
                cell.rect("mcon", x - HALF, HIGH_CONTACT - HALF, x + HALF, HIGH_CONTACT + HALF)
            elif n_side:
                _li(cell, x, li_low, MIDDLE + HALF)
                column_nets.setdefault(x, set()).add(net)
            else:
                _li(cell, x, MIDDLE - HALF, li_high)
                column_nets.setdefault(x, set()).add(net)

    # Pin each column that reaches the middle line
    for x, nets in sorted(column_nets.items()):
        if len(nets) > 1:
            raise ValueError(f"{name}: the n and p columns at {x} nm are on different nets {sorted(nets)}")
        _pin(cell, x)
        pins.append((nets.pop(), x))

    # Draw each finger's poly from its bands to the middle line
    count = len(positions) - 1
    gate = [None] * count
    n_top = {}
    p_top = {}
    for chain in stack.chains():
        for index, net in zip(chain.fingers, chain.gates):
            if gate[index] is not None and gate[index] != net:
                raise ValueError(f"{name}: finger {index} has the gates {gate[index]} and {net}")
            gate[index] = net
            if chain.kind == "nfet":
                n_top[index] = True
            else:
                p_top[index] = P_BOTTOM + chain.width
    spans = []
    for index in range(count):
        length = None
        for chain in stack.chains():
            if index in chain.fingers:
                length = chain.lengths[index - chain.start]
        centre = (positions[index] + positions[index + 1]) * SLOT // 2
        x0 = tech.snap(centre - length // 2, up=False)
        y0 = N_BOTTOM - ENDCAP if index in n_top else MIDDLE - POLY_PAD[1]
        y1 = p_top[index] + ENDCAP if index in p_top else MIDDLE + POLY_PAD[1]
        cell.rect("poly", x0, y0, x0 + length, y1)
        spans.append((x0, x0 + length))

    # Join each run of fingers on one gate net at the middle line and contact it at its first finger's slot
    index = 0
    while index < count:
        last = index
        while last + 1 < count and gate[last + 1] == gate[index]:
            last += 1
        if last > index:
            cell.rect("poly", spans[index][0], MIDDLE - POLY_PAD[1], spans[last][1], MIDDLE + POLY_PAD[1])
        x = (positions[index] + (positions[index + 1] - positions[index]) // 2) * SLOT
        cell.rect("poly", x - POLY_PAD[0], MIDDLE - POLY_PAD[1], x + POLY_PAD[0], MIDDLE + POLY_PAD[1])
        cell.rect("licon", x - HALF, MIDDLE - HALF, x + HALF, MIDDLE + HALF)
        cell.rect("li", x - LI_PAD[0], MIDDLE - LI_PAD[1], x + LI_PAD[0], MIDDLE + LI_PAD[1])
        _pin(cell, x)
        pins.append((gate[index], x))
        contacts.append(x)
        index = last + 1


def _li(cell, x, y0, y1):
    cell.rect("li", x - HALF, y0, x + HALF, y1)


def _pin(cell, x):
    """Met1 pad with mcon and via1 on the middle line at x."""
    cell.rect("mcon", x - HALF, MIDDLE - HALF, x + HALF, MIDDLE + HALF)
    cell.rect("met1", x - PIN_PAD[0], MIDDLE - PIN_PAD[1], x + PIN_PAD[0], MIDDLE + PIN_PAD[1])
    via = R["via.1a"] // 2
    cell.rect("via1", x - via, MIDDLE - via, x + via, MIDDLE + via)


def _tap(cell, kind, x, y0):
    """Contacted tap of kind "p" or "n" centred on x from y0, with its implant."""
    tap = cell.rect("tap", x - TAP_HALF, y0, x + TAP_HALF, y0 + TAP_HEIGHT)
    implant = "psdm" if kind == "p" else "nsdm"
    cell.rect(implant, tap.x0 - R["nsd.5a"], tap.y0 - R["nsd.5a"], tap.x1 + R["nsd.5a"], tap.y1 + R["nsd.5a"])
    y = y0 + TAP_HEIGHT // 2
    cell.rect("licon", x - HALF, y - HALF, x + HALF, y + HALF)
    return tap


def tap_cell(name, bottom="VSS", top="VDD"):
    """Substrate and well taps of a row. On a row whose rails are VSS and VDD they run in li to the rails; on any
    other row each has a pin, the p tap's on VSS and the n tap's two slots right of it on VDD."""
    cell = Cell(name)
    y_p = N_BOTTOM + TAP_HEIGHT // 2
    y_n = P_BOTTOM + TAP_HEIGHT // 2
    if (bottom, top) == ("VSS", "VDD"):
        x = SLOT
        _tap(cell, "p", x, N_BOTTOM)
        _li(cell, x, LOW_CONTACT - HALF, y_p + HALF + R["li.5"])
        cell.rect("mcon", x - HALF, LOW_CONTACT - HALF, x + HALF, LOW_CONTACT + HALF)
        _tap(cell, "n", x, P_BOTTOM)
        _li(cell, x, y_n - HALF - R["li.5"], HIGH_CONTACT + HALF)
        cell.rect("mcon", x - HALF, HIGH_CONTACT - HALF, x + HALF, HIGH_CONTACT + HALF)
        return Gate(cell, 2 * SLOT, [], [], bottom, top)
    _tap(cell, "p", SLOT, N_BOTTOM)
    _li(cell, SLOT, y_p - HALF - R["li.5"], MIDDLE + HALF)
    _pin(cell, SLOT)
    _tap(cell, "n", 3 * SLOT, P_BOTTOM)
    _li(cell, 3 * SLOT, MIDDLE - HALF, y_n + HALF + R["li.5"])
    _pin(cell, 3 * SLOT)
    return Gate(cell, 4 * SLOT, [("VSS", SLOT), ("VDD", 3 * SLOT)], [], bottom, top)
