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


def write_characterised(cell, corner, work, variant=None):
    """Liberty of a characterised kit cell, or with variant (its name) of a variant of it."""
    import dataclasses

    from reflop.characterise import energy, results
    from reflop.liberty.reader import read_cell, read_header
    from reflop.liberty.structure import require_match
    from reflop.liberty.writer import kit_load_range, write_library

    name = variant or paths.full_name(cell)
    result = results.load(name, corner, work)
    header = read_header(corner)
    kit_cell = dataclasses.replace(read_cell(corner, cell), name=name)
    result.energy = energy.library_tables(kit_cell, result.energy)
    result.timing = [kit_load_range(kit_cell, header, table) for table in result.timing]
    made_by = f"reflop {__version__} (commit {result.commit})"
    what = f"a variant of {paths.full_name(cell)} with its widths scaled by stage" if variant else "the kit cell"
    note = (f"{name} at {corner}, {what}, characterised by {made_by} in ngspice\n"
            f"on the layout extracted with Magic (capacitance only); area is the sum of W times L in um^2.\n"
            f"The header is the kit's for this corner; every table, capacitance, leakage and energy is reflop's own.")
    if not result.checked:
        # a stale checked library would otherwise be signed off in place of this one
        results.library_path(work, corner, name, variant=bool(variant)).unlink(missing_ok=True)
        reason = ("the grid was not refined" if not result.refined
                  else "interpolation still misses a quarter of the bound after the last round")
        note = (f"UNCHECKED: {reason}, so the tables are not fit for signoff.\n" + note)
    path = write_library(results.library_path(work, corner, name, result.checked, variant=bool(variant)),
                         f"reflop_{paths.short_name(name)}_{corner}", header, [(kit_cell, result)], note)

    # a library that reads back unlike the kit cell is removed so that it cannot be signed off
    try:
        not_compared = require_match(read_cell(path, name), kit_cell)
    except Exception:
        path.unlink(missing_ok=True)
        raise
    if not_compared:
        print(f"{paths.short_name(name)}: not compared with the kit: {', '.join(not_compared)}", flush=True)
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


def command_sweep(arguments):
    from reflop.characterise import sweep
    from reflop.netlist import variants

    if arguments.variants < 0:
        raise ReflopError("--variants must be 0 or more")
    started = time.monotonic()
    seed = variants.DEFAULT_SEED if arguments.seed is None else arguments.seed
    done = sweep.run(_cells(arguments.cells), arguments.corner, arguments.variants, seed, arguments.work,
                     progress=not arguments.quiet, label=arguments.label, draw=arguments.draw)
    print(f"\nsweep of {len(done)} variants at {arguments.corner} in {time.monotonic() - started:.0f} s, "
          f"stored in {sweep.sweep_path(arguments.work, arguments.corner, arguments.label)}", flush=True)
    sweep.print_summary(done)
    failed = [result for result in done if result.status == "failed"]
    if failed:
        print(f"reflop: {len(failed)} variant(s) failed and have no values: "
              f"{', '.join(result.name for result in failed)}", file=sys.stderr)
        return 1
    return 0


def command_variant(arguments):
    import warnings

    from reflop.characterise import cell as characterised, states
    from reflop.liberty.reader import read_cell
    from reflop.netlist import stages, variants
    from reflop.netlist.spice import read_subckt

    cell = paths.full_name(arguments.cell)
    scales = variants.parse_scales(arguments.scale)
    netlist = characterised.signoff_netlist(cell, arguments.corner, arguments.work)
    kit = read_cell(arguments.corner, cell)
    subckt = read_subckt(netlist, cell)
    stage_map = stages.stage_map(subckt, states.clock_pin(kit),
                                 [pin for pin, item in kit.pins.items() if item.direction == "output"])
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always", variants.ScaleCancelled)
        variant = variants.build(cell, subckt, stage_map, scales)
    for warning in caught:
        print(f"reflop: warning: {warning.message}", file=sys.stderr, flush=True)
    path = variants.write(variant, Path(arguments.work) / "sweep" / "netlists")
    print(f"{variant.name}: netlist {path}", flush=True)
    started = time.monotonic()
    result = characterised.characterise(cell, arguments.corner, arguments.work, progress=not arguments.quiet,
                                        variant=(variant.name, path))
    library = write_characterised(cell, arguments.corner, arguments.work, variant=variant.name)
    print(f"{variant.name}: wrote {library} in {time.monotonic() - started:.0f} s", flush=True)
    print_work([result])
    if not result.checked:
        print(f"reflop: the grid of {variant.name} still misses a quarter of the bound between points "
              "after the last round of refinement", file=sys.stderr)
        return 1
    return 0


