"""A sweep variant's arcs on its training grid, the centres of the grid's cells and the reference point."""

import itertools
from dataclasses import dataclass, field

from reflop.characterise import arcs


@dataclass
class ArcSample:
    """An arc of a sweep variant: its training grid, the centres of the grid's cells and the reference point."""
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    index_1: list                                  # training slews, seconds
    index_2: list                                  # training loads, farads
    values: dict                                   # table name -> rows over index_1, columns over index_2
    centre_1: list                                 # slews between the training slews
    centre_2: list
    centres: dict                                  # table name -> rows over centre_1, columns over centre_2
    reference: dict                                # table name -> value at the reference point
    reference_point: list                          # [slew, load]
    side_states: list = field(default_factory=list)
    run: list = field(default_factory=list)        # side states run on the grid, the chosen one first
    quarter_step: list = field(default_factory=list)
    jobs: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0


def sample_arc(bench, arc, slews, loads, centres, reference, chosen_text, work, progress=None):
    """An arc of a variant on its training grid, at its cell centres and at the reference point.

    Every side state is screened at the grid's four corners; the unmodified cell's choice is run,
    and with it any side state slower at a corner by more than arcs.SCREEN_SHARE of the bound. Each
    point takes the largest delay of the side states run. The corners are run again at a quarter
    of their step, as in the full method.
    """
    axis_1, axis_2 = sorted(slews), sorted(loads)
    corners = arcs.corner_points(axis_1, axis_2)
    plans, side_states, stats = arcs.choose_side_states(bench, arc, axis_1, axis_2, work, progress,
                                                        chosen_text=chosen_text, points=corners)
    at_corners, extra = arcs._measure_plans(bench, plans, arc, corners, work, "grid", progress=progress)
    for key in stats:
        stats[key] += extra[key]
    found = arcs.merged(at_corners, corners)
    centre_1, centre_2 = sorted(centres[0]), sorted(centres[1])
    others = [point for point in itertools.product(axis_1, axis_2) if point not in found]
    others += [point for point in itertools.product(centre_1, centre_2) if point not in found]
    if tuple(reference) not in found and tuple(reference) not in others:
        others.append(tuple(reference))
    quarter = dict.fromkeys(arcs.quarter_step_runs(plans, corners, at_corners))
    known = arcs.known_steps(bench, [axis_1[0], axis_1[-1]], [axis_2[0], axis_2[-1]], found)
    at_others, extra = arcs._measure_plans(bench, plans, arc, others, work, "grid", progress=progress,
                                           known=known, also=quarter)
    for key in stats:
        stats[key] += extra[key]
    checked = arcs.quarter_step(bench, plans, arc, at_corners, quarter)
    found.update(arcs.merged(at_others, others))

    names = plans[0].tables
    return ArcSample(bench.cell.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                     arc.when or "", axis_1, axis_2,
                     {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in names},
                     centre_1, centre_2,
                     {name: [[found[(x, y)][name] for y in centre_2] for x in centre_1] for name in names},
                     {name: found[tuple(reference)][name] for name in names}, list(reference),
                     side_states=side_states, run=[plan.side_state for plan in plans], quarter_step=checked,
                     **stats)

