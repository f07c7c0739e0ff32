"""Switch bank settling bench."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile import netlist  # noqa: E402
from chutile.blocks.switch_bank import BITS, GROUPS, switch_bank  # noqa: E402
from chutile.checks.switching import (dummy_level, farthest_ratio, largest_stress, plate_kick,  # noqa: E402
                                     plate_level, settle_time, through_charge, top_excursion)
from chutile.model.noise import flatten, read_raw  # noqa: E402
from chutile.model.weights import kit_header  # noqa: E402

LIMITS = ROOT / "signoff" / "sar_frontend.limits.toml"

# Cells that the bench takes from the given netlist, as extracted; with --schematic-bank the switch bank is its
# schematic instead
CELLS = ("switch_bank", "top_reset", "cdac")

# Inner net of a bootstrapped input switch in a flat netlist, as the extraction names it from the instance
BOOTSTRAP_NET = re.compile(r"^x[a-z0-9]*in_")

# Distinct levels of the truth-table run, so that each plate's level names its switch
TRUTH_LEVELS = {"VINP": 1.0, "VINN": 0.8, "VREF_TOP": 1.6, "VRT2": 1.5, "VREF_BOT": 0.2, "VRB2": 0.3}
TRUTH_STEP = 400e-9
TRUTH_TOLERANCE = 0.005

# Test current of the resistance runs, and the input levels of the input switches
TEST_CURRENT = 1e-6
INPUTS = (0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6)
INPUT_STEP = 300e-9

# Plates of each side, as the bench's nets, the 64-unit group first and the dummy last
PLATES = {"P": [f"BP{bit}" for bit in BITS] + ["DUMP"], "N": [f"BN{bit}" for bit in BITS] + ["DUMN"]}
LEVELS = ("VINP", "VINN", "VREF_TOP", "VREF_BOT", "VRT2", "VRB2")

# Time with RESET low at the start of every part. The operating point has RESET high, so that the top plates have
# a path to VCM, but the reset switches' bootstraps charge only while RESET is low, and closed from the start they
# would hold the top plates unboosted, about seven times weaker at tt.
PRECHARGE = 40e-9

# Times within a conversion: the register resets under RESET, the input changes, SAMPLE rises, RESET falls and
# SAMPLE falls into the MSB test
REGISTER_RESET = 20e-9
INPUT_CHANGE = 50e-9
SAMPLE_RISE = 80e-9
RESET_FALL = 1.1e-6
SAMPLE_FALL = 1.12e-6


def plain(net):
    """Bench net of a port: brackets dropped, since ngspice reads them in a vector's name as an index."""
    return net.replace("[", "").replace("]", "")


@dataclass
class Corner:
    """What a run needs of a corner: its model lines with temperature and parameters, and its levels."""

    name: str
    header: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


def corner_by_hand(name, temp=None, limits=LIMITS):
    """A corner of the limits file, for a run by hand, at temp in C instead of its own if given."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners of {limits}: {error}") from None
    if name not in corners:
        raise ValueError(f"corner '{name}' is not in {limits}; known are {', '.join(corners)}")
    entry = corners[name]
    temp = entry["temp"] if temp is None else temp
    params = dict(entry.get("params", {}))
    lines = [kit_header(entry["process"], {"high": "high", "low": "low"}.get(entry.get("cap"), "typ")),
             f".temp {temp}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return Corner(name, "\n".join(lines), float(entry["vdd"]), float(temp), params)


def corner_from_signoff(environment):
    """The corner that signoff sets: its header file and its variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF_TOP",
             "SIGNOFF_VREF_BOT", "SIGNOFF_VCM", "SIGNOFF_FCLK")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"give --corner, or run under signoff; {', '.join(missing)} is not set")
    params = {key: float(environment[f"SIGNOFF_{key.upper()}"]) for key in ("vref_top", "vref_bot", "vcm", "fclk")}
    return Corner(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]).read_text(),
                  float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), params)


def levels(corner):
    """Voltage of each reference level and VCM at a corner."""
    try:
        top, bottom, common = (float(corner.params[key]) for key in ("vref_top", "vref_bot", "vcm"))
    except KeyError as error:
        raise ValueError(f"corner {corner.name} sets no {error.args[0]}") from None
    step = (top - bottom) / 128
    return {"VREF_TOP": top, "VREF_BOT": bottom, "VRT2": top + step, "VRB2": bottom + step, "VCM": common}


