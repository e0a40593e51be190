import math

import pytest

from umbrellabus import tables
from umbrellabus.tables import TableError

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
# not bilinear, so a wrong corner or a swapped axis gives a different number
VALUES = [[10 * i + j * j + i * j for j in range(4)] for i in range(3)]


def by_hand(i, j, u, v):
    return ((1 - u) * (1 - v) * VALUES[i][j] + u * (1 - v) * VALUES[i + 1][j]
            + (1 - u) * v * VALUES[i][j + 1] + u * v * VALUES[i + 1][j + 1])


def test_values_by_hand():
    assert VALUES == [[0, 1, 4, 9], [10, 12, 16, 22], [20, 23, 28, 35]]


@pytest.mark.parametrize("slew, load, expected", [
    (2.0, 40.0, 16.0),
    (1.0, 10.0, 0.0),
    (4.0, 80.0, 35.0),
    (4.0, 10.0, 20.0),
    (1.0, 80.0, 9.0),
    # slew a quarter of the way from 1 to 2, load three quarters from 20 to 40
    (1.25, 35.0, 0.1875 * 1 + 0.0625 * 12 + 0.5625 * 4 + 0.1875 * 16),
    # last interval of both axes
    (2.5, 70.0, 0.1875 * 16 + 0.0625 * 28 + 0.5625 * 22 + 0.1875 * 35),
    # beyond both ends, u = v = 2 on the last intervals
    (6.0, 120.0, 16 - 2 * 28 - 2 * 22 + 4 * 35),
])
def test_bilinear(slew, load, expected):
    assert tables.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slew, load, i, j, u, v", [
    (1.25, 35.0, 0, 1, 0.25, 0.75),
    (2.5, 70.0, 1, 2, 0.25, 0.75),
    (6.0, 120.0, 1, 2, 2.0, 2.0),
    (5.0, 30.0, 1, 1, 1.5, 0.5),
    (1.5, 100.0, 0, 2, 0.5, 1.5),
    (0.5, 5.0, 0, 0, -0.5, -0.5),
])
def test_bilinear_matches_formula(slew, load, i, j, u, v):
    assert tables.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(i, j, u, v), abs=1e-12)


@pytest.mark.parametrize("slews, loads", [
    ([1.0, 2.0, 2.0], LOADS),
    ([1.0, 4.0, 2.0], LOADS),
    (SLEWS, [10.0, 20.0, 15.0, 80.0]),
    (SLEWS, [80.0, 40.0, 20.0, 10.0]),
])
def test_index_not_rising(slews, loads):
    with pytest.raises(TableError, match="rise strictly"):
        tables.bilinear(slews, loads, VALUES, 1.5, 30.0)


def test_axis_too_short():
    with pytest.raises(TableError, match="at least two points"):
        tables.bilinear([1.0], LOADS, [VALUES[0]], 1.0, 30.0)


@pytest.mark.parametrize("values", [
    [list(row) for row in zip(*VALUES)],
    VALUES[:2],
    [row[:3] for row in VALUES],
])
def test_wrong_shape(values):
    with pytest.raises(TableError, match="the index is 3 by 4"):
        tables.bilinear(SLEWS, LOADS, values, 1.5, 30.0)


@pytest.mark.parametrize("entry", [math.nan, math.inf])
def test_missing_entry(entry):
    values = [list(row) for row in VALUES]
    values[2][3] = entry
    with pytest.raises(TableError, match="missing entry"):
        tables.bilinear(SLEWS, LOADS, values, 1.5, 30.0)


# comparison against a reference, in ps, with 5 percent and a 2 ps floor

@pytest.mark.parametrize("model, reference, passes", [
    (104.9, 100.0, True),
    (105.1, 100.0, False),
    (95.1, 100.0, True),
    (94.9, 100.0, False),
    (-104.9, -100.0, True),
    (-105.1, -100.0, False),
    (11.9, 10.0, True),
    (12.1, 10.0, False),
    (8.1, 10.0, True),
    (7.9, 10.0, False),
    (1.9, 0.0, True),
    (-2.1, 0.0, False),
])
def test_error(model, reference, passes):
    difference, within = tables.error(model, reference, 5.0, 2.0)
    assert difference == pytest.approx(model - reference)
    assert within is passes
