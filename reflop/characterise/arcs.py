"""Delay and transition tables of one arc, on the kit grid and refined between it."""

import dataclasses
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
FIRST_GUESS_EDGE = 30e-12                          # and of the fastest internal edge
INTERNAL = "internal_edge"
# at every cell's slowest corner the storage nodes next to the output switch in about 50 ps
# while the output takes 600 ps or more. A step of a third of that edge put the delay within
# 0.02 of the bound of a 3 ps run, where a tenth of the output's left dfxtp_1 0.28 off.
INTERNAL_EDGE_STEPS = 3
EDGE_MARGIN_STEPS = 2
# a corner run at a quarter of its step may differ by this share of the bound
QUARTER_STEP_SHARE = 0.1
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
    quarter_step: list = field(default_factory=list)  # grid corners against a quarter of their step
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

    # steepest slope of each internal gate net after each measured edge. deriv fits across
    # neighbouring time points, so the first window stops short of the clock's fast release,
    # which kicks the clock nets through their coupling
    end_a = times["release"] - EDGE_MARGIN_STEPS * step
    slopes = []
    for j, net in enumerate(bench.gate_nets):
        slope = _label(k, f"slope{j}")
        slopes.append(f"let {slope} = abs(deriv(v(xdut.{net.lower()})))")
        measures[f"slope{j}a"] = f"max {slope} from={ta:.6e} to={end_a:.6e}"
        measures[f"slope{j}b"] = f"max {slope} from={tb:.6e} to={times['tstop']:.6e}"
    lines += slopes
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


def first_step(slew, load, known=None, internal=False):
    """The step a point is first run at: from the edges measured around it where there are some."""
    guess = (FIRST_GUESS_TRANSITION[0] + FIRST_GUESS_TRANSITION[1] * load) / 10
    if internal:
        guess = min(guess, FIRST_GUESS_EDGE / INTERNAL_EDGE_STEPS)
    if known is not None:
        estimate = refinement.interpolate(*known, slew, load)
        if estimate > 0:
            guess = RERUN_MARGIN * estimate
    return min(slew / 10, guess)


def known_steps(bench, axis_1, axis_2, found):
    """(slews, loads, the step that the output and internal edges allowed at each point) on a grid."""
    def allowed(values):
        edges = {name: value * (bench.header.slew_derate if "transition" in name else 1.0)
                 for name, value in values.items() if name in ("rise_transition", "fall_transition", INTERNAL)}
        return edge_step(edges)
    table = [[allowed(found[(x, y)]) for y in axis_2] for x in axis_1]
    return list(axis_1), list(axis_2), table


def internal_edge(bench, values):
    """The fastest internal edge: the 20 to 80% time of a ramp at the steepest slope measured.

    None for a cell without internal gate nets, or where none of them moved.
    """
    slopes = [values[f"slope{j}{window}"] for j in range(len(bench.gate_nets)) for window in "ab"]
    steepest = max(slopes, default=0.0)
    if steepest <= 0:
        return None
    lower, upper = bench.slew_thresholds("rise")
    return (upper - lower) / steepest


def edge_step(values):
    """A tenth of the faster output transition and a third of the fastest internal edge, whichever is less."""
    limits = [values[name] / 10 for name in ("rise_transition", "fall_transition") if name in values]
    if INTERNAL in values:
        limits.append(values[INTERNAL] / INTERNAL_EDGE_STEPS)
    return min(limits)


def step_needed(slew, values):
    """The step rule: a tenth of the input slew, unless the point's own edges ask for less."""
    return min(slew / 10, edge_step(values))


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


def _where(bench, arc, plan, slew, load):
    return f"{bench.cell.name} {arc.related_pin}->{arc.pin} ({plan.side_state}) at slew {slew:g}, load {load:g}"


def _points(plan, chunk):
    return f"{plan.side_state} at " + ", ".join(f"({slew:g} s, {load:g} F)" for slew, load, _ in chunk)


