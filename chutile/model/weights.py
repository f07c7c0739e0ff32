"""Capacitor array weights."""

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

# Groups of each side, LSB first; group k holds 2^k units
GROUPS = 7

# Cell of the capacitor array and the kit's MIM model
CELL = "cdac"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Kit model library that signoff loads its corners from
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# Smallest capm side in um that the kit models
MIM_SIDE_MIN = 1.0

# A resistor up to TIE ohms joins its nets, one from LEAK ohms up is a DC path for floating metal
# signoff writes both into extracted netlists: Rtie joins ports that the layout joins, Rsubstrate ties an untapped
# substrate to node 0 through 1 mohm, and Rfloat gives floating metal 1e15 ohm to node 0.
TIE = 1.0
LEAK = 1e12

# SPICE scale suffixes, longest first
SCALES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
          ("f", 1e-15), ("a", 1e-18)]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class MimModel:
    """The kit's MIM capacitor at one corner: area constant in F/um2, edge growth in um, matching in um.

    A capm of w by l um has area * (w + growth) * (l + growth), and a relative mismatch sigma of
    matching / sqrt((w + growth) * (l + growth)), drawn for each device on its own.
    """

    area: float
    growth: float
    matching: float

    def capacitance(self, width, length):
        """Capacitance in F of a capm of width by length um."""
        return self.area * (width + self.growth) * (length + self.growth)

    def sigma(self, width, length):
        """Mismatch sigma in F of a capm of width by length um."""
        grown = (width + self.growth) * (length + self.growth)
        return self.area * grown * self.matching / math.sqrt(grown)


@dataclass(frozen=True)
class Side:
    """Capacitances in F on one side's top plate.

    groups holds the weight of each group, LSB first, and dummy that of the dummy unit: everything between the top
    plate and that bottom plate, MIM and wiring. ground is the capacitance to nodes that never move (VSS, the
    substrate). cross holds the capacitance to the other side's seven bottom plates and its dummy, which move with
    the other side's levels. sigmas holds the mismatch sigma of each group's MIM capacitance and of the dummy's.
    """

    groups: tuple
    dummy: float
    ground: float = 0.0
    cross: tuple = (0.0,) * (GROUPS + 1)
    sigmas: tuple = (0.0,) * (GROUPS + 1)

    def __post_init__(self):
        for name, values in (("groups", self.groups), ("cross", self.cross), ("sigmas", self.sigmas)):
            wanted = GROUPS if name == "groups" else GROUPS + 1
            if len(values) != wanted:
                raise ValueError(f"{name}: {len(values)} values, expected {wanted}")
        if min(self.groups) <= 0 or self.dummy <= 0:
            raise ValueError("groups: every group and the dummy need a positive weight")
        if self.ground < 0 or min(self.cross) < 0 or min(self.sigmas) < 0:
            raise ValueError("ground, cross and sigmas must not be negative")

    @property
    def sampled(self):
        """Capacitance that samples the input: the groups and the dummy."""
        return sum(self.groups) + self.dummy

    @property
    def parasitic(self):
        """Top-plate capacitance besides the own groups and dummy, the coupling to the other top plate left out."""
        return self.ground + sum(self.cross)

    @property
    def total(self):
        """Every capacitance on the top plate but the coupling to the other top plate."""
        return self.sampled + self.parasitic


@dataclass(frozen=True)
class Weights:
    """Both sides' top-plate capacitances and the coupling in F between the two top plates."""

    positive: Side
    negative: Side
    coupling: float = 0.0

    @classmethod
    def ideal(cls, unit, sigma=0.0):
        """Binary weights of unit F a unit on both sides, no parasitics, each unit with a mismatch sigma in F."""
        side = Side(tuple(unit * 2 ** k for k in range(GROUPS)), unit,
                    sigmas=tuple(sigma * math.sqrt(2 ** k) for k in range(GROUPS)) + (sigma,))
        return cls(side, side)


def _number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", text)
    if not match:
        return None
    suffix = match[2].lower()
    for name, scale in SCALES:
        if suffix.startswith(name):
            return float(match[1]) * scale
    return float(match[1]) if not suffix else None


def _roles():
    """Role of each net name, in lower case: ("top", side), ("bottom", side, group), ("dummy", side) or ("ground",)."""
    roles = {"vss": ("ground",), "0": ("ground",)}
    for side, letter in (("positive", "p"), ("negative", "n")):
        roles[f"top{letter}"] = ("top", side)
        roles[f"dum{letter}"] = ("dummy", side)
        for group in range(GROUPS):
            roles[f"b{letter}[{group}]"] = ("bottom", side, group)
    return roles


