"""Regressors for every target group of a split's training variants, chosen by cross-validation."""

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np
import sklearn
from sklearn.ensemble import GradientBoostingRegressor
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
from sklearn.linear_model import RidgeCV
from sklearn.model_selection import GroupKFold
from sklearn.pipeline import make_pipeline
from sklearn.preprocessing import StandardScaler
from threadpoolctl import threadpool_limits

from reflop import commit
from reflop.characterise import sweep
from reflop.errors import ReflopError
from reflop.model import dataset, features, split as splits, warp

SEED = 0
FOLDS = 5
# a group needs this many training variants for its cross-validation
LEAST_VARIANTS = 3
FAMILIES = ("ridge", "gaussian_process", "gradient_boosting")
# the targets a stored model was fitted on; a model of other targets is refused
TARGETS = "warp k over the output stage scale, offsets in shares of the reference value, labels taken"


class FitError(ReflopError):
    pass


def estimator(family, seed=SEED):
    if family == "ridge":
        return RidgeCV(alphas=np.logspace(-4, 3, 15))
    if family == "gaussian_process":
        kernel = ConstantKernel(1.0, (1e-3, 1e3)) * RBF(3.0, (1e-1, 1e3)) + WhiteKernel(1e-3, (1e-8, 1.0))
        return GaussianProcessRegressor(kernel, normalize_y=True, random_state=seed)
    if family == "gradient_boosting":
        return GradientBoostingRegressor(n_estimators=150, max_depth=2, learning_rate=0.05, random_state=seed)
    raise FitError(f"unknown regressor family {family!r}; the families are {', '.join(FAMILIES)}")


# how a group's cells enter: one pooled regression, the pooled one plus a correction fitted on each
# cell's own training variants, or a regression of each cell's own
FORMS = ("pooled", "corrected", "own")


@dataclass
class GroupModel:
    """One target group: a regressor for each target column, of the family and form cross-validation chose."""
    group: tuple
    family: str
    columns: list                   # descriptor names after the variant features
    scores: dict                    # "family form" -> (worst, mean) share of the bound over the held-back rows
    regressors: list = field(default_factory=list)
    rows: int = 0
    variants: list = field(default_factory=list)
    form: str = "pooled"
    terms: dict = field(default_factory=dict)       # cell -> regressors of its correction or its own

    def predict(self, matrix, cells=None):
        pooled = np.column_stack([regressor.predict(matrix) for regressor in self.regressors])
        if self.form == "pooled" or not self.terms:
            return pooled
        if cells is None:
            raise FitError(f"group {' '.join(self.group)} has per-cell terms, so each row needs its cell")
        found = pooled.copy()
        for k, cell in enumerate(cells):
            term = self.terms.get(cell)
            if term is None:
                continue
            own = np.column_stack([regressor.predict(matrix[k:k + 1]) for regressor in term])[0]
            found[k] = pooled[k] + own if self.form == "corrected" else own
        return found


# features entered as log(1 + W / W0); the regressors also see W / W0 and its inverse, because a
# stage's delay goes with the width it drives over its own
RELATIVE = ("width_", "drive_", "pin_", "gate_")


def expanded(names, values):
    extra = []
    for name, value in zip(names, values):
        if name.startswith(RELATIVE):
            ratio = math.expm1(value)
            extra += [ratio, 1.0 / ratio if ratio > 0 else 0.0]
    return list(values) + extra


def matrix_of(rows, variant_features, columns):
    """Rows of (variant features, descriptors); every row of a group carries the same descriptors."""
    found = []
    for row in rows:
        if sorted(row.descriptors) != sorted(columns):
            raise FitError(f"{row.variant} {row.item}: descriptors {sorted(row.descriptors)} where the group "
                           f"has {sorted(columns)}")
        mine = variant_features[row.variant]
        found.append(expanded(list(mine) + columns,
                              list(mine.values()) + [row.descriptors[name] for name in columns]))
    matrix = np.asarray(found, dtype=float)
    if not np.all(np.isfinite(matrix)):
        raise FitError(f"a feature of group {rows[0].group} is not finite")
    return matrix


