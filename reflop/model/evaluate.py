"""A stored model against the direct runs of its split's held-out variants."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from reflop import commit
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.characterise import sweep
from reflop.model import dataset, fit, split as splits, warp

LABELS = (*dataset.PREDICTED_LABELS, "gate_area")
KINDS = ("warp", "capacitance", "leakage", "energy", "label")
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


def evaluate_variant(model, variant, anchor):
    """An Outcome of one held-out variant: every target predicted from the stored model, never refitted."""
    found, rows = dataset.rows_of(variant, anchor)
    predicted = fit.predict_rows(model, rows, {variant.name: found})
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


def unlisted_misses(outcomes, pending_text, gate=False):
    """Outcomes that fail: every miss under the unseen-points gate, else a miss not listed by name."""
    keys = listed(pending_text)
    return [outcome for outcome in outcomes if not outcome.passed
            and (gate or not any(outcome.name in key for key in keys))]


def pending_rows(evaluation):
    """A signoff/pending row for each held-out variant that misses, with its worst figure."""
    rows = []
    for outcome in evaluation.outcomes:
        if outcome.passed:
            continue
        worst = outcome.worst
        figure = "not predicted" if math.isinf(worst.share) else f"{worst.share:.2f} of the bound"
        rows.append(f"reflop:{evaluation.split}:{outcome.name} misses its prediction: {figure}, {worst.kind} "
                    f"{worst.item} {worst.where}".rstrip()
                    + f" (reflop evaluate --split {evaluation.split}"
                    + (f" --label {evaluation.label}" if evaluation.label else "") + f" at {evaluation.commit})")
    return rows


@dataclass
class Evaluation:
    corner: str
    split: str
    label: str
    commit: str
    model: object
    outcomes: list
    left_out: list                  # {"name", "reason"} of the split's held-out variants with no direct run

    def mapes(self):
        return {name: mape([outcome.labels[name] for outcome in self.outcomes if name in outcome.labels])
                for name in LABELS if any(name in outcome.labels for outcome in self.outcomes)}


def run(corner, split_name, work=Path("build"), label=None, log=print):
    work = Path(work)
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

    outcomes, left_out = [], []
    for name in held_out:
        variant = by_name[name]
        if variant.status == "failed":
            left_out.append({"name": name, "reason": f"failed in the sweep ({variant.reason})"})
            continue
        outcome = evaluate_variant(model, variant, anchors[variant.cell])
        outcomes.append(outcome)
        worst = outcome.worst
        log(f"  {name}: worst {worst.share:.3f} of the bound, {worst.kind} {worst.item} {worst.where}"
            + ("" if outcome.passed else "  MISS"))
    if not outcomes:
        raise EvaluateError(f"no held-out variant of the {split_name} split has a direct run")
    return Evaluation(corner, split_name, label or "", commit(), model, outcomes, left_out)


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
        errors = [(predicted - direct) / direct * 100 for outcome in evaluation.outcomes
                  for predicted, direct in [outcome.labels[name]] if name in outcome.labels]
        if not errors:
            raise EvaluateError(f"no held-out variant has the label {name} to plot")
        figure, axes = pyplot.subplots(figsize=(5, 3.2))
        axes.hist(errors, bins=max(5, min(20, len(errors))), color="#4878a8", edgecolor="black")
        axes.axvline(0.0, color="black", linewidth=0.8)
        axes.set_xlabel(f"{name}: predicted against direct (%)")
        axes.set_ylabel("held-out variants")
        axes.set_title(f"{evaluation.split} split, {len(errors)} variants, MAPE {np.mean(np.abs(errors)):.2f}%",
                       fontsize=9)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


def summary(evaluation):
    """The figures that predict and the closing notes quote: MAPE, worst shares, passes."""
    found = {"corner": evaluation.corner, "split": evaluation.split, "label": evaluation.label,
             "commit": evaluation.commit, "model_commit": evaluation.model.commit,
             "held_out": len(evaluation.outcomes), "passed": sum(outcome.passed for outcome in evaluation.outcomes),
             "mape": evaluation.mapes(), "worst": {}, "variants": [], "left_out": evaluation.left_out}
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
    return found


def _share(value):
    return "none" if value is None else ("not predicted" if math.isinf(value) else f"{value:.3f}")


def report(evaluation, command, plots):
    model = evaluation.model
    lines = [f"# Evaluation of the {evaluation.split} split at {evaluation.corner}", "",
             f"Written by `{command}` at commit {evaluation.commit}. The model was fitted at commit "
             f"{model.commit} with scikit-learn {model.sklearn} on the sweep in `{model.sweep}` (made at "
             f"{model.sweep_commit}), from {len(model.training)} training variants. Every held-out variant "
             "was predicted from the stored model and compared with its own direct runs: each table on its "
             "4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, "
             "leakage states and energy points, and its labels. A share is the error over the bound.", ""]
    passed = sum(outcome.passed for outcome in evaluation.outcomes)
    lines += [f"{passed} of {len(evaluation.outcomes)} held-out variants are within every bound.", ""]

    lines += ["## Labels", "", "| Label | MAPE (%) | Worst (%) |", "|---|---|---|"]
    for name, value in evaluation.mapes().items():
        worst = max(abs(predicted - direct) / abs(direct) * 100 for outcome in evaluation.outcomes
                    for predicted, direct in [outcome.labels[name]])
        note = " (computed from the netlist)" if name == "gate_area" else ""
        lines.append(f"| {name}{note} | {value:.2f} | {worst:.2f} |")
    lines += ["", "Histograms of each label's errors: " + ", ".join(f"`{path}`" for path in plots), ""]

    lines += ["## Worst share of the bound by kind", "", "| Kind | Worst share | Variant | Item |", "|---|---|---|---|"]
    for kind in KINDS:
        worst = worst_of(evaluation.outcomes, kind)
        if worst is not None:
            lines.append(f"| {KIND_TEXT[kind]} | {_share(worst[0])} | {worst[1]} | {worst[2]} |")
    lines += [""]

    lines += ["## Held-out variants", "", "| Variant | Worst share | Kind | Item | Point | Within |",
              "|---|---|---|---|---|---|"]
    for outcome in evaluation.outcomes:
        worst = outcome.worst
        lines.append(f"| {outcome.name} | {_share(worst.share)} | {worst.kind} | {worst.item} | {worst.where} | "
                     f"{'yes' if outcome.passed else 'no'} |")
    for item in evaluation.left_out:
        lines.append(f"| {item['name']} | | | | {item['reason']} | no |")
    lines += [""]

    residuals = model.warp_residuals
    past = [item for item in residuals if item["share"] > warp.WARP_SHARE]
    worst = max(residuals, key=lambda item: item["share"]) if residuals else None
    lines += ["## Warp residual", "",
              f"The warp alone, fitted on each variant's grid, left at most {_share(worst and worst['share'])} "
              f"of the bound over the {len(residuals)} variants of the sweep"
              + (f" ({worst['name']}, {worst['where']})." if worst else ".")
              + (f" {len(past)} variants are past the warp's share of {warp.WARP_SHARE}: "
                 + ", ".join(f"{item['name']} ({item['share']:.2f})" for item in past) + "." if past else
                 f" None is past the warp's share of {warp.WARP_SHARE}."), ""]

    lines += ["## Regressors", "",
              "Each group's family was chosen by five-fold cross-validation over its training variants, each "
              "held-back row scored by its worst share of the bound. The least worst row wins and the mean "
              "breaks ties. Each cell gives worst / mean.", "",
              "| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |",
              "|---|---|---|---|---|---|---|"]
    for text, group in model.groups.items():
        scores = " | ".join(f"{_share(group.scores[name][0])} / {_share(group.scores[name][1])}" for name in fit.FAMILIES)
        lines.append(f"| {text} | {group.rows} | {len(group.variants)} | {scores} | {group.family} |")
    return "\n".join(lines) + "\n"


def evaluation_path(work, corner, split, label=None):
    return fit.model_path(work, corner, split, label).with_suffix(".evaluation.json")


def write(evaluation, work, command, out=None):
    """The report, the histograms and the summary; returns the report's path."""
    work = Path(work)
    stem = f"{evaluation.split}.{evaluation.label}" if evaluation.label else evaluation.split
    plots = histograms(evaluation, work / "reports" / evaluation.corner / stem)
    path = Path(out) if out else work / "reports" / evaluation.corner / f"{stem}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, report(evaluation, command, plots))
    write_atomic(evaluation_path(work, evaluation.corner, evaluation.split, evaluation.label or None),
                 json.dumps(summary(evaluation), indent=1))
    return path
