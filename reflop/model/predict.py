"""Liberty of a variant that was never simulated, from a stored model and its unmodified cell."""

import dataclasses
import json
import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from reflop import __version__, commit
from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit import paths
from reflop.characterise import energy, labels, results, states, sweep
from reflop.characterise.arcs import ArcTables
from reflop.characterise.cell import kit_index
from reflop.characterise.sweep import arc_key
from reflop.liberty.reader import read_cell, read_header
from reflop.liberty.structure import require_match
from reflop.liberty.writer import write_library
from reflop.model import anchor as anchoring, dataset, evaluate, features, fit, roles, split as splits, warp
from reflop.netlist import stages, variants
from reflop.netlist.spice import read_subckt

BOX_SLACK = splits.BOX_SLACK


class PredictError(ReflopError):
    pass


@dataclass
class PredictedArc(ArcTables):
    """An arc's predicted tables. Each table has its own load index, the base's times its own k, and
    index_2 holds the first table's for code that reads one index an arc."""
    indexes: dict = field(default_factory=dict)     # table name -> its own load index
    slews: dict = field(default_factory=dict)       # table name -> its own slew index
    warps: dict = field(default_factory=dict)       # table name -> the Warp it was written with


def library_path(work, corner, name, label=None, anchored=False):
    """lib/predicted/CORNER/VARIANT.lib, or for the model of a labelled sweep lib/predicted/CORNER/LABEL/,
    apart from the CI sample's; an anchored prediction under lib/anchored/ in the same way."""
    folder = Path(work) / "lib" / ("anchored" if anchored else "predicted") / corner
    return (folder / label if label else folder) / f"{name}.lib"


# what the model is asked

def prediction_rows(anchor, subckt, effective):
    """A row for every target of the unmodified cell, carrying the variant's descriptors and no target."""
    rows = []

    def add(group, item, pin, width, check, frame=None):
        descriptors = features.pin_descriptors(subckt, anchor.subckt, pin) if pin else {}
        rows.append(dataset.Row(subckt.name, anchor.cell, group, item, descriptors, [math.nan] * width, check,
                                frame))

    for table in anchor.result.timing:
        role = roles.arc_role(anchor.pin_roles, table.related_pin)
        # a transition comes after its delay, whose k four anchors give it
        for name in sorted(table.values, key=lambda name: name in dataset.SHARED_SCALE):
            key = arc_key(table)
            base = anchor.tables[(key, name)]
            add(("warp", role, name), f"{key} {name}", table.related_pin, len(warp.IDENTITY.vector()),
                {"base": base, "arc": table, "table": name},
                dataset.warp_frame(base, effective, table.timing_type, key, name))
    for item in anchor.result.capacitance:
        for edge in ("rise", "fall"):
            add(("capacitance", anchor.pin_roles[item.pin], edge), f"{item.pin} {edge}", item.pin, 1,
                {"base": item, "edge": edge})
    for item in anchor.result.leakage:
        add(("leakage", roles.state_class(anchor.kit, item.levels, item.stored)), item.when, "", 1, {"base": item},
            {"power": item.power})
    for table in anchor.result.energy:
        for edge in ("rise", "fall"):
            if getattr(table, edge) is None:
                continue
            item = f"{table.related_pin}->{table.pin}" if table.related_pin else table.pin
            add(("energy", dataset.energy_role(anchor, table), edge),
                " ".join(part for part in (item, table.when, edge) if part), table.related_pin or table.pin, 1,
                {"base": table, "edge": edge}, dataset.energy_frame(anchor, table))
    for name in dataset.PREDICTED_LABELS:
        add(("label", name), name, "", 1, {"base": anchor.run.labels[name]})
    return rows


# refusals

