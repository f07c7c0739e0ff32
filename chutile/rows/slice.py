"""Slices of the column: rows of gates joined by channel tracks."""

from dataclasses import dataclass, field

from chutile import tech
from chutile.layout import Box, Cell
from chutile.place import fill_implants
from chutile.primitives.mos import _contacts
from chutile.rows.channel import GRID, assign
from chutile.rows.gates import HEIGHT, MIDDLE, PIN_PAD, RAIL, SLOT, WELL_BOTTOM, tap_cell

R = tech.RULES

# Column of the front end, and the room of the rows' cells between the rails' met4 lines at either end
COLUMN_LEFT = -1500
COLUMN_RIGHT = 36000
ROW_LEFT = 4200
ROW_RIGHT = 30030

# Met4 columns of the lines that run along the column and of the risers, on the channel grid
LINE_FIRST = 4200
LINE_PITCH = 630
LINE_COUNT = 42
LINE = 330

# Met3 tracks of a channel: width, reach past the outermost via, and the shortest trunk, for the met3 area
TRACK = 330
TRACK_REACH = R["via3.1"] // 2 + R["via3.5"]
TRACK_SHORTEST = 2 * GRID
TRACK_PITCH = TRACK + R["m3.2"]
TRACK_FIRST = 420
CHANNEL_ROOM = 205

# Met2 stubs from the pins up to their tracks
STUB = 280
STUB_REACH = R["via2.1a"] // 2 + R["via2.4a"]

# Met1 plate lines at the array's collectors
PLATE_LINE = 260

# Bootstrap capacitors in the lanes beside the rows: the capm keeps this far from the column's edge, the bottom
# plate's tab reaches this far past the capm towards the rows with its via3 at TAB_VIA, and the top plate's stub
# rises this far inside the capm's inner edge
CAP_EDGE = 420
CAP_TAB = 680
TAB_VIA = 490
HIGH_STUB = 400
CAP_CLEAR = R["capm.11"]

# Most distance from a cell to a tap of its row
TAP_REACH = 12000

VIA1, VIA2, VIA3 = R["via.1a"], R["via2.1a"], R["via3.1"]


def line_x(column):
    """Centre of a met4 column."""
    return LINE_FIRST + column * LINE_PITCH


@dataclass
class Row:
    """A row of placed gates, its rails' nets and its lower edge."""

    bottom: str
    top: str
    placed: list = field(default_factory=list)
    y: int = 0

    def right(self):
        return self.placed[-1][1] + self.placed[-1][0].width if self.placed else ROW_LEFT


@dataclass
class Lane:
    """A capacitor drawn in the lane of one side: its nets, capm width and length."""

    top: str
    bottom: str
    width: int
    length: int
    side: str


def pack(name, gates):
    """Place gates in rows of their rails' nets, in the order given, each row between ROW_LEFT and ROW_RIGHT with
    a tap cell at its start, at least every TAP_REACH nm and at its end."""
    rows = []
    current = {}
    taps = {}
    for gate in gates:
        key = (gate.bottom, gate.top)
        if key not in taps:
            taps[key] = tap_cell(f"{name}_tap{len(taps)}", *key)
        tap = taps[key]
        row = current.get(key)
        if gate.width + 3 * tap.width > ROW_RIGHT - ROW_LEFT:
            raise ValueError(f"{name}: a gate of {gate.width} nm does not fit a row")
        if row is None or row.right() + gate.width + 3 * tap.width > ROW_RIGHT:
            row = Row(*key)
            rows.append(row)
            current[key] = row
            row.placed.append((tap, ROW_LEFT))
        last_tap = max(x for cell, x in row.placed if cell is tap)
        if row.right() + gate.width - last_tap > TAP_REACH:
            row.placed.append((tap, row.right()))
        row.placed.append((gate, row.right()))
    for row in rows:
        tap = taps[(row.bottom, row.top)]
        row.placed.append((tap, row.right()))
    return rows


