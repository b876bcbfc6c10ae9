"""What every deck of a cell shares: models, netlist, supplies, thresholds."""

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from reflop.errors import ReflopError
from reflop.kit import models, paths
from reflop.liberty.reader import read_cell, read_header
from reflop.netlist import graph
from reflop.netlist.spice import read_subckt

GMIN = "1e-15"


class BenchError(ReflopError):
    pass

FAST_EDGE = 10e-12


@dataclass
class Bench:
    cell: object          # kit Liberty structure of the cell
    header: object        # kit Liberty header of the corner
    corner: str
    netlist: Path
    ports: list
    section: str
    temperature: float
    vdd: float
    models: Path
    drive_width: float    # um, the least over outputs of the channel width on the output net
    gate_nets: tuple = ()   # internal nets that drive a gate, whose edges bound the time step

    def fields(self):
        return {
            "cell": self.cell.name,
            "models": self.models.resolve(),
            "netlist": Path(self.netlist).resolve(),
            "gmin": GMIN,
            "temp": self.temperature,
            "vdd": self.vdd,
            "supplies": self.supplies(),
            "ports": " ".join(port.lower() for port in self.ports),
        }

    def supplies(self):
        lines = []
        for name, group in sorted(self.cell.pg_pins.items()):
            level = "{vdd}" if group.get("pg_type") in ("primary_power", "nwell", "backup_power") else "0"
            lines.append(f"v{name.lower()} {name.lower()} 0 {level}")
        return "\n".join(lines)

    def threshold(self, kind, direction):
        return self.header.thresholds[f"{kind}_threshold_pct_{direction}"] / 100 * self.vdd

    def ramp(self, slew, direction):
        """Full 0 to 100% time of a straight ramp whose slew points span the index slew."""
        lower = self.header.thresholds[f"slew_lower_threshold_pct_{direction}"]
        upper = self.header.thresholds[f"slew_upper_threshold_pct_{direction}"]
        return slew * self.header.slew_derate / ((upper - lower) / 100)

    def slew_thresholds(self, direction):
        lower = self.header.thresholds[f"slew_lower_threshold_pct_{direction}"] / 100 * self.vdd
        upper = self.header.thresholds[f"slew_upper_threshold_pct_{direction}"] / 100 * self.vdd
        return (lower, upper) if direction == "rise" else (upper, lower)

    @property
    def inputs(self):
        return [name for name, pin in self.cell.pins.items() if pin.direction == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.cell.pins.items() if pin.direction == "output"]


def make_bench(cell, corner, netlist, work, name=None):
    """The bench of a kit cell, or with name of a variant of it: the kit cell's pins and arcs,
    the subcircuit called name in netlist."""
    section, temperature, vdd = paths.corner_conditions(corner)
    header = read_header(corner)
    structure = read_cell(corner, cell)
    if name is not None:
        structure = dataclasses.replace(structure, name=name)
    subckt = read_subckt(Path(netlist), structure.name)
    section_models = models.write_section(section, Path(work) / "spice")
    models.check_devices(section_models, netlist)
    return Bench(structure, header, corner, Path(netlist), subckt.ports, section, temperature, vdd,
                 section_models, drive_width(subckt, structure), tuple(graph.gate_nets(subckt)))


def drive_width(subckt, cell):
    """Width of the devices whose channel ends on an output, the least over the outputs, in um."""
    widths = []
    for name, pin in cell.pins.items():
        if pin.direction != "output":
            continue
        width = sum(device.params["w"] for device in subckt.devices if name in device.channel)
        if width <= 0:
            raise BenchError(f"{cell.name}: no device drives output {name}")
        widths.append(width)
    if not widths:
        raise BenchError(f"{cell.name}: no output")
    return min(widths)
