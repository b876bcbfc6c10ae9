"""Whole clock cycles of a flop: ngspice on the extracted netlist, report_power on the written Liberty."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from reflop import decks
from reflop.errors import ReflopError
from reflop.characterise import runner, states
from reflop.characterise.energy import supply_energy, transition_step
from reflop.characterise.leakage import supply_pins
from reflop.mapping.flow import run_tool, tool

FOLDER = Path(__file__).parent
STA_SCRIPT = FOLDER / "cycle.tcl"

PERIOD = 10e-9
SLEW = 0.0531329e-9             # the kit's third index slew
LOAD = 0.5e-15
DATA_DELAY = 1e-9               # a data pin moves this long after its clock edge
FIRST_EDGE = 1e-9
WARMUP = 2                      # cycles before the window
CYCLES = 8                      # cycles in the window
# the window opens and closes this long before a rising clock edge, when every case is quiet
MARGIN = 0.5e-9
RAIL_SHARE = 0.01               # an output within 1% of a rail at every cycle boundary
# the first and the last two cycles of the window agree within this share of the bound
STEADY_SHARE = 0.1
ENERGY_PCT = 5.0
ENERGY_FJ = 2.0
TOP = "cycle"
INSTANCE = "dut"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CycleError(ReflopError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    data: str                   # the input that moves every cycle or is held
    after: str | None           # "rise" or "fall": data moves DATA_DELAY after that clock edge; None: held
    held: int = 0               # level of a held data pin
    levels: tuple = ()          # (pin, level) of every other input but the clock
    load: float = LOAD          # farads on every output
    selected: bool = True       # False where the other inputs keep the moving data pin from the storage

    @property
    def toggles(self):
        """True when the output moves at every clock edge."""
        return self.after is not None and self.selected


@dataclass
class CycleEnergy:
    case: str
    per_cycle: float            # joules of internal energy a cycle
    cycles: list                # joules, each cycle of the window
    drawn: float                # joules from the supplies over the window
    leakage: float              # joules leaked over the window
    load: float                 # joules, C V^2 of every output rise in the window
    levels: dict = field(default_factory=dict)   # output -> 0 or 1 at each cycle boundary


@dataclass
class StaEnergy:
    case: str
    per_cycle: float            # joules: report_power's internal power times the period
    internal: float             # watts
    switching: float
    leakage: float
    activities: dict = field(default_factory=dict)   # instance pin -> (transitions a second, duty)


def energy_bound(reference):
    """Allowed error of an energy: 5% or 2 fJ, whichever is larger."""
    return max(abs(reference) * ENERGY_PCT / 100, ENERGY_FJ * 1e-15)


def within_bound(value, reference):
    return abs(value - reference) <= energy_bound(reference)


# the stimulus

def _clock(bench):
    place = states.storage(bench.cell)
    if place is None or place.kind != "ff" or place.active != 1:
        raise CycleError(f"{bench.cell.name}: the cycle check is built for flops that store on a rising clock")
    return place.clock


def _levels(bench, case, clock):
    given = dict(case.levels)
    others = [name for name in bench.inputs if name not in (clock, case.data)]
    missing = sorted(set(others) - set(given))
    unknown = sorted(set(given) - set(others))
    if case.data not in bench.inputs or case.data == clock:
        raise CycleError(f"{bench.cell.name}: case {case.name} moves {case.data}, which is not a data input")
    if missing or unknown:
        raise CycleError(f"{bench.cell.name}: case {case.name} needs a level for every other input "
                         f"(missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'})")
    if case.after not in ("rise", "fall", None):
        raise CycleError(f"case {case.name}: data moves after 'rise' or 'fall', or is held")
    return given


def boundaries():
    """Cycle boundaries of the window, MARGIN before each rising clock edge."""
    return [FIRST_EDGE + (WARMUP + k) * PERIOD - MARGIN for k in range(CYCLES + 1)]


def stimulus(bench, case):
    clock = _clock(bench)
    levels = _levels(bench, case, clock)
    rise, fall = bench.ramp(SLEW, "rise"), bench.ramp(SLEW, "fall")
    lines = [f"v{clock.lower()} {clock.lower()} 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {rise:.6e} {fall:.6e} "
             f"{PERIOD / 2 - rise:.6e} {PERIOD:.6e})"]
    data = case.data.lower()
    if case.after is None:
        lines.append(f"v{data} {data} 0 {'{vdd}' if case.held else 0}")
    else:
        start = FIRST_EDGE + DATA_DELAY + (PERIOD / 2 if case.after == "fall" else 0.0)
        lines.append(f"v{data} {data} 0 pulse(0 {{vdd}} {start:.6e} {rise:.6e} {fall:.6e} "
                     f"{PERIOD - rise:.6e} {2 * PERIOD:.6e})")
    for name, level in sorted(levels.items()):
        lines.append(f"v{name.lower()} {name.lower()} 0 {'{vdd}' if level else 0}")
    return "\n".join(lines)


def cycle_deck(bench, case, step):
    edges = boundaries()
    power, _ = supply_pins(bench)
    measures = []
    for k in range(CYCLES):
        measures += [(f"c{k}_{pin.lower()}", f"integ i(v{pin.lower()}) from={edges[k]:.6e} to={edges[k + 1]:.6e}")
                     for pin in power]
    for output in bench.outputs:
        measures += [(f"o{k}_{output.lower()}", f"find v({output.lower()}) at={at:.6e}")
                     for k, at in enumerate(edges)]
    lines = [f"meas tran {name} {text}" for name, text in measures]
    lines += [f'echo "{runner.RESULT_TAG} {name} $&{name}"' for name, _ in measures]
    fields = bench.fields()
    fields.update(case=case.name, stimulus=stimulus(bench, case),
                  load="\n".join(f"cload_{name.lower()} {name.lower()} 0 {case.load:.6e}" for name in bench.outputs),
                  step=f"{step:.4e}", stop=f"{edges[-1] + 10 * step:.6e}", measures="\n".join(lines))
    return decks.render("cycle.sp", **fields), [name for name, _ in measures]


# ngspice

def output_levels(bench, values, where):
    """Each output's level at every boundary, which must sit within RAIL_SHARE of a rail."""
    found = {}
    for output in bench.outputs:
        levels = []
        for k in range(CYCLES + 1):
            volts = values[f"o{k}_{output.lower()}"]
            level = round(volts / bench.vdd)
            if level not in (0, 1) or abs(volts - level * bench.vdd) > RAIL_SHARE * bench.vdd:
                raise CycleError(f"{where}: {output} at {volts:.4g} V before edge {WARMUP + k}, off both rails")
            levels.append(level)
        found[output] = levels
    return found


