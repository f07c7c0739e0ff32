"""Guard rings of tap."""

from chutile import tech
from chutile.circuit import Circuit
from chutile.layout import Box, Cell
from chutile.primitives.mos import BAR, BAR_MIN_LENGTH, LICON_PITCH, MCON_PITCH, VIA1_PITCH, _contacts

R = tech.RULES

# Ring widths
TAP = R["licon.1"] + 2 * R["licon.5c"]
LI = 230
METAL = 290

# Clearance of contacts from the ring's corners
CORNER = 100

# Smallest inner side that leaves room for a contact on every side
INNER_MIN = R["licon.1"] + 2 * CORNER


def guard_ring(name, kind, x0, y0, x1, y1, net, pads=(), pad_length=1500, kit=tech.KIT):
    """Closed ring of tap around the box x0 y0 x1 y1 (nm), contacted all round up to met1.

    kind is "p" for p+ tap on the substrate or "n" for n+ tap, which also draws the nwell over the whole ring
    and its inside. pads lists the sides ("bottom", "top", "left", "right") that get a met2 bar joined to the
    ring's met1 through via1, the ring's terminal for routing.
    """
    tech.check_kit(kit)
    if kind not in ("p", "n"):
        raise ValueError(f"kind: '{kind}' is neither 'p' nor 'n'")
    for label, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
        if value % tech.GRID:
            raise ValueError(f"{label}: {value} nm is off the {tech.GRID} nm grid")
    if x1 - x0 < INNER_MIN or y1 - y0 < INNER_MIN:
        raise ValueError(f"size: the inside of {x1 - x0} by {y1 - y0} nm is below the {INNER_MIN} nm that a "
                         "contacted ring needs")
    for side in pads:
        if side not in ("bottom", "top", "left", "right"):
            raise ValueError(f"pads: unknown side '{side}'")
    cell = Cell(name)
    half = R["licon.1"] // 2
    implant = "psdm" if kind == "p" else "nsdm"
    grow = R["nsd.5a"]

    # Draw the four sides on each layer
    sides = {
        "bottom": (x0 - TAP, y0 - TAP, x1 + TAP, y0),
        "top": (x0 - TAP, y1, x1 + TAP, y1 + TAP),
        "left": (x0 - TAP, y0, x0, y1),
        "right": (x1, y0, x1 + TAP, y1),
    }
    for side, (a, b, c, d) in sides.items():
        cell.rect("tap", a, b, c, d)
        cell.rect(implant, a - grow, b - grow, c + grow, d + grow)
        centre_x, centre_y = (a + c) // 2, (b + d) // 2
        horizontal = side in ("bottom", "top")
        for layer, size in (("li", LI), ("met1", METAL)):
            if horizontal:
                cell.rect(layer, a, centre_y - size // 2, c, centre_y + size // 2)
            else:
                cell.rect(layer, centre_x - size // 2, b - TAP, centre_x + size // 2, d + TAP)

        # Contact the straight part
        start, stop = (x0, x1) if horizontal else (y0, y1)
        for layer, size, pitch in (("licon", R["licon.1"], LICON_PITCH), ("mcon", R["ct.1"], MCON_PITCH)):
            for at in _contacts(start, stop, size, pitch, CORNER):
                if horizontal:
                    cell.rect(layer, at - half, centre_y - half, at + half, centre_y + half)
                else:
                    cell.rect(layer, centre_x - half, at - half, centre_x + half, at + half)

        # Add the routing pad
        if side in pads:
            # Keep the pad clear of the corners, where a pad on the next side would come too near
            length = min(pad_length, stop - start - 2 * (CORNER + TAP))
            if length < BAR_MIN_LENGTH:
                raise ValueError(f"pads: the {side} side is too short for a pad of {BAR_MIN_LENGTH} nm")
            middle_at = (start + stop) // 2
            pad_start = tech.snap(middle_at - length // 2)
            via = R["via.1a"] // 2
            for at in _contacts(pad_start, pad_start + length, R["via.1a"], VIA1_PITCH, R["via.5a"]):
                if horizontal:
                    cell.rect("via1", at - via, centre_y - via, at + via, centre_y + via)
                else:
                    cell.rect("via1", centre_x - via, at - via, centre_x + via, at + via)
            if horizontal:
                box = cell.rect("met2", pad_start, centre_y - BAR // 2, pad_start + length, centre_y + BAR // 2)
            else:
                box = cell.rect("met2", centre_x - BAR // 2, pad_start, centre_x + BAR // 2, pad_start + length)
            cell.terminal(net, "met2", box)

    # Cover an n ring with its well
    if kind == "n":
        well = Box(x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP).grown(R["difftap.10"])
        cell.rect("nwell", well.x0, well.y0, well.x1, well.y1)
    return Circuit(name, [net]), cell
