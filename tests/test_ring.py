"""reflop ring: the ring and chain netlists, the OpenSTA figures worked by hand, the ngspice picks."""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import CORNER
from reflop import cli
from reflop.liberty.reader import read_cell
from reflop.ring import check, circuit, timing, transient
from reflop.ring.circuit import RingError

CASES = Path(__file__).resolve().parent / "cases" / "ring"
BUILD = Path(__file__).resolve().parent.parent / "build"
INVERTER_LIBERTY = CASES / "inv_2.lib"
FLOP_LIBERTY = CASES / "dfxtp_1.lib"
LATCH_LIBERTY = CASES / "dlxtp_1.lib"
VDD = 1.8

# the stand-ins' 2 x 2 tables: rows by input slew (ns), columns by load (pF)
SLEWS = (0.01, 0.1)
LOADS = (0.002, 0.01)
INVERTER = {
    "cell_rise": ((0.030, 0.060), (0.045, 0.080)),
    "rise_transition": ((0.020, 0.060), (0.030, 0.075)),
    "cell_fall": ((0.025, 0.050), (0.040, 0.070)),
    "fall_transition": ((0.015, 0.045), (0.028, 0.060)),
}
FLOP = {
    "cell_rise": ((0.300, 0.340), (0.320, 0.370)),
    "rise_transition": ((0.040, 0.080), (0.045, 0.090)),
    "cell_fall": ((0.280, 0.310), (0.300, 0.340)),
    "fall_transition": ((0.030, 0.060), (0.034, 0.066)),
}
LATCH_DATA = {
    "cell_rise": ((0.250, 0.290), (0.270, 0.320)),
    "cell_fall": ((0.200, 0.230), (0.215, 0.255)),
}
LATCH_GATE = {
    "rise_transition": ((0.038, 0.078), (0.044, 0.088)),
    "fall_transition": ((0.027, 0.057), (0.032, 0.066)),
}
INVERTER_INPUT = 0.004              # pF
FLOP_CLOCK = 0.002
FLOP_DATA = 0.0015
LATCH_DATA_PIN = 0.003
START = 0.0531329                   # ns, timing.START_SLEW


def lookup(table, slew, load):
    """Bilinear in both axes, and linear past the ends, as OpenSTA reads a 2 x 2 table."""
    t = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    u = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    (a, b), (c, d) = table
    return (1 - t) * (1 - u) * a + (1 - t) * u * b + t * (1 - u) * c + t * u * d


def inside(value, axis):
    return axis[0] < value < axis[1]


# a ring of three stand-in stages, worked by hand

STAGE_LOAD = INVERTER_INPUT + FLOP_CLOCK


def out_slews(rise, fall, load=STAGE_LOAD):
    """Slews at out, in ns: a fall at cut rises there after three stages, a rise falls."""
    rising = lookup(INVERTER["rise_transition"], fall, load)
    rising = lookup(INVERTER["fall_transition"], rising, load)
    rising = lookup(INVERTER["rise_transition"], rising, load)
    falling = lookup(INVERTER["fall_transition"], rise, load)
    falling = lookup(INVERTER["rise_transition"], falling, load)
    falling = lookup(INVERTER["fall_transition"], falling, load)
    return rising, falling


def traversals(rise, fall, load=STAGE_LOAD):
    """(rise, fall) traversal in ns from slews rise and fall at cut."""
    first = lookup(INVERTER["fall_transition"], rise, load)
    second = lookup(INVERTER["rise_transition"], first, load)
    rising = (lookup(INVERTER["cell_fall"], rise, load) + lookup(INVERTER["cell_rise"], first, load)
              + lookup(INVERTER["cell_fall"], second, load))
    first = lookup(INVERTER["rise_transition"], fall, load)
    second = lookup(INVERTER["fall_transition"], first, load)
    falling = (lookup(INVERTER["cell_rise"], fall, load) + lookup(INVERTER["cell_fall"], first, load)
               + lookup(INVERTER["cell_rise"], second, load))
    return rising, falling


def settled(tolerance=1e-4, limit=20):
    """(iterations, rise, fall) of the Tcl's iteration, with the six decimals that OpenSTA prints; the ring is
    timed at the slews of the last iteration."""
    rise = fall = START
    for iteration in range(1, limit + 1):
        next_rise, next_fall = (round(value, 6) for value in out_slews(rise, fall))
        if abs(next_rise - rise) < tolerance and abs(next_fall - fall) < tolerance:
            return iteration, next_rise, next_fall
        rise, fall = next_rise, next_fall
    return None


