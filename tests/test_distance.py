import random
from collections import Counter
from types import SimpleNamespace

import pytest

from reflop.characterise import cell, states
from reflop.kit.paths import full_name
from reflop.liberty.reader import read_cell
from reflop.model import distance
from reflop.netlist import stages, variants
from reflop.netlist.spice import NetlistError, read_subckt

CORNER = "tt_025C_1v80"
CELLS = ("dfxtp_1", "sdfxtp_2", "dlclkp_2")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    return {name: cell.signoff_netlist(name, CORNER, work) for name in CELLS}


@pytest.fixture(scope="module")
def bags(netlists):
    return {name: distance.subtree_bag(read_subckt(path, full_name(name)), distance.directions_of(name, CORNER))
            for name, path in netlists.items()}


def _shuffled(path, name, seed):
    """The netlist with its devices in another order and every device and internal net renamed."""
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line.startswith(("X", "x"))]
    random.Random(seed).shuffle(devices)
    subckt = read_subckt(path, name)
    internal = sorted({net for line in devices for net in line.split()[1:5]} - set(subckt.ports))
    renamed = {net: f"n{k}" for k, net in enumerate(reversed(internal))}
    text = [f".subckt {name} {' '.join(subckt.ports)}"]
    for k, line in enumerate(devices):
        tokens = line.split()
        tokens[0] = f"X{len(devices) - k}"
        tokens[1:5] = [renamed.get(net, net) for net in tokens[1:5]]
        text.append(" ".join(tokens))
    return read_subckt("\n".join(text + [".ends"]) + "\n", name)


def test_a_cell_is_at_0_from_itself(bags):
    for name in CELLS:
        assert distance.cosine(bags[name], bags[name]) == 0.0


def test_a_scan_flop_is_nearer_a_flop_than_a_clock_gate_is(bags):
    to_scan = distance.cosine(bags["dfxtp_1"], bags["sdfxtp_2"])
    to_gate = distance.cosine(bags["dfxtp_1"], bags["dlclkp_2"])
    assert 0.0 < to_scan < to_gate
    assert distance.cosine(bags["sdfxtp_2"], bags["dfxtp_1"]) == pytest.approx(to_scan)


@pytest.mark.parametrize("seed", [1, 2])
def test_device_order_and_names_do_not_change_it(netlists, bags, seed):
    name = full_name("dfxtp_1")
    shuffled = _shuffled(netlists["dfxtp_1"], name, seed)
    assert [device.name for device in shuffled.devices] != [device.name for device in
                                                            read_subckt(netlists["dfxtp_1"], name).devices]
    assert distance.subtree_bag(shuffled, distance.directions_of("dfxtp_1", CORNER)) == bags["dfxtp_1"]


def test_a_sized_variant_with_substituted_devices_is_at_0(netlists, bags):
    name = full_name("dfxtp_1")
    subckt = read_subckt(netlists["dfxtp_1"], name)
    kit = read_cell(CORNER, name)
    stage_map = stages.stage_map(subckt, states.clock_pin(kit),
                                 [pin for pin, item in kit.pins.items() if item.direction == "output"])
    variant = variants.build(name, subckt, stage_map, {"master": 2.2, "slave": 2.2})
    assert variant.substitutions
    assert any(device.w != original.w for device, original in zip(variant.subckt.devices, subckt.devices))
    assert distance.cosine(distance.subtree_bag(variant.subckt, distance.directions_of("dfxtp_1", CORNER)),
                           bags["dfxtp_1"]) == 0.0


def test_a_pin_of_other_direction_changes_it(netlists, bags):
    directions = distance.directions_of("dfxtp_1", CORNER)
    directions["D"] = "output"
    bag = distance.subtree_bag(read_subckt(netlists["dfxtp_1"], full_name("dfxtp_1")), directions)
    assert distance.cosine(bag, bags["dfxtp_1"]) > 0.0


