"""Comparator noise bench."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

# Import the library of this tree, whatever else is installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chutile.model.noise import (STAGES, contributions, device_groups, flicker, magnitude,  # noqa: E402
                                 noise_bandwidth, read_raw, sampled_array_noise, trnoise_amplitude)
from chutile.model.scurve import Tally, count_ones, fit  # noqa: E402

# Top-plate load of the decision bench
LOAD = "2.7p"
SWITCH = "4.4k"

# Decisions of a conversion after one reset. Offset storage removes noise below 1 / (2 pi T), with T the time
# from the end of RESET to the last decision, so the budget starts there.
DECISIONS_AFTER_RESET = 14

# Input levels in units of the sigma that .noise predicts
LEVELS = (-1.8, -1.2, -0.6, 0.0, 0.6, 1.2, 1.8)

# Noise sample time. Every clock edge sits half a sample between the noise samples: an edge that meets a
# noise breakpoint stops ngspice with a time step too small.
SAMPLE_TIME = 5e-9
EDGE_TIME = 0.1e-9

# Phases of one cycle in noise samples: RESET, a gap, the half clock of amplification, STROBE high
RESET_SAMPLES = 20
GAP_SAMPLES = 1
STROBE_SAMPLES = 4

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error|fatal|aborted|timestep too small|singular matrix", re.IGNORECASE)

# Lines that ngspice needs for the kit, one thread a run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"

# Nets whose far plates float in the amplify phase, held at VCM through 1 Gohm for the operating point
FLOATING = [f"g{index}{side}" for index in range(2, STAGES + 2) for side in "pn"]


def circuit(reset_high):
    """Sources, load and comparator of both .noise decks, with the input as source Vd."""
    top = "100" if reset_high else "1e9"
    lines = [
        "* Supplies, common mode, bias and clocks",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vvcm vcm 0 {vcm}",
        "Ibias vdd ibias {5u*ibias_scale}",
        "Vstrobe strobe 0 0",
        f"Vreset reset 0 {'{vdd}' if reset_high else '0'}",
        "",
        "* Differential input on the bottom plates, the load's resistors without noise",
        "Vd d 0 dc 0 ac 1",
        "Bbottomp bottomp 0 V = {vcm} + v(d)/2",
        "Bbottomn bottomn 0 V = {vcm} - v(d)/2",
        f"Rswitchp bottomp platep {SWITCH} noisy=0",
        f"Rswitchn bottomn platen {SWITCH} noisy=0",
        f"Cloadp platep inp {LOAD}",
        f"Cloadn platen inn {LOAD}",
        "",
        "* Top plates at VCM, noiseless: the array's own kT/C is a separate term",
        f"Rtopp inp vcm {top} noisy=0",
        f"Rtopn inn vcm {top} noisy=0",
        "",
        "* Floating inputs of the later stages held for the operating point",
    ]
    lines += [f"Rhold{net} xdut.{net} vcm 1e9 noisy=0" for net in FLOATING]
    lines += ["", "* Voltage across each pair of coupling capacitors"]
    for index in range(1, STAGES + 1):
        lines.append(f"Ecoupling{index} coupling{index} 0 vol='v(xdut.o{index}p) - v(xdut.g{index + 1}p) - "
                     f"v(xdut.o{index}n) + v(xdut.g{index + 1}n)'")
    lines += ["", "* Comparator with a gate load on each output",
              "Xdut inp inn vcm ibias reset strobe outp outn vdd vss comparator",
              "Coutp outp 0 10f", "Coutn outn 0 10f", ""]
    return lines


def noise_decks(low):
    """The amplify deck and the storage deck, each writing its raw files."""
    high = 1e11
    amplify = ["* Comparator noise, amplify phase"] + circuit(False) + [
        ".control",
        "set filetype=ascii",
        "op",
        f"ac dec 40 {low / 100:.6g} {high:.6g}",
        "write amplify_ac.raw " + " ".join(f"v(xdut.o{index}p,xdut.o{index}n)" for index in range(1, STAGES + 1))
        + f" v(xdut.g{STAGES + 1}p,xdut.g{STAGES + 1}n)",
        f"noise v(xdut.g{STAGES + 1}p,xdut.g{STAGES + 1}n) vd dec 40 {low:.6g} {high:.6g} 1",
        "write amplify_noise.raw noise2.all",
        ".endc", ".end"]
    storage = ["* Comparator noise, storage phase"] + circuit(True) + [".control", "set filetype=ascii", "op"]
    for index in range(1, STAGES + 1):
        storage += [f"noise v(coupling{index}) vd dec 40 {low:.6g} {high:.6g} 1",
                    f"write storage{index}_noise.raw noise{2 * index}.all"]
    storage += [".endc", ".end"]
    return "\n".join(amplify) + "\n", "\n".join(storage) + "\n"


def transient_deck(levels, samples, generator, amplitude, half_clock):
    """Repeated reset and decision cycles, the levels in turn, with white noise and a stored sample each cycle."""
    cycles = len(samples)

    # Count the phases in samples, every edge half a sample off the grid
    amplify = round(half_clock / SAMPLE_TIME)
    period = (RESET_SAMPLES + GAP_SAMPLES + amplify + STROBE_SAMPLES + 2) * SAMPLE_TIME
    reset_fall = (RESET_SAMPLES + 0.5) * SAMPLE_TIME
    window_rise = reset_fall + GAP_SAMPLES * SAMPLE_TIME
    strobe_rise = window_rise + amplify * SAMPLE_TIME
    strobe_fall = strobe_rise + STROBE_SAMPLES * SAMPLE_TIME
    reset_rise = strobe_fall + SAMPLE_TIME
    lines = [
        "* Tighter than the default: at 1e-3 the solver's own error moves a threshold by tens of microvolts",
        ".options reltol=1e-4",
        "",
        "* Supplies, common mode, bias",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vvcm vcm 0 {vcm}",
        "Ibias vdd ibias {5u*ibias_scale}",
        "",
        "* RESET high for the first part of each cycle, then the input, then STROBE",
        f"Vreset reset 0 PULSE({{vdd}} 0 {reset_fall:.9g} {EDGE_TIME:.6g} {EDGE_TIME:.6g} "
        f"{reset_rise - reset_fall - EDGE_TIME:.9g} {period:.9g})",
        f"Vwindow window 0 PULSE(0 1 {window_rise:.9g} {EDGE_TIME:.6g} {EDGE_TIME:.6g} "
        f"{strobe_fall - window_rise - EDGE_TIME:.9g} {period:.9g})",
        f"Vstrobe strobe 0 PULSE(0 {{vdd}} {strobe_rise:.9g} {EDGE_TIME:.6g} {EDGE_TIME:.6g} "
        f"{strobe_fall - strobe_rise - EDGE_TIME:.9g} {period:.9g})",
        "",
        "* Level and stored sample of each cycle, changed while RESET is high",
    ]
    points = []
    previous = 0.0
    for cycle, sample in enumerate(samples):
        level = levels[cycle % len(levels)] + sample
        start = cycle * period + SAMPLE_TIME / 2
        points.append(f"{start:.9g} {previous:.6g} {start + EDGE_TIME:.9g} {level:.6g}")
        previous = level
    lines.append("Vlevel level 0 PWL(0 0 " + "\n+ ".join(points) + ")")
    lines += [
        "",
        "* Amplify-phase noise: white samples, linearly interpolated as trnoise makes them, but drawn here. ngspice's",
        "* trnoise draws anew in every run, whatever seed the deck sets.",
    ]
    noise = generator.normal(0.0, amplitude, round(cycles * period / SAMPLE_TIME) + 1)
    points = [f"{index * SAMPLE_TIME:.9g} {value:.6g}" for index, value in enumerate(noise)]
    lines.append("Vnoise noise 0 PWL(" + "\n+ ".join(" ".join(points[start:start + 8])
                                               for start in range(0, len(points), 8)) + ")")
    lines += [
        "Bdifference difference 0 V = v(window) * (v(level) + v(noise))",
        "",
        "* Top-plate load of the decision bench, reset to VCM while RESET is high",
        f"Rswitchp vcm platep {SWITCH}",
        f"Rswitchn vcm platen {SWITCH}",
        f"Cloadp platep topp {LOAD}",
        f"Cloadn platen topn {LOAD}",
        "Sresetp topp vcm reset 0 switch",
        "Sresetn topn vcm reset 0 switch",
        ".model switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e15",
        "",
        "* Input and noise in series with the comparator's inputs, zero while RESET is high",
        "Einputp inp topp difference 0 0.5",
        "Einputn inn topn difference 0 -0.5",
        "",
        "* Comparator with a gate load on each output",
        "Xdut inp inn vcm ibias reset strobe outp outn vdd vss comparator",
        "Coutp outp 0 10f",
        "Coutn outn 0 10f",
        "Edecision decision 0 outp outn 1",
        "",
        "* Start the RS latch in one state",
        ".ic v(outp)=0 v(outn)={vdd}",
        f".tran {SAMPLE_TIME:.6g} {cycles * period:.9g}",
        "",
        "* Decision of each cycle just before STROBE falls, OUTP minus OUTN",
    ]
    for cycle in range(cycles):
        lines.append(f".meas tran decision_{cycle} FIND v(decision) AT={cycle * period + strobe_fall - 1e-9:.9g}")
    lines.append(".end")
    return lines


def run_ngspice(folder, name, text):
    """Run one deck in its own folder with one thread, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {done.returncode}"
        raise RuntimeError(f"ngspice failed on {folder / name}: {reason}")
    return log