def subcircuit(text, name):
    """One subcircuit's block of a netlist, from .subckt to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines)
    raise ValueError(f"the netlist holds no subcircuit {name}")


def dut_netlist(cells_text, schematic_bank=False):
    """Netlist of the switch bank, the reset switches and the array of the given netlist, such as the extracted
    ones, or with schematic_bank the switch bank's schematic instead of the given one: the text, and the switch
    bank's and reset switches' kit devices."""
    names = [name for name in CELLS if not (schematic_bank and name == "switch_bank")]
    given = "\n".join(subcircuit(cells_text, name) for name in names)
    text = (netlist.write(switch_bank()) + "\n" if schematic_bank else "") + given + "\n"
    return text, flatten(text, "switch_bank"), flatten(text, "top_reset")


def dut_lines():
    """The switch bank, the reset switches and the array on the bench's nets."""
    bank = "XDUT " + " ".join(plain(port) for port in switch_bank().ports) + " switch_bank"
    plates = " ".join(PLATES["P"][:-1] + PLATES["N"][:-1])
    return [bank, "XRES TOPP TOPN VCM RESET VDD VSS top_reset", f"XARR TOPP TOPN {plates} DUMP DUMN VSS cdac"]


def supplies(corner, levels_of):
    """Sources of the supplies, VCM and the references."""
    lines = [f"VDD VDD 0 {corner.vdd}", "VSS VSS 0 0", f"VCM VCM 0 {levels_of['VCM']}"]
    lines += [f"V{name} {name} 0 {levels_of[name]}" for name in ("VREF_TOP", "VREF_BOT", "VRT2", "VRB2")]
    return lines


def pwl(name, node, points, vdd):
    """A control source from (time, high) points, switching in 0.1 ns."""
    words = ["0", f"{vdd if points[0][1] else 0}"]
    for (_, before), (time, high) in zip(points, points[1:]):
        words += [f"{time:.9g}", f"{vdd if before else 0}", f"{time + 1e-10:.9g}", f"{vdd if high else 0}"]
    return f"{name} {node} 0 PWL({' '.join(words)})"


def precharge(vdd):
    """RESET source of a part that holds the top plates all along: high for the operating point, then low for
    PRECHARGE while the reset switches' bootstraps charge, then high."""
    return pwl("VRESET", "RESET", [(0, 1), (1e-9, 0), (PRECHARGE, 1)], vdd)


