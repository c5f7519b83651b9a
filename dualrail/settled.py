import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dualrail import cells, liberty, netlist, spice

# the sign-off's bar for a table against ngspice
SHARE = 0.05
FLOOR = 2e-12

# Each input starts at its level before the edge and holds it from time zero, so the transient starts from
# the operating point: every inner node has settled however slowly it creeps. Only a cell with a function
# can start so, because a cell that holds a state has more than one operating point.
LEAD = 200e-12
WAIT = 5e-9
WAIT_PER_FARAD = 3e5
MAX_STEP = 2e-12
SETTLED = 0.01

LIBERTY = "lib/drt__{corner}.lib"
OUTPUT_EDGE = {"cell_rise": True, "cell_fall": False, "rise_transition": True, "fall_transition": False}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One entry of a delay or transition table, with the input levels that hold before its edge."""
    pin: str
    rise: bool
    output_rise: bool
    side: tuple
    kind: str
    slew: float
    load: float
    table: float

    @property
    def label(self):
        edges = ("fall", "rise")
        return (f"{self.pin} {edges[self.rise]} {self.kind} at {self.slew * 1e9:g} ns {self.load * 1e12:g} pF")


def side_levels(cell, pin, when):
    """Levels of the other inputs that a timing group's when holds; every other input must be named."""
    others = [other for other in cell.inputs if other != pin]
    if not others:
        if when:
            raise BenchError(f"{cell.name}: pin {pin} is the only input, yet its arc has when '{when}'")
        return ()
    levels = {}
    for term in (when or "").split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not match or match.group(2) not in others:
            raise BenchError(f"{cell.name}: pin {pin} has when '{when}', which does not name every other input")
        levels[match.group(2)] = 0 if match.group(1) else 1
    if set(levels) != set(others):
        raise BenchError(f"{cell.name}: pin {pin} has when '{when}', which does not name every other input")
    return tuple(sorted(levels.items()))


def points(library, cell):
    """The entries at the least load and the least and greatest slew of every delay and transition table of the
    cell's output. At the least load the lattice's own charge is the largest share of the output edge's."""
    group = library.one("cell", cell.name)
    output = group.one("pin", cell.outputs[0])
    found = []
    for timing in output.all("timing"):
        pin = timing.get("related_pin")
        if pin not in cell.inputs:
            raise BenchError(f"{cell.name}: an arc from {pin}, which is not an input")
        sense = timing.get("timing_sense")
        if sense not in ("positive_unate", "negative_unate"):
            raise BenchError(f"{cell.name}: the arc from {pin} is {sense}")
        side = side_levels(cell, pin, timing.attributes.get("when"))
        for table in timing.groups:
            if table.kind not in OUTPUT_EDGE:
                continue
            output_rise = OUTPUT_EDGE[table.kind]
            rise = output_rise if sense == "positive_unate" else not output_rise
            slews = table.values("index_1")[0]
            loads = table.values("index_2")[0]
            rows = table.values("values")
            if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                raise BenchError(f"{cell.name}: a {table.kind} table from {pin} does not fit its index")
            for row in sorted({0, len(slews) - 1}):
                found.append(Point(pin, rise, output_rise, side, table.kind, slews[row] * 1e-9, loads[0] * 1e-12,
                                   rows[row][0] * 1e-9))
    kinds = {(point.pin, point.kind) for point in found}
    for pin in cell.inputs:
        missing = [kind for kind in OUTPUT_EDGE if (pin, kind) not in kinds]
        if missing:
            raise BenchError(f"{cell.name}: no {missing[0]} table from pin {pin}")
    return found


@dataclass(frozen=True)
class Thresholds:
    """Shares of VDD that the library measures at, for a rising and a falling edge."""
    input: dict
    output: dict
    low: dict
    high: dict


def thresholds(library):
    def number(key, text):
        try:
            return float(text)
        except ValueError:
            raise BenchError(f"{key} is not a number") from None

    def share(name, edge):
        key = f"{name}_threshold_pct_{edge}"
        value = number(key, library.get(key)) / 100
        if not 0 < value < 1:
            raise BenchError(f"{name}_threshold_pct_{edge} is {value * 100:g} %, not between 0 and 100")
        return value

    found = Thresholds(*({edge: share(name, edge) for edge in ("rise", "fall")}
                         for name in ("input", "output", "slew_lower", "slew_upper")))
    if number("slew_derate_from_library", library.attributes.get("slew_derate_from_library", 1)) != 1:
        raise BenchError("the library derates its slews, which this bench does not")
    if any(found.low[edge] >= found.high[edge] for edge in found.low):
        raise BenchError("a lower slew threshold is not below its upper one")
    return found


def error_share(measured, table):
    """Error of a table entry over the sign-off's allowance, 5 % of ngspice or 2 ps, whichever is larger."""
    if not measured > 0:
        raise BenchError(f"ngspice gives {measured:.4g} s, which is no delay or transition")
    return abs(table - measured) / max(SHARE * measured, FLOOR)


def worst(shares):
    """The largest share, and the point that has it."""
    if not shares:
        raise BenchError("no table entry was compared")
    point = max(shares, key=lambda key: shares[key])
    return shares[point], point