def check_box(model, cell, effective):
    """Every stage's effective scale must lie in the box of the training variants of the cell, or of
    every training variant where the cell has none (a held-out family)."""
    box = model.box.get(cell)
    if box is None:
        box = {}
        for stages in model.box.values():
            for stage, (least, greatest) in stages.items():
                low, high = box.get(stage, (least, greatest))
                box[stage] = [min(low, least), max(high, greatest)]
    for stage, scale in effective.items():
        if stage not in box:
            raise PredictError(f"{paths.short_name(cell)}: the model was trained on no variant with a {stage} stage")
        least, greatest = box[stage]
        if not least - BOX_SLACK <= scale <= greatest + BOX_SLACK:
            raise PredictError(f"{paths.short_name(cell)}: {stage} at {scale:.4f} lies outside the box the model "
                               f"was trained on, {least:.4f} to {greatest:.4f}")


def check_spread(model, row, found):
    text = fit.group_text(row.group[1:])
    if text not in model.scales:
        raise PredictError(f"{row.item}: no k of {text} was fitted in the sweep")
    least, greatest = model.scales[text]
    if not least * (1 - BOX_SLACK) <= found.scale <= greatest * (1 + BOX_SLACK):
        raise PredictError(f"{row.item}: the predicted k of {found.scale:.4f} lies outside the spread fitted in "
                           f"the sweep, {least:.4f} to {greatest:.4f}")


# tables as they are written

def written_loads(base_loads, scale, kit_loads, limit=None):
    """(indices into the base's load index whose loads times k just cover the kit's load range, and a load
    written past them or None).

    Where the base's last load times k falls short of the kit's last load, and the kit's last load over k
    lies within limit, the greatest load at which the warp reads the base, the kit's last load is written
    in place of the base's last point. At every slew the warp is linear in load over the base's last
    interval and on past its end, so the line from the last base point kept to the kit's last load is the
    warp itself, which is what reflop evaluate scores there, and no interval is left too short to read.
    """
    loads = np.asarray(base_loads, dtype=float) * scale
    low, high = min(kit_loads), max(kit_loads)
    below = [i for i, load in enumerate(loads) if load <= low * (1 + 1e-9)]
    above = [i for i, load in enumerate(loads) if load >= high * (1 - 1e-9)]
    if below and above:
        return list(range(below[-1], above[0] + 1)), None
    if below and below[-1] < len(loads) - 1 and limit is not None and high <= limit * scale * (1 + 1e-9):
        return list(range(below[-1], len(loads) - 1)), float(high)
    reach = f" or its reach of {limit * scale:.4g} F" if limit is not None else ""
    raise PredictError(f"the base's load index times k = {scale:.4f} spans {loads[0]:.4g} to {loads[-1]:.4g} F"
                       f"{reach}, which does not cover the kit's {low:.4g} to {high:.4g} F")


def written_slews(base_slews, slew_scale):
    """The base's slews with m times each of them that falls among them, so that a tool reading the
    table linearly between its points reads the warp itself: T0 is read at s / m, and its bends lie at
    m times its own slews."""
    slews = np.asarray(base_slews, dtype=float)
    moved = slews * slew_scale
    inside = moved[(moved > slews[0] * (1 + 1e-9)) & (moved < slews[-1] * (1 - 1e-9))]
    found = []
    for slew in sorted(np.concatenate([slews, inside])):
        if not found or slew > found[-1] * (1 + 1e-6):
            found.append(float(slew))
    return found


def warped_table(found, base, kit_loads):
    """(slew index, load index, rows) of a warp written at the base's own points, g T0(s_i, C_j) + o(m s_i)
    at s = m s_i and C = k C_j, besides the base's own slews, and at the kit's last load where written_loads
    puts it in place of the base's last point."""
    keep, past = written_loads(base.index_2, found.scale, kit_loads, warp.load_limit(base))
    loads = [float(base.index_2[j] * found.scale) for j in keep] + ([past] if past is not None else [])
    slews = written_slews(base.index_1, found.slew_scale)
    rows = [[float(value) for value in found.apply(base, np.full(len(loads), slew), np.asarray(loads))]
            for slew in slews]
    return slews, loads, rows


