import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from reflop import cli
from reflop.model import evaluate, regret

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
OTHER = "sky130_fd_sc_hd__sdfxtp_2"

# name, predicted, direct; b is the best, a the best predicted
FIVE = [("a", 1.0, 110.0), ("b", 2.0, 100.0), ("c", 3.0, 105.0), ("d", 4.0, 120.0), ("e", 5.0, 101.0)]


def _outcomes(rows, cell=CELL, label="delay_rise"):
    return [SimpleNamespace(name=name, cell=cell, labels={label: (predicted, direct)})
            for name, predicted, direct in rows]


def _pick(found, budget, label="delay_rise", cell=CELL):
    return next(pick for pick in found.picks if (pick.budget, pick.label, pick.cell) == (budget, label, cell))


# budgets

def test_budgets_are_counts_and_shares():
    one, share = regret.parse_budgets("1, 5%")
    assert (one.text, one.count, one.share) == ("1", 1, None)
    assert share.text == "5%" and share.share == 5
    assert [share.size(pool, "p") for pool in (1, 12, 20, 21, 40)] == [1, 1, 1, 2, 2]


def test_a_share_rounds_up_exactly():
    # 10% of 30 is 3.0000000000000004 in floats
    assert regret.parse_budgets("10%")[0].size(30, "p") == 3
    assert regret.parse_budgets("10%")[0].size(31, "p") == 4
    assert regret.parse_budgets("40%")[0].size(5, "p") == 2
    assert regret.parse_budgets("100%")[0].size(7, "p") == 7


@pytest.mark.parametrize("text, message", [
    ("0", "budget 0 in '0' takes no variant"),
    ("1,0", "budget 0 in '1,0' takes no variant"),
    ("0%", "budget 0% in '0%' is not a share above 0%"),
    ("100.01%", "budget 100.01% .* is not a share above 0% and at most 100%"),
    ("five", "budget 'five' in 'five' is neither a count of variants"),
    ("1,,5%", "budget '' in '1,,5%' is neither"),
    ("", "budget '' in '' is neither"),
    ("-1", "budget '-1'"),
    ("1.5", "budget '1.5'"),
    ("5 %", "budget '5 %'"),
    ("1,1", "budget 1 given twice"),
    ("5%,5.0%", "budget 5.0% given twice"),
])
def test_a_budget_that_takes_nothing_or_is_garbled_fails(text, message):
    with pytest.raises(regret.RegretError, match=message):
        regret.parse_budgets(text)


def test_a_budget_larger_than_its_pool_fails():
    budget, = regret.parse_budgets("6")
    assert budget.size(6, "p") == 6
    with pytest.raises(regret.RegretError, match="budget 6 takes 6 variants, more than the 5 of the pool"):
        budget.size(5, "the pool")
    with pytest.raises(regret.RegretError, match=f"budget 6 takes 6 variants, more than the 5 of the delay_rise "
                                                 f"pool of {CELL}"):
        regret.select(_outcomes(FIVE), regret.parse_budgets("1,6"))


# regret by hand

def test_regret_of_five_by_hand():
    found = regret.select(_outcomes(FIVE), regret.parse_budgets("1,40%"))
    top = _pick(found, "1")
    assert (top.size, top.chosen, top.regret, top.near) == (1, "a", pytest.approx(10.0), False)
    # true values 100, 101, 105, 110, 120, each the pick with chance 1/5
    assert top.random_regret == pytest.approx((0 + 1 + 5 + 10 + 20) / 5)
    assert top.random_near == pytest.approx(2 / 5)

    two = _pick(found, "40%")
    assert (two.size, two.chosen, two.regret, two.near) == (2, "b", 0.0, True)
    # the least of two is v1 with chance 4/10, v2 3/10, v3 2/10, v4 1/10
    assert two.random_regret == pytest.approx((3 * 1 + 2 * 5 + 1 * 10) / 10)
    assert two.random_near == pytest.approx(7 / 10)

    assert found.rows() == [
        ("delay_rise", "1", 1, pytest.approx(10.0), pytest.approx(7.2), 0.0, pytest.approx(40.0)),
        ("delay_rise", "40%", 1, 0.0, pytest.approx(2.3), 100.0, pytest.approx(70.0)),
        ("all labels", "1", 1, pytest.approx(10.0), pytest.approx(7.2), 0.0, pytest.approx(40.0)),
        ("all labels", "40%", 1, 0.0, pytest.approx(2.3), 100.0, pytest.approx(70.0))]


def test_the_pick_is_the_same_in_any_order_of_the_pool():
    for order in itertools.permutations(FIVE):
        found = regret.select(_outcomes(order), regret.parse_budgets("1,40%"))
        assert [(pick.chosen, pick.regret) for pick in found.picks] == [("a", pytest.approx(10.0)), ("b", 0.0)]