def run(folder, deck, name):
    """Run one deck in its folder with ngspice, one thread, and read its raw file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # Hold ngspice to one thread. It takes its OpenMP thread count from its own num_threads, two unless set,
    # whatever OMP_NUM_THREADS says, and reads .spiceinit from the folder that it runs in.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    raw = folder / f"{name}.raw"
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return read_raw(raw.read_text())


def truth(folder, corner, text):
    """Every combination of SAMPLE, PASS2, B and E on every selector: the count of plates on a wrong level."""
    vdd = corner.vdd
    combinations = [(sample, pass2, bit, extra) for sample in (0, 1) for pass2 in (0, 1) for bit in (0, 1)
                    for extra in (0, 1)]
    lines = ["* switch bank truth table", corner.header, text, *dut_lines(), f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             "VCM VCM 0 0.9", precharge(vdd)]
    lines += [f"V{name} {name} 0 {value}" for name, value in TRUTH_LEVELS.items()]
    times = [index * TRUTH_STEP for index in range(len(combinations))]
    for label, position in (("SAMPLE", 0), ("PASS2", 1)):
        lines.append(pwl(f"V{label}", label, [(time, combo[position]) for time, combo in zip(times, combinations)],
                         vdd))
    for bit in BITS:
        lines.append(pwl(f"VB{bit}", f"B{bit}", [(time, combo[2]) for time, combo in zip(times, combinations)],
                         vdd))
        lines.append(pwl(f"VE{bit}", f"E{bit}", [(time, combo[3]) for time, combo in zip(times, combinations)],
                         vdd))
    plates = PLATES["P"] + PLATES["N"]
    lines += [".control", f"tran 1n {len(combinations) * TRUTH_STEP:.9g}",
              "set filetype=ascii", "write truth.raw " + " ".join(f"v({plate})" for plate in plates),
              ".endc", ".end"]
    vectors = run(folder, "\n".join(lines) + "\n", "truth")

    # Read each plate at the end of each combination
    time = vectors["time"]
    errors = 0
    for index, (sample, pass2, bit, extra) in enumerate(combinations):
        end = (index + 1) * TRUTH_STEP - 5e-9
        point = max(number for number, value in enumerate(time) if value <= end)
        for plate in plates:
            side = "P" if plate in PLATES["P"] else "N"
            if plate.startswith("DUM"):
                wanted = dummy_level(side, sample, pass2)
            else:
                wanted = plate_level(side, sample, pass2, bit, extra)
            value = vectors[f"v({plate.lower()})"][point]
            if abs(value - TRUTH_LEVELS[wanted]) > TRUTH_TOLERANCE:
                errors += 1
                print(f"SAMPLE={sample} PASS2={pass2} B={bit} E={extra}: {plate} at {value:.4f} V, "
                      f"wanted {wanted} at {TRUTH_LEVELS[wanted]} V", flush=True)
    return errors


def resistances(folder, corner, text):
    """On-resistance in kohm of the 64-unit group's reference and input switches and of the reset switches."""
    vdd, level = corner.vdd, levels(corner)

    # Reference phases of 300 ns each as (PASS2, B, E), which put each side's 64-unit plate on every reference
    settings_of = [(0, 1, 0), (1, 1, 1), (1, 1, 0), (0, 0, 0), (1, 0, 1), (1, 0, 0)]
    phases = [(setting, plate_level("P", 0, *setting), plate_level("N", 0, *setting)) for setting in settings_of]
    reference_time = [index * INPUT_STEP for index in range(len(phases))]
    start = len(phases) * INPUT_STEP
    input_time = [start + index * INPUT_STEP for index in range(len(INPUTS))]
    stop = start + len(INPUTS) * INPUT_STEP

    lines = ["* switch resistances", corner.header, text, *dut_lines(), *supplies(corner, level), precharge(vdd)]
    inputs = " ".join(f"{time:.9g} {value} {time + INPUT_STEP - 1e-10:.9g} {value}"
                      for time, value in zip(input_time, INPUTS))
    lines += [f"VINP VINP 0 PWL(0 {INPUTS[0]} {inputs})", f"VINN VINN 0 PWL(0 {INPUTS[0]} {inputs})"]
    lines.append(pwl("VSAMPLE", "SAMPLE", [(0, 0), (start, 1)], vdd))
    lines.append(pwl("VPASS2", "PASS2", [(time, phase[0][0]) for time, phase in zip(reference_time, phases)]
                     + [(start, 0)], vdd))
    for bit in BITS:
        lines.append(pwl(f"VB{bit}", f"B{bit}", [(time, phase[0][1]) for time, phase in zip(reference_time, phases)],
                         vdd))
        lines.append(pwl(f"VE{bit}", f"E{bit}", [(time, phase[0][2]) for time, phase in zip(reference_time, phases)],
                         vdd))

    # Draw the test current out of the positive plate and the positive top plate, into the negative ones. The
    # top plates hold through the reset switches all along, and take their test current once sampling starts.
    lines += [f"IP BP6 0 {TEST_CURRENT}", f"IN 0 BN6 {TEST_CURRENT}",
              f"ITP TOPP 0 PWL(0 0 {start:.9g} 0 {start + 1e-9:.9g} {TEST_CURRENT})",
              f"ITN 0 TOPN PWL(0 0 {start:.9g} 0 {start + 1e-9:.9g} {TEST_CURRENT})"]
    lines += [".options reltol=1e-6 vntol=1e-9", ".control", f"tran 1n {stop:.9g}", "set filetype=ascii",
              "write resist.raw v(bp6) v(bn6) v(topp) v(topn) v(vinp)", ".endc", ".end"]
    vectors = run(folder, "\n".join(lines) + "\n", "resist")
    time = vectors["time"]

    def at(name, end):
        point = max(number for number, value in enumerate(time) if value <= end - 5e-9)
        return vectors[name][point]

    # Reference switches: the plate's offset from its level over the test current
    reference = []
    for index, (_, positive, negative) in enumerate(phases):
        end = (index + 1) * INPUT_STEP
        reference.append((abs(level[positive] - at("v(bp6)", end)) / TEST_CURRENT, positive, "positive"))
        reference.append((abs(at("v(bn6)", end) - level[negative]) / TEST_CURRENT, negative, "negative"))
    worst_input = []
    for index, value in enumerate(INPUTS):
        end = input_time[index] + INPUT_STEP
        worst_input.append((abs(value - at("v(bp6)", end)) / TEST_CURRENT, value, "positive"))
        worst_input.append((abs(at("v(bn6)", end) - value) / TEST_CURRENT, value, "negative"))

    # Reset switches: the top plates' offset from VCM while sampling at the last input
    reset = [abs(level["VCM"] - at("v(topp)", stop)) / TEST_CURRENT,
             abs(at("v(topn)", stop) - level["VCM"]) / TEST_CURRENT]
    for resistance, name, side in reference:
        print(f"reference switch, {side} side, to {name}: {resistance / 1e3:.2f} kohm", flush=True)
    for resistance, value, side in worst_input:
        print(f"input switch, {side} side, at {value} V: {resistance / 1e3:.2f} kohm", flush=True)
    return max(reference)[0], max(worst_input)[0], max(reset)


