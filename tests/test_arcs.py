from types import SimpleNamespace

import pytest

from benches import bench_in, first_delay_arc

from reflop.characterise import arcs, cell, refinement, stimulus

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dfxtp_1")
    return bench, first_delay_arc(bench), work


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "inv_2")
    return bench, first_delay_arc(bench), work


def test_flop_plan_stores_d(dfxtp):
    bench, arc, _ = dfxtp
    plan = stimulus.plan_arc(bench, arc)
    assert plan.related_edges == ("rise", "rise")
    assert plan.levels_a == {"D": 1, "CLK": 0}
    assert plan.levels_b == {"D": 0, "CLK": 0}
    # the preamble stores 0 first, so that the edge at ta takes Q up
    assert plan.waves["D"][0] == ("0", 0)
    assert plan.tables == arcs.TABLES


def test_inverter_plan_is_negative_unate(inverter):
    bench, arc, _ = inverter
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
    assert bench.ramp(60e-12, "rise") == pytest.approx(100e-12, rel=1e-6, abs=0)


def test_step_rule_takes_the_smaller_of_slew_and_transition():
    values = {"rise_transition": 30e-12, "fall_transition": 20e-12}
    assert arcs.step_needed(100e-12, values) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert arcs.step_needed(10e-12, values) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert arcs.step_needed(100e-12, {"rise_transition": 20e-12, "fall_transition": 30e-12}) == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_output_level_just_past_the_tolerance_fails(dfxtp):
    bench, _, _ = dfxtp
    limit = arcs.LEVEL_TOLERANCE * bench.vdd
    good = {"level_a": 0.99 * limit, "level_b": bench.vdd - 0.99 * limit, "level_end": 0.0}
    arcs.check_levels(bench, good, "here")
    for name, value in (("level_a", 1.01 * limit), ("level_b", bench.vdd - 1.01 * limit),
                        ("level_end", 1.01 * limit)):
        with pytest.raises(arcs.ArcError, match=name):
            arcs.check_levels(bench, dict(good, **{name: value}), "here")


FAR_CORNER_MISS = pytest.mark.xfail(
    strict=True, reason="listed in signoff/pending as reflop:step_rule:far_corner: the CLK to Q fall delay "
                        "at 1.5 ns and 162 fF is 0.27 of the bound off a quarter-step run")


def _against_a_quarter_step(bench, arc, work, slew_index, load_index):
    plan = stimulus.plan_arc(bench, arc)
    slews, loads = cell.grid_of(bench, arc)
    point = (slews[slew_index], loads[load_index])
    normal, _ = arcs.measure(bench, plan, arc, [point], work)
    fine, _ = arcs.measure(bench, plan, arc, [point], work, step_factor=0.25)
    for name in plan.tables:
        allowed = 0.1 * refinement.bound(fine[point][name])
        assert abs(normal[point][name] - fine[point][name]) <= allowed, name
    return fine[point]


@pytest.mark.spice
@pytest.mark.parametrize("slew_index, load_index", [(3, 1), pytest.param(-1, -1, marks=FAR_CORNER_MISS)])
def test_grid_point_against_a_quarter_step(dfxtp, slew_index, load_index):
    _against_a_quarter_step(*dfxtp, slew_index, load_index)


@pytest.mark.spice
def test_inverter_grid_point_against_a_quarter_step(inverter):
    _against_a_quarter_step(*inverter, 3, 1)


@pytest.mark.spice
def test_inverter_negative_delay_against_a_quarter_step(inverter):
    # Y falls through 50% before A rises through it at the largest slew and smallest load
    fine = _against_a_quarter_step(*inverter, -1, 0)
    assert fine["cell_fall"] < 0