def _fit_columns(family, matrix, targets, seed):
    fitted = []
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        for column in targets.T:
            regressor = make_pipeline(StandardScaler(), estimator(family, seed))
            regressor.fit(matrix, column)
            fitted.append(regressor)
    return fitted


def _predict_columns(fitted, matrix):
    return np.column_stack([regressor.predict(matrix) for regressor in fitted])


def _terms(form, family, matrix, targets, cells, pooled, seed):
    """cell -> the regressors of its correction or its own, for each cell with enough training variants."""
    terms = {}
    if form == "pooled":
        return terms
    for cell, (mine, variants) in cells.items():
        if len(variants) < LEAST_VARIANTS:
            continue
        if form == "corrected":
            # a ridge correction of the pooled residual; with one cell it is the whole regression again
            terms[cell] = _fit_columns("ridge", matrix[mine], targets[mine] - _predict_columns(pooled, matrix[mine]),
                                       seed)
        else:
            terms[cell] = _fit_columns(family, matrix[mine], targets[mine], seed)
    return terms


def _cells_of(rows, indices):
    """cell -> (row indices, variants) among the indices given."""
    found = {}
    for k in indices:
        mine, variants = found.setdefault(rows[k].cell, ([], set()))
        mine.append(k)
        variants.add(rows[k].variant)
    return {cell: (np.asarray(mine), variants) for cell, (mine, variants) in found.items()}


def _with_terms(form, pooled_values, terms, matrix, cells):
    found = pooled_values.copy()
    for k, cell in enumerate(cells):
        term = terms.get(cell)
        if term is None:
            continue
        own = _predict_columns(term, matrix[k:k + 1])[0]
        found[k] = pooled_values[k] + own if form == "corrected" else own
    return found


def cross_validate(rows, matrix, targets, seed=SEED, forms=("pooled",)):
    """"family form" -> (worst, mean) over the rows of each row's worst share of the bound, each row
    predicted by a fold that never saw its variant. A row read off the base's index is infinite."""
    names = [row.variant for row in rows]
    variants = sorted(set(names))
    folds = GroupKFold(n_splits=min(FOLDS, len(variants)))
    scores = {}
    for family in FAMILIES:
        shares = {form: np.zeros(len(rows)) for form in forms}
        for train, test in folds.split(matrix, targets, groups=names):
            pooled = _fit_columns(family, matrix[train], targets[train], seed)
            pooled_values = _predict_columns(pooled, matrix[test])
            cells = _cells_of([rows[k] for k in train], range(len(train)))
            for form in forms:
                terms = _terms(form, family, matrix[train], targets[train], cells, pooled, seed)
                predicted = _with_terms(form, pooled_values, terms, matrix[test], [rows[k].cell for k in test])
                for k, vector in zip(test, predicted):
                    shares[form][k] = dataset.share_of(rows[k], dataset.from_target(rows[k], vector))[0]
        for form in forms:
            found = shares[form]
            finite = found[np.isfinite(found)]
            scores[f"{family} {form}"] = (float(np.max(found)), float(np.mean(finite)) if finite.size else math.inf)
    return scores


def choice(scores):
    """The family and form of the least worst share, then of the least mean; the gate is on the worst."""
    order = [f"{family} {form}" for family in FAMILIES for form in FORMS]
    return min(scores, key=lambda name: (scores[name][0], scores[name][1], order.index(name)))


