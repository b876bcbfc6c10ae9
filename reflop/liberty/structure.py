"""Structure of a written cell against the kit cell it was made from."""

from reflop.liberty import boolean
from reflop.liberty.writer import WriterError

CLOCK_GATE_ATTRIBUTES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                         "clock_gate_obs_pin", "clock_gate_out_pin")
STATE_EXPRESSIONS = {
    "ff": ("clocked_on", "clocked_on_also", "next_state", "clear", "preset"),
    "latch": ("enable", "enable_also", "data_in", "clear", "preset"),
    "statetable": (),
}


def _text(value):
    if value is None:
        return None
    return " ".join(str(value).strip().strip('"').split())


def _truth_table(text, variables):
    """The assignments of the variables, in order, that make an expression true."""
    return frozenset(tuple(values[name] for name in variables)
                     for values in boolean.assignments(variables) if boolean.evaluate(text, values))


def _same_function(first, second):
    if first is None or second is None:
        return first is None and second is None
    variables = sorted(set(boolean.names(first)) | set(boolean.names(second)))
    return _truth_table(first, variables) == _truth_table(second, variables)


def _same(first, second, expression):
    """True when two attribute values agree, by truth table for a boolean expression."""
    if not expression:
        return _text(first) == _text(second)
    try:
        return _same_function(_text(first), _text(second))
    except boolean.ExpressionError:
        return False


def _shown(value):
    return "none" if value is None else repr(_text(value))


# Arcs

def _when_key(when):
    if not _text(when):
        return None
    try:
        variables = tuple(sorted(boolean.names(when)))
        return variables, _truth_table(when, variables)
    except boolean.ExpressionError:
        return ("text", _text(when))


def _arc_key(arc):
    return arc.pin, arc.related_pin, arc.timing_type, _when_key(arc.when)


def describe_arc(arc):
    text = f"{arc.timing_type} arc from {arc.related_pin} to {arc.pin}"
    return f"{text} when {_text(arc.when)}" if _text(arc.when) else text


def describe_constraint(arc):
    text = f"{arc.timing_type} of {arc.pin}"
    if arc.related_pin != arc.pin:
        text += f" against {arc.related_pin}"
    return f"{text} when {_text(arc.when)}" if _text(arc.when) else text


def _arcs_by_key(arcs, side, differences):
    found = {}
    for arc in arcs:
        key = _arc_key(arc)
        if key in found:
            differences.append(f"the {side} cell gives the {describe_arc(arc)} twice")
        found.setdefault(key, arc)
    return found


def _compare_arcs(written, kit, differences):
    written_arcs = _arcs_by_key([arc for arc in written.arcs if arc.is_delay], "written", differences)
    kit_arcs = _arcs_by_key([arc for arc in kit.arcs if arc.is_delay], "kit", differences)

    for key, arc in kit_arcs.items():
        if key not in written_arcs:
            differences.append(f"the {describe_arc(arc)} is missing")
            continue
        other = written_arcs[key]
        if other.timing_sense != arc.timing_sense:
            differences.append(f"the {describe_arc(arc)} has timing_sense {other.timing_sense or 'none'}, "
                               f"the kit's has {arc.timing_sense or 'none'}")
        if set(other.tables) != set(arc.tables):
            differences.append(f"the {describe_arc(arc)} has tables {', '.join(sorted(other.tables)) or 'none'}, "
                               f"the kit's has {', '.join(sorted(arc.tables)) or 'none'}")
    for key, arc in written_arcs.items():
        if key not in kit_arcs:
            differences.append(f"the {describe_arc(arc)} is not in the kit cell")


# Pins

def _flag(value):
    return None if value is None else _text(value).lower()


def _compare_pin(name, pin, kit_pin, differences):
    checks = [("direction", pin.direction, kit_pin.direction, False),
              ("function", pin.function, kit_pin.function, True),
              ("state_function", pin.state_function, kit_pin.state_function, True),
              ("internal_node", pin.internal_node, kit_pin.internal_node, False)]
    checks += [(key, _flag(pin.attributes.get(key)), _flag(kit_pin.attributes.get(key)), False)
               for key in CLOCK_GATE_ATTRIBUTES]
    for key, value, kit_value, expression in checks:
        if not _same(value, kit_value, expression):
            differences.append(f"pin {name} has {key} {_shown(value)}, the kit's has {_shown(kit_value)}")
    if pin.clock != kit_pin.clock:
        differences.append(f"pin {name} is {'' if pin.clock else 'not '}a clock, the kit's is "
                           f"{'' if kit_pin.clock else 'not '}a clock")


