"""Delay and transition tables of one arc, on the kit grid and refined between it."""

import itertools
import math
from dataclasses import dataclass, field

from reflop import decks
from reflop.errors import ReflopError
from reflop.characterise import refinement, runner, stimulus

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POINTS_PER_JOB = 24
LEVEL_TOLERANCE = 0.01      # share of the supply
STEP_RERUNS = 2
# a finer step often measures a slightly faster edge, so a rerun goes 10% below the rule
RERUN_MARGIN = 0.9
FIRST_GUESS_TRANSITION = (5e-12, 8e-9 / 1e-12)    # a low guess of the output transition: a + b * load
# a side state slower than the chosen one by more than this share of the bound at a screened
# point gets its own grid as well. With interpolation's quarter and the step's tenth, a table
# stays within 0.6 of the bound of the slowest side state.
SCREEN_SHARE = 0.25


class ArcError(ReflopError):
    pass


@dataclass
class ArcTables:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    index_1: list
    index_2: list
    values: dict                                   # table name -> rows over index_1, columns over index_2
    added: list = field(default_factory=list)      # slews and loads added each round, with the worst miss
    residual: list = field(default_factory=list)   # probes still past a quarter of the bound
    side_states: list = field(default_factory=list)  # screened side states, their delays and whether run
    jobs: int = 0
    transients: int = 0
    cpu_seconds: float = 0.0


def _label(k, name):
    return f"p{k}{name}"


def point_block(bench, plan, k, slew, load, step):
    """Control lines of one transient and its measures."""
    times = stimulus.timeline(bench, plan, slew, load)
    output = plan.output.lower()
    related = plan.related.lower()
    edge_a, edge_b = plan.related_edges
    lines = [f"* point {k}: slew {slew:g} s, load {load:g} F, step {step:g} s"]
    for name in ("tra", "trb", "settle", "start", "ta", "release", "tb"):
        lines.append(f"alterparam {name}={times[name]:.6e}")
    lines.append(f"alterparam cload={load:.6e}")
    lines.append("reset")
    lines.append(f"tran {step:.4e} {times['tstop'] + 10 * step:.6e} 0 {step:.4e}")

    out_rise = bench.threshold("output", "rise")
    out_fall = bench.threshold("output", "fall")
    rise_from, rise_to = bench.slew_thresholds("rise")
    fall_from, fall_to = bench.slew_thresholds("fall")
    ta, tb = times["ta"], times["tb"]
    # the rise is measured from the related edge at ta, the fall from the one at tb
    measures = {}
    if "cell_rise" in plan.tables:
        trigger = bench.threshold("input", edge_a)
        measures["cell_rise"] = (f"trig v({related}) val={trigger:.6g} td={ta:.6e} {edge_a}=1 "
                                 f"targ v({output}) val={out_rise:.6g} td={ta:.6e} rise=1")
        measures["rise_transition"] = (f"trig v({output}) val={rise_from:.6g} td={ta:.6e} rise=1 "
                                       f"targ v({output}) val={rise_to:.6g} td={ta:.6e} rise=1")
    if "cell_fall" in plan.tables:
        trigger = bench.threshold("input", edge_b)
        measures["cell_fall"] = (f"trig v({related}) val={trigger:.6g} td={tb:.6e} {edge_b}=1 "
                                 f"targ v({output}) val={out_fall:.6g} td={tb:.6e} fall=1")
        measures["fall_transition"] = (f"trig v({output}) val={fall_from:.6g} td={tb:.6e} fall=1 "
                                       f"targ v({output}) val={fall_to:.6g} td={tb:.6e} fall=1")
    measures.update({
        "level_a": f"find v({output}) at={ta:.6e}",
        "level_b": f"find v({output}) at={tb:.6e}",
        "level_end": f"find v({output}) at={times['tstop']:.6e}",
    })
    for name, text in measures.items():
        lines.append(f"meas tran {_label(k, name)} {text}")
    for name in measures:
        lines.append(f'echo "{runner.RESULT_TAG} {_label(k, name)} $&{_label(k, name)}"')
    lines.append("destroy all")
    return "\n".join(lines), [_label(k, name) for name in measures]


