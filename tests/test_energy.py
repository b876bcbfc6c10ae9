import dataclasses
import itertools
from types import SimpleNamespace

import pytest

import kit_values
from benches import bench_in
from test_pincap import hand_capacitance
from reflop.characterise import arcs, energy, leakage, stimulus
from reflop.characterise.power import EnergyTable, LeakageState
from reflop.liberty.reader import read_cell
from reflop.netlist import graph
from reflop.netlist.spice import read_subckt

CORNER = "tt_025C_1v80"
VDD = 1.8
KIT_RATIO = 1.35
REFERENCE_SLEW = 0.0531329e-9


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dfxtp_1")
    return bench, work, leakage.measure_leakage(bench, work)


def clock_energy(bench, work, states, slews):
    table = energy.pin_energy(bench, "CLK", slews, lambda slew: slew / 10, energy.LeakageLookup(states), work)
    return [row[0] for row in table.rise], [row[0] for row in table.fall]


def within(ours, reference, low, high):
    return all(low <= mine / theirs <= high for mine, theirs in zip(ours, reference))


# arithmetic and senses

def test_internal_energy_takes_off_leakage_and_the_load():
    # 50 fJ drawn, 10 pW over 2 ns, 5 fF at 1.8 V
    assert energy.internal_energy(50e-15, 10e-12, 2e-9, 5e-15 * VDD ** 2) == pytest.approx(
        50e-15 - 2e-20 - 16.2e-15)


def test_supply_energy_counts_only_the_supplies_at_vdd(dfxtp):
    bench, _, _ = dfxtp
    # ngspice reads charge delivered by a source as negative
    values = {"w_vpwr": -10e-15, "w_vpb": -1e-15, "w_vgnd": 30e-15, "w_vnb": 7e-15}
    assert energy.supply_energy(bench, values, "w") == pytest.approx(VDD * 11e-15, rel=1e-6, abs=0)


def leakage_states(power_by_state):
    return [LeakageState("", dict(levels), stored, power, power / VDD, power / VDD)
            for (levels, stored), power in power_by_state.items()]


def test_arc_states_of_the_flop(dfxtp):
    bench, _, _ = dfxtp
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay)
    plan = stimulus.plan_arc(bench, arc)
    (before_a, after_a), (before_b, after_b) = energy.arc_states(bench, plan)
    assert before_a == ({"CLK": 0, "D": 1}, 0) and after_a == ({"CLK": 1, "D": 1}, 1)
    assert before_b == ({"CLK": 0, "D": 0}, 1) and after_b == ({"CLK": 1, "D": 0}, 0)


def test_missing_leakage_state_fails():
    lookup = energy.LeakageLookup(leakage_states({((("A", 1),), None): 1e-12}))
    assert lookup({"A": 1}, None) == 1e-12
    with pytest.raises(energy.EnergyError, match="no leakage"):
        lookup({"A": 0}, None)


def test_rise_takes_off_the_load_and_fall_does_not(dfxtp, monkeypatch, tmp_path):
    bench, _, states = dfxtp
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay)
    load, slew = 10e-15, 0.1e-9
    tables = SimpleNamespace(index_1=[0.01e-9, 1e-9], index_2=[1e-15, 100e-15],
                             values={"rise_transition": [[50e-12] * 2] * 2, "fall_transition": [[50e-12] * 2] * 2})
    values = {"p0rise_vpwr": -40e-15, "p0rise_vpb": 0.0, "p0fall_vpwr": -30e-15, "p0fall_vpb": 0.0,
              "p0level_a": 0.0, "p0level_b": VDD, "p0level_end": 0.0}
    monkeypatch.setattr(energy, "arc_deck", lambda *arguments: ("deck", []))
    monkeypatch.setattr(energy.runner, "run_jobs",
                        lambda jobs, work, kind, progress=None: [SimpleNamespace(require=lambda: values)])
    table = energy.arc_energy(bench, arc, tables, [slew], [load], energy.LeakageLookup(states), tmp_path)
    # leakage over a few ns is below 1e-19 J, far under the tolerance
    assert table.rise[0][0] == pytest.approx(VDD * 40e-15 - load * VDD ** 2, abs=1e-18)
    assert table.fall[0][0] == pytest.approx(VDD * 30e-15, abs=1e-18)


# clock energy, Q held

@pytest.fixture(scope="module")
def clock(dfxtp):
    bench, work, states = dfxtp
    slews = [value * 1e-9 for value in kit_values.internal_power("dfxtp_1", "CLK")[0]]
    rise, fall = clock_energy(bench, work, states, slews)
    return slews, rise, fall


