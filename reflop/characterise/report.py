import csv
import hashlib
import json
import math
import statistics
from pathlib import Path

from reflop.characterise import results as stored
from reflop.characterise import runner
from reflop.characterise.arcs import worst_quarter_step
from reflop.errors import ReflopError
from reflop.kit import paths


SECTIONS = ("arcs", "liberty", "logic", "reference")


class SignoffError(ReflopError):
    """Signoff's report.json is missing, is not JSON or lacks a section or field the report reads."""


def _ps(seconds):
    return f"{seconds * 1e12:.1f}"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _missing_fields(section, items):
    fields = ("name", "status", "text") if section == "reference" else ("name", "status")
    missing = []
    for number, item in enumerate(items):
        if not isinstance(item, dict):
            missing.append(f"checks.{section} item {number}")
            continue
        label = item["name"] if isinstance(item.get("name"), str) else f"item {number}"
        missing += [f"checks.{section} {label}: {field}" for field in fields
                    if not isinstance(item.get(field), str)]
    return missing


def read_signoff(path):
    """Signoff's report.json, with every section and item field that the report reads."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SignoffError(f"there is no signoff report at {path}; run signoff first, "
                           "or write the report without one by passing --no-signoff") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SignoffError(f"the signoff report {path} could not be read as JSON: {error}") from None
    if not isinstance(report, dict):
        raise SignoffError(f"the signoff report {path} does not hold a JSON object")

    # sections and item fields
    missing = []
    if not isinstance(report.get("verdict"), str):
        missing.append("verdict")
    for key in ("not_run", "inputs"):
        if not isinstance(report.get(key), dict if key == "inputs" else list):
            missing.append(key)
    checks = report.get("checks")
    if not isinstance(checks, dict):
        missing.append("checks")
        checks = {}
    for section in SECTIONS:
        check = checks.get(section)
        if not isinstance(check, dict):
            missing.append(f"checks.{section}")
        elif not isinstance(check.get("items"), list):
            missing.append(f"checks.{section}.items")
        else:
            missing += _missing_fields(section, check["items"])

    if missing:
        raise SignoffError(f"the signoff report {path} lacks, or holds in the wrong form: "
                           f"{', '.join(missing)}")
    return report


def check_inputs(report, library):
    """signoff must have judged the Liberty that is on disk now, else the report would pair them wrongly."""
    for name, digest in report["inputs"].items():
        if Path(name).resolve() == library.resolve():
            if digest != hashlib.sha256(library.read_bytes()).hexdigest():
                raise SignoffError(f"{library} has changed since signoff read it; run signoff again")
            return
    raise SignoffError(f"signoff did not read {library}")


def signoff_items(report, cell):
    """Items of signoff's report.json that name the cell."""
    items = []
    for check in ("arcs", "liberty", "logic"):
        for item in report["checks"][check]["items"]:
            if item["name"].startswith(cell + "/"):
                items.append((check, item))
    return items


def worst_arc_error(items):
    """Largest delay or slew error, as percent, item name, table ps, ngspice ps and signoff's ngspice range."""
    worst, unread = None, []
    for check, item in items:
        if check != "arcs" or not ("/delay/" in item["name"] or "/slew/" in item["name"]):
            continue
        table, simulated = item.get("table_ps"), item.get("ngspice_ps")
        if not (_number(table) and isinstance(simulated, list) and len(simulated) == 2
                and all(_number(value) for value in simulated)):
            unread.append(item["name"])
            continue

        # take the end of the ngspice range farther from the table, so the error is never understated;
        # an inverter's delay can be negative at a slow input and a light load
        low, high = min(simulated), max(simulated)
        simulated = max(simulated, key=lambda value: abs(table - value))
        error = 100 * abs(table - simulated) / abs(simulated) if simulated else math.inf
        if worst is None or error > worst[0]:
            worst = (error, item["name"], table, simulated, low, high)

    if unread:
        raise SignoffError("these delay or slew items of the signoff report lack a number in table_ps "
                           f"or a range of two numbers in ngspice_ps: {', '.join(unread)}")
    return worst


def farthest_line(error, name, table, simulated, low, high):
    """The largest error against the far end of signoff's range, saying when that end is another side state's."""
    if low == high:
        return (f"The largest delay or slew error is {error:.2f}% ({name}, table {table:.1f} ps, "
                f"ngspice {simulated:.1f} ps).")
    inside = "lies within it" if low <= table <= high else "lies outside it"
    return (f"The largest delay or slew error is {error:.2f}%, against another side state than the one "
            f"nearest the table ({name}, table {table:.1f} ps, ngspice {simulated:.1f} ps). signoff's ngspice "
            f"range over the side states is {low:.1f} to {high:.1f} ps there, and the table {inside}.")


REFERENCE_FIELDS = ("cell", "own_ps", "kit_ps")


