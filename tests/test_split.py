import dataclasses
import json
from pathlib import Path

import pytest

from benches import CORNER
from reflop.characterise import labels, sweep
from reflop.model import split

BUILD = Path(__file__).resolve().parent.parent / "build"
PREFIX = "sky130_fd_sc_hd__"
KINDS = {PREFIX + "dfxtp_1": "ff", PREFIX + "dfrtp_4": "ff", PREFIX + "sdfxtp_2": "ff", PREFIX + "edfxtp_1": "ff",
         PREFIX + "dlxtp_1": "latch", PREFIX + "dlclkp_2": "statetable"}
LATCHES = (PREFIX + "dlxtp_1", PREFIX + "dlclkp_2")
VARIANTS = 12


def variant_name(cell, index):
    # named by effective scales as the sweep names them, with no slave in the latch and the clock gate
    base = 100 + 4 * (index - 1)
    scales = [f"c{base + 1}", f"m{base + 2}"] + ([] if cell in LATCHES else [f"s{base + 3}"]) + [f"o{base + 4}"]
    return f"{cell}__{'_'.join(scales)}"


def entries_of(cells=tuple(KINDS), count=VARIANTS, failed=()):
    found = []
    for cell in cells:
        found.append((cell, cell, 0, cell in failed))
        found += [(cell, variant_name(cell, index), index, variant_name(cell, index) in failed)
                  for index in range(1, count + 1)]
    return found


def sized(sets, cell):
    return [name for name in sets if name.startswith(cell + "__")]


@pytest.fixture(scope="module")
def made():
    return split.make_split(entries_of(), KINDS)


# disjoint sides

def test_every_split_is_disjoint(made):
    assert list(made["splits"]) == list(split.SPLITS)
    problems = split.check_disjoint(made)
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("name", ["topology", "function"])
def test_cell_lists_of_topology_and_function_are_disjoint(made, name):
    sets = made["splits"][name]
    shared = set(sets["training_cells"]) & set(sets["held_out_cells"])
    assert not shared, f"{name}: cells on both sides: {', '.join(sorted(shared))}"


def test_check_finds_a_variant_on_both_sides():
    cell = PREFIX + "sdfxtp_2"
    leaked = variant_name(cell, 4)
    sets = {"training": [PREFIX + "dfxtp_1", leaked], "held_out": [variant_name(cell, 3), leaked],
            "anchors": [cell], "training_cells": [PREFIX + "dfxtp_1"], "held_out_cells": [cell]}
    assert split.check_disjoint({"splits": {"topology": sets}}) == [
        f"topology: training and held-out variants share {leaked}"]


def test_check_finds_a_held_out_anchor_and_a_training_anchor():
    cell = PREFIX + "dlxtp_1"
    sets = {"training": [PREFIX + "dfxtp_1", cell], "held_out": [variant_name(cell, 1), cell], "anchors": [cell],
            "training_cells": [PREFIX + "dfxtp_1"], "held_out_cells": [cell]}
    assert split.check_disjoint({"splits": {"function": sets}}) == [
        f"function: training and held-out variants share {cell}",
        f"function: held-out variants and anchors share {cell}",
        f"function: training variants and anchors share {cell}"]


def test_check_finds_a_cell_on_both_sides_only_where_the_split_forbids_it():
    cell = PREFIX + "dfxtp_1"
    sets = {"training": [cell], "held_out": [variant_name(cell, 1)], "anchors": [],
            "training_cells": [cell], "held_out_cells": [cell]}
    assert split.check_disjoint({"splits": {"sizing": sets, "topology": sets}}) == [
        f"topology: training and held-out cells share {cell}"]


# counts

def test_sizing_holds_out_three_of_each_cell(made):
    sets = made["splits"]["sizing"]
    for cell in KINDS:
        assert len(sized(sets["held_out"], cell)) == split.HOLD
        assert len(sized(sets["training"], cell)) == VARIANTS - split.HOLD
        assert cell in sets["training"]
    assert len(sets["training"]) + len(sets["held_out"]) == len(KINDS) * (VARIANTS + 1)
    assert sets["anchors"] == []
    assert sets["training_cells"] == sets["held_out_cells"] == list(KINDS)