def ratios(folder, corner, text):
    """Current of the switches that pull up over those that pull down as the groups leave sampling at the MSB
    test, each plate held at VCM, so 0.7 V across each switch: each side's and the 64-unit pair's.

    With B = 1000000 the positive 64-unit plate goes up to VREF_TOP while the rest of its side go down to VREF_BOT,
    and the negative side the other way round.
    """
    vdd, level = corner.vdd, levels(corner)
    lines = ["* up and down currents at VCM", corner.header, text, dut_lines()[0], *supplies(corner, level),
             f"VINP VINP 0 {level['VCM']}", f"VINN VINN 0 {level['VCM']}", "VSAMPLE SAMPLE 0 0", "VPASS2 PASS2 0 0"]
    lines += [f"VB{bit} B{bit} 0 {vdd if bit == 6 else 0}" for bit in BITS]
    lines += [f"VE{bit} E{bit} 0 0" for bit in BITS]
    plates = PLATES["P"] + PLATES["N"]
    lines += [f"VHOLD{plate} {plate} 0 {level['VCM']}" for plate in plates]
    lines += [".control", "op", "set filetype=ascii",
              "write ratio.raw " + " ".join(f"i(vhold{plate.lower()})" for plate in plates), ".endc", ".end"]
    vectors = run(folder, "\n".join(lines) + "\n", "ratio")

    # Read each plate's current, positive into the plate from its switch
    current = {}
    for plate in plates:
        name = f"i(vhold{plate.lower()})"
        if name not in vectors or len(vectors[name]) != 1:
            raise ValueError(f"the operating point gives no single value of {name}")
        current[plate] = vectors[name][0]
    up_p, down_p = current["BP6"], -sum(current[plate] for plate in PLATES["P"][1:])
    up_n, down_n = sum(current[plate] for plate in PLATES["N"][1:]), -current["BN6"]
    if min(up_p, down_p, up_n, down_n) <= 0:
        raise ValueError(f"a switch passes current the wrong way at VCM: {current}")
    print(f"positive side: {up_p * 1e6:.1f} uA up through the 64-unit pfet, {down_p * 1e6:.1f} uA down", flush=True)
    print(f"negative side: {up_n * 1e6:.1f} uA up, {down_n * 1e6:.1f} uA down through the 64-unit nfet", flush=True)
    return {"positive": up_p / down_p, "negative": up_n / down_n, "pair64": up_p / down_n}


@dataclass
class Step:
    """One state of the controls and inputs from its time on."""

    time: float
    reset: int
    sample: int
    pass2: int
    bits: tuple
    extras: tuple
    vinp: float
    vinn: float
    kind: str = "test"


