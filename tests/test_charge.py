import itertools
import math
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from benches import ROOT, environment, figures, kit_header, locked_max
from dualrail import cells, charge, netlist, spice

FIXTURES = ROOT / "tests" / "fixtures"
OR3B = FIXTURES / "charge_drt__or3b_1.spice"
NOR2B = FIXTURES / "charge_drt__nor2b_1.spice"
C2 = FIXTURES / "charge_drt__c2_1.spice"
PLANTED = ROOT / "tests" / "cases" / "charge_or3b_c_pa.spice"

# second method
STEPS = 8
# The estimate leaves out the charge that A's falling edge couples into n and Y and that X3 and X0
# then bring back from VSS and Y (about 3 % of the return charge), and any short-circuit current.
# 10 % covers that with room for a redrawn layout and still fails a factor of 1.5, which is the
# ratio between the two phases.
AGREEMENT = 0.10
MODELS = {kind: model for model, kind in netlist.FETS.items()}
INTRINSIC = [f"c{row}{column}" for row in "gdsb" for column in "gdsb"]
TWO_TERMINAL = {"cgdo": "gd", "cgso": "gs", "cgbo": "gb", "capbd": "bd", "capbs": "bs"}
PARAMETERS = INTRINSIC + list(TWO_TERMINAL) + ["vds"]


