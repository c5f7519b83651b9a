import itertools
import sys
from pathlib import Path

import networkx
from networkx.algorithms import isomorphism

from dualrail import netlist, spice

EXTRACTED = Path("build/extracted")
SIZE_RESOLUTION = 1e-3  # of the netlist's own unit, 1 nm where sizes are in um


class BenchError(Exception):
    pass


def transpositions(*ports):
    """Every exchange of two of the ports, each as a mapping of port names."""
    return [{first: second, second: first} for first, second in itertools.combinations(ports, 2)]


def swap(first, second):
    """One exchange of two equal-length groups of ports, position by position."""
    if len(first) != len(second):
        raise ValueError(f"groups {' '.join(first)} and {' '.join(second)} differ in length")
    mapping = dict(zip(first, second))
    mapping.update(zip(second, first))
    if len(mapping) != 2 * len(first):
        raise ValueError(f"groups {' '.join(first)} and {' '.join(second)} share a port")
    return mapping


def graph(subckt):
    """Devices and nets as a bipartite graph; ports carry their names, inner nets none.

    An edge holds the terminals by which the device meets the net: gate, bulk,
    and channel for drain and source, which are interchangeable.
    """
    # the cells are extracted with "c" parasitics; an RC netlist splits nets into pieces
    if subckt.resistors:
        raise BenchError(f"{subckt.name}: {len(subckt.resistors)} resistors; the graph needs whole nets")
    result = networkx.Graph()
    for port in subckt.ports:
        result.add_node(("net", port), label=port)
    for index, device in enumerate(subckt.devices):
        if device.w <= 0 or device.l <= 0:
            raise BenchError(f"{subckt.name}: device {device.name} has no size")
        node = ("device", index)
        result.add_node(node, label=(device.kind, round(device.w / SIZE_RESOLUTION),
                                     round(device.l / SIZE_RESOLUTION)))
        for terminal, name in (("channel", device.drain), ("gate", device.gate),
                               ("channel", device.source), ("bulk", device.bulk)):
            target = ("net", name)
            if target not in result:
                label = target[1] if target[1] in subckt.ports else ""
                result.add_node(target, label=label)
            if result.has_edge(node, target):
                terminals = result.edges[node, target]["terminals"] + (terminal,)
                result.edges[node, target]["terminals"] = tuple(sorted(terminals))
            else:
                result.add_edge(node, target, terminals=(terminal,))
    return result


def relabel(graph_in, mapping):
    """A copy of the graph with the port labels exchanged as the mapping says."""
    labels = {data["label"] for node, data in graph_in.nodes(data=True) if node[0] == "net"}
    missing = sorted(set(mapping) - labels)
    if missing:
        raise BenchError(f"the exchange names ports {' '.join(missing)} that the netlist lacks")
    result = graph_in.copy()
    for node, data in result.nodes(data=True):
        if node[0] == "net" and data["label"] in mapping:
            data["label"] = mapping[data["label"]]
    return result


def isomorphic(first, second):
    return isomorphism.GraphMatcher(
        first, second,
        node_match=lambda a, b: a["label"] == b["label"],
        edge_match=lambda a, b: a["terminals"] == b["terminals"],
    ).is_isomorphic()


def describe(exchange):
    pairs = sorted({tuple(sorted(pair)) for pair in exchange.items()})
    return ", ".join(f"{a} with {b}" for a, b in pairs)


def broken_exchanges(subckt, exchanges):
    """The exchanges under which the labelled device graph is not isomorphic to itself."""
    if not exchanges:
        raise BenchError(f"{subckt.name}: no exchange to check")
    base = graph(subckt)
    return [exchange for exchange in exchanges if not isomorphic(base, relabel(base, exchange))]


