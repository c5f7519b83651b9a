import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}, expected one")
        return found[0]

    def get(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name}: no attribute {key}")
        return self.attributes[key]

    def values(self, key):
        """The numbers of a complex attribute such as index_1 or values, as rows."""
        found = [arguments for name, arguments in self.complex if name == key]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {key} attributes, expected one")
        try:
            return [[float(number) for number in argument.split(",")] for argument in found[0]]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} holds a value that is not a number") from None


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unreadable text at character {position}: {text[position:position + 20]!r}")
        position = match.end()
        word = match.group(0)
        if word.isspace() or word.startswith("/*") or word.startswith("//") or word == "\\\n":
            continue
        yield word


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse_arguments(stream):
    arguments = []
    for word in stream:
        if word == ")":
            return arguments
        if word != ",":
            arguments.append(unquote(word))
    raise LibertyError("the text ends inside an argument list")


def parse_body(group, stream):
    for word in stream:
        if word == "}":
            return group
        following = next(stream, None)
        if following == ":":
            value = next(stream, None)
            if value is None or next(stream, None) != ";":
                raise LibertyError(f"{group.kind} {group.name}: attribute {word} has no value or no ';'")
            group.attributes[word] = unquote(value)
        elif following == "(":
            arguments = parse_arguments(stream)
            after = next(stream, None)
            if after == "{":
                group.groups.append(parse_body(Group(word, ", ".join(arguments)), stream))
            elif after == ";":
                group.complex.append((word, arguments))
            else:
                raise LibertyError(f"{group.kind} {group.name}: {word}(...) is followed by {after!r}")
        else:
            raise LibertyError(f"{group.kind} {group.name}: {word} is followed by {following!r}")
    raise LibertyError(f"{group.kind} {group.name}: the text ends before its closing brace")


def parse(text):
    """The library group of a Liberty text."""
    stream = tokens(text)
    if next(stream, None) != "library" or next(stream, None) != "(":
        raise LibertyError("the text does not start with a library group")
    name = parse_arguments(stream)
    if next(stream, None) != "{":
        raise LibertyError("the library group has no body")
    library = parse_body(Group("library", ", ".join(name)), stream)
    if next(stream, None) is not None:
        raise LibertyError("text follows the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text())


def cell_text(path, cell):
    """One cell group of a large library, such as the kit's, after the library's own attributes."""
    text = Path(path).read_text()
    start = re.search(r'\n\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not start:
        raise LibertyError(f"{path}: no cell {cell}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            first = re.search(r'\n\s*cell\s*\(', text)
            return text[:first.start()] + text[start.start():index + 1] + "\n}\n"
    raise LibertyError(f"{path}: cell {cell} has no closing brace")


def lookup(table, slew, load):
    """Bilinear value of a 2-d table group at one slew and load, inside its index."""
    slews = table.values("index_1")[0]
    loads = table.values("index_2")[0]
    rows = table.values("values")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"slew {slew} and load {load} lie outside the table's index")

    def bracket(index, point):
        for low in range(len(index) - 1):
            if index[low] <= point <= index[low + 1]:
                return low, (point - index[low]) / (index[low + 1] - index[low])
        return len(index) - 1, 0.0

    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    row_next = min(row + 1, len(slews) - 1)
    column_next = min(column + 1, len(loads) - 1)
    near = rows[row][column] * (1 - down) + rows[row][column_next] * down
    far = rows[row_next][column] * (1 - down) + rows[row_next][column_next] * down
    return near * (1 - across) + far * across
