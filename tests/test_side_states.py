import pytest

from benches import bench_in, first_delay_arc

from reflop.characterise import arcs, refinement, stimulus

SLEWS = [10e-12, 23e-12, 53e-12, 122e-12, 282e-12, 651e-12, 1.5e-9]
LOADS = [0.5e-15, 1.3e-15, 3.4e-15, 8.8e-15, 23e-15, 61e-15, 160e-15]


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "sdfxtp_2")
    return bench, first_delay_arc(bench), work


@pytest.fixture(scope="module")
def reset(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dfrtp_4")
    clear = next(arc for arc in bench.cell.arcs if arc.timing_type == "clear")
    return bench, clear, work


def test_scan_flop_has_four_side_states_per_edge(scan):
    bench, arc, _ = scan
    found = stimulus.candidates(bench, arc)
    assert len(found["rise"]) == 4 and len(found["fall"]) == 4
    rises = {stimulus.side_text(side["levels"]) for side in found["rise"]}
    assert rises == {"D&!SCD&!SCE", "D&SCD&!SCE", "!D&SCD&SCE", "D&SCD&SCE"}
    assert len(stimulus.side_state_plans(bench, arc)) == 4


def test_clear_arc_has_four_side_states_and_one_edge(reset):
    bench, arc, _ = reset
    plans = stimulus.side_state_plans(bench, arc)
    assert [plan.side_state for plan in plans] == ["fall !CLK&!D", "fall !CLK&D", "fall CLK&!D", "fall CLK&D"]
    plan = plans[-1]
    assert plan.tables == ("cell_fall", "fall_transition")
    assert plan.related_edges == (None, "fall")
    assert plan.expected == {"level_a": 1, "level_b": 1, "level_end": 0}
    # Q = 1 is stored with RESET_B high, and RESET_B falls only at tb
    assert plan.waves["RESET_B"] == [("0", 1), ("{tb}", 1), ("{tb+trb}", 0)]
    # the clock reaches its side level before the data pins move
    assert plan.waves["CLK"][-1][0] == "{start+1e-11}"
    assert plan.waves["D"][1][0] == "{release}"


def test_worst_of_takes_the_largest_delay_in_either_order():
    chosen = {"cell_rise": 100e-12, "rise_transition": 30e-12, "cell_fall": 90e-12, "fall_transition": 20e-12}
    other = {"cell_rise": 110e-12, "rise_transition": 25e-12, "cell_fall": 80e-12, "fall_transition": 22e-12}
    # each delay is the slower state's; the transitions stay the chosen state's
    assert arcs.worst_of([chosen, other]) == {"cell_rise": 110e-12, "rise_transition": 30e-12,
                                              "cell_fall": 90e-12, "fall_transition": 20e-12}
    assert arcs.worst_of([other, chosen]) == {"cell_rise": 110e-12, "rise_transition": 25e-12,
                                              "cell_fall": 90e-12, "fall_transition": 22e-12}


def test_worst_of_a_fall_only_arc():
    assert arcs.worst_of([{"cell_fall": 1e-10, "fall_transition": 2e-11},
                          {"cell_fall": 2e-10, "fall_transition": 3e-11}]) == {
        "cell_fall": 2e-10, "fall_transition": 2e-11}


def test_least_shortfall_in_either_order():
    # the second is 1 ps slower at the first point, the first 30 ps slower at the second
    first, second = [100e-12, 630e-12], [101e-12, 600e-12]
    assert arcs.least_shortfall([first, second]) == 0
    assert arcs.least_shortfall([second, first]) == 1
    # equal rows go to the first
    assert arcs.least_shortfall([first, list(first)]) == 0


def test_slower_at_a_corner_just_past_the_share():
    chosen = 400e-12
    allowed = arcs.SCREEN_SHARE * refinement.bound(chosen)
    assert not arcs.slower_at(chosen, chosen + 0.99 * allowed)
    assert arcs.slower_at(chosen, chosen + 1.01 * allowed)
    # a faster side state is never run
    assert not arcs.slower_at(chosen, chosen - 10 * allowed)


def _stub(monkeypatch, rise_delay):
    """_measure_plans giving each plan a rise delay from its rise side state and the point."""
    def measure_plans(bench, plans, arc, points, work, kind, step_factor=1.0, progress=None):
        found = {}
        for k, plan in enumerate(plans):
            rise_side = plan.side_state.split(",")[0].removeprefix("rise ")
            found[k] = {point: {"cell_rise": rise_delay(rise_side, point), "rise_transition": 50e-12,
                                "cell_fall": 300e-12, "fall_transition": 40e-12} for point in points}
        return found, {"jobs": len(plans), "transients": len(plans) * len(points), "cpu_seconds": 0.0}
    monkeypatch.setattr(arcs, "_measure_plans", measure_plans)


@pytest.mark.parametrize("first, second", [("D&!SCD&!SCE", "!D&SCD&SCE"), ("!D&SCD&SCE", "D&!SCD&!SCE")])
def test_a_side_state_slower_only_at_a_corner_is_run(monkeypatch, scan, first, second):
    bench, arc, work = scan
    far = (SLEWS[-1], LOADS[-1])

    def rise_delay(side, point):
        delay = 300e-12
        if side == first:
            delay += 0.5e-12                    # slowest at every point but one, by a little
        if side == second and point == far:
            delay += 40e-12                     # slower than every other at one corner only
        return delay

    _stub(monkeypatch, rise_delay)
    run, notes, _ = arcs.choose_side_states(bench, arc, SLEWS, LOADS, work)
    # the second falls short by 0.5 ps where the first by 40 ps, so it is chosen, and the
    # first, 0.5 ps slower elsewhere, is within a tenth of the bound and is not run
    assert [plan.side_state.split(",")[0] for plan in run] == [f"rise {second}"]
    assert [note["side_state"] for note in notes if note.get("chosen")] == [run[0].side_state]


def test_a_side_state_slower_by_more_than_the_share_joins_the_chosen(monkeypatch, scan):
    bench, arc, work = scan
    far = (SLEWS[-1], LOADS[-1])

    def rise_delay(side, point):
        if side == "D&!SCD&!SCE":
            return 305e-12                      # 5 ps slower at every point but the far corner
        if side == "!D&SCD&SCE" and point == far:
            return 345e-12                      # 40 ps slower at the far corner
        return 300e-12

    _stub(monkeypatch, rise_delay)
    run, _, _ = arcs.choose_side_states(bench, arc, SLEWS, LOADS, work)
    sides = [plan.side_state.split(",")[0] for plan in run]
    # falling 5 ps short is the smaller shortfall (a third of the bound against 2.3 bounds), so the
    # corner's slowest is chosen, and the other, 5 ps slower elsewhere, is past a tenth of the bound
    assert sides == ["rise !D&SCD&SCE", "rise D&!SCD&!SCE"]


def test_a_side_state_within_the_share_at_the_corners_is_not_run(monkeypatch, scan):
    bench, arc, work = scan
    allowed = arcs.SCREEN_SHARE * refinement.bound(305e-12)
    _stub(monkeypatch, lambda side, point: 305e-12 if side == "D&!SCD&!SCE" else 305e-12 + 0.9 * allowed
          if point == (SLEWS[0], LOADS[0]) else 300e-12)
    run, _, _ = arcs.choose_side_states(bench, arc, SLEWS, LOADS, work)
    assert len(run) == 1
