import os
from pathlib import Path
import re
from functools import lru_cache

import pytest

from reflop.errors import ReflopError
from reflop.kit import paths
from reflop.mapping import FLOP, GATE, MappingError, flow

CORNER = "tt_025C_1v80"

CLEAN_LOG = """\
-- Running command `read_slang dlclkp.sv' --
Build succeeded: 0 errors, 0 warnings
Selected rising edge ICG \\sky130_fd_sc_hd__dlclkp_2 from Liberty file
  Equivalence successfully proven!
"""

NETLIST = """\
module counter(clk, rst_n, enable, clk_div8);
  input clk;
  wire clk;
  sky130_fd_sc_hd__clkinv_1 _04_ (
    .A(count[0]),
    .Y(_01_[0])
  );
  sky130_fd_sc_hd__dlclkp_2 _08_ (
    .CLK(clk),
    .GATE(enable),
    .GCLK(_03_)
  );
  sky130_fd_sc_hd__dfrtp_4 _09_ (
    .CLK(_03_),
    .D(_01_[0]),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_4 _10_ (
    .CLK(_03_),
    .D(_02_[1]),
    .Q(count[1]),
    .RESET_B(rst_n)
  );
endmodule
"""

STA_LOG = """\
reflop: linked _08_ sky130_fd_sc_hd__dlclkp_2 reflop_dlclkp_2_tt_025C_1v80
reflop: linked _09_ sky130_fd_sc_hd__dfrtp_4 reflop_dfrtp_4_tt_025C_1v80
reflop: timing from Liberty
                                 9.2649   slack (MET)
worst slack max 9.2649
reflop: timing from SDF
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            18          18           0
----------------------------------------------------------------
                                     37          37           0
Check type                        Total    Annotated   Annotated
----------------------------------------------------------------
                                     21          21           0
             9.2544   slack (MET)
worst slack max 9.2544
reflop: done
"""

LIBRARIES = ["reflop_dfrtp_4_tt_025C_1v80", "reflop_dlclkp_2_tt_025C_1v80"]


@lru_cache(maxsize=1)
def kit(corner=CORNER):
    text = paths.liberty_path(corner).read_text()
    return text, flow.cell_spans(text)


def stand_in(cell, folder, corner=CORNER, library=None):
    """The kit's own cell in a library of its own, named as reflop names a written one."""
    text, spans = kit(corner)
    start, end = spans[paths.full_name(cell)]
    header = text[:min(first for first, _ in spans.values())]
    library = library or f"reflop_{paths.short_name(cell)}_{corner}"
    header = re.sub(r'library\s*\(\s*"?[^)"]*"?\s*\)', f'library ("{library}")', header, count=1)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{paths.full_name(cell)}.lib"
    path.write_text(header + text[start:end] + "\n}\n")
    return path


@pytest.fixture(scope="module")
def stand_ins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin") / CORNER
    return {FLOP: stand_in(FLOP, folder), GATE: stand_in(GATE, folder)}


