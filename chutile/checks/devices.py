"""Kit device list."""

import re

from chutile.model.weights import logical_lines

# The only kit devices that the architecture allows (Chutile architecture, "Process and supplies")
ALLOWED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")

# Dot lines that carry no device
QUIET = re.compile(r"^\.(subckt|ends|end|include|lib|param|global|option|options)\b", re.IGNORECASE)

# Elements that an extraction writes besides devices: wiring capacitance and the resistors that tie floating nets
PARASITIC = "CR"


def _model(tokens):
    """The subcircuit or model that an X or M line names: the last token that is not a parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise ValueError("no nets and model")
    return names[-1]


def devices(text, extracted=False):
    """Every device line of a netlist as (line number, model), subcircuits of the same netlist left out.

    An extracted netlist may hold capacitors and resistors, which are returned as neither. Fails on an element of any
    other kind, an instance of a subcircuit that is neither defined nor a kit device, a dot line it does not know,
    and a netlist with no device at all.
    """
    lines = logical_lines(text)
    defined = {tokens[1].lower() for _, tokens in lines if tokens[0].lower() == ".subckt" and len(tokens) > 1}
    found = []
    for number, tokens in lines:
        line = " ".join(tokens)
        kind = tokens[0][0].upper()
        if kind == ".":
            if not QUIET.match(tokens[0]):
                raise ValueError(f"line {number}: unknown dot line '{tokens[0]}'")
            continue
        if kind in PARASITIC and extracted:
            continue
        if kind not in "XM":
            raise ValueError(f"line {number}: element '{tokens[0]}' is not a kit device")
        try:
            model = _model(tokens)
        except ValueError as error:
            raise ValueError(f"line {number}: {error} in '{line}'") from None
        if model.lower() in defined:
            continue
        if not model.startswith("sky130_"):
            raise ValueError(f"line {number}: '{model}' is neither a subcircuit of this netlist nor a kit device")
        found.append((number, model))
    if not found:
        raise ValueError("no kit device in the netlist")
    return found


def foreign_devices(text, extracted=False):
    """Each kit device line whose model is not among the allowed ones, as (line number, model)."""
    return [(number, model) for number, model in devices(text, extracted) if model not in ALLOWED]
