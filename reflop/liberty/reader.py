"""Structure, indices and units of the kit's Liberty, without any table values."""

import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from liberty.parser import ExceptionWithLineNum, LibertyParser
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, WithUnit

from reflop.kit.paths import KitError, full_name, liberty_path, require


class LibertyError(KitError):
    """A kit Liberty file is missing, garbled or lacks what was asked for."""


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

CONSTRAINT_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "nochange_", "non_seq_")
CONSTRAINT_TYPES = ("min_pulse_width", "minimum_period")

PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class OperatingConditions(NamedTuple):
    name: str
    voltage: float
    process: float
    temperature: float


@dataclass
class Header:
    path: Path
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    voltage_maps: dict
    templates: dict
    text: str = field(repr=False)

    @property
    def time_scale(self):
        return _scale(self.time_unit, "s", self.path, "time_unit")

    @property
    def cap_scale(self):
        number, unit = self.capacitive_load_unit
        return number * _scale("1" + unit, "f", self.path, "capacitive_load_unit")

    @property
    def leakage_scale(self):
        return _scale(self.leakage_power_unit, "W", self.path, "leakage_power_unit")

    @property
    def voltage_scale(self):
        return _scale(self.voltage_unit, "V", self.path, "voltage_unit")

    @property
    def energy_scale(self):
        """Joules in the energy unit of internal power, capacitive_load_unit times voltage_unit squared."""
        return self.cap_scale * self.voltage_scale ** 2


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None
    clock: bool
    state_function: str | None
    internal_node: str | None
    max_transition: float | None
    max_capacitance: float | None
    related_power_pin: str | None
    related_ground_pin: str | None
    attributes: dict


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict
    attributes: dict = field(default_factory=dict)

    @property
    def is_delay(self):
        if self.timing_type in CONSTRAINT_TYPES:
            return False
        return not self.timing_type.startswith(CONSTRAINT_PREFIXES)


@dataclass
class Cell:
    name: str
    area: float
    footprint: str | None
    pins: dict
    pg_pins: dict
    ff: dict | None
    latch: dict | None
    statetable: dict | None
    arcs: list
    leakage_whens: list
    power_grids: dict
    clock_gating_integrated_cell: str | None
    attributes: dict
    text: str = field(repr=False)


# Text scanning

STRING = r'"[^"\\]*(?:\\.[^"\\]*)*"'
COMMENT = r"/\*.*?\*/|//[^\n]*"

TOKEN = re.compile(
    rf'[^"/{{}}]*(?:(?P<string>{STRING})|(?P<comment>{COMMENT})|(?P<brace>[{{}}])|(?P<open>/\*|")|/)',
    re.S,
)
GROUP_HEAD = re.compile(r"([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\Z")
COMMENTS_ONLY = re.compile(rf"(?P<string>{STRING})|{COMMENT}", re.S)

# Every values(...) statement is cut out before parsing. Only a list of quoted rows
# is taken, and any other values statement is reported as garbled because the
# parser would accept it and nothing downstream looks at it again.
VALUES = re.compile(
    rf'(?P<keep>{STRING}|{COMMENT})'
    rf'|[ \t]*\bvalues\s*\((?:\s|\\|,|{STRING})*\)[ \t]*;?[ \t]*\n?'
    rf'|(?P<bad>\bvalues\s*\()',
    re.S,
)


class _Index(NamedTuple):
    path: Path
    text: str
    library_start: int
    header_end: int
    cells: dict


def _line(text, position):
    return text.count("\n", 0, position) + 1


def _line_start(text, position):
    start = text.rfind("\n", 0, position) + 1
    return start if start == position or text[start:position].isspace() else position


def _without_comments(text):
    return COMMENTS_ONLY.sub(lambda match: match.group("string") or " ", text)


def _source(source):
    if isinstance(source, Path):
        return source
    if source.endswith(".lib") or os.sep in source:
        return Path(source)
    return liberty_path(source)


def _stamp(source):
    path = _source(source)
    try:
        require(path, "Liberty file")
    except KitError as error:
        raise LibertyError(str(error)) from None
    status = path.stat()
    return path.resolve(), status.st_mtime_ns, status.st_size


