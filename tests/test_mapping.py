import os
from pathlib import Path
import re
from functools import lru_cache

import pytest

import kit_values
from reflop.characterise.refinement import interpolate
from reflop.errors import ReflopError
from reflop.kit import paths
from reflop.liberty.reader import read_cell
from reflop import cli
from reflop.mapping import DESIGNS, FLOP, GATE, INVERTER, MappingError, flow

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

# instances of each written cell in each mapped design
WRITTEN_COUNTS = {
    "counter": {FLOP: 3, GATE: 1},
    "counter_plain": {"sky130_fd_sc_hd__dfxtp_1": 3},
    "counter_scan": {"sky130_fd_sc_hd__sdfxtp_2": 3},
    "counter_enable": {"sky130_fd_sc_hd__edfxtp_1": 3},
    "latch_stage": {"sky130_fd_sc_hd__dlxtp_1": 1},
    "ripple_divider": {"sky130_fd_sc_hd__dfxtp_1": 3, INVERTER: 3},
}

# every single-input inverting cell of the kit, by name
KIT_INVERTERS = re.compile(r"sky130_fd_sc_hd__(inv|clkinv|clkinvlp|bufinv|lpflow_clkinvkapwr)_\d+")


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


def written(design, stand_ins):
    return [stand_ins[cell] for cell in design.cells]


@pytest.fixture(scope="module")
def stand_ins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin") / CORNER
    cells = dict.fromkeys(cell for design in DESIGNS.values() for cell in design.cells)
    return {cell: stand_in(cell, folder) for cell in cells}


@pytest.fixture(scope="module")
def mapped(stand_ins, tmp_path_factory):
    """Every design mapped on the stand-ins, by name."""
    work = tmp_path_factory.mktemp("work")
    return {name: flow.run_mapping(design, CORNER, work, written(design, stand_ins), log=lambda line: None)
            for name, design in DESIGNS.items()}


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
    assert flow.check_cells(netlist, (FLOP, GATE)) == {"sky130_fd_sc_hd__clkinv_1": 1, FLOP: 2, GATE: 1}


@pytest.mark.parametrize("cell", [FLOP, GATE])
def test_netlist_without_a_written_cell_fails(tmp_path, cell):
    netlist = tmp_path / "counter.mapped.v"
    netlist.write_text(NETLIST.replace(cell, cell[:-1] + "1"))
    with pytest.raises(MappingError, match=f"does not use the written {cell}"):
        flow.check_cells(netlist, (FLOP, GATE))


def test_netlist_with_an_unmapped_cell_fails(tmp_path):
    netlist = tmp_path / "counter.mapped.v"
    netlist.write_text(NETLIST.replace("sky130_fd_sc_hd__clkinv_1 _04_", "\\$_NOT_  _04_"))
    with pytest.raises(MappingError, match=r"unmapped: \\\$_NOT_"):
        flow.check_cells(netlist, (FLOP, GATE))


def test_missing_or_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "counter.mapped.v"
    with pytest.raises(MappingError, match="not found"):
        flow.check_cells(netlist, (FLOP, GATE))
    netlist.write_text(NETLIST.replace("endmodule", ""))
    with pytest.raises(MappingError, match="not a Verilog netlist"):
        flow.check_cells(netlist, (FLOP, GATE))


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
    liberty, read_back = flow.check_timing(STA_LOG, sdf, LIBRARIES, (FLOP, GATE))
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
        flow.check_timing(STA_LOG.replace(old, new), sdf, LIBRARIES, (FLOP, GATE))