def test_the_least_prediction_and_the_least_direct_value_are_found_in_either_order():
    low, high = ("low", 1.0, 130.0), ("high", 2.0, 100.0)
    for pool in ([low, high], [high, low]):
        found = regret.select(_outcomes(pool), regret.parse_budgets("1,2"))
        assert (_pick(found, "1").chosen, _pick(found, "1").regret) == ("low", pytest.approx(30.0))
        assert (_pick(found, "2").chosen, _pick(found, "2").regret) == ("high", 0.0)


def test_two_variants_that_tie_for_the_best_both_give_0():
    for first, second in (("p", "q"), ("q", "p")):
        pool = [(first, 1.0, 100.0), (second, 2.0, 100.0), ("r", 3.0, 150.0)]
        found = regret.select(_outcomes(pool), regret.parse_budgets("1,2"))
        assert _pick(found, "1").chosen == first and _pick(found, "1").regret == 0.0
        assert _pick(found, "2").regret == 0.0
        assert _pick(found, "1").random_regret == pytest.approx(50 / 3)
        assert _pick(found, "2").random_regret == 0.0 and _pick(found, "2").random_near == pytest.approx(1.0)


def test_equal_predictions_are_ranked_by_name():
    for pool in ([("b", 1.0, 100.0), ("a", 1.0, 120.0)], [("a", 1.0, 120.0), ("b", 1.0, 100.0)]):
        pick = _pick(regret.select(_outcomes(pool), regret.parse_budgets("1")), "1")
        assert (pick.chosen, pick.regret) == ("a", pytest.approx(20.0))


def test_a_pick_just_past_one_percent_is_not_near_optimal():
    at = _pick(regret.select(_outcomes([("a", 1.0, 101.0), ("b", 2.0, 100.0)]), regret.parse_budgets("1")), "1")
    past = _pick(regret.select(_outcomes([("a", 1.0, 101.01), ("b", 2.0, 100.0)]), regret.parse_budgets("1")), "1")
    assert at.regret == pytest.approx(1.0) and at.near
    assert past.regret > 1.0 and not past.near
    assert at.random_near == pytest.approx(1.0) and past.random_near == pytest.approx(0.5)


def test_the_mean_is_over_cells():
    first = _outcomes([("a", 1.0, 110.0), ("b", 2.0, 100.0)])
    second = _outcomes([("c", 1.0, 100.0), ("d", 2.0, 130.0)], cell=OTHER)
    found = regret.select(first + second, regret.parse_budgets("1"))
    label, budget, pools, model, random, model_near, random_near = found.rows()[0]
    assert (label, budget, pools) == ("delay_rise", "1", 2)
    assert model == pytest.approx(5.0) and model_near == pytest.approx(50.0)
    assert random == pytest.approx((5.0 + 15.0) / 2) and random_near == pytest.approx(50.0)


# the random reference

def test_the_random_reference_agrees_with_a_draw():
    values = np.random.default_rng(3).uniform(100.0, 160.0, size=12)
    for size in (1, 3, 6):
        expected, near = regret.random_reference(values, size)
        draw = np.random.default_rng(11)
        drawn = [regret.regret_of(min(draw.choice(values, size=size, replace=False)), min(values))
                 for _ in range(10000)]
        assert abs(float(np.mean(drawn)) - expected) < 0.5


def test_the_random_reference_is_the_mean_over_every_subset():
    values = [100.0, 100.5, 103.0, 111.0, 140.0, 102.0]
    for size in range(1, len(values) + 1):
        subsets = list(itertools.combinations(values, size))
        gaps = [regret.regret_of(min(subset), min(values)) for subset in subsets]
        expected, near = regret.random_reference(values, size)
        assert expected == pytest.approx(np.mean(gaps))
        assert near == pytest.approx(np.mean([gap <= 1.0 for gap in gaps]))
    assert regret.random_reference(values, len(values)) == (0.0, pytest.approx(1.0))


@pytest.mark.parametrize("size", [0, 4])
def test_a_random_draw_of_no_variant_or_more_than_the_pool_fails(size):
    assert regret.random_reference([100.0, 101.0, 130.0], 3) == (0.0, pytest.approx(1.0))
    with pytest.raises(regret.RegretError, match=f"{size} variants cannot be drawn from a pool of 3"):
        regret.random_reference([100.0, 101.0, 130.0], size)


# garbled and missing values

@pytest.mark.parametrize("direct", [0.0, -1e-12, math.nan, math.inf])
def test_a_direct_value_that_is_no_positive_number_fails(direct):
    with pytest.raises(regret.RegretError, match="b: direct delay_rise .* is not a positive number"):
        regret.select(_outcomes([("a", 1.0, 100.0), ("b", 2.0, direct)]), regret.parse_budgets("1"))