@lru_cache(maxsize=4)
def _index(path, modified, size):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not a readable Liberty text file ({error})") from None

    depth = 0
    library_start = library_end = header_end = None
    segment = 0
    cells = {}
    cell = None

    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "open":
            what = "string" if match.group("open") == '"' else "comment"
            raise LibertyError(f"{path}: unterminated {what} at line {_line(text, match.start(kind))}")
        if kind != "brace":
            continue
        position = match.start(kind)

        if text[position] == "{":
            if depth == 0:
                if library_start is not None:
                    raise LibertyError(f"{path}: a second group follows the library at line {_line(text, position)}")
                head = GROUP_HEAD.search(text, 0, position)
                if not head or head.group(1) != "library" or _without_comments(text[:head.start()]).strip():
                    raise LibertyError(f"{path}: not a Liberty file, it does not begin with a library group")
                library_start = head.start()
            elif depth == 1:
                head = GROUP_HEAD.search(text, segment, position)
                if not head:
                    raise LibertyError(f"{path}: unreadable group head before line {_line(text, position)}")
                if head.group(1) == "cell":
                    name = head.group(2).strip().strip('"')
                    start = _line_start(text, head.start())
                    if name in cells:
                        raise LibertyError(f"{path}: cell {name} is defined twice")
                    if header_end is None:
                        header_end = start
                    cell = name, start
            depth += 1
            segment = position + 1
            continue

        depth -= 1
        if depth < 0:
            raise LibertyError(f"{path}: unbalanced braces, extra '}}' at line {_line(text, position)}")
        if depth == 1 and cell is not None:
            cells[cell[0]] = (cell[1], position + 1)
            cell = None
        if depth == 0:
            library_end = position
        segment = position + 1

    if library_start is None:
        raise LibertyError(f"{path}: not a Liberty file, no library group found")
    if depth:
        raise LibertyError(f"{path}: cut short, {depth} group(s) still open at end of file")
    if _without_comments(text[library_end + 1:]).strip(" \t\r\n;"):
        raise LibertyError(f"{path}: text follows the library group at line {_line(text, library_end)}")
    if header_end is None:
        header_end = _line_start(text, library_end)
    return _Index(path, text, library_start, header_end, cells)


@lru_cache(maxsize=256)
def _cut(stamp, cell):
    index = _index(*stamp)
    text = index.text
    header = text[index.library_start:index.header_end]
    header_line = _line(text, index.library_start)
    if cell is None:
        return header, header_line, None, None
    if cell not in index.cells:
        raise LibertyError(f"{index.path}: the library has no cell {cell}")
    start, end = index.cells[cell]
    return header, header_line, text[start:end], _line(text, start)


class _MalformedValues(LibertyError):
    pass


def _strip_values(text, keep_lines):
    def replace(match):
        if match.group("keep") is not None:
            return match.group("keep")
        if match.group("bad") is not None:
            raise _MalformedValues(match.start())
        return "\n" * match.group().count("\n") if keep_lines else ""

    return VALUES.sub(replace, text)


# Parsing

def _describe(error):
    if isinstance(error, UnexpectedToken):
        found = error.actual
        if isinstance(found, list):
            found = "".join(found)
        expected = error.expected
        if isinstance(expected, list):
            expected = repr("".join(expected))
        return f"expected {expected}, found {found!r}" if found else f"expected {expected} before the end"
    if isinstance(error, UnexpectedEndOfFile):
        return "unexpected end of text"
    return str(error) or type(error).__name__


def _parse(path, what, pieces):
    text = ""
    origins = []
    for piece, first_line in pieces:
        origins.append((text.count("\n") + 1, first_line))
        try:
            text += _strip_values(piece, keep_lines=True)
        except _MalformedValues as error:
            line = first_line + piece.count("\n", 0, error.args[0])
            raise LibertyError(f"{path}: cannot parse {what}, malformed values statement at line {line}") from None
    text += "\n}\n"

    try:
        library = LibertyParser().parse_liberty(text)
    except ExceptionWithLineNum as error:
        line = error.line_num + 1
        start, first = max(origin for origin in origins if origin[0] <= line)
        raise LibertyError(f"{path}: cannot parse {what} near line {first + line - start} ({_describe(error.e)})") from None
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse {what} ({_describe(error)})") from None

    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def _text(value):
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _float(text):
    try:
        number = float(text)
    except (TypeError, ValueError):
        return None
    return number if math.isfinite(number) else None