def fit_group(rows, variant_features, seed=SEED, per_cell=False, held_out_cells=()):
    """A GroupModel of the rows; per-cell terms only where asked, and never of a held-out cell."""
    group = rows[0].group
    planted = sorted({row.cell for row in rows} & set(held_out_cells))
    if planted:
        raise FitError(f"group {' '.join(group)} holds training rows of the held-out cells {', '.join(planted)}")
    variants = sorted({row.variant for row in rows})
    if len(variants) < LEAST_VARIANTS:
        raise FitError(f"group {' '.join(group)} has {len(variants)} training variants; "
                       f"cross-validation needs {LEAST_VARIANTS}")
    columns = sorted(rows[0].descriptors)
    matrix = matrix_of(rows, variant_features, columns)
    targets = np.asarray([dataset.to_target(row, row.target) for row in rows], dtype=float)
    # with one cell, each form is the pooled regression again
    forms = FORMS if per_cell and len({row.cell for row in rows}) > 1 else ("pooled",)
    scores = cross_validate(rows, matrix, targets, seed, forms)
    family, form = choice(scores).split()
    pooled = _fit_columns(family, matrix, targets, seed)
    cells = _cells_of(rows, range(len(rows)))
    terms = _terms(form, family, matrix, targets, cells, pooled, seed)
    return GroupModel(group, family, columns, scores, pooled, len(rows), variants, form, terms)


@dataclass
class Model:
    corner: str
    split: str
    label: str
    commit: str
    sklearn: str
    seed: int
    sweep: str                      # the sweep file and the commit that made it
    sweep_commit: str
    feature_names: list
    training: list                  # variant names
    anchors: dict                   # cell -> the commit and sources digest of its characterisation
    groups: dict                    # group text -> GroupModel
    scales: dict                    # (role, table) text -> [least, greatest] k fitted over the sweep
    warp_residuals: list            # every variant of the sweep: name, worst share, where
    box: dict = None                # cell -> stage -> [least, greatest] effective scale of the training variants
    targets: str = ""               # TARGETS of the code that fitted it


def group_text(group):
    return " ".join(group)


def train(split_name, training_rows, variant_features, seed=SEED, log=print, held_out_cells=()):
    """GroupModels for every group of the training rows but the labels, which are taken from the
    predicted figures. Only the sizing split, which sees every cell, has per-cell terms."""
    grouped = {}
    for row in training_rows:
        if row.group[0] == "label":
            continue
        grouped.setdefault(group_text(row.group), []).append(row)
    models = {}
    for text in sorted(grouped):
        # one BLAS thread: the small fits of many threads spend their time waiting for each other
        with threadpool_limits(limits=1):
            models[text] = fit_group(grouped[text], variant_features, seed, per_cell=split_name == "sizing",
                                     held_out_cells=held_out_cells)
        found = models[text]
        best = found.scores[f"{found.family} {found.form}"]
        log(f"  {text}: {found.rows} rows of {len(found.variants)} variants, {found.family} {found.form} "
            f"({best[0]:.3f} worst, {best[1]:.3f} mean of {len(found.scores)} tried)")
    return models


def check_terms(model, held_out_cells):
    """A stored model with a per-cell term of a cell it is asked to hold out is refused."""
    planted = sorted({cell for group in model.groups.values() for cell in group.terms} & set(held_out_cells))
    if planted:
        raise FitError(f"the stored {model.split} model carries per-cell terms of the held-out cells "
                       f"{', '.join(planted)}; fit again")
    if model.split != "sizing" and any(group.terms for group in model.groups.values()):
        raise FitError(f"the stored {model.split} model carries per-cell terms, which only the sizing split has")


