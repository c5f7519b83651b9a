import dataclasses
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from benches import ROOT
from dualrail import cells, characterise, liberty, netlist

FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
TT = "tt_025C_1v80"
NETLISTS = {
    "drt__c2_1": FIXTURES / "extracted_drt__c2_1.spice",
    "drt__nor2b_1": FIXTURES / "input_cap_drt__nor2b_1.spice",
    "drt__or3dummy_1": FIXTURES / "extracted_drt__or3dummy_1.spice",
}


def ramp(start, duration, low, high, stop=1e-9, points=2001):
    time = numpy.linspace(0, stop, points)
    return time, numpy.interp(time, [0, start, start + duration, stop], [low, low, high, high])


# threshold crossings

def test_rising_crossing_of_a_ramp():
    time, value = ramp(100e-12, 200e-12, 0, 1.8)
    assert characterise.crossing(time, value, 0.9, True) == pytest.approx(200e-12, abs=1e-15)


def test_falling_crossing_of_a_ramp():
    time, value = ramp(100e-12, 200e-12, 1.8, 0)
    assert characterise.crossing(time, value, 0.36, False) == pytest.approx(260e-12, abs=1e-15)


def test_crossing_in_the_wrong_sense_fails():
    time, value = ramp(100e-12, 200e-12, 0, 1.8)
    with pytest.raises(characterise.CharacteriseError, match="never crosses"):
        characterise.crossing(time, value, 0.9, False)


def test_crossing_after_a_time_takes_the_next_one():
    time = numpy.linspace(0, 1e-9, 1001)
    value = numpy.interp(time, [0, 100e-12, 200e-12, 600e-12, 700e-12], [0, 1.8, 0, 0, 1.8])
    assert characterise.crossing(time, value, 0.9, True) == pytest.approx(50e-12, abs=1e-15)
    assert characterise.crossing(time, value, 0.9, True, after=300e-12) == pytest.approx(650e-12, abs=1e-15)


def test_garbled_waveforms_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.crossing([0, 1e-9], [0, 1, 2], 0.5, True)
    with pytest.raises(characterise.CharacteriseError):
        characterise.crossing([0, 0, 1e-9], [0, 1, 2], 0.5, True)
    with pytest.raises(characterise.CharacteriseError):
        characterise.crossing([0, 1e-9], [0, float("nan")], 0.5, True)


def test_delay_and_transition_of_built_edges():
    time = numpy.linspace(0, 2e-9, 4001)
    source = numpy.interp(time, [0, 100e-12, 300e-12], [0, 0, 1.8])
    sink = numpy.interp(time, [0, 250e-12, 750e-12], [1.8, 1.8, 0])
    # the source crosses 0.9 V at 200 ps and the sink at 500 ps; 20 % to 80 % of 500 ps is 300 ps
    assert characterise.delay(time, source, sink, 1.8, True, False) == pytest.approx(300e-12, abs=1e-15)
    assert characterise.transition(time, sink, 1.8, False) == pytest.approx(300e-12, abs=1e-15)
    with pytest.raises(characterise.CharacteriseError):
        characterise.delay(time, source, sink, 1.8, True, True)
    with pytest.raises(characterise.CharacteriseError):
        characterise.transition(time, sink, 1.8, True)


def test_slow_and_fast_edges_are_not_swapped():
    time = numpy.linspace(0, 2e-9, 4001)
    fast = numpy.interp(time, [0, 100e-12, 200e-12], [0, 0, 1.8])
    slow = numpy.interp(time, [0, 100e-12, 1100e-12], [0, 0, 1.8])
    assert characterise.transition(time, fast, 1.8, True) == pytest.approx(60e-12, abs=1e-15)
    assert characterise.transition(time, slow, 1.8, True) == pytest.approx(600e-12, abs=1e-15)


