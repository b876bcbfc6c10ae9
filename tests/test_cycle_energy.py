import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from benches import CORNER, bench_in
from test_mapping import stand_in
from reflop.characterise import energy, results, runner
from reflop.characterise.bench import make_bench
from reflop.liberty.reader import read_cell, read_header
from reflop.liberty.writer import write_library
from reflop.mapping import MappingError
from reflop.power import cycle as power

VDD = 1.8
CELL = "dfxtp_1"

AFTER_RISE = power.Case("after_rise", "D", "rise")
AFTER_FALL = power.Case("after_fall", "D", "fall")
HELD = power.Case("held", "D", None, 0)
CASES = [AFTER_RISE, AFTER_FALL, HELD]


# the bound

@pytest.mark.parametrize("value, reference, inside", [
    (104.99e-15, 100e-15, True), (105.01e-15, 100e-15, False),
    (95.01e-15, 100e-15, True), (94.99e-15, 100e-15, False),
    # below 40 fJ the 2 fJ floor holds
    (11.99e-15, 10e-15, True), (12.01e-15, 10e-15, False),
    (8.01e-15, 10e-15, True), (7.99e-15, 10e-15, False),
])
def test_bound_is_five_percent_or_two_femtojoules(value, reference, inside):
    assert power.within_bound(value, reference) is inside


# the deck and its figures, on made-up values

@pytest.fixture(scope="module")
def dfxtp_bench(tmp_path_factory):
    return bench_in(tmp_path_factory, CELL)


def made_up_values(bench, toggles, per_cycle=60e-15, drift=0.0):
    """Echoed figures of a window in which the supply gives per_cycle joules a cycle at vdd."""
    values = {}
    for k in range(power.CYCLES):
        values[f"c{k}_vpwr"] = -(per_cycle + drift * k) / VDD
        values[f"c{k}_vpb"] = 0.0
    for k in range(power.CYCLES + 1):
        values[f"o{k}_q"] = VDD * (k % 2) if toggles else 0.0
    return values


def test_cycle_energy_takes_off_leakage_and_each_rise(dfxtp_bench):
    bench, _ = dfxtp_bench
    found = power.cycle_energy(bench, AFTER_FALL, made_up_values(bench, True), 20e-12)
    # Q rises in every other cycle: 0.5 fF at 1.8 V is 1.62 fJ
    rises = power.CYCLES // 2
    assert found.load == pytest.approx(rises * 1.62e-15, rel=1e-9, abs=0)
    assert found.per_cycle == pytest.approx(60e-15 - 20e-12 * power.PERIOD - rises * 1.62e-15 / power.CYCLES,
                                            rel=1e-9, abs=0)
    held = power.cycle_energy(bench, HELD, made_up_values(bench, False), 20e-12)
    assert held.load == 0.0 and held.per_cycle == pytest.approx(60e-15 - 20e-12 * power.PERIOD, rel=1e-9, abs=0)


def test_output_off_a_rail_fails(dfxtp_bench):
    bench, _ = dfxtp_bench
    values = made_up_values(bench, True)
    values["o3_q"] = 0.03 * VDD
    with pytest.raises(power.CycleError, match="off both rails"):
        power.cycle_energy(bench, AFTER_FALL, values, 0.0)
    values["o3_q"] = 0.009 * VDD
    with pytest.raises(power.CycleError, match="missed a toggle"):
        power.cycle_energy(bench, AFTER_FALL, values, 0.0)


def test_output_pattern_must_follow_the_case(dfxtp_bench):
    bench, _ = dfxtp_bench
    with pytest.raises(power.CycleError, match="switched with D held"):
        power.cycle_energy(bench, HELD, made_up_values(bench, True), 0.0)
    with pytest.raises(power.CycleError, match="missed a toggle"):
        power.cycle_energy(bench, AFTER_RISE, made_up_values(bench, False), 0.0)


