import argparse
import csv
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from dualrail import lef, liberty
from dualrail.cells import CELLS
from dualrail.liberty import LibertyError

LIBERTY = ("lib/drt__tt_025C_1v80.lib", "lib/drt__ss_100C_1v60.lib")
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WRAP = 79

# Every figure is read at index_1[2] and index_2[2] of the delay table of the kit cell that it is set beside, at
# each corner. The library's tables use the nearest kit cell's index, so the point lies inside them (a lookup
# outside fails), and the kit's figure there is a table entry.
POINT = (2, 2)
KIT_PIN = "A"

# kit cells in the comparison that are no cell's nearest
REFERENCES = ("sky130_fd_sc_hd__nand2_1",)


@dataclass(frozen=True)
class Also:
    kits: tuple
    reason: str


# kit cells that the comparison sets beside a cell after its nearest, each at its own point
ALSO = {
    "drt__inv_2": Also(("sky130_fd_sc_hd__inv_1",),
                       "whose devices are about as wide in total as its own (0.65 um n and 1.0 um p against "
                       "0.84 um of each)"),
}

# largest difference in um2 between the area in the Liberty and the LEF, whose sizes are on a 1 nm grid
AREA_TOLERANCE = 1e-4


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Description:
    text: str
    ports: tuple


INVERTER_PORTS = (("A", "inverter input"),
                  ("Y", "inverse of A"),
                  ("VDD", "power rail"),
                  ("VSS", "ground rail"),
                  ("VPB", "body of the p-devices (n-well)"),
                  ("VNB", "body of the n-devices (substrate)"))

