import pytest
from liberty.parser import parse_liberty

from reflop.characterise.arcs import ArcTables
from reflop.characterise.pincap import PinCap
from reflop.characterise.results import Characterisation
from reflop.liberty.reader import read_cell, read_header
from reflop.liberty import writer

CORNER = "tt_025C_1v80"


def made_up_result():
    slews = [10e-12, 50e-12, 1.5e-9]
    loads = [0.5e-15, 5e-15, 20e-15, 160e-15]
    values = {name: [[(100 + 10 * i + j + offset) * 1e-12 for j in range(4)] for i in range(3)]
              for offset, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}
    timing = [ArcTables("sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "rising_edge", "non_unate", "",
                        slews, loads, values)]
    capacitance = [PinCap("CLK", 2.1e-15, 1.9e-15), PinCap("D", 1.7e-15, 1.75e-15)]
    return Characterisation("sky130_fd_sc_hd__dfxtp_1", CORNER, "x.sp", 1.8675, timing, capacitance,
                            True, 1.0, 1, "abc1234")


def written(tmp_path, result):
    header = read_header(CORNER)
    kit = read_cell(CORNER, "dfxtp_1")
    path = writer.write_library(tmp_path / "out.lib", "reflop_test", header, [(kit, result)], "a note")
    return path.read_text()


def test_written_library_reads_back(tmp_path):
    text = written(tmp_path, made_up_result())
    library = parse_liberty(text)
    assert library.args[0].value == "reflop_test"
    assert library["time_unit"].value == "1ns"
    cell = library.get_groups("cell")[0]
    assert cell["area"] == pytest.approx(1.8675)
    assert cell.get_groups("ff")[0]["next_state"].value == "D"
    assert {group.args[0] for group in cell.get_groups("pg_pin")} == {"VGND", "VNB", "VPB", "VPWR"}

    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert pins["CLK"]["rise_capacitance"] == pytest.approx(0.0021)
    assert pins["CLK"]["fall_capacitance"] == pytest.approx(0.0019)
    assert pins["CLK"]["capacitance"] == pytest.approx(0.002)
    assert pins["Q"]["max_capacitance"] == pytest.approx(0.16)

    timing = pins["Q"].get_groups("timing")[0]
    assert timing["timing_type"] == "rising_edge"
    assert timing["related_pin"].value == "CLK"
    table = timing.get_groups("cell_fall")[0]
    assert table.args[0] == "reflop_delay_3x4"
    index_1 = [float(x) for x in table["index_1"][0].value.split(",")]
    assert index_1 == pytest.approx([0.01, 0.05, 1.5])
    rows = table.get_array("values")
    # cell_fall has offset 2: value (100 + 10 i + j + 2) ps, in ns
    assert rows[2][3] == pytest.approx((100 + 20 + 3 + 2) * 1e-3)
    assert rows[0][1] == pytest.approx((100 + 0 + 1 + 2) * 1e-3)


def test_template_of_each_size_is_declared(tmp_path):
    text = written(tmp_path, made_up_result())
    assert "lu_table_template (reflop_delay_3x4)" in text
    assert 'index_1("1, 2, 3");' in text


def test_no_kit_table_value_is_written(tmp_path):
    text = written(tmp_path, made_up_result())
    cell_text = text[text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'):]
    # first entries of the kit's own CLK to Q tables and pin capacitances
    for kit_value in ("0.2652426", "0.2692208", "0.0017940", "0.0016780", "20.0192"):
        assert kit_value not in cell_text


def test_missing_pin_capacitance_fails(tmp_path):
    result = made_up_result()
    result.capacitance = result.capacitance[:1]
    with pytest.raises(writer.WriterError, match="D"):
        written(tmp_path, result)


def test_max_transition_and_max_capacitance_take_the_largest_index_in_either_order(tmp_path):
    result = made_up_result()
    first = result.timing[0]
    values = {name: [[100e-12] * 2 for _ in range(2)] for name in first.values}
    wider_slew = ArcTables(first.cell, "Q", "CLK", "rising_edge", "non_unate", "", [10e-12, 2e-9],
                           [0.5e-15, 100e-15], values)
    for timing in ([first, wider_slew], [wider_slew, first]):
        result.timing = timing
        cell = parse_liberty(written(tmp_path, result)).get_groups("cell")[0]
        pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
        assert pins["CLK"]["max_transition"] == pytest.approx(2.0)
        assert pins["D"]["max_transition"] == pytest.approx(2.0)
        assert pins["Q"]["max_capacitance"] == pytest.approx(0.16)
