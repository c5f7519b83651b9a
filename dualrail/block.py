import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dualrail import lef

# cells that flow/block.tcl places itself, with the command that does it
INSERTED = {"drt__tap_1": "tapcell", "drt__fill_1": "filler_placement"}

SCANNER = re.compile(r"(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)|(?P<unclosed>/\*)"
                     r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<number>\d+)|(?P<mark>[()\[\]:;,.])|(?P<other>.)",
                     re.DOTALL)

UNSUPPORTED = {"inout", "reg", "assign", "tri", "supply0", "supply1", "wand", "wor", "parameter", "localparam",
               "defparam", "always", "initial", "generate", "genvar", "function", "task", "specify"}
KEYWORDS = {"module", "endmodule", "input", "output", "wire", *UNSUPPORTED}


class BlockError(Exception):
    pass


@dataclass
class Net:
    name: str
    msb: int | None = None
    lsb: int | None = None
    direction: str | None = None

    @property
    def width(self):
        return 1 if self.msb is None else abs(self.msb - self.lsb) + 1

    def bits(self):
        if self.msb is None:
            return [self.name]
        return [f"{self.name}[{index}]" for index in range(min(self.msb, self.lsb), max(self.msb, self.lsb) + 1)]


@dataclass
class Instance:
    master: str
    name: str
    pins: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Block:
    module: str
    ports: dict
    wires: dict
    instances: list


@dataclass
class Token:
    text: str
    kind: str
    line: int


def tokens(text, path):
    found, line = [], 1
    for match in SCANNER.finditer(text):
        kind = match.lastgroup
        if kind == "unclosed":
            raise BlockError(f"{path}:{line}: '/*' is never closed")
        if kind not in ("space", "comment"):
            found.append(Token(match.group(), kind, line))
        line += match.group().count("\n")
    return found


def balance(found, path):
    """Refuses a '(' that its statement does not close and a ')' that nothing opened."""
    opened = []
    for token in found:
        if token.text == "(":
            opened.append(token)
        elif token.text == ")":
            if not opened:
                raise BlockError(f"{path}:{token.line}: ')' with no '(' before it")
            opened.pop()
        elif token.text in (";", "endmodule", "module") and opened:
            raise BlockError(f"{path}:{opened[-1].line}: '(' is not closed before "
                             f"'{token.text}' on line {token.line}")
    if opened:
        raise BlockError(f"{path}:{opened[-1].line}: '(' is never closed")


