"""Liberty for characterised cells, with the header of the kit file of the corner."""

import re
from pathlib import Path

from reflop.errors import ReflopError

PIN_ATTRIBUTES = ("direction", "clock", "function", "state_function", "internal_node",
                  "related_power_pin", "related_ground_pin", "power_down_function",
                  "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                  "clock_gate_obs_pin", "clock_gate_out_pin", "three_state")
QUOTED = {"direction": False, "clock": True, "clock_gate_clock_pin": False,
          "clock_gate_enable_pin": False, "clock_gate_test_pin": False,
          "clock_gate_obs_pin": False, "clock_gate_out_pin": False}
TABLE_ORDER = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
TRANSITIONS = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
STATE_GROUPS = ("ff", "latch")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


class WriterError(ReflopError):
    pass


def _number(value):
    return f"{value:.8g}"


def _list(values):
    return ", ".join(_number(value) for value in values)


def _quote(text):
    text = str(text).strip().strip('"')
    return f'"{text}"'


def template_name(rows, columns):
    return f"reflop_delay_{rows}x{columns}"


def power_template_name(rows, columns):
    """columns is 0 for an input pin's table, which has no load index."""
    if columns:
        return f"reflop_power_{rows}x{columns}"
    return f"reflop_power_{rows}"


def _placeholders(count):
    return ", ".join(str(k + 1) for k in range(count))


def _templates(sizes):
    lines = []
    for rows, columns in sorted(sizes):
        lines += [f"    lu_table_template ({template_name(rows, columns)}) {{",
                  f"        variable_1 : {DELAY_VARIABLES[0]};",
                  f"        variable_2 : {DELAY_VARIABLES[1]};",
                  f"        index_1(\"{_placeholders(rows)}\");",
                  f"        index_2(\"{_placeholders(columns)}\");",
                  "    }"]
    return "\n".join(lines)


def _power_templates(sizes):
    lines = []
    for rows, columns in sorted(sizes):
        lines += [f"    power_lut_template ({power_template_name(rows, columns)}) {{",
                  f"        variable_1 : {POWER_VARIABLES[0]};"]
        if columns:
            lines.append(f"        variable_2 : {POWER_VARIABLES[1]};")
        lines.append(f"        index_1(\"{_placeholders(rows)}\");")
        if columns:
            lines.append(f"        index_2(\"{_placeholders(columns)}\");")
        lines.append("    }")
    return "\n".join(lines)


def _table(name, template, index_1, index_2, rows, indent):
    """With an empty index_2, rows holds the single row of a one-dimensional table."""
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}    index_1("{_list(index_1)}");']
    if index_2:
        lines.append(f'{pad}    index_2("{_list(index_2)}");')
    body = [f'"{_list(row)}"' for row in rows]
    lines.append(f"{pad}    values(" + f", \\\n{pad}           ".join(body) + ");")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def _pin_attributes(kit_pin, indent):
    pad = " " * indent
    lines = []
    keys = [key for key in kit_pin.attributes if key in PIN_ATTRIBUTES]
    if kit_pin.clock and "clock" not in keys:
        keys.append("clock")
    for key in keys:
        value = "true" if key == "clock" and kit_pin.clock else kit_pin.attributes[key]
        value = str(value).strip().strip('"')
        if QUOTED.get(key, True):
            lines.append(f'{pad}{key} : "{value}";')
        else:
            lines.append(f"{pad}{key} : {value};")
    return lines


def _group(kind, group, indent):
    pad = " " * indent
    names = ", ".join(_quote(name) for name in group.get("names", []))
    lines = [f"{pad}{kind} ({names}) {{"]
    for key, value in group.items():
        if key == "names":
            continue
        lines.append(f"{pad}    {key} : {_quote(value)};")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def _leakage(states, header, indent):
    pad = " " * indent
    powers = [state.power / header.leakage_scale for state in states]
    lines = []
    for state, power in zip(states, powers):
        lines += [f"{pad}leakage_power () {{", f"{pad}    value : {_number(power)};"]
        if state.when:
            lines.append(f'{pad}    when : "{state.when}";')
        lines.append(f"{pad}}}")
    if powers:
        lines.append(f"{pad}cell_leakage_power : {_number(sum(powers) / len(powers))};")
    return lines


