"""Capacitance extraction of kit cells with Magic."""

import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from reflop.files import write_atomic
from reflop.kit.paths import (
    KitError,
    full_name,
    mag_path,
    magicrc_path,
    pdk_root,
    require,
    spice_path,
)
from reflop.netlist.spice import NetlistError, read_subckt

SCRIPT = Path(__file__).with_name("extract.tcl")
LOG_LINES = 20


def magic_program():
    program = shutil.which("magic")
    if program is None:
        raise KitError("magic not found on PATH")
    return program


def magic_version(program):
    try:
        result = subprocess.run(
            [program, "--version"],
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except OSError as error:
        raise KitError(f"cannot run {program} --version: {error}") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise KitError(f"{program} --version failed: {result.stderr.strip()}")
    return version


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def input_key(mag, ports, version):
    lines = [
        f"mag {digest(mag)}",
        f"script {digest(SCRIPT)}",
        f"magic {version}",
        f"ports {' '.join(ports)}",
    ]
    return "\n".join(lines) + "\n"


def log_tail(log):
    return "\n".join(log.splitlines()[-LOG_LINES:])


def run_magic(name, mag, program, magicrc, scratch):
    shutil.copyfile(mag, scratch / mag.name)
    output = f"{name}.spice"

    # The kit's magicrc finds the technology through PDK_ROOT and MAGTYPE.
    environment = dict(os.environ)
    environment.update(
        PDK_ROOT=str(pdk_root().parent),
        MAGTYPE="mag",
        REFLOP_CELL=name,
        REFLOP_OUTPUT=output,
    )
    command = [program, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]

    # Magic falls back to reading commands from stdin when the script stops
    # early, so stdin is closed to make it exit instead of waiting.
    try:
        result = subprocess.run(
            command,
            cwd=scratch,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
    except OSError as error:
        raise KitError(f"cannot run magic: {error}") from None

    netlist = scratch / output
    if result.returncode != 0:
        raise KitError(
            f"magic failed on {name} (exit {result.returncode})\n{log_tail(result.stdout)}"
        )
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise KitError(f"magic wrote no netlist for {name}\n{log_tail(result.stdout)}")
    return netlist.read_text()


def tidy(text, name, version, ports):
    """Make Magic's netlist repeatable and give it the kit's port order."""
    lines = text.splitlines()

    # fixed title
    if lines and lines[0].startswith("*"):
        lines[0] = f"* {name} extracted by magic {version}, capacitance only"

    # port order
    header = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if header is None:
        raise KitError(f"magic netlist for {name} has no .subckt line")
    tokens = lines[header].split()
    if tokens[1:2] != [name]:
        raise KitError(f"magic netlist holds {' '.join(tokens[1:2]) or 'no cell'}, expected {name}")
    if tuple(tokens[2:]) != tuple(ports):
        if sorted(tokens[2:]) != sorted(ports):
            raise KitError(
                f"magic ports of {name} ({' '.join(tokens[2:])}) differ from the kit"
                f" netlist ({' '.join(ports)})"
            )
        lines[header] = " ".join([tokens[0], name, *ports])

    # Magic lists coupling capacitors in hash-table order, which changes from
    # run to run, so they are sorted by net pair and renumbered.
    places = [index for index, line in enumerate(lines) if line[:1] in ("C", "c")]
    capacitors = sorted((lines[index].split() for index in places), key=lambda fields: fields[1:])
    for number, (index, fields) in enumerate(zip(places, capacitors)):
        lines[index] = " ".join([f"C{number}", *fields[1:]])

    tidied = "\n".join(lines) + "\n"
    try:
        subckt = read_subckt(tidied, name)
    except NetlistError as error:
        raise KitError(f"magic netlist for {name} is unreadable: {error}") from None
    if not subckt.devices:
        raise KitError(f"magic netlist for {name} has no devices")
    return tidied


def extract(cell, out_dir=Path("build/extracted")):
    """Extracted netlist of a kit cell, reused while its inputs are unchanged."""
    name = full_name(cell)
    mag = require(mag_path(cell), f"layout of {name}")
    magicrc = require(magicrc_path(), "magic setup")
    try:
        kit = read_subckt(require(spice_path(), "kit netlist"), name)
    except NetlistError as error:
        raise KitError(str(error)) from None
    program = magic_program()
    version = magic_version(program)
    key = input_key(mag, kit.ports, version)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.spice"
    key_path = out_dir / f"{name}.spice.key"
    if target.is_file() and key_path.is_file() and key_path.read_text() == key:
        return target

    with tempfile.TemporaryDirectory(prefix="reflop-extract-") as scratch:
        text = run_magic(name, mag, program, magicrc, Path(scratch))
    text = tidy(text, name, version, kit.ports)

    # Drop the old key before the netlist is replaced, so a new netlist never
    # sits beside a stale key.
    key_path.unlink(missing_ok=True)
    write_atomic(target, text)
    write_atomic(key_path, key)
    return target