def arc_deck(bench, plan, arc, points):
    """One deck for a list of (slew, load, step) points."""
    blocks, expect = [], []
    for k, (slew, load, step) in enumerate(points):
        block, names = point_block(bench, plan, k, slew, load, step)
        blocks.append(block)
        expect += names
    fields = bench.fields()
    fields.update(related_pin=arc.related_pin, pin=arc.pin.lower(), timing_type=arc.timing_type,
                  when=plan.side_state if plan.side_state != "1" else "",
                  stimulus=stimulus.sources(bench, plan), points="\n\n".join(blocks))
    return decks.render("arcs.sp", **fields), expect


def first_step(slew, load, known=None):
    """The step a point is first run at: from the transitions measured around it where there are some."""
    guess = FIRST_GUESS_TRANSITION[0] + FIRST_GUESS_TRANSITION[1] * load
    if known is not None:
        estimate = refinement.interpolate(*known, slew, load)
        if estimate > 0:
            guess = RERUN_MARGIN * estimate
    return min(slew, guess) / 10


def known_transitions(bench, axis_1, axis_2, found):
    """(slews, loads, the faster of the two output transitions as ngspice measured it) on a grid."""
    def fastest(values):
        return min(values[name] for name in ("rise_transition", "fall_transition") if name in values)
    table = [[fastest(found[(x, y)]) * bench.header.slew_derate for y in axis_2] for x in axis_1]
    return list(axis_1), list(axis_2), table


def step_needed(slew, values):
    """The step rule: a tenth of the smaller of input slew and output transition."""
    transitions = [values[name] for name in ("rise_transition", "fall_transition") if name in values]
    return min([slew] + transitions) / 10


def step_too_coarse(step, slew, values, step_factor=1.0):
    """True when a point ran with a larger step than its measured transition allows."""
    return step > step_needed(slew, values) * step_factor


def check_levels(bench, values, where, expected=None):
    """The output must sit at its rail before each edge and at the end, else the window was short."""
    expected = expected or {"level_a": 0, "level_b": 1, "level_end": 0}
    for name, level in expected.items():
        rail = level * bench.vdd
        if abs(values[name] - rail) > LEVEL_TOLERANCE * bench.vdd:
            raise ArcError(f"{where}: output at {values[name]:.4g} V for {name}, expected {rail:g} V")


