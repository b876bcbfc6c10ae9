import math

import numpy as np
import pytest

from reflop.characterise.power import EnergyTable
from reflop.model import dataset, warp

# a flat base of 20 ps under the identity warp, so a point d ps above it leaves d / 2 of the bound,
# because 5% of anything under 40 ps is below the 2 ps floor
FLAT = 20e-12
IDENTITY = warp.IDENTITY.vector()
SLEWS = [10e-12, 100e-12]
LOADS = [1e-15, 10e-15]
BASE = warp.Table.of(SLEWS, LOADS, [[FLAT, FLAT], [FLAT, FLAT]])


def _warp_row(grid, centre, reference):
    """A warp row on the 2 x 2 grid, one centre and the reference point, each given as ps above the base."""
    slew, load, _ = warp.points(SLEWS, LOADS, np.zeros((2, 2)))
    return dataset.Row("v", "c", ("warp", "clock_to_output", "cell_rise"), "CLK->Q cell_rise", {}, IDENTITY,
                       {"base": BASE,
                        "grid": (slew, load, FLAT + np.asarray(grid) * 1e-12),
                        "centres": (np.array([55e-12]), np.array([5.5e-15]), np.array([FLAT + centre * 1e-12])),
                        "reference": (np.array([20e-12]), np.array([2e-15]), np.array([FLAT + reference * 1e-12]))})


EVERYWHERE = ("grid", "centres", "reference")


# the worst of a warp over its parts

@pytest.mark.parametrize("grid, centre, reference, share, where", [
    ([1.6, 0.2, 0.4, 0.6], 1.0, 0.6, 0.8, "grid 0.01 ns 0.001 pF"),
    ([0.6, 0.2, 0.4, 1.6], 1.0, 0.6, 0.8, "grid 0.1 ns 0.01 pF"),
    ([0.2, 0.4, 0.6, 0.8], 1.6, 0.6, 0.8, "centres 0.055 ns 0.0055 pF"),
    ([0.2, 0.4, 0.6, 0.8], 0.6, 1.6, 0.8, "reference 0.02 ns 0.002 pF"),
])
def test_warp_worst_in_each_part_and_at_each_end(grid, centre, reference, share, where):
    found = dataset.warp_shares(_warp_row(grid, centre, reference), IDENTITY, EVERYWHERE)
    assert found[0] == pytest.approx(share)
    assert found[1] == where


def test_warp_worst_below_the_base_counts_too():
    found = dataset.warp_shares(_warp_row([0.2, -1.8, 0.4, 0.6], 1.0, 0.6), IDENTITY, EVERYWHERE)
    assert found[0] == pytest.approx(0.9)
    assert found[1] == "grid 0.01 ns 0.01 pF"


def test_a_fit_scores_the_grid_alone():
    row = _warp_row([0.2, 0.4, 0.6, 0.8], 1.6, 1.2)
    assert dataset.share_of(row, IDENTITY) == (pytest.approx(0.4), "grid 0.1 ns 0.01 pF")
    assert dataset.share_of(row, IDENTITY, everywhere=True) == (pytest.approx(0.8), "centres 0.055 ns 0.0055 pF")


def test_a_warp_just_past_the_bound():
    within = dataset.warp_shares(_warp_row([0.2, 0.4, 2.0, 0.6], 0.0, 0.0), IDENTITY, EVERYWHERE)
    past = dataset.warp_shares(_warp_row([0.2, 0.4, 2.02, 0.6], 0.0, 0.0), IDENTITY, EVERYWHERE)
    assert within[0] == pytest.approx(1.0) and past[0] == pytest.approx(1.01)
    assert within[1] == past[1] == "grid 0.1 ns 0.001 pF"


def test_a_point_off_the_base_index_scores_infinite():
    row = _warp_row([0.2, 0.4, 0.6, 0.8], 0.0, 0.0)
    row.check["centres"] = (np.array([55e-12]), np.array([20e-15]), np.array([FLAT]))
    share, where = dataset.warp_shares(row, IDENTITY, EVERYWHERE)
    assert share == math.inf
    assert where.startswith("centres: load")


@pytest.mark.parametrize("part", EVERYWHERE)
def test_a_direct_value_not_finite_scores_infinite(part):
    row = _warp_row([0.2, 0.4, 0.6, 0.8], 0.6, 0.6)
    slew, load, value = row.check[part]
    value = value.copy()
    value[-1] = math.nan
    row.check[part] = (slew, load, value)
    share, where = dataset.warp_shares(row, IDENTITY, EVERYWHERE)
    assert share == math.inf
    assert where.startswith(part)


