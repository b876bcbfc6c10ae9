import csv
import math
import warnings
from dataclasses import replace
from pathlib import Path

import pytest

from benches import swapped_text
from reflop.characterise import cell, states
from reflop.kit.paths import full_name
from reflop.liberty.reader import read_cell
from reflop.model.features import (
    FEATURE_NAMES, NET_ROLES, FeatureError, features, net_roles, pin_descriptors, relative,
)
from reflop.netlist import variants
from reflop.netlist.spice import Subckt, read_subckt
from reflop.netlist.stages import STAGES, stage_map

CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases" / "features"
SWEPT = ("dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1", "dlclkp_2")
LOG2 = math.log(2)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    return {name: cell.signoff_netlist(name, CORNER, work) for name in [*SWEPT, "inv_2"]}


@pytest.fixture(scope="module")
def cells(netlists):
    """Subcircuit, stage map and kit Liberty cell of each swept cell."""
    found = {}
    for name in SWEPT:
        kit = read_cell(CORNER, name)
        subckt = read_subckt(netlists[name], full_name(name))
        outputs = [pin for pin, group in kit.pins.items() if group.direction == "output"]
        found[name] = subckt, stage_map(subckt, states.clock_pin(kit), outputs), kit
    return found


def own(cells, name):
    subckt, stages, kit = cells[name]
    return features(subckt, subckt, stages, kit)


def variant_of(cells, name, scales):
    subckt, stages, kit = cells[name]
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", variants.ScaleCancelled)
        return variants.build(name, subckt, stages, scales)


def variant_features(cells, name, scales):
    subckt, stages, kit = cells[name]
    built = variant_of(cells, name, scales)
    return features(built.subckt, subckt, stages, kit, built.substitutions)


def rows(name):
    with open(CASES / name) as file:
        return list(csv.DictReader(line for line in file if not line.startswith("#")))


# dfxtp_1 against the hand count

def test_stage_table(cells):
    found = own(cells, "dfxtp_1")
    subckt, stages, _ = cells["dfxtp_1"]
    widths = {device.name: device.w for device in subckt.devices}
    for row in rows("dfxtp_1.csv"):
        stage, kind = row["stage"], row["polarity"]
        devices = row["devices"].split()
        assert {stages[device] for device in devices} == {stage}
        assert found[f"count_{stage}_{kind}"] == len(devices)
        assert found[f"base_width_{stage}_{kind}"] == pytest.approx(float(row["width_um"]), abs=1e-9)
        assert sum(widths[device] for device in devices) == pytest.approx(float(row["width_um"]), abs=1e-9)
        side = "up" if kind == "p" else "down"
        assert found[f"stack_{stage}_{side}"] == int(row["stack"])
    assert sum(found[f"count_{stage}_{kind}"] for stage in STAGES for kind in "np") == len(subckt.devices)


def test_gate_role_table(cells):
    found = own(cells, "dfxtp_1")
    subckt, _, _ = cells["dfxtp_1"]
    gates = {device.name: device.gate for device in subckt.devices}
    roles = net_roles(subckt, "CLK", ["CLK", "D"], ["Q"])
    table = rows("dfxtp_1_gates.csv")
    assert [row["role"] for row in table] == list(NET_ROLES)
    for row in table:
        width = float(row["width_um"])
        assert {roles.get(gates[device], "internal") for device in row["devices"].split()} <= {row["role"]}
        assert found[f"base_gate_{row['role']}"] == pytest.approx(width, abs=1e-9)
        assert found[f"present_gate_{row['role']}"] == (width > 0)
    assert sum(len(row["devices"].split()) for row in table) == len(subckt.devices)


def test_uneven_stacks_by_hand(cells):
    # dfrtp_4 pulls a_543_47# down through X5 X0 X28 and up through X30 X3; dlclkp_2's NAND
    # pulls a_957_369# down through X9 X5
    flop = own(cells, "dfrtp_4")
    assert (flop["stack_master_up"], flop["stack_master_down"]) == (2, 3)
    gate = own(cells, "dlclkp_2")
    assert (gate["stack_output_up"], gate["stack_output_down"]) == (1, 2)


