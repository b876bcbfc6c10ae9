import json
from types import SimpleNamespace

import pytest

import kit_values
from benches import bench_in
from reflop.characterise import leakage, runner
from reflop.liberty import boolean
from reflop.liberty.reader import read_cell
from reflop.netlist import graph
from reflop.netlist.spice import read_subckt

CORNER = "tt_025C_1v80"
VDD = 1.8

# ngspice at gmin 1e-15 against the kit's own figures; listed in signoff/pending
KIT_RATIO = 1.35
KIT_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                             reason="listed in signoff/pending as reflop:leakage_vs_kit")


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    return bench_in(tmp_path_factory, "dfxtp_1")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return bench_in(tmp_path_factory, "inv_2")


@pytest.fixture(scope="module")
def dfxtp_states(dfxtp):
    bench, work = dfxtp
    return leakage.measure_leakage(bench, work)


def same_condition(first, second):
    names = sorted(set(boolean.names(first)) | set(boolean.names(second)))
    return all(boolean.evaluate(first, levels) == boolean.evaluate(second, levels)
               for levels in boolean.assignments(names))


@pytest.mark.parametrize("name", ["dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2", "inv_2"])
def test_states_cover_the_kit_cells_conditions(name, tmp_path_factory):
    bench, _ = bench_in(tmp_path_factory, name)
    ours = [leakage.when_text(bench, levels, stored) for levels, stored in leakage.leakage_states(bench)]
    kit = read_cell(CORNER, name).leakage_whens
    assert len(ours) == len(kit)
    for when in kit:
        assert sum(same_condition(when, item) for item in ours) == 1, when


# balance of supply and ground

def test_balanced_currents_pass():
    leakage.check_balance(VDD * 10e-12, 10e-12, 10e-12, VDD, "here")


def test_a_sum_of_supply_and_ground_currents_fails():
    supply, ground = 10e-12, 10e-12
    with pytest.raises(leakage.LeakageError, match="not the supply current"):
        leakage.check_balance(VDD * (supply + ground), supply, ground, VDD, "here")


@pytest.mark.parametrize("supply, ground", [(1.021e-11, 1e-11), (1e-11, 1.021e-11)])
def test_supply_and_ground_just_past_the_share_fail_in_either_order(supply, ground):
    with pytest.raises(leakage.LeakageError, match="differ"):
        leakage.check_balance(VDD * supply, supply, ground, VDD, "here")


@pytest.mark.parametrize("supply, ground", [(1.019e-11, 1e-11), (1e-11, 1.019e-11)])
def test_supply_and_ground_just_inside_the_share_pass(supply, ground):
    leakage.check_balance(VDD * supply, supply, ground, VDD, "here")


@pytest.mark.parametrize("supply, ground", [(0.0, 1e-11), (1e-11, -1e-13)])
def test_current_that_does_not_flow_fails(supply, ground):
    with pytest.raises(leakage.LeakageError, match="must both flow"):
        leakage.check_balance(VDD * supply, supply, ground, VDD, "here")


@pytest.mark.parametrize("halves", [(1e-11, 1.0102e-11), (1.0102e-11, 1e-11)])
def test_current_still_moving_fails_in_either_order(halves):
    with pytest.raises(leakage.LeakageError, match="still moving"):
        leakage.check_settled(halves, "here")
    leakage.check_settled((1e-11, 1.0099e-11), "here")


# stored nodes

LOOPS = [("a_1059_315#", "a_891_413#"), ("a_466_413#", "a_634_159#")]


def nodes(q, slave, master):
    return {"q": q, "xdut.a_1059_315#": VDD - slave, "xdut.a_891_413#": slave,
            "xdut.a_466_413#": VDD - master, "xdut.a_634_159#": master}


def test_stored_nodes_that_agree_pass(dfxtp):
    bench, _ = dfxtp
    leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, nodes(VDD, VDD, VDD), "here")


def test_output_just_off_its_rail_fails(dfxtp):
    bench, _ = dfxtp
    limit = leakage.LEVEL_SHARE * VDD
    leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, nodes(VDD - 0.99 * limit, VDD, VDD), "here")
    with pytest.raises(leakage.LeakageError, match="Q at"):
        leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, nodes(VDD - 1.01 * limit, VDD, VDD), "here")


def test_output_of_the_other_stored_value_fails(dfxtp):
    bench, _ = dfxtp
    with pytest.raises(leakage.LeakageError, match="the state needs 0"):
        leakage.check_nodes(bench, {"CLK": 0, "D": 1}, 0, LOOPS, nodes(VDD, VDD, VDD), "here")


