import math
from pathlib import Path
from types import SimpleNamespace

import joblib
import numpy as np
import pytest

from reflop.characterise.power import EnergyTable
from reflop.model import dataset, features, fit, warp

CORNER = "tt_025C_1v80"


# energy: r E0(s, C)

SLEWS = [10e-12, 100e-12, 1.5e-9]
LOADS = [0.5e-15, 5e-15, 160e-15]
BASE_RISE = [[30e-15, 31e-15, 33e-15], [31e-15, 32e-15, 35e-15], [29e-15, 30e-15, 28e-15]]


def _arc_table(rise, slews=SLEWS, loads=LOADS):
    return EnergyTable("Q", "CLK", "", list(slews), list(loads), rise, rise)


def test_energy_ratio_of_an_arc_by_hand():
    base = _arc_table(BASE_RISE)
    slew, load, _ = warp.points(SLEWS, LOADS, np.zeros((3, 3)))
    value = 1.3 * np.asarray(BASE_RISE).ravel()
    value[-1] += 0.5e-15
    found, = dataset.energy_fit(base, "rise", slew, load, value)
    # least squares in shares of the bound: sum(E0 E / b^2) / sum(E0^2 / b^2)
    weight = np.maximum(0.05 * value, 2e-15)
    by_hand = np.sum(np.asarray(BASE_RISE).ravel() * value / weight ** 2) / np.sum(
        (np.asarray(BASE_RISE).ravel() / weight) ** 2)
    assert found == pytest.approx(by_hand, rel=1e-9)
    assert 1.3 < found < 1.31
    row = dataset.Row("v", "c", ("energy", "clock_to_output", "rise"), "CLK->Q rise", {}, [found],
                      {"base": base, "edge": "rise", "points": (slew, load, value)})
    share, where = dataset.energy_share(row, [found])
    assert where == "1.5 ns 0.16 pF"
    assert share == pytest.approx(abs(found * 28e-15 - value[-1]) / max(0.05 * value[-1], 2e-15))


def test_energy_of_a_pin_table_is_a_ratio_alone():
    base = EnergyTable("CLK", "", "", [10e-12, 1.5e-9], [], [[20e-15], [22e-15]], [[30e-15], [31e-15]])
    slew = np.array([10e-12, 0.755e-9, 1.5e-9])
    # the middle slew reads halfway between the table's two points
    assert dataset.energy_at(base, "fall", slew, np.zeros(3)) == pytest.approx([30e-15, 30.5e-15, 31e-15])
    value = 1.25 * dataset.energy_at(base, "rise", slew, np.zeros(3))
    assert dataset.energy_fit(base, "rise", slew, np.zeros(3), value) == pytest.approx([1.25])


def test_energy_of_a_base_that_is_zero_fails():
    base = EnergyTable("CLK", "", "", [10e-12, 1.5e-9], [], [[0.0], [0.0]], [[0.0], [0.0]])
    with pytest.raises(dataset.DatasetError, match="zero"):
        dataset.energy_fit(base, "rise", np.array([10e-12]), np.zeros(1), np.array([1e-15]))


def _row(kind, value, base, group=None):
    return dataset.Row("v", "c", group or (kind, "clock", "rise"), "CLK rise", {}, [0.0], {"base": base, "value": value})


@pytest.mark.parametrize("kind, base", [("capacitance", 2e-15), ("leakage", 1000e-12)])
def test_a_ratio_just_past_its_bound(kind, base):
    # the bound is 5% of the direct value, which lies below the prediction here
    def direct(share):
        return base / (1 + 0.05 * share)
    assert dataset.share_of(_row(kind, direct(0.99), base), [0.0])[0] == pytest.approx(0.99)
    assert dataset.share_of(_row(kind, direct(1.02), base), [0.0])[0] == pytest.approx(1.02)


def test_leakage_under_the_floor_is_held_to_20_pw():
    row = _row("leakage", 30e-12, 10e-12)
    assert dataset.share_of(row, [0.0])[0] == pytest.approx(20e-12 / 20e-12)


