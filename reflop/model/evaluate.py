"""A stored model against the direct runs of its split's held-out variants, or of another sweep."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from reflop import commit
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.characterise import sweep
from reflop.model import anchor as anchoring, dataset, distance, fit, regret, split as splits, warp

LABELS = (*dataset.PREDICTED_LABELS, "gate_area")
KINDS = ("warp", "capacitance", "leakage", "energy", "label")
# key families of signoff/pending that already name variants, which a scored sweep's label must not take
RESERVED = (*splits.SPLITS, "warp", "sweep")
KIND_TEXT = {"warp": "tables (5% or 2 ps)", "capacitance": "pin capacitance (5% or 0.05 fF)",
             "leakage": "leakage per state (5% or 20 pW)", "energy": "energy per pin and arc (5% or 2 fJ)",
             "label": "labels (5% or 2 ps, 20 pW, 2 fJ)"}


class EvaluateError(ReflopError):
    pass


@dataclass
class Figure:
    kind: str
    item: str
    share: float                    # worst share of the bound; inf where nothing could be predicted
    where: str = ""


@dataclass
class Outcome:
    name: str
    cell: str
    figures: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)      # label -> (predicted, direct)

    @property
    def worst(self):
        return max(self.figures, key=lambda figure: figure.share)

    @property
    def passed(self):
        return all(figure.share <= 1.0 for figure in self.figures)


def mape(pairs):
    """Mean absolute percentage error of (predicted, direct) pairs."""
    if not pairs:
        raise EvaluateError("no variant to take a MAPE over")
    return float(np.mean([abs(predicted - direct) / abs(direct) * 100 for predicted, direct in pairs]))


def worst_of(outcomes, kind):
    """(share, variant, item) of the largest share of the figures of one kind, or None."""
    found = [(figure.share, outcome.name, figure.item) for outcome in outcomes for figure in outcome.figures
             if figure.kind == kind]
    return max(found, key=lambda item: item[0]) if found else None


def evaluate_variant(model, variant, anchor, count=0):
    """An Outcome of one held-out variant: every target predicted from the stored model, never refitted,
    and with count anchors pulled in by the variant's own direct points there."""
    found, rows = dataset.rows_of(variant, anchor)
    predicted = fit.predict_rows(model, rows, {variant.name: found})
    predicted = anchoring.anchored_vectors(rows, predicted, count,
                                         {sweep.arc_key(sample): sample.timing_type for sample in variant.arcs})
    outcome = Outcome(variant.name, variant.cell)
    for row, (vector, reason) in zip(rows, predicted):
        if vector is None:
            outcome.figures.append(Figure(row.group[0], row.item, math.inf, reason))
            continue
        share, where = dataset.share_of(row, vector, everywhere=True)
        outcome.figures.append(Figure(row.group[0], row.item, share, where))
        if row.group[0] == "label":
            outcome.labels[row.item] = (dataset.predicted_value(row, vector), row.check["value"])
    area = dataset.gate_area(variant, anchor)
    outcome.labels["gate_area"] = (area, variant.labels["gate_area"])
    return outcome


def listed(pending_text):
    """The keys of signoff/pending."""
    keys = []
    for line in pending_text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def pending_key(scope, name):
    """reflop:SPLIT:VARIANT, or reflop:LABEL:VARIANT for a variant of another sweep."""
    return f"reflop:{scope}:{name}"


def unlisted_misses(outcomes, pending_text, scope, gate=False):
    """Outcomes that fail: every miss under the unseen-points gate, else a miss whose own key is not listed."""
    keys = set(listed(pending_text))
    return [outcome for outcome in outcomes if not outcome.passed
            and (gate or pending_key(scope, outcome.name) not in keys)]


def unpredicted(evaluation):
    """The split's variants left out of it because they lie outside every training box."""
    return [item for item in evaluation.left_out if item.get("split")]


def unlisted_left_out(evaluation, pending_text, gate=False):
    keys = set(listed(pending_text))
    return [item for item in unpredicted(evaluation)
            if gate or pending_key(evaluation.scope, item["name"]) not in keys]


