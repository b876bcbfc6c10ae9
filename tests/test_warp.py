import math

import numpy as np
import pytest

from reflop.model import warp

# a base table whose four corners all differ, bent in load and in slew so that k is seen apart from g
SLEWS = [10e-12, 50e-12, 200e-12, 800e-12]
LOADS = [0.5e-15, 2e-15, 8e-15, 32e-15, 128e-15]


def base_value(slew, load):
    # a power law in load would let g and k trade exactly
    return (100e-12 + 0.08 * slew + 1e-12 * load / 1e-15 * (1 + slew / 800e-12)
            + 40e-12 * math.log(1 + load / 2e-15))


BASE = warp.Table.of(SLEWS, LOADS, [[base_value(slew, load) for load in LOADS] for slew in SLEWS])


def test_corners_differ():
    corners = [BASE.values[0, 0], BASE.values[0, -1], BASE.values[-1, 0], BASE.values[-1, -1]]
    assert len(set(corners)) == 4


def test_table_off_the_grid_in_both_axes():
    slew, load = 30e-12, 5e-15
    row, column = 0, 1
    across_1 = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    across_2 = (load - LOADS[column]) / (LOADS[column + 1] - LOADS[column])
    values = BASE.values
    by_hand = (values[0, 1] * (1 - across_1) * (1 - across_2) + values[1, 1] * across_1 * (1 - across_2)
               + values[0, 2] * (1 - across_1) * across_2 + values[1, 2] * across_1 * across_2)
    assert BASE.at(slew, load) == pytest.approx(by_hand, rel=1e-12)


def test_table_in_its_last_interval():
    slew, load = 600e-12, 100e-15
    low = values_at = BASE.values
    across_1 = (slew - SLEWS[2]) / (SLEWS[3] - SLEWS[2])
    across_2 = (load - LOADS[3]) / (LOADS[4] - LOADS[3])
    by_hand = (low[2, 3] * (1 - across_1) * (1 - across_2) + values_at[3, 3] * across_1 * (1 - across_2)
               + low[2, 4] * (1 - across_1) * across_2 + values_at[3, 4] * across_1 * across_2)
    assert BASE.at(slew, load) == pytest.approx(by_hand, rel=1e-12)
    assert BASE.at(SLEWS[-1], LOADS[-1]) == pytest.approx(BASE.values[-1, -1], rel=1e-12)


@pytest.mark.parametrize("slew, load", [(5e-12, 1e-15), (900e-12, 1e-15), (50e-12, 0.4e-15), (50e-12, 130e-15)])
def test_table_never_extrapolates(slew, load):
    with pytest.raises(warp.WarpError, match="outside the base's index"):
        BASE.at(slew, load)


def test_load_over_k_outside_the_index_fails():
    stretched = warp.Warp(1.0, 1.1, 0.0, 0.0)
    with pytest.raises(warp.WarpError, match="load"):
        stretched.apply(BASE, 50e-12, LOADS[0] * 1.05)
    assert np.isfinite(stretched.apply(BASE, 50e-12, LOADS[0] * 1.15))


@pytest.mark.parametrize("values", [
    [[1.0, 2.0], [3.0]],
    [[1.0, 2.0], [3.0, float("nan")]],
])
def test_garbled_table_fails(values):
    with pytest.raises(warp.WarpError):
        warp.Table.of([1.0, 2.0], [1.0, 2.0], values)


def test_index_not_rising_fails():
    with pytest.raises(warp.WarpError, match="not rising"):
        warp.Table.of([2.0, 1.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]])


TRAINING_SLEWS = [10e-12, 100e-12, 400e-12, 800e-12]
TRAINING_LOADS = [2e-15, 6e-15, 20e-15, 60e-15]


@pytest.mark.parametrize("gain, scale, offset, slope", [
    (1.1, 1.6, -12e-12, 0.02),
    (0.8, 0.7, 5e-12, -0.01),
])
def test_fit_gives_back_known_parameters(gain, scale, offset, slope, monkeypatch):
    # without the pull of g towards 1, which moves an exact fit by a little
    monkeypatch.setattr(warp, "GAIN_PULL", 0.0)
    known = warp.Warp(gain, scale, offset, slope)
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = known.apply(BASE, slew, load)
    found = warp.fit(BASE, slew, load, value)
    assert found.gain == pytest.approx(gain, rel=1e-4)
    assert found.scale == pytest.approx(scale, rel=1e-4)
    assert found.offset == pytest.approx(offset, abs=1e-15)
    assert found.slope == pytest.approx(slope, abs=1e-5)
    assert np.max(warp.shares(found, BASE, slew, load, value)) < 1e-4


