"""Tests of the trim array's placement, which the netlist and the drawing both follow."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))

import clair_trim_plan as plan  # noqa: E402


def replaced(column, row, symbol):
    """The plan's grid with one slot changed."""
    lines = list(plan.GRID)
    line = plan.SIZE - 1 - row
    lines[line] = lines[line][:column] + symbol + lines[line][column + 1:]
    return tuple(lines)


def test_plan_passes_its_own_check():
    plan.check()


@pytest.mark.parametrize("bit", range(plan.BITS))
def test_every_bit_has_its_binary_count(bit):
    assert len(plan.units(bit)) == 2**bit


def test_one_spare_dummy_in_the_middle():
    assert plan.dummies() == [(8, 8)]


@pytest.mark.parametrize("bit", range(1, plan.BITS))
def test_centroids_sit_on_the_centre(bit):
    assert plan.centroid(plan.units(bit)) == (plan.CENTRE, plan.CENTRE)


def test_bit0_is_next_to_the_centre():
    x, y = plan.centroid(plan.units(0))
    assert abs(x - plan.CENTRE) <= plan.CENTROID_TOLERANCE
    assert abs(y - plan.CENTRE) <= plan.CENTROID_TOLERANCE


def test_every_column_fits_its_tracks():
    for column in range(plan.SIZE):
        bits = plan.column_bits(column)
        assert len(bits) <= plan.TRACKS_PER_COLUMN
        assert bits == sorted(bits, reverse=True)


def test_units_are_numbered_from_the_bottom_row():
    places = plan.units(7)
    assert places == sorted(places, key=lambda place: (place[1], place[0]))
    assert places[0][1] == 0


def test_unit_given_to_another_bit_fails():
    column, row = plan.units(4)[0]
    with pytest.raises(ValueError, match="bit 4 has 15 units"):
        plan.check(replaced(column, row, "5"))


def test_unit_drawn_as_dummy_fails():
    column, row = plan.units(3)[0]
    with pytest.raises(ValueError, match="bit 3 has 7 units"):
        plan.check(replaced(column, row, plan.DUMMY))


def test_lopsided_bit_fails():
    # swap one bit 2 unit with a bit 7 unit in the far corner, which keeps every count
    column, row = plan.units(2)[0]
    grid = replaced(column, row, "7")
    corner = next(place for place in plan.units(7) if place[0] >= 12 and place[1] >= 12)
    lines = list(grid)
    line = plan.SIZE - 1 - corner[1]
    lines[line] = lines[line][:corner[0]] + "2" + lines[line][corner[0] + 1:]
    with pytest.raises(ValueError, match="bit 2 has its centroid"):
        plan.check(tuple(lines))


def test_garbled_grid_fails():
    with pytest.raises(ValueError, match="16 x 16"):
        plan.check(plan.GRID[:-1])
    with pytest.raises(ValueError, match="unknown symbols"):
        plan.check(replaced(0, 0, "8"))
    with pytest.raises(ValueError, match="switch order"):
        plan.check(order=(0, 1, 2, 3, 4, 5, 6, 6))