class _Reader:
    def __init__(self, path, where=""):
        self.path = path
        self.where = where

    def fail(self, *parts):
        message = " ".join(part for part in (self.where, *parts) if part)
        raise LibertyError(f"{self.path}: {message}")

    def simple(self, group, label):
        attributes = {}
        for attribute in group.attributes:
            if isinstance(attribute.value, list):
                continue
            if attribute.name in attributes:
                self.fail(label, f"gives {attribute.name} twice")
            attributes[attribute.name] = _text(attribute.value)
        return attributes

    def required(self, attributes, key, label):
        if key not in attributes:
            self.fail(label, f"has no {key}")
        return attributes[key]

    def number(self, attributes, key, label, optional=False):
        if optional and key not in attributes:
            return None
        value = _float(self.required(attributes, key, label))
        if value is None:
            self.fail(label, f"{key} is not a number: {attributes[key]!r}")
        return value

    def flag(self, attributes, key, label):
        value = attributes.get(key, "false").lower()
        if value not in ("true", "false"):
            self.fail(label, f"{key} is neither true nor false: {value!r}")
        return value == "true"

    def index(self, group, key, label):
        found = group.get_attributes(key)
        if not found:
            return None
        if len(found) > 1:
            self.fail(label, f"gives {key} twice")
        parts = found[0] if isinstance(found[0], list) else [found[0]]
        joined = ",".join(_text(part) for part in parts).replace("\\\n", " ")
        numbers = [_float(item) for item in joined.split(",")]
        if None in numbers:
            self.fail(label, f"{key} is not a list of numbers: {joined!r}")
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            self.fail(label, f"{key} does not rise: {joined!r}")
        return numbers

    def indices(self, group, label):
        grid = {}
        for key in ("index_1", "index_2", "index_3", "index_4"):
            numbers = self.index(group, key, label)
            if numbers is not None:
                grid[key] = numbers
        return grid

    def argument(self, group, label):
        if not group.args:
            self.fail(label, "has no name")
        return _text(group.args[0])


# Header

def _scale(unit, base, path, attribute):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", unit)
    if match:
        number, name = match.groups()
        prefix = name[:-len(base)]
        if name[-len(base):].lower() == base.lower() and prefix in PREFIXES:
            return float(number) * PREFIXES[prefix]
    raise LibertyError(f"{path}: {attribute} {unit!r} is not a unit of {base}")


def _load_unit(reader, library):
    loads = library.get_attributes("capacitive_load_unit")
    if len(loads) != 1:
        reader.fail("library has", "no" if not loads else "more than one", "capacitive_load_unit")
    load = loads[0]
    number = _float(load[0]) if len(load) == 2 else None
    if number is None:
        reader.fail(f"library capacitive_load_unit is malformed: {load!r}")
    return number, _text(load[1])


def _operating_conditions(reader, attributes, library):
    name = reader.required(attributes, "default_operating_conditions", "library")
    groups = [group for group in library.get_groups("operating_conditions") if reader.argument(group, "operating_conditions") == name]
    if len(groups) != 1:
        reader.fail(f"library has no single operating_conditions group named {name}")
    label = f"operating_conditions {name}"
    conditions = reader.simple(groups[0], label)
    return OperatingConditions(
        name,
        reader.number(conditions, "voltage", label),
        reader.number(conditions, "process", label),
        reader.number(conditions, "temperature", label),
    )


def _voltage_maps(reader, library):
    maps = {}
    for entry in library.get_attributes("voltage_map"):
        volts = _float(entry[1]) if len(entry) == 2 else None
        if volts is None:
            reader.fail(f"library voltage_map is malformed: {entry!r}")
        maps[_text(entry[0])] = volts
    return maps


def _templates(reader, library):
    templates = {}
    for kind in TEMPLATE_KINDS:
        for group in library.get_groups(kind):
            name = reader.argument(group, kind)
            label = f"{kind} {name}"
            variables = reader.simple(group, label)
            grid = reader.indices(group, label)
            templates[name] = {
                "kind": kind,
                "variables": [variables[key] for key in sorted(variables) if key.startswith("variable_")],
                "indices": [grid[key] for key in sorted(grid)],
            }
    return templates


def _header(library, path, text):
    reader = _Reader(path)
    attributes = reader.simple(library, "library")
    units = {key: reader.required(attributes, key, "library") for key in UNITS}
    load = _load_unit(reader, library)

    # check the units now so that a bad one fails on reading rather than at first use
    _scale(units["time_unit"], "s", path, "time_unit")
    _scale(units["leakage_power_unit"], "W", path, "leakage_power_unit")
    _scale("1" + load[1], "f", path, "capacitive_load_unit")

    return Header(
        path=path,
        library_name=reader.argument(library, "library"),
        time_unit=units["time_unit"],
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        pulling_resistance_unit=units["pulling_resistance_unit"],
        capacitive_load_unit=load,
        thresholds={key: reader.number(attributes, key, "library") for key in THRESHOLDS},
        slew_derate=reader.number(attributes, "slew_derate_from_library", "library"),
        nom_voltage=reader.number(attributes, "nom_voltage", "library"),
        nom_temperature=reader.number(attributes, "nom_temperature", "library"),
        nom_process=reader.number(attributes, "nom_process", "library"),
        operating_conditions=_operating_conditions(reader, attributes, library),
        default_operating_conditions=attributes["default_operating_conditions"],
        voltage_maps=_voltage_maps(reader, library),
        templates=_templates(reader, library),
        text=text,
    )


