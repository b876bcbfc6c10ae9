"""How many variants a cell needs: the sizing model fitted on fewer training variants, scored on pools no fit sees."""

import json
import math
import zlib
from pathlib import Path

import numpy as np

from reflop import commit
from reflop.characterise import sweep
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit import paths
from reflop.model import anchor as anchoring, dataset, evaluate, fit, split as splits

SIZES = (6, 9, 12)
SEED = 7


class LearningError(ReflopError):
    pass


def parse_sizes(text):
    """Training variants a cell, as 6,9,12."""
    try:
        sizes = [int(item) for item in text.split(",")]
    except (AttributeError, ValueError):
        raise LearningError(f"sizes {text!r} are not whole numbers separated by commas") from None
    if not sizes or any(size < 1 for size in sizes) or len(set(sizes)) != len(sizes):
        raise LearningError(f"sizes {text!r} must be distinct whole numbers of at least 1")
    return sorted(sizes)


def subsets(variants, sizes, seed=SEED):
    """size -> cell -> the training variants of the cell at that size, each with its unmodified run.

    The variants that hold an end of a stage always train, so a size under their count takes them all.
    The others join in an order drawn from the seed and the cell alone, so every smaller set lies
    inside every larger one. A size past the variants the cell drew fails; one that only the cell's
    failed variants leave short takes every usable one, which the training counts show.
    """
    drawn = {}
    for variant in variants:
        if variant.index != 0:
            drawn[variant.cell] = drawn.get(variant.cell, 0) + 1
    usable = [variant for variant in variants if variant.status != "failed"]
    effective = {variant.name: variant.effective for variant in usable}
    entries = [splits.Entry(variant.cell, variant.name, variant.index, False) for variant in usable]
    ends = splits.ends(entries, effective)
    found = {size: {} for size in sizes}
    for cell in dict.fromkeys(variant.cell for variant in usable):
        mine = [variant for variant in usable if variant.cell == cell]
        bases = [variant.name for variant in mine if variant.index == 0]
        if len(bases) != 1:
            raise LearningError(f"{cell}: the sweep holds {len(bases)} usable unmodified runs, where one is needed")
        sized = [variant.name for variant in mine if variant.index != 0]
        pinned = [name for name in sized if name in ends]
        rest = [name for name in sized if name not in ends]
        generator = np.random.default_rng(zlib.crc32(f"{seed}/{cell}".encode()))
        order = [rest[k] for k in generator.permutation(len(rest))]
        for size in sizes:
            if size > drawn.get(cell, 0):
                raise LearningError(f"{paths.short_name(cell)}: {drawn.get(cell, 0)} variants drawn, fewer than {size}")
            found[size][cell] = bases + pinned + order[:max(0, size - len(pinned))]
    return found


def pool_of(work, corner, pool, anchors):
    """The pool's sized variants and their anchors, whose bases must be the training sweep's."""
    _, variants = sweep.load(work, corner, pool)
    sized = [variant for variant in variants if variant.index != 0]
    if not sized:
        raise LearningError(f"the sweep {pool} holds no variant besides the unmodified cells")
    found = dataset.anchors(variants, corner, work)
    for cell, anchor in found.items():
        own = anchors.get(cell)
        if own is None:
            raise LearningError(f"{cell}: the pool {pool} holds a cell the training sweep has not")
        if own.result.sources != anchor.result.sources:
            raise LearningError(f"{cell}: the pool's unmodified cell is not the training sweep's")
    return sized, found


def run(corner, work=Path("build"), label="full", pool="regret", sizes=SIZES, counts=anchoring.MODES,
        seed=fit.SEED, log=print):
    """For each size, a sizing model on that many variants a cell, scored on the pool in every mode."""
    work = Path(work)
    settings, variants = sweep.load(work, corner, label)
    anchors = dataset.anchors(variants, corner, work)
    variant_features, rows = fit.sweep_rows(variants, anchors)
    chosen = subsets(variants, sizes)
    scored, pool_anchors = pool_of(work, corner, pool, anchors)
    met = sorted({variant.name for variant in scored} & {variant.name for variant in variants})
    if met:
        raise LearningError(f"the pool {pool} shares variants with the sweep {label}: {', '.join(met)}")
    usable = [variant for variant in scored if variant.status != "failed"]
    left_out = [{"name": variant.name, "reason": f"failed in the sweep ({variant.reason})"}
                for variant in scored if variant.status == "failed"]

    results = []
    for size in sizes:
        training = [name for names in chosen[size].values() for name in names]
        actual = {paths.short_name(cell): len(names) - 1 for cell, names in chosen[size].items()}
        log(f"{size} variants a cell: training on {sum(actual.values())} variants "
            f"({', '.join(f'{cell} {count}' for cell, count in actual.items())})")
        model = fit.fit_model(corner, "sizing", label, settings, variants, anchors, variant_features, rows, training,
                              work=work, seed=seed, log=lambda *_: None)
        outside = sum(1 for variant in usable if _outside(model, variant))
        modes = {}
        for count in counts:
            outcomes = [evaluate.evaluate_variant(model, variant, pool_anchors[variant.cell], count)
                        for variant in usable]
            figures = evaluate.mode_figures(outcomes)
            figures["worst_by_label"] = _worst_by_label(outcomes)
            modes[count] = figures
            log(f"  {evaluate.MODE_TEXT[count]}: {figures['passed']} of {figures['scored']} within every bound, "
                f"worst {figures['worst']:.3f}")
        short = {paths.short_name(cell): count for cell, count in actual.items() if count < size}
        results.append({"size": size, "training": actual, "short": short, "outside_box": outside, "modes": modes})
    failed_training = {}
    for variant in variants:
        if variant.status == "failed":
            failed_training.setdefault(paths.short_name(variant.cell), []).append(variant.name)
    return {"corner": corner, "sweep": label, "sweep_commit": settings.get("commit", ""), "pool": pool,
            "failed_training": failed_training,
            "commit": commit(), "seed": SEED, "sizes": list(sizes), "left_out": left_out, "results": results}


