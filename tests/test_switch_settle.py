"""Switch settling by hand."""

import math

import pytest

from chutile.model.weights import kit_header, read_mim_model

# The settling bench's figures on the switch bank's schematic (--schematic-bank), one run at each corner: the
# 64-unit group's pfet reference switch in kohm, the last reference switch to start conducting after the run to +FS
# leaves sampling in ns, and that run's MSB test's settling in ns, the slower of the two runs' MSB tests
BENCH = {"tt": {"cap": "typ", "r_ref_kohm": 2.10, "onset_ns": 21.520, "settle_ns": 46.68},
         "ss_hot": {"cap": "high", "r_ref_kohm": 2.21, "onset_ns": 36.214, "settle_ns": 78.04}}

# The same figures on the extracted bank, from one run of `make settling`. Its small groups' plates carry their
# lines' wiring, so the one-pole hand figure of the 64-unit group no longer holds: a listed miss
EXTRACTED = {"tt": {"cap": "typ", "r_ref_kohm": 2.13, "onset_ns": 31.251, "settle_ns": 94.57},
             "ss_hot": {"cap": "high", "r_ref_kohm": 2.22, "onset_ns": 52.520, "settle_ns": 125.04}}

# Unit of the array, a 3 um square MIM, and the groups that start last: all but the 64-unit one
UNIT_SIDE = 3.0
LATE_UNITS = 63
UNITS = 128

# Step of the top plates' difference as the late groups move from the input at full scale to the other reference,
# and the band of a quarter of a 14-bit LSB
SPAN = 1.4
QUARTER_LSB = 2 * SPAN / 2 ** 14 / 4

# Agreement wanted: within this ratio either way, which a factor of 2 in the time constant breaks
RATIO = 1.45


def hand_tail_ns(corner, factor=1.0, bench=BENCH):
    """Settling after the last onset by hand: the time for one pole of the 64-unit group's RC to fall from the
    step to a quarter LSB. Every group has the same RC, so the top plates follow one pole."""
    figures = bench[corner]
    unit = read_mim_model(kit_header("tt", figures["cap"])).capacitance(UNIT_SIDE, UNIT_SIDE)
    tau = factor * figures["r_ref_kohm"] * 1e3 * 64 * unit
    step = 2 * SPAN * LATE_UNITS / UNITS
    return tau * math.log(step / QUARTER_LSB) * 1e9


def agrees(corner, factor=1.0, figures=BENCH):
    """Whether the bench's settling after the last onset lies within RATIO of the hand figure."""
    bench = figures[corner]["settle_ns"] - figures[corner]["onset_ns"]
    found = hand_tail_ns(corner, factor, figures)
    print(f"{corner}, time constant times {factor}: {found:.1f} ns by hand, {bench:.1f} ns in the bench")
    return 1 / RATIO <= bench / found <= RATIO


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_settle_by_rc(corner):
    assert agrees(corner)


# Flag a time constant off by a factor of 2 either way
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_settle_check_flags_factor_two(factor):
    assert not agrees("tt", factor)


# Hold the extracted bank to the same hand figure, a listed miss until the hand figure takes in the plates' wiring
@pytest.mark.xfail(strict=True, reason="on the extracted bank the tail after the last onset is 2.3 and 2.1 times the "
                                       "64-unit group's one-pole figure, set by the small groups' plates and their "
                                       "lines' wiring (switch bank design note, Results)")
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_settle_by_rc_extracted(corner):
    assert agrees(corner, figures=EXTRACTED)
