import json
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from reflop.kit.paths import full_name
from reflop.liberty.reader import read_cell
from reflop.model.roles import RoleError, arc_role, pin_roles, state_class

CORNER = "tt_025C_1v80"
STORED = Path(__file__).parent / "cases" / "characterised" / CORNER

ROLES = {
    "dfxtp_1": {"CLK": "clock", "D": "data"},
    "dfrtp_4": {"CLK": "clock", "D": "data", "RESET_B": "async"},
    "sdfxtp_2": {"CLK": "clock", "D": "data", "SCD": "data", "SCE": "select"},
    "edfxtp_1": {"CLK": "clock", "D": "data", "DE": "select"},
    "dlxtp_1": {"GATE": "clock", "D": "data"},
    "dlclkp_2": {"CLK": "clock", "GATE": "select"},
}

# every delay arc of the six: (related pin, pin, timing type) to its role
ARCS = {
    "dfxtp_1": {("CLK", "Q", "rising_edge"): "clock_to_output"},
    "dfrtp_4": {("CLK", "Q", "rising_edge"): "clock_to_output",
                ("RESET_B", "Q", "clear"): "async_to_output"},
    "sdfxtp_2": {("CLK", "Q", "rising_edge"): "clock_to_output"},
    "edfxtp_1": {("CLK", "Q", "rising_edge"): "clock_to_output"},
    "dlxtp_1": {("D", "Q", "combinational"): "data_to_output",
                ("GATE", "Q", "rising_edge"): "clock_to_output"},
    "dlclkp_2": {("CLK", "GCLK", "combinational"): "clock_to_output"},
}


@pytest.fixture(scope="module")
def kit():
    return {name: read_cell(CORNER, name) for name in [*ROLES, "inv_2"]}


def with_ff(kit_cell, **group):
    return replace(kit_cell, ff=dict(kit_cell.ff, **group))


# pins

@pytest.mark.parametrize("name", sorted(ROLES))
def test_pin_roles(kit, name):
    assert pin_roles(kit[name]) == ROLES[name]


def test_negative_unate_pin_is_data(kit):
    sdf = with_ff(kit["sdfxtp_2"], next_state="(!D&!SCE) | (SCD&SCE)")
    assert pin_roles(sdf) == ROLES["sdfxtp_2"]


def test_pin_that_chooses_between_data_and_held_value(kit):
    # with the held value on the other leg the enable is binate, with a constant it would be unate
    edf = with_ff(kit["edfxtp_1"], next_state="(D&DE) | (IQ&!DE)")
    assert pin_roles(edf)["DE"] == "select"
    assert pin_roles(with_ff(edf, next_state="D&DE"))["DE"] == "data"


def test_cell_without_storage(kit):
    with pytest.raises(RoleError, match="inv_2: no ff, latch or statetable, so its pins have no roles"):
        pin_roles(kit["inv_2"])


def test_pin_outside_every_function(kit):
    dff = with_ff(kit["dfxtp_1"], next_state="1")
    with pytest.raises(RoleError, match="D is neither clock nor clear or preset, and the next state does not"):
        pin_roles(dff)


def test_function_of_no_pin(kit):
    with pytest.raises(RoleError, match="the state functions name SCE, which are not input pins"):
        pin_roles(with_ff(kit["dfxtp_1"], next_state="D&SCE"))


def test_clock_gate_attribute_must_agree(kit):
    gate = kit["dlclkp_2"]
    pins = dict(gate.pins)
    pins["GATE"] = replace(pins["GATE"], attributes={})
    pins["CLK"] = replace(pins["CLK"], attributes={"clock_gate_enable_pin": "true"})
    with pytest.raises(RoleError, match="CLK has clock_gate_enable_pin and yet its functions make it clock"):
        pin_roles(replace(gate, pins=pins))


