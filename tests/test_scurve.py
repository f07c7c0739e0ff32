"""S-curve reader and probit fit tests."""

import math

import numpy as np
import pytest
from scipy.stats import norm

from chutile.model import scurve
from chutile.model.scurve import Tally, count_ones, fit

# Seven input levels about zero in V
LEVELS = [level * 1e-6 for level in (-300, -200, -100, 0, 100, 200, 300)]

# Offset and noise of the synthetic S-curves in V, and the binding noise limit
MU = 37e-6
SIGMA = 150e-6
LIMIT = 150e-6

# Seed of the drawn S-curve
SEED = 1

# ngspice output of 14 cycles at the seven levels, in the form that ngspice-45 prints: two decisions a level, ones
# at the upper levels, another measure with trig and targ, and a measure that failed
NGSPICE_OUTPUT = """
Note: No compatibility mode selected!


Circuit: * comparator noise

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
outp                                       1.8
outn                                       1.8
vdd#branch                        -4.31256e-05


No. of Data Rows : 48213
decision_0          =  -1.791204e+00
decision_1          =  -1.790877e+00
decision_2          =  1.788413e+00
decision_3          =  -1.791002e+00
decision_4          =  1.789950e+00
decision_5          =  1.790311e+00
decision_6          =  1.791187e+00
decision_7          =  -1.791210e+00
decision_8          =  -1.790653e+00
decision_9          =  -1.789774e+00
decision_10         =  1.790026e+00
decision_11         =  -1.788120e+00
decision_12         =  1.790495e+00
decision_13         =  1.791073e+00
strobe_delay        =  1.127383e-09 targ=  1.928259e-09 trig=  8.008763e-10
supply_current      =  -8.214563e-05

Error: measure  overshoot  find(AT) : out of interval
 meas tran overshoot find v(outp) at=1 failed!

Note: Simulation executed from .control section
"""

# Ones of each level in the output above
NGSPICE_ONES = [0, 0, 1, 1, 1, 2, 2]


def expected(sigma=SIGMA, mu=MU, count=10 ** 6, levels=LEVELS):
    """Tallies whose ones are the expected fraction of count, rounded."""
    return [Tally(level, int(round(count * norm.cdf((level - mu) / sigma))), count) for level in levels]


def decisions(values):
    """ngspice meas lines of decisions 0 onwards."""
    return "".join(f"{'decision_' + str(index):<20}=  {value:e}\n" for index, value in enumerate(values))


def tallies(ones, count=10, levels=(-1e-3, 0.0, 1e-3)):
    """Tallies of count decisions with ones at each level."""
    return [Tally(level, one, count) for level, one in zip(levels, ones)]


def log_likelihood(mu, sigma, found):
    """Probit log-likelihood of tallies found at mu and sigma."""
    return sum(tally.ones * norm.logcdf((tally.level - mu) / sigma)
               + (tally.count - tally.ones) * norm.logcdf(-(tally.level - mu) / sigma) for tally in found)


# Recover known S-curves
def test_expected_curve():
    found = fit(expected())
    print(f"expected counts: mu {found.mu * 1e6:.3f} uV, sigma {found.sigma * 1e6:.3f} "
          f"+- {found.sigma_error * 1e6:.3f} uV against {MU * 1e6:g} and {SIGMA * 1e6:g} uV")
    assert found.sigma == pytest.approx(SIGMA, rel=0.01)
    assert found.mu == pytest.approx(MU, abs=0.01 * SIGMA)


def test_drawn_curve():
    count = 2000
    generator = np.random.default_rng(SEED)
    ones = generator.binomial(count, norm.cdf((np.array(LEVELS) - MU) / SIGMA))
    found = fit([Tally(level, int(one), count) for level, one in zip(LEVELS, ones)])
    print(f"drawn counts {ones.tolist()} of {count}: mu {found.mu * 1e6:.2f} uV, sigma {found.sigma * 1e6:.2f} "
          f"+- {found.sigma_error * 1e6:.2f} uV")
    assert abs(found.sigma - SIGMA) < 3 * found.sigma_error

    # Bound mu by five times sigma over the root of all decisions, about three of its standard errors here
    assert abs(found.mu - MU) < 5 * SIGMA / math.sqrt(count * len(LEVELS))


@pytest.mark.parametrize("sigma, above", [(151e-6, True), (149e-6, False)], ids=["151uV", "149uV"])
def test_sigma_against_limit(sigma, above):
    found = fit(expected(sigma=sigma, count=10 ** 5))
    print(f"sigma {sigma * 1e6:g} uV fits {found.sigma * 1e6:.3f} +- {found.sigma_error * 1e6:.3f} uV, "
          f"limit {LIMIT * 1e6:g} uV")
    assert (found.sigma > LIMIT) == above


def test_order_does_not_matter():
    ascending = expected(count=1000)
    print("fitting the levels ascending, descending and shuffled")
    shuffled = [ascending[index] for index in (3, 0, 6, 1, 5, 2, 4)]
    assert fit(list(reversed(ascending))) == fit(ascending)
    assert fit(shuffled) == fit(ascending)


