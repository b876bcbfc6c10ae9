"""Internal energy: supply charge over a window, less leakage and the load's C V^2."""

import bisect
import dataclasses

from reflop import decks
from reflop.errors import ReflopError
from reflop.characterise import arcs, pincap, refinement, runner, states, stimulus
from reflop.characterise.leakage import supply_pins
from reflop.characterise.power import EnergyTable

# a window opens this long before its edge, after the last input move has settled
MARGIN = 0.1e-9
# the arcs' own settling ends near the CLK to Q delay at light load, too soon for the charge to be in
ARC_SETTLE = 1e-9
POINTS_PER_JOB = 24
# An arc's step follows its slowest pin edge, but its internal nodes switch fast whatever the load.
# At 1.5 ns and 162 fF on a dfxtp_1 variant the step of about 100 ps put CLK to Q energy 2.9 fJ high
# on the rise and 3.2 fJ low on the fall; 25 ps came within 0.08 fJ of 12.5 ps.
ARC_STEP_LIMIT = 25e-12


class EnergyError(ReflopError):
    pass


def _key(levels, stored):
    return tuple(sorted(levels.items())), stored


class LeakageLookup:
    """Leakage power of a state, for the charge that leaks away over a window."""

    def __init__(self, measured):
        self.power = {_key(item.levels, item.stored): item.power for item in measured}

    def __call__(self, levels, stored):
        key = _key(levels, stored)
        if key not in self.power:
            raise EnergyError(f"no leakage was measured in state {dict(levels)} stored {stored}")
        return self.power[key]

    def mean(self, before, after):
        return (self(*before) + self(*after)) / 2


def _supply_measures(bench, tag, start, stop):
    power, _ = supply_pins(bench)
    return [(f"{tag}_{pin.lower()}", f"integ i(v{pin.lower()}) from={start:.6e} to={stop:.6e}") for pin in power]


def supply_energy(bench, values, tag):
    """Energy drawn from the supplies at vdd; ngspice reads a delivered current as negative."""
    power, _ = supply_pins(bench)
    return -bench.vdd * sum(values[f"{tag}_{pin.lower()}"] for pin in power)


def internal_energy(drawn, leakage_power, window, load_charged):
    """Supply energy less the leakage over the window and, for a rising output, the load's C V^2."""
    return drawn - leakage_power * window - load_charged


def _block(lines, measures, expect):
    lines += [f"meas tran {name} {text}" for name, text in measures]
    lines += [f'echo "{runner.RESULT_TAG} {name} $&{name}"' for name, _ in measures]
    lines.append("destroy all")
    expect += [name for name, _ in measures]


# input pins: the pin toggles in a state that leaves every output still

def pin_deck(bench, pin_name, stored, levels, points):
    """One deck of (slew, step) points for one quiet state."""
    lines, expect = [], []
    for k, (slew, step) in enumerate(points):
        times = pincap.toggle_times(bench, slew)
        lines.append(f"* point {k}: slew {slew:g} s, step {step:g} s")
        lines += [f"alterparam {name}={times[name]:.6e}" for name in ("tr", "start", "ta", "tb")]
        lines += ["reset", f"tran {step:.4e} {times['tstop'] + 10 * step:.6e} 0 {step:.4e}"]
        measures = _supply_measures(bench, f"p{k}rise", times["ta"] - MARGIN, times["tb"] - MARGIN)
        measures += _supply_measures(bench, f"p{k}fall", times["tb"] - MARGIN, times["tstop"])
        for output in bench.outputs:
            for tag, at in (("a", times["ta"]), ("b", times["tb"]), ("end", times["tstop"])):
                measures.append((f"p{k}out_{output.lower()}_{tag}", f"find v({output.lower()}) at={at:.6e}"))
        _block(lines, measures, expect)
    fields = bench.fields()
    state_text = " ".join(f"{name}={value}" for name, value in levels.items())
    fields.update(pin=pin_name, related_pin=f"{state_text} stored={stored}",
                  parameters="tr=100p settle=1n start=1n ta=2n tb=4n",
                  stimulus=pincap.toggle_sources(bench, pin_name, stored, levels), load="",
                  points="\n".join(lines))
    return decks.render("energy.sp", **fields), expect


