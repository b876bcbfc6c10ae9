from types import SimpleNamespace

import pytest

from benches import bench_in, first_delay_arc

from reflop.characterise import arcs, cell, refinement, runner, stimulus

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
@pytest.mark.parametrize("slew_index, load_index", [(3, 1), (-1, -1)])
def test_grid_point_against_a_quarter_step(dfxtp, slew_index, load_index):
    _against_a_quarter_step(*dfxtp, slew_index, load_index)


@pytest.fixture(scope="module")
def far_corner(dfxtp):
    """dfxtp_1 at its slowest grid corner, at a 3 ps step: ngspice's figures and the deck."""
    bench, arc, work = dfxtp
    plan = stimulus.plan_arc(bench, arc)
    slews, loads = cell.grid_of(bench, arc)
    run = (0, slews[-1], loads[-1], 3e-12)
    stats = {"jobs": 0, "transients": 0, "cpu_seconds": 0.0}
    measured = arcs._run_points(bench, [plan], arc, [run], work, stats, "grid")[run]
    return bench, plan, run, measured


@pytest.mark.spice
def test_internal_edge_against_the_slave_node_in_a_second_deck(dfxtp, far_corner):
    # a_1059_315# drives Q's inverter and rises as Q falls at tb; its 20 to 80% time lies just
    # above a ramp at its steepest slope, and it is the fastest gate net there
    bench, plan, (_, slew, load, step), measured = far_corner
    _, arc, work = dfxtp
    tb = stimulus.timeline(bench, plan, slew, load)["tb"]
    lower, upper = bench.slew_thresholds("rise")
    node = "v(xdut.a_1059_315#)"
    deck, expect = arcs.arc_deck(bench, plan, arc, [(slew, load, step)])
    deck = deck.replace("destroy all", f"meas tran node trig {node} val={lower:g} td={tb:.6e} rise=1 "
                                       f"targ {node} val={upper:g} td={tb:.6e} rise=1\n"
                                       f'echo "{runner.RESULT_TAG} node $&node"\ndestroy all')
    values, _, _ = runner.run_deck(deck, work / "second", expect + ["node"])
    assert 0.7 * values["node"] < measured[arcs.INTERNAL] <= values["node"]


@pytest.mark.spice
def test_clock_release_is_outside_the_first_window(far_corner):
    # the clock's 10 ps fall at release kicks a_27_47# down by 0.15 V, which in the first window
    # would read as an edge three times faster than the same clock net's in the second
    bench, _, _, measured = far_corner
    j = bench.gate_nets.index("a_27_47#")
    assert measured[f"slope{j}a"] == pytest.approx(measured[f"slope{j}b"], rel=0.1)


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
    assert set(fine) - {arcs.INTERNAL} == {"cell_fall", "fall_transition"}


@pytest.mark.spice
def test_latch_data_arc_against_a_quarter_step(latch):
    fine = _against_a_quarter_step(*latch, 3, 1)
    assert set(fine) - {arcs.INTERNAL} == set(arcs.TABLES)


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


STUB_BENCH = SimpleNamespace(cell=SimpleNamespace(name="stub"), vdd=1.8, header=SimpleNamespace(slew_derate=1.0),
                             gate_nets=())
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


def test_first_step_from_the_steps_allowed_around_a_point():
    # corners all differ: 2, 4 ps at the light load, 20, 26 ps at the heavy one
    known = ([10e-12, 1.5e-9], [0.5e-15, 100e-15], [[2e-12, 20e-12], [4e-12, 26e-12]])

    def close(value):
        return pytest.approx(value, rel=1e-9, abs=0)

    # off the grid in both axes: a quarter of the way in slew and half in load
    slew, load = 10e-12 + 0.25 * (1.5e-9 - 10e-12), 0.5e-15 + 0.5 * 99.5e-15
    expected = ((0.75 * 2 + 0.25 * 4) * 0.5 + (0.75 * 20 + 0.25 * 26) * 0.5) * 1e-12
    assert arcs.first_step(slew, load, known) == close(arcs.RERUN_MARGIN * expected)
    # the input slew still caps the step
    assert arcs.first_step(10e-12, 100e-15, known) == close(1e-12)
    # past the last interval the estimate is extrapolated along it
    beyond = (4 + 22 * (150 - 0.5) / 99.5) * 1e-12
    assert arcs.first_step(1.5e-9, 150e-15, known) == close(arcs.RERUN_MARGIN * beyond)
    # without neighbours the low guesses are used, the internal edge's only where the cell has one
    assert arcs.first_step(1e-9, 1e-15) == close((5e-12 + 8e-12) / 10)
    assert arcs.first_step(1.5e-9, 160e-15) == close((5e-12 + 1280e-12) / 10)
    assert arcs.first_step(1.5e-9, 160e-15, internal=True) == close(arcs.FIRST_GUESS_EDGE / arcs.INTERNAL_EDGE_STEPS)
    assert arcs.first_step(1e-9, 1e-15, internal=True) == close((5e-12 + 8e-12) / 10)


