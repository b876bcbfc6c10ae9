"""Flat SPICE subcircuits as written by the kit and by Magic's ext2spice."""

import re
from collections import namedtuple
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from reflop.errors import ReflopError


class NetlistError(ReflopError):
    """A netlist is missing, garbled, or lacks the subcircuit asked for."""


SCALES = {
    "t": Decimal("1e12"),
    "g": Decimal("1e9"),
    "meg": Decimal("1e6"),
    "k": Decimal("1e3"),
    "m": Decimal("1e-3"),
    "u": Decimal("1e-6"),
    "n": Decimal("1e-9"),
    "p": Decimal("1e-12"),
    "f": Decimal("1e-15"),
}

NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE
)

# Magic's order for the geometry parameters
MAGIC_ORDER = ("ad", "pd", "as", "ps", "w", "l")


def parse_value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise NetlistError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()

    # Decimal keeps 650000u and 0.65 on exactly the same float
    value = Decimal(mantissa)
    if suffix:
        value *= SCALES[suffix.lower()]
    return float(value)


def format_value(value, suffix=""):
    """Shortest text that reads back as the same float."""
    if value == 0:
        return "0"
    scaled = Decimal(repr(value)) / SCALES[suffix] if suffix else Decimal(repr(value))
    text = format(scaled.normalize(), "f")
    if len(text) > 16:
        text = repr(float(scaled))
    return text + suffix


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict = field(default_factory=dict)

    @property
    def channel(self):
        return frozenset((self.drain, self.source))

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    def text(self):
        names = [key for key in MAGIC_ORDER if key in self.params]
        names += [key for key in self.params if key not in MAGIC_ORDER]
        params = " ".join(f"{key}={format_value(self.params[key])}" for key in names)
        nets = f"{self.drain} {self.gate} {self.source} {self.bulk}"
        return f"{self.name} {nets} {self.model} {params}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float

    def text(self):
        return f"{self.name} {self.a} {self.b} {format_value(self.farads, 'f')}"


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.text() for device in self.devices]
        lines += [capacitor.text() for capacitor in self.capacitors]
        lines.append(".ends")
        return "\n".join(lines) + "\n"


Line = namedtuple("Line", "number tokens")


def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0]


def logical_lines(text, label):
    """Join '+' continuations and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = strip_comment(raw).strip()
        if not body:
            continue
        if body.startswith("+"):
            if not lines:
                raise NetlistError(f"{label}:{number}: continuation line with nothing to continue")
            lines[-1].tokens.extend(body[1:].split())
            continue
        lines.append(Line(number, body.split()))
    return lines


def read_device(line, label):
    name = line.tokens[0]
    nets = []
    params = {}
    for token in line.tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{label}:{line.number}: {name}: bad parameter {token!r}")
            try:
                params[key.lower()] = parse_value(value)
            except NetlistError as error:
                raise NetlistError(f"{label}:{line.number}: {name}: {error}") from None
        elif params:
            raise NetlistError(f"{label}:{line.number}: {name}: {token!r} follows the parameters")
        else:
            nets.append(token)

    if len(nets) != 5:
        raise NetlistError(
            f"{label}:{line.number}: {name}: expected drain gate source bulk and a model,"
            f" found {len(nets)} names"
        )
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{label}:{line.number}: {name}: no {key}= parameter")
    drain, gate, source, bulk, model = nets
    return Device(name, model, drain, gate, source, bulk, params)


def read_capacitor(line, label):
    if len(line.tokens) != 4:
        raise NetlistError(
            f"{label}:{line.number}: {line.tokens[0]}: expected two nets and a value"
        )
    name, a, b, value = line.tokens
    try:
        farads = parse_value(value)
    except NetlistError as error:
        raise NetlistError(f"{label}:{line.number}: {name}: {error}") from None
    return Capacitor(name, a, b, farads)


def read_subckt(path_or_text, name):
    """The subcircuit called name, from a file or from netlist text."""
    if isinstance(path_or_text, Path) or "\n" not in path_or_text:
        path = Path(path_or_text)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read netlist {path}: {error}") from None
        label = str(path)
    else:
        text = path_or_text
        label = "<text>"

    lines = logical_lines(text, label)

    # find the header
    start = None
    for index, line in enumerate(lines):
        keyword = line.tokens[0].lower()
        if keyword == ".subckt" and len(line.tokens) > 1 and line.tokens[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"{label}: no subcircuit {name}")
    header = lines[start]
    ports = tuple(header.tokens[2:])
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise NetlistError(f"{label}:{header.number}: subcircuit parameters are not handled")

    # body
    subckt = Subckt(header.tokens[1], ports)
    for line in lines[start + 1:]:
        keyword = line.tokens[0].lower()
        if keyword == ".ends":
            return subckt
        if keyword in (".subckt", ".end"):
            break
        if keyword[0] in "xm":
            subckt.devices.append(read_device(line, label))
        elif keyword[0] == "c":
            subckt.capacitors.append(read_capacitor(line, label))
        else:
            raise NetlistError(
                f"{label}:{line.number}: {line.tokens[0]}: element not handled in a flat cell"
            )
    raise NetlistError(f"{label}:{header.number}: subcircuit {name} has no .ends")
