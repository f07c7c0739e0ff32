"""Comparator offset bench tests."""

import math
import subprocess
from pathlib import Path

import pytest

from decks import printed, replace_line, run_decks

ROOT = Path(__file__).resolve().parents[1]

# Search range and final step of benches/offset.sp, 16 mV over 12 decisions
RANGE_MV = 8.0
STEP_MV = 2 * RANGE_MV / 2 ** 12

# Sweep levels about the searched offset, half a sweep step off it on either side
SWEEP_STEP_MV = 0.05
SWEEP_LEVELS = 10

# Known series offsets, and the distance of the cases beside the range's edge
SHIFT_MV = 3.0
BEYOND_MV = 12.0
EDGE_MV = 0.02

# Line of the run deck after which the bench's own lines begin
CELLS_LINE = ".include cells.spice"


def insert_before(lines, line, new_lines):
    """The lines with new_lines put before the one line equal to line."""
    if lines.count(line) != 1:
        raise ValueError(f"{lines.count(line)} lines of the deck are '{line}'; expected one")
    index = lines.index(line)
    return lines[:index] + new_lines + lines[index:]


def without_control(text):
    """The deck's lines with its control block cut out, and the index where it stood."""
    lines = text.splitlines()
    if lines.count(CELLS_LINE) != 1 or lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise ValueError(f"the run deck needs one '{CELLS_LINE}', one .control and one .endc")
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[:start] + lines[end + 1:], start


# Agreement of the stored output between copies, which .meas prints to 7 digits
STORED_TOLERANCE = 1e-6

# Measure the first stage's stored output during reset, which depends on the mismatch draw alone
STORED_LINE = ".meas tran stored FIND par('v(xdut.o1p) - v(xdut.o1n)') AT={t0 - tper/2}"
STORED_CONTROL = ["let stored_at = t0 - tper/2", "let first = v(xdut.o1p) - v(xdut.o1n)",
                  "meas tran stored find first at=$&stored_at"]


def sweep_deck(text, level_mV):
    """A copy of the run deck with one reset and one decision of a fixed input, printing 'decided'."""
    lines, index = without_control(text)
    level = f"Vdiff dif 0 PWL(0 0 {{t0}} 0 {{t0 + tedge}} {level_mV * 1e-3:.9g})"
    lines = replace_line(lines, r"^Vdiff dif 0 0$", level)
    lines = replace_line(lines, r"^\.tran (\S+) .*$", r".tran \1 {t0 + 1.05*tper}")
    decided = ".meas tran decided FIND par('v(outp) - v(outn)') AT={t0 + tper}"
    return "\n".join(lines[:index] + [decided, STORED_LINE] + lines[index:]) + "\n"


def shifted_deck(text, shift_mV):
    """A copy of the run deck whose comparator sees INP less shift_mV from the first input on.

    The shift is a series source between the top plate and the comparator's INP. It steps in with the first input,
    since a constant one would be stored and cancelled with the comparator's own offset.
    """
    source = f"Vshift inp shifted PWL(0 0 {{t0}} 0 {{t0 + tedge}} {shift_mV * 1e-3:.9g})"
    lines = replace_line(text.splitlines(), r"^Xdut inp (.*)$", source + r"\nXdut shifted \1")

    # Measure in the control block, since a .meas line makes batch ngspice run the transient again after it
    lines = insert_before("\n".join(lines).splitlines(), "print vos_mV", STORED_CONTROL)
    return "\n".join(lines) + "\n"


def stuck_deck(text):
    """A copy of the run deck whose STROBE stays low, so that the comparator never decides."""
    return "\n".join(replace_line(text.splitlines(), r"^Vstrobe strobe 0 .*$", "Vstrobe strobe 0 0")) + "\n"


def sweep_levels(vos_mV):
    """Fixed input levels about the searched offset, none on it."""
    return [vos_mV + (index - (SWEEP_LEVELS - 1) / 2) * SWEEP_STEP_MV for index in range(SWEEP_LEVELS)]