def _compare_pins(written, kit, differences):
    for name, kit_pin in kit.pins.items():
        if name not in written.pins:
            differences.append(f"pin {name} is missing")
        else:
            _compare_pin(name, written.pins[name], kit_pin, differences)
    for name in written.pins:
        if name not in kit.pins:
            differences.append(f"pin {name} is not in the kit cell")


# State groups

def _statetable_rows(table):
    if table is None:
        return None
    return [" ".join(row.replace(":", " : ").split()) for row in _text(table).split(",")]


def _compare_state(kind, group, kit_group, differences):
    if kit_group is None and group is None:
        return
    if group is None:
        differences.append(f"the {kind} group is missing")
        return
    if kit_group is None:
        differences.append(f"the {kind} group is not in the kit cell")
        return

    names = [_text(name).split() for name in group.get("names", [])]
    kit_names = [_text(name).split() for name in kit_group.get("names", [])]
    if names != kit_names:
        differences.append(f"the {kind} group names {group.get('names')}, the kit's names {kit_group.get('names')}")

    for key in list(kit_group) + [key for key in group if key not in kit_group]:
        if key == "names":
            continue
        value, kit_value = group.get(key), kit_group.get(key)
        if key == "table":
            same = _statetable_rows(value) == _statetable_rows(kit_value)
        else:
            same = _same(value, kit_value, key in STATE_EXPRESSIONS[kind])
        if not same:
            differences.append(f"the {kind} group has {key} {_shown(value)}, the kit's has {_shown(kit_value)}")


# Leakage states

def _leakage_states(whens, side, variables, differences):
    states = {}
    for when in whens:
        text = _text(when) or "1"
        try:
            rows = _truth_table(text, variables)
        except boolean.ExpressionError as error:
            differences.append(f"the {side} leakage state {text!r} cannot be read ({error})")
            continue
        if rows in states:
            also = f" (also as {text})" if text != states[rows] else ""
            differences.append(f"the {side} cell gives leakage state {states[rows]} twice{also}")
        states.setdefault(rows, text)
    return states


def _compare_leakage(written, kit, differences):
    variables = set()
    for when in written.leakage_whens + kit.leakage_whens:
        try:
            variables.update(boolean.names(_text(when) or "1"))
        except boolean.ExpressionError:
            pass
    variables = sorted(variables)
    states = _leakage_states(written.leakage_whens, "written", variables, differences)
    kit_states = _leakage_states(kit.leakage_whens, "kit", variables, differences)
    for rows, text in kit_states.items():
        if rows not in states:
            differences.append(f"leakage state {text} is missing")
    for rows, text in states.items():
        if rows not in kit_states:
            differences.append(f"leakage state {text} is not one of the kit's")


def compare(written, kit):
    """Differences of a written cell from the kit cell, and the arcs left out of the comparison."""
    differences = []
    if written.name != kit.name:
        differences.append(f"the written cell is {written.name}, the kit cell is {kit.name}")
    _compare_arcs(written, kit, differences)
    _compare_pins(written, kit, differences)
    for kind in STATE_EXPRESSIONS:
        _compare_state(kind, getattr(written, kind), getattr(kit, kind), differences)
    if _text(written.clock_gating_integrated_cell) != _text(kit.clock_gating_integrated_cell):
        differences.append(f"clock_gating_integrated_cell is {_shown(written.clock_gating_integrated_cell)}, "
                           f"the kit's is {_shown(kit.clock_gating_integrated_cell)}")
    _compare_leakage(written, kit, differences)

    # constraint arcs are not characterised yet
    not_compared = [describe_constraint(arc) for arc in kit.arcs if not arc.is_delay]
    not_compared += [f"{describe_constraint(arc)} as written" for arc in written.arcs if not arc.is_delay]
    return differences, not_compared


def require_match(written, kit):
    """Raises a WriterError naming every difference; returns what was not compared."""
    differences, not_compared = compare(written, kit)
    if differences:
        raise WriterError(f"{kit.name}: the written cell differs from the kit's in {len(differences)} "
                          f"place(s): {'; '.join(differences)}")
    return not_compared