def fixed_point():
    rise = fall = START
    for _ in range(200):
        rise, fall = out_slews(rise, fall)
    return rise, fall


@pytest.fixture(scope="module")
def flop():
    return read_cell(FLOP_LIBERTY, "dfxtp_1")


@pytest.fixture(scope="module")
def stand_in_ring(flop, tmp_path_factory):
    levels, _ = circuit.hold_levels(flop)
    return timing.ring_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, levels, 3, tmp_path_factory.mktemp("sta"))


def test_ring_period_in_opensta_against_a_hand_calculation(stand_in_ring):
    rise, fall = fixed_point()
    assert inside(rise, SLEWS) and inside(fall, SLEWS) and inside(STAGE_LOAD, LOADS)
    assert rise != pytest.approx(fall, abs=1e-3)

    iterations, set_rise, set_fall = settled()
    assert len(stand_in_ring.slews) == iterations
    assert stand_in_ring.slews[-1] == pytest.approx((set_rise * 1e-9, set_fall * 1e-9), abs=1e-15)
    rising, falling = traversals(set_rise, set_fall)
    assert stand_in_ring.rise == pytest.approx(rising * 1e-9, abs=3e-15)
    assert stand_in_ring.fall == pytest.approx(falling * 1e-9, abs=3e-15)
    assert stand_in_ring.period == pytest.approx(sum(traversals(rise, fall)) * 1e-9, abs=0.002e-12)


def test_ring_energy_in_opensta_against_a_hand_calculation(stand_in_ring):
    period = stand_in_ring.period
    # internal rise and fall energy of Y, C V^2 of the 6 fF it drives, and leakage
    inverter = (1.0e-15 + 0.8e-15) + STAGE_LOAD * 1e-12 * VDD ** 2 + 0.05e-9 * period
    load = (3.0e-15 + 2.0e-15) + 0.2e-9 * period
    assert stand_in_ring.energy("stage") / 3 == pytest.approx(inverter, rel=1e-6)
    assert stand_in_ring.energy("load") / 3 == pytest.approx(load, rel=1e-6)


def test_slew_iteration_limit(flop, tmp_path):
    iterations, _, _ = settled()
    assert iterations > 1
    levels, _ = circuit.hold_levels(flop)
    found = timing.ring_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, levels, 3, tmp_path / "enough",
                               iterations=iterations)
    assert len(found.slews) == iterations
    with pytest.raises(RingError, match=f"did not settle to 0.1 ps in {iterations - 1} iterations"):
        timing.ring_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, levels, 3, tmp_path / "short",
                           iterations=iterations - 1)


@pytest.mark.parametrize("start, larger", [(START, "fall"), (0.02, "rise")])
def test_slew_tolerance_just_either_side_of_the_first_change(flop, tmp_path, start, larger):
    changes = [abs(round(value, 6) - start) for value in out_slews(start, start)]
    assert ("rise", "fall")[changes.index(max(changes))] == larger
    levels, _ = circuit.hold_levels(flop)
    wide = timing.ring_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, levels, 3, tmp_path / "wide",
                              tolerance=(max(changes) + 0.0005) * 1e-9, slew=start * 1e-9)
    narrow = timing.ring_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, levels, 3, tmp_path / "narrow",
                                tolerance=(max(changes) - 0.0005) * 1e-9, slew=start * 1e-9)
    assert len(wide.slews) == 1
    assert len(narrow.slews) == 2


# chains of the stand-ins, worked by hand

def test_divider_in_opensta_against_a_hand_calculation(flop, tmp_path):
    plan = circuit.chain_of(flop)
    assert (plan.kind, plan.input, plan.output, plan.feedback) == ("divider", "CLK", "Q", "D")
    found = timing.chain_timing([INVERTER_LIBERTY, FLOP_LIBERTY], flop, plan, 2, tmp_path)

    # every Q drives the next stage's CLK and its own feedback inverter
    load = FLOP_CLOCK + INVERTER_INPUT
    second = lookup(FLOP["rise_transition"], START, load)
    assert inside(second, SLEWS) and inside(load, LOADS)
    first = lookup(FLOP["cell_rise"], START, load)
    assert found.rise == pytest.approx((first + lookup(FLOP["cell_rise"], second, load)) * 1e-9, abs=3e-15)
    assert found.fall == pytest.approx((first + lookup(FLOP["cell_fall"], second, load)) * 1e-9, abs=3e-15)


