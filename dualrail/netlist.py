import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FETS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for a, b, _ in self.capacitors + self.resistors:
            found.update((a, b))
        return found

    @property
    def inner(self):
        return sorted(self.nets - set(self.ports))


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    if len(positional) != 5:
        raise NetlistError(f"{where}: a device needs four nets and a model")
    model = positional[4]
    if model not in FETS:
        raise NetlistError(f"{where}: unknown model {model}")
    try:
        w, l = value(params["w"]), value(params["l"])
    except (KeyError, ValueError) as error:
        raise NetlistError(f"{where}: device size: {error}") from None
    for key in ("m", "nf", "mult"):
        if key in params and params[key] != "1":
            raise NetlistError(f"{where}: {key}={params[key]} is not read, so the device would count once")
    drain, gate, source, bulk = positional[:4]
    return Device(words[0], FETS[model], drain, gate, source, bulk, w, l)


def two_nets(words, where):
    if len(words) < 4:
        raise NetlistError(f"{where}: needs two nets and a value")
    try:
        return words[1], words[2], value(words[3])
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None


def parse(text, name):
    found = None
    current = None
    for number, line in enumerate(lines(text), 1):
        words = line.split()
        head = words[0].lower()
        where = f"{name}: statement {number} ({words[0]})"
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name == name:
                found = current
            current = None
        elif current is None:
            continue
        elif head[0] in "xm":
            current.devices.append(device(words, where))
        elif head[0] == "c":
            current.capacitors.append(two_nets(words, where))
        elif head[0] == "r":
            current.resistors.append(two_nets(words, where))
        else:
            raise NetlistError(f"{where}: unknown statement")
    if current is not None:
        raise NetlistError(f"{name}: .subckt {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"no .subckt {name} in the netlist")
    if not found.devices:
        raise NetlistError(f"{name}: the subcircuit has no devices")
    return found


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        return parse(path.read_text(), name)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def require(subckt, ports, inner):
    missing = [port for port in ports if port not in subckt.ports]
    if missing:
        raise NetlistError(f"{subckt.name}: ports {' '.join(missing)} missing")
    missing = [net for net in inner if net not in subckt.inner]
    if missing:
        raise NetlistError(f"{subckt.name}: inner nets {' '.join(missing)} missing")