def operating_states(bench, pin_name):
    """Quiet states of the pin in normal operation: clear and preset released, unless the pin is one.

    In reset, dfrtp_4's clock toggles its master against the cleared slave and draws twice
    the energy of a normal clock edge (36.6 against 17.5 fJ at 10 ps), which no clock sees in use.
    """
    quiet = pincap.quiet_states(bench, pin_name)
    if pin_name in states.async_pins(bench.cell):
        return quiet
    return [(stored, levels) for stored, levels in quiet
            if all(states.async_inactive(bench.cell, dict(levels, **{pin_name: level})) for level in (0, 1))]


def pin_energy(bench, pin_name, slews, step_of, leakage, work, progress=None):
    """Rise and fall energy of an input pin on each slew, the mean over its quiet states in operation."""
    quiet = operating_states(bench, pin_name)
    if not quiet:
        raise EnergyError(f"{bench.cell.name}: no state leaves the outputs still while {pin_name} moves")
    points = [(slew, step_of(slew)) for slew in slews]
    jobs = []
    for stored, levels in quiet:
        deck, expect = pin_deck(bench, pin_name, stored, levels, points)
        jobs.append(runner.Job(f"{bench.cell.name} energy {pin_name}", deck, expect))
    results = runner.run_jobs(jobs, work, kind="energy", progress=progress)

    per_state = []
    for (stored, levels), result in zip(quiet, results):
        values = result.require()
        rise, fall = [], []
        for k, slew in enumerate(slews):
            where = f"{bench.cell.name} energy {pin_name} in state {levels} stored {stored} at slew {slew:g}"
            point = {name[len(f"p{k}"):]: value for name, value in values.items() if name.startswith(f"p{k}out_")}
            if states.storage(bench.cell):
                pincap.check_quiet(bench, point, where, pincap.stored_levels(bench, pin_name, stored, levels))
            times = pincap.toggle_times(bench, slew)
            low, high = dict(levels, **{pin_name: 0}), dict(levels, **{pin_name: 1})
            window_rise = times["tb"] - times["ta"]
            window_fall = times["tstop"] - times["tb"] + MARGIN
            rise.append(internal_energy(supply_energy(bench, values, f"p{k}rise"),
                                        leakage.mean((low, stored), (high, stored)), window_rise, 0.0))
            fall.append(internal_energy(supply_energy(bench, values, f"p{k}fall"),
                                        leakage.mean((high, stored), (low, stored)), window_fall, 0.0))
        per_state.append({"stored": stored, "levels": dict(levels), "rise": rise, "fall": fall})

    count = len(per_state)
    rise = [[sum(item["rise"][k] for item in per_state) / count] for k in range(len(slews))]
    fall = [[sum(item["fall"][k] for item in per_state) / count] for k in range(len(slews))]
    return EnergyTable(pin_name, "", "", list(slews), [], rise, fall, per_state)


# arcs: the output rises on the edge at ta and falls on the edge at tb

def arc_states(bench, plan):
    """(state before, state after) the edges at ta and at tb, as (levels, stored)."""
    return plan.states


def arc_times(bench, plan, slew, load):
    """The arcs' timeline with every edge after ta moved later, so each window holds its whole event."""
    times = dict(stimulus.timeline(bench, plan, slew, load))
    times["settle"] += ARC_SETTLE
    for name in ("release", "tb"):
        times[name] += ARC_SETTLE
    times["tstop"] += 2 * ARC_SETTLE
    return times


def arc_deck(bench, plan, arc, points):
    lines, expect = [], []
    output = plan.output.lower()
    for k, (slew, load, step) in enumerate(points):
        times = arc_times(bench, plan, slew, load)
        lines.append(f"* point {k}: slew {slew:g} s, load {load:g} F, step {step:g} s")
        lines += [f"alterparam {name}={times[name]:.6e}"
                  for name in ("tra", "trb", "settle", "start", "ta", "release", "tb")]
        lines += [f"alterparam cload={load:.6e}", "reset",
                  f"tran {step:.4e} {times['tstop'] + 10 * step:.6e} 0 {step:.4e}"]
        measures = []
        if "cell_rise" in plan.tables:
            measures += _supply_measures(bench, f"p{k}rise", times["ta"] - MARGIN, times["release"] - MARGIN)
        if "cell_fall" in plan.tables:
            measures += _supply_measures(bench, f"p{k}fall", times["tb"] - MARGIN, times["tstop"])
        measures += [(f"p{k}level_a", f"find v({output}) at={times['ta']:.6e}"),
                     (f"p{k}level_b", f"find v({output}) at={times['tb']:.6e}"),
                     (f"p{k}level_end", f"find v({output}) at={times['tstop']:.6e}")]
        _block(lines, measures, expect)
    fields = bench.fields()
    fields.update(pin=arc.pin, related_pin=arc.related_pin,
                  parameters="cload=1f tra=100p trb=100p settle=1n start=1n ta=2n release=3n tb=4n",
                  stimulus=stimulus.sources(bench, plan), load=f"cload {output} 0 {{cload}}",
                  points="\n".join(lines))
    return decks.render("energy.sp", **fields), expect