def reference_medians(path):
    """{cell: (median error in percent, entries)} from signoff's comparison with the kit's tables.

    The error of an entry is |own - kit| / kit, as signoff's reference check takes it.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise SignoffError(f"signoff's comparison with the kit, {path}, is missing") from None
    errors = {}
    for number, row in enumerate(rows, start=2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            cell = row["cell"]
        except (KeyError, TypeError, ValueError):
            raise SignoffError(f"{path}, line {number}: not a row of {', '.join(REFERENCE_FIELDS)}") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0 or not cell:
            raise SignoffError(f"{path}, line {number}: no error can be taken from {row}")
        errors.setdefault(cell, []).append(100 * abs(own - kit) / abs(kit))
    if not errors:
        raise SignoffError(f"{path} holds no entry")
    return {cell: (statistics.median(values), len(values)) for cell, values in errors.items()}


def judged_error(items):
    """Largest error as signoff judges it: a delay against the slowest side state, a slew against
    the range of the side states (none inside it). As percent, item name, table ps and ngspice ps."""
    worst = None
    for check, item in items:
        if check != "arcs" or not ("/delay/" in item["name"] or "/slew/" in item["name"]):
            continue
        table, low, high = item["table_ps"], min(item["ngspice_ps"]), max(item["ngspice_ps"])
        if "/delay/" in item["name"]:
            reference = high
        else:
            reference = min(max(table, low), high)
        error = 100 * abs(table - reference) / abs(reference) if reference else math.inf
        if worst is None or error > worst[0]:
            worst = (error, item["name"], table, reference)
    return worst


def work_lines(results):
    """A table of the ngspice work of each characterised cell, by deck kind and in all.

    CPU seconds are those of the ngspice processes; wall seconds are the time spent on the kind,
    which grows when jobs share cores, so only CPU seconds add up to a cost.
    """
    lines = ["| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        for kind, work in stored.ngspice_work(result):
            name = runner.KINDS.get(kind, kind)
            lines.append(f"| {paths.short_name(result.cell)} | {name} | {work.jobs} | {work.cached} | "
                         f"{work.transients} | {work.cpu_seconds:.0f} | {work.wall_seconds:.0f} |")
    return lines


def _power_lines(result):
    """Leakage per state, and each energy table at its second slew and first load."""
    if not result.leakage and not result.energy:
        return []
    lines = ["| Leakage when | pW |", "|---|---|"]
    lines += [f"| {item.when or 'always'} | {item.power * 1e12:.3f} |" for item in result.leakage]
    if result.leakage:
        mean = sum(item.power for item in result.leakage) / len(result.leakage)
        lines += [f"| mean (cell_leakage_power) | {mean * 1e12:.3f} |"]
    lines += ["", "| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |", "|---|---|---|---|---|"]
    for table in result.energy:
        k = min(2, len(table.index_1) - 1)
        source = (f"{table.related_pin} to {table.pin} (whole event)" if table.related_pin
                  else f"{table.pin} (outputs held)")
        load = f"{table.index_2[0] * 1e15:.3f}" if table.index_2 else "none"
        edges = [f"{edge[k][0] * 1e15:.3f}" if edge is not None else "none" for edge in (table.rise, table.fall)]
        lines.append(f"| {source} | {_ps(table.index_1[k])} | {load} | {edges[0]} | {edges[1]} |")
    return lines + [""]


def _quarter_step_text(table):
    """The worst corner of the quarter-step check, or 'not run' for results stored without it."""
    if not table.quarter_step:
        return "not run"
    worst = worst_quarter_step(table.quarter_step)
    return (f"{worst.share:.3f} ({worst.table} at {_ps(worst.slew)} ps, {worst.load * 1e15:.3f} fF: "
            f"{worst.value * 1e12:.2f} against {worst.quarter * 1e12:.2f} ps)")


def _side_state_lines(result):
    """Side states screened on each arc that has more than one, and which ran on the grid."""
    lines = []
    for table in result.timing:
        screened = [note for note in table.side_states if not note.get("chosen")]
        if len(screened) < 2:
            continue
        chosen = next(note["side_state"] for note in table.side_states if note.get("chosen"))
        also = [note["side_state"] for note in screened if note.get("run") and note["side_state"] != chosen]
        lines += [f"Side states of {table.related_pin} to {table.pin}, screened at two grid points and at the "
                  "four corners (delays in ps, rise/fall):", "", "| Side state | Delays |", "|---|---|"]
        for note in screened:
            delays = ", ".join("/".join(_ps(values[name]) for name in ("cell_rise", "cell_fall") if name in values)
                               for values in note["screened"].values())
            lines.append(f"| {note['side_state']} | {delays} |")
        lines += ["", f"Run on the grid: {chosen}" + (f", and also {'; '.join(also)}" if also else "") + ".", ""]
    return lines


def markdown(cells, corner, work, command, signoff_report=None):
    report = read_signoff(signoff_report) if signoff_report is not None else None
    medians = (reference_medians(Path(signoff_report).parent / "models" / f"reference.{corner}.csv")
               if report is not None else {})
    from reflop.liberty.reader import read_cell, read_header
    from reflop.liberty.writer import kit_load_range

    header = read_header(corner)
    results = {name: stored.load(name, corner, work) for name in cells}
    commits = sorted({result.commit for result in results.values()})
    lines = [f"# Characterised cells at {corner}", "",
             f"Written by `reflop report` from the results of `{command}` at commit {', '.join(commits)}"
             + (f", and from `signoff run` ({report['verdict']}, read from {signoff_report})." if report is not None
                else ". No signoff report was read, so nothing here has been signed off."), ""]
    if report is not None and report["not_run"]:
        lines += [f"signoff did not run: {', '.join(map(str, report['not_run']))}.", ""]

    for name in cells:
        full = paths.full_name(name)
        result = results[name]
        lines += [f"## {paths.short_name(full)}", "",
                  f"Gate area (sum of W times L): {result.area:.4f} um^2. "
                  f"Wall time of the run: {result.seconds:.0f} s on {result.workers} workers "
                  "(cached jobs are not run again).", ""]
        lines += ["| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |",
                  "|---|---|---|---|---|---|---|"]
        kit = read_cell(corner, full)
        for table in result.timing:
            written = kit_load_range(kit, header, table)
            lines.append(f"| {table.related_pin} to {table.pin} {table.timing_type} | "
                         f"{len(table.index_1)} x {len(table.index_2)} | {len(written.index_1)} x "
                         f"{len(written.index_2)} | {table.transients} | "
                         f"{table.jobs} | {table.cpu_seconds:.0f} | {_quarter_step_text(table)} |")
        total = sum(table.transients for table in result.timing)
        cpu = sum(table.cpu_seconds for table in result.timing)
        lines += ["", f"Arcs in all: {total} transients, {cpu:.0f} s of ngspice CPU. The Liberty holds the "
                  "loads within the kit's range (Written); a cell with storage is also run below and above it "
                  "for the predictions of its sweep.", "",
                  "Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time "
                  "spent on each kind:", ""]
        lines += work_lines([result])
        lines.append("")
        lines += _side_state_lines(result)
        for table in result.timing:
            if table.added:
                lines += [f"Points added to the grid of {table.related_pin} to {table.pin}, where linear "
                          "interpolation missed a quarter of the bound:", "",
                          "| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |",
                          "|---|---|---|---|---|"]
                for entry in table.added:
                    worst = entry["worst"]
                    lines.append(
                        f"| {entry['round']} | {', '.join(_ps(x) for x in entry['slews']) or 'none'} | "
                        f"{', '.join(f'{y * 1e15:.3f}' for y in entry['loads']) or 'none'} | {entry['misses']} | "
                        f"{worst['table']} at {_ps(worst['slew'])} ps, {worst['load'] * 1e15:.3f} fF: "
                        f"{_ps(worst['interpolated'])} against {_ps(worst['measured'])} ps, "
                        f"{_ps(worst['allowed'])} ps allowed |")
                lines.append("")
            if table.residual:
                lines += [f"{len(table.residual)} probes still miss a quarter of the bound after the last round.", ""]
        if not result.checked:
            lines += ["The grid was not refined, or still misses between points, so this Liberty was written "
                      f"to {stored.library_path(work, corner, full, checked=False)} and not signed off.", ""]

        lines += ["| Pin | Rise fF | Fall fF | States |", "|---|---|---|---|"]
        for item in result.capacitance:
            lines.append(f"| {item.pin} | {item.rise * 1e15:.4f} | {item.fall * 1e15:.4f} | {len(item.states)} |")
        lines.append("")
        lines += _power_lines(result)

        # signoff of this cell
        if report is None or not result.checked:
            continue
        check_inputs(report, stored.library_path(work, corner, full))
        items = signoff_items(report, full)
        if not items:
            lines += ["signoff: no arcs, liberty or logic item of the signoff report names this cell, "
                      "so it was not signed off.", ""]
            continue
        worst = worst_arc_error(items)
        failed = [item for _, item in items if item["status"] != "pass"]
        lines.append(f"signoff: {len(items) - len(failed)} of {len(items)} items of this cell passed.")
        if full not in medians:
            raise SignoffError(f"signoff's comparison with the kit holds no entry of {full}")
        median, entries = medians[full]
        lines.append(f"Against the kit's tables, the median delay and slew error is {median:.2f}% "
                     f"over {entries} entries (from signoff's reference comparison).")
        if worst:
            lines.append(farthest_line(*worst))
            judged = judged_error(items)
            lines.append(f"As signoff judges it, a delay against the slowest side state and a slew against "
                         f"the range of the side states, the largest is {judged[0]:.2f}% "
                         f"({judged[1]}, table {judged[2]:.1f} ps, ngspice {judged[3]:.1f} ps).")
        else:
            lines.append("signoff compared no delay or slew of this cell with ngspice.")
        lines.append("")
        power = [item for check, item in items if check == "arcs"
                 and ("/leakage/" in item["name"] or "/energy/" in item["name"])]
        lines += [f"- {item['status']} {item['name'].split('/', 2)[-1]}: {item.get('text', '')}" for item in power]
        if power:
            lines.append("")

    for item in report["checks"]["reference"]["items"] if report is not None else []:
        lines += [f"signoff reference, {item['name']}: {item['status']}, {item['text']}.", ""]
    return "\n".join(lines)