def kit_clock():
    _, rise, fall = kit_values.internal_power("dfxtp_1", "CLK")
    return [value * 1e-12 for value in rise[0]], [value * 1e-12 for value in fall[0]]


def clock_meets_kit(rise, fall):
    kit_rise, kit_fall = kit_clock()
    return all(within(ours, kit, 1 / KIT_RATIO, KIT_RATIO) for ours, kit in ((rise, kit_rise), (fall, kit_fall)))


@pytest.mark.spice
def test_clock_energy_against_the_kit(clock):
    _, rise, fall = clock
    assert clock_meets_kit(rise, fall), (rise, fall)


@pytest.mark.spice
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_clock_energy_scaled_by_two_misses_the_kit(clock, factor):
    _, rise, fall = clock
    assert not clock_meets_kit([value * factor for value in rise], fall)
    assert not clock_meets_kit(rise, [value * factor for value in fall])


def hand_clock_energy(bench):
    """Each internal clock net is charged once a cycle: gate, overlap and wiring capacitance times VDD^2."""
    subckt = read_subckt(bench.netlist, bench.cell.name)
    nets = graph.clock_nets(subckt, "CLK") - {"CLK"}
    return sum(hand_capacitance(bench.netlist, bench.cell.name, net) for net in nets) * VDD ** 2


def clock_meets_hand(rise, fall, hand):
    # The hand figure leaves out the drain junctions of the two clock inverters and their
    # crowbar current, so a cycle draws somewhat more (41.96 against 38.01 fJ at 53 ps,
    # this test at b7bfb04).
    return hand <= rise + fall <= 1.25 * hand


@pytest.mark.spice
def test_clock_energy_against_a_hand_calculation(dfxtp, clock):
    bench, _, _ = dfxtp
    slews, rise, fall = clock
    k = slews.index(min(slews, key=lambda slew: abs(slew - REFERENCE_SLEW)))
    hand = hand_clock_energy(bench)
    assert clock_meets_hand(rise[k], fall[k], hand), (rise[k] + fall[k], hand)
    for factor in (2.0, 0.5):
        assert not clock_meets_hand(factor * rise[k], factor * fall[k], hand)


# step

@pytest.mark.spice
def test_clock_energy_at_a_quarter_step(dfxtp, clock):
    bench, work, states = dfxtp
    slews, rise, fall = clock
    k = 3
    lookup = energy.LeakageLookup(states)
    fine = energy.pin_energy(bench, "CLK", [slews[k]], lambda slew: slew / 40, lookup, work)
    for ours, finer in ((rise[k], fine.rise[0][0]), (fall[k], fine.fall[0][0])):
        assert abs(ours - finer) <= 0.1 * max(0.05 * abs(finer), 2e-15), (ours, finer)


@pytest.mark.spice
def test_arc_energy_at_a_quarter_step(dfxtp):
    bench, work, states = dfxtp
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay)
    slews, loads = energy.power_grid(bench, "Q", "CLK")
    point = (slews[3], loads[1])
    plan = stimulus.plan_arc(bench, arc)
    found, _ = arcs.measure(bench, plan, arc, [point], work)
    tables = SimpleNamespace(index_1=[point[0], 2 * point[0]], index_2=[point[1], 2 * point[1]],
                             values={name: [[found[point][name]] * 2] * 2
                                     for name in ("rise_transition", "fall_transition")})
    lookup = energy.LeakageLookup(states)
    normal = energy.arc_energy(bench, arc, tables, [point[0]], [point[1]], lookup, work)
    quarter = SimpleNamespace(index_1=tables.index_1, index_2=tables.index_2,
                              values={name: [[value / 4 for value in row] for row in rows]
                                      for name, rows in tables.values.items()})
    fine = energy.arc_energy(bench, arc, quarter, [point[0]], [point[1]], lookup, work)
    for ours, finer in ((normal.rise[0][0], fine.rise[0][0]), (normal.fall[0][0], fine.fall[0][0])):
        assert abs(ours - finer) <= 0.1 * max(0.05 * abs(finer), 2e-15), (ours, finer)