def test_known_steps_take_the_least_in_either_order():
    bench = SimpleNamespace(header=SimpleNamespace(slew_derate=0.5))
    found = {(1.0, 2.0): {"rise_transition": 30e-12, "fall_transition": 20e-12},
             (1.0, 3.0): {"rise_transition": 20e-12, "fall_transition": 30e-12},
             (4.0, 2.0): {"fall_transition": 500e-12, arcs.INTERNAL: 60e-12, "step": 1e-12},
             (4.0, 3.0): {"fall_transition": 300e-12, arcs.INTERNAL: 600e-12, "cell_fall": 1e-12}}
    axis_1, axis_2, table = arcs.known_steps(bench, [1.0, 4.0], [2.0, 3.0], found)
    # tables hold the transition over the derate; ngspice's own figure is the table's times it
    assert table == [[pytest.approx(value, rel=1e-9, abs=0) for value in row]
                     for row in [[1e-12, 1e-12], [20e-12, 15e-12]]]


def test_step_rule_takes_a_third_of_the_internal_edge():
    transitions = {"rise_transition": 300e-12, "fall_transition": 200e-12}
    # a third of the internal edge below a tenth of the transitions, then above it
    assert arcs.step_needed(1e-9, dict(transitions, internal_edge=57e-12)) == pytest.approx(19e-12, rel=1e-9, abs=0)
    assert arcs.step_needed(1e-9, dict(transitions, internal_edge=63e-12)) == pytest.approx(20e-12, rel=1e-9, abs=0)
    # and the slew below both
    assert arcs.step_needed(150e-12, dict(transitions, internal_edge=57e-12)) == pytest.approx(15e-12, rel=1e-9, abs=0)


def test_step_just_past_the_internal_edge_rule_is_run_again():
    values = {"rise_transition": 900e-12, "fall_transition": 700e-12, arcs.INTERNAL: 48e-12}
    allowed = 16e-12
    assert not arcs.step_too_coarse(allowed, 1.5e-9, values)
    assert arcs.step_too_coarse(1.001 * allowed, 1.5e-9, values)


def _slope_bench(nets):
    thresholds = (0.2 * 1.8, 0.8 * 1.8)
    return SimpleNamespace(gate_nets=nets, slew_thresholds=lambda direction: thresholds)


def test_internal_edge_is_a_ramp_at_the_steepest_slope():
    bench = _slope_bench(("a", "b"))
    values = {"slope0a": 1e10, "slope0b": 2e10, "slope1a": 3e10, "slope1b": 0.5e10}
    # 60% of 1.8 V at 3e10 V/s
    assert arcs.internal_edge(bench, values) == pytest.approx(36e-12, rel=1e-9, abs=0)
    swapped = {"slope0a": 3e10, "slope0b": 0.5e10, "slope1a": 1e10, "slope1b": 2e10}
    assert arcs.internal_edge(bench, swapped) == pytest.approx(36e-12, rel=1e-9, abs=0)


def test_no_internal_edge_without_gate_nets_or_movement():
    assert arcs.internal_edge(_slope_bench(()), {}) is None
    assert arcs.internal_edge(_slope_bench(("a",)), {"slope0a": 0.0, "slope0b": 0.0}) is None
    with pytest.raises(KeyError):
        arcs.internal_edge(_slope_bench(("a",)), {"slope0a": 1e10})


# the quarter-step check

def _rows(normal, quarter, tables=("cell_fall",)):
    return arcs.quarter_step_rows("D", 1.5e-9, 160e-15, 16e-12, tables, normal, quarter)