def _outside(model, variant):
    box = model.box.get(variant.cell, {})
    return any(not box.get(stage, (math.inf, -math.inf))[0] <= scale <= box.get(stage, (math.inf, -math.inf))[1]
               for stage, scale in variant.effective.items())


def _worst_by_label(outcomes):
    """label -> the largest absolute percentage error over the outcomes."""
    found = {}
    for name in evaluate.LABELS:
        pairs = [outcome.labels[name] for outcome in outcomes if name in outcome.labels]
        if pairs:
            found[name] = max(abs(predicted - direct) / abs(direct) * 100 for predicted, direct in pairs)
    return found


# what is written

def plot(found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if not found["results"]:
        raise LearningError("no fit to plot")
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for count in next(iter(found["results"]))["modes"]:
        xs = [np.mean(list(item["training"].values())) for item in found["results"]]
        ys = [100 * item["modes"][count]["passed"] / item["modes"][count]["scored"] for item in found["results"]]
        axes.plot(xs, ys, marker="o", label=evaluate.MODE_TEXT[int(count)])
    axes.set_xlabel("training variants a cell (mean over the cells)")
    axes.set_ylabel("pool variants within every bound (%)")
    axes.set_ylim(0, 100)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def markdown(found, command, picture):
    lines = ["# Learning curve of the sizing model", "",
             f"Generated by `{command}` at commit {found['commit']}, from the sweep `{found['sweep']}` "
             f"(made at {found['sweep_commit']}) and scored on the pool `{found['pool']}`, which no fit sees. "
             "Each fit trains on the unmodified cell and the given number of variants of each cell. The variants "
             "that hold an end of a stage always train, so a size under their count takes them all, and the "
             "training column gives the count each cell took. The rest join in an order drawn from a fixed seed, "
             "so every smaller set lies inside every larger one. Each pool variant is predicted zero-shot and with "
             "1, 2 and 4 anchors of its own direct points; a variant is within every bound when every table, "
             "capacitance, leakage state, energy and label is.", "",
             f"![share within every bound against variants a cell]({picture})", "",
             "| Variants a cell | Training (each cell) | Mode | Within every bound | Worst share | "
             + " | ".join(f"MAPE {name} (%)" for name in evaluate.LABELS) + " | "
             + " | ".join(f"Worst {name} (%)" for name in evaluate.LABELS) + " |",
             "|---|---|---|---|---|" + "---|" * (2 * len(evaluate.LABELS))]
    for item in found["results"]:
        training = ", ".join(f"{cell} {count}" for cell, count in item["training"].items())
        for count, figures in item["modes"].items():
            mapes = " | ".join(f"{figures['mape'][name]:.2f}" if name in figures["mape"] else "" for name in evaluate.LABELS)
            worsts = " | ".join(f"{figures['worst_by_label'][name]:.2f}" if name in figures["worst_by_label"] else ""
                                for name in evaluate.LABELS)
            worst = f"{figures['worst']:.3f}" if math.isfinite(figures["worst"]) else "not predicted"
            lines.append(f"| {item['size']} | {training} | {evaluate.MODE_TEXT[int(count)]} | "
                         f"{figures['passed']} of {figures['scored']} | {worst} | {mapes} | {worsts} |")
    lines += [""]
    failed = found.get("failed_training", {})
    for item in found["results"]:
        for cell, count in item.get("short", {}).items():
            lines.append(f"At {item['size']} variants a cell, {cell} trains on {count}, every usable variant it has, "
                         f"as {', '.join(failed.get(cell, [])) or 'the rest'} failed in the training sweep.")
        if item["outside_box"]:
            lines.append(f"At {item['size']} variants a cell, {item['outside_box']} pool variants lie outside the "
                         "fit's trained box by a stage, and are scored all the same.")
    for item in found["results"]:
        for count, figures in item["modes"].items():
            lines.append(f"The worst at {item['size']} a cell, {evaluate.MODE_TEXT[int(count)]}: "
                         f"{figures['variant']}, {figures['item']}.")
    if found["left_out"]:
        lines += [""] + [f"Left out: {item['name']}, {item['reason']}." for item in found["left_out"]]
    return "\n".join(lines) + "\n"


def write(found, work, command, out=None):
    corner = found["corner"]
    store = Path(work) / "models" / corner / "learning.json"
    store.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(store, json.dumps(found, indent=1))
    out = Path(out) if out else Path(work) / "reports" / corner / "learning.md"
    picture = plot(found, out.with_suffix(".png"))
    write_atomic(out, markdown(found, command, picture.name))
    return out
