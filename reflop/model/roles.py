"""Roles of a cell's pins, arcs and leakage states, so that a target carries over between cells."""

from reflop.characterise import states
from reflop.errors import ReflopError
from reflop.liberty import boolean

PIN_ROLES = ("clock", "data", "select", "async")
ARC_ROLES = ("clock_to_output", "data_to_output", "async_to_output")

ARC_OF_PIN = {
    "clock": "clock_to_output",
    "data": "data_to_output",
    "select": "data_to_output",
    "async": "async_to_output",
}


class RoleError(ReflopError):
    """A pin, arc or state whose role cannot be read from the cell's Liberty functions."""


def _text(value):
    return str(value).strip().strip('"')


def _storage(kit_cell):
    try:
        return states.storage(kit_cell)
    except states.StateError as error:
        raise RoleError(f"{kit_cell.name}: {error}") from None


def _inputs(kit_cell):
    return [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]


def next_state(kit_cell, place):
    """(pins read, function of levels and the stored value) for the value the storage takes next."""
    if place.kind == "statetable":
        inputs, _ = states.statetable_rows(kit_cell)

        def function(levels, stored):
            value = states.forced(kit_cell, levels)
            return stored if value is None else value

        return inputs, function

    text = _text(kit_cell.ff["next_state"] if place.kind == "ff" else kit_cell.latch["data_in"])
    variables = place.values(0)
    inputs = [name for name in boolean.names(text) if name not in variables]

    def function(levels, stored):
        return int(boolean.evaluate(text, dict(levels, **place.values(stored))))

    return inputs, function


def senses(function, inputs, pin):
    """The directions in which the function follows pin: a subset of {"positive", "negative"}."""
    found = set()
    others = [name for name in inputs if name != pin]
    for levels in boolean.assignments(others):
        for stored in (0, 1):
            low = function(dict(levels, **{pin: 0}), stored)
            high = function(dict(levels, **{pin: 1}), stored)
            if low != high:
                found.add("positive" if high > low else "negative")
    return found


def gates_the_clock(kit_cell, place):
    """True when an output follows the clock for one stored value and not for the other."""
    state = place.values(0)
    for pin in kit_cell.pins.values():
        function = pin.function or pin.state_function
        if pin.direction != "output" or not function:
            continue
        function = _text(function)
        variables = boolean.names(function)
        if place.clock not in variables:
            continue
        others = [name for name in variables if name != place.clock and name not in state]
        follows = set()
        for stored in (0, 1):
            for levels in boolean.assignments(others):
                values = dict(levels, **place.values(stored))
                if boolean.evaluate(function, dict(values, **{place.clock: 0})) != \
                        boolean.evaluate(function, dict(values, **{place.clock: 1})):
                    follows.add(stored)
        if len(follows) == 1:
            return True
    return False


def _flagged(kit_cell, attribute):
    return {name for name, pin in kit_cell.pins.items()
            if str(pin.attributes.get(attribute, "false")).lower() == "true"}


def pin_roles(kit_cell):
    """Input pin to its role: clock, data, select or async."""
    place = _storage(kit_cell)
    if place is None:
        raise RoleError(f"{kit_cell.name}: no ff, latch or statetable, so its pins have no roles")
    inputs = _inputs(kit_cell)
    asynchronous = states.async_pins(kit_cell)
    reads, function = next_state(kit_cell, place)

    strangers = sorted((asynchronous | set(reads) | {place.clock}) - set(inputs))
    if strangers:
        raise RoleError(f"{kit_cell.name}: the state functions name {', '.join(strangers)},"
                        f" which are not input pins ({', '.join(inputs)})")

    # A clock gate stores its enable, which then decides whether the clock reaches the output.
    # Its next state is unate in the enable, and yet the enable chooses, so it is a select pin.
    enable = gates_the_clock(kit_cell, place)

    roles = {}
    for name in inputs:
        if name == place.clock:
            roles[name] = "clock"
        elif name in asynchronous:
            roles[name] = "async"
        else:
            found = senses(function, reads, name) if name in reads else set()
            if not found:
                raise RoleError(f"{kit_cell.name}: {name} is neither clock nor clear or preset,"
                                f" and the next state does not depend on it")
            roles[name] = "select" if len(found) == 2 or enable else "data"

    # clock gates, checked against their own attributes
    if enable:
        setters = sorted(name for name, role in roles.items() if role == "select")
        if len(setters) != 1:
            raise RoleError(f"{kit_cell.name}: the stored value gates the clock, and {len(setters)}"
                            f" pins set it ({', '.join(setters) or 'none'}), where a clock gate has one enable")
    for attribute, role in (("clock_gate_enable_pin", "select"), ("clock_gate_clock_pin", "clock")):
        for name in sorted(_flagged(kit_cell, attribute)):
            if roles.get(name) != role:
                raise RoleError(f"{kit_cell.name}: {name} has {attribute} and yet its functions make it"
                                f" {roles.get(name, 'no input')}, not {role}")
    return roles


def arc_role(pin_roles, related_pin):
    """clock_to_output, data_to_output or async_to_output, from the role of the arc's related pin."""
    related = _text(related_pin).split()
    if not related:
        raise RoleError("an arc with no related pin has no role")
    missing = [name for name in related if name not in pin_roles]
    if missing:
        raise RoleError(f"related pin {' '.join(missing)} has no role"
                        f" (pins with roles: {', '.join(sorted(pin_roles))})")
    found = {ARC_OF_PIN[pin_roles[name]] for name in related}
    if len(found) != 1:
        raise RoleError(f"related pins {' '.join(related)} give arcs of roles {', '.join(sorted(found))}")
    return found.pop()


def state_class(kit_cell, levels, stored):
    """Stored value, clock level and asserted clear or preset of a leakage state, e.g. q1_clk0_async0."""
    place = _storage(kit_cell)
    inputs = _inputs(kit_cell)
    missing = [name for name in inputs if name not in levels]
    if missing:
        raise RoleError(f"{kit_cell.name}: the state gives no level for {', '.join(missing)}")
    odd = [f"{name}={levels[name]!r}" for name in inputs if levels[name] not in (0, 1)]
    if odd:
        raise RoleError(f"{kit_cell.name}: levels must be 0 or 1 ({', '.join(odd)})")

    if place is None:
        if stored is not None:
            raise RoleError(f"{kit_cell.name}: a cell with no storage cannot store {stored!r}")
        return f"q-_clk-_async{0 if states.async_inactive(kit_cell, levels) else 1}"

    if stored not in (0, 1):
        raise RoleError(f"{kit_cell.name}: stored value {stored!r} is neither 0 nor 1")
    forced = states.forced(kit_cell, levels)
    if forced not in (None, stored):
        raise RoleError(f"{kit_cell.name}: levels {levels} force {forced}, so the cell cannot hold {stored}")
    asserted = 0 if states.async_inactive(kit_cell, levels) else 1
    return f"q{int(stored)}_clk{int(levels[place.clock])}_async{asserted}"
