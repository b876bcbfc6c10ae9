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
    known = warp.Warp(0.9, 1.7, -3e-12, 0.015)
    again = warp.Warp.from_vector(known.vector())
    assert again.gain == pytest.approx(0.9) and again.scale == pytest.approx(1.7)
    assert again.offset == pytest.approx(-3e-12) and again.slope == pytest.approx(0.015)


@pytest.mark.parametrize("value, share", [(100e-12, 2.0 / 5.0), (20e-12, 2.0 / 2.0)])
def test_share_of_the_bound(value, share):
    # 5% of 100 ps is 5 ps; 5% of 20 ps is under the 2 ps floor
    off = warp.Warp(1.0, 1.0, 2e-12, 0.0)
    base = warp.Table.of([1e-12, 2e-12], [1e-15, 2e-15], [[value, value], [value, value]])
    assert warp.shares(off, base, [1e-12], [1e-15], [value])[0] == pytest.approx(share)


def test_identity_changes_nothing():
    assert warp.IDENTITY.apply(BASE, 50e-12, 8e-15) == pytest.approx(BASE.values[1, 2])
