"""Input waveforms that take an output up at ta and down at tb, one plan for each side state."""

from dataclasses import dataclass, field

from reflop.errors import ReflopError
from reflop.liberty import boolean
from reflop.characterise import states
from reflop.characterise.bench import FAST_EDGE

DATA_SETUP = 0.5e-9
SETTLE_BASE = 0.3e-9
# settling after an edge grows with the load over the output's drive: dlxtp_1's 1.65 um
# output needed 35 ns/pF to come within 1% of the rail at 160 fF, and a 6.6 um output a quarter of that
SETTLE_PER_FARAD = 35e-9 / 1e-12
REFERENCE_DRIVE = 1.65
RISE_TABLES = ("cell_rise", "rise_transition")
FALL_TABLES = ("cell_fall", "fall_transition")


class PlanError(ReflopError):
    pass


@dataclass
class Plan:
    related: str
    output: str
    related_edges: tuple          # direction of the related pin at ta and at tb, None where it stays
    sequential: bool              # a clock pulse stores a value first
    levels_a: dict                # every input's level just before the edge at ta
    levels_b: dict                # and before the edge at tb
    waves: dict                   # input pin -> PWL points of (time expression, level)
    states: tuple                 # ((before, after) at ta, (before, after) at tb), each (levels, stored)
    expected: dict                # output level at ta, at tb and at the end, as 0 or 1
    tables: tuple                 # table names this plan measures
    side_state: str = ""
    notes: list = field(default_factory=list)


def _opposite(direction):
    return "fall" if direction == "rise" else "rise"


def _when_allows(arc, levels):
    return boolean.evaluate(arc.when or "1", levels)


def side_text(levels):
    """The side inputs of a plan as a Liberty condition, e.g. D&!SCE."""
    terms = [name if level else f"!{name}" for name, level in levels.items()]
    return "&".join(terms) or "1"


def _output(bench, arc, levels, stored):
    return states.output_levels(bench.cell, [arc.pin], levels, stored)[arc.pin]


# clocked arcs: rising_edge and falling_edge of a flop or a latch

def _edge_candidates(bench, arc):
    cell = bench.cell
    place = states.storage(cell)
    if place is None or place.kind not in ("ff", "latch"):
        raise PlanError(f"{cell.name}: {arc.timing_type} arc without an ff or latch group")
    if place.clock != arc.related_pin:
        raise PlanError(f"{cell.name}: {arc.timing_type} arc from {arc.related_pin}, but {place.clock} stores")
    edge = "rise" if place.active == 1 else "fall"
    expected = "rising_edge" if edge == "rise" else "falling_edge"
    if arc.timing_type != expected:
        raise PlanError(f"{cell.name}: {arc.timing_type} does not match the {place.kind}'s clock {place.clock}")
    idle = 1 - place.active
    others = [name for name in bench.inputs if name != arc.related_pin]
    found = {"rise": [], "fall": []}
    for before in (0, 1):
        for levels in boolean.assignments(others):
            at_edge = dict(levels, **{arc.related_pin: place.active})
            waiting = dict(levels, **{arc.related_pin: idle})
            if not states.async_inactive(cell, at_edge) or states.forced(cell, waiting) not in (None, before):
                continue
            after = states.after_edge(cell, at_edge, before)
            low, high = _output(bench, arc, waiting, before), _output(bench, arc, at_edge, after)
            if low == high or not _when_allows(arc, dict(at_edge, **{arc.pin: high})):
                continue
            found["rise" if high else "fall"].append({"levels": levels, "before": before, "after": after})
    return found


def _edge_plan(bench, arc, rise, fall):
    cell = bench.cell
    place = states.storage(cell)
    idle, active = 1 - place.active, place.active
    edge = "rise" if active == 1 else "fall"
    if rise["after"] != fall["before"]:
        raise PlanError(f"{cell.name}: the rise leaves {rise['after']} stored, the fall needs {fall['before']}")
    related = arc.related_pin
    preamble = states.preamble(cell, rise["before"], bench.inputs)
    fast = f"{FAST_EDGE:g}"
    waves = {related: [("0", idle)] + states.pulse(idle)
             + [("{ta}", idle), ("{ta+tra}", active), ("{release}", active), (f"{{release+{fast}}}", idle),
                ("{tb}", idle), ("{tb+trb}", active)]}
    for name in bench.inputs:
        if name != related:
            waves[name] = [("0", preamble[name]), ("{start}", preamble[name]),
                           (f"{{start+{fast}}}", rise["levels"][name]),
                           (f"{{release+{2 * FAST_EDGE:g}}}", rise["levels"][name]),
                           (f"{{release+{3 * FAST_EDGE:g}}}", fall["levels"][name])]
    levels_a = dict(rise["levels"], **{related: idle})
    levels_b = dict(fall["levels"], **{related: idle})
    clocked_a = dict(rise["levels"], **{related: active})
    clocked_b = dict(fall["levels"], **{related: active})
    plan_states = (((levels_a, rise["before"]), (clocked_a, rise["after"])),
                   ((levels_b, fall["before"]), (clocked_b, fall["after"])))
    text = f"rise {side_text(rise['levels'])}, fall {side_text(fall['levels'])}"
    return Plan(related, arc.pin, (edge, edge), True, levels_a, levels_b, waves, plan_states,
                {"level_a": 0, "level_b": 1, "level_end": 0}, RISE_TABLES + FALL_TABLES, text)


