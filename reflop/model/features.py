"""Graph features of a sizing variant's netlist, each width taken against the unmodified cell."""

import math
from collections import deque

from reflop.characterise import states
from reflop.errors import ReflopError
from reflop.model.roles import PIN_ROLES, pin_roles
from reflop.netlist.graph import SUPPLIES, gate_nets, inverter_graph, polarity, storage_loops
from reflop.netlist.stages import STAGES
from reflop.netlist import variants
from reflop.netlist.variants import NFET, SPECIAL

POLARITIES = ("n", "p")
SIDES = (("up", "VPWR", "p"), ("down", "VGND", "n"))
NET_ROLES = ("clock", "clock_b", "storage", "output", "data", "internal")

# the clock buffer is driven from the clock pin alone, so it has no drive ratio
DRIVEN = ("master", "slave", "output")


class FeatureError(ReflopError):
    """A netlist whose features cannot be built, or do not match its unmodified cell."""


def _feature_names():
    names = [f"count_{stage}_{kind}" for stage in STAGES for kind in POLARITIES]
    names += [f"present_{stage}" for stage in STAGES]
    names += [f"width_{stage}_{kind}" for stage in STAGES for kind in POLARITIES]
    names += [f"base_width_{stage}_{kind}" for stage in STAGES for kind in POLARITIES]
    names += [f"stack_{stage}_{side}" for stage in STAGES for side, _, _ in SIDES]
    for role in NET_ROLES:
        names += [f"gate_{role}", f"base_gate_{role}", f"present_gate_{role}"]
    for role in PIN_ROLES:
        names += [f"pin_{role}", f"base_pin_{role}", f"present_pin_{role}"]
    for stage in DRIVEN:
        names += [f"drive_{stage}", f"base_drive_{stage}"]
    names += [f"substituted_{stage}" for stage in STAGES]
    return tuple(names)


FEATURE_NAMES = _feature_names()


def relative(value, base, label):
    """log(1 + value / base), and 0 where the unmodified cell has nothing in that place."""
    if base == 0:
        if value != 0:
            raise FeatureError(f"{label} is {value:g} where the unmodified cell has none")
        return 0.0
    return math.log1p(value / base)


def _width(devices):
    # fsum, so that the order of the devices cannot move the last bit
    return math.fsum(device.w for device in devices)


def _by_name(subckt):
    found = {}
    for device in subckt.devices:
        if device.name in found:
            raise FeatureError(f"{subckt.name}: device {device.name} appears twice")
        if not (math.isfinite(device.w) and device.w > 0):
            raise FeatureError(f"{subckt.name}: {device.name} has width {device.w} um")
        found[device.name] = device
    return found


def _matched(subckt, base_subckt):
    """Devices of the variant and of the base by name, once their connections are shown equal."""
    if tuple(subckt.ports) != tuple(base_subckt.ports):
        raise FeatureError(f"{subckt.name} has ports {' '.join(subckt.ports)},"
                           f" and {base_subckt.name} {' '.join(base_subckt.ports)}")
    devices, base = _by_name(subckt), _by_name(base_subckt)
    if set(devices) != set(base):
        raise FeatureError(
            f"{subckt.name} and {base_subckt.name} differ in their devices"
            f" (only in the variant: {sorted(set(devices) - set(base))},"
            f" only in the base: {sorted(set(base) - set(devices))})"
        )
    moved = sorted(name for name in base
                   if (devices[name].gate, devices[name].channel) != (base[name].gate, base[name].channel))
    if moved:
        raise FeatureError(f"{subckt.name}: {', '.join(moved)} connect otherwise than in {base_subckt.name}")
    return devices, base


# nets