def test_start_up_must_be_over(dfxtp_bench):
    bench, _ = dfxtp_bench
    # a tenth of the 3 fJ bound at 60 fJ is 0.3 fJ between the first and the last two cycles
    steady = 0.29e-15 / (power.CYCLES - 2)
    power.cycle_energy(bench, HELD, made_up_values(bench, False, drift=steady), 0.0)
    power.cycle_energy(bench, HELD, made_up_values(bench, False, drift=-steady), 0.0)
    for drift in (0.31e-15 / (power.CYCLES - 2), -0.31e-15 / (power.CYCLES - 2)):
        with pytest.raises(power.CycleError, match="start-up is not over"):
            power.cycle_energy(bench, HELD, made_up_values(bench, False, drift=drift), 0.0)


def test_missing_or_garbled_ngspice_figure_fails(dfxtp_bench, monkeypatch, tmp_path):
    bench, _ = dfxtp_bench
    deck, expect = power.cycle_deck(bench, HELD, 5e-12)
    assert len(expect) == 2 * power.CYCLES + power.CYCLES + 1
    log = "\n".join(f"{runner.RESULT_TAG} {name} 1e-15" for name in expect[1:])
    with pytest.raises(runner.ResultError, match="missing"):
        runner.parse_results(log, expect)
    with pytest.raises(runner.ResultError, match="unparsed"):
        runner.parse_results(log + f"\n{runner.RESULT_TAG} {expect[0]} 1.0e-15fJ", expect)
    failed = runner.Result("cycle", "key", False, {}, "ngspice printed an error")
    monkeypatch.setattr(power.runner, "run_jobs", lambda jobs, work, kind: [failed])
    with pytest.raises(runner.JobError, match="ngspice printed an error"):
        power.measure_cycles(bench, [HELD], 0.0, 5e-12, tmp_path)


def test_deck_moves_data_after_the_named_edge(dfxtp_bench):
    bench, _ = dfxtp_bench
    rise = power.stimulus(bench, AFTER_RISE).splitlines()
    fall = power.stimulus(bench, AFTER_FALL).splitlines()
    held = power.stimulus(bench, HELD).splitlines()
    start = lambda line: float(line.split("pulse(")[1].split()[2])
    assert start(rise[0]) == start(fall[0]) == pytest.approx(power.FIRST_EDGE, rel=1e-6, abs=0)
    assert start(rise[1]) == pytest.approx(power.FIRST_EDGE + power.DATA_DELAY, rel=1e-6, abs=0)
    assert start(fall[1]) == pytest.approx(power.FIRST_EDGE + power.PERIOD / 2 + power.DATA_DELAY, rel=1e-6, abs=0)
    assert held[1] == "vd d 0 0"


def test_case_must_name_every_input(tmp_path_factory):
    bench, _ = bench_in(tmp_path_factory, "dfrtp_4")
    with pytest.raises(power.CycleError, match="missing RESET_B"):
        power.stimulus(bench, AFTER_RISE)
    power.stimulus(bench, dataclasses.replace(AFTER_RISE, levels=(("RESET_B", 1),)))
    with pytest.raises(power.CycleError, match="not a data input"):
        power.stimulus(bench, power.Case("clock", "CLK", "rise", levels=(("RESET_B", 1), ("D", 0))))


def test_step_takes_the_fastest_transition_in_either_order():
    slow = SimpleNamespace(index_1=[1e-11, 1e-10], index_2=[1e-16, 1e-14],
                           values={"rise_transition": [[60e-12] * 2] * 2, "fall_transition": [[50e-12] * 2] * 2})
    fast = SimpleNamespace(index_1=[1e-11, 1e-10], index_2=[1e-16, 1e-14],
                           values={"rise_transition": [[30e-12] * 2] * 2, "fall_transition": [[40e-12] * 2] * 2})
    for timing in ([slow, fast], [fast, slow]):
        assert power.cycle_step(timing) == pytest.approx(3e-12, rel=1e-9, abs=0)
    # a slew below every transition sets the step
    assert power.cycle_step([slow], slew=20e-12) == pytest.approx(2e-12, rel=1e-9, abs=0)
    with pytest.raises(power.CycleError, match="no transition"):
        power.cycle_step([])


# OpenSTA, on the kit's own cell

@pytest.fixture(scope="module")
def kit_library(tmp_path_factory):
    return stand_in(CELL, tmp_path_factory.mktemp("kit"))