def check_pattern(case, levels, where):
    """Outputs toggle at every edge while selected data moves, and never otherwise."""
    for output, seen in levels.items():
        steps = [seen[k] != seen[k + 1] for k in range(len(seen) - 1)]
        if not case.toggles and any(steps):
            raise CycleError(f"{where}: {output} switched with {case.data} held or not selected ({seen})")
        if case.toggles and not all(steps):
            raise CycleError(f"{where}: {output} missed a toggle ({seen})")


def check_steady(cycles, where):
    """Start-up is over when the first two cycles draw what the last two do."""
    first, last = (cycles[0] + cycles[1]) / 2, (cycles[-2] + cycles[-1]) / 2
    if abs(first - last) > STEADY_SHARE * energy_bound(last):
        raise CycleError(f"{where}: the first two cycles drew {first * 1e15:.4f} fJ and the last two "
                         f"{last * 1e15:.4f} fJ a cycle, so start-up is not over")


def cycle_energy(bench, case, values, leakage_power):
    """Internal energy of each cycle: supply energy less leakage and C V^2 of each output rise."""
    where = f"{bench.cell.name} cycle {case.name}"
    levels = output_levels(bench, values, where)
    check_pattern(case, levels, where)
    cycles, drawn_total, load_total = [], 0.0, 0.0
    for k in range(CYCLES):
        drawn = supply_energy(bench, values, f"c{k}")
        rises = sum(1 for seen in levels.values() if seen[k] == 0 and seen[k + 1] == 1)
        load = rises * case.load * bench.vdd ** 2
        cycles.append(drawn - leakage_power * PERIOD - load)
        drawn_total += drawn
        load_total += load
    check_steady(cycles, where)
    return CycleEnergy(case.name, sum(cycles) / CYCLES, cycles, drawn_total, leakage_power * PERIOD * CYCLES,
                       load_total, levels)


