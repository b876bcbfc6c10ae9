import copy
import dataclasses

import pytest

from test_liberty_writer import CORNER, KIT_CELLS, made_up_from_kit, write_kit_cell
from reflop import cli
from reflop.characterise import results
from reflop.liberty.reader import LibertyError, read_cell
from reflop.liberty.structure import compare, require_match
from reflop.liberty.writer import WriterError


def group_span(text, head, marker):
    """Start and end, in whole lines, of the first group opened by head whose body holds marker."""
    start = text.find(head)
    while start >= 0:
        depth = 0
        for position in range(text.index("{", start), len(text)):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            if depth == 0:
                break
        end = text.index("\n", position) + 1
        if marker in text[start:end]:
            return text.rfind("\n", 0, start) + 1, end
        start = text.find(head, end)
    raise AssertionError(f"no {head} group holds {marker}")


def without_group(text, head, marker):
    start, end = group_span(text, head, marker)
    return text[:start] + text[end:]


def edited_copy(tmp_path, cell, edit):
    """The written library of a kit cell, edited as text and read back."""
    path, kit = write_kit_cell(tmp_path, cell)
    copied = tmp_path / f"{cell}_edited.lib"
    text = path.read_text()
    copied.write_text(edit(text))
    assert copied.read_text() != text
    return read_cell(copied, cell), kit


# Round trip

@pytest.mark.parametrize("cell", KIT_CELLS)
def test_written_cell_has_the_kit_structure(tmp_path, cell):
    path, kit = write_kit_cell(tmp_path, cell)
    differences, not_compared = compare(read_cell(path, cell), kit)
    assert differences == []
    assert len(not_compared) == sum(not arc.is_delay for arc in kit.arcs)
    assert require_match(read_cell(str(path), cell), kit) == not_compared


def test_constraint_arcs_are_listed_as_not_compared(tmp_path):
    path, kit = write_kit_cell(tmp_path, "dfrtp_4")
    _, not_compared = compare(read_cell(path, "dfrtp_4"), kit)
    assert not_compared == ["min_pulse_width of CLK", "setup_rising of D against CLK",
                            "hold_rising of D against CLK", "recovery_rising of RESET_B against CLK",
                            "removal_rising of RESET_B against CLK", "min_pulse_width of RESET_B"]


# Edited copies of the written text

@pytest.mark.parametrize("cell, marker, named", [
    ("dfrtp_4", "timing_type : clear;", "clear arc from RESET_B to Q is missing"),
    ("dfrtp_4", "timing_type : rising_edge;", "rising_edge arc from CLK to Q is missing"),
    ("dlxtp_1", "timing_type : combinational;", "combinational arc from D to Q is missing"),
    ("dlclkp_2", 'related_pin : "CLK";\n                timing_sense', "combinational arc from CLK to GCLK is missing"),
])
def test_dropped_arc_is_named(tmp_path, cell, marker, named):
    written, kit = edited_copy(tmp_path, cell, lambda text: without_group(text, "timing () {", marker))
    differences, _ = compare(written, kit)
    assert differences == [f"the {named}"]
    with pytest.raises(WriterError, match=named):
        require_match(written, kit)


def test_flipped_timing_sense_is_named(tmp_path):
    def flip(text):
        return text.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1)

    written, kit = edited_copy(tmp_path, "dlxtp_1", flip)
    assert compare(written, kit)[0] == ["the combinational arc from D to Q has timing_sense negative_unate, "
                                        "the kit's has positive_unate"]
    with pytest.raises(WriterError, match="D to Q has timing_sense negative_unate"):
        require_match(written, kit)


def test_removed_statetable_is_named(tmp_path):
    written, kit = edited_copy(tmp_path, "dlclkp_2", lambda text: without_group(text, "statetable (", "table"))
    assert compare(written, kit)[0] == ["the statetable group is missing"]
    with pytest.raises(WriterError, match="statetable group is missing"):
        require_match(written, kit)


@pytest.mark.parametrize("cell, when", [("sdfxtp_2", "!CLK&D&!SCD&SCE&Q"), ("inv_2", "!A"),
                                        ("dlclkp_2", "CLK&GATE&GCLK")])
def test_dropped_leakage_state_is_named(tmp_path, cell, when):
    edit = lambda text: without_group(text, "leakage_power () {", f'when : "{when}";')
    written, kit = edited_copy(tmp_path, cell, edit)
    assert compare(written, kit)[0] == [f"leakage state {when} is missing"]
    with pytest.raises(WriterError, match=f"leakage state {when} is missing"):
        require_match(written, kit)


def test_arc_with_other_tables_is_named(tmp_path):
    edit = lambda text: without_group(text, "rise_transition (", "")
    written, kit = edited_copy(tmp_path, "inv_2", edit)
    assert compare(written, kit)[0] == ["the combinational arc from A to Y has tables cell_fall, cell_rise, "
                                        "fall_transition, the kit's has cell_fall, cell_rise, fall_transition, "
                                        "rise_transition"]