def test_latch_chain_from_report_dcalc_against_a_hand_calculation(tmp_path):
    latch = read_cell(LATCH_LIBERTY, "dlxtp_1")
    plan = circuit.chain_of(latch)
    assert (plan.kind, plan.input, plan.output, plan.levels) == ("latches", "D", "Q", {"GATE": 1})
    found = timing.chain_timing([INVERTER_LIBERTY, LATCH_LIBERTY], latch, plan, 2, tmp_path)

    load = LATCH_DATA_PIN
    assert found.stages["rise"][0] == pytest.approx(lookup(LATCH_DATA["cell_rise"], START, load) * 1e-9, abs=2e-15)
    assert found.stages["fall"][0] == pytest.approx(lookup(LATCH_DATA["cell_fall"], START, load) * 1e-9, abs=2e-15)

    # OpenSTA carries no slew through a latch's D to Q arc: the slew at the next D is the one the GATE arc
    # gives at the tied GATE's ideal edge, past the table's first slew
    for edge in ("rise", "fall"):
        slew = lookup(LATCH_GATE[f"{edge}_transition"], 0.0, load)
        second = lookup(LATCH_DATA[f"cell_{edge}"], slew, load)
        assert found.stages[edge][1] == pytest.approx(second * 1e-9, abs=2e-15)
        assert getattr(found, edge) == pytest.approx(sum(found.stages[edge]), abs=1e-18)


def test_opensta_warning_fails(flop, tmp_path):
    garbled = tmp_path / "inv_2.lib"
    text = INVERTER_LIBERTY.read_text()
    shortened = re.sub(r'values\("0\.030, 0\.060", \\\n\s*"0\.045, 0\.080"\);', 'values("0.030, 0.060");', text)
    assert shortened != text
    garbled.write_text(shortened)
    levels, _ = circuit.hold_levels(flop)
    with pytest.raises(RingError, match="OpenSTA.*warning or error"):
        timing.ring_timing([garbled, FLOP_LIBERTY], flop, levels, 3, tmp_path / "sta")


# the netlists

def test_ring_netlist(flop):
    levels, stored = circuit.hold_levels(flop)
    assert (levels, stored) == ({"D": 0}, 0)
    closed = circuit.ring(flop, levels, 5)
    stages = [item for item in closed.instances if item.cell == circuit.INVERTER]
    loads = [item for item in closed.instances if item.cell == flop.name]
    assert [item.pins for item in stages] == [{"A": f"n{(k - 1) % 5}", "Y": f"n{k}"} for k in range(5)]
    assert [item.pins["CLK"] for item in loads] == [f"n{k}" for k in range(5)]
    assert {item.pins["D"] for item in loads} == {circuit.TIED_LOW}
    assert closed.inputs == [] and closed.outputs == []

    opened = circuit.ring(flop, levels, 3, opened=True)
    assert (opened.inputs, opened.outputs) == (["cut", circuit.TIED_LOW], ["out"])
    text = circuit.verilog(opened)
    assert "sky130_fd_sc_hd__inv_2 stage0 (.A(cut), .Y(n0));" in text
    assert "sky130_fd_sc_hd__inv_2 stage2 (.A(n1), .Y(out));" in text
    assert "sky130_fd_sc_hd__dfxtp_1 load2 (.D(tie_low), .CLK(out), .Q(q2_q));" in text
    assert "sky130_fd_sc_hd__inv_2 closing (.A(out), .Y(closing_y));" in text


def test_spice_instances_follow_the_port_order(flop):
    inverter = read_cell(INVERTER_LIBERTY, "inv_2")
    ring = circuit.ring(flop, {"D": 1}, 3)
    ports = {flop.name: ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
             inverter.name: ("A", "VGND", "VNB", "VPB", "VPWR", "Y")}
    supplies = {cell.name: {"VGND": False, "VNB": False, "VPB": True, "VPWR": True} for cell in (flop, inverter)}
    lines = circuit.spice(ring, ports, supplies).splitlines()
    assert lines[0] == "xstage0 n2 0 0 vdd_ring vdd_ring n0 sky130_fd_sc_hd__inv_2"
    assert lines[1] == "xload0 n0 high 0 0 vdd_load vdd_load q0_q sky130_fd_sc_hd__dfxtp_1"
    ports[flop.name] += ("SCE",)
    with pytest.raises(RingError, match="port SCE"):
        circuit.spice(ring, ports, supplies)


