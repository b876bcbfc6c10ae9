"""Held-out sets of a sweep: unseen sizings, an unseen topology and unseen functions."""

import json
import zlib
from collections import Counter, namedtuple
from pathlib import Path

import numpy as np

from reflop.characterise import sweep
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit.paths import full_name
from reflop.liberty.reader import read_cell

SPLITS = ("sizing", "topology", "function")
SEED = 7
HOLD = 3
FAMILY = "sky130_fd_sc_hd__sdfxtp_2"
# a scale this close to an end of a box counts as inside it, as the sum of legal widths may miss 2.5 by
# the last bit
BOX_SLACK = 1e-9

KINDS = ("ff", "latch", "statetable")
SIDES = ("training", "held_out", "anchors", "training_cells", "held_out_cells")
KEYS = ("corner", "sweep", "seed", "hold", "family", "left_out", "splits")
FAILED = "failed in the sweep"

Entry = namedtuple("Entry", "cell name index failed")


class SplitError(ReflopError):
    pass


def _entries(entries, kinds):
    """The entries as Entry, and the cells in sweep order, once each is shown fit to split."""
    found = []
    for item in entries:
        try:
            cell, name, index, failed = item
        except (TypeError, ValueError):
            raise SplitError(f"sweep entry {item!r} is not (cell, name, index, failed)") from None
        found.append(Entry(cell, name, index, bool(failed)))

    # a failed draw may repeat the name of one that ran, so only usable names must be unique
    counts = Counter(entry.name for entry in found if not entry.failed)
    twice = sorted(name for name, count in counts.items() if count > 1)
    if twice:
        raise SplitError(f"variants named more than once in the sweep: {', '.join(twice)}")

    cells = list(dict.fromkeys(entry.cell for entry in found))
    for cell in cells:
        if kinds.get(cell) not in KINDS:
            raise SplitError(f"{cell}: kind {kinds.get(cell)!r} is none of {', '.join(KINDS)}")
        bases = [entry for entry in found if entry.cell == cell and entry.index == 0]
        if len(bases) != 1:
            raise SplitError(f"{cell}: the sweep holds {len(bases)} unmodified cells, where one is needed")
        if bases[0].failed:
            raise SplitError(f"{cell}: the unmodified cell failed in the sweep, and every prediction of "
                             "the cell is anchored to it")
    return found, cells


def _held_sizings(cell, names, seed, hold, inside=None):
    """hold of a cell's sized variants, drawn from the seed and the cell alone, among those inside
    the box of the others where the names that hold an end are known."""
    if len(names) < hold + 1:
        raise SplitError(f"{cell}: {len(names)} usable variants, but the sizing split holds out {hold} "
                         "and must train on at least one")
    if inside is not None:
        names = [name for name in names if name in inside]
        if len(names) < hold:
            raise SplitError(f"{cell}: {len(names)} variants hold no end of a stage's scales, but the sizing "
                             f"split holds out {hold}, each inside the box of the variants it trains on")

    # crc32, as Python's own string hash changes from run to run
    generator = np.random.default_rng(zlib.crc32(f"{seed}/{cell}".encode()))
    return {names[k] for k in generator.choice(len(names), size=hold, replace=False)}


# the trained box

def box_of(names, effective):
    """stage -> [least, greatest] effective scale over the variants named."""
    box = {}
    for name in names:
        for stage, scale in effective[name].items():
            least, greatest = box.get(stage, (scale, scale))
            box[stage] = [min(least, scale), max(greatest, scale)]
    return box


def outside(box, scales):
    """A line for each stage of scales that lies outside the box, or that the box has not."""
    found = []
    for stage, scale in scales.items():
        if stage not in box:
            found.append(f"{stage} at {scale:.4f}, a stage of no training variant")
        elif not box[stage][0] - BOX_SLACK <= scale <= box[stage][1] + BOX_SLACK:
            found.append(f"{stage} at {scale:.4f}, outside {box[stage][0]:.4f} to {box[stage][1]:.4f}")
    return found


def training_box(name, cell_of, training, effective):
    """The box that a held-out variant is predicted in: its own cell's training variants, or every
    training variant where its cell has none."""
    mine = [item for item in training if cell_of[item] == cell_of[name]]
    return box_of(mine or training, effective)


def ends(usable, effective):
    """Names of the variants that hold a cell's least or greatest scale of some stage."""
    found = set()
    for cell in dict.fromkeys(entry.cell for entry in usable):
        names = [entry.name for entry in usable if entry.cell == cell]
        for stage, (least, greatest) in box_of(names, effective).items():
            found |= {name for name in names if effective[name].get(stage) in (least, greatest)}
    return found


