import sys
from dataclasses import dataclass
from pathlib import Path

from dualrail import cells, input_cap, netlist, spice

# the load on the output: two inputs of the extracted C2, one through A and one through B,
# each with its other input resting low, so that neither load fires
LOAD_CELL = "drt__c2_1"

# one full RTZ cycle: the rail rises at RISE and falls at FALL, each edge a ramp of EDGE
STEP = 1e-12
RISE = 200e-12
FALL = 3.2e-9
EDGE = 100e-12
STOP = 6.2e-9

# OR3B's lattice nodes settle as 1/t while an input is high, and their nwell junctions draw about
# 50 nA at the end of the evaluation phase at tt, which never dies out. The current left at a
# phase's end, times the phase, is held under this share of the whole cycle's charge, because
# NOR2B's evaluation phase has almost none of its own.
SETTLED = 0.02

# the extracted C2 of the load, and OR3B for OR3DUMMY, come from the netlists that make writes,
# because signoff hands a bench the judged cell alone; both are the same extraction as signoff's
EXTRACTED = Path("build/extracted")

# the cell compared with OR3DUMMY's A
REFERENCE = "drt__or3b_1"
PHASES = ("eval", "return")

# cells whose charges are printed with no spread, and why
UNBOUNDED = {
    "drt__c2_1": "in every code of a slice one C2 sees A alone and another B alone, so the difference cancels",
}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One copy of a cell in the deck, with one input making the cycle."""
    prefix: str
    subckt: netlist.Subckt
    cell: cells.Cell
    rail: str


def node(prefix, port):
    return f"{prefix}_{port}".lower()


def pulse():
    return (f"pwl(0 0 {RISE:.6g} 0 {RISE + EDGE:.6g} {{vdd}} {FALL:.6g} {{vdd}} "
            f"{FALL + EDGE:.6g} 0)")


def copy(case, load):
    """The cell on a supply of its own, its rail pulsed, the other inputs at 0 and its output
    on two C2 inputs, which take their supply from vload."""
    supply = f"vdd_{case.prefix}"
    rails = {"VDD": supply, "VPB": supply, "VSS": "vss", "VNB": "vss"}
    lines = [f"{supply} {supply} 0 {{vdd}}",
             f"xdut_{case.prefix} {' '.join(rails.get(port, node(case.prefix, port)) for port in case.subckt.ports)} "
             f"{case.subckt.name}"]
    for port in case.cell.inputs:
        source = pulse() if port == case.rail else "dc 0"
        lines.append(f"v{node(case.prefix, port)} {node(case.prefix, port)} 0 {source}")
    for port in case.cell.outputs:
        out = node(case.prefix, port)
        for index, (a, b) in enumerate(((out, "vss"), ("vss", out))):
            loads = {"A": a, "B": b, "Y": f"{out}_load{index}", "VDD": "vload", "VPB": "vload",
                     "VSS": "vss", "VNB": "vss"}
            lines.append(f"xload{index}_{out} {' '.join(loads[port] for port in load.ports)} {load.name}")
    return lines


def deck(cases, load, header, paths):
    lines = [f"* charge bench: {', '.join(f'{case.subckt.name} {case.rail}' for case in cases)}",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    lines += ["", "vss vss 0 0", "vload vload 0 {vdd}"]
    for case in cases:
        lines += ["", f"* {case.subckt.name}, rail {case.rail} alone"] + copy(case, load)
    vectors = " ".join(f"i(vdd_{case.prefix})" for case in cases)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
              f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}", f"wrdata charge.data {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def charges(data, cases):
    """Charge in fC that each case's supply gives in each phase, from the table that the deck writes."""
    if data.shape[1] != 1 + len(cases):
        raise BenchError(f"{data.shape[1]} columns for {len(cases)} cases")
    time = data[:, 0]
    found = {}
    for index, case in enumerate(cases):
        current = data[:, 1 + index]
        try:
            # ngspice counts a source's current into its positive node, so a supply that gives charge reads negative
            phases = {"eval": input_cap.integral(time, current, RISE, FALL),
                      "return": input_cap.integral(time, current, FALL, STOP)}
        except input_cap.MeasurementError as error:
            raise BenchError(f"{case.subckt.name} {case.rail}: {error}") from None
        cycle = sum(abs(total) for total, _ in phases.values())
        for phase, (total, residue) in phases.items():
            if residue > SETTLED * cycle:
                raise BenchError(f"{case.subckt.name} {case.rail}: the current has not died out by the end of the "
                                 f"{phase} phase: what is left, times the phase, is {residue:.4g} C against "
                                 f"{cycle:.4g} C in the cycle")
        found[case.prefix] = {phase: -total * 1e15 for phase, (total, _) in phases.items()}
    return found


