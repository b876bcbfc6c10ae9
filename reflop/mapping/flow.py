"""Map, prove and time a design on the written cells."""

import os
import tempfile
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from itertools import permutations
from pathlib import Path

from reflop.errors import ReflopError
from reflop.kit import paths
from reflop.liberty import boolean
from reflop.liberty.reader import read_cell, read_header
from reflop.mapping.designs import FOLDER, GATE

MAP_SCRIPT = FOLDER / "map.tcl"
STA_SCRIPT = FOLDER / "sta.tcl"
GATE_MODEL = FOLDER / "dlclkp.sv"

TIMEOUT = 300
LOG_LINES = 20

# dlclkp.sv models the gate from this statetable and state function
GATE_INPUTS = ["CLK", "GATE"]
GATE_STATE = ["M0"]
GATE_ROWS = {"LL:-:L", "LH:-:H", "H-:-:N"}
GATE_KIND = "latch_posedge"


class MappingError(ReflopError):
    """Mapping or timing of a design failed, or a tool said something it should not."""


@dataclass
class Mapping:
    """Instance count by cell, worst slacks in seconds, the files written and the kit cells left out."""

    design: str
    cells: dict
    worst_slack: float
    worst_slack_sdf: float
    netlist: Path
    sdf: Path
    kit: Path
    left_out: tuple
    logs: dict