def predicted_arcs(rows, vectors, model, header, kit_cell, spread=True):
    """The arcs as written; spread False for warps fitted on four anchors, whose k no model gave."""
    arcs = {}
    for row, vector in zip(rows, vectors):
        if row.group[0] != "warp":
            continue
        found = warp.Warp.from_vector(vector)
        if spread:
            check_spread(model, row, found)
        table = row.check["arc"]
        kit_arc = next((arc for arc in kit_cell.arcs if arc.is_delay and arc_key(arc) == arc_key(table)), None)
        if kit_arc is None:
            raise PredictError(f"{kit_cell.name}: the kit cell has no arc {arc_key(table)}")
        _, kit_loads = kit_index(header, kit_arc, kit_cell.name)
        base = row.check["base"]
        try:
            slews, loads, values = warped_table(found, base, kit_loads)
        except PredictError as error:
            raise PredictError(f"{row.item}: {error}") from None
        arc = arcs.get(arc_key(table))
        if arc is None:
            arc = arcs[arc_key(table)] = PredictedArc(kit_cell.name, table.pin, table.related_pin, table.timing_type,
                                                      table.timing_sense, table.when, list(base.index_1), loads, {},
                                                      side_states=table.side_states)
        arc.values[row.check["table"]] = values
        arc.indexes[row.check["table"]] = loads
        arc.slews[row.check["table"]] = slews
        arc.warps[row.check["table"]] = found
    return list(arcs.values())


def scaled_energy(rows, vectors):
    """The base's energy events, each edge times its predicted ratio, the held states' with them."""
    tables = {}
    for row, vector in zip(rows, vectors):
        if row.group[0] != "energy":
            continue
        base, edge = row.check["base"], row.check["edge"]
        ratio = float(vector[0])
        table = tables.setdefault(id(base), dataclasses.replace(base, states=[dict(item) for item in base.states]))
        setattr(table, edge, [[value * ratio for value in line] for line in getattr(base, edge)])
        for item in table.states:
            item[edge] = [value * ratio for value in item[edge]]
    return list(tables.values())


# the whole prediction

@dataclass
class Prediction:
    name: str
    cell: str
    corner: str
    variant: object                 # variants.Variant
    model: object
    result: object                  # results.Characterisation as the Liberty writer reads it
    labels: dict                    # label -> predicted value
    held_out: dict                  # the model's own evaluation: worst share of each kind, variants within
    anchors: int = 0                # direct points of each arc of the variant pulled in
    measured: dict = None           # what the anchors measured, with their ngspice work


def model_evaluation(work, model, corner, split_name, label, count=0):
    path = evaluate.evaluation_path(work, corner, split_name, label, count=count)
    if not path.exists():
        mode = f" --anchor {count}" if count else ""
        raise PredictError(f"{path} is missing: the model's error on its own held-out set is not known; "
                           f"run reflop evaluate --split {split_name}{mode} first")
    try:
        summary = json.loads(path.read_text())
        worst = {kind: float(summary["worst"][kind]["share"]) for kind in summary["worst"]}
        found = {"commit": summary["model_commit"], "held_out": int(summary["held_out"]),
                 "passed": int(summary["passed"]), "worst": worst}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictError(f"{path}: not an evaluation summary ({type(error).__name__}: {error})") from None
    if found["commit"] != model.commit:
        raise PredictError(f"{path}: evaluates the model of commit {found['commit']}, not the stored one of "
                           f"{model.commit}; run reflop evaluate --split {split_name} again")
    return found


def anchor_for(model, cell, corner, work, label):
    """The unmodified cell the model was fitted against, with its sweep run."""
    cell = paths.full_name(cell)
    stored = model.anchors.get(cell)
    if stored is None:
        raise PredictError(f"the stored {model.split} model holds no unmodified {paths.short_name(cell)}, so no "
                           f"variant of it can be predicted (its cells: "
                           f"{', '.join(paths.short_name(name) for name in model.anchors) or 'none'})")
    _, found = sweep.load(work, corner, label)
    runs = [variant for variant in found if variant.cell == cell and variant.index == 0]
    if len(runs) != 1:
        raise PredictError(f"the sweep holds {len(runs)} unmodified runs of {paths.short_name(cell)}")
    anchor = dataset.anchor_of(cell, corner, work, runs[0])
    if anchor.result.sources != stored["sources"]:
        raise PredictError(f"{paths.short_name(cell)}: its characterisation changed since the model was fitted; "
                           "fit again")
    return anchor