def deck(cell, subckt, header, path, planned, vdd, levels):
    lines = [f"* {cell.name}: arcs from the settled state", f".include {Path(header).resolve()}",
             f".include {Path(path).resolve()}", "", "vsupply vdd 0 {vdd}", "vground vss 0 0",
             "vnwell vpb 0 {vdd}", "vsubstrate vnb 0 0"]
    nodes = {"VDD": "vdd", "VSS": "vss", "VPB": "vpb", "VNB": "vnb"}
    lines.append(f"xcell {' '.join(nodes.get(port, port.lower()) for port in subckt.ports)} {subckt.name}")
    for pin in cell.inputs:
        lines.append(f"vinput_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    output = cell.outputs[0].lower()
    lines.append(f"cload {output} 0 1e-15")

    lines += ["", ".control", "set num_threads=1"]
    for number, point in enumerate(planned):
        source = "rise" if point.rise else "fall"
        edge = "rise" if point.output_rise else "fall"
        ramp = point.slew / (levels.high[source] - levels.low[source])
        stop = LEAD + ramp + WAIT + WAIT_PER_FARAD * point.load
        side = dict(point.side)
        for pin in cell.inputs:
            if pin == point.pin:
                start, end = (0, vdd) if point.rise else (vdd, 0)
                vector = f"[ 0 {start:g} {LEAD:.6e} {start:g} {LEAD + ramp:.6e} {end:g} ]"
            else:
                level = side[pin] * vdd
                vector = f"[ 0 {level:g} 1 {level:g} ]"
            lines.append(f"alter @vinput_{pin.lower()}[pwl] = {vector}")
        lines.append(f"alter cload c = {point.load:.6e}")
        lines.append(f"tran 1e-13 {stop:.6e} 0 {MAX_STEP:g}")
        if point.kind.startswith("cell_"):
            lines.append(f"meas tran found{number} trig v({point.pin.lower()}) val={levels.input[source] * vdd:g} "
                         f"{source}=1 targ v({output}) val={levels.output[edge] * vdd:g} {edge}=1")
        else:
            low, high = levels.low[edge], levels.high[edge]
            first, last = (low, high) if point.output_rise else (high, low)
            lines.append(f"meas tran found{number} trig v({output}) val={first * vdd:g} {edge}=1 "
                         f"targ v({output}) val={last * vdd:g} {edge}=1")
        lines.append(f"meas tran before{number} find v({output}) at={LEAD:.6e}")
        lines.append(f"meas tran after{number} find v({output}) at={stop - LEAD:.6e}")
        lines.append(f'echo "point{number} $&found{number} $&before{number} $&after{number}"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def results(log, planned, vdd):
    """Measured figure of each point from the log; the output must start and end at its rails."""
    printed = dict(re.findall(r"^point(\d+) (.*)$", log, re.MULTILINE))
    shares = {}
    for number, point in enumerate(planned):
        if str(number) not in printed:
            raise BenchError(f"ngspice printed nothing for {point.label}")
        try:
            found, before, after = (float(word) for word in printed[str(number)].split())
        except ValueError:
            raise BenchError(f"{point.label}: unreadable line 'point{number} {printed[str(number)]}'") from None
        start, end = (0, vdd) if point.output_rise else (vdd, 0)
        if abs(before - start) > SETTLED * vdd or abs(after - end) > SETTLED * vdd:
            raise BenchError(f"{point.label}: the output goes from {before:.4g} V to {after:.4g} V, "
                             f"not from {start:g} V to {end:g} V")
        shares[point] = (found, error_share(found, point.table))
    return shares


def measure(name, header, path, folder, corner, vdd, library_path=None):
    cell = cells.cell(name)
    if cell.function is None:
        raise BenchError(f"{name} holds a state, so no operating point is its settled state")
    subckt = netlist.read(path, name)
    netlist.require(subckt, cell.ports, ())
    library = liberty.read(library_path or LIBERTY.format(corner=corner))
    planned = points(library, cell)
    log = spice.run(deck(cell, subckt, header, path, planned, vdd, thresholds(library)), folder, "settled")
    return results(log, planned, vdd)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m dualrail.settled CELL", file=sys.stderr)
        return 2
    try:
        corner = spice.corner()
        found = measure(argv[1], corner["header"], corner["netlist"], corner["folder"], corner["name"],
                        corner["vdd"])
        share, point = worst({point: share for point, (_, share) in found.items()})
    except (KeyError, liberty.LibertyError, netlist.NetlistError, spice.SpiceError, BenchError) as error:
        print(f"settled {argv[1]}: {error}", file=sys.stderr)
        return 1
    for each, (measured, each_share) in found.items():
        print(f"settled {argv[1]}: {each.label}: ngspice {measured * 1e12:.2f} ps, table {each.table * 1e12:.2f} ps, "
              f"{each_share:.3f} of the allowance", file=sys.stderr)
    print(f"worst_ngspice_ps = {found[point][0] * 1e12:.3f}")
    print(f"worst_table_ps = {point.table * 1e12:.3f}")
    print(f"error_share = {share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
