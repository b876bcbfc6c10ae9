import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from reflop.characterise import results, sweep
from reflop.characterise.sweep import arc_key
from reflop.model import dataset, evaluate, fit, split as splits

CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent / "build"


def _outcome(name, shares, labels=None):
    found = evaluate.Outcome(name, "cell")
    for k, (kind, share) in enumerate(shares):
        item = "delay_rise" if kind == "label" else f"item{k}"
        found.figures.append(evaluate.Figure(kind, item, share))
    found.labels = labels or {}
    return found


def test_mape_by_hand():
    assert evaluate.mape([(110.0, 100.0), (95.0, 100.0)]) == pytest.approx(7.5)


def test_mape_of_nothing_fails():
    with pytest.raises(evaluate.EvaluateError, match="no variant"):
        evaluate.mape([])


def test_worst_is_picked_in_either_order():
    first = _outcome("a", [("warp", 0.4), ("energy", 0.9)])
    second = _outcome("b", [("warp", 0.7), ("energy", 0.2)])
    for order in ([first, second], [second, first]):
        assert evaluate.worst_of(order, "warp")[:2] == (0.7, "b")
        assert evaluate.worst_of(order, "energy")[:2] == (0.9, "a")
    assert evaluate.worst_of([first], "leakage") is None
    assert first.worst.share == 0.9 and second.worst.share == 0.7


def test_a_share_just_past_the_bound_misses():
    assert _outcome("a", [("warp", 1.0)]).passed
    assert not _outcome("a", [("warp", 1.001)]).passed


PENDING = "reflop:sizing:cell__listed  misses its energy\nreflop:ring  not built yet\n"


def test_a_listed_miss_passes_and_an_unlisted_one_fails():
    listed = _outcome("cell__listed", [("energy", 1.4)])
    unlisted = _outcome("cell__other", [("energy", 1.4)])
    assert evaluate.unlisted_misses([listed, unlisted], PENDING) == [unlisted]


def test_the_gate_never_lets_a_miss_be_listed():
    table = _outcome("cell__listed", [("warp", 1.2)])
    energy = _outcome("cell__listed", [("energy", 1.2), ("warp", 0.5)])
    within = _outcome("cell__listed", [("energy", 0.9)])
    assert evaluate.unlisted_misses([table, energy, within], PENDING) == []
    assert evaluate.unlisted_misses([table, energy, within], PENDING, gate=True) == [table, energy]


def test_pending_rows_name_the_variant_and_its_figure():
    found = evaluate.Evaluation(CORNER, "sizing", "full", "abc1234", None,
                                [_outcome("cell__x", [("energy", 1.234)]), _outcome("cell__y", [("warp", 0.5)])], [])
    rows = evaluate.pending_rows(found)
    assert len(rows) == 1
    assert rows[0].startswith("reflop:sizing:cell__x ")
    assert "1.23 of the bound" in rows[0] and "--label full" in rows[0]


def _split(tmp_path, training, held_out):
    data = {"corner": CORNER, "sweep": {"file": "x", "commit": "abc"}, "seed": 7, "hold": 3,
            "family": "sky130_fd_sc_hd__sdfxtp_2", "left_out": [],
            "splits": {"sizing": {"training": training, "held_out": held_out, "anchors": [],
                                  "training_cells": ["c"], "held_out_cells": ["c"] if held_out else []}}}
    path = splits.split_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def _stored_model(tmp_path, training, corner=CORNER):
    import sklearn

    from reflop.model import features

    model = fit.Model(corner, "sizing", "", "abc1234", sklearn.__version__, 0, "x", "abc", list(features.FEATURE_NAMES),
                      training, {}, {}, {}, [])
    fit.save(model, fit.model_path(tmp_path, CORNER, "sizing"))