def test_no_timing_check_passes_only_where_none_is_expected(tmp_path):
    sdf = tmp_path / "counter.sdf"
    sdf.write_text("(DELAYFILE)\n")
    unchecked = STA_LOG.replace("                                     21          21           0",
                                "                                      0           0           0")
    assert unchecked != STA_LOG
    flow.check_timing(unchecked, sdf, LIBRARIES, (FLOP, GATE), checks_expected=False)
    with pytest.raises(MappingError, match="0 of 0 checks annotated"):
        flow.check_timing(unchecked, sdf, LIBRARIES, (FLOP, GATE))
    # delays are always expected
    undelayed = STA_LOG.replace("                                     37          37           0",
                                "                                      0           0           0")
    assert undelayed != STA_LOG
    with pytest.raises(MappingError, match="0 of 0 delays annotated"):
        flow.check_timing(undelayed, sdf, LIBRARIES, (FLOP, GATE), checks_expected=False)


def test_constraint_arcs_of_the_written_cells_are_seen(stand_ins):
    # the stand-ins are the kit's cells, with setup and hold; reflop's own carry none yet
    assert flow.has_constraints(stand_ins.values())


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(MappingError, match="SDF not written"):
        flow.check_timing(STA_LOG, tmp_path / "counter.sdf", LIBRARIES, (FLOP, GATE))
    (tmp_path / "counter.sdf").write_text("")
    with pytest.raises(MappingError, match="SDF not written"):
        flow.check_timing(STA_LOG, tmp_path / "counter.sdf", LIBRARIES, (FLOP, GATE))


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


@pytest.mark.parametrize("name", DESIGNS)
def test_written_libraries_need_every_cell_of_the_design(stand_ins, name):
    design = DESIGNS[name]
    assert flow.written_libraries(written(design, stand_ins), CORNER, design.cells) == \
        {cell: stand_ins[cell] for cell in design.cells}
    for cell in design.cells:
        others = [stand_ins[other] for other in design.cells if other != cell]
        with pytest.raises(MappingError, match=f"no written Liberty holds {cell}"):
            flow.written_libraries(others, CORNER, design.cells)