def table_at(group, edge, slew, load=None):
    """Value of a power table at a grid point, in the library's unit."""
    table = group.get_groups(edge)[0]
    index_1 = [float(x) for x in table["index_1"][0].value.split(",")]
    values = table.get_array("values")
    row = min(range(len(index_1)), key=lambda k: abs(index_1[k] - slew))
    assert index_1[row] == pytest.approx(slew, rel=1e-6)
    if load is None:
        return float(values[0][row]) if len(values) == 1 else float(values[row][0])
    index_2 = [float(x) for x in table["index_2"][0].value.split(",")]
    column = min(range(len(index_2)), key=lambda k: abs(index_2[k] - load))
    assert index_2[column] == pytest.approx(load, rel=1e-6)
    return float(values[row][column])


def hand_sta_energy(path, activities):
    """Internal energy a cycle as OpenSTA adds it: each pin's transitions a cycle times its mean
    of rise and fall, an output's from its one arc at the case's slew and load; pJ to joules."""
    library = parse_liberty(path.read_text())
    cell = library.get_groups("cell")[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    slew, load = power.SLEW * 1e9, power.LOAD * 1e12
    total = 0.0
    for name, count in activities.items():
        (group,) = pins[name].get_groups("internal_power")
        at_load = load if group["related_pin"] is not None else None
        mean = (table_at(group, "rise_power", slew, at_load) + table_at(group, "fall_power", slew, at_load)) / 2
        total += count * mean * 1e-12
    return total


@pytest.mark.parametrize("case, counts", [(AFTER_RISE, {"CLK": 2, "D": 1, "Q": 1}), (HELD, {"CLK": 2})])
def test_sta_against_a_hand_sum_of_the_tables(dfxtp_bench, kit_library, tmp_path, case, counts):
    bench, _ = dfxtp_bench
    found = power.sta_energy(kit_library, bench, case, tmp_path)
    assert found.activities["CLK"] == pytest.approx((2 / power.PERIOD, 0.5), rel=1e-6, abs=0)
    assert found.activities["Q"][0] == pytest.approx(counts.get("Q", 0) / power.PERIOD, rel=1e-6, abs=1e-9)
    hand = hand_sta_energy(kit_library, counts)
    assert found.per_cycle == pytest.approx(hand, rel=1e-5, abs=0)
    # D counted twice, or the clock once, is far off
    for wrong in ({**counts, "D": counts.get("D", 0) + 2}, {**counts, "CLK": 1}):
        assert abs(hand_sta_energy(kit_library, wrong) / found.per_cycle - 1) > 0.02


POWER_REPORT = """\
reflop: activity dut/CLK 2.00000e+08 0.500 clock
reflop: activity dut/D 1.00000e+08 0.500 propagated
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 8.97738210e-06 8.10000000e-08 1.52740900e-11 9.05839700e-06 dut
reflop: done
"""


def test_power_report_is_read():
    internal, switching, leakage_power = power.parse_power(POWER_REPORT, "log")
    assert (internal, switching, leakage_power) == (8.9773821e-06, 8.1e-08, 1.527409e-11)
    assert power.parse_activities(POWER_REPORT, "log") == {"CLK": (2e8, 0.5), "D": (1e8, 0.5)}


@pytest.mark.parametrize("old, new, message", [
    ("reflop: done\n", "", "did not run to its end"),
    (" dut\n", " other\n", "0 power rows"),
    ("8.97738210e-06", "8.97738210e-06x", "unparsed power row"),
    ("8.97738210e-06", "nan", "unparsed power row"),
    ("8.97738210e-06", "inf", "unparsed power row"),
    ("reflop: done", " 1 2 3 4 dut\nreflop: done", "2 power rows"),
])
def test_garbled_power_report_fails(old, new, message):
    with pytest.raises(power.CycleError, match=message):
        power.parse_power(POWER_REPORT.replace(old, new, 1), "log")


def test_garbled_activity_line_fails():
    with pytest.raises(power.CycleError, match="1 of them parsed"):
        power.parse_activities(POWER_REPORT.replace("1.00000e+08", "often"), "log")
    with pytest.raises(power.CycleError, match="0 activity lines"):
        power.parse_activities("reflop: done\n", "log")


def test_sta_warning_fails(dfxtp_bench, kit_library, tmp_path):
    bench, _ = dfxtp_bench
    # OpenSTA warns of a when on a pin the cell lacks
    text = kit_library.read_text().replace("internal_power () {", 'internal_power () {\n when : "NOPE";', 1)
    changed = tmp_path / kit_library.name
    changed.write_text(text)
    with pytest.raises(MappingError, match="warning or error line"):
        power.sta_energy(changed, bench, HELD, tmp_path / "run")


def test_missing_sta_or_library_fails(dfxtp_bench, kit_library, tmp_path, monkeypatch):
    bench, _ = dfxtp_bench
    with pytest.raises(MappingError):
        power.sta_energy(tmp_path / "none.lib", bench, HELD, tmp_path / "run")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="sta not found"):
        power.sta_energy(kit_library, bench, HELD, tmp_path / "run")