# Liberty cell groups

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)
CELL_HEAD = re.compile(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*$')


def cell_spans(text, where="Liberty text"):
    """Start and end of every cell group in Liberty text, by cell name."""
    spans = {}
    depth = 0
    segment = 0
    open_cell = None
    for match in TOKEN.finditer(text):
        token = match.group()
        if token not in "{}":
            continue
        if token == "{":
            if depth == 1:
                head = CELL_HEAD.search(text, segment, match.start())
                if head:
                    open_cell = head.group(1), text.rfind("\n", 0, head.start()) + 1
            depth += 1
        else:
            depth -= 1
            if depth < 0:
                raise MappingError(f"{where}: unbalanced braces")
            if depth == 1 and open_cell:
                name, start = open_cell
                if name in spans:
                    raise MappingError(f"{where}: cell {name} is defined twice")
                spans[name] = (start, match.end())
                open_cell = None
        segment = match.end()
    if depth:
        raise MappingError(f"{where}: cut short, {depth} group(s) still open")
    return spans


def without_cells(text, names, where="Liberty text"):
    spans = cell_spans(text, where)
    for start, end in sorted((spans[name] for name in names if name in spans), reverse=True):
        text = text[:start] + text[end:].lstrip(" \t").removeprefix("\n")
    return text


def written_libraries(libraries, corner, required):
    """Path of each written cell, checked for one cell per name and the corner in the library name."""
    owners = {}
    for path in map(Path, libraries):
        if not path.is_file():
            raise MappingError(f"written Liberty not found: {path}")
        library = read_header(path).library_name
        if not library.endswith(f"_{corner}"):
            raise MappingError(f"{path}: library {library} is not for corner {corner}")
        names = cell_spans(path.read_text(), str(path))
        if not names:
            raise MappingError(f"{path}: holds no cell")
        for name in names:
            if name in owners:
                raise MappingError(f"{name} is in both {owners[name]} and {path}")
            owners[name] = path
    missing = [name for name in required if name not in owners]
    if missing:
        raise MappingError(f"no written Liberty holds {', '.join(missing)}")
    return owners


def is_combinational(cell):
    return cell.ff is None and cell.latch is None and cell.statetable is None


def _inputs(cell):
    return sorted(name for name, pin in cell.pins.items() if pin.direction == "input")


def truth_tables(cell, inputs, where="Liberty"):
    """Truth table of each output over the inputs in the order given, sorted."""
    tables = []
    for name, pin in cell.pins.items():
        if pin.direction != "output":
            continue
        if not pin.function:
            raise MappingError(f"{where}: output {name} of {cell.name} has no function")
        tables.append(tuple(boolean.evaluate(pin.function, values) for values in boolean.assignments(inputs)))
    return sorted(tables)


INPUT_PIN = re.compile(r'\bdirection\s*:\s*"?input\b')
STORAGE = re.compile(r"\b(ff|ff_bank|latch|latch_bank|statetable)\s*\(")
THREE_STATE = re.compile(r"\bthree_state\s*:")


def kit_twins(kit_liberty, cells):
    """Kit cells that compute exactly what one of the written combinational cells computes.

    Inputs may be in any order. A three-state cell is no twin.
    """
    kit_liberty = Path(kit_liberty)
    text = kit_liberty.read_text()
    spans = cell_spans(text, str(kit_liberty))
    twins = set()
    for cell in cells:
        inputs = _inputs(cell)
        tables = truth_tables(cell, inputs, f"written {cell.name}")
        for name, (start, end) in spans.items():
            # only a cell with as many inputs and no storage is read in full
            group = text[start:end]
            if len(INPUT_PIN.findall(group)) != len(inputs) or STORAGE.search(group) or THREE_STATE.search(group):
                continue
            other = read_cell(kit_liberty, name)
            if not is_combinational(other) or len(_inputs(other)) != len(inputs):
                continue
            if any(truth_tables(other, list(order), str(kit_liberty)) == tables
                   for order in permutations(_inputs(other))):
                twins.add(name)
    return twins


def check_gate_model(path):
    """The written clock gate must have the function that dlclkp.sv gives it in the proof."""
    cell = read_cell(Path(path), GATE)
    problems = []
    if cell.clock_gating_integrated_cell != GATE_KIND:
        problems.append(f"clock_gating_integrated_cell is {cell.clock_gating_integrated_cell}, not {GATE_KIND}")
    table = cell.statetable or {}
    names = table.get("names") or ["", ""]
    if names[0].split() != GATE_INPUTS or names[1].split() != GATE_STATE:
        problems.append(f"statetable is over ({', '.join(names)}), not (CLK GATE, M0)")
    rows = {"".join(row.split()) for row in table.get("table", "").split(",")}
    if rows != GATE_ROWS:
        problems.append(f"statetable rows are {table.get('table')!r}")
    output = cell.pins.get("GCLK")
    function = output.state_function if output else None
    if not function:
        problems.append("GCLK has no state_function")
    else:
        for values in boolean.assignments(["CLK", "M0"]):
            if boolean.evaluate(function, values) != bool(values["CLK"] and values["M0"]):
                problems.append(f"GCLK state_function {function} is not CLK&M0")
                break
    if problems:
        raise MappingError(f"{path}: the written {GATE} differs from the model used in the proof: "
                           + "; ".join(problems))


# Tool runs and their logs

ZERO_COUNT = re.compile(r"\b0 (warning|error)s?\b", re.I)
PROBLEM = re.compile(r"\b(warnings?|errors?)\b", re.I)


def problem_lines(text):
    # Tools that sum up clean runs ("0 errors, 0 warnings") say nothing wrong.
    return [line for line in text.splitlines() if PROBLEM.search(ZERO_COUNT.sub("", line))]


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"log not found: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MappingError(f"{path}: log is empty")
    problems = problem_lines(text)
    if problems:
        shown = "\n".join(problems[:LOG_LINES])
        raise MappingError(f"{path}: {len(problems)} warning or error line(s)\n{shown}")
    return text


def tool(name):
    program = shutil.which(name)
    if program is None:
        raise MappingError(f"{name} not found on PATH")
    return program


def run_tool(command, log_path, environment, folder):
    log_path = Path(log_path)
    log_path.unlink(missing_ok=True)
    try:
        with open(log_path, "w") as log_file:
            run = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                 stdout=log_file, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{Path(command[0]).name} timed out after {TIMEOUT} s, see {log_path}") from None
    except OSError as error:
        raise MappingError(f"cannot run {command[0]}: {error}") from None
    if run.returncode != 0:
        tail = "\n".join(log_path.read_text(errors="replace").splitlines()[-LOG_LINES:])
        raise MappingError(f"{Path(command[0]).name} exited with {run.returncode}, see {log_path}\n{tail}")
    return check_log(log_path)


# Netlist and reports

INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_$][\w$]*)\s+(\\?\S+?)\s*\($", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign"}