def _run_points(bench, plans, arc, runs, work, stats, kind, progress=None, single=()):
    """Run (plan index, slew, load, step) points; returns ngspice's figures of each, levels checked.

    The runs of single go first, one a job, so that long fine runs spread over the pool.
    """
    jobs = []
    name = f"{bench.cell.name} {arc.related_pin}->{arc.pin}"
    for k, slew, load, step in single:
        deck, expect = arc_deck(bench, plans[k], arc, [(slew, load, step)])
        jobs.append((k, [(slew, load, step)], runner.Job(name, deck, expect, kind="step_check",
                                                         points=_points(plans[k], [(slew, load, step)]))))
    for k, plan in enumerate(plans):
        mine = [run for run in runs if run[0] == k]
        for start in range(0, len(mine), POINTS_PER_JOB):
            chunk = [(slew, load, step) for _, slew, load, step in mine[start:start + POINTS_PER_JOB]]
            deck, expect = arc_deck(bench, plan, arc, chunk)
            jobs.append((k, chunk, runner.Job(name, deck, expect, points=_points(plan, chunk))))
    results = runner.run_jobs([job for _, _, job in jobs], work, kind=kind, progress=progress)
    measured = {}
    slopes = tuple(f"slope{n}{window}" for n in range(len(bench.gate_nets)) for window in "ab")
    for (k, chunk, _), result in zip(jobs, results):
        plan = plans[k]
        names = plan.tables + ("level_a", "level_b", "level_end") + slopes
        stats["jobs"] += 1
        stats["transients"] += len(chunk)
        stats["cpu_seconds"] += result.cpu_seconds
        values = result.require()
        for j, (slew, load, step) in enumerate(chunk):
            point_values = {name: values[_label(j, name)] for name in names}
            check_levels(bench, point_values, _where(bench, arc, plan, slew, load), plan.expected)
            edge = internal_edge(bench, point_values)
            if edge is not None:
                point_values[INTERNAL] = edge
            measured[(k, slew, load, step)] = point_values
    return measured


def _table_values(bench, plan, point_values, step):
    """Table values of a point (transitions over the derate), its internal edge and the step it ran at."""
    found = {name: point_values[name] / (bench.header.slew_derate if "transition" in name else 1.0)
             for name in plan.tables}
    if INTERNAL in point_values:
        found[INTERNAL] = point_values[INTERNAL]
    found["step"] = step
    return found