def test_the_nearest_topology_is_found_in_either_order(bags):
    near = {"sky130_fd_sc_hd__sdfxtp_2": bags["sdfxtp_2"], "sky130_fd_sc_hd__dlclkp_2": bags["dlclkp_2"]}
    expected = distance.cosine(bags["dfxtp_1"], bags["sdfxtp_2"])
    for order in (list(near.items()), list(reversed(near.items()))):
        found = distance.nearest(bags["dfxtp_1"], dict(order))
        assert found == (pytest.approx(expected), "sky130_fd_sc_hd__sdfxtp_2")


def test_equal_distances_go_to_the_first_name_in_either_order():
    bag = Counter({"a": 1, "b": 1})
    for order in (("y", "x"), ("x", "y")):
        assert distance.nearest(bag, {name: Counter({"a": 1}) for name in order}).topology == "x"


def test_cosine_by_hand():
    assert distance.cosine(Counter({"a": 1}), Counter({"b": 1})) == pytest.approx(1.0)
    assert distance.cosine(Counter({"a": 1, "b": 1}), Counter({"a": 1})) == pytest.approx(1 - 2 ** -0.5)
    assert distance.cosine(Counter({"a": 2}), Counter({"a": 5})) == pytest.approx(0.0)


def _variant(name, cell_name, netlist, index=1):
    return SimpleNamespace(name=name, cell=full_name(cell_name), netlist=str(netlist), index=index)


def test_training_distances_of_held_out_variants(netlists):
    bases = [_variant(full_name(name), name, netlists[name], 0) for name in ("dfxtp_1", "dlclkp_2")]
    scored = [_variant(full_name("sdfxtp_2"), "sdfxtp_2", netlists["sdfxtp_2"]),
              _variant(full_name("dfxtp_1"), "dfxtp_1", netlists["dfxtp_1"])]
    found = distance.training_distances(scored, bases, CORNER)
    assert found[full_name("dfxtp_1")] == (0.0, full_name("dfxtp_1"))
    assert found[full_name("sdfxtp_2")].topology == full_name("dfxtp_1")
    assert found[full_name("sdfxtp_2")].distance > 0.0


# missing and garbled inputs

def test_a_missing_netlist_fails(tmp_path, netlists):
    bases = [_variant(full_name("dfxtp_1"), "dfxtp_1", netlists["dfxtp_1"], 0)]
    for netlist in (tmp_path / "gone.sp", ""):
        with pytest.raises(distance.DistanceError, match="netlist .* is missing"):
            distance.training_distances([_variant("v", "dfxtp_1", netlist)], bases, CORNER)


def test_a_netlist_without_the_variant_fails(netlists):
    with pytest.raises(NetlistError, match="no subcircuit other"):
        distance.training_distances([_variant("other", "dfxtp_1", netlists["dfxtp_1"])], [], CORNER)


TOY = """.subckt toy A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
"""


def test_a_port_with_no_direction_fails():
    with pytest.raises(distance.DistanceError, match="toy: port Y has no pin direction"):
        distance.subtree_bag(read_subckt(TOY, "toy"), {"A": "input"})
    with pytest.raises(distance.DistanceError, match="port Y has no pin direction \\('internal'\\)"):
        distance.subtree_bag(read_subckt(TOY, "toy"), {"A": "input", "Y": "internal"})


def test_a_device_of_neither_polarity_fails():
    text = TOY.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po")
    with pytest.raises(distance.DistanceError, match="device X0 of model sky130_fd_pr__res_generic_po"):
        distance.subtree_bag(read_subckt(text, "toy"), {"A": "input", "Y": "output"})


def test_nothing_to_compare_fails():
    empty = read_subckt(".subckt toy A Y\n.ends\n", "toy")
    with pytest.raises(distance.DistanceError, match="no device"):
        distance.subtree_bag(empty, {"A": "input", "Y": "output"})
    with pytest.raises(distance.DistanceError, match="empty bag"):
        distance.cosine(Counter(), Counter({"a": 1}))
    with pytest.raises(distance.DistanceError, match="no training topology"):
        distance.nearest(Counter({"a": 1}), {})