def transition_step(tables):
    """Step of a point from the arc's own measured transitions, the arcs' step rule on the pin edges,
    held to ARC_STEP_LIMIT."""
    def step_of(slew, load):
        transitions = [refinement.interpolate(tables.index_1, tables.index_2, tables.values[name], slew, load)
                       for name in ("rise_transition", "fall_transition") if name in tables.values]
        return min(min([slew] + transitions) / 10, ARC_STEP_LIMIT)
    return step_of


def arc_energy(bench, arc, tables, slews, loads, leakage, work, progress=None):
    """Rise and fall energy of an arc over the power grid, rows over slews; None for an edge it lacks."""
    plan = stimulus.plan_arc(bench, arc)
    step_of = transition_step(tables)
    grid = [(slew, load, step_of(slew, load)) for slew in slews for load in loads]
    jobs = []
    for start in range(0, len(grid), POINTS_PER_JOB):
        chunk = grid[start:start + POINTS_PER_JOB]
        deck, expect = arc_deck(bench, plan, arc, chunk)
        jobs.append((chunk, runner.Job(f"{bench.cell.name} energy {arc.related_pin}->{arc.pin}", deck, expect)))
    results = runner.run_jobs([job for _, job in jobs], work, kind="energy", progress=progress)

    (before_a, after_a), (before_b, after_b) = arc_states(bench, plan)
    found = {}
    for (chunk, _), result in zip(jobs, results):
        values = result.require()
        for k, (slew, load, _) in enumerate(chunk):
            where = f"{bench.cell.name} energy {arc.related_pin}->{arc.pin} at slew {slew:g}, load {load:g}"
            arcs.check_levels(bench, {name: values[f"p{k}{name}"] for name in ("level_a", "level_b", "level_end")},
                              where, plan.expected)
            times = arc_times(bench, plan, slew, load)
            rise = fall = None
            if "cell_rise" in plan.tables:
                rise = internal_energy(supply_energy(bench, values, f"p{k}rise"),
                                       leakage.mean(before_a, after_a), times["release"] - times["ta"],
                                       load * bench.vdd ** 2)
            if "cell_fall" in plan.tables:
                fall = internal_energy(supply_energy(bench, values, f"p{k}fall"),
                                       leakage.mean(before_b, after_b), times["tstop"] - times["tb"] + MARGIN, 0.0)
            found[(slew, load)] = (rise, fall)

    def table(edge):
        if found[(slews[0], loads[0])][edge] is None:
            return None
        return [[found[(slew, load)][edge] for load in loads] for slew in slews]

    return EnergyTable(arc.pin, arc.related_pin, arc.when or "", list(slews), list(loads), table(0), table(1))


def power_grid(bench, pin, related):
    grid = bench.cell.power_grids.get((pin, related))
    if not grid or "index_1" not in grid:
        raise EnergyError(f"{bench.cell.name}: the kit cell has no internal_power grid on {pin}"
                          + (f" related to {related}" if related else ""))
    slews = [value * bench.header.time_scale for value in grid["index_1"]]
    loads = [value * bench.header.cap_scale for value in grid.get("index_2", [])]
    return slews, loads


def pin_step(slew, fastest):
    """Step of an input pin's toggle: a tenth of the fastest internal edge it can cause.

    That edge is taken as the output's fastest transition, or a tenth of the pin's own slew
    where that is slower, since a slow input ramp switches nothing inside the cell fast.
    """
    return min(slew, max(fastest, slew / 10)) / 10


def fastest_transition(timing):
    """The fastest output transition anywhere in the cell's tables."""
    if not timing:
        raise EnergyError("no timing tables to take the fastest output transition from")
    return min(min(min(row) for row in table.values[name]) for table in timing
               for name in ("rise_transition", "fall_transition") if name in table.values)