def test_an_empty_held_out_set_fails(tmp_path):
    _split(tmp_path, ["a", "b"], [])
    _stored_model(tmp_path, ["a", "b"])
    with pytest.raises(evaluate.EvaluateError, match="holds out no variant"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_model_trained_on_a_held_out_variant_fails(tmp_path):
    _split(tmp_path, ["a", "b"], ["c"])
    _stored_model(tmp_path, ["a", "b", "c"])
    with pytest.raises(evaluate.EvaluateError, match="trained on held-out variants: c"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_missing_model_fails(tmp_path):
    _split(tmp_path, ["a", "b"], ["c"])
    with pytest.raises(fit.FitError, match="missing"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_model_of_another_corner_fails(tmp_path):
    _split(tmp_path, ["a", "b"], ["c"])
    _stored_model(tmp_path, ["a", "b"], corner="ff_n40C_1v95")
    with pytest.raises(fit.FitError, match="corner ff_n40C_1v95"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_garbled_split_file_fails(tmp_path):
    _stored_model(tmp_path, ["a"])
    path = splits.split_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"corner": "tt_025C_1v80", "splits": ')
    with pytest.raises(splits.SplitError, match="not readable"):
        evaluate.run(CORNER, "sizing", tmp_path)


# on the flow's own sweep, split and model

def _built():
    model_path = fit.model_path(BUILD, CORNER, "sizing")
    if not model_path.exists():
        pytest.fail(f"{model_path} is missing; make check fits it before the built tests")
    return fit.load(model_path, CORNER, "sizing")


def _bilinear(index_1, index_2, values, slew, load):
    row = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew)
    column = max(k for k in range(len(index_2) - 1) if index_2[k] <= load)
    across_1 = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    across_2 = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return (values[row][column] * (1 - across_1) * (1 - across_2)
            + values[row + 1][column] * across_1 * (1 - across_2)
            + values[row][column + 1] * (1 - across_1) * across_2
            + values[row + 1][column + 1] * across_1 * across_2)


@pytest.mark.built
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_a_predicted_clock_to_q_delay_by_hand(table):
    model = _built()
    chosen = splits.load(BUILD, CORNER)["splits"]["sizing"]
    _, variants = sweep.load(BUILD, CORNER)
    variant = next(item for item in variants if item.name == chosen["held_out"][0])
    anchor = dataset.anchors([item for item in variants if item.cell == variant.cell], CORNER, BUILD)[variant.cell]
    found, rows = dataset.rows_of(variant, anchor)
    row = next(item for item in rows if item.group == ("warp", "clock_to_output", table))
    (vector, _), = fit.predict_rows(model, [row], {variant.name: found})
    gain, scale = math.exp(vector[0]), math.exp(vector[1])
    offset, slope = vector[2] * 1e-12, vector[3] * 1e-12 / 1e-9

    # the base table straight from the stored characterisation, read by hand at the reference point
    base = next(item for item in results.load(variant.cell, CORNER, BUILD).timing
                if item.related_pin == "CLK" and item.pin == "Q")
    sample = next(item for item in variant.arcs if arc_key(item) == arc_key(base))
    slew, load = sample.reference_point
    by_hand = gain * _bilinear(base.index_1, base.index_2, base.values[table], slew, load / scale) + offset + slope * slew
    direct = sample.reference[table]
    share = abs(by_hand - direct) / max(0.05 * direct, 2e-12)

    evaluated = evaluate.evaluate_variant(model, variant, anchor)
    figure = next(item for item in evaluated.figures if item.kind == "warp" and item.item.endswith(table))
    assert share <= figure.share + 1e-9
    assert dataset.warp_shares(row, vector, ("reference",))[0] == pytest.approx(share, rel=1e-9)
    # a factor of 2 or the other edge's table would miss by far
    assert abs(2 * by_hand - direct) / max(0.05 * direct, 2e-12) > 5


@pytest.mark.built
def test_the_stored_model_never_met_its_held_out_set():
    model = _built()
    chosen = splits.load(BUILD, CORNER)["splits"]["sizing"]
    assert not set(model.training) & set(chosen["held_out"])
    assert sorted(model.training) == sorted(chosen["training"])