def test_written_cell_in_two_libraries_fails(stand_ins, tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(stand_ins[FLOP].read_text())
    with pytest.raises(MappingError, match=f"{FLOP} is in both"):
        flow.written_libraries([stand_ins[FLOP], stand_ins[GATE], copy], CORNER, (FLOP, GATE))


def test_written_library_of_another_corner_fails(tmp_path, stand_ins):
    other = stand_in(FLOP, tmp_path, library="reflop_dfrtp_4_ss_100C_1v60")
    with pytest.raises(MappingError, match="not for corner tt_025C_1v80"):
        flow.written_libraries([other, stand_ins[GATE]], CORNER, (FLOP, GATE))


@pytest.mark.parametrize("name", DESIGNS)
def test_missing_or_garbled_written_library_fails(stand_ins, tmp_path, name):
    design = DESIGNS[name]
    first, *others = written(design, stand_ins)
    with pytest.raises(MappingError, match="not found"):
        flow.written_libraries([tmp_path / "none.lib", *others], CORNER, design.cells)
    cut = tmp_path / "cut.lib"
    cut.write_text(first.read_text().rstrip().removesuffix("}"))
    with pytest.raises(ReflopError):
        flow.written_libraries([cut, *others], CORNER, design.cells)


def test_unbalanced_liberty_fails():
    with pytest.raises(MappingError, match="unbalanced"):
        flow.cell_spans('library (x) { cell ("a") { } } }')
    with pytest.raises(MappingError, match="still open"):
        flow.cell_spans('library (x) { cell ("a") { }')


# tools

def test_missing_tool_fails(monkeypatch, tmp_path, stand_ins):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found"):
        flow.run_mapping(DESIGNS["counter"], CORNER, tmp_path, [stand_ins[FLOP], stand_ins[GATE]],
                         log=lambda line: None)


@pytest.mark.parametrize("name", DESIGNS)
def test_flow_on_stand_ins(mapped, name):
    result = mapped[name]
    assert result.design == name
    assert {cell: result.cells.get(cell) for cell in WRITTEN_COUNTS[name]} == WRITTEN_COUNTS[name]
    assert 0 < result.worst_slack < 10e-9
    assert 0 < result.worst_slack_sdf < 10e-9
    assert result.netlist.is_file() and result.sdf.is_file()
    assert result.netlist.parent.name == name
    for log in result.logs.values():
        flow.check_log(log)

    # The kit copy keeps every cell but the written ones and, beside the
    # written inverter, the kit's own inverters. It is gone with its run.
    assert not result.kit.exists() and not result.kit.is_relative_to(Path.cwd())
    cells = set(DESIGNS[name].cells)
    if INVERTER in cells:
        cells |= {cell for cell in kit()[1] if KIT_INVERTERS.fullmatch(cell)}
    assert set(result.left_out) == cells
    copy = flow.cell_spans(flow.without_cells(paths.liberty_path(CORNER).read_text(), result.left_out))
    assert set(kit()[1]) - set(copy) == cells


@pytest.mark.parametrize("name", DESIGNS)
def test_mapped_netlist_without_a_written_cell_fails(mapped, tmp_path, name):
    text = mapped[name].netlist.read_text()
    for cell in DESIGNS[name].cells:
        netlist = tmp_path / f"{cell}.v"
        netlist.write_text(text.replace(f"{cell} ", f"{cell[:-1]}9 "))
        with pytest.raises(MappingError, match=f"does not use the written {cell}"):
            flow.check_cells(netlist, DESIGNS[name].cells)


@pytest.mark.parametrize("name", DESIGNS)
def test_timing_without_a_written_cell_linked_fails(mapped, name):
    design = DESIGNS[name]
    result = mapped[name]
    text = result.logs["sta"].read_text()
    libraries = [f"reflop_{paths.short_name(cell)}_{CORNER}" for cell in design.cells]
    flow.check_timing(text, result.sdf, libraries, design.cells)
    for cell in design.cells:
        unlinked = re.sub(rf"^reflop: linked \S+ {cell} .*\n", "", text, flags=re.M)
        assert unlinked != text
        with pytest.raises(MappingError, match=f"no instance of {cell} was linked"):
            flow.check_timing(unlinked, result.sdf, libraries, design.cells)
        stranger = text.replace(f" {cell} reflop_", f" {cell} other_")
        with pytest.raises(MappingError, match=f"{cell} was linked from other_"):
            flow.check_timing(stranger, result.sdf, libraries, design.cells)


def test_latch_stage_is_timed_without_borrowing(mapped):
    # inputs launched on the falling edge reach the latch before it opens
    text = mapped["latch_stage"].logs["sta"].read_text()
    assert "clock clk (fall edge)" in text
    assert re.search(r"^actual time borrow\s+0\.0000$", text, re.M)
    assert mapped["latch_stage"].worst_slack < 5e-9


def test_scan_flop_is_proved_from_its_liberty_function(stand_ins, tmp_path):
    # The techmap ties SCE low. Read with the scan sense swapped, the same
    # netlist shifts SCD in, so the proof must fail.
    cell = "sky130_fd_sc_hd__sdfxtp_2"
    text = stand_ins[cell].read_text()
    old = 'next_state : "(D&!SCE) | (SCD&SCE)"'
    assert old in text
    swapped = tmp_path / CORNER / stand_ins[cell].name
    swapped.parent.mkdir()
    swapped.write_text(text.replace(old, 'next_state : "(D&SCE) | (SCD&!SCE)"'))
    with pytest.raises(MappingError, match="yosys exited with 1"):
        flow.run_mapping(DESIGNS["counter_scan"], CORNER, tmp_path, [swapped], log=lambda line: None)
    log = (tmp_path / "mapping" / "counter_scan" / "yosys.log").read_text()
    assert "unproven $equiv cells in 'equiv_status -assert'" in log


def test_every_written_cell_has_a_design():
    cells = {cell for design in DESIGNS.values() for cell in design.cells}
    assert cells == {paths.full_name(cell) for cell in
                     ("dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2", "inv_2")}
    for design in DESIGNS.values():
        assert design.rtl_path.is_file()
        assert design.techmap_path is None or design.techmap_path.is_file()
        assert design.clocks_path is None or design.clocks_path.is_file()


def run_sta_script(tmp_path, written, kit_liberty, netlist, top, edge="rise"):
    """The mapping flow's OpenSTA script on its own, without generated clocks."""
    environment = dict(os.environ,
                       REFLOP_WRITTEN_LIBERTY="\n".join(str(path) for path in written),
                       REFLOP_KIT_LIBERTY=str(kit_liberty),
                       REFLOP_NETLIST=str(netlist),
                       REFLOP_TOP=top,
                       REFLOP_INPUT_EDGE=edge,
                       REFLOP_CLOCKS="",
                       REFLOP_SDF=str(tmp_path / f"{top}.sdf"))
    command = [flow.tool("sta"), "-no_init", "-no_splash", "-exit", str(flow.STA_SCRIPT)]
    return flow.run_tool(command, tmp_path / "sta.log", environment, tmp_path)


def test_input_edge_other_than_rise_or_fall_fails(mapped, stand_ins, tmp_path):
    kit_copy = tmp_path / "kit.lib"
    kit_copy.write_text(flow.without_cells(kit()[0], DESIGNS["latch_stage"].cells))
    with pytest.raises(MappingError, match="neither rise nor fall"):
        run_sta_script(tmp_path, [stand_ins["sky130_fd_sc_hd__dlxtp_1"]], kit_copy, mapped["latch_stage"].netlist,
                       "latch_stage", edge="middle")


def test_timing_with_the_whole_kit_fails(mapped, stand_ins, tmp_path):
    # OpenSTA would time the flops from the kit's tables, so the script must refuse
    with pytest.raises(MappingError, match="defined by 2 libraries"):
        run_sta_script(tmp_path, [stand_ins[cell] for cell in (FLOP, GATE)], paths.liberty_path(CORNER),
                       mapped["counter"].netlist, "counter")


# written gates and their kit twins

def kit_cell(name):
    return read_cell(paths.liberty_path(CORNER), paths.full_name(name))


def test_kit_twins_of_the_inverter_are_the_kit_inverters(stand_ins):
    written = read_cell(stand_ins[INVERTER], INVERTER)
    twins = flow.kit_twins(paths.liberty_path(CORNER), [written])
    assert twins == {cell for cell in kit()[1] if KIT_INVERTERS.fullmatch(cell)}
    assert len(twins) == 21


def test_kit_twins_take_the_inputs_in_any_order():
    # and2b is !A_N&B and nor2b is !A&B_N, the same gate with the inputs swapped
    twins = flow.kit_twins(paths.liberty_path(CORNER), [kit_cell("and2b_1")])
    assert {paths.full_name(cell) for cell in ("and2b_2", "nor2b_1", "nor2b_4")} <= twins
    assert not twins & {paths.full_name(cell) for cell in ("and2_1", "nor2_1", "or2b_1")}


def test_three_state_cell_has_no_twin():
    # einvn and einvp both drive !A, but under an enable that the function leaves out
    assert flow.kit_twins(paths.liberty_path(CORNER), [kit_cell("einvp_1")]) == set()


def test_written_gate_without_a_function_fails(stand_ins, tmp_path):
    text = stand_ins[INVERTER].read_text()
    old = 'function : "(!A)";'
    assert old in text
    path = tmp_path / stand_ins[INVERTER].name
    path.write_text(text.replace(old, ""))
    with pytest.raises(MappingError, match=f"output Y of {INVERTER} has no function"):
        flow.kit_twins(paths.liberty_path(CORNER), [read_cell(path, INVERTER)])


# ripple divider

def test_ripple_divider_is_timed_through_its_stages(mapped):
    text = mapped["ripple_divider"].logs["sta"].read_text()
    liberty = text.split("reflop: timing from Liberty")[1].split("reflop: timing from SDF")[0]
    paths_by_end = {re.search(r"^Endpoint: (.*)$", path, re.M).group(1): path
                    for path in liberty.split("Startpoint: ")[1:]}

    # the output path runs through every stage and the inverters between them
    output = paths_by_end["clk_div8 (output port clocked by clk)"]
    assert re.search(r"^\s+30\.0000\s+30\.0000\s+clock div8 \(rise edge\)$", output, re.M)
    assert len(re.findall(r"/Q \(sky130_fd_sc_hd__dfxtp_1\)", output)) == 3
    assert len(re.findall(rf"/Y \({INVERTER}\)", output)) == 2

    # The stand-ins have setup arcs, so the second stage's toggle is checked.
    # It is launched on the fall of div2 at 10 ns and must be caught on the
    # next fall at 30 ns, which the inverter turns into a rising CLK (div2').
    second = next(path for end, path in paths_by_end.items() if end.endswith("clocked by div2')"))
    assert re.search(r"^\s+10\.0000\s+10\.0000\s+clock div4 \(rise edge\)$", second, re.M)
    assert re.search(r"^\s+30\.0000\s+30\.0000\s+clock div2' \(rise edge\)$", second, re.M)
    assert any(end.endswith("clocked by div4')") for end in paths_by_end)


PATH_LINE = re.compile(r"^\s+(?:(\S+)\s+)?(\S+)\s+(\S+)\s+\S+ ([v^]) (\S+) \((\S+)\)$", re.M)


def test_inverter_in_the_ripple_path_is_timed_from_its_table(mapped):
    # OpenSTA's delay of the first inverter, which rises after the first
    # stage's Q falls, must be the stand-in's cell_rise at the slew and load
    # printed with it, read here by bilinear interpolation.
    text = mapped["ripple_divider"].logs["sta"].read_text()
    output = text.split("Endpoint: clk_div8")[1].split("slack (")[0]
    lines = PATH_LINE.findall(output)
    inverter = next(index for index, line in enumerate(lines) if line[5] == INVERTER)
    _, input_slew, _, input_edge, _, driver = lines[inverter - 1]
    load, _, delay, edge, _, _ = lines[inverter]
    assert (driver, input_edge, edge) == ("sky130_fd_sc_hd__dfxtp_1", "v", "^")

    for pin in kit_values.kit_cell(INVERTER).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            table = timing.get_groups("cell_rise")[0]
    axes = [[float(x) for x in table[index][0].value.split(",")] for index in ("index_1", "index_2")]
    expected = interpolate(*axes, table.get_array("values").tolist(), float(input_slew), float(load))
    assert float(delay) == pytest.approx(expected, rel=0.01)


def test_ripple_divider_without_its_generated_clocks_fails(mapped, stand_ins, tmp_path):
    # without them the later stages have no clock, so nothing reaches clk_div8
    design = DESIGNS["ripple_divider"]
    kit_copy = tmp_path / "kit.lib"
    kit_copy.write_text(flow.without_cells(kit()[0], mapped["ripple_divider"].left_out))
    with pytest.raises(MappingError, match="unclocked register/latch pins"):
        run_sta_script(tmp_path, [stand_ins[cell] for cell in design.cells], kit_copy,
                       mapped["ripple_divider"].netlist, "ripple_divider")


# command

def test_map_without_a_written_library_fails_before_any_run(stand_ins, tmp_path, capsys):
    folder = tmp_path / "lib" / "characterised" / CORNER
    folder.mkdir(parents=True)
    present = (FLOP, GATE, "sky130_fd_sc_hd__dfxtp_1")
    for cell in present:
        (folder / stand_ins[cell].name).write_text(stand_ins[cell].read_text())
    assert cli.main(["map", "--work", str(tmp_path)]) == 1
    named = set(re.findall(r"(sky130_fd_sc_hd__\w+)\.lib", capsys.readouterr().err))
    assert named == set(stand_ins) - set(present)
    assert not (tmp_path / "mapping").exists()


def test_map_of_an_unknown_design_fails(tmp_path, capsys):
    assert cli.main(["map", "--designs", "counter,nodesign", "--work", str(tmp_path)]) == 1
    assert "unknown design nodesign" in capsys.readouterr().err
