"""The ring and the chains, as instances of a written cell and inv_2."""

from dataclasses import dataclass

from reflop.errors import ReflopError
from reflop.kit import paths
from reflop.liberty import boolean
from reflop.characterise import states

INVERTER = paths.full_name("inv_2")
INVERTER_INPUT = "A"
INVERTER_OUTPUT = "Y"
TIED_HIGH = "tie_high"
TIED_LOW = "tie_low"
# a ripple divider shows both output edges only once every 2^N input cycles
DIVIDER_STAGES = 8


class RingError(ReflopError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict                  # signal pin -> net
    supply: str                 # the supply the instance draws from


@dataclass
class Circuit:
    top: str
    instances: list
    inputs: list                # ports driven from outside, the tied ones among them
    outputs: list


@dataclass(frozen=True)
class Chain:
    """How a cell is chained: the pin each stage is driven on, the output that drives the next stage,
    the levels of the other inputs, and the edge of each stage's output on the two timed paths."""
    kind: str                   # divider, latches or gates
    input: str
    output: str
    levels: dict
    feedback: str = ""          # the divider's data pin, fed from its own output through an inv_2

    def edges(self, stages, last):
        """Output edge of every stage on the path to a last edge of rise or fall."""
        if self.kind == "divider":
            return ["rise"] * (stages - 1) + [last]
        return [last] * stages

    def start_edge(self, last):
        return "rise" if self.kind == "divider" else last


# the cell

def signal_pins(cell):
    return {name: pin.direction for name, pin in cell.pins.items() if pin.direction in ("input", "output")}


def storage_of(cell):
    place = states.storage(cell)
    if place is None or place.clock not in cell.pins:
        raise RingError(f"{cell.name} has no clock pin (CLK, or GATE of a latch): the ring and the chains load and "
                        "drive the clock pin of a flop, latch or clock gate")
    return place


def same_pins(written, kit):
    if signal_pins(written) != signal_pins(kit):
        raise RingError(f"{written.name} has pins {signal_pins(written)}, but the kit's {kit.name} has "
                        f"{signal_pins(kit)}")


def _inputs(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "input"]


def _outputs(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "output"]


def hold_levels(cell):
    """Levels of the inputs other than the clock that keep every output still while the clock toggles,
    with the value stored: reset, scan and enable inactive and D at the stored value."""
    place = storage_of(cell)
    others = [name for name in _inputs(cell) if name != place.clock]
    for stored in (0, 1):
        for levels in boolean.assignments(others):
            idle, active = dict(levels, **{place.clock: 1 - place.active}), dict(levels, **{place.clock: place.active})
            if not (states.async_inactive(cell, idle) and states.async_inactive(cell, active)):
                continue
            if states.forced(cell, idle) not in (None, stored) or states.after_edge(cell, active, stored) != stored:
                continue
            outputs = _outputs(cell)
            if states.output_levels(cell, outputs, idle, stored) != states.output_levels(cell, outputs, active, stored):
                continue
            return levels, stored
    raise RingError(f"{cell.name}: no level of {', '.join(others) or 'its other inputs'} holds its output while "
                    f"{place.clock} toggles")


def _carries(cell, name, cases):
    """True when the output sits at the level of every (input levels, stored value, level) case."""
    return all(states.output_levels(cell, [name], values, stored)[name] == level for values, stored, level in cases)


def chain_of(cell):
    """The chain of the cell's kind: a ripple divider of a flop, open latches, or clock gates."""
    place = storage_of(cell)
    clock = place.clock
    inputs, outputs = _inputs(cell), _outputs(cell)

    if place.kind == "ff":
        if place.active != 1:
            raise RingError(f"{cell.name}: the ripple divider is built for flops that store on a rising clock")
        candidates = sorted((name for name in inputs if name not in (clock, *states.async_pins(cell))),
                            key=lambda name: name != "D")
        for data in candidates:
            for levels in boolean.assignments([name for name in inputs if name not in (clock, data)]):
                if not all(states.async_inactive(cell, dict(levels, **{data: value, clock: level}))
                           and states.after_edge(cell, dict(levels, **{data: value, clock: 1}), before) == value
                           for value in (0, 1) for before in (0, 1) for level in (0, 1)):
                    continue
                cases = [(dict(levels, **{data: 0, clock: 0}), value, value) for value in (0, 1)]
                carrying = [name for name in outputs if _carries(cell, name, cases)]
                if carrying:
                    return Chain("divider", clock, carrying[0], levels, data)
        raise RingError(f"{cell.name}: no levels of its other inputs make a data pin the next state, "
                        "so it cannot divide")

    if place.kind == "latch":
        for data in (name for name in inputs if name != clock):
            for levels in boolean.assignments([name for name in inputs if name not in (clock, data)]):
                opened = dict(levels, **{clock: place.active})
                if not all(states.forced(cell, dict(opened, **{data: value})) == value for value in (0, 1)):
                    continue
                cases = [(dict(opened, **{data: value}), value, value) for value in (0, 1)]
                carrying = [name for name in outputs if _carries(cell, name, cases)]
                if carrying:
                    return Chain("latches", data, carrying[0], opened)
        raise RingError(f"{cell.name}: no open state passes a data pin to an output unchanged")

    for levels in boolean.assignments([name for name in inputs if name != clock]):
        stored = states.forced(cell, dict(levels, **{clock: place.active}))
        if stored is None or states.forced(cell, dict(levels, **{clock: 1 - place.active})) not in (None, stored):
            continue
        cases = [(dict(levels, **{clock: level}), stored, level) for level in (0, 1)]
        carrying = [name for name in outputs if _carries(cell, name, cases)]
        if carrying:
            return Chain("gates", clock, carrying[0], levels)
    raise RingError(f"{cell.name}: no level of its other inputs lets {clock} through to an output")


# the netlists

def _tied(levels):
    return {name: TIED_HIGH if level else TIED_LOW for name, level in levels.items()}


def _used_ties(instances):
    nets = {net for instance in instances for net in instance.pins.values()}
    return [net for net in (TIED_HIGH, TIED_LOW) if net in nets]


def ring(cell, levels, stages, opened=False):
    """N inv_2 in a ring, each output also on the clock pin of one instance of the cell.

    Opened, stage 0 is driven from the port cut, the last stage drives the port out, and an inv_2
    named closing keeps the load that stage 0 puts on out.
    """
    clock = storage_of(cell).clock
    nets = [f"n{k}" for k in range(stages)]
    if opened:
        nets[-1] = "out"
    instances = []
    for k in range(stages):
        source = ("cut" if opened else nets[-1]) if k == 0 else nets[k - 1]
        instances.append(Instance(f"stage{k}", INVERTER, {INVERTER_INPUT: source, INVERTER_OUTPUT: nets[k]},
                                  "vdd_ring"))
        pins = dict(_tied(levels), **{clock: nets[k]})
        pins.update({name: f"q{k}_{name.lower()}" for name in _outputs(cell)})
        instances.append(Instance(f"load{k}", cell.name, pins, "vdd_load"))
    if opened:
        instances.append(Instance("closing", INVERTER, {INVERTER_INPUT: "out", INVERTER_OUTPUT: "closing_y"},
                                  "vdd_ring"))
    ties = _used_ties(instances)
    return Circuit("ring", instances, ["cut", *ties] if opened else [], ["out"] if opened else [])


def chain_nets(stages):
    return ["start"] + [f"c{k}" for k in range(1, stages)] + ["finish"]


def chain(cell, plan, stages):
    """N stages from the port start to the port finish, and one more stage that loads finish as every
    stage loads the one before it."""
    nets = chain_nets(stages) + ["tail"]
    instances = []
    for k in range(stages + 1):
        name = f"stage{k}" if k < stages else "closing"
        pins = dict(_tied(plan.levels), **{plan.input: nets[k], plan.output: nets[k + 1]})
        for output in _outputs(cell):
            pins.setdefault(output, f"{name}_{output.lower()}")
        if plan.feedback:
            pins[plan.feedback] = f"{name}_d"
            instances.append(Instance(f"{name}_feedback", INVERTER,
                                      {INVERTER_INPUT: nets[k + 1], INVERTER_OUTPUT: f"{name}_d"}, "vdd_chain"))
        instances.append(Instance(name, cell.name, pins, "vdd_chain"))
    ties = _used_ties(instances)
    return Circuit("chain", instances, ["start", *ties], ["finish"])


def verilog(circuit):
    ports = circuit.inputs + circuit.outputs
    nets = sorted({net for instance in circuit.instances for net in instance.pins.values()} - set(ports))
    lines = [f"module {circuit.top} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in circuit.inputs]
    lines += [f"  output {name};" for name in circuit.outputs]
    lines += [f"  wire {name};" for name in nets]
    for instance in circuit.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(circuit, ports, supplies):
    """Instance lines in each subcircuit's port order. Power pins go to the instance's supply, ground pins
    to 0, and tied inputs to the node high or to 0."""
    lines = []
    for instance in circuit.instances:
        nets = []
        for port in ports[instance.cell]:
            if port in instance.pins:
                net = {TIED_HIGH: "high", TIED_LOW: "0"}.get(instance.pins[port], instance.pins[port])
            elif port in supplies[instance.cell]:
                net = instance.supply if supplies[instance.cell][port] else "0"
            else:
                raise RingError(f"port {port} of the subcircuit {instance.cell} is neither a pin nor a supply pin "
                                "of its Liberty cell")
            nets.append(net.lower())
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    return "\n".join(lines)