def test_a_label_that_was_not_predicted_is_left_out_and_named():
    outcomes = _outcomes(FIVE)
    outcomes[0].labels = {}
    outcomes[1].labels["delay_rise"] = (math.nan, 100.0)
    found = regret.select(outcomes, regret.parse_budgets("1"))
    assert found.pools == {CELL: 5}
    assert (_pick(found, "1").pool, _pick(found, "1").chosen) == (3, "c")
    assert _pick(found, "1").regret == pytest.approx(105 / 101 * 100 - 100)
    assert ("a", "delay_rise") in found.left_out and ("b", "delay_rise") in found.left_out
    assert "Left out of the delay_rise pools, with no predicted value: a, b." in regret.table_lines(found)


def test_nothing_to_select_from_fails():
    with pytest.raises(regret.RegretError, match="no variant"):
        regret.select([], regret.parse_budgets("1"))


# what is written

def test_budgets_that_take_the_same_count_are_named():
    found = regret.select(_outcomes(FIVE) + _outcomes(FIVE[:3], cell=OTHER), regret.parse_budgets("1,5%,40%"))
    assert found.coinciding() == [(CELL, 5, ["1", "5%"], 1), (OTHER, 3, ["1", "5%"], 1)]
    lines = regret.table_lines(found)
    assert "In the pool of dfxtp_1 (5 variants) the budgets 1 and 5% both take 1 variant, so their rows agree " \
           "there." in lines
    assert "| sdfxtp_2 | 3 | 1 | 1 | 2 |" in lines


def _evaluation(outcomes):
    return SimpleNamespace(split="sizing", label="", corner=CORNER, commit="abc1234", outcomes=outcomes,
                           model=SimpleNamespace(commit="def5678"))


def test_the_report_names_its_command_and_commits():
    found = regret.select(_outcomes(FIVE), regret.parse_budgets("1,40%"))
    text = regret.report(found, _evaluation(_outcomes(FIVE)), "reflop regret --split sizing --budget 1,40%")
    assert text.startswith(f"# Selection regret of the sizing split at {CORNER}\n")
    assert "Written by `reflop regret --split sizing --budget 1,40%` at commit abc1234" in text
    assert "fitted at commit def5678" in text and "response to reviewer VCKT, Table 3" in text
    assert "| delay_rise | 40% | 1 | 0.00 | 2.30 | 100.0 | 70.0 |" in text


def _regret(tmp_path, *extra):
    return cli.main(["regret", "--split", "sizing", "--work", str(tmp_path), *extra])


def test_the_command_reads_the_evaluation_and_writes_its_report(tmp_path, monkeypatch, capsys):
    outcomes = _outcomes(FIVE)
    asked = []

    def run(corner, split, work, label=None, log=print):
        asked.append((corner, split, work, label))
        return _evaluation(outcomes)

    monkeypatch.setattr(evaluate, "run", run)
    assert _regret(tmp_path, "--budget", "1,40%") == 0
    out = capsys.readouterr()
    assert asked == [(CORNER, "sizing", tmp_path, None)]
    path = regret.report_path(tmp_path, CORNER, "sizing")
    assert path.read_text() == out.out
    assert "`reflop regret --split sizing --budget 1,40%`" in out.out
    assert "| delay_rise | 1 | 1 | 10.00 | 7.20 | 0.0 | 40.0 |" in out.out
    assert f"report {path}" in out.err

    assert _regret(tmp_path, "--budget", "1", "--label", "full", "--out", str(tmp_path / "elsewhere.md")) == 0
    assert asked[-1][3] == "full"
    assert "--label full" in (tmp_path / "elsewhere.md").read_text()


@pytest.mark.parametrize("budget, message", [
    ("0", "budget 0 in '0' takes no variant"),
    ("6", "budget 6 takes 6 variants, more than the 5 of the delay_rise pool"),
    ("1,x", "budget 'x' in '1,x' is neither a count of variants"),
])
def test_the_command_fails_on_a_budget_it_cannot_take(tmp_path, monkeypatch, capsys, budget, message):
    monkeypatch.setattr(evaluate, "run", lambda *arguments, **keywords: _evaluation(_outcomes(FIVE)))
    assert _regret(tmp_path, "--budget", budget) == 1
    assert message in capsys.readouterr().err
    assert not regret.report_path(tmp_path, CORNER, "sizing").exists()


def test_the_command_on_a_missing_model_fails(tmp_path, capsys):
    assert _regret(tmp_path, "--budget", "1") == 1
    assert "missing" in capsys.readouterr().err