def test_garbled_copy_fails_to_read(tmp_path):
    path, _ = write_kit_cell(tmp_path, "dlclkp_2")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(path.read_text()[:-40])
    with pytest.raises(LibertyError):
        read_cell(garbled, "dlclkp_2")


# Edited structures

def kit_copy(cell):
    kit = read_cell(CORNER, cell)
    return copy.deepcopy(kit), kit


def differences_of(written, kit):
    differences, _ = compare(written, kit)
    return differences


def test_next_state_is_compared_by_truth_table():
    written, kit = kit_copy("sdfxtp_2")
    written.ff["next_state"] = "(SCE&SCD) | (!SCE&D)"
    assert differences_of(written, kit) == []
    written.ff["next_state"] = "(D&SCE) | (SCD&!SCE)"
    assert differences_of(written, kit) == ["the ff group has next_state '(D&SCE) | (SCD&!SCE)', "
                                            "the kit's has '(D&!SCE) | (SCD&SCE)'"]


def test_ff_clear_and_missing_groups():
    written, kit = kit_copy("dfrtp_4")
    written.ff["clear"] = "RESET_B"
    assert differences_of(written, kit) == ["the ff group has clear 'RESET_B', the kit's has '!RESET_B'"]
    del written.ff["clear"]
    assert differences_of(written, kit) == ["the ff group has clear none, the kit's has '!RESET_B'"]
    written.ff = None
    assert differences_of(written, kit) == ["the ff group is missing"]

    written, kit = kit_copy("dfxtp_1")
    written.latch = {"names": ["IQ", "IQ_N"], "enable": "CLK", "data_in": "D"}
    assert differences_of(written, kit) == ["the latch group is not in the kit cell"]


def test_latch_contents_and_names():
    written, kit = kit_copy("dlxtp_1")
    written.latch["enable"] = "!GATE"
    written.latch["names"] = ["IQ_N", "IQ"]
    assert differences_of(written, kit) == [
        "the latch group names ['IQ_N', 'IQ'], the kit's names ['IQ', 'IQ_N']",
        "the latch group has enable '!GATE', the kit's has 'GATE'"]


def test_statetable_rows_are_compared_without_their_spacing():
    written, kit = kit_copy("dlclkp_2")
    written.statetable["table"] = "L  L : - : L,  L H: - :H,\nH - : - : N"
    assert differences_of(written, kit) == []
    written.statetable["table"] = "L L : - : L,L H : - : H,H - : - : L"
    assert differences_of(written, kit) == ["the statetable group has table 'L L : - : L,L H : - : H,H - : - : L', "
                                            "the kit's has 'L L : - : L,L H : - : H,H - : - : N'"]
    written.statetable["table"] = kit.statetable["table"]
    written.statetable["names"] = ["CLK", "M0"]
    assert differences_of(written, kit) == ["the statetable group names ['CLK', 'M0'], "
                                            "the kit's names ['CLK GATE', 'M0']"]


def test_clock_gating_integrated_cell_is_compared():
    written, kit = kit_copy("dlclkp_2")
    written.clock_gating_integrated_cell = "latch_negedge"
    assert differences_of(written, kit) == ["clock_gating_integrated_cell is 'latch_negedge', "
                                            "the kit's is 'latch_posedge'"]
    written.clock_gating_integrated_cell = None
    assert differences_of(written, kit) == ["clock_gating_integrated_cell is none, the kit's is 'latch_posedge'"]


def test_pin_attributes_are_compared():
    written, kit = kit_copy("dlclkp_2")
    pins = written.pins
    pins["GCLK"].state_function = "(M0&CLK)"
    assert differences_of(written, kit) == []

    pins["GCLK"].state_function = "(CLK+M0)"
    pins["M0"].internal_node = "M1"
    pins["GATE"].direction = "output"
    pins["CLK"].clock = False
    del pins["GATE"].attributes["clock_gate_enable_pin"]
    pins["CLK"].attributes["clock_gate_clock_pin"] = "false"
    assert sorted(differences_of(written, kit)) == sorted([
        "pin GCLK has state_function '(CLK+M0)', the kit's has '(CLK*M0)'",
        "pin M0 has internal_node 'M1', the kit's has 'M0'",
        "pin GATE has direction 'output', the kit's has 'input'",
        "pin CLK is not a clock, the kit's is a clock",
        "pin GATE has clock_gate_enable_pin none, the kit's has 'true'",
        "pin CLK has clock_gate_clock_pin 'false', the kit's has 'true'"])


def test_pin_function_missing_and_extra_pins():
    written, kit = kit_copy("inv_2")
    written.pins["Y"].function = "!A"
    assert differences_of(written, kit) == []
    written.pins["Y"].function = "A"
    assert differences_of(written, kit) == ["pin Y has function 'A', the kit's has '(!A)'"]
    written.pins["Y"].function = "!A&"
    assert differences_of(written, kit) == ["pin Y has function '!A&', the kit's has '(!A)'"]
    written.pins["Y"].function = None
    assert differences_of(written, kit) == ["pin Y has function none, the kit's has '(!A)'"]

    written, kit = kit_copy("inv_2")
    written.pins["B"] = dataclasses.replace(written.pins.pop("A"), name="B")
    assert differences_of(written, kit) == ["pin A is missing", "pin B is not in the kit cell"]


