"""Within-function selection regret of a model's predictions, against a random pick of the same budget."""

import math
import re
from collections import namedtuple
from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import numpy as np

from reflop.errors import ReflopError
from reflop.kit.paths import short_name
from reflop.model.dataset import PREDICTED_LABELS

LABELS = (*PREDICTED_LABELS, "gate_area")
NEAR = 1.0                      # % over the pool's best that still counts as near-optimal
EVALUATE_BUDGETS = "1,5%"
COUNT = re.compile(r"\d+")
SHARE = re.compile(r"(\d+(?:\.\d*)?|\.\d+)%")

Candidate = namedtuple("Candidate", "name predicted true")


class RegretError(ReflopError):
    pass


@dataclass(frozen=True)
class Budget:
    text: str
    count: int = 0
    share: Fraction = None          # percent

    def size(self, pool, where):
        """The variants this budget takes from a pool of that many."""
        if self.share is None:
            size = self.count
        else:
            # in fractions, because 10% of 30 in floats is 3.0000000000000004 and would round up to 4
            size = max(1, math.ceil(self.share * pool / 100))
        if size > pool:
            raise RegretError(f"budget {self.text} takes {size} variants, more than the {pool} of {where}")
        return size


def parse_budgets(text):
    """Budgets from text such as 1,5%: a count of variants or a share of each pool."""
    budgets = []
    for item in (part.strip() for part in str(text).split(",")):
        if COUNT.fullmatch(item):
            if int(item) == 0:
                raise RegretError(f"budget {item} in {text!r} takes no variant; a count must be at least 1")
            budget = Budget(item, count=int(item))
        elif SHARE.fullmatch(item):
            share = Fraction(Decimal(item[:-1]))
            if not 0 < share <= 100:
                raise RegretError(f"budget {item} in {text!r} is not a share above 0% and at most 100%")
            budget = Budget(item, share=share)
        else:
            raise RegretError(f"budget {item!r} in {text!r} is neither a count of variants (1) nor a share "
                              "of each pool (5%)")
        if any((other.count, other.share) == (budget.count, budget.share) for other in budgets):
            raise RegretError(f"budget {item} given twice in {text!r}")
        budgets.append(budget)
    return budgets


def regret_of(value, best):
    return (value - best) / best * 100


def model_choice(pool, size):
    """The best true value among the size variants of least prediction; names break ties both times."""
    ranked = sorted(pool, key=lambda item: (item.predicted, item.name))[:size]
    return min(ranked, key=lambda item: (item.true, item.name))


def random_reference(values, size):
    """(expected regret, chance of near-optimal) of the best of size variants drawn at random, exactly.

    With the true values sorted v1 <= ... <= vn, the least of a subset of size k is vi with
    probability C(n - i, k - 1) / C(n, k).
    """
    ordered = sorted(values)
    count = len(ordered)
    if not 1 <= size <= count:
        raise RegretError(f"{size} variants cannot be drawn from a pool of {count}")
    subsets = math.comb(count, size)
    expected = near = 0.0
    for rank, value in enumerate(ordered, start=1):
        chance = math.comb(count - rank, size - 1) / subsets
        gap = regret_of(value, ordered[0])
        expected += chance * gap
        if gap <= NEAR:
            near += chance
    return expected, near


@dataclass
class Pick:
    cell: str
    label: str
    budget: str
    pool: int
    size: int
    chosen: str
    regret: float
    random_regret: float
    random_near: float              # chance, 0 to 1

    @property
    def near(self):
        return self.regret <= NEAR


@dataclass
class Regret:
    budgets: list
    picks: list
    pools: dict                     # cell -> variants in its pool
    left_out: list = field(default_factory=list)    # (variant, label) with no predicted or direct value

    def rows(self):
        """(label, budget, pools, model regret, random regret, model near-optimal %, random near-optimal %)."""
        found = []
        for label in [*LABELS, None]:
            for budget in self.budgets:
                picks = [pick for pick in self.picks if pick.budget == budget.text
                         and (label is None or pick.label == label)]
                if picks:
                    found.append((label or "all labels", budget.text, len({pick.cell for pick in picks}),
                                  float(np.mean([pick.regret for pick in picks])),
                                  float(np.mean([pick.random_regret for pick in picks])),
                                  100 * float(np.mean([pick.near for pick in picks])),
                                  100 * float(np.mean([pick.random_near for pick in picks]))))
        return found

    def coinciding(self):
        """(cell, pool size, budget texts, variants) wherever two or more budgets take the same count."""
        found = []
        sizes = sorted({(pick.cell, pick.pool) for pick in self.picks})
        for cell, pool in sizes:
            taken = {}
            for pick in self.picks:
                if (pick.cell, pick.pool) == (cell, pool):
                    taken.setdefault(pick.size, set()).add(pick.budget)
            for size, texts in sorted(taken.items()):
                if len(texts) > 1:
                    order = [budget.text for budget in self.budgets if budget.text in texts]
                    found.append((cell, pool, order, size))
        return found


