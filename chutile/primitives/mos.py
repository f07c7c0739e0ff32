"""MOS finger rows and devices."""

from chutile import tech
from chutile.circuit import Circuit, Device
from chutile.layout import Box, Cell

R = tech.RULES

# Inner source or drain column: contact and its clearance to both gates
COLUMN = R["licon.11"] + R["licon.1"] + R["licon.11"]

# Outer diffusion past the last gate: clearance, contact and enclosure
END = R["licon.11"] + R["licon.1"] + 65

# Contact pitches
LICON_PITCH = R["licon.1"] + R["licon.2"]
MCON_PITCH = R["ct.1"] + R["ct.2"]
VIA1_PITCH = R["via.1a"] + R["via.2"] + 20

# Metal of the columns and bars
STRIPE = 260
STRIPE_NARROW = R["ct.1"] + 2 * R["m1.4"]
BAR = 280
TRACK_FIRST = 300
TRACK_PITCH = 480
GATE_BAR = 330
GATE_METAL = 290
BAR_MIN_LENGTH = 600

# Npc spacing
NPC_SPACE = 270

# Longest stretch of a gate bar that carries contacts and metal
GATE_WINDOW = 600

# Poly pad that ties a dummy gate to its outer column
PAD_BOTTOM = 160
PAD_TOP = 490


def _snap_down(value):
    return tech.snap(value, up=False)