def stage(folder, cell, text):
    """A folder of extracted netlists: the netlist under test beside the extracted C2."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(C2, folder / "drt__c2_1.spice")
    path = folder / f"{cell}.spice"
    if text is not None:
        path.write_text(text)
    return path


def launch(folder, cell, text, header):
    path = stage(folder, cell, text)
    return subprocess.Popen([sys.executable, "-m", "dualrail.charge", cell, str(folder)], cwd=ROOT,
                            env=environment(folder / "run", path, header),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def bench(folder, cell, text, header):
    process = launch(folder, cell, text, header)
    out, error = process.communicate()
    return out, error, process.returncode


def planted(text):
    """An OR3B netlist with 0.3 fF added from C to pa, which the spread must catch."""
    lines = text.splitlines(keepends=True)
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, "Cplanted C pa 0.3f\n")
    return ("* deliberate test case: the OR3B fixture with 0.3 fF added from C to pa, which charge_or3b "
            "must refuse; written by planted() in tests/test_charge.py\n" + "".join(lines))


def printed(found, rails):
    return {rail: {phase: found[f"q_{phase}_{rail}_fc"] for phase in charge.PHASES} for rail in rails}


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit_header(tmp_path_factory.mktemp("header") / "tt.spice")


@pytest.fixture(scope="module")
def runs(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("charge")
    processes = {cell: launch(folder / cell, cell, source.read_text(), header)
                 for cell, source in (("drt__or3b_1", OR3B), ("drt__nor2b_1", NOR2B), ("drt__c2_1", C2))}
    found = {}
    for cell, process in processes.items():
        out, error = process.communicate()
        found[cell] = out, error, process.returncode
    return found


@pytest.fixture
def planted_case():
    return PLANTED.read_text()


# spread against the locked limit

def phases(eval_values, return_values):
    return {rail: {"eval": q_eval, "return": q_return}
            for rail, q_eval, q_return in zip("abc", eval_values, return_values)}


def near_limit(share):
    half = locked_max("charge_or3b") / 2 * share
    return [100 - half, 100, 100 + half]


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_spread_past_limit_in_eval(share, fails):
    figure, worst = charge.spread(phases(near_limit(share), [60, 60, 60]))
    assert worst["return"] == 0
    assert (figure > locked_max("charge_or3b")) == fails


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_spread_past_limit_in_return(share, fails):
    figure, worst = charge.spread(phases([150, 150, 150], near_limit(share)))
    assert worst["eval"] == 0
    assert (figure > locked_max("charge_or3b")) == fails


# worst input and worst phase

@pytest.mark.parametrize("values", list(itertools.permutations([20.0, 20.3, 19.6])))
def test_spread_picks_largest_and_least(values):
    figure, worst = charge.spread(phases(values, values))
    assert worst["eval"] == worst["return"] == figure == pytest.approx(0.7 / (59.9 / 3) * 100)
    assert charge.differences(phases(values, values)) == pytest.approx({"eval": 0.7, "return": 0.7})


@pytest.mark.parametrize("eval_values, return_values, phase", [
    ([20.0, 20.4, 20.2], [13.0, 13.1, 13.0], "eval"),
    ([20.4, 20.0, 20.2], [13.1, 13.0, 13.0], "eval"),
    ([20.0, 20.1, 20.0], [13.0, 13.4, 13.2], "return"),
    ([20.1, 20.0, 20.0], [13.4, 13.0, 13.2], "return"),
])
def test_spread_picks_worse_phase(eval_values, return_values, phase):
    figure, worst = charge.spread(phases(eval_values, return_values))
    values = eval_values if phase == "eval" else return_values
    assert figure == worst[phase] == pytest.approx((max(values) - min(values)) / (sum(values) / 3) * 100)
    assert figure > min(worst.values())


# charges from the supply currents

def half_sine(time, peak, start, width):
    inside = (time > start) & (time < start + width)
    return numpy.where(inside, peak * numpy.sin(numpy.pi * (time - start) / width), 0)


def currents(charges, stop=charge.STOP + 1e-10, tail=0.0):
    """Supply currents that give each case the charges in fC, a half sine in each phase, and a
    constant tail from 2 ns into the return phase."""
    time = numpy.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    width = 300e-12
    columns = [time]
    for q_eval, q_return in charges:
        # ngspice counts the supply's current into its positive node
        current = -(half_sine(time, q_eval * 1e-15 * math.pi / (2 * width), charge.RISE + 50e-12, width)
                    + half_sine(time, q_return * 1e-15 * math.pi / (2 * width), charge.FALL + 50e-12, width))
        current -= numpy.where(time >= charge.FALL + 2e-9, tail, 0)
        columns.append(current)
    return numpy.column_stack(columns)


def or3b_cases(rails="ABC"):
    cell = cells.cell("drt__or3b_1")
    subckt = netlist.read(OR3B, cell.name)
    return [charge.Case(rail.lower(), subckt, cell, rail) for rail in rails]


def test_charges_of_known_pulses():
    found = charge.charges(currents([(20.0, 13.0), (20.5, 12.5), (19.5, 13.5)]), or3b_cases())
    assert found == {"a": pytest.approx({"eval": 20.0, "return": 13.0}, rel=1e-4),
                     "b": pytest.approx({"eval": 20.5, "return": 12.5}, rel=1e-4),
                     "c": pytest.approx({"eval": 19.5, "return": 13.5}, rel=1e-4)}


def test_charges_of_wrong_width_fail():
    with pytest.raises(charge.BenchError, match="3 columns for 3 cases"):
        charge.charges(currents([(20.0, 13.0), (20.0, 13.0)]), or3b_cases())


def test_charges_of_short_waveform_fail():
    with pytest.raises(charge.BenchError, match="does not cover"):
        charge.charges(currents([(20.0, 13.0)] * 3, stop=charge.STOP - 1e-10), or3b_cases())


@pytest.mark.parametrize("share, fails", [(charge.SETTLED * 1.01, True), (charge.SETTLED * 0.99, False)])
def test_charges_tail_limit(share, fails):
    # the tail adds 1 ns of itself to the cycle that it is judged against
    window = charge.STOP - charge.FALL
    tail = share * 33e-15 / (window - share * 1e-9)
    data = currents([(20.0, 13.0)], tail=tail)
    if fails:
        with pytest.raises(charge.BenchError, match="not died out"):
            charge.charges(data, or3b_cases("A"))
    else:
        charge.charges(data, or3b_cases("A"))


@pytest.mark.parametrize("found", [{}, {"a": {"eval": 20.0, "return": 13.0}}])
def test_spread_needs_two_inputs(found):
    with pytest.raises(charge.BenchError, match="at least two"):
        charge.spread(found)


@pytest.mark.parametrize("eval_values, return_values, phase", [
    ([-0.26, -0.45], [19.3, 19.5], "eval"),
    ([20.0, 20.1], [0.0, 0.0], "return"),
    ([20.0, 20.1], [-1.0, 0.5], "return"),
])
def test_spread_of_phase_without_positive_mean_fails(eval_values, return_values, phase):
    with pytest.raises(charge.BenchError, match=f"{phase} phase: .* not positive"):
        charge.spread(phases(eval_values, return_values))


# the whole bench

def garbled(text):
    return "\n".join(text.splitlines()[:len(text.splitlines()) // 2]) + "\n"


def without_c(text):
    changed = text.replace(".subckt drt__or3b_1 A B C Y", ".subckt drt__or3b_1 A B Y", 1)
    assert changed != text
    return changed


@pytest.mark.parametrize("edit, reason", [
    (lambda text: None, "no such netlist"),
    (garbled, "has no .ends"),
    (without_c, "ports C missing"),
], ids=["missing", "garbled", "no_port_c"])
def test_bench_fails_on_netlist(tmp_path, header, edit, reason):
    out, error, status = bench(tmp_path, "drt__or3b_1", edit(OR3B.read_text()), header)
    assert status == 1
    assert reason in error
    assert out == ""


@pytest.mark.parametrize("load, reason", [
    (None, "no extracted netlist"),
    ("drt__c2_1 A B Y VDD VSS VPB VNB X", "ports X are not those of the load"),
], ids=["missing", "extra_port"])
def test_bench_fails_on_load(tmp_path, header, load, reason):
    path = stage(tmp_path, "drt__or3b_1", OR3B.read_text())
    text = C2.read_text()
    if load is None:
        (tmp_path / "drt__c2_1.spice").unlink()
    else:
        (tmp_path / "drt__c2_1.spice").write_text(text.replace("drt__c2_1 A B Y VDD VSS VPB VNB", load, 1))
    process = subprocess.run([sys.executable, "-m", "dualrail.charge", "drt__or3b_1", str(tmp_path)], cwd=ROOT,
                             env=environment(tmp_path / "run", path, header), capture_output=True, text=True)
    assert process.returncode == 1
    assert reason in process.stderr


def test_or3b_prints_every_charge(runs):
    out, error, status = runs["drt__or3b_1"]
    assert status == 0, error
    found = figures(out)
    names = {f"q_{phase}_{rail}_fc" for phase in charge.PHASES for rail in "abc"}
    assert names <= set(found)
    figure, worst = charge.spread(printed(found, "abc"))
    assert found["spread_pct"] == pytest.approx(figure, abs=1e-2)
    assert found["spread_eval_pct"] == pytest.approx(worst["eval"], abs=1e-2)
    assert found["spread_return_pct"] == pytest.approx(worst["return"], abs=1e-2)


def test_nor2b_falling_output_fails_with_charges(runs):
    out, error, status = runs["drt__nor2b_1"]
    assert status == 1
    assert "not positive" in error
    found = figures(out)
    assert {f"q_{phase}_{rail}_fc" for phase in charge.PHASES for rail in "ab"} <= set(found)
    assert "spread_pct" not in found


def test_c2_prints_charges_without_spread(runs):
    out, error, status = runs["drt__c2_1"]
    assert status == 0, error
    found = figures(out)
    assert {f"q_{phase}_{rail}_fc" for phase in charge.PHASES for rail in "ab"} <= set(found)
    assert not any(name.startswith("spread") for name in found)


# planted coupling from C to pa

def test_planted_case_matches_fixture(planted_case):
    assert planted_case == planted(OR3B.read_text())


def test_planted_coupling_fails_spread(tmp_path, header, planted_case):
    out, error, status = bench(tmp_path, "drt__or3b_1", planted_case, header)
    assert status == 0, error
    assert figures(out)["spread_pct"] > locked_max("charge_or3b")


# second method: switched capacitance of OR3B's A against the bench's return charge
# The supply's charge in the return phase is the change of charge on every plate that sits on
# VDD, VPB or an inner net, against a plate on an input, Y, VSS or VNB. Capacitance between two
# such nets moves charge from the supply and back, so it is left out. The wiring capacitances
# are the netlist's C lines. Each device's 4 x 4 capacitance matrix (intrinsic, overlap and
# junction) comes from BSIM4's operating point at the midpoints of STEPS steps on the straight
# line from the state at the end of the evaluation phase (a transient, because the lattice nodes
# settle slowly) to the state with every input low (.op).

def last_row(path, columns):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1:
        raise spice.SpiceError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    return data[-1, 1:]


def states(folder, header, subckt):
    """Voltage of every net at the end of A's evaluation phase and with every input low."""
    ports = {"A": "a", "B": "b", "C": "c", "Y": "y", "VDD": "vdd", "VPB": "vdd", "VSS": "vss", "VNB": "vss"}
    vectors = [f"v({ports[net]})" for net in subckt.ports] + [f"v(xdut.{net})" for net in subckt.inner]
    deck = ["* drt__or3b_1 before and after the return of A",
            f".include {header}", f".include {OR3B}", "",
            "vdd vdd 0 {vdd}", "vss vss 0 0",
            f"va a 0 pwl(0 0 {charge.RISE:.6g} 0 {charge.RISE + charge.EDGE:.6g} {{vdd}})",
            "vb b 0 dc 0", "vc c 0 dc 0",
            f"xdut {' '.join(ports[net] for net in subckt.ports)} {subckt.name}", "",
            ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
            "op", f"wrdata after.data {' '.join(vectors)}",
            f"tran {charge.STEP:.6g} {charge.FALL:.6g} 0 {charge.STEP:.6g}", f"wrdata before.data {' '.join(vectors)}",
            ".endc", ".end", ""]
    spice.run("\n".join(deck), folder, "states")
    nets = subckt.ports + subckt.inner
    return (dict(zip(nets, last_row(folder / "before.data", len(nets)))),
            dict(zip(nets, last_row(folder / "after.data", len(nets)))))