def test_fastest_transition_is_picked_in_either_order():
    slow = SimpleNamespace(values={"rise_transition": [[30e-12, 40e-12]], "fall_transition": [[25e-12, 50e-12]]})
    fast = SimpleNamespace(values={"rise_transition": [[60e-12, 12e-12]], "fall_transition": [[70e-12, 80e-12]]})
    for timing in ([slow, fast], [fast, slow]):
        assert energy.fastest_transition(timing) == 12e-12
    # a clear arc has fall tables only
    clear = SimpleNamespace(values={"fall_transition": [[9e-12, 90e-12]], "cell_fall": [[1e-12, 1e-12]]})
    for timing in ([slow, clear], [clear, slow]):
        assert energy.fastest_transition(timing) == 9e-12
    with pytest.raises(energy.EnergyError, match="no timing"):
        energy.fastest_transition([])


def test_operating_states_release_the_reset_except_on_the_reset_pin(tmp_path_factory):
    bench, _ = bench_in(tmp_path_factory, "dfrtp_4")
    clock = energy.operating_states(bench, "CLK")
    assert clock == [(0, {"D": 0, "RESET_B": 1}), (1, {"D": 1, "RESET_B": 1})]
    assert all(levels["RESET_B"] == 1 for _, levels in energy.operating_states(bench, "D"))
    # the reset pin's own toggle is taken with Q cleared, in all four of its quiet states
    assert len(energy.operating_states(bench, "RESET_B")) == 4


def test_pin_step_follows_the_slower_of_the_two_edges():
    fastest = 15e-12
    assert energy.pin_step(10e-12, fastest) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert energy.pin_step(122e-12, fastest) == pytest.approx(1.5e-12, rel=1e-9, abs=0)
    # past ten times the fastest edge the pin's own slew sets the step
    assert energy.pin_step(1.5e-9, fastest) == pytest.approx(15e-12, rel=1e-9, abs=0)
    assert energy.pin_step(0.99 * 150e-12, fastest) == pytest.approx(1.5e-12, rel=1e-9, abs=0)


@pytest.mark.spice
def test_clock_energy_at_the_largest_slew_against_a_quarter_step(dfxtp):
    bench, work, states = dfxtp
    slew = 1.5e-9
    lookup = energy.LeakageLookup(states)
    # 15 ps is about the fastest Q transition of dfxtp_1 at light load
    ours = energy.pin_energy(bench, "CLK", [slew], lambda slew: energy.pin_step(slew, 15e-12), lookup, work)
    fine = energy.pin_energy(bench, "CLK", [slew], lambda slew: energy.pin_step(slew, 15e-12) / 4, lookup, work)
    for edge in ("rise", "fall"):
        mine, finer = getattr(ours, edge)[0][0], getattr(fine, edge)[0][0]
        assert abs(mine - finer) <= 0.1 * max(0.05 * abs(finer), 2e-15), (edge, mine, finer)


# the tables as the Liberty holds them

def kit(name):
    return read_cell(CORNER, name)


FEMTO = 1e-15


def pin_table(pin, states=()):
    # 10 ps, 50 ps and 1.5 ns; every value different
    return EnergyTable(pin, "", "", [10e-12, 50e-12, 1.5e-9], [], [[20 * FEMTO], [22 * FEMTO], [30 * FEMTO]],
                       [[40 * FEMTO], [44 * FEMTO], [50 * FEMTO]], list(states))


def arc_table(pin, related, rise=True):
    slews, loads = [10e-12, 30e-12, 1.5e-9], [1e-15, 5e-15]
    rows = [[(100 + 10 * i + j) * FEMTO for j in range(2)] for i in range(3)]
    return EnergyTable(pin, related, "", slews, loads, rows if rise else None,
                       [[(200 + 10 * i + j) * FEMTO for j in range(2)] for i in range(3)])


def femto(rows):
    return [[round(value / FEMTO, 9) for value in row] for row in rows]


def test_flop_arc_loses_the_clock_rise_on_both_edges():
    clock, arc = pin_table("CLK"), arc_table("Q", "CLK")
    _, written = energy.arcs_less_own_energy(kit("dfxtp_1"), [clock, arc])
    # the clock's rise at 30 ps lies halfway between 20 and 22 fJ
    assert femto(written.rise) == [[80, 81], [89, 90], [90, 91]]
    assert femto(written.fall) == [[180, 181], [189, 190], [190, 191]]


