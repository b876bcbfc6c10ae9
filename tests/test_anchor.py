import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from reflop import cli
from reflop.characterise import arcs, sweep
from reflop.model import anchor, dataset, predict, warp

CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent / "build"


def base_table():
    # every corner differs
    slews = [0.01e-9, 0.3e-9, 1.5e-9]
    loads = [0.2e-15, 2e-15, 20e-15, 200e-15]
    values = [[(150 + 60 * i + 3 * j * j + 0.7 * i * j) * 1e-12 for j in range(4)] for i in range(3)]
    return warp.Table.of(slews, loads, values)


GRID_SLEWS = [0.01e-9, 0.1e-9, 0.5e-9, 1.5e-9]
GRID_LOADS = [0.5e-15, 5e-15, 50e-15, 162e-15]
MODEL = warp.Warp(1.04, 1.3, -8e-12, 0.02)
TRUE = warp.Warp(0.97, 1.3, 11e-12, 0.02)


def at_anchors(count, truth=TRUE):
    chosen = anchor.points(GRID_SLEWS, GRID_LOADS, count)
    slews = np.array([point[0] for point in chosen])
    loads = np.array([point[1] for point in chosen])
    return slews, loads, truth.apply(base_table(), slews, loads)


def test_the_anchor_points_of_each_count():
    assert anchor.points(GRID_SLEWS[::-1], GRID_LOADS, 1) == [(0.01e-9, 0.5e-15)]
    assert anchor.points(GRID_SLEWS, GRID_LOADS[::-1], 2) == [(0.01e-9, 0.5e-15), (0.01e-9, 162e-15)]
    assert anchor.points(GRID_SLEWS, GRID_LOADS, 4) == [(0.01e-9, 0.5e-15), (0.01e-9, 162e-15),
                                                        (1.5e-9, 0.5e-15), (1.5e-9, 162e-15)]


@pytest.mark.parametrize("count", [3, 5, -1, "2"])
def test_a_count_other_than_the_modes_is_refused(count):
    with pytest.raises(anchor.AnchorError, match="the anchored modes take 0, 1, 2, 4"):
        anchor.check_count(count)


def test_one_anchor_solves_o0_and_keeps_the_models_other_terms():
    slews, loads, values = at_anchors(1)
    found = anchor.solve(base_table(), MODEL, slews, loads, values, 1)
    assert (found.gain, found.scale, found.slope) == (MODEL.gain, MODEL.scale, MODEL.slope)
    # by hand: o0 = v - g T0(s, C / k) - o1 s at the one point
    base = float(base_table().at(slews[0], loads[0] / MODEL.scale))
    assert found.offset == pytest.approx(values[0] - 1.04 * base - 0.02 * 0.01e-9, rel=1e-12)
    assert float(found.apply(base_table(), slews, loads)[0]) == pytest.approx(values[0], rel=1e-12)


def test_two_anchors_solve_g_and_o0_by_hand():
    slews, loads, values = at_anchors(2)
    found = anchor.solve(base_table(), MODEL, slews, loads, values, 2)
    table = base_table()
    light = float(table.at(0.01e-9, 0.5e-15 / 1.3))
    heavy = float(table.at(0.01e-9, 162e-15 / 1.3))
    gain = (values[1] - values[0]) / (heavy - light)
    assert found.gain == pytest.approx(gain, rel=1e-12) and found.gain == pytest.approx(0.97, rel=1e-9)
    assert found.offset == pytest.approx(values[0] - gain * light - 0.02 * 0.01e-9, rel=1e-9)
    assert found.offset == pytest.approx(11e-12, rel=1e-6)
    assert found.apply(table, slews, loads) == pytest.approx(values, rel=1e-12)

    # the other edge's points, or a factor of 2, give another warp
    doubled = anchor.solve(table, MODEL, slews, loads, 2 * values, 2)
    assert doubled.gain == pytest.approx(2 * 0.97, rel=1e-9)
    swapped = anchor.solve(table, MODEL, slews, loads, at_anchors(2, warp.Warp(1.2, 1.3, -30e-12, 0.02))[2], 2)
    assert not math.isclose(swapped.gain, found.gain, rel_tol=1e-3)