# the written cell: the flow's own results and Liberty under build/, run through OpenSTA and
# against whole cycles in ngspice

BUILD = Path(__file__).resolve().parent.parent / "build"

# sdfxtp_2 and edfxtp_1 with D selected, and with D moving while the flop keeps its own value
SCAN_CASES = [dataclasses.replace(case, levels=(("SCD", 0), ("SCE", 0))) for case in CASES] + [
    power.Case("deselected", "D", "rise", levels=(("SCD", 0), ("SCE", 1)), selected=False)]
ENABLE_CASES = [dataclasses.replace(case, levels=(("DE", 1),)) for case in CASES] + [
    power.Case("deselected", "D", "rise", levels=(("DE", 0),), selected=False)]


def built_cell(tmp_path_factory, name, cases):
    """The flow's stored results and written Liberty of a cell, and its cycles in ngspice."""
    library = results.library_path(BUILD, CORNER, name)
    try:
        result = results.load(name, CORNER, BUILD)
    except results.ResultsError as error:
        pytest.fail(f"{error}; these tests read the flow's results, so make check runs them after the flow")
    if not library.is_file():
        pytest.fail(f"{library} is missing; these tests read the flow's written Liberty")
    work = tmp_path_factory.mktemp(name)
    netlist = BUILD / "netlists" / CORNER / f"{result.cell}.sp"
    bench = make_bench(name, CORNER, netlist, work)
    mean_leakage = sum(item.power for item in result.leakage) / len(result.leakage)
    cycles = power.measure_cycles(bench, cases, mean_leakage, power.cycle_step(result.timing), work)
    return SimpleNamespace(bench=bench, work=work, result=result, library=library, cases=cases,
                           cycles={item.case: item for item in cycles})


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built_cell(tmp_path_factory, CELL, CASES)


@pytest.fixture(scope="module")
def written_scan(tmp_path_factory):
    return built_cell(tmp_path_factory, "sdfxtp_2", SCAN_CASES)


@pytest.fixture(scope="module")
def written_enable(tmp_path_factory):
    return built_cell(tmp_path_factory, "edfxtp_1", ENABLE_CASES)


def sta(written, library, case):
    return power.sta_energy(library, written.bench, case, written.work / "sta" / library.stem).per_cycle


WHOLE_CYCLES = ([("written", case.name) for case in CASES] + [("written_scan", case.name) for case in SCAN_CASES]
                + [("written_enable", case.name) for case in ENABLE_CASES])


@pytest.mark.built
@pytest.mark.parametrize("cell, name", WHOLE_CYCLES, ids=[f"{cell}-{name}" for cell, name in WHOLE_CYCLES])
def test_written_cell_meets_a_whole_cycle_in_ngspice(request, cell, name):
    found = request.getfixturevalue(cell)
    (case,) = [case for case in found.cases if case.name == name]
    ours = sta(found, found.library, case)
    spice = found.cycles[case.name].per_cycle
    assert power.within_bound(ours, spice), (ours * 1e15, spice * 1e15)


