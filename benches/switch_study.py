"""Switch bank study at schematic level."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile import netlist  # noqa: E402
from chutile.blocks.switch_bank import BITS, GROUPS, switch_bank, top_reset  # noqa: E402
from chutile.checks.switching import (dummy_level, largest_stress, plate_level, settle_time,  # noqa: E402
                                     top_excursion)
from chutile.circuit import Circuit  # noqa: E402
from chutile.model.noise import flatten, read_raw  # noqa: E402
from chutile.model.weights import kit_header, read_mim_model  # noqa: E402

LIMITS = ROOT / "signoff" / "sar_frontend.limits.toml"

# Unit of the array: a 3 um square MIM
UNIT_SIDE = 3.0

# Distinct levels of the truth-table run, so that each plate's level names its switch
TRUTH_LEVELS = {"VINP": 1.0, "VINN": 0.8, "VREF_TOP": 1.6, "VRT2": 1.5, "VREF_BOT": 0.2, "VRB2": 0.3}
TRUTH_STEP = 400e-9
TRUTH_TOLERANCE = 0.005

# Test current of the resistance runs, and the input levels of the input switches
TEST_CURRENT = 1e-6
INPUTS = (0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6)
INPUT_STEP = 300e-9

# Instance of the reset switches on the bench's nets
RESET_LINE = "XRES TOPP TOPN VCM RESET VDD VSS top_reset"

# A quarter of a 14-bit LSB, 2 VF / 2^14 / 4
QUARTER_LSB = 2 * 1.4 / 2 ** 14 / 4


def plain(net):
    """Bench net of a port: brackets dropped, since ngspice reads them in a vector's name as an index."""
    return net.replace("[", "").replace("]", "")


def dut_line():
    """The switch bank's instance on the bench's nets."""
    return "XDUT " + " ".join(plain(port) for port in switch_bank().ports) + " switch_bank"


def corner(name, temp=None):
    """Process, supply, temperature, cap corner and parameters of a corner of the specification."""
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            found = dict(entry)
            found["cap"] = {"high": "high", "low": "low"}.get(entry.get("cap"), "typ")
            if temp is not None:
                found["temp"] = temp
            return found
    raise SystemExit(f"switch study: no corner {name} in {LIMITS}")


def header(settings):
    """Model lines, temperature and parameters of a corner."""
    lines = [kit_header(settings["process"], settings["cap"]), f".temp {settings['temp']}"]
    lines += [f".param vdd={settings['vdd']}"]
    lines += [f".param {key}={value}" for key, value in settings.get("params", {}).items()]
    return "\n".join(lines)


def unit_capacitance(settings):
    """Capacitance of the array's unit at the corner, from the kit's MIM model."""
    return read_mim_model(kit_header(settings["process"], settings["cap"])).capacitance(UNIT_SIDE, UNIT_SIDE)


def dut_netlist(reset_netlist=None):
    """Netlist of the switch bank and the reset switches, under one wrapper so that shared gates appear once.

    With reset_netlist, the reset switches are that netlist's subcircuit top_reset, such as the extracted one.
    """
    bank, reset = switch_bank(), top_reset()
    wrapper = Circuit("switch_study", [])
    wrapper.instance("BANK", bank, bank.ports)
    wrapper.instance("RESET", reset, reset.ports)
    text = netlist.write(wrapper)
    if reset_netlist is not None:
        # Swap the schematic's reset switches for the given subcircuit
        start, end = text.index(".subckt top_reset "), text.index(".ends top_reset")
        text = text[:start] + text[end + len(".ends top_reset"):] + "\n" + reset_netlist.read_text()
    return text, flatten(text, "switch_bank"), flatten(text, "top_reset")


