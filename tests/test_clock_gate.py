import dataclasses

import pytest

from benches import bench_in, first_delay_arc

from reflop.characterise import arcs, runner, stimulus


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "dlclkp_2")
    return bench, first_delay_arc(bench), work


def test_clock_gate_arc_is_planned_with_the_latch_open(gate):
    bench, arc, _ = gate
    assert (arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense) == \
        ("CLK", "GCLK", "combinational", "positive_unate")
    plans = stimulus.side_state_plans(bench, arc)
    assert [plan.side_state for plan in plans] == ["GATE"]
    # GCLK rises with CLK at ta and falls with it at tb
    assert plans[0].related_edges == ("rise", "fall")
    assert plans[0].states[0] == (({"GATE": 1, "CLK": 0}, 1), ({"GATE": 1, "CLK": 1}, 1))


def _gclk_levels(bench, arc, work, gate_level):
    """GCLK at ta (CLK low), at tb (CLK high) and at the end, with GATE held at gate_level."""
    plan = stimulus.side_state_plans(bench, arc)[0]
    waves = dict(plan.waves, GATE=[("0", gate_level)])
    plan = dataclasses.replace(plan, waves=waves, tables=())
    deck, expect = arcs.arc_deck(bench, plan, arc, [(53.1329e-12, 5e-15, 5e-12)])
    values, _, _ = runner.run_deck(deck, work / f"gate{gate_level}", expect)
    return [values[f"p0{name}"] for name in ("level_a", "level_b", "level_end")]


@pytest.mark.spice
def test_latch_at_zero_keeps_gclk_low_and_at_one_passes_the_clock(gate):
    bench, arc, work = gate
    closed = _gclk_levels(bench, arc, work, 0)
    opened = _gclk_levels(bench, arc, work, 1)
    assert max(closed) < 0.01 * bench.vdd
    assert opened[0] < 0.01 * bench.vdd and opened[2] < 0.01 * bench.vdd
    assert opened[1] > 0.99 * bench.vdd