def clock_parity(subckt, clock):
    """Clock net to the number of inverters from the clock pin, modulo 2."""
    inverters = inverter_graph(subckt)
    parity = {clock: 0}
    queue = deque([clock])
    while queue:
        net = queue.popleft()
        if net not in inverters:
            continue
        for following in inverters.successors(net):
            if following not in parity:
                parity[following] = 1 - parity[net]
                queue.append(following)
            elif parity[following] == parity[net]:
                raise FeatureError(f"{subckt.name}: clock net {following} is both true and complement")
    return parity


def net_roles(subckt, clock, inputs, outputs):
    """Net to its role, for every net that is not internal."""
    roles = {}
    for net, parity in clock_parity(subckt, clock).items():
        roles[net] = "clock_b" if parity else "clock"
    for loop in storage_loops(subckt):
        for net in loop:
            roles.setdefault(net, "storage")
    for net in outputs:
        roles.setdefault(net, "output")
    for net in inputs:
        roles.setdefault(net, "data")
    return roles


def _nodes(subckt):
    return (set(gate_nets(subckt)) | set(subckt.ports)) - SUPPLIES


def _paths(devices, rail, nodes):
    """Every series path of devices from rail to a node, as (node, device names)."""
    ends = {}
    for device in devices:
        if len(device.channel) == 2:
            first, second = sorted(device.channel)
            ends.setdefault(first, []).append((device.name, second))
            ends.setdefault(second, []).append((device.name, first))

    found = []

    def walk(net, seen, path):
        for name, other in ends.get(net, []):
            if other in seen or other in SUPPLIES:
                continue
            if other in nodes:
                found.append((other, path + (name,)))
            else:
                walk(other, seen | {other}, path + (name,))

    walk(rail, {rail}, ())
    return found


def stack_depth(devices, rail, nodes):
    """Most devices in series from rail to a node."""
    return max((len(path) for _, path in _paths(devices, rail, nodes)), default=0)


def drivers(subckt):
    """Net to the names of the devices on a series path from a supply to it."""
    nodes = _nodes(subckt)
    found = {}
    for rail in ("VPWR", "VGND"):
        for node, path in _paths(subckt.devices, rail, nodes):
            found.setdefault(node, set()).update(path)
    return found


# features

def _pins(kit_cell, subckt):
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "output"]
    missing = [name for name in inputs + outputs if name not in subckt.ports]
    if missing:
        raise FeatureError(f"{subckt.name}: pins {', '.join(missing)} of {kit_cell.name} are not ports")
    return inputs, outputs


def _stages(stage_of, base_subckt):
    try:
        variants.staged(base_subckt, stage_of)
    except variants.VariantError as error:
        raise FeatureError(str(error)) from None


def _substituted(substitutions, stage_of, devices, base):
    counts = dict.fromkeys(STAGES, 0)
    if len(set(substitutions)) != len(substitutions):
        raise FeatureError(f"substitutions name a device twice: {list(substitutions)}")
    for name in substitutions:
        if name not in stage_of:
            raise FeatureError(f"substituted device {name} is not in the netlist")
        if base[name].model.lower() != SPECIAL or devices[name].model.lower() != NFET:
            raise FeatureError(f"{name} is {base[name].model} in the base and {devices[name].model}"
                               f" in the variant, which is not a substitution of {SPECIAL} by {NFET}")
        counts[stage_of[name]] += 1
    return counts