def conversions(corner):
    """States of two whole conversions, of -FS and then +FS, each entered from the other's code.

    Each conversion: RESET rises, the register resets to B = 1000000 under it, the input changes, SAMPLE rises,
    RESET falls, SAMPLE falls into the MSB test, then one test a half clock for B[5] to B[0], the change of pass
    and E[6] to E[0], each test's bit kept at +FS and cleared at -FS as a SAR register would. Returns the states,
    the windows of the bit tests as (begin, end), and the stop time.
    """
    level = levels(corner)
    half = 0.5 / float(corner.params["fclk"])
    span = level["VREF_TOP"] - level["VREF_BOT"]
    tests = [("B", bit) for bit in BITS[1:]] + [("PASS2", None)] + [("E", bit) for bit in BITS]
    length = SAMPLE_FALL + (len(tests) + 2) * half
    states, windows = [], []

    # Start from the +FS code, where the first conversion enters from, RESET high for the operating point and then
    # low while the reset switches' bootstraps charge
    ones = tuple(1 for _ in BITS)
    zeros = tuple(0 for _ in BITS)
    bits, extras, pass2 = ones, ones, 1
    vinp, vinn = level["VCM"] + span / 2, level["VCM"] - span / 2
    states.append(Step(0.0, 1, 0, pass2, bits, extras, vinp, vinn, "reset"))
    states.append(Step(1e-9, 0, 0, pass2, bits, extras, vinp, vinn, "reset"))
    for index, sign in enumerate((-1, 1)):
        start = PRECHARGE + index * length
        states.append(Step(start, 1, 0, pass2, bits, extras, vinp, vinn, "reset"))
        bits, extras, pass2 = tuple(1 if bit == 6 else 0 for bit in BITS), zeros, 0
        states.append(Step(start + REGISTER_RESET, 1, 0, pass2, bits, extras, vinp, vinn, "reset"))
        vinp, vinn = level["VCM"] + sign * span / 2, level["VCM"] - sign * span / 2
        states.append(Step(start + INPUT_CHANGE, 1, 0, pass2, bits, extras, vinp, vinn, "reset"))
        states.append(Step(start + SAMPLE_RISE, 1, 1, pass2, bits, extras, vinp, vinn, "entry"))
        states.append(Step(start + RESET_FALL, 0, 1, pass2, bits, extras, vinp, vinn, "entry"))
        states.append(Step(start + SAMPLE_FALL, 0, 0, pass2, bits, extras, vinp, vinn, "exit"))
        windows.append((start + SAMPLE_FALL, start + SAMPLE_FALL + half))

        # Decide the last test and set the next, as the register does at each clock
        keep = 1 if sign > 0 else 0
        tested = ("B", 6)
        for number, test in enumerate(tests + [None]):
            time = start + SAMPLE_FALL + (number + 1) * half
            bits, extras = decide(bits, extras, tested, keep)
            if test is not None and test[0] == "PASS2":
                pass2 = 1
            elif test is not None:
                bits, extras = decide(bits, extras, test, 1)
            states.append(Step(time, 0, 0, pass2, bits, extras, vinp, vinn))
            if test is not None:
                windows.append((time, time + half))
            tested = test if test is not None and test[0] != "PASS2" else None
    return states, windows, states[-1].time + half


def decide(bits, extras, test, value):
    """Register after setting the tested bit to value; a test of None changes nothing."""
    if test is None:
        return bits, extras
    kind, bit = test
    position = BITS.index(bit)
    if kind == "B":
        bits = bits[:position] + (value,) + bits[position + 1:]
    else:
        extras = extras[:position] + (value,) + extras[position + 1:]
    return bits, extras


def plate_levels(step, level):
    """Volts of each plate's level in a state, by the switching section, as vector names."""
    found = {}
    source = dict(level, VINP=step.vinp, VINN=step.vinn)
    for side in ("P", "N"):
        for plate, bit in zip(PLATES[side], BITS):
            position = BITS.index(bit)
            name = plate_level(side, step.sample, step.pass2, step.bits[position], step.extras[position])
            found[f"v({plate.lower()})"] = source[name]
        found[f"v({PLATES[side][-1].lower()})"] = source[dummy_level(side, step.sample, step.pass2)]
    return found


def switches(devices, instance, ports, plates=()):
    """The switches of a flattened cell, with their nets as the bench's vectors: the cell's own devices and those of
    its bootstrapped input switches, whose instances end in IN. The gates' devices stay within the supply.

    A flat netlist, such as the extracted bank, has no instances: with plates given, its switches are then the
    devices on a plate and those on an inner net of a bootstrapped switch.
    """
    chosen = []
    flat = bool(plates) and all("." not in device.path for device in devices)
    for device in devices:
        parts = device.path.split(".")
        if flat:
            take = any(plain(net).upper() in plates or BOOTSTRAP_NET.match(net) for net in device.nets)
        else:
            take = len(parts) == 1 or parts[0].endswith("in")
        if take:
            nets = tuple(f"v({plain(net)})" if net in ports else f"v({instance}.{net})" for net in device.nets)
            chosen.append(type(device)(f"{instance}.{device.path}", device.model, nets))
    return chosen