def pending_rows(evaluation):
    """A signoff/pending row for each variant that misses, with its worst figure."""
    rows = [f"{pending_key(evaluation.scope, item['name'])} not predicted: {item['reason']} "
            f"(reflop split{' --label ' + evaluation.label if evaluation.label else ''} at {evaluation.commit})"
            for item in unpredicted(evaluation)]
    for outcome in evaluation.outcomes:
        if outcome.passed:
            continue
        worst = outcome.worst
        figure = "not predicted" if math.isinf(worst.share) else f"{worst.share:.2f} of the bound"
        rows.append(f"{pending_key(evaluation.scope, outcome.name)} misses its prediction: {figure}, {worst.kind} "
                    f"{worst.item} {worst.where}".rstrip()
                    + f" (reflop evaluate --split {evaluation.split}"
                    + (f" --label {evaluation.label}" if evaluation.label else "")
                    + (f" --sweep {evaluation.scored_sweep}" if evaluation.scored_sweep else "")
                    + (f" --anchor {evaluation.anchors}" if evaluation.anchors else "")
                    + f" at {evaluation.commit})")
    return rows


@dataclass
class Evaluation:
    corner: str
    split: str
    label: str
    commit: str
    model: object
    outcomes: list
    left_out: list                  # {"name", "reason"} of the variants scored that have no direct run
    scored_sweep: str = ""          # label of another sweep scored; empty for the split's own held-out set
    distances: dict = field(default_factory=dict)   # variant -> distance.Nearest among the training topologies
    anchors: int = 0                # direct points of each variant pulled in; 0 is zero-shot
    modes: dict = field(default_factory=dict)       # count of anchors -> mode_figures

    @property
    def scope(self):
        scope = self.scored_sweep or self.split
        return f"{scope}:anchor{self.anchors}" if self.anchors else scope

    @property
    def scored(self):
        return f"variants of the sweep {self.scored_sweep}" if self.scored_sweep else "held-out variants"

    def mapes(self):
        return {name: mape([outcome.labels[name] for outcome in self.outcomes if name in outcome.labels])
                for name in LABELS if any(name in outcome.labels for outcome in self.outcomes)}


def run(corner, split_name, work=Path("build"), label=None, log=print, count=0):
    """The split's held-out variants, predicted with count anchors of their own (0: zero-shot), and the
    figures of every other count beside them."""
    work = Path(work)
    anchoring.check_count(count)
    model = fit.load(fit.model_path(work, corner, split_name, label), corner, split_name)
    chosen = splits.load(work, corner, label)
    if split_name not in chosen["splits"]:
        raise EvaluateError(f"{splits.split_path(work, corner, label)} holds no {split_name} split")
    held_out = chosen["splits"][split_name]["held_out"]
    if not held_out:
        raise EvaluateError(f"the {split_name} split holds out no variant")
    met = sorted(set(model.training) & set(held_out))
    if met:
        raise EvaluateError(f"the stored model of {split_name} was trained on held-out variants: {', '.join(met)}")
    stale = sorted(set(model.training) - set(chosen["splits"][split_name]["training"]))
    if stale:
        raise EvaluateError(f"the stored model of {split_name} was trained on variants the split does not train on "
                            f"({', '.join(stale)}); fit again")
    if split_name != "sizing":
        fit.check_terms(model, chosen["splits"][split_name]["held_out_cells"])

    settings, variants = sweep.load(work, corner, label)
    by_name = {variant.name: variant for variant in variants}
    unknown = sorted(set(held_out) - set(by_name))
    if unknown:
        raise EvaluateError(f"the {split_name} split holds out variants the sweep does not hold: {', '.join(unknown)}")
    cells = {by_name[name].cell for name in held_out}
    anchors = dataset.anchors([variant for variant in variants if variant.cell in cells], corner, work)
    for cell, anchor in anchors.items():
        stored = model.anchors.get(cell)
        if stored is not None and stored["sources"] != anchor.result.sources:
            raise EvaluateError(f"{cell}: its characterisation changed since the model was fitted; fit again")

    scored = [by_name[name] for name in held_out]
    outcomes, left_out = _score(model, scored, anchors, log, count)
    if not outcomes:
        raise EvaluateError(f"no held-out variant of the {split_name} split has a direct run")
    # a variant of an unseen cell outside every training box is not predicted, and counts as a miss
    left_out += [item for item in chosen["left_out"] if item.get("split") == split_name]
    nearest = training_distances(work, corner, label, model.training, [by_name[item.name] for item in outcomes])
    return Evaluation(corner, split_name, label or "", commit(), model, outcomes, left_out, distances=nearest,
                      anchors=count, modes=modes_of(model, scored, anchors, count, outcomes))


