import re
from functools import lru_cache

import pytest

from reflop.liberty import reader as liberty
from reflop.liberty.reader import Arc, Cell, Header, LibertyError, read_cell, read_header
from reflop.kit.paths import full_name, liberty_path

CORNER = "tt_025C_1v80"


@lru_cache(maxsize=1)
def kit_text():
    return liberty_path(CORNER).read_text()


def kit_pieces(cell):
    text = kit_text()
    header_end = text.index('\n    cell ("') + 1
    start = text.index(f'    cell ("{full_name(cell)}")')
    end = text.index('\n    cell ("', start) + 1
    return text[:header_end], text[start:end]


def write(tmp_path, text, name="piece.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def arcs(cell, pin, timing_type):
    return [arc for arc in cell.arcs if arc.pin == pin and arc.timing_type == timing_type]


# Header

def test_header_units_and_thresholds():
    header = read_header(CORNER)
    assert isinstance(header, Header)
    assert header.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.time_scale == pytest.approx(1e-9)
    assert header.cap_scale == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.leakage_scale == pytest.approx(1e-9)

    assert len(header.thresholds) == 8
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.slew_derate == 1.0


def test_header_conditions_maps_and_templates():
    header = read_header(CORNER)
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.nom_process == 1.0
    assert header.default_operating_conditions == CORNER
    assert header.operating_conditions == (CORNER, 1.8, 1.0, 25.0)
    assert header.voltage_maps["VPWR"] == 1.8
    assert header.voltage_maps["VGND"] == 0.0

    delay = header.templates["del_1_7_7"]
    assert delay["kind"] == "lu_table_template"
    assert delay["variables"] == ["input_net_transition", "total_output_net_capacitance"]
    assert [len(index) for index in delay["indices"]] == [7, 7]
    assert header.templates["power_outputs_1"]["kind"] == "power_lut_template"
    assert header.templates["constraint_3_0_1"]["variables"] == ["related_pin_transition"]


def test_header_text_is_the_kit_text_up_to_the_first_cell():
    header = read_header(CORNER)
    assert header.text.startswith('library ("sky130_fd_sc_hd__tt_025C_1v80") {')
    assert header.text == kit_pieces("dfxtp_1")[0]
    assert "cell (" not in header.text


def test_header_by_path_matches_corner():
    by_corner = read_header(CORNER)
    assert read_header(liberty_path(CORNER)) == by_corner
    assert read_header(str(liberty_path(CORNER))) == by_corner


@pytest.mark.parametrize(
    "line",
    [
        '    time_unit : "1ns";\n',
        "    capacitive_load_unit(1.0000000000, \"pf\");\n",
        "    slew_derate_from_library : 1.0000000000;\n",
        "    slew_upper_threshold_pct_rise :  80.00000000;\n",
        "    nom_voltage : 1.8000000000;\n",
        '    default_operating_conditions : "tt_025C_1v80";\n',
    ],
)
def test_header_missing_attribute_fails(tmp_path, line):
    header, cell = kit_pieces("inv_2")
    assert line in header
    path = write(tmp_path, header.replace(line, "") + cell + "}\n")
    attribute = re.match(r"\s*(\w+)", line).group(1)
    with pytest.raises(LibertyError, match=attribute):
        read_header(path)


@pytest.mark.parametrize(
    "time_unit, cap_unit, time_scale, cap_scale",
    [("1ps", "ff", 1e-12, 1e-15), ("100ps", "pf", 1e-10, 1e-12)],
)
def test_header_unit_scales(tmp_path, time_unit, cap_unit, time_scale, cap_scale):
    header, cell = kit_pieces("inv_2")
    header = header.replace('time_unit : "1ns"', f'time_unit : "{time_unit}"')
    header = header.replace('capacitive_load_unit(1.0000000000, "pf")', f'capacitive_load_unit(1.0000000000, "{cap_unit}")')
    read = read_header(write(tmp_path, header + cell + "}\n"))
    assert read.time_scale == pytest.approx(time_scale)
    assert read.cap_scale == pytest.approx(cap_scale)


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        ('time_unit : "1ns"', 'time_unit : "1nW"', "time_unit"),
        ('time_unit : "1ns"', 'time_unit : "1Ms"', "time_unit"),
        ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "pV")', "capacitive_load_unit"),
        ('leakage_power_unit : "1nW"', 'leakage_power_unit : "nW"', "leakage_power_unit"),
    ],
)
def test_header_bad_unit_fails(tmp_path, old, new, attribute):
    header, cell = kit_pieces("inv_2")
    path = write(tmp_path, header.replace(old, new) + cell + "}\n")
    with pytest.raises(LibertyError, match=attribute):
        read_header(path)


# Cells

