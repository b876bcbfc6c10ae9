import dataclasses
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from reflop import cli
from reflop.characterise import labels, results, sweep
from reflop.characterise.sweep import arc_key
from reflop.model import dataset, distance, evaluate, fit, split as splits

CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent / "build"
PREFIX = "sky130_fd_sc_hd__"
CELL = PREFIX + "dfxtp_1"
FAMILY = PREFIX + "sdfxtp_2"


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
    assert evaluate.unlisted_misses([listed, unlisted], PENDING, "sizing") == [unlisted]


def test_the_gate_never_lets_a_miss_be_listed():
    table = _outcome("cell__listed", [("warp", 1.2)])
    energy = _outcome("cell__listed", [("energy", 1.2), ("warp", 0.5)])
    within = _outcome("cell__listed", [("energy", 0.9)])
    assert evaluate.unlisted_misses([table, energy, within], PENDING, "sizing") == []
    assert evaluate.unlisted_misses([table, energy, within], PENDING, "sizing", gate=True) == [table, energy]


def test_a_miss_is_lifted_only_by_its_own_key():
    miss = _outcome("cell__x", [("warp", 1.3)])
    others = ("reflop:topology:cell__x  misses its prediction\n"
              "reflop:warp:cell__x  the warp alone leaves 0.83\n"
              "reflop:sizing:cell__x_2  another variant whose name begins with it\n"
              "reflop:fresh:cell__x  a score of another sweep\n"
              "# reflop:sizing:cell__x  a comment is no row\n")
    assert evaluate.unlisted_misses([miss], others, "sizing") == [miss]
    assert evaluate.unlisted_misses([miss], others + "reflop:sizing:cell__x  misses\n", "sizing") == []
    assert evaluate.unlisted_misses([miss], others, "topology") == []
    assert evaluate.unlisted_misses([miss], others, "fresh") == []
    assert evaluate.unlisted_misses([miss], others, "function") == [miss]


def test_pending_rows_name_the_variant_and_its_figure():
    found = evaluate.Evaluation(CORNER, "sizing", "full", "abc1234", None,
                                [_outcome("cell__x", [("energy", 1.234)]), _outcome("cell__y", [("warp", 0.5)])], [])
    rows = evaluate.pending_rows(found)
    assert len(rows) == 1
    assert rows[0].startswith("reflop:sizing:cell__x ")
    assert "1.23 of the bound" in rows[0] and "--label full" in rows[0]


def _name(cell, index, first=100):
    return cell if index == 0 else f"{cell}__c{first + index}_m100_s100_o100"


def _cell(name):
    return PREFIX + name[len(PREFIX):].split("__")[0]


def _sweep(work, cells=(CELL,), count=3, label=None, first=100, failed=()):
    """A stored sweep of each cell's unmodified run and count variants, named from first on."""
    variants = []
    for cell in cells:
        for index in range(count + 1):
            name = _name(cell, index, first)
            broken = name in failed
            result = sweep.VariantResult(name, cell, CORNER, index, "", "", {}, {}, [],
                                         "failed" if broken else "characterised", "a deck failed" if broken else "",
                                         labels={} if broken else {item: 1.0 for item in labels.NAMES})
            variants.append(dataclasses.asdict(result))
    path = sweep.sweep_path(work, CORNER, label)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": CORNER, "seed": 7, "count": count, "commit": "abc", "cells": {},
                                "variants": variants}))
    return [variant["name"] for variant in variants]


def _split(tmp_path, training, held_out, name="sizing", anchors=(), cells=(CELL,)):
    _sweep(tmp_path, cells)
    sets = {"training": training, "held_out": held_out, "anchors": list(anchors),
            "training_cells": list(dict.fromkeys(map(_cell, training))),
            "held_out_cells": list(dict.fromkeys(map(_cell, held_out)))}
    made = {"seed": 7, "hold": 3, "family": FAMILY, "left_out": [], "splits": {name: sets}}
    splits.save(made, tmp_path, CORNER, None, {"commit": "abc"})


