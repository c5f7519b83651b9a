import os
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from benches import ROOT, VDD, environment, figures, kit_header, locked_max
from dualrail import cells, memoryless, netlist
from dualrail.memoryless import IDLE, BenchError, Kind, Protocol, alone, both

CASES = ROOT / "tests" / "cases"

DV_LIMIT = locked_max("memoryless_c2")
SUPPLY_LIMIT = locked_max("contention_c2")

# two C2 sharing A; after their first return the last two kinds leave the same port levels
# with different outputs
PAIR = Protocol(2, (IDLE, alone("A"), alone("B"), alone("C"), both("A", "B", "B"), both("A", "C", "C")))
PAIR_INPUTS = ["A", "B", "C"]
PAIR_LEAVES = ["c1_Y", "c2_Y"]


# de Bruijn sequences and cycle plans

@pytest.mark.parametrize("symbols", [7, 4, 3, 2])
@pytest.mark.parametrize("order", [3, 2])
def test_de_bruijn_holds_every_word_once(symbols, order):
    sequence = memoryless.de_bruijn(symbols, order)
    words = Counter(tuple(sequence[start:start + order]) for start in range(len(sequence) - order + 1))
    assert len(sequence) == symbols ** order + order - 1
    assert len(words) == symbols ** order
    assert set(words.values()) == {1}


@pytest.mark.parametrize("symbols, order", [(0, 3), (3, 0), (-1, 2)])
def test_de_bruijn_refuses_empty_alphabet_or_order(symbols, order):
    with pytest.raises(ValueError):
        memoryless.de_bruijn(symbols, order)


@pytest.mark.parametrize("cell, count", [("drt__c2_1", 7), ("drt__nor2b_1", 3), ("drt__or3b_1", 4),
                                         ("drt__or3dummy_1", 2), ("drt__nor3b_1", 4)])
def test_settled_null_has_one_age_after_every_active_kind(cell, count):
    protocol = memoryless.PROTOCOLS[cell]
    assert len(set(protocol.kinds)) == count
    schedule = memoryless.plan(protocol.kinds, memoryless.de_bruijn(count, protocol.order), cells.cell(cell).inputs)
    last = schedule.ages[memoryless.SLOTS - 1::memoryless.SLOTS]
    kinds = schedule.cycles[::memoryless.SLOTS]
    active = numpy.array([bool(protocol.kinds[index].edges) for index in kinds])
    assert numpy.ptp(last[active]) < memoryless.AGE_RESOLUTION / 2
    assert numpy.all(last[active] < memoryless.SLOTS * memoryless.SLOT)


@pytest.mark.parametrize("cell", ["drt__nor2b_1", "drt__or3b_1", "drt__nor3b_1"])
def test_inputs_of_an_or_are_never_high_together(cell):
    protocol = memoryless.PROTOCOLS[cell]
    inputs = cells.cell(cell).inputs
    schedule = memoryless.plan(protocol.kinds, memoryless.de_bruijn(len(protocol.kinds), protocol.order), inputs)
    high = sum(schedule.levels[net] for net in inputs)
    assert high.max() == 1
    assert all(schedule.levels[net].any() for net in inputs)


@pytest.mark.parametrize("kind", [
    Kind("stays high", ((0, "A", 1),)),
    Kind("rises twice", ((0, "A", 1), (1, "A", 1), (3, "A", 0))),
    Kind("no such input", ((0, "D", 1), (3, "D", 0))),
    Kind("past the cycle", ((0, "A", 1), (memoryless.SLOTS, "A", 0))),
])
def test_plan_refuses_kind_outside_protocol(kind):
    with pytest.raises(ValueError):
        memoryless.plan((IDLE, kind), [0, 1, 0], ["A", "B"])


# grouping and comparison on synthetic samples

def c2_run(delta, noisy="A alone", order=3, supply=1e-9):
    """A C2's levels through its own sequence, plus a node x at delta in NULL after one kind only."""
    protocol = memoryless.PROTOCOLS["drt__c2_1"]
    names = [kind.name for kind in protocol.kinds]
    schedule = memoryless.plan(protocol.kinds, memoryless.de_bruijn(len(names), order), ["A", "B"])
    output, levels = 0, []
    for a, b in zip(schedule.levels["A"], schedule.levels["B"]):
        output = 1 if a and b else 0 if not (a or b) else output
        levels.append((a, b, output))
    levels = numpy.array(levels)
    null = ~levels.any(axis=1)
    node = numpy.where(null & (schedule.cycles == names.index(noisy)), delta, 0.0)
    values = numpy.column_stack([levels * VDD, node])
    return memoryless.Run(schedule, ["A", "B", "Y", "x"], values, numpy.full(len(node), supply))