def test_internal_energy_takes_out_the_load_and_leakage():
    time = numpy.linspace(0, 1e-9, 1001)
    # 1 mA out of the source for 100 ps plus 1 uA of leakage throughout
    supply = -numpy.where((time >= 100e-12) & (time < 200e-12), 1e-3, 0.0) - 1e-6
    drawn = 1.8 * 1e-3 * 100e-12
    load = 50e-15
    rise = characterise.internal_energy(time, supply, 1.8, 0, 1e-9, load, True)
    fall = characterise.internal_energy(time, supply, 1.8, 0, 1e-9, load, False)
    assert fall == pytest.approx(drawn, rel=2e-2)
    assert rise == pytest.approx(drawn - load * 1.8 ** 2, rel=2e-2)


# the tables against other simulations

def one_point(tmp_path, cell, slew, load, corner=TT):
    index = ([slew], [load])
    return characterise.characterise((cell, corner, NETLISTS[cell], tmp_path / cell, index))


def test_delay_matches_a_second_simulation(tmp_path):
    # the least slew and load, where A's falling arc after a 2 ns set-up wait was 5 % fast
    slew, load = 0.01, 0.0005
    result = one_point(tmp_path, "drt__or3dummy_1", slew, load)

    # ngspice's own measure on a deck of its own: one copy of the cell for each edge, each with a ramp over
    # slew / 0.6 that starts from the operating point of the other level
    ramp = slew * 1e-9 / 0.6
    lines = ["* second delay simulation", f".lib {characterise.MODELS} tt", ".temp 25",
             f".include {NETLISTS['drt__or3dummy_1']}",
             "Vsupply VDD 0 1.8", "Vground VSS 0 0", "Vnwell VPB 0 1.8", "Vsubstrate VNB 0 0"]
    measures = []
    for edge, low, high in (("rise", 0, 1.8), ("fall", 1.8, 0)):
        lines += [f"X{edge} a_{edge} y_{edge} VDD VSS VPB VNB drt__or3dummy_1",
                  f"V{edge} a_{edge} 0 pwl(0 {low} 1n {low} {1e-9 + ramp:.6e} {high})",
                  f"C{edge} y_{edge} 0 {load * 1e-12:.6e}"]
        first, last = (0.36, 1.44) if edge == "rise" else (1.44, 0.36)
        measures += [f"meas tran tpd_{edge} trig v(a_{edge}) val=0.9 {edge}=1 targ v(y_{edge}) val=0.9 {edge}=1",
                     f"meas tran slew_{edge} trig v(y_{edge}) val={first} {edge}=1 targ v(y_{edge}) val={last} "
                     f"{edge}=1",
                     f'echo "tpd_{edge} = $&tpd_{edge}"', f'echo "slew_{edge} = $&slew_{edge}"']
    lines += [".control", "set num_threads=1", "tran 1p 5n 0 2p"] + measures + [".endc", ".end", ""]
    (tmp_path / "second.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}).stdout
    second = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    assert len(second) == 4, output[-2000:]
    for event, points in result["events"].items():
        edge = "rise" if event.rise else "fall"
        assert points[0][2]["delay"] == pytest.approx(second[f"tpd_{edge}"], rel=0.02)
        assert points[0][2]["transition"] == pytest.approx(second[f"slew_{edge}"], rel=0.02)


def test_cell_with_a_function_starts_from_its_levels_before_the_edge():
    cell = cells.cell("drt__nor3b_1")
    event = next(event for event in characterise.EVENTS[cell.name] if event.pin == "B" and not event.rise)
    run = characterise.event_run(cell, event, 0.01e-9, 0.0005e-12, 1.8, "fall")
    assert run.edge == characterise.LEAD
    assert run.inputs["A"] == run.inputs["C"] == "[ 0.000000e+00 0 ]"
    assert run.inputs["B"].startswith("[ 0.000000e+00 1.8 1.000000e-09 1.8 ")


def test_cell_that_holds_its_state_is_set_up_from_every_input_low():
    cell = cells.cell("drt__c2_1")
    event = next(event for event in characterise.EVENTS[cell.name] if not event.rise and event.output is False)
    run = characterise.event_run(cell, event, 0.01e-9, 0.0005e-12, 1.8, "fall")
    assert run.edge == pytest.approx(characterise.LEAD + 3 * characterise.wait(0.0005e-12))
    assert all(vector.startswith("[ 0.000000e+00 0 ") for vector in run.inputs.values())


def test_energy_at_a_large_load_is_near_its_c_v_squared(tmp_path):
    load = 0.167551
    result = one_point(tmp_path, "drt__or3dummy_1", 0.0531329, load)
    switched = load * 1e-12 * 1.8 ** 2
    for event, points in result["events"].items():
        energy = points[0][2]["energy"]
        # the supply gives C V^2 and a little more on a rising output, and only the little more on a falling one
        assert 0 < energy < 0.1 * switched
        drawn = energy + (switched if event.output else 0)
        assert drawn == pytest.approx(switched, rel=0.1) if event.output else drawn < 0.1 * switched


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        characterise.characterise(("drt__nor2b_1", TT, tmp_path / "none.spice", tmp_path, ([0.01], [0.0005])))


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt drt__nor2b_1 A B Y VDD VSS VPB VNB\nX0 VDD B pb VPB sky130_fd_pr__pfet_01v8 w=0.42\n")
    with pytest.raises(netlist.NetlistError):
        characterise.characterise(("drt__nor2b_1", TT, path, tmp_path, ([0.01], [0.0005])))


def test_netlist_with_other_ports_fails(tmp_path):
    text = NETLISTS["drt__c2_1"].read_text()
    path = tmp_path / "ports.spice"
    path.write_text(text.replace(".subckt drt__c2_1 A B Y", ".subckt drt__c2_1 B A Y"))
    with pytest.raises(characterise.CharacteriseError, match="ports"):
        characterise.characterise(("drt__c2_1", TT, path, tmp_path, ([0.01], [0.0005])))


def test_kit_index_of_an_unknown_corner_fails():
    with pytest.raises(characterise.CharacteriseError, match="no kit Liberty"):
        characterise.kit_index("sky130_fd_sc_hd__nor2_1", "nokit_025C_1v80")


# processes

def test_one_ngspice_process_for_each_cell_and_corner(tmp_path, monkeypatch):
    shims = tmp_path / "bin"
    shims.mkdir()
    count = tmp_path / "count"
    real = subprocess.run(["which", "ngspice"], capture_output=True, text=True).stdout.strip()
    shim = shims / "ngspice"
    shim.write_text(f'#!/bin/sh\necho "$PWD" >> {count}\nexec {real} "$@"\n')
    shim.chmod(shim.stat().st_mode | stat.S_IEXEC)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in ("drt__nor2b_1", "drt__or3dummy_1"):
        (netlists / f"{cell}.spice").write_text(NETLISTS[cell].read_text())
    monkeypatch.setenv("PATH", f"{shims}:{os.environ['PATH']}")
    characterise.main(["--cells", "drt__nor2b_1", "drt__or3dummy_1", "--points", "1", "--netlists", str(netlists),
                       "--lef", str(ROOT / "lef"), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib")])

    folders = count.read_text().split()
    assert len(folders) == 4
    assert len(set(folders)) == 4
    for corner in characterise.CORNERS:
        library = liberty.read(tmp_path / "lib" / f"drt__{corner}.lib")
        names = {cell.name for cell in library.all("cell")}
        assert names == {"drt__tap_1", "drt__fill_1", "drt__nor2b_1", "drt__or3dummy_1"}


# settling

def built_run(cell_name, event, final, vdd=1.8):
    """A run of one rising edge of A at 1 ns, whose output ends at final times vdd."""
    cell = characterise.cells.cell(cell_name)
    time = numpy.linspace(0, 4e-9, 4001)
    source = numpy.interp(time, [0, 1e-9, 1.1e-9], [0, 0, vdd])
    start = 0.0 if event.output else final * vdd
    end = final * vdd
    sink = numpy.interp(time, [0, 1.1e-9, 1.6e-9], [start, start, end])
    zeros = numpy.zeros_like(time)
    columns = [time] + [source if pin == "A" else zeros for pin in cell.inputs] + [sink, zeros, zeros]
    columns += [zeros for _ in cell.inputs]
    run = characterise.Run("built", {}, 1e-15, 4e-9, event=event, slew=60e-12, edge=1e-9, ramp=100e-12)
    return cell, run, numpy.column_stack(columns)


@pytest.mark.parametrize("final, settled", [(0.985, False), (0.995, True)])
def test_output_short_of_its_rail_is_refused(final, settled):
    event = characterise.Event("A", True, True, (), None)
    cell, run, data = built_run("drt__or3dummy_1", event, final)
    if settled:
        assert characterise.measure_event(cell, run, data, 1.8)["delay"] > 0
    else:
        with pytest.raises(characterise.CharacteriseError, match="not settled"):
            characterise.measure_event(cell, run, data, 1.8)


@pytest.mark.parametrize("final, held", [(0.015, False), (0.005, True)])
def test_output_that_moves_where_it_should_hold_is_refused(final, held):
    event = characterise.Event("A", True, None, (), "!B")
    cell, run, data = built_run("drt__c2_1", event, final)
    if held:
        assert "energy" in characterise.measure_event(cell, run, data, 1.8)
    else:
        with pytest.raises(characterise.CharacteriseError, match="should hold"):
            characterise.measure_event(cell, run, data, 1.8)


def test_sample_before_the_edge_is_not_the_one_after_it():
    """A kick that a fast input couples onto the output after its edge is no unsettled output."""
    event = characterise.Event("A", True, True, (), None)
    cell, run, data = built_run("drt__or3dummy_1", event, 1.0)
    # the edge a rounding error past a sample, as ngspice writes the time of a breakpoint
    at = int(numpy.argmin(abs(data[:, 0] - run.edge)))
    run = dataclasses.replace(run, edge=float(numpy.nextafter(data[at, 0], 1)))
    data[at + 1, 2] = -0.05
    assert characterise.measure_event(cell, run, data, 1.8)["delay"] > 0
    data[at, 2] = 0.02
    with pytest.raises(characterise.CharacteriseError, match="not at the other rail"):
        characterise.measure_event(cell, run, data, 1.8)


# added cells

def test_states_of_each_input_alone():
    assert characterise.alone_states(("A", "B", "C")) == (
        characterise.State("!A&!B&!C", ()), characterise.State("A&!B&!C", (("A", 1),)),
        characterise.State("!A&B&!C", (("B", 1),)), characterise.State("!A&!B&C", (("C", 1),)))
    assert characterise.alone_states(()) == (characterise.State(None, ()),)


@pytest.mark.parametrize("name, pins", [("drt__nor3b_1", "ABC"), ("drt__inv_1", "A"), ("drt__inv_2", "A")])
def test_negative_unate_events(name, pins):
    events = characterise.EVENTS[name]
    assert [event.pin for event in events] == [pin for pin in pins for _ in range(2)]
    for event in events:
        assert event.output == (not event.rise)
        others = [pin for pin in pins if pin != event.pin]
        assert event.when == ("&".join(f"!{pin}" for pin in others) or None)
    assert len(characterise.STATES[name]) == len(pins) + 1


@pytest.mark.parametrize("name", ["drt__tiehi_1", "drt__tielo_1"])
def test_ties_have_one_state_and_no_event(name):
    assert characterise.EVENTS[name] == ()
    assert characterise.STATES[name] == (characterise.State(None, ()),)


@pytest.fixture(scope="module")
def tie(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tie")
    return characterise.characterise(("drt__tiehi_1", TT, CASES / "characterise_drt__tiehi_1.spice", folder, None))


def test_tie_has_its_leakage_and_no_table(tie):
    assert tie["events"] == {}
    assert list(tie["leakage"]) == [None]
    # every node rests at a rail and the models have no gate current
    assert tie["leakage"][None] == 0.0
    group = liberty.parse(f'library ("test") {{\n{characterise.cell_group(tie, 1.8768)}\n}}\n').one("cell")
    assert group.name == "drt__tiehi_1"
    assert float(group.get("cell_leakage_power")) == 0.0
    assert group.all("leakage_power") == [] and group.all("statetable") == []
    pin = group.one("pin", "HI")
    assert pin.attributes == {"direction": "output", "function": "1", "related_ground_pin": "VSS",
                              "related_power_pin": "VDD"}
    assert pin.groups == []


def test_tie_with_an_index_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no inputs"):
        characterise.characterise(("drt__tiehi_1", TT, CASES / "characterise_drt__tiehi_1.spice", tmp_path,
                                   ([0.01], [0.0005])))


def test_cell_with_inputs_and_no_index_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no index"):
        characterise.characterise(("drt__nor2b_1", TT, NETLISTS["drt__nor2b_1"], tmp_path, None))


def test_cell_with_inputs_and_no_kit_fails_before_any_run(tmp_path, monkeypatch):
    bare = dataclasses.replace(characterise.cells.CELLS["drt__nor2b_1"], kit=None)
    monkeypatch.setitem(characterise.cells.CELLS, "drt__nor2b_1", bare)
    with pytest.raises(characterise.CharacteriseError, match="no kit cell"):
        characterise.main(["--cells", "drt__nor2b_1", "--work", str(tmp_path / "work"),
                           "--out", str(tmp_path / "lib")])
    assert not (tmp_path / "work").exists()


def test_input_without_an_output_event_fails(tmp_path, monkeypatch):
    events = tuple(event for event in characterise.EVENTS["drt__nor2b_1"] if event.pin != "B")
    monkeypatch.setitem(characterise.EVENTS, "drt__nor2b_1", events)
    with pytest.raises(characterise.CharacteriseError, match="from pin B"):
        characterise.characterise(("drt__nor2b_1", TT, NETLISTS["drt__nor2b_1"], tmp_path, ([0.01], [0.0005])))


def test_cell_without_events_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(characterise.EVENTS, "drt__inv_1")
    with pytest.raises(characterise.CharacteriseError, match="no events or states"):
        characterise.characterise(("drt__inv_1", TT, tmp_path / "none.spice", tmp_path, ([0.01], [0.0005])))


@pytest.mark.parametrize("share, kept", [(0.99, False), (1.01, True)])
def test_power_near_the_solver_tolerance(share, kept):
    floor = characterise.ABSTOL * 1.8
    assert characterise.resolved(share * floor, 1.8, "here") == (share * floor if kept else 0.0)
    assert characterise.resolved(-0.99 * floor, 1.8, "here") == 0.0


def test_power_delivered_into_the_sources_fails():
    with pytest.raises(characterise.CharacteriseError, match="here: the sources take"):
        characterise.resolved(-1.01 * characterise.ABSTOL * 1.8, 1.8, "here")


def test_empty_index_writes_no_table():
    with pytest.raises(characterise.CharacteriseError, match="empty index"):
        characterise.table("cell_rise", "del_1_7_7", [], [0.0005], [])
    with pytest.raises(characterise.CharacteriseError, match="empty index"):
        characterise.table("cell_rise", "del_1_7_7", [0.01], [], [[]])
    with pytest.raises(characterise.CharacteriseError, match="empty index"):
        characterise.table("rise_power", "power_inputs_1", [], None, [])


@pytest.mark.parametrize("leakage", [{}, {None: 1e-12, "A": 2e-12}, {"A": 2e-12, None: 1e-12}],
                         ids=["none", "unconditioned first", "unconditioned second"])
def test_leakage_states_that_do_not_fit_fail(leakage):
    result = {"cell": "drt__tiehi_1", "corner": TT, "slews": [], "loads": [], "events": {}, "leakage": leakage}
    with pytest.raises(characterise.CharacteriseError, match="leakage"):
        characterise.cell_group(result, 1.8768)


def test_inverter_without_events_writes_no_cell():
    result = {"cell": "drt__inv_1", "corner": TT, "slews": [0.01], "loads": [0.0005], "events": {},
              "leakage": {"!A": 1e-12, "A": 2e-12}}
    with pytest.raises(characterise.CharacteriseError, match="no capacitance of pin A"):
        characterise.cell_group(result, 5.6304)
