import pytest

from reflop.characterise.cell import gate_area
from reflop.kit.paths import spice_path


def test_gate_area_against_a_hand_sum():
    # kit netlist of inv_1: 1 um by 0.15 um and 0.65 um by 0.15 um
    assert gate_area(spice_path(), "inv_1") == pytest.approx(1 * 0.15 + 0.65 * 0.15)
    assert gate_area(spice_path(), "inv_1") == pytest.approx(0.2475)