def _score(model, variants, anchors, log, count=0):
    """(outcomes, left out) of the variants, each predicted against its own cell's anchor."""
    outcomes, left_out = [], []
    for variant in variants:
        if variant.status == "failed":
            left_out.append({"name": variant.name, "reason": f"failed in the sweep ({variant.reason})"})
            continue
        outcome = evaluate_variant(model, variant, anchors[variant.cell], count)
        outcomes.append(outcome)
        worst = outcome.worst
        log(f"  {variant.name}: worst {worst.share:.3f} of the bound, {worst.kind} {worst.item} {worst.where}"
            + ("" if outcome.passed else "  MISS"))
    return outcomes, left_out


def score_sweep(corner, split_name, scored_sweep, work=Path("build"), label=None, log=print, count=0):
    """Every sized variant of another stored sweep against the split's stored model, never refitted."""
    work = Path(work)
    anchoring.check_count(count)
    if not scored_sweep or scored_sweep.split() != [scored_sweep]:
        raise EvaluateError(f"sweep label {scored_sweep!r} is not one word, so no row of signoff/pending can "
                            "name its misses")
    if scored_sweep in RESERVED:
        raise EvaluateError(f"a sweep labelled {scored_sweep} would list its misses under the "
                            f"reflop:{scored_sweep}: rows of signoff/pending; label it otherwise")
    model = fit.load(fit.model_path(work, corner, split_name, label), corner, split_name)
    _, variants = sweep.load(work, corner, scored_sweep)
    sized = [variant for variant in variants if variant.index != 0]
    if not sized:
        raise EvaluateError(f"the sweep {scored_sweep} holds no variant besides the unmodified cells")
    training = set(model.training)
    met = [variant.name for variant in sized if variant.name in training]
    if met:
        raise EvaluateError(f"the sweep {scored_sweep} shares variants with the training list of the stored "
                            f"{split_name} model: {', '.join(met)}")

    # targets are relative to the base, so the base read now must be the one the model was fitted against
    anchors = dataset.anchors(variants, corner, work)
    for cell, anchor in anchors.items():
        stored = model.anchors.get(cell)
        if stored is None:
            raise EvaluateError(f"{cell}: the stored {split_name} model was fitted with no unmodified run of it, "
                                f"so the base of the sweep {scored_sweep} cannot be shown to be its own")
        if stored["sources"] != anchor.result.sources:
            raise EvaluateError(f"{cell}: the base of the sweep {scored_sweep} is not the one the stored "
                                f"{split_name} model was fitted against (its characterisation changed since "
                                "the fit); fit again")

    outcomes, left_out = _score(model, sized, anchors, log, count)
    if not outcomes:
        raise EvaluateError(f"no variant of the sweep {scored_sweep} has a direct run")
    by_name = {variant.name: variant for variant in sized}
    nearest = training_distances(work, corner, label, model.training, [by_name[item.name] for item in outcomes])
    return Evaluation(corner, split_name, label or "", commit(), model, outcomes, left_out, scored_sweep, nearest,
                      anchors=count, modes=modes_of(model, sized, anchors, count, outcomes))