def test_drive_ratios_by_hand(cells):
    # master and slave are gated by the four clock buffer devices, the output by the slave's X7 X21
    found = own(cells, "dfxtp_1")
    assert found["base_drive_master"] == pytest.approx((2.20 + 2.43) / (0.84 + 1.28))
    assert found["base_drive_slave"] == pytest.approx((1.79 + 2.26) / (0.84 + 1.28))
    assert found["base_drive_output"] == pytest.approx((0.65 + 1.00) / (1.00 + 0.65))


def test_pin_widths_by_hand(cells):
    found = own(cells, "dfxtp_1")
    assert found["base_pin_clock"] == pytest.approx(0.64 + 0.42)
    assert found["base_pin_data"] == pytest.approx(0.42 + 0.42)
    assert found["present_pin_select"] == found["present_pin_async"] == 0


def test_cell_against_itself_gives_log_2(cells):
    found = own(cells, "dfxtp_1")
    relatives = [name for name in FEATURE_NAMES
                 if name.startswith(("width_", "gate_", "pin_", "drive_"))]
    present = [name for name in relatives if found[f"base_{name}"] > 0]
    assert len(present) == 8 + 4 + 2 + 3
    for name in relatives:
        assert found[name] == (LOG2 if name in present else 0.0), name


# every cell

@pytest.mark.parametrize("name", SWEPT)
def test_names_in_order(cells, name):
    assert list(own(cells, name)) == list(FEATURE_NAMES)


def test_names_hold_no_cell_or_scale():
    assert len(set(FEATURE_NAMES)) == len(FEATURE_NAMES)
    words = ["scale", "sky130", *(name.split("_")[0] for name in SWEPT), "inv"]
    assert not [name for name in FEATURE_NAMES if any(word in name for word in words)]


@pytest.mark.parametrize("name", SWEPT)
def test_finite_from_floor_to_the_top(cells, name):
    subckt, stages, _ = cells[name]
    floors = variants.floors(subckt, stages)
    for scales in ({}, floors, dict.fromkeys(floors, variants.SCALE_MAX)):
        found = variant_features(cells, name, scales)
        assert all(math.isfinite(value) for value in found.values())


@pytest.mark.parametrize("name", ["dlxtp_1", "dlclkp_2"])
def test_no_slave(cells, name):
    found = own(cells, name)
    assert found["present_slave"] == 0
    slave = [key for key in FEATURE_NAMES if "slave" in key]
    assert len(slave) == 12
    assert all(found[key] == 0 for key in slave)


def test_cell_without_storage_is_refused(netlists):
    subckt = read_subckt(netlists["inv_2"], full_name("inv_2"))
    with pytest.raises(FeatureError, match="inv_2 has no ff, latch or statetable, so it has no stages"):
        features(subckt, subckt, {}, read_cell(CORNER, "inv_2"))


# a variant

def test_clkbuf_doubled(cells):
    base = own(cells, "dfxtp_1")
    found = variant_features(cells, "dfxtp_1", {"clkbuf": 2.0})
    for kind in "np":
        assert found[f"width_clkbuf_{kind}"] == pytest.approx(math.log(3))
        assert found[f"width_slave_{kind}"] == LOG2
        assert found[f"base_width_slave_{kind}"] == base[f"base_width_slave_{kind}"]
    assert found["drive_master"] == pytest.approx(math.log(1.5))
    assert found["drive_master"] < base["drive_master"]
    assert found["drive_output"] == LOG2
    assert found["pin_clock"] == pytest.approx(math.log(3))
    assert found["pin_data"] == LOG2


def test_counts_stacks_and_bases_do_not_move(cells):
    base = own(cells, "dfxtp_1")
    found = variant_features(cells, "dfxtp_1", {"clkbuf": 1.7, "master": 0.8, "slave": 2.2, "output": 1.3})
    fixed = [name for name in FEATURE_NAMES if name.startswith(("count_", "present_", "base_", "stack_"))]
    assert {name: found[name] for name in fixed} == {name: base[name] for name in fixed}
    assert found["width_slave_p"] > LOG2 and found["width_output_n"] > LOG2


def test_substitutions_by_stage(cells):
    # 0.36 um special devices at 1.5 come out at 0.54 um, past their bins
    built = variant_of(cells, "dfxtp_1", {"master": 1.5})
    assert sorted(built.substitutions) == ["X16", "X20"]
    found = variant_features(cells, "dfxtp_1", {"master": 1.5})
    assert [found[f"substituted_{stage}"] for stage in STAGES] == [0, 2, 0, 0]


