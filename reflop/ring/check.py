"""The ring and chain checks of a written cell: ngspice against OpenSTA."""

import json
from dataclasses import dataclass
from pathlib import Path

from reflop.files import write_atomic
from reflop.kit import models, paths
from reflop.characterise import results
from reflop.characterise.bench import make_bench
from reflop.characterise.leakage import POWER_TYPES
from reflop.liberty.reader import read_cell, read_header
from reflop.mapping.flow import MappingError, cell_spans
from reflop.netlist.spice import read_subckt
from reflop.power.cycle import energy_bound
from reflop.ring import circuit, timing, transient
from reflop.ring.circuit import INVERTER, RingError

PERIOD_SHARE = 0.10             # the timed-paths bound, on the ring's period and on each chain delay


@dataclass
class Variant:
    liberty: Path
    netlist: Path
    cell: object                # the written cell
    kit: object                 # the kit cell it was made from
    corner: str
    inverter_liberty: Path
    inverter_netlist: Path

    @property
    def name(self):
        return self.cell.name

    @property
    def libraries(self):
        return [self.inverter_liberty, self.liberty]


def _existing(path, what, hint=""):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{what} not found: {path}{hint}")
    return path


def written_cell(liberty):
    """The one cell of a written Liberty file."""
    try:
        names = list(cell_spans(liberty.read_text(errors="replace"), str(liberty)))
    except MappingError as error:
        raise RingError(str(error)) from None
    if len(names) != 1:
        raise RingError(f"{liberty} holds {len(names)} cells, where the ring takes a file of one")
    return names[0]


def kit_name(name):
    """The kit cell a variant was made from: sky130_fd_sc_hd__dfxtp_1__c121_m166_s124_o099 is dfxtp_1's."""
    if not name.startswith(paths.PREFIX):
        raise RingError(f"{name} is not a {paths.LIBRARY} cell or a variant of one")
    return paths.PREFIX + paths.short_name(name).split("__")[0]


def variant_inputs(liberty, corner, work, netlist=None, inverter_liberty=None, inverter_netlist=None):
    """The written Liberty, its netlist and the characterised inv_2, every one checked present."""
    work = Path(work)
    liberty = _existing(liberty, "variant Liberty")
    name = written_cell(liberty)
    library = read_header(liberty).library_name
    if not library.endswith(f"_{corner}"):
        raise RingError(f"{liberty}: library {library} is not for corner {corner}")
    kit = kit_name(name)
    cell = read_cell(liberty, name)
    circuit.storage_of(cell)
    kit = read_cell(corner, kit)
    circuit.same_pins(cell, kit)

    if netlist is None:
        beside = liberty.with_suffix(".sp")
        signoff = work / "netlists" / corner / f"{name}.sp"
        netlist = beside if beside.is_file() else signoff
        hint = f" (nor beside the Liberty at {beside}; give --netlist)"
    else:
        hint = ""
    netlist = _existing(netlist, f"netlist of {name}", hint)

    made = " (run reflop characterise --cells inv_2 first)"
    inverter_liberty = _existing(inverter_liberty or results.library_path(work, corner, INVERTER),
                                 "characterised inv_2 Liberty", made)
    inverter_netlist = _existing(inverter_netlist or work / "netlists" / corner / f"{INVERTER}.sp",
                                 "inv_2 netlist", made)
    return Variant(liberty, netlist, cell, kit, corner, inverter_liberty, inverter_netlist)


def run_folder(work, variant, check):
    return Path(work) / "ring" / variant.corner / variant.name / check


def _bench(variant, work):
    bench = make_bench(variant.kit.name, variant.corner, variant.netlist, Path(work) / "ring", name=variant.name)
    models.check_devices(bench.models, variant.inverter_netlist)
    inverter = read_cell(variant.corner, INVERTER)
    ports = {bench.cell.name: bench.ports, INVERTER: read_subckt(variant.inverter_netlist, INVERTER).ports}
    supplies = {item.name: {name: group.get("pg_type") in POWER_TYPES for name, group in item.pg_pins.items()}
                for item in (bench.cell, inverter)}
    return bench, ports, supplies


def share(value, reference):
    return (value - reference) / reference


def write_figures(work, variant, check, figures):
    path = Path(work) / "ring" / variant.corner / f"{variant.name}.{check}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(figures, indent=1) + "\n")
    return path


# ring

def check_stages(stages):
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring needs an odd count of stages, 3 or more, not {stages}")