def read_header(source):
    stamp = _stamp(source)
    text, first_line, _, _ = _cut(stamp, None)
    library = _parse(stamp[0], "the library header", [(text, first_line)])
    return _header(library, stamp[0], text)


# Cell

def _state_group(reader, cell, kind):
    groups = cell.get_groups(kind)
    if not groups:
        return None
    if len(groups) > 1:
        reader.fail(f"has {len(groups)} {kind} groups")
    group = groups[0]
    state = {"names": [_text(argument) for argument in group.args]}
    state.update(reader.simple(group, kind))
    if "table" in state:
        state["table"] = " ".join(state["table"].replace("\\\n", " ").split())
    return state


def _pin(reader, group, name):
    label = f"pin {name}"
    attributes = reader.simple(group, label)
    for key in list(attributes):
        if key in PIN_CAPACITANCES or key.endswith("_capacitance_range"):
            del attributes[key]
    return Pin(
        name=name,
        direction=reader.required(attributes, "direction", label),
        function=attributes.get("function"),
        clock=reader.flag(attributes, "clock", label),
        state_function=attributes.get("state_function"),
        internal_node=attributes.get("internal_node"),
        max_transition=reader.number(attributes, "max_transition", label, optional=True),
        max_capacitance=reader.number(attributes, "max_capacitance", label, optional=True),
        related_power_pin=attributes.get("related_power_pin"),
        related_ground_pin=attributes.get("related_ground_pin"),
        attributes=attributes,
    )


def _arc(reader, group, pin):
    label = f"pin {pin} timing group"
    attributes = reader.simple(group, label)
    related = reader.required(attributes, "related_pin", label)
    tables = {}
    for table in group.groups:
        if table.group_name in tables:
            reader.fail(label, f"has two {table.group_name} tables")
        entry = {"template": _text(table.args[0]) if table.args else None}
        entry.update(reader.indices(table, f"{label} {table.group_name}"))
        tables[table.group_name] = entry
    del attributes["related_pin"]
    return Arc(
        pin=pin,
        related_pin=related,
        timing_type=attributes.pop("timing_type", "combinational"),
        timing_sense=attributes.pop("timing_sense", None),
        when=attributes.pop("when", None),
        tables=tables,
        attributes=attributes,
    )


def _power_grids(reader, pins):
    grids = {}
    for name, group in pins:
        for power in group.get_groups("internal_power"):
            related = reader.simple(power, f"pin {name} internal_power").get("related_pin")
            for table in power.groups:
                grid = reader.indices(table, f"pin {name} internal_power {table.group_name}")
                if grid and grids.setdefault((name, related), grid) != grid:
                    reader.fail(f"pin {name} internal_power tables for {related} disagree in their indices")
    return grids


def _cell(library, path, name, text):
    reader = _Reader(path, f"cell {name}")
    groups = library.get_groups("cell")
    if len(groups) != 1 or reader.argument(groups[0], "") != name:
        reader.fail("did not parse to exactly that cell")
    cell = groups[0]
    attributes = reader.simple(cell, "")

    pins = [(reader.argument(group, "pin"), group) for group in cell.get_groups("pin")]
    pg_pins = {}
    for group in cell.get_groups("pg_pin"):
        pin = reader.argument(group, "pg_pin")
        pg_pins[pin] = reader.simple(group, f"pg_pin {pin}")
    whens = [reader.simple(group, "leakage_power").get("when") for group in cell.get_groups("leakage_power")]

    return Cell(
        name=name,
        area=reader.number(attributes, "area", ""),
        footprint=attributes.get("cell_footprint"),
        pins={pin: _pin(reader, group, pin) for pin, group in pins},
        pg_pins=pg_pins,
        ff=_state_group(reader, cell, "ff"),
        latch=_state_group(reader, cell, "latch"),
        statetable=_state_group(reader, cell, "statetable"),
        arcs=[_arc(reader, timing, pin) for pin, group in pins for timing in group.get_groups("timing")],
        leakage_whens=whens,
        power_grids=_power_grids(reader, pins),
        clock_gating_integrated_cell=attributes.get("clock_gating_integrated_cell"),
        attributes=attributes,
        text=_strip_values(text, keep_lines=False),
    )


def read_cell(source, cell):
    stamp = _stamp(source)
    name = full_name(cell)
    header, header_line, text, cell_line = _cut(stamp, name)
    library = _parse(stamp[0], f"cell {name}", [(header, header_line), (text, cell_line)])
    return _cell(library, stamp[0], name, text)
