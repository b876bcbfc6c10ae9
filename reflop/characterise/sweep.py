"""Sizing sweeps: variants of a cell on the training grid, with their points and labels."""

import dataclasses
import hashlib
import json
import math
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from reflop import commit
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit import paths
from reflop.liberty.reader import read_cell
from reflop.netlist import stages, variants
from reflop.netlist.spice import read_subckt
from reflop.characterise import energy, labels, leakage, pincap, results, runner, sample, states, stored
from reflop.characterise.arcs import QuarterStep
from reflop.characterise.sample import ArcSample
from reflop.characterise.bench import make_bench
from reflop.characterise.cell import characterise, grid_of
from reflop.characterise.pincap import PinCap
from reflop.characterise.power import EnergyTable, LeakageState

# positions on the kit's 7-point index of the training grid
TRAINING = (0, 2, 4, 6)
KIT_POINTS = 7

# a training sweep pins each stage's outer strata to the ends; a pool drawn only to be scored does not
DRAWS = ("pinned", "plain")


class SweepError(ReflopError):
    pass


@dataclass
class VariantResult:
    name: str
    cell: str
    corner: str
    index: int                      # 0 for the unmodified cell
    netlist: str
    netlist_sha256: str
    requested: dict                 # stage -> scale asked for
    effective: dict                 # stage -> sum of legal widths over the cell's
    substitutions: list             # special_nfet_01v8 devices written as nfet_01v8
    status: str                     # characterised, cached or failed
    reason: str = ""
    labels: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)          # ArcSample, one for each delay arc
    capacitance: list = field(default_factory=list)   # PinCap at the reference slew
    leakage: list = field(default_factory=list)       # LeakageState
    energy: list = field(default_factory=list)        # EnergyTable over the reference and the corners
    ngspice: dict = field(default_factory=dict)
    commit: str = ""


@dataclass
class Task:
    cell: str
    corner: str
    work: str
    index: int
    name: str
    netlist: str
    requested: dict
    effective: dict
    substitutions: list
    chosen: dict                    # arc key -> the unmodified cell's side state
    commit: str = ""                # of the checkout when the sweep started, whose code runs


def split_index(index, what):
    """(training points, centres) of a kit index of seven points: the centres are the midpoints of the
    training intervals, which lie off the kit's index."""
    if len(index) != KIT_POINTS:
        raise SweepError(f"{what} has {len(index)} points; the training grid needs the kit's {KIT_POINTS}")
    training = [index[k] for k in TRAINING]
    return training, [(a + b) / 2 for a, b in zip(training, training[1:])]


def reference_slew(slews):
    """The kit's slew nearest REFERENCE_SLEW_NS, which must be it within rounding."""
    target = labels.REFERENCE_SLEW_NS * 1e-9
    nearest = min(slews, key=lambda slew: abs(slew - target))
    if not math.isclose(nearest, target, rel_tol=1e-6):
        raise SweepError(f"the kit's slew index has no {labels.REFERENCE_SLEW_NS} ns")
    return nearest


def arc_key(arc):
    """An arc of the kit cell or of its stored tables, by pins, timing type and when."""
    return f"{arc.related_pin}->{arc.pin} {arc.timing_type} {arc.when or ''}".strip()


def base_choices(result):
    """The side state the unmodified cell's characterisation chose on each arc."""
    chosen = {}
    for table in result.timing:
        notes = [note["side_state"] for note in table.side_states if note.get("chosen")]
        if len(notes) != 1:
            raise SweepError(f"{result.cell}: the characterisation of {table.related_pin}->{table.pin} "
                             "names no chosen side state")
        chosen[arc_key(table)] = notes[0]
    return chosen


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# one variant, in a worker process of its own

def _one_job_at_once():
    runner.LIMIT = 1