def ring_deck(bench, variant, levels, stages, ports, supplies, period):
    ring = circuit.ring(variant.cell, levels, stages)
    initial = " ".join(f"v(n{k})={bench.vdd if k % 2 else 0:g}" for k in range(stages))
    stop = transient.SLOWER * (transient.START_CYCLES + transient.COUNTED_CYCLES + 2) * period
    return transient.render("ring.sp", **transient.common_fields(bench, variant.inverter_netlist),
                            cell=variant.name, stages=stages, instances=circuit.spice(ring, ports, supplies),
                            initial=initial, step=f"{transient.STEP:.4e}", stop=f"{stop:.6e}",
                            vectors="v(n0) vring#branch vload#branch")


def energy_figures(spice, sta):
    bound = energy_bound(spice)
    return {"ngspice": spice, "opensta": sta, "error": sta - spice, "bound": bound,
            "within": abs(sta - spice) <= bound}


def check_ring(variant, stages, work):
    check_stages(stages)
    folder = run_folder(work, variant, "ring")
    levels, stored = circuit.hold_levels(variant.kit)
    sta = timing.ring_timing(variant.libraries, variant.cell, levels, stages, folder / "sta")

    bench, ports, supplies = _bench(variant, work)
    deck = ring_deck(bench, variant, levels, stages, ports, supplies, sta.period)
    waves, cpu_seconds = transient.run(deck, folder / "spice", ["v(n0)", "vring#branch", "vload#branch"])
    where = f"{paths.short_name(variant.name)} ring in ngspice"
    rising = [time for time, edge in transient.crossings(waves["time"], waves["v(n0)"], bench.vdd / 2)
              if edge == "rise"]
    period, spread, periods = transient.ring_period(rising, where)
    start, stop = rising[transient.START_CYCLES], rising[transient.START_CYCLES + transient.COUNTED_CYCLES]
    energies = {}
    for group, vector in (("inverters", "vring#branch"), ("loads", "vload#branch")):
        drawn = -bench.vdd * transient.window_charge(waves["time"], waves[vector], start, stop)
        spice = drawn / transient.COUNTED_CYCLES / stages
        energies[group] = energy_figures(spice, sta.energy("stage" if group == "inverters" else "load") / stages)

    error = share(sta.period, period)
    figures = {
        "check": "ring", "cell": variant.name, "corner": variant.corner, "liberty": str(variant.liberty),
        "netlist": str(variant.netlist), "inverter": str(variant.inverter_liberty), "stages": stages,
        "held": {"levels": levels, "stored": stored},
        "ngspice": {"period": period, "spread": spread, "periods": periods, "start_cycles": transient.START_CYCLES,
                    "step": transient.STEP, "cpu_seconds": cpu_seconds},
        "opensta": {"period": sta.period, "rise": sta.rise, "fall": sta.fall, "slews": sta.slews},
        "error": error, "bound": PERIOD_SHARE, "passed": abs(error) <= PERIOD_SHARE,
        "energy": energies,
    }
    figures["json"] = str(write_figures(work, variant, "ring", figures))
    return figures


def ring_lines(figures):
    name = paths.short_name(figures["cell"])
    spice, sta = figures["ngspice"], figures["opensta"]
    lines = [f"{name}: ring of {figures['stages']} stages, period {spice['period'] * 1e12:.2f} ps in ngspice "
             f"(counted periods within {spice['spread'] * 100:.3f}%, {spice['cpu_seconds']:.1f} s of ngspice CPU), "
             f"{sta['period'] * 1e12:.2f} ps in OpenSTA (rise {sta['rise'] * 1e12:.2f} ps, fall "
             f"{sta['fall'] * 1e12:.2f} ps, slew settled in {len(sta['slews'])} iterations), error "
             f"{figures['error'] * 100:+.2f}% ({'within' if figures['passed'] else 'MISS, past'} "
             f"{figures['bound'] * 100:g}%)"]
    period = sta["period"]
    for group, item in figures["energy"].items():
        state = "within" if item["within"] else "MISS, past"
        lines.append(f"{name}: ring power of the {group}, {item['ngspice'] * 1e15:.3f} fJ a cycle and stage in "
                     f"ngspice ({item['ngspice'] * figures['stages'] / spice['period'] * 1e6:.3f} uW), "
                     f"{item['opensta'] * 1e15:.3f} fJ in OpenSTA "
                     f"({item['opensta'] * figures['stages'] / period * 1e6:.3f} uW), error "
                     f"{item['error'] * 1e15:+.3f} fJ ({state} {item['bound'] * 1e15:.3f} fJ, 5% or 2 fJ)")
    return lines


# chains

def check_chain_stages(plan, stages):
    if stages < 2:
        raise RingError(f"a chain needs 2 stages or more, not {stages}")
    if plan.kind == "divider" and stages > circuit.DIVIDER_STAGES:
        raise RingError(f"a ripple divider of {stages} stages needs {2 ** stages} input cycles in ngspice; "
                        f"{circuit.DIVIDER_STAGES} stages at most")


