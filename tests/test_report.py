import dataclasses
import hashlib
import json
import subprocess
import sys

import pytest

from reflop.characterise import cell, report, results
from reflop.characterise.arcs import ArcTables, QuarterStep
from reflop.characterise.pincap import PinCap
from reflop.characterise.power import EnergyTable, LeakageState
from reflop.characterise.results import Characterisation
from reflop.liberty.reader import read_cell, read_header
from reflop.liberty.writer import WriterError, kit_load_range

COMMAND = "reflop characterise --cells dfxtp_1"


WORK = {"jobs": 5, "cached": 1, "transients": 40, "cpu_seconds": 30.0, "wall_seconds": 12.0,
        "kinds": {"grid": {"jobs": 3, "cached": 1, "transients": 36, "cpu_seconds": 27.0, "wall_seconds": 9.0},
                  "leakage": {"jobs": 2, "cached": 0, "transients": 4, "cpu_seconds": 3.0, "wall_seconds": 3.0}}}


def stored(tmp_path, ngspice=WORK, quarter_step=()):
    table = ArcTables("sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "rising_edge", "non_unate", "",
                      [1e-11, 2e-11], [1e-15, 2e-15], {}, transients=4, jobs=1, cpu_seconds=9.0,
                      quarter_step=list(quarter_step))
    result = Characterisation("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "x.sp", 1.8675, [table],
                              [PinCap("CLK", 2e-15, 2.1e-15)], True, 10.0, 2, "abc1234",
                              [LeakageState("CLK", {"CLK": 1}, None, 12.5e-12, 6.9e-12, 6.9e-12),
                               LeakageState("!CLK", {"CLK": 0}, None, 7.5e-12, 4.2e-12, 4.2e-12)],
                              [EnergyTable("CLK", "", "", [1e-11, 2e-11, 5e-11], [], [[1e-14], [2e-14], [3e-14]],
                                           [[4e-14], [5e-14], [6e-14]])], ngspice)
    results.save(result, tmp_path)


def arc(kind, table, ngspice):
    return ("arcs", {"name": f"c/t/{kind}/CLK-Q/rise", "status": "pass", "text": "",
                     "table_ps": table, "ngspice_ps": ngspice})


def test_report_names_its_run_and_says_when_signoff_was_not_read(tmp_path):
    stored(tmp_path)
    text = report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND)
    assert "commit abc1234" in text
    assert "No signoff report was read" in text
    assert "| CLK | 2.0000 | 2.1000 | 0 |" in text
    assert "| CLK | 12.500 |" in text and "| mean (cell_leakage_power) | 10.000 |" in text
    # the third slew: 50 ps, 30 fJ rising and 60 fJ falling
    assert "| CLK (outputs held) | 50.0 | none | 30.000 | 60.000 |" in text


def test_arc_line_gives_the_worst_quarter_step_corner_in_either_order(tmp_path):
    small = QuarterStep("D", 2e-11, 2e-15, 1e-12, "cell_rise", 100.1e-12, 100.0e-12, 0.05)
    large = QuarterStep("D", 2e-11, 1e-15, 1e-12, "fall_transition", 20.12e-12, 20.0e-12, 0.06)
    for rows in ([small, large], [large, small]):
        stored(tmp_path, quarter_step=rows)
        text = report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND)
        assert "| 4 | 1 | 9 | 0.060 (fall_transition at 20.0 ps, 1.000 fF: 20.12 against 20.00 ps) |" in text


def test_arc_line_says_when_the_quarter_step_check_was_not_run(tmp_path):
    stored(tmp_path)
    assert "| 4 | 1 | 9 | not run |" in report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND)


def test_signoff_report_of_only_a_verdict_fails_naming_each_missing_section(tmp_path):
    stored(tmp_path)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(report.SignoffError) as error:
        report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND, path)
    named = str(error.value).split(": ", 1)[1].split(", ")
    assert named == ["not_run", "inputs", "checks", "checks.arcs", "checks.liberty", "checks.logic",
                     "checks.reference"]


def test_truncated_signoff_report_fails_naming_the_file(tmp_path):
    stored(tmp_path)
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": {"arcs": ')
    with pytest.raises(report.SignoffError, match=str(path)):
        report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND, path)