# combinational arcs, also through a transparent latch or a clock gate

def _steady(cell, low, high):
    """Stored value while the related pin sits low and high; None, None where the storage holds."""
    if states.storage(cell) is None:
        return None, None
    at_low, at_high = states.forced(cell, low), states.forced(cell, high)
    if at_low is None and at_high is None:
        return None, None
    return (at_high if at_low is None else at_low), (at_low if at_high is None else at_high)


def _combinational_candidates(bench, arc):
    cell = bench.cell
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise PlanError(f"{cell.name}: combinational arc with sense {arc.timing_sense} is not built")
    before = 0 if arc.timing_sense == "positive_unate" else 1
    others = [name for name in bench.inputs if name != arc.related_pin]
    found = []
    for levels in boolean.assignments(others):
        low, high = dict(levels, **{arc.related_pin: 0}), dict(levels, **{arc.related_pin: 1})
        stored_low, stored_high = _steady(cell, low, high)
        if states.storage(cell) is not None and stored_low is None:
            continue
        out_low, out_high = _output(bench, arc, low, stored_low), _output(bench, arc, high, stored_high)
        rises_with_pin = out_low == 0 and out_high == 1
        falls_with_pin = out_low == 1 and out_high == 0
        if not (rises_with_pin if before == 0 else falls_with_pin):
            continue
        if not _when_allows(arc, low):
            continue
        found.append({"levels": levels, "stored": {0: stored_low, 1: stored_high}})
    return {"rise": found, "fall": found}


def _combinational_plan(bench, arc, rise, fall):
    if rise["levels"] != fall["levels"]:
        raise PlanError(f"{bench.cell.name}: a combinational arc with other side states for rise and fall "
                        "is not built")
    related = arc.related_pin
    before = 0 if arc.timing_sense == "positive_unate" else 1
    edge_a = "rise" if before == 0 else "fall"
    waves = {related: [("0", before), ("{ta}", before), ("{ta+tra}", 1 - before), ("{tb}", 1 - before),
                       ("{tb+trb}", before)]}
    for name in bench.inputs:
        if name != related:
            waves[name] = [("0", rise["levels"][name])]
    first = dict(rise["levels"], **{related: before})
    moved = dict(rise["levels"], **{related: 1 - before})
    stored = rise["stored"]
    plan_states = (((first, stored[before]), (moved, stored[1 - before])),
                   ((moved, stored[1 - before]), (first, stored[before])))
    return Plan(related, arc.pin, (edge_a, _opposite(edge_a)), False, first, dict(first), waves, plan_states,
                {"level_a": 0, "level_b": 1, "level_end": 0}, RISE_TABLES + FALL_TABLES,
                side_text(rise["levels"]))


# clear and preset

def _async_candidates(bench, arc):
    cell = bench.cell
    group = cell.ff or cell.latch
    value = {"clear": 0, "preset": 1}[arc.timing_type]
    if not group or not group.get(arc.timing_type):
        raise PlanError(f"{cell.name}: {arc.timing_type} arc without a {arc.timing_type} in the state group")
    others = [name for name in bench.inputs if name != arc.related_pin]
    found = {"rise": [], "fall": []}
    for levels in boolean.assignments(others):
        for on in (0, 1):
            asserted, released = dict(levels, **{arc.related_pin: on}), dict(levels, **{arc.related_pin: 1 - on})
            if states.forced(cell, asserted) != value or states.forced(cell, released) not in (None, 1 - value):
                continue
            before, after = _output(bench, arc, released, 1 - value), _output(bench, arc, asserted, value)
            if before == after or not _when_allows(arc, dict(asserted, **{arc.pin: after})):
                continue
            found["rise" if after else "fall"].append({"levels": levels, "on": on})
    return found