def test_label_bounds_follow_their_kind():
    delay = dataset.Row("v", "c", ("label", "delay_rise"), "delay_rise", {}, [0.0],
                        {"base": 100e-12, "value": 110e-12})
    energy = dataset.Row("v", "c", ("label", "energy"), "energy", {}, [0.0], {"base": 20e-15, "value": 21e-15})
    assert dataset.share_of(delay, [0.0])[0] == pytest.approx(10e-12 / 5.5e-12)
    assert dataset.share_of(energy, [0.0])[0] == pytest.approx(1e-15 / 2e-15)


# the regressors

def _synthetic(count=12, seed=3, cells=("cell",)):
    generator = np.random.default_rng(seed)
    variant_features, rows = {}, []
    for k in range(count):
        name = f"variant{k}"
        values = generator.uniform(0.4, 1.2, len(features.FEATURE_NAMES))
        variant_features[name] = dict(zip(features.FEATURE_NAMES, values))
        target = [0.3 * values[0] - 0.2 * values[5]]
        rows.append(dataset.Row(name, cells[k % len(cells)], ("capacitance", "clock", "rise"), "CLK rise", {},
                                target, {"base": 2e-15, "value": 2e-15 * math.exp(target[0])}))
    return variant_features, rows


def test_two_fits_with_one_seed_are_equal():
    variant_features, rows = _synthetic()
    first = fit.train("sizing", rows, variant_features, seed=0, log=lambda *_: None)
    second = fit.train("sizing", rows, variant_features, seed=0, log=lambda *_: None)
    matrix = fit.matrix_of(rows, variant_features, [])
    for text in first:
        assert first[text].family == second[text].family
        assert first[text].scores == second[text].scores
        assert np.array_equal(first[text].predict(matrix), second[text].predict(matrix))


def test_a_linear_target_is_fitted_within_its_bound():
    variant_features, rows = _synthetic(count=60)
    models = fit.train("sizing", rows[:56], variant_features, log=lambda *_: None)
    for row, (vector, _) in zip(rows[56:], fit.predict_rows(_model(models), rows[56:], variant_features)):
        assert dataset.share_of(row, vector)[0] < 1.0


# the worst over the cross-validation folds

def _scored(figures):
    """One row per variant whose share is given, whatever the fold predicts for it."""
    variant_features, rows = _synthetic(count=len(figures))
    for row, figure in zip(rows, figures):
        row.check = {"share": figure}
    return variant_features, rows


@pytest.mark.parametrize("figures, worst, mean", [
    ([1.3, 0.2, 0.4, 0.5, 0.3, 0.1], 1.3, 2.8 / 6),
    ([0.1, 0.3, 0.5, 0.4, 0.2, 1.3], 1.3, 2.8 / 6),
    ([math.inf, 0.2, 0.4, 0.5, 0.3, 0.1], math.inf, 1.5 / 5),
    ([0.1, 0.3, 0.5, 0.4, 0.2, math.inf], math.inf, 1.5 / 5),
])
def test_cross_validation_takes_the_worst_row_in_either_order(figures, worst, mean, monkeypatch):
    monkeypatch.setattr(dataset, "share_of", lambda row, vector, everywhere=False: (row.check["share"], ""))
    variant_features, rows = _scored(figures)
    matrix = fit.matrix_of(rows, variant_features, [])
    targets = np.asarray([row.target for row in rows])
    scores = fit.cross_validate(rows, matrix, targets)
    assert sorted(scores) == sorted(f"{family} pooled" for family in fit.FAMILIES)
    for family in fit.FAMILIES:
        assert scores[f"{family} pooled"] == (worst, pytest.approx(mean))


def test_a_group_of_too_few_variants_fails():
    variant_features, rows = _synthetic(count=2)
    with pytest.raises(fit.FitError, match="training variants"):
        fit.train("sizing", rows, variant_features, log=lambda *_: None)


def test_a_feature_not_finite_fails():
    variant_features, rows = _synthetic()
    variant_features["variant3"][features.FEATURE_NAMES[0]] = float("inf")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.matrix_of(rows, variant_features, [])