@pytest.mark.parametrize("cell, levels, stored", [
    ("dfxtp_1", {"D": 0}, 0),
    ("dfrtp_4", {"D": 0, "RESET_B": 1}, 0),
    ("sdfxtp_2", {"D": 0, "SCD": 0, "SCE": 0}, 0),
    ("edfxtp_1", {"D": 0, "DE": 0}, 0),
    ("dlxtp_1", {"D": 0}, 0),
    ("dlclkp_2", {"GATE": 0}, 0),
])
def test_ring_loads_hold_their_output(cell, levels, stored):
    assert circuit.hold_levels(read_cell(CORNER, cell)) == (levels, stored)


@pytest.mark.parametrize("cell, kind, through, levels", [
    ("dfxtp_1", "divider", ("CLK", "Q"), {}),
    ("dfrtp_4", "divider", ("CLK", "Q"), {"RESET_B": 1}),
    ("sdfxtp_2", "divider", ("CLK", "Q"), {"SCD": 0, "SCE": 0}),
    ("edfxtp_1", "divider", ("CLK", "Q"), {"DE": 1}),
    ("dlxtp_1", "latches", ("D", "Q"), {"GATE": 1}),
    ("dlclkp_2", "gates", ("CLK", "GCLK"), {"GATE": 1}),
])
def test_chain_of_each_kind(cell, kind, through, levels):
    plan = circuit.chain_of(read_cell(CORNER, cell))
    assert (plan.kind, (plan.input, plan.output), plan.levels) == (kind, through, levels)


def test_chain_netlist_loads_the_last_stage_as_the_others(flop):
    chain = circuit.chain(flop, circuit.chain_of(flop), 3)
    clocks = {item.name: item.pins["CLK"] for item in chain.instances if item.cell == flop.name}
    assert clocks == {"stage0": "start", "stage1": "c1", "stage2": "c2", "closing": "finish"}
    feedback = {item.pins["A"]: item.pins["Y"] for item in chain.instances if item.cell == circuit.INVERTER}
    assert feedback == {"c1": "stage0_d", "c2": "stage1_d", "finish": "stage2_d", "tail": "closing_d"}


def test_cell_without_a_clock_pin_fails():
    with pytest.raises(RingError, match="no clock pin"):
        circuit.hold_levels(read_cell(INVERTER_LIBERTY, "inv_2"))
    with pytest.raises(RingError, match="no clock pin"):
        circuit.chain_of(read_cell(INVERTER_LIBERTY, "inv_2"))


# stage counts

@pytest.mark.parametrize("stages, allowed", [(1, False), (2, False), (3, True), (4, False), (5, True), (11, True)])
def test_ring_stage_count(stages, allowed):
    if allowed:
        check.check_stages(stages)
    else:
        with pytest.raises(RingError, match="odd count of stages, 3 or more"):
            check.check_stages(stages)


@pytest.mark.parametrize("kind, stages, allowed", [
    ("latches", 1, False), ("latches", 2, True), ("divider", 8, True), ("divider", 9, False), ("gates", 9, True)])
def test_chain_stage_count(kind, stages, allowed):
    plan = circuit.Chain(kind, "CLK", "Q", {})
    if allowed:
        check.check_chain_stages(plan, stages)
    else:
        with pytest.raises(RingError, match="stages"):
            check.check_chain_stages(plan, stages)


# ngspice figures on made-up waveforms

def rising_edges(periods, first=1e-9):
    return list(first + np.concatenate(([0.0], np.cumsum(periods))))


def counted(periods):
    """Made-up periods: start-up cycles far off, then the counted ones, then one more far off."""
    return [2e-9, 0.5e-9, 1.5e-9, 0.7e-9][:transient.START_CYCLES] + list(periods) + [3e-9]


def test_period_is_taken_over_the_counted_cycles_only():
    periods = [1.0e-9] * transient.COUNTED_CYCLES
    periods[2] = 1.004e-9
    mean, spread, found = transient.ring_period(rising_edges(counted(periods)), "ring")
    assert mean == pytest.approx(np.mean(periods), rel=1e-12)
    assert spread == pytest.approx(0.004e-9 / np.mean(periods), rel=1e-9)
    assert found == pytest.approx(periods, rel=1e-12)


