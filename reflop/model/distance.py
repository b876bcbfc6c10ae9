"""Structural distance of a netlist to its nearest training topology, by Weisfeiler-Lehman subtree features."""

import math
from collections import Counter, namedtuple
from pathlib import Path

import networkx as nx

from reflop.errors import ReflopError
from reflop.kit import paths
from reflop.liberty.reader import read_cell
from reflop.netlist.graph import polarity
from reflop.netlist.spice import read_subckt

ITERATIONS = 3
SUPPLY_ROLES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
DIRECTIONS = ("input", "output", "inout")

Nearest = namedtuple("Nearest", "distance topology")


class DistanceError(ReflopError):
    pass


def netlist_graph(subckt, directions):
    """Devices and nets as nodes, each device joined to its nets by the terminals it meets them on.

    Nodes are labelled by role alone, never by a name or a width.
    """
    graph = nx.Graph()

    def net_node(net):
        if net in SUPPLY_ROLES:
            role = SUPPLY_ROLES[net]
        elif net in subckt.ports:
            role = directions.get(net)
            if role not in DIRECTIONS:
                raise DistanceError(f"{subckt.name}: port {net} has no pin direction ({role!r}), so its role "
                                    "in the graph is unknown")
        else:
            role = "internal"
        graph.add_node(("net", net), label=role)
        return ("net", net)

    for index, device in enumerate(subckt.devices):
        # polarity alone: a widened special nfet is written as nfet_01v8, so the model name follows the width
        kind = polarity(device.model)
        if kind is None:
            raise DistanceError(f"{subckt.name}: device {device.name} of model {device.model} is neither "
                                "an nfet nor a pfet")
        node = ("device", index)
        graph.add_node(node, label=kind)
        terminals = {}
        for terminal, net in (("channel", device.drain), ("gate", device.gate), ("channel", device.source),
                              ("bulk", device.bulk)):
            terminals.setdefault(net, set()).add(terminal)
        for net, met in terminals.items():
            graph.add_edge(node, net_node(net), label="+".join(sorted(met)))
    return graph


def subtree_bag(subckt, directions, iterations=ITERATIONS):
    """Counts of the subtree hashes of every node, from its own label out to iterations hops."""
    if not subckt.devices:
        raise DistanceError(f"{subckt.name}: no device, so there is no topology to compare")
    hashes = nx.weisfeiler_lehman_subgraph_hashes(netlist_graph(subckt, directions), edge_attr="label",
                                                  node_attr="label", iterations=iterations,
                                                  include_initial_labels=True)
    return Counter(item for found in hashes.values() for item in found)


def cosine(one, other):
    """1 - cos of the angle between two bags; 0 for equal bags."""
    if not one or not other:
        raise DistanceError("an empty bag of subtree features has no direction")
    if one == other:
        return 0.0
    dot = sum(count * other[key] for key, count in one.items())
    norms = math.sqrt(sum(count * count for count in one.values()) * sum(count * count for count in other.values()))
    return max(0.0, 1.0 - dot / norms)


def nearest(bag, topologies):
    """Nearest(distance, name) of the least distance to the named bags; equal distances go to the first name."""
    if not topologies:
        raise DistanceError("no training topology to measure a distance to")
    found = [Nearest(cosine(bag, other), name) for name, other in topologies.items()]
    return min(found, key=lambda item: (item.distance, item.topology))


def directions_of(cell, corner):
    return {pin: item.direction for pin, item in read_cell(corner, paths.full_name(cell)).pins.items()}


def bag_of_variant(variant, directions):
    netlist = Path(variant.netlist)
    if not variant.netlist or not netlist.is_file():
        raise DistanceError(f"{variant.name}: netlist {variant.netlist or '(none)'} is missing")
    return subtree_bag(read_subckt(netlist, variant.name), directions)


def training_distances(scored, bases, corner):
    """Nearest of each scored variant among the unmodified cells of the training topologies, by variant name."""
    directions = {}

    def pins(cell):
        if cell not in directions:
            directions[cell] = directions_of(cell, corner)
        return directions[cell]

    topologies = {base.cell: bag_of_variant(base, pins(base.cell)) for base in bases}
    return {variant.name: nearest(bag_of_variant(variant, pins(variant.cell)), topologies) for variant in scored}
