import dataclasses
import subprocess
import sys

import networkx
import pytest

from benches import ROOT, environment, figures, kit_header
from dualrail import balance, netlist

FIXTURES = ROOT / "tests" / "fixtures"
C2 = FIXTURES / "extracted_drt__c2_1.spice"
NOR2B = FIXTURES / "input_cap_drt__nor2b_1.spice"
OR3B = FIXTURES / "extracted_drt__or3b_1.spice"
NOR3B = FIXTURES / "extracted_drt__nor3b_1.spice"
OR3DUMMY = FIXTURES / "extracted_drt__or3dummy_1.spice"


def read(path, name):
    return netlist.read(path, name)


def changed(subckt, name, **fields):
    copy = dataclasses.replace(subckt, devices=list(subckt.devices))
    index = next(i for i, device in enumerate(copy.devices) if device.name == name)
    if fields:
        copy.devices[index] = dataclasses.replace(copy.devices[index], **fields)
    else:
        del copy.devices[index]
    return copy


def gated(subckt, *nets):
    return [device.name for device in subckt.devices if device.gate in nets]


def wl_hash(graph):
    """Weisfeiler-Lehman hash: unequal hashes prove two graphs unequal, by a method apart from VF2."""
    text = networkx.Graph()
    for node, data in graph.nodes(data=True):
        text.add_node(node, label=str(data["label"]))
    for a, b, data in graph.edges(data=True):
        text.add_edge(a, b, terminals=" ".join(data["terminals"]))
    return networkx.weisfeiler_lehman_graph_hash(text, node_attr="label", edge_attr="terminals", iterations=6)


def refuses(subckt, exchange):
    base = balance.graph(subckt)
    other = balance.relabel(base, exchange)
    assert wl_hash(base) != wl_hash(other)
    return balance.broken_exchanges(subckt, [exchange]) == [exchange]


# cells as drawn

@pytest.mark.parametrize("path, name", [(C2, "drt__c2_1"), (NOR2B, "drt__nor2b_1"), (OR3B, "drt__or3b_1"),
                                        (NOR3B, "drt__nor3b_1")])
def test_drawn_cells_hold_their_exchanges(path, name):
    assert balance.broken_exchanges(read(path, name), balance.EXCHANGES[name]) == []


def test_c2_is_not_symmetric_under_a_and_y():
    assert refuses(read(C2, "drt__c2_1"), {"A": "Y", "Y": "A"})


def test_hand_mapping_of_the_c2_schematic():
    """The exchange of A and B, written out device by device, maps every device onto its twin."""
    schematic = read(ROOT / "cells" / "drt__c2_1.cdl", "drt__c2_1")
    twins = {"Mna": "Mnb", "Mnab": "Mnba", "Mnay": "Mnby", "Mpa": "Mpb", "Mpab": "Mpba", "Mpay": "Mpby",
             "Mzr1": "Mzr2", "Mzr3": "Mzr4", "Mni": "Mni", "Mpi": "Mpi"}
    twins.update({b: a for a, b in twins.items()})
    nets = {"A": "B", "B": "A", "ma": "mb", "mb": "ma", "pa": "pb", "pb": "pa"}
    devices = {device.name: device for device in schematic.devices}
    assert set(twins) == set(devices)

    def image(device):
        return (device.kind, device.w, device.l, nets.get(device.gate, device.gate),
                nets.get(device.bulk, device.bulk), sorted(nets.get(net, net) for net in (device.drain, device.source)))

    for name, device in devices.items():
        twin = devices[twins[name]]
        assert image(device) == (twin.kind, twin.w, twin.l, twin.gate, twin.bulk, sorted((twin.drain, twin.source)))
    assert balance.broken_exchanges(schematic, balance.EXCHANGES["drt__c2_1"]) == []


def test_or3b_lattice_with_one_gate_moved_is_refused_under_its_transpositions():
    or3b = read(OR3B, "drt__or3b_1")
    lattice = [device for device in or3b.devices if device.kind == "pfet" and "VDD" not in (device.drain, device.source)
               and device.gate == "A" and "n" not in (device.drain, device.source)]
    moved = changed(or3b, lattice[0].name, gate="B")
    failed = balance.broken_exchanges(moved, balance.EXCHANGES["drt__or3b_1"])
    assert failed
    for exchange in failed:
        assert wl_hash(balance.graph(moved)) != wl_hash(balance.relabel(balance.graph(moved), exchange))


