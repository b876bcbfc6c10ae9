from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import bench_in

from reflop.characterise import pincap
from reflop.characterise.bench import Bench
from reflop.kit import models
from reflop.liberty.reader import read_header
from reflop.netlist.spice import read_subckt

CORNER = "tt_025C_1v80"
REFERENCE_SLEW = 0.0531329e-9
CASES = Path(__file__).parent / "cases"

# tt model cards: oxide thickness and gate overlap per side
EPSILON_OX = 3.9 * 8.854e-12
OXIDE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__special_nfet_01v8": 4.148e-9,
         "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}
OVERLAP = {"sky130_fd_pr__nfet_01v8": 2.449068e-10, "sky130_fd_pr__special_nfet_01v8": 2.449068e-10,
           "sky130_fd_pr__pfet_01v8_hvt": 5.93202e-11}

# inv_2 thresholds, the larger of its two input levels, from an ngspice op of the extracted cell at tt 25C
THRESHOLD = {"sky130_fd_pr__nfet_01v8": 0.766, "sky130_fd_pr__pfet_01v8_hvt": 0.860}


def gate_oxide(device):
    return EPSILON_OX / OXIDE[device.model] * device.params["w"] * device.params["l"] * 1e-12


def hand_capacitance(netlist, name, pin):
    """Gate oxide and both overlaps of every gate on the pin, plus the wiring capacitors on it."""
    subckt = read_subckt(netlist, name)
    total = 0.0
    for device in subckt.devices:
        if device.gate == pin:
            total += gate_oxide(device)
            total += 2 * OVERLAP[device.model] * device.params["w"] * 1e-6
    total += sum(c.farads for c in subckt.capacitors if pin in (c.a, c.b))
    return total


def inverter_window(netlist, name, vdd):
    """Hand figure of an inverter input with its Miller charge, from oxide above threshold only to all of it."""
    subckt = read_subckt(netlist, name)
    gates = [device for device in subckt.devices if device.gate == "A"]
    miller = sum(OVERLAP[device.model] * device.params["w"] * 1e-6 for device in gates if "Y" in device.channel)
    miller += sum(c.farads for c in subckt.capacitors if {c.a, c.b} == {"A", "Y"})
    high = hand_capacitance(netlist, name, "A") + miller
    below_threshold = sum(gate_oxide(device) * THRESHOLD[device.model] / vdd for device in gates)
    return high - below_threshold, high


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    return bench_in(tmp_path_factory, "dfxtp_1")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return bench_in(tmp_path_factory, "inv_2")