def array(unit):
    """The array as ideal capacitors: each group's units and each dummy from its bottom plate to its top plate."""
    lines = []
    for bit, units in zip(BITS, GROUPS):
        lines.append(f"CP{bit} BP{bit} TOPP {units * unit}")
        lines.append(f"CN{bit} BN{bit} TOPN {units * unit}")
    lines += [f"CDP DUMP TOPP {unit}", f"CDN DUMN TOPN {unit}"]

    # Give each top plate a DC path for the operating point, far above any switch's resistance. At 1 Gohm its
    # current drifted the top plates apart by about 0.55 uV/ns, which the settling measurement read as a tail.
    lines += ["RDCP TOPP VCM 1T", "RDCN TOPN VCM 1T"]
    return lines


def pwl(name, node, points, vdd):
    """A control source from (time, high) points, switching in 0.1 ns."""
    words = ["0", f"{vdd if points[0][1] else 0}"]
    for (_, before), (time, high) in zip(points, points[1:]):
        words += [f"{time:.9g}", f"{vdd if before else 0}", f"{time + 1e-10:.9g}", f"{vdd if high else 0}"]
    return f"{name} {node} 0 PWL({' '.join(words)})"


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
        raise SystemExit(f"switch study: ngspice failed on {name}; see {folder / (name + '.log')}")
    return read_raw(raw.read_text())


