import math
import re
import sys
from pathlib import Path

from dualrail import netlist, spice

# body port and the rail that it must be tied to
TIES = {"VPB": "VDD", "VNB": "VSS"}

# Each port is drawn 10 mV towards the other rail through a known resistor, which also keeps a
# port that the netlist joins to its rail by a voltage source out of any source loop.
OFFSET = 0.01
SERIES = 1e3

# A leak across each port keeps a port that is joined to nothing solvable, so it reads this many ohms.
OPEN = 1e9

# Every node gets this resistance to ground, because a net that only capacitors reach leaves the
# operating point singular. The port's own share is taken out of its current.
SHUNT = 1e12

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class MeasurementError(Exception):
    pass


def ports(path, name):
    """Ports of the subcircuit in the netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"{path}: no such netlist")
    try:
        statements = netlist.lines(path.read_text())
    except (netlist.NetlistError, UnicodeDecodeError) as error:
        raise netlist.NetlistError(f"{path}: {error}") from None

    found, current, closed = None, None, False
    for statement in statements:
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            if current == name:
                if found is not None:
                    raise netlist.NetlistError(f"{path}: .subckt {name} is defined twice")
                found = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            closed = closed or current == name
            current = None
    if found is None:
        raise netlist.NetlistError(f"{path}: no .subckt {name} in the netlist")
    if not closed:
        raise netlist.NetlistError(f"{path}: .subckt {name} has no .ends")

    wanted = [*TIES.values(), *TIES]
    missing = [port for port in wanted if port not in found]
    if missing:
        raise netlist.NetlistError(f"{name}: ports {' '.join(missing)} missing")
    if sorted(found) != sorted(wanted):
        raise netlist.NetlistError(f"{name}: ports {' '.join(found)}, where only {' '.join(wanted)} can be probed")
    return found


def deck(name, order, header, path, vdd):
    lines = [f"* resistance of {name} from each body port to its rail",
             f".include {Path(header).resolve()}", f".include {Path(path).resolve()}", "",
             f".option rshunt={SHUNT:.6g}", "",
             f"vdd vdd 0 {vdd:.6g}", "vss vss 0 0", f"xtap {' '.join(port.lower() for port in order)} {name}"]
    for port, rail in TIES.items():
        port, rail = port.lower(), rail.lower()
        towards = -OFFSET if rail == "vdd" else OFFSET
        lines += ["", f"* {port} against {rail}",
                  f"vprobe_{port} probe_{port} {rail} dc {towards:.6g}",
                  f"rseries_{port} probe_{port} {port} {SERIES:.6g}",
                  f"rleak_{port} {port} {rail} {OPEN:.6g}"]

    lines += ["", ".control", "set num_threads=1", "set numdgt=15", "op"]
    for port, rail in TIES.items():
        port, rail = port.lower(), rail.lower()
        lines += [f"let {port}_level = v({port})", f"let {port}_across = v({port}) - v({rail})",
                  f"let {port}_series = v(probe_{port}) - v({port})",
                  f"print {port}_level {port}_across {port}_series"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance(level, across, series, port):
    """Ohms from the port to its rail, from the port's level, its voltage to the rail and the series drop."""
    if not all(math.isfinite(value) for value in (level, across, series)):
        raise MeasurementError(f"{port}: the probe read {level:g} V, {across:g} V and {series:g} V")
    amps = series / SERIES - level / SHUNT
    if amps == 0 or across / amps < 0:
        raise MeasurementError(f"{port} sits {across:.4g} V from its rail while the probe drives {amps:.4g} A into it, "
                               "so another net holds it")
    return across / amps + 0.0


def readings(log):
    """Ohms of each port from what the deck prints."""
    values = {}
    for key, text in FIGURE.findall(log):
        try:
            values[key.lower()] = float(text)
        except ValueError:
            continue
    found = {}
    for port in TIES:
        keys = [f"{port.lower()}_{part}" for part in ("level", "across", "series")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MeasurementError(f"ngspice printed no {' '.join(missing)}")
        found[port] = resistance(*(values[key] for key in keys), port)
    return found


def measure(name, header, path, vdd, folder):
    """Ohms from VPB to VDD and from VNB to VSS."""
    order = ports(path, name)
    log = spice.run(deck(name, order, header, path, vdd), folder, "tap")
    return readings(log)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m dualrail.ties CELL", file=sys.stderr)
        return 2
    try:
        corner = spice.corner()
        found = measure(argv[1], corner["header"], corner["netlist"], corner["vdd"], corner["folder"])
    except (netlist.NetlistError, spice.SpiceError, MeasurementError) as error:
        print(f"ties {argv[1]}: {error}", file=sys.stderr)
        return 1
    for port, rail in TIES.items():
        print(f"{port.lower()}_{rail.lower()}_ohm = {found[port]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
