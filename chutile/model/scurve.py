"""S-curve reader and probit fit."""

import math
import operator
import re
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from chutile.model.weights import NUMBER

# Fewest distinct input levels of an S-curve
LEVELS_MIN = 3

# Newton steps of a fit, and halvings of one step before the fit gives up
ITERATIONS = 100
HALVINGS = 60

# Newton step, in units of the level spread, below which the fit has converged
TOLERANCE = 1e-10

# One decision line as ngspice prints a meas result
DECISION = re.compile(rf"decision_(\d+)\s*=\s*({NUMBER})")

# Log of the normal density's constant
LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)


@dataclass(frozen=True)
class Tally:
    """Decisions at one input level in V: ones of count."""

    level: float
    ones: int
    count: int


@dataclass(frozen=True)
class Fit:
    """Offset mu and noise sigma in V of P(one) = Phi((level - mu) / sigma), and the standard error of sigma."""

    mu: float
    sigma: float
    sigma_error: float


def _levels(levels, caller):
    """Levels as floats, refused when fewer than three, not finite or repeated."""
    try:
        levels = list(levels)
    except TypeError:
        raise ValueError(f"{caller}: levels {levels!r} are not a list") from None
    values = []
    for level in levels:
        try:
            values.append(float(level))
        except (TypeError, ValueError):
            raise ValueError(f"{caller}: level {level!r} is not a number") from None
        if not math.isfinite(values[-1]):
            raise ValueError(f"{caller}: level {level!r} is not finite")
    if len(values) < LEVELS_MIN:
        raise ValueError(f"{caller}: {len(values)} levels, at least {LEVELS_MIN} needed")
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise ValueError(f"{caller}: level {repeated[0]!r} V appears twice")
    return values


def count_ones(text, levels):
    """Tallies of ones at each of levels, in their order, from the decision_N lines of ngspice output whose cycle n
    sits at levels[n % len(levels)]. A positive decision is a one, a negative one a zero.
    """
    if not isinstance(text, str):
        raise ValueError(f"count ones: the output is {type(text).__name__}, not text")
    levels = _levels(levels, "count ones")

    # Read every decision line
    decisions = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith("decision_"):
            continue
        found = DECISION.fullmatch(stripped)
        if found is None or not math.isfinite(float(found[2])):
            raise ValueError(f"count ones: line {number}: cannot read decision '{stripped}'")
        index, value = int(found[1]), float(found[2])
        if index in decisions:
            raise ValueError(f"count ones: line {number}: decision {index} appears twice")
        if value == 0:
            raise ValueError(f"count ones: line {number}: decision {index} is exactly 0, undecided")
        decisions[index] = value > 0
    if not decisions:
        raise ValueError("count ones: no decision line in the output")

    # Refuse gaps in the cycle indices
    missing = sorted(set(range(max(decisions) + 1)) - set(decisions))
    if missing:
        raise ValueError(f"count ones: decision {missing[0]} is missing of decisions 0 to {max(decisions)}")

    # Tally each level
    ones, counts = [0] * len(levels), [0] * len(levels)
    for index, one in decisions.items():
        ones[index % len(levels)] += one
        counts[index % len(levels)] += 1
    for level, count in zip(levels, counts):
        if count == 0:
            raise ValueError(f"count ones: level {level!r} V has no decision, {len(decisions)} decisions for "
                             f"{len(levels)} levels")
    return [Tally(level, one, count) for level, one, count in zip(levels, ones, counts)]


def _whole(value, name, level):
    """A tally's whole number, refused when it is not one."""
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"fit: {name} {value!r} at level {level!r} V is not a whole number") from None


def _log_likelihood(theta, scaled, ones, zeros):
    """Log-likelihood of intercept and slope theta over the scaled levels."""
    eta = theta[0] + theta[1] * scaled
    return float(np.sum(ones * log_ndtr(eta) + zeros * log_ndtr(-eta)))


def _newton_step(theta, scaled, ones, zeros):
    """Newton step of the log-likelihood at theta, from its exact gradient and Hessian."""
    eta = theta[0] + theta[1] * scaled
    log_density = -eta ** 2 / 2 - LOG_ROOT_TWO_PI

    # Take the inverse Mills ratios in logs so that far tails neither overflow nor divide zero by zero
    upper = np.exp(log_density - log_ndtr(eta))
    lower = np.exp(log_density - log_ndtr(-eta))

    # Sum the derivatives over the levels
    first = ones * upper - zeros * lower
    second = -ones * upper * (eta + upper) - zeros * lower * (lower - eta)
    gradient = np.array([np.sum(first), np.sum(first * scaled)])
    hessian = np.array([[np.sum(second), np.sum(second * scaled)],
                        [np.sum(second * scaled), np.sum(second * scaled ** 2)]])
    return -np.linalg.solve(hessian, gradient)