def test_a_prediction_not_finite_scores_infinite():
    row = _warp_row([0.2, 0.4, 0.6, 0.8], 0.6, 0.6)
    share, where = dataset.warp_shares(row, [0.0, math.nan, 0.0, 0.0], EVERYWHERE)
    assert share == math.inf
    assert where.startswith("grid")


def test_a_part_without_points_scores_infinite():
    row = _warp_row([0.2, 0.4, 0.6, 0.8], 0.6, 0.6)
    row.check["centres"] = (np.array([]), np.array([]), np.array([]))
    assert dataset.warp_shares(row, IDENTITY, EVERYWHERE) == (math.inf, "centres: no points")


# the worst of an energy ratio over its points

ENERGY_SLEWS = [10e-12, 100e-12, 1.5e-9]
ENERGY_LOADS = [0.5e-15, 5e-15, 160e-15]
ENERGY_BASE = EnergyTable("Q", "CLK", "", ENERGY_SLEWS, ENERGY_LOADS, [[20e-15] * 3] * 3, [[20e-15] * 3] * 3)


def _energy_row(above):
    """An energy row on three points of the base's diagonal, each given as fJ above a flat 20 fJ."""
    points = (np.array(ENERGY_SLEWS), np.array(ENERGY_LOADS), 20e-15 + np.asarray(above, dtype=float) * 1e-15)
    return dataset.Row("v", "c", ("energy", "clock_to_output", "rise"), "CLK->Q rise", {}, [1.0],
                       {"base": ENERGY_BASE, "edge": "rise", "points": points})


@pytest.mark.parametrize("above, where", [
    ([1.6, 0.4, 0.6], "0.01 ns 0.0005 pF"),
    ([0.4, 1.6, 0.6], "0.1 ns 0.005 pF"),
    ([0.4, 0.6, -1.6], "1.5 ns 0.16 pF"),
])
def test_energy_worst_at_each_point(above, where):
    # 5% of 21.6 fJ is under the 2 fJ floor
    assert dataset.energy_share(_energy_row(above), [1.0]) == (pytest.approx(0.8), where)


def test_energy_just_past_the_bound():
    assert dataset.energy_share(_energy_row([0.4, 2.0, 0.6]), [1.0])[0] == pytest.approx(1.0)
    assert dataset.energy_share(_energy_row([0.4, 2.02, 0.6]), [1.0])[0] == pytest.approx(1.01)


def test_energy_not_finite_scores_infinite():
    share, where = dataset.energy_share(_energy_row([0.4, math.nan, 0.6]), [1.0])
    assert share == math.inf
    assert where == "0.1 ns 0.005 pF"


def test_energy_without_points_scores_infinite():
    row = _energy_row([0.4, 0.6, 0.8])
    row.check["points"] = (np.array([]), np.array([]), np.array([]))
    assert dataset.energy_share(row, [1.0]) == (math.inf, "no points")


# targets that carry across cells

REFERENCE_SLEW, REFERENCE_LOAD = dataset.REFERENCE
# a rise table reading 200 ps at the reference condition, and a fall table reading 150 ps there
RISE_BASE = warp.Table.of([10e-12, 100e-12], [1e-15, 10e-15], [[180e-12, 200e-12], [180e-12, 200e-12]])
FALL_BASE = warp.Table.of([10e-12, 100e-12], [1e-15, 10e-15], [[130e-12, 150e-12], [130e-12, 150e-12]])


def _frame_row(base, name="cell_rise", output=1.2, timing_type="rising_edge", key="CLK->Q rising_edge"):
    frame = dataset.warp_frame(base, {"clkbuf": 1.4, "output": output}, timing_type, key, name)
    return dataset.Row("v", "c", ("warp", "clock_to_output", name), f"{key} {name}", {}, [], {"base": base},
                       frame)


def test_the_reference_value_is_read_off_the_base():
    # 5 fF lies 4/9 of the way from 1 to 10 fF
    assert _frame_row(RISE_BASE).frame["value"] == pytest.approx(180e-12 + 20e-12 * 4 / 9)