def _contacts(start, stop, size, pitch, margin):
    """Centres of as many contacts as fit between start and stop with margin at both ends, centred; at least one."""
    room = stop - start - 2 * margin
    count = max(1, (room - size) // pitch + 1)
    span = size + (count - 1) * pitch
    first = _snap_down(start + (stop - start - span) // 2) + size // 2
    return [first + index * pitch for index in range(count)]


def gate_runs(gates):
    """Runs of neighbouring fingers on the same gate net, as (net, first, last) finger indices."""
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1] = (net, runs[-1][1], index)
        else:
            runs.append((net, index, index))
    return runs


def pack_tracks(spans):
    """Tracks for nets given as {net: (x0, x1)}: nets whose spans keep the met2 spacing share a track.

    Returns {net: track index}, the nets taken in order of their left ends.
    """
    ends, track = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + R["m2.2"] <= x0:
                ends[index] = x1
                track[net] = index
                break
        else:
            track[net] = len(ends)
            ends.append(x1)
    return track


def finger_row(name, model, finger_width, length, columns, gates, up=(), gate_up=(), dummies=False,
               body=None, inner=(), window=False, kit=tech.KIT):
    """Draw one row of gate fingers on shared diffusion.

    columns holds the net of each source or drain column, left to right, and gates the net of each finger.
    Every column net ends on a met2 bar, its terminal, that spans its own columns: nets in up above the diffusion,
    the rest below. Nets whose bars keep the met2 spacing share a track. Each run of neighbouring fingers on one
    gate net is joined by a poly bar, above for nets in gate_up and below for the rest, contacted up to a met2
    bar over the run. Runs of different nets may share a side where they do not interleave.
    Columns on nets in inner (series nodes inside the row) are left without contacts or bars. With window, a gate
    run longer than GATE_WINDOW carries contacts and metal only in its middle, which keeps the gate's wiring
    capacitance small.
    dummies adds a finger at each end whose gate and outer column are tied to the outer column's net.
    body adds a contacted tap at the right end on that net.
    """
    tech.check_kit(kit)
    model = tech.device_model(model)
    kind = tech.DEVICES[model]["kind"]
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"model: '{model}' is not a transistor")
    if not gates:
        raise ValueError("gates: a row needs at least one finger")
    if len(columns) != len(gates) + 1:
        raise ValueError(f"columns: {len(columns)} columns for {len(gates)} fingers; a row needs one more column "
                         "than fingers")
    for label, value in (("finger_width", finger_width), ("length", length)):
        if value % tech.GRID:
            raise ValueError(f"{label}: {value} nm is off the {tech.GRID} nm grid")
    if finger_width < tech.DEVICES[model]["w_min"]:
        raise ValueError(f"finger_width: {finger_width} nm is below the kit's {tech.DEVICES[model]['w_min']} nm")
    if length < tech.DEVICES[model]["l_min"]:
        raise ValueError(f"length: {length} nm is below the kit's {tech.DEVICES[model]['l_min']} nm")
    shared = set(gates) & set(columns)
    if shared:
        raise ValueError(f"gates: {sorted(shared)} is both a gate and a column net; tie it in the block")
    for net in inner:
        if net not in columns or net in up or net == body:
            raise ValueError(f"inner: '{net}' must be a column net that is neither in up nor the body")
        if dummies and net in (columns[0], columns[-1]):
            raise ValueError(f"inner: '{net}' is an outer column, which the dummy fingers tie to")

    # Add dummy fingers
    gate_nets = list(gates)
    column_nets = list(columns)
    if dummies:
        gate_nets = [None] + gate_nets + [None]
        column_nets = [column_nets[0]] + column_nets + [column_nets[-1]]
    count = len(gate_nets)
    width = finger_width
    cell = Cell(name)

    # Place gates and columns
    gate_x = [END + index * (length + COLUMN) for index in range(count)]
    column_x = [END - R["licon.11"] - R["licon.1"] // 2]
    column_x += [gate_x[index] + length + COLUMN // 2 for index in range(count)]
    diffusion = cell.rect("diff", 0, 0, gate_x[-1] + length + END, width)
    implant = "nsdm" if kind == "nfet" else "psdm"
    cell.rect(implant, -R["nsd.5a"], -R["nsd.5a"], diffusion.x1 + R["nsd.5a"], width + R["nsd.5a"])

    # Find the gate runs of each side and their poly bars
    runs = {True: [], False: []}
    for net, first, last in gate_runs(gate_nets):
        if net is None:
            continue
        x0, x1 = _grown(gate_x[first], gate_x[last] + length, R["licon.1"] + 2 * R["licon.8a"])
        runs[net in gate_up].append((net, first, last, x0, x1))
    for side, found in runs.items():
        # Refuse a net whose runs on one side enclose another net's run
        order = [net for net, _, _, _, _ in found]
        for first, net in enumerate(order):
            if net in order[first + 1:] and set(order[first:order.index(net, first + 1)]) != {net}:
                raise ValueError(f"gates: the runs of {net} {'above' if side else 'below'} the row interleave with "
                                 "another net's; contact one of them on the other side")

        # Keep neighbouring poly bars of one side apart
        for (net, _, _, _, x1), (other, _, _, x0, _) in zip(found, found[1:]):
            if x0 - x1 < R["poly.2"]:
                raise ValueError(f"gates: the runs of {net} and {other} {'above' if side else 'below'} the row are "
                                 f"{x0 - x1} nm apart, under the {R['poly.2']} nm poly spacing")

    # Contact the columns
    contact_y = _contacts(0, width, R["licon.1"], LICON_PITCH, R["licon.5c"])
    half = R["licon.1"] // 2
    li_bottom = contact_y[0] - half - R["li.5"]
    li_top = contact_y[-1] + half + R["li.5"]
    if li_top - li_bottom < 340:
        grow = _snap_down((340 - (li_top - li_bottom)) // 2) + tech.GRID
        li_bottom, li_top = li_bottom - grow, li_top + grow
    mcon_y = _contacts(li_bottom, li_top, R["ct.1"], MCON_PITCH, 0)
    stripe_bottom = mcon_y[0] - half - R["m1.5"]
    stripe_top = mcon_y[-1] + half + R["m1.5"]
    for x, net in zip(column_x, column_nets):
        if net in inner:
            continue
        for y in contact_y:
            cell.rect("licon", x - half, y - half, x + half, y + half)
        for y in mcon_y:
            cell.rect("mcon", x - half, y - half, x + half, y + half)

    # Span each bar over its own columns and pack the bars into tracks
    reach = R["via.1a"] // 2 + R["m2.5"]
    spans = {}
    for x, net in zip(column_x, column_nets):
        if net in inner:
            continue
        x0, x1 = spans.get(net, (x - reach, x + reach))
        spans[net] = (min(x0, x - reach), max(x1, x + reach))
    spans = {net: _grown(x0, x1, BAR_MIN_LENGTH) for net, (x0, x1) in spans.items()}
    below = pack_tracks({net: span for net, span in spans.items() if net not in up})
    above = pack_tracks({net: span for net, span in spans.items() if net in up})
    track_y = {net: -(TRACK_FIRST + index * TRACK_PITCH) for net, index in below.items()}
    track_y.update({net: width + TRACK_FIRST + index * TRACK_PITCH for net, index in above.items()})
    if body is not None:
        if body in track_y:
            raise ValueError(f"body: '{body}' is also a column net")
        track_y[body] = -(TRACK_FIRST + (max(below.values(), default=-1) + 1) * TRACK_PITCH)

    # Draw column li and met1 stripes to their bars
    dummy_li_top = width + PAD_TOP
    for index, (x, net) in enumerate(zip(column_x, column_nets)):
        if net in inner:
            continue
        outer_dummy = dummies and index in (0, len(column_x) - 1)
        cell.rect("li", x - R["li.1"] // 2, li_bottom, x + R["li.1"] // 2, dummy_li_top if outer_dummy else li_top)
        y = track_y[net]
        reach_y = R["via.1a"] // 2 + R["via.5a"]
        bottom = min(stripe_bottom, y - reach_y)
        top = max(stripe_top, y + reach_y)
        cell.rect("met1", x - STRIPE_NARROW // 2, bottom, x + STRIPE_NARROW // 2, top)
        cell.rect("met1", x - STRIPE // 2, y - reach_y, x + STRIPE // 2, y + reach_y)
        cell.rect("via1", x - R["via.1a"] // 2, y - R["via.1a"] // 2, x + R["via.1a"] // 2, y + R["via.1a"] // 2)

    # Draw column bars
    for net, (x0, x1) in spans.items():
        _bar(cell, net, x0, x1, track_y[net])

    # Draw gate fingers, dummy pads and gate bars
    low_fingers = {index for _, first, last, _, _ in runs[False] for index in range(first, last + 1)}
    high_fingers = {index for _, first, last, _, _ in runs[True] for index in range(first, last + 1)}
    lowest_m1 = min([stripe_bottom] + [y - 160 for y in track_y.values() if y < 0])
    highest_m1 = max([stripe_top] + [y + 160 for y in track_y.values() if y > 0])
    lowest_m2 = min([0] + [y - BAR // 2 for y in track_y.values() if y < 0])
    highest_m2 = max([width] + [y + BAR // 2 for y in track_y.values() if y > 0])
    endcap = R["poly.8"]
    low_centre = _snap_down(min(-endcap - R["poly.2"] - GATE_BAR // 2,
                                li_bottom - R["li.3"] - GATE_BAR // 2,
                                lowest_m1 - R["m1.2"] - 60 - GATE_METAL // 2,
                                lowest_m2 - R["m2.2"] - 60 - BAR // 2))
    pad_npc_top = width + PAD_BOTTOM + R["licon.8a"] + R["licon.1"] + R["licon.15"]
    high_centre = tech.snap(max(width + endcap + R["poly.2"] + GATE_BAR // 2,
                                (dummy_li_top if dummies else li_top) + R["li.3"] + GATE_BAR // 2,
                                (width + PAD_TOP + R["poly.2"] + GATE_BAR // 2) if dummies else 0,
                                pad_npc_top + R["npc.1"] + R["licon.15"] + half if dummies else 0,
                                highest_m1 + R["m1.2"] + 60 + GATE_METAL // 2,
                                highest_m2 + R["m2.2"] + 60 + BAR // 2))
    for index in range(count):
        x0, x1 = gate_x[index], gate_x[index] + length
        if index in low_fingers:
            cell.rect("poly", x0, low_centre - GATE_BAR // 2, x1, width + endcap)
        elif index in high_fingers:
            cell.rect("poly", x0, -endcap, x1, high_centre + GATE_BAR // 2)
        elif index == 0:
            cell.rect("poly", x0, -endcap, x1, width + PAD_TOP)
            _dummy_pad(cell, column_x[0], x1, width, left=True)
        else:
            cell.rect("poly", x0, -endcap, x1, width + PAD_TOP)
            _dummy_pad(cell, column_x[-1], x0, width, left=False)
    for side, centre in ((False, low_centre), (True, high_centre)):
        npcs = [_gate_bar(cell, net, x0, x1, centre, window) for net, _, _, x0, x1 in runs[side]]
        _join_npc(cell, npcs)

    # Add the body tap
    if body is not None:
        _body_tap(cell, kind, body, diffusion, width, track_y[body])
    if kind == "pfet":
        well = diffusion.grown(R["difftap.8"])
        if body is not None:
            well = well.union(cell.boxes("tap")[0].grown(R["difftap.10"]))
        if well.height < R["nwell.1"]:
            extra = tech.snap((R["nwell.1"] - well.height) // 2)
            well = Box(well.x0, well.y0 - extra, well.x1, well.y1 + extra)
        cell.rect("nwell", well.x0, well.y0, well.x1, well.y1)

    return cell


def _grown(x0, x1, least):
    """A span grown by the same amount at both ends to at least least nm, so that it keeps its centre."""
    if x1 - x0 >= least:
        return x0, x1
    side = tech.snap(-(-(least - (x1 - x0)) // 2))
    return x0 - side, x1 + side


def _bar(cell, net, x0, x1, y):
    """Met2 bar at height y from x0 to x1, grown about its centre to a length that takes a via2."""
    x0, x1 = _grown(x0, x1, BAR_MIN_LENGTH)
    box = cell.rect("met2", x0, y - BAR // 2, x1, y + BAR // 2)
    cell.terminal(net, "met2", box)
    return box


def _gate_bar(cell, net, x0, x1, centre, window=False):
    """Poly bar joining one run of a net's fingers, contacted up to a met2 bar; returns its npc.

    With window, only GATE_WINDOW nm in the middle of a longer run carries contacts and metal.
    """
    half = R["licon.1"] // 2
    cell.rect("poly", x0, centre - GATE_BAR // 2, x1, centre + GATE_BAR // 2)
    if window and x1 - x0 > GATE_WINDOW:
        middle = (x0 + x1) // 2
        x0, x1 = tech.snap(middle - GATE_WINDOW // 2, up=False), tech.snap(middle + GATE_WINDOW // 2)
    licons = _contacts(x0, x1, R["licon.1"], LICON_PITCH, R["licon.8a"])
    for x in licons:
        cell.rect("licon", x - half, centre - half, x + half, centre + half)
    npc = Box(licons[0] - half - R["licon.15"], centre - half - R["licon.15"],
              licons[-1] + half + R["licon.15"], centre + half + R["licon.15"])
    cell.rect("li", x0, centre - GATE_BAR // 2, x1, centre + GATE_BAR // 2)
    for x in _contacts(x0, x1, R["ct.1"], MCON_PITCH, R["m1.5"]):
        cell.rect("mcon", x - half, centre - half, x + half, centre + half)
    cell.rect("met1", x0, centre - GATE_METAL // 2, x1, centre + GATE_METAL // 2)
    via = R["via.1a"] // 2
    for x in _contacts(x0, x1, R["via.1a"], VIA1_PITCH, R["via.5a"]):
        cell.rect("via1", x - via, centre - via, x + via, centre + via)
    _bar(cell, net, x0, x1, centre)
    return npc


def _join_npc(cell, boxes):
    """Draw the npc of one side's gate bars, merging neighbours closer than the npc spacing."""
    merged = []
    for box in sorted(boxes, key=lambda box: box.x0):
        if merged and box.x0 - merged[-1].x1 < NPC_SPACE:
            merged[-1] = merged[-1].union(box)
        else:
            merged.append(box)
    for box in merged:
        cell.rect("npc", box.x0, box.y0, box.x1, box.y1)


def _dummy_pad(cell, column, finger_edge, width, left):
    """Poly pad above an end column that ties the dummy finger to that column's li."""
    half = R["licon.1"] // 2
    outer = column - half - R["licon.8"] if left else column + half + R["licon.8"]
    x0, x1 = (outer, finger_edge) if left else (finger_edge, outer)
    cell.rect("poly", x0, width + PAD_BOTTOM, x1, width + PAD_TOP)
    y0 = width + PAD_BOTTOM + R["licon.8a"]
    cell.rect("licon", column - half, y0, column + half, y0 + R["licon.1"])
    cell.rect("npc", column - half - R["licon.15"], y0 - R["licon.15"], column + half + R["licon.15"],
              y0 + R["licon.1"] + R["licon.15"])


def _body_tap(cell, kind, net, diffusion, width, y):
    """Contacted tap right of the diffusion, on its own bar below the row."""
    x0 = diffusion.x1 + R["difftap.3"] + 20
    tap = cell.rect("tap", x0, 0, x0 + R["licon.1"] + 2 * R["licon.5c"], width)
    cell.rect("psdm" if kind == "nfet" else "nsdm", tap.x0 - R["nsd.5a"], -R["nsd.5a"], tap.x1 + R["nsd.5a"],
              width + R["nsd.5a"])
    x = (tap.x0 + tap.x1) // 2
    half = R["licon.1"] // 2
    ys = _contacts(0, width, R["licon.1"], LICON_PITCH, R["licon.7"])
    for at in ys:
        cell.rect("licon", x - half, at - half, x + half, at + half)
    li_bottom, li_top = ys[0] - half - R["li.5"], ys[-1] + half + R["li.5"]
    if li_top - li_bottom < 340:
        li_bottom, li_top = li_bottom - 20, li_top + 20
    cell.rect("li", x - half, li_bottom, x + half, li_top)
    mcons = _contacts(li_bottom, li_top, R["ct.1"], MCON_PITCH, 0)
    for at in mcons:
        cell.rect("mcon", x - half, at - half, x + half, at + half)
    cell.rect("met1", x - STRIPE // 2, y - 160, x + STRIPE // 2, mcons[-1] + half + R["m1.5"])
    cell.rect("via1", x - R["via.1a"] // 2, y - R["via.1a"] // 2, x + R["via.1a"] // 2, y + R["via.1a"] // 2)
    _bar(cell, net, x - 160, x + 160, y)


def mos(name, model, width, length, fingers=1, body_tap=False, dummies=False, kit=tech.KIT):
    """One transistor of any width and length that the kit models: its circuit and its layout.

    width is the total width in nm, split over fingers with shared diffusion. Ports are D G S B.
    Without a body tap, B is the bulk that the block ties through its guard ring.
    """
    tech.check_kit(kit)
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers: {fingers} is not a whole number of at least 1")
    device = Device("M1", model, "D", "G", "S", "B", width, length, fingers)
    circuit = Circuit(name, ["D", "G", "S", "B"], [device])
    columns = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    cell = finger_row(name, model, width // fingers, length, columns, ["G"] * fingers, up={"D"},
                      dummies=dummies, body="B" if body_tap else None, kit=kit)
    if dummies:
        for side in ("L", "R"):
            net = columns[0] if side == "L" else columns[-1]
            circuit.add(Device(f"MD{side}", model, net, net, net, "B", width // fingers, length, 1))
    return circuit, cell


def row_devices(prefix, model, finger_width, length, columns, gates, body, dummies=False):
    """Devices that a finger row draws: fingers with the same gate and the same two columns make one device.

    Dummy fingers are shorted devices on the outer column's net, as the row draws them.
    """
    groups = {}
    for index, gate in enumerate(gates):
        ends = (columns[index], columns[index + 1])
        key = (gate, frozenset(ends))
        groups.setdefault(key, [ends, 0])[1] += 1
    devices = []
    for number, ((gate, _), (ends, count)) in enumerate(groups.items(), 1):
        drain, source = ends if ends[0] != body else ends[::-1]
        devices.append(Device(f"{prefix}{number}", model, drain, gate, source, body, finger_width * count, length,
                              count))
    if dummies:
        for side, net in (("L", columns[0]), ("R", columns[-1])):
            devices.append(Device(f"{prefix}D{side}", model, net, net, net, body, finger_width, length, 1))
    return devices