def test_unate_arcs_lose_the_pin_edge_that_moves_the_output():
    # the clock gate's CLK to GCLK is positive unate, inv_2's A to Y negative
    clock, arc = pin_table("CLK"), arc_table("GCLK", "CLK")
    _, written = energy.arcs_less_own_energy(kit("dlclkp_2"), [clock, arc])
    assert femto(written.rise)[0] == [80, 81] and femto(written.fall)[0] == [160, 161]
    edges = [energy.related_edges(SimpleNamespace(timing_type="combinational", timing_sense=sense))
             for sense in ("positive_unate", "negative_unate")]
    assert edges == [("rise", "fall"), ("fall", "rise")]
    assert energy.related_edges(SimpleNamespace(timing_type="falling_edge", timing_sense="non_unate")) == \
        ("fall", "fall")
    with pytest.raises(energy.EnergyError, match="no one edge"):
        energy.related_edges(SimpleNamespace(timing_type="combinational", timing_sense="non_unate",
                                             related_pin="A", pin="Y"))


def test_clear_arc_loses_the_reset_fall_and_keeps_no_rise():
    reset, arc = pin_table("RESET_B"), arc_table("Q", "RESET_B", rise=False)
    _, written = energy.arcs_less_own_energy(kit("dfrtp_4"), [reset, arc])
    assert written.rise is None
    assert femto(written.fall)[0] == [160, 161]


def test_arc_without_a_pin_table_keeps_the_whole_event():
    arc = arc_table("Y", "A")
    assert energy.arcs_less_own_energy(kit("inv_2"), [arc]) == [arc]


def test_arc_past_the_pin_table_slews_fails():
    clock, arc = pin_table("CLK"), arc_table("Q", "CLK")
    arc.index_1[-1] = 2e-9
    with pytest.raises(energy.EnergyError, match="outside the CLK table"):
        energy.arcs_less_own_energy(kit("dfxtp_1"), [clock, arc])


def per_state(levels, stored, value):
    return {"stored": stored, "levels": levels, "rise": [value * FEMTO] * 3, "fall": [2 * value * FEMTO] * 3}


def test_flop_data_pin_takes_the_states_with_the_master_open():
    # the master follows D while CLK is low
    states = [per_state({"CLK": 0}, 0, 13), per_state({"CLK": 1}, 0, 1), per_state({"CLK": 0}, 1, 15),
              per_state({"CLK": 1}, 1, 3)]
    clock, data = pin_table("CLK", [per_state({"D": 0}, 0, 7)]), pin_table("D", states)
    written_clock, written_data = energy.pins_where_storage_follows(kit("dfxtp_1"), [clock, data])
    assert written_clock == clock
    assert femto(written_data.rise) == [[14]] * 3 and femto(written_data.fall) == [[28]] * 3
    data.states = []
    with pytest.raises(energy.EnergyError, match="no energy per state"):
        energy.pins_where_storage_follows(kit("dfxtp_1"), [data])


def test_followed_states_of_each_storage():
    follows = energy.storage_follows
    assert follows(kit("dfrtp_4"), "D", {"CLK": 0, "RESET_B": 1}, 0)
    assert not follows(kit("dfrtp_4"), "D", {"CLK": 1, "RESET_B": 1}, 0)
    # the scan flop's D is followed only when selected, SCE only where D and SCD differ
    assert follows(kit("sdfxtp_2"), "D", {"CLK": 0, "SCD": 1, "SCE": 0}, 1)
    assert not follows(kit("sdfxtp_2"), "D", {"CLK": 0, "SCD": 1, "SCE": 1}, 1)
    assert follows(kit("sdfxtp_2"), "SCE", {"CLK": 0, "D": 0, "SCD": 1}, 0)
    assert not follows(kit("sdfxtp_2"), "SCE", {"CLK": 0, "D": 1, "SCD": 1}, 0)
    assert follows(kit("edfxtp_1"), "D", {"CLK": 0, "DE": 1}, 0)
    assert not follows(kit("edfxtp_1"), "D", {"CLK": 0, "DE": 0}, 0)
    # the clock gate's latch is open while CLK is low; the latch's D is followed only while it
    # is open, where Q moves as well, so no quiet state of it is followed
    assert follows(kit("dlclkp_2"), "GATE", {"CLK": 0}, 0)
    assert not follows(kit("dlclkp_2"), "GATE", {"CLK": 1}, 0)
    assert not follows(kit("dlxtp_1"), "D", {"GATE": 0}, 0)


def test_pins_no_state_follows_keep_their_mean():
    reset = pin_table("RESET_B", [per_state({"CLK": 0, "D": 1}, 0, 5)])
    data = pin_table("D", [per_state({"GATE": 0}, 0, 5), per_state({"GATE": 0}, 1, 6)])
    assert energy.pins_where_storage_follows(kit("dfrtp_4"), [reset]) == [reset]
    assert energy.pins_where_storage_follows(kit("dlxtp_1"), [data]) == [data]
    arc = arc_table("Y", "A")
    assert energy.pins_where_storage_follows(kit("inv_2"), [arc]) == [arc]