def test_topology_holds_out_the_scan_family_and_anchors_its_cell(made):
    family = PREFIX + "sdfxtp_2"
    sets = made["splits"]["topology"]
    assert sets["held_out"] == [variant_name(family, index) for index in range(1, VARIANTS + 1)]
    assert sets["anchors"] == [family]
    assert len(sets["training"]) == (len(KINDS) - 1) * (VARIANTS + 1)
    assert sets["held_out_cells"] == [family]
    assert sets["training_cells"] == [cell for cell in KINDS if cell != family]


def test_function_trains_on_the_flops_and_holds_out_the_latch_and_clock_gate(made):
    sets = made["splits"]["function"]
    flops = [cell for cell, kind in KINDS.items() if kind == "ff"]
    assert len(sets["training"]) == len(flops) * (VARIANTS + 1)
    assert len(sets["held_out"]) == len(LATCHES) * VARIANTS
    assert sets["anchors"] == list(LATCHES)
    assert sets["training_cells"] == flops
    assert sets["held_out_cells"] == list(LATCHES)


def test_failed_variants_are_left_out_of_every_split():
    failed = [variant_name(PREFIX + "sdfxtp_2", 1), variant_name(PREFIX + "dlxtp_1", 5)]
    made = split.make_split(entries_of(failed=failed), KINDS)
    assert made["left_out"] == [{"name": name, "reason": "failed in the sweep"} for name in failed]
    for name, sets in made["splits"].items():
        for side in ("training", "held_out", "anchors"):
            assert not set(failed) & set(sets[side]), (name, side)
    sizing = made["splits"]["sizing"]
    assert len(sized(sizing["held_out"], PREFIX + "sdfxtp_2")) == split.HOLD
    assert len(sized(sizing["training"], PREFIX + "sdfxtp_2")) == VARIANTS - 1 - split.HOLD
    assert len(made["splits"]["topology"]["held_out"]) == VARIANTS - 1
    assert split.check_disjoint(made) == []


# the draw

def test_the_same_seed_gives_the_same_split_and_another_seed_another(made):
    assert split.make_split(entries_of(), KINDS) == made
    other = split.make_split(entries_of(), KINDS, seed=split.SEED + 1)
    assert other["splits"]["sizing"]["held_out"] != made["splits"]["sizing"]["held_out"]
    assert other["splits"]["topology"] == made["splits"]["topology"]


def test_a_cells_choice_does_not_hang_on_the_other_cells(made):
    cell = PREFIX + "dfxtp_1"
    alone = split.make_split(entries_of(cells=[cell]), KINDS, which=("sizing",))
    assert alone["splits"]["sizing"]["held_out"] == sized(made["splits"]["sizing"]["held_out"], cell)
    later = split.make_split(entries_of(cells=list(KINDS)[::-1]), KINDS)
    assert sorted(later["splits"]["sizing"]["held_out"]) == sorted(made["splits"]["sizing"]["held_out"])


# refused

def test_a_split_with_nothing_held_out_is_refused_by_name():
    with pytest.raises(split.SplitError, match="topology"):
        split.make_split(entries_of(cells=[PREFIX + "dfxtp_1"]), KINDS, which=("topology",))
    flops = [cell for cell, kind in KINDS.items() if kind == "ff"]
    with pytest.raises(split.SplitError, match="function: the held-out set is empty"):
        split.make_split(entries_of(cells=flops), KINDS, which=("function",))


def test_a_split_with_nothing_to_train_on_is_refused_by_name():
    with pytest.raises(split.SplitError, match="function: the training set is empty"):
        split.make_split(entries_of(cells=LATCHES), KINDS, which=("function",))


def test_a_family_not_in_the_sweep_is_refused():
    cells = [cell for cell in KINDS if cell != PREFIX + "sdfxtp_2"]
    with pytest.raises(split.SplitError, match="topology: the family sky130_fd_sc_hd__sdfxtp_2 is not in"):
        split.make_split(entries_of(cells=cells), KINDS)


def test_a_short_family_name_is_taken():
    made = split.make_split(entries_of(), KINDS, family="dfrtp_4", which=("topology",))
    assert made["family"] == PREFIX + "dfrtp_4"
    assert made["splits"]["topology"]["anchors"] == [PREFIX + "dfrtp_4"]