@pytest.mark.parametrize("longest_first", [True, False])
@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_spread_just_either_side_of_one_percent(longest_first, share, passes):
    # one cycle longer by the share of the mean that it makes
    periods = [1.0e-9] * transient.COUNTED_CYCLES
    periods[0 if longest_first else -1] = 1.0e-9 + share * 1.0e-9 / (1 - share / transient.COUNTED_CYCLES)
    edges = rising_edges(counted(periods))
    if passes:
        assert transient.ring_period(edges, "ring")[1] == pytest.approx(share, rel=1e-6)
        return
    longest = transient.START_CYCLES + (1 if longest_first else transient.COUNTED_CYCLES)
    shortest = transient.START_CYCLES + (2 if longest_first else 1)
    pattern = rf"spread by 1\.010%.*cycle {longest} 1010\.\d+ ps, cycle {shortest} 1000\.000"
    with pytest.raises(RingError, match=pattern):
        transient.ring_period(edges, "ring")


def test_a_ring_short_of_edges_fails():
    edges = rising_edges([1e-9] * (transient.START_CYCLES + transient.COUNTED_CYCLES))
    assert len(edges) == transient.START_CYCLES + transient.COUNTED_CYCLES + 1
    transient.ring_period(edges, "ring")
    with pytest.raises(RingError, match="does not oscillate"):
        transient.ring_period(edges[:-1], "ring")


def test_crossings_are_interpolated_and_carry_their_edge():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.4, 1.4, 1.8, 0.0])
    assert transient.crossings(times, values, 0.9) == [(1.5, "rise"), (3.5, "fall")]


def test_window_charge_interpolates_its_ends():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([-1.0, -1.0, -3.0, -3.0])
    # -1 from 0.5 to 1, a ramp from -1 to -2 to 1.5
    assert transient.window_charge(times, current, 0.5, 1.5) == pytest.approx(-0.5 - 0.75)
    with pytest.raises(RingError, match="not inside the transient"):
        transient.window_charge(times, current, 0.5, 3.5)


def ramp_waves(moments):
    """Waveforms of start, c1 and finish rising through 0.9 V at the moments given, each 0.2 ns long."""
    times = np.linspace(0, 10e-9, 10001)
    waves = {"time": times}
    for net, moment in moments.items():
        waves[f"v({net})"] = np.clip((times - moment) / 0.2e-9 + 0.5, 0, 1) * VDD
    return waves


def test_path_delay_walks_back_through_every_stage():
    waves = ramp_waves({"start": 2e-9, "c1": 2.3e-9, "finish": 2.7e-9})
    delay, moments = transient.path_delay(waves, ["start", "c1", "finish"], ["rise", "rise"], [0.9] * 3, "rise",
                                          1e-9, "chain")
    assert delay == pytest.approx(0.7e-9, abs=1e-15)
    assert moments == pytest.approx([2e-9, 2.3e-9, 2.7e-9], abs=1e-15)


def test_path_delay_fails_where_a_stage_did_not_take_the_edge():
    waves = ramp_waves({"start": 2e-9, "c1": 2.3e-9, "finish": 2.7e-9})
    waves["v(c1)"] = VDD - waves["v(c1)"]
    with pytest.raises(RingError, match="c1 shows a fall where a rise was expected"):
        transient.path_delay(waves, ["start", "c1", "finish"], ["rise", "rise"], [0.9] * 3, "rise", 1e-9, "chain")
    with pytest.raises(RingError, match="finish has no rise edge after 3.000 ns"):
        transient.path_delay(waves, ["start", "c1", "finish"], ["rise", "rise"], [0.9] * 3, "rise", 3e-9, "chain")


@pytest.mark.parametrize("rise, fall", [(1e-9, 0.4e-9), (0.4e-9, 1e-9)])
def test_chain_width_follows_the_slower_edge(rise, fall):
    assert transient.chain_width(rise, fall) == pytest.approx(transient.SLOWER * 1e-9)
    assert transient.chain_width(rise / 10, fall / 10) == transient.CHAIN_SETTLE


@pytest.mark.parametrize("delays, stage", [
    ((0.1e-9, 0.5001e-9), 1), ((0.5001e-9, 0.1e-9), 0), ((0.4999e-9, 0.1e-9), None)])
