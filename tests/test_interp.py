import pytest

from egcarry.liberty.interp import TableError, bilinear

# A 3x3 TABLE
# Corners 1, 7, 4 and 20 all differ, and the slopes change from one interval to the next, so a
# lookup in the wrong interval gives a different number.
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
VALUES = [
    [1.0, 3.0, 7.0],
    [2.0, 5.0, 11.0],
    [4.0, 9.0, 20.0],
]


# Each expected value from u and v in the interval as
# (1-u)(1-v) v00 + u(1-v) v10 + (1-u)v v01 + uv v11.
@pytest.mark.parametrize("x, y, expected", [
    # on the grid
    (1.0, 10.0, 1.0),
    (2.0, 20.0, 5.0),
    (4.0, 40.0, 20.0),
    (4.0, 10.0, 4.0),
    # off the grid in both axes, first intervals, u = v = 0.5, (1 + 2 + 3 + 5) / 4
    (1.5, 15.0, 2.75),
    # last interval of each axis, u = 0.25, v = 0.75 over 5, 9, 11, 20
    # 0.1875 x 5 + 0.0625 x 9 + 0.5625 x 11 + 0.1875 x 20 = 0.9375 + 0.5625 + 6.1875 + 3.75
    (2.5, 35.0, 11.4375),
    # last slew interval, first load interval, u = 0.5, v = 0.25 over 2, 4, 5, 9
    # 0.375 x 2 + 0.375 x 4 + 0.125 x 5 + 0.125 x 9 = 0.75 + 1.5 + 0.625 + 1.125
    (3.0, 12.5, 4.0),
    # beyond both high ends, u = v = 1.5 over 5, 9, 11, 20
    # 0.25 x 5 - 0.75 x 9 - 0.75 x 11 + 2.25 x 20 = 1.25 - 6.75 - 8.25 + 45
    (5.0, 50.0, 31.25),
    # below both low ends, u = v = -0.5 over 1, 2, 3, 5
    # 2.25 x 1 - 0.75 x 2 - 0.75 x 3 + 0.25 x 5 = 2.25 - 1.5 - 2.25 + 1.25
    (0.5, 5.0, -0.25),
    # beyond the high slew end, below the low load end, u = 1.5, v = -0.5 over 2, 4, 5, 9
    # -0.75 x 2 + 2.25 x 4 + 0.25 x 5 - 0.75 x 9 = -1.5 + 9 + 1.25 - 6.75
    (5.0, 5.0, 2.0),
])
def test_bilinear(x, y, expected):
    assert bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


# BAD TABLES
@pytest.mark.parametrize("slews, loads, values", [
    ([1.0, 4.0, 2.0], LOADS, VALUES),                         # falling slew axis
    (SLEWS, [10.0, 40.0, 20.0], VALUES),                      # falling load axis
    ([1.0, 2.0, 2.0], LOADS, VALUES),                         # flat slew step
    (SLEWS, [10.0, 20.0, 20.0], VALUES),                      # flat load step
    (SLEWS, LOADS, VALUES[:2]),                               # two rows for three slews
    (SLEWS, LOADS, [row[:2] for row in VALUES]),              # two columns for three loads
    (SLEWS, LOADS, [VALUES[0], VALUES[1], VALUES[2][:2]]),    # one short row
    ([1.0], [10.0], [[1.0]]),                                 # one point
])
def test_bad_table(slews, loads, values):
    with pytest.raises(TableError):
        bilinear(slews, loads, values, 1.5, 15.0)