def truth(folder, settings, text, unit):
    """Every combination of SAMPLE, PASS2, B and E on every selector: the count of plates on a wrong level."""
    vdd = settings["vdd"]
    combinations = [(sample, pass2, bit, extra) for sample in (0, 1) for pass2 in (0, 1) for bit in (0, 1)
                    for extra in (0, 1)]
    lines = ["* switch bank truth table", header(settings), text, dut_line(), RESET_LINE, *array(unit),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", "VCM VCM 0 0.9", pwl("VRESET", "RESET", [(0, 0), (1e-9, 1)], vdd)]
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
    plates = [f"BP{bit}" for bit in BITS] + [f"BN{bit}" for bit in BITS] + ["DUMP", "DUMN"]
    lines += [".control", f"tran 1n {len(combinations) * TRUTH_STEP:.9g}",
              "set filetype=ascii", "write truth.raw " + " ".join(f"v({plate})" for plate in plates),
              ".endc", ".end"]
    vectors = run(folder, "\n".join(lines) + "\n", "truth")

    # Read each plate at the end of each combination
    time = vectors["time"]
    errors, checked = 0, 0
    for index, (sample, pass2, bit, extra) in enumerate(combinations):
        end = (index + 1) * TRUTH_STEP - 5e-9
        point = max(number for number, value in enumerate(time) if value <= end)
        for plate in plates:
            side = "P" if plate in ("DUMP",) or plate.startswith("BP") else "N"
            if plate.startswith("DUM"):
                wanted = dummy_level(side, sample, pass2)
            else:
                wanted = plate_level(side, sample, pass2, bit, extra)
            value = vectors[f"v({plate.lower()})"][point]
            checked += 1
            if abs(value - TRUTH_LEVELS[wanted]) > TRUTH_TOLERANCE:
                errors += 1
                print(f"SAMPLE={sample} PASS2={pass2} B={bit} E={extra}: {plate} at {value:.4f} V, "
                      f"wanted {wanted} at {TRUTH_LEVELS[wanted]} V", flush=True)
    return errors, checked


def resistances(folder, settings, text, unit):
    """On-resistance in kohm of the 64-unit group's reference and input switches and of the reset switches."""
    vdd = settings["vdd"]
    params = settings.get("params", {})
    top, bottom, common = params["vref_top"], params["vref_bot"], params["vcm"]
    step = (top - bottom) / 128

    # Reference phases of 300 ns each as (PASS2, B, E), which put each side's 64-unit plate on every reference
    settings_of = [(0, 1, 0), (1, 1, 1), (1, 1, 0), (0, 0, 0), (1, 0, 1), (1, 0, 0)]
    phases = [(setting, plate_level("P", 0, *setting), plate_level("N", 0, *setting)) for setting in settings_of]
    levels = {"VREF_TOP": top, "VREF_BOT": bottom, "VRT2": top + step, "VRB2": bottom + step}
    reference_time = [index * INPUT_STEP for index in range(len(phases))]
    start = len(phases) * INPUT_STEP
    input_time = [start + index * INPUT_STEP for index in range(len(INPUTS))]
    stop = start + len(INPUTS) * INPUT_STEP

    lines = ["* switch resistances", header(settings), text, dut_line(), RESET_LINE, *array(unit),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCM VCM 0 {common}", f"VREF_TOP VREF_TOP 0 {top}",
             f"VREF_BOT VREF_BOT 0 {bottom}", f"VRT2 VRT2 0 {top + step}", f"VRB2 VRB2 0 {bottom + step}"]
    inputs = " ".join(f"{time:.9g} {value} {time + INPUT_STEP - 1e-10:.9g} {value}"
                      for time, value in zip(input_time, INPUTS))
    lines += [f"VINP VINP 0 PWL(0 {INPUTS[0]} {inputs})", f"VINN VINN 0 PWL(0 {INPUTS[0]} {inputs})"]
    lines.append(pwl("VSAMPLE", "SAMPLE", [(0, 0), (start, 1)], vdd))
    lines.append(pwl("VRESET", "RESET", [(0, 0), (start, 1)], vdd))
    lines.append(pwl("VPASS2", "PASS2", [(time, phase[0][0]) for time, phase in zip(reference_time, phases)]
                     + [(start, 0)], vdd))
    for bit in BITS:
        lines.append(pwl(f"VB{bit}", f"B{bit}", [(time, phase[0][1]) for time, phase in zip(reference_time, phases)],
                         vdd))
        lines.append(pwl(f"VE{bit}", f"E{bit}", [(time, phase[0][2]) for time, phase in zip(reference_time, phases)],
                         vdd))

    # Draw the test current out of the positive plate and the positive top plate, into the negative ones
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
        reference.append((abs(levels[positive] - at("v(bp6)", end)) / TEST_CURRENT, positive, "positive"))
        reference.append((abs(at("v(bn6)", end) - levels[negative]) / TEST_CURRENT, negative, "negative"))
    worst_input, worst_reset = [], []
    for index, value in enumerate(INPUTS):
        end = input_time[index] + INPUT_STEP
        worst_input.append((abs(value - at("v(bp6)", end)) / TEST_CURRENT, value, "positive"))
        worst_input.append((abs(at("v(bn6)", end) - value) / TEST_CURRENT, value, "negative"))
    reset = [abs(common - at("v(topp)", stop)) / TEST_CURRENT, abs(at("v(topn)", stop) - common) / TEST_CURRENT]
    for resistance, level, side in reference:
        print(f"reference switch, {side} side, to {level}: {resistance / 1e3:.2f} kohm", flush=True)
    for resistance, value, side in worst_input:
        print(f"input switch, {side} side, at {value} V: {resistance / 1e3:.2f} kohm", flush=True)
    return max(reference)[0], max(worst_input)[0], max(reset)


def switches(devices, instance, ports):
    """The switches of a flattened cell, with their nets as the bench's vectors: the cell's own devices and those of
    its bootstrapped input switches, whose instances end in IN. The gates' devices stay within the supply."""
    chosen = []
    for device in devices:
        parts = device.path.split(".")
        if len(parts) == 1 or parts[0].endswith("in"):
            nets = tuple(f"v({plain(net)})" if net in ports else f"v({instance}.{net})" for net in device.nets)
            chosen.append(type(device)(f"{instance}.{device.path}", device.model, nets))
    return chosen


def entry(folder, settings, text, unit, bank_devices, reset_devices):
    """Entries into sampling from a full-scale code of the other sign, each with the bit steps after it.

    Returns the largest gate-source or gate-drain voltage of any switch, the furthest excursion of a top plate past
    the rails, and the time from the end of sampling to the top plates settled within a quarter of a 14-bit LSB.
    """
    vdd = settings["vdd"]
    params = settings.get("params", {})
    top, bottom, common = params["vref_top"], params["vref_bot"], params["vcm"]
    step = (top - bottom) / 128
    half_clock = 0.5 / params["fclk"]

    # Each run: from the last code of the other sign, RESET up, the register to 1000000, the new input, SAMPLE up,
    # RESET down, SAMPLE down into the MSB test, then two bit tests and the change of pass
    events = {"RESET": [], "SAMPLE": [], "PASS2": []}
    bits = {bit: [] for bit in BITS}
    extras = {bit: [] for bit in BITS}
    inputs = []
    settle_window = []
    runs = [(-1, 0), (1, 1)]
    length = 20e-9 + 1.1e-6 + 3 * half_clock + 200e-9
    for index, (sign, ones) in enumerate(runs):
        start = index * length

        # A run after the first jumps to the last code of the other sign while RESET holds the top plates at VCM,
        # where a finished conversion leaves them
        if index:
            events["RESET"] += [(start - 5e-9, 1), (start + 10e-9, 0)]
        else:
            events["RESET"].append((start, 0))
        events["RESET"] += [(start + 20e-9, 1), (start + 1.1e-6, 0)]

        # Reset the register under RESET, then sample
        events["SAMPLE"] += [(start, 0), (start + 80e-9, 1), (start + 1.12e-6, 0)]
        events["PASS2"] += [(start, 1), (start + 40e-9, 0)]
        for bit in BITS:
            bits[bit] += [(start, ones), (start + 40e-9, 1 if bit == 6 else 0)]
            extras[bit] += [(start, ones), (start + 40e-9, 0)]

        # Test B[5] and B[4] as a SAR register would: at +FS, the new input of a run from -FS, every tested bit
        # stays, at -FS each is cleared
        keep = 1 if sign < 0 else 0
        bits[6] += [(start + 1.12e-6 + half_clock, keep)]
        bits[5] += [(start + 1.12e-6 + half_clock, 1), (start + 1.12e-6 + 2 * half_clock, keep)]
        bits[4] += [(start + 1.12e-6 + 2 * half_clock, 1)]

        # Change passes after the bit tests, with E = 0000000
        events["PASS2"] += [(start + 1.12e-6 + 3 * half_clock, 1)]
        inputs.append((start + 50e-9, -sign))
        settle_window.append((start + 1.12e-6, start + 1.12e-6 + half_clock))

    lines = ["* entries into sampling", header(settings), text, dut_line(),
             RESET_LINE, *array(unit), f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCM VCM 0 {common}", f"VREF_TOP VREF_TOP 0 {top}", f"VREF_BOT VREF_BOT 0 {bottom}",
             f"VRT2 VRT2 0 {top + step}", f"VRB2 VRB2 0 {bottom + step}"]
    for name, points in events.items():
        lines.append(pwl(f"V{name}", name, points, vdd))
    for bit in BITS:
        lines.append(pwl(f"VB{bit}", f"B{bit}", sorted(bits[bit]), vdd))
        lines.append(pwl(f"VE{bit}", f"E{bit}", extras[bit], vdd))

    # Full scale of the other sign first, then the new input from 0.2 V to 1.6 V on each side
    span = top - bottom
    first = common - span / 2 * inputs[0][1]
    positive = " ".join(f"{time:.9g} {common - span / 2 * sign:.6g} {time + 1e-9:.9g} {common + span / 2 * sign:.6g}"
                        for time, sign in inputs)
    negative = " ".join(f"{time:.9g} {common + span / 2 * sign:.6g} {time + 1e-9:.9g} {common - span / 2 * sign:.6g}"
                        for time, sign in inputs)
    lines += [f"VINP VINP 0 PWL(0 {first:.6g} {positive})", f"VINN VINN 0 PWL(0 {2 * common - first:.6g} {negative})"]

    # Save the nets of every switch and the top plates
    devices = (switches(bank_devices, "xdut", {port.lower() for port in switch_bank().ports})
               + switches(reset_devices, "xres", {port.lower() for port in top_reset().ports}))
    saved = sorted({net for device in devices for net in device.nets} | {"v(topp)", "v(topn)"})
    lines += [".options reltol=1e-5 vntol=1e-8", ".control", f"tran 0.5n {len(runs) * length:.9g}",
              "set filetype=ascii", "write entry.raw " + " ".join(saved), ".endc", ".end"]
    vectors = run(folder, "\n".join(lines) + "\n", "entry")

    # Leave out the jumps between runs to the last code of the other sign, which stand in for a finished
    # conversion and are no event of one
    jumps = [(index * length - 5e-9, index * length + 15e-9) for index in range(1, len(runs))]
    kept = [point for point, value in enumerate(vectors["time"])
            if not any(begin <= value <= end for begin, end in jumps)]
    measured = {name: [values[point] for point in kept] for name, values in vectors.items()}
    stress = largest_stress(devices, measured, lambda net: net)
    excursion = top_excursion(measured, ["v(topp)", "v(topn)"], 0.0, vdd)

    # Settle: the time in each MSB test until the difference of the top plates stays within a quarter LSB
    time = vectors["time"]
    difference = [p - n for p, n in zip(vectors["v(topp)"], vectors["v(topn)"])]
    settle = max(settle_time(time, difference, begin, end - 1e-9, QUARTER_LSB) for begin, end in settle_window)
    # Report when each reference switch starts to conduct after each end of sampling: a pfet's gate 0.5 V below
    # VREF_TOP, an nfet's 0.5 V above VREF_BOT
    gates = sorted(name for name in vectors if name.startswith("v(xdut.") and name.count(".") == 1
                   and name[7:-1].endswith(("topb", "rt2b", "bot", "rb2")))
    for begin, end in settle_window:
        crossings = []
        for name in gates:
            values = vectors[name]
            for index in range(1, len(time)):
                onset = top - 0.5 if name.endswith(("topb)", "rt2b)")) else bottom + 0.5
                if begin <= time[index] <= end and (values[index - 1] - onset) * (values[index] - onset) < 0:
                    crossings.append((time[index], name))
                    break
        if crossings:
            first, last = min(crossings), max(crossings)
            print(f"reference switches start to conduct from {(first[0] - begin) * 1e9:.3f} ns ({first[1]}) to "
                  f"{(last[0] - begin) * 1e9:.3f} ns ({last[1]}) after sampling ends", flush=True)
    print(f"largest stress {stress.volts:.3f} V at {stress.where}, time {measured['time'][stress.index] * 1e9:.1f} ns",
          flush=True)
    print(f"top plates {excursion.volts * 1e3:.1f} mV past the rails at {excursion.where}, time "
          f"{measured['time'][excursion.index] * 1e9:.1f} ns", flush=True)
    return stress.volts, excursion.volts, settle


def main():
    parser = argparse.ArgumentParser(description="Switch bank study at schematic level: truth table, "
                                                 "on-resistances, stress and top plates at sampling entry.")
    parser.add_argument("--corner", default="tt", help="corner of the specification")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "switch_study")
    parser.add_argument("--parts", default="truth,resistance,entry", help="parts to run, comma separated")
    parser.add_argument("--reset-netlist", type=Path, help="netlist of top_reset to use, such as the extracted one")
    options = parser.parse_args()
    settings = corner(options.corner, options.temp)
    folder = options.folder / f"{options.corner}_{settings['temp']:g}C"
    print(f"switch study at {options.corner}, {settings['vdd']} V, {settings['temp']:g} C", flush=True)
    text, bank_devices, reset_devices = dut_netlist(options.reset_netlist)
    unit = unit_capacitance(settings)
    parts = options.parts.split(",")
    figures = {}
    if "truth" in parts:
        errors, checked = truth(folder, settings, text, unit)
        figures["truth_errors"], figures["truth_checked"] = errors, checked
    if "resistance" in parts:
        reference, inputs, reset = resistances(folder, settings, text, unit)
        figures["r_ref_kohm"], figures["r_in_kohm"], figures["r_reset_kohm"] = (
            reference / 1e3, inputs / 1e3, reset / 1e3)
    if "entry" in parts:
        stress, excursion, settle = entry(folder, settings, text, unit, bank_devices, reset_devices)
        figures["stress_V"], figures["top_excursion_mV"], figures["settle_ns"] = stress, excursion * 1e3, settle * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.9g}", flush=True)


if __name__ == "__main__":
    main()
