from pathlib import Path
from types import SimpleNamespace

import pytest

from reflop.characterise import cell, pincap
from reflop.characterise.bench import Bench, make_bench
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


def hand_capacitance(netlist, name, pin):
    """Gate oxide and both overlaps of every gate on the pin, plus the wiring capacitors on it."""
    subckt = read_subckt(netlist, name)
    total = 0.0
    for device in subckt.devices:
        if device.gate == pin:
            width, length = device.params["w"] * 1e-6, device.params["l"] * 1e-6
            total += EPSILON_OX / OXIDE[device.model] * width * length
            total += 2 * OVERLAP[device.model] * width
    total += sum(c.farads for c in subckt.capacitors if pin in (c.a, c.b))
    return total


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    netlist = cell.signoff_netlist("dfxtp_1", CORNER, work)
    return make_bench("dfxtp_1", CORNER, netlist), work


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
    # the hand figure leaves out Miller and channel charge, so it sits below the simulation;
    # a factor of 2 either way is far outside this window
    for value in (measured.rise, measured.fall):
        assert 0.9 * hand < value < 1.4 * hand, (pin, value, hand)


QUIET = {"out_q_a": 0.0, "out_q_b": 0.0, "out_q_end": 0.0}


def test_worst_state_is_picked_in_either_order(monkeypatch, dfxtp):
    bench, work = dfxtp
    for first, second in (((1e-15, 3e-15), (2e-15, 1e-15)), ((2e-15, 1e-15), (1e-15, 3e-15))):
        results = [SimpleNamespace(require=lambda values=values: values)
                   for values in ({"charge_rise": -first[0] * 1.8, "charge_fall": first[1] * 1.8, **QUIET},
                                  {"charge_rise": -second[0] * 1.8, "charge_fall": second[1] * 1.8, **QUIET})]
        monkeypatch.setattr(pincap, "quiet_states", lambda bench, pin: [(None, {"D": 0}), (None, {"D": 1})])
        monkeypatch.setattr(pincap, "pin_deck", lambda *arguments, **keywords: ("deck", []))
        monkeypatch.setattr(pincap.runner, "run_jobs", lambda jobs, work: results)
        measured = pincap.measure_pin(bench, "CLK", REFERENCE_SLEW, work)
        assert measured.rise == pytest.approx(2e-15)
        assert measured.fall == pytest.approx(3e-15)


@pytest.mark.spice
def test_rise_and_fall_are_not_swapped(tmp_path):
    header = read_header(CORNER)
    pins = {"A": SimpleNamespace(direction="input"), "Y": SimpleNamespace(direction="output")}
    pg = {"VGND": {"pg_type": "primary_ground"}, "VNB": {"pg_type": "pwell"},
          "VPB": {"pg_type": "nwell"}, "VPWR": {"pg_type": "primary_power"}}
    fake = SimpleNamespace(name="diode_cap", pins=pins, pg_pins=pg, ff=None)
    bench = Bench(fake, header, CORNER, CASES / "diode_cap.sp",
                        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "tt", 25, 1.8)
    measured = pincap.measure_pin(bench, "A", REFERENCE_SLEW, tmp_path)
    assert measured.rise == pytest.approx(3e-15, rel=0.05)
    assert measured.fall == pytest.approx(1e-15, rel=0.05)
