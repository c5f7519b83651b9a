import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from benches import ROOT, VDD, environment, figures, kit_header, locked_max
from dualrail import cells, input_cap, netlist, spice

CASES = ROOT / "tests" / "cases"
NOR2B = ROOT / "tests" / "fixtures" / "input_cap_drt__nor2b_1.spice"

# second method
BIASES = 91
FREQUENCY = 1e4
AGREEMENT = 0.02


def launch(folder, netlist_path, header, cell="drt__nor2b_1"):
    return subprocess.Popen([sys.executable, "-m", "dualrail.input_cap", cell], cwd=ROOT,
                            env=environment(folder, netlist_path, header),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def bench(folder, netlist_path, header, cell="drt__nor2b_1"):
    process = launch(folder, netlist_path, header, cell)
    out, error = process.communicate()
    return out, error, process.returncode


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit_header(tmp_path_factory.mktemp("header") / "tt.spice")


def ac_capacitance(folder, header):
    """C(V) of NOR2B's A from the imaginary part of its source current, B low, at each bias."""
    cell = cells.cell("drt__nor2b_1")
    subckt = netlist.read(NOR2B, cell.name)
    bias = numpy.linspace(0, VDD, BIASES)
    lines = input_cap.circuit(cell, subckt, header, NOR2B, "input capacitance of drt__nor2b_1 by ac",
                              [("bias", "A", "dc 0 ac 1")])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite", "option numdgt=12",
              "foreach volts " + " ".join(f"{volts:.6g}" for volts in bias),
              "  alter @vbias_a[dc] = $volts",
              f"  ac lin 3 {FREQUENCY:g} {3 * FREQUENCY:g}",
              "  let capacitance = -imag(i(vbias_a)) / (2 * pi * real(frequency))",
              "  wrdata ac.data capacitance",
              "end", ".endc", ".end", ""]
    # appendwrite would add to an earlier run's rows
    (Path(folder) / "ac.data").unlink(missing_ok=True)
    spice.run("\n".join(lines), folder, "ac")
    data = spice.table(Path(folder) / "ac.data", 1)
    if len(data) != 3 * BIASES:
        raise spice.SpiceError(f"ac.data has {len(data)} rows for {BIASES} biases")
    return bias, data[:, 1].reshape(BIASES, 3).T * 1e15


@pytest.fixture(scope="module")
def measured(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("input_cap")
    process = launch(folder / "bench", NOR2B, header)
    try:
        bias, capacitance = ac_capacitance(folder / "ac", header)
    finally:
        out, error = process.communicate()
    assert process.returncode == 0, error
    return figures(out), bias, capacitance


# spread against the locked limit

def test_spread_past_limit():
    limit = locked_max("input_cap_c2")
    half = limit / 2
    assert input_cap.spread([100 - half * 1.01, 100 + half * 1.01]) > limit
    assert input_cap.spread([100 - half * 0.99, 100 + half * 0.99]) <= limit


@pytest.mark.parametrize("values", list(itertools.permutations([2.0, 2.01, 2.03])))
def test_spread_picks_largest_and_least(values):
    assert input_cap.spread(values) == pytest.approx(0.03 / (6.04 / 3) * 100)


@pytest.mark.parametrize("values", [[1.0, 1.05], [1.05, 1.0]])
def test_spread_two_rails_either_order(values):
    assert input_cap.spread(values) == pytest.approx(0.05 / 1.025 * 100)


@pytest.mark.parametrize("values", [[], [2.0], [2.0, math.nan], [0.0, 0.0], [-1.0, 0.5]])
def test_spread_refuses(values):
    with pytest.raises(input_cap.MeasurementError):
        input_cap.spread(values)


# charge from a current waveform

def pulse(peak, width, delay, stop, points=20001):
    """A half sine of current, with its charge 2 * peak * width / pi."""
    time = numpy.linspace(0, stop, points)
    inside = (time > delay) & (time < delay + width)
    current = numpy.where(inside, peak * numpy.sin(numpy.pi * (time - delay) / width), 0)
    return time, current


def test_charge_of_known_pulse():
    time, current = pulse(40e-6, 150e-12, 200e-12, 3e-9)
    assert input_cap.charge(time, current, 100e-12, 2.9e-9) == pytest.approx(2 * 40e-6 * 150e-12 / math.pi, rel=1e-5)


def test_charge_of_triangle_between_samples():
    time = numpy.array([0, 1e-9, 2e-9, 4e-9])
    current = numpy.array([0, 2e-6, 0, 0])
    assert input_cap.charge(time, current, 0.5e-9, 3e-9) == pytest.approx(0.75e-15)
    assert input_cap.charge(time, current, 0, 4e-9) == pytest.approx(1e-15)


@pytest.mark.parametrize("share, fails", [(input_cap.TAIL_SHARE * 1.01, True), (input_cap.TAIL_SHARE * 0.99, False)])
def test_charge_tail_limit(share, fails):
    time, current = pulse(40e-6, 150e-12, 200e-12, 3e-9)
    window = 2.8e-9
    # a constant tail adds to the charge that it is judged against
    tail = share * (2 * 40e-6 * 150e-12 / math.pi) / (window * (1 - share))
    if fails:
        with pytest.raises(input_cap.MeasurementError, match="not died out"):
            input_cap.charge(time, current + tail, 100e-12, 100e-12 + window)
    else:
        input_cap.charge(time, current + tail, 100e-12, 100e-12 + window)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0, 1e-9, 2e-9], [0, 1e-6, 0], 0, 2.001e-9),
    ([0.001e-9, 1e-9, 2e-9], [0, 1e-6, 0], 0, 2e-9),
    ([0, 1e-9, 1e-9, 2e-9], [0, 1e-6, 1e-6, 0], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0, math.nan, 0], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0, 1e-6], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0, 1e-6, 0], 2e-9, 1e-9),
])
def test_charge_refuses(time, current, start, stop):
    with pytest.raises(input_cap.MeasurementError):
        input_cap.charge(time, current, start, stop)


