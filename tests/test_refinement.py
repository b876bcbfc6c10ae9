import pytest

from reflop.characterise import refinement

# a table whose four corners all differ, and not a plane, so that bilinear terms show
AXIS_1 = [1.0, 2.0, 4.0]
AXIS_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 9.0],
          [2.0, 7.0, 20.0],
          [5.0, 11.0, 40.0]]


def by_hand(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return f00 + u * (f10 - f00) + v * (f01 - f00) + u * v * (f11 - f10 - f01 + f00)


def test_grid_points_are_exact():
    for i, x in enumerate(AXIS_1):
        for j, y in enumerate(AXIS_2):
            assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    expected = by_hand(1.0, 2.0, 10.0, 20.0, 1.0, 2.0, 3.0, 7.0, 1.25, 17.0)
    assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, 1.25, 17.0) == pytest.approx(expected)
    assert expected == pytest.approx(1 + 0.25 * 1 + 0.7 * 2 + 0.25 * 0.7 * 3)


def test_last_interval_in_both_axes():
    expected = by_hand(2.0, 4.0, 20.0, 50.0, 7.0, 11.0, 20.0, 40.0, 3.5, 41.0)
    assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, 3.5, 41.0) == pytest.approx(expected)


def test_off_grid_in_one_axis_only():
    assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, 3.0, 10.0) == pytest.approx(3.5)
    assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, 2.0, 35.0) == pytest.approx(13.5)


def test_past_the_last_point_extrapolates_from_the_last_interval():
    assert refinement.interpolate(AXIS_1, AXIS_2, VALUES, 5.0, 10.0) == pytest.approx(6.5)


def test_axis_too_short_fails():
    with pytest.raises(refinement.TableError):
        refinement.interpolate([1.0], AXIS_2, [VALUES[0]], 1.0, 10.0)


def test_bound_is_five_percent_or_two_ps():
    assert refinement.bound(100e-12) == pytest.approx(5e-12)
    assert refinement.bound(40e-12) == pytest.approx(2e-12)
    assert refinement.bound(39e-12) == pytest.approx(2e-12)
    assert refinement.bound(41e-12) == pytest.approx(2.05e-12)


def test_bound_matches_the_locked_limits():
    import tomllib
    from pathlib import Path

    limits = tomllib.loads((Path(__file__).parent.parent / "signoff" / "characterised.limits.toml").read_text())
    assert limits["limits"]["arc_error_pct"] == refinement.ARC_ERROR_PCT
    assert limits["limits"]["arc_error_ps"] == refinement.ARC_ERROR_PS


def test_probes_cover_axis_midpoints_and_cell_centres():
    points = refinement.probes([1.0, 3.0], [10.0, 30.0])
    assert (2.0, 10.0, ("slew", 0)) in points
    assert (1.0, 20.0, ("load", 0)) in points
    assert (2.0, 20.0, ("cell", 0, 0)) in points
    assert len(points) == 2 + 2 + 1


def _probe(axis_1, axis_2, truth):
    return [((x, y, tag), {"t": truth(x, y)}) for x, y, tag in refinement.probes(axis_1, axis_2)]


def test_refinement_adds_a_midpoint_just_past_a_quarter_of_the_bound():
    axis_1, axis_2 = [0.0, 2.0], [0.0, 1.0]
    grid = {"t": [[100e-12, 100e-12], [100e-12, 100e-12]]}
    quarter = refinement.REFINE_SHARE * refinement.bound(100e-12)

    # a bump at the slew midpoint a little under, then a little over, a quarter of the bound
    for height, expect_miss in ((0.98 * quarter, False), (1.02 * quarter, True)):
        def truth(x, y, height=height):
            return 100e-12 + (height if x == 1.0 else 0.0)
        found = refinement.misses(axis_1, axis_2, grid, _probe(axis_1, axis_2, truth))
        assert bool(found) == expect_miss
        if expect_miss:
            add_1, add_2 = refinement.additions(axis_1, axis_2, found)
            assert add_1 == [1.0]


def test_refinement_splits_only_the_axis_that_bends():
    axis_1, axis_2 = [0.0, 2.0], [0.0, 2.0]
    grid = {"t": [[100e-12, 100e-12], [100e-12, 100e-12]]}

    def truth(x, y):
        return 100e-12 + (10e-12 if y == 1.0 else 0.0)

    found = refinement.misses(axis_1, axis_2, grid, _probe(axis_1, axis_2, truth))
    add_1, add_2 = refinement.additions(axis_1, axis_2, found)
    assert add_2 == [1.0]
    assert add_1 == [1.0]      # the cell centre misses too, so both axes split there
    assert all(tag[0] in ("load", "cell") for _, _, tag, *_ in found)
