"""Stored state of a flop: its asynchronous pins, and the clock pulse that stores a value."""

from reflop.errors import ReflopError
from reflop.liberty import boolean
from reflop.characterise.bench import FAST_EDGE

PULSE = (0.05e-9, 0.35e-9)      # preamble clock pulse, on and off


def async_inactive(cell, levels):
    """True when neither clear nor preset of the ff group is asserted at these levels."""
    for key in ("clear", "preset"):
        if cell.ff and cell.ff.get(key) and boolean.evaluate(cell.ff[key].strip('"'), levels):
            return False
    return True


def active_level(cell, clock):
    """Level of the clock pin at which clocked_on is true."""
    return 1 if boolean.evaluate(cell.ff["clocked_on"].strip('"'), {clock: 1}) else 0


def clock_pin(cell):
    return boolean.names(cell.ff["clocked_on"].strip('"'))[0]


def storing(cell, value, inputs, clock):
    """Levels of the inputs other than the clock that store value on the clock's active edge."""
    next_state = cell.ff["next_state"].strip('"')
    active = active_level(cell, clock)
    for levels in boolean.assignments([name for name in inputs if name != clock]):
        at_edge = dict(levels, **{clock: active})
        if async_inactive(cell, at_edge) and int(boolean.evaluate(next_state, at_edge)) == value:
            yield levels


class StateError(ReflopError):
    pass


def preamble(cell, stored, inputs):
    """The first input levels that store the value on the clock pulse of a preamble."""
    for levels in storing(cell, stored, inputs, clock_pin(cell)):
        return levels
    raise StateError(f"{cell.name}: no input state stores {stored}")


def pulse(idle):
    """PWL points of the preamble's clock pulse, which stores what the data pins hold."""
    on, off = PULSE
    active = 1 - idle
    return [(f"{on:g}", idle), (f"{on + FAST_EDGE:g}", active),
            (f"{off:g}", active), (f"{off + FAST_EDGE:g}", idle)]
