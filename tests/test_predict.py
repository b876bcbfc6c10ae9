import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from reflop import cli
from reflop.characterise import results, sweep
from reflop.liberty import writer
from reflop.liberty.reader import read_cell, read_header
from reflop.model import dataset, fit, predict, warp
from reflop.netlist import variants

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
BUILD = Path(__file__).resolve().parent.parent / "build"


# tables as they are written

def base_table():
    # every corner differs
    slews = [0.01e-9, 0.5e-9, 1.5e-9]
    loads = [0.2e-15, 0.5e-15, 5e-15, 60e-15, 160e-15, 280e-15]
    values = [[(100 + 37 * i + 0.9 * j * j + 0.3 * i * j) * 1e-12 for j in range(len(loads))]
              for i in range(len(slews))]
    return warp.Table.of(slews, loads, values)


KIT_LOADS = [0.5e-15, 160e-15]


@pytest.mark.parametrize("scale", [1.85, 0.7])
def test_a_written_table_sits_on_the_base_points_and_just_covers_the_kit_loads(scale):
    base = base_table()
    found = warp.Warp(1.07, scale, -12e-12, 4e-3)
    slews, loads, rows = predict.warped_table(found, base, KIT_LOADS)
    # with m = 1 the slews are the base's own
    assert slews == pytest.approx(list(base.index_1))

    # just covering: one point at or past each end of the kit's range, the next one inside it
    assert loads[0] <= KIT_LOADS[0] < loads[1]
    assert loads[-2] < KIT_LOADS[1] <= loads[-1]

    first = list(base.index_2).index(loads[0] / scale)
    for j, load in enumerate(loads):
        assert load == pytest.approx(scale * base.index_2[first + j], rel=1e-12)
        for i, slew in enumerate(base.index_1):
            by_hand = 1.07 * base.values[i][first + j] - 12e-12 + 4e-3 * slew
            assert rows[i][j] == pytest.approx(by_hand, rel=1e-12)
            # the written value is the warp read back at its own point
            assert rows[i][j] == pytest.approx(float(found.apply(base, slew, load)), rel=1e-9)


def test_a_k_whose_index_cannot_cover_the_kit_loads_is_refused():
    base = base_table()
    # 0.2 fF times 3 is past the kit's first load, and 280 fF times 0.5 short of its last
    for scale in (3.0, 0.5):
        with pytest.raises(predict.PredictError, match="does not cover the kit's"):
            predict.written_loads(base.index_2, scale, KIT_LOADS)
    assert predict.written_loads(base.index_2, 2.5, KIT_LOADS) == ([0, 1, 2, 3, 4], None)
    # the warp's reach past the last load: 280 fF plus one interval of 120 fF
    limit = warp.load_limit(base)
    assert limit == pytest.approx(400e-15)
    # 160 fF over 0.39 is 410 fF, past the reach, and 3.0 still misses the first load
    for scale in (3.0, 0.39):
        with pytest.raises(predict.PredictError, match="does not cover the kit's"):
            predict.written_loads(base.index_2, scale, KIT_LOADS, limit)


@pytest.mark.parametrize("scale", [0.5, 0.401])
def test_a_k_that_leaves_the_kit_last_load_within_the_reach_writes_it_in_place_of_the_base_last_point(scale):
    base = base_table()
    found = warp.Warp(1.07, scale, -12e-12, 4e-3)
    keep, past = predict.written_loads(base.index_2, scale, KIT_LOADS, warp.load_limit(base))
    # the base's last point (280 fF) gives way to the kit's last load
    assert keep == [1, 2, 3, 4] and past == KIT_LOADS[1]
    slews, loads, rows = predict.warped_table(found, base, KIT_LOADS)
    assert loads[-2] == pytest.approx(160e-15 * scale) and loads[-1] == KIT_LOADS[1]
    for i, slew in enumerate(slews):
        # the written point past the base's end is the warp: the base's last interval read on in a line
        last, before = base.values[i][5], base.values[i][4]
        read = last + (last - before) * (KIT_LOADS[1] / scale - 280e-15) / 120e-15
        assert rows[i][-1] == pytest.approx(1.07 * read - 12e-12 + 4e-3 * slew, rel=1e-9)
        # read linearly between the last two written loads, the table gives the warp there too, on
        # both sides of the base's last load times k, which is no longer written
        for at in (0.3, 0.5, 0.9):
            load = loads[-2] + at * (loads[-1] - loads[-2])
            linear = rows[i][-2] + at * (rows[i][-1] - rows[i][-2])
            assert linear == pytest.approx(float(found.apply(base, slew, load)), rel=1e-9)
    # off the grid in slew too, in the last interval of both axes
    slew = (slews[-2] + slews[-1]) / 2
    load = (loads[-2] + 3 * loads[-1]) / 4
    read = (rows[-2][-2] + 3 * rows[-2][-1]) / 8 + (rows[-1][-2] + 3 * rows[-1][-1]) / 8
    assert read == pytest.approx(float(found.apply(base, slew, load)), rel=1e-9)


