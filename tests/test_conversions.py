"""Back-to-back conversions bench tests."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from decks import FAILURE, printed, replace_line, run_decks

ROOT = Path(__file__).resolve().parents[1]

# The nominal point of the tt corner, which the rows' own sweep leaves out, with its bias current named since the
# rows set one at every point
NOMINAL = ["--corner", "tt", "--at", "temp=27", "--at", "vdd=1.8", "--at", "ibias_scale=1.0"]
RUN = "tt_ibias_scale_1.0_temp_27.0_vdd_1.8"

# Decisions of one conversion, and the half clock at 2.7 MHz that a decision without an edge reads
DECISIONS = 7
HALF_CLOCK_NS = 0.5e9 / 2.7e6

# Agreement with the decision bench, whose two 1 mV decisions follow full scale in the same network
DECISION_TOLERANCE = 0.1

# Shift of VCM in one copy, and how closely the inner inputs follow it
SHIFT_V = 0.05
LEVEL_TOLERANCE_V = 1e-3
INNER = [f"g{stage}{side}" for stage in (2, 3, 4) for side in "pn"]


def one_conversion(text):
    return "\n".join(replace_line(text.splitlines(), r"^\.param conversions = \d+$", ".param conversions = 1")) + "\n"


def edited(text, pattern, new):
    """A one-conversion copy of the run deck with one line rewritten."""
    return one_conversion("\n".join(replace_line(text.splitlines(), pattern, new)) + "\n")


def copies(text):
    """Deck copies by name, each with one thing changed."""
    return {
        # The first +1 mV input turned to -1 mV: one decision wrong, just past the row's limit of none
        "flipped": edited(text, r"^(Vinput0 dif in1 PULSE\(0) \{step\}", r"\1 {-step}"),
        # INP and INN swapped at the comparator: every decision wrong, and no edge to time
        "swapped": edited(text, r"^Xdut inp inn ", "Xdut inn inp "),
        # Each timed 1 mV input in turn made ten times smaller, so that its decision is the slowest
        "slow_first": edited(text, r"^(Vinput2 in2 in3 PULSE\(0) \{step\}", r"\1 {step/10}"),
        "slow_second": edited(text, r"^(Vinput4 in4 in5 PULSE\(0) \{-step\}", r"\1 {-step/10}"),
        # VCM raised for the comparator and the array's reset switches, while the bench's reference stays
        "shifted": edited(text, r"^Vvcm vcm 0 \{vcm\}$", f"Vvcm vcm 0 {{vcm + {SHIFT_V}}}"),
        # A transient that ends after the first of the three conversions
        "short": "\n".join(replace_line(text.splitlines(), r"^\.tran (\S+) .*$", r".tran \1 {tconv}")) + "\n",
    }


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench at tt's nominal point through signoff, the logs of its copies, and the decision bench's t_ns.

    Returned as (signoff's exit code, the run's log, {name: log}, decision t_ns).
    """
    out = tmp_path_factory.mktemp("conversions")
    print("running signoff sim conversions at tt, 1.8 V and 27 C on the extracted comparator", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/sar_frontend.toml", "conversions", *NOMINAL, "--out",
                          str(out / "signoff")], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, flush=True)
    folder = out / "signoff" / "spec" / "conversions" / RUN
    if not (folder / "run.log").exists():
        raise RuntimeError(f"signoff sim left no run log: {run.stderr}")
    text = (folder / "run.sp").read_text()
    logs = run_decks(copies(text), out / "plain", folder, out / "signoff" / "spice", failing=("short",))

    # Run the decision bench at the same point for its decision time
    print("running signoff sim decision at tt", flush=True)
    decision = subprocess.run(["signoff", "sim", "signoff/sar_frontend.toml", "decision", "--corner", "tt",
                               "--out", str(out / "decision")], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"decision tt: .*\bt_ns=([-+0-9.e]+)", decision.stdout)
    if not found:
        raise RuntimeError(f"signoff sim printed no decision time: {decision.stdout} {decision.stderr}")
    return run.returncode, (folder / "run.log").read_text(), logs, float(found[1])


