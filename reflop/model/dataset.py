"""Target rows of a sweep, each a ratio or warp of its own unmodified cell, kept by role."""

import math
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from reflop.errors import ReflopError
from reflop.characterise import labels, results, states
from reflop.characterise.sweep import arc_key
from reflop.kit import paths
from reflop.liberty.reader import read_cell
from reflop.model import features, roles, warp
from reflop.netlist import stages
from reflop.netlist.spice import read_subckt

# bounds of the other figures, the specification's: (share, floor)
BOUNDS = {
    "capacitance": (0.05, 0.05e-15),
    "leakage": (0.05, 20e-12),
    "energy": (0.05, 2e-15),
    "delay": (warp.BOUND_SHARE, warp.BOUND_FLOOR),
}
LABEL_BOUNDS = {"delay_rise": "delay", "delay_fall": "delay", "leakage": "leakage", "energy": "energy"}
PREDICTED_LABELS = tuple(LABEL_BOUNDS)


class DatasetError(ReflopError):
    pass


def bound_of(kind, value):
    share, floor = BOUNDS[kind]
    return np.maximum(share * np.abs(np.asarray(value, dtype=float)), floor)


@dataclass
class Anchor:
    """An unmodified cell: its full characterisation, its sweep run and its netlist graph."""
    cell: str
    kit: object
    result: object                  # results.Characterisation
    run: object                     # the sweep's VariantResult of index 0
    subckt: object
    stage_of: dict
    pin_roles: dict
    tables: dict = field(default_factory=dict)      # (arc key, table name) -> warp.Table
    energy: dict = field(default_factory=dict)      # (pin, related pin, when) -> EnergyTable
    leakage: dict = field(default_factory=dict)     # when -> watts
    capacitance: dict = field(default_factory=dict)  # pin -> PinCap


def anchor_of(cell, corner, work, run):
    """The unmodified cell as the model sees it; its characterisation must be checked."""
    result = results.load(cell, corner, work)
    if not result.checked:
        raise DatasetError(f"{paths.short_name(cell)}: its characterisation in {results.path_of(cell, corner, work)} "
                           "was not refined to its share of the bound")
    kit = read_cell(corner, cell)
    subckt = read_subckt(Path(result.netlist), paths.full_name(cell))
    outputs = [pin for pin, item in kit.pins.items() if item.direction == "output"]
    stage_of = stages.stage_map(subckt, states.clock_pin(kit), outputs)
    found = Anchor(paths.full_name(cell), kit, result, run, subckt, stage_of, roles.pin_roles(kit))
    for table in result.timing:
        for name, values in table.values.items():
            found.tables[(arc_key(table), name)] = warp.Table.of(table.index_1, table.index_2, values)
    found.energy = {(item.pin, item.related_pin, item.when): item for item in result.energy}
    found.leakage = {item.when: item.power for item in result.leakage}
    found.capacitance = {item.pin: item for item in result.capacitance}
    return found


def anchors(variants, corner, work):
    """Each swept cell's Anchor, from the sweep's unmodified run and the cell's stored characterisation."""
    found = {}
    for variant in variants:
        if variant.index == 0:
            if variant.status == "failed":
                raise DatasetError(f"{variant.name}: the unmodified cell failed in the sweep ({variant.reason})")
            found[variant.cell] = anchor_of(variant.cell, corner, work, variant)
    missing = sorted({variant.cell for variant in variants} - set(found))
    if missing:
        raise DatasetError(f"the sweep holds no unmodified run of {', '.join(missing)}")
    return found


# energy tables, read as the timing tool reads them

def energy_at(table, edge, slew, load):
    """A stored energy table's edge at (slew, load), linear in both axes; load is ignored by a pin's own table."""
    values = np.asarray(getattr(table, edge), dtype=float)
    slews = np.asarray(table.index_1, dtype=float)
    if table.index_2:
        return warp.Table.of(slews, table.index_2, values).at(slew, load)
    column = values.reshape(len(slews), -1)[:, 0]
    flat = warp.Table.of(slews, [0.0, 1.0], np.stack([column, column], axis=1))
    return flat.at(slew, np.zeros_like(np.asarray(slew, dtype=float)))


def energy_points(table, edge):
    """(slews, loads, values) of a variant's energy table, flat."""
    values = np.asarray(getattr(table, edge), dtype=float)
    if table.index_2:
        return warp.points(table.index_1, table.index_2, values)
    column = values.reshape(len(table.index_1), -1)[:, 0]
    return np.asarray(table.index_1, dtype=float), np.zeros(len(column)), column


# target rows