def measure_energy(bench, timing, leakage_states, work, progress=None, grid=None):
    """Energy tables on the kit cell's internal_power grids: input pins and arcs to outputs.

    grid(pin, related) gives other (slews, loads) to run on in place of the kit's; an input
    pin's table takes only the slews.
    """
    leakage = LeakageLookup(leakage_states)
    fastest = fastest_transition(timing)
    found = []
    for pin, related in sorted(bench.cell.power_grids, key=lambda key: (key[0], key[1] or "")):
        slews, loads = (grid or (lambda *key: power_grid(bench, *key)))(pin, related)
        if related is None and bench.cell.pins[pin].direction == "input":
            found.append(pin_energy(bench, pin, slews, lambda slew: pin_step(slew, fastest), leakage, work,
                                    progress=progress))
            continue
        matching = [table for table in timing if table.pin == pin and table.related_pin == related]
        if not matching:
            raise EnergyError(f"{bench.cell.name}: no characterised arc {related}->{pin} for its internal_power")
        for tables in matching:
            arc = next(arc for arc in bench.cell.arcs if arc.is_delay and arc.pin == pin
                       and arc.related_pin == related and (arc.when or "") == tables.when)
            found.append(arc_energy(bench, arc, tables, slews, loads, leakage, work, progress=progress))
    return found


# the tables as the Liberty holds them

def related_edges(arc):
    """Edge of the related pin under an output rise, and under an output fall."""
    if arc.timing_type == "rising_edge":
        return "rise", "rise"
    if arc.timing_type == "falling_edge":
        return "fall", "fall"
    if arc.timing_sense == "positive_unate":
        return "rise", "fall"
    if arc.timing_sense == "negative_unate":
        return "fall", "rise"
    raise EnergyError(f"{arc.timing_type} arc {arc.related_pin}->{arc.pin} with sense {arc.timing_sense} "
                      "has no one edge of its related pin")


def _arc_of(cell, table):
    for arc in cell.arcs:
        if (arc.is_delay and arc.pin == table.pin and arc.related_pin == table.related_pin
                and (arc.when or "") == (table.when or "")):
            return arc
    raise EnergyError(f"{cell.name}: no delay arc {table.related_pin}->{table.pin} for its energy table")


def _at_slew(table, edge, slew):
    """The pin table's energy on one edge at a slew, linear between its points."""
    index = table.index_1
    values = [row[0] for row in (table.rise if edge == "rise" else table.fall)]
    if not index[0] * (1 - 1e-6) <= slew <= index[-1] * (1 + 1e-6):
        raise EnergyError(f"slew {slew:g} s is outside the {table.pin} table ({index[0]:g} to {index[-1]:g} s)")
    if len(index) == 1:
        return values[0]
    k = min(max(bisect.bisect_right(index, slew) - 1, 0), len(index) - 2)
    share = (slew - index[k]) / (index[k + 1] - index[k])
    return values[k] + share * (values[k + 1] - values[k])


def _less(rows, slews, pin_table, edge):
    if rows is None:
        return None
    return [[value - _at_slew(pin_table, edge, slew) for value in row] for row, slew in zip(rows, slews)]


def arcs_less_own_energy(cell, tables):
    """Each arc less its related pin's own table at the same slew, on the edge of the pin that moves the output.

    OpenSTA charges a pin's own table on every move of the pin and an arc's table on
    every move of its output, so an arc that held the whole event would count the pin's
    own share twice. A related pin without a table of its own (inv_2's A) leaves the
    whole event in the arc.
    """
    own = {}
    for table in tables:
        if not table.related_pin:
            own.setdefault(table.pin, []).append(table)
    found = []
    for table in tables:
        if not table.related_pin or table.related_pin not in own:
            found.append(table)
            continue
        if len(own[table.related_pin]) > 1:
            raise EnergyError(f"{cell.name}: two energy tables of pin {table.related_pin} alone, "
                              f"so its share of the arc to {table.pin} is not one figure")
        rise_edge, fall_edge = related_edges(_arc_of(cell, table))
        (pin_table,) = own[table.related_pin]
        found.append(dataclasses.replace(table, rise=_less(table.rise, table.index_1, pin_table, rise_edge),
                                         fall=_less(table.fall, table.index_1, pin_table, fall_edge)))
    return found