class Parser:
    def __init__(self, found, path):
        self.tokens = found
        self.path = path
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.peek().line if self.peek() else self.tokens[-1].line
        raise BlockError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, what):
        token = self.peek()
        if token is None:
            self.fail(f"the file ends where {what} should be")
        self.position += 1
        return token

    def expect(self, text, where):
        token = self.take(f"'{text}' {where}")
        if token.text != text:
            # a missing ';' belongs to the line before the token that shows it missing
            line = self.tokens[self.position - 2].line if text == ";" else token.line
            self.fail(f"'{text}' expected {where}, found '{token.text}'", line)
        return token

    def name(self, what):
        token = self.take(what)
        if token.kind != "name" or token.text in KEYWORDS:
            self.fail(f"{what} expected, found '{token.text}'", token.line)
        return token

    def number(self, where):
        token = self.take(f"a number {where}")
        if token.kind != "number":
            self.fail(f"a number expected {where}, found '{token.text}'", token.line)
        return int(token.text)

    def module(self):
        start = self.expect("module", "at the start")
        module = self.name("a module name").text
        header = []
        if self.peek() and self.peek().text == "(":
            self.take("'('")
            while self.peek() and self.peek().text != ")":
                if header:
                    self.expect(",", "between ports")
                port = self.name("a port name")
                if port.text in header:
                    self.fail(f"port {port.text} is listed twice in the header", port.line)
                header.append(port.text)
            self.expect(")", "after the ports")
        self.expect(";", f"after the header of module {module}")

        ranges, directions, wired, connections, instances = {}, {}, set(), [], {}
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {module} has no endmodule")
            if token.text == "endmodule":
                self.take("endmodule")
                break
            if token.text == "module":
                self.fail(f"module inside module {module}")
            if token.text in ("input", "output", "wire"):
                self.declaration(header, ranges, directions, wired)
            elif token.text in UNSUPPORTED:
                self.fail(f"'{token.text}' is not read here; only input, output, wire and cell instances are")
            elif token.kind == "name":
                instance, pending = self.instance()
                if instance.name in instances:
                    self.fail(f"instance {instance.name} is already on line {instances[instance.name].line}",
                              instance.line)
                instances[instance.name] = instance
                connections += pending
            else:
                self.fail(f"unexpected '{token.text}'")

        rest = self.peek()
        if rest is not None:
            if rest.text == "module":
                self.fail(f"a second module after {module}; the netlist holds one")
            self.fail(f"'{rest.text}' after endmodule")
        missing = [port for port in header if port not in directions]
        if missing:
            self.fail(f"port {', '.join(missing)} has no input or output declaration", start.line)

        nets = {name: Net(name, *ranges[name][:2], directions.get(name)) for name in ranges}
        for instance, pin, name, index, line in connections:
            instance.pins[pin] = self.bit(nets, name, index, line)
        return Block(module, {port: nets[port] for port in header},
                     {name: net for name, net in nets.items() if name not in header},
                     list(instances.values()))

    def declaration(self, header, ranges, directions, wired):
        kind = self.take("a declaration").text
        if kind != "wire" and self.peek() and self.peek().text == "wire":
            self.take("wire")
        bounds = (None, None)
        if self.peek() and self.peek().text == "[":
            self.take("'['")
            msb = self.number("for the msb")
            self.expect(":", "in the range")
            lsb = self.number("for the lsb")
            self.expect("]", "after the range")
            bounds = (msb, lsb)
        while True:
            token = self.name(f"a name after {kind}")
            name = token.text
            if kind == "wire":
                if name in wired:
                    self.fail(f"wire {name} is declared twice", token.line)
                wired.add(name)
            else:
                if name not in header:
                    self.fail(f"{kind} {name} is not a port of the header", token.line)
                if name in directions:
                    self.fail(f"port {name} is declared twice", token.line)
                directions[name] = kind
            if name in ranges and ranges[name][:2] != bounds:
                self.fail(f"{name} is declared with another range on line {ranges[name][2]}", token.line)
            ranges.setdefault(name, (*bounds, token.line))
            mark = self.take(f"',' or ';' after {name}")
            if mark.text == ";":
                return
            if mark.text != ",":
                self.fail(f"',' or ';' expected after {name}, found '{mark.text}'", mark.line)

    def instance(self):
        master = self.name("a cell name").text
        token = self.name(f"an instance name after {master}")
        instance = Instance(master, token.text, {}, token.line)
        self.expect("(", f"after instance {instance.name}")
        pending, seen = [], set()
        while self.peek() and self.peek().text != ")":
            if seen:
                self.expect(",", f"between the pins of {instance.name}")
            if self.peek() and self.peek().text != ".":
                self.fail(f"positional connection in {instance.name}; name each pin as .PIN(net)")
            self.take("'.'")
            pin = self.name(f"a pin name in {instance.name}")
            if pin.text in seen:
                self.fail(f"pin {pin.text} of {instance.name} is connected twice", pin.line)
            seen.add(pin.text)
            self.expect("(", f"after .{pin.text}")
            net = self.name(f"a net for {instance.name}.{pin.text}")
            index = None
            if self.peek() and self.peek().text == "[":
                self.take("'['")
                index = self.number(f"in the index of {net.text}")
                self.expect("]", f"after the index of {net.text}")
            self.expect(")", f"after the net of {instance.name}.{pin.text}")
            pending.append((instance, pin.text, net.text, index, net.line))
        self.expect(")", f"after the pins of {instance.name}")
        self.expect(";", f"after instance {instance.name}")
        return instance, pending

    def bit(self, nets, name, index, line):
        net = nets.get(name)
        if net is None:
            self.fail(f"net {name} is not declared", line)
        if index is None:
            if net.msb is not None:
                self.fail(f"{name} is {net.width} bits wide; a pin takes one bit, {name}[i]", line)
            return name
        if net.msb is None:
            self.fail(f"{name} is a scalar and has no bit {index}", line)
        if not min(net.msb, net.lsb) <= index <= max(net.msb, net.lsb):
            self.fail(f"{name}[{index}] is outside [{net.msb}:{net.lsb}]", line)
        return f"{name}[{index}]"


