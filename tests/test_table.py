# ------------------------------------------------------------------------------
#  test_table.py    bilinear NLDM lookup tests
# ------------------------------------------------------------------------------

import math

import pytest

from iffy import table

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0,  4.0],
          [3.0, 5.0,  8.0],
          [6.0, 9.0, 15.0]]


def lookup(x, y):
    return table.bilinear(SLEWS, LOADS, VALUES, x, y)


def test_grid_points_return_the_table():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert lookup(x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_the_first_interval():
    # u = 0.5 between 1 and 2, w = 0.2 between 10 and 20; corners 1, 3, 2, 5
    expected = 0.5 * 0.8 * 1.0 + 0.5 * 0.8 * 3.0 + 0.5 * 0.2 * 2.0 + 0.5 * 0.2 * 5.0
    assert expected == pytest.approx(2.3)
    assert lookup(1.5, 12.0) == pytest.approx(expected)


def test_off_grid_in_the_last_interval_of_both_axes():
    # u = 1/2 between 2 and 4, w = 1/3 between 20 and 50; corners 5, 9, 8, 15
    expected = (0.5 * (2 / 3) * 5.0 + 0.5 * (2 / 3) * 9.0
                + 0.5 * (1 / 3) * 8.0 + 0.5 * (1 / 3) * 15.0)
    assert expected == pytest.approx(8.5)
    assert lookup(3.0, 30.0) == pytest.approx(expected)


def test_off_grid_in_one_axis_at_a_time():
    assert lookup(2.0, 35.0) == pytest.approx(5.0 + 0.5 * (8.0 - 5.0))
    assert lookup(3.0, 20.0) == pytest.approx(5.0 + 0.5 * (9.0 - 5.0))


def test_outside_the_grid_extrapolates_from_the_end_interval():
    # u = 1.5 past slew 4 along the load 50 edge, from 8 at slew 2 and 15 at slew 4
    assert lookup(5.0, 50.0) == pytest.approx(-0.5 * 8.0 + 1.5 * 15.0)
    assert lookup(0.5, 10.0) == pytest.approx(1.5 * 1.0 - 0.5 * 3.0)


def test_garbled_tables_fail():
    with pytest.raises(table.TableError, match="indices are"):
        table.bilinear(SLEWS, LOADS[:2], VALUES, 1.5, 15.0)
    with pytest.raises(table.TableError, match="two points"):
        table.bilinear([1.0], LOADS, [VALUES[0]], 1.0, 15.0)
    with pytest.raises(table.TableError, match="increasing"):
        table.bilinear([1.0, 4.0, 2.0], LOADS, VALUES, 1.5, 15.0)
    with pytest.raises(table.TableError, match="increasing"):
        table.bilinear(SLEWS, [10.0, 10.0, 50.0], VALUES, 1.5, 15.0)


# ------------------------------------------------------------------------------
#  One index
# ------------------------------------------------------------------------------

def test_linear_lookup_off_the_grid_and_held_past_either_end():
    index, values = [1.0, 2.0, 4.0], [5.0, 9.0, 8.0]
    assert table.linear(index, values, 2.0) == 9.0
    assert table.linear(index, values, 1.25) == pytest.approx(6.0)
    # three quarters of the last interval
    assert table.linear(index, values, 3.5) == pytest.approx(9.0 - 0.75)
    assert table.linear(index, values, 0.5) == 5.0
    assert table.linear(index, values, 7.0) == 8.0


def test_garbled_line_tables_fail():
    with pytest.raises(table.TableError, match="2 values for 3 index points"):
        table.linear([1.0, 2.0, 4.0], [5.0, 9.0], 1.5)
    with pytest.raises(table.TableError, match="two points"):
        table.linear([1.0], [5.0], 1.0)
    with pytest.raises(table.TableError, match="increasing"):
        table.linear([1.0, 4.0, 2.0], [5.0, 9.0, 8.0], 1.5)
    with pytest.raises(table.TableError, match="not a finite point"):
        table.linear([1.0, 2.0], [5.0, 9.0], math.nan)
