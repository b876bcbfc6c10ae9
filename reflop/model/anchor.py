"""A prediction pulled in by a few direct points of the new variant: its anchors."""

import dataclasses
import math

import numpy as np

from reflop.errors import ReflopError
from reflop.characterise import labels
from reflop.model import dataset, warp

MODES = (0, 1, 2, 4)
# the warp's terms that each count of anchors solves again; the rest stay the model's
SOLVED = {1: "o0", 2: "g and o0", 4: "g, k, o0 and o1"}


class AnchorError(ReflopError):
    pass


def check_count(count):
    if count not in MODES:
        raise AnchorError(f"{count!r} anchors: the anchored modes take {', '.join(str(mode) for mode in MODES)}")
    return count


def points(slews, loads, count):
    """The anchor points on a variant's training grid: the least slew at the least load, then also at
    the greatest load, then the four corners."""
    check_count(count)
    least, greatest = min(slews), max(slews)
    lightest, heaviest = min(loads), max(loads)
    found = [(least, lightest), (least, heaviest), (greatest, lightest), (greatest, heaviest)]
    return found[:count]


def solve(base, predicted, slews, loads, values, count, scale=None):
    """The warp of one table from its anchor points (slew, load, value), with predicted the model's warp.

    One point solves o0 again and two solve g and o0, keeping the model's other terms. Four points fit the
    whole warp as the sweep fits it on the grid, with k pulled towards scale, a transition's delay's; no
    model is needed then.
    """
    check_count(count)
    slews, loads, values = (np.asarray(item, dtype=float) for item in (slews, loads, values))
    if not len(values) == count > 0:
        raise AnchorError(f"{count} anchors need {count} points, got {len(values)}")
    if not np.all(np.isfinite(values)):
        raise AnchorError("an anchor point holds a value that is not finite")
    if count == 4:
        # the least slew at the least load alone, as the other three anchors carry load or slew
        slew_scale = warp.slew_scale_of(base, slews[:1], loads[:1], values[:1])
        return warp.fit(base, slews, loads, values, near=scale, slew_scale=slew_scale)
    if predicted is None:
        raise AnchorError(f"{count} anchors keep the model's k and o1, and the model predicts none here")
    reference = base.reach(slews / predicted.slew_scale, loads / predicted.scale)
    if count == 1:
        offset = float(values[0] - predicted.gain * reference[0] - predicted.slope * slews[0])
        return dataclasses.replace(predicted, offset=offset)
    step = reference[1] - reference[0]
    if abs(step) <= 1e-6 * max(abs(reference[0]), abs(reference[1])):
        raise AnchorError("the base table is flat between the two anchor points, so they cannot give its gain")
    gain = float((values[1] - values[0]) / step)
    if not gain > 0:
        raise AnchorError(f"the anchors give a gain of {gain:.4g}; the variant does not follow the base table")
    offset = float(values[0] - gain * reference[0] - predicted.slope * slews[0])
    return dataclasses.replace(predicted, gain=gain, offset=offset)


def _at(found, slew, load, what):
    """The index of (slew, load) among the flat points found, which must hold it."""
    match = np.flatnonzero(np.isclose(found[0], slew, rtol=1e-9, atol=0) & np.isclose(found[1], load, rtol=1e-9, atol=0))
    if len(match) != 1:
        raise AnchorError(f"{what} has no direct point at {slew * 1e9:.4g} ns and {load * 1e12:.4g} pF")
    return int(match[0])


def grid_anchors(row, count):
    """(slews, loads, values) of a warp row's own direct points at the anchor positions of its grid."""
    grid = row.check["grid"]
    chosen = points(np.unique(grid[0]), np.unique(grid[1]), count)
    where = [_at(grid, slew, load, row.item) for slew, load in chosen]
    return grid[0][where], grid[1][where], grid[2][where]


def reference_energy(row):
    """The variant's measured energy of a row at the reference point, over the base's there."""
    slew = labels.REFERENCE_SLEW_NS * 1e-9
    found = row.check["points"]
    load = labels.REFERENCE_LOAD_PF * 1e-12 if np.any(found[1]) else 0.0
    k = _at(found, slew, load, row.item)
    base = float(dataset.energy_at(row.check["base"], row.check["edge"], found[0][k:k + 1], found[1][k:k + 1])[0])
    if not base > 0:
        raise AnchorError(f"{row.item}: the unmodified cell's energy at the reference point is not positive")
    return float(found[2][k]) / base