def _internal_power(cell, table, header, indent):
    pad = " " * indent
    index_1 = [slew / header.time_scale for slew in table.index_1]
    index_2 = [load / header.cap_scale for load in table.index_2]
    template = power_template_name(len(index_1), len(index_2))
    columns = max(len(index_2), 1)
    scale = header.energy_scale
    lines = [f"{pad}internal_power () {{"]
    if table.related_pin:
        lines.append(f'{pad}    related_pin : "{table.related_pin}";')
    if table.when:
        lines.append(f'{pad}    when : "{table.when}";')
    if table.rise is None and table.fall is None:
        raise WriterError(f"{cell}: internal_power of pin {table.pin} has neither rise nor fall energy")
    for kind, energies in (("rise_power", table.rise), ("fall_power", table.fall)):
        # an edge the arc never makes (the rise of a clear arc) has no table
        if energies is None:
            continue
        if len(energies) != len(index_1) or any(len(row) != columns for row in energies):
            raise WriterError(f"{cell}: {kind} of pin {table.pin} is not {len(index_1)} by {columns}")
        rows = [[value / scale for value in row] for row in energies]
        if not index_2:
            rows = [[row[0] for row in rows]]
        lines.append(_table(kind, template, index_1, index_2, rows, indent + 4))
    lines.append(f"{pad}}}")
    return lines


def _arc_tables(cell, table):
    """The table names to write for one arc, in the kit's order."""
    where = f"{cell}: {table.timing_type} arc from {table.related_pin} to {table.pin}"
    names = set(table.values)
    unknown = sorted(names - set(TABLE_ORDER))
    if unknown:
        raise WriterError(f"{where} holds tables {', '.join(unknown)} that are not delay or transition tables")
    if not names & set(TRANSITIONS):
        raise WriterError(f"{where} has neither cell_rise nor cell_fall")
    for delay, transition in TRANSITIONS.items():
        if (delay in names) != (transition in names):
            present, absent = (delay, transition) if delay in names else (transition, delay)
            raise WriterError(f"{where} has {present} without {absent}")
    return [name for name in TABLE_ORDER if name in names]


def load_index(table, kind):
    """A table's own load index where it has one (a predicted table is written on the base's index
    times its own k), else its arc's."""
    return getattr(table, "indexes", {}).get(kind, table.index_2)


def slew_index(table, kind):
    """A table's own slew index where it has one (a predicted table adds m times the base's slews), else
    its arc's."""
    return getattr(table, "slews", {}).get(kind, table.index_1)


def _timing(cell, table, header, indent):
    pad = " " * indent
    lines = [f"{pad}timing () {{", f'{pad}    related_pin : "{table.related_pin}";']
    if table.timing_sense:
        lines.append(f"{pad}    timing_sense : {table.timing_sense};")
    lines.append(f"{pad}    timing_type : {table.timing_type};")
    if table.when:
        lines.append(f'{pad}    when : "{table.when}";')
    for kind in _arc_tables(cell, table):
        index_1 = [slew / header.time_scale for slew in slew_index(table, kind)]
        index_2 = [load / header.cap_scale for load in load_index(table, kind)]
        template = template_name(len(index_1), len(index_2))
        values = table.values[kind]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise WriterError(f"{cell}: {kind} of {table.related_pin} to {table.pin} "
                              f"is not {len(index_1)} by {len(index_2)}")
        rows = [[value / header.time_scale for value in row] for row in values]
        lines.append(_table(kind, template, index_1, index_2, rows, indent + 4))
    lines.append(f"{pad}}}")
    return lines


def _kit_order(kit_cell, tables):
    """Arcs of one pin in the order the kit cell gives them, any others after."""
    order = {(arc.pin, arc.related_pin, arc.timing_type, arc.when or ""): k for k, arc in enumerate(kit_cell.arcs)}
    return sorted(tables, key=lambda table: order.get((table.pin, table.related_pin, table.timing_type,
                                                       table.when or ""), len(order)))


def kit_load_range(kit_cell, header, tables):
    """The arc's tables on the kit's own load range: a base's extended index is for prediction only."""
    from reflop.characterise import arcs, cell as characterised

    arc = next((arc for arc in kit_cell.arcs if arc.is_delay and arc.pin == tables.pin
                and arc.related_pin == tables.related_pin and arc.timing_type == tables.timing_type
                and (arc.when or "") == tables.when), None)
    if arc is None:
        raise WriterError(f"{kit_cell.name}: the kit cell has no arc {tables.related_pin}->{tables.pin} "
                          f"{tables.timing_type}")
    _, loads = characterised.kit_index(header, arc, kit_cell.name)
    return arcs.within_loads(tables, min(loads), max(loads))


