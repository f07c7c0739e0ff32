"""Switch bank measurements."""

import math
from dataclasses import dataclass


@dataclass
class Worst:
    """Largest value of a measurement over a transient: where it was and at which point."""

    volts: float
    where: str
    index: int


@dataclass
class Through:
    """Largest charge that passes through a plate from one level to another: on which plate and in which window."""

    coulombs: float
    plate: str
    window: int


def _vector(vectors, name, length=None):
    """One vector by name, refused if missing, empty, of another length than length, or not numbers."""
    if name not in vectors:
        raise ValueError(f"no vector {name} in the waveforms")
    values = vectors[name]
    if not values:
        raise ValueError(f"vector {name} is empty")
    if length is not None and len(values) != length:
        raise ValueError(f"vector {name} holds {len(values)} points, the others {length}")
    if any(not isinstance(value, (int, float)) or value != value for value in values):
        raise ValueError(f"vector {name} holds a value that is not a real number")
    return values


def largest_stress(devices, vectors, node, time="time"):
    """Largest gate-source or gate-drain voltage of any transistor over a transient, by magnitude.

    devices are kit transistors with a path, a model and nets (drain, gate, source, body), as chutile.model.noise
    flattens them. node(net) gives the name of a net's vector. Fails on no transistor, a missing or garbled vector,
    or vectors of unequal length.
    """
    transistors = [device for device in devices if "fet" in device.model]
    if not transistors:
        raise ValueError("no transistor to measure")
    length = len(_vector(vectors, time))
    worst = None
    for device in transistors:
        if len(device.nets) != 4:
            raise ValueError(f"{device.path} has {len(device.nets)} nets, not drain, gate, source and body")
        drain, gate, source, _ = (_vector(vectors, node(net), length) for net in device.nets)
        for pair, other in (("gate-drain", drain), ("gate-source", source)):
            for index, (high, low) in enumerate(zip(gate, other)):
                volts = abs(high - low)
                if worst is None or volts > worst.volts:
                    worst = Worst(volts, f"{device.path} {pair}", index)
    return worst


def top_excursion(vectors, names, low, high, time="time"):
    """Furthest that any named vector goes below low or above high, in V, or zero within them.

    Fails on no name, a missing or garbled vector, vectors of unequal length, or low above high.
    """
    if not names:
        raise ValueError("no top plate to measure")
    if low > high:
        raise ValueError(f"the low rail {low} V lies above the high rail {high} V")
    length = len(_vector(vectors, time))
    worst = Worst(0.0, "within the rails", 0)
    for name in names:
        for index, value in enumerate(_vector(vectors, name, length)):
            beyond = max(low - value, value - high)
            if beyond > worst.volts:
                worst = Worst(beyond, name, index)
    return worst


def settle_time(time, values, begin, end, band):
    """Time from begin to the first point after which values stay within band of their value at the last point
    before end.

    Zero when they never leave the band. Fails on a window that holds no point, unequal vectors, or a band that
    is not positive.
    """
    if len(time) != len(values):
        raise ValueError(f"{len(time)} times for {len(values)} values")
    if band <= 0:
        raise ValueError(f"the band {band} is not positive")
    points = [index for index, value in enumerate(time) if begin <= value <= end]
    if not points:
        raise ValueError(f"no point between {begin} s and {end} s")
    final = values[points[-1]]
    late = [index for index in points if abs(values[index] - final) > band]
    return time[late[-1] + 1] - begin if late else 0.0


def plate_kick(vectors, windows, time="time"):
    """Furthest that any plate goes past the levels that it moves between, in V, or zero when none does.

    windows are (begin, end, levels) with levels a dict from a plate's vector name to its level before and after
    the step, in V. Within a window a plate may lie anywhere between those two levels; a holding plate, whose
    levels are equal, counts every move. Fails on no window, a window that holds no point, a missing or garbled
    vector, or vectors of unequal length.
    """
    if not windows:
        raise ValueError("no window to measure")
    times = _vector(vectors, time)
    worst = Worst(0.0, "no plate past its levels", 0)
    for begin, end, levels in windows:
        points = [index for index, value in enumerate(times) if begin <= value <= end]
        if not points:
            raise ValueError(f"no point between {begin} s and {end} s")
        for name, (before, after) in levels.items():
            values = _vector(vectors, name, len(times))
            low, high = min(before, after), max(before, after)
            for index in points:
                beyond = max(low - values[index], values[index] - high)
                if beyond > worst.volts:
                    worst = Worst(beyond, name, index)
    return worst


def through_charge(vectors, plates, windows, time="time"):
    """Largest charge in C that passes through one plate from one level to another within one window.

    plates maps a plate's name to the vectors of its switches' currents, each positive out of the plate into its
    level. At each point the current that passes through is the smaller of the summed currents in and out of the
    plate, and its integral over a window (by trapezoids) is the charge that one level pin gives another there.
    windows are (begin, end) pairs. Fails on no plate, a plate without switches, no window, a window of fewer than
    two points, a missing or garbled vector, or vectors of unequal length.
    """
    if not plates:
        raise ValueError("no plate to measure")
    if not windows:
        raise ValueError("no window to measure")
    times = _vector(vectors, time)
    worst = Through(0.0, "no plate", 0)
    for plate, names in plates.items():
        if not names:
            raise ValueError(f"plate {plate} has no switch")
        currents = [_vector(vectors, name, len(times)) for name in names]
        through = [min(sum(max(0.0, current[index]) for current in currents),
                       sum(max(0.0, -current[index]) for current in currents)) for index in range(len(times))]
        for number, (begin, end) in enumerate(windows):
            points = [index for index, value in enumerate(times) if begin <= value <= end]
            if len(points) < 2:
                raise ValueError(f"fewer than two points between {begin} s and {end} s")
            charge = sum((times[b] - times[a]) * (through[a] + through[b]) / 2 for a, b in zip(points, points[1:]))
            if charge > worst.coulombs:
                worst = Through(charge, plate, number)
    return worst


def farthest_ratio(ratios):
    """The ratio farthest from one, up or down, of a dict from name to ratio: (name, ratio).

    Fails on no ratio, or one that is not a positive real number.
    """
    if not ratios:
        raise ValueError("no ratio to compare")
    worst = None
    for name, ratio in ratios.items():
        if not isinstance(ratio, (int, float)) or ratio != ratio or ratio <= 0 or ratio == float("inf"):
            raise ValueError(f"ratio {name} is {ratio}, not a positive real number")
        if worst is None or abs(math.log(ratio)) > abs(math.log(worst[1])):
            worst = (name, ratio)
    return worst


def plate_level(side, sample, pass2, bit, extra):
    """Level of a group's bottom plate by the switching section, for side P or N."""
    if side not in ("P", "N"):
        raise ValueError(f"side '{side}' is neither P nor N")
    if sample:
        return "VINP" if side == "P" else "VINN"
    if side == "P":
        high, raised = bit, pass2 and extra
    else:
        high, raised = not bit, pass2 and not extra
    if high:
        return "VRT2" if raised else "VREF_TOP"
    return "VRB2" if raised else "VREF_BOT"


def dummy_level(side, sample, pass2):
    """Level of a dummy's bottom plate by the switching section, for side P or N."""
    if side not in ("P", "N"):
        raise ValueError(f"side '{side}' is neither P nor N")
    if sample:
        return "VINP" if side == "P" else "VINN"
    if side == "P":
        return "VREF_BOT"
    return "VRB2" if pass2 else "VREF_TOP"