def energy_grid(bench, slew):
    """(pin, related) -> the first and last point of the kit's internal_power index and the reference."""
    load = labels.REFERENCE_LOAD_PF * bench.header.cap_scale

    def grid(pin, related):
        slews, loads = energy.power_grid(bench, pin, related)
        return (sorted({slews[0], slew, slews[-1]}),
                sorted({loads[0], load, loads[-1]}) if loads else [])
    return grid


def measure_variant(task):
    """A VariantResult of one variant; a ReflopError makes it failed with the reason, never a value."""
    runner.TALLY = runner.Tally()
    work = Path(task.work)
    result = VariantResult(task.name, task.cell, task.corner, task.index, task.netlist, digest(task.netlist),
                           task.requested, task.effective, task.substitutions, "failed", commit=task.commit)
    try:
        bench = make_bench(task.cell, task.corner, Path(task.netlist), work, name=task.name)
        samples = []
        slew = None
        for arc in bench.cell.arcs:
            if not arc.is_delay:
                continue
            kit_slews, kit_loads = grid_of(bench, arc)
            slews, centre_slews = split_index(kit_slews, f"{task.name} {arc.related_pin}->{arc.pin} slew index")
            loads, centre_loads = split_index(kit_loads, f"{task.name} {arc.related_pin}->{arc.pin} load index")
            slew = reference_slew(kit_slews)
            reference = (slew, labels.REFERENCE_LOAD_PF * bench.header.cap_scale)
            key = arc_key(arc)
            if key not in task.chosen:
                raise SweepError(f"{task.name}: the unmodified cell has no characterised arc {key}")
            samples.append(sample.sample_arc(bench, arc, slews, loads, (centre_slews, centre_loads), reference,
                                           task.chosen[key], work))
        capacitance = [pincap.measure_pin(bench, pin, slew, work) for pin in bench.inputs]
        states_measured = leakage.measure_leakage(bench, work)
        tables = energy.measure_energy(bench, samples, states_measured, work, grid=energy_grid(bench, slew))
        subckt = read_subckt(Path(task.netlist), task.name)
        found = labels.labels(bench.cell, subckt, samples, states_measured, tables, slew)
    except ReflopError as error:
        result.reason = str(error)
        result.ngspice = runner.TALLY.stored()
        return result
    result.arcs, result.capacitance, result.leakage, result.energy = samples, capacitance, states_measured, tables
    result.labels = found
    result.ngspice = runner.TALLY.stored()
    result.status = "cached" if runner.TALLY.total().jobs == 0 else "characterised"
    return result


# stored results

def folder_of(work, corner):
    return Path(work) / "sweep" / corner


def save_variant(result, work):
    path = folder_of(work, result.corner) / f"{result.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(dataclasses.asdict(result), indent=1))
    return path


def _build(kind, data, where):
    try:
        return results._build(kind, data, "sweep", where)
    except results.ResultsError as error:
        raise SweepError(str(error)) from None


def variant_from(data, where):
    result = _build(VariantResult, data, where)
    if result.status not in ("characterised", "cached", "failed"):
        raise SweepError(f"{where}: unknown status {result.status!r}")
    for name in ("arcs", "capacitance", "leakage", "energy"):
        if not isinstance(getattr(result, name), list):
            raise SweepError(f"{where}: {name} must be a list")
    if result.status == "failed":
        if result.labels or result.arcs:
            raise SweepError(f"{where}: a failed variant holds values")
        return result
    missing = [name for name in labels.NAMES if name not in result.labels]
    if missing:
        raise SweepError(f"{where}: labels lack {', '.join(missing)}")
    result.arcs = [_build(ArcSample, item, f"{where}, arc {k}") for k, item in enumerate(result.arcs)]
    for k, arc in enumerate(result.arcs):
        arc.quarter_step = [_build(QuarterStep, item, f"{where}, arc {k} quarter-step row {j}")
                            for j, item in enumerate(arc.quarter_step)]
    result.capacitance = [_build(PinCap, item, f"{where}, pin {k}") for k, item in enumerate(result.capacitance)]
    result.leakage = [_build(LeakageState, item, f"{where}, leakage {k}") for k, item in enumerate(result.leakage)]
    result.energy = [_build(EnergyTable, item, f"{where}, energy {k}") for k, item in enumerate(result.energy)]
    return result