def test_null_after_one_kind_is_caught_across_kinds():
    run = c2_run(0.5)
    figures = memoryless.measure(run, ["A", "B", "Y"], ["x"], VDD)
    assert figures.dv_pct == pytest.approx(100 * 0.5 / VDD)

    levels = memoryless.digitise(run.columns(["A", "B", "Y"]), VDD, ["A", "B", "Y"], run.plan.times)
    keys = memoryless.state_keys(levels, run.plan.ages)
    by_kind = [(int(kind),) + key for kind, key in zip(run.plan.cycles, keys)]
    assert memoryless.largest_difference(by_kind, run.columns(["x"])).volts == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_difference_just_past_limit(factor, fails):
    run = c2_run(DV_LIMIT / 100 * VDD * factor)
    figures = memoryless.measure(run, ["A", "B", "Y"], ["x"], VDD)
    assert (figures.dv_pct > DV_LIMIT) == fails


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_supply_current_just_past_limit(factor, fails):
    run = c2_run(0.0, supply=-SUPPLY_LIMIT * 1e-6 * factor)
    assert (memoryless.measure(run, ["A", "B", "Y"], ["x"], VDD).supply_ua > SUPPLY_LIMIT) == fails


def test_groups_of_one_sample_compare_nothing():
    keys = [((0,), 1), ((0,), 2), ((1,), 1)]
    with pytest.raises(BenchError):
        memoryless.largest_difference(keys, [[0.0], [1.0], [1.8]])


def test_single_sample_group_is_left_out():
    keys = [((0,), 1), ((0,), 1), ((1,), 1)]
    difference = memoryless.largest_difference(keys, [[0.0], [0.01], [1.8]])
    assert difference.volts == pytest.approx(0.01)
    assert (difference.groups, difference.singles) == (1, 1)


