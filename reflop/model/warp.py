"""The warp of an unmodified cell's table onto a variant, T(s, C) = g T0(s, C / k) + o0 + o1 s."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from reflop.errors import ReflopError

# bound of a delay or transition, the specification's
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12

# the warp and the regression together, at every point (the rest is interpolation's)
WARP_SHARE = 0.75

# A table that is nearly straight in load lets g and k trade along a valley of almost equal
# misses, and neighbouring variants then land far apart in it. A weak pull of g towards 1, in
# shares of the bound, picks one place in the valley and leaves the misses almost as they were.
GAIN_PULL = 0.1

# points of the search over log k before its bounded refinement
SCALE_GRID = 61

# the regression works in picoseconds and nanoseconds
PS = 1e-12
NS = 1e-9


class WarpError(ReflopError):
    pass


def bound(values):
    return np.maximum(BOUND_SHARE * np.abs(values), BOUND_FLOOR)


def _inside(axis, value, what):
    low, high = axis[0], axis[-1]
    slack = 1e-9 * (high - low)
    if np.any(value < low - slack) or np.any(value > high + slack):
        raise WarpError(f"{what} {np.min(value):.4g} to {np.max(value):.4g} lies outside the base's index "
                        f"{low:.4g} to {high:.4g}")


@dataclass
class Table:
    """A base table, read by linear interpolation in both axes as a timing tool reads it."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, index_1, index_2, values):
        try:
            axis_1 = np.asarray(index_1, dtype=float)
            axis_2 = np.asarray(index_2, dtype=float)
            grid = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise WarpError(f"a base table is not a grid of numbers ({error})") from None
        if axis_1.ndim != 1 or axis_2.ndim != 1 or len(axis_1) < 2 or len(axis_2) < 2:
            raise WarpError("a base table needs two points or more on each index")
        if grid.shape != (len(axis_1), len(axis_2)):
            raise WarpError(f"a base table of {grid.shape} values on a {len(axis_1)} x {len(axis_2)} index")
        if np.any(np.diff(axis_1) <= 0) or np.any(np.diff(axis_2) <= 0):
            raise WarpError("a base table's index is not rising")
        if not np.all(np.isfinite(grid)):
            raise WarpError("a base table holds a value that is not finite")
        return cls(axis_1, axis_2, grid)

    def at(self, slew, load):
        """Values at the points (slew, load), which must lie on the table; never extrapolates."""
        slew = np.asarray(slew, dtype=float)
        load = np.asarray(load, dtype=float)
        _inside(self.index_1, slew, "slew")
        _inside(self.index_2, load, "load")
        row = np.clip(np.searchsorted(self.index_1, slew) - 1, 0, len(self.index_1) - 2)
        column = np.clip(np.searchsorted(self.index_2, load) - 1, 0, len(self.index_2) - 2)
        across_1 = (slew - self.index_1[row]) / (self.index_1[row + 1] - self.index_1[row])
        across_2 = (load - self.index_2[column]) / (self.index_2[column + 1] - self.index_2[column])
        across_1 = np.clip(across_1, 0.0, 1.0)
        across_2 = np.clip(across_2, 0.0, 1.0)
        values = self.values
        return (values[row, column] * (1 - across_1) * (1 - across_2)
                + values[row + 1, column] * across_1 * (1 - across_2)
                + values[row, column + 1] * (1 - across_1) * across_2
                + values[row + 1, column + 1] * across_1 * across_2)


@dataclass
class Warp:
    gain: float          # g
    scale: float         # k, the load scale
    offset: float        # o0, seconds
    slope: float         # o1, seconds per second of input slew

    def apply(self, table, slew, load):
        slew = np.asarray(slew, dtype=float)
        return self.gain * table.at(slew, np.asarray(load, dtype=float) / self.scale) + self.offset + self.slope * slew

    def vector(self):
        """The regression's targets: log g, log k, o0 in ps, o1 in ps per ns."""
        return [math.log(self.gain), math.log(self.scale), self.offset / PS, self.slope * NS / PS]

    @classmethod
    def from_vector(cls, vector):
        log_gain, log_scale, offset, slope = (float(value) for value in vector)
        return cls(math.exp(log_gain), math.exp(log_scale), offset * PS, slope * PS / NS)


