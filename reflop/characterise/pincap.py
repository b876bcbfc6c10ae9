"""Input pin capacitance: charge from an ideal ramp over the swing."""

from dataclasses import dataclass, field

from reflop import decks
from reflop.errors import ReflopError
from reflop.liberty import boolean
from reflop.characterise import runner, states
from reflop.characterise.bench import FAST_EDGE

REFERENCE_SLEW_INDEX = 2        # 0.0531329 ns on the kit's slew index
SETTLE = 1.0e-9
STEP_SHARE = 0.02               # of the ramp
QUIET_SHARE = 0.05              # of the supply, the most an output may move
DATA_AFTER_CLOCK = 0.3e-9       # the clock's last move has passed its buffers by then


class PinCapError(ReflopError):
    pass


@dataclass
class PinCap:
    pin: str
    rise: float                     # farads
    fall: float
    states: list = field(default_factory=list)   # every state measured, with its two values


def quiet_states(bench, pin_name):
    """States in which the pin can move, as stored value and the other inputs' levels.

    A cell with storage gets only states that keep the stored value and every output still,
    both ways. A combinational cell gets every side state, and its output moves with the pin
    there, so its figure includes the Miller charge.
    """
    cell = bench.cell
    others = [name for name in bench.inputs if name != pin_name]
    place = states.storage(cell)
    if place is None:
        return [(None, levels) for levels in boolean.assignments(others)]
    found = []
    for stored in (0, 1):
        for levels in boolean.assignments(others):
            low, high = dict(levels, **{pin_name: 0}), dict(levels, **{pin_name: 1})
            if any(states.forced(cell, side) not in (None, stored) for side in (low, high)):
                continue
            if place.kind == "ff" and pin_name == place.clock:
                # a clock pin may move only where its edge stores what is held
                edge = high if place.active == 1 else low
                if states.after_edge(cell, edge, stored) != stored:
                    continue
            outputs = bench.outputs
            if states.output_levels(cell, outputs, low, stored) != states.output_levels(cell, outputs, high, stored):
                continue
            found.append((stored, levels))
    return found


def _pwl(points):
    return " ".join(f"{time} {'{vdd}' if level else '0'}" for time, level in points)


def toggle_times(bench, slew):
    """The pin rises at ta and falls at tb, each edge followed by SETTLE."""
    ramp = bench.ramp(slew, "rise")
    start = states.PULSE[1] + SETTLE
    ta = start + DATA_AFTER_CLOCK + SETTLE
    tb = ta + ramp + SETTLE
    return {"tr": ramp, "start": start, "ta": ta, "tb": tb, "tstop": tb + ramp + SETTLE}


def toggle_sources(bench, pin_name, stored, levels):
    """A cell with storage stores its value through its own clock first; then the pin toggles.

    After the preamble the clock takes its level first and the other pins follow once it
    has, so a clock that ends at its active level stores the preamble's value again.
    """
    toggle = [("{ta}", 0), ("{ta+tr}", 1), ("{tb}", 1), ("{tb+tr}", 0)]
    clock, preamble = (None, {})
    if states.storage(bench.cell) and stored is not None:
        clock, preamble = states.clock_pin(bench.cell), states.preamble(bench.cell, stored, bench.inputs)
    lines = []
    for name in bench.inputs:
        if name == clock:
            idle = 1 - states.active_level(bench.cell, clock)
            points = [("0", idle)] + states.pulse(idle)
        elif clock is not None:
            points = [("0", preamble[name])]
        else:
            points = [("0", levels.get(name, 0))]
        final = 0 if name == pin_name else levels[name]
        if clock is not None:
            moves = "{start}" if name == clock else f"{{start+{DATA_AFTER_CLOCK:g}}}"
            points += [(moves, points[-1][1]), (f"{moves[:-1]}+{FAST_EDGE:g}}}", final)]
        if name == pin_name:
            points += toggle
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({_pwl(points)})")
    return "\n".join(lines)