def predicted_arc(rise_loads, fall_loads):
    slews = [0.01e-9, 1.5e-9]
    values = {name: [[(200 + 50 * i + j + offset) * 1e-12 for j in range(len(loads))] for i in range(2)]
              for offset, (name, loads) in enumerate((("cell_rise", rise_loads), ("rise_transition", rise_loads),
                                                      ("cell_fall", fall_loads), ("fall_transition", fall_loads)))}
    indexes = {"cell_rise": rise_loads, "rise_transition": rise_loads,
               "cell_fall": fall_loads, "fall_transition": fall_loads}
    return predict.PredictedArc(CELL, "Q", "CLK", "rising_edge", "non_unate", "", slews, rise_loads, values,
                                indexes=indexes)


def test_each_table_is_written_on_its_own_load_index(tmp_path):
    from test_liberty_writer import made_up_result

    result = made_up_result()
    rise = [0.4e-15, 3e-15, 170e-15]
    fall = [0.3e-15, 1e-15, 20e-15, 190e-15]
    result.timing = [predicted_arc(rise, fall)]
    path = writer.write_library(tmp_path / "out.lib", "reflop_test", read_header(CORNER),
                                [(read_cell(CORNER, "dfxtp_1"), result)], "a note")
    text = path.read_text()
    assert "lu_table_template (reflop_delay_2x3)" in text and "lu_table_template (reflop_delay_2x4)" in text
    cell = parse_liberty(text).get_groups("cell")[0]
    pin = {group.args[0]: group for group in cell.get_groups("pin")}["Q"]
    timing = pin.get_groups("timing")[0]
    for name, loads in (("cell_rise", rise), ("rise_transition", rise), ("cell_fall", fall),
                        ("fall_transition", fall)):
        table = timing.get_groups(name)[0]
        written = [float(x) for x in table["index_2"][0].value.split(",")]
        assert written == pytest.approx([load * 1e12 for load in loads])
        assert len(table.get_array("values")[0]) == len(loads)
    # cell_fall is the third table (offset 2) and its own fourth load
    assert timing.get_groups("cell_fall")[0].get_array("values")[1][3] == pytest.approx((200 + 50 + 3 + 2) * 1e-3)
    assert pin["max_capacitance"] == pytest.approx(0.19)


# refusals

def boxed(box, scales=None):
    return SimpleNamespace(box=box, scales=scales or {})


@pytest.mark.parametrize("scale, inside", [(0.69, True), (0.6899, False), (2.41, True), (2.4101, False)])
def test_a_scale_just_past_the_trained_box_is_refused(scale, inside):
    model = boxed({CELL: {"clkbuf": [1.0, 2.35], "output": [0.69, 2.41]}})
    effective = {"clkbuf": 1.2, "output": scale}
    if inside:
        predict.check_box(model, CELL, effective)
        return
    with pytest.raises(predict.PredictError, match=r"output at .* lies outside the box .* 0\.6900 to 2\.4100"):
        predict.check_box(model, CELL, effective)


def test_a_cell_with_no_training_variant_takes_the_box_of_every_cell_in_either_order():
    one = {"clkbuf": [1.0, 1.8]}
    other = {"clkbuf": [0.8, 1.2], "slave": [1.0, 2.0]}
    for box in ({"a": one, "b": other}, {"b": other, "a": one}):
        predict.check_box(boxed(box), "held_out_cell", {"clkbuf": 0.8})
        predict.check_box(boxed(box), "held_out_cell", {"clkbuf": 1.8})
        with pytest.raises(predict.PredictError, match="0.8000 to 1.8000"):
            predict.check_box(boxed(box), "held_out_cell", {"clkbuf": 1.81})
    with pytest.raises(predict.PredictError, match="no variant with a master stage"):
        predict.check_box(boxed({"a": one}), "held_out_cell", {"master": 1.0})