def _sets(split, training, held_out, anchors, cell_of):
    for side, names in (("training", training), ("held-out", held_out)):
        if not names:
            raise SplitError(f"{split}: the {side} set is empty")
    return {"training": training, "held_out": held_out, "anchors": anchors,
            "training_cells": list(dict.fromkeys(cell_of[name] for name in training)),
            "held_out_cells": list(dict.fromkeys(cell_of[name] for name in held_out))}


def make_split(entries, kinds, seed=SEED, hold=HOLD, family=FAMILY, which=SPLITS, effective=None):
    """The splits asked for, from (cell, name, index, failed) entries and each cell's state group kind.

    With each variant's effective scales, the variants that hold an end of a stage always train, and a
    variant of an unseen cell outside the box of every training variant is left out by name.
    """
    if not which or len(set(which)) != len(which) or any(split not in SPLITS for split in which):
        raise SplitError(f"splits {list(which)!r} are not distinct ones of {', '.join(SPLITS)}")
    if not isinstance(hold, int) or isinstance(hold, bool) or hold < 1:
        raise SplitError(f"held-out count {hold!r} is not a whole number of at least 1")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise SplitError(f"seed {seed!r} is not a whole number")
    family = full_name(family)
    found, cells = _entries(entries, kinds)

    usable = sorted((entry for entry in found if not entry.failed),
                    key=lambda entry: (cells.index(entry.cell), entry.index))
    cell_of = {entry.name: entry.cell for entry in usable}
    left_out = [{"name": entry.name, "reason": FAILED} for entry in found if entry.failed]
    if effective is not None:
        missing = [entry.name for entry in usable if entry.name not in effective]
        if missing:
            raise SplitError(f"no effective scales for {', '.join(missing)}")
        inside = {entry.name for entry in usable} - ends(usable, effective)
    else:
        inside = None

    splits = {}
    for split in which:
        if split == "sizing":
            held = set()
            for cell in cells:
                sized = [entry.name for entry in usable if entry.cell == cell and entry.index != 0]
                held |= _held_sizings(cell, sized, seed, hold, inside)
            training = [entry.name for entry in usable if entry.name not in held]
            held_out = [entry.name for entry in usable if entry.name in held]
            anchors = []

        elif split == "topology":
            if family not in cells:
                raise SplitError(f"topology: the family {family} is not in the sweep, so nothing is held out")
            training = [entry.name for entry in usable if entry.cell != family]
            held_out = [entry.name for entry in usable if entry.cell == family and entry.index != 0]
            anchors = [entry.name for entry in usable if entry.cell == family and entry.index == 0]

        else:
            training = [entry.name for entry in usable if kinds[entry.cell] == "ff"]
            held_out = [entry.name for entry in usable if kinds[entry.cell] != "ff" and entry.index != 0]
            anchors = [entry.name for entry in usable if kinds[entry.cell] != "ff" and entry.index == 0]

        if effective is not None and split != "sizing":
            kept = []
            for name in held_out:
                problems = outside(training_box(name, cell_of, training, effective), effective[name])
                if problems:
                    left_out.append({"name": name, "split": split,
                                     "reason": "outside the training box: " + "; ".join(problems)})
                else:
                    kept.append(name)
            held_out = kept
        splits[split] = _sets(split, training, held_out, anchors, cell_of)

    return {"seed": seed, "hold": hold, "family": family, "left_out": left_out, "splits": splits}


def check_disjoint(split):
    """A line for each pair of sides that shares a name where the split must keep them apart."""
    problems = []
    for name, sets in split["splits"].items():
        pairs = [("training", "held_out", "training and held-out variants"),
                 ("held_out", "anchors", "held-out variants and anchors"),
                 ("training", "anchors", "training variants and anchors")]
        if name in ("topology", "function"):
            pairs.append(("training_cells", "held_out_cells", "training and held-out cells"))
        for one, other, what in pairs:
            others = set(sets[other])
            shared = [item for item in sets[one] if item in others]
            if shared:
                problems.append(f"{name}: {what} share {', '.join(shared)}")
    return problems


# stored splits

def split_path(work, corner, label=None):
    """build/split/CORNER.json, or CORNER.LABEL.json for the split of a labelled sweep."""
    return Path(work) / "split" / (f"{corner}.{label}.json" if label else f"{corner}.json")


def save(split, work, corner, label, sweep_info):
    """Write the split with the sweep file it came from and that sweep's commit.

    sweep_info is the sweep's settings as sweep.load returns them.
    """
    if "commit" not in sweep_info:
        raise SplitError("the sweep's settings name no commit")
    path = split_path(work, corner, label)
    path.parent.mkdir(parents=True, exist_ok=True)
    source = {"file": str(sweep.sweep_path(work, corner, label)), "commit": sweep_info["commit"]}
    write_atomic(path, json.dumps({"corner": corner, "sweep": source, **split}, indent=1))
    return path