def anchored_vectors(rows, predicted, count, timing_types):
    """The targets of an anchored prediction of a held-out variant, from its own direct points: each
    warp solved on its anchors, capacitances as measured, each energy scaled by its ratio at the
    reference point, the delay and energy labels from those; leakage stays the model's.

    predicted holds (vector, reason) of the zero-shot model for each row; timing_types maps an arc's
    key to its timing_type.
    """
    check_count(count)
    if count == 0:
        return list(predicted)
    found = []
    scales, delays = {}, {}
    for row, (vector, reason) in zip(rows, predicted):
        kind = row.group[0]
        if kind == "warp":
            name = row.group[2]
            key = row.item[:-len(name)].strip()
            shared = scales.get((key, dataset.SHARED_SCALE.get(name)))
            model = warp.Warp.from_vector(vector) if vector is not None else None
            if model is None and count < 4:
                found.append((None, reason))
                continue
            try:
                solved = solve(row.check["base"], model, *grid_anchors(row, count), count,
                               scale=shared if count == 4 else None)
            except (AnchorError, warp.WarpError) as error:
                found.append((None, f"anchored: {error}"))
                continue
            scales[(key, name)] = solved.scale
            reference = row.check["reference"]
            delays[(key, name)] = float(solved.apply(row.check["base"], reference[0], reference[1])[0])
            found.append((solved.vector(), ""))
        elif kind == "capacitance":
            found.append(([math.log(row.check["value"] / row.check["base"])], ""))
        elif kind == "energy":
            # a table the base draws no energy from at the reference point has no ratio there, and keeps the model's
            try:
                found.append(([reference_energy(row)], ""))
            except AnchorError:
                found.append((vector, reason))
        else:
            found.append((vector, reason))

    # labels from the anchored tables and the measured clock energy
    for k, (row, (vector, reason)) in enumerate(zip(rows, found)):
        if row.group[0] != "label":
            continue
        name = row.group[1]
        if name in ("delay_rise", "delay_fall"):
            table = "cell_rise" if name == "delay_rise" else "cell_fall"
            values = [value for (key, item), value in delays.items()
                      if item == table and timing_types.get(key) in labels.DELAY_TYPES]
            found[k] = (([math.log(max(values) / row.check["base"])], "") if values else
                        (None, f"no anchored {table} table of a clock or data arc"))
        elif name == "energy":
            found[k] = ([math.log(row.check["value"] / row.check["base"])], "")
    return found


# the anchors of a new variant, run in ngspice

def training_grid(bench, arc):
    """(slews, loads) of the arc's 4 x 4 training grid, as a sweep variant runs it."""
    from reflop.characterise.cell import grid_of
    from reflop.characterise.sweep import split_index

    slews, loads = grid_of(bench, arc)
    where = f"{bench.cell.name} {arc.related_pin}->{arc.pin}"
    return split_index(slews, f"{where} slew index")[0], split_index(loads, f"{where} load index")[0]


def measure_arc(bench, arc, count, chosen_text, work):
    """{(slew, load): table values} of an arc at its anchor points, each the worst of the side states run.

    Every side state is screened at the four corners of the training grid whatever the count, as a sweep
    variant screens them, because a side state that is slower only at a large slew would pass unseen
    at anchors of the least slew, and evaluate scores a mode on the sweep's worst at the corners.
    """
    from reflop.characterise import arcs

    slews, loads = training_grid(bench, arc)
    chosen = points(slews, loads, count)
    corners = points(slews, loads, 4)
    plans, _, _ = arcs.choose_side_states(bench, arc, sorted({point[0] for point in corners}),
                                          sorted({point[1] for point in corners}), work,
                                          chosen_text=chosen_text, points=corners)
    measured, _ = arcs._measure_plans(bench, plans, arc, chosen, work, "grid")
    return arcs.merged(measured, chosen)


def measure(bench, base, count, work):
    """What the anchors of a new variant measure: each delay arc at its anchor points, the pins at the
    reference slew, and each energy table at the reference point; a failed run fails the whole."""
    from reflop.characterise import energy, leakage, pincap, sweep
    from reflop.characterise.cell import grid_of

    chosen = sweep.base_choices(base)
    found = {"arcs": {}, "capacitance": {}, "energy": []}
    for arc in bench.cell.arcs:
        if arc.is_delay:
            key = sweep.arc_key(arc)
            if key not in chosen:
                raise AnchorError(f"{bench.cell.name}: the unmodified cell has no characterised arc {key}")
            found["arcs"][key] = measure_arc(bench, arc, count, chosen[key], work)
    slew = sweep.reference_slew(grid_of(bench, next(arc for arc in bench.cell.arcs if arc.is_delay))[0])
    for pin in bench.inputs:
        found["capacitance"][pin] = pincap.measure_pin(bench, pin, slew, work)

    # the leakage of each state is taken off the supply charge of an energy window
    load = labels.REFERENCE_LOAD_PF * bench.header.cap_scale
    states = leakage.measure_leakage(bench, work)
    found["energy"] = energy.measure_energy(bench, base.timing, states, work,
                                            grid=lambda pin, related: ([slew], [load] if related else []))
    return found
