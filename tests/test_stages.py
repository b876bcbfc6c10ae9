import csv
from collections import Counter
from pathlib import Path

import pytest

from benches import swapped_text
from reflop.characterise import cell
from reflop.kit.paths import full_name
from reflop.netlist.spice import NetlistError, read_subckt
from reflop.netlist.stages import STAGES, StageError, stage_map, stages_of

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases" / "stages"

# clock pin and outputs
PINS = {
    "dfxtp_1": ("CLK", ["Q"]),
    "dfrtp_4": ("CLK", ["Q"]),
    "sdfxtp_2": ("CLK", ["Q"]),
    "edfxtp_1": ("CLK", ["Q"]),
    "dlxtp_1": ("GATE", ["Q"]),
    "dlclkp_2": ("CLK", ["GCLK"]),
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    return {name: cell.signoff_netlist(name, CORNER, work) for name in [*PINS, "inv_2"]}


def subckt_of(netlists, name):
    return read_subckt(netlists[name], full_name(name))


def table(name):
    with open(CASES / f"{name}.csv") as file:
        rows = csv.DictReader(line for line in file if not line.startswith("#"))
        return Counter((row["model"], row["gate"], row["channel"], row["stage"]) for row in rows)


def labelled(subckt, mapped):
    return Counter(
        (device.model, device.gate, " ".join(sorted(device.channel)), mapped[device.name])
        for device in subckt.devices
    )


def without(netlists, name, device):
    lines = netlists[name].read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(device + " "))
    return read_subckt(text + "\n", full_name(name))


# the six cells against their tables

@pytest.mark.parametrize("name", sorted(PINS))
def test_map_matches_the_table(netlists, name):
    subckt = subckt_of(netlists, name)
    assert labelled(subckt, stage_map(subckt, *PINS[name])) == table(name)


@pytest.mark.parametrize("name", sorted(PINS))
def test_channel_order_does_not_matter(netlists, name):
    subckt = subckt_of(netlists, name)
    swapped = read_subckt(swapped_text(netlists[name]), full_name(name))
    assert [device.source for device in swapped.devices] == [device.drain for device in subckt.devices]
    assert stage_map(swapped, *PINS[name]) == stage_map(subckt, *PINS[name])


def test_flop_stages_in_order(netlists):
    stages = stages_of(subckt_of(netlists, "dfxtp_1"), "CLK", ["Q"])
    names = {stage: [device.name for device in devices] for stage, devices in stages.items()}
    assert names == {
        "clkbuf": ["X3", "X14", "X19", "X23"],
        "master": ["X2", "X5", "X6", "X8", "X9", "X10", "X11", "X16", "X20", "X22"],
        "slave": ["X1", "X7", "X12", "X13", "X15", "X17", "X18", "X21"],
        "output": ["X0", "X4"],
    }
    assert list(names) == list(STAGES)


@pytest.mark.parametrize("name", ["dlxtp_1", "dlclkp_2"])
def test_latch_and_clock_gate_have_no_slave(netlists, name):
    assert list(stages_of(subckt_of(netlists, name), *PINS[name])) == ["clkbuf", "master", "output"]


# errors

def test_clock_and_output_must_be_ports(netlists):
    subckt = subckt_of(netlists, "dfxtp_1")
    with pytest.raises(StageError, match="sky130_fd_sc_hd__dfxtp_1: clock pin a_27_47# is not a port"):
        stage_map(subckt, "a_27_47#", ["Q"])
    with pytest.raises(StageError, match="output QX is not a port"):
        stage_map(subckt, "CLK", ["QX"])


def test_cell_without_a_loop(netlists):
    with pytest.raises(StageError, match="inv_2: 0 storage loops"):
        stage_map(subckt_of(netlists, "inv_2"), "A", ["Y"])


def test_three_loops():
    subckt = read_subckt(CASES / "three_loops.sp", "three_loops")
    with pytest.raises(StageError, match="3 storage loops .*first_a first_b.*third_a third_b"):
        stage_map(subckt, "CLK", ["Q"])


def test_loops_as_near_the_output():
    subckt = read_subckt(CASES / "side_by_side.sp", "side_by_side")
    with pytest.raises(StageError, match="are as near the output, so neither is the slave"):
        stage_map(subckt, "CLK", ["Q"])


def test_dangling_stack(netlists):
    # without X2 the master's feedback pull-up X9 ends on a net that leads nowhere
    with pytest.raises(StageError, match=r"no stage for X9 \(VPWR a_561_413#\)$"):
        stage_map(without(netlists, "dfxtp_1", "X2"), "CLK", ["Q"])


def test_half_a_clock_inverter(netlists):
    with pytest.raises(StageError, match="a_193_47# driven by clocked devices alone"):
        stage_map(without(netlists, "dfxtp_1", "X14"), "CLK", ["Q"])


@pytest.mark.parametrize("name", sorted(PINS))
def test_one_device_less_fails_or_keeps_the_rest(netlists, name):
    whole = stage_map(subckt_of(netlists, name), *PINS[name])
    failed = 0
    for device in whole:
        try:
            mapped = stage_map(without(netlists, name, device), *PINS[name])
        except StageError:
            failed += 1
            continue
        assert mapped == {other: stage for other, stage in whole.items() if other != device}, device
    assert failed > 0


def test_stage_error_is_a_netlist_error():
    assert issubclass(StageError, NetlistError)
