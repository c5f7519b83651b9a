import sys
from pathlib import Path

import numpy

from dualrail import cells, netlist, spice

# load on every output
LOAD = "2f"

# edge and window
STEP = 1e-12
EDGE_START = 200e-12
EDGE = 100e-12
STOP = 3e-9
TAIL = 100e-12

# The current left at the end of the window, times the window, must stay under this share of the charge.
# A degraded level such as NOR2B's pa settles as 1/t, so this bounds the charge that one more e-fold of time adds.
TAIL_SHARE = 2e-3


class MeasurementError(Exception):
    pass


def integral(time, current, start, stop):
    """Charge that a current waveform carries from start to stop, by the trapezoid rule, and the
    current left at stop (its mean over the last TAIL) times the window."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise MeasurementError("time and current differ in shape")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(current)):
        raise MeasurementError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s "
                               f"does not cover {start:.4g} s to {stop:.4g} s")

    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current)
    total = float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)
    residue = abs(float(numpy.mean(values[points >= stop - TAIL]))) * (stop - start)
    return total, residue


def charge(time, current, start, stop):
    """Charge from start to stop of a current that has died out by stop."""
    total, residue = integral(time, current, start, stop)
    if residue > TAIL_SHARE * abs(total):
        raise MeasurementError(f"the current has not died out by {stop:.4g} s: what is left, times the window, "
                               f"is {residue:.4g} C against {abs(total):.4g} C")
    return total


def spread(values):
    """(largest - least) / mean * 100, over the matched rails or inputs."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two values")
    if not all(numpy.isfinite(values)):
        raise MeasurementError("a value is not a number")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasurementError(f"the mean {mean:.4g} is not positive")
    return (max(values) - min(values)) / mean * 100


def node(prefix, port):
    return f"{prefix}_{port}".lower()


def copy(cell, subckt, rail, drive, prefix):
    """One instance of the cell whose input rail is driven by drive, with every other input low."""
    supplies = {"VDD": "vdd", "VSS": "vss", "VPB": "vdd", "VNB": "vss"}
    nodes = [supplies.get(port, node(prefix, port)) for port in subckt.ports]
    lines = [f"xdut_{prefix} {' '.join(nodes)} {subckt.name}"]
    for port in cell.inputs:
        source = drive if port == rail else "dc 0"
        lines.append(f"v{node(prefix, port)} {node(prefix, port)} 0 {source}")
    for port in cell.outputs:
        lines.append(f"cload_{node(prefix, port)} {node(prefix, port)} 0 {LOAD}")
    return lines


def circuit(cell, subckt, header, path, title, copies):
    """Deck lines up to the analysis, one copy of the cell for each (prefix, rail, drive)."""
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(path).resolve()}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for prefix, rail, drive in copies:
        lines += ["", f"* rail {rail}"] + copy(cell, subckt, rail, drive, prefix)
    return lines


def deck(cell, subckt, header, path):
    ramp = f"pwl(0 0 {EDGE_START:.6g} 0 {EDGE_START + EDGE:.6g} {{vdd}})"
    copies = [(rail.lower(), rail, ramp) for rail in cell.matched]
    lines = circuit(cell, subckt, header, path, f"input capacitance of {cell.name} by charge over swing", copies)
    vectors = " ".join(f"i(v{node(rail, rail)}) v({node(rail, rail)})" for rail in cell.matched)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
              f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}", f"wrdata input_cap.data {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(data, rails):
    """Capacitance in fF of each rail from the table that the deck writes."""
    if data.shape[1] != 1 + 2 * len(rails):
        raise MeasurementError(f"{data.shape[1]} columns for {len(rails)} rails")
    time = data[:, 0]
    found = {}
    for index, rail in enumerate(rails):
        current, voltage = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
        swing = voltage[-1] - voltage[0]
        if not swing > 0:
            raise MeasurementError(f"rail {rail} did not rise")
        # ngspice counts a source's current into its positive node
        found[rail] = -charge(time, current, EDGE_START, STOP) / swing * 1e15
        if not found[rail] > 0:
            raise MeasurementError(f"rail {rail} drew no charge")
    return found


def measure(name, header, path, folder):
    """Input capacitance in fF of each matched rail of the cell."""
    cell = cells.cell(name)
    subckt = netlist.read(path, name)
    netlist.require(subckt, cell.ports, cell.inner)

    folder = Path(folder)
    (folder / "input_cap.data").unlink(missing_ok=True)
    spice.run(deck(cell, subckt, header, path), folder, "input_cap")
    data = spice.table(folder / "input_cap.data", 2 * len(cell.matched))
    return capacitances(data, cell.matched)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m dualrail.input_cap CELL", file=sys.stderr)
        return 2
    try:
        corner = spice.corner()
        capacitance = measure(argv[1], corner["header"], corner["netlist"], corner["folder"])
        figure = spread(capacitance.values())
    except (KeyError, netlist.NetlistError, spice.SpiceError, MeasurementError) as error:
        print(f"input_cap {argv[1]}: {error}", file=sys.stderr)
        return 1
    for rail, value in capacitance.items():
        print(f"cap_{rail.lower()}_ff = {value:.4f}")
    print(f"spread_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