def command_predict(arguments):
    from reflop.model import predict
    from reflop.netlist import variants

    if arguments.held_out == (arguments.cell is not None):
        raise ReflopError("give either CELL with --scale, or --held-out")
    if arguments.held_out:
        if arguments.scale is not None:
            raise ReflopError("--held-out takes the scales that the sweep drew, so --scale is not given with it")
        asked = predict.held_out_scales(arguments.work, arguments.corner, arguments.split, arguments.label)
        if not asked:
            raise ReflopError(f"the {arguments.split} split holds out no variant with a direct run")
    else:
        if arguments.scale is None:
            raise ReflopError("--scale is needed with a cell, e.g. --scale clkbuf=1.4,slave=0.8")
        asked = [(paths.full_name(arguments.cell), variants.parse_scales(arguments.scale), None)]

    outcomes = []
    for cell, scales, drawn in asked:
        try:
            found = predict.predict(cell, scales, arguments.corner, arguments.work, arguments.split,
                                    arguments.label, log=lambda text: print(text, file=sys.stderr, flush=True),
                                    count=arguments.anchor)
            if drawn is not None and found.name != drawn:
                raise predict.PredictError(f"the scales drawn for {drawn} build {found.name}")
            library, netlist = predict.write(found, arguments.work)
        except ReflopError as error:
            # every held-out variant is tried, and the run fails after the last
            if drawn is None:
                raise
            print(f"reflop: {drawn}: not predicted: {error}", file=sys.stderr, flush=True)
            outcomes.append({"name": drawn, "refused": str(error)})
            continue
        shown = ", ".join(f"{name} {value * 1e12:.2f} ps" if name.startswith("delay") else
                          f"{name} {value * 1e12:.3f} pW" if name == "leakage" else
                          f"{name} {value * 1e15:.3f} fJ" if name == "energy" else f"{name} {value:.4f} um^2"
                          for name, value in found.labels.items())
        print(f"{found.name}: predicted by the {arguments.split} model, {shown}", flush=True)
        print(f"{found.name}: wrote {library} and {netlist}; not signed off until signoff run passes on them",
              flush=True)
        outcomes.append({"name": found.name, "library": str(library), "labels": found.labels})
    if arguments.held_out:
        predict.save_outcomes(outcomes, arguments.work, arguments.corner, arguments.split, arguments.label,
                              anchored=bool(arguments.anchor))
    refused = [item["name"] for item in outcomes if "refused" in item]
    if refused:
        print(f"reflop: {len(refused)} of {len(outcomes)} held-out variants not predicted: {', '.join(refused)}",
              file=sys.stderr)
        return 1
    return 0


def command_predict_report(arguments):
    from reflop.files import write_atomic
    from reflop.model import predict

    command = " ".join(["reflop predict-report", f"--split {arguments.split}"]
                       + ([f"--label {arguments.label}"] if arguments.label else [])
                       + [f"--signoff {arguments.signoff}"] + ([f"--out {arguments.out}"] if arguments.out else []))
    text = predict.report(arguments.work, arguments.corner, arguments.split, arguments.label, arguments.signoff,
                          command)
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(arguments.out, text)
        print(f"wrote {arguments.out}")
    else:
        print(text, end="")
    return 0