def check_stages(cell, scales, corner, work):
    """Refuse a scale of a stage the cell lacks before anything else is read."""
    try:
        result = results.load(cell, corner, work)
    except results.ResultsError as error:
        raise PredictError(f"{paths.short_name(cell)} is not characterised, so nothing of it can be predicted "
                           f"({error})") from None
    kit = read_cell(corner, cell)
    outputs = [pin for pin, item in kit.pins.items() if item.direction == "output"]
    subckt = read_subckt(Path(result.netlist), paths.full_name(cell))
    present = set(stages.stage_map(subckt, states.clock_pin(kit), outputs).values())
    lacking = [stage for stage in scales if stage not in present]
    if lacking:
        raise PredictError(f"{paths.short_name(cell)} has no {' or '.join(lacking)} stage (its stages: "
                           f"{', '.join(stage for stage in stages.STAGES if stage in present)})")


def predict(cell, scales, corner, work=Path("build"), split_name="sizing", label=None, log=print, count=0):
    """A Prediction of the variant of cell with the given stage scales, from the split's stored model, and
    with count anchors pulled in by that many direct points of each arc of the new variant."""
    work = Path(work)
    anchoring.check_count(count)
    model = fit.load(fit.model_path(work, corner, split_name, label), corner, split_name)
    check_stages(cell, scales, corner, work)
    held_out = model_evaluation(work, model, corner, split_name, label, count)
    anchor = anchor_for(model, cell, corner, work, label)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always", variants.ScaleCancelled)
        variant = variants.build(anchor.cell, anchor.subckt, anchor.stage_of, scales)
    for warning in caught:
        log(f"reflop: warning: {warning.message}")
    # four anchors fit every table without the model, which then gives the leakage alone
    if count < 4:
        check_box(model, anchor.cell, variant.effective)

    found = features.features(variant.subckt, anchor.subckt, anchor.stage_of, anchor.kit, variant.substitutions)
    rows = prediction_rows(anchor, variant.subckt, variant.effective)
    predicted = fit.predict_rows(model, rows, {variant.subckt.name: found})
    measured = None
    if count:
        measured = measure_anchors(anchor, variant, corner, work, count)
        predicted = anchored(rows, predicted, count, measured)
    vectors = []
    for row, (vector, reason) in zip(rows, predicted):
        if vector is None:
            raise PredictError(f"{variant.name}: {row.item} is not predicted, because {reason}")
        if not np.all(np.isfinite(vector)):
            raise PredictError(f"{variant.name}: the prediction of {row.item} is not finite")
        vectors.append(vector)

    header = read_header(corner)
    kit_cell = dataclasses.replace(read_cell(corner, anchor.cell), name=variant.name)
    timing = predicted_arcs(rows, vectors, model, header, kit_cell, spread=count < 4)
    ratios = {row.item: math.exp(vector[0]) for row, vector in zip(rows, vectors)
              if row.group[0] in ("capacitance", "leakage", "label")}
    capacitance = []
    for item in anchor.result.capacitance:
        capacitance.append(dataclasses.replace(item, rise=item.rise * ratios[f"{item.pin} rise"],
                                               fall=item.fall * ratios[f"{item.pin} fall"]))
    leakage = []
    for item in anchor.result.leakage:
        ratio = ratios[item.when]
        leakage.append(dataclasses.replace(item, power=item.power * ratio, supply=item.supply * ratio,
                                           ground=item.ground * ratio))
    result = results.Characterisation(
        cell=variant.name, corner=corner, netlist="", area=labels.gate_area(variant.subckt), timing=timing,
        capacitance=capacitance, refined=True, seconds=0.0, workers=0, commit=commit(), leakage=leakage,
        energy=scaled_energy(rows, vectors))
    predicted_labels = {name: anchor.run.labels[name] * ratios[name] for name in dataset.PREDICTED_LABELS}
    predicted_labels["gate_area"] = result.area
    if count:
        predicted_labels.update(anchored_labels(timing, measured, anchor.kit))
    return Prediction(variant.name, anchor.cell, corner, variant, model, result, predicted_labels, held_out,
                      count, measured)