def test_four_anchors_fit_the_whole_warp_without_a_model():
    truth = warp.Warp(0.93, 1.6, 14e-12, 0.035)
    slews, loads, values = at_anchors(4, truth)
    found = anchor.solve(base_table(), None, slews, loads, values, 4)
    shares = warp.shares(found, base_table(), slews, loads, values)
    assert np.max(shares) < 0.05
    # a transition's k is pulled towards its delay's
    held = anchor.solve(base_table(), None, slews, loads, values, 4, scale=1.5)
    assert held.scale == pytest.approx(1.5, rel=1e-3)


def test_anchors_that_cannot_give_a_warp_are_refused():
    table = base_table()
    slews, loads, values = at_anchors(2)
    with pytest.raises(anchor.AnchorError, match="need 2 points"):
        anchor.solve(table, MODEL, slews[:1], loads[:1], values[:1], 2)
    with pytest.raises(anchor.AnchorError, match="the model predicts none"):
        anchor.solve(table, None, slews, loads, values, 2)
    with pytest.raises(anchor.AnchorError, match="gain of"):
        anchor.solve(table, MODEL, slews, loads, values[::-1], 2)
    with pytest.raises(anchor.AnchorError, match="not finite"):
        anchor.solve(table, MODEL, slews, loads, np.array([values[0], math.nan]), 2)
    flat = warp.Table.of(table.index_1, table.index_2, np.full((3, 4), 100e-12))
    with pytest.raises(anchor.AnchorError, match="flat"):
        anchor.solve(flat, MODEL, slews, loads, values, 2)


# a held-out variant's own direct points

def warp_row(name="cell_rise", key="CLK->Q rising_edge"):
    table = base_table()
    grid = warp.points(GRID_SLEWS, GRID_LOADS, [[float(TRUE.apply(table, s, c)) for c in GRID_LOADS]
                                                for s in GRID_SLEWS])
    reference = (np.array([0.0531329e-9]), np.array([5e-15]),
                 np.array([float(TRUE.apply(table, 0.0531329e-9, 5e-15))]))
    return dataset.Row("v", "cell", ("warp", "clock_to_output", name), f"{key} {name}", {}, [0.0] * 4,
                       {"base": table, "grid": grid, "reference": reference})


def label_row(name, base, value):
    return dataset.Row("v", "cell", ("label", name), name, {}, [0.0], {"base": base, "value": value})


def test_a_held_out_variant_is_pulled_in_by_its_own_points_at_every_count():
    rows = [warp_row(), label_row("delay_rise", 200e-12, 300e-12), label_row("leakage", 10e-12, 12e-12)]
    predicted = [(MODEL.vector(), ""), ([math.log(1.4)], ""), ([math.log(1.3)], "")]
    for count in (1, 2, 4):
        found = anchor.anchored_vectors(rows, predicted, count, {"CLK->Q rising_edge": "rising_edge"})
        solved = warp.Warp.from_vector(found[0][0])
        slews, loads, values = at_anchors(count)
        assert solved.apply(base_table(), slews, loads) == pytest.approx(values, rel=1e-3 if count == 4 else 1e-9)
        # the delay label is the anchored table at the reference point; leakage stays the model's
        reference = float(solved.apply(base_table(), 0.0531329e-9, 5e-15))
        assert math.exp(found[1][0][0]) * 200e-12 == pytest.approx(reference, rel=1e-9)
        assert found[2] == predicted[2]
    assert anchor.anchored_vectors(rows, predicted, 0, {}) == predicted


def test_a_role_the_model_lacks_is_anchored_only_by_four_points():
    rows = [warp_row()]
    untrained = [(None, "no training cell has the role warp clock_to_output cell_rise")]
    for count in (1, 2):
        assert anchor.anchored_vectors(rows, untrained, count, {})[0] == untrained[0]
    vector, reason = anchor.anchored_vectors(rows, untrained, 4, {})[0]
    assert vector is not None and reason == ""