@pytest.mark.parametrize("scale, inside", [(0.9, True), (0.8999, False), (2.2, True), (2.2003, False)])
def test_a_predicted_k_just_past_the_fitted_spread_is_refused(scale, inside):
    model = boxed({}, {"clock_to_output cell_rise": [0.9, 2.2]})
    row = SimpleNamespace(group=("warp", "clock_to_output", "cell_rise"), item="CLK->Q rising_edge cell_rise")
    found = warp.Warp(1.0, scale, 0.0, 0.0)
    if inside:
        predict.check_spread(model, row, found)
        return
    with pytest.raises(predict.PredictError, match="outside the spread fitted in the sweep, 0.9000 to 2.2000"):
        predict.check_spread(model, row, found)
    other = SimpleNamespace(group=("warp", "data_to_output", "cell_rise"), item="D->Q cell_rise")
    with pytest.raises(predict.PredictError, match="no k of data_to_output cell_rise"):
        predict.check_spread(model, other, found)


def test_a_missing_or_garbled_or_stale_evaluation_is_refused(tmp_path):
    model = SimpleNamespace(commit="abc1234")
    with pytest.raises(predict.PredictError, match="run reflop evaluate --split sizing first"):
        predict.model_evaluation(tmp_path, model, CORNER, "sizing", None)
    path = tmp_path / "models" / CORNER / "sizing.evaluation.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"model_commit": "abc1234"')
    with pytest.raises(predict.PredictError, match="not an evaluation summary"):
        predict.model_evaluation(tmp_path, model, CORNER, "sizing", None)
    summary = {"model_commit": "fff0000", "held_out": 3, "passed": 3, "worst": {"warp": {"share": 0.66}}}
    path.write_text(json.dumps(summary))
    with pytest.raises(predict.PredictError, match="model of commit fff0000"):
        predict.model_evaluation(tmp_path, model, CORNER, "sizing", None)
    path.write_text(json.dumps(dict(summary, model_commit="abc1234")))
    assert predict.model_evaluation(tmp_path, model, CORNER, "sizing", None)["worst"] == {"warp": 0.66}


