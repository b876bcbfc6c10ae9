import pytest

from reflop.characterise import arcs, cell, refinement, stimulus
from reflop.characterise.bench import make_bench

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    netlist = cell.signoff_netlist("dfxtp_1", CORNER, work)
    bench = make_bench("dfxtp_1", CORNER, netlist)
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay)
    return bench, arc, work


def test_flop_plan_stores_d(dfxtp):
    bench, arc, _ = dfxtp
    plan = stimulus.plan_arc(bench, arc)
    assert plan.related_edges == ("rise", "rise")
    assert plan.levels_a == {"D": 1, "CLK": 0}
    assert plan.levels_b == {"D": 0, "CLK": 0}
    assert plan.initial == plan.levels_b


def test_inverter_plan_is_negative_unate(tmp_path):
    netlist = cell.signoff_netlist("inv_2", CORNER, tmp_path)
    bench = make_bench("inv_2", CORNER, netlist)
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay)
    plan = stimulus.plan_arc(bench, arc)
    assert plan.related_edges == ("fall", "rise")
    assert plan.levels_a == {"A": 1}


def test_unbuilt_timing_type_is_refused(dfxtp):
    bench, arc, _ = dfxtp
    odd = type(arc)(arc.pin, arc.related_pin, "three_state_enable", None, None, {})
    with pytest.raises(stimulus.PlanError, match="not built"):
        stimulus.plan_arc(bench, odd)


def test_ramp_spans_the_index_slew_between_the_slew_thresholds(dfxtp):
    bench, _, _ = dfxtp
    # 20% to 80% of a straight ramp is 60% of its length
    assert bench.ramp(60e-12, "rise") == pytest.approx(100e-12)


def test_step_rule_takes_the_smaller_of_slew_and_transition():
    values = {"rise_transition": 30e-12, "fall_transition": 20e-12}
    assert arcs.step_needed(100e-12, values) == pytest.approx(2e-12)
    assert arcs.step_needed(10e-12, values) == pytest.approx(1e-12)
    assert arcs.step_needed(100e-12, {"rise_transition": 20e-12, "fall_transition": 30e-12}) == pytest.approx(2e-12)


def test_output_level_just_past_the_tolerance_fails(dfxtp):
    bench, _, _ = dfxtp
    limit = arcs.LEVEL_TOLERANCE * bench.vdd
    good = {"level_a": 0.99 * limit, "level_b": bench.vdd - 0.99 * limit, "level_end": 0.0}
    arcs.check_levels(bench, good, "here")
    for name, value in (("level_a", 1.01 * limit), ("level_b", bench.vdd - 1.01 * limit),
                        ("level_end", 1.01 * limit)):
        with pytest.raises(arcs.ArcError, match=name):
            arcs.check_levels(bench, dict(good, **{name: value}), "here")


@pytest.mark.spice
def test_grid_point_against_a_quarter_step(dfxtp):
    bench, arc, work = dfxtp
    plan = stimulus.plan_arc(bench, arc)
    slews, loads = cell.grid_of(bench, arc)
    point = (slews[3], loads[1])
    normal, _ = arcs.measure(bench, plan, arc, [point], work)
    fine, _ = arcs.measure(bench, plan, arc, [point], work, step_factor=0.25)
    for name in arcs.TABLES:
        allowed = 0.1 * refinement.bound(fine[point][name])
        assert abs(normal[point][name] - fine[point][name]) <= allowed, name


def test_step_just_past_the_rule_is_run_again():
    values = {"rise_transition": 20e-12, "fall_transition": 30e-12}
    allowed = 2e-12 * arcs.STEP_SLACK
    assert not arcs.step_too_coarse(0.99 * allowed, 1e-9, values)
    assert arcs.step_too_coarse(1.01 * allowed, 1e-9, values)
    assert arcs.step_too_coarse(1.01 * allowed / 4, 1e-9, values, step_factor=0.25)