def _stored_model(tmp_path, training, corner=CORNER, split="sizing", anchors=None):
    import sklearn

    from reflop.model import features

    model = fit.Model(corner, split, "", "abc1234", sklearn.__version__, 0, "x", "abc", list(features.FEATURE_NAMES),
                      training, anchors or {}, {}, {}, [], {}, fit.TARGETS)
    fit.save(model, fit.model_path(tmp_path, CORNER, split))


def test_an_empty_held_out_set_fails(tmp_path):
    _split(tmp_path, [CELL, _name(CELL, 1)], [])
    _stored_model(tmp_path, [CELL, _name(CELL, 1)])
    with pytest.raises(evaluate.EvaluateError, match="holds out no variant"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_model_trained_on_a_held_out_variant_fails(tmp_path):
    _split(tmp_path, [CELL, _name(CELL, 1)], [_name(CELL, 2)])
    _stored_model(tmp_path, [CELL, _name(CELL, 1), _name(CELL, 2)])
    with pytest.raises(evaluate.EvaluateError, match=f"trained on held-out variants: {_name(CELL, 2)}"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_missing_model_fails(tmp_path):
    _split(tmp_path, [CELL, _name(CELL, 1)], [_name(CELL, 2)])
    with pytest.raises(fit.FitError, match="missing"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_model_of_another_corner_fails(tmp_path):
    _split(tmp_path, [CELL, _name(CELL, 1)], [_name(CELL, 2)])
    _stored_model(tmp_path, [CELL, _name(CELL, 1)], corner="ff_n40C_1v95")
    with pytest.raises(fit.FitError, match="corner ff_n40C_1v95"):
        evaluate.run(CORNER, "sizing", tmp_path)


def test_a_leaked_anchor_fails_although_the_names_stay_apart(tmp_path):
    training = [CELL, _name(CELL, 1), FAMILY]
    _split(tmp_path, training, [_name(FAMILY, 1), _name(FAMILY, 2)], name="topology", cells=(CELL, FAMILY))
    _stored_model(tmp_path, training, split="topology")
    with pytest.raises(splits.SplitError, match=f"topology: training and held-out cells share {FAMILY}"):
        evaluate.run(CORNER, "topology", tmp_path)


def test_a_garbled_split_file_fails(tmp_path):
    _stored_model(tmp_path, [CELL])
    path = splits.split_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('{"corner": "tt_025C_1v80", "splits": ')
    with pytest.raises(splits.SplitError, match="not readable"):
        evaluate.run(CORNER, "sizing", tmp_path)


# scoring another sweep

FRESH = "fresh"
TRAINING = [CELL, _name(CELL, 1), _name(CELL, 2)]


def _fresh(tmp_path, monkeypatch, shares, sources="digest", failed=()):
    """A stored sizing model and a sweep drawn apart from it, each of its variants scored at its share."""
    _stored_model(tmp_path, TRAINING, anchors={CELL: {"commit": "abc", "sources": "digest"}})
    names = _sweep(tmp_path, count=len(shares), label=FRESH, first=150, failed=failed)
    monkeypatch.setattr(dataset, "anchors", lambda variants, corner, work: {
        variant.cell: SimpleNamespace(result=SimpleNamespace(sources=sources)) for variant in variants})
    scored = []

    def predicted(model, variant, anchor, count=0):
        scored.append((variant.name, count))
        outcome = _outcome(variant.name, [("warp", shares[variant.index - 1])],
                           {item: (1.02, 1.0) for item in evaluate.LABELS})
        outcome.cell = variant.cell
        return outcome

    monkeypatch.setattr(evaluate, "evaluate_variant", predicted)
    monkeypatch.setattr(fit, "train", lambda *arguments, **keywords: pytest.fail("the stored model was refitted"))
    _no_netlists(monkeypatch)
    return names[1:], scored


def _no_netlists(monkeypatch, measured=None):
    """The fake sweeps have no netlists, so every variant is put at a distance of its own index."""
    def nearest(work, corner, label, training, scored):
        if measured is not None:
            measured.append((label, list(training), [variant.name for variant in scored]))
        return {variant.name: distance.Nearest(0.1 * variant.index, CELL) for variant in scored}

    monkeypatch.setattr(evaluate, "training_distances", nearest)


def _evaluate(tmp_path, pending, *extra):
    (tmp_path / "pending").write_text(pending)
    return cli.main(["evaluate", "--split", "sizing", "--work", str(tmp_path), "--pending", str(tmp_path / "pending"),
                     *extra])


def test_a_fresh_sweep_is_scored_apart_from_the_splits_own_evaluation(tmp_path, monkeypatch, capsys):
    (within, miss, broken), scored = _fresh(tmp_path, monkeypatch, [0.5, 1.3, 0.2], failed=[_name(CELL, 3, 150)])
    own_report = tmp_path / "reports" / CORNER / "sizing.md"
    own_summary = evaluate.evaluation_path(tmp_path, CORNER, "sizing")
    for path in (own_report, own_summary):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("the held-out evaluation")

    assert _evaluate(tmp_path, "reflop:sizing:" + miss + "  a row of the split\n", "--sweep", FRESH,
                     "--pending-rows") == 1
    out = capsys.readouterr()
    assert [name for name, count in scored if count == 0] == [within, miss]
    # every anchored mode scores the same variants for the table of modes
    assert sorted(scored) == sorted((name, count) for name in (within, miss) for count in (0, 1, 2, 4))
    assert f"1 of 2 variants of the sweep {FRESH} within every bound" in out.out
    assert f"reflop:{FRESH}:{miss} NOT LISTED in signoff/pending" in out.out
    assert f"reflop:{FRESH}:{miss} misses its prediction: 1.30 of the bound, warp item0 " \
           f"(reflop evaluate --split sizing --sweep {FRESH} at " in out.out
    assert f"left out: {broken}: failed in the sweep (a deck failed)" in out.out
    assert "1 variants of the sweep fresh fail the evaluation" in out.err

    assert own_report.read_text() == own_summary.read_text() == "the held-out evaluation"
    report = (tmp_path / "reports" / CORNER / "scores" / FRESH / "sizing.md").read_text()
    assert report.startswith(f"# Score of the sweep {FRESH} on the sizing model at {CORNER}\n")
    assert "This is a score of another sweep, never a gate" in report
    assert f"`reflop evaluate --split sizing --sweep {FRESH}`" in report and "## Variants of the sweep fresh" in report
    summary = json.loads(evaluate.evaluation_path(tmp_path, CORNER, "sizing", scored_sweep=FRESH).read_text())
    assert (summary["scored_sweep"], summary["scored"], summary["passed"]) == (FRESH, 2, 1)
    assert summary["worst"]["warp"] == {"share": 1.3, "variant": miss, "item": "item0"}
    assert summary["model_commit"] == "abc1234"

    assert _evaluate(tmp_path, f"reflop:{FRESH}:{miss}  listed\n", "--sweep", FRESH) == 0
    assert f"reflop:{FRESH}:{miss} listed in signoff/pending" in capsys.readouterr().out


def test_the_worst_of_a_fresh_sweep_is_found_in_either_order(tmp_path, monkeypatch):
    for shares, worst in (([0.4, 0.9], 2), ([0.9, 0.4], 1)):
        names, _ = _fresh(tmp_path, monkeypatch, shares)
        found = evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path, log=lambda text: None)
        assert evaluate.worst_of(found.outcomes, "warp")[:2] == (0.9, names[worst - 1])
        assert found.scope == FRESH and all(outcome.passed for outcome in found.outcomes)


def test_gate_and_sweep_together_are_refused(tmp_path, capsys):
    assert _evaluate(tmp_path, "", "--sweep", FRESH, "--gate") == 1
    assert "a score of another sweep (--sweep) is never a gate" in capsys.readouterr().err


def test_a_fresh_sweep_sharing_a_training_variant_is_refused(tmp_path, monkeypatch):
    _fresh(tmp_path, monkeypatch, [0.5])
    _sweep(tmp_path, count=3, label=FRESH, first=100)
    with pytest.raises(evaluate.EvaluateError, match=f"the sweep {FRESH} shares variants with the training list "
                                                     f"of the stored sizing model: {_name(CELL, 1)}, {_name(CELL, 2)}$"):
        evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path)


@pytest.mark.parametrize("model_anchors, message", [
    ({CELL: {"commit": "abc", "sources": "digest"}}, "is not the one the stored sizing model was fitted against"),
    ({}, "was fitted with no unmodified run of it"),
])
def test_a_fresh_sweep_on_another_base_is_refused(tmp_path, monkeypatch, model_anchors, message):
    _fresh(tmp_path, monkeypatch, [0.5], sources="another digest")
    _stored_model(tmp_path, TRAINING, anchors=model_anchors)
    with pytest.raises(evaluate.EvaluateError, match=f"{CELL}: .*{message}"):
        evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path)