@pytest.mark.parametrize("arguments, message", [
    (["predict"], "either CELL with --scale, or --held-out"),
    (["predict", "dfxtp_1", "--held-out"], "either CELL with --scale, or --held-out"),
    (["predict", "dfxtp_1"], "--scale is needed"),
    (["predict", "--held-out", "--scale", "clkbuf=1.2"], "--scale is not given with it"),
    (["predict", "dfxtp_1", "--scale", "clkbuf=fast"], "not understood"),
    (["predict", "dfxtp_1", "--scale", "clkbuf=1.2"], "missing; run reflop fit"),
])
def test_refused_commands_say_why(tmp_path, capsys, arguments, message):
    assert cli.main(arguments + ["--work", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# on the model and results of make check

@pytest.fixture
def work(tmp_path):
    """A work folder with the stored model, results, sweep and split of the flow, so that a test writes
    nothing under build/. Netlist paths in the results stay relative to the repository."""
    if not (BUILD / "models" / CORNER / "sizing.evaluation.json").exists():
        pytest.fail("these tests read the model of make check, so make check runs them after make model")
    folder = tmp_path / "work"
    for name in ("models", "characterised", "sweep", "split"):
        shutil.copytree(BUILD / name, folder / name)
    return folder


def written_files(folder):
    return sorted(path.name for path in (folder / "lib").rglob("*") if path.is_file()) if (folder / "lib").exists() else []


@pytest.mark.built
@pytest.mark.parametrize("cell, scale, message", [
    ("dlxtp_1", "slave=1.2", "dlxtp_1 has no slave stage"),
    ("dlxtp_1", "master=1.2", "holds no unmodified dlxtp_1"),
    ("dfxtp_1", "output=0.6", "output at 0.6182 lies outside the box the model was trained on"),
])
def test_each_refused_prediction_writes_nothing(work, capsys, cell, scale, message):
    assert cli.main(["predict", cell, "--scale", scale, "--work", str(work)]) == 1
    assert message in capsys.readouterr().err
    assert written_files(work) == []


@pytest.mark.built
def test_a_model_of_another_corner_is_refused(work, capsys):
    other = work / "models" / "ss_100C_1v60" / "sizing.joblib"
    other.parent.mkdir(parents=True)
    shutil.copyfile(work / "models" / CORNER / "sizing.joblib", other)
    assert cli.main(["predict", "dfxtp_1", "--scale", "clkbuf=1.2", "--corner", "ss_100C_1v60",
                     "--work", str(work)]) == 1
    assert "the model is of corner tt_025C_1v80, not ss_100C_1v60" in capsys.readouterr().err
    assert written_files(work) == []


@pytest.mark.built
def test_a_model_never_evaluated_is_refused(work, capsys):
    (work / "models" / CORNER / "sizing.evaluation.json").unlink()
    assert cli.main(["predict", "dfxtp_1", "--scale", "clkbuf=1.2", "--work", str(work)]) == 1
    assert "run reflop evaluate --split sizing first" in capsys.readouterr().err
    assert written_files(work) == []


@pytest.fixture
def held_out(work):
    """The first held-out variant of the CI sample, predicted into the copy."""
    cell, scales, name = predict.held_out_scales(work, CORNER, "sizing")[0]
    found = predict.predict(cell, scales, CORNER, work, log=lambda text: None)
    assert found.name == name
    library, netlist = predict.write(found, work)
    return found, library, netlist


@pytest.mark.built
def test_the_netlists_of_predict_and_of_the_sweep_are_equal_bytes(held_out):
    found, _, netlist = held_out
    assert netlist.read_bytes() == (BUILD / "sweep" / "netlists" / f"{found.name}.sp").read_bytes()


@pytest.mark.built
def test_the_rows_asked_for_are_the_rows_the_model_was_trained_on(work):
    _, found = sweep.load(work, CORNER)
    variant = next(item for item in found if item.index != 0 and item.status != "failed")
    anchor = dataset.anchors([item for item in found if item.cell == variant.cell], CORNER, work)[variant.cell]
    subckt, _ = dataset.variant_features(variant, anchor)
    _, trained = dataset.rows_of(variant, anchor)
    asked = predict.prediction_rows(anchor, subckt, variant.effective)
    assert sorted((row.group, row.item) for row in asked) == sorted((row.group, row.item) for row in trained)
    # the same frames, so the same targets carry the same warps back
    assert sorted((row.item, str(row.frame)) for row in asked if row.group[0] == "warp") == \
        sorted((row.item, str(row.frame)) for row in trained if row.group[0] == "warp")
    assert all(len(a.target) == len(b.target) for a, b in zip(sorted(asked, key=lambda row: row.item),
                                                             sorted(trained, key=lambda row: row.item)))


def written_table(library, name, table):
    """(slew index, load index, rows) of a written table, in seconds and farads."""
    cell = parse_liberty(library.read_text()).get_groups("cell")[0]
    pin = {group.args[0]: group for group in cell.get_groups("pin")}["Q"]
    group = pin.get_groups("timing")[0].get_groups(table)[0]
    index_1 = [float(x) * 1e-9 for x in group["index_1"][0].value.split(",")]
    index_2 = [float(x) * 1e-12 for x in group["index_2"][0].value.split(",")]
    return index_1, index_2, [[value * 1e-9 for value in row] for row in group.get_array("values")]


@pytest.mark.built
def test_a_written_point_checked_by_hand_for_a_rise_and_a_fall(held_out):
    found, library, _ = held_out
    base = results.load(CELL, CORNER, BUILD).timing[0]
    (arc,) = found.result.timing
    # the fourth slew and the base's seventh load, which the written index holds for both edges
    i, j = 3, 6
    slew = base.index_1[i]
    written = {}
    for name in ("cell_rise", "cell_fall"):
        fitted = arc.warps[name]
        slews, loads, values = written_table(library, name, name)
        column = min(range(len(loads)), key=lambda k: abs(loads[k] - fitted.scale * base.index_2[j]))
        assert loads[column] == pytest.approx(fitted.scale * base.index_2[j], rel=1e-6)
        # the written slews hold the base's own and m times them, so the base's fourth is a row of its own
        row = min(range(len(slews)), key=lambda k: abs(slews[k] - slew))
        assert slews[row] == pytest.approx(slew, rel=1e-6)
        # the base read at slew / m, between its own slews
        read = slew / fitted.slew_scale
        k = max(0, min(int(np.searchsorted(base.index_1, read)) - 1, len(base.index_1) - 2))
        across = (read - base.index_1[k]) / (base.index_1[k + 1] - base.index_1[k])
        at = base.values[name][k][j] * (1 - across) + base.values[name][k + 1][j] * across
        by_hand = fitted.gain * at + fitted.offset + fitted.slope * slew
        assert values[row][column] == pytest.approx(by_hand, rel=1e-6)
        written[name] = (values[row][column], by_hand)
    # a swapped edge or a factor of 2 is far outside that
    rise, fall = written["cell_rise"][0], written["cell_fall"][0]
    assert not math.isclose(rise, written["cell_fall"][1], rel_tol=1e-3)
    assert not math.isclose(fall, written["cell_rise"][1], rel_tol=1e-3)
    assert not math.isclose(rise, 2 * written["cell_rise"][1], rel_tol=0.4)


UNMODIFIED_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                    reason="listed in signoff/pending as reflop:predict:unmodified")


@pytest.fixture
def unmodified(work):
    found = predict.predict(CELL, {}, CORNER, work, log=lambda text: None)
    assert found.name == CELL
    return found


@pytest.mark.built
def test_the_unmodified_cell_comes_back_within_the_warps_share_at_every_grid_point(unmodified):
    base = results.load(CELL, CORNER, BUILD).timing[0]
    (arc,) = unmodified.result.timing
    for name, values in arc.values.items():
        table = warp.Table.of(base.index_1, base.index_2, base.values[name])
        slew, load = np.meshgrid(arc.slews.get(name, base.index_1), arc.indexes[name], indexing="ij")
        direct = table.at(slew.ravel(), np.clip(load.ravel(), base.index_2[0], base.index_2[-1]))
        share = np.abs(np.asarray(values).ravel() - direct) / warp.bound(direct)
        inside = (load.ravel() >= base.index_2[0]) & (load.ravel() <= base.index_2[-1])
        assert np.max(share[inside]) <= warp.WARP_SHARE, (name, float(np.max(share[inside])))


def ratio_misses(unmodified):
    base = results.load(CELL, CORNER, BUILD)
    misses = {}
    for ours, theirs in zip(unmodified.result.capacitance, base.capacitance):
        for edge in ("rise", "fall"):
            misses[f"{ours.pin} {edge}"] = getattr(ours, edge) / getattr(theirs, edge) - 1
    for ours, theirs in zip(unmodified.result.energy, base.energy):
        for edge in ("rise", "fall"):
            if getattr(theirs, edge) is not None:
                misses[f"energy {ours.related_pin}->{ours.pin} {edge}"] = \
                    getattr(ours, edge)[0][0] / getattr(theirs, edge)[0][0] - 1
    return misses


@pytest.mark.built
@UNMODIFIED_MISS
def test_the_unmodified_cells_capacitance_and_energy_come_back_within_a_thousandth(unmodified):
    misses = ratio_misses(unmodified)
    assert all(abs(value) <= 1e-3 for value in misses.values()), misses


# the report of a split's predicted variants

def test_a_report_without_its_inputs_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="no evaluation to report"):
        predict.report(tmp_path, CORNER, "sizing", None, tmp_path / "report.json", "reflop predict-report")
    summary = tmp_path / "models" / CORNER / "sizing.evaluation.json"
    summary.parent.mkdir(parents=True)
    summary.write_text(json.dumps({"variants": [], "model_commit": "abc", "commit": "abc"}))
    with pytest.raises(predict.PredictError, match="run reflop predict --held-out --split sizing first"):
        predict.report(tmp_path, CORNER, "sizing", None, tmp_path / "report.json", "reflop predict-report")
    outcomes = predict.outcomes_path(tmp_path, CORNER, "sizing")
    outcomes.parent.mkdir(parents=True)
    outcomes.write_text('{"variants": [')
    with pytest.raises(predict.PredictError, match="not what predict --held-out writes"):
        predict.report(tmp_path, CORNER, "sizing", None, tmp_path / "report.json", "reflop predict-report")