def _model(groups, corner=CORNER, split="sizing", box=None):
    import sklearn

    return fit.Model(corner, split, "", "abc1234", sklearn.__version__, 0, "build/sweep/x.json", "abc1234",
                     list(features.FEATURE_NAMES), [], {}, groups, {}, [], {} if box is None else box, fit.TARGETS)


def test_a_role_no_training_cell_has_is_not_guessed():
    variant_features, rows = _synthetic()
    models = fit.train("sizing", rows, variant_features, log=lambda *_: None)
    untrained = dataset.Row("variant0", "cell", ("warp", "data_to_output", "cell_rise"), "D->Q cell_rise", {},
                            [0.0] * 4, {})
    (vector, reason), = fit.predict_rows(_model(models), [untrained], variant_features)
    assert vector is None
    assert "warp data_to_output cell_rise" in reason


# the stored model

def test_a_missing_model_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.load(tmp_path / "sizing.joblib", CORNER, "sizing")


def test_a_garbled_model_fails(tmp_path):
    path = tmp_path / "sizing.joblib"
    path.write_bytes(b"not a pickle at all")
    with pytest.raises(fit.FitError, match="not readable"):
        fit.load(path, CORNER, "sizing")


def test_a_model_of_another_corner_or_split_fails(tmp_path):
    path = fit.save(_model({}, corner="ss_100C_1v60"), tmp_path / "sizing.joblib")
    with pytest.raises(fit.FitError, match="corner ss_100C_1v60"):
        fit.load(path, CORNER, "sizing")
    path = fit.save(_model({}, split="topology"), tmp_path / "other.joblib")
    with pytest.raises(fit.FitError, match="split topology"):
        fit.load(path, CORNER, "sizing")


def test_a_model_stored_without_its_trained_box_fails(tmp_path):
    model = _model({})
    model.box = None
    path = fit.save(model, tmp_path / "sizing.joblib")
    with pytest.raises(fit.FitError, match="box of scales"):
        fit.load(path, CORNER, "sizing")


def test_the_trained_box_spans_each_stage_in_either_order():
    from types import SimpleNamespace

    small = SimpleNamespace(cell="a", effective={"clkbuf": 0.7, "output": 2.1})
    large = SimpleNamespace(cell="a", effective={"clkbuf": 2.3, "output": 0.69})
    other = SimpleNamespace(cell="b", effective={"clkbuf": 1.0})
    for order in ([small, large, other], [other, large, small]):
        assert fit.trained_box(order) == {"a": {"clkbuf": [0.7, 2.3], "output": [0.69, 2.1]},
                                          "b": {"clkbuf": [1.0, 1.0]}}


def test_a_file_of_something_else_fails(tmp_path):
    path = tmp_path / "sizing.joblib"
    joblib.dump({"corner": CORNER}, path)
    with pytest.raises(fit.FitError, match="no reflop model"):
        fit.load(path, CORNER, "sizing")


def test_model_paths():
    assert fit.model_path(Path("build"), CORNER, "sizing") == Path("build/models/tt_025C_1v80/sizing.joblib")
    assert fit.model_path(Path("build"), CORNER, "topology", "full") == \
        Path("build/models/tt_025C_1v80/topology.full.joblib")


def test_scale_spread_takes_least_and_greatest_in_either_order():
    def warp_row(k):
        return dataset.Row("v", "c", ("warp", "clock_to_output", "cell_rise"), "x", {},
                           [0.0, math.log(k), 0.0, 0.0], {})
    for order in ([0.8, 1.7, 1.2], [1.7, 1.2, 0.8]):
        spread = fit.scale_spread([warp_row(k) for k in order])
        assert spread["clock_to_output cell_rise"] == pytest.approx([0.8, 1.7])


# the warp alone, over every table of a variant: a flat 20 ps base under the identity warp,
# so a point d ps above the base leaves d / 2 of the bound

FLAT = 20e-12
FLAT_SLEWS = [10e-12, 100e-12]
FLAT_LOADS = [1e-15, 10e-15]
FLAT_BASE = warp.Table.of(FLAT_SLEWS, FLAT_LOADS, [[FLAT, FLAT], [FLAT, FLAT]])