def _measure_plans(bench, plans, arc, points, work, kind, step_factor=1.0, progress=None, known=None):
    """{plan index: {(slew, load): values}} and the job statistics, all plans' jobs in one pool.

    The first pass guesses the output transition, or takes it from the transitions known
    around each point; a point whose measured transition asks for a finer step is run again,
    twice at most.
    """
    steps = {(k, point): first_step(*point, known) * step_factor for k in range(len(plans)) for point in points}
    found = {k: {} for k in range(len(plans))}
    stats = {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    remaining = [(k, point) for k in range(len(plans)) for point in points]
    for _ in range(STEP_RERUNS + 1):
        if not remaining:
            break
        jobs = []
        for k, plan in enumerate(plans):
            mine = [point for index, point in remaining if index == k]
            for start in range(0, len(mine), POINTS_PER_JOB):
                chunk = [(slew, load, steps[(k, (slew, load))]) for slew, load in mine[start:start + POINTS_PER_JOB]]
                deck, expect = arc_deck(bench, plan, arc, chunk)
                jobs.append((k, chunk, runner.Job(f"{bench.cell.name} {arc.related_pin}->{arc.pin}", deck, expect)))
        results = runner.run_jobs([job for _, _, job in jobs], work, kind=kind, progress=progress)
        again = []
        for (k, chunk, _), result in zip(jobs, results):
            plan = plans[k]
            stats["jobs"] += 1
            stats["transients"] += len(chunk)
            stats["cpu_seconds"] += result.cpu_seconds
            values = result.require()
            for j, (slew, load, step) in enumerate(chunk):
                point_values = {name: values[_label(j, name)] for name in
                                plan.tables + ("level_a", "level_b", "level_end")}
                where = (f"{bench.cell.name} {arc.related_pin}->{arc.pin} ({plan.side_state}) "
                         f"at slew {slew:g}, load {load:g}")
                check_levels(bench, point_values, where, plan.expected)
                if step_too_coarse(step, slew, point_values, step_factor):
                    steps[(k, (slew, load))] = step_needed(slew, point_values) * step_factor * RERUN_MARGIN
                    again.append((k, (slew, load)))
                    continue
                found[k][(slew, load)] = {
                    name: point_values[name] / (bench.header.slew_derate if "transition" in name else 1.0)
                    for name in plan.tables}
        remaining = again
    if remaining:
        raise ArcError(f"{bench.cell.name} {arc.related_pin}->{arc.pin}: step rule not met after "
                       f"{STEP_RERUNS} reruns at {[point for _, point in remaining[:3]]}")
    return found, stats


def worst_of(measured):
    """The largest delay over the side states, and the transitions of the first (the chosen one).

    A transition taken from whichever side state is slower would jump where two of them trade
    places, and the largest transition would bend there: dfrtp_4's clear arc falls in 65 ps with
    CLK high and 95 ps with CLK low at 1.5 ns, while the two delays lie within 2 ps (before 6dae230). The chosen
    side state's own transition is smooth, and lies within the range of the side states.
    """
    worst = {}
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        having = [values[delay] for values in measured if delay in values]
        if having:
            worst[delay] = max(having)
            worst[transition] = measured[0][transition]
    return worst


def measure(bench, plans, arc, points, work, kind="grid", step_factor=1.0, progress=None, known=None):
    """Measure (slew, load) points; returns {(slew, load): values} and the job statistics.

    With several plans each edge takes the values of the slowest side state at each point.
    """
    if not isinstance(plans, (list, tuple)):
        plans = [plans]
    found, stats = _measure_plans(bench, plans, arc, points, work, kind, step_factor, progress, known)
    merged = {point: worst_of([found[k][point] for k in range(len(plans))]) for point in points}
    return merged, stats


def screen_points(slews, loads):
    """Two grid points for the first screen: the reference slew at light load, and the grid's middle."""
    return [(slews[min(2, len(slews) - 1)], loads[0]), (slews[len(slews) // 2], loads[len(loads) // 2])]


def corner_points(slews, loads):
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def least_shortfall(delays):
    """Index of the side state that falls least short of the slowest at any point, as a share of the bound.

    delays holds one list per side state, one delay per point; a tie goes to the first.
    """
    points = range(len(delays[0]))
    slowest_at = [max(row[j] for row in delays) for j in points]

    def shortfall(k):
        return max((slowest_at[j] - delays[k][j]) / refinement.bound(slowest_at[j]) for j in points)

    return min(range(len(delays)), key=lambda k: (shortfall(k), k))


def slower_at(chosen, other):
    """True where other is slower than chosen by more than SCREEN_SHARE of the bound."""
    return other - chosen > SCREEN_SHARE * refinement.bound(chosen)


def choose_side_states(bench, arc, slews, loads, work, progress=None):
    """Plans to run on the grid: for each edge the side state that falls least short of the slowest
    at the two screen points and the four corners, and any still slower somewhere by a tenth of the bound.
    """
    found = stimulus.candidates(bench, arc)
    rises, falls = found["rise"], found["fall"]
    plans = stimulus.side_state_plans(bench, arc)
    stats = {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    if len(plans) == 1:
        return plans, [{"side_state": plans[0].side_state, "screened": {}, "run": True, "chosen": True}], stats

    points = screen_points(slews, loads) + corner_points(slews, loads)
    screened, stats = _measure_plans(bench, plans, arc, points, work, "screen", progress=progress)
    combinational = arc.timing_type == "combinational"

    def side_of(k, sides):
        # plan k took side state k % len(sides) for this edge; a combinational plan is its own
        return k if combinational else k % len(sides)

    chosen, extras = {}, {}
    for edge, delay, sides in (("rise", "cell_rise", rises), ("fall", "cell_fall", falls)):
        if not sides:
            continue
        count = len(plans) if combinational else len(sides)
        rows = [[screened[k][point][delay] for point in points] for k in range(count)]
        chosen[edge] = least_shortfall(rows)
        extras[edge] = []
        for j in range(len(points)):
            k = max(range(count), key=lambda index: rows[index][j])
            if k != chosen[edge] and slower_at(rows[chosen[edge]][j], rows[k][j]) and k not in extras[edge]:
                extras[edge].append(k)

    def compose(rise_index, fall_index):
        if combinational:
            return plans[rise_index if rise_index is not None else fall_index]
        return stimulus.build(bench, arc, rises[rise_index] if rises else None,
                              falls[fall_index] if falls else None)

    run = [compose(chosen.get("rise"), chosen.get("fall"))]
    for edge in extras:
        for k in extras[edge]:
            plan = compose(k, chosen.get("fall")) if edge == "rise" else compose(chosen.get("rise"), k)
            if combinational and edge == "fall":
                plan = plans[k]
            if all(plan.side_state != other.side_state for other in run):
                run.append(plan)
    if combinational and chosen.get("rise") != chosen.get("fall") and plans[chosen["fall"]] not in run:
        run.append(plans[chosen["fall"]])

    notes = [{"side_state": plan.side_state,
              "screened": {f"{x:g},{y:g}": screened[k][(x, y)] for x, y in points},
              "run": any(plan.side_state == other.side_state for other in run)}
             for k, plan in enumerate(plans)]
    notes.append({"side_state": run[0].side_state, "screened": {}, "run": True, "chosen": True})
    return run, notes, stats


def characterise_arc(bench, arc, slews, loads, work, progress=None, refine=True):
    """Tables of one arc on the grid, with midpoints added where interpolation misses."""
    axis_1, axis_2 = sorted(slews), sorted(loads)
    plans, side_states, stats = choose_side_states(bench, arc, axis_1, axis_2, work, progress)
    names = plans[0].tables

    # the corners first, so that every other point starts at the step its neighbours' transitions allow
    corners = corner_points(axis_1, axis_2)
    found, stats_corners = measure(bench, plans, arc, corners, work, progress=progress)
    corner_axes = ([axis_1[0], axis_1[-1]], [axis_2[0], axis_2[-1]])
    grid = [point for point in itertools.product(axis_1, axis_2) if point not in found]
    more, extra = measure(bench, plans, arc, grid, work, progress=progress,
                          known=known_transitions(bench, *corner_axes, found))
    found.update(more)
    for key in stats:
        stats[key] += stats_corners[key] + extra[key]
    added, residual = [], []

    for round_number in range(refinement.REFINE_ROUNDS + 1 if refine else 0):
        probe_points = refinement.probes(axis_1, axis_2)
        wanted = [(x, y) for x, y, _ in probe_points if (x, y) not in found]
        more, extra = measure(bench, plans, arc, wanted, work, "refinement", progress=progress,
                              known=known_transitions(bench, axis_1, axis_2, found))
        found.update(more)
        for key in stats:
            stats[key] += extra[key]
        grid_values = {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in names}
        probed = [((x, y, tag), found[(x, y)]) for x, y, tag in probe_points]
        missed = refinement.misses(axis_1, axis_2, grid_values, probed)
        if not missed:
            residual = []
            break
        if round_number == refinement.REFINE_ROUNDS:
            residual = missed
            break
        add_1, add_2 = refinement.additions(axis_1, axis_2, missed)
        worst = refinement.worst_miss(missed)
        added.append({"round": round_number + 1, "slews": add_1, "loads": add_2, "misses": len(missed),
                      "worst": {"slew": worst[0], "load": worst[1], "table": worst[3],
                                "interpolated": worst[4], "measured": worst[5],
                                "allowed": refinement.REFINE_SHARE * refinement.bound(worst[5])}})
        previous_1, previous_2 = axis_1, axis_2
        axis_1 = sorted(set(axis_1) | set(add_1))
        axis_2 = sorted(set(axis_2) | set(add_2))
        known = known_transitions(bench, previous_1, previous_2, found)
        wanted = [(x, y) for x, y in itertools.product(axis_1, axis_2) if (x, y) not in found]
        more, extra = measure(bench, plans, arc, wanted, work, "refinement", progress=progress, known=known)
        found.update(more)
        for key in stats:
            stats[key] += extra[key]

    values = {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in names}
    return ArcTables(bench.cell.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                     arc.when or "", axis_1, axis_2, values, added, residual, side_states=side_states, **stats)