def command_split(arguments):
    from reflop.characterise import sweep
    from reflop.model import split

    which = tuple(name.strip() for name in arguments.splits.split(",") if name.strip())
    unknown = sorted(set(which) - set(split.SPLITS))
    if unknown or not which:
        raise ReflopError(f"unknown split {', '.join(unknown) or '(none)'}; the splits are {', '.join(split.SPLITS)}")
    found = split.from_sweep(arguments.work, arguments.corner, arguments.label, which=which, seed=arguments.seed,
                             family=arguments.family)
    settings, _ = sweep.load(arguments.work, arguments.corner, arguments.label)
    path = split.save(found, arguments.work, arguments.corner, arguments.label, settings)
    for name, part in found["splits"].items():
        print(f"{name}: {len(part['training'])} training variants of {len(part['training_cells'])} cells, "
              f"{len(part['held_out'])} held out of {len(part['held_out_cells'])} cells"
              + (f", unmodified {', '.join(paths.short_name(cell) for cell in part['anchors'])} characterised "
                 "directly" if part["anchors"] else ""))
    for item in found["left_out"]:
        print(f"left out: {item['name']}: {item['reason']}")
    print(f"split written to {path}")
    return 0


def command_fit(arguments):
    from reflop.model import fit

    fit.run(arguments.corner, arguments.split, arguments.work, arguments.label, arguments.seed)
    return 0


def command_evaluate(arguments):
    from reflop.model import evaluate

    if arguments.score and arguments.sweep is None:
        raise ReflopError("--score takes another sweep (--sweep); a split's own evaluation is never only a score")
    if arguments.sweep is not None and arguments.gate:
        raise evaluate.EvaluateError("--gate is the unseen-points gate of the split's own held-out set, and a "
                                     "score of another sweep (--sweep) is never a gate")
    command = " ".join(["reflop evaluate", f"--split {arguments.split}"]
                       + ([f"--label {arguments.label}"] if arguments.label else [])
                       + ([f"--sweep {arguments.sweep}"] if arguments.sweep is not None else [])
                       + ([f"--anchor {arguments.anchor}"] if arguments.anchor else [])
                       + ([f"--corner {arguments.corner}"] if arguments.corner != "tt_025C_1v80" else []))
    if arguments.sweep is not None:
        found = evaluate.score_sweep(arguments.corner, arguments.split, arguments.sweep, arguments.work,
                                     arguments.label, count=arguments.anchor)
    else:
        found = evaluate.run(arguments.corner, arguments.split, arguments.work, arguments.label,
                             count=arguments.anchor)
    path = evaluate.write(found, arguments.work, command, arguments.out)
    for mode, figures in sorted(found.modes.items()):
        print(f"{evaluate.MODE_TEXT[mode]}: {figures['passed']} of {figures['scored']} within every bound, worst "
              f"{figures['worst']:.3f} of the bound ({figures['variant']}, {figures['item']})")
    for name, value in found.mapes().items():
        print(f"MAPE {name}: {value:.2f}%")
    for kind in evaluate.KINDS:
        worst = evaluate.worst_of(found.outcomes, kind)
        if worst is not None:
            print(f"worst {evaluate.KIND_TEXT[kind]}: {worst[0]:.3f} of the bound ({worst[1]}, {worst[2]})")
    passed = sum(outcome.passed for outcome in found.outcomes)
    print(f"{passed} of {len(found.outcomes)} {found.scored} within every bound; report {path}")
    for item in found.left_out:
        print(f"left out: {item['name']}: {item['reason']}")
    if not arguments.pending.exists():
        raise ReflopError(f"{arguments.pending} is missing, so no miss can be told listed or not")
    pending = arguments.pending.read_text()
    misses = evaluate.unlisted_misses(found.outcomes, pending, found.scope, gate=arguments.gate)
    for outcome in found.outcomes:
        if not outcome.passed:
            worst = outcome.worst
            if arguments.gate:
                state = "the unseen-points gate, which no row of signoff/pending can lift"
            else:
                key = evaluate.pending_key(found.scope, outcome.name)
                state = f"{key} {'NOT LISTED' if outcome in misses else 'listed'} in signoff/pending"
            print(f"MISS {outcome.name}: {worst.share:.3f} of the bound, {worst.kind} {worst.item} "
                  f"{worst.where} ({state})")
    unpredicted = evaluate.unlisted_left_out(found, pending, gate=arguments.gate)
    for item in evaluate.unpredicted(found):
        key = evaluate.pending_key(found.scope, item["name"])
        print(f"NOT PREDICTED {item['name']}: {item['reason']} ({key} "
              f"{'NOT LISTED' if item in unpredicted else 'listed'} in signoff/pending)")
    if arguments.pending_rows:
        print("\n".join(evaluate.pending_rows(found)))
    if misses or unpredicted:
        if arguments.score:
            print(f"{len(misses) + len(unpredicted)} {found.scored} miss, reported as a score", file=sys.stderr)
            return 0
        print(f"reflop: {len(misses) + len(unpredicted)} {found.scored} fail the evaluation", file=sys.stderr)
        return 1
    return 0