def _async_plan(bench, arc, rise, fall):
    cell = bench.cell
    value = {"clear": 0, "preset": 1}[arc.timing_type]
    if rise and fall:
        raise PlanError(f"{cell.name}: a {arc.timing_type} arc moves its output one way only")
    side = rise or fall
    related, on = arc.related_pin, side["on"]
    place = states.storage(cell)
    clock, idle = place.clock, 1 - place.active
    preamble = states.preamble(cell, 1 - value, bench.inputs)
    fast = f"{FAST_EDGE:g}"
    # the clock takes its side level first, storing the preamble's value again where it is
    # the active level; the data pins move only once it has
    waves = {clock: [("0", idle)] + states.pulse(idle) + [("{start}", idle), (f"{{start+{fast}}}", side["levels"][clock])]}
    at = "{ta}" if rise else "{tb}"
    ramp = "{ta+tra}" if rise else "{tb+trb}"
    waves[related] = [("0", 1 - on), (at, 1 - on), (ramp, on)]
    for name in bench.inputs:
        if name not in (clock, related):
            waves[name] = [("0", preamble[name]), ("{release}", preamble[name]),
                           (f"{{release+{fast}}}", side["levels"][name])]
    released = dict(side["levels"], **{related: 1 - on})
    asserted = dict(side["levels"], **{related: on})
    edge = "fall" if on == 0 else "rise"
    if rise:
        plan_states = (((released, 1 - value), (asserted, value)), ((asserted, value), (asserted, value)))
        return Plan(related, arc.pin, (edge, None), True, released, asserted, waves, plan_states,
                    {"level_a": 0, "level_b": 1, "level_end": 1}, RISE_TABLES,
                    f"rise {side_text(side['levels'])}")
    plan_states = (((released, 1 - value), (released, 1 - value)), ((released, 1 - value), (asserted, value)))
    return Plan(related, arc.pin, (None, edge), True, released, released, waves, plan_states,
                {"level_a": 1, "level_b": 1, "level_end": 0}, FALL_TABLES,
                f"fall {side_text(side['levels'])}")


# side states

KINDS = {
    "rising_edge": (_edge_candidates, _edge_plan),
    "falling_edge": (_edge_candidates, _edge_plan),
    "combinational": (_combinational_candidates, _combinational_plan),
    "clear": (_async_candidates, _async_plan),
    "preset": (_async_candidates, _async_plan),
}


def candidates(bench, arc):
    """Side states that take the output up and down: {'rise': [...], 'fall': [...]}."""
    if arc.timing_type not in KINDS:
        raise PlanError(f"{bench.cell.name}: timing_type {arc.timing_type} is not built yet")
    found = KINDS[arc.timing_type][0](bench, arc)
    if not found["rise"] and not found["fall"]:
        raise PlanError(f"{bench.cell.name}: no side state lets {arc.related_pin} move {arc.pin}")
    return found


def build(bench, arc, rise, fall):
    """The plan that takes the output up in side state rise and down in side state fall."""
    return KINDS[arc.timing_type][1](bench, arc, rise, fall)


def side_state_plans(bench, arc):
    """One plan for each side state, rise and fall side states paired in turn."""
    found = candidates(bench, arc)
    rises, falls = found["rise"] or [None], found["fall"] or [None]
    if arc.timing_type == "combinational":
        return [build(bench, arc, side, side) for side in found["rise"]]
    count = max(len(rises), len(falls))
    return [build(bench, arc, rises[k % len(rises)], falls[k % len(falls)]) for k in range(count)]


def plan_arc(bench, arc):
    """The plan of the first side state."""
    return side_state_plans(bench, arc)[0]


def timeline(bench, plan, slew, load):
    """Times of one point: the two measured edges, settling and the stop time."""
    edge_a, edge_b = (edge or "rise" for edge in plan.related_edges)
    ramp_a = bench.ramp(slew, edge_a)
    ramp_b = bench.ramp(slew, edge_b)
    settle = SETTLE_BASE + max(ramp_a, ramp_b) + SETTLE_PER_FARAD * REFERENCE_DRIVE / bench.drive_width * load
    start = states.PULSE[1] + settle if plan.sequential else 0.0
    ta = start + DATA_SETUP
    release = ta + ramp_a + settle
    tb = release + (DATA_SETUP + 0.2e-9 if plan.sequential else 0.2e-9)
    # the edge at tb gets as long as the one at ta had, since a slow cell's output
    # (dfrtp_4 at 0.5 fF) has not crossed its threshold one settling time after its input
    return {"tra": ramp_a, "trb": ramp_b, "settle": settle, "start": start, "ta": ta,
            "release": release, "tb": tb, "tstop": tb + ramp_b + settle + (tb - release)}


def _level(value):
    return "{vdd}" if value else "0"


def sources(bench, plan):
    """PWL sources whose times are deck parameters, so one deck serves every point."""
    lines = []
    for name in bench.inputs:
        text = " ".join(f"{time} {_level(value)}" for time, value in plan.waves[name])
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({text})")
    return "\n".join(lines)