def test_held_out_predictions_go_on_past_a_refusal_and_fail_after_the_last(tmp_path, monkeypatch, capsys):
    asked = [(CELL, {"clkbuf": 1.2}, "first"), (CELL, {"clkbuf": 1.3}, "second")]
    monkeypatch.setattr(predict, "held_out_scales", lambda *arguments: asked)

    def refuse(cell, scales, *arguments, **options):
        raise predict.PredictError(f"clkbuf at {scales['clkbuf']} refused")

    monkeypatch.setattr(predict, "predict", refuse)
    assert cli.main(["predict", "--held-out", "--work", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "first: not predicted: clkbuf at 1.2 refused" in err and "second: not predicted" in err
    assert "2 of 2 held-out variants not predicted" in err
    saved = json.loads(predict.outcomes_path(tmp_path, CORNER, "sizing").read_text())
    assert [item["refused"] for item in saved["variants"]] == ["clkbuf at 1.2 refused", "clkbuf at 1.3 refused"]


# the slew index of a warp read at s / m

def test_the_written_slews_add_m_times_the_base_slews_among_them():
    base = [0.01e-9, 0.1e-9, 0.65e-9, 1.5e-9]
    assert predict.written_slews(base, 1.0) == pytest.approx(base)
    # 1.4 times 0.01, 0.1 and 0.65 ns fall inside; 2.1 ns does not
    assert predict.written_slews(base, 1.4) == pytest.approx([0.01e-9, 0.014e-9, 0.1e-9, 0.14e-9, 0.65e-9,
                                                              0.91e-9, 1.5e-9])
    assert predict.written_slews(base, 0.5) == pytest.approx([0.01e-9, 0.05e-9, 0.1e-9, 0.325e-9, 0.65e-9,
                                                              0.75e-9, 1.5e-9])


def test_a_written_table_read_linearly_between_its_points_is_the_warp():
    # a base with a bend at 0.65 ns and corners that all differ; with m = 1.4 the bend moves to 0.91 ns
    base = warp.Table.of([0.01e-9, 0.1e-9, 0.65e-9, 1.5e-9], [1e-15, 10e-15, 100e-15],
                         [[20e-12, 40e-12, 200e-12], [22e-12, 43e-12, 204e-12],
                          [30e-12, 52e-12, 215e-12], [160e-12, 190e-12, 380e-12]])
    found = warp.Warp(1.1, 1.3, 5e-12, 0.02, 1.4)
    slews, loads, rows = predict.warped_table(found, base, [1.3e-15, 130e-15])
    written = warp.Table.of(slews, loads, rows)
    # inside the interval that holds m times the bend, and in the last interval, off the grid in both axes
    for slew, load in ((0.8e-9, 20e-15), (0.95e-9, 70e-15), (1.3e-9, 100e-15)):
        assert written.at(np.array([slew]), np.array([load]))[0] == \
            pytest.approx(found.apply(base, np.array([slew]), np.array([load]))[0], rel=1e-9)
    # the base's slews alone would cut across the moved bend by far more than the bound
    plain = warp.Table.of(base.index_1, loads, [found.apply(base, np.full(len(loads), slew), np.asarray(loads))
                                                for slew in base.index_1])
    direct = found.apply(base, np.array([0.91e-9]), np.array([13e-15]))[0]
    assert abs(plain.at(np.array([0.91e-9]), np.array([13e-15]))[0] - direct) > 0.05 * direct


def test_each_table_is_written_on_its_own_slew_index(tmp_path):
    from reflop.liberty import writer

    arc = predicted_arc([1e-15, 2e-15], [1e-15, 2e-15])
    arc.slews = {"cell_rise": [0.01e-9, 0.02e-9, 1.5e-9]}
    arc.values["cell_rise"] = [[1e-10, 2e-10], [1.5e-10, 2.5e-10], [3e-10, 4e-10]]
    assert writer.slew_index(arc, "cell_rise") == [0.01e-9, 0.02e-9, 1.5e-9]
    assert writer.slew_index(arc, "cell_fall") == [0.01e-9, 1.5e-9]
