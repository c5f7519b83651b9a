import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dualrail import lef
from dualrail.block import INSERTED

TAP = next(name for name, command in INSERTED.items() if command == "tapcell")
FILL = next(name for name, command in INSERTED.items() if command == "filler_placement")

# a flipped row takes flipped cells, so that the wells of two rows merge
ORIENTATIONS = {"N": {"N", "FN"}, "FS": {"FS", "S"}}


class RoutedError(Exception):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orientation: str
    count: int
    step: int


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orientation: str


@dataclass
class Design:
    name: str
    dbu: int
    die: tuple
    rows: list = field(default_factory=list)
    components: list = field(default_factory=list)
    wire: dict = field(default_factory=dict)


def sections(text, path):
    found = {}
    for match in re.finditer(r"^(COMPONENTS|NETS)\s+(\d+)\s*;(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        found[match.group(1)] = (int(match.group(2)), match.group(3))
    for name in ("COMPONENTS", "NETS"):
        if name not in found:
            raise RoutedError(f"{path}: no {name} section")
    return found


def statements(body):
    return [statement.split() for statement in body.split(";") if statement.strip()]


INTEGER = re.compile(r"-?\d+")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


def closing(words, index, path):
    try:
        return words.index(")", index)
    except ValueError:
        raise RoutedError(f"{path}: unclosed '(' in '{' '.join(words[:2])}'") from None


def components(body, count, path):
    placed = []
    for words in statements(body):
        if words[0] != "-" or len(words) < 3:
            raise RoutedError(f"{path}: unreadable component '{' '.join(words)}'")
        at = [index for index, word in enumerate(words) if word in ("PLACED", "FIXED")]
        if not at or len(words) < at[0] + 6 or words[at[0] + 1] != "(" or words[at[0] + 4] != ")":
            raise RoutedError(f"{path}: component {words[1]} is not placed")
        index = at[0]
        x, y, orientation = words[index + 2], words[index + 3], words[index + 5]
        if not INTEGER.fullmatch(x) or not INTEGER.fullmatch(y) or orientation not in ORIENTS:
            raise RoutedError(f"{path}: component {words[1]} has an unreadable place ( {x} {y} ) {orientation}")
        placed.append(Component(words[1], words[2], int(x), int(y), orientation))
    if len(placed) != count:
        raise RoutedError(f"{path}: COMPONENTS {count} announced, {len(placed)} read")
    return placed


def net_wire(words, path):
    """Length of every routed segment of one net, by layer, in database units. A segment that
    continues past a via is refused, because its layer would be the via's, which is not read."""
    lengths = {}
    layer = previous = None
    after_via = virtual = False
    index = words.index("ROUTED")
    while index < len(words):
        word = words[index]
        if word in ("ROUTED", "NEW", "FIXED", "COVER", "NOSHIELD"):
            if index + 1 >= len(words):
                raise RoutedError(f"{path}: no layer after {word} in net {words[1]}")
            layer = words[index + 1]
            previous = None
            after_via = virtual = False
            index += 2
        elif word == "+":
            if index + 1 < len(words) and words[index + 1] in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
                index += 1
            elif index + 1 < len(words) and words[index + 1] == "SHAPE":
                index += 3
            else:
                break
        elif word == "(":
            end = closing(words, index, path)
            values = words[index + 1:end]
            if len(values) not in (2, 3) or not all(re.fullmatch(r"-?\d+|\*", value) for value in values):
                raise RoutedError(f"{path}: unreadable point ( {' '.join(values)} ) in net {words[1]}")
            if previous is None and "*" in values[:2]:
                raise RoutedError(f"{path}: net {words[1]} starts a route at ( {' '.join(values)} )")
            point = tuple(previous[axis] if values[axis] == "*" else int(values[axis]) for axis in (0, 1))
            if previous is not None and not virtual:
                if after_via:
                    raise RoutedError(f"{path}: net {words[1]} goes on past a via on {layer}")
                if point[0] != previous[0] and point[1] != previous[1]:
                    raise RoutedError(f"{path}: a diagonal segment on {layer} in net {words[1]}")
                lengths[layer] = lengths.get(layer, 0) + abs(point[0] - previous[0]) + abs(point[1] - previous[1])
            previous = point
            virtual = False
            index = end + 1
        elif word == "VIRTUAL":
            virtual = True
            index += 1
        elif word == "RECT":
            index = closing(words, index, path) + 1
        elif word in ("MASK", "TAPERRULE", "STYLE"):
            index += 2
        elif word == "TAPER":
            index += 1
        else:
            if previous is None:
                raise RoutedError(f"{path}: '{word}' before any point in net {words[1]}")
            after_via = True
            index += 2 if index + 1 < len(words) and words[index + 1] in ORIENTS else 1
    return lengths


def wire(body, count, path):
    total = {}
    read = 0
    for words in statements(body):
        if words[0] != "-" or len(words) < 2:
            raise RoutedError(f"{path}: unreadable net '{' '.join(words[:4])}'")
        read += 1
        if "ROUTED" not in words:
            continue
        for layer, length in net_wire(words, path).items():
            total[layer] = total.get(layer, 0) + length
    if read != count:
        raise RoutedError(f"{path}: NETS {count} announced, {read} read")
    return total


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path}: no such DEF")
    text = path.read_text()
    design = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.MULTILINE)
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    die = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.MULTILINE)
    for name, found in (("DESIGN", design), ("UNITS DISTANCE MICRONS", units), ("rectangular DIEAREA", die)):
        if not found:
            raise RoutedError(f"{path}: no {name}")
    result = Design(design.group(1), int(units.group(1)), tuple(int(value) for value in die.groups()))

    for line in text.splitlines():
        if line.startswith("ROW "):
            found = re.match(r"ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;",
                             line)
            if not found:
                raise RoutedError(f"{path}: unreadable row '{line.strip()}'")
            name, site, x, y, orientation, count, step = found.groups()
            if int(step) == 0 or int(count) == 0:
                raise RoutedError(f"{path}: row {name} has no sites")
            result.rows.append(Row(name, site, int(x), int(y), orientation, int(count), int(step)))
    if not result.rows:
        raise RoutedError(f"{path}: no ROW")

    found = sections(text, path)
    result.components = components(found["COMPONENTS"][1], found["COMPONENTS"][0], path)
    result.wire = wire(found["NETS"][1], found["NETS"][0], path)
    return result


