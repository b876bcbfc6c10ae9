"""Table interpolation, the bound and grid refinement."""

import bisect
import math

from reflop.errors import ReflopError

ARC_ERROR_PCT = 5.0
ARC_ERROR_PS = 2.0
REFINE_SHARE = 0.25
REFINE_ROUNDS = 4


class TableError(ReflopError):
    pass


def bound(value_seconds):
    """Allowed error of a delay or slew: 5% or 2 ps, whichever is larger."""
    return max(abs(value_seconds) * ARC_ERROR_PCT / 100, ARC_ERROR_PS * 1e-12)


def _bracket(axis, x):
    if len(axis) < 2:
        raise TableError("an axis needs two points to interpolate")
    index = bisect.bisect_right(axis, x) - 1
    return min(max(index, 0), len(axis) - 2)


def interpolate(axis_1, axis_2, values, x, y):
    """Bilinear interpolation, extrapolating linearly past the last interval."""
    i = _bracket(axis_1, x)
    j = _bracket(axis_2, y)
    x0, x1 = axis_1[i], axis_1[i + 1]
    y0, y1 = axis_2[j], axis_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def probes(axis_1, axis_2):
    """Points between the grid: midpoints along each axis and the centre of each cell."""
    points = []
    for i in range(len(axis_1) - 1):
        middle = (axis_1[i] + axis_1[i + 1]) / 2
        for y in axis_2:
            points.append((middle, y, ("slew", i)))
    for j in range(len(axis_2) - 1):
        middle = (axis_2[j] + axis_2[j + 1]) / 2
        for x in axis_1:
            points.append((x, middle, ("load", j)))
    for i in range(len(axis_1) - 1):
        for j in range(len(axis_2) - 1):
            points.append(((axis_1[i] + axis_1[i + 1]) / 2, (axis_2[j] + axis_2[j + 1]) / 2,
                           ("cell", i, j)))
    return points


def misses(axis_1, axis_2, tables, probed):
    """Probes where interpolation is off by more than a quarter of the bound.

    tables maps a table name to its grid values; probed maps (x, y) to measured values by
    table name. Returns (x, y, tag, table, interpolated, measured) for each miss.
    """
    found = []
    for (x, y, tag), measured in probed:
        for name, values in tables.items():
            guess = interpolate(axis_1, axis_2, values, x, y)
            if abs(guess - measured[name]) > REFINE_SHARE * bound(measured[name]):
                found.append((x, y, tag, name, guess, measured[name]))
    return found


def worst_miss(found):
    """The miss that uses the largest share of its own bound."""
    return max(found, key=lambda miss: abs(miss[4] - miss[5]) / bound(miss[5]))


def additions(axis_1, axis_2, found):
    """Midpoints to add to each axis for a set of misses; a cell-centre miss splits both."""
    add_1, add_2 = set(), set()
    for x, y, tag, *_ in found:
        if tag[0] in ("slew", "cell"):
            add_1.add(x)
        if tag[0] in ("load", "cell"):
            add_2.add(y)
    return sorted(add_1), sorted(add_2)


def is_monotonic_axis(axis):
    return all(b > a for a, b in zip(axis, axis[1:])) and all(math.isfinite(a) for a in axis)