# Check the standard error of sigma
def test_sigma_error_scales_with_count():
    small, large = fit(expected(count=10 ** 5)), fit(expected(count=4 * 10 ** 5))
    print(f"sigma error {small.sigma_error * 1e9:.2f} nV at 1e5 decisions a level, "
          f"{large.sigma_error * 1e9:.2f} nV at 4e5")
    assert large.sigma_error == pytest.approx(small.sigma_error / 2, rel=1e-3)


def test_sigma_error_against_curvature():
    found_tallies = expected(count=10 ** 5)
    found = fit(found_tallies)

    # Differentiate the log-likelihood twice in mu and sigma
    steps = np.array([1e-3, 1e-3]) * found.sigma
    centre = np.array([found.mu, found.sigma])
    curvature = np.zeros((2, 2))
    for row in range(2):
        for column in range(2):
            total = 0.0
            for sign_row, sign_column in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                point = centre.copy()
                point[row] += sign_row * steps[row]
                point[column] += sign_column * steps[column]
                total += sign_row * sign_column * log_likelihood(point[0], point[1], found_tallies)
            curvature[row, column] = total / (4 * steps[row] * steps[column])
    by_curvature = math.sqrt(np.linalg.inv(-curvature)[1, 1])
    print(f"sigma error {found.sigma_error * 1e9:.3f} nV, {by_curvature * 1e9:.3f} nV from the curvature")
    assert found.sigma_error == pytest.approx(by_curvature, rel=0.01)


# Refuse tallies that give no sigma, in both orders
FIT_FAILURES = {
    "all-ones": (lambda: tallies([10, 10, 10]), "every decision is a one"),
    "all-zeros": (lambda: tallies([0, 0, 0]), "every decision is a zero"),
    "zero-count": (lambda: tallies([0, 5, 10])[:2] + [Tally(1e-3, 0, 0)], "count of 0"),
    "ones-above-count": (lambda: tallies([0, 11, 10]), "11 ones of 10, outside 0 to 10"),
    "ones-negative": (lambda: tallies([-1, 5, 10]), "-1 ones of 10, outside"),
    "ones-fraction": (lambda: tallies([0, 2.5, 10]), "ones 2.5 at level 0.0 V is not a whole number"),
    "two-levels": (lambda: tallies([0, 5]), "2 levels, at least 3 needed"),
    "no-levels": (lambda: [], "0 levels, at least 3 needed"),
    "repeated-level": (lambda: tallies([0, 5, 10], levels=(-1e-3, 0.0, 0.0)), "level 0.0 V appears twice"),
    "level-nan": (lambda: tallies([0, 5, 10], levels=(-1e-3, math.nan, 1e-3)), "not finite"),
    "step": (lambda: tallies([0, 0, 10, 10], levels=(-2e-3, -1e-3, 0.0, 1e-3)), "step within the level spacing"),
    "step-one-mixed": (lambda: tallies([0, 5, 10]), "step within the level spacing"),
    "falling-step": (lambda: tallies([10, 5, 0]), "no one lies above a zero"),
    "falling-overlap": (lambda: tallies([9, 5, 1]), "fraction of ones falls as the level rises"),
    "no-list": (lambda: None, "tallies None are not a list"),
    "not-tallies": (lambda: [(-1e-3, 0, 10), (0.0, 5, 10), (1e-3, 9, 10)], r", 10\) is not a Tally"),
}


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("case", FIT_FAILURES)
def test_fit_refuses(case, order):
    make, message = FIT_FAILURES[case]
    found = make() if order == "ascending" or make() is None else list(reversed(make()))
    print(f"refusing {case}, levels {order}")
    with pytest.raises(ValueError, match=f"^fit: .*{message}"):
        fit(found)


# Accept the tallies just inside each limit
@pytest.mark.parametrize("ones", [[0, 5, 9], [1, 5, 10]], ids=["zero-above", "one-below"])
def test_fit_accepts_one_crossing_decision(ones):
    found = fit(tallies(ones))
    mirrored = fit(tallies([10 - one for one in reversed(ones)]))
    print(f"ones {ones} of 10: mu {found.mu * 1e6:.2f} uV, sigma {found.sigma * 1e6:.2f} uV")
    assert found.sigma > 0
    assert mirrored.sigma == pytest.approx(found.sigma, rel=1e-9)
    assert mirrored.mu == pytest.approx(-found.mu, rel=1e-9)


def test_fit_accepts_one_decision_at_a_level():
    print("a level with one decision fits")
    found = fit([Tally(-1e-3, 0, 1), Tally(0.0, 5, 10), Tally(1e-3, 9, 10)])
    assert found.sigma > 0 and found.sigma_error > 0


# Give up by step count, never by time
def test_fit_refuses_step_limit(monkeypatch):
    monkeypatch.setattr(scurve, "ITERATIONS", 1)
    print("one Newton step is not enough")
    with pytest.raises(ValueError, match="^fit: no convergence, the limit of 1 Newton steps"):
        fit(expected())


def test_fit_refuses_halving_limit(monkeypatch):
    monkeypatch.setattr(scurve, "HALVINGS", 0)
    print("a step that cannot be tried fails")
    with pytest.raises(ValueError, match="^fit: no convergence, 0 halvings"):
        fit(expected())