def command_regret(arguments):
    from reflop.files import write_atomic
    from reflop.model import evaluate, regret

    budgets = regret.parse_budgets(arguments.budget)
    command = " ".join(["reflop regret", f"--split {arguments.split}", f"--budget {arguments.budget}"]
                       + ([f"--label {arguments.label}"] if arguments.label else [])
                       + ([f"--corner {arguments.corner}"] if arguments.corner != "tt_025C_1v80" else []))
    found = evaluate.run(arguments.corner, arguments.split, arguments.work, arguments.label,
                         log=lambda text: print(text, file=sys.stderr, flush=True))
    text = regret.report(regret.select(found.outcomes, budgets), found, command)
    path = arguments.out or regret.report_path(arguments.work, arguments.corner, arguments.split, arguments.label)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, text)
    print(text, end="")
    print(f"report {path}", file=sys.stderr)
    return 0


def command_learning(arguments):
    from reflop.model import learning

    sizes = learning.parse_sizes(arguments.sizes)
    command = " ".join(["reflop learning", f"--label {arguments.label}", f"--pool {arguments.pool}",
                        f"--sizes {arguments.sizes}"]
                       + ([f"--corner {arguments.corner}"] if arguments.corner != "tt_025C_1v80" else []))
    found = learning.run(arguments.corner, arguments.work, arguments.label, arguments.pool, sizes,
                         log=lambda text: print(text, file=sys.stderr, flush=True))
    path = learning.write(found, arguments.work, command, arguments.out)
    print(f"report {path}", file=sys.stderr)
    return 0


def command_sweep_report(arguments):
    from reflop.characterise import sweep, sweep_report

    settings, found = sweep.load(arguments.work, arguments.corner, arguments.label)
    cells = ",".join(paths.short_name(cell) for cell in settings["cells"])
    command = (f"reflop sweep --cells {cells} --variants {settings['count']} --corner {arguments.corner}"
               + (f" --label {arguments.label}" if arguments.label else "")
               + (" --draw plain" if settings["draw"] == "plain" else ""))
    from reflop.characterise import results

    bases = {cell: results.load(cell, arguments.corner, arguments.work).ngspice for cell in settings["cells"]}
    text = sweep_report.markdown(settings, found, command,
                                 None if arguments.no_variants_signoff else arguments.variants_signoff, bases)
    figure = sweep_report.plot(found, Path(arguments.work) / "reports" / arguments.corner / "sweep_delay_area.png")
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    else:
        print(text)
    print(f"plot: {figure}", file=sys.stderr)
    return 0


def command_liberty(arguments):
    if arguments.stored:
        from reflop.characterise import cell as characterised, stored

        restored = stored.restore(_cells(arguments.cells), arguments.corner, arguments.work, arguments.stored,
                                  lambda cell: characterised.signoff_netlist(cell, arguments.corner, arguments.work))
        for path in restored:
            print(f"{path}: from {arguments.stored}")
    for cell in _cells(arguments.cells):
        print(write_characterised(cell, arguments.corner, arguments.work))
    return 0


def command_keep(arguments):
    from reflop.characterise import stored

    folder = stored.save(_cells(arguments.cells), arguments.corner, arguments.work, arguments.to)
    print(f"{folder}: stored results of {arguments.cells} with their provenance")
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