def chain_deck(bench, variant, plan, stages, ports, supplies, width):
    """The deck and the time of the input's first edge."""
    chain = circuit.chain(variant.cell, plan, stages)
    rise, fall = bench.ramp(timing.START_SLEW, "rise"), bench.ramp(timing.START_SLEW, "fall")
    first = transient.CHAIN_SETTLE
    if plan.kind == "divider":
        cycles = transient.CHAIN_START_CYCLES + 2 ** stages + 1
        stimulus = f"pulse(0 {{vdd}} {first:.6e} {rise:.6e} {fall:.6e} {width / 2 - rise:.6e} {width:.6e})"
        stop = first + cycles * width
    else:
        stimulus = (f"pwl(0 0 {first:.6e} 0 {first + rise:.6e} {{vdd}} {first + width:.6e} {{vdd}} "
                    f"{first + width + fall:.6e} 0)")
        stop = first + 2 * width
    vectors = " ".join(f"v({net})" for net in circuit.chain_nets(stages))
    deck = transient.render("chain.sp", **transient.common_fields(bench, variant.inverter_netlist),
                            cell=variant.name, kind=plan.kind, stages=stages, stimulus=stimulus,
                            instances=circuit.spice(chain, ports, supplies), step=f"{transient.STEP:.4e}",
                            stop=f"{stop:.6e}", vectors=vectors)
    return deck, first


def _levels(bench, plan, stages, last):
    """Crossing level of each net of the path: thresholds of the input and the output, and of an input
    for the nets between."""
    start = plan.start_edge(last)
    edges = plan.edges(stages, last)
    return ([bench.threshold("input", start)] + [bench.threshold("input", edge) for edge in edges[:-1]]
            + [bench.threshold("output", last)])


def check_chain(variant, stages, work):
    plan = circuit.chain_of(variant.kit)
    check_chain_stages(plan, stages)
    folder = run_folder(work, variant, "chain")
    sta = timing.chain_timing(variant.libraries, variant.cell, plan, stages, folder / "sta")

    width = transient.chain_width(sta.rise, sta.fall)
    bench, ports, supplies = _bench(variant, work)
    deck, first = chain_deck(bench, variant, plan, stages, ports, supplies, width)
    nets = circuit.chain_nets(stages)
    waves, cpu_seconds = transient.run(deck, folder / "spice", [f"v({net})" for net in nets])

    where = f"{paths.short_name(variant.name)} {plan.kind} chain in ngspice"
    delays, stage_delays = {}, {}
    for last in ("rise", "fall"):
        if plan.kind == "divider":
            after = first + transient.CHAIN_START_CYCLES * width
        else:
            after = first if last == "rise" else first + width
        delay, moments = transient.path_delay(waves, nets, plan.edges(stages, last), _levels(bench, plan, stages, last),
                                              plan.start_edge(last), after, where)
        delays[last], stage_delays[last] = delay, transient.stage_delays(moments, width, where)

    errors = {edge: share(getattr(sta, edge), delays[edge]) for edge in ("rise", "fall")}
    figures = {
        "check": "chain", "kind": plan.kind, "cell": variant.name, "corner": variant.corner,
        "liberty": str(variant.liberty), "netlist": str(variant.netlist), "inverter": str(variant.inverter_liberty),
        "stages": stages, "input": plan.input, "output": plan.output, "levels": plan.levels,
        "input_slew": timing.START_SLEW,
        "ngspice": {"rise": delays["rise"], "fall": delays["fall"], "stages": stage_delays, "step": transient.STEP,
                    "cpu_seconds": cpu_seconds},
        "opensta": {"rise": sta.rise, "fall": sta.fall, "stages": sta.stages},
        "error": errors, "bound": PERIOD_SHARE,
        "passed": all(abs(value) <= PERIOD_SHARE for value in errors.values()),
    }
    figures["json"] = str(write_figures(work, variant, "chain", figures))
    return figures


def chain_lines(figures):
    name = paths.short_name(figures["cell"])
    spice, sta = figures["ngspice"], figures["opensta"]
    how = "sum of report_dcalc" if figures["kind"] == "latches" else "path"
    lines = []
    for edge in ("rise", "fall"):
        error = figures["error"][edge]
        lines.append(f"{name}: {figures['kind']} chain of {figures['stages']} stages, {figures['input']} to the last "
                     f"{figures['output']} {edge}, {spice[edge] * 1e12:.2f} ps in ngspice, {sta[edge] * 1e12:.2f} ps "
                     f"in OpenSTA ({how}), error {error * 100:+.2f}% "
                     f"({'within' if abs(error) <= figures['bound'] else 'MISS, past'} {figures['bound'] * 100:g}%)")
    lines.append(f"{name}: {figures['kind']} chain, {spice['cpu_seconds']:.1f} s of ngspice CPU")
    return lines