def _measure_plans(bench, plans, arc, points, work, kind, step_factor=1.0, progress=None, known=None, also=None):
    """{plan index: {(slew, load): values}} and the job statistics, all plans' jobs in one pool.

    The first pass guesses the output transition and the internal edge, or takes them from the
    edges known around each point; a point whose measured edges ask for a finer step is run
    again, twice at most. The (plan index, slew, load, step) keys of also are run alongside
    the first pass, and their figures filled in.
    """
    internal = bool(bench.gate_nets)
    steps = {(k, point): first_step(*point, known, internal) * step_factor
             for k in range(len(plans)) for point in points}
    found = {k: {} for k in range(len(plans))}
    stats = {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    remaining = [(k, point) for k in range(len(plans)) for point in points]
    single = list(also or ())
    for _ in range(STEP_RERUNS + 1):
        if not remaining and not single:
            break
        runs = [(k, slew, load, steps[(k, (slew, load))]) for k, (slew, load) in remaining]
        measured = _run_points(bench, plans, arc, runs, work, stats, kind, progress, single)
        for run in single:
            also[run] = measured[run]
        single = []
        again = []
        for k, slew, load, step in runs:
            point_values = measured[(k, slew, load, step)]
            if step_too_coarse(step, slew, point_values, step_factor):
                steps[(k, (slew, load))] = step_needed(slew, point_values) * step_factor * RERUN_MARGIN
                again.append((k, (slew, load)))
                continue
            found[k][(slew, load)] = _table_values(bench, plans[k], point_values, step)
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
    return merged(found, points), stats


def merged(found, points):
    """{(slew, load): values} over the plans of found, each point with the fastest internal edge of any."""
    table = {}
    for point in points:
        each = [found[k][point] for k in range(len(found))]
        table[point] = worst_of(each)
        edges = [values[INTERNAL] for values in each if INTERNAL in values]
        if edges:
            table[point][INTERNAL] = min(edges)
    return table


def within_loads(tables, low, high):
    """A copy of an arc's tables with only the loads from low to high, both kept."""
    keep = [j for j, load in enumerate(tables.index_2)
            if low * (1 - 1e-9) <= load <= high * (1 + 1e-9)]
    if len(keep) < 2:
        raise ArcError(f"{tables.cell} {tables.related_pin}->{tables.pin}: fewer than two loads from "
                       f"{low:g} to {high:g} F in {tables.index_2}")
    values = {name: [[row[j] for j in keep] for row in rows] for name, rows in tables.values.items()}
    return dataclasses.replace(tables, index_2=[tables.index_2[j] for j in keep], values=values)


class QuarterStepError(ArcError):
    """A grid corner run at a quarter of its step differs by more than QUARTER_STEP_SHARE of the bound."""


@dataclass
class QuarterStep:
    side_state: str
    slew: float
    load: float
    step: float            # the point's own step; the check ran at a quarter of it
    table: str
    value: float           # at the point's own step
    quarter: float         # at a quarter of it
    share: float           # their difference over the bound of the quarter-step value


def quarter_step_rows(side_state, slew, load, step, tables, normal, quarter):
    """One row for each table of a point, measured at its own step and at a quarter of it."""
    rows = []
    for name in tables:
        for run, values in (("its own step", normal), ("a quarter of its step", quarter)):
            if name not in values:
                raise QuarterStepError(f"({side_state}) at slew {slew:g}, load {load:g}: no {name} at {run}")
        share = abs(normal[name] - quarter[name]) / refinement.bound(quarter[name])
        rows.append(QuarterStep(side_state, slew, load, step, name, normal[name], quarter[name], share))
    return rows


def check_quarter_step(name, rows):
    """Fails on rows past QUARTER_STEP_SHARE, naming the worst with both figures."""
    missed = [row for row in rows if row.share > QUARTER_STEP_SHARE]
    if missed:
        worst = worst_quarter_step(missed)
        raise QuarterStepError(
            f"{name} ({worst.side_state}) at slew {worst.slew:g}, load {worst.load:g}: {worst.table} is "
            f"{worst.value * 1e12:.2f} ps at a step of {worst.step * 1e12:.3g} ps and {worst.quarter * 1e12:.2f} ps "
            f"at a quarter of it, {worst.share:.3f} of the bound where {QUARTER_STEP_SHARE:g} is allowed "
            f"({len(missed)} of {len(rows)} figures miss)")


def worst_quarter_step(rows):
    """The row that uses the largest share of its bound; the first of equals."""
    return max(rows, key=lambda row: row.share)


def quarter_step_runs(plans, points, found):
    """(plan index, slew, load, step) of every plan at each point, at a quarter of the step it used there."""
    return [(k, slew, load, found[k][(slew, load)]["step"] / 4) for k in range(len(plans)) for slew, load in points]


def quarter_step(bench, plans, arc, found, measured):
    """QuarterStep rows of the runs in measured against the figures found at each plan's own step.

    Fails where a figure differs by more than QUARTER_STEP_SHARE of the bound.
    """
    name = f"{bench.cell.name} {arc.related_pin}->{arc.pin}"
    rows = []
    for (k, slew, load, step), values in measured.items():
        plan = plans[k]
        quarter = _table_values(bench, plan, values, step)
        try:
            rows += quarter_step_rows(plan.side_state, slew, load, 4 * step, plan.tables,
                                      found[k][(slew, load)], quarter)
        except QuarterStepError as error:
            raise QuarterStepError(f"{name} {error}") from None
    check_quarter_step(name, rows)
    return rows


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


def _sides(bench, arc):
    found = stimulus.candidates(bench, arc)
    return found["rise"], found["fall"]


def choose_side_states(bench, arc, slews, loads, work, progress=None, chosen_text=None, points=None):
    """Plans to run on the grid: for each edge the side state that falls least short of the slowest
    at the two screen points and the four corners, and any slower somewhere by SCREEN_SHARE of the bound.

    With chosen_text (a side state of the unmodified cell) that side state is taken for each edge
    instead, and points (default: the screen points and the corners) are those screened.
    """
    rises, falls = _sides(bench, arc)
    plans = stimulus.side_state_plans(bench, arc)
    stats = {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    if len(plans) == 1:
        if chosen_text is not None and plans[0].side_state != chosen_text:
            raise ArcError(f"{bench.cell.name} {arc.related_pin}->{arc.pin}: the unmodified cell's side state "
                           f"{chosen_text} is not the cell's only one, {plans[0].side_state}")
        return plans, [{"side_state": plans[0].side_state, "screened": {}, "run": True, "chosen": True}], stats

    if points is None:
        points = screen_points(slews, loads) + corner_points(slews, loads)
    screened, stats = _measure_plans(bench, plans, arc, points, work, "screen", progress=progress)
    combinational = arc.timing_type == "combinational"
    taken = None if chosen_text is None else chosen_sides(bench, arc, plans, rises, falls, chosen_text)

    chosen, extras = {}, {}
    for edge, delay, sides in (("rise", "cell_rise", rises), ("fall", "cell_fall", falls)):
        if not sides:
            continue
        count = len(plans) if combinational else len(sides)
        rows = [[screened[k][point][delay] for point in points] for k in range(count)]
        chosen[edge] = least_shortfall(rows) if taken is None else taken[edge]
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
              "screened": {f"{x:g},{y:g}": {name: screened[k][(x, y)][name] for name in plan.tables}
                           for x, y in points},
              "run": any(plan.side_state == other.side_state for other in run)}
             for k, plan in enumerate(plans)]
    notes.append({"side_state": run[0].side_state, "screened": {}, "run": True, "chosen": True})
    return run, notes, stats


