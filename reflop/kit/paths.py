"""Where the kit's files lie."""

import os
import re
from pathlib import Path

from reflop.errors import ReflopError

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"


class KitError(ReflopError):
    """A kit file is missing or unreadable, or the kit lacks what was asked for."""


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def library_dir():
    return pdk_root() / "libs.ref" / LIBRARY


def liberty_path(corner):
    return library_dir() / "lib" / f"{LIBRARY}__{corner}.lib"


def spice_path():
    return library_dir() / "spice" / f"{LIBRARY}.spice"


def mag_path(cell):
    return library_dir() / "mag" / f"{full_name(cell)}.mag"


def magicrc_path():
    return pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"


def models_path():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def require(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


def corner_conditions(corner):
    """Process section, temperature and supply from a corner name such as tt_025C_1v80."""
    match = CORNER.match(corner)
    if not match:
        raise KitError(f"corner name not understood: {corner!r} (expected e.g. tt_025C_1v80)")
    process, negative, degrees, volts, hundredths = match.groups()
    temperature = -int(degrees) if negative else int(degrees)
    return process, temperature, int(volts) + int(hundredths) / 100