def test_the_pull_towards_unit_gain_moves_an_exact_fit_by_a_little():
    known = warp.Warp(1.1, 1.6, -12e-12, 0.02)
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = known.apply(BASE, slew, load)
    found = warp.fit(BASE, slew, load, value)
    assert found.gain < 1.1
    assert np.max(warp.shares(found, BASE, slew, load, value)) < 0.05


def test_a_given_k_is_kept_and_one_off_the_index_fails():
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = warp.Warp(0.9, 1.3, 2e-12, 0.0).apply(BASE, slew, load)
    assert warp.fit(BASE, slew, load, value, scale=1.3).scale == 1.3
    low, high = warp.scale_range(BASE, load)
    with pytest.raises(warp.WarpError, match="off its load index"):
        warp.fit(BASE, slew, load, value, scale=high * 1.01)
    with pytest.raises(warp.WarpError, match="off its load index"):
        warp.fit(BASE, slew, load, value, scale=low * 0.99)


def test_fit_keeps_load_over_k_on_the_index():
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    # k = 6 would read the base below its first load
    value = np.array([base_value(one, other / 6.0) for one, other in zip(slew, load)])
    found = warp.fit(BASE, slew, load, value)
    low, high = warp.scale_range(BASE, load)
    assert low <= found.scale <= high * (1 + 1e-12)


def test_fit_refuses_too_few_points():
    with pytest.raises(warp.WarpError, match="four points"):
        warp.fit(BASE, [10e-12] * 3, [2e-15] * 3, [1e-10] * 3)


def test_fit_refuses_a_value_not_finite():
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = np.full(16, 1e-10)
    value[3] = np.inf
    with pytest.raises(warp.WarpError, match="not finite"):
        warp.fit(BASE, slew, load, value)


def test_two_fits_are_equal():
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = warp.Warp(1.05, 1.3, 3e-12, 0.0).apply(BASE, slew, load) * (1 + 0.01 * np.sin(np.arange(16)))
    assert warp.fit(BASE, slew, load, value) == warp.fit(BASE, slew, load, value)


def test_vector_round_trip():
    known = warp.Warp(0.9, 1.7, -3e-12, 0.015, 0.8)
    assert known.vector()[4] == pytest.approx(math.log(0.8))
    again = warp.Warp.from_vector(known.vector())
    assert again.gain == pytest.approx(0.9) and again.scale == pytest.approx(1.7)
    assert again.offset == pytest.approx(-3e-12) and again.slope == pytest.approx(0.015)
    assert again.slew_scale == pytest.approx(0.8)