def pools_of(outcomes):
    """cell -> label -> [Candidate], and (variant, label) of every value that cannot be ranked."""
    pools, left_out = {}, []
    for outcome in outcomes:
        for label in LABELS:
            if label not in outcome.labels:
                left_out.append((outcome.name, label))
                continue
            predicted, true = outcome.labels[label]
            if not math.isfinite(true) or true <= 0:
                raise RegretError(f"{outcome.name}: direct {label} {true!r} is not a positive number, "
                                  "so no regret can be taken as a percentage of it")
            if predicted is None or not math.isfinite(predicted):
                left_out.append((outcome.name, label))
                continue
            pools.setdefault(outcome.cell, {}).setdefault(label, []).append(Candidate(outcome.name, predicted, true))
    return pools, left_out


def select(outcomes, budgets):
    """The model's and the random pick of each cell's pool, for every label and budget."""
    if not outcomes:
        raise RegretError("no variant to select from")
    if not budgets:
        raise RegretError("no budget given")
    pools, left_out = pools_of(outcomes)
    picks = []
    for cell, labels in pools.items():
        for label, pool in labels.items():
            best = min(item.true for item in pool)
            for budget in budgets:
                size = budget.size(len(pool), f"the {label} pool of {cell}")
                chosen = model_choice(pool, size)
                expected, near = random_reference([item.true for item in pool], size)
                picks.append(Pick(cell, label, budget.text, len(pool), size, chosen.name,
                                  regret_of(chosen.true, best), expected, near))
    counts = {cell: len({outcome.name for outcome in outcomes if outcome.cell == cell}) for cell in pools}
    return Regret(budgets, picks, counts, left_out)


# what is written

PAPER = ("For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 "
         "to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% "
         "for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of "
         "several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants "
         "of one cell, all of one topology.")

METHOD = ("Each cell's variants form one pool, as one function does in the CellBench paper. For each label and "
          "budget k we take the k variants of least predicted value and choose the one of least direct value "
          "among them. Its regret is its direct value over the pool's least, less one, in percent. The random "
          "reference is the exact expectation of the same pick over every subset of k variants, not a draw. "
          f"A pick within {NEAR:g}% of the pool's least is near-optimal. Equal predictions are ranked by variant "
          "name, so the pick is the same on every run, and two variants that tie for the least both give 0. "
          "A share budget is rounded up to a whole variant and takes at least one. This is reported and never "
          "gated.")


def table_lines(found):
    lines = ["| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | "
             "Random near-optimal (%) |", "|---|---|---|---|---|---|---|"]
    for label, budget, pools, model, random, model_near, random_near in found.rows():
        lines.append(f"| {label} | {budget} | {pools} | {model:.2f} | {random:.2f} | {model_near:.1f} | "
                     f"{random_near:.1f} |")
    lines.append("")

    lines += ["| Cell | Variants | " + " | ".join(f"k at {budget.text}" for budget in found.budgets) + " |",
              "|---|---|" + "---|" * len(found.budgets)]
    for cell, count in found.pools.items():
        sizes = [max((pick.size for pick in found.picks if pick.cell == cell and pick.budget == budget.text),
                     default=0) for budget in found.budgets]
        lines.append(f"| {short_name(cell)} | {count} | " + " | ".join(str(size) for size in sizes) + " |")
    lines.append("")

    for cell, pool, texts, size in found.coinciding():
        lines.append(f"In the pool of {short_name(cell)} ({pool} variants) the budgets {' and '.join(texts)} "
                     f"{'both' if len(texts) == 2 else 'all'} take "
                     f"{size} variant{'s' if size > 1 else ''}, so their rows agree there.")
    for label in LABELS:
        names = [name for name, missing in found.left_out if missing == label]
        if names:
            lines.append(f"Left out of the {label} pools, with no predicted value: {', '.join(names)}.")
    return lines


def report(found, evaluation, command):
    """The regret command's own Markdown report."""
    split = evaluation.split + (f" (sweep {evaluation.label})" if evaluation.label else "")
    lines = [f"# Selection regret of the {split} split at {evaluation.corner}", "",
             f"Written by `{command}` at commit {evaluation.commit}, from the stored model fitted at commit "
             f"{evaluation.model.commit} and the direct runs of the split's {len(evaluation.outcomes)} held-out "
             "variants. Nothing was refitted or simulated.", "", METHOD, "", *table_lines(found), "", PAPER]
    return "\n".join(lines) + "\n"


def report_path(work, corner, split, label=None):
    stem = f"{split}.{label}" if label else split
    return Path(work) / "reports" / corner / f"{stem}.regret.md"
