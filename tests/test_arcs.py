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
    assert plan.initial == plan.levels_b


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


FAR_CORNER_MISS = pytest.mark.xfail(
    strict=True, reason="listed in signoff/pending as reflop:step_rule:far_corner: the CLK to Q fall delay "
                        "at 1.5 ns and 162 fF is 0.27 of the bound off a quarter-step run")


def _against_a_quarter_step(bench, arc, work, slew_index, load_index):
    plan = stimulus.plan_arc(bench, arc)
    slews, loads = cell.grid_of(bench, arc)
    point = (slews[slew_index], loads[load_index])
    normal, _ = arcs.measure(bench, plan, arc, [point], work)
    fine, _ = arcs.measure(bench, plan, arc, [point], work, step_factor=0.25)
    for name in arcs.TABLES:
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

    def run_jobs(jobs, work, progress=None):
        transition = transitions[len(steps) - 1]
        values = {"p0cell_rise": 1e-10, "p0cell_fall": 1e-10, "p0rise_transition": transition,
                  "p0fall_transition": transition, "p0level_a": 0.0, "p0level_b": 1.8, "p0level_end": 0.0}
        return [SimpleNamespace(seconds=1.0, require=lambda: values)]

    monkeypatch.setattr(arcs, "arc_deck", deck)
    monkeypatch.setattr(arcs.runner, "run_jobs", run_jobs)
    return steps


STUB_BENCH = SimpleNamespace(cell=SimpleNamespace(name="stub"), vdd=1.8, header=SimpleNamespace(slew_derate=1.0))
STUB_ARC = SimpleNamespace(related_pin="CLK", pin="Q")


def test_step_rerun_limit(monkeypatch, tmp_path):
    # first step 1.3 ps; each rerun takes 0.9 of what the last transition allowed (0.9, then 0.72 ps)
    point = (1e-9, 1e-15)
    steps = _fake_runs(monkeypatch, [10e-12, 8e-12, 7.21e-12])
    found, stats = arcs.measure(STUB_BENCH, None, STUB_ARC, [point], tmp_path)
    assert steps == pytest.approx([1.3e-12, 0.9e-12, 0.72e-12])
    assert found[point]["rise_transition"] == pytest.approx(7.21e-12)
    assert stats["jobs"] == 1 + arcs.STEP_RERUNS

    steps = _fake_runs(monkeypatch, [10e-12, 8e-12, 7.19e-12])
    with pytest.raises(arcs.ArcError, match="step rule not met"):
        arcs.measure(STUB_BENCH, None, STUB_ARC, [point], tmp_path)
    assert len(steps) == 1 + arcs.STEP_RERUNS
