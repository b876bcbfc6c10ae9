"""The five labels of a variant at the reference condition."""

from reflop.errors import ReflopError
from reflop.characterise import states

REFERENCE_SLEW_NS = 0.0531329       # a point of the kit's slew index
REFERENCE_LOAD_PF = 0.005
NAMES = ("delay_rise", "delay_fall", "leakage", "energy", "gate_area")
# the clock and data arcs; a clear or preset arc is not a delay the label speaks of
DELAY_TYPES = ("rising_edge", "falling_edge", "combinational")


class LabelError(ReflopError):
    pass


def delays(samples):
    """(delay_rise, delay_fall): the largest rise and fall delay at the reference point over the
    clock and data arcs, each already the worst of its side states run."""
    chosen = [sample for sample in samples if sample.timing_type in DELAY_TYPES]
    if not chosen:
        raise LabelError("no clock or data arc to take the delay labels from")
    found = []
    for name in ("cell_rise", "cell_fall"):
        values = [sample.reference[name] for sample in chosen if name in sample.reference]
        if not values:
            raise LabelError(f"no arc has a {name} at the reference point")
        found.append(max(values))
    return tuple(found)


def leakage(leakage_states):
    """Supply leakage power averaged over every legal state, watts."""
    if not leakage_states:
        raise LabelError("no leakage state was measured")
    return sum(item.power for item in leakage_states) / len(leakage_states)


def energy_of(tables, clock, slew):
    """Internal energy of one clock edge with the outputs held: the clock pin's own table at slew,
    the mean of its rise and fall, joules."""
    for table in tables:
        if table.pin == clock and not table.related_pin and not table.when:
            if slew not in table.index_1:
                raise LabelError(f"the {clock} energy was not run at slew {slew:g}")
            k = table.index_1.index(slew)
            return (table.rise[k][0] + table.fall[k][0]) / 2
    raise LabelError(f"no energy table of the clock pin {clock}")


def gate_area(subckt):
    """Sum of W times L over every transistor, um^2."""
    if not subckt.devices:
        raise LabelError(f"{subckt.name}: no transistor")
    return sum(device.w * device.l for device in subckt.devices)


def labels(cell, subckt, samples, leakage_states, energy_tables, slew):
    rise, fall = delays(samples)
    return {"delay_rise": rise, "delay_fall": fall, "leakage": leakage(leakage_states),
            "energy": energy_of(energy_tables, states.clock_pin(cell), slew), "gate_area": gate_area(subckt)}