DESCRIPTIONS = {
    "drt__tap_1": Description(
        "``drt__tap_1`` ties the n-well to VDD and the substrate to VSS. It contains no transistors and has no "
        "signal pins. It is placed at both ends of every row and between them at the distance that the rule "
        "table derives from the latch-up rules LU.2 and LU.3, because the other cells are tapless. Its own rows "
        "read 1e9 ohm on the netlist of signoff extract, which joins VPB and VNB to nothing, while Magic's own "
        "extraction of the same GDS joins both to their rails (tests/test_ties.py).",
        (("VDD", "power rail, tied to the n-well"),
         ("VSS", "ground rail, tied to the substrate"),
         ("VPB", "n-well, tied to VDD inside the cell"),
         ("VNB", "substrate, tied to VSS inside the cell"))),
    "drt__fill_1": Description(
        "``drt__fill_1`` is one site of rails, n-well, substrate and implants, with no device and no signal pin. "
        "The router fills every empty site of a row with it, because a gap of one to three sites between two "
        "cells would break nwell.2a and a wider one nwell.4 and LU.3. Its VPB and VNB are tied by the taps of "
        "its row.",
        (("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "n-well, joined to the row's n-well"),
         ("VNB", "substrate"))),
    "drt__c2_1": Description(
        "``drt__c2_1`` is a memoryless symmetric C-element. Y is set when A and B are both 1, cleared when both "
        "are 0, and held otherwise. The inner node n, which is Y inverted, is pulled by the majority of A, B "
        "and Y through two mirrored branches in each network, and an output inverter drives Y. Each mid node "
        "of a branch has a Z-removal device that joins it to n while its rail-side input turns the branch "
        "off, so no inner node floats in any state that the protocol reaches. The network is identical under "
        "the exchange of A and B.",
        (("A", "C-element input, interchangeable with B"),
         ("B", "C-element input, interchangeable with A"),
         ("Y", "1 when A and B are both 1, 0 when both are 0, held otherwise"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-devices (n-well)"),
         ("VNB", "body of the n-devices (substrate)"))),
    "drt__nor2b_1": Description(
        "``drt__nor2b_1`` is a NOR2 that is balanced under the exchange of A and B. Its pull-up is two stacks in "
        "parallel, A over B and B over A, and its pull-down is two devices in parallel. The mid nodes of the "
        "stacks float only when A and B are both 1, which the dual-rail protocol never presents because its "
        "inputs come from C-elements that never fire together. The row charge_nor2b has no figure and stands in "
        "signoff/pending, because the evaluation phase's mean charge is below zero (the design review, "
        "finding 39).",
        (("A", "NOR input, interchangeable with B"),
         ("B", "NOR input, interchangeable with A"),
         ("Y", "NOR of A and B"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-devices (n-well)"),
         ("VNB", "body of the n-devices (substrate)"))),
    "drt__or3b_1": Description(
        "``drt__or3b_1`` is a balanced NOR3 followed by an inverter, drawn as one cell. The pull-up of the NOR3 "
        "is a symmetric lattice of 12 p-devices in which every path from VDD to the inner node n passes a "
        "device of each input, so the network is identical under every permutation of A, B and C. Its inner "
        "nodes float only when two or more inputs are 1, which the dual-rail protocol never presents.",
        (("A", "OR input, interchangeable with B and C"),
         ("B", "OR input, interchangeable with A and C"),
         ("C", "OR input, interchangeable with A and B"),
         ("Y", "OR of A, B and C"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-devices (n-well)"),
         ("VNB", "body of the n-devices (substrate)"))),
    "drt__nor3b_1": Description(
        "``drt__nor3b_1`` is a NOR3 that is balanced under every permutation of A, B and C. Its pull-up is the "
        "p-lattice of ``drt__or3b_1``. Three devices gated by A, B and C lead from VDD to nodes of their own, six "
        "devices join these nodes to the pair nodes pab, pbc and pca, and three devices join each pair node to Y "
        "through the remaining input, 12 p-devices in all. Every path from VDD to Y passes a device of each "
        "input. The pull-down is three devices in parallel. The inner nodes float only when two or more inputs "
        "are 1, which the dual-rail protocol never presents. The row charge_nor3b is not met and stands in "
        "signoff/pending: no node rises in the evaluation phase, which draws only crowbar and coupling charge, "
        "and B's lattice couplings cost more there than A's and C's (the design review, finding 44).",
        (("A", "NOR input, interchangeable with B and C"),
         ("B", "NOR input, interchangeable with A and C"),
         ("C", "NOR input, interchangeable with A and B"),
         ("Y", "NOR of A, B and C"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-devices (n-well)"),
         ("VNB", "body of the n-devices (substrate)"))),
    "drt__inv_1": Description(
        "``drt__inv_1`` is an inverter of one n-device and one p-device, both of the least width. It has no "
        "inner node, so the memoryless bench has no node to compare in it.",
        INVERTER_PORTS),
    "drt__inv_2": Description(
        "``drt__inv_2`` is an inverter of twice the drive of ``drt__inv_1``. Each of its devices is folded into "
        "two fingers that are stacked in the cell's height. It has no inner node, so the memoryless bench has no "
        "node to compare in it.",
        INVERTER_PORTS),
    "drt__tiehi_1": Description(
        "``drt__tiehi_1`` holds HI at VDD. HI is driven by a p-device whose gate, the inner node lo, is held at "
        "VSS by an n-device gated by HI. The cell has a single state, in which lo rests at VSS, and no history, "
        "so the memoryless bench has nothing to compare in it. Every junction of the cell is unbiased in that "
        "state and the models have no gate current, so its leakage is zero within the simulator's current "
        "tolerance.",
        (("HI", "constant 1"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-device (n-well)"),
         ("VNB", "body of the n-device (substrate)"))),
    "drt__tielo_1": Description(
        "``drt__tielo_1`` holds LO at VSS. LO is driven by an n-device whose gate, the inner node hi, is held at "
        "VDD by a p-device gated by LO. The cell has a single state, in which hi rests at VDD, and no history, "
        "so the memoryless bench has nothing to compare in it. Every junction of the cell is unbiased in that "
        "state and the models have no gate current, so its leakage is zero within the simulator's current "
        "tolerance.",
        (("LO", "constant 0"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-device (n-well)"),
         ("VNB", "body of the n-device (substrate)"))),
    "drt__or3dummy_1": Description(
        "``drt__or3dummy_1`` balances the y0 path of a slice against the y1 path. It contains exactly the network "
        "of ``drt__or3b_1``, but its inputs B and C are not ports. Each is driven by a copy of the C2 output "
        "stage whose input is held high by the cell's own tie device, so both rest low and each sees the same "
        "drain junctions as an input driven by a resting C2. Y follows A.",
        (("A", "OR input, the only one that is a port"),
         ("Y", "equal to A"),
         ("VDD", "power rail"),
         ("VSS", "ground rail"),
         ("VPB", "body of the p-devices (n-well)"),
         ("VNB", "body of the n-devices (substrate)"))),
}


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Arc:
    source: str
    target: str
    rise_when: str
    fall_when: str
    rise: float = None
    fall: float = None
    energy: float = None


@dataclass(frozen=True)
class Corner:
    name: str
    path: Path
    library: liberty.Group
    kit_path: Path


# inputs

def nearest(cell):
    """The nearest kit cell, none for a cell without logic or without inputs."""
    return CELLS[cell].kit if cell in CELLS else None


def beside(cell):
    """Kit cells that the comparison sets beside a cell, its nearest first."""
    kit = nearest(cell)
    if not kit:
        return ()
    return (kit,) + (ALSO[cell].kits if cell in ALSO else ())


def units(library, path):
    """Refuses a library whose units differ from the kit's, in which every figure below is read."""
    expected = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
    for key, value in expected.items():
        if library.attributes.get(key) != value:
            raise DatasheetError(f"{path}: {key} is {library.attributes.get(key)!r}, expected {value!r}")
    loads = [arguments for name, arguments in library.complex if name == "capacitive_load_unit"]
    if len(loads) != 1 or len(loads[0]) != 2 or loads[0][1].lower() != "pf" or float(loads[0][0]) != 1:
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")


def read_corner(path, pdk_root):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such Liberty file")
    try:
        library = liberty.parse(path.read_text())
        corner = library.one("operating_conditions").name
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    units(library, path)
    return Corner(corner, path, library, Path(pdk_root) / KIT_LIBERTY.format(corner=corner))


@lru_cache(maxsize=None)
def kit_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no kit Liberty at this corner")
    library = liberty.parse(liberty.cell_text(path, name))
    units(library, path)
    return library.one("cell", name)


def find_cell(corner, name):
    found = [cell for cell in corner.library.all("cell") if cell.name == name]
    if len(found) != 1:
        raise DatasheetError(f"{corner.path}: {len(found)} cells named {name}, expected one")
    return found[0]


def transistors(path, cell):
    """M lines of the cell's subcircuit in its schematic."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such schematic")
    count, inside = 0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and keyword == ".ends":
            return count
        elif inside and keyword.startswith("m"):
            count += 1
    raise DatasheetError(f"{path}: no complete .SUBCKT {cell}")


@dataclass(frozen=True)
class Value:
    value: str
    unit: str
    line: int


def read_values(path):
    """Rows of signoff's spec/values.csv, by (row, netlist, where)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    lines = path.read_text().splitlines()
    if not lines or [field.strip() for field in lines[0].split(",")] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not row or not where or not netlist or not finite:
            raise DatasheetError(f"{path} line {number}: unreadable row {','.join(fields)!r}")
        key = (row, netlist, where)
        if key in values:
            raise DatasheetError(f"{path} line {number}: row {row} at {where} on the {netlist} netlist "
                                 f"is also on line {values[key].line}")
        values[key] = Value(value, unit, number)
    return values


def tag(cell):
    match = re.fullmatch(r"drt__(\w+?)_\d+", cell)
    if not match:
        raise DatasheetError(f"{cell} is not named drt__NAME_DRIVE")
    return match.group(1)


def bench_rows(values, cell, corners):
    """The cell's own rows, named BENCH_TAG, as {(row, netlist): {corner: Value}} in file order."""
    suffix = "_" + tag(cell)
    rows = {}
    for (row, netlist, where), value in sorted(values.items(), key=lambda item: item[1].line):
        if not row.endswith(suffix):
            continue
        if where not in corners:
            raise DatasheetError(f"values.csv line {value.line}: row {row} is at {where}, "
                                 f"which is not a corner of the Liberty files")
        rows.setdefault((row, netlist), {})[where] = value
    return rows


# figures

def lookup_slew(table, slew):
    """Linear value of a 1-d table, such as an input pin's power, at one slew inside its index."""
    slews = table.values("index_1")[0]
    values = table.values("values")[0]
    if len(slews) != len(values):
        raise DatasheetError(f"{table.kind}: {len(slews)} slews and {len(values)} values")
    if not slews[0] <= slew <= slews[-1]:
        raise DatasheetError(f"slew {slew} lies outside the table's index")
    for low in range(len(slews) - 1):
        if slews[low] <= slew <= slews[low + 1]:
            share = (slew - slews[low]) / (slews[low + 1] - slews[low])
            return values[low] * (1 - share) + values[low + 1] * share
    return values[0]


def output_pins(cell):
    return [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]


def output_pin(cell):
    outputs = output_pins(cell)
    if len(outputs) != 1:
        raise DatasheetError(f"{cell.name}: {len(outputs)} output pins, expected one")
    return outputs[0]


def first_timing(cell, pin):
    for timing in output_pin(cell).all("timing"):
        if timing.attributes.get("related_pin") == pin:
            return timing
    raise DatasheetError(f"{cell.name}: no timing related to pin {pin}")


def point(kit):
    """Slew and load of the stated index entries, from the kit cell's first delay table of pin A."""
    table = first_timing(kit, KIT_PIN).one("cell_rise")
    slews, loads = table.values("index_1")[0], table.values("index_2")[0]
    if len(slews) <= POINT[0] or len(loads) <= POINT[1]:
        raise DatasheetError(f"{kit.name}: its delay index is shorter than entry {POINT}")
    return Point(slews[POINT[0]], loads[POINT[1]])


def power_group(pin, related, when):
    """The internal power of an output arc: the group of the same condition, else one that has none."""
    groups = [group for group in pin.all("internal_power") if group.attributes.get("related_pin") == related]
    for condition in (when, None):
        found = [group for group in groups if group.attributes.get("when") == condition]
        if found:
            return found[0]
    return None


def edge_energy(cell, pin, related, when, kind, at):
    group = power_group(pin, related, when)
    tables = group.all(kind) if group else []
    if len(tables) != 1:
        raise DatasheetError(f"{cell.name}: no {kind} table for {related} to {pin.name} when {when or 'any'}")
    return liberty.lookup(tables[0], at.slew, at.load)


def timing_arcs(cell, at):
    """One arc for each timing group of the output, in file order."""
    pin = output_pin(cell)
    arcs = []
    for timing in pin.all("timing"):
        related = timing.get("related_pin")
        when = timing.attributes.get("when")
        figures = {}
        energy = 0.0
        for edge, kind in (("rise", "rise_power"), ("fall", "fall_power")):
            tables = timing.all(f"cell_{edge}")
            if tables:
                figures[edge] = liberty.lookup(tables[0], at.slew, at.load)
                energy += edge_energy(cell, pin, related, when, kind, at)
        if not figures:
            raise DatasheetError(f"{cell.name}: timing from {related} when {when or 'any'} has no delay table")
        arcs.append(Arc(related, pin.name, when, when, energy=energy, **figures))
    return arcs


def input_arcs(cell, at):
    """Energy of each input that moves alone, where the Liberty gives it a condition."""
    arcs = []
    for pin in cell.all("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        for group in pin.all("internal_power"):
            when = group.attributes.get("when")
            if when is None:
                continue
            energy = sum(lookup_slew(table, at.slew) for kind in ("rise_power", "fall_power")
                         for table in group.all(kind))
            arcs.append(Arc(pin.name, None, when, when, energy=energy))
    return arcs


def pin_arc(cell, pin, at):
    """Rise and fall from one input: the first timing group of each edge, and the energy of those edges."""
    output = output_pin(cell)
    figures = {}
    conditions = {}
    energy = 0.0
    for edge, kind in (("rise", "rise_power"), ("fall", "fall_power")):
        for timing in output.all("timing"):
            tables = timing.all(f"cell_{edge}")
            if timing.attributes.get("related_pin") == pin and tables:
                when = timing.attributes.get("when")
                figures[edge] = liberty.lookup(tables[0], at.slew, at.load)
                conditions[edge] = when
                energy += edge_energy(cell, output, pin, when, kind, at)
                break
        else:
            raise DatasheetError(f"{cell.name}: no cell_{edge} table from pin {pin}")
    return Arc(pin, output.name, conditions["rise"], conditions["fall"], energy=energy, **figures)


def leakage(cell):
    """(condition, nW) of every state, and their mean; the cell's own figure where it has no states."""
    states = [(group.attributes.get("when"), float(group.get("value"))) for group in cell.all("leakage_power")]
    if states:
        return states, sum(value for _, value in states) / len(states)
    if "cell_leakage_power" in cell.attributes:
        return [], float(cell.get("cell_leakage_power"))
    raise DatasheetError(f"{cell.name}: no leakage")


# text

def literal(text):
    return f"``{text}``"


def paragraph(text):
    return textwrap.wrap(text, WRAP, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: auto", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def picoseconds(value):
    return "n/a" if value is None else f"{value * 1e3:.1f}"


def femto(value):
    return "n/a" if value is None else f"{value * 1e3:.2f}"


def femtofarads(value):
    return f"{value * 1e3:.3f}"


def nanowatts(value):
    return "n/a" if value is None else f"{value:#.3g}"


def ordinal(index):
    return ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")[index]


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def condition(arc):
    if arc.rise_when == arc.fall_when:
        return literal(arc.rise_when) if arc.rise_when else "none"
    return " / ".join(literal(when) if when else "none" for when in (arc.rise_when, arc.fall_when))


def point_text(kit, points):
    spans = [f"{points[name].slew * 1e3:.1f} ps and {points[name].load * 1e3:.2f} fF at {literal(name)}"
             for name in points]
    return (f"Delay and energy are read at an input slew and output load of {' and '.join(spans)}, the "
            f"{ordinal(POINT[0])} slew and the {ordinal(POINT[1])} load of the index of {literal(kit)} at that "
            f"corner.")


def kit_notes(kits):
    """How the kit cells are read: each on its first timing group from pin A, with that group's condition."""
    conditions = {}
    for kit in kits:
        conditions.setdefault(first_timing(kit, KIT_PIN).attributes.get("when"), []).append(kit)
    sentences = []
    for when, group in conditions.items():
        arcs = listing([f"{literal(kit.name)} from {KIT_PIN} to {output_pin(kit).name}" for kit in group])
        if len(group) == 1:
            holds = f"which holds under {literal(when)}" if when else "which carries no condition"
        else:
            holds = f"each of which holds under {literal(when)}" if when else "none of which carries a condition"
        sentences.append(f"The kit's figures are those of the first timing group of {arcs}, {holds}.")
    return " ".join(sentences)


COMPARE_HEADER = ["cell", "corner", "condition", "slew (ps)", "load (fF)", "area (um2)", "rise (ps)",
                  "fall (ps)", "energy (fJ)"]


def compare_row(cell, corner, at):
    arc = pin_arc(cell, KIT_PIN, at)
    return [literal(cell.name), corner, condition(arc), f"{at.slew * 1e3:.1f}", f"{at.load * 1e3:.2f}",
            f"{float(cell.get('area')):.3f}", picoseconds(arc.rise), picoseconds(arc.fall), femto(arc.energy)]


def compare_rows(cell, kit, corners):
    """Our cell and its kit cell at each corner, both at the kit cell's point."""
    rows = []
    for corner in corners:
        theirs = kit_cell(corner.kit_path, kit)
        at = point(theirs)
        rows.append(compare_row(find_cell(corner, cell), corner.name, at))
        rows.append(compare_row(theirs, corner.name, at))
    return rows


# pages

def ports_section(cell, description, library_cell, path):
    pins = {pin.name: pin for pin in library_cell.all("pin")}
    supplies = [pin.name for pin in library_cell.all("pg_pin")]
    described = [name for name, _ in description.ports]
    if sorted(described) != sorted(list(pins) + supplies):
        raise DatasheetError(f"{path}: {cell} has pins {' '.join(list(pins) + supplies)}, "
                             f"its description {' '.join(described)}")
    rows = [[name, pins[name].get("direction") if name in pins else "supply", role]
            for name, role in description.ports]
    return table(["port", "direction", "function"], rows)


def size_section(cell, corners, groups, root, run):
    sites, width, height = lef.size(root / "lef" / f"{cell}.lef", cell)
    area = width * height
    for corner in corners:
        listed = float(groups[corner.name].get("area"))
        if abs(listed - area) > AREA_TOLERANCE:
            raise DatasheetError(f"{corner.path}: {cell} has area {listed} um2, its LEF {area:.4f} um2")
    count = transistors(root / "cells" / f"{cell}.cdl", cell)
    lines = heading("Size", "-")
    lines += table(["item", "value"], [
        ["transistors", str(count)],
        ["width", f"{sites} {'site' if sites == 1 else 'sites'}, {width:.2f} um"],
        ["height", f"{height:.2f} um"],
        ["area", f"{area:.3f} um2"],
    ])
    return lines + paragraph(f"Run: {run}.")


def capacitance_section(inputs, corners, groups, run):
    rows = []
    for pin in inputs:
        for corner in corners:
            group = groups[corner.name].one("pin", pin)
            rows.append([pin, corner.name] + [femtofarads(float(group.get(key))) for key in
                                              ("capacitance", "rise_capacitance", "fall_capacitance")])
    lines = heading("Input capacitance", "-")
    lines += table(["pin", "corner", "capacitance (fF)", "rise (fF)", "fall (fF)"], rows)
    return lines + paragraph(f"Run: {run}.")


def timing_sections(cell, kit, corners, groups, run):
    kits = {corner.name: kit_cell(corner.kit_path, kit) for corner in corners}
    points = {name: point(group) for name, group in kits.items()}

    lines = heading("Delay and energy", "-")
    lines += paragraph(point_text(kit, points) + " Energy is the internal energy of the output edges of an arc, "
                       "rise and fall added where the arc has both. An arc without an output is an input that "
                       "moves alone, and its energy is that of the input's rise and fall.")
    rows = []
    for corner in corners:
        at = points[corner.name]
        for arc in timing_arcs(groups[corner.name], at) + input_arcs(groups[corner.name], at):
            rows.append([arc.source, arc.target or "none", condition(arc), corner.name,
                         picoseconds(arc.rise), picoseconds(arc.fall), femto(arc.energy)])
    lines += table(["from", "to", "condition", "corner", "rise (ps)", "fall (ps)", "energy (fJ)"], rows)
    lines += paragraph(f"Run: {run}.")

    lines += heading("Nearest kit cell", "-")
    lines += paragraph(f"The nearest cell of sky130_fd_sc_hd is {literal(kit)}. Its figures come from the kit's "
                       f"own Liberty of each corner, at the point above. {kit_notes([kits[corners[0].name]])} "
                       f"The figures of {literal(cell)} are those of its arcs from {KIT_PIN}.")
    lines += table(COMPARE_HEADER, compare_rows(cell, kit, corners))
    return lines + paragraph(f"Run: {run}.")


LEVELS = {"1": "VDD", "0": "VSS"}


def level_section(cell, corners, groups, run):
    """The rail that each output of a cell without inputs rests at, from its Liberty function."""
    rows = []
    for pin in output_pins(groups[corners[0].name]):
        functions = {corner.name: groups[corner.name].one("pin", pin.name).attributes.get("function")
                     for corner in corners}
        found = set(functions.values())
        if len(found) != 1:
            raise DatasheetError(f"{cell}: output {pin.name} has the functions "
                                 f"{listing([repr(function) for function in functions.values()])} at its corners")
        function = found.pop()
        if function not in LEVELS:
            raise DatasheetError(f"{cell}: output {pin.name} has the function {function!r}, expected 1 or 0")
        rows.append([pin.name, literal(function), LEVELS[function]])
    lines = heading("Output level", "-")
    lines += table(["pin", "function", "level"], rows)
    return lines + paragraph(f"Run: {run}.")


def leakage_section(corners, groups, run):
    states = {}
    means = {}
    for corner in corners:
        found, means[corner.name] = leakage(groups[corner.name])
        for when, value in found:
            states.setdefault(when, {})[corner.name] = value
    rows = [[literal(when) if when else "any"] + [nanowatts(by_corner.get(corner.name)) for corner in corners]
            for when, by_corner in states.items()]
    rows.append(["mean of the states" if states else "any state"] +
                [nanowatts(means[corner.name]) for corner in corners])
    lines = heading("Leakage", "-")
    lines += table(["state"] + [f"{corner.name} (nW)" for corner in corners], rows)
    return lines + paragraph(f"Run: {run}.")


def bench_section(cell, corners, values, run):
    lines = heading("Own benches", "-")
    found = bench_rows(values, cell, [corner.name for corner in corners])
    if not found:
        return lines + paragraph(f"No own bench covers {literal(cell)}.")
    rows = []
    for (row, netlist), by_corner in found.items():
        unit = next(iter(by_corner.values())).unit
        rows.append([literal(row), unit, netlist] +
                    [by_corner[corner.name].value if corner.name in by_corner else "n/a" for corner in corners])
    lines += table(["row", "unit", "netlist"] + [corner.name for corner in corners], rows)
    return lines + paragraph(f"Run: {run}.")


def views_section(cell, liberty_paths):
    lines = heading("Views", "-")
    return lines + table(["view", "file"], [
        ["schematic", literal(f"cells/{cell}.cdl")],
        ["layout", literal(f"layout/cells/{cell}.tcl")],
        ["LEF", literal(f"lef/{cell}.lef")],
        ["Liberty", ", ".join(literal(path) for path in liberty_paths)],
        ["Verilog", literal(f"verilog/{cell}.v")],
    ])


def page(cell, corners, values, run, root, liberty_paths):
    description = DESCRIPTIONS[cell]
    groups = {corner.name: find_cell(corner, cell) for corner in corners}
    first = groups[corners[0].name]
    inputs = [pin.name for pin in first.all("pin") if pin.attributes.get("direction") == "input"]

    lines = [".. generated by dualrail.datasheet from the Liberty, LEF, schematic and spec/values.csv", ""]
    lines += heading(cell, "=")
    lines += paragraph(description.text)
    lines += ports_section(cell, description, first, corners[0].path)
    lines += [f".. image:: {cell}.png", f"   :alt: layout of {cell}", ""]
    lines += paragraph(f"Layout of the {run}.")
    lines += size_section(cell, corners, groups, Path(root), run)
    if inputs:
        lines += capacitance_section(inputs, corners, groups, run)
    elif output_pins(first):
        lines += level_section(cell, corners, groups, run)
    if inputs and nearest(cell):
        lines += timing_sections(cell, nearest(cell), corners, groups, run)
    lines += leakage_section(corners, groups, run)
    lines += bench_section(cell, corners, values, run)
    lines += views_section(cell, liberty_paths)
    return "\n".join(lines).rstrip("\n") + "\n"


def comparison(cells, corners, run, liberty_paths):
    compared = [cell for cell in cells if nearest(cell)]
    kits = list(dict.fromkeys(kit for cell in compared for kit in beside(cell)))
    references = [kit for kit in REFERENCES if kit not in kits]
    notes = kit_notes([kit_cell(corners[0].kit_path, kit) for kit in kits + references])

    lines = [".. generated by dualrail.datasheet from the Liberty and the kit's own Liberty", ""]
    lines += heading("Comparison with sky130_fd_sc_hd", "=")
    intro = (f"Each cell of the library is followed by its nearest cell of sky130_fd_sc_hd, whose figures come "
             f"from the kit's own Liberty at the same corner. Both are read at the same point, the "
             f"{ordinal(POINT[0])} slew and the {ordinal(POINT[1])} load of the kit cell's index at that corner, on "
             f"the arc from input {KIT_PIN}. Where a cell's rise and fall are measured under different conditions, "
             f"both are given, rise first.")
    for cell in compared:
        if cell in ALSO:
            kits_also = ALSO[cell].kits
            which = "that kit cell" if len(kits_also) == 1 else "each kit cell"
            intro += (f" {literal(cell)} is also set beside {listing([literal(kit) for kit in kits_also])}, "
                      f"{ALSO[cell].reason}, at the point of {which}.")
    lines += paragraph(f"{intro} {notes}")
    sources = f"The figures of the library come from {listing([literal(path) for path in liberty_paths])}."
    if references:
        sources = (f"{listing([literal(kit) for kit in references])} {'are' if len(references) > 1 else 'is'} "
                   f"given for reference. {sources}")
    lines += paragraph(sources)

    rows = []
    for cell in compared:
        for kit in beside(cell):
            rows += compare_rows(cell, kit, corners)
    for kit in references:
        for corner in corners:
            group = kit_cell(corner.kit_path, kit)
            rows.append(compare_row(group, corner.name, point(group)))
    lines += table(COMPARE_HEADER, rows)
    lines += paragraph(f"Run: {run}.")
    return "\n".join(lines).rstrip("\n") + "\n"


def write(run, values_path, out, liberty_paths=LIBERTY, cells=None, root=".", pdk_root=None):
    """Every page and the comparison, written into out; the paths of the files written."""
    cells = list(DESCRIPTIONS) if cells is None else list(cells)
    unknown = [cell for cell in cells if cell not in DESCRIPTIONS]
    if unknown:
        raise DatasheetError(f"no description of {' '.join(unknown)} in dualrail/datasheet.py")
    if not run.strip():
        raise DatasheetError("the run name is empty")
    run = run.strip().rstrip(".")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")

    corners = [read_corner(path, pdk_root) for path in liberty_paths]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise DatasheetError(f"the Liberty files share a corner: {' '.join(names)}")
    for corner in corners:
        undescribed = [cell.name for cell in corner.library.all("cell") if cell.name not in DESCRIPTIONS]
        if undescribed:
            raise DatasheetError(f"{corner.path}: no description of {' '.join(undescribed)} in dualrail/datasheet.py")
    values = read_values(values_path)

    # every page is made before any is written, so a failure leaves no partial set
    pages = {f"{cell}.rst": page(cell, corners, values, run, Path(root), liberty_paths) for cell in cells}
    pages["compare.rst"] = comparison(cells, corners, run, liberty_paths)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in pages.items():
        (out / name).write_text(text)
    return [out / name for name in pages]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dualrail.datasheet",
                                     description="Datasheets of the cells and their comparison with the kit.")
    parser.add_argument("--run", required=True, help="the run that made the figures, printed under each table")
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--out", required=True, help="folder for CELL.rst and compare.rst")
    parser.add_argument("--liberty", nargs="+", default=list(LIBERTY), help="one Liberty file for each corner")
    parser.add_argument("--cells", nargs="+", help="cells to write, by default every described cell")
    parser.add_argument("--root", default=".", help="project root, which holds lef/ and cells/")
    arguments = parser.parse_args(argv)
    try:
        written = write(arguments.run, arguments.values, arguments.out, arguments.liberty, arguments.cells,
                        arguments.root)
    except (DatasheetError, LibertyError, lef.LefError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
