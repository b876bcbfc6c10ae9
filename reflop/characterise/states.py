"""Stored state of a flop, latch or clock gate, and the clock pulse that stores a value."""

import re
from dataclasses import dataclass

from reflop.errors import ReflopError
from reflop.liberty import boolean
from reflop.characterise.bench import FAST_EDGE

# preamble clock pulse, on and off; at 0.3 ns wide edfxtp_1 kept the value of its operating point
PULSE = (0.05e-9, 0.85e-9)


class StateError(ReflopError):
    pass


@dataclass
class Storage:
    kind: str               # ff, latch or statetable
    clock: str              # the pin whose pulse stores a value
    active: int             # clock level that stores: the ff's edge, the latch's open level
    state: str              # the state variable, as functions name it
    complement: str | None

    def values(self, stored):
        """State variables for output functions and next_state."""
        found = {self.state: stored}
        if self.complement:
            found[self.complement] = 1 - stored
        return found


def _strip(text):
    return str(text).strip().strip('"')


# statetable

ROW = re.compile(r"^\s*([LH\-\s]+):\s*([LHN\-\s]+):\s*([LHN\-X]+)\s*$")


def statetable_rows(cell):
    """(input names, rows of (input patterns, next value or None for hold))."""
    group = cell.statetable
    inputs = _strip(group["names"][0]).split()
    rows = []
    for text in _strip(group["table"]).replace("\\", " ").split(","):
        match = ROW.match(text)
        if not match:
            raise StateError(f"{cell.name}: statetable row {text.strip()!r} not understood")
        patterns = match.group(1).split()
        if len(patterns) != len(inputs):
            raise StateError(f"{cell.name}: statetable row {text.strip()!r} has {len(patterns)} inputs, "
                             f"not {len(inputs)}")
        value = {"L": 0, "H": 1, "N": None}.get(match.group(3))
        if match.group(3) not in "LHN":
            raise StateError(f"{cell.name}: statetable row {text.strip()!r} gives {match.group(3)}")
        rows.append((patterns, value))
    return inputs, rows


def _statetable_next(cell, levels):
    """(matched, value): the value a row forces, None where it holds."""
    inputs, rows = statetable_rows(cell)
    for patterns, value in rows:
        if all(pattern == "-" or (pattern == "H") == bool(levels[name]) for name, pattern in zip(inputs, patterns)):
            return value
    raise StateError(f"{cell.name}: no statetable row matches {levels}")


# the storage of a cell

def storage(cell):
    """The cell's storage, or None for a combinational cell."""
    if cell.ff:
        clock = boolean.names(_strip(cell.ff["clocked_on"]))[0]
        active = 1 if boolean.evaluate(_strip(cell.ff["clocked_on"]), {clock: 1}) else 0
        state, complement = cell.ff["names"][:2]
        return Storage("ff", clock, active, state, complement)
    if cell.latch:
        clock = boolean.names(_strip(cell.latch["enable"]))[0]
        active = 1 if boolean.evaluate(_strip(cell.latch["enable"]), {clock: 1}) else 0
        state, complement = cell.latch["names"][:2]
        return Storage("latch", clock, active, state, complement)
    if cell.statetable:
        inputs, _ = statetable_rows(cell)
        clocks = [name for name in inputs if cell.pins[name].clock]
        if len(clocks) != 1:
            raise StateError(f"{cell.name}: statetable needs one clock input, has {clocks}")
        clock = clocks[0]
        others = {name: 0 for name in inputs if name != clock}
        open_levels = [level for level in (0, 1) if _statetable_next(cell, dict(others, **{clock: level})) is not None]
        if len(open_levels) != 1:
            raise StateError(f"{cell.name}: statetable does not open at one clock level")
        state = _strip(cell.statetable["names"][1])
        return Storage("statetable", clock, open_levels[0], state, None)
    return None


def _asserted(cell, group, levels):
    """0 for an asserted clear, 1 for an asserted preset, None when neither is."""
    for key, value in (("clear", 0), ("preset", 1)):
        if group.get(key) and boolean.evaluate(_strip(group[key]), levels):
            return value
    return None


def forced(cell, levels):
    """The value that these input levels force into the storage, or None where it holds."""
    kind = storage(cell).kind
    if kind == "ff":
        return _asserted(cell, cell.ff, levels)
    if kind == "latch":
        value = _asserted(cell, cell.latch, levels)
        if value is None and boolean.evaluate(_strip(cell.latch["enable"]), levels):
            value = int(boolean.evaluate(_strip(cell.latch["data_in"]), levels))
        return value
    inputs, _ = statetable_rows(cell)
    return _statetable_next(cell, {name: levels[name] for name in inputs})


def async_pins(cell):
    """Pins named by the clear or preset of the ff or latch."""
    group = cell.ff or cell.latch or {}
    return {name for key in ("clear", "preset") if group.get(key) for name in boolean.names(_strip(group[key]))}


def async_inactive(cell, levels):
    """True when neither clear nor preset of the ff or latch is asserted at these levels."""
    group = cell.ff or cell.latch
    return not group or _asserted(cell, group, levels) is None


def after_edge(cell, levels, stored):
    """Value held after the clock goes to its active level at these levels, from stored."""
    place = storage(cell)
    value = forced(cell, levels)
    if value is not None:
        return value
    if place.kind == "ff":
        values = dict(levels, **place.values(stored))
        return int(boolean.evaluate(_strip(cell.ff["next_state"]), values))
    return stored


def output_levels(cell, outputs, levels, stored):
    """Level of each output for input levels and a stored value (None for a combinational cell)."""
    values = dict(levels)
    if stored is not None:
        values.update(storage(cell).values(stored))
    found = {}
    for name in outputs:
        pin = cell.pins[name]
        function = pin.function or pin.state_function
        if not function:
            raise StateError(f"{cell.name}: output {name} has neither function nor state_function")
        found[name] = int(boolean.evaluate(_strip(function), values))
    return found


def active_level(cell, clock):
    """Level of the clock pin at which the storage takes a value."""
    return storage(cell).active


def clock_pin(cell):
    return storage(cell).clock


def storing(cell, value, inputs, clock):
    """Levels of the inputs other than the clock that store value on a clock pulse, whatever was held."""
    active = active_level(cell, clock)
    for levels in boolean.assignments([name for name in inputs if name != clock]):
        at_edge = dict(levels, **{clock: active})
        if not async_inactive(cell, at_edge):
            continue
        if all(after_edge(cell, at_edge, before) == value for before in (0, 1)):
            yield levels


def preamble(cell, stored, inputs):
    """The first input levels that store the value on the clock pulse of a preamble."""
    for levels in storing(cell, stored, inputs, clock_pin(cell)):
        return levels
    raise StateError(f"{cell.name}: no input state stores {stored}")


def held_states(cell, inputs):
    """(levels, stored) of every state the cell can hold: a forced value admits one stored value."""
    if storage(cell) is None:
        return [(levels, None) for levels in boolean.assignments(inputs)]
    found = []
    for stored in (0, 1):
        for levels in boolean.assignments(inputs):
            if forced(cell, levels) in (None, stored):
                found.append((levels, stored))
    return found


def pulse(idle):
    """PWL points of the preamble's clock pulse, which stores what the data pins hold."""
    on, off = PULSE
    active = 1 - idle
    return [(f"{on:g}", idle), (f"{on + FAST_EDGE:g}", active),
            (f"{off:g}", active), (f"{off + FAST_EDGE:g}", idle)]