def test_quiet_states_of_a_flop(dfxtp):
    bench, _ = dfxtp
    clock = pincap.quiet_states(bench, "CLK")
    assert sorted((stored, levels["D"]) for stored, levels in clock) == [(0, 0), (1, 1)]
    data = pincap.quiet_states(bench, "D")
    assert sorted((stored, levels["CLK"]) for stored, levels in data) == [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.spice
@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_pin_capacitance_against_hand_calculation(dfxtp, pin):
    bench, work = dfxtp
    measured = pincap.measure_pin(bench, pin, REFERENCE_SLEW, work)
    hand = hand_capacitance(bench.netlist, bench.cell.name, pin)
    # The hand figure takes the full oxide capacitance over the whole swing, while the channel
    # is depleted over part of it, so it sits a few percent above the simulation (CLK 2.082
    # against 2.034 fF, D 1.921 against 1.827 fF).
    for value in (measured.rise, measured.fall):
        assert abs(value - hand) <= 0.10 * hand, (pin, value, hand)


def test_inverter_has_one_state(inverter):
    bench, _ = inverter
    assert pincap.quiet_states(bench, "A") == [(None, {})]


@pytest.mark.spice
def test_inverter_capacitance_with_the_miller_charge(inverter):
    bench, work = inverter
    measured = pincap.measure_pin(bench, "A", REFERENCE_SLEW, work)
    low, high = inverter_window(bench.netlist, bench.cell.name, bench.vdd)
    # Y swings against A on both edges, so the gate-to-drain overlaps and the A to Y capacitor are
    # seen twice, for rise and fall alike. A channel only holds charge above its threshold, so the
    # oxide is counted whole at the top of the window and only above threshold at its bottom.
    # At ba5758d that is 4.11 to 5.97 fF, and ngspice gives 4.697 fF rise and 4.695 fF fall.
    for value in (measured.rise, measured.fall):
        assert low <= value <= high, (value, low, high)


QUIET = {"out_q_a": 0.0, "out_q_b": 0.0, "out_q_end": 0.0}


def _stub_runs(monkeypatch, charges):
    """measure_pin over two made-up states whose runs give these (rise, fall) capacitances."""
    results = [SimpleNamespace(require=lambda rise=rise, fall=fall: {"charge_rise": -rise * 1.8,
                                                                   "charge_fall": fall * 1.8, **QUIET})
               for rise, fall in charges]
    monkeypatch.setattr(pincap, "quiet_states", lambda bench, pin: [(None, {"D": 0}), (None, {"D": 1})])
    monkeypatch.setattr(pincap, "pin_deck", lambda *arguments, **keywords: ("deck", []))
    monkeypatch.setattr(pincap.runner, "run_jobs", lambda jobs, work, kind: results)


def test_worst_state_is_picked_in_either_order(monkeypatch, dfxtp):
    bench, work = dfxtp
    for charges in ([(1e-15, 3e-15), (2e-15, 1e-15)], [(2e-15, 1e-15), (1e-15, 3e-15)]):
        _stub_runs(monkeypatch, charges)
        measured = pincap.measure_pin(bench, "CLK", REFERENCE_SLEW, work)
        assert measured.rise == pytest.approx(2e-15, rel=1e-6, abs=0)
        assert measured.fall == pytest.approx(3e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("rise, fall", [(0.0, 1e-15), (-1e-18, 1e-15), (1e-15, 0.0), (1e-15, -1e-18)])
def test_capacitance_not_positive_fails(monkeypatch, dfxtp, rise, fall):
    bench, work = dfxtp
    _stub_runs(monkeypatch, [(1e-15, 1e-15), (rise, fall)])
    with pytest.raises(pincap.PinCapError, match="not positive"):
        pincap.measure_pin(bench, "CLK", REFERENCE_SLEW, work)


def test_smallest_positive_capacitance_passes(monkeypatch, dfxtp):
    bench, work = dfxtp
    _stub_runs(monkeypatch, [(1e-18, 1e-18), (1e-18, 1e-18)])
    assert pincap.measure_pin(bench, "CLK", REFERENCE_SLEW, work).rise == pytest.approx(1e-18, rel=1e-6, abs=0)


def test_output_moving_just_past_the_quiet_limit_fails(dfxtp):
    bench, _ = dfxtp
    limit = pincap.QUIET_SHARE * bench.vdd
    for name in QUIET:
        pincap.check_quiet(bench, dict(QUIET, **{name: 0.999 * limit}), "here")
        with pytest.raises(pincap.PinCapError, match="moved"):
            pincap.check_quiet(bench, dict(QUIET, **{name: 1.001 * limit}), "here")


def test_output_just_off_the_stored_level_fails(dfxtp):
    bench, _ = dfxtp
    limit = pincap.QUIET_SHARE * bench.vdd
    high = {name: bench.vdd for name in QUIET}
    pincap.check_quiet(bench, {name: bench.vdd - 0.999 * limit for name in QUIET}, "here", {"Q": 1})
    with pytest.raises(pincap.PinCapError, match="stored state needs 1.8 V"):
        pincap.check_quiet(bench, {name: bench.vdd - 1.001 * limit for name in QUIET}, "here", {"Q": 1})
    # a Q of the other stored value is still, but wrong
    with pytest.raises(pincap.PinCapError, match="stored state needs 0 V"):
        pincap.check_quiet(bench, high, "here", {"Q": 0})
    assert pincap.stored_levels(bench, "D", 1, {"CLK": 0}) == {"Q": 1}
    assert pincap.stored_levels(bench, "D", None, {"CLK": 0}) is None


@pytest.mark.spice
def test_rise_and_fall_are_not_swapped(tmp_path):
    header = read_header(CORNER)
    pins = {"A": SimpleNamespace(direction="input"), "Y": SimpleNamespace(direction="output")}
    pg = {"VGND": {"pg_type": "primary_ground"}, "VNB": {"pg_type": "pwell"},
          "VPB": {"pg_type": "nwell"}, "VPWR": {"pg_type": "primary_power"}}
    fake = SimpleNamespace(name="diode_cap", pins=pins, pg_pins=pg, ff=None, latch=None, statetable=None)
    # the drive width only sets the arcs' settling time, which this deck does not use
    bench = Bench(fake, header, CORNER, CASES / "diode_cap.sp",
                  ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "tt", 25, 1.8,
                  models.write_section("tt", tmp_path / "spice"), 1.0)
    measured = pincap.measure_pin(bench, "A", REFERENCE_SLEW, tmp_path)
    assert measured.rise == pytest.approx(3e-15, rel=0.05)
    assert measured.fall == pytest.approx(1e-15, rel=0.05)