def test_extra_and_doubled_delay_arcs():
    written, kit = kit_copy("dlxtp_1")
    (arc,) = [arc for arc in written.arcs if arc.timing_type == "rising_edge"]
    written.arcs.append(dataclasses.replace(arc, timing_type="falling_edge"))
    assert differences_of(written, kit) == ["the falling_edge arc from GATE to Q is not in the kit cell"]

    written, kit = kit_copy("dlxtp_1")
    written.arcs.append(dataclasses.replace(arc))
    assert differences_of(written, kit) == ["the written cell gives the rising_edge arc from GATE to Q twice"]


def test_arc_when_is_part_of_its_key():
    written, kit = kit_copy("inv_2")
    written.arcs[0].when = "A"
    assert differences_of(written, kit) == ["the combinational arc from A to Y is missing",
                                            "the combinational arc from A to Y when A is not in the kit cell"]

    # the same condition with its terms in another order is the same arc
    kit.arcs[0].when, written.arcs[0].when = "A&!B", "!B&A"
    assert differences_of(written, kit) == []


def test_constraint_arcs_are_never_differences():
    written, kit = kit_copy("dfrtp_4")
    written.arcs = [arc for arc in written.arcs if arc.is_delay]
    differences, not_compared = compare(written, kit)
    assert differences == []
    assert len(not_compared) == 6

    differences, not_compared = compare(kit, written)
    assert differences == []
    assert not_compared[-1] == "min_pulse_width of RESET_B as written"


def test_leakage_states_are_compared_as_sets_of_assignments():
    written, kit = kit_copy("edfxtp_1")
    written.leakage_whens = ["&".join(reversed(when.split("&"))) for when in reversed(kit.leakage_whens)]
    assert differences_of(written, kit) == []

    # the last kit state, !CLK&D&DE&!Q, is written first
    written.leakage_whens[0] = "Q&DE&!D&!CLK&!CLK"
    assert differences_of(written, kit) == ["the written cell gives leakage state Q&DE&!D&!CLK&!CLK twice "
                                            "(also as Q&DE&!D&!CLK)", "leakage state !CLK&D&DE&!Q is missing"]

    written.leakage_whens[0] = "Q&DE"
    assert differences_of(written, kit) == ["leakage state !CLK&D&DE&!Q is missing",
                                            "leakage state Q&DE is not one of the kit's"]

    written.leakage_whens[0] = "Q&&DE"
    differences = differences_of(written, kit)
    assert differences[0].startswith("the written leakage state 'Q&&DE' cannot be read")
    assert differences[1:] == ["leakage state !CLK&D&DE&!Q is missing"]


def test_leakage_states_missing_in_either_direction():
    written, kit = kit_copy("dlxtp_1")
    written.leakage_whens = kit.leakage_whens[:-1]
    assert differences_of(written, kit) == ["leakage state !D&!GATE&Q is missing"]
    assert differences_of(kit, written) == ["leakage state !D&!GATE&Q is not one of the kit's"]


def test_another_cell_is_a_difference():
    written, _ = kit_copy("dfxtp_1")
    kit = read_cell(CORNER, "dlxtp_1")
    differences = differences_of(written, kit)
    assert differences[0] == "the written cell is sky130_fd_sc_hd__dfxtp_1, the kit cell is sky130_fd_sc_hd__dlxtp_1"
    assert "the ff group is not in the kit cell" in differences
    assert "the latch group is missing" in differences


# The command's check

def test_written_library_is_checked_and_a_wrong_one_removed(tmp_path, capsys):
    _, result = made_up_from_kit("dfrtp_4")
    results.save(result, tmp_path)
    path = cli.write_characterised("dfrtp_4", CORNER, tmp_path)
    assert path == results.library_path(tmp_path, CORNER, "dfrtp_4")
    assert "dfrtp_4: not compared with the kit: min_pulse_width of CLK" in capsys.readouterr().out

    for checked in (True, False):
        result.leakage = result.leakage[1:]
        result.refined = checked
        results.save(result, tmp_path)
        with pytest.raises(WriterError, match="leakage state RESET_B&CLK&D&!Q is missing"):
            cli.write_characterised("dfrtp_4", CORNER, tmp_path)
        assert not results.library_path(tmp_path, CORNER, "dfrtp_4", checked).exists()
        result.leakage = made_up_from_kit("dfrtp_4")[1].leakage


def test_library_that_cannot_be_read_back_is_removed(tmp_path, monkeypatch):
    from reflop.liberty import writer

    _, result = made_up_from_kit("inv_2")
    results.save(result, tmp_path)
    monkeypatch.setattr(writer, "cell_text", lambda kit, result, header: '    cell ("x") {\n    }')
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__inv_2"):
        cli.write_characterised("inv_2", CORNER, tmp_path)
    assert not results.library_path(tmp_path, CORNER, "inv_2").exists()