@pytest.mark.parametrize("offset, same", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_ages_rounded_to_resolution(offset, same):
    ages = [2e-9, 2e-9 + offset * memoryless.AGE_RESOLUTION]
    keys = memoryless.state_keys([(0,), (0,)], ages)
    assert (keys[0] == keys[1]) == same


def test_ages_before_first_edge_stand_apart():
    keys = memoryless.state_keys([(0,), (0,), (1,)], [numpy.inf, 4.5e-9, numpy.inf])
    assert keys[0] == ((0,), None)
    assert len(set(keys)) == 3


@pytest.mark.parametrize("values", [[[1.0], [1.3]], [[1.3], [1.0]]])
def test_largest_and_least_of_a_group(values):
    assert memoryless.largest_difference([("s", 1), ("s", 1)], values).volts == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_largest_group_is_picked(first, second):
    keys = [("a", 1), ("a", 1), ("b", 1), ("b", 1)]
    difference = memoryless.largest_difference(keys, [[0.0], [first], [1.0], [1.0 + second]])
    assert difference.volts == pytest.approx(0.4)
    assert difference.key == (("a", 1) if first > second else ("b", 1))


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_largest_net_is_picked(first, second):
    difference = memoryless.largest_difference([("s", 1), ("s", 1)], [[0.0, 1.0], [first, 1.0 - second]])
    assert difference.volts == pytest.approx(0.4)
    assert difference.column == (0 if first > second else 1)


@pytest.mark.parametrize("currents, largest, index", [
    ([-3e-6, 2e-6], 3e-6, 0),
    ([2e-6, -3e-6], 3e-6, 1),
    ([3e-6, -2e-6], 3e-6, 0),
    ([-2e-6, 3e-6], 3e-6, 1),
])
def test_largest_supply_current(currents, largest, index):
    assert memoryless.largest_magnitude(currents) == (pytest.approx(largest), index)


@pytest.mark.parametrize("keys, values", [
    ([("s", 1), ("s", 1)], [[0.0], [numpy.nan]]),
    ([("s", 1), ("s", 1)], [[0.0]]),
    ([("s", 1), ("s", 1)], numpy.zeros((2, 0))),
])
def test_garbled_values_fail(keys, values):
    with pytest.raises(BenchError):
        memoryless.largest_difference(keys, values)


@pytest.mark.parametrize("currents", [[], [1e-9, numpy.nan]])
def test_garbled_currents_fail(currents):
    with pytest.raises(BenchError):
        memoryless.largest_magnitude(currents)


@pytest.mark.parametrize("fraction, level", [(0.09, 0), (0.91, 1), (0.11, None), (0.89, None), (numpy.nan, None)])
def test_digitise_within_tenth_of_a_rail(fraction, level):
    values = [[fraction * VDD]]
    if level is None:
        with pytest.raises(BenchError):
            memoryless.digitise(values, VDD, ["Y"], [2e-9])
    else:
        assert memoryless.digitise(values, VDD, ["Y"], [2e-9])[0][0] == level


# two C2 sharing an input, simulated with the kit's models

def header(folder):
    return kit_header(folder / "header.spice")


def pair_run(folder, path):
    folder.mkdir()
    subckt = netlist.read(path, "memoryless_pair")
    return memoryless.simulate(header(folder), path, subckt, PAIR_INPUTS, [], PAIR, VDD, folder, "pair")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    text = (CASES / "memoryless_pair.spice").read_text()
    undriven = folder / "undriven.spice"
    undriven.write_text("".join(line for line in text.splitlines(True) if not line.startswith("Xc1_zr")))
    with ThreadPoolExecutor(2) as pool:
        runs = pool.map(pair_run, [folder / "drawn", folder / "undriven"], [CASES / "memoryless_pair.spice", undriven])
        return dict(zip(["drawn", "undriven"], runs))


def inner(run):
    return [net for net in run.nets if net not in PAIR_INPUTS]


def test_pair_ports_alike_with_outputs_apart(pair):
    run = pair["drawn"]
    levels = memoryless.digitise(run.columns(PAIR_INPUTS + PAIR_LEAVES), VDD, PAIR_INPUTS + PAIR_LEAVES,
                                 run.plan.times)
    states = {tuple(state) for state in levels}
    assert (1, 0, 0, 1, 0) in states and (1, 0, 0, 0, 1) in states


def test_pair_grouped_by_leaf_outputs_passes(pair):
    run = pair["drawn"]
    figures = memoryless.measure(run, PAIR_INPUTS + PAIR_LEAVES, inner(run), VDD)
    assert figures.dv_pct < DV_LIMIT, figures.notes
    assert figures.supply_ua < SUPPLY_LIMIT, figures.notes


def test_pair_grouped_by_ports_alone_fails(pair):
    run = pair["drawn"]
    assert memoryless.measure(run, PAIR_INPUTS, inner(run), VDD).dv_pct > DV_LIMIT


def test_pair_with_undriven_node_fails(pair):
    run = pair["undriven"]
    assert memoryless.measure(run, PAIR_INPUTS + PAIR_LEAVES, inner(run), VDD).dv_pct > DV_LIMIT


# the bench as signoff runs it

def bench(folder, text, cell="drt__nor2b_1", models=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    if text is not None:
        path.write_text(text)
    if models is None:
        models = header(folder)
    return subprocess.run([sys.executable, "-m", "dualrail.memoryless", cell], cwd=ROOT,
                          env=environment(folder, path, models), capture_output=True, text=True)


def test_bench_prints_figures(tmp_path):
    result = bench(tmp_path, (CASES / "memoryless_nor2b.spice").read_text())
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"max_dv_pct", "max_supply_ua"}
    assert float(found["max_dv_pct"]) < DV_LIMIT


NOR2B = (CASES / "memoryless_nor2b.spice").read_text()


@pytest.mark.parametrize("text, cell", [
    (None, "drt__nor2b_1"),
    (NOR2B.replace(".ends drt__nor2b_1", ""), "drt__nor2b_1"),
    (NOR2B.replace("w=0.42 l=0.15", "w=0.42", 1), "drt__nor2b_1"),
    (NOR2B.replace("XMnb Y B VSS VNB", "XMnb Y B VSS"), "drt__nor2b_1"),
    (re.sub(r"\bpa\b", "px", NOR2B), "drt__nor2b_1"),
    (NOR2B.replace("A B Y VDD", "A B Z VDD"), "drt__nor2b_1"),
    (NOR2B.replace("drt__nor2b_1", "drt__tap_1"), "drt__tap_1"),
    (NOR2B, "drt__c2_1"),
])
def test_bench_fails_on_bad_netlist(tmp_path, text, cell):
    result = bench(tmp_path, text, cell)
    assert result.returncode != 0
    assert "memoryless" in result.stderr
    assert not figures(result.stdout)


def test_bench_fails_on_ngspice_error(tmp_path):
    models = tmp_path / "header.spice"
    models.write_text("* no models\n.include missing_models.spice\n.param vdd=1.8\n")
    result = bench(tmp_path, NOR2B, models=models)
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert not figures(result.stdout)


def test_bench_fails_outside_signoff():
    bare = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "dualrail.memoryless", "drt__nor2b_1"], cwd=ROOT,
                            env=bare, capture_output=True, text=True)
    assert result.returncode != 0
    assert not figures(result.stdout)
