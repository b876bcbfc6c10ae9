"""Values of the kit's own Liberty, read only to compare with ours."""

from liberty.parser import parse_liberty

from reflop.kit.paths import full_name, liberty_path

CORNER = "tt_025C_1v80"


def kit_cell(cell, corner=CORNER):
    text = liberty_path(corner).read_text()
    start = text.index(f'    cell ("{full_name(cell)}")')
    end = text.index('\n    cell ("', start) + 1
    return parse_liberty("library (kit) {\n" + text[start:end] + "}\n").get_groups("cell")[0]


def leakage(cell, corner=CORNER):
    """(when, watts) of every leakage_power group; the kit's unit is 1 nW."""
    return [(group["when"].value, float(group["value"]) * 1e-9)
            for group in kit_cell(cell, corner).get_groups("leakage_power")]


def internal_power(cell, pin, related=None, corner=CORNER):
    """(index_1, rise rows, fall rows) of a pin's internal_power, in ns and pJ."""
    for group in kit_cell(cell, corner).get_groups("pin"):
        if group.args[0] != pin:
            continue
        for power in group.get_groups("internal_power"):
            found = power["related_pin"].value if power["related_pin"] is not None else None
            if found != related:
                continue
            tables = {}
            for edge in ("rise_power", "fall_power"):
                table = power.get_groups(edge)[0]
                index = [float(x) for x in table["index_1"][0].value.split(",")]
                tables[edge] = (index, table.get_array("values").tolist())
            return tables["rise_power"][0], tables["rise_power"][1], tables["fall_power"][1]
    raise KeyError(f"{cell} {pin} has no internal_power related to {related}")