def test_missing_signoff_report_fails(tmp_path):
    stored(tmp_path)
    with pytest.raises(report.SignoffError, match="no signoff report"):
        report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND, tmp_path / "absent.json")


def test_worst_arc_error_is_picked_in_either_order():
    small = arc("delay", 100.0, [101.0, 101.0])
    large = arc("slew", 50.0, [52.0, 52.0])
    for items in ([small, large], [large, small]):
        assert report.worst_arc_error(items)[1] == "c/t/slew/CLK-Q/rise"


def test_worse_end_of_an_ngspice_range_is_used():
    for ngspice in ([90.0, 101.0], [101.0, 90.0]):
        assert report.worst_arc_error([arc("delay", 100.0, ngspice)])[3] == 90.0
    for ngspice in ([99.0, 120.0], [120.0, 99.0]):
        assert report.worst_arc_error([arc("delay", 100.0, ngspice)])[3] == 120.0


def test_largest_error_against_another_side_state_says_so():
    # dfrtp_4's clear-arc slew: the table holds the chosen side state's 96.0 ps, the other gives 86.9 ps
    line = report.farthest_line(*report.worst_arc_error([arc("slew", 96.0, [86.9, 96.3])]))
    assert "10.47%, against another side state" in line
    assert "86.9 to 96.3 ps there, and the table lies within it" in line
    line = report.farthest_line(*report.worst_arc_error([arc("slew", 97.0, [96.3, 86.9])]))
    assert "and the table lies outside it" in line
    # with one side state there is no other to speak of
    line = report.farthest_line(*report.worst_arc_error([arc("delay", 100.0, [101.0, 101.0])]))
    assert "side state" not in line and "0.99% (c/t/delay/CLK-Q/rise, table 100.0 ps, ngspice 101.0 ps)" in line


def test_judged_error_takes_the_slowest_delay_and_the_slew_range():
    for ngspice in ([90.0, 101.0], [101.0, 90.0]):
        # a delay is judged against the slowest side state
        assert report.judged_error([arc("delay", 100.0, ngspice)])[3] == 101.0
        # a slew inside the range of the side states has no error
        assert report.judged_error([arc("slew", 95.0, ngspice)])[0] == 0.0
        # outside it, against the nearer end
        assert report.judged_error([arc("slew", 105.0, ngspice)])[3] == 101.0
        assert report.judged_error([arc("slew", 85.0, ngspice)])[3] == 90.0
    small, large = arc("delay", 100.0, [100.5, 100.5]), arc("delay", 100.0, [102.0, 98.0])
    for items in ([small, large], [large, small]):
        assert report.judged_error(items)[0] == pytest.approx(100 * 2 / 102, rel=1e-9, abs=0)


def test_negative_delay_of_an_inverter_is_read():
    # at a slow input and a light load the output crosses half the supply before the input does
    error, _, table, simulated, _, _ = report.worst_arc_error([arc("delay", -52.0, [-53.0, -52.5])])
    assert simulated == -53.0
    assert error == pytest.approx(100 / 53)


def test_arc_item_with_a_text_in_the_ngspice_range_fails_naming_it():
    with pytest.raises(report.SignoffError, match="c/t/delay/CLK-Q/rise"):
        report.worst_arc_error([arc("delay", 100.0, [101.0, "n/a"])])


def test_arc_item_without_table_ps_fails_naming_it():
    _, item = arc("delay", 100.0, [101.0, 101.0])
    del item["table_ps"]
    with pytest.raises(report.SignoffError, match="c/t/delay/CLK-Q/rise"):
        report.worst_arc_error([("arcs", item)])