def test_a_fresh_sweep_of_unmodified_cells_alone_is_refused(tmp_path, monkeypatch):
    _fresh(tmp_path, monkeypatch, [])
    with pytest.raises(evaluate.EvaluateError, match="holds no variant besides the unmodified cells"):
        evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path)


def test_a_fresh_sweep_with_no_direct_run_is_refused(tmp_path, monkeypatch):
    _fresh(tmp_path, monkeypatch, [0.5], failed=[_name(CELL, 1, 150)])
    with pytest.raises(evaluate.EvaluateError, match=f"no variant of the sweep {FRESH} has a direct run"):
        evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path, log=lambda text: None)


def test_a_fresh_sweep_is_measured_against_the_models_training_topologies(tmp_path, monkeypatch):
    names, _ = _fresh(tmp_path, monkeypatch, [0.5, 0.7])
    measured = []
    _no_netlists(monkeypatch, measured)
    found = evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path, log=lambda text: None)
    assert measured == [(None, TRAINING, names)]
    assert found.distances[names[1]] == (pytest.approx(0.2), CELL)


def test_a_missing_fresh_sweep_is_refused(tmp_path):
    _stored_model(tmp_path, TRAINING)
    with pytest.raises(sweep.SweepError, match="run reflop sweep first"):
        evaluate.score_sweep(CORNER, "sizing", FRESH, tmp_path)