def check_cells(netlist, required):
    """Instance count of every cell in the mapped netlist, which must use every required cell."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"mapped netlist not found: {netlist}")
    text = netlist.read_text(errors="replace")
    if not re.search(r"^\s*module\s", text, re.M) or "endmodule" not in text:
        raise MappingError(f"{netlist}: not a Verilog netlist")
    cells = Counter(kind for kind, _ in INSTANCE.findall(text) if kind not in KEYWORDS)
    internal = sorted(kind for kind in cells if kind.lstrip("\\").startswith("$"))
    if internal:
        raise MappingError(f"{netlist}: cells left unmapped: {', '.join(internal)}")
    missing = [name for name in required if name not in cells]
    if missing:
        raise MappingError(f"{netlist}: does not use the written {', '.join(missing)}")
    return dict(sorted(cells.items()))


def check_proof(text, where="yosys log"):
    if "Equivalence successfully proven!" in text:
        return
    status = [line.strip() for line in text.splitlines() if "$equiv cells" in line or "are proven" in line]
    raise MappingError(f"{where}: equivalence of the mapped netlist and the RTL was not proven"
                       + (f" ({' '.join(status)})" if status else ", equiv_status printed nothing"))


WORST = re.compile(r"^worst slack max (\S+)$", re.M)
TOTALS = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)
LINKED = re.compile(r"^reflop: linked (\S+) (\S+) (\S+)$", re.M)


def _worst_slack(section, where):
    found = WORST.findall(section)
    if len(found) != 1:
        raise MappingError(f"{where}: expected one worst slack, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if value != value or abs(value) == float("inf"):
        raise MappingError(f"{where}: worst slack is {found[0]}, so no path was timed")
    if not re.search(r"slack \((MET|VIOLATED)\)", section):
        raise MappingError(f"{where}: report_checks printed no path")
    return value * 1e-9


def check_timing(text, sdf, libraries, required, where="sta log", checks_expected=True):
    """Worst slack from the Liberty and from the SDF read back, both in seconds.

    Every delay must be annotated, and every timing check. Written cells without setup or
    hold arcs give no check at all, so checks_expected says whether there must be some.
    """
    parts = re.split(r"^reflop: timing from (?:Liberty|SDF)$", text, flags=re.M)
    if len(parts) != 3 or not re.search(r"^reflop: done$", parts[2], re.M):
        raise MappingError(f"{where}: the timing script did not run to its end")

    linked = {}
    for _, cell, library in LINKED.findall(parts[0]):
        linked.setdefault(cell, set()).add(library)
    for name in required:
        if name not in linked:
            raise MappingError(f"{where}: no instance of {name} was linked")
        strangers = linked[name] - set(libraries)
        if strangers:
            raise MappingError(f"{where}: {name} was linked from {', '.join(sorted(strangers))}")

    sdf = Path(sdf)
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise MappingError(f"SDF not written: {sdf}")
    totals = [tuple(map(int, row)) for row in TOTALS.findall(parts[2])]
    if len(totals) != 2:
        raise MappingError(f"{where}: expected the totals of report_annotated_delay and _check, found {len(totals)}")
    for kind, (total, annotated, missing) in zip(("delays", "checks"), totals):
        empty = total == 0 and (kind == "delays" or checks_expected)
        if empty or missing or annotated != total:
            raise MappingError(f"{where}: the SDF was not read back in full "
                               f"({annotated} of {total} {kind} annotated, {missing} not)")

    return _worst_slack(parts[1], f"{where}, Liberty timing"), _worst_slack(parts[2], f"{where}, SDF timing")


def has_constraints(libraries):
    """True when any of the written Liberty files holds a setup, hold, recovery or removal arc."""
    for path in dict.fromkeys(libraries):
        for name in cell_spans(Path(path).read_text()):
            if any(not arc.is_delay for arc in read_cell(path, name).arcs):
                return True
    return False


# The flow

def run_mapping(design, corner, work, libraries, log=print):
    """Map, prove and time a design on the written Liberty files given."""
    yosys = tool("yosys")
    sta = tool("sta")

    owners = written_libraries(libraries, corner, design.cells)
    if GATE in design.cells:
        check_gate_model(owners[GATE])
    kit_liberty = paths.require(paths.liberty_path(corner), "kit Liberty")

    # abc takes the cheapest cell of a function, so the kit's twins of a
    # written gate are left out of the kit copy with the written cells.
    cells = {name: read_cell(owners[name], name) for name in design.cells}
    logic = [name for name in design.cells if is_combinational(cells[name])]
    left_out = set(owners) | kit_twins(kit_liberty, [cells[name] for name in logic])

    folder = Path(work) / "mapping" / design.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design.name}.mapped.v"
    sdf = folder / f"{design.name}.sdf"
    for stale in (netlist, sdf):
        stale.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="reflop-kit-") as scratch:
        kit = Path(scratch) / "kit_without_written.lib"
        return _map_and_time(yosys, sta, design, owners, logic, left_out, kit_liberty, folder, netlist, sdf,
                             kit, log)


def _lines(files):
    return "\n".join(str(Path(path).resolve()) for path in files)


def _map_and_time(yosys, sta, design, owners, logic, left_out, kit_liberty, folder, netlist, sdf, kit, log):
    # Both tools get a copy of the kit Liberty without the written cells, so
    # that neither can take the kit's definition of one. OpenSTA in particular
    # times a cell held by two libraries from the last one read. The copy
    # lives outside the project and goes when the run ends.
    kit.write_text(without_cells(kit_liberty.read_text(), left_out, str(kit_liberty)))

    written = list(dict.fromkeys(owners.values()))
    library_names = [read_header(path).library_name for path in written]
    mapped_by_liberty = [owners[name] for name in design.cells if name != GATE and name not in logic]
    gated = GATE in design.cells
    environment = dict(os.environ,
                       REFLOP_RTL=str(design.rtl_path),
                       REFLOP_TOP=design.top,
                       REFLOP_CELL_LIBERTY=_lines(mapped_by_liberty),
                       REFLOP_LOGIC_LIBERTY=_lines(owners[name] for name in logic),
                       REFLOP_GATE_LIBERTY=_lines([owners[GATE]] if gated else []),
                       REFLOP_MODELS=_lines([GATE_MODEL] if gated else []),
                       REFLOP_TECHMAP=_lines([design.techmap_path] if design.techmap else []),
                       REFLOP_KIT_LIBERTY=str(kit.resolve()),
                       REFLOP_NETLIST=str(netlist.resolve()))
    logs = {"yosys": folder / "yosys.log", "sta": folder / "sta.log"}

    # synthesis and proof
    log(f"mapping {design.name}: yosys, log in {logs['yosys']}")
    text = run_tool([yosys, "-c", str(MAP_SCRIPT)], logs["yosys"], environment, folder)
    cells = check_cells(netlist, design.cells)
    check_proof(text, str(logs["yosys"]))

    # timing
    environment.update(REFLOP_WRITTEN_LIBERTY=_lines(written),
                       REFLOP_INPUT_EDGE=design.input_edge,
                       REFLOP_CLOCKS=_lines([design.clocks_path] if design.clocks else []),
                       REFLOP_SDF=str(sdf.resolve()))
    log(f"mapping {design.name}: sta, log in {logs['sta']}")
    text = run_tool([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], logs["sta"], environment, folder)
    checked = has_constraints(written)
    worst, worst_sdf = check_timing(text, sdf, library_names, design.cells, where=str(logs["sta"]),
                                    checks_expected=checked)
    if not checked:
        log(f"mapping {design.name}: the written cells carry no setup or hold arcs, so OpenSTA has no check "
            "to time and the SDF none to annotate")

    summary = Mapping(design.name, cells, worst, worst_sdf, netlist, sdf, kit, tuple(sorted(left_out)), logs)
    log(f"mapping {design.name}: {sum(cells.values())} cells, worst slack {worst * 1e9:.4f} ns from Liberty, "
        f"{worst_sdf * 1e9:.4f} ns from SDF")
    return summary