def _is_names(value):
    return isinstance(value, list) and all(isinstance(item, str) for item in value)


def load(work, corner, label=None):
    """The split as save wrote it, its cell lists rebuilt from its sweep and shown disjoint."""
    path = split_path(work, corner, label)
    if not path.exists():
        raise SplitError(f"{path} is missing; run reflop split first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SplitError(f"{path}: not readable as JSON, perhaps truncated ({error})") from None
    if not isinstance(data, dict):
        raise SplitError(f"{path}: not a mapping")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise SplitError(f"{path}: lacks {', '.join(missing)}")

    if not isinstance(data["splits"], dict) or not data["splits"]:
        raise SplitError(f"{path}: splits is not a mapping of splits")
    for name, sets in data["splits"].items():
        if name not in SPLITS:
            raise SplitError(f"{path}: unknown split {name!r}")
        if not isinstance(sets, dict):
            raise SplitError(f"{path}: split {name} is not a mapping")
        for side in SIDES:
            if not _is_names(sets.get(side)):
                raise SplitError(f"{path}: {side} of split {name} is not a list of names")
    if not isinstance(data["left_out"], list) or not all(
            isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("reason"), str)
            for item in data["left_out"]):
        raise SplitError(f"{path}: left_out is not a list of names with reasons")
    source = data["sweep"]
    if not isinstance(source, dict) or not all(isinstance(source.get(key), str) for key in ("file", "commit")):
        raise SplitError(f"{path}: sweep is not a file with its commit")
    return _rebuilt(path, data, work, corner, label)


def _rebuilt(path, data, work, corner, label):
    """The split with each side's cells read off the sweep's records, refused with every problem named.

    The written cell lists are replaced, because a leaked anchor or variant keeps the names apart
    and shows only in the cells.
    """
    made_from = sweep.sweep_path(work, corner, label)
    if Path(data["sweep"]["file"]).name != made_from.name:
        raise SplitError(f"{path}: made from the sweep {data['sweep']['file']}, not from {made_from}")
    try:
        _, found = sweep.load(work, corner, label)
    except sweep.SweepError as error:
        raise SplitError(f"{path}: its sweep cannot be read ({error})") from None
    cell_of = {result.name: result.cell for result in found}
    effective = {result.name: result.effective for result in found}

    problems = []
    for name, sets in data["splits"].items():
        for side in ("training", "held_out", "anchors"):
            unknown = [item for item in sets[side] if item not in cell_of]
            if unknown:
                problems.append(f"{name}: {side} names that the sweep does not hold: {', '.join(unknown)}")
        for side in ("training", "held_out"):
            cells = list(dict.fromkeys(cell_of[item] for item in sets[side] if item in cell_of))
            written = sets[f"{side}_cells"]
            if set(cells) != set(written):
                problems.append(f"{name}: {side}_cells are written as {', '.join(written) or 'none'}, "
                                f"but its variants are of {', '.join(cells) or 'none'}")
            sets[f"{side}_cells"] = cells
        training = [item for item in sets["training"] if item in cell_of]
        for item in sets["held_out"]:
            if item in cell_of and training:
                wide = outside(training_box(item, cell_of, training, effective), effective[item])
                if wide:
                    problems.append(f"{name}: held-out {item} lies outside its training box ({'; '.join(wide)})")
    problems += check_disjoint(data)
    if problems:
        raise SplitError(f"{path} is refused:\n  " + "\n  ".join(problems))
    return data


# from a stored sweep

def kind_of(cell, corner):
    """ff, latch or statetable: the state group of the kit cell, which must have exactly one."""
    kit = read_cell(corner, cell)
    groups = [kind for kind in KINDS if getattr(kit, kind) is not None]
    if len(groups) != 1:
        raise SplitError(f"{full_name(cell)}: the kit cell has {len(groups)} of the state groups "
                         f"{', '.join(KINDS)}, where a split needs one")
    return groups[0]


def from_sweep(work, corner, label=None, which=SPLITS, seed=SEED, hold=HOLD, family=FAMILY):
    """The splits of the sweep stored under work."""
    _, found = sweep.load(work, corner, label)
    kinds = {cell: kind_of(cell, corner) for cell in dict.fromkeys(result.cell for result in found)}
    entries = [(result.cell, result.name, result.index, result.status == "failed") for result in found]
    effective = {result.name: result.effective for result in found if result.status != "failed"}
    return make_split(entries, kinds, seed, hold, full_name(family), which, effective)