def test_every_stage_must_take_under_half_the_width(delays, stage):
    moments = list(np.cumsum((1e-9,) + delays))
    if stage is None:
        assert transient.stage_delays(moments, 1e-9, "chain") == pytest.approx(list(delays), abs=1e-18)
        return
    with pytest.raises(RingError, match=f"stage {stage} took 500.1 ps"):
        transient.stage_delays(moments, 1e-9, "chain")


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    (" time v(n0)\n 0 0\n 1 x\n 2 1\n", "not a row of numbers"),
    (" time v(n0)\n 0 0\n 1\n 2 1\n", "not a full table"),
    (" time v(n0)\n 0 0\n 1 nan\n 2 1\n", "not finite"),
    (" time v(n0)\n 0 0\n 2 1\n 1 1\n", "not a rising time"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(RingError, match=message):
        transient.read_waves(path)
    with pytest.raises(RingError, match="is missing"):
        transient.read_waves(tmp_path / "none.txt")


# OpenSTA logs

RING_LOG = """reflop: slew 1 0.0531329 0.0531329 0.043555 0.035244
reflop: slew 2 0.043555 0.035244 0.043555 0.035244
reflop: traversal rise 0.137943
reflop: traversal fall 0.143826
 6.38821211e-06 6.89926892e-05 5.00000007e-11 7.53809014e-05 stage0
 1.77450329e-05 0.00000000e+00 2.00000003e-10 1.77452329e-05 load0
reflop: done
"""


def test_ring_log_is_read():
    found = timing.parse_ring(RING_LOG, 1, "log")
    assert (found.rise, found.fall) == pytest.approx((0.137943e-9, 0.143826e-9), abs=1e-18)
    assert [value for pair in found.slews for value in pair] == pytest.approx([0.043555e-9, 0.035244e-9] * 2,
                                                                              abs=1e-18)
    assert found.energy("load") == pytest.approx((1.77450329e-05 + 2.00000003e-10) * found.period, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (("reflop: traversal fall 0.143826\n", ""), "no converged slew or traversal"),
    (("0.143826", "0.14x826"), "unparsed figure"),
    ((" load0\n", " load1\n"), "rows for 2 of the 2"),
    (("load0\n", "load0\n 1e-6 0 0 1e-6 load0\n"), "two power rows for load0"),
    (("reflop: traversal", "reflop: slew not settled after 2 iterations\nreflop: traversal"), "did not settle"),
])
def test_garbled_ring_log_fails(change, message):
    with pytest.raises(RingError, match=message):
        timing.parse_ring(RING_LOG.replace(*change, 1), 1, "log")


PATH_LOG = """reflop: path {edge}
   6.0    0.05    0.30    0.30 ^ stage0/Q (sky130_fd_sc_hd__dfxtp_1)
                  0.05    0.00    0.30 ^ stage1/CLK (sky130_fd_sc_hd__dfxtp_1)
   6.0    0.05    0.30    0.60 {mark} stage1/Q (sky130_fd_sc_hd__dfxtp_1)
                  0.05    0.00    0.60 {mark} finish (out)
reflop: arrival {edge} 0.600000
"""


def test_chain_path_must_pass_every_stage_with_its_edge():
    plan = circuit.Chain("divider", "CLK", "Q", {}, "D")
    text = PATH_LOG.format(edge="rise", mark="^") + PATH_LOG.format(edge="fall", mark="v") + "reflop: done\n"
    found = timing.parse_paths(text, plan, 2, "log")
    assert (found.rise, found.fall) == pytest.approx((0.6e-9, 0.6e-9), abs=1e-18)
    with pytest.raises(RingError, match="the fall path passes"):
        timing.parse_paths(text.replace("v stage1/Q", "^ stage1/Q"), plan, 2, "log")
    with pytest.raises(RingError, match="the rise path passes"):
        timing.parse_paths(text.replace("^ stage0/Q", "v stage0/Q", 1), plan, 2, "log")
    with pytest.raises(RingError, match="unparsed figure"):
        timing.parse_paths(text.replace("arrival fall 0.600000", "arrival fall 0.6x"), plan, 2, "log")
    with pytest.raises(RingError, match="no fall path"):
        timing.parse_paths(PATH_LOG.format(edge="rise", mark="^"), plan, 2, "log")


DCALC_LOG = """reflop: stage {k}
D ^ -> Q ^
Delay = 0.300000
Slew = 0.040000
D v -> Q v
Delay = 0.200000
Slew = 0.030000
"""


