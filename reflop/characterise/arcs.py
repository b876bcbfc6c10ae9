"""Delay and transition tables of one arc, on the kit grid and refined between it."""

import itertools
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

    trigger_a = bench.threshold("input", edge_a)
    trigger_b = bench.threshold("input", edge_b)
    out_rise = bench.threshold("output", "rise")
    out_fall = bench.threshold("output", "fall")
    rise_from, rise_to = bench.slew_thresholds("rise")
    fall_from, fall_to = bench.slew_thresholds("fall")
    ta, tb = times["ta"], times["tb"]
    measures = {
        "cell_rise": f"trig v({related}) val={trigger_a:.6g} td={ta:.6e} {edge_a}=1 "
                     f"targ v({output}) val={out_rise:.6g} td={ta:.6e} rise=1",
        "rise_transition": f"trig v({output}) val={rise_from:.6g} td={ta:.6e} rise=1 "
                           f"targ v({output}) val={rise_to:.6g} td={ta:.6e} rise=1",
        "cell_fall": f"trig v({related}) val={trigger_b:.6g} td={tb:.6e} {edge_b}=1 "
                     f"targ v({output}) val={out_fall:.6g} td={tb:.6e} fall=1",
        "fall_transition": f"trig v({output}) val={fall_from:.6g} td={tb:.6e} fall=1 "
                           f"targ v({output}) val={fall_to:.6g} td={tb:.6e} fall=1",
        "level_a": f"find v({output}) at={ta:.6e}",
        "level_b": f"find v({output}) at={tb:.6e}",
        "level_end": f"find v({output}) at={times['tstop']:.6e}",
    }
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


def first_step(slew, load):
    guess = FIRST_GUESS_TRANSITION[0] + FIRST_GUESS_TRANSITION[1] * load
    return min(slew, guess) / 10


def step_needed(slew, values):
    """The step rule: a tenth of the smaller of input slew and output transition."""
    return min(slew, values["rise_transition"], values["fall_transition"]) / 10


def step_too_coarse(step, slew, values, step_factor=1.0):
    """True when a point ran with a larger step than its measured transition allows."""
    return step > step_needed(slew, values) * step_factor


def check_levels(bench, values, where):
    """The output must sit at its rail before each edge and at the end, else the window was short."""
    expected = {"level_a": 0.0, "level_b": bench.vdd, "level_end": 0.0}
    for name, rail in expected.items():
        if abs(values[name] - rail) > LEVEL_TOLERANCE * bench.vdd:
            raise ArcError(f"{where}: output at {values[name]:.4g} V for {name}, expected {rail:g} V")


def measure(bench, plan, arc, points, work, step_factor=1.0, progress=None):
    """Measure (slew, load) points; returns {(slew, load): values} and the job statistics.

    The first pass guesses the output transition; a point whose measured transition asks
    for a finer step is run again, twice at most.
    """
    steps = {point: first_step(*point) * step_factor for point in points}
    found, stats = {}, {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    remaining = list(points)
    for _ in range(STEP_RERUNS + 1):
        if not remaining:
            break
        jobs = []
        for start in range(0, len(remaining), POINTS_PER_JOB):
            chunk = [(slew, load, steps[(slew, load)]) for slew, load in remaining[start:start + POINTS_PER_JOB]]
            deck, expect = arc_deck(bench, plan, arc, chunk)
            jobs.append((chunk, runner.Job(f"{bench.cell.name} {arc.related_pin}->{arc.pin}", deck, expect)))
        results = runner.run_jobs([job for _, job in jobs], work, progress=progress)
        again = []
        for (chunk, _), result in zip(jobs, results):
            stats["jobs"] += 1
            stats["transients"] += len(chunk)
            stats["cpu_seconds"] += result.seconds
            values = result.require()
            for k, (slew, load, step) in enumerate(chunk):
                point_values = {name: values[_label(k, name)] for name in
                                TABLES + ("level_a", "level_b", "level_end")}
                where = f"{bench.cell.name} {arc.related_pin}->{arc.pin} at slew {slew:g}, load {load:g}"
                check_levels(bench, point_values, where)
                if step_too_coarse(step, slew, point_values, step_factor):
                    steps[(slew, load)] = step_needed(slew, point_values) * step_factor * RERUN_MARGIN
                    again.append((slew, load))
                    continue
                found[(slew, load)] = {name: point_values[name] / (bench.header.slew_derate if "transition" in name else 1.0)
                                       for name in TABLES}
        remaining = again
    if remaining:
        raise ArcError(f"{bench.cell.name} {arc.related_pin}->{arc.pin}: step rule not met after "
                       f"{STEP_RERUNS} reruns at {remaining[:3]}")
    return found, stats


def characterise_arc(bench, arc, slews, loads, work, progress=None, refine=True):
    """Tables of one arc on the grid, with midpoints added where interpolation misses."""
    plan = stimulus.plan_arc(bench, arc)
    axis_1, axis_2 = sorted(slews), sorted(loads)
    grid = list(itertools.product(axis_1, axis_2))
    found, stats = measure(bench, plan, arc, grid, work, progress=progress)
    added, residual = [], []

    for round_number in range(refinement.REFINE_ROUNDS + 1 if refine else 0):
        probe_points = refinement.probes(axis_1, axis_2)
        wanted = [(x, y) for x, y, _ in probe_points if (x, y) not in found]
        more, extra = measure(bench, plan, arc, wanted, work, progress=progress)
        found.update(more)
        for key in stats:
            stats[key] += extra[key]
        grid_values = {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in TABLES}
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
        axis_1 = sorted(set(axis_1) | set(add_1))
        axis_2 = sorted(set(axis_2) | set(add_2))
        wanted = [(x, y) for x, y in itertools.product(axis_1, axis_2) if (x, y) not in found]
        more, extra = measure(bench, plan, arc, wanted, work, progress=progress)
        found.update(more)
        for key in stats:
            stats[key] += extra[key]

    values = {name: [[found[(x, y)][name] for y in axis_2] for x in axis_1] for name in TABLES}
    return ArcTables(bench.cell.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                     arc.when or "", axis_1, axis_2, values, added, residual, **stats)