def measure_anchors(anchor, variant, corner, work, count):
    """The anchors of the new variant, run in ngspice on its own netlist; a failed run fails by name."""
    from reflop.characterise import runner
    from reflop.characterise.bench import make_bench

    netlist = variants.write(variant, Path(work) / "sweep" / "netlists")
    bench = make_bench(anchor.cell, corner, netlist, work, name=variant.name)
    runner.TALLY = runner.Tally()
    try:
        found = anchoring.measure(bench, anchor.result, count, work)
    except ReflopError as error:
        raise PredictError(f"{variant.name}: an anchor run failed, so nothing is written ({error})") from None
    found["ngspice"] = runner.TALLY.stored()
    return found


def anchored_labels(timing, measured, kit):
    """The delay labels from the anchored tables at the reference point, and the clock energy measured there."""
    slew, load = labels.REFERENCE_SLEW_NS * 1e-9, labels.REFERENCE_LOAD_PF * 1e-12
    found = {}
    for label, name in (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall")):
        values = []
        for arc in timing:
            if arc.timing_type in labels.DELAY_TYPES and name in arc.warps:
                table = warp.Table.of(arc.slews[name], arc.indexes[name], arc.values[name])
                values.append(float(table.at(slew, load)))
        if not values:
            raise PredictError(f"no anchored {name} table of a clock or data arc for the {label} label")
        found[label] = max(values)
    clock = states.clock_pin(kit)
    own = [table for table in measured["energy"] if table.pin == clock and not table.related_pin and not table.when]
    if len(own) != 1:
        raise PredictError(f"no measured energy of the clock pin {clock} for the energy label")
    found["energy"] = (own[0].rise[0][0] + own[0].fall[0][0]) / 2
    return found


def anchored(rows, predicted, count, measured):
    """The model's (vector, reason) of each row, pulled in by the measured anchors."""
    found = []
    scales = {}
    for row, (vector, reason) in zip(rows, predicted):
        kind = row.group[0]
        if kind == "warp":
            table, name = row.check["arc"], row.check["table"]
            key = arc_key(table)
            at = measured["arcs"][key]
            chosen = sorted(at)
            slews, loads = [point[0] for point in chosen], [point[1] for point in chosen]
            ordered = anchoring.points(sorted(set(slews)), sorted(set(loads)), count)
            model = warp.Warp.from_vector(vector) if vector is not None else None
            try:
                solved = anchoring.solve(row.check["base"], model, [point[0] for point in ordered],
                                         [point[1] for point in ordered], [at[point][name] for point in ordered],
                                         count, scale=scales.get((key, dataset.SHARED_SCALE.get(name))) if count == 4
                                         else None)
            except (anchoring.AnchorError, warp.WarpError) as error:
                found.append((None, f"the anchors give no warp ({error})"))
                continue
            scales[(key, name)] = solved.scale
            found.append((solved.vector(), ""))
        elif kind == "capacitance":
            item, edge = row.check["base"], row.check["edge"]
            found.append(([math.log(getattr(measured["capacitance"][item.pin], edge) / getattr(item, edge))], ""))
        elif kind == "energy":
            base, edge = row.check["base"], row.check["edge"]
            table = next((item for item in measured["energy"] if (item.pin, item.related_pin, item.when)
                          == (base.pin, base.related_pin, base.when)), None)
            if table is None:
                raise PredictError(f"the anchors measured no energy of {row.item}")
            slew = table.index_1[0]
            load = table.index_2[0] if table.index_2 else 0.0
            reference = float(dataset.energy_at(base, edge, np.array([slew]), np.array([load]))[0])
            # a table the base draws no energy from at the reference point has no ratio there, and keeps the model's
            found.append(([getattr(table, edge)[0][0] / reference], "") if reference > 0 else (vector, reason))
        else:
            found.append((vector, reason))
    return found


def anchor_lines(prediction):
    """The header lines that name each anchor point with its measured values."""
    if not prediction.anchors:
        return ""
    lines = [f"ANCHORED on {prediction.anchors} direct point{'s' if prediction.anchors > 1 else ''} of each arc of "
             f"this variant in ngspice ({anchoring.SOLVED[prediction.anchors]} of each table solved from them), "
             "its pins measured,",
             "and each energy table scaled by its measured ratio at the reference point; leakage is the model's."]
    for key, at in prediction.measured["arcs"].items():
        for (slew, load), values in sorted(at.items()):
            shown = ", ".join(f"{name} {values[name] * 1e12:.2f} ps" for name in sorted(values)
                              if name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            lines.append(f"Anchor {key} at {slew * 1e9:.4g} ns, {load * 1e12:.4g} pF: {shown}.")
    work = prediction.measured["ngspice"]
    lines.append(f"The anchors, pins and energy points took {work['transients']} transients and "
                 f"{work['cpu_seconds']:.0f} s of ngspice CPU.")
    return "\n".join(lines) + "\n"


def note_of(prediction):
    model, held_out = prediction.model, prediction.held_out
    worst = ", ".join(f"{kind} {share:.3f}" for kind, share in held_out["worst"].items())
    mode = f" with {prediction.anchors} anchors" if prediction.anchors else ""
    return (f"{prediction.name} at {prediction.corner}, a variant of {prediction.cell} with its widths scaled by stage.\n"
            + anchor_lines(prediction)
            + ("PREDICTED, not simulated: every table, capacitance, leakage and energy is the unmodified cell's own,\n"
               if not prediction.anchors else
               "PREDICTED, not characterised: every table and energy is the unmodified cell's own, pulled in by the anchors,\n")
            + f"characterised in ngspice, warped or scaled by the {model.split} model of reflop {__version__}\n"
            f"(fitted at commit {model.commit} on {len(model.training)} training variants, written at commit "
            f"{commit()}).\n"
            f"That model's worst error on its own held-out set{mode}, as a share of the bound: {worst}; "
            f"{held_out['passed']} of {held_out['held_out']} held-out variants within every bound.\n"
            f"Area is the sum of W times L in um^2. Not signed off until signoff run has passed on this file "
            f"and its netlist.")


def write(prediction, work):
    """VARIANT.lib and VARIANT.sp under lib/predicted/CORNER; the Liberty is read back against the kit cell."""
    work = Path(work)
    path = library_path(work, prediction.corner, prediction.name, prediction.model.label or None,
                        bool(prediction.anchors))
    kit_cell = dataclasses.replace(read_cell(prediction.corner, prediction.cell), name=prediction.name)
    result = dataclasses.replace(prediction.result,
                                 energy=energy.library_tables(kit_cell, prediction.result.energy))
    staging = path.with_name(f".{path.name}.partial")
    try:
        write_library(staging, f"reflop_{paths.short_name(prediction.name)}_{prediction.corner}",
                      read_header(prediction.corner), [(kit_cell, result)], note_of(prediction))
        require_match(read_cell(staging, prediction.name), kit_cell)
    except Exception:
        staging.unlink(missing_ok=True)
        raise
    netlist = variants.write(prediction.variant, path.parent)
    staging.replace(path)
    return path, netlist


def held_out_scales(work, corner, split_name, label=None):
    """(cell, scales asked for) of each held-out variant of the split, as the sweep drew them."""
    chosen = splits.load(work, corner, label)
    if split_name not in chosen["splits"]:
        raise PredictError(f"{splits.split_path(work, corner, label)} holds no {split_name} split")
    _, found = sweep.load(work, corner, label)
    by_name = {variant.name: variant for variant in found}
    return [(by_name[name].cell, dict(by_name[name].requested), name)
            for name in chosen["splits"][split_name]["held_out"] if by_name[name].status != "failed"]


def outcomes_path(work, corner, split_name, label=None, anchored=False):
    return library_path(work, corner, "x", label, anchored).parent / f"{split_name}.held_out.json"


def save_outcomes(outcomes, work, corner, split_name, label=None, anchored=False):
    """What predict --held-out wrote or refused for each held-out variant, for the report."""
    path = outcomes_path(work, corner, split_name, label, anchored)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps({"corner": corner, "split": split_name, "label": label or "", "commit": commit(),
                                   "variants": outcomes}, indent=1))
    return path


# report of a split's predicted held-out variants

def load_outcomes(work, corner, split_name, label=None):
    path = outcomes_path(work, corner, split_name, label)
    if not path.exists():
        raise PredictError(f"{path} is missing; run reflop predict --held-out --split {split_name} first")
    try:
        found = json.loads(path.read_text())
        return {item["name"]: item for item in found["variants"]}, found["commit"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PredictError(f"{path}: not what predict --held-out writes ({type(error).__name__}: {error})") from None


def report(work, corner, split_name, label, signoff_path, command):
    """Markdown: each held-out variant's evaluation, whether it was written, and signoff's verdict on it."""
    from reflop.characterise import report as judged_report

    work = Path(work)
    summary_path = evaluate.evaluation_path(work, corner, split_name, label)
    try:
        summary = json.loads(summary_path.read_text())
        evaluated = summary["variants"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise PredictError(f"{summary_path}: no evaluation to report ({type(error).__name__}: {error})") from None
    outcomes, predicted_at = load_outcomes(work, corner, split_name, label)
    judged = judged_report.read_signoff(signoff_path)
    lines = [f"# Predicted held-out variants of the {split_name} split at {corner}", "",
             f"Written by `{command}` at commit {commit()}. The {split_name} model of "
             + (f"the sweep labelled {summary['label']}" if summary.get("label") else "the CI sample's sweep")
             + f" was fitted at commit {summary['model_commit']} and "
             f"evaluated at {summary['commit']}. `reflop predict --held-out` wrote every held-out variant it could "
             f"at {predicted_at}, and signoff (`{judged.get('name')}`, verdict in its report: "
             f"{judged.get('verdict')}) judged those within every bound of the evaluation, on their own netlists.",
             "", "| Variant | Evaluation, worst share | Within every bound | Written | Signoff items passed | "
             "Signoff's worst delay or slew error |", "|---|---|---|---|---|---|"]
    signed = 0
    for item in evaluated:
        name = item["name"]
        outcome = outcomes.get(name)
        share = "not predicted" if item["share"] is None or not math.isfinite(item["share"]) \
            else f"{item['share']:.3f} ({item['kind']} {item['item']})"
        written = "no variant written" if outcome is None else \
            f"refused: {outcome['refused']}" if "refused" in outcome else "yes"
        items = judged_report.signoff_items(judged, name)
        if items:
            judged_report.check_inputs(judged, Path(outcome["library"]))
            failed = sum(1 for _, entry in items if entry["status"] != "pass")
            worst = judged_report.worst_arc_error(items)
            passed = f"{len(items) - failed} of {len(items)}"
            error = f"{worst[0]:.2f}% ({worst[1].split('/', 2)[-1]})" if worst else "none compared"
            signed += failed == 0
        else:
            passed, error = "not judged", ""
        lines.append(f"| {paths.short_name(name)} | {share} | {'yes' if item['passed'] else 'no'} | {written} | "
                     f"{passed} | {error} |")
    within = sum(1 for item in evaluated if item["passed"])
    lines += ["", f"{within} of {len(evaluated)} held-out variants are within every bound, and signoff passed every "
              f"item of {signed} of them.", ""]
    return "\n".join(lines)