def predict_rows(model, rows, variant_features):
    """A predicted vector for each row, or None with the reason where no training cell had its role.

    Warps come back as warp vectors, ratios as log ratios; a label row is taken from its variant's
    other predicted rows.
    """
    found = []
    for row in rows:
        if row.group[0] == "label":
            found.append(None)
            continue
        group = model.groups.get(group_text(row.group))
        if group is None:
            found.append((None, f"no training cell has the role {group_text(row.group)}"))
            continue
        if len(group.regressors) != len(row.target):
            raise FitError(f"the stored model predicts {len(group.regressors)} values for {group_text(row.group)}, "
                           f"where today's code has {len(row.target)}; fit again")
        matrix = matrix_of([row], variant_features, group.columns)
        found.append((dataset.from_target(row, group.predict(matrix, [row.cell])[0]), ""))

    by_variant = {}
    for k, row in enumerate(rows):
        by_variant.setdefault(row.variant, []).append(k)
    for name, indices in by_variant.items():
        labelled = [k for k in indices if rows[k].group[0] == "label"]
        if not labelled:
            continue
        taken = dataset.predicted_labels([rows[k] for k in indices],
                                         [found[k][0] if found[k] is not None else None for k in indices])
        for k in labelled:
            value = taken.get(rows[k].group[1])
            if value is None or not value > 0:
                found[k] = (None, f"the {rows[k].group[1]} label has a figure that is not predicted")
            else:
                found[k] = ([math.log(value / rows[k].check["base"])], "")
    return found


def model_path(work, corner, split, label=None):
    return Path(work) / "models" / corner / (f"{split}.{label}.joblib" if label else f"{split}.joblib")


def save(model, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".partial")
    joblib.dump(model, temporary)
    temporary.replace(path)
    return path


def load(path, corner, split):
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing; run reflop fit --split {split} first")
    try:
        model = joblib.load(path)
    except Exception as error:
        raise FitError(f"{path}: not readable as a stored model ({type(error).__name__}: {error})") from None
    if not isinstance(model, Model):
        raise FitError(f"{path}: holds no reflop model")
    if model.corner != corner:
        raise FitError(f"{path}: the model is of corner {model.corner}, not {corner}")
    if model.split != split:
        raise FitError(f"{path}: the model is of split {model.split}, not {split}")
    if model.sklearn != sklearn.__version__:
        raise FitError(f"{path}: stored by scikit-learn {model.sklearn}, read by {sklearn.__version__}; fit again")
    if model.feature_names != list(features.FEATURE_NAMES):
        raise FitError(f"{path}: its feature names differ from the feature builder's; fit again")
    if not isinstance(getattr(model, "box", None), dict):
        raise FitError(f"{path}: stored without the box of scales it was trained on; fit again")
    if getattr(model, "targets", "") != TARGETS:
        raise FitError(f"{path}: fitted on other targets than today's code takes ({getattr(model, 'targets', '') or 'absolute offsets and k'}); fit again")
    return model


def trained_box(variants):
    """cell -> stage -> [least, greatest] effective scale over the variants, the unmodified cell's 1.0 included."""
    box = {}
    for variant in variants:
        stages = box.setdefault(variant.cell, {})
        for stage, scale in variant.effective.items():
            least, greatest = stages.get(stage, (scale, scale))
            stages[stage] = [min(least, scale), max(greatest, scale)]
    return box


def scale_spread(rows):
    """(role, table) text -> [least, greatest] k over the rows' fitted warps."""
    spread = {}
    for row in rows:
        if row.group[0] != "warp":
            continue
        k = math.exp(row.target[1])
        key = group_text(row.group[1:])
        least, greatest = spread.get(key, (k, k))
        spread[key] = [min(least, k), max(greatest, k)]
    return spread


def warp_residual(rows):
    """(worst share over every table and point of the variant, where), for the fitted warp alone."""
    warps = [row for row in rows if row.group[0] == "warp"]
    if not warps:
        raise FitError("no table to take a warp residual over")
    worst, where = 0.0, ""
    for row in warps:
        share, point = dataset.share_of(row, row.target, everywhere=True)
        if share > worst:
            worst, where = share, f"{row.item} at {point}"
    return worst, where


# the whole fit of a split

def sweep_rows(variants, anchors):
    """(variant features, rows) of every characterised variant of the sweep."""
    variant_features, rows = {}, {}
    for variant in variants:
        if variant.status == "failed":
            continue
        found, mine = dataset.rows_of(variant, anchors[variant.cell])
        variant_features[variant.name] = found
        rows[variant.name] = mine
    return variant_features, rows


