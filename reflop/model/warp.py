"""The warp of an unmodified cell's table onto a variant, T(s, C) = g T0(s / m, C / k) + o0 + o1 s."""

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

# A transition is nearly straight in load, so alone its g and k slide along a valley to either end
# of the k range. We pull its log k towards its delay's, in shares of the bound per e-fold, rather
# than tie it there, because its slow-input tail wants a k of its own.
SCALE_PULL = 3.0

# least and greatest slew scale m
SLEW_SCALES = (0.5, 2.0)

# At large loads a table is straight in load, so the base may be read past its last load, by at
# most this share of its last load interval. Below the first load it bends and is never extrapolated.
LOAD_REACH = 1.0

# the regression works in picoseconds and nanoseconds
PS = 1e-12
NS = 1e-9


class WarpError(ReflopError):
    pass


def bound(values):
    return np.maximum(BOUND_SHARE * np.abs(values), BOUND_FLOOR)


def _inside(axis, value, what, span="index"):
    low, high = axis[0], axis[-1]
    slack = 1e-9 * (high - low)
    if np.any(value < low - slack) or np.any(value > high + slack):
        raise WarpError(f"{what} {np.min(value):.4g} to {np.max(value):.4g} lies outside the base's {span} "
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
        return self._blend(row, column, across_1, across_2)

    def reach(self, slew, load):
        """Values at (slew, load) as at, but linear past either end of the slew index, within the slew
        scales, and past the last load by LOAD_REACH of its last interval."""
        slew = np.asarray(slew, dtype=float)
        load = np.asarray(load, dtype=float)
        low, high = SLEW_SCALES
        slews = np.array([self.index_1[0] / high, self.index_1[-1] / low])
        loads = np.array([self.index_2[0], load_limit(self)])
        _inside(slews, slew, "slew", "reach")
        _inside(loads, load, "load", "reach")
        row = np.clip(np.searchsorted(self.index_1, slew) - 1, 0, len(self.index_1) - 2)
        column = np.clip(np.searchsorted(self.index_2, load) - 1, 0, len(self.index_2) - 2)
        across_1 = (slew - self.index_1[row]) / (self.index_1[row + 1] - self.index_1[row])
        across_2 = (load - self.index_2[column]) / (self.index_2[column + 1] - self.index_2[column])
        return self._blend(row, column, across_1, np.maximum(across_2, 0.0))

    def _blend(self, row, column, across_1, across_2):
        values = self.values
        return (values[row, column] * (1 - across_1) * (1 - across_2)
                + values[row + 1, column] * across_1 * (1 - across_2)
                + values[row, column + 1] * (1 - across_1) * across_2
                + values[row + 1, column + 1] * across_1 * across_2)


def load_limit(table):
    """The greatest load at which the base may be read."""
    return table.index_2[-1] + LOAD_REACH * (table.index_2[-1] - table.index_2[-2])


@dataclass
class Warp:
    gain: float              # g
    scale: float             # k, the load scale
    offset: float            # o0, seconds
    slope: float             # o1, seconds per second of input slew
    slew_scale: float = 1.0  # m

    def apply(self, table, slew, load):
        slew = np.asarray(slew, dtype=float)
        read = table.reach(slew / self.slew_scale, np.asarray(load, dtype=float) / self.scale)
        return self.gain * read + self.offset + self.slope * slew

    def vector(self):
        """The regression's targets: log g, log k, o0 in ps, o1 in ps per ns, log m."""
        return [math.log(self.gain), math.log(self.scale), self.offset / PS, self.slope * NS / PS,
                math.log(self.slew_scale)]

    @classmethod
    def from_vector(cls, vector):
        """A warp from vector(), or from the four values of a warp without m, whose m is 1."""
        values = [float(value) for value in vector]
        if len(values) == 4:
            values.append(0.0)
        if len(values) != 5:
            raise WarpError(f"a warp's vector holds log g, log k, o0, o1 and log m, not {len(values)} values")
        log_gain, log_scale, offset, slope, log_slew_scale = values
        return cls(math.exp(log_gain), math.exp(log_scale), offset * PS, slope * PS / NS, math.exp(log_slew_scale))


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
    """The k for which every C / k stays on the base's load index, or within its reach past the last load."""
    loads = np.asarray(loads, dtype=float)
    return float(np.max(loads) / load_limit(table)), float(np.min(loads) / table.index_2[0])


def slew_scale_of(table, slew, load, value):
    """m, the mean of the variant's values over the base's at the two least loads of the least slew.

    A variant whose stages are faster reaches the slow-input part of its table at a smaller input
    slew, in proportion to its own fast-input, light-load time. That time is taken where neither
    load nor input slew matters, and clipped to SLEW_SCALES.
    """
    slew, load, value = (np.asarray(item, dtype=float) for item in (slew, load, value))
    if not (slew.shape == load.shape == value.shape) or slew.size < 1:
        raise WarpError("a slew scale needs one point or more, each with its slew, load and value")
    least = np.flatnonzero(slew == np.min(slew))
    lightest = least[np.argsort(load[least], kind="stable")[:2]]
    base = table.at(slew[lightest], load[lightest])
    if not np.all(base > 0):
        raise WarpError("the base's value at the least slew and load is not positive, so it gives no slew scale")
    ratio = value[lightest] / base
    if not np.all(np.isfinite(ratio) & (ratio > 0)):
        raise WarpError(f"the variant's values at the least slew and load are {value[lightest] / PS} ps, "
                        "which give no slew scale")
    return float(np.clip(np.mean(ratio), *SLEW_SCALES))


def _linear_part(table, slew, load, value, weight, scale, slew_scale):
    """(g, o0, o1, cost) at a fixed k and m, by linear least squares with the pull of g towards 1."""
    columns = np.column_stack([table.reach(slew / slew_scale, load / scale), np.ones_like(slew), slew])
    columns = columns / weight[:, None]
    columns = np.vstack([columns, [GAIN_PULL, 0.0, 0.0]])
    wanted = np.append(value / weight, GAIN_PULL)
    solution, *_ = np.linalg.lstsq(columns, wanted, rcond=None)
    misses = columns @ solution - wanted
    return solution, float(misses @ misses)


def fit(table, slew, load, value, scale=None, near=None, slew_scale=None):
    """The warp of least squares in shares of the bound over the points given; with scale, at that k.

    near pulls log k towards log near by SCALE_PULL. slew_scale is m, given and never searched (1
    without it). g, o0 and o1 enter linearly, so each k gets its own exact solution and only k is
    searched: a grid over the k for which every C / k stays within the base's reach, then a bounded
    search about the best. A search over all at once stalls at the kinks of the interpolated base.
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
    if slew_scale is None:
        slew_scale = 1.0
    if not SLEW_SCALES[0] * (1 - 1e-9) <= slew_scale <= SLEW_SCALES[1] * (1 + 1e-9):
        raise WarpError(f"m = {slew_scale:.4g} lies outside the slew scales {SLEW_SCALES[0]} to {SLEW_SCALES[1]}")
    if near is not None and not near > 0:
        raise WarpError(f"a k to pull towards must be positive, got {near!r}")
    weight = bound(value)
    if scale is not None:
        if not low * (1 - 1e-9) <= scale <= high * (1 + 1e-9):
            raise WarpError(f"k = {scale:.4g} reads the base off its load index, which takes {low:.4g} to {high:.4g}")
        (gain, offset, slope), _ = _linear_part(table, slew, load, value, weight, scale, slew_scale)
        if not gain > 0:
            raise WarpError(f"the warp's gain came out {gain:.4g}; the points do not follow the base table")
        return Warp(float(gain), float(scale), float(offset), float(slope), float(slew_scale))

    def cost(log_scale):
        found = _linear_part(table, slew, load, value, weight, math.exp(log_scale), slew_scale)[1]
        if near is not None:
            found += (SCALE_PULL * (log_scale - math.log(near))) ** 2
        return found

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
    (gain, offset, slope), _ = _linear_part(table, slew, load, value, weight, scale, slew_scale)
    if not gain > 0:
        raise WarpError(f"the warp's gain came out {gain:.4g}; the points do not follow the base table")
    return Warp(float(gain), scale, float(offset), float(slope), float(slew_scale))
