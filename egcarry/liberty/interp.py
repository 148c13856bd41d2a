from bisect import bisect_right


class TableError(ValueError):
    pass


def _interval(axis, value):
    """Index of the interval holding value; the first or last interval outside the axis."""
    index = bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """NLDM lookup as OpenSTA does it: bilinear in the interval, linear beyond the ends."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise TableError("a table needs two points on each axis")
    if any(b <= a for a, b in zip(index_1, index_1[1:])) or any(
            b <= a for a, b in zip(index_2, index_2[1:])):
        raise TableError("table axes must rise strictly")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table is not {len(index_1)}x{len(index_2)}")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index_1, values, x):
    """One-axis lookup as OpenSTA does it: linear in the interval, linear beyond the ends."""
    if len(index_1) < 2:
        raise TableError("a table needs two points")
    if any(b <= a for a, b in zip(index_1, index_1[1:])):
        raise TableError("the table axis must rise strictly")
    if len(values) != len(index_1):
        raise TableError(f"table has {len(values)} values for {len(index_1)} points")
    i = _interval(index_1, x)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    return (1 - u) * values[i] + u * values[i + 1]