def plate_switches(devices):
    """Each plate's switches to a level, as (vector of the device's current, vector of the plate, vector of the
    level) triples, whichever end of the device an extraction put on the plate."""
    plates = {}
    for device in devices:
        if "fet" not in device.model:
            continue
        drain, _, source, _ = (plain(net).upper() for net in device.nets)
        name = f"i(@m.xdut.{device.path}.m{device.model}[id])"
        for plate, level in ((drain, source), (source, drain)):
            if plate in PLATES["P"] + PLATES["N"] and level in LEVELS:
                plates.setdefault(plate, []).append((name, f"v({plate.lower()})", f"v({level.lower()})"))
    return plates


def out_of_plate(current, plate_volts, level_volts):
    """Current out of a plate through one switch at each point: the device's current, as ngspice gives it, with the
    direction from the plate towards the level where the plate is the higher of the two.

    ngspice gives a device's id in the direction that the device conducts in, whichever of its ends is named the
    drain: a pfet charging a plate gives a positive id with either end on the plate. A switch passes current from
    its higher end to its lower one, so the voltages across it set the direction.
    """
    if not len(current) == len(plate_volts) == len(level_volts):
        raise ValueError(f"vectors of {len(current)}, {len(plate_volts)} and {len(level_volts)} points")
    return [abs(amps) * ((plate > level) - (plate < level))
            for amps, plate, level in zip(current, plate_volts, level_volts)]


def conversion(folder, corner, text, bank_devices, reset_devices):
    """Two whole conversions, each entered from the other's code: stress, top plates, kick, charge through and
    settling."""
    vdd, level = corner.vdd, levels(corner)
    states, windows, stop = conversions(corner)
    lines = ["* conversions", corner.header, text, *dut_lines(), *supplies(corner, level)]

    # Drive the controls and inputs from the states
    for name, pick in (("RESET", lambda step: step.reset), ("SAMPLE", lambda step: step.sample),
                       ("PASS2", lambda step: step.pass2)):
        lines.append(pwl(f"V{name}", name, [(step.time, pick(step)) for step in states], vdd))
    for position, bit in enumerate(BITS):
        lines.append(pwl(f"VB{bit}", f"B{bit}", [(step.time, step.bits[position]) for step in states], vdd))
        lines.append(pwl(f"VE{bit}", f"E{bit}", [(step.time, step.extras[position]) for step in states], vdd))
    for name, pick in (("VINP", lambda step: step.vinp), ("VINN", lambda step: step.vinn)):
        words = [f"0 {pick(states[0]):.6g}"]
        for before, after in zip(states, states[1:]):
            if pick(after) != pick(before):
                words.append(f"{after.time:.9g} {pick(before):.6g} {after.time + 1e-9:.9g} {pick(after):.6g}")
        lines.append(f"{name} {name} 0 PWL({' '.join(words)})")

    # Save the nets of every switch, the plates, the top plates and the switches' currents
    devices = (switches(bank_devices, "xdut", {port.lower() for port in switch_bank().ports},
                        PLATES["P"] + PLATES["N"])
               + switches(reset_devices, "xres", {"topp", "topn", "vcm", "reset", "vdd", "vss"}))
    currents = plate_switches(bank_devices)
    plates = [f"v({plate.lower()})" for plate in PLATES["P"] + PLATES["N"]]
    saved = sorted({net for device in devices for net in device.nets} | {"v(topp)", "v(topn)"} | set(plates))
    saved += sorted({f"v({level.lower()})" for level in LEVELS} - set(saved))
    saved += sorted({name[2:-1] for triples in currents.values() for name, _, _ in triples})
    lines += [".options reltol=1e-5 vntol=1e-8", ".control", f"save {' '.join(saved)}", f"tran 0.5n {stop:.9g}",
              "set filetype=ascii", "write conversion.raw all", ".endc", ".end"]
    print(f"running two conversions, {stop * 1e6:.2f} us, {len(saved)} vectors", flush=True)
    vectors = run(folder, "\n".join(lines) + "\n", "conversion")
    return measure(vectors, corner, states, windows, stop, devices, currents)