def warp_report(variants, rows, log=print):
    """Every variant's warp residual, printed; those past the warp's share of the bound are listed by name."""
    residuals = []
    for variant in variants:
        if variant.name not in rows:
            continue
        share, where = warp_residual(rows[variant.name])
        residuals.append({"name": variant.name, "share": share, "where": where})
    log(f"warp residual, worst share of the bound over each variant's grid, centres and reference "
        f"({len(residuals)} variants):")
    for item in residuals:
        mark = "  past the warp's share" if item["share"] > warp.WARP_SHARE else ""
        log(f"  {item['name']}: {item['share']:.3f} ({item['where']}){mark}")
    bounded = [(name, row.item) for name, mine in rows.items() for row in mine
               if row.group[0] == "warp" and row.check.get("on_bound")]
    if bounded:
        log(f"{len(bounded)} tables whose k ends where C / k meets an end of the base's load index: "
            + ", ".join(f"{name} {item}" for name, item in bounded))
    misses = [item for item in residuals if item["share"] > warp.WARP_SHARE]
    if misses:
        log(f"{len(misses)} variants whose warp alone is past {warp.WARP_SHARE} of the bound: "
            + ", ".join(f"{item['name']} {item['share']:.2f}" for item in misses))
    return residuals


def fit_model(corner, split_name, label, settings, variants, anchors, variant_features, rows, training_names,
              held_out_cells=(), residuals=(), work=Path("build"), seed=SEED, log=print):
    """A Model of the training variants named, from the rows of their sweep; nothing is stored."""
    by_name = {variant.name: variant for variant in variants}
    training = [row for name in training_names for row in rows[name]]
    log(f"{split_name}: {len(training_names)} training variants, {len(training)} target rows")
    groups = train(split_name, training, variant_features, seed, log, held_out_cells=held_out_cells)
    return Model(corner, split_name, label or "", commit(), sklearn.__version__, seed,
                 str(sweep.sweep_path(work, corner, label)), settings.get("commit", ""),
                 list(features.FEATURE_NAMES), list(training_names),
                 {cell: {"commit": anchor.result.commit, "sources": anchor.result.sources}
                  for cell, anchor in anchors.items()},
                 groups, scale_spread(training), list(residuals),
                 trained_box(by_name[name] for name in training_names), TARGETS)


def run(corner, split_name, work=Path("build"), label=None, seed=SEED, log=print):
    """Fit the split's training variants of the sweep and store the model; returns it with its path."""
    work = Path(work)
    settings, variants = sweep.load(work, corner, label)
    chosen = splits.load(work, corner, label)
    if split_name not in chosen["splits"]:
        raise FitError(f"{splits.split_path(work, corner, label)} holds no {split_name} split "
                       f"(it holds {', '.join(chosen['splits'])})")
    part = chosen["splits"][split_name]
    by_name = {variant.name: variant for variant in variants}
    unknown = sorted(set(part["training"]) - set(by_name))
    if unknown:
        raise FitError(f"the {split_name} split trains on variants the sweep does not hold: {', '.join(unknown)}")
    failed = sorted(name for name in part["training"] if by_name[name].status == "failed")
    if failed:
        raise FitError(f"the {split_name} split trains on variants that failed in the sweep: {', '.join(failed)}")

    anchors = dataset.anchors(variants, corner, work)
    log(f"features and warps of {sum(1 for variant in variants if variant.status != 'failed')} variants")
    variant_features, rows = sweep_rows(variants, anchors)
    residuals = warp_report(variants, rows, log)
    model = fit_model(corner, split_name, label, settings, variants, anchors, variant_features, rows,
                      part["training"], part["held_out_cells"] if split_name != "sizing" else (), residuals,
                      work, seed, log)
    path = save(model, model_path(work, corner, split_name, label))
    log(f"model stored at {path}")
    return model, path
