"""Router search helpers."""

import random

import pytest

from chutile.layout import Box
from chutile.route.fits import OPEN, inside, mark
from chutile.route.plan import nearest_free
from chutile.route.spines import Cost
from chutile.route.wires import LANDING, STEP

XS = range(0, 1000 + 1, STEP)


def run_of(*ends):
    """A run of bars with these x ends, in the form that the spine search passes."""
    return [(Box(x0, 0, x1, 100), 0, 0, 0) for x0, x1 in ends]


# Mark only the x strictly inside each range
def test_mark_strict_ends():
    print("barring (100, 200) and (-inf, 20)")
    mask = mark(XS, [(100, 200), (-OPEN, 20)])
    barred = [x for x, flag in zip(XS, mask) if flag]
    print(f"barred x: {barred}")
    assert barred == [0, 10, 110, 120, 130, 140, 150, 160, 170, 180, 190]


def test_inside_open_high_end():
    print("an open high end reaches the last x")
    assert inside(XS, 990, OPEN) == (len(XS) - 1, len(XS) - 1)
    assert inside(XS, 1000, OPEN)[0] > inside(XS, 1000, OPEN)[1]


# Take the free x nearest the middle, the lower on a tie, in both orders
@pytest.mark.parametrize("barred, expected", [([(0, 500)], 500), ([(500, 1000)], 500), ([(490, 600)], 490),
                                              ([(400, 510)], 510)])
def test_nearest_free(barred, expected):
    found = nearest_free(XS, mark(XS, barred), 505)
    print(f"barred {barred}: {found}")
    assert found == expected


def test_nearest_free_none():
    print("every x barred gives None")
    assert nearest_free(XS, mark(XS, [(-OPEN, OPEN)]), 505) is None
    assert nearest_free(range(0), bytearray(), 505) is None


# Compare the best free x with the first free x of a full sort, over fixed draws
def test_best_free_matches_full_sort():
    generator = random.Random(20261222)
    print("comparing 400 drawn runs")
    for _ in range(400):
        ends = []
        for _ in range(generator.randint(1, 4)):
            x0 = generator.randrange(0, 900, 5)
            ends.append((x0, x0 + generator.randrange(300, 1000, 5)))
        cost = Cost(run_of(*ends), generator.choice([None, 600]))
        xs = range(generator.randrange(0, 300, STEP), 1200 + 1, STEP)
        barred = [(low, low + generator.randrange(20, 400, 5)) for low in
                  (generator.randrange(-100, 1300, 5) for _ in range(generator.randint(0, 5)))]
        mask = mark(xs, barred)
        middle = generator.randrange(0, 1200, 5)
        order = sorted(xs, key=lambda x: (cost(x), abs(x - middle), x))
        expected = next((x for x in order if not mask[(x - xs.start) // STEP]), None)
        assert cost.best_free(xs, cost.flat(xs), mask, middle) == expected, (ends, barred, middle)


# Charge a stretch on each side of a bar, and the way to the axis
@pytest.mark.parametrize("x, stretch", [(500, 0), (100, 300), (900, 200)])
def test_cost_by_hand(x, stretch):
    bar = (400 - LANDING, 700 + LANDING)
    print(f"x {x}: cost {Cost(run_of(bar))(x)} without the axis, {stretch} by hand")
    assert Cost(run_of(bar))(x) == stretch
    assert Cost(run_of(bar), axis=1000)(x) == stretch + 1000 - x