@dataclass
class Row:
    variant: str
    cell: str
    group: tuple                    # (kind, role, ...) shared by rows that one regressor learns
    item: str                       # what the row speaks for, by its own names
    descriptors: dict
    target: list                    # the regression's values
    check: dict                     # what scoring a prediction needs
    frame: dict = None              # what carries a warp's target across cells, and what a label is taken from


def variant_features(variant, anchor):
    if variant.index == 0:
        subckt = anchor.subckt
    else:
        subckt = read_subckt(Path(variant.netlist), variant.name)
    found = features.features(subckt, anchor.subckt, anchor.stage_of, anchor.kit, variant.substitutions)
    return subckt, found


def _pin_descriptors(subckt, anchor, pin):
    return features.pin_descriptors(subckt, anchor.subckt, pin) if pin else {}


# a transition's load scale is pulled towards its edge's delay's: alone, its g and k trade along a valley
SHARED_SCALE = {"rise_transition": "cell_rise", "fall_transition": "cell_fall"}

# the reference condition of the labels, seconds and farads
REFERENCE = (labels.REFERENCE_SLEW_NS * 1e-9, labels.REFERENCE_LOAD_PF * 1e-12)


# targets that carry across cells

def warp_frame(base, effective, timing_type, key, name):
    """What a warp's target is taken against: the variant's output stage scale and the unmodified
    cell's own value of the table at the reference condition."""
    if "output" not in effective:
        raise DatasetError(f"{key} {name}: the variant has no output stage scale")
    output = float(effective["output"])
    if not output > 0:
        raise DatasetError(f"{key} {name}: output stage scale {output} is not positive")
    value = float(base.at(np.array([REFERENCE[0]]), np.array([REFERENCE[1]]))[0])
    if not value > 0:
        raise DatasetError(f"{key} {name}: the unmodified cell's value at the reference condition is {value:.4g} s")
    return {"output": output, "value": value, "timing_type": timing_type, "key": key, "table": name}


def to_target(row, vector):
    """A warp's regression target: log g, log k over the output stage scale, and o0 and o1 s_ref as
    shares of the unmodified cell's value at the reference condition. Other rows are their own."""
    if row.group[0] != "warp":
        return list(vector)
    frame = row.frame
    log_gain, log_scale, offset, slope, *rest = (float(item) for item in vector)
    reference = frame["value"] / warp.PS
    return [log_gain, log_scale - math.log(frame["output"]), offset / reference,
            slope * REFERENCE[0] / warp.NS / reference, *rest]


def from_target(row, target):
    """The warp vector of a regression target, to_target's inverse."""
    if row.group[0] != "warp":
        return list(target)
    frame = row.frame
    log_gain, log_scale, offset, slope, *rest = (float(item) for item in target)
    reference = frame["value"] / warp.PS
    return [log_gain, log_scale + math.log(frame["output"]), offset * reference,
            slope * reference * warp.NS / REFERENCE[0], *rest]


# labels from the predicted figures, by the sweep's own rules