def mode_figures(outcomes):
    """Variants within every bound, the worst share with where it lies, and MAPE per label."""
    worst = max(((outcome.worst.share, outcome.name, outcome.worst) for outcome in outcomes),
                key=lambda item: item[0])
    found = {"scored": len(outcomes), "passed": sum(outcome.passed for outcome in outcomes),
             "worst": worst[0], "variant": worst[1], "item": f"{worst[2].kind} {worst[2].item} {worst[2].where}".strip(),
             "mape": {}}
    for name in LABELS:
        pairs = [outcome.labels[name] for outcome in outcomes if name in outcome.labels]
        if pairs:
            found["mape"][name] = mape(pairs)
    return found


def modes_of(model, variants, anchors, count, outcomes):
    """mode_figures of each count of anchors, the one already scored among them."""
    usable = [variant for variant in variants if variant.status != "failed"]
    return {mode: mode_figures(outcomes if mode == count else
                               [evaluate_variant(model, variant, anchors[variant.cell], mode) for variant in usable])
            for mode in anchoring.MODES}


def training_distances(work, corner, label, training, scored):
    """distance.Nearest of each scored variant among the unmodified cells of the model's training variants."""
    _, own = sweep.load(work, corner, label)
    training = set(training)
    cells = list(dict.fromkeys(variant.cell for variant in own if variant.name in training))
    if not cells:
        raise EvaluateError(f"no training variant of the model is in {sweep.sweep_path(work, corner, label)}")
    bases = {variant.cell: variant for variant in own if variant.index == 0 and variant.cell in cells}
    missing = [cell for cell in cells if cell not in bases]
    if missing:
        raise EvaluateError(f"the sweep holds no unmodified run of the training cells {', '.join(missing)}")
    return distance.training_distances(scored, [bases[cell] for cell in cells], corner)


# what evaluate writes