def _warp_row(table, grid, centre=0.0):
    slew, load, _ = warp.points(FLAT_SLEWS, FLAT_LOADS, np.zeros((2, 2)))
    return dataset.Row("v", "c", ("warp", "clock_to_output", table), f"CLK->Q {table}", {},
                       warp.IDENTITY.vector(),
                       {"base": FLAT_BASE, "grid": (slew, load, FLAT + np.asarray(grid) * 1e-12),
                        "centres": (np.array([55e-12]), np.array([5.5e-15]), np.array([FLAT + centre * 1e-12])),
                        "reference": (np.array([20e-12]), np.array([2e-15]), np.array([FLAT]))})


# a label 100% off, which the warp residual must pass over
FAR_LABEL = dataset.Row("v", "c", ("label", "delay_rise"), "delay_rise", {}, [0.0],
                        {"base": 100e-12, "value": 200e-12})


@pytest.mark.parametrize("rise_grid, fall_centre, share, where", [
    ([0.2, 1.4, 0.4, 0.6], 1.8, 0.9, "CLK->Q cell_fall at centres 0.055 ns 0.0055 pF"),
    ([0.2, 1.8, 0.4, 0.6], 1.4, 0.9, "CLK->Q cell_rise at grid 0.01 ns 0.01 pF"),
])
def test_warp_residual_takes_the_worst_table_in_either_order(rise_grid, fall_centre, share, where):
    rise = _warp_row("cell_rise", rise_grid)
    fall = _warp_row("cell_fall", [0.2, 0.4, 0.6, 0.8], centre=fall_centre)
    for rows in ([FAR_LABEL, rise, fall], [fall, rise, FAR_LABEL]):
        found = fit.warp_residual(rows)
        assert found[0] == pytest.approx(share)
        assert found[1] == where


def test_warp_residual_of_a_point_off_the_base_is_infinite():
    off = _warp_row("cell_fall", [0.2, 0.4, 0.6, 0.8])
    off.check["reference"] = (np.array([20e-12]), np.array([20e-15]), np.array([FLAT]))
    for rows in ([off, _warp_row("cell_rise", [1.8, 0, 0, 0])], [_warp_row("cell_rise", [1.8, 0, 0, 0]), off]):
        share, where = fit.warp_residual(rows)
        assert share == math.inf
        assert where.startswith("CLK->Q cell_fall at reference: load")


def test_warp_residual_without_warp_rows_fails():
    with pytest.raises(fit.FitError, match="no table"):
        fit.warp_residual([FAR_LABEL])


def test_a_warp_residual_just_past_its_share_is_listed():
    # 0.75 of the bound is 1.5 ps above the flat base
    variants = [SimpleNamespace(name="within"), SimpleNamespace(name="past")]
    rows = {"within": [_warp_row("cell_rise", [0.2, 1.48, 0.4, 0.6])],
            "past": [_warp_row("cell_rise", [0.2, 1.52, 0.4, 0.6])]}
    lines = []
    residuals = fit.warp_report(variants, rows, lines.append)
    assert [item["share"] for item in residuals] == pytest.approx([0.74, 0.76])
    assert not lines[1].endswith("past the warp's share")
    assert lines[2].endswith("past the warp's share")
    assert lines[-1] == f"1 variants whose warp alone is past {warp.WARP_SHARE} of the bound: past 0.76"


def test_the_family_of_the_least_worst_row_is_chosen_in_either_order():
    # one family good on most rows and far off on one, against one even throughout
    uneven, even = (1.5, 0.39), (0.6, 0.6)
    assert fit.choice({"ridge pooled": uneven, "gaussian_process pooled": even,
                       "gradient_boosting pooled": (2.0, 1.0)}) == "gaussian_process pooled"
    assert fit.choice({"ridge pooled": even, "gaussian_process pooled": uneven,
                       "gradient_boosting pooled": (2.0, 1.0)}) == "ridge pooled"
    # a row read off the base's index rules its family out
    assert fit.choice({"ridge pooled": (math.inf, 0.1), "gaussian_process pooled": (3.0, 2.0),
                       "gradient_boosting pooled": (4.0, 1.0)}) == "gaussian_process pooled"
    # equal worst rows: the mean decides
    assert fit.choice({"ridge pooled": (0.8, 0.5), "gaussian_process pooled": (0.8, 0.3),
                       "gradient_boosting pooled": (0.9, 0.1)}) == "gaussian_process pooled"