def test_capacitance_is_measured_and_energy_scaled_at_the_reference_point():
    from reflop.characterise.power import EnergyTable

    base = EnergyTable("Q", "CLK", "", [0.01e-9, 0.0531329e-9, 1.5e-9], [0.5e-15, 5e-15, 162e-15],
                       [[(40 + 3 * i + j) * 1e-15 for j in range(3)] for i in range(3)],
                       [[(20 + 2 * i + j) * 1e-15 for j in range(3)] for i in range(3)])
    points = warp.points([0.01e-9, 0.0531329e-9, 1.5e-9], [0.5e-15, 5e-15, 162e-15],
                         [[(50 + i + j) * 1e-15 for j in range(3)] for i in range(3)])
    energy = dataset.Row("v", "cell", ("energy", "clock_to_output", "rise"), "CLK->Q rise", {}, [1.0],
                         {"base": base, "edge": "rise", "points": points})
    capacitance = dataset.Row("v", "cell", ("capacitance", "clock", "rise"), "CLK rise", {}, [0.0],
                              {"base": 2.0e-15, "value": 2.3e-15})
    found = anchor.anchored_vectors([energy, capacitance], [([1.1], ""), ([0.0], "")], 2, {})
    # at the reference point the variant gives 52 fJ and the base 44 fJ
    assert found[0][0] == pytest.approx([52 / 44])
    assert math.exp(found[1][0][0]) == pytest.approx(2.3 / 2.0)


# the anchors of a new variant, run in ngspice

def test_the_worst_side_state_at_an_anchor_point_is_taken_at_every_count(monkeypatch):
    """A second side state planted slower at one anchor point must be run there and taken."""
    seen = {}

    def choose(bench, arc, slews, loads, work, progress=None, chosen_text=None, points=None):
        seen["screened"] = list(points)
        return ["chosen", "slower"], [], {}

    def measure_plans(bench, plans, arc, points, work, kind, **options):
        found = {0: {point: {"cell_rise": 300e-12, "rise_transition": 40e-12} for point in points}}
        found[1] = {point: {"cell_rise": 300e-12 - 1e-12, "rise_transition": 50e-12} for point in points}
        found[1][points[-1]] = {"cell_rise": 320e-12, "rise_transition": 55e-12}
        return found, {}

    monkeypatch.setattr(arcs, "choose_side_states", choose)
    monkeypatch.setattr(arcs, "_measure_plans", measure_plans)
    monkeypatch.setattr(anchor, "training_grid", lambda bench, arc: (GRID_SLEWS, GRID_LOADS))
    for count in (1, 2, 4):
        found = anchor.measure_arc(None, None, count, "CLK&D", None)
        chosen = anchor.points(GRID_SLEWS, GRID_LOADS, count)
        assert seen["screened"] == anchor.points(GRID_SLEWS, GRID_LOADS, 4)
        assert found[chosen[-1]]["cell_rise"] == 320e-12
        assert all(found[point]["cell_rise"] == 300e-12 for point in chosen[:-1])


@pytest.fixture
def work(tmp_path):
    if not (BUILD / "models" / CORNER / "sizing.anchor2.evaluation.json").exists():
        pytest.fail("these tests read the model of make check, so make check runs them after make model")
    folder = tmp_path / "work"
    for name in ("models", "characterised", "sweep", "split", "spice", "cache"):
        shutil.copytree(BUILD / name, folder / name, symlinks=True)
    return folder


@pytest.mark.built
@pytest.mark.parametrize("arguments, message", [
    (["dfxtp_1", "--scale", "clkbuf=1.2", "--anchor", "3"], "the anchored modes take 0, 1, 2, 4"),
    (["dlxtp_1", "--scale", "master=1.2", "--anchor", "2"], "holds no unmodified dlxtp_1"),
    (["dfxtp_1", "--scale", "clkbuf=1.2", "--anchor", "1"], "run reflop evaluate --split sizing --anchor 1 first"),
])
def test_refused_anchored_predictions_write_nothing(work, capsys, arguments, message):
    (work / "models" / CORNER / "sizing.anchor1.evaluation.json").unlink(missing_ok=True)
    assert cli.main(["predict", *arguments, "--work", str(work)]) == 1
    assert message in capsys.readouterr().err
    assert not (work / "lib").exists()


