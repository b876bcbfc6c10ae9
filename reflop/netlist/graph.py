"""Storage loops, clock nets and logic depth of a flat cell, read from its transistors."""

import networkx as nx

from reflop.netlist.spice import NetlistError

SUPPLIES = frozenset(("VPWR", "VGND", "VPB", "VNB"))


class GraphError(NetlistError):
    """A pin or net asked for is not in the cell."""


def polarity(model):
    name = model.lower()
    if "pfet" in name:
        return "p"
    if "nfet" in name:
        return "n"
    return None


def all_nets(subckt):
    nets = set(subckt.ports)
    for device in subckt.devices:
        nets.update((device.drain, device.gate, device.source, device.bulk))
    for capacitor in subckt.capacitors:
        nets.update((capacitor.a, capacitor.b))
    return nets


def internal_nets(subckt):
    return all_nets(subckt) - set(subckt.ports) - SUPPLIES


def gate_nets(subckt):
    """Internal nets that drive a gate, sorted: clock nets, storage nodes and the logic between
    them, but not the series nodes inside a stack."""
    return sorted({device.gate for device in subckt.devices} & internal_nets(subckt))


def require_port(subckt, pin, role):
    if pin not in subckt.ports:
        raise GraphError(
            f"{subckt.name}: {role} {pin} is not a port (ports are {' '.join(subckt.ports)})"
        )


def channel_components(subckt):
    """Each net on a channel, mapped to the set of nets its channels reach without crossing a supply."""
    graph = nx.Graph()
    for device in subckt.devices:
        ends = sorted(device.channel - SUPPLIES)
        graph.add_nodes_from(ends)
        if len(ends) == 2:
            graph.add_edge(*ends)

    component_of = {}
    for component in nx.connected_components(graph):
        component = frozenset(component)
        for net in component:
            component_of[net] = component
    return component_of


def drive_graph(subckt):
    """An edge from every gate net to each net in its device's channel-connected component."""
    component_of = channel_components(subckt)
    graph = nx.DiGraph()
    graph.add_nodes_from(all_nets(subckt))
    for device in subckt.devices:
        for end in device.channel - SUPPLIES:
            graph.add_edges_from((device.gate, net) for net in component_of[end])
    return graph


def storage_loops(subckt):
    """Pairs of internal nets that drive each other, as sorted (a, b) tuples in a sorted list."""
    drives = drive_graph(subckt)
    internal = internal_nets(subckt)
    loops = set()
    for a, b in drives.edges:
        if a != b and a in internal and b in internal and drives.has_edge(b, a):
            loops.add(tuple(sorted((a, b))))
    return sorted(loops)


def inverter_graph(subckt):
    """An edge from input to output of every static inverter in the cell."""
    pull_up = set()
    pull_down = set()
    for device in subckt.devices:
        kind = polarity(device.model)
        rail = {"p": "VPWR", "n": "VGND"}.get(kind)
        if rail is None or rail not in device.channel:
            continue
        others = device.channel - {rail}
        if len(others) != 1:
            continue
        (output,) = others
        (pull_up if kind == "p" else pull_down).add((device.gate, output))

    graph = nx.DiGraph()
    graph.add_edges_from(
        (gate, output) for gate, output in pull_up & pull_down if output not in SUPPLIES
    )
    return graph


def clock_nets(subckt, clock_pin):
    """The clock pin and every net reached from it through a chain of inverters."""
    require_port(subckt, clock_pin, "clock pin")
    inverters = inverter_graph(subckt)
    inverters.add_node(clock_pin)
    return {clock_pin} | nx.descendants(inverters, clock_pin)


def output_distance(subckt, net, pin):
    """Fewest drive steps from net to pin, 0 when net is the pin, None when pin cannot be reached."""
    require_port(subckt, pin, "pin")
    drives = drive_graph(subckt)
    if net not in drives:
        raise GraphError(f"{subckt.name}: no net {net}")
    try:
        return nx.shortest_path_length(drives, net, pin)
    except nx.NetworkXNoPath:
        return None