# Refuse a Fisher information whose determinant is exactly zero, set by hand since tallies reach it only by rounding
def test_fit_refuses_zero_determinant(monkeypatch):
    monkeypatch.setattr(scurve.np.linalg, "det", lambda information: 0.0)
    print("a Fisher information of determinant 0.0 is singular")
    with pytest.raises(ValueError, match="^fit: the Fisher information is singular"):
        fit(expected())


# Read ngspice output
def test_counts_ngspice_output():
    found = count_ones(NGSPICE_OUTPUT, LEVELS)
    print(f"ones {[tally.ones for tally in found]} of {[tally.count for tally in found]}")
    assert [tally.level for tally in found] == LEVELS
    assert [tally.ones for tally in found] == NGSPICE_ONES
    assert [tally.count for tally in found] == [2] * len(LEVELS)


def test_counts_uneven_cycles():
    print("nine cycles put two decisions at the first two levels")
    found = count_ones(decisions([1.0, -1.0] + [1.0] * 7), LEVELS)
    assert [tally.count for tally in found] == [2, 2, 1, 1, 1, 1, 1]
    assert [tally.ones for tally in found] == [2, 1, 1, 1, 1, 1, 1]


def test_counts_keep_order_of_levels():
    print("levels given descending keep their order")
    found = count_ones(decisions([1.0, -1.0, -1.0]), [1e-3, 0.0, -1e-3])
    assert found == [Tally(1e-3, 1, 1), Tally(0.0, 0, 1), Tally(-1e-3, 0, 1)]


def test_counts_one_cycle_a_level():
    print("one decision at each of three levels, a tiny one included")
    found = count_ones(decisions([-1e-30, 1e-30, 1.0]), [-1e-3, 0.0, 1e-3])
    assert [tally.ones for tally in found] == [0, 1, 1]


def _replace(text, old, new):
    """Text with one line replaced, failing when the line is not there."""
    assert old in text
    return text.replace(old, new)


# Refuse output that does not give every level
DECISION_3 = "decision_3          =  -1.791002e+00"
COUNT_FAILURES = {
    "no-decision": (lambda: NGSPICE_OUTPUT.replace("decision_", "verdict_"), LEVELS, "no decision line"),
    "empty": (lambda: "", LEVELS, "no decision line"),
    "no-number": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          ="), LEVELS,
                  "line 25: cannot read decision 'decision_3          ='"),
    "no-index": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_           =  -1.791002e+00"), LEVELS,
                 "cannot read decision"),
    "failed": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          =  failed"), LEVELS,
               "cannot read decision"),
    "nan": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          =  nan"), LEVELS,
            "cannot read decision"),
    "infinite": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          =  1e999"), LEVELS,
                 "cannot read decision"),
    "trailing-text": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, DECISION_3 + " at=  1.0e-06"), LEVELS,
                      "cannot read decision"),
    "repeated-index": (lambda: NGSPICE_OUTPUT + DECISION_3 + "\n", LEVELS, "decision 3 appears twice"),
    "meas-failed": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, " meas tran decision_3 find v(outp,outn) at=1 "
                                     "failed!"), LEVELS, "decision 3 is missing of decisions 0 to 13"),
    "gap-at-zero": (lambda: decisions([1.0] * 8).replace("decision_0 ", "decision_8 "), LEVELS,
                    "decision 0 is missing"),
    "undecided": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          =  0.000000e+00"), LEVELS,
                  "decision 3 is exactly 0, undecided"),
    "undecided-negative": (lambda: _replace(NGSPICE_OUTPUT, DECISION_3, "decision_3          =  -0.000000e+00"),
                           LEVELS, "undecided"),
    "fewer-cycles-than-levels": (lambda: decisions([1.0] * 6), LEVELS,
                                 "level 0.0003 V has no decision, 6 decisions for 7 levels"),
    "repeated-level": (lambda: NGSPICE_OUTPUT, LEVELS[:6] + [LEVELS[0]], "level -0.0003 V appears twice"),
    "two-levels": (lambda: NGSPICE_OUTPUT, LEVELS[:2], "2 levels, at least 3 needed"),
    "level-text": (lambda: NGSPICE_OUTPUT, LEVELS[:6] + ["high"], "level 'high' is not a number"),
    "levels-missing": (lambda: NGSPICE_OUTPUT, None, "levels None are not a list"),
    "bytes": (lambda: NGSPICE_OUTPUT.encode(), LEVELS, "the output is bytes, not text"),
}


@pytest.mark.parametrize("case", COUNT_FAILURES)
def test_count_refuses(case):
    make, levels, message = COUNT_FAILURES[case]
    print(f"refusing {case}")
    with pytest.raises(ValueError, match=f"^count ones: .*{message}"):
        count_ones(make(), levels)


def test_reads_and_fits_output():
    print("the ngspice output reads and fits")
    found = fit(count_ones(NGSPICE_OUTPUT, LEVELS))
    assert LEVELS[0] < found.mu < LEVELS[-1] and found.sigma > 0