def predicted_labels(rows, vectors):
    """label -> its value from one variant's predicted tables, leakage states and clock energy, taken by
    the functions the sweep takes its labels with; a label whose figures are not all predicted is None."""
    samples, states_found, tables = {}, [], []
    missing = set()
    for row, vector in zip(rows, vectors):
        kind = row.group[0]
        if kind == "warp":
            frame = row.frame
            if vector is None:
                if frame["timing_type"] in labels.DELAY_TYPES and frame["table"] in ("cell_rise", "cell_fall"):
                    missing.add("delay_rise" if frame["table"] == "cell_rise" else "delay_fall")
                continue
            found = warp.Warp.from_vector(vector)
            value = float(found.apply(row.check["base"], np.array([REFERENCE[0]]), np.array([REFERENCE[1]]))[0])
            sample = samples.setdefault(frame["key"], SimpleNamespace(timing_type=frame["timing_type"], reference={}))
            sample.reference[frame["table"]] = value
        elif kind == "leakage":
            if vector is None:
                missing.add("leakage")
                continue
            states_found.append(SimpleNamespace(power=row.frame["power"] * math.exp(vector[0])))
        elif kind == "energy" and row.frame["clock"]:
            if vector is None:
                missing.add("energy")
                continue
            base = row.check["base"]
            value = float(vector[0] * energy_at(base, row.check["edge"], np.array([REFERENCE[0]]), np.zeros(1))[0])
            tables.append((row.check["edge"], value))
    found = {}
    chosen = list(samples.values())
    for label, name in (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall")):
        # the sweep's rule, labels.delays, one edge at a time
        values = [sample.reference[name] for sample in chosen
                  if sample.timing_type in labels.DELAY_TYPES and name in sample.reference]
        found[label] = max(values) if values else None
    found["leakage"] = labels.leakage(states_found) if states_found else None
    edges = dict(tables)
    found["energy"] = (edges["rise"] + edges["fall"]) / 2 if set(edges) == {"rise", "fall"} else None
    for name in missing:
        found[name] = None
    return found


def warp_rows(variant, anchor, subckt):
    """A row for every table of every arc; the fitted warp is the target, fitted on the grid alone."""
    rows = []
    for sample in variant.arcs:
        key = arc_key(sample)
        role = roles.arc_role(anchor.pin_roles, sample.related_pin)
        names = sorted(sample.values, key=lambda name: name in SHARED_SCALE)
        scales = {}
        for name in names:
            base = anchor.tables.get((key, name))
            if base is None:
                raise DatasetError(f"{variant.name}: the unmodified cell has no {name} table of {key}")
            grid = warp.points(sample.index_1, sample.index_2, sample.values[name])
            found = warp.fit(base, *grid, near=scales.get(SHARED_SCALE.get(name)),
                             slew_scale=warp.slew_scale_of(base, *grid))
            scales[name] = found.scale
            low, high = warp.scale_range(base, grid[1])
            check = {"base": base, "grid": grid,
                     "on_bound": not low * (1 + 1e-6) < found.scale < high * (1 - 1e-6),
                     "centres": warp.points(sample.centre_1, sample.centre_2, sample.centres[name]),
                     "reference": (np.array([sample.reference_point[0]]), np.array([sample.reference_point[1]]),
                                   np.array([sample.reference[name]]))}
            rows.append(Row(variant.name, variant.cell, ("warp", role, name), f"{key} {name}",
                            _pin_descriptors(subckt, anchor, sample.related_pin), found.vector(), check,
                            warp_frame(base, variant.effective, sample.timing_type, key, name)))
    return rows


def capacitance_rows(variant, anchor, subckt):
    rows = []
    for item in variant.capacitance:
        base = anchor.capacitance.get(item.pin)
        if base is None:
            raise DatasetError(f"{variant.name}: the unmodified cell has no capacitance of {item.pin}")
        role = anchor.pin_roles[item.pin]
        for edge in ("rise", "fall"):
            value, reference = getattr(item, edge), getattr(base, edge)
            if not (value > 0 and reference > 0):
                raise DatasetError(f"{variant.name}: {item.pin} {edge} capacitance {value:.4g} against "
                                   f"{reference:.4g} is not positive")
            rows.append(Row(variant.name, variant.cell, ("capacitance", role, edge), f"{item.pin} {edge}",
                            _pin_descriptors(subckt, anchor, item.pin), [math.log(value / reference)],
                            {"base": reference, "value": value}))
    return rows


def leakage_rows(variant, anchor):
    rows = []
    for item in variant.leakage:
        reference = anchor.leakage.get(item.when)
        if reference is None:
            raise DatasetError(f"{variant.name}: the unmodified cell has no leakage state {item.when}")
        if not (item.power > 0 and reference > 0):
            raise DatasetError(f"{variant.name}: leakage of {item.when} {item.power:.4g} against "
                               f"{reference:.4g} W is not positive")
        group = ("leakage", roles.state_class(anchor.kit, item.levels, item.stored))
        rows.append(Row(variant.name, variant.cell, group, item.when, {}, [math.log(item.power / reference)],
                        {"base": reference, "value": item.power}, {"power": reference}))
    return rows


def energy_role(anchor, table):
    if table.related_pin:
        return roles.arc_role(anchor.pin_roles, table.related_pin)
    return f"{anchor.pin_roles[table.pin]}_pin"


def energy_frame(anchor, table):
    """Whether the table is the clock pin's own, with the outputs held, which the energy label reads."""
    return {"clock": table.pin == states.clock_pin(anchor.kit) and not table.related_pin and not table.when}


def energy_fit(base, edge, slew, load, value):
    """[r] of E = r E0(s, C), by least squares in shares of the bound."""
    reference = energy_at(base, edge, slew, load) / bound_of("energy", value)
    if not np.any(reference):
        raise DatasetError("the unmodified cell's energy is zero at every point")
    return [float(np.dot(reference, value / bound_of("energy", value)) / np.dot(reference, reference))]


def energy_rows(variant, anchor, subckt):
    """A row for each edge of each energy table; the target is its ratio to the base over the variant's points."""
    rows = []
    for table in variant.energy:
        base = anchor.energy.get((table.pin, table.related_pin, table.when))
        if base is None:
            raise DatasetError(f"{variant.name}: the unmodified cell has no energy table of "
                               f"{table.related_pin}->{table.pin} {table.when}")
        role = energy_role(anchor, table)
        for edge in ("rise", "fall"):
            if getattr(table, edge) is None:
                # a clear arc moves Q one way only
                if getattr(base, edge) is not None:
                    raise DatasetError(f"{variant.name}: no {edge} energy of {table.related_pin}->{table.pin}, "
                                       "which the unmodified cell has")
                continue
            slew, load, value = energy_points(table, edge)
            try:
                target = energy_fit(base, edge, slew, load, value)
            except DatasetError as error:
                raise DatasetError(f"{variant.name}: {edge} energy of {table.related_pin}->{table.pin}: {error}") \
                    from None
            item = f"{table.related_pin}->{table.pin}" if table.related_pin else table.pin
            rows.append(Row(variant.name, variant.cell, ("energy", role, edge), " ".join(part for part in (item, table.when, edge) if part),
                            _pin_descriptors(subckt, anchor, table.related_pin or table.pin), target,
                            {"base": base, "edge": edge, "points": (slew, load, value)},
                            energy_frame(anchor, table)))
    return rows


def label_rows(variant, anchor):
    rows = []
    for name in PREDICTED_LABELS:
        value, reference = variant.labels[name], anchor.run.labels[name]
        if not (value > 0 and reference > 0):
            raise DatasetError(f"{variant.name}: label {name} {value:.4g} against {reference:.4g} is not positive")
        rows.append(Row(variant.name, variant.cell, ("label", name), name, {}, [math.log(value / reference)],
                        {"base": reference, "value": value}))
    return rows


def rows_of(variant, anchor):
    """(features, rows) of one characterised variant."""
    if variant.status == "failed":
        raise DatasetError(f"{variant.name}: failed in the sweep ({variant.reason})")
    subckt, found = variant_features(variant, anchor)
    rows = (warp_rows(variant, anchor, subckt) + capacitance_rows(variant, anchor, subckt)
            + leakage_rows(variant, anchor) + energy_rows(variant, anchor, subckt) + label_rows(variant, anchor))
    return found, rows


def gate_area(variant, anchor):
    subckt = anchor.subckt if variant.index == 0 else read_subckt(Path(variant.netlist), variant.name)
    return labels.gate_area(subckt)


# scoring a prediction, in shares of the bound

def _nan_is_worst(share):
    # Count a NaN share as infinite. A NaN loses every comparison, so the pick would skip a garbled
    # direct value, and a prediction that is NaN everywhere would score 0.
    return np.where(np.isnan(share), math.inf, share)


def warp_shares(row, vector, parts=("grid",)):
    """(worst share, where) of a warp over the row's points of the parts named."""
    found = warp.Warp.from_vector(vector)
    worst, where = 0.0, ""
    for part in parts:
        slew, load, value = row.check[part]
        if not len(value):
            return math.inf, f"{part}: no points"
        try:
            share = _nan_is_worst(warp.shares(found, row.check["base"], slew, load, value))
        except warp.WarpError as error:
            return math.inf, f"{part}: {error}"
        k = int(np.argmax(share))
        if share[k] > worst:
            worst = float(share[k])
            where = f"{part} {slew[k] * 1e9:.4g} ns {load[k] * 1e12:.4g} pF"
    return worst, where


def ratio_share(row, vector, kind, log=True):
    predicted = row.check["base"] * (math.exp(vector[0]) if log else vector[0])
    value = row.check["value"]
    return float(abs(predicted - value) / bound_of(kind, value)), ""


def energy_share(row, vector):
    slew, load, value = row.check["points"]
    if not len(value):
        return math.inf, "no points"
    predicted = vector[0] * energy_at(row.check["base"], row.check["edge"], slew, load)
    share = _nan_is_worst(np.abs(predicted - value) / bound_of("energy", value))
    k = int(np.argmax(share))
    return float(share[k]), f"{slew[k] * 1e9:.4g} ns {load[k] * 1e12:.4g} pF"


def share_of(row, vector, everywhere=False):
    """The worst share of the bound that a predicted target leaves on the row's own direct points.

    A fit scores warps on the grid alone; everywhere adds the cell centres and the reference point.
    """
    kind = row.group[0]
    if kind == "warp":
        return warp_shares(row, vector, ("grid", "centres", "reference") if everywhere else ("grid",))
    if kind == "energy":
        return energy_share(row, vector)
    if kind == "label":
        return ratio_share(row, vector, LABEL_BOUNDS[row.group[1]])
    return ratio_share(row, vector, kind)


def predicted_value(row, vector):
    """A ratio target's predicted figure, for reports."""
    kind = row.group[0]
    if kind in ("capacitance", "leakage", "label"):
        return row.check["base"] * math.exp(vector[0])
    return None