def whole_report(tmp_path, library_bytes):
    """A report.json with every section, whose inputs hold the Liberty with these bytes."""
    library = results.library_path(tmp_path, "tt_025C_1v80", "dfxtp_1")
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text("library (x) { }\n")
    item = arc("delay", 100.0, [101.0, 101.0])[1]
    item["name"] = "sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/rise"
    checks = {name: {"status": "pass", "items": []} for name in report.SECTIONS}
    checks["arcs"]["items"] = [item]
    data = {"verdict": "PASS", "not_run": [], "checks": checks,
            "inputs": {str(library): hashlib.sha256(library_bytes).hexdigest()}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    reference = tmp_path / "models" / "reference.tt_025C_1v80.csv"
    reference.parent.mkdir(parents=True, exist_ok=True)
    reference.write_text(REFERENCE)
    return path


# errors of 10%, 2% and 4% for dfxtp_1, so a median of 4%; inv_2 has one entry of 50%
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 0,110,100
sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,0 1,196,200
sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,0 0,312,300
sky130_fd_sc_hd__inv_2,A-Y,combinational,cell_fall,0 0,15,10
"""


def test_reference_median_per_cell(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(REFERENCE)
    medians = report.reference_medians(path)
    assert medians["sky130_fd_sc_hd__dfxtp_1"] == (pytest.approx(4.0), 3)
    assert medians["sky130_fd_sc_hd__inv_2"] == (pytest.approx(50.0), 1)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "holds no entry"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,a,t,cell_rise,0 0,ten,100\n", "line 2"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nx,a,t,cell_rise,0 0,10,0\n", "line 2"),
    ("cell,arc\nx,a\n", "line 2"),
])
def test_missing_or_garbled_reference_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.SignoffError, match=message):
        report.reference_medians(path)


def test_report_of_the_liberty_on_disk_gives_the_worst_error(tmp_path):
    stored(tmp_path)
    path = whole_report(tmp_path, b"library (x) { }\n")
    text = report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND, path)
    assert "1 of 1 items of this cell passed" in text
    assert "The largest delay or slew error is 0.99%" in text
    assert "the largest is 0.99%" in text
    assert "the median delay and slew error is 4.00% over 3 entries" in text


def test_signoff_of_another_liberty_fails(tmp_path):
    stored(tmp_path)
    path = whole_report(tmp_path, b"library (y) { }\n")
    with pytest.raises(report.SignoffError, match="changed since signoff read it"):
        report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND, path)


def test_report_gives_the_ngspice_work_of_each_deck_kind(tmp_path):
    stored(tmp_path)
    text = report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND)
    assert "| dfxtp_1 | grid | 3 | 1 | 36 | 27 | 9 |" in text
    assert "| dfxtp_1 | leakage | 2 | 0 | 4 | 3 | 3 |" in text
    assert "| dfxtp_1 | all | 5 | 1 | 40 | 30 | 12 |" in text


@pytest.mark.parametrize("ngspice, reason", [
    ({key: value for key, value in WORK.items() if key != "kinds"}, "no deck kinds"),
    (dict(WORK, kinds={"grids": WORK["kinds"]["grid"]}), "unknown deck kind"),
    (dict(WORK, kinds={"grid": {"jobs": 3}}), "lacks a figure"),
    (dict(WORK, cpu_seconds="30"), "not a number"),
])
def test_stored_ngspice_work_that_is_missing_or_garbled_fails(tmp_path, ngspice, reason):
    stored(tmp_path, ngspice)
    with pytest.raises(results.ResultsError, match=reason):
        report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, COMMAND)


# imports and the written load range

def test_report_is_written_without_loading_the_command(tmp_path):
    stored(tmp_path)
    script = ("import sys\n"
              "from reflop.characterise import report, sweep_report\n"
              "imported = 'reflop.cli' in sys.modules\n"
              f"report.markdown(['dfxtp_1'], 'tt_025C_1v80', {str(tmp_path)!r}, 'x')\n"
              "print(imported, 'reflop.cli' in sys.modules)\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["False", "False"]


def test_written_tables_keep_the_kit_load_range_of_their_arc():
    kit, header = read_cell("tt_025C_1v80", "dfxtp_1"), read_header("tt_025C_1v80")
    (delay_arc,) = [item for item in kit.arcs if item.is_delay]
    _, loads = cell.kit_index(header, delay_arc, kit.name)
    extended = cell.extended_loads(loads, 0.646)
    tables = ArcTables(kit.name, "Q", "CLK", "rising_edge", "non_unate", "", [1e-11, 2e-11], extended,
                       {"cell_rise": [[float(j) for j in range(len(extended))]] * 2})
    assert kit_load_range(kit, header, tables).index_2 == loads
    assert tables.index_2 == extended
    with pytest.raises(WriterError, match="no arc D->Q rising_edge"):
        kit_load_range(kit, header, dataclasses.replace(tables, related_pin="D"))
    with pytest.raises(WriterError, match="no arc CLK->Q rising_edge"):
        kit_load_range(kit, header, dataclasses.replace(tables, when="D"))
