"""Clock energy and leakage of the other five cells, as the flow measured them, against the kit's tables."""

from pathlib import Path

import pytest

import kit_values
from benches import CORNER
from reflop.characterise import results
from test_leakage import KIT_RATIO, kit_ratios, within_kit_ratio

BUILD = Path(__file__).resolve().parent.parent / "build"

CLOCKS = {"dfrtp_4": "CLK", "sdfxtp_2": "CLK", "edfxtp_1": "CLK", "dlxtp_1": "GATE", "dlclkp_2": "CLK"}
# listed in signoff/pending as reflop:leakage_vs_kit:CELL, as dfxtp_1 and inv_2 are
LEAKAGE_MISSES = {name: f"listed in signoff/pending as reflop:leakage_vs_kit:{name}"
                  for name in ("dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2")}


@pytest.fixture(scope="module", params=sorted(CLOCKS))
def measured(request):
    name = request.param
    try:
        result = results.load(name, CORNER, BUILD)
    except results.ResultsError as error:
        pytest.fail(f"{error}; these tests read the flow's results, so make check runs them after the flow")
    (clock,) = [table for table in result.energy if table.pin == CLOCKS[name] and not table.related_pin]
    slews = [value * 1e-9 for value in kit_values.internal_power(name, CLOCKS[name])[0]]
    assert clock.index_1 == pytest.approx(slews, rel=1e-5, abs=0)
    return name, result, result.leakage, clock


def within(ours, kit):
    return all(1 / KIT_RATIO <= a / b <= KIT_RATIO for a, b in zip(ours, kit))


@pytest.mark.built
def test_clock_energy_against_the_kit(measured):
    name, _, _, clock = measured
    _, rise, fall = kit_values.internal_power(name, CLOCKS[name])
    ours_rise = [row[0] for row in clock.rise]
    ours_fall = [row[0] for row in clock.fall]
    kit_rise = [value * 1e-12 for value in rise[0]]
    kit_fall = [value * 1e-12 for value in fall[0]]
    assert within(ours_rise, kit_rise) and within(ours_fall, kit_fall), \
        ([a / b for a, b in zip(ours_rise, kit_rise)], [a / b for a, b in zip(ours_fall, kit_fall)])
    # twice or half the figure must miss
    for factor in (2.0, 0.5):
        assert not within([factor * value for value in ours_rise], kit_rise)
        assert not within([factor * value for value in ours_fall], kit_fall)


@pytest.mark.built
def test_leakage_against_the_kit(measured, request):
    name, result, states, _ = measured
    ratios = kit_ratios(result.cell, states)
    # mark the listed miss only once the states have matched, so that a failed match is never expected
    if name in LEAKAGE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=LEAKAGE_MISSES[name]))
    assert within_kit_ratio(ratios), ratios
