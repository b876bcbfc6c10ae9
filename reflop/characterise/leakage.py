"""Supply leakage in every state that a cell can hold."""

from reflop import decks
from reflop.errors import ReflopError
from reflop.netlist import graph
from reflop.netlist.spice import read_subckt
from reflop.characterise import runner, states
from reflop.characterise.bench import FAST_EDGE
from reflop.characterise.power import LeakageState

# store, then hold for a millisecond: floating stack nodes charge through pA of leakage,
# so a window a few ns after the last edge still carries tens of pA of charging current
CLOCK_MOVES = states.PULSE[1] + 0.5e-9
DATA_MOVES = CLOCK_MOVES + 0.3e-9
END = 1e-3
MAX_STEP = END / 200
WINDOW = (END / 2, 3 * END / 4, END)

LEVEL_SHARE = 0.01          # of the supply: an output off its rail
RAIL_SHARE = 0.1            # of the supply: a storage node off its rail
SETTLE_SHARE = 0.01         # the two halves of the window
BALANCE_SHARE = 0.02        # supply against ground current

POWER_TYPES = ("primary_power", "nwell", "backup_power")


class LeakageError(ReflopError):
    pass


def supply_pins(bench):
    """(power pins at the supply, ground pins at 0 V), by the kit's pg_type."""
    power, ground = [], []
    for name, group in sorted(bench.cell.pg_pins.items()):
        (power if group.get("pg_type") in POWER_TYPES else ground).append(name)
    return power, ground


def when_text(bench, levels, stored):
    """The kit's form of a state: every input, then every output at the level the state gives it."""
    terms = [name if levels[name] else f"!{name}" for name in bench.inputs]
    if stored is not None:
        outputs = states.output_levels(bench.cell, bench.outputs, levels, stored)
        terms += [name if level else f"!{name}" for name, level in outputs.items()]
    return "&".join(terms)


def leakage_states(bench):
    """(levels, stored) of every state the cell can hold."""
    return states.held_states(bench.cell, bench.inputs)


def _parameter(pin, phase):
    return f"lv_{pin.lower()}_{phase}"


def _stimulus(bench):
    """PWL sources whose levels are deck parameters, set for each state by alterparam."""
    lines = []
    clock = states.clock_pin(bench.cell) if states.storage(bench.cell) else None
    for name in bench.inputs:
        node = name.lower()
        final = f"{{{_parameter(name, 'f')}*vdd}}"
        if name == clock:
            idle = 1 - states.active_level(bench.cell, clock)
            points = [("0", "{vdd}" if idle else "0")]
            points += [(time, "{vdd}" if level else "0") for time, level in states.pulse(idle)]
            points += [(f"{CLOCK_MOVES:g}", "{vdd}" if idle else "0"),
                       (f"{CLOCK_MOVES + FAST_EDGE:g}", final)]
        elif clock is not None:
            preamble = f"{{{_parameter(name, 'p')}*vdd}}"
            points = [("0", preamble), (f"{DATA_MOVES:g}", preamble), (f"{DATA_MOVES + FAST_EDGE:g}", final)]
        else:
            points = [("0", final)]
        lines.append(f"v{node} {node} 0 pwl({' '.join(f'{time} {level}' for time, level in points)})")
    return "\n".join(lines)


def _preamble(bench, stored):
    """Levels that store the value on the clock pulse; a combinational cell has none."""
    return {} if stored is None else states.preamble(bench.cell, stored, bench.inputs)


def observed_nodes(bench, loops):
    """Outputs and storage loop nets, as ngspice names them."""
    nodes = [name.lower() for name in bench.outputs]
    nodes += [f"xdut.{net.lower()}" for loop in loops for net in loop]
    return nodes


def leakage_deck(bench, cell_states, loops):
    power, ground = supply_pins(bench)
    defaults = " ".join(f"{_parameter(name, phase)}=0" for name in bench.inputs for phase in ("p", "f"))
    nodes = observed_nodes(bench, loops)
    lines, expect = [], []
    for k, (levels, stored) in enumerate(cell_states):
        preamble = _preamble(bench, stored)
        lines.append(f"* state {k}: {when_text(bench, levels, stored) or 'no inputs'}")
        for name in bench.inputs:
            lines.append(f"alterparam {_parameter(name, 'f')}={levels[name]}")
            lines.append(f"alterparam {_parameter(name, 'p')}={preamble.get(name, 0)}")
        lines += ["reset", f"tran 1e-11 {END:g} 0 {MAX_STEP:g}"]
        names = []
        for pin in power + ground:
            for half, (start, stop) in (("first", WINDOW[:2]), ("second", WINDOW[1:])):
                names.append((f"s{k}_{pin.lower()}_{half}", f"avg i(v{pin.lower()}) from={start:g} to={stop:g}"))
        for j, node in enumerate(nodes):
            names.append((f"s{k}_node{j}", f"find v({node}) at={END:g}"))
        lines += [f"meas tran {name} {text}" for name, text in names]
        lines += [f'echo "{runner.RESULT_TAG} {name} $&{name}"' for name, _ in names]
        lines.append("destroy all")
        expect += [name for name, _ in names]
    fields = bench.fields()
    fields.update(levels=defaults, stimulus=_stimulus(bench), points="\n".join(lines))
    return decks.render("leakage.sp", **fields), expect