def test_or3dummy_as_drawn_equals_or3b_with_resting_stages():
    dummy = read(OR3DUMMY, "drt__or3dummy_1")
    reference = balance.resting_reference(read(OR3B, "drt__or3b_1"), read(C2, "drt__c2_1"),
                                          balance.tie_pair(dummy), ("B", "C"))
    assert len(dummy.devices) == len(reference.devices) == 23
    assert balance.isomorphic(balance.graph(dummy), balance.graph(reference))


def wire_tied(dummy, net):
    """The drawn OR3DUMMY with one dummy input's resting stage deleted and the input joined to VSS."""
    kept = [device for device in dummy.devices if not (device.gate == "hi" and net in (device.drain, device.source))]
    assert len(kept) == len(dummy.devices) - 2
    joined = [dataclasses.replace(device, **{terminal: "VSS" for terminal in ("drain", "gate", "source")
                                             if getattr(device, terminal) == net}) for device in kept]
    return dataclasses.replace(dummy, devices=joined)


@pytest.mark.parametrize("net", ["db", "dc"])
def test_or3dummy_with_a_dummy_tied_by_a_wire_is_refused(net):
    dummy = read(OR3DUMMY, "drt__or3dummy_1")
    reference = balance.resting_reference(read(OR3B, "drt__or3b_1"), read(C2, "drt__c2_1"),
                                          balance.tie_pair(dummy), ("B", "C"))
    tied = wire_tied(dummy, net)
    assert not balance.isomorphic(balance.graph(tied), balance.graph(reference))
    assert wl_hash(balance.graph(tied)) != wl_hash(balance.graph(reference))


def test_or3dummy_against_a_stage_of_another_cell_is_refused():
    dummy = read(OR3DUMMY, "drt__or3dummy_1")
    wide = read(C2, "drt__c2_1")
    inner, stage = balance.stage(wide, "Y")
    wide = changed(wide, next(device.name for device in stage if device.kind == "pfet"), w=0.84)
    reference = balance.resting_reference(read(OR3B, "drt__or3b_1"), wide, balance.tie_pair(dummy), ("B", "C"))
    assert not balance.isomorphic(balance.graph(dummy), balance.graph(reference))


# one device away

def test_every_input_device_missing_is_refused():
    c2 = read(C2, "drt__c2_1")
    for name in gated(c2, "A", "B"):
        assert refuses(changed(c2, name), {"A": "B", "B": "A"}), name


def test_one_width_a_nanometre_off_is_refused():
    nor2b = read(NOR2B, "drt__nor2b_1")
    for name in gated(nor2b, "A", "B"):
        device = next(device for device in nor2b.devices if device.name == name)
        assert refuses(changed(nor2b, name, w=device.w + 0.001), {"A": "B", "B": "A"}), name


def test_a_width_under_the_resolution_is_not_seen():
    nor2b = read(NOR2B, "drt__nor2b_1")
    name = gated(nor2b, "A")[0]
    device = next(device for device in nor2b.devices if device.name == name)
    assert balance.broken_exchanges(changed(nor2b, name, w=device.w + 0.0004), balance.EXCHANGES["drt__nor2b_1"]) == []


def test_one_length_off_is_refused():
    c2 = read(C2, "drt__c2_1")
    name = gated(c2, "B")[0]
    assert refuses(changed(c2, name, l=0.18), {"A": "B", "B": "A"})


def test_swapped_gate_and_channel_is_refused():
    c2 = read(C2, "drt__c2_1")
    for name in gated(c2, "A"):
        device = next(device for device in c2.devices if device.name == name)
        assert refuses(changed(c2, name, gate=device.drain, drain=device.gate), {"A": "B", "B": "A"}), name


def test_device_type_swapped_is_refused():
    nor2b = read(NOR2B, "drt__nor2b_1")
    name = next(device.name for device in nor2b.devices if device.gate == "B" and device.kind == "nfet")
    assert refuses(changed(nor2b, name, kind="pfet"), {"A": "B", "B": "A"})


def test_bulk_moved_to_a_channel_net_is_refused():
    nor2b = read(NOR2B, "drt__nor2b_1")
    name = next(device.name for device in nor2b.devices if device.gate == "A" and device.kind == "pfet")
    device = next(device for device in nor2b.devices if device.name == name)
    assert refuses(changed(nor2b, name, bulk=device.source), {"A": "B", "B": "A"})


