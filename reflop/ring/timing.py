"""The ring and the chains in OpenSTA, from the written Liberty."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from reflop.mapping.flow import MappingError, run_tool, tool
from reflop.ring import circuit
from reflop.ring.circuit import RingError

FOLDER = Path(__file__).parent
RING_SCRIPT = FOLDER / "ring.tcl"
CHAIN_SCRIPT = FOLDER / "chain.tcl"

ITERATIONS = 20
TOLERANCE = 0.1e-12
# the kit's third index slew, where the cut's slews start and the chains' input edge is set
START_SLEW = 0.0531329e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGES = {"^": "rise", "v": "fall"}


@dataclass
class RingTiming:
    rise: float                 # seconds from a rise at the cut around the ring
    fall: float
    slews: list                 # (rise, fall) at out, seconds, each iteration's; the ring is timed at the last
    power: dict                 # instance -> (internal, switching, leakage) watts at the ring's period

    @property
    def period(self):
        return self.rise + self.fall

    def energy(self, prefix):
        """Joules a cycle of the instances whose names start with prefix."""
        return sum(sum(row) for name, row in self.power.items() if name.startswith(prefix)) * self.period


@dataclass
class ChainTiming:
    rise: float                 # seconds from the input edge to the last output's rise
    fall: float
    stages: dict                # edge -> per-stage delays, where they were summed


def run_sta(script, libraries, netlist_text, folder, environment):
    sta = tool("sta")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.v"
    netlist.write_text(netlist_text)
    environment = dict(os.environ, REFLOP_LIBERTY="\n".join(str(Path(path).resolve()) for path in libraries),
                       REFLOP_NETLIST=str(netlist.resolve()), **environment)
    log = folder / "sta.log"
    try:
        text = run_tool([sta, "-no_init", "-no_splash", "-exit", str(script)], log, environment, folder)
    except MappingError as error:
        raise RingError(f"OpenSTA: {error}") from None
    if not re.search(r"^reflop: done$", text, re.M):
        raise RingError(f"{log}: the script did not run to its end")
    return text, log


def _number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise RingError(f"{where}: unparsed figure {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise RingError(f"{where}: {text} is not finite")
    return value


# ring

def parse_power(text, where):
    """(internal, switching, leakage) watts of each stage and load in report_power -instances."""
    rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+((?:stage|load)\d+)\s*$", text, re.M)
    power = {}
    for *values, name in rows:
        if name in power:
            raise RingError(f"{where}: two power rows for {name}")
        internal, switching, leakage, total = (_number(value, where) for value in values)
        power[name] = (internal, switching, leakage)
    return power


def parse_ring(text, stages, where):
    slews = [tuple(_number(value, where) * 1e-9 for value in match)
             for match in re.findall(r"^reflop: slew \d+ (\S+) (\S+) (\S+) (\S+)$", text, re.M)]
    if re.search(r"^reflop: slew not settled", text, re.M):
        raise RingError(f"{where}: the slew at the cut did not settle to {TOLERANCE * 1e12:g} ps in {len(slews)} "
                        "iterations" + (f" (last rise {slews[-1][2] * 1e12:.3f} ps, fall {slews[-1][3] * 1e12:.3f} "
                                        "ps)" if slews else ""))
    traversals = dict(re.findall(r"^reflop: traversal (rise|fall) (\S+)$", text, re.M))
    if not slews or set(traversals) != {"rise", "fall"}:
        raise RingError(f"{where}: no converged slew or traversal was printed")
    power = parse_power(text, where)
    expected = {f"{kind}{k}" for kind in ("stage", "load") for k in range(stages)}
    if set(power) != expected:
        missing = sorted(expected - set(power))
        raise RingError(f"{where}: report_power gave rows for {len(power)} of the {len(expected)} stages and loads"
                        + (f", none for {', '.join(missing[:4])}" if missing else ""))
    rise, fall = (_number(traversals[edge], where) * 1e-9 for edge in ("rise", "fall"))
    if rise <= 0 or fall <= 0:
        raise RingError(f"{where}: a traversal of {rise * 1e9:g} or {fall * 1e9:g} ns is no delay")
    return RingTiming(rise, fall, [(found[2], found[3]) for found in slews], power)


def ring_timing(libraries, cell, levels, stages, folder, iterations=ITERATIONS, tolerance=TOLERANCE,
                slew=START_SLEW):
    netlist = circuit.verilog(circuit.ring(cell, levels, stages, opened=True))
    text, log = run_sta(RING_SCRIPT, libraries, netlist, folder,
                        {"REFLOP_TOP": "ring", "REFLOP_STAGES": str(stages), "REFLOP_ITERATIONS": str(iterations),
                         "REFLOP_TOLERANCE_NS": f"{tolerance * 1e9:.9g}", "REFLOP_SLEW_NS": f"{slew * 1e9:.9g}"})
    return parse_ring(text, stages, str(log))


# chains

PATH_LINE = re.compile(r"\s([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")


def path_outputs(section):
    """(pin, edge) of every cell output the path report passes."""
    found = []
    for line in section.splitlines():
        match = PATH_LINE.search(line)
        if match and match.group(3) not in ("in", "out"):
            found.append((match.group(2), EDGES[match.group(1)]))
    return found


def parse_paths(text, plan, stages, where):
    found = {}
    for edge in ("rise", "fall"):
        section = re.search(rf"^reflop: path {edge}$(.*?)^reflop: arrival {edge} (\S+)$", text, re.M | re.S)
        if not section:
            raise RingError(f"{where}: no {edge} path to finish was printed")
        expected = [(f"stage{k}/{plan.output}", step) for k, step in enumerate(plan.edges(stages, edge))]
        passed = [item for item in path_outputs(section.group(1)) if item[0].endswith(f"/{plan.output}")]
        if passed != expected:
            raise RingError(f"{where}: the {edge} path passes {passed}, not {expected}")
        found[edge] = _number(section.group(2), where) * 1e-9
    return ChainTiming(found["rise"], found["fall"], {})


DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")


def parse_dcalc(text, plan, stages, where):
    """Sum over the stages of the delay of each edge that report_dcalc gives."""
    parts = re.split(r"^reflop: stage (\d+)$", text, flags=re.M)
    blocks = dict(zip(parts[1::2], parts[2::2]))
    delays = {"rise": [], "fall": []}
    for k in range(stages):
        if str(k) not in blocks:
            raise RingError(f"{where}: no report_dcalc of stage {k}")
        arcs = {}
        current = None
        for line in blocks[str(k)].splitlines():
            match = DCALC_ARC.match(line.strip())
            if match:
                current = (match.group(2), match.group(4))
                continue
            if current and line.startswith("Delay = "):
                if current in arcs:
                    raise RingError(f"{where}: stage {k} has two {current[0]} -> {current[1]} arcs")
                arcs[current] = _number(line.split("=", 1)[1].strip(), where) * 1e-9
                current = None
        for edge, mark in (("rise", "^"), ("fall", "v")):
            if (mark, mark) not in arcs:
                raise RingError(f"{where}: report_dcalc gave stage {k} no {plan.input} {mark} -> {plan.output} "
                                f"{mark} delay")
            delays[edge].append(arcs[(mark, mark)])
    return ChainTiming(sum(delays["rise"]), sum(delays["fall"]), delays)


def chain_timing(libraries, cell, plan, stages, folder, slew=START_SLEW):
    netlist = circuit.verilog(circuit.chain(cell, plan, stages))
    text, log = run_sta(CHAIN_SCRIPT, libraries, netlist, folder,
                        {"REFLOP_TOP": "chain", "REFLOP_STAGES": str(stages), "REFLOP_CHAIN": plan.kind,
                         "REFLOP_INPUT_PIN": plan.input, "REFLOP_OUTPUT_PIN": plan.output,
                         "REFLOP_SLEW_NS": f"{slew * 1e9:.9g}"})
    if plan.kind == "latches":
        return parse_dcalc(text, plan, stages, str(log))
    return parse_paths(text, plan, stages, str(log))