def chosen_sides(bench, arc, plans, rises, falls, text):
    """{'rise': index, 'fall': index} of the side states that make up the plan named text."""
    name = f"{bench.cell.name} {arc.related_pin}->{arc.pin}"
    if arc.timing_type == "combinational":
        for k, plan in enumerate(plans):
            if plan.side_state == text:
                return {"rise": k, "fall": k}
    else:
        for rise_index in range(len(rises)) if rises else [None]:
            for fall_index in range(len(falls)) if falls else [None]:
                plan = stimulus.build(bench, arc, rises[rise_index] if rises else None,
                                      falls[fall_index] if falls else None)
                if plan.side_state == text:
                    return {"rise": rise_index, "fall": fall_index}
    raise ArcError(f"{name}: the unmodified cell's side state {text} is not one of the cell's")


def characterise_arc(bench, arc, slews, loads, work, progress=None, refine=True):
    """Tables of one arc on the grid, with midpoints added where interpolation misses."""
    axis_1, axis_2 = sorted(slews), sorted(loads)
    plans, side_states, stats = choose_side_states(bench, arc, axis_1, axis_2, work, progress)
    names = plans[0].tables

    # the corners first, so that every other point starts at the step its neighbours' transitions allow
    corners = corner_points(axis_1, axis_2)
    at_corners, stats_corners = _measure_plans(bench, plans, arc, corners, work, "grid", progress=progress)
    found = merged(at_corners, corners)
    corner_axes = ([axis_1[0], axis_1[-1]], [axis_2[0], axis_2[-1]])
    grid = [point for point in itertools.product(axis_1, axis_2) if point not in found]

    # the corners again at a quarter of their step, in the pool of the grid's first pass, so
    # their wall time is the grid's. Refinement only adds points between the kit's, so these
    # are the final grid's corners.
    quarter = dict.fromkeys(quarter_step_runs(plans, corners, at_corners))
    at_grid, extra = _measure_plans(bench, plans, arc, grid, work, "grid", progress=progress,
                                    known=known_steps(bench, *corner_axes, found), also=quarter)
    checked = quarter_step(bench, plans, arc, at_corners, quarter)
    found.update(merged(at_grid, grid))
    for key in stats:
        stats[key] += stats_corners[key] + extra[key]
    added, residual = [], []

    for round_number in range(refinement.REFINE_ROUNDS + 1 if refine else 0):
        probe_points = refinement.probes(axis_1, axis_2)
        wanted = [(x, y) for x, y, _ in probe_points if (x, y) not in found]
        more, extra = measure(bench, plans, arc, wanted, work, "refinement", progress=progress,
                              known=known_steps(bench, axis_1, axis_2, found))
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
        known = known_steps(bench, previous_1, previous_2, found)
        wanted = [(x, y) for x, y in itertools.product(axis_1, axis_2) if (x, y) not in found]
        more, extra = measure(bench, plans, arc, wanted, work, "refinement", progress=progress, known=known)
        found.update(more)
        for key in stats:
            stats[key] += extra[key]

    values = {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in names}
    return ArcTables(bench.cell.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                     arc.when or "", axis_1, axis_2, values, added, residual, side_states=side_states,
                     quarter_step=checked, **stats)