@pytest.mark.parametrize("label, message", [
    ("topology", "would list its misses under the reflop:topology: rows"),
    ("warp", "would list its misses under the reflop:warp: rows"),
    ("two words", "'two words' is not one word"),
    ("", "'' is not one word"),
])
def test_a_sweep_label_that_cannot_key_its_misses_is_refused(tmp_path, label, message):
    with pytest.raises(evaluate.EvaluateError, match=message):
        evaluate.score_sweep(CORNER, "sizing", label, tmp_path)


# structural distance, its plots and the regret table

PNG = b"\x89PNG\r\n\x1a\n"
OTHER = PREFIX + "dlclkp_2"


def _labelled(name, error, cell=CELL):
    """An outcome whose every label is predicted error % over a direct value that grows with its index."""
    index = int(name.split("__c")[1][:3]) - 100 if "__c" in name else 0
    direct = 1.0 + 0.1 * index
    found = _outcome(name, [("warp", 0.5)], {item: (direct * (1 + error / 100), direct) for item in evaluate.LABELS})
    found.cell = cell
    return found


def _scored(outcomes, distances):
    return evaluate.Evaluation(CORNER, "topology", "", "abc1234", None, outcomes, [],
                               distances={name: distance.Nearest(value, CELL) for name, value in distances.items()})


