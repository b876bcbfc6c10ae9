import json

import pytest

from reflop import cli
from reflop.characterise import results
from reflop.characterise.arcs import ArcTables, QuarterStep
from reflop.characterise.pincap import PinCap
from reflop.characterise.power import EnergyTable, LeakageState
from reflop.characterise.results import Characterisation, ResultsError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"


def made_up(refined=True, residual=()):
    values = {name: [[(100 + 10 * i + j) * 1e-12 for j in range(2)] for i in range(2)]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    checked = [QuarterStep("rise D, fall !D", 1.5e-9, 160e-15, 16e-12, "cell_fall", 1033.5e-12, 1033.0e-12, 0.0097)]
    table = ArcTables(CELL, "Q", "CLK", "rising_edge", "non_unate", "", [10e-12, 1.5e-9], [0.5e-15, 160e-15],
                      values, residual=list(residual), quarter_step=checked)
    capacitance = [PinCap("CLK", 2.1e-15, 1.9e-15), PinCap("D", 1.7e-15, 1.75e-15)]
    # every state of the kit cell, so that the written library reads back as the kit's structure
    leakage = [LeakageState(f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}Q",
                            {"CLK": clock, "D": data}, stored, (10 + 4 * clock + 2 * data + stored) * 1e-12,
                            10e-12, 10e-12, {"q": 1.8 * stored})
               for stored in (0, 1) for clock in (0, 1) for data in (0, 1)]
    energy = [EnergyTable("CLK", "", "", [10e-12, 1.5e-9], [], [[18e-15], [19e-15]], [[23e-15], [24e-15]])]
    return Characterisation(CELL, CORNER, "x.sp", 1.8675, [table], capacitance, refined, 1.0, 2, "abc1234",
                            leakage, energy)


def test_round_trip(tmp_path):
    path = results.save(made_up(), tmp_path)
    assert path == tmp_path / "characterised" / CORNER / f"{CELL}.json"
    loaded = results.load("dfxtp_1", CORNER, tmp_path)
    assert loaded == made_up()
    assert loaded.checked


def test_missing_file_names_the_command_to_run(tmp_path):
    with pytest.raises(ResultsError, match="reflop characterise"):
        results.load("dfxtp_1", CORNER, tmp_path)


def test_truncated_file_is_named(tmp_path):
    path = results.save(made_up(), tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ResultsError, match=f"{path}.*truncated"):
        results.load("dfxtp_1", CORNER, tmp_path)


@pytest.mark.parametrize("where, key", [(None, "area"), (None, "refined"), ("timing", "values"),
                                        ("capacitance", "rise"), (None, "leakage"), ("leakage", "power"),
                                        ("energy", "fall")])
def test_missing_key_is_named_with_the_file(tmp_path, where, key):
    path = results.save(made_up(), tmp_path)
    data = json.loads(path.read_text())
    del (data[where][0] if where else data)[key]
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match=f"{path}.*lacks {key}"):
        results.load("dfxtp_1", CORNER, tmp_path)


def test_round_trip_keeps_the_quarter_step_rows(tmp_path):
    results.save(made_up(), tmp_path)
    loaded = results.load("dfxtp_1", CORNER, tmp_path)
    assert loaded.timing[0].quarter_step == made_up().timing[0].quarter_step
    assert isinstance(loaded.timing[0].quarter_step[0], QuarterStep)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.update(quarter_steps=[]), "timing entry 0 has unknown fields quarter_steps"),
    (lambda table: table["quarter_step"][0].update(ratio=0.5), "quarter-step row 0 .* unknown fields ratio"),
    (lambda table: table["quarter_step"][0].pop("quarter"), "quarter-step row 0 .* lacks quarter"),
    (lambda table: table.update(quarter_step={}), "quarter_step of timing entry 0 must be a list"),
])
def test_quarter_step_rows_are_checked_on_loading(tmp_path, change, message):
    path = results.save(made_up(), tmp_path)
    data = json.loads(path.read_text())
    change(data["timing"][0])
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match=message):
        results.load("dfxtp_1", CORNER, tmp_path)


def test_results_of_another_cell_are_refused(tmp_path):
    path = results.save(made_up(), tmp_path)
    other = path.with_name("sky130_fd_sc_hd__dfxtp_2.json")
    path.rename(other)
    with pytest.raises(ResultsError, match="holds sky130_fd_sc_hd__dfxtp_1"):
        results.load("dfxtp_2", CORNER, tmp_path)


def test_unchecked_grids_are_written_away_from_signoff(tmp_path):
    checked_path = results.library_path(tmp_path, CORNER, CELL)
    results.save(made_up(), tmp_path)
    assert cli.write_characterised("dfxtp_1", CORNER, tmp_path) == checked_path

    for result, reason in ((made_up(refined=False), "not refined"),
                           (made_up(residual=[(1.0, 1.0, ["slew", 0], "cell_rise", 1.0, 2.0)]), "still misses")):
        results.save(result, tmp_path)
        path = cli.write_characterised("dfxtp_1", CORNER, tmp_path)
        assert path == results.library_path(tmp_path, CORNER, CELL, checked=False)
        assert "/unchecked/" in str(path)
        assert path.read_text().startswith("/* UNCHECKED: ")
        assert reason in path.read_text().splitlines()[0]
        # the checked library of an earlier run must not be signed off in place of this one
        assert not checked_path.exists()