def currents(bench, values, k):
    """(supply, ground, supply by half) in amperes, positive into the cell at the supplies."""
    power, ground = supply_pins(bench)
    halves = []
    for half in ("first", "second"):
        halves.append(-sum(values[f"s{k}_{pin.lower()}_{half}"] for pin in power))
    supply = sum(halves) / 2
    returned = sum(values[f"s{k}_{pin.lower()}_{half}"] for pin in ground for half in ("first", "second")) / 2
    return supply, returned, halves


def check_balance(power, supply, ground, vdd, where):
    """Power must be the supply current at vdd, and the ground must return that current."""
    if supply <= 0 or ground <= 0:
        raise LeakageError(f"{where}: supply {supply:.4g} A and ground {ground:.4g} A must both flow")
    if abs(power - vdd * supply) > BALANCE_SHARE * vdd * ground:
        raise LeakageError(f"{where}: leakage {power:.4g} W is not the supply current {supply:.4g} A "
                           f"at {vdd:g} V")
    if abs(supply - ground) > BALANCE_SHARE * ground:
        raise LeakageError(f"{where}: supply current {supply:.4g} A and ground current {ground:.4g} A "
                           f"differ by more than {BALANCE_SHARE:.0%}")


def check_settled(halves, where):
    first, second = halves
    if abs(first - second) > SETTLE_SHARE * max(abs(first), abs(second)):
        raise LeakageError(f"{where}: supply current still moving over the window "
                           f"({first:.4g} A, then {second:.4g} A)")


def expected_outputs(bench, levels, stored):
    return states.output_levels(bench.cell, bench.outputs, levels, stored)


def check_nodes(bench, levels, stored, loops, nodes, where):
    """Outputs at their rail as the state says, and every storage loop resolved."""
    for name, level in expected_outputs(bench, levels, stored).items():
        measured = nodes[name.lower()]
        if abs(measured - level * bench.vdd) > LEVEL_SHARE * bench.vdd:
            raise LeakageError(f"{where}: {name} at {measured:.4g} V, the state needs {level * bench.vdd:g} V")
    for a, b in loops:
        level_a, level_b = nodes[f"xdut.{a.lower()}"], nodes[f"xdut.{b.lower()}"]
        for net, level in ((a, level_a), (b, level_b)):
            if min(level, bench.vdd - level) > RAIL_SHARE * bench.vdd:
                raise LeakageError(f"{where}: storage node {net} at {level:.4g} V, off both rails")
        if (level_a > bench.vdd / 2) == (level_b > bench.vdd / 2):
            raise LeakageError(f"{where}: storage nodes {a} and {b} both at "
                               f"{'1' if level_a > bench.vdd / 2 else '0'}")


def check_loop_follows_state(measured, net, vdd):
    """The loop nearest the output holds the stored value: one level for each stored value."""
    seen = {}
    for item in measured:
        level = int(item.nodes[f"xdut.{net.lower()}"] > vdd / 2)
        seen.setdefault(item.stored, set()).add(level)
    for stored, levels in seen.items():
        if len(levels) > 1:
            raise LeakageError(f"storage node {net} differs between states that store {stored}")
    if len(seen) == 2 and seen[0] == seen[1]:
        raise LeakageError(f"storage node {net} is at the same level whichever value is stored")


def measure_leakage(bench, work, progress=None):
    subckt = read_subckt(bench.netlist, bench.cell.name)
    loops = graph.storage_loops(subckt)
    cell_states = leakage_states(bench)
    deck, expect = leakage_deck(bench, cell_states, loops)
    result = runner.run_jobs([runner.Job(f"{bench.cell.name} leakage", deck, expect)], work,
                             kind="leakage", progress=progress)[0]
    values = result.require()
    nodes = observed_nodes(bench, loops)
    measured = []
    for k, (levels, stored) in enumerate(cell_states):
        when = when_text(bench, levels, stored)
        where = f"{bench.cell.name} leakage in state {when}"
        supply, ground, halves = currents(bench, values, k)
        power = bench.vdd * supply
        check_settled(halves, where)
        check_balance(power, supply, ground, bench.vdd, where)
        levels_at_end = {node: values[f"s{k}_node{j}"] for j, node in enumerate(nodes)}
        check_nodes(bench, levels, stored, loops, levels_at_end, where)
        measured.append(LeakageState(when, dict(levels), stored, power, supply, ground, levels_at_end))
    if loops and states.storage(bench.cell):
        for net in nearest_loop(subckt, loops, bench.outputs[0]):
            check_loop_follows_state(measured, net, bench.vdd)
    return measured


def nearest_loop(subckt, loops, output):
    """The storage loop with a net the fewest stages from the output; a loop that never reaches it is last."""
    def distance(loop):
        steps = [graph.output_distance(subckt, net, output) for net in loop]
        steps = [step for step in steps if step is not None]
        return min(steps) if steps else float("inf")
    return min(loops, key=distance)
