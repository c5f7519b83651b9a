import itertools
from pathlib import Path

import pytest

from dualrail import netlist

ROOT = Path(__file__).resolve().parent.parent


def lattice(name):
    subckt = netlist.read(ROOT / "cells" / f"{name}.cdl", name)
    return [(device.source, device.drain, device.gate) for device in subckt.devices if device.kind == "pfet"]


def strips(edges, columns, used=frozenset()):
    """Every way to run one unbroken diffusion strip under the gate columns, as sets of devices."""
    found = []

    def walk(node, index, taken):
        if index == len(columns):
            found.append(frozenset(taken))
            return
        for number, (a, b, gate) in enumerate(edges):
            if number in used or number in taken or gate != columns[index]:
                continue
            for start, end in ((a, b), (b, a)):
                if node in (None, start):
                    walk(end, index + 1, taken | {number})

    walk(None, 0, frozenset())
    return found


def two_rows(edges, columns):
    return [(first, second) for first in strips(edges, columns)
            for second in strips(edges, columns, first)]


# NOR3B is 9 sites rather than 8 because its two p rows cannot each run as one strip of six
# devices under a shared order of gate columns, so each row has a gap between two halves
def test_no_column_order_gives_two_unbroken_p_rows():
    edges = lattice("drt__nor3b_1")
    assert len(edges) == 12
    orders = set(itertools.permutations("AABBCC"))
    assert len(orders) == 90
    assert all(not two_rows(edges, order) for order in orders)


def chain(tag):
    nodes = ["VDD", f"x{tag}", f"y{tag}", "Y", f"u{tag}", f"v{tag}", "VDD"]
    return [(nodes[index], nodes[index + 1], gate) for index, gate in enumerate("ABCCBA")]


def test_search_finds_two_unbroken_rows_where_they_exist():
    edges = chain(0) + chain(1)
    rows = two_rows(edges, tuple("ABCCBA"))
    assert (frozenset(range(6)), frozenset(range(6, 12))) in rows
    assert two_rows(edges, tuple("ABCABC")) == []


# the four strips of the drawing, as the template manual's table gives them
DRAWN = (("VDD", "pa", "pab", "Y"), ("pab", "pb", "VDD", "pc"), ("pbc", "Y", "pca", "pa"), ("pca", "pc", "pbc", "pb"))


def test_search_finds_the_strips_as_drawn():
    edges = lattice("drt__nor3b_1")
    found = strips(edges, tuple("ABC"))
    drawn = []
    for nodes in DRAWN:
        devices = frozenset(number for number, (a, b, gate) in enumerate(edges)
                            for index, column in enumerate("ABC")
                            if gate == column and {a, b} == {nodes[index], nodes[index + 1]})
        assert len(devices) == 3 and devices in found
        drawn.append(devices)
    assert frozenset().union(*drawn) == frozenset(range(12))


@pytest.mark.parametrize("name", ["drt__nor3b_1", "drt__or3b_1"])
def test_lattice_has_four_devices_of_each_input(name):
    gates = sorted(gate for _, _, gate in lattice(name) if gate in "ABC")
    assert gates.count("A") == gates.count("B") == gates.count("C") == 4