def measure(vectors, corner, states, windows, stop, devices, currents):
    """Figures of the conversions' waveforms: stress, top plates, kick, charge through and settling."""
    vdd, level = corner.vdd, levels(corner)
    vectors = {name.lower(): values for name, values in vectors.items()}
    time = vectors["time"]

    # Turn each switch's current into the current out of its plate
    signed = {}
    for plate, triples in currents.items():
        signed[plate] = []
        for name, plate_vector, level_vector in triples:
            name = name.lower()
            missing = [vector for vector in (name, plate_vector, level_vector) if vector not in vectors]
            if missing:
                raise ValueError(f"the run saved no {', '.join(missing)}")
            vectors[f"{name}:out"] = out_of_plate(vectors[name], vectors[plate_vector], vectors[level_vector])
            signed[plate].append(f"{name}:out")
    currents = signed

    # Measure stress in each cell, the larger of the two the whole's, then top plates, kick and charge through
    worsts = []
    for cell, instance in (("switch bank", "xdut."), ("reset switches", "xres.")):
        own = largest_stress([device for device in devices if device.path.startswith(instance)], vectors,
                             lambda net: net)
        print(f"largest stress in the {cell} {own.volts:.3f} V at {own.where}, {time[own.index] * 1e9:.1f} ns",
              flush=True)
        worsts.append(own)
    stress = max(worsts, key=lambda worst: worst.volts)
    excursion = top_excursion(vectors, ["v(topp)", "v(topn)"], 0.0, vdd)

    # Let a plate lie between its levels of this state and the two before it, since the bank moves some plates
    # up to dummy_stages slow inverters after the register, later than the next change of the controls
    spans = []
    for number, step in enumerate(states):
        end = states[number + 1].time if number + 1 < len(states) else stop
        recent = [plate_levels(state, level) for state in states[max(0, number - 2):number + 1]]
        spans.append((step.time, end, {name: (min(found[name] for found in recent),
                                              max(found[name] for found in recent)) for name in recent[-1]}))
    kick = plate_kick(vectors, spans)
    through = through_charge(vectors, currents, [(begin, end) for begin, end, _ in spans])

    # Settle: the time in each test until the difference of the top plates stays within a quarter LSB
    quarter = 2 * (level["VREF_TOP"] - level["VREF_BOT"]) / 2 ** 14 / 4
    difference = [p - n for p, n in zip(vectors["v(topp)"], vectors["v(topn)"])]
    settles = [(settle_time(time, difference, begin, end - 1e-9, quarter), begin) for begin, end in windows]
    settle, worst_window = max(settles)
    for found, begin in settles:
        if any(step.kind == "exit" and step.time == begin for step in states):
            print(f"MSB test from {begin * 1e9:.1f} ns settles in {found * 1e9:.2f} ns", flush=True)

    # Find the largest current into the plates that move as the groups enter sampling
    entry = 0.0
    for (begin, end, allowed), step in zip(spans, states):
        if step.kind != "entry" or not step.sample or not step.reset:
            continue
        moving = [plate for plate in currents if allowed[f"v({plate.lower()})"][0] != allowed[f"v({plate.lower()})"][1]]
        for index, value in enumerate(time):
            if begin <= value <= end:
                entry = max(entry, sum(abs(sum(vectors[name][index] for name in currents[plate]))
                                       for plate in moving))
    print(f"largest current into the moving plates entering sampling {entry * 1e6:.1f} uA", flush=True)

    # Report when the reference switches start to conduct after each end of sampling: a pfet's gate 0.5 V below
    # VREF_TOP, an nfet's 0.5 V above VREF_BOT
    gates = sorted(name for name in vectors if name.startswith("v(xdut.") and name.count(".") == 1
                   and name[7:-1].endswith(("topb", "rt2b", "bot", "rb2")))
    for (begin, end, _), step in zip(spans, states):
        if step.kind != "exit":
            continue
        crossings = []
        for name in gates:
            onset = level["VREF_TOP"] - 0.5 if name.endswith(("topb)", "rt2b)")) else level["VREF_BOT"] + 0.5
            values = vectors[name]
            for index in range(1, len(time)):
                if begin <= time[index] <= end and (values[index - 1] - onset) * (values[index] - onset) < 0:
                    crossings.append((time[index], name))
                    break
        if crossings:
            first, last = min(crossings), max(crossings)
            print(f"reference switches start to conduct from {(first[0] - begin) * 1e9:.3f} ns ({first[1]}) to "
                  f"{(last[0] - begin) * 1e9:.3f} ns ({last[1]}) after sampling ends at {begin * 1e9:.1f} ns",
                  flush=True)

    # Report the kick and the top plates by kind of step
    for kind in ("reset", "entry", "exit", "test"):
        chosen = [span for span, step in zip(spans, states) if step.kind == kind]
        if not chosen:
            continue
        found = plate_kick(vectors, chosen)
        points = [index for index, value in enumerate(time) if any(begin <= value <= end for begin, end, _ in chosen)]
        part = {name: [vectors[name][index] for index in points] for name in ("time", "v(topp)", "v(topn)")}
        beyond = top_excursion(part, ["v(topp)", "v(topn)"], 0.0, vdd)
        print(f"{kind} steps: kick {found.volts * 1e3:.1f} mV at {found.where}, {time[found.index] * 1e9:.1f} ns; "
              f"top plates {beyond.volts * 1e3:.1f} mV past the rails at {beyond.where}, "
              f"{part['time'][beyond.index] * 1e9:.1f} ns", flush=True)
    print(f"largest stress {stress.volts:.3f} V at {stress.where}, {time[stress.index] * 1e9:.1f} ns", flush=True)
    print(f"top plates {excursion.volts * 1e3:.1f} mV past the rails at {excursion.where}, "
          f"{time[excursion.index] * 1e9:.1f} ns", flush=True)
    print(f"largest kick {kick.volts * 1e3:.1f} mV at {kick.where}, {time[kick.index] * 1e9:.1f} ns", flush=True)
    print(f"largest charge through {through.coulombs * 1e15:.2f} fC on {through.plate} from "
          f"{spans[through.window][0] * 1e9:.1f} ns", flush=True)
    print(f"slowest test from {worst_window * 1e9:.1f} ns settles in {settle * 1e9:.1f} ns", flush=True)
    return {"stress_V": stress.volts, "top_excursion_mV": excursion.volts * 1e3, "kick_mV": kick.volts * 1e3,
            "shoot_fC": through.coulombs * 1e15, "settle_ns": settle * 1e9, "entry_uA": entry * 1e6}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Switch bank settling bench: the extracted switch bank, reset "
                                                 "switches and array.")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that holds switch_bank, top_reset and cdac, such as the extracted ones; "
                             "default $SIGNOFF_NETLIST")
    parser.add_argument("--schematic-bank", action="store_true",
                        help="take the switch bank's schematic instead of the netlist's switch_bank")
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand; default the one signoff sets")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's, for a run by hand")
    parser.add_argument("--folder", type=Path, help="run folder; default $SIGNOFF_DIR, or build/settling/CORNER")
    parser.add_argument("--parts", default="truth,resistance,ratio,conversion", help="parts to run, comma separated")
    options = parser.parse_args(arguments)
    try:
        if options.netlist is None:
            raise ValueError("give --netlist, or run under signoff with $SIGNOFF_NETLIST")
        corner = (corner_by_hand(options.corner, options.temp) if options.corner
                  else corner_from_signoff(os.environ))
        folder = options.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                                    and not options.corner else ROOT / "build" / "settling" /
                                    f"{corner.name}_{corner.temp:g}C")
        parts = options.parts.split(",")
        unknown = set(parts) - {"truth", "resistance", "ratio", "conversion"}
        if unknown:
            raise ValueError(f"unknown parts {', '.join(sorted(unknown))}")
        print(f"settling at {corner.name}, {corner.vdd} V, {corner.temp:g} C, cells from {options.netlist}", flush=True)
        text, bank_devices, reset_devices = dut_netlist(Path(options.netlist).read_text(), options.schematic_bank)
        print(f"switch bank: {'its schematic' if options.schematic_bank else 'from the netlist'}, "
              f"{len(bank_devices)} devices", flush=True)
        figures = {}
        if "truth" in parts:
            figures["truth_errors"] = truth(folder, corner, text)
        if "resistance" in parts:
            reference, inputs, reset = resistances(folder, corner, text)
            figures.update(r_ref_kohm=reference / 1e3, r_in_kohm=inputs / 1e3, r_reset_kohm=reset / 1e3)
        if "ratio" in parts:
            found = ratios(folder, corner, text)
            name, worst = farthest_ratio({side: found[side] for side in ("positive", "negative")})
            print(f"up over down: positive side {found['positive']:.3f}, negative side {found['negative']:.3f}, "
                  f"64-unit pair {found['pair64']:.3f}; farthest from one on the {name} side", flush=True)
            figures.update(up_down_ratio=worst, up_down_ratio_pair64=found["pair64"])
        if "conversion" in parts:
            figures.update(conversion(folder, corner, text, bank_devices, reset_devices))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