def capacitances(folder, header, subckt, before, after):
    """PARAMETERS of every device at each step, as an array of steps x devices x PARAMETERS."""
    nets = subckt.ports + subckt.inner
    opened = re.sub(rf"^\.subckt {subckt.name} .*$", f".subckt {subckt.name} {' '.join(nets)}",
                    OR3B.read_text(), count=1, flags=re.MULTILINE)
    (folder / "opened.spice").write_text(opened)
    vectors = [f"@m.xcell.{device.name.lower()}.m{MODELS[device.kind]}[{name}]"
               for device in subckt.devices for name in PARAMETERS]
    deck = ["* capacitances of drt__or3b_1 on the way back from A high",
            f".include {header}", f".include {folder / 'opened.spice'}", "", "vstep step 0 0"]
    deck += [f"b{index} net{index} 0 v = {before[net]:.9g} + {after[net] - before[net]:.9g} * v(step)"
             for index, net in enumerate(nets)]
    deck += [f"xcell {' '.join(f'net{index}' for index in range(len(nets)))} {subckt.name}", "",
             ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
             f"save {' '.join(vectors)}",
             f"dc vstep {0.5 / STEPS:.6g} {1 - 0.5 / STEPS:.6g} {1 / STEPS:.6g}",
             f"wrdata caps.data {' '.join(vectors)}", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder, "caps")
    data = spice.table(folder / "caps.data", len(vectors))
    if len(data) != STEPS:
        raise spice.SpiceError(f"caps.data has {len(data)} rows for {STEPS} steps")
    return data[:, 1:].reshape(STEPS, len(subckt.devices), len(PARAMETERS))