def test_storage_node_off_both_rails_fails(dfxtp):
    bench, _ = dfxtp
    limit = leakage.RAIL_SHARE * VDD
    leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, nodes(VDD, VDD - 0.99 * limit, VDD), "here")
    with pytest.raises(leakage.LeakageError, match="off both rails"):
        leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, nodes(VDD, VDD - 1.01 * limit, VDD), "here")


def test_loop_with_both_nodes_at_one_level_fails(dfxtp):
    bench, _ = dfxtp
    levels = dict(nodes(VDD, VDD, VDD), **{"xdut.a_891_413#": VDD, "xdut.a_1059_315#": VDD})
    with pytest.raises(leakage.LeakageError, match="both at 1"):
        leakage.check_nodes(bench, {"CLK": 1, "D": 1}, 1, LOOPS, levels, "here")


def states_with(levels_by_stored):
    return [SimpleNamespace(stored=stored, nodes={"xdut.a_891_413#": level})
            for stored, level in levels_by_stored]


@pytest.mark.parametrize("order", [[(0, 0.0), (1, VDD), (0, VDD)], [(0, VDD), (1, VDD), (0, 0.0)]])
def test_loop_that_differs_between_states_of_one_stored_value_fails(order):
    with pytest.raises(leakage.LeakageError, match="differs"):
        leakage.check_loop_follows_state(states_with(order), "a_891_413#", VDD)


def test_loop_that_ignores_the_stored_value_fails():
    with pytest.raises(leakage.LeakageError, match="whichever"):
        leakage.check_loop_follows_state(states_with([(0, VDD), (1, VDD)]), "a_891_413#", VDD)
    leakage.check_loop_follows_state(states_with([(0, 0.0), (1, VDD)]), "a_891_413#", VDD)


# ngspice

@pytest.mark.spice
def test_every_state_of_dfxtp_1_is_stored_and_balanced(dfxtp_states):
    assert len(dfxtp_states) == 8
    for item in dfxtp_states:
        assert item.power > 0
        assert abs(item.supply - item.ground) <= leakage.BALANCE_SHARE * item.ground
        assert item.nodes["q"] == pytest.approx(VDD * item.stored, abs=0.01 * VDD)


OP_DECK = """* reflop leakage by operating point
.include "{models}"
.include "{netlist}"
.option gmin={gmin}
.temp {temp}
.param vdd={vdd}
{supplies}
{inputs}
xdut {ports} {cell}
.nodeset {nodeset}
.control
set num_threads=1
op
{echo}
.endc
.end
"""


@pytest.mark.spice
def test_one_state_against_an_operating_point_with_nodesets(dfxtp, dfxtp_states):
    bench, work = dfxtp
    state = next(item for item in dfxtp_states if item.when == "CLK&D&Q")
    fields = bench.fields()
    power, ground = leakage.supply_pins(bench)
    inputs = "\n".join(f"v{name.lower()} {name.lower()} 0 {VDD * state.levels[name]:g}" for name in bench.inputs)
    storage = {node: level for node, level in state.nodes.items() if node.startswith("xdut.")}
    nodeset = " ".join(f"v({node})={level:.4f}" for node, level in storage.items())
    echo = "\n".join(f'let i_{pin.lower()} = i(v{pin.lower()})\necho "@reflop {pin.lower()} $&i_{pin.lower()}"'
                     for pin in power + ground)
    deck = OP_DECK.format(inputs=inputs, nodeset=nodeset, echo=echo, **fields)
    values, _, _ = runner.run_deck(deck, work / "op", [pin.lower() for pin in power + ground])
    supply = -sum(values[pin.lower()] for pin in power)
    # a .op alone has no history; the nodesets carry the stored state into it
    assert VDD * supply == pytest.approx(state.power, rel=0.01)


@pytest.mark.spice
def test_a_state_whose_stored_nodes_disagree_fails_the_job(dfxtp, monkeypatch):
    bench, work = dfxtp
    preamble = leakage._preamble
    # the preamble stores the other value, so Q and the loops hold the opposite of the state
    monkeypatch.setattr(leakage, "_preamble", lambda bench, stored: preamble(bench, 1 - stored))
    with pytest.raises(leakage.LeakageError, match="the state needs"):
        leakage.measure_leakage(bench, work)