@pytest.mark.built
def test_a_failed_anchor_run_fails_by_name_and_writes_nothing(work, capsys, monkeypatch):
    def fails(*arguments, **options):
        raise arcs.ArcError("step rule not met after 2 reruns")

    monkeypatch.setattr(anchor, "measure_arc", fails)
    assert cli.main(["predict", "dfxtp_1", "--scale", "clkbuf=1.2", "--anchor", "2", "--work", str(work)]) == 1
    err = capsys.readouterr().err
    assert "an anchor run failed, so nothing is written (step rule not met" in err
    assert not (work / "lib").exists()


@pytest.mark.built
def test_the_anchors_measure_what_the_sweep_measured_there(work):
    cell, scales, name = predict.held_out_scales(work, CORNER, "sizing")[0]
    # two anchors, the mode that make check evaluates
    found = predict.predict(cell, scales, CORNER, work, log=lambda text: None, count=2)
    _, variants = sweep.load(BUILD, CORNER)
    (direct,) = [variant for variant in variants if variant.name == name]
    sample = direct.arcs[0]
    for (slew, load), values in found.measured["arcs"][sweep.arc_key(sample)].items():
        i, j = sample.index_1.index(slew), sample.index_2.index(load)
        for table, value in values.items():
            if table in sample.values:
                expected = sample.values[table][i][j]
                assert abs(value - expected) <= 0.1 * max(0.05 * abs(expected), 2e-12), (table, slew, load)
    # the written table goes through each anchor, within interpolation's share of the bound between its points
    (arc,) = found.result.timing
    for name_ in ("cell_rise", "cell_fall"):
        table = warp.Table.of(arc.slews[name_], arc.indexes[name_], arc.values[name_])
        for (slew, load), values in found.measured["arcs"][sweep.arc_key(sample)].items():
            assert float(table.at(slew, load)) == pytest.approx(values[name_], abs=0.25 * max(0.05 * values[name_], 2e-12))


def test_an_anchored_miss_is_listed_under_its_mode():
    from reflop.model import evaluate

    found = evaluate.Evaluation(CORNER, "sizing", "full", "abc", None, [], [], anchors=2)
    assert evaluate.pending_key(found.scope, "v") == "reflop:sizing:anchor2:v"
    scored = evaluate.Evaluation(CORNER, "sizing", "", "abc", None, [], [], "fresh", anchors=4)
    assert scored.scope == "fresh:anchor4"
    assert evaluate.Evaluation(CORNER, "sizing", "", "abc", None, [], []).scope == "sizing"


def test_evaluate_refuses_a_count_of_anchors_outside_the_modes(tmp_path, capsys):
    assert cli.main(["evaluate", "--split", "sizing", "--anchor", "3", "--work", str(tmp_path)]) == 1
    assert "the anchored modes take 0, 1, 2, 4" in capsys.readouterr().err


def test_an_energy_table_the_base_draws_nothing_from_at_the_reference_point_keeps_the_models_ratio():
    from reflop.characterise.power import EnergyTable

    slews = [0.01e-9, 0.0531329e-9, 1.5e-9]
    base = EnergyTable("RESET_B", "", "", slews, [], [[1e-15], [-0.2e-15], [3e-15]], [[1e-15], [1e-15], [1e-15]])
    points = (np.array(slews), np.zeros(3), np.array([1.1e-15, 0.1e-15, 3.2e-15]))
    row = dataset.Row("v", "cell", ("energy", "async_pin", "rise"), "RESET_B rise", {}, [1.0],
                      {"base": base, "edge": "rise", "points": points})
    assert anchor.anchored_vectors([row], [([1.07], "")], 2, {}) == [([1.07], "")]
    with pytest.raises(anchor.AnchorError, match="not positive"):
        anchor.reference_energy(row)


def test_plots_and_tables_leave_out_a_variant_that_lacks_a_label(tmp_path):
    from reflop.model import evaluate

    whole = {name: (1.02, 1.0) for name in evaluate.LABELS}
    lacking = {name: value for name, value in whole.items() if name != "delay_rise"}
    outcomes = [evaluate.Outcome("a", "cell", [], whole), evaluate.Outcome("b", "cell", [], lacking)]
    found = evaluate.Evaluation(CORNER, "function", "", "abc", None, outcomes, [], anchors=2)
    written = evaluate.histograms(found, tmp_path)
    assert [path.name for path in written][0] == "delay_rise.png"
    assert written[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert found.mapes()["delay_rise"] == pytest.approx(2.0)