def logical_lines(text):
    """Numbered logical lines, continuation lines joined, comments and blank lines left out."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: a continuation line with nothing before it")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((number, stripped.split()))
    return joined


def _block(text, cell):
    """Numbered lines of the .subckt of cell; other subcircuits are skipped."""
    found, inside, current = None, False, None
    for number, words in logical_lines(text):
        card = words[0].lower()
        if card == ".subckt":
            if inside:
                raise ValueError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            inside, current = True, words[1]
            if current.lower() == cell.lower():
                if found is not None:
                    raise ValueError(f"line {number}: a second .subckt {cell}")
                found = []
            continue
        if card == ".ends":
            if not inside:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            inside = False
            continue
        if inside:
            if current.lower() == cell.lower():
                found.append((number, words))
        elif card not in (".include", ".end", ".global"):
            raise ValueError(f"line {number}: cannot read '{' '.join(words)}' outside a subcircuit")
    if inside:
        raise ValueError(f".subckt {current} has no .ends")
    if found is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return found


def _elements(block, mim):
    """Capacitors as (line, net, net, farads, variance, MIM or not) and ties as (line, net, net) of the cell's lines."""
    capacitors, ties = [], []
    for number, words in block:
        line = " ".join(words)
        kind = words[0][0].lower()

        # Read a parasitic capacitor: name, two nets, value
        if kind == "c":
            value = _number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise ValueError(f"line {number}: cannot read capacitor '{line}'; expected name, two nets and farads")
            capacitors.append((number, words[1], words[2], value, 0.0, False))
            continue

        # Read a resistor as a tie, a leak or a failure
        if kind == "r":
            value = _number(words[3]) if len(words) == 4 else None
            if value is None or value <= 0:
                raise ValueError(f"line {number}: cannot read resistor '{line}'; expected name, two nets and ohms")
            if value <= TIE:
                ties.append((number, words[1], words[2]))
            elif value < LEAK:
                raise ValueError(f"line {number}: wire resistance '{line}' is not modelled; extract the array with "
                                 "capacitance alone")
            continue

        # Read a kit MIM capacitor: name, top plate, bottom plate, model, w and l
        plain = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = _number(value)
        if kind != "x" or len(plain) != 4 or plain[3].lower() != MIM_MODEL or set(parameters) != {"w", "l"}:
            raise ValueError(f"line {number}: cannot read '{line}'; only {MIM_MODEL} with w and l, capacitors and "
                             "resistors are read")
        width, length = parameters["w"], parameters["l"]
        if width is None or length is None or min(width, length) < MIM_SIDE_MIN:
            raise ValueError(f"line {number}: w and l of '{line}' must be numbers of at least {MIM_SIDE_MIN} um")
        capacitors.append((number, plain[1], plain[2], mim.capacitance(width, length),
                           mim.sigma(width, length) ** 2, True))
    return capacitors, ties


def _places(capacitors, ties):
    """Role of every net that the capacitors name, nets that a tie joins taken together."""
    roles = _roles()
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    # Join tied nets
    for _, first, second in ties:
        parent[root(first.lower())] = root(second.lower())

    # Give each joined set the one role among its names
    found = {}
    for net in list(parent):
        known = roles.get(net)
        if known is None:
            continue
        other = found.get(root(net))
        if other is not None and other[1] != known:
            raise ValueError(f"nets {other[0]} and {net} are joined by a tie of at most {TIE} ohm")
        found[root(net)] = (net, known)

    places = {}
    for _, first, second, *_ in capacitors:
        for net in (first, second):
            name = net.lower()
            role = roles.get(name) or found.get(root(name), (None, None))[1]
            if role is None:
                raise ValueError(f"net {net}: cannot place it; known are TOPP, TOPN, BP[0:6], BN[0:6], DUMP, DUMN, "
                                 "VSS and nodes tied to them")
            places[net] = role
    return places