def read(path):
    """Module, ports, wires and instances of a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise BlockError(f"{path}: not a text file") from None
    found = tokens(text, path)
    if not found:
        raise BlockError(f"{path}: empty netlist")
    balance(found, path)
    return Parser(found, path).module()


def lef_pins(path, cell):
    try:
        return lef.pins(path, cell)
    except lef.LefError as error:
        raise BlockError(str(error)) from None


def library(config_path):
    """Every cell of the library, and those of them that sit in the rows."""
    config_path = Path(config_path)
    if not config_path.is_file():
        raise BlockError(f"{config_path}: no such configuration")
    try:
        config = tomllib.loads(config_path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{config_path}: {error}") from None
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise BlockError(f"{config_path}: no [library] cells list")
    off = set()
    for entry in config.get("cell", []):
        row = entry.get("row", True)
        if not isinstance(row, bool):
            raise BlockError(f"{config_path}: row of {entry.get('name')} is {row!r}, not true or false")
        if not row:
            off.add(entry.get("name"))
    return cells, [cell for cell in cells if cell not in off]


def row_cells(config_path):
    """Cells of [library] that go into the rows, that is all but those marked row = false."""
    return library(config_path)[1]


def check(netlist_path, config_path, lef_dir):
    """Problems of the netlist against the library, none when it is good."""
    block = read(netlist_path)
    cells, rows = library(config_path)
    problems = []

    # cells of the rows
    masters = {instance.master for instance in block.instances}
    for cell in rows:
        if cell not in INSERTED and cell not in masters:
            problems.append(f"{cell}: row cell with no instance")

    # masters and their pins
    views = {}
    for master in sorted(masters - set(INSERTED)):
        path = Path(lef_dir) / f"{master}.lef"
        if master in cells and path.is_file():
            views[master] = lef_pins(path, master)
    unknown = set()
    for instance in block.instances:
        master = instance.master
        if master in INSERTED:
            problems.append(f"{instance.name}: {master} is placed by {INSERTED[master]} in the flow, "
                            "so the netlist must not hold it")
        elif master not in cells:
            problems.append(f"{instance.name}: {master} is not a cell of the library")
        elif master not in views:
            problems.append(f"{instance.name}: {master} has no LEF {Path(lef_dir) / f'{master}.lef'}")
        if master not in views:
            unknown.update(instance.pins.values())
            continue
        for pin in views[master]:
            if pin not in instance.pins:
                problems.append(f"{instance.name}: pin {pin} of {master} is not connected")
        for pin in instance.pins:
            if pin not in views[master]:
                problems.append(f"{instance.name}: {master} has no pin {pin}")

    # drivers and loads of each bit
    drivers, loads = {}, {}
    for net in [*block.ports.values(), *block.wires.values()]:
        for bit in net.bits():
            drivers[bit] = [f"input {bit}"] if net.direction == "input" else []
            loads[bit] = [f"output {bit}"] if net.direction == "output" else []
    for instance in block.instances:
        for pin, bit in instance.pins.items():
            direction = views.get(instance.master, {}).get(pin)
            if direction == "OUTPUT":
                drivers[bit].append(f"{instance.name}.{pin}")
            elif direction == "INPUT":
                loads[bit].append(f"{instance.name}.{pin}")
    for bit in drivers:
        if bit in unknown:
            continue
        if not drivers[bit] and not loads[bit]:
            problems.append(f"{bit}: connected to nothing")
            continue
        if not drivers[bit]:
            problems.append(f"{bit}: no driver")
        if len(drivers[bit]) > 1:
            problems.append(f"{bit}: {len(drivers[bit])} drivers, {', '.join(drivers[bit])}")
        if not loads[bit]:
            problems.append(f"{bit}: no load")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dualrail.block",
                                     description="Checks the netlist of the routed block against the library.")
    parser.add_argument("--netlist", default="flow/block.v")
    parser.add_argument("--config", default="signoff/dualrail.toml")
    parser.add_argument("--lef-dir", default="lef")
    options = parser.parse_args(argv)
    try:
        block = read(options.netlist)
        problems = check(options.netlist, options.config, options.lef_dir)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"{options.netlist}: {problem}")
    if problems:
        return 1
    masters = {instance.master for instance in block.instances}
    print(f"{options.netlist}: {len(block.instances)} instances of {len(masters)} cells, "
          "every row cell placed by the netlist or the flow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