def terminal_matrix(values):
    """dq/dv between the terminals g, d, s and b of one device at one operating point."""
    values = dict(zip(PARAMETERS, values))
    # BSIM4 reports the intrinsic capacitances with drain and source in the direction of
    # conduction, so they are exchanged back where vds is negative
    physical = str.maketrans("ds", "sd") if values["vds"] < 0 else str.maketrans("", "")
    matrix = {(row, column): values[f"c{row.translate(physical)}{column.translate(physical)}"]
              for row in "gdsb" for column in "gdsb"}
    for name, (one, other) in TWO_TERMINAL.items():
        matrix[one, one] += values[name]
        matrix[other, other] += values[name]
        matrix[one, other] -= values[name]
        matrix[other, one] -= values[name]
    return matrix


def switched_charge(subckt, before, after, steps):
    """Charge in fC that the supply gives as the nets go from before to after."""
    supplied = {"VDD", "VPB", *subckt.inner}
    change = {net: after[net] - before[net] for net in before}
    total = 0.0

    # wiring
    for one, other, value in subckt.capacitors:
        for near, far in ((one, other), (other, one)):
            if near in supplied:
                total += value * (change[near] - change[far])

    # devices
    for step in steps:
        for device, values in zip(subckt.devices, step):
            nets = {"g": device.gate, "d": device.drain, "s": device.source, "b": device.bulk}
            matrix = terminal_matrix(values)
            for row in "gdsb":
                if nets[row] in supplied:
                    total += sum(matrix[row, column] * change[nets[column]] for column in "gdsb") / len(steps)
    return total * 1e15


@pytest.fixture(scope="module")
def switched(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("switched")
    subckt = netlist.read(OR3B, "drt__or3b_1")
    before, after = states(folder, header, subckt)
    return switched_charge(subckt, before, after, capacitances(folder, header, subckt, before, after))


def test_return_charge_matches_switched_capacitance(runs, switched):
    out, error, status = runs["drt__or3b_1"]
    assert status == 0, error
    found = figures(out)
    difference = found["q_return_a_fc"] / switched - 1
    print(f"return charge of A {found['q_return_a_fc']:.3f} fC, switched capacitance times swing "
          f"{switched:.3f} fC, difference {difference * 100:.2f} %")
    assert abs(difference) < AGREEMENT
    assert abs(found["q_eval_a_fc"] / switched - 1) > AGREEMENT