IDENTITY = Warp(1.0, 1.0, 0.0, 0.0)


def points(slews, loads, values):
    """Flat arrays (slew, load, value) of a table given as rows over slews and columns over loads."""
    grid = np.asarray(values, dtype=float)
    if grid.shape != (len(slews), len(loads)):
        raise WarpError(f"{grid.shape} values on a {len(slews)} x {len(loads)} grid")
    slew, load = np.meshgrid(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), indexing="ij")
    return slew.ravel(), load.ravel(), grid.ravel()


def shares(warp, table, slew, load, value):
    """|warped - value| as a share of each value's bound."""
    value = np.asarray(value, dtype=float)
    return np.abs(warp.apply(table, slew, load) - value) / bound(value)


def scale_range(table, loads):
    """The k for which every C / k stays on the base's load index."""
    loads = np.asarray(loads, dtype=float)
    return float(np.max(loads) / table.index_2[-1]), float(np.min(loads) / table.index_2[0])


def _linear_part(table, slew, load, value, weight, scale):
    """(g, o0, o1, cost) at a fixed k, by linear least squares with the pull of g towards 1."""
    columns = np.column_stack([table.at(slew, load / scale), np.ones_like(slew), slew]) / weight[:, None]
    columns = np.vstack([columns, [GAIN_PULL, 0.0, 0.0]])
    wanted = np.append(value / weight, GAIN_PULL)
    solution, *_ = np.linalg.lstsq(columns, wanted, rcond=None)
    misses = columns @ solution - wanted
    return solution, float(misses @ misses)


def fit(table, slew, load, value, scale=None):
    """The warp of least squares in shares of the bound over the points given; with scale, at that k.

    g, o0 and o1 enter linearly, so each k gets its own exact solution and only k is searched: a
    grid over the k for which every C / k stays on the base's index, then a bounded search about
    the best. A search over all four at once stalls at the kinks of the interpolated base.
    """
    slew, load, value = (np.asarray(item, dtype=float) for item in (slew, load, value))
    if not (slew.shape == load.shape == value.shape) or slew.size < 4:
        raise WarpError(f"a warp needs four points or more, got {slew.size}")
    if not np.all(np.isfinite(value)):
        raise WarpError("a point to fit holds a value that is not finite")
    low, high = scale_range(table, load)
    if low > high * (1 + 1e-12):
        raise WarpError(f"the points' loads span {np.min(load):.4g} to {np.max(load):.4g}, "
                        "wider than the base's load index can take at any k")
    weight = bound(value)
    if scale is not None:
        if not low * (1 - 1e-9) <= scale <= high * (1 + 1e-9):
            raise WarpError(f"k = {scale:.4g} reads the base off its load index, which takes {low:.4g} to {high:.4g}")
        (gain, offset, slope), _ = _linear_part(table, slew, load, value, weight, scale)
        if not gain > 0:
            raise WarpError(f"the warp's gain came out {gain:.4g}; the points do not follow the base table")
        return Warp(float(gain), float(scale), float(offset), float(slope))

    def cost(log_scale):
        return _linear_part(table, slew, load, value, weight, math.exp(log_scale))[1]

    grid = np.linspace(math.log(low), math.log(high), SCALE_GRID)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    if right > left:
        found = minimize_scalar(cost, bounds=(left, right), method="bounded", options={"xatol": 1e-10})
        log_scale = found.x if found.fun <= costs[best] else grid[best]
    else:
        log_scale = grid[best]
    scale = math.exp(log_scale)
    (gain, offset, slope), _ = _linear_part(table, slew, load, value, weight, scale)
    if not gain > 0:
        raise WarpError(f"the warp's gain came out {gain:.4g}; the points do not follow the base table")
    return Warp(float(gain), scale, float(offset), float(slope))