def test_a_cell_with_one_variant_short_is_refused_and_one_more_is_taken():
    cell = PREFIX + "dfxtp_1"
    with pytest.raises(split.SplitError, match=f"{cell}: 3 usable variants"):
        split.make_split(entries_of(cells=[cell], count=split.HOLD), KINDS, which=("sizing",))
    made = split.make_split(entries_of(cells=[cell], count=split.HOLD + 1), KINDS, which=("sizing",))
    assert made["splits"]["sizing"]["training"] == [cell, *sized(made["splits"]["sizing"]["training"], cell)]
    assert len(made["splits"]["sizing"]["training"]) == 2


def test_failed_variants_do_not_count_towards_the_held_out_ones():
    cell = PREFIX + "dfxtp_1"
    with pytest.raises(split.SplitError, match=f"{cell}: 3 usable variants"):
        split.make_split(entries_of(cells=[cell], count=4, failed=[variant_name(cell, 2)]), KINDS,
                         which=("sizing",))


@pytest.mark.parametrize("kind", ["mux", None])
def test_an_unknown_kind_is_refused(kind):
    kinds = dict(KINDS, **{PREFIX + "dlclkp_2": kind})
    with pytest.raises(split.SplitError, match="sky130_fd_sc_hd__dlclkp_2: kind"):
        split.make_split(entries_of(), kinds)


def test_a_failed_unmodified_cell_is_refused():
    cell = PREFIX + "dlxtp_1"
    with pytest.raises(split.SplitError, match=f"{cell}: the unmodified cell failed"):
        split.make_split(entries_of(failed=[cell]), KINDS)


def test_a_name_twice_is_refused():
    cell = PREFIX + "dfxtp_1"
    entries = entries_of(cells=[cell]) + [(cell, variant_name(cell, 1), VARIANTS + 1, False)]
    with pytest.raises(split.SplitError, match="named more than once"):
        split.make_split(entries, KINDS)


@pytest.mark.parametrize("which", [(), ("sizing", "sizing"), ("cells",)])
def test_unknown_or_repeated_splits_are_refused(which):
    with pytest.raises(split.SplitError, match="not distinct ones"):
        split.make_split(entries_of(), KINDS, which=which)


# stored splits

SETTINGS = {"corner": CORNER, "seed": 7, "count": VARIANTS, "commit": "84beb0e", "cells": {}}


def stored_variant(cell, name, index, status):
    found = {label: 1.0 for label in labels.NAMES} if status != "failed" else {}
    return dataclasses.asdict(sweep.VariantResult(name, cell, CORNER, index, "", "", {}, {}, [], status,
                                                  "" if found else "a deck failed", labels=found))


def write_sweep(work, entries, label=None):
    variants = [stored_variant(cell, name, index, "failed" if broken else "characterised")
                for cell, name, index, broken in entries]
    path = sweep.sweep_path(work, CORNER, label)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**SETTINGS, "variants": variants}))
    return path


def test_save_then_load_gives_it_back(made, tmp_path):
    write_sweep(tmp_path, entries_of())
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    assert path == tmp_path / "split" / f"{CORNER}.json"
    stored = split.load(tmp_path, CORNER)
    assert stored["sweep"] == {"file": str(tmp_path / "sweep" / f"{CORNER}.json"), "commit": "84beb0e"}
    assert {key: stored[key] for key in made} == made
    assert split.split_path(tmp_path, CORNER, "full") == tmp_path / "split" / f"{CORNER}.full.json"


def test_a_missing_split_file_asks_for_the_command(tmp_path):
    with pytest.raises(split.SplitError, match="run reflop split first"):
        split.load(tmp_path, CORNER)


def test_a_garbled_split_file_is_refused(made, tmp_path):
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    path.write_text(path.read_text()[:200])
    with pytest.raises(split.SplitError, match="not readable as JSON"):
        split.load(tmp_path, CORNER)


