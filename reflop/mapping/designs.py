"""The small designs that reflop map takes onto the written cells."""

from dataclasses import dataclass
from pathlib import Path

from reflop.kit.paths import full_name

FOLDER = Path(__file__).parent

FLOP = full_name("dfrtp_4")
GATE = full_name("dlclkp_2")
INVERTER = full_name("inv_2")


@dataclass(frozen=True)
class Design:
    """An RTL module and the written cells its mapped netlist must use.

    The clock gate GATE is placed by Yosys's clockgate pass and proved through
    dlclkp.sv, because Yosys cannot read its statetable. Every other written
    flop or latch is mapped by dfflibmap, or by the techmap file when dfflibmap
    cannot match it, and a written combinational cell by abc. Each is proved
    through its own Liberty function. Clocks made inside the design are
    declared for OpenSTA by the clocks file.
    """

    name: str
    rtl: str
    top: str
    cells: tuple
    techmap: str = ""
    input_edge: str = "rise"
    clocks: str = ""

    @property
    def rtl_path(self):
        return FOLDER / self.rtl

    @property
    def techmap_path(self):
        return FOLDER / self.techmap if self.techmap else None

    @property
    def clocks_path(self):
        return FOLDER / self.clocks if self.clocks else None


# A positive latch that took its data from the rising edge would borrow the
# whole path and report zero slack, so its inputs are launched on the
# falling edge, as by the stage before it in a two-phase pipeline.
DESIGNS = {design.name: design for design in (
    Design("counter", "counter.v", "counter", (FLOP, GATE)),
    Design("counter_plain", "counter_plain.v", "counter_plain", (full_name("dfxtp_1"),)),
    Design("counter_scan", "counter_plain.v", "counter_plain", (full_name("sdfxtp_2"),), techmap="scan_tied.v"),
    Design("counter_enable", "counter_enable.v", "counter_enable", (full_name("edfxtp_1"),)),
    Design("latch_stage", "latch_stage.sv", "latch_stage", (full_name("dlxtp_1"),), input_edge="fall"),
    Design("ripple_divider", "ripple_divider.v", "ripple_divider", (full_name("dfxtp_1"), INVERTER),
           clocks="ripple_clocks.tcl"),
)}
