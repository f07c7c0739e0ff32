"""Reset switches' delay chain by transient."""

import os
import subprocess

import pytest

from chutile import netlist
from chutile.blocks.switch_bank import RESET_PORTS, Sizes, delay_inverter, top_reset
from chutile.circuit import Circuit
from chutile.model.noise import read_raw
from chutile.model.weights import kit_header

# RESET up and down with the settling bench's 0.1 ns edges, in s
RISE, FALL, EDGE, STOP = 2e-9, 32e-9, 1e-10, 60e-9

# Furthest that a net of the chain may pass a rail, in V. The plain chain passed them by 0.57 V at tt.
PAST_RAIL = 0.1

# Most that the chain's delay may differ from the plain chain's, as a share
DELAY_SHARE = 0.2

# Nets of the chain on both sides
CHAIN = [f"{side}td{stage}" for side in "pn" for stage in range(4)]


def plain_reset():
    """The reset switches with the plain delay inverter in every stage of the chain, as before the starved one."""
    circuit = top_reset()
    plain = delay_inverter(Sizes().delay_length)
    for instance in circuit.instances:
        if "TDELAY" in instance.name:
            instance.circuit = plain
    return circuit


def chain_run(circuit, folder):
    """Lowest and highest voltage of the chain's nets, and the delay from each edge of RESET to each side's last
    net crossing mid-supply, from a transient at tt with 2.7 pF on each top plate. Fails on a failed run or a
    missing vector or crossing."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* reset chain", kit_header("tt", "typ"), ".temp 27", netlist.write(circuit),
             "XRES TOPP TOPN VCM RESET VDD VSS top_reset", "CTOPP TOPP 0 2.7p", "CTOPN TOPN 0 2.7p",
             "VDD VDD 0 1.8", "VSS VSS 0 0", "VCM VCM 0 0.9",
             f"VRESET RESET 0 PWL(0 0 {RISE} 0 {RISE + EDGE} 1.8 {FALL} 1.8 {FALL + EDGE} 0)",
             ".options reltol=1e-5 vntol=1e-8", ".control", f"tran 10p {STOP} 0 10p", "set filetype=ascii",
             "write chain.raw " + " ".join(f"v(xres.{net})" for net in CHAIN), ".endc", ".end", ""]
    (folder / "chain.sp").write_text("\n".join(lines))

    # Hold ngspice to one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {circuit.name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    raw = folder / "chain.raw"
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed on the reset chain:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    vectors = read_raw(raw.read_text())
    missing = [net for net in CHAIN if f"v(xres.{net})" not in vectors]
    if missing:
        raise ValueError(f"the reset chain's run holds no vector of {', '.join(missing)}")

    # Find the extremes and the last nets' crossings
    time = vectors["time"]
    values = [value for net in CHAIN for value in vectors[f"v(xres.{net})"]]
    delays = {}
    for side in "pn":
        last = vectors[f"v(xres.{side}td3)"]
        for edge, start in (("rise", RISE + EDGE / 2), ("fall", FALL + EDGE / 2)):
            delays[f"{side}_{edge}"] = crossing(time, last, 0.9, start) - start
    return min(values), max(values), delays


def crossing(time, values, level, after):
    """First time after a moment at which values cross level, either way. Fails if they never do."""
    for index in range(1, len(time)):
        if time[index] > after and (values[index - 1] - level) * (values[index] - level) <= 0 \
                and values[index - 1] != values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ValueError(f"no crossing of {level} V after {after * 1e9:.1f} ns")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The starved chain and the plain chain, each run once."""
    folder = tmp_path_factory.mktemp("reset_chain")
    return {"starved": chain_run(top_reset(), folder / "starved"), "plain": chain_run(plain_reset(), folder / "plain")}


# Keep every net of the chain within PAST_RAIL of the rails as RESET switches in 0.1 ns
def test_chain_within_rails(runs):
    lowest, highest, _ = runs["starved"]
    print(f"starved chain from {lowest:+.3f} V to {highest:.3f} V")
    assert lowest > -PAST_RAIL and highest < 1.8 + PAST_RAIL


# Flag the plain chain, whose first net passes the rails
def test_plain_chain_flagged(runs):
    lowest, highest, _ = runs["plain"]
    print(f"plain chain from {lowest:+.3f} V to {highest:.3f} V")
    assert lowest < -PAST_RAIL and highest > 1.8 + PAST_RAIL


# Keep the chain's delay within DELAY_SHARE of the plain chain's on each edge
def test_chain_delay(runs):
    _, _, starved = runs["starved"]
    _, _, plain = runs["plain"]
    for key in starved:
        print(f"{key}: {starved[key] * 1e9:.3f} ns against {plain[key] * 1e9:.3f} ns in the plain chain")
    assert all(abs(starved[key] / plain[key] - 1) <= DELAY_SHARE for key in starved)


# Refuse a run that holds none of the chain's nets
def test_chain_run_refuses_empty_cell(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        chain_run(Circuit("top_reset", list(RESET_PORTS)), tmp_path)


# Refuse a waveform that never crosses
def test_crossing_refuses_flat_waveform():
    with pytest.raises(ValueError, match="no crossing"):
        crossing([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.9, 0.5)
