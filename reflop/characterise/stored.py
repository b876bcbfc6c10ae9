"""Characterisation results kept in the repository, and the proof that they are still current.

CI characterises a fixed sample of cells afresh. The others (the reset, scan and enable flops,
whose full method takes most of the flow's ngspice time) are characterised by `make full-check`,
and their stored results are committed with the digest of everything that made them. CI writes
their Liberty from those results, maps and signs them off, and refuses results whose digest no
longer matches.
"""

import hashlib
import json
import shutil
from pathlib import Path

from reflop.errors import ReflopError
from reflop.files import write_atomic
from reflop.kit import models, paths
from reflop.characterise import results, runner

PACKAGE = Path(__file__).resolve().parent.parent
# every module that characterise/cell.py imports, and the decks; the Liberty writer, reports and the
# sweep do not decide a kit cell's stored results (tests/test_stored.py checks the list against the imports)
SOURCES = ("__init__.py", "errors.py", "files.py",
           "characterise/__init__.py", "characterise/arcs.py", "characterise/bench.py", "characterise/cell.py",
           "characterise/energy.py", "characterise/leakage.py", "characterise/pincap.py", "characterise/power.py",
           "characterise/refinement.py", "characterise/results.py", "characterise/runner.py",
           "characterise/states.py", "characterise/stimulus.py", "characterise/stored.py",
           "decks/*.py", "decks/*.sp", "kit/*.py", "kit/*.tcl", "netlist/*.py",
           "liberty/__init__.py", "liberty/boolean.py", "liberty/reader.py")
PROVENANCE = "provenance.json"


class StoredError(ReflopError):
    pass


def sources_digest(package=PACKAGE):
    """SHA-256 over the names and bytes of SOURCES, in a fixed order."""
    digest = hashlib.sha256()
    files = sorted({path for pattern in SOURCES for path in Path(package).glob(pattern)})
    if not files:
        raise StoredError(f"no characteriser source found under {package}")
    for path in files:
        digest.update(str(path.relative_to(package)).encode())
        digest.update(b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def models_digest(corner, work):
    """SHA-256 over the device-model files that the decks of the corner include, in the order read.

    Files are named relative to the kit's root, so that a kit installed elsewhere gives the same digest.
    """
    section = paths.corner_conditions(corner)[0]
    section_file = models.write_section(section, Path(work) / "spice")
    included = runner.included_files(section_file)[1:]
    if not included:
        raise StoredError(f"{section_file} includes no device-model file")
    digest = hashlib.sha256(section.encode())
    root = paths.pdk_root().resolve()
    for path in included:
        name = path.relative_to(root) if path.is_relative_to(root) else path
        digest.update(b"\0" + str(name).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def inputs_digest(corner, work):
    """The digests of what the kit gives a characterisation besides the netlist: the device models
    that the decks include and the corner's Liberty (thresholds, slew derate, index and arcs)."""
    return {"models": models_digest(corner, work),
            "liberty": file_digest(paths.require(paths.liberty_path(corner), "kit Liberty"))}


INPUTS = {"models": "the device models that the decks include", "liberty": "the kit Liberty of the corner"}


def provenance(cells, corner, work):
    """What made the stored results of cells: sources, ngspice, each cell's netlist.

    The sources are those recorded when each cell was characterised, and must be today's, so that
    old results cannot be kept under new code.
    """
    netlists, made = {}, {}
    today = sources_digest()
    inputs = inputs_digest(corner, work)
    for cell in cells:
        result = results.load(cell, corner, work)
        if result.sources != today:
            raise StoredError(f"{result.cell}: characterised by other code than today's (commit {result.commit}); "
                              "characterise it again before it is kept")
        for key, what in INPUTS.items():
            if result.inputs.get(key) != inputs[key]:
                raise StoredError(f"{result.cell}: {what} changed since it was characterised "
                                  f"(commit {result.commit}); characterise it again before it is kept")
        netlists[paths.full_name(cell)] = file_digest(result.netlist)
        made[paths.full_name(cell)] = result.commit
    return {"corner": corner, "commit": made, "sources": today, **inputs, "ngspice": runner.ngspice_version(),
            "netlists": netlists}


def save(cells, corner, work, folder):
    """Copy the stored results of cells from work into folder, with their provenance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = provenance(cells, corner, work)
    for cell in cells:
        result = results.load(cell, corner, work)
        if not result.checked:
            raise StoredError(f"{result.cell}: its grid still misses between points, so it is not kept")
        shutil.copyfile(results.path_of(cell, corner, work), folder / results.path_of(cell, corner, work).name)
    write_atomic(folder / PROVENANCE, json.dumps(made, indent=1) + "\n")
    return folder


def restore(cells, corner, work, folder, netlist_of):
    """Copy stored results from folder into work once they are shown current.

    netlist_of(cell) gives the netlist the current code makes for the cell. Fails when the
    characteriser's sources, ngspice or a netlist differ from those that made the results.
    """
    folder = Path(folder)
    try:
        made = json.loads((folder / PROVENANCE).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StoredError(f"{folder / PROVENANCE}: unreadable ({error})") from None
    rerun = "run make full-check and commit its stored results again"
    if made.get("corner") != corner:
        raise StoredError(f"{folder}: results of {made.get('corner')}, not {corner}")
    if made.get("sources") != sources_digest():
        raise StoredError(f"{folder}: the characteriser changed since these results were made "
                          f"({made.get('commit')}); {rerun}")
    inputs = inputs_digest(corner, work)
    for key, what in INPUTS.items():
        if made.get(key) != inputs[key]:
            raise StoredError(f"{folder}: {what} changed since these results were made ({made.get('commit')}); "
                              f"{rerun}")
    if made.get("ngspice") != runner.ngspice_version():
        raise StoredError(f"{folder}: made with {made.get('ngspice')}, not {runner.ngspice_version()}; {rerun}")
    restored = []
    for cell in cells:
        name = paths.full_name(cell)
        if name not in made.get("netlists", {}):
            raise StoredError(f"{folder}: no stored results of {name}")
        if file_digest(netlist_of(cell)) != made["netlists"][name]:
            raise StoredError(f"{folder}: the netlist of {name} differs from the one characterised; {rerun}")
        target = results.path_of(cell, corner, work)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / target.name, target)
        results.load(cell, corner, work)
        restored.append(target)
    return restored
