"""Matched transistor pairs."""

from chutile import tech
from chutile.circuit import Circuit, Device
from chutile.primitives.mos import finger_row

PATTERNS = ("interdigitated", "centroid", "mirrored")


def pair_order(units, pattern):
    """Order of the two-finger units of devices A and B along the row."""
    if pattern == "interdigitated":
        return ["A", "B"] * units
    if pattern == "centroid":
        order = []
        for index in range(units):
            order += ["A", "B"] if index % 2 == 0 else ["B", "A"]
        return order
    if pattern == "mirrored":
        return ["A"] * units + ["B"] * units
    raise ValueError(f"pattern: '{pattern}' is not one of {', '.join(PATTERNS)}")


def pair(name, model, width, length, fingers=2, pattern="interdigitated", kit=tech.KIT):
    """Matched pair with a shared source, drawn in two-finger units with a dummy gate at both ends.

    width is the total width of each device in nm and fingers its finger count, which must be even.
    Ports are DA GA DB GB S B. Gate A is contacted below the row and gate B above it, except in the mirrored
    pattern, where A fills the left half and B the right, the row is its own mirror image with A and B swapped, and
    both gates are contacted below.
    """
    tech.check_kit(kit)
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: {fingers} is not an even whole number of at least 2")
    if width % (fingers * tech.GRID):
        raise ValueError(f"width: {width} nm does not split into {fingers} fingers on the grid")
    finger_width = width // fingers
    least = tech.DEVICES[tech.device_model(model)]["w_min"]
    if finger_width < least:
        raise ValueError(f"width: {finger_width} nm a finger is below the kit's {least} nm")
    columns, gates = ["S"], []
    for unit in pair_order(fingers // 2, pattern):
        columns += [f"D{unit}", "S"]
        gates += [f"G{unit}", f"G{unit}"]
    gate_up = set() if pattern == "mirrored" else {"GB"}
    cell = finger_row(name, model, finger_width, length, columns, gates, up={"DA", "DB"}, gate_up=gate_up,
                      dummies=True, kit=kit)
    circuit = Circuit(name, ["DA", "GA", "DB", "GB", "S", "B"])
    circuit.add(Device("MA", model, "DA", "GA", "S", "B", width, length, fingers))
    circuit.add(Device("MB", model, "DB", "GB", "S", "B", width, length, fingers))
    for side in ("L", "R"):
        circuit.add(Device(f"MD{side}", model, "S", "S", "S", "B", finger_width, length, 1))
    return circuit, cell
