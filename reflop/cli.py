"""The reflop command."""

import argparse
import sys
import time
from pathlib import Path

from reflop import __version__
from reflop.errors import ReflopError
from reflop.kit import paths


def _cells(text):
    return [paths.full_name(name.strip()) for name in text.split(",") if name.strip()]


def write_characterised(cell, corner, work):
    from reflop.characterise import energy, results
    from reflop.liberty.reader import read_cell, read_header
    from reflop.liberty.structure import require_match
    from reflop.liberty.writer import write_library

    result = results.load(cell, corner, work)
    header = read_header(corner)
    kit_cell = read_cell(corner, cell)
    result.energy = energy.library_tables(kit_cell, result.energy)
    name = paths.full_name(cell)
    made_by = f"reflop {__version__} (commit {result.commit})"
    note = (f"{name} at {corner}, characterised by {made_by} in ngspice\n"
            f"on the layout extracted with Magic (capacitance only); area is the sum of W times L in um^2.\n"
            f"The header is the kit's for this corner; every table, capacitance, leakage and energy is reflop's own.")
    if not result.checked:
        # a stale checked library would otherwise be signed off in place of this one
        results.library_path(work, corner, cell).unlink(missing_ok=True)
        reason = ("the grid was not refined" if not result.refined
                  else "interpolation still misses a quarter of the bound after the last round")
        note = (f"UNCHECKED: {reason}, so the tables are not fit for signoff.\n" + note)
    path = write_library(results.library_path(work, corner, cell, result.checked),
                         f"reflop_{paths.short_name(cell)}_{corner}", header, [(kit_cell, result)], note)

    # a library that reads back unlike the kit cell is removed so that it cannot be signed off
    try:
        not_compared = require_match(read_cell(path, name), kit_cell)
    except Exception:
        path.unlink(missing_ok=True)
        raise
    if not_compared:
        print(f"{paths.short_name(cell)}: not compared with the kit: {', '.join(not_compared)}", flush=True)
    return path


def print_work(done):
    """ngspice work of the cells just characterised, by deck kind, with the CPU seconds of all of them."""
    from reflop.characterise import results, report

    print("\nngspice work by cell and deck kind (CPU seconds of the ngspice processes; wall seconds "
          "grow when jobs share cores):", flush=True)
    print("\n".join(report.work_lines(done)))
    whole = [work for result in done for kind, work in results.ngspice_work(result) if kind == "all"]
    print(f"all cells: {sum(work.transients for work in whole)} transients in {sum(work.jobs for work in whole)} "
          f"jobs, {sum(work.cpu_seconds for work in whole):.0f} s of ngspice CPU", flush=True)


def command_characterise(arguments):
    from reflop.characterise import cell as characterised

    unmet, done = [], []
    for cell in _cells(arguments.cells):
        started = time.monotonic()
        print(f"{paths.short_name(cell)} at {arguments.corner}: characterising", flush=True)
        result = characterised.characterise(cell, arguments.corner, arguments.work,
                                            refine=not arguments.no_refine, progress=not arguments.quiet)
        path = write_characterised(cell, arguments.corner, arguments.work)
        print(f"{paths.short_name(cell)}: wrote {path} in {time.monotonic() - started:.0f} s", flush=True)
        unmet += [f"{paths.short_name(cell)} {table.related_pin}->{table.pin}"
                  for table in result.timing if table.residual]
        done.append(result)

    print_work(done)

    # a grid that interpolation still misses is written for inspection but is not a result
    if unmet:
        print(f"reflop: the grid of {', '.join(unmet)} still misses a quarter of the bound "
              "between points after the last round of refinement", file=sys.stderr)
        return 1
    return 0


def command_liberty(arguments):
    for cell in _cells(arguments.cells):
        print(write_characterised(cell, arguments.corner, arguments.work))
    return 0


def command_report(arguments):
    from reflop.characterise.report import markdown

    command = f"reflop characterise --cells {arguments.cells} --corner {arguments.corner}"
    text = markdown(_cells(arguments.cells), arguments.corner, arguments.work, command,
                    None if arguments.no_signoff else arguments.signoff)
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    else:
        print(text)
    return 0


def command_map(arguments):
    from reflop.characterise import results
    from reflop.mapping import DESIGNS, MappingError, run_mapping

    names = arguments.designs.split(",") if arguments.designs else list(DESIGNS)
    unknown = [name for name in names if name not in DESIGNS]
    if unknown:
        raise MappingError(f"unknown design {', '.join(unknown)}; the designs are {', '.join(DESIGNS)}")
    designs = [DESIGNS[name] for name in dict.fromkeys(names)]

    # every written library first, so that one missing fails before any run
    libraries = {design.name: [results.library_path(arguments.work, arguments.corner, cell)
                               for cell in design.cells]
                 for design in designs}
    missing = sorted({str(path) for group in libraries.values() for path in group if not path.is_file()})
    if missing:
        raise MappingError(f"written Liberty not found: {', '.join(missing)}")

    for design in designs:
        run_mapping(design, arguments.corner, arguments.work, libraries[design.name])
    return 0


def command_extract(arguments):
    from reflop.kit.extract import extract

    for cell in _cells(arguments.cells):
        print(extract(cell, Path(arguments.work) / "extracted"))
    return 0


def parser():
    top = argparse.ArgumentParser(prog="reflop", description=__doc__)
    top.add_argument("--version", action="version", version=f"reflop {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--cells", required=True, help="comma-separated, short or full names")
        sub.add_argument("--corner", default="tt_025C_1v80")
        sub.add_argument("--work", type=Path, default=Path("build"))

    sub = commands.add_parser("characterise", help="extract, characterise and write Liberty")
    common(sub)
    sub.add_argument("--no-refine", action="store_true",
                     help="kit grid only; the Liberty goes to lib/unchecked/, not where signoff reads")
    sub.add_argument("--quiet", action="store_true", help="no progress bars")
    sub.set_defaults(run=command_characterise)

    sub = commands.add_parser("liberty", help="write Liberty from stored characterisation results")
    common(sub)
    sub.set_defaults(run=command_liberty)

    sub = commands.add_parser("report", help="a short Markdown report of stored results")
    common(sub)
    signoff = sub.add_mutually_exclusive_group()
    signoff.add_argument("--signoff", type=Path, default=Path("build/signoff/characterised/report.json"),
                         help="signoff's report.json; the report fails when it is missing or incomplete")
    signoff.add_argument("--no-signoff", action="store_true",
                         help="write the report without signoff, and say that it was not signed off")
    sub.add_argument("--out", type=Path)
    sub.set_defaults(run=command_report)

    sub = commands.add_parser("map", help="map small designs with Yosys onto the written flops, latch, "
                                          "clock gate and inverter, prove them, and time them in OpenSTA with SDF")
    sub.add_argument("--designs", help="comma-separated; every design when left out")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.set_defaults(run=command_map)

    sub = commands.add_parser("extract", help="extract kit layouts with Magic")
    common(sub)
    sub.set_defaults(run=command_extract)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except ReflopError as error:
        print(f"reflop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