# Judge both rows at the nominal point
def test_signoff_meets_both_rows(bench):
    code, log, _, _ = bench
    print(f"signoff sim exit code {code}, {printed(log, 'wrong'):g} wrong, t_ns {printed(log, 't_ns'):.4f}")
    assert code == 0
    assert printed(log, "wrong") == 0


# Read every inner input at VCM at the end of each RESET
def test_inner_inputs_restored(bench):
    _, log, _, _ = bench
    for conversion in (1, 2, 3):
        levels = {net: printed(log, f"{net}_V_reset{conversion}") for net in INNER}
        print(f"RESET {conversion}: " + ", ".join(f"{net} {value:.5f} V" for net, value in levels.items()))
        assert all(abs(value - 0.9) <= LEVEL_TOLERANCE_V for value in levels.values())
    assert printed(log, "reset_error_mV") <= LEVEL_TOLERANCE_V * 1000


# Hold the decision time against the decision bench's at the same point
def test_time_matches_decision_bench(bench):
    _, log, _, decision = bench
    measured = printed(log, "t_ns")
    print(f"conversions t_ns {measured:.4f} against the decision bench's {decision:.4f}")
    assert math.isclose(measured, decision, rel_tol=DECISION_TOLERANCE)


# Count one wrong decision, just past the limit
def test_counts_one_wrong_decision(bench):
    _, _, logs, _ = bench
    print(f"first input flipped: {printed(logs['flipped'], 'wrong'):g} wrong")
    assert printed(logs["flipped"], "wrong") == 1


# Count every decision of a comparator with swapped inputs, and time no edge as the whole half clock
def test_swapped_inputs_all_wrong(bench):
    _, _, logs, _ = bench
    wrong, time = printed(logs["swapped"], "wrong"), printed(logs["swapped"], "t_ns")
    print(f"inputs swapped: {wrong:g} wrong, t_ns {time:.3f}")
    assert wrong == DECISIONS
    assert math.isclose(time, HALF_CLOCK_NS, rel_tol=1e-6)


# Take the slower of the two timed decisions, whichever it is
@pytest.mark.parametrize("name", ["slow_first", "slow_second"])
def test_slowest_decision_taken(bench, name):
    _, log, logs, _ = bench
    slow, base = printed(logs[name], "t_ns"), printed(log, "t_ns")
    print(f"{name}: t_ns {slow:.4f} against {base:.4f} with both inputs at 1 mV")
    assert printed(logs[name], "wrong") == 0
    assert slow > base + 0.05


# Read the levels that the nodes hold, and their distance from the bench's VCM
def test_levels_follow_vcm(bench):
    _, _, logs, _ = bench
    levels = {net: printed(logs["shifted"], f"{net}_V_reset1") for net in INNER}
    error = printed(logs["shifted"], "reset_error_mV")
    print(f"VCM raised by {SHIFT_V * 1000:g} mV: levels from {min(levels.values()):.5f} to "
          f"{max(levels.values()):.5f} V, reset_error_mV {error:.3f}")
    assert all(abs(value - 0.9 - SHIFT_V) <= LEVEL_TOLERANCE_V for value in levels.values())
    assert abs(error - SHIFT_V * 1000) <= LEVEL_TOLERANCE_V * 1000


# Refuse a transient that stopped short
def test_short_transient_reported(bench):
    _, _, logs, _ = bench
    assert re.search(r"(?m)^Error: the transient stopped at", logs["short"])


# Refuse decks whose lines the copies can't find
@pytest.mark.parametrize("deck, message", [
    ("Xdut inp inn\n", "0 lines"),
    (".param conversions = 3\n.param conversions = 3\n", "2 lines"),
], ids=["no-count", "two-counts"])
def test_copies_refuse_bad_deck(deck, message):
    print(f"refusing a copy of a deck with {message}")
    with pytest.raises(ValueError, match=message):
        one_conversion(deck)


# Void a plain run on ngspice's error lines, not on a figure whose name holds the word
@pytest.mark.parametrize("line, fails", [
    ("reset_error_mv = 1.06e-01", False),
    ("Error: measure  heldp  find(AT) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 6.2963e-06", True),
    ("run simulation(s) aborted", True),
    ("doAnalyses: TRAN: found an error in the matrix", True),
    ("reset_error_mv = oops", True),
])
def test_failure_lines(line, fails):
    assert bool(FAILURE.search(line)) == fails