def test_a_warp_target_by_hand_and_back():
    row = _frame_row(RISE_BASE)
    reference = 180 + 20 * 4 / 9
    found = warp.Warp(1.1, 1.5, -20e-12, 0.1)
    target = dataset.to_target(row, found.vector())
    # log k over the output scale; o0 and o1 at the reference slew as shares of the reference value
    assert target == pytest.approx([math.log(1.1), math.log(1.5 / 1.2), -20 / reference,
                                    0.1 * REFERENCE_SLEW * 1e12 / reference, 0.0])
    assert dataset.from_target(row, target) == pytest.approx(found.vector())


def test_a_warp_target_is_taken_against_its_own_table():
    # the fall table's reference value is not the rise table's, so a swapped edge moves the offset
    found = warp.Warp(1.0, 1.2, 10e-12, 0.0).vector()
    rise = dataset.to_target(_frame_row(RISE_BASE), found)
    fall = dataset.to_target(_frame_row(FALL_BASE, "cell_fall"), found)
    assert rise[2] == pytest.approx(10 / (180 + 20 * 4 / 9))
    assert fall[2] == pytest.approx(10 / (130 + 20 * 4 / 9))
    assert dataset.from_target(_frame_row(FALL_BASE, "cell_fall"), rise) != pytest.approx(found)


def test_a_warp_frame_without_an_output_stage_or_value_fails():
    with pytest.raises(dataset.DatasetError, match="output stage"):
        dataset.warp_frame(RISE_BASE, {"clkbuf": 1.0}, "rising_edge", "CLK->Q rising_edge", "cell_rise")
    zero = warp.Table.of([10e-12, 100e-12], [1e-15, 10e-15], [[0.0, 0.0], [0.0, 0.0]])
    with pytest.raises(dataset.DatasetError, match="reference condition"):
        dataset.warp_frame(zero, {"output": 1.0}, "rising_edge", "CLK->Q rising_edge", "cell_rise")


def test_other_rows_are_their_own_targets():
    row = dataset.Row("v", "c", ("leakage", "q0"), "!Q", {}, [0.2], {})
    assert dataset.to_target(row, [0.2]) == [0.2]
    assert dataset.from_target(row, [0.2]) == [0.2]


# labels from the predicted figures

def _label_rows():
    """A clock arc and a clear arc under the identity warp, two leakage states and the clock's own energy."""
    rows = [_frame_row(RISE_BASE), _frame_row(FALL_BASE, "cell_fall"),
            _frame_row(warp.Table.of([10e-12, 100e-12], [1e-15, 10e-15], [[400e-12] * 2] * 2), "cell_fall",
                       timing_type="clear", key="RESET_B->Q clear")]
    vectors = [warp.IDENTITY.vector()] * 3
    for power in (10e-12, 30e-12):
        rows.append(dataset.Row("v", "c", ("leakage", "q0"), "s", {}, [], {}, {"power": power}))
        vectors.append([math.log(1.5)])
    clock = EnergyTable("CLK", "", "", [10e-12, REFERENCE_SLEW, 1.5e-9], [],
                        [[20e-15], [24e-15], [30e-15]], [[10e-15], [12e-15], [14e-15]])
    for edge, ratio in (("rise", 1.25), ("fall", 0.5)):
        rows.append(dataset.Row("v", "c", ("energy", "clock_pin", edge), f"CLK {edge}", {}, [],
                                {"base": clock, "edge": edge}, {"clock": True}))
        vectors.append([ratio])
    return rows, vectors


def test_labels_from_direct_tables_equal_the_sweeps():
    from types import SimpleNamespace

    from reflop.characterise import labels

    rows, vectors = _label_rows()
    found = dataset.predicted_labels(rows, vectors)
    # the sweep's own rules on the same figures: the clear arc is no delay label
    samples = [SimpleNamespace(timing_type="rising_edge",
                               reference={"cell_rise": rows[0].frame["value"], "cell_fall": rows[1].frame["value"]}),
               SimpleNamespace(timing_type="clear", reference={"cell_fall": 400e-12})]
    assert (found["delay_rise"], found["delay_fall"]) == pytest.approx(labels.delays(samples))
    assert found["leakage"] == pytest.approx(1.5 * 20e-12)
    assert found["energy"] == pytest.approx((1.25 * 24e-15 + 0.5 * 12e-15) / 2)


def test_a_label_whose_figure_is_not_predicted_is_none():
    rows, vectors = _label_rows()
    vectors[0] = None
    vectors[3] = None
    found = dataset.predicted_labels(rows, vectors)
    assert found["delay_rise"] is None and found["leakage"] is None
    assert found["delay_fall"] == pytest.approx(rows[1].frame["value"])
