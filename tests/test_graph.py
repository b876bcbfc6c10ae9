import pytest

from benches import swapped_text
from reflop.characterise import cell
from reflop.kit.paths import full_name
from reflop.netlist.graph import GraphError, clock_nets, gate_nets, output_distance, storage_loops
from reflop.netlist.spice import NetlistError, read_subckt

CORNER = "tt_025C_1v80"

# expected nets were labelled by reading each device of the extracted netlist by hand
MASTER = ("a_466_413#", "a_634_159#")
SLAVE = ("a_1059_315#", "a_891_413#")
CLOCKS = {"CLK", "a_27_47#", "a_193_47#"}
CLOCK_INVERTERS = {
    "a_27_47#": ("X3", "X23", "CLK"),
    "a_193_47#": ("X19", "X14", "a_27_47#"),
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("work")
    return {name: cell.signoff_netlist(name, CORNER, work) for name in ("dfxtp_1", "inv_2")}


@pytest.fixture(scope="module")
def dfxtp(netlists):
    return read_subckt(netlists["dfxtp_1"], full_name("dfxtp_1"))


@pytest.fixture(scope="module")
def inverter(netlists):
    return read_subckt(netlists["inv_2"], full_name("inv_2"))


# the labelling still fits the extraction

@pytest.mark.parametrize("output", sorted(CLOCK_INVERTERS))
def test_named_inverters_are_where_we_read_them(dfxtp, output):
    devices = {device.name: device for device in dfxtp.devices}
    up, down, source = CLOCK_INVERTERS[output]
    assert devices[up].channel == {"VPWR", output}
    assert devices[down].channel == {"VGND", output}
    assert devices[up].gate == devices[down].gate == source


# flop

def test_master_and_slave_loops(dfxtp):
    assert storage_loops(dfxtp) == sorted([MASTER, SLAVE])


def test_clock_nets_of_the_flop(dfxtp):
    assert clock_nets(dfxtp, "CLK") == CLOCKS


def test_no_loop_net_is_a_clock(dfxtp):
    assert not (set(MASTER) | set(SLAVE)) & CLOCKS


def test_gate_nets_of_the_flop_leave_out_the_stack_nodes(dfxtp):
    # the other internal nets (a_1017_47#, a_381_47#, a_561_413#, a_592_47#, a_975_413#) sit
    # only on channels
    assert gate_nets(dfxtp) == sorted(set(MASTER) | set(SLAVE) | CLOCKS - {"CLK"})


def test_slave_sits_nearer_the_output(dfxtp):
    master = [output_distance(dfxtp, net, "Q") for net in MASTER]
    slave = [output_distance(dfxtp, net, "Q") for net in SLAVE]
    assert None not in master + slave
    assert max(slave) < min(master)


def test_distance_edge_cases(dfxtp):
    assert output_distance(dfxtp, "Q", "Q") == 0
    assert output_distance(dfxtp, "a_1059_315#", "Q") == 1

    # nothing gated by Q, so D is out of its reach
    assert output_distance(dfxtp, "Q", "D") is None


def test_channel_order_does_not_matter(dfxtp, netlists):
    text = swapped_text(netlists["dfxtp_1"])
    swapped = read_subckt(text, full_name("dfxtp_1"))
    assert [device.drain for device in swapped.devices] == [device.source for device in dfxtp.devices]

    assert storage_loops(swapped) == storage_loops(dfxtp)
    assert clock_nets(swapped, "CLK") == clock_nets(dfxtp, "CLK")
    for net in MASTER + SLAVE:
        assert output_distance(swapped, net, "Q") == output_distance(dfxtp, net, "Q")


# inverter

def test_inverter_holds_nothing(inverter):
    assert storage_loops(inverter) == []
    assert gate_nets(inverter) == []


def test_inverter_clock_nets(inverter):
    assert clock_nets(inverter, "A") == {"A", "Y"}


# errors

def test_clock_pin_must_be_a_port(dfxtp):
    with pytest.raises(GraphError, match="GCLKX"):
        clock_nets(dfxtp, "GCLKX")


def test_pin_must_be_a_port(dfxtp):
    with pytest.raises(GraphError, match="QX"):
        output_distance(dfxtp, "a_891_413#", "QX")

    # an internal net is not a pin either
    with pytest.raises(GraphError, match="a_1059_315#"):
        output_distance(dfxtp, "a_891_413#", "a_1059_315#")


def test_graph_error_is_a_netlist_error():
    assert issubclass(GraphError, NetlistError)
