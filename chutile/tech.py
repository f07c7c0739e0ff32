"""SKY130 layers and rules."""

KIT = "sky130"

# Drawing grid in nm; every coordinate of the library is an integer number of nm
GRID = 5

# Layers as (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# Label and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# Design rules in nm, by the kit's rule name
RULES = {
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    "difftap.1": 150,      # diffusion and tap width
    "difftap.2": 420,      # transistor width
    "difftap.3": 270,      # diffusion and tap spacing
    "difftap.8": 180,      # nwell enclosure of p diffusion
    "difftap.9": 340,      # n diffusion to nwell
    "difftap.10": 180,     # nwell enclosure of n tap
    "difftap.11": 130,     # p tap to nwell
    "poly.1a": 150,        # poly width and shortest gate
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # field poly to diffusion
    "poly.7": 250,         # diffusion past the gate
    "poly.8": 130,         # poly endcap past the diffusion
    "licon.1": 170,        # contact size
    "licon.2": 170,        # contact spacing
    "licon.5a": 40,        # diffusion enclosure of contact
    "licon.5c": 60,        # diffusion enclosure of contact, one direction
    "licon.7": 120,        # tap enclosure of contact, one direction
    "licon.8": 50,         # poly enclosure of contact
    "licon.8a": 80,        # poly enclosure of contact, one direction
    "licon.11": 55,        # diffusion contact to gate
    "licon.14": 190,       # poly contact to diffusion
    "licon.15": 100,       # npc enclosure of poly contact
    "npc.1": 270,          # npc width
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of contact, one direction
    "li.6": 56100,         # li area in nm2 / 1000
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one direction
    "via.1a": 150,         # via1 size
    "via.2": 170,          # via1 spacing
    "via.4a": 55,          # met1 enclosure of via1
    "via.5a": 85,          # met1 enclosure of via1, one direction
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via1
    "m2.5": 85,            # met2 enclosure of via1, one direction
    "m2.6": 67600,         # met2 area in nm2 / 1000
    "via2.1a": 200,        # via2 size
    "via2.2": 200,         # via2 spacing
    "via2.4": 40,          # met2 enclosure of via2
    "via2.4a": 85,         # met2 enclosure of via2, one direction
    "m3.1": 300,           # met3 width
    "m3.2": 300,           # met3 spacing
    "m3.4": 65,            # met3 enclosure of via2
    "via2.5": 85,          # met3 enclosure of via2, one direction
    "m3.6": 240000,        # met3 area in nm2 / 1000
    "via3.1": 200,         # via3 size
    "via3.2": 200,         # via3 spacing
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # met3 enclosure of via3, one direction
    "m4.1": 300,           # met4 width
    "m4.2": 300,           # met4 spacing
    "m4.3": 65,            # met4 enclosure of via3
    "m4.4a": 240000,       # met4 area in nm2 / 1000
    "m4.5b": 400,          # met4 wider than 3 um to other met4
    "via4.1": 800,         # via4 size
    "via4.2": 800,         # via4 spacing
    "via4.4": 190,         # met4 enclosure of via4
    "m5.1": 1600,          # met5 width
    "m5.2": 1600,          # met5 spacing
    "m5.3": 310,           # met5 enclosure of via4
    # MIM rules of the KLayout deck and Magic's. The capm is drawn as rectangles (capm.7) over met3 alone
    # (capm.10), neither deck has a capm.9, and capm.11 takes Magic's 1340 nm, since the KLayout deck's is 500 nm.
    "capm.1": 1000,        # capm width
    "capm.2a": 840,        # capm spacing
    "capm.2b": 1200,       # spacing of two bottom plates, each capm grown by capm.3
    "capm.3": 140,         # met3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via3
    "capm.5": 140,         # capm to via3 off the capm
    "capm.6": 20,          # longest capm side over its shortest, a ratio
    "capm.8": 140,         # capm to via2
    "capm.11": 1340,       # capm to met3 of another net
    "nsd.1": 380,          # implant width and spacing
    "nsd.5a": 125,         # implant enclosure of diffusion
}

# Devices the project may use, with their smallest width and length in nm
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"kind": "nfet", "w_min": 420, "l_min": 150},
    "sky130_fd_pr__pfet_01v8": {"kind": "pfet", "w_min": 420, "l_min": 150},
    "sky130_fd_pr__cap_mim_m3_1": {"kind": "mim", "w_min": 1000, "l_min": 1000},
}
SHORT_NAMES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8",
               "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}

# Longest gate and widest finger that the kit's bins hold
L_MAX = 100000
W_MAX = 100000


def check_kit(kit):
    """Refuse any kit but sky130."""
    if kit != KIT:
        raise ValueError(f"kit: '{kit}' is not supported; only '{KIT}' is")


def device_model(name):
    """Full model name of a kit device, or a ValueError naming the parameter."""
    model = SHORT_NAMES.get(name, name)
    if model not in DEVICES:
        raise ValueError(f"model: unknown device '{name}'; known are {', '.join(sorted(SHORT_NAMES))}")
    return model


def nm(microns):
    """Microns to whole nm on the grid, or a ValueError when off the grid."""
    value = round(microns * 1000, 6)
    if abs(value - round(value)) > 1e-6 or round(value) % GRID:
        raise ValueError(f"{microns} um is off the {GRID} nm grid")
    return int(round(value))


def snap(value, up=True):
    """Round nm to the grid, up or down."""
    rest = value % GRID
    if rest == 0:
        return int(value)
    return int(value - rest + (GRID if up else 0))