def fit(tallies):
    """Maximum-likelihood probit fit of P(one) = Phi((level - mu) / sigma) to tallies in any order, with the standard
    error of sigma from the Fisher information. Fails when sigma cannot be found.
    """
    try:
        tallies = list(tallies)
    except TypeError:
        raise ValueError(f"fit: tallies {tallies!r} are not a list") from None
    for tally in tallies:
        if not isinstance(tally, Tally):
            raise ValueError(f"fit: {tally!r} is not a Tally")
    tallies = sorted(tallies, key=lambda tally: tally.level)

    # Check each tally
    levels = _levels([tally.level for tally in tallies], "fit")
    ones = [_whole(tally.ones, "ones", tally.level) for tally in tallies]
    counts = [_whole(tally.count, "count", tally.level) for tally in tallies]
    for level, one, count in zip(levels, ones, counts):
        if count < 1:
            raise ValueError(f"fit: level {level!r} V has a count of {count}, at least 1 needed")
        if not 0 <= one <= count:
            raise ValueError(f"fit: level {level!r} V has {one} ones of {count}, outside 0 to {count}")
    levels, ones, counts = (np.array(values, dtype=float) for values in (levels, ones, counts))
    zeros = counts - ones

    # Refuse curves without a transition
    if not np.any(zeros):
        raise ValueError("fit: every decision is a one, no transition")
    if not np.any(ones):
        raise ValueError("fit: every decision is a zero, no transition")

    # Refuse separated curves, whose likelihood keeps rising as sigma falls to zero
    if levels[zeros > 0].max() <= levels[ones > 0].min():
        raise ValueError("fit: no zero lies above a one, so the S-curve is a step within the level spacing and "
                         "sigma cannot be found")
    if levels[ones > 0].max() <= levels[zeros > 0].min():
        raise ValueError("fit: no one lies above a zero, so the fraction of ones falls as the level rises")

    # Fit intercept and slope over levels scaled to unit spread, starting with sigma at that spread
    centre, spread = levels.mean(), levels.std()
    scaled = (levels - centre) / spread
    theta = np.array([0.0, 1.0])
    likelihood = _log_likelihood(theta, scaled, ones, zeros)
    for _ in range(ITERATIONS):
        step = _newton_step(theta, scaled, ones, zeros)
        if np.max(np.abs(step)) <= TOLERANCE * (1 + np.max(np.abs(theta))):
            theta = theta + step
            break

        # Halve the step until the likelihood rises, within a slack for the rounding of a large sum
        for _ in range(HALVINGS):
            trial = _log_likelihood(theta + step, scaled, ones, zeros)
            if trial >= likelihood - 1e-12 * abs(likelihood):
                break
            step = step / 2
        else:
            raise ValueError(f"fit: no convergence, {HALVINGS} halvings of a Newton step do not raise the likelihood")
        theta, likelihood = theta + step, trial
    else:
        raise ValueError(f"fit: no convergence, the limit of {ITERATIONS} Newton steps is reached")
    intercept, slope = theta
    if not slope > 0:
        raise ValueError("fit: the fraction of ones falls as the level rises")

    # Invert the Fisher information of intercept and slope
    eta = intercept + slope * scaled
    weight = counts * np.exp(2 * (-eta ** 2 / 2 - LOG_ROOT_TWO_PI) - log_ndtr(eta) - log_ndtr(-eta))
    information = np.array([[np.sum(weight), np.sum(weight * scaled)],
                            [np.sum(weight * scaled), np.sum(weight * scaled ** 2)]])
    determinant = np.linalg.det(information)
    if not (np.isfinite(determinant) and determinant > 0):
        raise ValueError("fit: the Fisher information is singular, every level lies far out in a tail")
    slope_variance = information[0, 0] / determinant

    # Map to mu and sigma in V by the delta method
    return Fit(mu=float(centre - intercept / slope * spread), sigma=float(spread / slope),
               sigma_error=float(spread * math.sqrt(slope_variance) / slope ** 2))
