"""Comparator noise budget."""

import math
import re
from dataclasses import dataclass

from chutile.model.two_step import BOLTZMANN, ZERO_CELSIUS
from chutile.model.weights import logical_lines

# Groups of devices that the budget reports
STAGES = 3
GROUPS = tuple(f"stage{index}" for index in range(1, STAGES + 1)) + \
    tuple(f"switch{index}" for index in range(1, STAGES + 1)) + ("latch", "bias")

# Devices of the kit that make noise
KIT_PREFIX = "sky130_fd_pr__"
NOISY = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# Gate nets of the reset switches, and of the inverter that makes RESETB from RESET
RESET_GATES = ("reset", "resetb")


@dataclass(frozen=True)
class Device:
    """A kit device of the flattened comparator: its path, model and nets at the top level."""

    path: str
    model: str
    nets: tuple


def read_raw(text):
    """Vectors of one plot of an ngspice ASCII raw file, by name; complex values for an AC plot."""
    lines = text.splitlines()

    # Read the header
    fields = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            start = number + 1
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise ValueError("the raw file has no 'Variables:' section")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("the raw file does not say how many variables and points it holds") from None
    if count < 1 or points < 1:
        raise ValueError("the raw file holds no data")
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 3:
            raise ValueError(f"garbled variable line in the raw file: {line!r}")
        names.append(parts[2])
    if len(lines) <= start + count or lines[start + count] != "Values:":
        raise ValueError("the raw file has no 'Values:' section after its variables")

    # Read the values, one a line, the first of each point after its index
    tokens = [line.split()[-1] for line in lines[start + count + 1:] if line.strip()]
    if len(tokens) != count * points:
        raise ValueError(f"the raw file holds {len(tokens)} values, not {count} variables by {points} points")
    vectors = {name: [] for name in names}
    for index, token in enumerate(tokens):
        try:
            if "," in token:
                real, imaginary = token.split(",")
                value = complex(float(real), float(imaginary))
            else:
                value = float(token)
        except ValueError:
            raise ValueError(f"garbled value in the raw file: {token!r}") from None
        vectors[names[index % count]].append(value)
    return vectors


def _subcircuits(netlist):
    """Subcircuits of a SPICE netlist: name to (ports, instance lines as words)."""
    subcircuits = {}
    current = None
    for _, words in logical_lines(netlist):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(netlist, top="comparator"):
    """Kit devices of a cell, with their hierarchical paths and their nets named at the cell's level."""
    subcircuits = _subcircuits(netlist)
    if top not in subcircuits:
        raise ValueError(f"the netlist holds no subcircuit {top}")
    devices = []

    # Walk the hierarchy, naming inner nets by path
    def walk(name, path, mapping):
        for words in subcircuits[name][1]:
            positional = [word.lower() for word in words[1:] if "=" not in word]
            model = positional[-1]
            nets = [mapping.get(net, f"{path}{net}") for net in positional[:-1]]
            instance = words[0].lower()
            if model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nets):
                    raise ValueError(f"{instance} in {name} has {len(nets)} nets for {len(ports)} ports of {model}")
                walk(model, f"{path}{instance}.", dict(zip(ports, nets)))
            elif model.startswith(KIT_PREFIX):
                devices.append(Device(f"{path}{instance}", model, tuple(nets)))
            else:
                raise ValueError(f"{instance} in {name} calls {model}, which is neither a subcircuit nor a kit device")

    ports = subcircuits[top][0]
    walk(top, "", dict(zip(ports, ports)))
    return devices


def group(device):
    """Budget group of a kit device of the comparator."""
    words = set(device.nets) | set(device.path.split("."))
    pieces = {piece for word in words for piece in re.split(r"[._]", word)}

    # Reset switches, named by the coupling capacitor whose far plate they hold; the inverter has no VCM
    if len(device.nets) == 4 and device.nets[1] in RESET_GATES and "vcm" in (device.nets[0], device.nets[2]):
        held = [net for net in (device.nets[0], device.nets[2]) if re.fullmatch(r"g[2-4][pn]", net)]
        if held:
            return f"switch{int(held[0][1]) - 1}"
        stages = [piece for piece in pieces if re.fullmatch(r"xstage[1-3]", piece)]
        if stages:
            return f"switch{stages[0][-1]}"
        raise ValueError(f"reset switch {device.path} holds none of the stages' inputs")

    # Stages by their outputs or their own inner nets
    for index in range(1, STAGES + 1):
        if {f"o{index}p", f"o{index}n", f"xstage{index}"} & pieces:
            return f"stage{index}"
    if "xlatch" in pieces or {"outp", "outn"} & set(device.nets):
        return "latch"
    return "bias"