def test_dfxtp_1_pins_and_ff():
    cell = read_cell(CORNER, "dfxtp_1")
    assert isinstance(cell, Cell)
    assert cell.name == "sky130_fd_sc_hd__dfxtp_1"
    assert cell.footprint == "sky130_fd_sc_hd__dfxtp"
    assert cell.area > 0
    assert set(cell.pins) == {"CLK", "D", "Q"}
    assert {name: pin.direction for name, pin in cell.pins.items()} == {"CLK": "input", "D": "input", "Q": "output"}
    assert cell.pins["Q"].function == "IQ"
    assert cell.pins["CLK"].clock is True
    assert cell.pins["D"].clock is False
    assert cell.pins["Q"].related_power_pin == "VPWR"
    assert cell.pins["Q"].related_ground_pin == "VGND"
    assert cell.pins["Q"].max_capacitance > 0
    assert "capacitance" not in cell.pins["CLK"].attributes
    assert cell.pg_pins["VPWR"] == {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"}

    assert cell.ff["names"] == ["IQ", "IQ_N"]
    assert cell.ff["clocked_on"] == "CLK"
    assert cell.ff["next_state"] == "D"
    assert "clear" not in cell.ff
    assert cell.latch is None and cell.statetable is None


def test_dfxtp_1_arcs():
    cell = read_cell(CORNER, "dfxtp_1")
    delays = [arc for arc in cell.arcs if arc.is_delay]
    assert len(delays) == 1
    clock_to_q = delays[0]
    assert (clock_to_q.pin, clock_to_q.related_pin) == ("Q", "CLK")
    assert clock_to_q.timing_type == "rising_edge"
    assert clock_to_q.timing_sense == "non_unate"
    assert clock_to_q.when is None
    assert set(clock_to_q.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for table in clock_to_q.tables.values():
        assert table["template"] == "del_1_7_7"
        assert len(table["index_1"]) == 7 and len(table["index_2"]) == 7
        assert all(isinstance(number, float) for number in table["index_1"] + table["index_2"])
    assert clock_to_q.tables["cell_rise"]["index_1"][0] == 0.01

    for timing_type in ("setup_rising", "hold_rising"):
        (constraint,) = arcs(cell, "D", timing_type)
        assert constraint.related_pin == "CLK"
        assert not constraint.is_delay
        assert set(constraint.tables) == {"rise_constraint", "fall_constraint"}
        assert len(constraint.tables["rise_constraint"]["index_2"]) == 3
    (pulse,) = arcs(cell, "CLK", "min_pulse_width")
    assert not pulse.is_delay
    assert pulse.attributes["related_output_pin"] == "Q"


def test_dfxtp_1_leakage_and_power_grids():
    cell = read_cell(CORNER, "dfxtp_1")
    assert len(cell.leakage_whens) == 8
    assert cell.leakage_whens[0] == "CLK&D&!Q"
    assert len(set(cell.leakage_whens)) == 8
    assert set(cell.power_grids) == {("CLK", None), ("D", None), ("Q", "CLK")}
    assert set(cell.power_grids["Q", "CLK"]) == {"index_1", "index_2"}
    assert len(cell.power_grids["CLK", None]["index_1"]) == 7


def test_dfxtp_1_keeps_no_table_values():
    cell = read_cell(CORNER, "dfxtp_1")
    raw = kit_pieces("dfxtp_1")[1]
    table = re.search(r'cell_rise \("del_1_7_7"\) \{.*?values\((.*?)\);', raw, re.S).group(1)
    numbers = re.findall(r"-?\d+\.\d+", table)
    assert len(numbers) == 49

    kept = repr(cell) + cell.text
    assert not [number for number in numbers if number in kept or repr(float(number)) in kept]
    assert "values" not in cell.text
    for arc in cell.arcs:
        for entry in arc.tables.values():
            assert "values" not in entry
    for grid in cell.power_grids.values():
        assert set(grid) <= {"index_1", "index_2"}


def test_inv_2_arc():
    cell = read_cell(CORNER, "sky130_fd_sc_hd__inv_2")
    assert cell.name == "sky130_fd_sc_hd__inv_2"
    assert cell.ff is None
    (arc,) = cell.arcs
    assert (arc.pin, arc.related_pin) == ("Y", "A")
    assert arc.timing_type == "combinational"
    assert arc.timing_sense == "negative_unate"
    assert arc.is_delay


def test_dfrtp_4_clear():
    cell = read_cell(CORNER, "dfrtp_4")
    assert cell.ff["clear"] == "!RESET_B"
    (clear,) = arcs(cell, "Q", "clear")
    assert clear.related_pin == "RESET_B"
    assert clear.is_delay
    (recovery,) = arcs(cell, "RESET_B", "recovery_rising")
    assert not recovery.is_delay
    assert ("Q", "RESET_B") in cell.power_grids


def test_dlclkp_2_gating():
    cell = read_cell(CORNER, "dlclkp_2")
    assert cell.clock_gating_integrated_cell == "latch_posedge"
    assert cell.attributes["clock_gating_integrated_cell"] == "latch_posedge"
    assert cell.statetable["names"] == ["CLK GATE", "M0"]
    assert cell.statetable["table"] == "L L : - : L,L H : - : H,H - : - : N"
    assert cell.ff is None and cell.latch is None
    assert cell.pins["GCLK"].state_function == "(CLK*M0)"
    assert cell.pins["M0"].direction == "internal"
    assert cell.pins["M0"].internal_node == "M0"
    assert cell.pins["GATE"].attributes["clock_gate_enable_pin"] == "true"


@pytest.mark.parametrize(
    "timing_type, delay",
    [
        ("combinational", True),
        ("rising_edge", True),
        ("preset", True),
        ("three_state_enable", True),
        ("setup_falling", False),
        ("hold_rising", False),
        ("recovery_rising", False),
        ("removal_falling", False),
        ("min_pulse_width", False),
        ("minimum_period", False),
        ("skew_rising", False),
        ("nochange_high_high", False),
        ("non_seq_hold_rising", False),
    ],
)
def test_arc_is_delay(timing_type, delay):
    assert Arc("Q", "CLK", timing_type, None, None, {}).is_delay is delay


def test_cut_copy_reads_like_the_kit(tmp_path):
    header, cell = kit_pieces("dfxtp_1")
    path = write(tmp_path, header + cell + "}\n")
    copy = read_cell(path, "dfxtp_1")
    kit = read_cell(CORNER, "dfxtp_1")
    assert copy == kit


def test_cut_is_memoised():
    read_cell(CORNER, "dfxtp_1")
    hits = liberty._cut.cache_info().hits
    read_cell(CORNER, "sky130_fd_sc_hd__dfxtp_1")
    assert liberty._cut.cache_info().hits == hits + 1


def test_rewritten_file_is_read_again(tmp_path):
    header, cell = kit_pieces("inv_2")
    path = write(tmp_path, header + cell + "}\n")
    assert read_cell(path, "inv_2").arcs
    path.write_text(header + cell)
    with pytest.raises(LibertyError, match="cut short"):
        read_cell(path, "inv_2")


# Missing and garbled inputs

def test_nokit_cell_fails():
    with pytest.raises(LibertyError, match="nokit"):
        read_cell(CORNER, "nokit")


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(LibertyError, match="missing.lib"):
        read_header(missing)
    with pytest.raises(LibertyError, match="missing.lib"):
        read_cell(missing, "dfxtp_1")
    with pytest.raises(LibertyError, match="nokit"):
        read_header("nokit")


def junk_line(header, cell):
    return header + cell.replace('        pin ("D") {', 'this line is junk\n        pin ("D") {') + "}\n"


GARBLES = {
    "closing braces cut": (lambda header, cell: header + cell.rstrip().rstrip("}").rstrip().rstrip("}") + "\n", "cut short"),
    "junk line": (junk_line, "cannot parse cell sky130_fd_sc_hd__dfxtp_1 near line"),
    "extra brace": (lambda header, cell: header + cell + "}\n}\n", "extra '}'"),
    "open string": (lambda header, cell: header + cell.replace('"CLK"', '"CLK', 1) + "}\n", "unterminated string"),
    "open comment": (lambda header, cell: header + cell.replace('pin ("D")', '/* pin ("D")', 1) + "}\n", "unterminated comment"),
    "no library": (lambda header, cell: cell, "not a Liberty file"),
    "empty": (lambda header, cell: "", "not a Liberty file"),
    "bad index": (
        lambda header, cell: header + cell.replace('index_2("0.0005000000,', 'index_2("0.0005000000, x,', 1) + "}\n",
        "index_2 is not a list of numbers",
    ),
    "repeated index point": (
        lambda header, cell: header + cell.replace('index_1("0.0100000000, 0.0230506000,', 'index_1("0.0100000000, 0.0100000000,', 1) + "}\n",
        "index_1 does not rise",
    ),
    "values junk": (
        lambda header, cell: header + cell.replace('values("0.2692208000,', 'values(junk, "0.2692208000,', 1) + "}\n",
        "malformed values statement at line",
    ),
    "no direction": (lambda header, cell: header + cell.replace('direction : "input";', "", 1) + "}\n", "pin CLK has no direction"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_file_fails(tmp_path, garble):
    change, message = GARBLES[garble]
    path = write(tmp_path, change(*kit_pieces("dfxtp_1")))
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        read_cell(path, "dfxtp_1")
    assert str(path) in str(error.value)


def test_junk_line_is_placed(tmp_path):
    header, cell = kit_pieces("dfxtp_1")
    path = write(tmp_path, junk_line(header, cell))
    line = path.read_text().split("\n").index("this line is junk") + 1
    with pytest.raises(LibertyError, match=f"near line {line} "):
        read_cell(path, "dfxtp_1")


def test_not_text_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(LibertyError, match="not a readable Liberty text file"):
        read_header(path)
