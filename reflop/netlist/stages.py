"""Which stage of a flat cell each transistor belongs to, found on its netlist graph."""

import math

import networkx as nx

from reflop.netlist.graph import SUPPLIES, clock_nets, gate_nets, output_distance, storage_loops
from reflop.netlist.spice import NetlistError

STAGES = ("clkbuf", "master", "slave", "output")


class StageError(NetlistError):
    """A cell whose transistors cannot all be given a stage."""


def reaches(subckt, nodes):
    """Device name to the nodes its channel reaches, through the series nets of its stack."""
    channels = nx.Graph()
    for device in subckt.devices:
        ends = sorted(device.channel - SUPPLIES)
        channels.add_nodes_from(ends)
        if len(ends) == 2:
            channels.add_edge(*ends)

    reached = {}
    for component in nx.connected_components(channels.subgraph(set(channels) - nodes)):
        found = {net for series in component for net in channels[series] if net in nodes}
        reached.update(dict.fromkeys(component, found))

    return {
        device.name: set().union(*(reached.get(end, {end}) for end in device.channel - SUPPLIES))
        for device in subckt.devices
    }


def stage_map(subckt, clock, outputs):
    """Device name to stage for every transistor of the cell."""
    outputs = (outputs,) if isinstance(outputs, str) else tuple(outputs)
    if not outputs:
        raise StageError(f"{subckt.name}: no output pin given")
    for pin, role in [(clock, "clock pin")] + [(pin, "output") for pin in outputs]:
        if pin not in subckt.ports:
            raise StageError(f"{subckt.name}: {role} {pin} is not a port")

    clocks = clock_nets(subckt, clock)
    loops = storage_loops(subckt)
    if not 1 <= len(loops) <= 2:
        found = ", ".join(" ".join(loop) for loop in loops) or "none"
        raise StageError(f"{subckt.name}: {len(loops)} storage loops ({found}), expected one or two")

    # nodes are the nets that drive a gate, and the pins
    nodes = (set(gate_nets(subckt)) | set(subckt.ports)) - SUPPLIES
    reach = reaches(subckt, nodes)
    flow = nx.DiGraph()
    flow.add_nodes_from(nodes)
    for device in subckt.devices:
        if device.gate in nodes - clocks:
            flow.add_edges_from((device.gate, net) for net in reach[device.name] - {device.gate})

    # half a clock inverter would pass its output off as data
    clocked = {net for device in subckt.devices if device.gate in clocks for net in reach[device.name]}
    half = sorted(clocked - clocks - set(subckt.ports) - {net for _, net in flow.edges})
    if half:
        raise StageError(f"{subckt.name}: {' '.join(half)} driven by clocked devices alone")

    # master first, the slave nearer the output
    def distance(loop):
        found = [output_distance(subckt, net, pin) for net in loop for pin in outputs]
        return min((steps for steps in found if steps is not None), default=math.inf)

    loops.sort(key=distance, reverse=True)
    if len(loops) == 2 and distance(loops[0]) == distance(loops[1]):
        raise StageError(
            f"{subckt.name}: loops {' '.join(loops[0])} and {' '.join(loops[1])}"
            f" are as near the output, so neither is the slave"
        )
    loop_stage = {net: stage for loop, stage in zip(loops, ("master", "slave")) for net in loop}

    # output, from the last loop to the pins without crossing the other loop
    last = set(loops[-1])
    path = flow.subgraph(nodes - (set(loop_stage) - last))
    downstream = set().union(*(nx.descendants(path, net) for net in last))
    upstream = set(outputs).union(*(nx.ancestors(path, pin) for pin in outputs))
    stage_of = dict.fromkeys(clocks, "clkbuf") | loop_stage
    for net in (downstream & upstream | set(outputs)) - last:
        stage_of.setdefault(net, "output")

    # inputs and helpers join the nearest loop they drive
    for net in nodes - set(stage_of):
        lengths = nx.single_source_shortest_path_length(flow, net)
        near = [
            (steps, STAGES.index(loop_stage[other]))
            for other, steps in lengths.items()
            if other in loop_stage
        ]
        if near:
            stage_of[net] = STAGES[min(near)[1]]

    # a device takes the latest stage its channel reaches
    mapped = {}
    unmapped = []
    for device in subckt.devices:
        found = [stage_of.get(net) for net in reach[device.name]]
        if not found or None in found:
            unmapped.append(f"{device.name} ({' '.join(sorted(device.channel))})")
        else:
            mapped[device.name] = max(found, key=STAGES.index)
    if unmapped:
        raise StageError(f"{subckt.name}: no stage for {', '.join(unmapped)}")
    return mapped


def stages_of(subckt, clock, outputs):
    """Stage to its devices in netlist order, for the stages the cell has."""
    mapped = stage_map(subckt, clock, outputs)
    grouped = {stage: [] for stage in STAGES}
    for device in subckt.devices:
        grouped[mapped[device.name]].append(device)
    return {stage: devices for stage, devices in grouped.items() if devices}