def draw_slice(name, gates, lines, plate, plate_lines, ports, lanes=(), drawn=(), reach=None, plate_reach=None):
    """Draw a slice of the column from gates, and join every net.

    lines maps each net that runs along the column to its met4 column. Every line is drawn the slice's whole height,
    and each of the slice's nets on a line joins it in every channel that its pins enter. plate is the net and x of
    the slice's plate, which joins its met1 line in the top channel; plate_lines gives the x of every collector,
    each drawn as a met1 line the whole height. A net with pins in more than one channel and no line gets a met4
    riser in a free column. lanes are the bootstrap capacitors, each in the lane of its side, joined by met4 stubs
    in the top channel. The columns in drawn are drawn as lines too, bare where no net of the slice uses them, so
    that slices stack. reach maps a column to whether its line reaches the slice's lower and upper edge; one that
    does not ends at its last via on that side, so that another net may take the column beyond it. Every column
    reaches both edges by default. plate_reach does the same for the plate lines by their x: the slice's own plate
    line may start at its via, and a line that reaches neither edge is left out. Returns the cell and the rows.
    """
    rows = pack(name, gates)
    cell = Cell(name)
    count = len(rows)
    top = count - 1
    used_columns = set(lines.values()) | set(drawn)
    free = [column for column in range(LINE_COUNT) if column not in used_columns]

    # Gather each net's points in each channel
    points = {}

    def add(net, channel, x, kind):
        points.setdefault(net, {}).setdefault(channel, []).append((x, kind))

    for index, row in enumerate(rows):
        for gate, x in row.placed:
            for net, pin_x in gate.pins:
                add(net, index, x + pin_x, "pin")
    lane_points = {}
    if plate is not None:
        lane_points[plate[0]] = [(plate[1], "plate")]
    for lane in lanes:
        low_x, high_x = _stub_x(lane)
        lane_points.setdefault(lane.bottom, []).append((low_x, "stub"))
        lane_points.setdefault(lane.top, []).append((high_x, "stub"))
    for net, found in lane_points.items():
        for x, kind in found:
            add(net, top, x, kind)

    # Join each net's channels through its line, or else a riser
    riser_spans = {column: [] for column in free}
    riser_of = {}
    for net in sorted(points):
        channels = sorted(points[net])
        if net in lines:
            for channel in channels:
                add(net, channel, line_x(lines[net]), "line")
            continue
        if len(channels) < 2:
            continue
        low, high = channels[0], channels[-1]
        xs = sorted(x for channel in channels for x, _ in points[net][channel])
        middle = xs[len(xs) // 2]
        for column in sorted(free, key=lambda column: (abs(line_x(column) - middle), column)):
            if all(high < start or low > end for start, end in riser_spans[column]):
                riser_spans[column].append((low, high))
                riser_of[net] = column
                break
        else:
            raise ValueError(f"{name}: net {net} finds no free met4 column for its riser")
        for channel in channels:
            add(net, channel, line_x(riser_of[net]), "riser")

    # Assign each channel's tracks
    tracks = []
    for channel in range(count):
        spans = {}
        for net, by_channel in points.items():
            if channel in by_channel:
                xs = [x for x, _ in by_channel[channel]]
                if len(xs) < 2 and net not in lines and net not in riser_of and net not in lane_points:
                    continue
                x0, x1 = _grid(min(xs), up=False), _grid(max(xs), up=True)
                if x1 - x0 < TRACK_SHORTEST:
                    x0, x1 = x0 - GRID, x1 + GRID
                spans[net] = (x0, x1)
        tracks.append((assign(spans), spans))

    # Lift each row above the channel below it, and leave room for the capacitors below the top channel
    y = 0
    channel_y = []
    for index, row in enumerate(rows):
        row.y = y
        y += HEIGHT
        channel_y.append(y)
        used = max(tracks[index][0].values(), default=-1) + 1
        y += CHANNEL_ROOM + used * TRACK_PITCH if used else CHANNEL_ROOM
    height = y
    need = max((lane.length + 2 * CAP_CLEAR + R["capm.3"] for lane in lanes), default=0)
    lift = max(0, need - channel_y[top])
    if lift:
        lift = tech.snap(lift)
        for row in rows:
            row.y += lift
        channel_y = [value + lift for value in channel_y]
        height += lift

    def track_y(channel, track):
        return channel_y[channel] + TRACK_FIRST + track * TRACK_PITCH

    # Place the rows' cells, rails, wells and the rails' joins to their lines
    for index, row in enumerate(rows):
        for number, (gate, x) in enumerate(row.placed):
            cell.place(gate.cell, f"ROW{index}_{number}", x, row.y)
        left, right = ROW_LEFT - 300, ROW_RIGHT + 300
        cell.rect("met1", left, row.y, right, row.y + RAIL)
        cell.rect("met1", left, row.y + HEIGHT - RAIL, right, row.y + HEIGHT)
        gaps = sorted((x + x0, x + x1) for gate, x in row.placed for x0, x1 in gate.gaps)
        start = ROW_LEFT
        for x0, x1 in gaps + [(ROW_RIGHT, ROW_RIGHT)]:
            if x0 - start >= R["nwell.1"]:
                cell.rect("nwell", start, row.y + WELL_BOTTOM, x0, row.y + HEIGHT)
            elif x0 > start:
                _bare(cell, name, row, start, x0)
            start = max(start, x1)
        for net, y_rail in ((row.bottom, row.y + RAIL // 2), (row.top, row.y + HEIGHT - RAIL // 2)):
            if net not in lines:
                raise ValueError(f"{name}: rail {net} has no line")
            x = line_x(lines[net])
            _stack(cell, x, y_rail, ("via1", "via2", "via3"), inward=1 if x < (ROW_LEFT + ROW_RIGHT) // 2 else -1)

    # Draw the stubs, trunks and their vias
    for channel in range(count):
        assigned, spans = tracks[channel]
        for net, track in assigned.items():
            y = track_y(channel, track)
            x0, x1 = spans[net]
            half = TRACK // 2
            cell.rect("met3", x0 - TRACK_REACH, y - half, x1 + TRACK_REACH, y + half)
            for x, kind in points[net][channel]:
                if kind == "pin":
                    row_y = rows[channel].y
                    cell.rect("met2", x - STUB // 2, row_y + MIDDLE - PIN_PAD[1], x + STUB // 2, y + STUB_REACH)
                    _via(cell, "via2", x, y)
                elif kind in ("line", "riser", "stub"):
                    _via(cell, "via3", x, y)
                elif kind == "plate":
                    _stack(cell, x, y, ("via1", "via2"))
        for net in points:
            if channel not in points[net] or net in assigned:
                continue
            if sum(map(len, points[net].values())) > 1:
                raise ValueError(f"{name}: net {net} has a lone pin in channel {channel}")

            # Cover the via1 of a pin that nothing else uses, such as an output left open in the circuit too
            (x, _), = points[net][channel]
            y = rows[channel].y + MIDDLE
            cell.rect("met2", x - STUB // 2, y - PIN_PAD[1], x + STUB // 2, y + PIN_PAD[1])

    # Draw the lines, risers and plate lines
    vias = {}
    for net, column in lines.items():
        for channel, found in points.get(net, {}).items():
            if any(kind == "line" for _, kind in found):
                vias.setdefault(column, []).append(track_y(channel, tracks[channel][0][net]))
    for row in rows:
        for net, y_rail in ((row.bottom, row.y + RAIL // 2), (row.top, row.y + HEIGHT - RAIL // 2)):
            vias.setdefault(lines[net], []).append(y_rail)
    for column in sorted(set(lines.values()) | set(drawn)):
        low, high = (reach or {}).get(column, (True, True))
        if column not in vias and not (low or high):
            continue
        if column not in vias and not (low and high):
            raise ValueError(f"{name}: column {column} reaches one edge only and has no via")
        y0 = 0 if low else min(vias[column]) - LINE // 2
        y1 = height if high else max(vias[column]) + LINE // 2
        x = line_x(column)
        cell.rect("met4", x - LINE // 2, y0, x + LINE // 2, y1)
    for net, column in riser_of.items():
        channels = sorted(points[net])
        low = track_y(channels[0], tracks[channels[0]][0][net]) - TRACK // 2
        high = track_y(channels[-1], tracks[channels[-1]][0][net]) + TRACK // 2
        x = line_x(column)
        cell.rect("met4", x - LINE // 2, low, x + LINE // 2, high)
    plate_via = None
    if plate is not None:
        plate_via = track_y(top, tracks[top][0][plate[0]]) - STUB_REACH
    for net, x in plate_lines.items():
        low, high = (plate_reach or {}).get(x, (True, True))
        if not (low or high):
            continue
        if not low and (plate is None or net != plate[0] or not high):
            raise ValueError(f"{name}: the plate line of {net} would start inside the slice away from its via")
        cell.rect("met1", x - PLATE_LINE // 2, 0 if low else plate_via, x + PLATE_LINE // 2, height)

    # Draw each capacitor in its lane, its capm CAP_CLEAR below the top channel
    capacitors = []
    for number, lane in enumerate(lanes):
        top_edge = channel_y[top] - CAP_CLEAR
        high_y = track_y(top, tracks[top][0][lane.top])
        low_y = track_y(top, tracks[top][0][lane.bottom])
        capacitors.append(_capacitor(cell, lane, top_edge, high_y, low_y))

    # Label the ports on their lines at the top, and the plate on its line
    for net in ports:
        if net in lines:
            x = line_x(lines[net])
            cell.pin(net, "met4", Box(x - LINE // 2, height - 400, x + LINE // 2, height))
        elif plate is not None and net == plate[0]:
            x = plate[1]
            cell.pin(net, "met1", Box(x - PLATE_LINE // 2, height - 400, x + PLATE_LINE // 2, height))
        else:
            raise ValueError(f"{name}: port {net} is neither on a line nor the plate")
    fill_implants(cell)
    cell.rect("boundary", COLUMN_LEFT, 0, COLUMN_RIGHT, height)
    return cell, rows


def _bare(cell, name, row, x0, x1):
    """Refuse to leave out a piece of a row's well narrower than the rule when a p device or n tap lies in it."""
    for placement in cell.placements:
        if placement.y != row.y:
            continue
        for layer in ("diff", "tap"):
            for box in placement.cell.boxes(layer):
                box = box.moved(placement.x, placement.y)
                if box.y0 >= row.y + WELL_BOTTOM and box.x0 < x1 and box.x1 > x0:
                    raise ValueError(f"{name}: a piece of well {x1 - x0} nm wide holds a device")


def _grid(x, up):
    """x moved to the channel grid, outwards: a trunk that ends there still holds the via at x."""
    rest = x % GRID
    return x if not rest else x - rest + (GRID if up else 0)


def _stub_x(lane):
    """x of the bottom plate's and the top plate's met4 stubs of a lane's capacitor."""
    x0, x1 = _capm_x(lane)
    if lane.side == "P":
        return x1 + TAB_VIA, x1 - HIGH_STUB
    return x0 - TAB_VIA, x0 + HIGH_STUB


def _capm_x(lane):
    if lane.side == "P":
        x0 = COLUMN_LEFT + CAP_EDGE
        return x0, x0 + lane.width
    x1 = COLUMN_RIGHT - CAP_EDGE
    return x1 - lane.width, x1


def _capacitor(cell, lane, top_edge, high_y, low_y):
    """Draw a lane's MIM capacitor with its capm's upper edge at top_edge, and its stubs up to the top plate's
    track at high_y and the bottom plate's at low_y."""
    x0, x1 = _capm_x(lane)
    y0, y1 = top_edge - lane.length, top_edge
    cell.rect("capm", x0, y0, x1, y1)
    enclosure = R["capm.3"]
    if lane.side == "P":
        plate = cell.rect("met3", x0 - enclosure, y0 - enclosure, x1 + CAP_TAB, y1 + enclosure)
    else:
        plate = cell.rect("met3", x0 - CAP_TAB, y0 - enclosure, x1 + enclosure, y1 + enclosure)

    # Join the top plate: via3 over the capm, a met4 sheet and its stub
    inset = R["capm.4"] - R["m4.3"]
    pitch = VIA3 + R["via3.2"]
    for x in _contacts(x0, x1, VIA3, pitch, R["capm.4"]):
        for y in _contacts(y0, y1, VIA3, pitch, R["capm.4"]):
            _via(cell, "via3", x, y)
    cell.rect("met4", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    low_x, high_x = _stub_x(lane)
    cell.rect("met4", high_x - LINE // 2, y1 - inset - LINE, high_x + LINE // 2, high_y + TRACK // 2)

    # Join the bottom plate: via3 on its tab and a met4 stub
    for y in _contacts(y0, y1, VIA3, pitch, R["via3.5"]):
        _via(cell, "via3", low_x, y)
    cell.rect("met4", low_x - LINE // 2, y0, low_x + LINE // 2, low_y + TRACK // 2)
    return plate


def _via(cell, layer, x, y):
    size = {"via1": VIA1, "via2": VIA2, "via3": VIA3}[layer]
    cell.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _stack(cell, x, y, layers, inward=0):
    """Vias stacked at one point with the metal pads between them. The met3 pad reaches towards the rows, the
    side that inward gives, far enough for the met3 area and clear of the capacitors in the lanes."""
    for layer in layers:
        _via(cell, layer, x, y)
    if "via1" in layers and "via2" in layers:
        cell.rect("met2", x - STUB // 2, y - STUB_REACH, x + STUB // 2, y + STUB_REACH)
    if "via2" in layers and "via3" in layers:
        near, far = 165, 540
        x0, x1 = (x - near, x + far) if inward > 0 else (x - far, x + near)
        cell.rect("met3", x0, y - 190, x1, y + 190)
