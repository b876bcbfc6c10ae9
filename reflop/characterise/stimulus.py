"""Input waveforms that take an output up at ta and down at tb."""

from dataclasses import dataclass, field

from reflop.errors import ReflopError
from reflop.liberty import boolean
from reflop.characterise import states
from reflop.characterise.bench import FAST_EDGE

DATA_SETUP = 0.5e-9
SETTLE_BASE = 0.3e-9
SETTLE_PER_FARAD = 25e-9 / 1e-12


class PlanError(ReflopError):
    pass


@dataclass
class Plan:
    related: str
    output: str
    related_edges: tuple          # direction of the related pin at ta and at tb
    sequential: bool
    levels_a: dict                # every input's level for the edge at ta
    levels_b: dict
    initial: dict                 # levels during the preamble
    side_state: str = ""
    notes: list = field(default_factory=list)


def _opposite(direction):
    return "fall" if direction == "rise" else "rise"


def _output_value(function, state):
    return int(boolean.evaluate(function, state))


def _first(candidates, what):
    for candidate in candidates:
        return candidate
    raise PlanError(f"no input state {what}")


def plan_arc(bench, arc):
    cell = bench.cell
    pin = cell.pins[arc.pin]
    others = [name for name in bench.inputs if name != arc.related_pin]
    when = arc.when or "1"

    if arc.timing_type in ("rising_edge", "falling_edge"):
        if not cell.ff:
            raise PlanError(f"{cell.name}: {arc.timing_type} arc without an ff group")
        state_name, state_bar = cell.ff["names"][:2]
        active_level = states.active_level(cell, arc.related_pin)
        edge = "rise" if active_level == 1 else "fall"
        expected = "rising_edge" if edge == "rise" else "falling_edge"
        if arc.timing_type != expected:
            raise PlanError(f"{cell.name}: {arc.timing_type} does not match clocked_on {cell.ff['clocked_on']}")

        def output_for(stored, state):
            return _output_value(pin.function, dict(state, **{state_name: stored, state_bar: 1 - stored}))

        def data_state(stored_next, want_output):
            for state in states.storing(cell, stored_next, bench.inputs, arc.related_pin):
                full = dict(state, **{arc.related_pin: active_level})
                if output_for(stored_next, full) != want_output:
                    continue
                check = dict(full, **{state_name: stored_next, state_bar: 1 - stored_next,
                                      arc.pin: want_output})
                if not boolean.evaluate(when, check):
                    continue
                yield state

        candidates_a = [(stored, state) for stored in (0, 1) for state in data_state(stored, 1)]
        rise = _first(candidates_a, f"takes {arc.pin} up on {arc.related_pin}")
        candidates_b = [(stored, state) for stored in (1 - rise[0],) for state in data_state(stored, 0)]
        fall = _first(candidates_b, f"takes {arc.pin} down on {arc.related_pin}")
        idle = 1 - active_level
        levels_a = dict(rise[1], **{arc.related_pin: idle})
        levels_b = dict(fall[1], **{arc.related_pin: idle})
        return Plan(arc.related_pin, arc.pin, (edge, edge), True, levels_a, levels_b,
                    dict(levels_b), side_state=when)

    if arc.timing_type == "combinational":
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise PlanError(f"{cell.name}: combinational arc with sense {arc.timing_sense} is not built")
        edge_a = "rise" if arc.timing_sense == "positive_unate" else "fall"
        for state in boolean.assignments(others):
            low = _output_value(pin.function, dict(state, **{arc.related_pin: 0}))
            high = _output_value(pin.function, dict(state, **{arc.related_pin: 1}))
            if low == high or not boolean.evaluate(when, dict(state, **{arc.related_pin: 0})):
                continue
            before = 0 if edge_a == "rise" else 1
            levels = dict(state, **{arc.related_pin: before})
            return Plan(arc.related_pin, arc.pin, (edge_a, _opposite(edge_a)), False,
                        levels, dict(levels), dict(levels), side_state=when)
        raise PlanError(f"{cell.name}: no side state lets {arc.related_pin} move {arc.pin}")

    raise PlanError(f"{cell.name}: timing_type {arc.timing_type} is not built yet")


def timeline(bench, plan, slew, load):
    """Times of one point: the two measured edges, settling and the stop time."""
    ramp_a = bench.ramp(slew, plan.related_edges[0])
    ramp_b = bench.ramp(slew, plan.related_edges[1])
    settle = SETTLE_BASE + max(ramp_a, ramp_b) + SETTLE_PER_FARAD * load
    start = states.PULSE[1] + settle if plan.sequential else 0.0
    ta = start + DATA_SETUP
    release = ta + ramp_a + settle
    tb = release + (DATA_SETUP + 0.2e-9 if plan.sequential else 0.2e-9)
    return {"tra": ramp_a, "trb": ramp_b, "settle": settle, "start": start, "ta": ta,
            "release": release, "tb": tb, "tstop": tb + ramp_b + settle}


def _level(value):
    return "{vdd}" if value else "0"


def sources(bench, plan):
    """PWL sources whose times are deck parameters, so one deck serves every point."""
    lines = []
    fast = f"{FAST_EDGE:g}"
    for name in bench.inputs:
        node = name.lower()
        if name == plan.related:
            idle = plan.levels_a[name]
            active = 1 - idle
            points = [("0", idle)]
            if plan.sequential:
                points += states.pulse(idle)
                points += [("{ta}", idle), ("{ta+tra}", active), ("{release}", active),
                           (f"{{release+{fast}}}", idle), ("{tb}", idle), ("{tb+trb}", active)]
            else:
                points += [("{ta}", idle), ("{ta+tra}", active), ("{tb}", active), ("{tb+trb}", idle)]
        else:
            first, second, initial = plan.levels_a[name], plan.levels_b[name], plan.initial[name]
            points = [("0", initial)]
            if plan.sequential:
                points += [("{start}", initial), (f"{{start+{fast}}}", first),
                           (f"{{release+{2 * FAST_EDGE:g}}}", first),
                           (f"{{release+{3 * FAST_EDGE:g}}}", second)]
        text = " ".join(f"{time} {_level(value)}" for time, value in points)
        lines.append(f"v{node} {node} 0 pwl({text})")
    return "\n".join(lines)
