"""Switch settling by hand."""

import math

import pytest

from chutile.model.weights import kit_header, read_mim_model

# The settling bench's figures from one run each of `make settling`: the 64-unit group's pfet reference switch in
# kohm, the last reference switch to start conducting after the run to +FS leaves sampling in ns, and that run's
# MSB test's settling in ns, the slower of the two runs' MSB tests at both corners
BENCH = {"tt": {"cap": "typ", "r_ref_kohm": 2.10, "onset_ns": 21.330, "settle_ns": 46.41},
         "ss_hot": {"cap": "high", "r_ref_kohm": 2.21, "onset_ns": 35.755, "settle_ns": 77.61}}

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


def hand_tail_ns(corner, factor=1.0):
    """Settling after the last onset by hand: the time for one pole of the 64-unit group's RC to fall from the
    step to a quarter LSB. Every group has the same RC, so the top plates follow one pole."""
    figures = BENCH[corner]
    unit = read_mim_model(kit_header("tt", figures["cap"])).capacitance(UNIT_SIDE, UNIT_SIDE)
    tau = factor * figures["r_ref_kohm"] * 1e3 * 64 * unit
    step = 2 * SPAN * LATE_UNITS / UNITS
    return tau * math.log(step / QUARTER_LSB) * 1e9


def agrees(corner, factor=1.0):
    """Whether the bench's settling after the last onset lies within RATIO of the hand figure."""
    bench = BENCH[corner]["settle_ns"] - BENCH[corner]["onset_ns"]
    found = hand_tail_ns(corner, factor)
    print(f"{corner}, time constant times {factor}: {found:.1f} ns by hand, {bench:.1f} ns in the bench")
    return 1 / RATIO <= bench / found <= RATIO


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_settle_by_rc(corner):
    assert agrees(corner)


# Flag a time constant off by a factor of 2 either way
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_settle_check_flags_factor_two(factor):
    assert not agrees("tt", factor)