def settings(environment):
    """Corner values from the variables that signoff sets."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_FCLK")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"run under signoff; {', '.join(missing)} is not set")
    return (Path(environment["SIGNOFF_HEADER"]).read_text(), Path(environment["SIGNOFF_NETLIST"]),
            Path(environment["SIGNOFF_DIR"]), float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_FCLK"]))


def budget(folder, header, netlist, low):
    """Run both .noise decks and return the input-referred terms in V rms, the gains and the bandwidth."""
    groups = device_groups(netlist.read_text())
    include = f"{header}\n.include {netlist}\n"
    amplify, storage = noise_decks(low)
    print(f"running .noise in the amplify and storage phases from {low / 1e3:.1f} kHz", flush=True)
    run_ngspice(folder / "amplify", "amplify.sp", include + amplify)
    run_ngspice(folder / "storage", "storage.sp", include + storage)

    # Refer to the input by the gain from the input to each stage's output, flat at ten times the low edge
    reference = 10 * low
    ac = read_raw((folder / "amplify" / "amplify_ac.raw").read_text())
    gains = [magnitude(ac, f"v(xdut.o{index}p,xdut.o{index}n)", reference) for index in range(1, STAGES + 1)]
    latch_input = f"v(xdut.g{STAGES + 1}p,xdut.g{STAGES + 1}n)"
    gains.append(magnitude(ac, latch_input, reference))

    # Amplify phase at the latch's input, stored samples across each coupling capacitor
    terms = {}
    amplify = read_raw((folder / "amplify" / "amplify_noise.raw").read_text())
    total, shares = contributions(amplify, groups)
    shares["flicker"] = flicker(amplify)
    terms["amplify"] = (total / gains[-1], {name: value / gains[-1] for name, value in shares.items()})
    for index in range(1, STAGES + 1):
        raw = read_raw((folder / "storage" / f"storage{index}_noise.raw").read_text())
        total, shares = contributions(raw, groups)
        gain = gains[index - 1]
        terms[f"stored{index}"] = (total / gain, {name: value / gain for name, value in shares.items()})
    bandwidth = noise_bandwidth(ac, latch_input, reference, low, SAMPLE_TIME)
    return terms, gains, bandwidth


def scurve(folder, header, netlist, levels, decisions, jobs, amplitude, stored, half_clock, seed):
    """Run the transient in chunks, each its own folder and seed, and tally the ones of each level."""
    cycles = decisions * len(levels)
    sizes = [cycles // jobs + (1 if index < cycles % jobs else 0) for index in range(jobs)]
    sizes = [size - size % len(levels) for size in sizes]
    if min(sizes) < len(levels):
        raise ValueError(f"{decisions} decisions a level in {jobs} chunks leave a chunk without every level")

    # Draw each chunk's stored samples and noise from its own seed, then run the chunks
    def chunk(index):
        generator = numpy.random.default_rng(seed + index)
        samples = generator.normal(0.0, stored, sizes[index])
        deck = transient_deck(levels, samples, generator, amplitude, half_clock)
        text = "\n".join([f"* Comparator noise, S-curve chunk {index}", header, f".include {netlist}"] + deck)
        print(f"running chunk {index}: {sizes[index]} decisions, seed {seed + index}", flush=True)
        return count_ones(run_ngspice(folder / f"chunk{index}", "scurve.sp", text + "\n"), levels)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tallies = list(pool.map(chunk, range(jobs)))

    # Add the chunks level by level
    return [Tally(level, sum(chunk[index].ones for chunk in tallies), sum(chunk[index].count for chunk in tallies))
            for index, level in enumerate(levels)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Comparator noise: .noise budget and S-curve, on signoff's netlist.")
    parser.add_argument("--decisions", type=int, default=int(os.environ.get("NOISE_DECISIONS", 100)),
                        help="decisions at each of the seven levels; default $NOISE_DECISIONS or 100")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NOISE_JOBS", 1)),
                        help="ngspice runs at once, each a chunk of the decisions; default $NOISE_JOBS or 1")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first chunk")
    options = parser.parse_args(arguments)
    if options.decisions < 1 or options.jobs < 1:
        parser.error("--decisions and --jobs must be at least 1")
    header, netlist, folder, temp, fclk = settings(os.environ)

    # Budget from .noise
    low = fclk / (2 * math.pi * DECISIONS_AFTER_RESET)
    terms, gains, bandwidth = budget(folder, header, netlist, low)
    amplify = terms["amplify"][0]
    stored = math.sqrt(sum(terms[f"stored{index}"][0] ** 2 for index in range(1, STAGES + 1)))
    predicted = math.hypot(amplify, stored)

    # S-curve about zero, levels scaled by the predicted sigma
    amplitude = trnoise_amplitude(amplify, bandwidth, SAMPLE_TIME)
    levels = [factor * predicted for factor in LEVELS]
    print(f"predicted sigma {predicted * 1e6:.1f} uV; noise samples of {amplitude * 1e6:.1f} uV every "
          f"{SAMPLE_TIME * 1e9:g} ns over {bandwidth / 1e6:.1f} MHz; stored {stored * 1e6:.1f} uV", flush=True)
    tallies = scurve(folder, header, netlist, levels, options.decisions, options.jobs, amplitude, stored,
                     1 / (2 * fclk), options.seed)
    result = fit(tallies)
    array = sampled_array_noise(temp)

    # Figures
    figures = {"vn_uV": result.sigma * 1e6, "vn_error_uV": result.sigma_error * 1e6, "vn_mu_uV": result.mu * 1e6,
               "decisions": sum(tally.count for tally in tallies), "predicted_uV": predicted * 1e6,
               "amplify_uV": amplify * 1e6, "stored_uV": stored * 1e6}
    for phase, (total, shares) in terms.items():
        figures[f"{phase}_total_uV"] = total * 1e6
        for name in shares:
            figures[f"{phase}_{name}_uV"] = shares[name] * 1e6
    for index, gain in enumerate(gains[:-1], start=1):
        figures[f"gain{index}"] = gain
    figures["gain"] = gains[-1]
    figures["bandwidth_MHz"] = bandwidth / 1e6
    figures["low_kHz"] = low / 1e3
    figures["array_uV"] = array * 1e6
    figures["total_uV"] = math.hypot(result.sigma, array) * 1e6
    for tally in tallies:
        print(f"level {tally.level * 1e6:+8.1f} uV: {tally.ones} ones of {tally.count}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