def widths(design, lef_dir):
    """Width of each master in sites, from its LEF."""
    sites = {}
    for master in sorted({component.master for component in design.components}):
        try:
            sites[master] = lef.size(Path(lef_dir) / f"{master}.lef", master)[0]
        except lef.LefError as error:
            raise RoutedError(str(error)) from error
    return sites


def coverage(design, sites):
    """Problems with the rows: a site that no cell covers or that two cover, a cell off every row
    or flipped against its row."""
    problems = []
    slots = {}
    for component in design.components:
        row = next((row for row in design.rows if row.y == component.y
                    and row.x <= component.x < row.x + row.count * row.step), None)
        offset = None if row is None else component.x - row.x
        if row is None or offset % row.step:
            problems.append(f"{component.name} ({component.master}) is not on a site of any row")
            continue
        if component.orientation not in ORIENTATIONS.get(row.orientation, set()):
            problems.append(f"{component.name} is placed {component.orientation} in row {row.name} "
                            f"({row.orientation})")
        first = offset // row.step
        for slot in range(first, first + sites[component.master]):
            if not 0 <= slot < row.count:
                problems.append(f"{component.name} runs past the end of row {row.name}")
                break
            slots.setdefault((row.name, slot), []).append(component.name)
    for row in design.rows:
        empty = [slot for slot in range(row.count) if (row.name, slot) not in slots]
        if empty:
            problems.append(f"row {row.name}: {len(empty)} empty sites, the first at site {empty[0]}")
        shared = [slot for slot in range(row.count) if len(slots.get((row.name, slot), [])) > 1]
        if shared:
            names = " ".join(slots[(row.name, shared[0])])
            problems.append(f"row {row.name}: {len(shared)} sites held twice, the first by {names}")
    return problems


def figures(design, sites, site_um, height_um):
    scale = 1.0 / design.dbu
    x0, y0, x1, y1 = design.die
    site_area = site_um * height_um
    core = sum(row.count for row in design.rows) * site_area
    masters = {}
    for component in design.components:
        masters[component.master] = masters.get(component.master, 0) + 1
    logic = {master: count for master, count in masters.items() if master not in (TAP, FILL)}
    logic_area = sum(sites[master] * count for master, count in logic.items()) * site_area
    tap_area = sites.get(TAP, 0) * masters.get(TAP, 0) * site_area
    return {
        "die_width_um": (x1 - x0) * scale,
        "die_height_um": (y1 - y0) * scale,
        "rows": len(design.rows),
        "core_area_um2": core,
        "cells": sum(logic.values()),
        "cell_area_um2": logic_area,
        "taps": masters.get(TAP, 0),
        "fills": masters.get(FILL, 0),
        "utilisation_pct": 100.0 * logic_area / core,
        "utilisation_with_taps_pct": 100.0 * (logic_area + tap_area) / core,
        "wire_um": {layer: length * scale for layer, length in sorted(design.wire.items())},
        "wire_total_um": sum(design.wire.values()) * scale,
        "masters": dict(sorted(masters.items())),
    }


def report(values):
    lines = [f"die {values['die_width_um']:.2f} x {values['die_height_um']:.2f} um, {values['rows']} rows, "
             f"core {values['core_area_um2']:.1f} um2",
             f"{values['cells']} cells of the netlist, {values['cell_area_um2']:.1f} um2, "
             f"utilisation {values['utilisation_pct']:.1f} % ({values['utilisation_with_taps_pct']:.1f} % with "
             f"{values['taps']} taps), {values['fills']} fills",
             "wire " + ", ".join(f"{layer} {length:.1f}" for layer, length in values["wire_um"].items())
             + f", total {values['wire_total_um']:.1f} um",
             "instances " + ", ".join(f"{master} {count}" for master, count in values["masters"].items())]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dualrail.routed",
                                     description="Figures of a routed block, whose rows must be whole.")
    parser.add_argument("def_path", nargs="?", default="build/block/final.def")
    parser.add_argument("--lef-dir", default="build/lef")
    arguments = parser.parse_args(argv)
    try:
        from dualrail import rules
        design = read(arguments.def_path)
        sites = widths(design, arguments.lef_dir)
        problems = coverage(design, sites)
        values = figures(design, sites, rules.get("site"), rules.get("height"))
    except (RoutedError, rules.RuleError) as error:
        print(f"routed: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"routed: {problem}", file=sys.stderr)
    print(report(values))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