def test_latch_sum_needs_every_stage_and_edge():
    plan = circuit.Chain("latches", "D", "Q", {"GATE": 1})
    text = DCALC_LOG.format(k=0) + DCALC_LOG.format(k=1).replace("0.300000", "0.310000")
    found = timing.parse_dcalc(text, plan, 2, "log")
    assert (found.rise, found.fall) == pytest.approx((0.61e-9, 0.4e-9), abs=1e-18)
    with pytest.raises(RingError, match="no report_dcalc of stage 1"):
        timing.parse_dcalc(DCALC_LOG.format(k=0), plan, 2, "log")
    with pytest.raises(RingError, match="no D v -> Q v delay"):
        timing.parse_dcalc(text.replace("D v -> Q v", "D v -> Q ^"), plan, 2, "log")


# the inputs of the command

@pytest.fixture
def work(tmp_path):
    """A work folder with the stand-in inv_2 where the characterised one goes, and netlists of both."""
    folder = tmp_path / "work"
    library = folder / "lib" / "characterised" / CORNER
    netlists = folder / "netlists" / CORNER
    library.mkdir(parents=True)
    netlists.mkdir(parents=True)
    shutil.copy(INVERTER_LIBERTY, library / "sky130_fd_sc_hd__inv_2.lib")
    for name in ("inv_2", "dfxtp_1"):
        (netlists / f"sky130_fd_sc_hd__{name}.sp").write_text(f"* stand-in\n.subckt sky130_fd_sc_hd__{name}\n.ends\n")
    return folder


def test_inputs_found_where_the_flow_writes_them(work):
    variant = check.variant_inputs(FLOP_LIBERTY, CORNER, work)
    assert variant.netlist == work / "netlists" / CORNER / "sky130_fd_sc_hd__dfxtp_1.sp"
    assert variant.libraries == [work / "lib" / "characterised" / CORNER / "sky130_fd_sc_hd__inv_2.lib", FLOP_LIBERTY]
    assert variant.kit.name == "sky130_fd_sc_hd__dfxtp_1"