def spread(found):
    """The larger over the phases of (largest - least) / mean * 100 over the cases. A phase whose
    mean charge is not positive, as where the output falls and the supply gives only what the
    couplings return, has no spread, and that fails."""
    if len(found) < 2:
        raise BenchError("a spread needs at least two inputs")
    worst = {}
    for phase in PHASES:
        try:
            worst[phase] = input_cap.spread([charge[phase] for charge in found.values()])
        except input_cap.MeasurementError as error:
            raise BenchError(f"{phase} phase: {error}") from None
    return max(worst.values()), worst


def differences(found):
    """Largest less least charge in fC over the cases, in each phase."""
    return {phase: max(charge[phase] for charge in found.values()) - min(charge[phase] for charge in found.values())
            for phase in PHASES}


def extracted_cell(folder, name):
    """The extracted netlist of another cell, from the folder that make writes."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no extracted netlist; 'make {path}' writes it")
    return netlist.read(path, name), path


def plan(name, path, extracted=EXTRACTED):
    """The cases of a cell and the netlists that the deck includes."""
    cell = cells.cell(name)
    subckt = netlist.read(path, name)
    netlist.require(subckt, cell.ports, cell.inner)
    paths = [Path(path)]
    if name == LOAD_CELL:
        load = subckt
    else:
        load, found = extracted_cell(extracted, LOAD_CELL)
        paths.append(found)
    expected = cells.cell(LOAD_CELL).ports
    netlist.require(load, expected, ())
    extra = [port for port in load.ports if port not in expected]
    if extra:
        raise BenchError(f"{load.name}: ports {' '.join(extra)} are not those of the load")

    if cell.matched:
        cases = [Case(rail.lower(), subckt, cell, rail) for rail in cell.matched]
    elif name == "drt__or3dummy_1":
        reference, found = extracted_cell(extracted, REFERENCE)
        paths.append(found)
        other = cells.cell(REFERENCE)
        netlist.require(reference, other.ports, other.inner)
        cases = [Case("dummy_a", subckt, cell, "A")]
        cases += [Case(f"or3b_{rail.lower()}", reference, other, rail) for rail in other.matched]
    else:
        raise BenchError(f"{name} has no balanced inputs to compare")
    return cases, load, paths


def measure(name, header, path, folder, extracted=EXTRACTED):
    cases, load, paths = plan(name, path, extracted)
    folder = Path(folder)
    (folder / "charge.data").unlink(missing_ok=True)
    spice.run(deck(cases, load, header, paths), folder, "charge")
    data = spice.table(folder / "charge.data", len(cases))
    return charges(data, cases)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python -m dualrail.charge CELL [EXTRACTED]", file=sys.stderr)
        return 2
    try:
        corner = spice.corner()
        found = measure(argv[1], corner["header"], corner["netlist"], corner["folder"],
                        argv[2] if len(argv) == 3 else EXTRACTED)
    except (KeyError, netlist.NetlistError, spice.SpiceError, BenchError) as error:
        print(f"charge {argv[1]}: {error}", file=sys.stderr)
        return 1
    # the charges are printed first, so that a spread that fails still leaves them in the log
    for prefix, charge in found.items():
        for phase in PHASES:
            print(f"q_{phase}_{prefix}_fc = {charge[phase]:.4f}")
    for phase, difference in differences(found).items():
        print(f"difference_{phase}_fc = {difference:.4f}")
    if argv[1] in UNBOUNDED:
        print(f"charge {argv[1]}: no spread, because {UNBOUNDED[argv[1]]}", file=sys.stderr)
        return 0
    try:
        figure, worst = spread(found)
    except BenchError as error:
        print(f"charge {argv[1]}: {error}", file=sys.stderr)
        return 1
    for phase in PHASES:
        print(f"spread_{phase}_pct = {worst[phase]:.4f}")
    print(f"spread_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
