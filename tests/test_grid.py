"""Grid snapping tests."""

import pytest

from chutile import tech
from chutile.layout import Box


# Convert on-grid microns
@pytest.mark.parametrize("microns, expected", [(0.42, 420), (0.425, 425), (1.0, 1000), (0, 0), (-0.42, -420),
                                               (12.345, 12345)])
def test_nm_accepts_on_grid(microns, expected):
    assert tech.nm(microns) == expected
    assert isinstance(tech.nm(microns), int)


# Refuse off-grid microns, whole nm and fractions of a nm
@pytest.mark.parametrize("microns", [0.4225, 0.421, 0.424, -0.421, 0.4201])
def test_nm_refuses_off_grid(microns):
    with pytest.raises(ValueError, match=f"off the {tech.GRID} nm grid"):
        tech.nm(microns)


# Refuse a value that is not a number
def test_nm_refuses_text():
    with pytest.raises((TypeError, ValueError)):
        tech.nm("0.42")


# Snap up and down
@pytest.mark.parametrize("value, up, expected", [
    (420, True, 420), (420, False, 420),
    (421, True, 425), (421, False, 420),
    (424, True, 425), (424, False, 420),
    (-421, True, -420), (-421, False, -425),
    (-424, True, -420), (-424, False, -425),
])
def test_snap(value, up, expected):
    assert tech.snap(value, up=up) == expected


# Snap up by default
def test_snap_rounds_up_by_default():
    assert tech.snap(416) == 420


# Accept the smallest box on the grid
def test_box_accepts_smallest():
    box = Box(0, 0, tech.GRID, tech.GRID)
    assert (box.width, box.height) == (tech.GRID, tech.GRID)


# Refuse an off-grid coordinate in each position
@pytest.mark.parametrize("corners", [(1, 0, 100, 100), (0, 4, 100, 100), (0, 0, 101, 100), (0, 0, 100, 99),
                                     (0, 0, 422.5, 100)])
def test_box_refuses_off_grid(corners):
    with pytest.raises(ValueError, match=f"off the {tech.GRID} nm grid"):
        Box(*corners)


# Refuse an empty or inverted box
@pytest.mark.parametrize("corners", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 95, 100), (0, 100, 100, 95)])
def test_box_refuses_empty(corners):
    with pytest.raises(ValueError, match="empty box"):
        Box(*corners)
