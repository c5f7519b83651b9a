import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from dualrail import cells, netlist, spice

SLOT = 2.5e-9  # one input edge at most; the sample must come before the next edge
SLOTS = 5  # two arrivals, two returns and a quiet slot for the settled NULL
SAMPLE = 2e-9  # after the slot's edge, once the output and its inner nodes have settled
RAMP = 100e-12  # input transition, 0 to 100 %
LOAD = 2e-15  # on every output port, about two C2 inputs
STEP = 10e-12
LONGEST_STEP = 50e-12  # bounds the step count, so no run needs a time-out
AGE_RESOLUTION = 10e-12  # far below a slot and far above rounding of the sample times
RAIL = 0.1  # a digitised net must be within this fraction of VDD of a rail
CHUNK = 16  # vectors per wrdata file, to keep control lines short
RAILS = {"VDD": "supply", "VPB": "well", "VSS": "ground", "VNB": "substrate"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    """One way through a cycle: edges as (slot, input, level), starting and ending in NULL."""

    name: str
    edges: tuple


IDLE = Kind("idle", ())


def alone(net):
    return Kind(f"{net} alone", ((0, net, 1), (3, net, 0)))


def both(first, second, back):
    other = second if back == first else first
    edges = ((0, first, 1), (1, second, 1), (2, back, 0), (3, other, 0))
    return Kind(f"{first} then {second}, {back} back first", edges)


@dataclass(frozen=True)
class Protocol:
    order: int
    kinds: tuple


# cycle kinds of each cell's own protocol; the last return is always in slot 3, so that
# the settled NULL of every non-idle kind has the same age
PROTOCOLS = {
    "drt__c2_1": Protocol(3, (
        IDLE, alone("A"), alone("B"),
        both("A", "B", "A"), both("A", "B", "B"), both("B", "A", "A"), both("B", "A", "B"),
    )),
    "drt__nor2b_1": Protocol(3, (IDLE, alone("A"), alone("B"))),
    "drt__or3b_1": Protocol(3, (IDLE, alone("A"), alone("B"), alone("C"))),
    "drt__or3dummy_1": Protocol(3, (IDLE, alone("A"))),
    "drt__nor3b_1": Protocol(3, (IDLE, alone("A"), alone("B"), alone("C"))),
}


def de_bruijn(symbols, order):
    """Symbols 0 .. symbols-1 such that every word of length order occurs exactly once.

    The cyclic sequence is given with its first order-1 symbols appended, so
    that the linear sequence holds the words that wrap around.
    """
    if symbols < 1 or order < 1:
        raise ValueError(f"no de Bruijn sequence of {symbols} symbols at order {order}")
    word = [0] * (order + 1)
    cyclic = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                cyclic.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return cyclic + cyclic[:order - 1]


@dataclass
class Plan:
    edges: dict  # input -> [(time, level)]
    times: numpy.ndarray  # sample times
    ages: numpy.ndarray  # time since the last input edge, infinite before the first
    cycles: numpy.ndarray  # kind index of each sample's cycle
    levels: dict  # input -> level driven at each sample
    stop: float


def plan(kinds, sequence, inputs):
    """Edges and sample points of a transient that runs the kinds in the order given."""
    edges = {net: [] for net in inputs}
    level = {net: 0 for net in inputs}
    times, ages, cycles = [], [], []
    levels = {net: [] for net in inputs}
    last = -numpy.inf
    for cycle, index in enumerate(sequence):
        kind = kinds[index]
        for slot, net, _ in kind.edges:
            if net not in edges:
                raise ValueError(f"kind '{kind.name}' drives {net}, which is no input")
            if not 0 <= slot < SLOTS:
                raise ValueError(f"kind '{kind.name}' has an edge in slot {slot}")
        start = cycle * SLOTS * SLOT
        for slot in range(SLOTS):
            at = start + slot * SLOT
            for edge_slot, net, target in kind.edges:
                if edge_slot != slot:
                    continue
                if target == level[net]:
                    raise ValueError(f"kind '{kind.name}' drives {net} to {target} twice")
                level[net] = target
                edges[net].append((at, target))
                last = at
            times.append(at + SAMPLE)
            ages.append(at + SAMPLE - last)
            cycles.append(index)
            for net in inputs:
                levels[net].append(level[net])
        if any(level.values()):
            raise ValueError(f"kind '{kind.name}' does not end in NULL")
    return Plan(edges, numpy.array(times), numpy.array(ages), numpy.array(cycles),
                {net: numpy.array(values) for net, values in levels.items()}, len(sequence) * SLOTS * SLOT)


def source(edges, vdd):
    points = [(0.0, 0.0)]
    for at, level in edges:
        if at > points[-1][0]:
            points.append((at, points[-1][1]))
        points.append((at + RAMP, level * vdd))
    return "pwl(" + "\n+ ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def deck(title, header, path, subckt, inputs, outputs, inner, vdd, edges, stop, data):
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(path).resolve()}",
             f"Xcell {' '.join(subckt.ports)} {subckt.name}"]
    for rail, name in RAILS.items():
        lines.append(f"V{name} {rail} 0 {vdd if rail in ('VDD', 'VPB') else 0}")
    for net in inputs:
        lines.append(f"Vinput_{net} {net} 0 {source(edges[net], vdd)}")
    for net in outputs:
        lines.append(f"Cload_{net} {net} 0 {LOAD:g}")

    vectors = [f"v({net})" for net in inputs + outputs] + [f"v(xcell.{net})" for net in inner] + ["i(vsupply)"]
    # the trapezoidal rule rings at the sample points (0.5 uA on the supply with 100 ps steps at ss),
    # so gear integration is used
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option method=gear",
              f"tran {STEP:g} {stop:.6e} 0 {LONGEST_STEP:g}"]
    for number, start in enumerate(range(0, len(vectors), CHUNK)):
        lines.append(f"wrdata {data}_{number}.txt {' '.join(vectors[start:start + CHUNK])}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(vectors)


@dataclass
class Run:
    plan: Plan
    nets: list  # inputs, outputs, then inner nets
    values: numpy.ndarray  # samples x nets
    supply: numpy.ndarray  # current of the VDD source at each sample

    def columns(self, names):
        missing = [name for name in names if name not in self.nets]
        if missing:
            raise BenchError(f"nets {' '.join(missing)} were not simulated")
        return self.values[:, [self.nets.index(name) for name in names]]


def simulate(header, path, subckt, inputs, outputs, protocol, vdd, folder, name):
    """One transient through the protocol's de Bruijn sequence, read back at the sample points."""
    expected = set(inputs) | set(outputs) | set(RAILS)
    if set(subckt.ports) != expected:
        raise BenchError(f"{subckt.name}: ports {' '.join(subckt.ports)}, expected {' '.join(sorted(expected))}")
    inner = list(subckt.inner)
    if not inner:
        raise BenchError(f"{subckt.name} has no inner net to compare")
    inputs, outputs = list(inputs), list(outputs)
    sequence = de_bruijn(len(protocol.kinds), protocol.order)
    schedule = plan(protocol.kinds, sequence, inputs)

    text, count = deck(f"memoryless bench, {subckt.name}, {len(sequence)} cycles", header, path, subckt, inputs,
                       outputs, inner, vdd, schedule.edges, schedule.stop, name)
    folder = Path(folder)
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    spice.run(text, folder, name)

    columns = []
    for number, start in enumerate(range(0, count, CHUNK)):
        width = min(CHUNK, count - start)
        data = spice.table(folder / f"{name}_{number}.txt", width)
        if data[-1, 0] < schedule.times[-1] or numpy.any(numpy.diff(data[:, 0]) < 0):
            raise BenchError(f"{name}_{number}.txt does not cover the sample times in order")
        if not numpy.isfinite(data).all():
            raise BenchError(f"{name}_{number}.txt holds values that are not numbers")
        columns += [numpy.interp(schedule.times, data[:, 0], data[:, column]) for column in range(1, width + 1)]
    values = numpy.array(columns[:-1]).T
    return Run(schedule, inputs + outputs + inner, values, columns[-1])


def digitise(values, vdd, nets, times):
    """Logic levels of samples x nets voltages; fails on a level that is not near a rail."""
    fraction = numpy.asarray(values, dtype=float) / vdd
    if not numpy.isfinite(fraction).all():
        raise BenchError("a net to digitise holds values that are not numbers")
    high = fraction > 1 - RAIL
    between = ~(high | (fraction < RAIL))
    if between.any():
        row, column = numpy.argwhere(between)[0]
        raise BenchError(f"{nets[column]} is at {values[row][column]:.3f} V at {times[row] * 1e9:.2f} ns, "
                         f"not within {RAIL:.0%} of a rail")
    return high.astype(int)


def state_keys(states, ages, resolution=AGE_RESOLUTION):
    """Group key of each sample: its logical state and its age rounded to the resolution.

    Samples before the first input edge show the operating point, which has no
    history, and form groups of their own.
    """
    return [(tuple(int(level) for level in state), round(age / resolution) if numpy.isfinite(age) else None)
            for state, age in zip(states, ages)]


def groups(keys):
    found = {}
    for row, key in enumerate(keys):
        found.setdefault(key, []).append(row)
    return found


@dataclass
class Difference:
    volts: float
    column: int
    key: tuple
    samples: int
    groups: int  # groups of two or more samples
    singles: int  # groups of one sample, which compare nothing


def largest_difference(keys, values):
    """Largest (max - min) of any column over the samples of any group."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] != len(keys) or values.shape[1] == 0:
        raise BenchError(f"{len(keys)} keys for values of shape {values.shape}")
    if not numpy.isfinite(values).all():
        raise BenchError("the values to compare hold values that are not numbers")
    largest = None
    compared = singles = 0
    for key, rows in groups(keys).items():
        if len(rows) < 2:
            singles += 1
            continue
        compared += 1
        block = values[rows]
        spread = block.max(axis=0) - block.min(axis=0)
        column = int(spread.argmax())
        if largest is None or spread[column] > largest.volts:
            largest = Difference(float(spread[column]), column, key, len(rows), 0, 0)
    if largest is None:
        raise BenchError(f"no two of {len(keys)} samples share a state and age, so nothing was compared")
    largest.groups, largest.singles = compared, singles
    return largest


def largest_magnitude(currents):
    currents = numpy.asarray(currents, dtype=float)
    if currents.size == 0 or not numpy.isfinite(currents).all():
        raise BenchError("no supply current to judge")
    index = int(numpy.abs(currents).argmax())
    return float(abs(currents[index])), index


@dataclass
class Figures:
    dv_pct: float
    supply_ua: float
    notes: list


def measure(run, state, compared, vdd):
    """Figures of a run, with samples grouped by the levels of the state nets and by age."""
    levels = digitise(run.columns(state), vdd, list(state), run.plan.times)
    difference = largest_difference(state_keys(levels, run.plan.ages), run.columns(compared))
    current, index = largest_magnitude(run.supply)

    key_levels, age = difference.key
    when = "before any input edge" if age is None else f"{age * AGE_RESOLUTION * 1e9:.2f} ns after the last input edge"
    notes = [
        f"{len(run.plan.times) // SLOTS} cycles, {len(run.plan.times)} samples in "
        f"{difference.groups + difference.singles} groups of state and age, "
        f"{difference.singles} of them with one sample, which compare nothing",
        f"largest difference {difference.volts * 1e3:.4g} mV on {compared[difference.column]} over "
        f"{difference.samples} samples, in state ({' '.join(state)}) ({' '.join(map(str, key_levels))}) {when}",
        f"largest supply current {current * 1e6:.4g} uA at {run.plan.times[index] * 1e9:.2f} ns",
    ]
    return Figures(100 * difference.volts / vdd, current * 1e6, notes)


def bench(name):
    corner = spice.corner()
    cell = cells.cell(name)
    if name not in PROTOCOLS:
        raise BenchError(f"{name} has no cycle kinds in the memoryless table")
    protocol = PROTOCOLS[name]
    subckt = netlist.read(corner["netlist"], name)
    netlist.require(subckt, cell.ports, cell.inner)

    run = simulate(corner["header"], corner["netlist"], subckt, cell.inputs, cell.outputs, protocol, corner["vdd"],
                   corner["folder"], f"memoryless_{corner['name']}")
    compared = [net for net in run.nets if net not in cell.inputs + cell.outputs]
    return measure(run, cell.inputs + cell.outputs, compared, corner["vdd"])


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m dualrail.memoryless CELL", file=sys.stderr)
        return 2
    try:
        figures = bench(arguments[0])
    except (BenchError, netlist.NetlistError, spice.SpiceError, KeyError, ValueError, OSError) as error:
        print(f"memoryless {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for note in figures.notes:
        print(f"note: {note}")
    print(f"max_dv_pct = {figures.dv_pct:.4g}")
    print(f"max_supply_ua = {figures.supply_ua:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