def histograms(evaluation, folder):
    """A PNG of each label's signed errors over the held-out variants."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in LABELS:
        errors = [(predicted - direct) / direct * 100 for outcome in evaluation.outcomes if name in outcome.labels
                  for predicted, direct in [outcome.labels[name]]]
        if not errors:
            raise EvaluateError(f"no held-out variant has the label {name} to plot")
        figure, axes = pyplot.subplots(figsize=(5, 3.2))
        axes.hist(errors, bins=max(5, min(20, len(errors))), color="#4878a8", edgecolor="black")
        axes.axvline(0.0, color="black", linewidth=0.8)
        axes.set_xlabel(f"{name}: predicted against direct (%)")
        axes.set_ylabel(evaluation.scored)
        scope = (f"sweep {evaluation.scored_sweep} on the {evaluation.split} model" if evaluation.scored_sweep
                 else f"{evaluation.split} split")
        axes.set_title(f"{scope}, {len(errors)} variants, MAPE {np.mean(np.abs(errors)):.2f}%", fontsize=9)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def _scope(evaluation):
    return (f"sweep {evaluation.scored_sweep} on the {evaluation.split} model" if evaluation.scored_sweep
            else f"{evaluation.split} split")


def distance_plots(evaluation, folder):
    """A PNG of each label's error against the structural distance of each variant."""
    if not evaluation.outcomes:
        raise EvaluateError(f"the {_scope(evaluation)} has no variant to plot against its distance")
    unmeasured = [outcome.name for outcome in evaluation.outcomes if outcome.name not in evaluation.distances]
    if unmeasured:
        raise EvaluateError(f"no structural distance for {', '.join(unmeasured)}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    points = {}
    for name in LABELS:
        points[name] = [(evaluation.distances[outcome.name].distance,
                         abs(predicted - direct) / abs(direct) * 100)
                        for outcome in evaluation.outcomes if name in outcome.labels
                        for predicted, direct in [outcome.labels[name]]]
        if not points[name]:
            raise EvaluateError(f"no variant of the {_scope(evaluation)} has the label {name} to plot")

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, found in points.items():
        distances, errors = zip(*found)
        figure, axes = pyplot.subplots(figsize=(5, 3.2))
        axes.scatter(distances, errors, s=22, color="#4878a8", edgecolor="black", linewidth=0.5, zorder=3)

        # every distance of the sizing split is 0, so the axis is kept wide enough to show the column
        axes.set_xlim(-0.01, max(0.05, 1.15 * max(distances)))
        top = max(1.0, 1.15 * max(errors))
        axes.set_ylim(-0.03 * top, top)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.set_xlabel("distance to the nearest training topology (cosine, WL subtrees)", fontsize=8)
        axes.set_ylabel(f"{name} |error| (%)")
        axes.set_title(f"{_scope(evaluation)}, {len(errors)} variants, MAPE {np.mean(errors):.2f}%", fontsize=9)
        figure.tight_layout()
        path = folder / f"{name}_distance.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def summary(evaluation):
    """The figures that predict and the closing notes quote: MAPE, worst shares, passes."""
    count = "scored" if evaluation.scored_sweep else "held_out"
    found = {"corner": evaluation.corner, "split": evaluation.split, "label": evaluation.label,
             "scored_sweep": evaluation.scored_sweep, "commit": evaluation.commit,
             "model_commit": evaluation.model.commit, count: len(evaluation.outcomes),
             "passed": sum(outcome.passed for outcome in evaluation.outcomes),
             "mape": evaluation.mapes(), "worst": {}, "variants": [], "left_out": evaluation.left_out,
             "anchors": evaluation.anchors, "modes": {str(mode): figures for mode, figures in evaluation.modes.items()}}
    for kind in KINDS:
        worst = worst_of(evaluation.outcomes, kind)
        if worst is not None:
            found["worst"][kind] = {"share": worst[0], "variant": worst[1], "item": worst[2]}
    for outcome in evaluation.outcomes:
        worst = outcome.worst
        found["variants"].append({"name": outcome.name, "passed": outcome.passed, "share": worst.share,
                                  "kind": worst.kind, "item": worst.item, "where": worst.where})
    residuals = [item["share"] for item in evaluation.model.warp_residuals]
    found["warp_residual"] = max(residuals) if residuals else None
    found["distances"] = {name: {"distance": item.distance, "nearest": item.topology}
                          for name, item in evaluation.distances.items()}
    found["regret"] = [dict(zip(("label", "budget", "pools", "model", "random", "model_near", "random_near"), row))
                       for row in _regret(evaluation).rows()]
    return found


def _regret(evaluation):
    return regret.select(evaluation.outcomes, regret.parse_budgets(regret.EVALUATE_BUDGETS))


ANCHORED_TEXT = {
    1: "each table's o0 solved again from the variant's own direct point at the least slew and load, "
       "g, k and o1 kept from the model",
    2: "each table's g and o0 solved again from the variant's own direct points at the least slew and the least "
       "and greatest load, k and o1 kept from the model",
    4: "each table's whole warp fitted on the variant's own direct points at the four corners of its training "
       "grid, with no model",
}
MODE_TEXT = {0: "zero-shot", 1: "1 anchor", 2: "2 anchors", 4: "4 anchors"}


def modes_lines(evaluation):
    """The held-out figures of every count of anchors side by side."""
    if not evaluation.modes:
        return []
    names = [name for name in LABELS if any(name in figures["mape"] for figures in evaluation.modes.values())]
    lines = ["## Anchored modes", "",
             "Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own "
             "direct points at those places of its training grid (the worst of the side states the sweep ran "
             "there), the pin capacitances are the measured ones, each energy table is scaled by its measured "
             "ratio at the reference point, and leakage stays the model's. No simulation is run for this table.", "",
             "| Mode | Within every bound | Worst share | Where | " + " | ".join(f"MAPE {name} (%)" for name in names)
             + " |", "|---|---|---|---|" + "---|" * len(names)]
    for mode, figures in sorted(evaluation.modes.items()):
        where = f"{figures['variant']}, {figures['item']}"
        lines.append(f"| {MODE_TEXT[mode]} | {figures['passed']} of {figures['scored']} | {_share(figures['worst'])} "
                     f"| {where} | " + " | ".join(f"{figures['mape'][name]:.2f}" if name in figures["mape"] else ""
                                                 for name in names) + " |")
    return lines + [""]


def _share(value):
    return "none" if value is None else ("not predicted" if math.isinf(value) else f"{value:.3f}")


def report(evaluation, command, plots, against=()):
    model = evaluation.model
    fitted = (f"The model was fitted at commit {model.commit} with scikit-learn {model.sklearn} on the sweep in "
              f"`{model.sweep}` (made at {model.sweep_commit}), from {len(model.training)} training variants.")
    compared = ("compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres "
                "and the reference point, its pin capacitances, leakage states and energy points, and its labels. "
                "A share is the error over the bound.")
    if evaluation.scored_sweep:
        lines = [f"# Score of the sweep {evaluation.scored_sweep} on the {evaluation.split} model at "
                 f"{evaluation.corner}", "",
                 f"This is a score of another sweep, never a gate, and it is not the evaluation of the "
                 f"{evaluation.split} split's held-out set. Written by `{command}` at commit {evaluation.commit}. "
                 f"{fitted} Every variant of the sweep {evaluation.scored_sweep} other than its unmodified cells, "
                 f"none of which is on that training list, was predicted from the stored model and {compared} "
                 f"A miss is listed in signoff/pending as `reflop:{evaluation.scope}:VARIANT`.", ""]
    else:
        lines = [f"# Evaluation of the {evaluation.split} split at {evaluation.corner}", "",
                 f"Written by `{command}` at commit {evaluation.commit}. {fitted} Every held-out variant "
                 f"was predicted from the stored model and {compared}", ""]
    if evaluation.anchors:
        lines += [f"This report scores the prediction with {evaluation.anchors} anchor"
                  f"{'s' if evaluation.anchors > 1 else ''}: {ANCHORED_TEXT[evaluation.anchors]}", ""]
    passed = sum(outcome.passed for outcome in evaluation.outcomes)
    dropped = unpredicted(evaluation)
    lines += [f"{passed} of {len(evaluation.outcomes)} {evaluation.scored} are within every bound."
              + (f" Besides them, {len(dropped)} held out by the split lie outside every training box, are not "
                 "predicted and count as misses." if dropped else ""), ""]
    lines += modes_lines(evaluation)

    lines += ["## Labels", "", "| Label | MAPE (%) | Worst (%) |", "|---|---|---|"]
    for name, value in evaluation.mapes().items():
        worst = max(abs(predicted - direct) / abs(direct) * 100 for outcome in evaluation.outcomes
                    if name in outcome.labels for predicted, direct in [outcome.labels[name]])
        note = " (computed from the netlist)" if name == "gate_area" else ""
        lines.append(f"| {name}{note} | {value:.2f} | {worst:.2f} |")
    lines += ["", "Histograms of each label's errors: " + ", ".join(f"`{path}`" for path in plots), ""]

    lines += ["## Worst share of the bound by kind", "", "| Kind | Worst share | Variant | Item |", "|---|---|---|---|"]
    for kind in KINDS:
        worst = worst_of(evaluation.outcomes, kind)
        if worst is not None:
            lines.append(f"| {KIND_TEXT[kind]} | {_share(worst[0])} | {worst[1]} | {worst[2]} |")
    lines += [""]

    lines += [f"## {evaluation.scored[0].upper()}{evaluation.scored[1:]}", "",
              "| Variant | Worst share | Kind | Item | Point | Within |",
              "|---|---|---|---|---|---|"]
    for outcome in evaluation.outcomes:
        worst = outcome.worst
        lines.append(f"| {outcome.name} | {_share(worst.share)} | {worst.kind} | {worst.item} | {worst.where} | "
                     f"{'yes' if outcome.passed else 'no'} |")
    for item in evaluation.left_out:
        lines.append(f"| {item['name']} | | | | {item['reason']} | no |")
    lines += [""]

    lines += ["## Structural distance", "",
              "Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets "
              "by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree "
              f"features ({distance.ITERATIONS} iterations) are counted into a bag, and the distance is the cosine "
              "distance to the bag of the nearest training topology, the unmodified cells of the model's "
              "training variants. A sizing leaves it at 0.", "",
              "| Variant | Distance | Nearest training topology |", "|---|---|---|"]
    for outcome in evaluation.outcomes:
        item = evaluation.distances.get(outcome.name)
        lines.append(f"| {outcome.name} | {item.distance:.4f} | {item.topology} |" if item else
                     f"| {outcome.name} | not measured | |")
    lines += [""]
    if against:
        lines += ["Each label's error against the distance: " + ", ".join(f"`{path}`" for path in against), ""]

    lines += ["## Selection regret", "", regret.METHOD, "", *regret.table_lines(_regret(evaluation)), "",
              regret.PAPER, ""]

    residuals = model.warp_residuals
    past = [item for item in residuals if item["share"] > warp.WARP_SHARE]
    worst = max(residuals, key=lambda item: item["share"]) if residuals else None
    lines += ["## Warp residual", "",
              f"The warp alone, fitted on each variant's grid, left at most {_share(worst and worst['share'])} "
              f"of the bound over the {len(residuals)} variants of the model's own sweep"
              + (f" ({worst['name']}, {worst['where']})." if worst else ".")
              + (f" {len(past)} variants are past the warp's share of {warp.WARP_SHARE}: "
                 + ", ".join(f"{item['name']} ({item['share']:.2f})" for item in past) + "." if past else
                 f" None is past the warp's share of {warp.WARP_SHARE}."), ""]

    lines += ["## Regressors", "",
              "Each group's family and form were chosen by five-fold cross-validation over its training variants, "
              "each held-back row scored by its worst share of the bound. The least worst row wins and the mean "
              "breaks ties. The pooled form is one regression over every training cell, the corrected form adds a "
              "ridge fitted on each cell's own residuals, and the own form fits each cell alone. Only the sizing "
              "split tries the last two. Each cell gives the worst / mean of the family in its best form.", "",
              "| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |",
              "|---|---|---|---|---|---|---|"]
    for text, group in model.groups.items():
        cells = []
        for family in fit.FAMILIES:
            tried = {name: score for name, score in group.scores.items() if name.split()[0] == family}
            best = fit.choice(tried)
            cells.append(f"{_share(tried[best][0])} / {_share(tried[best][1])} {best.split()[1]}")
        lines.append(f"| {text} | {group.rows} | {len(group.variants)} | {' | '.join(cells)} | "
                     f"{group.family} {group.form} |")
    return "\n".join(lines) + "\n"


def evaluation_path(work, corner, split, label=None, scored_sweep="", count=0):
    """Beside the model, or for another sweep's score under scores/LABEL/ beside it; an anchored mode's
    as SPLIT.anchorN.evaluation.json."""
    model = fit.model_path(work, corner, split, label)
    name = model.with_suffix(f".anchor{count}.evaluation.json" if count else ".evaluation.json").name
    if scored_sweep:
        return model.parent / "scores" / scored_sweep / name
    return model.parent / name


def report_folder(work, evaluation):
    # scores of other sweeps go to a folder of their own, so that one never overwrites a split's evaluation
    folder = Path(work) / "reports" / evaluation.corner
    return folder / "scores" / evaluation.scored_sweep if evaluation.scored_sweep else folder


def write(evaluation, work, command, out=None):
    """The report, the histograms and the summary; returns the report's path."""
    work = Path(work)
    stem = f"{evaluation.split}.{evaluation.label}" if evaluation.label else evaluation.split
    stem += f".anchor{evaluation.anchors}" if evaluation.anchors else ""
    folder = report_folder(work, evaluation)
    plots = histograms(evaluation, folder / stem)
    against = distance_plots(evaluation, folder / stem)
    path = Path(out) if out else folder / f"{stem}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, report(evaluation, command, plots, against))
    summary_path = evaluation_path(work, evaluation.corner, evaluation.split, evaluation.label or None,
                                   evaluation.scored_sweep, evaluation.anchors)
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(summary_path, json.dumps(summary(evaluation), indent=1))
    return path