def decides(cell, pin_name, levels, stored):
    """True when the pin decides what the next clock edge of a flop stores, at these levels."""
    place = states.storage(cell)
    edge = {place.clock: place.active}
    low, high = dict(levels, **{pin_name: 0}, **edge), dict(levels, **{pin_name: 1}, **edge)
    return states.after_edge(cell, low, stored) != states.after_edge(cell, high, stored)


def storage_follows(cell, pin_name, levels, stored):
    """True when the storage takes each move of the pin at once, at these levels of the other inputs.

    A flop's master does so with the clock at its idle level, wherever the pin decides
    what the next clock edge stores. A latch or a clock gate's latch does so while open.
    """
    place = states.storage(cell)
    low, high = dict(levels, **{pin_name: 0}), dict(levels, **{pin_name: 1})
    if place.kind == "ff":
        return levels.get(place.clock) == 1 - place.active and decides(cell, pin_name, levels, stored)
    return states.forced(cell, low) != states.forced(cell, high)


def condition(rows, where):
    """A Liberty condition that holds at the levels of the rows marked True and at no other row's.

    rows holds (levels, marked). Inputs at one level in every row, and those that the mark
    does not depend on, are left out.
    """
    names = [name for name in rows[0][0] if len({levels[name] for levels, _ in rows}) > 1]
    marks = {}
    for levels, marked in rows:
        if marks.setdefault(tuple(levels[name] for name in names), marked) != marked:
            raise EnergyError(f"{where}: the choice depends on more than the input levels")
    for name in list(names):
        k = names.index(name)
        reduced = {}
        if all(reduced.setdefault(key[:k] + key[k + 1:], marked) == marked for key, marked in marks.items()):
            names.pop(k)
            marks = reduced
    terms = sorted("&".join(name if level else f"!{name}" for name, level in zip(names, key))
                   for key, marked in marks.items() if marked)
    if not terms or not names:
        raise EnergyError(f"{where}: no condition separates the states")
    return " | ".join(terms)


def _mean(table, chosen, when=""):
    count, points = len(chosen), range(len(table.index_1))
    return dataclasses.replace(
        table, when=when, rise=[[sum(item["rise"][k] for item in chosen) / count] for k in points],
        fall=[[sum(item["fall"][k] for item in chosen) / count] for k in points])


def pins_where_storage_follows(cell, tables):
    """A pin that the storage follows with its outputs held takes the mean over those states alone.

    Each change that a later clock edge stores flips the storage once, either at once
    when it is open or when the clock opens it, so that flip belongs to every move of
    the pin. Where a flop's pin decides what is stored only at some levels of the other
    inputs (D with SCE low, or DE high), it gets a second table, when it does not decide,
    from the mean over those states. The clock and the clear and preset pins keep the
    mean over their states.
    """
    place = states.storage(cell)
    if place is None:
        return list(tables)
    skip = {place.clock} | states.async_pins(cell)
    found = []
    for table in tables:
        if table.related_pin or table.pin in skip:
            found.append(table)
            continue
        if not table.states:
            raise EnergyError(f"{cell.name}: pin {table.pin} has no energy per state to choose from")
        chosen = [item for item in table.states
                  if storage_follows(cell, table.pin, item["levels"], item["stored"])]
        if not chosen:
            found.append(table)
            continue
        deciding = [place.kind != "ff" or decides(cell, table.pin, item["levels"], item["stored"])
                    for item in table.states]
        if all(deciding):
            found.append(_mean(table, chosen))
            continue

        # the clock's level says nothing of the choice, so it is left out of both conditions; the
        # outputs stand for the stored value, on which an enable pin's choice depends
        where = f"{cell.name} pin {table.pin}"
        outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
        sides = [dict({name: level for name, level in item["levels"].items() if name != place.clock},
                      **states.output_levels(cell, outputs, item["levels"], item["stored"]))
                 for item in table.states]
        idle = [item for item, marked in zip(table.states, deciding) if not marked]
        found.append(_mean(table, chosen, condition(list(zip(sides, deciding)), where)))
        found.append(_mean(table, idle, condition([(side, not marked) for side, marked in zip(sides, deciding)],
                                                  where)))
    return found


def library_tables(cell, tables):
    """The energy tables that the Liberty holds, from the measured events."""
    return arcs_less_own_energy(cell, pins_where_storage_follows(cell, tables))