@pytest.mark.parametrize("key", split.KEYS)
def test_a_split_file_without_a_key_is_refused(made, tmp_path, key):
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    data = json.loads(path.read_text())
    del data[key]
    path.write_text(json.dumps(data))
    with pytest.raises(split.SplitError, match=f"lacks {key}"):
        split.load(tmp_path, CORNER)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["splits"].update(sizing=["a"]), "split sizing is not a mapping"),
    (lambda data: data["splits"]["topology"].update(held_out="sky130_fd_sc_hd__sdfxtp_2"), "held_out of split"),
    (lambda data: data["splits"]["function"]["anchors"].append(3), "anchors of split function"),
    (lambda data: data["splits"]["function"].pop("training_cells"), "training_cells of split function"),
    (lambda data: data["splits"].update(cells={}), "unknown split 'cells'"),
    (lambda data: data.update(splits=[]), "splits is not a mapping"),
    (lambda data: data.update(left_out=["x"]), "left_out is not"),
    (lambda data: data.update(sweep="build/sweep/tt_025C_1v80.json"), "sweep is not a file with its commit"),
    (lambda data: data["sweep"].pop("commit"), "sweep is not a file with its commit"),
])
def test_a_split_file_with_bad_sets_is_refused(made, tmp_path, damage, message):
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))
    with pytest.raises(split.SplitError, match=message):
        split.load(tmp_path, CORNER)


def test_save_without_the_sweeps_commit_is_refused(made, tmp_path):
    with pytest.raises(split.SplitError, match="no commit"):
        split.save(made, tmp_path, CORNER, None, {"seed": 7})


# loading rebuilds the cell lists from the sweep

FAMILY = PREFIX + "sdfxtp_2"


def written(made, tmp_path, change):
    write_sweep(tmp_path, entries_of())
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    data = json.loads(path.read_text())
    change(data["splits"])
    path.write_text(json.dumps(data))


def leak_anchor(splits):
    topology = splits["topology"]
    topology["training"].append(topology["anchors"].pop())


def leak_variant(splits):
    topology = splits["topology"]
    topology["training"].append(topology["held_out"].pop(0))


@pytest.mark.parametrize("leak", [leak_anchor, leak_variant])
def test_a_leaked_topology_cell_is_refused_on_load(made, tmp_path, leak):
    # the names stay apart, so only the cell lists rebuilt from the sweep show the leak
    written(made, tmp_path, leak)
    with pytest.raises(split.SplitError) as refused:
        split.load(tmp_path, CORNER)
    written_cells = made["splits"]["topology"]["training_cells"]
    assert str(refused.value).splitlines()[1:] == [
        f"  topology: training_cells are written as {', '.join(written_cells)}, "
        f"but its variants are of {', '.join(written_cells + [FAMILY])}",
        f"  topology: training and held-out cells share {FAMILY}"]


def test_an_anchor_left_among_the_anchors_as_well_is_refused_by_name_and_cell(made, tmp_path):
    written(made, tmp_path, lambda splits: splits["topology"]["training"].append(FAMILY))
    with pytest.raises(split.SplitError) as refused:
        split.load(tmp_path, CORNER)
    assert f"topology: training variants and anchors share {FAMILY}" in str(refused.value)
    assert f"topology: training and held-out cells share {FAMILY}" in str(refused.value)


def test_a_name_the_sweep_lacks_is_refused_with_every_other_problem(made, tmp_path):
    stray = variant_name(PREFIX + "dfxtp_1", VARIANTS + 1)

    def change(splits):
        splits["sizing"]["held_out"].append(stray)
        leak_variant(splits)

    written(made, tmp_path, change)
    with pytest.raises(split.SplitError) as refused:
        split.load(tmp_path, CORNER)
    assert f"sizing: held_out names that the sweep does not hold: {stray}" in str(refused.value)
    assert f"topology: training and held-out cells share {FAMILY}" in str(refused.value)


def test_written_cells_unlike_the_variants_are_refused_and_a_true_split_comes_back_rebuilt(made, tmp_path):
    latch = PREFIX + "dlxtp_1"
    written(made, tmp_path, lambda splits: splits["function"]["held_out_cells"].remove(latch))
    with pytest.raises(split.SplitError, match=f"function: held_out_cells are written as {PREFIX}dlclkp_2, "
                                               f"but its variants are of {latch}, {PREFIX}dlclkp_2"):
        split.load(tmp_path, CORNER)

    # the written order does not matter, only the cells
    written(made, tmp_path, lambda splits: splits["function"]["held_out_cells"].reverse())
    assert split.load(tmp_path, CORNER)["splits"]["function"]["held_out_cells"] == [latch, PREFIX + "dlclkp_2"]


