"""The CI sweep's labels against a second simulation, read from the flow's results under build/."""

from pathlib import Path

import pytest

from benches import CORNER
from reflop.characterise import arcs, labels, refinement, stimulus, sweep
from reflop.characterise.bench import make_bench

BUILD = Path(__file__).resolve().parent.parent / "build"


@pytest.fixture(scope="module")
def swept():
    try:
        _, found = sweep.load(BUILD, CORNER)
    except sweep.SweepError as error:
        pytest.fail(f"{error}; these tests read the flow's sweep, so make check runs them after it")
    return found


@pytest.mark.built
def test_every_variant_of_the_ci_sweep_ran(swept):
    assert [result.name for result in swept if result.status == "failed"] == []
    assert len({result.name for result in swept}) == len(swept)


@pytest.mark.built
def test_delay_labels_against_a_second_run_at_the_reference(swept, tmp_path):
    variant = next(result for result in swept if result.index == 1)
    bench = make_bench(variant.cell, CORNER, Path(variant.netlist), tmp_path, name=variant.name)
    arc = next(arc for arc in bench.cell.arcs if arc.is_delay and arc.timing_type == "rising_edge")
    (sample,) = [sample for sample in variant.arcs if sample.related_pin == arc.related_pin]
    reference = tuple(sample.reference_point)
    assert reference[1] == pytest.approx(labels.REFERENCE_LOAD_PF * 1e-12, rel=1e-9)

    # the one deck of this point alone, in a work folder of its own, so nothing comes from the cache
    plans = [plan for plan in stimulus.side_state_plans(bench, arc)
             if any(note["side_state"] == plan.side_state and note["run"] for note in sample.side_states)]
    found, _ = arcs.measure(bench, plans, arc, [reference], tmp_path)
    again = found[reference]
    for label, table in (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall")):
        allowed = arcs.QUARTER_STEP_SHARE * refinement.bound(again[table])
        assert abs(variant.labels[label] - again[table]) <= allowed, (label, variant.labels[label], again[table])