def command_ring(arguments):
    from reflop.ring import check

    variant = check.variant_inputs(arguments.variant, arguments.corner, arguments.work, arguments.netlist)
    if arguments.chain:
        figures = check.check_chain(variant, arguments.stages, arguments.work)
        lines = check.chain_lines(figures)
    else:
        figures = check.check_ring(variant, arguments.stages, arguments.work)
        lines = check.ring_lines(figures)
    print("\n".join(lines), flush=True)
    print(f"figures written to {figures['json']}", flush=True)
    if not figures["passed"]:
        print(f"reflop: the {figures['check']} of {figures['cell']} misses the timed-paths bound of "
              f"{figures['bound'] * 100:g}%", file=sys.stderr)
        return 1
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

    sub = commands.add_parser("sweep", help="draw sizing variants of each cell and characterise them on the "
                                            "training grid, with the unmodified cell by the full method")
    common(sub)
    sub.add_argument("--variants", type=int, default=12, help="variants drawn for each cell, besides the unmodified one")
    sub.add_argument("--seed", type=int, default=None, help="seed of the draw (default: fixed)")
    sub.add_argument("--label", help="store as build/sweep/CORNER.LABEL.json, apart from the CI sample's")
    sub.add_argument("--draw", choices=("pinned", "plain"), default="pinned",
                     help="pinned (default) moves each stage's outer strata to its floor and 2.5, for training; "
                          "plain leaves the Latin hypercube as drawn, for pools that are only scored")
    sub.add_argument("--quiet", action="store_true", help="no progress bars")
    sub.set_defaults(run=command_sweep)

    sub = commands.add_parser("sweep-report", help="a short Markdown report of the stored sweep and a plot of "
                                                   "its labels under build/reports")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep stored under this label")
    sub.add_argument("--out", type=Path)
    judged = sub.add_mutually_exclusive_group()
    judged.add_argument("--variants-signoff", type=Path, default=Path("build/signoff/variants/report.json"),
                        help="signoff's report.json on the variants characterised by the full method")
    judged.add_argument("--no-variants-signoff", action="store_true",
                        help="leave the variants by the full method out, and say so")
    sub.set_defaults(run=command_sweep_report)

    sub = commands.add_parser("split", help="write the three held-out sets of the stored sweep")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep stored under this label")
    sub.add_argument("--splits", default="sizing,topology,function", help="comma-separated")
    sub.add_argument("--seed", type=int, default=7)
    sub.add_argument("--family", default="sdfxtp_2", help="the cell kept out of the topology split's training")
    sub.set_defaults(run=command_split)

    sub = commands.add_parser("fit", help="fit the regressors of a split on its training variants and store them")
    sub.add_argument("--split", required=True, choices=("sizing", "topology", "function"))
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep stored under this label")
    sub.add_argument("--seed", type=int, default=0)
    sub.set_defaults(run=command_fit)

    sub = commands.add_parser("evaluate", help="predict a split's held-out variants from its stored model and "
                                               "compare them with their direct runs")
    sub.add_argument("--split", required=True, choices=("sizing", "topology", "function"))
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep stored under this label")
    sub.add_argument("--sweep", metavar="LABEL",
                     help="score every sized variant of the sweep stored under LABEL instead, as a score and "
                          "never a gate")
    sub.add_argument("--out", type=Path, help="the report; build/reports/CORNER/SPLIT.md when left out, "
                                              "build/reports/CORNER/scores/LABEL/SPLIT.md with --sweep")
    sub.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    sub.add_argument("--gate", action="store_true",
                     help="the unseen-points gate: any miss fails, listed or not")
    sub.add_argument("--pending-rows", action="store_true", help="print a signoff/pending row for each miss")
    sub.add_argument("--score", action="store_true",
                     help="with --sweep: a score, so misses are reported and only a failure to score fails")
    sub.add_argument("--anchor", type=int, default=0, metavar="N",
                     help="score the prediction pulled in by N direct points of each variant (0, 1, 2 or 4)")
    sub.set_defaults(run=command_evaluate)

    sub = commands.add_parser("regret", help="within-function selection regret of a split's stored model on its "
                                             "held-out variants, against a random pick of the same budget")
    sub.add_argument("--split", required=True, choices=("sizing", "topology", "function"))
    sub.add_argument("--budget", required=True, help="comma-separated counts of variants or shares of each "
                                                     "cell's pool, e.g. 1,5%%")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep, and so the model, stored under this label")
    sub.add_argument("--out", type=Path, help="the report; build/reports/CORNER/SPLIT[.LABEL].regret.md when left out")
    sub.set_defaults(run=command_regret)

    sub = commands.add_parser("learning", help="the sizing model fitted on fewer variants a cell, each fit scored "
                                               "on a pool of variants that no fit sees")
    sub.add_argument("--label", default="full", help="the sweep whose variants train (default full)")
    sub.add_argument("--pool", default="regret", help="the sweep scored (default regret)")
    sub.add_argument("--sizes", default="6,9,12", help="training variants a cell, comma-separated")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--out", type=Path, help="the report; build/reports/CORNER/learning.md when left out")
    sub.set_defaults(run=command_learning)

    sub = commands.add_parser("predict", help="write Liberty and a netlist for a sizing variant from a stored "
                                              "model, with no simulation of the variant")
    sub.add_argument("cell", nargs="?", help="short or full name of the kit cell")
    sub.add_argument("--scale", help="scales by stage, e.g. clkbuf=1.4,slave=0.8")
    sub.add_argument("--held-out", action="store_true",
                     help="every held-out variant of the split, at the scales the sweep drew for it")
    sub.add_argument("--split", default="sizing", choices=("sizing", "topology", "function"))
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep, and so the model, stored under this label")
    sub.add_argument("--anchor", type=int, default=0, metavar="N",
                     help="pull the prediction in with N direct points of each arc of the new variant, run in "
                          "ngspice (0, 1, 2 or 4; 0 is zero-shot)")
    sub.set_defaults(run=command_predict)

    sub = commands.add_parser("predict-report", help="a short Markdown report of a split's predicted held-out "
                                                     "variants, their evaluation and signoff's verdict")
    sub.add_argument("--split", default="sizing", choices=("sizing", "topology", "function"))
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--label", help="the sweep, and so the model, stored under this label")
    sub.add_argument("--signoff", type=Path, required=True, help="signoff's report.json on the predicted variants")
    sub.add_argument("--out", type=Path)
    sub.set_defaults(run=command_predict_report)

    sub = commands.add_parser("variant", help="build one sizing variant of a cell, characterise it by the full "
                                              "method and write its Liberty")
    sub.add_argument("--cell", required=True, help="short or full name of the kit cell")
    sub.add_argument("--scale", required=True, help="scales by stage, e.g. clkbuf=1.4,slave=0.8")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.add_argument("--quiet", action="store_true", help="no progress bars")
    sub.set_defaults(run=command_variant)

    sub = commands.add_parser("liberty", help="write Liberty from stored characterisation results")
    common(sub)
    sub.add_argument("--stored", type=Path, help="take the results from this folder of kept results, "
                                                 "once their provenance is shown current")
    sub.set_defaults(run=command_liberty)

    sub = commands.add_parser("keep", help="copy stored characterisation results, with their provenance, into a "
                                           "folder that is committed")
    common(sub)
    sub.add_argument("--to", type=Path, required=True)
    sub.set_defaults(run=command_keep)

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

    sub = commands.add_parser("ring", help="a ring of inv_2 loaded by the variant's clock pins, or with --chain a "
                                           "chain through its written arcs, in ngspice and in OpenSTA")
    sub.add_argument("--variant", type=Path, required=True, help="the written Liberty of one cell")
    sub.add_argument("--netlist", type=Path, help="the variant's netlist; by default the one beside a predicted "
                                                  "Liberty, or WORK/netlists/CORNER/CELL.sp")
    sub.add_argument("--stages", type=int, required=True, help="odd, 3 or more, for the ring; 2 or more for a chain")
    sub.add_argument("--chain", action="store_true", help="a ripple divider, a chain of open latches or of clock "
                                                          "gates, by the cell's kind")
    sub.add_argument("--corner", default="tt_025C_1v80")
    sub.add_argument("--work", type=Path, default=Path("build"))
    sub.set_defaults(run=command_ring)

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