def test_a_split_of_another_sweep_file_is_refused(made, tmp_path):
    write_sweep(tmp_path, entries_of())
    path = split.save(made, tmp_path, CORNER, None, SETTINGS)
    data = json.loads(path.read_text())
    data["sweep"]["file"] = str(sweep.sweep_path(tmp_path, CORNER, "full"))
    path.write_text(json.dumps(data))
    with pytest.raises(split.SplitError, match=f"made from the sweep .*{CORNER}.full.json, not from"):
        split.load(tmp_path, CORNER)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "run reflop sweep first"),
    (lambda path: path.write_text(path.read_text()[:300]), "not readable as JSON"),
])
def test_a_split_whose_sweep_is_missing_or_garbled_is_refused(made, tmp_path, damage, message):
    damage(write_sweep(tmp_path, entries_of()))
    split.save(made, tmp_path, CORNER, None, SETTINGS)
    with pytest.raises(split.SplitError, match=f"its sweep cannot be read .*{message}"):
        split.load(tmp_path, CORNER)


def test_fit_refuses_a_leaked_split_before_it_fits(made, tmp_path):
    from reflop.model import fit

    written(made, tmp_path, leak_anchor)
    with pytest.raises(split.SplitError, match=f"topology: training and held-out cells share {FAMILY}"):
        fit.run(CORNER, "topology", tmp_path, log=lambda text: None)


# from a stored sweep

def test_from_sweep_reads_each_cells_kind_from_the_kit(tmp_path):
    cells = [PREFIX + "dfxtp_1", PREFIX + "sdfxtp_2", PREFIX + "dlclkp_2"]
    failed = variant_name(PREFIX + "sdfxtp_2", 2)
    write_sweep(tmp_path, entries_of(cells=cells, count=5, failed=[failed]), "small")

    made = split.from_sweep(tmp_path, CORNER, "small", family="sdfxtp_2")
    assert made["left_out"] == [{"name": failed, "reason": "failed in the sweep"}]
    assert made["splits"]["function"]["anchors"] == [PREFIX + "dlclkp_2"]
    assert made["splits"]["topology"]["anchors"] == [PREFIX + "sdfxtp_2"]
    assert split.check_disjoint(made) == []

    # what split writes, fit and evaluate read back whole
    split.save(made, tmp_path, CORNER, "small", SETTINGS)
    assert {key: value for key, value in split.load(tmp_path, CORNER, "small").items() if key in made} == made


def test_a_cell_without_a_state_group_is_refused():
    with pytest.raises(split.SplitError, match="inv_2: the kit cell has 0 of the state groups"):
        split.kind_of("inv_2", CORNER)


# the split as written by the flow

@pytest.mark.built
def test_the_written_split_is_what_the_code_makes():
    try:
        stored = split.load(BUILD, CORNER)
    except split.SplitError as error:
        pytest.fail(f"{error}; this test reads the flow's split, so make check runs it after the split")
    settings, _ = sweep.load(BUILD, CORNER)
    # the file as the command named it, which may be relative to the project
    assert Path(stored["sweep"]["file"]).name == sweep.sweep_path(BUILD, CORNER).name
    assert stored["sweep"]["commit"] == settings["commit"]

    again = split.from_sweep(BUILD, CORNER, which=tuple(stored["splits"]), seed=stored["seed"],
                             hold=stored["hold"], family=stored["family"])
    assert {key: stored[key] for key in again} == again
    problems = split.check_disjoint(stored)
    assert problems == [], "\n".join(problems)


# the trained box: variants that hold an end of a stage always train

def scales_of(entries):
    """Effective scales rising with the index, so the first and last variant of each cell hold the ends;
    the unmodified cell sits at 1.0 in between."""
    found = {}
    for cell, name, index, _ in entries:
        if index == 0:
            found[name] = {"clkbuf": 1.0, "output": 1.0}
        else:
            found[name] = {"clkbuf": 0.6 + 0.15 * index, "output": 2.4 - 0.15 * index}
    return found


def test_end_variants_always_train_and_every_held_out_sizing_lies_inside():
    entries = entries_of()
    effective = scales_of(entries)
    made = split.make_split(entries, KINDS, effective=effective)
    sizing = made["splits"]["sizing"]
    cell_of = {name: cell for cell, name, _, _ in entries}
    for cell in KINDS:
        ends = {variant_name(cell, 1), variant_name(cell, VARIANTS)}
        assert ends <= set(sizing["training"])
        assert len(sized(sizing["held_out"], cell)) == 3
        for name in sized(sizing["held_out"], cell):
            assert not split.outside(split.training_box(name, cell_of, sizing["training"], effective),
                                     effective[name])