def read_weights(text, mim, cell=CELL):
    """Weights of both sides from the text of an extracted netlist and the kit's MIM model at its corner.

    Every capacitor between a top plate and its own side's bottom plate or dummy adds to that weight, MIM and wiring
    alike. On a top plate, capacitance to VSS and the substrate adds to ground, to the other side's bottom plates
    and dummy to cross, and to the other top plate to coupling. Capacitance between two nets that are not top
    plates is left out, since the model drives those nets. Fails on a line it cannot read, a net it cannot place,
    a cell with no capacitor, and a group or dummy without a MIM device.
    """
    capacitors, ties = _elements(_block(text, cell), mim)
    if not capacitors:
        raise ValueError(f"no capacitor in .subckt {cell}")
    places = _places(capacitors, ties)

    # Sum each capacitor into its place
    sums = {side: {"groups": [0.0] * GROUPS, "dummy": 0.0, "ground": 0.0, "cross": [0.0] * (GROUPS + 1),
                   "variances": [0.0] * (GROUPS + 1), "devices": [0] * (GROUPS + 1)}
            for side in ("positive", "negative")}
    coupling = 0.0
    for _, first, second, farads, variance, device in capacitors:
        roles = [places[first], places[second]]
        tops = [role for role in roles if role[0] == "top"]
        if not tops or roles[0] == roles[1]:
            continue
        if len(tops) == 2:
            coupling += farads
            continue
        side = tops[0][1]
        other = roles[1] if roles[0][0] == "top" else roles[0]
        entry = sums[side]
        slot = other[2] if other[0] == "bottom" else GROUPS
        if other[0] == "ground":
            entry["ground"] += farads
        elif other[1] != side:
            entry["cross"][slot] += farads
        else:
            if other[0] == "bottom":
                entry["groups"][slot] += farads
            else:
                entry["dummy"] += farads
            entry["variances"][slot] += variance
            entry["devices"][slot] += device

    # Require a MIM device in every group and dummy
    for side, entry in sums.items():
        missing = [f"group {slot}" if slot < GROUPS else "the dummy"
                   for slot, count in enumerate(entry["devices"]) if count == 0]
        if missing:
            raise ValueError(f"{side} side: no MIM device in {', '.join(missing)}")

    sides = [Side(tuple(entry["groups"]), entry["dummy"], entry["ground"], tuple(entry["cross"]),
                  tuple(math.sqrt(value) for value in entry["variances"])) for entry in sums.values()]
    return Weights(sides[0], sides[1], coupling)


def _parameter(text, name):
    """Value of a plain .param name=number line, or None."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text)
    return float(found[-1]) if found else None


def read_mim_model(header):
    """The kit's MIM model at the corner that a model header loads, as signoff writes it to $SIGNOFF_HEADER.

    The header must include one parameters_cap_*.spice, models_capacitors.spice and models_global.spice, and set
    corner_factor, with the Monte Carlo switches off. The model must be area times grown sides with the mismatch
    term matching / sqrt of the grown area. A ValueError says what is missing.
    """
    includes = [Path(path) for path in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", header)]
    files = {}
    for kind, pattern in (("parameters", r"parameters_cap_\w+\.spice"), ("models", r"models_capacitors\.spice"),
                          ("global", r"models_global\.spice")):
        chosen = [path for path in includes if re.fullmatch(pattern, path.name)]
        if len(chosen) != 1:
            raise ValueError(f"mim model: the header includes {len(chosen)} files named {pattern}, not one")
        try:
            files[kind] = chosen[0].read_text()
        except OSError as error:
            raise ValueError(f"mim model: cannot read {chosen[0]}: {error.strerror}") from None

    # Check the switches and read the corner factor
    for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        if _parameter(header, switch) != 0:
            raise ValueError(f"mim model: the header must set {switch}=0; Monte Carlo draws are not modelled")
    corner_factor = _parameter(header, "corner_factor")
    if corner_factor is None:
        raise ValueError("mim model: the header sets no corner_factor")

    # Check the model's form
    body = re.search(rf"\.subckt\s+{MIM_MODEL}\s(.*?)\.ends", files["models"], re.S)
    forms = [r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", r"lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}",
             r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*\(1\+[\w*(),.]*\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)\}",
             r"(?m)^c1\s+c0\s+c1\s+c\s*=\s*\{carea\}"]
    if body is None or not all(re.search(form, body.group(1)) for form in forms):
        raise ValueError(f"mim model: the kit's {MIM_MODEL} is not area times grown sides with area mismatch")

    # Read the corner's constants, nominal plus corner_factor times the shift
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                          files["parameters"])
        if found is None:
            raise ValueError(f"mim model: no value of {name} in the corner's parameters")
        values[name] = float(found[1]) + corner_factor * float(found[2])
    found = re.search(rf"(?m)^\+?\s*sw_mm_cmim\s*=\s*({NUMBER})", files["global"])
    if found is None:
        raise ValueError("mim model: no value of sw_mm_cmim in the kit's global models")
    return MimModel(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6, float(found[1]))


def kit_header(process, cap="typ", library=KIT_LIBRARY):
    """The model lines of a corner, as signoff writes them: the kit library's section for process, its passives
    swapped for the cap corner ("typ", "low" or "high"). For running by hand where signoff gives no header.
    """
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise ValueError(f"kit header: cannot read the kit's model library {library}: {error.strerror}") from None
    section = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text)
    if section is None:
        raise ValueError(f"kit header: no section {process} in {library}")
    if cap not in ("typ", "low", "high"):
        raise ValueError(f"kit header: cap '{cap}' is not typ, low or high")
    lines = []
    for line in section[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            lines.append(f".include {Path(library).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    header = "\n".join(lines) + "\n"
    if cap != "typ":
        header = header.replace("cap_nom", f"cap_{cap}")
    return header


def run_deck(lines):
    """What batch ngspice prints for a deck given as lines, run on one thread in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        Path(folder, "deck.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.stdout, result.stderr