def stage(subckt, output):
    """The net that drives an output from the supplies, and every device that it gates."""
    drivers = {device.gate for device in subckt.devices
               if output in (device.drain, device.source) and {device.drain, device.source} & {"VDD", "VSS"}}
    if len(drivers) != 1:
        raise BenchError(f"{subckt.name}: {output} is driven from the supplies through gates "
                         f"{' '.join(sorted(drivers)) or 'none'}, expected one")
    inner = drivers.pop()
    devices = [device for device in subckt.devices if device.gate == inner]
    kinds = sorted(device.kind for device in devices)
    if kinds != ["nfet", "pfet"]:
        raise BenchError(f"{subckt.name}: the stage gated by {inner} has devices {' '.join(kinds)}, "
                         f"expected one nfet and one pfet")
    return inner, devices


def renamed(device, names, suffix=""):
    def net(name):
        return names.get(name, name)

    return netlist.Device(device.name + suffix, device.kind, net(device.drain), net(device.gate),
                          net(device.source), net(device.bulk), device.w, device.l)


def resting_reference(network, output_stage, tie, dummies):
    """The network with each dummy input an inner net, driven by a resting copy of an output stage.

    The stages' shared input is the net 'hi' of the tie devices.
    """
    missing = [port for port in dummies if port not in network.ports]
    if missing:
        raise BenchError(f"{network.name}: no ports {' '.join(missing)} to hold at rest")
    inner, devices = stage(output_stage, "Y")
    ports = [port for port in network.ports if port not in dummies]
    result = netlist.Subckt(f"{network.name} with {' and '.join(dummies)} at rest", ports)
    rest = {port: f"rest_{port}" for port in dummies}
    result.devices = [renamed(device, rest) for device in network.devices]
    for port in dummies:
        result.devices += [renamed(device, {inner: "hi", "Y": rest[port]}, f"_{port}") for device in devices]
    result.devices += [renamed(device, {}, "_tie") for device in tie]
    return result


def tie_pair(subckt):
    """The devices that hold 'hi' high: a channel on 'hi' or 'lo' and a gate on the other."""
    found = [device for device in subckt.devices
             if {device.drain, device.source} & {"hi", "lo"} and device.gate in ("hi", "lo")]
    if len(found) != 2:
        raise BenchError(f"{subckt.name}: {len(found)} tie devices on hi and lo, expected 2")
    return found


# exchanges of balanced rails, and the cells that must equal a reference instead
EXCHANGES = {
    "drt__c2_1": transpositions("A", "B"),
    "drt__nor2b_1": transpositions("A", "B"),
    "drt__or3b_1": transpositions("A", "B", "C"),
    "drt__nor3b_1": transpositions("A", "B", "C"),
}
RESTING = {
    "drt__or3dummy_1": ("drt__or3b_1", "drt__c2_1", ("B", "C")),
}


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no extracted netlist; 'make {path}' writes it")
    return netlist.read(path, name)


def bench(name, path):
    subckt = netlist.read(path, name)
    if name in EXCHANGES:
        failed = broken_exchanges(subckt, EXCHANGES[name])
        notes = [f"{len(subckt.devices)} devices, {len(EXCHANGES[name])} exchanges"]
        notes += [f"not isomorphic under the exchange of {describe(exchange)}" for exchange in failed]
        return not failed, notes
    if name in RESTING:
        network, output_stage, dummies = RESTING[name]
        reference = resting_reference(extracted(network), extracted(output_stage), tie_pair(subckt), dummies)
        found = isomorphic(graph(subckt), graph(reference))
        notes = [f"{len(subckt.devices)} devices against {len(reference.devices)} in {reference.name}"]
        if not found:
            notes.append(f"not isomorphic to {reference.name}")
        return found, notes
    raise BenchError(f"{name} has no exchange and no reference in the balance table")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m dualrail.balance CELL", file=sys.stderr)
        return 2
    try:
        found, notes = bench(arguments[0], spice.corner()["netlist"])
    except (BenchError, netlist.NetlistError, spice.SpiceError, ValueError, OSError) as error:
        print(f"balance {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    print(f"isomorphic = {int(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