def test_a_vector_without_m_reads_as_m_of_one():
    again = warp.Warp.from_vector([math.log(0.9), math.log(1.7), -3.0, 15.0])
    assert again.vector() == pytest.approx([math.log(0.9), math.log(1.7), -3.0, 15.0, 0.0])
    assert again.slew_scale == 1.0
    assert warp.IDENTITY.vector() == [0.0, 0.0, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("vector", [[0.0, 0.0, 0.0], [0.0] * 6, []])
def test_a_vector_of_another_length_fails(vector):
    with pytest.raises(warp.WarpError, match="log m"):
        warp.Warp.from_vector(vector)


@pytest.mark.parametrize("value, share", [(100e-12, 2.0 / 5.0), (20e-12, 2.0 / 2.0)])
def test_share_of_the_bound(value, share):
    # 5% of 100 ps is 5 ps; 5% of 20 ps is under the 2 ps floor
    off = warp.Warp(1.0, 1.0, 2e-12, 0.0)
    base = warp.Table.of([1e-12, 2e-12], [1e-15, 2e-15], [[value, value], [value, value]])
    assert warp.shares(off, base, [1e-12], [1e-15], [value])[0] == pytest.approx(share)


def test_identity_changes_nothing():
    assert warp.IDENTITY.apply(BASE, 50e-12, 8e-15) == pytest.approx(BASE.values[1, 2])


# reading the base past its index

def by_hand(slew, load, row, column):
    """The bilinear blend of the cell whose lower corner is (row, column), continued past its edges."""
    across_1 = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    across_2 = (load - LOADS[column]) / (LOADS[column + 1] - LOADS[column])
    values = BASE.values
    return (values[row, column] * (1 - across_1) * (1 - across_2) + values[row + 1, column] * across_1 * (1 - across_2)
            + values[row, column + 1] * (1 - across_1) * across_2 + values[row + 1, column + 1] * across_1 * across_2)


@pytest.mark.parametrize("slew, load, row, column", [
    (1200e-12, 5e-15, 2, 1),        # past the last slew
    (6e-12, 5e-15, 0, 1),           # under the first slew
    (50e-12, 170e-15, 0, 3),        # past the last load
    (1500e-12, 200e-15, 2, 3),      # past both
])
def test_reach_is_linear_past_the_index(slew, load, row, column):
    assert BASE.reach(slew, load) == pytest.approx(by_hand(slew, load, row, column), rel=1e-12)


def test_reach_on_the_index_is_at():
    for slew, load in [(30e-12, 5e-15), (SLEWS[-1], LOADS[-1]), (SLEWS[0], LOADS[0])]:
        assert BASE.reach(slew, load) == pytest.approx(BASE.at(slew, load), rel=1e-12)


# the reach: slews from the first over the greatest m to the last over the least m, loads from the
# first to one last interval past the last
SLEW_LOW = SLEWS[0] / warp.SLEW_SCALES[1]
SLEW_HIGH = SLEWS[-1] / warp.SLEW_SCALES[0]
LOAD_HIGH = LOADS[-1] + warp.LOAD_REACH * (LOADS[-1] - LOADS[-2])


@pytest.mark.parametrize("slew, load", [(SLEW_LOW, 5e-15), (SLEW_HIGH, 5e-15), (50e-12, LOADS[0]), (50e-12, LOAD_HIGH)])
def test_reach_takes_its_limits(slew, load):
    assert np.isfinite(BASE.reach(slew, load))


@pytest.mark.parametrize("slew, load, what", [
    (SLEW_LOW * (1 - 1e-6), 5e-15, "slew"),
    (SLEW_HIGH * (1 + 1e-6), 5e-15, "slew"),
    (50e-12, LOADS[0] * (1 - 1e-6), "load"),
    (50e-12, LOAD_HIGH * (1 + 1e-6), "load"),
])
def test_reach_just_past_its_limits_fails(slew, load, what):
    with pytest.raises(warp.WarpError, match=f"{what} .* outside the base's reach"):
        BASE.reach(slew, load)


def test_apply_reads_the_base_at_slew_over_m():
    found = warp.Warp(1.1, 1.3, 2e-12, 0.01, 0.8)
    slew, load = 300e-12, 20e-15
    # s / m = 375 ps lies between the third and fourth slews, C / k = 15.4 fF between the third and fourth loads
    expected = 1.1 * by_hand(slew / 0.8, load / 1.3, 2, 2) + 2e-12 + 0.01 * slew
    assert found.apply(BASE, slew, load) == pytest.approx(expected, rel=1e-12)


def test_apply_past_the_last_slew_and_load():
    found = warp.Warp(0.9, 0.5, -1e-12, 0.0, 0.6)
    slew, load = 800e-12, 90e-15
    # s / m = 1333 ps is past the last slew and C / k = 180 fF past the last load
    expected = 0.9 * by_hand(slew / 0.6, load / 0.5, 2, 3) - 1e-12
    assert found.apply(BASE, slew, load) == pytest.approx(expected, rel=1e-12)


def test_scale_range_takes_the_reach():
    low, high = warp.scale_range(BASE, [2e-15, 60e-15])
    assert low == pytest.approx(60e-15 / LOAD_HIGH)
    assert high == pytest.approx(2e-15 / LOADS[0])


# the slew scale m

def _scale_points(ratios):
    """Grid points of slews 10, 100, 400 ps and loads 2, 6, 20 fF, each its ratio times the base, given
    with the least slew last and the loads falling, so that m cannot come from the order."""
    slews, loads, values = [], [], []
    for slew in [400e-12, 100e-12, 10e-12]:
        for load in [20e-15, 6e-15, 2e-15]:
            slews.append(slew)
            loads.append(load)
            values.append(ratios.get((slew, load), 1.5) * BASE.at(slew, load))
    return np.array(slews), np.array(loads), np.array(values)


def test_slew_scale_is_taken_at_the_two_least_loads_of_the_least_slew():
    # every other point is at 1.5 times the base; the picked two are at 0.7 and 0.9
    points = _scale_points({(10e-12, 2e-15): 0.7, (10e-12, 6e-15): 0.9})
    assert warp.slew_scale_of(BASE, *points) == pytest.approx(0.8, rel=1e-12)
    swapped = _scale_points({(10e-12, 2e-15): 0.9, (10e-12, 6e-15): 0.7})
    assert warp.slew_scale_of(BASE, *swapped) == pytest.approx(0.8, rel=1e-12)


def test_slew_scale_of_one_point():
    assert warp.slew_scale_of(BASE, [10e-12], [2e-15], [1.2 * BASE.at(10e-12, 2e-15)]) == pytest.approx(1.2)


@pytest.mark.parametrize("ratio, expected", [
    (warp.SLEW_SCALES[0] * 0.999, warp.SLEW_SCALES[0]),
    (warp.SLEW_SCALES[0] * 1.001, warp.SLEW_SCALES[0] * 1.001),
    (warp.SLEW_SCALES[1] * 0.999, warp.SLEW_SCALES[1] * 0.999),
    (warp.SLEW_SCALES[1] * 1.001, warp.SLEW_SCALES[1]),
])
def test_slew_scale_is_clipped_to_its_range(ratio, expected):
    points = _scale_points({(10e-12, 2e-15): ratio, (10e-12, 6e-15): ratio})
    assert warp.slew_scale_of(BASE, *points) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_slew_scale_of_a_value_not_positive_or_not_finite_fails(value):
    points = _scale_points({})
    points[2][-1] = value
    with pytest.raises(warp.WarpError, match="no slew scale"):
        warp.slew_scale_of(BASE, *points)


@pytest.mark.parametrize("slew, load, value", [([], [], []), ([10e-12, 20e-12], [2e-15], [1e-10, 1e-10])])
def test_slew_scale_of_garbled_points_fails(slew, load, value):
    with pytest.raises(warp.WarpError, match="one point or more"):
        warp.slew_scale_of(BASE, slew, load, value)


@pytest.mark.parametrize("slew_scale", [0.7, 1.4])
def test_fit_at_a_slew_scale_gives_back_known_parameters(slew_scale, monkeypatch):
    monkeypatch.setattr(warp, "GAIN_PULL", 0.0)
    known = warp.Warp(1.1, 1.6, -12e-12, 0.02, slew_scale)
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = known.apply(BASE, slew, load)
    found = warp.fit(BASE, slew, load, value, slew_scale=slew_scale)
    assert found.slew_scale == slew_scale
    assert found.gain == pytest.approx(1.1, rel=1e-4)
    assert found.scale == pytest.approx(1.6, rel=1e-4)
    assert found.offset == pytest.approx(-12e-12, abs=1e-15)
    assert found.slope == pytest.approx(0.02, abs=1e-5)


def test_fit_without_a_slew_scale_keeps_m_of_one():
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = warp.Warp(0.9, 1.3, 2e-12, 0.0).apply(BASE, slew, load)
    assert warp.fit(BASE, slew, load, value).slew_scale == 1.0
    assert warp.fit(BASE, slew, load, value, scale=1.3).slew_scale == 1.0


@pytest.mark.parametrize("slew_scale, fails", [
    (warp.SLEW_SCALES[0], False),
    (warp.SLEW_SCALES[0] * 0.999, True),
    (warp.SLEW_SCALES[1], False),
    (warp.SLEW_SCALES[1] * 1.001, True),
])
def test_fit_refuses_a_slew_scale_past_its_range(slew_scale, fails):
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = warp.Warp(0.9, 1.3, 2e-12, 0.0).apply(BASE, slew, load)
    if fails:
        with pytest.raises(warp.WarpError, match="outside the slew scales"):
            warp.fit(BASE, slew, load, value, slew_scale=slew_scale)
    else:
        assert warp.fit(BASE, slew, load, value, slew_scale=slew_scale).slew_scale == slew_scale


def test_fit_reads_past_the_last_load():
    # k = 0.4 reads the largest training load, 60 fF, at 150 fF, past the base's last load of 128 fF
    known = warp.Warp(1.0, 0.4, 0.0, 0.0)
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = known.apply(BASE, slew, load)
    found = warp.fit(BASE, slew, load, value)
    assert found.scale == pytest.approx(0.4, rel=1e-3)
    assert np.max(warp.shares(found, BASE, slew, load, value)) < 0.01


# the pull of k towards a given one

def _bent_points():
    """Points a little off the base's shape, so that the k of least misses is not exact."""
    slew, load, _ = warp.points(TRAINING_SLEWS, TRAINING_LOADS, np.zeros((4, 4)))
    value = warp.Warp(1.05, 1.3, 3e-12, 0.0).apply(BASE, slew, load) * (1 + 0.01 * np.sin(np.arange(16)))
    return slew, load, value


@pytest.mark.parametrize("near", [0.8, 2.5])
def test_near_pulls_k_towards_it(near):
    points = _bent_points()
    alone = warp.fit(BASE, *points).scale
    pulled = warp.fit(BASE, *points, near=near).scale
    assert min(alone, near) < pulled < max(alone, near)
    assert abs(math.log(pulled / near)) < abs(math.log(alone / near))


def test_near_without_a_pull_changes_nothing(monkeypatch):
    points = _bent_points()
    monkeypatch.setattr(warp, "SCALE_PULL", 0.0)
    assert warp.fit(BASE, *points, near=2.5) == warp.fit(BASE, *points)


def test_near_at_the_best_k_keeps_it():
    points = _bent_points()
    alone = warp.fit(BASE, *points).scale
    assert warp.fit(BASE, *points, near=alone).scale == pytest.approx(alone, rel=1e-6)


@pytest.mark.parametrize("near", [0.0, -1.3, float("nan")])
def test_near_not_positive_fails(near):
    with pytest.raises(warp.WarpError, match="must be positive"):
        warp.fit(BASE, *_bent_points(), near=near)
