"""The small designs that reflop map takes onto the written cells."""

from dataclasses import dataclass
from pathlib import Path

from reflop.kit.paths import full_name

FOLDER = Path(__file__).parent

FLOP = full_name("dfrtp_4")
GATE = full_name("dlclkp_2")


@dataclass(frozen=True)
class Design:
    """An RTL module and the written cells its mapped netlist must use.

    The clock gate GATE is placed by Yosys's clockgate pass and proved through
    dlclkp.sv, because Yosys cannot read its statetable. Every other written
    cell is mapped by dfflibmap, or by the techmap file when dfflibmap cannot
    match it, and proved through its own Liberty function.
    """

    name: str
    rtl: str
    top: str
    cells: tuple
    techmap: str = ""
    input_edge: str = "rise"

    @property
    def rtl_path(self):
        return FOLDER / self.rtl

    @property
    def techmap_path(self):
        return FOLDER / self.techmap if self.techmap else None


# A positive latch that took its data from the rising edge would borrow the
# whole path and report zero slack, so its inputs are launched on the
# falling edge, as by the stage before it in a two-phase pipeline.
DESIGNS = {design.name: design for design in (
    Design("counter", "counter.v", "counter", (FLOP, GATE)),
    Design("counter_plain", "counter_plain.v", "counter_plain", (full_name("dfxtp_1"),)),
    Design("counter_scan", "counter_plain.v", "counter_plain", (full_name("sdfxtp_2"),), techmap="scan_tied.v"),
    Design("counter_enable", "counter_enable.v", "counter_enable", (full_name("edfxtp_1"),)),
    Design("latch_stage", "latch_stage.sv", "latch_stage", (full_name("dlxtp_1"),), input_edge="fall"),
)}