def test_the_distance_plots_are_png_files(tmp_path):
    outcomes = [_labelled(_name(FAMILY, k), 2.0 * k, FAMILY) for k in (1, 2, 3)]
    found = _scored(outcomes, {outcome.name: 0.05 * k for k, outcome in enumerate(outcomes, start=1)})
    written = evaluate.distance_plots(found, tmp_path / "plots")
    assert [path.name for path in written] == [f"{name}_distance.png" for name in evaluate.LABELS]
    for path in written:
        data = path.read_bytes()
        assert len(data) > len(PNG) and data.startswith(PNG)


def test_no_variant_gives_no_plot(tmp_path):
    with pytest.raises(evaluate.EvaluateError, match="the topology split has no variant to plot against its distance"):
        evaluate.distance_plots(_scored([], {}), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_a_variant_with_no_distance_gives_no_plot(tmp_path):
    outcomes = [_labelled(_name(FAMILY, 1), 1.0, FAMILY), _labelled(_name(FAMILY, 2), 1.0, FAMILY)]
    with pytest.raises(evaluate.EvaluateError, match=f"no structural distance for {_name(FAMILY, 2)}$"):
        evaluate.distance_plots(_scored(outcomes, {_name(FAMILY, 1): 0.1}), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_a_label_no_variant_has_gives_no_plot(tmp_path):
    outcome = _labelled(_name(FAMILY, 1), 1.0, FAMILY)
    del outcome.labels["energy"]
    with pytest.raises(evaluate.EvaluateError, match="no variant of the topology split has the label energy"):
        evaluate.distance_plots(_scored([outcome], {outcome.name: 0.1}), tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def _held_out(tmp_path, monkeypatch, errors, measured=None):
    """The sizing split of CELL, two variants training and the rest held out, each off by its error in %."""
    training = [CELL, _name(CELL, 1)]
    held_out = [_name(CELL, 2 + k) for k in range(len(errors))]
    _split(tmp_path, training, held_out)
    _sweep(tmp_path, count=1 + len(errors))
    _stored_model(tmp_path, training)
    monkeypatch.setattr(dataset, "anchors", lambda variants, corner, work: {
        variant.cell: SimpleNamespace(result=SimpleNamespace(sources="digest")) for variant in variants})
    monkeypatch.setattr(evaluate, "evaluate_variant",
                        lambda model, variant, anchor, count=0: _labelled(variant.name, errors[variant.index - 2]))
    _no_netlists(monkeypatch, measured)
    return training, held_out


def test_the_evaluation_reports_distance_and_regret(tmp_path, monkeypatch, capsys):
    measured = []
    training, held_out = _held_out(tmp_path, monkeypatch, [3.0, -10.0, 0.5], measured)
    assert _evaluate(tmp_path, "") == 0
    assert measured == [(None, training, held_out)]

    folder = tmp_path / "reports" / CORNER / "sizing"
    for name in evaluate.LABELS:
        for path in (folder / f"{name}.png", folder / f"{name}_distance.png"):
            assert path.read_bytes().startswith(PNG)
    report = (tmp_path / "reports" / CORNER / "sizing.md").read_text()
    assert "## Structural distance" in report and "## Selection regret" in report
    for k, name in enumerate(held_out, start=2):
        assert f"| {name} | {0.1 * k:.4f} | {CELL} |" in report
    assert f"`{folder / 'delay_rise_distance.png'}`" in report

    # direct values of 1.2, 1.3 and 1.4 predicted as 1.236, 1.17 and 1.407, so the pick is 1.3 over 1.2
    assert "| delay_rise | 1 | 1 | 8.33 |" in report
    assert "the budgets 1 and 5% both take 1 variant" in report
    summary = json.loads(evaluate.evaluation_path(tmp_path, CORNER, "sizing").read_text())
    assert summary["distances"][held_out[0]] == {"distance": pytest.approx(0.2), "nearest": CELL}
    first = next(row for row in summary["regret"] if (row["label"], row["budget"]) == ("energy", "1"))
    assert first["model"] == pytest.approx(100 / 12) and first["pools"] == 1


def test_an_empty_held_out_set_writes_no_plot(tmp_path, capsys):
    _split(tmp_path, [CELL, _name(CELL, 1)], [])
    _stored_model(tmp_path, [CELL, _name(CELL, 1)])
    assert _evaluate(tmp_path, "") == 1
    assert "holds out no variant" in capsys.readouterr().err
    assert not list(tmp_path.glob("reports/**/*.png"))


def _bases(tmp_path, monkeypatch, training, cells=(CELL, FAMILY)):
    _split(tmp_path, training, [_name(FAMILY, 1)], name="topology", cells=cells)
    taken = []
    monkeypatch.setattr(distance, "training_distances",
                        lambda scored, bases, corner: taken.append([base.name for base in bases]) or {})
    return taken


def test_the_training_topologies_are_the_unmodified_runs_of_the_training_cells(tmp_path, monkeypatch):
    taken = _bases(tmp_path, monkeypatch, [CELL, _name(CELL, 1)])
    _, variants = sweep.load(tmp_path, CORNER)
    scored = [variant for variant in variants if variant.name == _name(FAMILY, 1)]
    evaluate.training_distances(tmp_path, CORNER, None, [_name(CELL, 2), _name(CELL, 1)], scored)
    assert taken == [[CELL]]


def test_training_variants_the_sweep_does_not_hold_fail(tmp_path, monkeypatch):
    _bases(tmp_path, monkeypatch, [CELL, _name(CELL, 1)])
    with pytest.raises(evaluate.EvaluateError, match="no training variant of the model is in"):
        evaluate.training_distances(tmp_path, CORNER, None, ["elsewhere"], [])
    with pytest.raises(sweep.SweepError, match="missing"):
        evaluate.training_distances(tmp_path, CORNER, "other", [CELL], [])


def test_a_training_cell_with_no_unmodified_run_fails(tmp_path, monkeypatch):
    _bases(tmp_path, monkeypatch, [CELL, _name(CELL, 1)])
    path = sweep.sweep_path(tmp_path, CORNER)
    data = json.loads(path.read_text())
    data["variants"] = [item for item in data["variants"] if item["name"] != CELL]
    path.write_text(json.dumps(data))
    with pytest.raises(evaluate.EvaluateError, match=f"no unmodified run of the training cells {CELL}$"):
        evaluate.training_distances(tmp_path, CORNER, None, [_name(CELL, 1)], [])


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
    slew_scale = math.exp(vector[4])

    # the base table straight from the stored characterisation, read by hand at the reference point
    base = next(item for item in results.load(variant.cell, CORNER, BUILD).timing
                if item.related_pin == "CLK" and item.pin == "Q")
    sample = next(item for item in variant.arcs if arc_key(item) == arc_key(base))
    slew, load = sample.reference_point
    by_hand = (gain * _bilinear(base.index_1, base.index_2, base.values[table], slew / slew_scale, load / scale)
               + offset + slope * slew)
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


def test_a_variant_outside_every_training_box_is_a_miss_until_listed():
    from types import SimpleNamespace

    dropped = {"name": "sky130_fd_sc_hd__dlxtp_1__c177_m113_o068", "split": "function",
               "reason": "outside the training box: output at 0.6818, outside 0.6848 to 2.3848"}
    failed = {"name": "sky130_fd_sc_hd__sdfxtp_2__c233_m183_s149_o141", "reason": "failed in the sweep"}
    found = SimpleNamespace(left_out=[failed, dropped], scope="function", label="full", commit="abc1234")
    assert evaluate.unpredicted(found) == [dropped]
    assert evaluate.unlisted_left_out(found, "") == [dropped]
    key = "reflop:function:sky130_fd_sc_hd__dlxtp_1__c177_m113_o068"
    assert evaluate.unlisted_left_out(found, f"{key} not predicted\n") == []
    # the gate takes no row
    assert evaluate.unlisted_left_out(found, f"{key} not predicted\n", gate=True) == [dropped]
    assert evaluate.pending_rows(SimpleNamespace(**vars(found), outcomes=[]))[0].startswith(
        f"{key} not predicted: outside the training box: output at 0.6818")