def test_clock_gate_output_that_ignores_the_enable(kit):
    gate = kit["dlclkp_2"]
    pins = dict(gate.pins, GCLK=replace(gate.pins["GCLK"], state_function="CLK"))
    with pytest.raises(RoleError, match="GATE has clock_gate_enable_pin and yet its functions make it data"):
        pin_roles(replace(gate, pins=pins))


# arcs

@pytest.mark.parametrize("name", sorted(ARCS))
def test_every_delay_arc(kit, name):
    roles = pin_roles(kit[name])
    found = {(arc.related_pin, arc.pin, arc.timing_type): arc_role(roles, arc.related_pin)
             for arc in kit[name].arcs if arc.is_delay}
    assert found == ARCS[name]


def test_select_arc_is_data():
    assert arc_role(ROLES["sdfxtp_2"], "SCE") == "data_to_output"
    assert arc_role(ROLES["sdfxtp_2"], "SCD") == "data_to_output"


def test_arc_of_unknown_pin():
    with pytest.raises(RoleError, match="related pin SET_B has no role"):
        arc_role(ROLES["dfrtp_4"], "SET_B")
    with pytest.raises(RoleError, match="related pins CLK RESET_B give arcs of roles"):
        arc_role(ROLES["dfrtp_4"], "CLK RESET_B")


# states

@pytest.mark.parametrize("name, levels, stored, expected", [
    ("dfxtp_1", {"CLK": 0, "D": 1}, 1, "q1_clk0_async0"),
    ("dfrtp_4", {"CLK": 1, "D": 1, "RESET_B": 0}, 0, "q0_clk1_async1"),
    ("dfrtp_4", {"CLK": 0, "D": 0, "RESET_B": 1}, 1, "q1_clk0_async0"),
    ("sdfxtp_2", {"CLK": 1, "D": 0, "SCD": 1, "SCE": 1}, 0, "q0_clk1_async0"),
    ("dlxtp_1", {"D": 1, "GATE": 1}, 1, "q1_clk1_async0"),
    ("dlclkp_2", {"CLK": 1, "GATE": 0}, 1, "q1_clk1_async0"),
    ("inv_2", {"A": 1}, None, "q-_clk-_async0"),
])
def test_state_class(kit, name, levels, stored, expected):
    assert state_class(kit[name], levels, stored) == expected


def test_stored_states_of_dfrtp_4(kit):
    # four states with RESET_B low hold 0, eight with it high hold either value
    record = json.loads((STORED / f"{full_name('dfrtp_4')}.json").read_text())
    found = Counter(state_class(kit["dfrtp_4"], state["levels"], state["stored"]) for state in record["leakage"])
    assert found == {
        "q0_clk0_async1": 2, "q0_clk1_async1": 2,
        "q0_clk0_async0": 2, "q0_clk1_async0": 2, "q1_clk0_async0": 2, "q1_clk1_async0": 2,
    }


def test_state_the_cell_cannot_hold(kit):
    with pytest.raises(RoleError, match="force 0, so the cell cannot hold 1"):
        state_class(kit["dfrtp_4"], {"CLK": 0, "D": 1, "RESET_B": 0}, 1)
    with pytest.raises(RoleError, match="force 1, so the cell cannot hold 0"):
        state_class(kit["dlxtp_1"], {"D": 1, "GATE": 1}, 0)


def test_garbled_states(kit):
    with pytest.raises(RoleError, match="no level for RESET_B"):
        state_class(kit["dfrtp_4"], {"CLK": 0, "D": 1}, 0)
    with pytest.raises(RoleError, match=r"levels must be 0 or 1 \(D=2\)"):
        state_class(kit["dfxtp_1"], {"CLK": 0, "D": 2}, 0)
    with pytest.raises(RoleError, match="stored value None is neither 0 nor 1"):
        state_class(kit["dfxtp_1"], {"CLK": 0, "D": 1}, None)
    with pytest.raises(RoleError, match="a cell with no storage cannot store 1"):
        state_class(kit["inv_2"], {"A": 0}, 1)