def cell_text(kit_cell, result, header):
    """One cell group; values come from the characterisation, structure from the kit cell."""
    time_scale, cap_scale = header.time_scale, header.cap_scale
    lines = [f'    cell ("{kit_cell.name}") {{']
    lines += _leakage(result.leakage, header, 8)
    if kit_cell.clock_gating_integrated_cell:
        lines.append(f"        clock_gating_integrated_cell : {_quote(kit_cell.clock_gating_integrated_cell)};")
    lines.append(f"        area : {_number(result.area)};")
    for kind in STATE_GROUPS:
        group = getattr(kit_cell, kind)
        if group:
            lines.append(_group(kind, group, 8))
    for name, group in sorted(kit_cell.pg_pins.items()):
        lines.append(f'        pg_pin ("{name}") {{')
        for key, value in group.items():
            quoted = key not in ("pg_type", "physical_connection")
            lines.append(f"            {key} : {_quote(value) if quoted else str(value).strip(chr(34))};")
        lines.append("        }")

    capacitance = {item.pin: item for item in result.capacitance}
    timing = {}
    for table in result.timing:
        timing.setdefault(table.pin, []).append(table)
    energy = {}
    for table in result.energy:
        energy.setdefault(table.pin, []).append(table)
    written = {name for name, pin in kit_cell.pins.items() if pin.direction != "internal"}
    for what, tables in (("energy", energy), ("timing", timing)):
        stray = sorted(set(tables) - written)
        if stray:
            raise WriterError(f"{kit_cell.name}: {what} tables for pins {', '.join(stray)} that are not written")

    for name, pin in kit_cell.pins.items():
        lines.append(f'        pin ("{name}") {{')
        lines += _pin_attributes(pin, 12)
        if pin.direction == "input":
            if name not in capacitance:
                raise WriterError(f"{kit_cell.name}: pin {name} has no measured capacitance")
            item = capacitance[name]
            rise, fall = item.rise / cap_scale, item.fall / cap_scale
            lines += [f"            capacitance : {_number((rise + fall) / 2)};",
                      f"            rise_capacitance : {_number(rise)};",
                      f"            fall_capacitance : {_number(fall)};"]
            slews = [slew / time_scale for table in result.timing for kind in table.values
                     for slew in slew_index(table, kind)]
            if slews:
                lines.append(f"            max_transition : {_number(max(slews))};")
        for table in energy.get(name, []):
            lines += _internal_power(kit_cell.name, table, header, 12)
        for table in _kit_order(kit_cell, timing.get(name, [])):
            lines += _timing(kit_cell.name, table, header, 12)
        if pin.direction == "output" and timing.get(name):
            loads = [load / cap_scale for table in timing[name] for kind in table.values
                     for load in load_index(table, kind)]
            lines.append(f"            max_capacitance : {_number(max(loads))};")
        lines.append("        }")

    if kit_cell.statetable:
        lines.append(_group("statetable", kit_cell.statetable, 8))
    lines.append("    }")
    return "\n".join(lines)


def header_text(header, library_name):
    text = header.text
    opening = re.match(r'\s*library\s*\(\s*"?[^)"]*"?\s*\)\s*\{', text)
    if not opening:
        raise WriterError(f"{header.path}: header does not open with library (...) {{")
    return f'library ("{library_name}") {{' + text[opening.end():].rstrip() + "\n"


def write_library(path, library_name, header, cells, note):
    """cells: list of (kit cell structure, characterisation result)."""
    sizes = {(len(slew_index(table, kind)), len(load_index(table, kind))) for _, result in cells
             for table in result.timing for kind in table.values}
    power_sizes = {(len(table.index_1), len(table.index_2)) for _, result in cells for table in result.energy}
    parts = [f"/* {line} */" for line in note.splitlines()]
    parts.append(header_text(header, library_name))
    parts.append(_templates(sizes))
    if power_sizes:
        parts.append(_power_templates(power_sizes))
    for kit_cell, result in cells:
        parts.append(cell_text(kit_cell, result, header))
    parts.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts) + "\n")
    return path