def cycle_step(timing, slew=SLEW, load=LOAD):
    """A tenth of the smaller of the slew and the fastest output transition of the cell at the point."""
    if not any(name in table.values for table in timing for name in ("rise_transition", "fall_transition")):
        raise CycleError("no transition table to take the step from")
    return min(transition_step(table)(slew, load) for table in timing)


def measure_cycles(bench, cases, leakage_power, step, work):
    """Internal energy a cycle of each case in ngspice."""
    jobs = []
    for case in cases:
        deck, expect = cycle_deck(bench, case, step)
        jobs.append(runner.Job(f"{bench.cell.name} cycle {case.name}", deck, expect))
    results = runner.run_jobs(jobs, work, kind="cycle")
    return [cycle_energy(bench, case, result.require(), leakage_power) for case, result in zip(cases, results)]


# OpenSTA

def netlist_text(cell):
    """One instance of the cell, each signal pin on a port of its own name."""
    pins = [name for name, pin in cell.pins.items() if pin.direction in ("input", "output")]
    lines = [f"module {TOP} ({', '.join(pins)});"]
    lines += [f"  {cell.pins[name].direction} {name};" for name in pins]
    lines.append(f"  {cell.name} {INSTANCE} ({', '.join(f'.{name}({name})' for name in pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def activities(bench, case):
    """(port, transitions a clock period, duty) of every input but the clock."""
    clock = _clock(bench)
    lines = []
    if case.after is None:
        lines.append((case.data, 0, case.held))
    else:
        lines.append((case.data, 1, 0.5))
    lines += [(name, 0, level) for name, level in sorted(_levels(bench, case, clock).items())]
    return lines


def parse_power(text, where):
    """Internal, switching and leakage power of the instance in report_power -instances, in watts."""
    if "reflop: done" not in text:
        raise CycleError(f"{where}: the script did not run to its end")
    pattern = re.compile(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{INSTANCE}\s*$", re.M)
    rows = pattern.findall(text)
    if len(rows) != 1:
        raise CycleError(f"{where}: {len(rows)} power rows for instance {INSTANCE}, one expected")
    if not all(re.fullmatch(NUMBER, value) for value in rows[0]):
        raise CycleError(f"{where}: unparsed power row {' '.join(rows[0])}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)):
        raise CycleError(f"{where}: power of {INSTANCE} is not finite")
    return internal, switching, leakage


def parse_activities(text, where):
    pattern = re.compile(rf"^reflop: activity {INSTANCE}/(\S+) ({NUMBER}) ({NUMBER}) \S+\s*$", re.M)
    found = {pin: (float(activity), float(duty)) for pin, activity, duty in pattern.findall(text)}
    listed = len(re.findall(r"^reflop: activity ", text, re.M))
    if not found or listed != len(found):
        raise CycleError(f"{where}: {listed} activity lines, {len(found)} of them parsed")
    return found


def sta_energy(liberty, bench, case, folder):
    """Internal energy a cycle that OpenSTA's report_power gives the written cell in this case."""
    sta = tool("sta")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{case.name}.v"
    netlist.write_text(netlist_text(bench.cell))
    environment = dict(os.environ,
                       REFLOP_LIBERTY=str(Path(liberty).resolve()),
                       REFLOP_NETLIST=str(netlist.resolve()),
                       REFLOP_TOP=TOP, REFLOP_INSTANCE=INSTANCE, REFLOP_CLOCK=_clock(bench),
                       REFLOP_PERIOD_NS=f"{PERIOD * 1e9:.9g}", REFLOP_SLEW_NS=f"{SLEW * 1e9:.9g}",
                       REFLOP_LOAD_FF=f"{case.load * 1e15:.9g}",
                       REFLOP_ACTIVITIES="\n".join(f"{name} {activity:g} {duty:g}"
                                                   for name, activity, duty in activities(bench, case)))
    log = folder / f"{case.name}.sta.log"
    text = run_tool([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, environment, folder)
    internal, switching, leakage = parse_power(text, str(log))
    return StaEnergy(case.name, internal * PERIOD, internal, switching, leakage, parse_activities(text, str(log)))
