import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from itertools import product
from pathlib import Path

from dualrail import liberty
from dualrail.liberty import LibertyError

SUPPLIES = (("VDD", "supply1"), ("VSS", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))
POINT = 2  # index_1[2] and index_2[2]: the third input slew and the third output load
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>"}
TIME_UNITS = {"ns": Decimal(1), "ps": Decimal("0.001")}
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01](?![\w.]))|([!'&*|+^()]))")
STARTS_FACTOR = re.compile(r"\s*(?:[A-Za-z_01(!])")


# functions

def parse_function(text, names):
    """Tree of a Liberty function: ("pin", name), ("const", 0 or 1), ("not", tree) or (op, [trees]).

    Inversion binds tightest, then XOR, then AND, then OR; juxtaposed factors are ANDed.
    """
    position = 0

    def peek():
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            return None if not text[position:].strip() else "?"
        return match.group(match.lastindex)

    def take():
        nonlocal position
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"function \"{text}\": unreadable at {text[position:].strip()!r}")
        position = match.end()
        return match.lastindex, match.group(match.lastindex)

    def chain(kind, operators, operand, implicit=False):
        terms = [operand()]
        while peek() in operators or (implicit and STARTS_FACTOR.match(text, position) and peek() not in (None, "?")):
            if peek() in operators:
                take()
            terms.append(operand())
        return terms[0] if len(terms) == 1 else (kind, terms)

    def either():
        return chain("or", ("|", "+"), both)

    def both():
        return chain("and", ("&", "*"), exclusive, implicit=True)

    def exclusive():
        return chain("xor", ("^",), inverse)

    def inverse():
        if peek() == "!":
            take()
            return ("not", inverse())
        tree = primary()
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    def primary():
        if peek() is None:
            raise LibertyError(f"function \"{text}\" ends where an operand is expected")
        kind, word = take()
        if kind == 1:
            if word not in names:
                raise LibertyError(f"function \"{text}\" names {word}, which is not a pin of the cell")
            return ("pin", word)
        if kind == 2:
            return ("const", int(word))
        if word == "(":
            tree = either()
            if peek() != ")":
                raise LibertyError(f"function \"{text}\" has an unclosed parenthesis")
            take()
            return tree
        raise LibertyError(f"function \"{text}\" has {word!r} where an operand is expected")

    tree = either()
    if peek() is not None:
        raise LibertyError(f"function \"{text}\": unexpected {text[position:].strip()!r}")
    return flatten(tree)


def flatten(tree):
    if tree[0] == "not":
        inner = flatten(tree[1])
        return inner[1] if inner[0] == "not" else ("not", inner)
    if tree[0] in ("and", "or", "xor"):
        terms = []
        for term in map(flatten, tree[1]):
            terms += term[1] if term[0] == tree[0] else [term]
        return (tree[0], terms)
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    values = [evaluate(term, levels) for term in tree[1]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


# gates

@dataclass
class Gates:
    lines: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)

    def add(self, primitive, output, inputs):
        count = self.counts.get(primitive, 0)
        self.counts[primitive] = count + 1
        instance = f"{primitive}{count}"
        if output is None:
            output = f"{instance}_out"
            self.wires.append(output)
        self.lines.append(f"{primitive} {instance} ({', '.join([output, *inputs])});")
        return output

    def net(self, tree, output=None):
        """The net that carries tree, driving output if one is given."""
        kind = tree[0]
        if kind in ("pin", "const"):
            source = tree[1] if kind == "pin" else f"1'b{tree[1]}"
            return source if output is None else self.add("buf", output, [source])
        if kind == "not":
            inner = tree[1]
            if inner[0] in ("and", "or", "xor"):
                primitive = {"and": "nand", "or": "nor", "xor": "xnor"}[inner[0]]
                return self.add(primitive, output, [self.net(term) for term in inner[1]])
            return self.add("not", output, [self.net(inner)])
        return self.add(kind, output, [self.net(term) for term in tree[1]])


# state tables

@dataclass
class StateTable:
    inputs: list
    node: str
    rows: list  # (input sets, state set, next symbol)

    def next(self, levels, state):
        """Next state for 0/1 inputs and state: 0, 1 or None where the table leaves it unknown."""
        found = set()
        for inputs, states, symbol in self.rows:
            if state in states and all(levels[name] in allowed for name, allowed in zip(self.inputs, inputs)):
                found.add(state if symbol == "N" else {"L": 0, "H": 1}.get(symbol))
        if len(found) > 1:
            raise LibertyError(f"statetable of {self.node}: rows for {levels} and state {state} disagree")
        return found.pop() if found else None

    def settle(self, levels, state):
        for _ in range(4):
            following = self.next(levels, state)
            if following is None or following == state:
                return state
            state = following
        return state


LEVEL_SYMBOLS = {"L": {0}, "H": {1}, "-": {0, 1}, "L/H": {0, 1}, "H/L": {0, 1}}


def state_table(cell):
    groups = cell.all("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"cell {cell.name}: {len(groups)} statetables, only one is supported")
    arguments = [argument.strip() for argument in groups[0].name.split(",")]
    if len(arguments) != 2:
        raise LibertyError(f"cell {cell.name}: statetable ({groups[0].name}) needs its inputs and its node")
    inputs, nodes = arguments[0].split(), arguments[1].split()
    if len(nodes) != 1:
        raise LibertyError(f"cell {cell.name}: statetable has {len(nodes)} nodes, only one is supported")
    rows = []
    for row in groups[0].get("table").replace("\\\n", " ").split(","):
        fields = [part.split() for part in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise LibertyError(f"cell {cell.name}: statetable row {row.strip()!r} does not fit ({groups[0].name})")
        symbols = fields[0] + fields[1]
        if any(symbol not in LEVEL_SYMBOLS for symbol in symbols) or fields[2][0] not in ("L", "H", "N", "X", "-"):
            raise LibertyError(f"cell {cell.name}: statetable row {row.strip()!r} is not level-sensitive "
                               "(only L H - L/H H/L, and L H N X - as next state)")
        rows.append(([LEVEL_SYMBOLS[symbol] for symbol in fields[0]], LEVEL_SYMBOLS[fields[1][0]], fields[2][0]))
    return StateTable(inputs, nodes[0], rows)


def udp_rows(table):
    """Rows of a sequential UDP: every input and state in 0, 1 or x whose next state is certain, as few ? rows."""
    width = len(table.inputs) + 1
    resolutions = {"0": (0,), "1": (1,), "x": (0, 1)}
    certain = {}
    for word in product("01x", repeat=width):
        outcomes = set()
        for levels in product(*(resolutions[symbol] for symbol in word)):
            outcomes.add(table.next(dict(zip(table.inputs, levels)), levels[-1]))
        if len(outcomes) == 1 and None not in outcomes:
            certain[word] = outcomes.pop()

    def expansions(cube):
        return product(*("01x" if symbol == "?" else symbol for symbol in cube))

    cubes = []
    for cube in product("01x?", repeat=width):
        outcomes = {certain.get(word) for word in expansions(cube)}
        if len(outcomes) == 1 and None not in outcomes:
            cubes.append((cube, outcomes.pop()))
    primes = [(cube, value) for cube, value in cubes
              if not any(other != cube and all(a == "?" or a == b for a, b in zip(other, cube)) for other, _ in cubes)]
    chosen, covered = [], set()
    for cube, value in sorted(primes, key=lambda prime: (-prime[1], -prime[0].count("?"), prime[0])):
        words = set(expansions(cube))
        if not words <= covered:
            chosen.append((cube, value))
            covered |= words
    return chosen


def udp_name(cell_name):
    return re.sub(r"_\d+$", "", cell_name) + "_udp"


def udp_text(name, table):
    widths = [len(column) for column in table.inputs]
    header = "  ".join(table.inputs)
    # the guard lets every drive of a cell share one primitive when all models are read together
    lines = [
        f"`ifndef {name.upper()}_V",
        f"`define {name.upper()}_V",
        f"primitive {name} ({table.node}, {', '.join(table.inputs)});",
        f"    output {table.node};",
        f"    input {', '.join(table.inputs)};",
        f"    reg {table.node};",
        "",
        "    table",
        f"    // {header} : {table.node} : {table.node}+",
    ]
    for cube, value in udp_rows(table):
        inputs = "  ".join(symbol.ljust(width) for symbol, width in zip(cube, widths))
        lines.append(f"       {inputs} : {cube[-1].ljust(len(table.node))} : {value} ;")
    lines += ["    endtable", "endprimitive", "`endif"]
    return "\n".join(lines)


# timing

def number(value, scale=Decimal(1)):
    return format((Decimal(repr(float(value))) * scale).normalize(), "f")


def time_scale(library):
    unit = library.attributes.get("time_unit", "1ns")
    match = re.fullmatch(r"\s*(1|10|100)\s*(ns|ps)\s*", unit)
    if not match:
        raise LibertyError(f"library {library.name}: time_unit {unit!r} is not 1, 10 or 100 ns or ps")
    return Decimal(match[1]) * TIME_UNITS[match[2]]


def load_unit(library):
    found = [arguments for name, arguments in library.complex if name == "capacitive_load_unit"]
    if not found or len(found[0]) != 2:
        return ""
    count, name = found[0]
    name = {"pf": "pF", "ff": "fF"}.get(name.lower(), name)
    return f" {name}" if float(count) == 1 else f" x {number(count)} {name}"


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    value: float


def table_point(library, cell, timing, kind):
    """The entry of a cell_rise or cell_fall table at index_1[2] and index_2[2]."""
    tables = timing.group.all(kind)
    if len(tables) != 1:
        return None
    table = tables[0]
    where = f"cell {cell.name}: {kind} of {timing.pin} related to {timing.related}"
    templates = [group for group in library.all("lu_table_template") if group.name == table.name]
    if templates:
        variables = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise LibertyError(f"{where}: template {table.name} has variables {variables}, "
                               "expected input_net_transition and total_output_net_capacitance")
    try:
        slews, loads, rows = table.values("index_1")[0], table.values("index_2")[0], table.values("values")
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: values are not {len(slews)} x {len(loads)} like its index")
    if len(slews) <= POINT or len(loads) <= POINT:
        raise LibertyError(f"{where}: a {len(slews)} x {len(loads)} table has no index_1[{POINT}], index_2[{POINT}]")
    return Point(slews[POINT], loads[POINT], rows[POINT][POINT])


@dataclass
class Timing:
    group: object
    pin: str
    related: str
    when: object  # tree, or None
    condition: str  # its text


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    rise: Point
    fall: Point
    rise_when: str
    fall_when: str


# cells

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict  # output: tree over inputs and the state node
    table: object  # StateTable or None
    timings: list

    def output(self, pin, levels, state):
        return evaluate(self.functions[pin], {**levels, **({self.table.node: state} if self.table else {})})

    def switches(self, timing, edge):
        """Whether the related pin, switching under the timing's when, moves the pin to edge (1 rise, 0 fall)."""
        others = [name for name in self.inputs if name != timing.related]
        for levels in product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            for before in (0, 1):
                start = {**side, timing.related: before}
                end = {**side, timing.related: 1 - before}
                if timing.when is not None and not evaluate(timing.when, start):
                    continue
                for state in (0, 1) if self.table else (None,):
                    if self.table and self.table.settle(start, state) != state:
                        continue
                    after = self.table.settle(end, state) if self.table else None
                    moved = (self.output(timing.pin, start, state), self.output(timing.pin, end, after))
                    if moved == (1 - edge, edge):
                        return True
        return False


def read_cell(group):
    pins = {pin.name: pin for pin in group.all("pin")}
    if group.all("bus") or group.all("bundle"):
        raise LibertyError(f"cell {group.name}: buses and bundles are not supported")
    if group.all("ff") or group.all("latch"):
        raise LibertyError(f"cell {group.name}: ff and latch groups are not supported, only a statetable")
    directions = {name: pin.attributes.get("direction", "") for name, pin in pins.items()}
    unknown = [name for name, direction in directions.items() if direction not in ("input", "output", "internal")]
    if unknown:
        raise LibertyError(f"cell {group.name}: pin {unknown[0]} has direction "
                           f"{directions[unknown[0]]!r}, expected input, output or internal")
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    table = state_table(group)
    if table:
        missing = [name for name in table.inputs if name not in inputs]
        if missing:
            raise LibertyError(f"cell {group.name}: statetable input {missing[0]} is not an input pin")

    names = set(inputs) | ({table.node} if table else set())
    functions = {}
    for name in outputs:
        pin = pins[name]
        text = pin.attributes.get("function", pin.attributes.get("state_function"))
        if text is None and table and pin.attributes.get("internal_node") == table.node:
            text = table.node
        if text is None:
            raise LibertyError(f"cell {group.name}: output {name} has no function, state_function or internal_node")
        try:
            functions[name] = parse_function(text, names)
        except LibertyError as error:
            raise LibertyError(f"cell {group.name} pin {name}: {error}") from None

    timings = []
    for name in outputs:
        for timing in pins[name].all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise LibertyError(f"cell {group.name} pin {name}: timing_type {kind} is not supported")
            related = timing.get("related_pin").split()
            stranger = [pin for pin in related if pin not in inputs]
            if stranger:
                raise LibertyError(f"cell {group.name} pin {name}: related_pin {stranger[0]} is not an input pin")
            when = timing.attributes.get("when")
            try:
                tree = parse_function(when, set(inputs)) if when is not None else None
            except LibertyError as error:
                raise LibertyError(f"cell {group.name} pin {name} when: {error}") from None
            timings += [Timing(timing, name, pin, tree, when) for pin in related]
    return Cell(group.name, inputs, outputs, functions, table, timings)


def cell_arcs(library, cell):
    """One specify path for each pin pair. Its rise is the slowest cell_rise of the timing groups
    whose when lets the related pin make the output rise, and its fall likewise."""
    found = []
    for pin in cell.outputs:
        for related in cell.inputs:
            timings = [timing for timing in cell.timings if timing.pin == pin and timing.related == related]
            if not timings:
                continue
            senses = {timing.group.attributes.get("timing_sense") for timing in timings}
            chosen = []
            for edge, kind in ((1, "cell_rise"), (0, "cell_fall")):
                points = [(table_point(library, cell, timing, kind), timing)
                          for timing in timings if cell.switches(timing, edge)]
                if not points or None in [point for point, _ in points]:
                    raise LibertyError(f"cell {cell.name}: a timing group of {pin} related to {related} "
                                       f"lacks a {kind}, or none lets {related} make {pin} {kind[5:]}")
                chosen.append(max(points, key=lambda found: found[0].value))
            sense = SENSES.get(senses.pop(), "=>") if len(senses) == 1 else "=>"
            (rise, rise_timing), (fall, fall_timing) = chosen
            found.append(Arc(related, pin, sense, rise, fall, rise_timing.condition, fall_timing.condition))
    return found


def describe(when):
    return f" when {when}" if when is not None else ""


# writing

def specify_lines(arcs, scale, unit):
    lines = []
    for arc in arcs:
        rise, fall = arc.rise, arc.fall
        delays = f"{number(rise.value, scale)}, {number(fall.value, scale)}"
        statement = f"({arc.related} {arc.sense} {arc.pin}) = ({delays});"
        if (rise.slew, rise.load) == (fall.slew, fall.load):
            where = f"slew {number(rise.slew, scale)} ns, load {number(rise.load)}{unit}"
        else:
            where = (f"rise at slew {number(rise.slew, scale)} ns, load {number(rise.load)}{unit}, "
                     f"fall at slew {number(fall.slew, scale)} ns, load {number(fall.load)}{unit}")
        if arc.rise_when is not None or arc.fall_when is not None:
            where += f"; rise{describe(arc.rise_when)}, fall{describe(arc.fall_when)}"
        lines.append(f"{statement}  // {where}")
    return lines


def module_text(library, cell, source):
    scale, unit = time_scale(library), load_unit(library)
    ports = [*cell.outputs, *cell.inputs]
    gates = Gates()
    lines = [
        f"// written by dualrail/verilog.py from {source}",
        f"// path delays are cell_rise and cell_fall at index_1[{POINT}] and index_2[{POINT}] of each table,",
        "// the third input slew and the third output load",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
    ]
    if cell.table:
        lines += [udp_text(udp_name(cell.name), cell.table), ""]
        node = cell.table.node if cell.table.node not in ports else f"{cell.table.node}_state"
        gates.wires.append(node)
        gates.lines.append(f"{udp_name(cell.name)} udp0 ({', '.join([node, *cell.table.inputs])});")
        functions = {pin: rename(tree, cell.table.node, node) for pin, tree in cell.functions.items()}
    else:
        functions = cell.functions
    for pin in cell.outputs:
        gates.net(functions[pin], pin)

    lines += ["`celldefine", f"module {cell.name} ("]
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {port}" for port in ports[-1:]]
    lines += ["`ifdef USE_POWER_PINS"] + (["    ,"] if ports else [])
    lines += [f"    {name}," for name, _ in SUPPLIES[:-1]] + [f"    {SUPPLIES[-1][0]}", "`endif", ");", ""]
    lines += [f"    output {pin};" for pin in cell.outputs] + [f"    input  {pin};" for pin in cell.inputs]
    lines += [""] if ports else []
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input  {name};" for name, _ in SUPPLIES]
    lines += ["`else"] + [f"    {kind} {name};" for name, kind in SUPPLIES] + ["`endif", ""]
    if gates.wires:
        lines += [f"    wire {wire};" for wire in gates.wires] + [""]
    lines += [f"    {line}" for line in gates.lines] + ([""] if gates.lines else [])
    specify = specify_lines(cell_arcs(library, cell), scale, unit)
    if specify:
        lines += ["    specify"] + [f"        {line}" for line in specify] + ["    endspecify", ""]
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def rename(tree, old, new):
    if tree[0] == "pin":
        return ("pin", new) if tree[1] == old else tree
    if tree[0] == "not":
        return ("not", rename(tree[1], old, new))
    if tree[0] == "const":
        return tree
    return (tree[0], [rename(term, old, new) for term in tree[1]])


def write(liberty_path, folder):
    """Write FOLDER/CELL.v for every cell, a cell with no signal pins as its supply ports only;
    returns the paths written."""
    liberty_path, folder = Path(liberty_path), Path(folder)
    if not liberty_path.is_file():
        raise LibertyError(f"{liberty_path}: no such Liberty file")
    try:
        library = liberty.parse(liberty_path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{liberty_path}: {error}") from None
    texts, udps = {}, {}
    for group in library.all("cell"):
        cell = read_cell(group)
        if cell.table:
            rows = udp_rows(cell.table)
            name = udp_name(cell.name)
            if udps.setdefault(name, rows) != rows:
                raise LibertyError(f"cell {cell.name}: its statetable differs from another cell's {name}")
        texts[cell.name] = module_text(library, cell, liberty_path.name)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in sorted(texts.items()):
        path = folder / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m dualrail.verilog LIBERTY OUTDIR", file=sys.stderr)
        return 2
    try:
        written = write(*arguments)
    except (LibertyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