def sweep_path(work, corner, label=None):
    """build/sweep/CORNER.json, or CORNER.LABEL.json for a sweep kept apart from the CI sample's."""
    return Path(work) / "sweep" / (f"{corner}.{label}.json" if label else f"{corner}.json")


def load(work, corner, label=None):
    """(the sweep's settings, [VariantResult]) as `reflop sweep` stored them."""
    path = sweep_path(work, corner, label)
    if not path.exists():
        raise SweepError(f"{path} is missing; run reflop sweep first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not readable as JSON, perhaps truncated ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("variants"), list) or "cells" not in data:
        raise SweepError(f"{path}: no cells and variants")
    found = [variant_from(item, f"{path}, variant {k}") for k, item in enumerate(data["variants"])]
    settings = {key: value for key, value in data.items() if key != "variants"}
    # sweeps stored before the pinned draw drew plainly
    settings.setdefault("draw", "plain")
    if settings["draw"] not in DRAWS:
        raise SweepError(f"{path}: draw {settings['draw']!r} is none of {', '.join(DRAWS)}")
    return settings, found


# the sweep

def unmodified(cell, corner, work, progress, log):
    """The unmodified cell's stored characterisation where today's code made it, else a new one.

    Reading it keeps the stored ngspice work of the run that made it, which a run from the cache
    would overwrite with cached jobs.
    """
    try:
        base = results.load(cell, corner, work)
    except results.ResultsError:
        base = None
    if base is not None and base.checked and base.sources == stored.sources_digest():
        log(f"{paths.short_name(cell)}: the unmodified cell's characterisation is read from "
            f"{results.path_of(cell, corner, work)}")
        return base
    return characterise(cell, corner, work, progress=progress, log=log)


def pinned(draws, floors):
    """The Latin hypercube's draws with each stage's least scale moved to its floor and its greatest
    to the scale ceiling, so that the trained box reaches both ends of every stage."""
    found = [dict(scales) for scales in draws]
    if len(found) < 2:
        return found
    for stage in floors:
        least = min(range(len(found)), key=lambda k: found[k][stage])
        greatest = max(range(len(found)), key=lambda k: found[k][stage])
        found[least][stage] = float(floors[stage])
        found[greatest][stage] = float(variants.SCALE_MAX)
    return found


def drawn(name, floors, count, seed, draw):
    if draw not in DRAWS:
        raise SweepError(f"draw {draw!r} is none of {', '.join(DRAWS)}")
    found = variants.draw(name, floors, count, seed)
    return pinned(found, floors) if draw == "pinned" else found


def cell_tasks(cell, corner, work, count, seed, progress, log, draw="pinned"):
    """The unmodified cell characterised by the full method, and a Task for it and each variant drawn."""
    base = unmodified(cell, corner, work, progress, log)
    name = paths.full_name(cell)
    kit = read_cell(corner, cell)
    subckt = read_subckt(Path(base.netlist), name)
    stage_map = stages.stage_map(subckt, states.clock_pin(kit), [pin for pin, item in kit.pins.items()
                                                                 if item.direction == "output"])
    floors = variants.floors(subckt, stage_map)
    chosen = base_choices(base)
    present = sorted(set(stage_map.values()), key=stages.STAGES.index)
    tasks = [Task(name, corner, str(work), 0, name, base.netlist, {stage: 1.0 for stage in present},
                  {stage: 1.0 for stage in present}, [], chosen)]
    failed = []
    for index, scales in enumerate(drawn(name, floors, count, seed, draw), start=1):
        variant = variants.build(name, subckt, stage_map, scales)
        if any(task.name == variant.name for task in tasks):
            failed.append((index, variant.name, "its effective scales are those of an earlier variant"))
            continue
        netlist = variants.write(variant, Path(work) / "sweep" / "netlists")
        tasks.append(Task(name, corner, str(work), index, variant.name, str(netlist), dict(variant.requested),
                          dict(variant.effective), list(variant.substitutions), chosen))
    settings = {"stages": {stage: sorted(device for device, where in stage_map.items() if where == stage)
                           for stage in present},
                "floors": floors, "drawn": count, "base_cpu_seconds": base.ngspice.get("cpu_seconds", 0.0)}
    return tasks, failed, settings


def run(cells, corner, count, seed, work=Path("build"), progress=True, log=print, label=None, draw="pinned"):
    """Characterise every cell's variants; returns the VariantResults, failed ones included."""
    if draw not in DRAWS:
        raise SweepError(f"draw {draw!r} is none of {', '.join(DRAWS)}")
    work = Path(work)
    started = commit()
    tasks, cell_settings, duplicates = [], {}, []
    for cell in cells:
        log(f"{paths.short_name(cell)}: the unmodified cell by the full method, then {count} variants")
        found, failed, settings = cell_tasks(cell, corner, work, count, seed, progress, log, draw)
        tasks += found
        cell_settings[paths.full_name(cell)] = settings
        duplicates += [(paths.full_name(cell), index, name, reason) for index, name, reason in failed]

    for task in tasks:
        task.commit = started
    done = []
    with tqdm(total=len(tasks), desc="sweep", unit="variant", disable=None if progress else True) as bar:
        with ProcessPoolExecutor(max_workers=max(1, min(runner.workers(), len(tasks))),
                                 initializer=_one_job_at_once) as pool:
            futures = {pool.submit(measure_variant, task): task for task in tasks}
            for future in as_completed(futures):
                try:
                    result = future.result()
                except Exception:
                    task = futures[future]
                    raise SweepError(f"{task.name}: the worker crashed\n{traceback.format_exc()}") from None
                save_variant(result, work)
                done.append(result)
                bar.update()
    order = {task.name: k for k, task in enumerate(tasks)}
    done.sort(key=lambda result: order[result.name])
    for cell, index, name, reason in duplicates:
        done.append(VariantResult(name, cell, corner, index, "", "", {}, {}, [], "failed", reason,
                                  commit=started))

    path = sweep_path(work, corner, label)
    write_atomic(path, json.dumps({"corner": corner, "seed": seed, "count": count, "draw": draw, "commit": started,
                                   "cells": cell_settings,
                                   "variants": [dataclasses.asdict(result) for result in done]}, indent=1))
    return done


def summary_lines(variants_done):
    """Per cell: variants characterised, read from the cache and failed; ngspice CPU by deck kind."""
    lines = []
    cells = list(dict.fromkeys(result.cell for result in variants_done))
    for cell in cells:
        mine = [result for result in variants_done if result.cell == cell]
        counts = {status: sum(1 for result in mine if result.status == status)
                  for status in ("characterised", "cached", "failed")}
        lines.append(f"{paths.short_name(cell)}: {len(mine)} variants, {counts['characterised']} characterised, "
                     f"{counts['cached']} read from the cache, {counts['failed']} failed")
        kinds = {}
        for result in mine:
            for kind, work in result.ngspice.get("kinds", {}).items():
                kinds[kind] = kinds.get(kind, 0.0) + work["cpu_seconds"]
        shown = ", ".join(f"{runner.KINDS[kind]} {seconds:.0f} s" for kind, seconds in kinds.items())
        lines.append(f"  ngspice CPU by deck kind: {shown or 'none'}; "
                     f"all {sum(kinds.values()):.0f} s")
        for result in mine:
            if result.status == "failed":
                lines.append(f"  failed: {result.name}: {result.reason}")
    return lines


def print_summary(variants_done, out=sys.stdout):
    print("\n".join(summary_lines(variants_done)), file=out, flush=True)
