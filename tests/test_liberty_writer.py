import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from reflop.characterise.arcs import ArcTables
from reflop.characterise.pincap import PinCap
from reflop.characterise.power import EnergyTable, LeakageState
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

    # leakage of two held states, in watts
    leakage = [LeakageState("CLK&D&Q", {"CLK": 1, "D": 1}, 1, 6.25e-12, 6.25e-12 / 1.8, 6.25e-12 / 1.8),
               LeakageState("!CLK&!D&!Q", {"CLK": 0, "D": 0}, 0, 10.75e-12, 10.75e-12 / 1.8, 10.75e-12 / 1.8)]

    # energy in joules, every value different
    clock = EnergyTable("CLK", "", "", slews, [],
                        [[(20 + i) * 1e-15] for i in range(3)], [[(30 + i) * 1e-15] for i in range(3)])
    output = EnergyTable("Q", "CLK", "", slews, loads,
                         [[(40 + 4 * i + j) * 1e-15 for j in range(4)] for i in range(3)],
                         [[(60 + 4 * i + j) * 1e-15 for j in range(4)] for i in range(3)])
    return Characterisation("sky130_fd_sc_hd__dfxtp_1", CORNER, "x.sp", 1.8675, timing, capacitance,
                            True, 1.0, 1, "abc1234", leakage=leakage, energy=[clock, output])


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


def test_leakage_states_and_mean_in_nanowatts(tmp_path):
    cell = parse_liberty(written(tmp_path, made_up_result())).get_groups("cell")[0]
    states = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert states.keys() == {"CLK&D&Q", "!CLK&!D&!Q"}
    assert states["CLK&D&Q"] == pytest.approx(0.00625)
    assert states["!CLK&!D&!Q"] == pytest.approx(0.01075)
    assert cell["cell_leakage_power"] == pytest.approx(0.0085)


def test_leakage_state_without_condition_has_no_when(tmp_path):
    result = made_up_result()
    result.leakage = result.leakage[:1]
    result.leakage[0].when = ""
    cell = parse_liberty(written(tmp_path, result)).get_groups("cell")[0]
    (state,) = cell.get_groups("leakage_power")
    assert state.get("when") is None
    assert state["value"] == pytest.approx(0.00625)


