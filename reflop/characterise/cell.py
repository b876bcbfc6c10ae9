"""Direct characterisation of one kit cell at one corner."""

import shutil
import time
from pathlib import Path

from reflop import commit
from reflop.kit import paths
from reflop.kit.extract import extract
from reflop.netlist import stages, variants
from reflop.netlist.spice import read_subckt
from reflop.characterise import arcs, energy, leakage, pincap, refinement, results, runner, states, stored
from reflop.characterise.bench import make_bench

DELAY_TABLES = ("cell_rise", "cell_fall")
# the extended load index reaches this far past the output scales that a sweep draws
LOAD_MARGIN = 1.1


def signoff_netlist(cell, corner, work):
    """The netlist that both the decks and signoff simulate, at build/netlists/CORNER/CELL.sp."""
    source = extract(cell, Path(work) / "extracted")
    target = Path(work) / "netlists" / corner / f"{paths.full_name(cell)}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.exists() or target.read_bytes() != source.read_bytes():
        shutil.copyfile(source, target)
    return target


def gate_area(netlist, cell):
    """Sum of W times L over every device, in um^2; the cell's area label."""
    subckt = read_subckt(Path(netlist), paths.full_name(cell))
    return sum(device.w * device.l for device in subckt.devices)


def kit_index(header, arc, cell):
    """The kit cell's own index of the arc's delay tables, in seconds and farads."""
    for name in DELAY_TABLES:
        if name in arc.tables:
            table = arc.tables[name]
            slews = [value * header.time_scale for value in table["index_1"]]
            loads = [value * header.cap_scale for value in table["index_2"]]
            return slews, loads
    raise arcs.ArcError(f"{cell}: arc {arc.related_pin}->{arc.pin} has no delay table in the kit")


def grid_of(bench, arc):
    return kit_index(bench.header, arc, bench.cell.name)


def extended_loads(loads, output_floor):
    """The kit's load index with a point below and one above it, so that the index times any
    output scale k of a sweep, from output_floor to variants.SCALE_MAX, still spans the kit's
    loads with LOAD_MARGIN to spare (third review, T1)."""
    if not 0 < output_floor <= 1:
        raise arcs.ArcError(f"an output stage's floor of {output_floor:g} is not in (0, 1]")
    return ([loads[0] / (variants.SCALE_MAX * LOAD_MARGIN)] + list(loads)
            + [loads[-1] * LOAD_MARGIN / output_floor])


def output_floor(bench):
    """The least scale of the output stage that legal widths allow; None for a cell with no storage."""
    if states.storage(bench.cell) is None:
        return None
    subckt = read_subckt(Path(bench.netlist), bench.cell.name)
    stage_map = stages.stage_map(subckt, states.clock_pin(bench.cell), bench.outputs)
    return variants.floors(subckt, stage_map)["output"]


def characterise(cell, corner, work=Path("build"), refine=True, progress=True, log=print, variant=None):
    """Characterise a kit cell by the full method, or with variant (name, netlist) a variant of it.

    The load index of a kit cell with storage is extended for the predictions of its sweep.
    """
    work = Path(work)
    started = time.monotonic()
    runner.TALLY = runner.Tally()
    if variant is None:
        netlist = signoff_netlist(cell, corner, work)
        bench = make_bench(cell, corner, netlist, work)
        floor = output_floor(bench)
    else:
        netlist = Path(variant[1])
        bench = make_bench(cell, corner, netlist, work, name=variant[0])
        floor = None
    name = bench.cell.name
    label = paths.short_name(name)

    timing = []
    for arc in bench.cell.arcs:
        if not arc.is_delay:
            continue
        slews, loads = grid_of(bench, arc)
        if floor is not None:
            loads = extended_loads(loads, floor)
        tables = arcs.characterise_arc(bench, arc, slews, loads, work,
                                       progress=f"{label} {arc.related_pin}->{arc.pin}" if progress else None,
                                       refine=refine)
        log(f"{label}: {arc.related_pin}->{arc.pin} {arc.timing_type} on a "
            f"{len(tables.index_1)}x{len(tables.index_2)} grid, {tables.transients} transients "
            f"in {tables.jobs} jobs, {tables.cpu_seconds:.0f} s of ngspice CPU")
        worst = arcs.worst_quarter_step(tables.quarter_step)
        log(f"{label}: {arc.related_pin}->{arc.pin} at a quarter of the step within {worst.share:.3f} of the "
            f"bound at the grid corners, worst {worst.table} at slew {worst.slew:g}, load {worst.load:g}")
        if tables.residual:
            worst = refinement.worst_miss(tables.residual)
            log(f"{label}: interpolation still misses a quarter of the bound at {len(tables.residual)} "
                f"probes, worst {worst[3]} at slew {worst[0]:g}, load {worst[1]:g}")
        timing.append(tables)

    slew = bench.cell.arcs and grid_of(bench, next(arc for arc in bench.cell.arcs if arc.is_delay))[0]
    reference_slew = slew[pincap.REFERENCE_SLEW_INDEX]
    capacitances = [pincap.measure_pin(bench, pin, reference_slew, work) for pin in bench.inputs]
    for item in capacitances:
        log(f"{label}: pin {item.pin} capacitance rise {item.rise * 1e15:.4f} fF, "
            f"fall {item.fall * 1e15:.4f} fF over {len(item.states)} states")

    states = leakage.measure_leakage(bench, work, progress=f"{label} leakage" if progress else None)
    for item in states:
        log(f"{label}: leakage {item.power * 1e12:.3f} pW when {item.when}")

    tables = energy.measure_energy(bench, timing, states, work, progress=f"{label} energy" if progress else None)
    for table in tables:
        source = f"{table.related_pin}->{table.pin}" if table.related_pin else table.pin
        log(f"{label}: energy of {source} on {len(table.index_1)}x{max(len(table.index_2), 1)} points")

    result = results.Characterisation(
        cell=name, corner=corner, netlist=str(netlist), area=gate_area(netlist, name),
        timing=timing, capacitance=capacitances, refined=refine,
        seconds=time.monotonic() - started, workers=runner.workers(), commit=commit(),
        leakage=states, energy=tables, ngspice=runner.TALLY.stored(), sources=stored.sources_digest(),
        inputs=stored.inputs_digest(corner, work))
    whole = runner.TALLY.total()
    log(f"{label}: {whole.transients} transients in {whole.jobs} ngspice jobs, {whole.cpu_seconds:.0f} s of "
        f"ngspice CPU in {whole.wall_seconds:.0f} s of wall time ({whole.cached} jobs cached)")
    for item in runner.TALLY.fallbacks:
        log(f"{label}: {item['job']} stopped on a collapsing time step and ran with the {item['fallback']} "
            f"fallback: {item['points'] or 'every point of its deck'}")
    results.save(result, work)
    return result
