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
    assert refinement.bound(100e-12) == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert refinement.bound(40e-12) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert refinement.bound(39e-12) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert refinement.bound(41e-12) == pytest.approx(2.05e-12, rel=1e-6, abs=0)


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


# a 2 x 2 grid whose four corners all differ, with a twist that a plane would not hold
GRID_1, GRID_2 = [0.0, 2.0], [0.0, 1.0]
CORNERS = [[100e-12, 120e-12], [140e-12, 175e-12]]


def _bilinear(x, y):
    return refinement.interpolate(GRID_1, GRID_2, CORNERS, x, y)


def _bumped(share, on_slew_midpoint):
    """The grid's own surface, plus a bump at one axis midpoint of this share of a quarter of the bound."""
    def truth(x, y):
        base = _bilinear(x, y)
        if (x == 1.0) if on_slew_midpoint else (y == 0.5):
            # the bound is taken on the measured value, so solve for the bump that includes itself
            quarter = share * refinement.REFINE_SHARE * refinement.ARC_ERROR_PCT / 100
            return base / (1 - quarter)
        return base
    return truth


def test_the_grid_surface_itself_gives_no_miss():
    found = refinement.misses(GRID_1, GRID_2, {"t": CORNERS}, _probe(GRID_1, GRID_2, _bilinear))
    assert found == []


def test_refinement_adds_a_midpoint_just_past_a_quarter_of_the_bound():
    for share, expect_miss in ((0.98, False), (1.02, True)):
        truth = _bumped(share, on_slew_midpoint=True)
        found = refinement.misses(GRID_1, GRID_2, {"t": CORNERS}, _probe(GRID_1, GRID_2, truth))
        assert bool(found) == expect_miss, share
    add_1, _ = refinement.additions(GRID_1, GRID_2, found)
    assert add_1 == [1.0]
    assert {tag for _, _, tag, *_ in found} == {("slew", 0), ("cell", 0, 0)}


def test_a_bend_in_load_splits_the_load_axis_and_its_cell_centre_splits_slew():
    truth = _bumped(1.5, on_slew_midpoint=False)
    found = refinement.misses(GRID_1, GRID_2, {"t": CORNERS}, _probe(GRID_1, GRID_2, truth))
    assert {tag for _, _, tag, *_ in found} == {("load", 0), ("cell", 0, 0)}
    add_1, add_2 = refinement.additions(GRID_1, GRID_2, found)
    assert add_2 == [0.5]
    # the cell centre lies on the bend as well, and a centre miss splits both axes
    assert add_1 == [1.0]


def test_worst_miss_is_the_largest_share_of_its_bound_in_either_order():
    # 6 ps off a 400 ps value is 0.3 of its 20 ps bound; 1 ps off a 20 ps value is 0.5 of its 2 ps bound
    large_absolute = (1.0, 1.0, ("slew", 0), "cell_rise", 406e-12, 400e-12)
    large_share = (2.0, 2.0, ("load", 0), "rise_transition", 21e-12, 20e-12)
    for found in ([large_absolute, large_share], [large_share, large_absolute]):
        assert refinement.worst_miss(found) is large_share