def test_netlist_beside_a_predicted_liberty_comes_first(work, tmp_path):
    predicted = tmp_path / "sky130_fd_sc_hd__dfxtp_1__c121_m166_s124_o099.lib"
    predicted.write_text(FLOP_LIBERTY.read_text().replace('cell ("sky130_fd_sc_hd__dfxtp_1")',
                                                          f'cell ("{predicted.stem}")'))
    predicted.with_suffix(".sp").write_text("* stand-in\n")
    variant = check.variant_inputs(predicted, CORNER, work)
    assert variant.netlist == predicted.with_suffix(".sp")
    assert variant.kit.name == "sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.parametrize("name, message", [
    ("missing", "variant Liberty not found"),
    ("no clock", "no clock pin"),
    ("cut short", "cut short"),
    ("other corner", "not for corner tt_025C_1v80"),
    ("two cells", "holds 2 cells"),
    ("not the kit's", "not a sky130_fd_sc_hd cell"),
])
def test_bad_variant_liberty_fails(work, tmp_path, name, message):
    text = FLOP_LIBERTY.read_text()
    liberty = tmp_path / "variant.lib"
    if name == "no clock":
        liberty = INVERTER_LIBERTY
    elif name == "cut short":
        liberty.write_text(text[:len(text) // 2])
    elif name == "other corner":
        liberty.write_text(text.replace("reflop_dfxtp_1_tt_025C_1v80", "reflop_dfxtp_1_ss_100C_1v60"))
    elif name == "two cells":
        cell = text[text.index("    cell ("):text.rindex("}")]
        second = cell.replace("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2")
        liberty.write_text(text[:text.rindex("}")] + second + "}\n")
    elif name == "not the kit's":
        liberty.write_text(text.replace("sky130_fd_sc_hd__dfxtp_1", "nokit__dfxtp_1"))
    with pytest.raises(RingError, match=message):
        check.variant_inputs(liberty, CORNER, work)


def test_missing_netlists_and_inverter_fail(work):
    (work / "netlists" / CORNER / "sky130_fd_sc_hd__dfxtp_1.sp").unlink()
    with pytest.raises(RingError, match="netlist of sky130_fd_sc_hd__dfxtp_1 not found.*give --netlist"):
        check.variant_inputs(FLOP_LIBERTY, CORNER, work)
    with pytest.raises(RingError, match="netlist of sky130_fd_sc_hd__dfxtp_1 not found: /nowhere.sp$"):
        check.variant_inputs(FLOP_LIBERTY, CORNER, work, netlist=Path("/nowhere.sp"))
    (work / "lib" / "characterised" / CORNER / "sky130_fd_sc_hd__inv_2.lib").unlink()
    with pytest.raises(RingError, match="characterised inv_2 Liberty not found.*characterise --cells inv_2"):
        check.variant_inputs(FLOP_LIBERTY, CORNER, work, netlist=FLOP_LIBERTY)


@pytest.mark.parametrize("arguments, message", [
    (["--stages", "4"], "odd count of stages"),
    (["--stages", "1"], "odd count of stages"),
    (["--stages", "1", "--chain"], "2 stages or more"),
])
def test_command_refuses_a_stage_count(work, capsys, arguments, message):
    assert cli.main(["ring", "--variant", str(FLOP_LIBERTY), "--work", str(work)] + arguments) == 1
    assert message in capsys.readouterr().err


def test_command_refuses_a_missing_liberty(work, tmp_path, capsys):
    assert cli.main(["ring", "--variant", str(tmp_path / "none.lib"), "--stages", "3", "--work", str(work)]) == 1
    assert "variant Liberty not found" in capsys.readouterr().err


# the figures as printed

def test_energy_miss_is_printed_but_does_not_fail():
    figures = {"cell": "sky130_fd_sc_hd__dfxtp_1", "stages": 11, "error": 0.02, "bound": 0.1, "passed": True,
               "ngspice": {"period": 900e-12, "spread": 1e-5, "cpu_seconds": 20.0},
               "opensta": {"period": 918e-12, "rise": 450e-12, "fall": 468e-12, "slews": [(1, 1), (2, 2)]},
               "energy": {"inverters": check.energy_figures(31e-15, 31.2e-15),
                          "loads": check.energy_figures(40e-15, 42.1e-15)}}
    lines = check.ring_lines(figures)
    assert "error +2.00% (within 10%)" in lines[0]
    assert "within 2.000 fJ" in lines[1]
    assert "+2.100 fJ (MISS, past 2.000 fJ" in lines[2]
    assert figures["energy"]["loads"]["within"] is False and figures["passed"] is True


# the written dfxtp_1 with its clock to output tables doubled (third review, T3)

def doubled(text):
    """The Liberty with every value of the CLK to Q cell_rise and cell_fall tables doubled."""
    def double(match):
        numbers = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda number: repr(2 * float(number.group())),
                         match.group(2))
        return match.group(1) + numbers + match.group(3)
    changed, count = re.subn(r"(cell_(?:rise|fall) \([^)]*\) \{[^}]*?values\()([^;]*)(\);)", double, text)
    assert count == 2
    return changed


@pytest.mark.built
@pytest.mark.spice
def test_doubled_clock_to_output_fails_the_chain_and_passes_the_ring(tmp_path):
    written = BUILD / "lib" / "characterised" / CORNER / "sky130_fd_sc_hd__dfxtp_1.lib"
    if not written.is_file():
        pytest.fail(f"{written} is missing; this test reads the flow's Liberty, so make check runs it after the flow")
    copy = tmp_path / written.name
    copy.write_text(doubled(written.read_text()))
    inverter = dict(inverter_liberty=BUILD / "lib" / "characterised" / CORNER / "sky130_fd_sc_hd__inv_2.lib",
                    inverter_netlist=BUILD / "netlists" / CORNER / "sky130_fd_sc_hd__inv_2.sp")
    netlist = BUILD / "netlists" / CORNER / "sky130_fd_sc_hd__dfxtp_1.sp"
    work = tmp_path / "work"

    clean = check.variant_inputs(written, CORNER, work, netlist, **inverter)
    assert check.check_chain(clean, 2, work)["passed"]

    variant = check.variant_inputs(copy, CORNER, work, netlist, **inverter)
    ring = check.check_ring(variant, 3, work)
    assert ring["passed"] and abs(ring["error"]) < 0.1
    chain = check.check_chain(variant, 2, work)
    assert not chain["passed"]
    assert chain["error"]["rise"] > 0.8 and chain["error"]["fall"] > 0.8
    assert json.loads(Path(chain["json"]).read_text())["passed"] is False
    assert all(path.is_relative_to(tmp_path) for path in map(Path, (ring["json"], chain["json"])))