# Run the bench once at tt, then the deck copies of its first sample in plain ngspice
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The searched offset of sample 1 at tt, the logs of the deck copies and signoff's exit code.

    Returned as (vos_mV, {name: log}, exit code).
    """
    out = tmp_path_factory.mktemp("offset")
    print("running signoff sim offset at tt for 2 samples on the extracted comparator", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/sar_frontend.toml", "offset", "--corner", "tt", "--samples",
                          "2", "-j", "2", "--out", str(out / "signoff")], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, flush=True)
    if "offset tt mismatch: vos_mv=" not in run.stdout:
        raise RuntimeError(f"signoff sim printed no offsets: {run.stderr}")
    sample = out / "signoff" / "spec" / "offset" / "tt_sample_1"
    vos = printed((sample / "run.log").read_text(), "vos_mV")
    print(f"searched offset of sample 1: {vos:.4f} mV", flush=True)

    # Copy the deck with the sample's header, which carries its seed and the mismatch switch. The same header draws
    # the same mismatch: the unmodified deck run again prints the same offset, and every copy stores the same
    # first-stage output during reset (test_same_header_gives_same_draw).
    text = (sample / "run.sp").read_text()
    decks = {"replay": text, "stuck": stuck_deck(text)}
    decks.update({f"level_{index}": sweep_deck(text, level) for index, level in enumerate(sweep_levels(vos))})
    shifts = {"shift_plus": SHIFT_MV, "beyond_plus": BEYOND_MV, "beyond_minus": -BEYOND_MV,
              "edge_inside": RANGE_MV - vos - EDGE_MV, "edge_past": RANGE_MV - vos + EDGE_MV}
    decks.update({name: shifted_deck(text, shift) for name, shift in shifts.items()})
    return vos, run_decks(decks, out / "plain", sample, out / "signoff" / "spice"), run.returncode


# Judge both rows on two samples
def test_signoff_measures_both_rows(bench):
    _, _, code = bench
    print(f"signoff sim exit code {code}")
    assert code == 0


# Reproduce the mismatch draw from the header
def test_same_header_gives_same_draw(bench):
    """The unmodified run deck in plain ngspice prints the same offset, and every copy stores the same offset.

    The header sets the seed and the mismatch switch, so the same header draws the same mismatch in a copy whose
    stimulus differs. The first stage's stored output during reset depends on the draw alone.
    """
    vos, logs, _ = bench
    print(f"replay {printed(logs['replay'], 'vos_mV'):.4f} mV against {vos:.4f} mV from signoff sim")
    assert printed(logs["replay"], "vos_mV") == vos
    stored = {name: printed(log, "stored") for name, log in logs.items() if name not in ("replay", "stuck")}
    print(f"stored first-stage output from {min(stored.values()):.6g} to {max(stored.values()):.6g} V "
          f"in {len(stored)} copies")
    first = next(iter(stored.values()))
    assert all(math.isclose(value, first, rel_tol=STORED_TOLERANCE) for value in stored.values())


# Compare the search with a sweep of single decisions after a reset
def test_search_matches_sweep(bench):
    """The decision turns once over the sweep, between the two levels either side of the searched offset.

    Each level is one transient with its own reset, so the latch starts from the held state of the .ic. The search
    decides after other decisions and no reset. On sample 1 it reads 60.5 uV, while single decisions turn near
    71 uV, well within the sweep's step of 50 uV.
    """
    vos, logs, _ = bench
    levels = sweep_levels(vos)
    decisions = [printed(logs[f"level_{index}"], "decided") > 0 for index in range(SWEEP_LEVELS)]
    for level, decision in zip(levels, decisions):
        print(f"{level:+.4f} mV: OUTP {'high' if decision else 'low'}")
    turns = [index for index in range(1, SWEEP_LEVELS) if decisions[index] != decisions[index - 1]]
    assert turns == [SWEEP_LEVELS // 2]
    assert not decisions[0] and decisions[-1]


# Move the result by a known series offset
def test_series_offset_moves_result(bench):
    vos, logs, _ = bench
    shifted = printed(logs["shift_plus"], "vos_mV")
    print(f"+{SHIFT_MV} mV in series with INP reads {shifted:.4f} mV against {vos:.4f} mV without")
    assert abs(shifted - vos - SHIFT_MV) <= 2 * STEP_MV


@pytest.mark.parametrize("name, sign", [("beyond_plus", 1), ("beyond_minus", -1)])
def test_offset_beyond_range_reads_range(bench, name, sign):
    """An offset of 12 mV either way reads at least the 8 mV range with its sign, which fails both rows."""
    _, logs, _ = bench
    vos, absolute = printed(logs[name], "vos_mV"), printed(logs[name], "vos_abs_mV")
    print(f"{name}: {vos:.4f} mV, absolute {absolute:.4f} mV")
    assert sign * vos >= RANGE_MV
    assert absolute >= RANGE_MV


def test_offset_at_range_edge(bench):
    """An offset just inside the range reads as it is, one just past it reads the range."""
    _, logs, _ = bench
    inside, past = printed(logs["edge_inside"], "vos_mV"), printed(logs["edge_past"], "vos_mV")
    print(f"{RANGE_MV - EDGE_MV} mV reads {inside:.4f} mV, {RANGE_MV + EDGE_MV} mV reads {past:.4f} mV")
    assert abs(inside - (RANGE_MV - EDGE_MV)) <= 2 * STEP_MV
    assert past >= RANGE_MV


def test_dead_comparator_reads_range(bench):
    """A comparator that never decides reads the whole range, never a small offset."""
    _, logs, _ = bench
    absolute = printed(logs["stuck"], "vos_abs_mV")
    print(f"STROBE held low reads {absolute:.4f} mV")
    assert absolute >= RANGE_MV


# Refuse logs and decks that the copies can't use
@pytest.mark.parametrize("log, message", [
    ("", "0 times"),
    ("vos_mv = 1\nvos_mv = 2\n", "2 times"),
    ("vos_mv = none\n", "not a number"),
], ids=["missing", "twice", "garbled"])
def test_printed_refuses_bad_log(log, message):
    print(f"refusing a log with vos_mV {message}")
    with pytest.raises(ValueError, match=message):
        printed(log, "vos_mV")


@pytest.mark.parametrize("deck, message", [
    ("Xdut inp inn\n.control\n.endc\n", "'.include cells.spice'"),
    (".include cells.spice\nVdiff dif 0 1\n.tran 1n 1u\n.control\n.endc\n", "0 lines"),
    (".include cells.spice\nVdiff dif 0 0\nVdiff dif 0 0\n.tran 1n 1u\n.control\n.endc\n", "2 lines"),
], ids=["no-header", "no-input", "two-inputs"])
def test_sweep_deck_refuses_bad_deck(deck, message):
    print(f"refusing a sweep of a deck with {message}")
    with pytest.raises(ValueError, match=message):
        sweep_deck(deck, 0.1)


@pytest.mark.parametrize("deck, message", [
    ("Xdut inn inp\n.control\nprint vos_mV\n.endc\n", "0 lines"),
    ("Xdut inp inn\n.control\nprint vos_abs_mV\n.endc\n", "0 lines"),
], ids=["no-inp", "no-print"])
def test_shifted_deck_refuses_bad_deck(deck, message):
    print(f"refusing a shift of a deck with {message}")
    with pytest.raises(ValueError, match=message):
        shifted_deck(deck, 3.0)