def test_library_tables_take_the_chosen_pin_figures_out_of_the_arc():
    states = [per_state({"CLK": 0}, 0, 13), per_state({"CLK": 1}, 0, 1)]
    clock, data, arc = pin_table("CLK"), pin_table("D", states), arc_table("Q", "CLK")
    written = energy.library_tables(kit("dfxtp_1"), [clock, data, arc])
    assert written[0] == clock
    assert femto(written[1].rise) == [[13]] * 3
    assert femto(written[2].rise)[0] == [80, 81]


def test_selected_data_pin_gets_a_second_table_where_it_does_not_decide():
    # sdfxtp_2's D decides what is stored only with SCE low; the master follows it with CLK low as well
    states, expected = [], {True: [], False: []}
    for value, (clock, scd, sce, stored) in enumerate(itertools.product((0, 1), repeat=4), start=1):
        states.append(per_state({"CLK": clock, "SCD": scd, "SCE": sce}, stored, value))
        if sce:
            expected[False].append(value)
        elif not clock:
            expected[True].append(value)
    selected, idle = energy.pins_where_storage_follows(kit("sdfxtp_2"), [pin_table("D", states)])
    assert (selected.when, idle.when) == ("!SCE", "SCE")
    for table, values in ((selected, expected[True]), (idle, expected[False])):
        mean = sum(values) / len(values)
        assert femto(table.rise) == [[pytest.approx(mean, rel=1e-12)]] * 3
        assert femto(table.fall) == [[pytest.approx(2 * mean, rel=1e-12)]] * 3


def test_enable_pin_condition_names_the_stored_value():
    # DE of edfxtp_1 decides only where D and the stored value differ, and Q stands for the stored value
    states = [per_state({"CLK": clock, "D": data}, stored, 1 + clock + 2 * data + 4 * stored)
              for clock, data, stored in itertools.product((0, 1), repeat=3)]
    selected, idle = energy.pins_where_storage_follows(kit("edfxtp_1"), [pin_table("DE", states)])
    assert (selected.when, idle.when) == ("!D&Q | D&!Q", "!D&!Q | D&Q")
    # stored 0 with D high, and stored 1 with D low, with the clock low: 1 + 2 = 3 and 1 + 4 = 5
    assert femto(selected.rise) == [[4]] * 3


def test_condition_of_states_that_the_levels_do_not_tell_apart_fails():
    rows = [({"SCE": 0}, True), ({"SCE": 0}, False)]
    with pytest.raises(energy.EnergyError, match="depends on more than the input levels"):
        energy.condition(rows, "here")
    with pytest.raises(energy.EnergyError, match="no condition"):
        energy.condition([({"SCE": 0}, True), ({"SCE": 1}, True)], "here")
    assert energy.condition([({"SCE": 0, "D": 1}, True), ({"SCE": 1, "D": 1}, False)], "here") == "!SCE"


def test_arc_whose_pin_has_two_tables_fails():
    tables = [pin_table("CLK"), dataclasses.replace(pin_table("CLK"), when="D"), arc_table("Q", "CLK")]
    with pytest.raises(energy.EnergyError, match="two energy tables of pin CLK"):
        energy.arcs_less_own_energy(kit("dfxtp_1"), tables)


def test_an_arcs_energy_step_is_held_to_its_limit():
    from types import SimpleNamespace

    tables = SimpleNamespace(index_1=[10e-12, 1.5e-9], index_2=[0.5e-15, 162e-15],
                             values={"rise_transition": [[20e-12, 1.2e-9], [60e-12, 1.3e-9]],
                                     "fall_transition": [[15e-12, 0.9e-9], [50e-12, 1.0e-9]]})
    step_of = energy.transition_step(tables)
    # the slew's tenth, under the limit
    assert step_of(10e-12, 0.5e-15) == pytest.approx(1e-12)
    # a tenth of the 1.0 ns fall would be 100 ps
    assert step_of(1.5e-9, 162e-15) == energy.ARC_STEP_LIMIT == 25e-12
    # the fall transition at 1.5 ns is 240 ps at 32.8 fF, and past 250 ps a little above it
    assert step_of(1.5e-9, 32.8e-15) == pytest.approx(24e-12, rel=1e-3)
    assert step_of(1.5e-9, 35e-15) == energy.ARC_STEP_LIMIT