def test_internal_power_on_clock_and_output(tmp_path):
    cell = parse_liberty(written(tmp_path, made_up_result())).get_groups("cell")[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert not pins["D"].get_groups("internal_power")

    # CLK: one-dimensional over slew, no related pin
    (clock,) = pins["CLK"].get_groups("internal_power")
    assert clock.get("related_pin") is None
    rise = clock.get_groups("rise_power")[0]
    assert rise.args[0] == "reflop_power_3"
    assert rise.get("index_2") is None
    index_1 = [float(x) for x in rise["index_1"][0].value.split(",")]
    assert index_1 == pytest.approx([0.01, 0.05, 1.5])
    # 2.1e-14 J is 0.021 pJ, and 3.2e-14 J is 0.032 pJ
    assert rise.get_array("values")[0][1] == pytest.approx(0.021)
    assert clock.get_groups("fall_power")[0].get_array("values")[0][2] == pytest.approx(0.032)

    # Q: slew by load, related to CLK
    (output,) = pins["Q"].get_groups("internal_power")
    assert output["related_pin"].value == "CLK"
    fall = output.get_groups("fall_power")[0]
    assert fall.args[0] == "reflop_power_3x4"
    index_2 = [float(x) for x in fall["index_2"][0].value.split(",")]
    assert index_2 == pytest.approx([0.0005, 0.005, 0.02, 0.16])
    # 7.1e-14 J is 0.071 pJ, and 4.6e-14 J is 0.046 pJ
    assert fall.get_array("values")[2][3] == pytest.approx(0.071)
    assert output.get_groups("rise_power")[0].get_array("values")[1][2] == pytest.approx(0.046)


def test_power_templates_are_declared(tmp_path):
    library = parse_liberty(written(tmp_path, made_up_result()))
    templates = {group.args[0]: group for group in library.get_groups("power_lut_template")}
    assert templates["reflop_power_3"]["variable_1"] == "input_transition_time"
    assert templates["reflop_power_3"].get("variable_2") is None
    assert templates["reflop_power_3x4"]["variable_1"] == "input_transition_time"
    assert templates["reflop_power_3x4"]["variable_2"] == "total_output_net_capacitance"
    assert templates["reflop_power_3x4"]["index_2"][0].value == "1, 2, 3, 4"


def test_empty_power_lists_write_no_power_group(tmp_path):
    result = made_up_result()
    result.leakage, result.energy = [], []
    text = written(tmp_path, result)
    cell_text = text[text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'):]
    for group in ("leakage_power", "internal_power", "rise_power", "fall_power"):
        assert group not in cell_text
    assert "reflop_power" not in text


def test_energy_table_of_wrong_shape_fails(tmp_path):
    result = made_up_result()
    result.energy[1].fall = result.energy[1].fall[:2]
    with pytest.raises(writer.WriterError, match="fall_power of pin Q"):
        written(tmp_path, result)


def test_energy_table_on_a_pin_the_cell_lacks_fails(tmp_path):
    result = made_up_result()
    result.energy[1].pin = "Q_N"
    with pytest.raises(writer.WriterError, match="Q_N"):
        written(tmp_path, result)


# Made-up results that follow a kit cell's structure

KIT_CELLS = ("dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2", "inv_2")


def made_up_from_kit(cell):
    """Every delay arc with the kit arc's tables, every value different from every other."""
    header = read_header(CORNER)
    kit = read_cell(CORNER, cell)
    counter = iter(range(1, 1_000_000))
    slews = [10e-12, 50e-12, 1.5e-9]
    loads = [0.5e-15, 5e-15, 20e-15, 160e-15]

    timing = []
    for arc in kit.arcs:
        if not arc.is_delay:
            continue
        values = {name: [[next(counter) * 1e-12 for _ in loads] for _ in slews] for name in arc.tables}
        timing.append(ArcTables(kit.name, arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense or "",
                                arc.when or "", slews, loads, values))

    inputs = [name for name, pin in kit.pins.items() if pin.direction == "input"]
    capacitance = [PinCap(name, next(counter) * 1e-16, next(counter) * 1e-16) for name in inputs]
    leakage = [LeakageState(when, {}, None, next(counter) * 1e-13, 0.0, 0.0) for when in kit.leakage_whens]

    energy = []
    for (pin, related), grid in kit.power_grids.items():
        index_1 = [slew * header.time_scale for slew in grid["index_1"]]
        index_2 = [load * header.cap_scale for load in grid.get("index_2", [])]
        columns = max(len(index_2), 1)
        rise, fall = ([[next(counter) * 1e-16 for _ in range(columns)] for _ in index_1] for _ in range(2))
        # an input pin's table keeps its figure per state, here one state with every other input low
        states = [] if related else [{"stored": 0, "levels": {name: 0 for name in inputs if name != pin},
                                      "rise": [row[0] for row in rise], "fall": [row[0] for row in fall]}]
        energy.append(EnergyTable(pin, related or "", "", index_1, index_2, rise, fall, states))

    return kit, Characterisation(kit.name, CORNER, "x.sp", 10.5, timing, capacitance, True, 1.0, 1, "abc1234",
                                 leakage=leakage, energy=energy)


def write_kit_cell(tmp_path, cell, result=None):
    """Writes a made-up library of one kit cell and returns its path and the kit cell."""
    kit, made_up = made_up_from_kit(cell)
    path = tmp_path / f"{cell}.lib"
    writer.write_library(path, f"reflop_{cell}", read_header(CORNER), [(kit, result or made_up)], "a note")
    return path, kit


def cell_of(path):
    return parse_liberty(path.read_text()).get_groups("cell")[0]


def pins_of(path):
    return {pin.args[0]: pin for pin in cell_of(path).get_groups("pin")}


def test_clear_arc_has_only_its_fall_tables(tmp_path):
    path, _ = write_kit_cell(tmp_path, "dfrtp_4")
    arcs = {timing["related_pin"].value: timing for timing in pins_of(path)["Q"].get_groups("timing")}
    assert arcs["RESET_B"]["timing_type"] == "clear"
    assert arcs["RESET_B"]["timing_sense"] == "positive_unate"
    assert [group.group_name for group in arcs["RESET_B"].groups] == ["cell_fall", "fall_transition"]
    assert [group.group_name for group in arcs["CLK"].groups] == ["cell_fall", "cell_rise", "fall_transition",
                                                                  "rise_transition"]


def test_latch_arcs_follow_the_kit_order_whatever_the_result_order(tmp_path):
    kit, result = made_up_from_kit("dlxtp_1")
    for timing in (result.timing, result.timing[::-1]):
        result.timing = timing
        path, _ = write_kit_cell(tmp_path, "dlxtp_1", result)
        arcs = pins_of(path)["Q"].get_groups("timing")
        assert [(arc["related_pin"].value, arc["timing_type"]) for arc in arcs] == [("D", "combinational"),
                                                                                     ("GATE", "rising_edge")]
        assert cell_of(path).get_groups("latch")[0]["enable"].value == "GATE"


def test_clock_gate_is_written_with_its_statetable_and_internal_pin(tmp_path):
    path, _ = write_kit_cell(tmp_path, "dlclkp_2")
    cell = cell_of(path)
    assert cell["clock_gating_integrated_cell"].value == "latch_posedge"
    (statetable,) = cell.get_groups("statetable")
    assert [argument.value for argument in statetable.args] == ["CLK GATE", "M0"]
    assert statetable["table"].value == "L L : - : L,L H : - : H,H - : - : N"
    assert not cell.get_groups("ff") and not cell.get_groups("latch")

    pins = pins_of(path)
    assert list(pins) == ["CLK", "GATE", "GCLK", "M0"]
    assert pins["M0"]["direction"] == "internal"
    assert pins["M0"]["internal_node"].value == "M0"
    assert pins["M0"].get("capacitance") is None and not pins["M0"].get_groups("timing")
    assert pins["GCLK"]["state_function"].value == "(CLK*M0)"
    assert pins["CLK"]["clock_gate_clock_pin"] == "true"
    assert pins["GATE"]["clock_gate_enable_pin"] == "true"
    assert pins["GCLK"]["clock_gate_out_pin"] == "true"


def replaced_tables(result, names):
    arc = result.timing[0]
    arc.values = {name: arc.values.get(name, arc.values["cell_fall"]) for name in names}
    return result


@pytest.mark.parametrize("names, message", [
    ((), "neither cell_rise nor cell_fall"),
    (("rise_transition", "fall_transition"), "neither cell_rise nor cell_fall"),
    (("cell_rise",), "cell_rise without rise_transition"),
    (("rise_transition", "cell_fall", "fall_transition"), "rise_transition without cell_rise"),
    (("cell_rise", "rise_transition", "cell_fall"), "cell_fall without fall_transition"),
    (("fall_transition", "cell_rise", "rise_transition"), "fall_transition without cell_fall"),
    (("cell_rise", "rise_transition", "rise_constraint"), "rise_constraint"),
])
def test_arc_tables_that_cannot_stand_alone_fail(tmp_path, names, message):
    result = replaced_tables(made_up_result(), names)
    with pytest.raises(writer.WriterError, match=f"rising_edge arc from CLK to Q.*{message}"):
        written(tmp_path, result)


def test_rise_tables_alone_are_written(tmp_path):
    result = replaced_tables(made_up_result(), ("rise_transition", "cell_rise"))
    cell = parse_liberty(written(tmp_path, result)).get_groups("cell")[0]
    (output,) = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Q"]
    (timing,) = output.get_groups("timing")
    assert [group.group_name for group in timing.groups] == ["cell_rise", "rise_transition"]


@pytest.mark.parametrize("rows, columns", [(2, 4), (4, 4), (3, 3), (3, 5)])
def test_delay_table_of_wrong_shape_fails(tmp_path, rows, columns):
    result = made_up_result()
    result.timing[0].values["cell_rise"] = [[1e-10] * columns for _ in range(rows)]
    with pytest.raises(writer.WriterError, match="cell_rise of CLK to Q is not 3 by 4"):
        written(tmp_path, result)


def test_timing_on_a_pin_the_cell_lacks_fails(tmp_path):
    result = made_up_result()
    result.timing[0].pin = "Q_N"
    with pytest.raises(writer.WriterError, match="timing tables for pins Q_N"):
        written(tmp_path, result)


# OpenSTA

def opensta_complaints(tmp_path, library):
    """Lines of OpenSTA's output that warn or err while it reads the library."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    script = tmp_path / f"read_{library.stem}.tcl"
    script.write_text(f"read_liberty {library}\nputs \"reflop: read done\"\n")
    command = ["taskset", "-c", "4,5", sta, "-no_init", "-exit", str(script)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    complaints = [line for line in lines if "Warning" in line or "Error" in line]
    if not complaints:
        assert run.returncode == 0, f"sta exited {run.returncode} without a warning or error"
        assert "reflop: read done" in lines, "sta stopped before the end of the script"
    return complaints


@pytest.mark.parametrize("cell", ["dlclkp_2", "dlxtp_1"])
def test_opensta_reads_the_written_library_without_a_warning(tmp_path, cell):
    path, _ = write_kit_cell(tmp_path, cell)
    assert opensta_complaints(tmp_path, path) == []


def test_opensta_complaints_are_caught(tmp_path):
    path, _ = write_kit_cell(tmp_path, "dlclkp_2")
    bad_sense = tmp_path / "bad_sense.lib"
    bad_sense.write_text(path.read_text().replace("timing_sense : positive_unate;", "timing_sense : up_unate;"))
    assert any("Warning" in line and "timing_sense" in line for line in opensta_complaints(tmp_path, bad_sense))

    cut_short = tmp_path / "cut_short.lib"
    cut_short.write_text(path.read_text()[:300])
    assert any("Error" in line for line in opensta_complaints(tmp_path, cut_short))
