from types import SimpleNamespace

import pytest

from reflop.model import learning


def _variant(cell, index, clkbuf, output, status="characterised"):
    name = cell if index == 0 else f"{cell}__v{index}"
    return SimpleNamespace(cell=cell, name=name, index=index, status=status,
                           effective={"clkbuf": clkbuf, "output": output})


def _sweep():
    found = []
    for cell in ("a", "b"):
        found.append(_variant(cell, 0, 1.0, 1.0))
        # v1 holds the clkbuf floor and the output top, v2 the clkbuf top and the output floor
        found += [_variant(cell, 1, 1.0, 2.5), _variant(cell, 2, 2.5, 0.65)]
        found += [_variant(cell, index, 1.0 + 0.1 * index, 1.0 + 0.1 * index) for index in range(3, 9)]
    return found


def test_every_size_keeps_the_end_variants_and_smaller_sets_lie_inside_larger_ones():
    found = learning.subsets(_sweep(), [2, 4, 8])
    for cell in ("a", "b"):
        for size in (2, 4, 8):
            names = found[size][cell]
            assert names[0] == cell
            assert {f"{cell}__v1", f"{cell}__v2"} <= set(names)
            assert len(names) == size + 1
        assert set(found[2][cell]) <= set(found[4][cell]) <= set(found[8][cell])


def test_a_size_under_the_count_of_end_variants_takes_them_all():
    found = learning.subsets(_sweep(), [1])
    assert sorted(found[1]["a"]) == ["a", "a__v1", "a__v2"]


def test_failed_variants_never_train_and_a_size_they_leave_short_takes_every_usable_one():
    variants = _sweep()
    variants[3].status = "failed"
    found = learning.subsets(variants, [7, 8])
    assert "a__v3" not in found[8]["a"]
    assert len(found[7]["a"]) == 8 and len(found[8]["a"]) == 8
    assert len(found[8]["b"]) == 9


def test_a_size_past_the_variants_drawn_fails():
    learning.subsets(_sweep(), [8])
    with pytest.raises(learning.LearningError, match="a: 8 variants drawn, fewer than 9"):
        learning.subsets(_sweep(), [9])


def test_the_report_names_a_cell_that_failed_variants_left_short():
    found = {"commit": "abc", "sweep": "full", "sweep_commit": "abc", "pool": "regret",
             "failed_training": {"a": ["a__v3"]}, "left_out": [],
             "results": [{"size": 8, "training": {"a": 7, "b": 8}, "short": {"a": 7}, "outside_box": 0,
                          "modes": {}}]}
    text = learning.markdown(found, "reflop learning", "learning.png")
    assert "At 8 variants a cell, a trains on 7, every usable variant it has, as a__v3 failed" in text


@pytest.mark.parametrize("text", ["", "6,,9", "6,x", "0,6", "6,6", None])
def test_garbled_sizes_fail(text):
    with pytest.raises(learning.LearningError):
        learning.parse_sizes(text)


def test_sizes_are_read_in_order():
    assert learning.parse_sizes("12,6,9") == [6, 9, 12]


def test_a_pool_variant_not_predicted_is_reported_so_and_not_as_a_figure():
    figures = {"passed": 1, "scored": 2, "worst": float("inf"), "mape": {}, "worst_by_label": {},
               "variant": "a__v9", "item": "warp CLK->Q cell_rise grid: outside the base's reach"}
    found = {"commit": "abc", "sweep": "full", "sweep_commit": "abc", "pool": "regret", "left_out": [],
             "results": [{"size": 8, "training": {"a": 8}, "outside_box": 0, "modes": {0: figures}}]}
    text = learning.markdown(found, "reflop learning", "learning.png")
    assert "| 1 of 2 | not predicted |" in text and "inf" not in text