def test_the_form_of_the_least_worst_row_is_chosen_in_either_order():
    pooled, own = (1.2, 0.3), (0.7, 0.5)
    assert fit.choice({"ridge pooled": pooled, "ridge own": own, "ridge corrected": (0.9, 0.2)}) == "ridge own"
    assert fit.choice({"ridge pooled": own, "ridge own": pooled, "ridge corrected": (0.9, 0.2)}) == "ridge pooled"


def test_a_model_of_other_targets_is_refused():
    variant_features, rows = _synthetic()
    models = fit.train("sizing", rows, variant_features, log=lambda *_: None)
    wider = dataset.Row("variant0", "cell", ("capacitance", "clock", "rise"), "CLK rise", {}, [0.0, 0.0], {})
    with pytest.raises(fit.FitError, match="fit again"):
        fit.predict_rows(_model(models), [wider], variant_features)


def test_a_model_fitted_on_the_old_targets_is_refused(tmp_path):
    model = _model({})
    model.targets = ""
    path = fit.save(model, tmp_path / "sizing.joblib")
    with pytest.raises(fit.FitError, match="other targets"):
        fit.load(path, CORNER, "sizing")


# per-cell terms

def test_a_per_cell_term_follows_what_the_pooled_regression_misses():
    # two cells that share a slope and differ by a constant: only a cell's own term sees the constant
    variant_features, rows = _synthetic(count=40, cells=("one", "other"))
    for row in rows:
        if row.cell == "other":
            row.target = [row.target[0] + 0.3]
            row.check["value"] = 2e-15 * math.exp(row.target[0])
    found = fit.fit_group(rows, variant_features, per_cell=True)
    assert found.form in ("corrected", "own")
    assert set(found.terms) == {"one", "other"}
    pooled = fit.fit_group(rows, variant_features, per_cell=False)
    assert pooled.form == "pooled" and not pooled.terms
    assert found.scores[f"{found.family} {found.form}"][0] < pooled.scores[f"{pooled.family} pooled"][0]


def test_a_per_cell_term_is_never_fitted_on_a_held_out_cell():
    variant_features, rows = _synthetic(count=12, cells=("one", "held"))
    with pytest.raises(fit.FitError, match="held-out cells held"):
        fit.fit_group(rows, variant_features, per_cell=False, held_out_cells=("held",))
    with pytest.raises(fit.FitError, match="held-out cells held"):
        fit.train("topology", rows, variant_features, log=lambda *_: None, held_out_cells=("held",))


def test_a_stored_model_with_a_planted_term_of_a_held_out_cell_is_refused():
    variant_features, rows = _synthetic(count=12, cells=("one",))
    group = fit.fit_group(rows, variant_features)
    group.form, group.terms = "own", {"held": group.regressors}
    model = _model({fit.group_text(group.group): group}, split="topology")
    with pytest.raises(fit.FitError, match="held-out cells held"):
        fit.check_terms(model, ["held"])
    # a topology model has no per-cell term of any cell
    group.terms = {"one": group.regressors}
    with pytest.raises(fit.FitError, match="only the sizing split"):
        fit.check_terms(model, ["held"])


def test_a_stage_the_cell_lacks_gives_no_infinite_ratio():
    # log(1 + W / W0) is 0 where the cell lacks the stage, so W / W0 is 0 and its inverse is left 0
    found = fit.expanded(["width_slave_n", "base_width_slave_n", "width_master_n"], [0.0, 0.0, math.log(3.0)])
    assert found == pytest.approx([0.0, 0.0, math.log(3.0), 0.0, 0.0, 2.0, 0.5])
    assert all(math.isfinite(value) for value in found)