def features(subckt, base_subckt, stage_of, kit_cell, substitutions=()):
    """Feature name to value, in the order of FEATURE_NAMES."""
    if states.storage(kit_cell) is None:
        raise FeatureError(f"{kit_cell.name} has no ff, latch or statetable, so it has no stages and no"
                           f" features (a cell with no storage is never swept)")
    devices, base = _matched(subckt, base_subckt)
    _stages(stage_of, base_subckt)
    inputs, outputs = _pins(kit_cell, base_subckt)
    roles = pin_roles(kit_cell)
    clock = next(name for name, role in roles.items() if role == "clock")
    found = {}

    def pair(name, group, label):
        """The relative width of a group of device names, its base width and its presence."""
        value = _width(devices[device] for device in group)
        reference = _width(base[device] for device in group)
        found[name] = relative(value, reference, f"{subckt.name}: {label}")
        found[f"base_{name}"] = reference
        return reference

    # by stage and polarity
    members = {(stage, kind): [] for stage in STAGES for kind in POLARITIES}
    for name, device in base.items():
        kind = polarity(device.model)
        if kind is None:
            raise FeatureError(f"{base_subckt.name}: {name} has model {device.model}, neither nfet nor pfet")
        members[stage_of[name], kind].append(name)
    for stage in STAGES:
        for kind in POLARITIES:
            found[f"count_{stage}_{kind}"] = float(len(members[stage, kind]))
        found[f"present_{stage}"] = float(any(members[stage, kind] for kind in POLARITIES))
        for kind in POLARITIES:
            pair(f"width_{stage}_{kind}", members[stage, kind], f"{stage} {kind} width")

    # stacks
    nodes = _nodes(base_subckt)
    for stage in STAGES:
        for side, rail, kind in SIDES:
            stack = [base[name] for name in members[stage, kind]]
            found[f"stack_{stage}_{side}"] = float(stack_depth(stack, rail, nodes))

    # by the role of the gate net
    role_of = net_roles(base_subckt, clock, inputs, outputs)
    gated = {role: [] for role in NET_ROLES}
    for name, device in base.items():
        gated[role_of.get(device.gate, "internal")].append(name)
    for role in NET_ROLES:
        present = pair(f"gate_{role}", gated[role], f"width gated by {role} nets")
        found[f"present_gate_{role}"] = float(present > 0)

    # by the role of the input pin
    for role in PIN_ROLES:
        pins = {pin for pin, held in roles.items() if held == role}
        group = [name for name, device in base.items() if device.gate in pins]
        present = pair(f"pin_{role}", group, f"width on {role} pins")
        found[f"present_pin_{role}"] = float(present > 0)

    # drive ratios
    driving = drivers(base_subckt)
    for stage in DRIVEN:
        own = [name for name in base if stage_of[name] == stage]
        gates = {base[name].gate for name in own}
        feeding = sorted({name for net in gates for name in driving.get(net, ())
                          if stage_of[name] != stage})
        ratio = reference = 0.0
        if own and feeding:
            ratio = _width(devices[name] for name in own) / _width(devices[name] for name in feeding)
            reference = _width(base[name] for name in own) / _width(base[name] for name in feeding)
        found[f"drive_{stage}"] = relative(ratio, reference, f"{subckt.name}: {stage} drive ratio")
        found[f"base_drive_{stage}"] = reference

    # substitutions
    for stage, count in _substituted(tuple(substitutions), stage_of, devices, base).items():
        found[f"substituted_{stage}"] = float(count)

    if set(found) != set(FEATURE_NAMES):
        raise FeatureError(f"features built {sorted(set(found) ^ set(FEATURE_NAMES))} out of step with FEATURE_NAMES")
    strange = sorted(name for name, value in found.items() if not math.isfinite(value))
    if strange:
        raise FeatureError(f"{subckt.name}: features {', '.join(strange)} are not finite")
    return {name: found[name] for name in FEATURE_NAMES}


def pin_descriptors(subckt, base_subckt, pin):
    """Gate width on a pin's net, against the unmodified cell, with the base's own width in um."""
    for where in (subckt, base_subckt):
        if pin not in where.ports:
            raise FeatureError(f"{where.name}: {pin} is not a port (ports are {' '.join(where.ports)})")
    devices, base = _matched(subckt, base_subckt)
    group = [name for name, device in base.items() if device.gate == pin]
    reference = _width(base[name] for name in group)
    value = _width(devices[name] for name in group)
    return {
        "pin_width": relative(value, reference, f"{subckt.name}: width on {pin}"),
        "base_pin_width": reference,
    }
