"""Stored results of a characterisation, the one place that reads and writes them."""

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit import paths
from reflop.characterise import runner
from reflop.characterise.arcs import ArcTables, QuarterStep
from reflop.characterise.pincap import PinCap
from reflop.characterise.power import EnergyTable, LeakageState


class ResultsError(ReflopError):
    """A stored results file is missing, truncated or lacks a field."""


@dataclass
class Characterisation:
    cell: str
    corner: str
    netlist: str
    area: float                     # sum of W times L, um^2
    timing: list                    # ArcTables, one for each delay arc
    capacitance: list               # PinCap, one for each input pin
    refined: bool                   # False when the grid was left as the kit's
    seconds: float
    workers: int
    commit: str
    leakage: list                   # LeakageState, one for each state the cell can hold
    energy: list                    # EnergyTable, one for each internal_power group
    ngspice: dict = dataclasses.field(default_factory=dict)   # runner.Tally.stored(): totals and each deck kind
    sources: str = ""               # stored.sources_digest() of the code that made it
    inputs: dict = dataclasses.field(default_factory=dict)    # stored.inputs_digest(): device models, kit Liberty

    @property
    def checked(self):
        """True when every grid was refined until interpolation met its share of the bound."""
        return self.refined and not any(table.residual for table in self.timing)


def path_of(cell, corner, work):
    return Path(work) / "characterised" / corner / f"{paths.full_name(cell)}.json"


def library_path(work, corner, cell, checked=True, variant=False):
    """Checked libraries go where signoff reads them, a variant's beside the kit cells'; the rest
    go to lib/unchecked for inspection."""
    folder = "unchecked" if not checked else "variants" if variant else "characterised"
    return Path(work) / "lib" / folder / corner / f"{paths.full_name(cell)}.lib"


def save(result, work):
    path = path_of(result.cell, result.corner, work)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(dataclasses.asdict(result), indent=1))
    return path


def _build(kind, data, path, where):
    """A dataclass from a stored mapping, naming the file and the field when one is missing."""
    if not isinstance(data, dict):
        raise ResultsError(f"{path}: {where} is not a mapping")
    names = {item.name for item in dataclasses.fields(kind)}
    required = {item.name for item in dataclasses.fields(kind)
                if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING}
    missing = sorted(required - set(data))
    if missing:
        raise ResultsError(f"{path}: {where} lacks {', '.join(missing)}")
    unknown = sorted(set(data) - names)
    if unknown:
        raise ResultsError(f"{path}: {where} has unknown fields {', '.join(unknown)}")
    return kind(**data)


def load(cell, corner, work):
    path = path_of(cell, corner, work)
    if not path.exists():
        raise ResultsError(f"{path} is missing; run reflop characterise first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: not readable as JSON, perhaps truncated ({error})") from None
    result = _build(Characterisation, data, path, "the file")
    for name in ("timing", "capacitance", "leakage", "energy"):
        if not isinstance(getattr(result, name), list):
            raise ResultsError(f"{path}: {name} must be a list")
    result.timing = [_build(ArcTables, item, path, f"timing entry {k}") for k, item in enumerate(result.timing)]
    for k, table in enumerate(result.timing):
        if not isinstance(table.quarter_step, list):
            raise ResultsError(f"{path}: quarter_step of timing entry {k} must be a list")
        table.quarter_step = [_build(QuarterStep, item, path, f"quarter-step row {j} of timing entry {k}")
                              for j, item in enumerate(table.quarter_step)]
    result.capacitance = [_build(PinCap, item, path, f"capacitance entry {k}")
                          for k, item in enumerate(result.capacitance)]
    result.leakage = [_build(LeakageState, item, path, f"leakage entry {k}") for k, item in enumerate(result.leakage)]
    result.energy = [_build(EnergyTable, item, path, f"energy entry {k}") for k, item in enumerate(result.energy)]
    if result.cell != paths.full_name(cell) or result.corner != corner:
        raise ResultsError(f"{path}: holds {result.cell} at {result.corner}")
    return result


def ngspice_work(result):
    """[(deck kind, runner.Work)] of a stored characterisation, its kinds in order and then 'all'."""
    where = f"{result.cell} at {result.corner}"
    tally = result.ngspice
    if not isinstance(tally, dict) or not isinstance(tally.get("kinds"), dict):
        raise ResultsError(f"{where}: the stored ngspice work has no deck kinds; characterise the cell again")
    rows = []
    for kind, work in list(tally["kinds"].items()) + [("all", tally)]:
        if kind != "all" and kind not in runner.KINDS:
            raise ResultsError(f"{where}: unknown deck kind {kind!r} in the stored ngspice work")
        try:
            figures = {name.name: work[name.name] for name in dataclasses.fields(runner.Work)}
        except (KeyError, TypeError):
            raise ResultsError(f"{where}: the stored ngspice work of {kind} lacks a figure") from None
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in figures.values()):
            raise ResultsError(f"{where}: the stored ngspice work of {kind} holds a value that is not a number")
        rows.append((kind, runner.Work(**figures)))
    return rows
