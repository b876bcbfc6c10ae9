"""Benches of kit cells on their extracted netlists, each in a work folder of its own."""

from reflop.characterise import cell
from reflop.characterise.bench import make_bench

CORNER = "tt_025C_1v80"


def bench_in(tmp_path_factory, name, corner=CORNER):
    work = tmp_path_factory.mktemp("work")
    return make_bench(name, corner, cell.signoff_netlist(name, corner, work), work), work


def first_delay_arc(bench):
    return next(arc for arc in bench.cell.arcs if arc.is_delay)


def swapped_text(path):
    """The netlist with drain and source exchanged on every transistor line."""
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx":
            tokens[1], tokens[3] = tokens[3], tokens[1]
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"