@pytest.mark.spice
def test_a_cache_entry_missing_a_current_is_run_again(dfxtp, dfxtp_states):
    bench, work = dfxtp
    loops = graph.storage_loops(read_subckt(bench.netlist, bench.cell.name))
    deck, expect = leakage.leakage_deck(bench, leakage.leakage_states(bench), loops)
    cache = runner.Cache(work / "cache")
    path = cache.path(runner.job_key(deck))
    entry = json.loads(path.read_text())
    del entry["values"]["s0_vpwr_first"]
    path.write_text(json.dumps(entry))
    again = leakage.measure_leakage(bench, work)
    assert [item.power for item in again] == [item.power for item in dfxtp_states]
    assert "s0_vpwr_first" in json.loads(path.read_text())["values"]


@pytest.mark.spice
def test_a_garbled_cache_entry_is_run_again(dfxtp, dfxtp_states):
    bench, work = dfxtp
    loops = graph.storage_loops(read_subckt(bench.netlist, bench.cell.name))
    deck, _ = leakage.leakage_deck(bench, leakage.leakage_states(bench), loops)
    path = runner.Cache(work / "cache").path(runner.job_key(deck))
    path.write_text(path.read_text()[:100])
    again = leakage.measure_leakage(bench, work)
    assert [item.power for item in again] == [item.power for item in dfxtp_states]


def kit_ratios(cell, measured):
    """Our leakage over the kit's, by the kit's states.

    A state that matches none or several of ours fails through pytest.fail rather than an assert,
    so that an xfail of the kit comparison, which expects only AssertionError, does not hide it.
    """
    ratios = {}
    for when, power in kit_values.leakage(cell):
        match = [item for item in measured if same_condition(when, item.when)]
        if len(match) != 1:
            pytest.fail(f"{cell}: the kit's leakage state {when} matches {len(match)} measured states "
                        f"({', '.join(item.when for item in match) or 'none'}), where it must match one")
        ratios[match[0].when] = round(match[0].power / power, 3)
    return ratios


def within_kit_ratio(ratios):
    return all(1 / KIT_RATIO <= ratio <= KIT_RATIO for ratio in ratios.values())


def made_up_states(whens):
    return [SimpleNamespace(when=when, power=10e-12) for when in whens]


def test_kit_ratios_by_state():
    # the kit gives inv_2 7.9423 pW when A and 0.5535 pW when !A
    ratios = kit_ratios("inv_2", made_up_states(["!(A)", "A"]))
    assert ratios == {"A": round(10 / 7.9423, 3), "!(A)": round(10 / 0.5535, 3)}


@pytest.mark.parametrize("whens, count", [(["A"], 0), (["A", "!A", "!A"], 2)])
def test_a_kit_state_not_measured_exactly_once_fails_clearly(whens, count):
    with pytest.raises(pytest.fail.Exception, match=f"state !A matches {count} measured") as failure:
        kit_ratios("inv_2", made_up_states(whens))
    assert not isinstance(failure.value, AssertionError)


def test_a_garbled_measured_state_fails():
    with pytest.raises(boolean.ExpressionError, match="ends too early"):
        kit_ratios("inv_2", made_up_states(["A&", "!A"]))


def test_kit_ratio_limit_in_either_direction():
    assert within_kit_ratio({"A": 1.35, "!A": 1 / 1.35})
    for ratio in (1.351, 1 / 1.351):
        assert not within_kit_ratio({"A": 1.0, "!A": ratio})
        assert not within_kit_ratio({"A": ratio, "!A": 1.0})


@pytest.fixture(scope="module")
def dfxtp_ratios(dfxtp_states):
    return kit_ratios("dfxtp_1", dfxtp_states)


@pytest.fixture(scope="module")
def inverter_ratios(inverter):
    bench, work = inverter
    return kit_ratios("inv_2", leakage.measure_leakage(bench, work))


@pytest.mark.spice
@KIT_MISS
def test_dfxtp_1_leakage_against_the_kit(dfxtp_ratios):
    assert within_kit_ratio(dfxtp_ratios), dfxtp_ratios


@pytest.mark.spice
@KIT_MISS
def test_inv_2_leakage_against_the_kit(inverter_ratios):
    assert within_kit_ratio(inverter_ratios), inverter_ratios


@pytest.mark.parametrize("order", [LOOPS, LOOPS[::-1]])
def test_the_loop_nearest_the_output_is_picked_in_either_order(dfxtp, order):
    bench, _ = dfxtp
    subckt = read_subckt(bench.netlist, bench.cell.name)
    assert leakage.nearest_loop(subckt, order, "Q") == ("a_1059_315#", "a_891_413#")