def test_a_cell_with_too_few_variants_inside_its_box_is_refused():
    entries = entries_of(count=4)
    effective = scales_of(entries)
    with pytest.raises(split.SplitError, match="hold no end"):
        split.make_split(entries, KINDS, effective=effective, which=("sizing",))


def test_ends_are_found_in_either_order():
    entries = [("a", "a", 0, False), ("a", "a__low", 1, False), ("a", "a__mid", 2, False), ("a", "a__high", 3, False)]
    usable = [split.Entry(*item) for item in entries]
    low, high = {"clkbuf": 1.1, "output": 2.0}, {"clkbuf": 2.5, "output": 0.65}
    for first, last in ((low, high), (high, low)):
        effective = {"a": {"clkbuf": 1.0, "output": 1.0}, "a__low": first, "a__mid": {"clkbuf": 1.5, "output": 1.2},
                     "a__high": last}
        assert split.ends(usable, effective) == {"a", "a__low", "a__high"}


@pytest.mark.parametrize("scale, refused", [(2.0999, False), (2.1001, True)])
def test_a_held_out_variant_just_past_its_training_box_is_refused_on_load(tmp_path, scale, refused):
    entries = entries_of(cells=(PREFIX + "dfxtp_1",), count=6)
    effective = scales_of(entries)
    made = split.make_split(entries, KINDS, effective=effective, which=("sizing",))
    sizing = made["splits"]["sizing"]
    box = split.box_of(sizing["training"], effective)
    # move one held-out variant just inside or just past the greatest trained clkbuf
    moved = sizing["held_out"][0]
    box_high = box["clkbuf"][1]
    effective[moved] = {"clkbuf": box_high * scale / 2.1, "output": 1.0}
    write_scaled_sweep(tmp_path, entries, effective)
    split.save(made, tmp_path, CORNER, None, SETTINGS)
    if refused:
        with pytest.raises(split.SplitError, match=f"held-out {moved} lies outside its training box"):
            split.load(tmp_path, CORNER)
    else:
        split.load(tmp_path, CORNER)


def test_a_split_that_holds_out_an_end_variant_is_refused_on_load(tmp_path):
    entries = entries_of(cells=(PREFIX + "dfxtp_1",), count=6)
    effective = scales_of(entries)
    made = split.make_split(entries, KINDS, effective=effective, which=("sizing",))
    sizing = made["splits"]["sizing"]
    end = variant_name(PREFIX + "dfxtp_1", 6)
    sizing["training"].remove(end)
    sizing["held_out"].append(end)
    write_scaled_sweep(tmp_path, entries, effective)
    split.save(made, tmp_path, CORNER, None, SETTINGS)
    with pytest.raises(split.SplitError, match=f"held-out {end} lies outside its training box"):
        split.load(tmp_path, CORNER)


def test_a_held_out_cell_outside_every_training_box_is_left_out_by_name():
    entries = entries_of()
    effective = scales_of(entries)
    wide = variant_name(FAMILY, 5)
    effective[wide] = {"clkbuf": 2.45, "output": 1.0}
    made = split.make_split(entries, KINDS, effective=effective, which=("topology",))
    assert wide not in made["splits"]["topology"]["held_out"]
    assert {"name": wide, "split": "topology",
            "reason": "outside the training box: clkbuf at 2.4500, outside 0.7500 to 2.4000"} in made["left_out"]


def write_scaled_sweep(work, entries, effective):
    variants = []
    for cell, name, index, broken in entries:
        item = stored_variant(cell, name, index, "failed" if broken else "characterised")
        item["effective"] = effective.get(name, {})
        variants.append(item)
    path = sweep.sweep_path(work, CORNER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**SETTINGS, "variants": variants}))


def test_a_scale_past_an_end_by_the_last_bit_lies_inside():
    box = {"slave": [1.0, 2.5]}
    assert not split.outside(box, {"slave": 2.5000000000000004})
    assert split.outside(box, {"slave": 2.5001}) == ["slave at 2.5001, outside 1.0000 to 2.5000"]