@pytest.mark.built
def test_sta_on_the_written_cell_against_a_hand_sum(written):
    found = sta(written, written.library, AFTER_FALL)
    hand = hand_sta_energy(written.library, {"CLK": 2, "D": 1, "Q": 1})
    assert found == pytest.approx(hand, rel=1e-5, abs=0)


def position(axis, value):
    """Index of a grid value; the kit's power index holds 0.05313293 ns where its delay index holds 0.0531329."""
    (k,) = [k for k, item in enumerate(axis) if math.isclose(item, value, rel_tol=1e-5)]
    return k


def edge(table, edge_name, stored, levels, slew=power.SLEW):
    k = position(table.index_1, slew)
    (item,) = [item for item in table.states if item["stored"] == stored and item["levels"] == levels]
    return item[edge_name][k]


def edge_sum(written, clock_fall="fall", data_clock=0):
    """Two cycles of after_fall from the measured events: both whole CLK to Q edges, the clock
    falling with Q and D equal, and D rising on Q = 0 and falling on Q = 1 with the clock at data_clock."""
    clock, data, arc = written.result.energy
    k, j = position(arc.index_1, power.SLEW), position(arc.index_2, power.LOAD)
    total = arc.rise[k][j] + arc.fall[k][j]
    total += edge(clock, clock_fall, 0, {"D": 0}) + edge(clock, clock_fall, 1, {"D": 1})
    total += edge(data, "rise", 0, {"CLK": data_clock}) + edge(data, "fall", 1, {"CLK": data_clock})
    return total / 2


def meets_edges(cycle, edges):
    return abs(cycle - edges) <= energy_share(edges)


def energy_share(reference):
    # half the bound: the measured events ran with other histories than the cycle
    return power.energy_bound(reference) / 2


@pytest.mark.built
def test_whole_cycle_against_the_measured_edges(written):
    cycle = written.cycles["after_fall"].per_cycle
    edges = edge_sum(written)
    assert meets_edges(cycle, edges), (cycle * 1e15, edges * 1e15)
    for wrong in (2 * edges, edges / 2, edge_sum(written, clock_fall="rise"), edge_sum(written, data_clock=1)):
        assert not meets_edges(cycle, wrong), (cycle * 1e15, wrong * 1e15)

    clock = written.result.energy[0]
    held = written.cycles["held"].per_cycle
    edges = edge(clock, "rise", 0, {"D": 0}) + edge(clock, "fall", 0, {"D": 0})
    assert meets_edges(held, edges), (held * 1e15, edges * 1e15)
    for wrong in (2 * edges, edges / 2):
        assert not meets_edges(held, wrong)


# 61.8 fF on dfxtp_1's power grid, where the load takes 200 fJ from the supply on each rise of Q
HEAVY_LOAD_INDEX = 5
DATA_AFTER_RISE_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed in signoff/pending as reflop:energy:data_after_clock_rise: a D that moves while "
           "CLK is high is charged as if the master were open, and the cycle in which Q rises "
           "draws 5.2 fJ more than the tables give")


@pytest.fixture(scope="module")
def heavy(written):
    load = written.result.energy[2].index_2[HEAVY_LOAD_INDEX]
    cases = [dataclasses.replace(case, name=f"{case.name}_heavy", load=load) for case in (AFTER_FALL, AFTER_RISE)]
    mean_leakage = sum(item.power for item in written.result.leakage) / len(written.result.leakage)
    found = power.measure_cycles(written.bench, cases, mean_leakage,
                                 power.cycle_step(written.result.timing, load=load), written.work)
    return {case.name: (case, item) for case, item in zip(cases, found)}


def cycle_sums(tables, load):
    """Internal energy of a cycle in which Q rises and of one in which it falls, from the written tables.

    D moves once in each cycle after the edge that stored it, so a cycle in which Q rises holds the fall of D.
    """
    clock, data, arc = tables
    pin, k, j = position(clock.index_1, power.SLEW), position(arc.index_1, power.SLEW), position(arc.index_2, load)
    clock_edges = clock.rise[pin][0] + clock.fall[pin][0]
    return clock_edges + arc.rise[k][j] + data.fall[pin][0], clock_edges + arc.fall[k][j] + data.rise[pin][0]