def test_rail_that_does_not_rise_fails():
    time, current = pulse(-40e-6, 150e-12, 200e-12, input_cap.STOP + 1e-10)
    rising = numpy.interp(time, [0, 200e-12, 300e-12, 1], [0, 0, VDD, VDD])
    data = numpy.column_stack([time, current, rising, current, numpy.zeros_like(time)])
    with pytest.raises(input_cap.MeasurementError, match="rail B did not rise"):
        input_cap.capacitances(data, ("A", "B"))
    data[:, 4] = rising
    found = input_cap.capacitances(data, ("A", "B"))
    assert found["A"] == found["B"] == pytest.approx(2 * 40e-6 * 150e-12 / math.pi / VDD * 1e15, rel=1e-4)


def test_table_of_wrong_width_fails():
    data = numpy.zeros((10, 4))
    with pytest.raises(input_cap.MeasurementError, match="4 columns for 2 rails"):
        input_cap.capacitances(data, ("A", "B"))


def test_rail_without_charge_fails():
    time = numpy.linspace(0, input_cap.STOP + 1e-10, 101)
    rising = numpy.interp(time, [0, 200e-12, 300e-12, 1], [0, 0, VDD, VDD])
    data = numpy.column_stack([time, numpy.zeros_like(time), rising])
    with pytest.raises(input_cap.MeasurementError, match="drew no charge"):
        input_cap.capacitances(data, ("A",))


# the bench refuses what it cannot measure

@pytest.mark.parametrize("case, reason", [
    ("input_cap_missing.spice", "no such netlist"),
    ("input_cap_nor2b_cut.spice", "unknown model"),
    ("input_cap_nor2b_no_pa.spice", "inner nets pa missing"),
])
def test_bench_fails_on_netlist(tmp_path, header, case, reason):
    out, error, status = bench(tmp_path, CASES / case, header)
    assert status == 1
    assert reason in error
    assert "spread_pct" not in out


@pytest.mark.parametrize("case", ["input_cap_header_no_models.spice", "input_cap_header_missing.spice"])
def test_bench_fails_on_ngspice_error(tmp_path, case):
    out, error, status = bench(tmp_path, NOR2B, CASES / case)
    assert status == 1
    assert "ngspice failed" in error
    assert "spread_pct" not in out


def test_bench_fails_on_unknown_cell(tmp_path, header):
    out, error, status = bench(tmp_path, NOR2B, header, cell="drt__nor9_1")
    assert status == 1
    assert "not a cell with benches" in error
    assert "spread_pct" not in out


def test_bench_fails_outside_signoff():
    bare = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "dualrail.input_cap", "drt__nor2b_1"], cwd=ROOT,
                            env=bare, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr


# second method: mean of C(V) over the swing by ac against charge over swing

def test_bench_prints_every_rail(measured):
    found, _, _ = measured
    assert set(found) == {"cap_a_ff", "cap_b_ff", "spread_pct"}
    assert found["spread_pct"] == pytest.approx(input_cap.spread([found["cap_a_ff"], found["cap_b_ff"]]), abs=1e-3)


def test_ac_is_quasi_static(measured):
    _, _, capacitance = measured
    assert numpy.max(numpy.abs(capacitance[1] / capacitance[0] - 1)) < 1e-3


def test_charge_matches_ac(measured):
    found, bias, capacitance = measured
    mean = numpy.trapezoid(capacitance[0], bias) / VDD
    difference = found["cap_a_ff"] / mean - 1
    print(f"charge over swing {found['cap_a_ff']:.4f} fF, mean of C(V) by ac {mean:.4f} fF, "
          f"difference {difference * 100:.2f} %")
    assert abs(difference) < AGREEMENT
