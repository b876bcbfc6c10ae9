"""A short Markdown report of a characterisation run and its signoff."""

import json
import re
from pathlib import Path

from reflop.characterise import results as stored
from reflop.kit import paths


def _ps(seconds):
    return f"{seconds * 1e12:.1f}"


def _signoff_items(report, cell):
    """Items of signoff's report.json that name the cell."""
    items = []
    for check in ("arcs", "liberty", "logic"):
        for item in report.get("checks", {}).get(check, {}).get("items", []):
            if item["name"].startswith(cell + "/"):
                items.append((check, item))
    return items


def _worst_arc_error(items):
    """Largest delay or slew error, and the names of arc items whose text could not be read."""
    worst, unread = None, []
    for check, item in items:
        if check != "arcs" or not ("/delay/" in item["name"] or "/slew/" in item["name"]):
            continue
        found = re.search(r"gives ([\d.]+) ps .*; ngspice ([\d.]+)(?: to [\d.]+)? ps", item["text"])
        if not found:
            unread.append(item["name"])
            continue
        table, simulated = float(found.group(1)), float(found.group(2))
        error = 100 * abs(table - simulated) / simulated
        if worst is None or error > worst[0]:
            worst = (error, item["name"], table, simulated)
    return worst, unread


def markdown(cells, corner, work, command, signoff_report=None):
    report = json.loads(Path(signoff_report).read_text()) if signoff_report else {}
    results = {name: stored.load(name, corner, work) for name in cells}
    commits = sorted({result.commit for result in results.values()})
    lines = [f"# Characterised cells at {corner}", "",
             f"Written by `reflop report` from the results of `{command}` at commit {', '.join(commits)}"
             + (f", and from `signoff run` ({report.get('verdict', 'no verdict')})." if report
                else ". No signoff report was read, so nothing here has been signed off."), ""]

    for name in cells:
        full = paths.full_name(name)
        result = results[name]
        lines += [f"## {paths.short_name(full)}", "",
                  f"Gate area (sum of W times L): {result.area:.4f} um^2. "
                  f"Wall time of the run: {result.seconds:.0f} s on {result.workers} workers "
                  "(cached jobs are not run again).", ""]
        lines += ["| Arc | Grid | Transients | Jobs | ngspice CPU s |", "|---|---|---|---|---|"]
        for table in result.timing:
            lines.append(f"| {table.related_pin} to {table.pin} {table.timing_type} | "
                         f"{len(table.index_1)} x {len(table.index_2)} | {table.transients} | "
                         f"{table.jobs} | {table.cpu_seconds:.0f} |")
        lines.append("")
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

        lines += ["| Pin | Rise fF | Fall fF | States |", "|---|---|---|---|"]
        for item in result.capacitance:
            lines.append(f"| {item.pin} | {item.rise * 1e15:.4f} | {item.fall * 1e15:.4f} | {len(item.states)} |")
        lines.append("")

        items = _signoff_items(report, full)
        if items:
            worst, unread = _worst_arc_error(items)
            failed = [item for _, item in items if item["status"] != "pass"]
            lines.append(f"signoff: {len(items) - len(failed)} of {len(items)} items of this cell passed.")
            if worst:
                lines.append(f"The largest delay or slew error is {worst[0]:.2f}% "
                             f"({worst[1]}, table {worst[2]} ps, ngspice {worst[3]} ps).")
            if unread:
                lines.append(f"The text of {len(unread)} arc items could not be read, so they are not in "
                             f"that figure: {', '.join(unread)}.")
            lines.append("")
    for item in report.get("checks", {}).get("reference", {}).get("items", []):
        lines += [f"signoff reference, {item['name']}: {item['status']}, {item['text']}.", ""]
    return "\n".join(lines)