@pytest.fixture(scope="module")
def heavy_cycles(written, heavy):
    """Mean energy of the cycles in which Q rises and falls, in ngspice and from the written tables.

    A wrong count of rises fails through pytest.fail, not an assert, so that the listed miss cannot hide it.
    """
    tables = energy.library_tables(read_cell(CORNER, CELL), written.result.energy)
    cycles = {}
    for name, (case, found) in heavy.items():
        seen = found.levels["Q"]
        rising = [value for k, value in enumerate(found.cycles) if seen[k] == 0]
        falling = [value for k, value in enumerate(found.cycles) if seen[k] == 1]
        if not len(rising) == len(falling) == power.CYCLES // 2:
            pytest.fail(f"{name}: Q rose in {len(rising)} and fell in {len(falling)} cycles, "
                        f"where it must do each in {power.CYCLES // 2}")
        measured = (sum(rising) / len(rising), sum(falling) / len(falling))
        cycles[name] = SimpleNamespace(load=case.load, measured=measured, expected=cycle_sums(tables, case.load))
    return cycles


@pytest.mark.built
@pytest.mark.parametrize("name", ["after_fall_heavy", "after_rise_heavy"])
def test_heavy_load_is_charged_on_the_rise_of_q(heavy_cycles, name):
    found = heavy_cycles[name]
    # the load's C V^2 taken off the fall of Q instead of its rise would be far off
    charge = found.load * VDD ** 2
    assert not power.within_bound(found.expected[0] + charge, found.measured[0])
    assert not power.within_bound(found.expected[1] - charge, found.measured[1])


HEAVY_CYCLES = [("after_fall_heavy", "rise"), ("after_fall_heavy", "fall"),
                pytest.param("after_rise_heavy", "rise", marks=DATA_AFTER_RISE_MISS), ("after_rise_heavy", "fall")]


@pytest.mark.built
@pytest.mark.parametrize("name, edge", HEAVY_CYCLES)
def test_cycles_at_a_heavy_load_against_the_written_tables(heavy_cycles, name, edge):
    found = heavy_cycles[name]
    k = ("rise", "fall").index(edge)
    table, spice = found.expected[k], found.measured[k]
    assert power.within_bound(table, spice), (table * 1e15, spice * 1e15)


def when_split(tables):
    """The clock's own table in two parts by whether the edge moves Q, and nothing in the arc."""
    clock, data, arc = tables
    j = position(arc.index_2, power.LOAD)
    moves_q = [[(arc.rise[k][j] + arc.fall[k][j]) / 2] for k in range(len(arc.index_1))]
    nothing = [[0.0] * len(row) for row in arc.rise]
    return [dataclasses.replace(clock, when="D&!Q | !D&Q", rise=moves_q),
            dataclasses.replace(clock, when="D&Q | !D&!Q"), data,
            dataclasses.replace(arc, rise=nothing, fall=nothing)]


@pytest.mark.built
def test_adopted_convention_has_the_least_worst_error(written, capsys):
    kit_cell, header = read_cell(CORNER, CELL), read_header(CORNER)
    measured = written.result.energy
    conventions = {
        "whole edge in the arc": measured,
        "arc less the clock's own energy": energy.arcs_less_own_energy(kit_cell, measured),
        "clock split by when": when_split(measured),
        "as written": energy.library_tables(kit_cell, measured),
    }
    worst = {}
    lines = []
    for name, tables in conventions.items():
        path = write_library(written.work / "conventions" / f"{len(worst)}.lib", "reflop_convention", header,
                             [(kit_cell, dataclasses.replace(written.result, energy=tables))], name)
        errors = []
        for case in CASES:
            ours, spice = sta(written, path, case), written.cycles[case.name].per_cycle
            errors.append((ours - spice) / spice)
            lines.append(f"{name} | {case.name} | {ours * 1e15:.2f} | {spice * 1e15:.2f} | {errors[-1]:+.1%}")
        worst[name] = max(abs(error) for error in errors)
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    assert min(worst, key=worst.get) == "as written", worst