@pytest.fixture(scope="module")
def mapped(stand_ins, tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    return flow.run_mapping(CORNER, work, list(stand_ins.values()), log=lambda line: None)


# log check

def test_clean_log_passes(tmp_path):
    log = tmp_path / "tool.log"
    log.write_text(CLEAN_LOG)
    assert flow.check_log(log) == CLEAN_LOG


@pytest.mark.parametrize("line", [
    "Warning: Latch inferred for signal `\\m.\\q'",
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
    "Warning 1257: x.lib line 264, rise_constraint is missing values.",
    "counter.sv:3:5: warning: unused variable",
    "ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.",
    "Error: sta.tcl, 42 no such library",
    "Build succeeded: 0 errors, 1 warning",
])
def test_log_with_a_problem_line_fails(tmp_path, line):
    log = tmp_path / "tool.log"
    log.write_text(CLEAN_LOG + line + "\n")
    with pytest.raises(MappingError, match="1 warning or error line"):
        flow.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MappingError, match="log not found"):
        flow.check_log(tmp_path / "tool.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "tool.log"
    log.write_text("\n")
    with pytest.raises(MappingError, match="empty"):
        flow.check_log(log)


# cell use

def test_netlist_cells_are_counted(tmp_path):
    netlist = tmp_path / "counter.mapped.v"
    netlist.write_text(NETLIST)
    assert flow.check_cells(netlist) == {"sky130_fd_sc_hd__clkinv_1": 1, FLOP: 2, GATE: 1}


@pytest.mark.parametrize("cell", [FLOP, GATE])
def test_netlist_without_a_written_cell_fails(tmp_path, cell):
    netlist = tmp_path / "counter.mapped.v"
    netlist.write_text(NETLIST.replace(cell, cell[:-1] + "1"))
    with pytest.raises(MappingError, match=f"does not use the written {cell}"):
        flow.check_cells(netlist)


def test_netlist_with_an_unmapped_cell_fails(tmp_path):
    netlist = tmp_path / "counter.mapped.v"
    netlist.write_text(NETLIST.replace("sky130_fd_sc_hd__clkinv_1 _04_", "\\$_NOT_  _04_"))
    with pytest.raises(MappingError, match=r"unmapped: \\\$_NOT_"):
        flow.check_cells(netlist)


def test_missing_or_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "counter.mapped.v"
    with pytest.raises(MappingError, match="not found"):
        flow.check_cells(netlist)
    netlist.write_text(NETLIST.replace("endmodule", ""))
    with pytest.raises(MappingError, match="not a Verilog netlist"):
        flow.check_cells(netlist)


# proof and timing reports

def test_proof_is_required():
    flow.check_proof(CLEAN_LOG)
    unproven = "Found 4 $equiv cells in equiv:\n  Of those cells 3 are proven and 1 are unproven.\n"
    with pytest.raises(MappingError, match="3 are proven and 1 are unproven"):
        flow.check_proof(unproven)
    with pytest.raises(MappingError, match="printed nothing"):
        flow.check_proof("")


def test_timing_report_is_read(tmp_path):
    sdf = tmp_path / "counter.sdf"
    sdf.write_text("(DELAYFILE)\n")
    liberty, read_back = flow.check_timing(STA_LOG, sdf, LIBRARIES)
    assert liberty == pytest.approx(9.2649e-9)
    assert read_back == pytest.approx(9.2544e-9)


@pytest.mark.parametrize("old, new, message", [
    ("  21           0", "  21           1", "not read back in full"),
    ("  37          37", "  37          36", "not read back in full"),
    ("max 9.2544", "max INF", "no path was timed"),
    ("worst slack max 9.2649\n", "", "expected one worst slack, found 0"),
    ("reflop: done\n", "", "did not run to its end"),
    ("_09_ sky130_fd_sc_hd__dfrtp_4 reflop_dfrtp_4_tt_025C_1v80",
     "_09_ sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__tt_025C_1v80", "linked from sky130_fd_sc_hd__tt_025C_1v80"),
    ("reflop: linked _08_ sky130_fd_sc_hd__dlclkp_2 reflop_dlclkp_2_tt_025C_1v80\n", "",
     "no instance of sky130_fd_sc_hd__dlclkp_2"),
])
def test_broken_timing_report_fails(tmp_path, old, new, message):
    sdf = tmp_path / "counter.sdf"
    sdf.write_text("(DELAYFILE)\n")
    assert old in STA_LOG
    with pytest.raises(MappingError, match=re.escape(message)):
        flow.check_timing(STA_LOG.replace(old, new), sdf, LIBRARIES)


def test_no_timing_check_passes_only_where_none_is_expected(tmp_path):
    sdf = tmp_path / "counter.sdf"
    sdf.write_text("(DELAYFILE)\n")
    unchecked = STA_LOG.replace("                                     21          21           0",
                                "                                      0           0           0")
    assert unchecked != STA_LOG
    flow.check_timing(unchecked, sdf, LIBRARIES, checks_expected=False)
    with pytest.raises(MappingError, match="0 of 0 checks annotated"):
        flow.check_timing(unchecked, sdf, LIBRARIES)
    # delays are always expected
    undelayed = STA_LOG.replace("                                     37          37           0",
                                "                                      0           0           0")
    assert undelayed != STA_LOG
    with pytest.raises(MappingError, match="0 of 0 delays annotated"):
        flow.check_timing(undelayed, sdf, LIBRARIES, checks_expected=False)


def test_constraint_arcs_of_the_written_cells_are_seen(stand_ins):
    # the stand-ins are the kit's cells, with setup and hold; reflop's own carry none yet
    assert flow.has_constraints(stand_ins.values())


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(MappingError, match="SDF not written"):
        flow.check_timing(STA_LOG, tmp_path / "counter.sdf", LIBRARIES)
    (tmp_path / "counter.sdf").write_text("")
    with pytest.raises(MappingError, match="SDF not written"):
        flow.check_timing(STA_LOG, tmp_path / "counter.sdf", LIBRARIES)


# written libraries

def test_gate_model_matches_the_kit_gate(stand_ins):
    flow.check_gate_model(stand_ins[GATE])


@pytest.mark.parametrize("old, new, message", [
    ("H - : - : N", "H - : - : L", "statetable rows"),
    ('state_function : "(CLK*M0)"', 'state_function : "(CLK+M0)"', "is not CLK&M0"),
    ('clock_gating_integrated_cell : "latch_posedge"', 'clock_gating_integrated_cell : "latch_negedge"',
     "not latch_posedge"),
])
def test_gate_other_than_the_model_fails(stand_ins, tmp_path, old, new, message):
    text = stand_ins[GATE].read_text()
    assert old in text
    changed = tmp_path / stand_ins[GATE].name
    changed.write_text(text.replace(old, new))
    with pytest.raises(MappingError, match=re.escape(message)):
        flow.check_gate_model(changed)


def test_written_libraries_need_both_cells(stand_ins):
    assert flow.written_libraries(stand_ins.values(), CORNER) == stand_ins
    with pytest.raises(MappingError, match=f"no written Liberty holds {GATE}"):
        flow.written_libraries([stand_ins[FLOP]], CORNER)


def test_written_cell_in_two_libraries_fails(stand_ins, tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(stand_ins[FLOP].read_text())
    with pytest.raises(MappingError, match=f"{FLOP} is in both"):
        flow.written_libraries([*stand_ins.values(), copy], CORNER)


def test_written_library_of_another_corner_fails(tmp_path, stand_ins):
    other = stand_in(FLOP, tmp_path, library="reflop_dfrtp_4_ss_100C_1v60")
    with pytest.raises(MappingError, match="not for corner tt_025C_1v80"):
        flow.written_libraries([other, stand_ins[GATE]], CORNER)


def test_missing_or_garbled_written_library_fails(stand_ins, tmp_path):
    with pytest.raises(MappingError, match="not found"):
        flow.written_libraries([tmp_path / "none.lib", stand_ins[GATE]], CORNER)
    cut = tmp_path / "cut.lib"
    cut.write_text(stand_ins[FLOP].read_text().rstrip().removesuffix("}"))
    with pytest.raises(ReflopError):
        flow.written_libraries([cut, stand_ins[GATE]], CORNER)


def test_unbalanced_liberty_fails():
    with pytest.raises(MappingError, match="unbalanced"):
        flow.cell_spans('library (x) { cell ("a") { } } }')
    with pytest.raises(MappingError, match="still open"):
        flow.cell_spans('library (x) { cell ("a") { }')


# tools

def test_missing_tool_fails(monkeypatch, tmp_path, stand_ins):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found"):
        flow.run_mapping(CORNER, tmp_path, list(stand_ins.values()), log=lambda line: None)


def test_flow_on_stand_ins(mapped):
    assert mapped.cells[FLOP] == 3
    assert mapped.cells[GATE] == 1
    assert 0 < mapped.worst_slack < 10e-9
    assert 0 < mapped.worst_slack_sdf < 10e-9
    assert mapped.netlist.is_file() and mapped.sdf.is_file()
    for log in mapped.logs.values():
        flow.check_log(log)

    # the kit copy keeps every cell but the written ones, and is gone with its run
    assert not mapped.kit.exists() and not mapped.kit.is_relative_to(Path.cwd())
    copy = flow.cell_spans(flow.without_cells(paths.liberty_path(CORNER).read_text(), [FLOP, GATE]))
    assert set(kit()[1]) - set(copy) == {FLOP, GATE}


def test_timing_with_the_whole_kit_fails(mapped, stand_ins, tmp_path):
    # OpenSTA would time the flops from the kit's tables, so the script must refuse
    environment = dict(os.environ,
                       REFLOP_WRITTEN_LIBERTY="\n".join(str(path) for path in stand_ins.values()),
                       REFLOP_KIT_LIBERTY=str(paths.liberty_path(CORNER)),
                       REFLOP_NETLIST=str(mapped.netlist),
                       REFLOP_SDF=str(tmp_path / "counter.sdf"))
    command = [flow.tool("sta"), "-no_init", "-no_splash", "-exit", str(flow.STA_SCRIPT)]
    with pytest.raises(MappingError, match="defined by 2 libraries"):
        flow.run_tool(command, tmp_path / "sta.log", environment, tmp_path)