def pin_deck(bench, pin_name, stored, levels, slew, step_factor=1.0):
    times = toggle_times(bench, slew)
    ramp, start, ta, tb, tstop = (times[name] for name in ("tr", "start", "ta", "tb", "tstop"))
    step = ramp * STEP_SHARE * step_factor
    node = pin_name.lower()
    outputs = [name.lower() for name in bench.outputs]
    lines = [f"alterparam tr={ramp:.6e}", f"alterparam settle={SETTLE:.6e}",
             f"alterparam start={start:.6e}", f"alterparam ta={ta:.6e}", f"alterparam tb={tb:.6e}",
             "reset", f"tran {step:.4e} {tstop + 10 * step:.6e} 0 {step:.4e}",
             f"meas tran charge_rise integ i(v{node}) from={ta:.6e} to={tb:.6e}",
             f"meas tran charge_fall integ i(v{node}) from={tb:.6e} to={tstop:.6e}"]
    expect = ["charge_rise", "charge_fall"]
    for output in outputs:
        for tag, at in (("a", ta), ("b", tb), ("end", tstop)):
            name = f"out_{output}_{tag}"
            lines.append(f"meas tran {name} find v({output}) at={at:.6e}")
            expect.append(name)
    lines += [f'echo "{runner.RESULT_TAG} {name} $&{name}"' for name in expect]
    fields = bench.fields()
    state_text = " ".join(f"{name}={value}" for name, value in levels.items())
    if stored is not None:
        state_text += f" stored={stored}"
    fields.update(pin=pin_name, state=state_text,
                  stimulus=toggle_sources(bench, pin_name, stored, levels),
                  points="\n".join(lines))
    return decks.render("pin_cap.sp", **fields), expect


def charges_to_capacitance(values, vdd):
    """A source that pushes charge into the pin reads a negative current in ngspice."""
    return -values["charge_rise"] / vdd, values["charge_fall"] / vdd


def check_quiet(bench, values, where, expected=None):
    """Every output still, and where expected is given, at the level of the state that was stored."""
    for name in bench.outputs:
        levels = [values[f"out_{name.lower()}_{tag}"] for tag in ("a", "b", "end")]
        if max(levels) - min(levels) > QUIET_SHARE * bench.vdd:
            raise PinCapError(f"{where}: output {name} moved ({', '.join(f'{v:.3g}' for v in levels)} V)")
        if expected is not None and abs(levels[0] - expected[name] * bench.vdd) > QUIET_SHARE * bench.vdd:
            raise PinCapError(f"{where}: output {name} at {levels[0]:.3g} V, the stored state needs "
                              f"{expected[name] * bench.vdd:g} V")


def stored_levels(bench, pin_name, stored, levels):
    """Output levels of a quiet state before the pin moves; None where nothing is stored."""
    if stored is None:
        return None
    return states.output_levels(bench.cell, bench.outputs, dict(levels, **{pin_name: 0}), stored)


def measure_pin(bench, pin_name, slew, work, step_factor=1.0):
    quiet = quiet_states(bench, pin_name)
    if not quiet:
        raise PinCapError(f"{bench.cell.name}: no state leaves the outputs still while {pin_name} moves")
    jobs = []
    for stored, levels in quiet:
        deck, expect = pin_deck(bench, pin_name, stored, levels, slew, step_factor)
        jobs.append(runner.Job(f"{bench.cell.name} pin {pin_name}", deck, expect))
    results = runner.run_jobs(jobs, work, kind="pins")
    measured = []
    for (stored, levels), result in zip(quiet, results):
        values = result.require()
        where = f"{bench.cell.name} pin {pin_name} in state {levels} stored {stored}"
        if bench.outputs and states.storage(bench.cell):
            check_quiet(bench, values, where, stored_levels(bench, pin_name, stored, levels))
        rise, fall = charges_to_capacitance(values, bench.vdd)
        if rise <= 0 or fall <= 0:
            raise PinCapError(f"{where}: capacitance not positive ({rise:g}, {fall:g} F)")
        measured.append({"stored": stored, "levels": levels, "rise": rise, "fall": fall})
    worst_rise = max(item["rise"] for item in measured)
    worst_fall = max(item["fall"] for item in measured)
    return PinCap(pin_name, worst_rise, worst_fall, measured)