def test_device_order_and_channel_order_do_not_matter(cells, netlists):
    subckt, stages, kit = cells["dfxtp_1"]
    built = variant_of(cells, "dfxtp_1", {"clkbuf": 1.3, "master": 2.1, "slave": 0.9, "output": 1.7})
    found = features(built.subckt, subckt, stages, kit, built.substitutions)

    backwards = Subckt(built.subckt.name, built.subckt.ports, built.subckt.devices[::-1], built.subckt.capacitors)
    swapped = read_subckt(swapped_text(netlists["dfxtp_1"]), full_name("dfxtp_1"))
    swapped.devices.reverse()
    assert features(backwards, swapped, stages, kit, built.substitutions[::-1]) == found


# pin descriptors

def test_pin_descriptors(cells):
    subckt, _, _ = cells["dfxtp_1"]
    built = variant_of(cells, "dfxtp_1", {"clkbuf": 2.0})
    clock = pin_descriptors(built.subckt, subckt, "CLK")
    assert clock == {"pin_width": pytest.approx(math.log(3)), "base_pin_width": pytest.approx(1.06)}
    assert pin_descriptors(built.subckt, subckt, "D") == {"pin_width": LOG2, "base_pin_width": pytest.approx(0.84)}
    assert pin_descriptors(built.subckt, subckt, "Q") == {"pin_width": 0.0, "base_pin_width": 0.0}
    with pytest.raises(FeatureError, match="SCE is not a port"):
        pin_descriptors(built.subckt, subckt, "SCE")


# errors

def test_relative():
    assert relative(3.0, 1.5, "x") == pytest.approx(math.log(3), rel=1e-15)
    assert relative(0.0, 0.0, "x") == 0.0
    with pytest.raises(FeatureError, match="slave width is 0.42 where the unmodified cell has none"):
        relative(0.42, 0.0, "slave width")


def test_variant_of_another_cell(cells):
    subckt, stages, kit = cells["dfxtp_1"]
    other, _, _ = cells["edfxtp_1"]
    with pytest.raises(FeatureError, match="edfxtp_1 has ports CLK D DE"):
        features(other, subckt, stages, kit)
    with pytest.raises(FeatureError, match="differ in their devices .*only in the variant: .*X33"):
        features(Subckt(subckt.name, subckt.ports, other.devices), subckt, stages, kit)


def test_rewired_device(cells):
    subckt, stages, kit = cells["dfxtp_1"]
    rewired = Subckt(subckt.name, subckt.ports,
                     [replace(device, gate="D") if device.name == "X0" else device for device in subckt.devices])
    with pytest.raises(FeatureError, match="X0 connect otherwise than in"):
        features(rewired, subckt, stages, kit)


def test_stage_map_of_another_netlist(cells):
    subckt, stages, kit = cells["dfxtp_1"]
    with pytest.raises(FeatureError, match=r"in no stage: \['X0'\]"):
        features(subckt, subckt, {name: stage for name, stage in stages.items() if name != "X0"}, kit)
    with pytest.raises(FeatureError, match="unknown stages"):
        features(subckt, subckt, dict(stages, X0="buffer"), kit)


def test_substitution_of_a_plain_device(cells):
    subckt, stages, kit = cells["dfxtp_1"]
    with pytest.raises(FeatureError, match="X0 is sky130_fd_pr__nfet_01v8 in the base"):
        features(subckt, subckt, stages, kit, ["X0"])
    with pytest.raises(FeatureError, match="substituted device X99 is not in the netlist"):
        features(subckt, subckt, stages, kit, ["X99"])


def test_zero_width(cells):
    subckt, stages, kit = cells["dfxtp_1"]
    zero = Subckt(subckt.name, subckt.ports, [
        replace(device, params=dict(device.params, w=0.0)) if device.name == "X4" else device
        for device in subckt.devices
    ])
    with pytest.raises(FeatureError, match="X4 has width 0.0 um"):
        features(zero, subckt, stages, kit)


def test_kit_cell_of_other_pins(cells):
    subckt, stages, _ = cells["dfxtp_1"]
    with pytest.raises(FeatureError, match="pins DE of .*edfxtp_1 are not ports"):
        features(subckt, subckt, stages, read_cell(CORNER, "edfxtp_1"))