# exchanges of the macro's completion tree

def standin_macro(pairs):
    """Four stand-in slices, two completion cells on the slice pairs given, and a C-element for ACK."""
    ports = [f"{rail}_{bit}" for bit in range(4) for rail in ("A0", "A1", "B0", "B1", "Y0", "Y1")]
    lines = [f".subckt standin_array4 {' '.join(ports)} ACK VDD VSS VPB VNB"]
    fet = {"n": "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "p": "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"}

    # balanced NOR2, both stacking orders
    def nor(name, a, b, out):
        for first, second, mid in ((a, b, "ma"), (b, a, "mb")):
            lines.extend([f"X{name}_{mid}1 VDD {first} {name}_{mid} VPB {fet['p']}",
                          f"X{name}_{mid}2 {name}_{mid} {second} {out} VPB {fet['p']}"])
        lines.extend([f"X{name}_na {out} {a} VSS VNB {fet['n']}", f"X{name}_nb {out} {b} VSS VNB {fet['n']}"])

    for bit in range(4):
        nor(f"s{bit}y0", f"A0_{bit}", f"B1_{bit}", f"Y0_{bit}")
        nor(f"s{bit}y1", f"A1_{bit}", f"B0_{bit}", f"Y1_{bit}")
    for tree, (first, second) in enumerate(pairs):
        nor(f"t{tree}a", f"Y0_{first}", f"Y1_{first}", f"t{tree}_a")
        nor(f"t{tree}b", f"Y0_{second}", f"Y1_{second}", f"t{tree}_b")
        nor(f"t{tree}", f"t{tree}_a", f"t{tree}_b", f"done_{tree}")
    nor("ack", "done_0", "done_1", "ACK")
    lines.append(".ends standin_array4")
    return netlist.parse("\n".join(lines), "standin_array4")


def slice_ports(bit):
    return [f"{rail}_{bit}" for rail in ("A0", "A1", "B0", "B1", "Y0", "Y1")]


MACRO_EXCHANGES = [
    balance.swap(slice_ports(0), slice_ports(1)),
    balance.swap(slice_ports(2), slice_ports(3)),
    balance.swap(slice_ports(0) + slice_ports(1), slice_ports(2) + slice_ports(3)),
]


def test_macro_broken_exchanges_on_the_tree_as_drawn():
    assert balance.broken_exchanges(standin_macro([(0, 1), (2, 3)]), MACRO_EXCHANGES) == []


def test_macro_exchanges_refuse_a_tree_joining_slices_1_and_2():
    failed = balance.broken_exchanges(standin_macro([(1, 2), (0, 3)]), MACRO_EXCHANGES)
    assert MACRO_EXCHANGES[0] in failed


def test_any_two_slices_is_more_than_the_tree_has():
    swap_0_2 = balance.swap(slice_ports(0), slice_ports(2))
    assert balance.broken_exchanges(standin_macro([(0, 1), (2, 3)]), [swap_0_2]) == [swap_0_2]


def test_swap_refuses_groups_that_overlap_or_differ_in_length():
    with pytest.raises(ValueError):
        balance.swap(["A"], ["A"])
    with pytest.raises(ValueError):
        balance.swap(["A", "B"], ["C"])


def test_exchange_of_a_port_the_netlist_lacks_fails():
    with pytest.raises(balance.BenchError):
        balance.broken_exchanges(read(NOR2B, "drt__nor2b_1"), [{"A": "C", "C": "A"}])


def test_no_exchange_at_all_fails():
    with pytest.raises(balance.BenchError):
        balance.broken_exchanges(read(NOR2B, "drt__nor2b_1"), [])


# rc extraction

def test_a_netlist_with_resistors_fails():
    text = NOR2B.read_text().replace("X0 VDD B pb", "X0 VDD B__1 pb").replace(".ends", "R0 B B__1 12.5\n.ends")
    with pytest.raises(balance.BenchError):
        balance.graph(netlist.parse(text, "drt__nor2b_1"))


# resting stages

def c2_as_network():
    """C2 with B held at rest, as a stand-in for a network whose input is a dummy."""
    c2 = read(C2, "drt__c2_1")
    tie = [netlist.Device("Xtp", "pfet", "hi", "lo", "VDD", "VPB", 0.42, 0.15),
           netlist.Device("Xtn", "nfet", "lo", "hi", "VSS", "VNB", 0.42, 0.15)]
    return c2, balance.resting_reference(c2, c2, tie, ("B",))


def test_resting_reference_has_the_stage_and_the_tie():
    c2, reference = c2_as_network()
    assert len(reference.devices) == len(c2.devices) + 4
    assert "B" not in reference.ports
    inner, stage = balance.stage(c2, "Y")
    assert inner == "n" and sorted(device.kind for device in stage) == ["nfet", "pfet"]
    assert {device.drain for device in reference.devices if device.gate == "hi"} | \
        {device.source for device in reference.devices if device.gate == "hi"} >= {"rest_B"}


def test_tie_pair_is_found_and_a_missing_one_fails():
    _, reference = c2_as_network()
    assert sorted(device.name for device in balance.tie_pair(reference)) == ["Xtn_tie", "Xtp_tie"]
    with pytest.raises(balance.BenchError):
        balance.tie_pair(read(C2, "drt__c2_1"))


def test_devices_of_one_name_are_kept_apart():
    c2, reference = c2_as_network()
    clashing = dataclasses.replace(reference, devices=[dataclasses.replace(device, name="X0")
                                                       for device in reference.devices])
    assert balance.graph(clashing).number_of_nodes() == balance.graph(reference).number_of_nodes()
    assert balance.isomorphic(balance.graph(clashing), balance.graph(reference))


def test_a_dummy_tied_by_a_wire_is_refused():
    c2, reference = c2_as_network()
    wired = netlist.Subckt(reference.name, reference.ports,
                           [device for device in reference.devices if not device.name.endswith("_B")])
    wired.devices = [dataclasses.replace(device, gate="VSS" if device.gate == "rest_B" else device.gate)
                     for device in wired.devices]
    assert not balance.isomorphic(balance.graph(wired), balance.graph(reference))
    assert wl_hash(balance.graph(wired)) != wl_hash(balance.graph(reference))


def test_a_stage_of_another_size_is_refused():
    c2, reference = c2_as_network()
    name = next(device.name for device in reference.devices if device.name.endswith("_B"))
    other = changed(reference, name, w=0.84)
    assert not balance.isomorphic(balance.graph(other), balance.graph(reference))


def test_a_dummy_that_is_not_a_port_fails():
    c2 = read(C2, "drt__c2_1")
    with pytest.raises(balance.BenchError):
        balance.resting_reference(c2, c2, [], ("C",))


# the command

def run(tmp_path, path, name):
    header = kit_header(tmp_path / "header.spice")
    result = subprocess.run([sys.executable, "-m", "dualrail.balance", name], cwd=ROOT, capture_output=True,
                            text=True, env=environment(tmp_path, path, header))
    return result


def test_command_prints_isomorphic(tmp_path):
    result = run(tmp_path, C2, "drt__c2_1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"isomorphic": 1.0}


def test_command_prints_zero_for_a_broken_cell(tmp_path):
    broken = tmp_path / "broken.spice"
    c2 = C2.read_text()
    line = next(line for line in c2.splitlines() if line.startswith("X") and " A " in line)
    broken.write_text(c2.replace(line + "\n", ""))
    result = run(tmp_path, broken, "drt__c2_1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"isomorphic": 0.0}
    assert "not isomorphic under the exchange of A with B" in result.stdout


@pytest.mark.parametrize("text", [
    None,
    "* empty\n",
    ".subckt drt__c2_1 A B Y VDD VSS VPB VNB\nX0 VDD n Y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n",
    ".subckt drt__c2_1 A B Y VDD VSS VPB VNB\nX0 VDD n Y VPB sky130_fd_pr__pfet_01v8 w=wide l=0.15\n.ends\n",
    ".subckt drt__c2_1 A B Y VDD VSS VPB VNB\nX0 VDD n Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2\n.ends\n",
    ".subckt drt__c2_1 A B Y VDD VSS VPB VNB\nX0 VDD n Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n",
])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    result = run(tmp_path, path, "drt__c2_1")
    assert result.returncode == 1
    assert "isomorphic" not in result.stdout


def test_cell_without_an_entry_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt drt__inv_1 A Y VDD VSS VPB VNB\n"
                    "X0 Y A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    result = run(tmp_path, path, "drt__inv_1")
    assert result.returncode == 1
    assert "no exchange and no reference" in result.stderr


def test_missing_reference_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(balance, "EXTRACTED", tmp_path / "nowhere")
    with pytest.raises(balance.BenchError):
        balance.extracted("drt__or3b_1")