@pytest.fixture(scope="module")
def reset(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dfrtp_4")
    return bench, next(arc for arc in bench.cell.arcs if arc.timing_type == "clear"), work


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dlxtp_1")
    return bench, next(arc for arc in bench.cell.arcs if arc.timing_type == "combinational"), work


@pytest.mark.spice
def test_clear_arc_against_a_quarter_step(reset):
    fine = _against_a_quarter_step(*reset, 3, 1)
    assert set(fine) == {"cell_fall", "fall_transition"}


@pytest.mark.spice
def test_latch_data_arc_against_a_quarter_step(latch):
    fine = _against_a_quarter_step(*latch, 3, 1)
    assert set(fine) == set(arcs.TABLES)


def test_step_just_past_the_rule_is_run_again():
    values = {"rise_transition": 20e-12, "fall_transition": 30e-12}
    allowed = 2e-12
    assert not arcs.step_too_coarse(allowed, 1e-9, values)
    assert arcs.step_too_coarse(1.001 * allowed, 1e-9, values)
    assert not arcs.step_too_coarse(allowed / 4, 1e-9, values, step_factor=0.25)
    assert arcs.step_too_coarse(1.001 * allowed / 4, 1e-9, values, step_factor=0.25)


def _fake_runs(monkeypatch, transitions):
    """Each run of the one point measures the next output transition of the list."""
    steps = []

    def deck(bench, plan, arc, chunk):
        steps.append(chunk[0][2])
        return "deck", []

    def run_jobs(jobs, work, kind, progress=None):
        transition = transitions[len(steps) - 1]
        values = {"p0cell_rise": 1e-10, "p0cell_fall": 1e-10, "p0rise_transition": transition,
                  "p0fall_transition": transition, "p0level_a": 0.0, "p0level_b": 1.8, "p0level_end": 0.0}
        return [SimpleNamespace(cpu_seconds=1.0, require=lambda: values)]

    monkeypatch.setattr(arcs, "arc_deck", deck)
    monkeypatch.setattr(arcs.runner, "run_jobs", run_jobs)
    return steps


STUB_BENCH = SimpleNamespace(cell=SimpleNamespace(name="stub"), vdd=1.8, header=SimpleNamespace(slew_derate=1.0))
STUB_ARC = SimpleNamespace(related_pin="CLK", pin="Q")
STUB_PLAN = SimpleNamespace(tables=arcs.TABLES, side_state="stub",
                            expected={"level_a": 0, "level_b": 1, "level_end": 0})


def test_step_rerun_limit(monkeypatch, tmp_path):
    # first step 1.3 ps; each rerun takes 0.9 of what the last transition allowed (0.9, then 0.72 ps)
    point = (1e-9, 1e-15)
    steps = _fake_runs(monkeypatch, [10e-12, 8e-12, 7.21e-12])
    found, stats = arcs.measure(STUB_BENCH, STUB_PLAN, STUB_ARC, [point], tmp_path)
    assert steps == pytest.approx([1.3e-12, 0.9e-12, 0.72e-12], rel=1e-6, abs=0)
    assert found[point]["rise_transition"] == pytest.approx(7.21e-12, rel=1e-6, abs=0)
    assert stats["jobs"] == 1 + arcs.STEP_RERUNS

    steps = _fake_runs(monkeypatch, [10e-12, 8e-12, 7.19e-12])
    with pytest.raises(arcs.ArcError, match="step rule not met"):
        arcs.measure(STUB_BENCH, STUB_PLAN, STUB_ARC, [point], tmp_path)
    assert len(steps) == 1 + arcs.STEP_RERUNS


def test_first_step_from_the_transitions_around_a_point():
    # corners all differ: 20, 40 ps at the light load, 200, 260 ps at the heavy one
    known = ([10e-12, 1.5e-9], [0.5e-15, 100e-15], [[20e-12, 200e-12], [40e-12, 260e-12]])

    def close(value):
        return pytest.approx(value, rel=1e-9, abs=0)

    # off the grid in both axes: a quarter of the way in slew and half in load
    slew, load = 10e-12 + 0.25 * (1.5e-9 - 10e-12), 0.5e-15 + 0.5 * 99.5e-15
    expected = ((0.75 * 20 + 0.25 * 40) * 0.5 + (0.75 * 200 + 0.25 * 260) * 0.5) * 1e-12
    assert arcs.first_step(slew, load, known) == close(arcs.RERUN_MARGIN * expected / 10)
    # the input slew still caps the step
    assert arcs.first_step(10e-12, 100e-15, known) == close(1e-12)
    # past the last interval the estimate is extrapolated along it
    beyond = (40 + 220 * (150 - 0.5) / 99.5) * 1e-12
    assert arcs.first_step(1.5e-9, 150e-15, known) == close(arcs.RERUN_MARGIN * beyond / 10)
    # without neighbours the low guess is used
    assert arcs.first_step(1e-9, 1e-15) == close((5e-12 + 8e-12) / 10)


def test_known_transitions_take_the_faster_edge_in_either_order():
    bench = SimpleNamespace(header=SimpleNamespace(slew_derate=0.5))
    found = {(1.0, 2.0): {"rise_transition": 30e-12, "fall_transition": 20e-12},
             (1.0, 3.0): {"rise_transition": 20e-12, "fall_transition": 30e-12},
             (4.0, 2.0): {"fall_transition": 50e-12},
             (4.0, 3.0): {"fall_transition": 60e-12}}
    axis_1, axis_2, table = arcs.known_transitions(bench, [1.0, 4.0], [2.0, 3.0], found)
    # tables hold the transition over the derate; ngspice's own figure is the table's times it
    assert table == [[pytest.approx(value, rel=1e-9, abs=0) for value in row]
                     for row in [[10e-12, 10e-12], [25e-12, 30e-12]]]