@pytest.mark.parametrize("quarter", [1000e-12, 20e-12])
def test_quarter_step_just_inside_and_just_past_a_tenth(quarter):
    allowed = arcs.QUARTER_STEP_SHARE * refinement.bound(quarter)
    for sign in (1, -1):
        inside = _rows({"cell_fall": quarter + sign * 0.99 * allowed}, {"cell_fall": quarter})
        assert inside[0].share == pytest.approx(0.099, rel=1e-6, abs=0)
        arcs.check_quarter_step("stub CLK->Q", inside)
        past = _rows({"cell_fall": quarter + sign * 1.01 * allowed}, {"cell_fall": quarter})
        with pytest.raises(arcs.QuarterStepError, match=r"cell_fall .* at a quarter of it, 0\.101 of the bound"):
            arcs.check_quarter_step("stub CLK->Q", past)


def test_quarter_step_names_the_worst_in_either_order():
    first = _rows({"cell_fall": 1012e-12}, {"cell_fall": 1000e-12})
    second = _rows({"fall_transition": 515e-12}, {"fall_transition": 500e-12}, ("fall_transition",))
    for rows in (first + second, second + first):
        assert arcs.worst_quarter_step(rows).table == "fall_transition"
        with pytest.raises(arcs.QuarterStepError, match="fall_transition is 515.00 ps .* 500.00 ps .*2 of 2"):
            arcs.check_quarter_step("stub CLK->Q", rows)


def test_quarter_step_missing_value_fails():
    with pytest.raises(arcs.QuarterStepError, match="no cell_fall at its own step"):
        _rows({"fall_transition": 1e-10}, {"cell_fall": 1e-9, "fall_transition": 1e-10},
              ("cell_fall", "fall_transition"))
    with pytest.raises(arcs.QuarterStepError, match="no fall_transition at a quarter of its step"):
        _rows({"cell_fall": 1e-9, "fall_transition": 1e-10}, {"cell_fall": 1e-9},
              ("cell_fall", "fall_transition"))


def test_quarter_step_runs_each_plan_at_a_quarter_of_its_own_step(monkeypatch, tmp_path):
    decks = []

    def deck(bench, plan, arc, chunk):
        decks.append((plan.side_state, chunk))
        return "deck", []

    kinds = []

    def run_jobs(jobs, work, kind, progress=None):
        kinds.append((kind, [job.kind for job in jobs]))
        values = {f"p{j}{name}": value for j in range(2) for name, value in
                  (("cell_rise", 1e-10), ("cell_fall", 1e-10), ("rise_transition", 5e-11),
                   ("fall_transition", 5e-11), ("level_a", 0.0), ("level_b", 1.8), ("level_end", 0.0))}
        return [SimpleNamespace(cpu_seconds=1.0, require=lambda: values) for _ in jobs]

    monkeypatch.setattr(arcs, "arc_deck", deck)
    monkeypatch.setattr(arcs.runner, "run_jobs", run_jobs)
    plans = [STUB_PLAN, SimpleNamespace(**dict(vars(STUB_PLAN), side_state="other"))]
    corner, inner = (1e-9, 1e-15), (0.5e-9, 1e-15)
    tables = {name: 1e-10 if "cell" in name else 5e-11 for name in arcs.TABLES}
    found = {0: {corner: dict(tables, step=4e-12)}, 1: {corner: dict(tables, step=2e-12)}}
    runs = arcs.quarter_step_runs(plans, [corner], found)
    assert runs == [(0, *corner, 1e-12), (1, *corner, 0.5e-12)]

    # alongside the first pass of the other points, one a job and ahead of them
    also = dict.fromkeys(runs)
    arcs._measure_plans(STUB_BENCH, plans, STUB_ARC, [inner], tmp_path, "grid", also=also)
    assert decks[:2] == [("stub", [(*corner, 1e-12)]), ("other", [(*corner, 0.5e-12)])]
    # tallied as the quarter-step check, in the grid's pool
    assert kinds == [("grid", ["step_check", "step_check", "", ""])]
    assert [side for side, _ in decks[2:]] == ["stub", "other"]
    rows = arcs.quarter_step(STUB_BENCH, plans, STUB_ARC, found, also)
    assert [(row.side_state, row.step) for row in rows] == [("stub", 4e-12)] * 4 + [("other", 2e-12)] * 4

    found[1][corner]["cell_fall"] = 1.03e-10
    with pytest.raises(arcs.QuarterStepError, match=r"\(other\) at slew 1e-09, load 1e-15: cell_fall"):
        arcs.quarter_step(STUB_BENCH, plans, STUB_ARC, found, also)
