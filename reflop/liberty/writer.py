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
    for key in PIN_ATTRIBUTES:
        value = kit_pin.attributes.get(key)
        if key == "clock" and kit_pin.clock:
            value = "true"
        if value is None:
            continue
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
    for kind, energies in (("rise_power", table.rise), ("fall_power", table.fall)):
        if len(energies) != len(index_1) or any(len(row) != columns for row in energies):
            raise WriterError(f"{cell}: {kind} of pin {table.pin} is not {len(index_1)} by {columns}")
        rows = [[value / scale for value in row] for row in energies]
        if not index_2:
            rows = [[row[0] for row in rows]]
        lines.append(_table(kind, template, index_1, index_2, rows, indent + 4))
    lines.append(f"{pad}}}")
    return lines


def cell_text(kit_cell, result, header):
    """One cell group; values come from the characterisation, structure from the kit cell."""
    time_scale, cap_scale = header.time_scale, header.cap_scale
    lines = [f'    cell ("{kit_cell.name}") {{', f"        area : {_number(result.area)};"]
    lines += _leakage(result.leakage, header, 8)
    for kind in ("ff", "latch"):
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
    stray = sorted(set(energy) - written)
    if stray:
        raise WriterError(f"{kit_cell.name}: energy tables for pins {', '.join(stray)} that are not written")

    for name, pin in kit_cell.pins.items():
        if pin.direction == "internal":
            continue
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
            slews = [slew / time_scale for table in result.timing for slew in table.index_1]
            if slews:
                lines.append(f"            max_transition : {_number(max(slews))};")
        for table in energy.get(name, []):
            lines += _internal_power(kit_cell.name, table, header, 12)
        for table in timing.get(name, []):
            lines.append("            timing () {")
            lines.append(f'                related_pin : "{table.related_pin}";')
            if table.timing_sense:
                lines.append(f"                timing_sense : {table.timing_sense};")
            lines.append(f"                timing_type : {table.timing_type};")
            if table.when:
                lines.append(f'                when : "{table.when}";')
            index_1 = [slew / time_scale for slew in table.index_1]
            index_2 = [load / cap_scale for load in table.index_2]
            template = template_name(len(index_1), len(index_2))
            for kind in TABLE_ORDER:
                rows = [[value / time_scale for value in row] for row in table.values[kind]]
                lines.append(_table(kind, template, index_1, index_2, rows, 16))
            lines.append("            }")
        if pin.direction == "output" and timing.get(name):
            loads = [load / cap_scale for table in timing[name] for load in table.index_2]
            lines.append(f"            max_capacitance : {_number(max(loads))};")
        lines.append("        }")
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
    sizes = {(len(table.index_1), len(table.index_2)) for _, result in cells for table in result.timing}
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