def device_groups(netlist, top="comparator"):
    """Budget group of each noisy kit device, by its path in lower case."""
    groups = {device.path: group(device) for device in flatten(netlist, top) if device.model in NOISY}
    if not groups:
        raise ValueError(f"the netlist of {top} holds no transistor")
    return groups


def contributions(vectors, groups, instance="xdut"):
    """Integrated output noise in V rms: the total, and each group's share added in power.

    Reads the plot of integrated noise that ngspice's noise analysis writes with a summary of each device.
    Every device term must belong to a device of the netlist, and the groups must add up to the total.
    """
    pattern = re.compile(rf"v\(onoise_total\.m\.{instance}\.(.+)\.m(sky130_fd_pr__[a-z0-9_]+)\)")
    total = vectors.get("v(onoise_total)")
    if not total:
        raise ValueError("the noise plot holds no onoise_total")
    power = dict.fromkeys(GROUPS, 0.0)
    seen = set()
    for name, values in vectors.items():
        found = pattern.fullmatch(name)
        if not found:
            continue
        path = found.group(1)
        if path not in groups:
            raise ValueError(f"the noise plot names device {path}, which is not a transistor of the netlist")
        seen.add(path)
        power[groups[path]] += values[0] ** 2
    missing = sorted(set(groups) - seen)
    if missing:
        raise ValueError(f"the noise plot has no term of {len(missing)} transistors, {missing[0]} first")

    # Check the sum
    added = math.sqrt(sum(power.values()))
    if not math.isclose(added, total[0], rel_tol=0.01):
        raise ValueError(f"the device terms add up to {added:.4g} V, not the total of {total[0]:.4g} V")
    return total[0], {name: math.sqrt(value) for name, value in power.items()}


def flicker(vectors, instance="xdut"):
    """Integrated output noise in V rms of the devices' flicker terms alone."""
    pattern = re.compile(rf"v\(onoise_total\.m\.{instance}\..+\.m(sky130_fd_pr__[a-z0-9_]+)\.1overf\)")
    terms = [values[0] for name, values in vectors.items() if pattern.fullmatch(name)]
    if not terms:
        raise ValueError("the noise plot holds no flicker term")
    return math.sqrt(sum(term ** 2 for term in terms))


def magnitude(vectors, name, frequency):
    """Magnitude of an AC vector at the point nearest a frequency."""
    if "frequency" not in vectors or name not in vectors:
        raise ValueError(f"the AC plot holds no {name}")
    frequencies = [abs(value) for value in vectors["frequency"]]
    nearest = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / frequency)))
    if abs(math.log(frequencies[nearest] / frequency)) > 0.2:
        raise ValueError(f"the AC plot has no point near {frequency:.3g} Hz")
    return abs(vectors[name][nearest])


def noise_bandwidth(vectors, name, reference, low, sample_time):
    """Bandwidth in Hz of white input noise sampled every sample_time and interpolated, as ngspice's trnoise
    makes it, through the gain of an AC vector normalised at a reference frequency, from low upwards."""
    gain = magnitude(vectors, name, reference)
    frequencies = [abs(value) for value in vectors["frequency"]]
    if frequencies[0] > low or frequencies[-1] < 10 / sample_time:
        raise ValueError(f"the AC plot spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                         f"not {low:.3g} Hz to ten times the noise sample rate")

    # Weigh by the interpolated noise's spectrum, sinc to the fourth
    def weight(frequency):
        argument = math.pi * frequency * sample_time
        return 1.0 if argument == 0 else (math.sin(argument) / argument) ** 4

    # Integrate by trapezoids on the AC points
    points = [(frequency, (abs(value) / gain) ** 2 * weight(frequency))
              for frequency, value in zip(frequencies, vectors[name]) if frequency >= low]
    width = low * points[0][1]
    for (left, left_value), (right, right_value) in zip(points, points[1:]):
        width += (right - left) * (left_value + right_value) / 2
    return width


def trnoise_amplitude(input_rms, bandwidth, sample_time):
    """Rms of ngspice's trnoise samples that gives input_rms over a noise bandwidth.

    The samples, one every sample_time and linearly interpolated, have a one-sided density of
    2 rms^2 sample_time at low frequency."""
    if input_rms < 0 or bandwidth <= 0 or sample_time <= 0:
        raise ValueError("the noise, its bandwidth and the sample time must be positive")
    return input_rms / math.sqrt(2 * sample_time * bandwidth)


def sampled_array_noise(temp_celsius, capacitance=2.54e-12):
    """Differential kT/C in V rms that the array samples, one capacitance a side."""
    kelvin = temp_celsius + ZERO_CELSIUS
    if kelvin <= 0 or capacitance <= 0:
        raise ValueError("the temperature and the capacitance must be above zero")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)
