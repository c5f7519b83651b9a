import re
from pathlib import Path

from dualrail import rules


class LefError(Exception):
    pass


def macro(path, cell):
    """Text of a macro's body."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LefError(f"{path}: not a text file") from None
    found = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                      text, re.MULTILINE | re.DOTALL)
    if not found:
        raise LefError(f"{path}: no MACRO {cell}")
    return found.group(1)


def pins(path, cell):
    """Direction, INPUT or OUTPUT, of each signal pin of the macro."""
    found = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro(path, cell),
                                 re.MULTILINE | re.DOTALL):
        use = re.search(r"^\s*USE\s+(\w+)", body, re.MULTILINE)
        if use and use.group(1).upper() in ("POWER", "GROUND"):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.MULTILINE)
        if not direction:
            raise LefError(f"{path}: pin {name} of {cell} has no DIRECTION")
        if direction.group(1).upper() not in ("INPUT", "OUTPUT"):
            raise LefError(f"{path}: pin {name} of {cell} is {direction.group(1)}; "
                           "a signal pin must be INPUT or OUTPUT")
        found[name] = direction.group(1).upper()
    return found


def size(path, cell):
    """Sites, width and height of a macro, which must be a whole number of sites wide."""
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro(path, cell), re.MULTILINE)
    if not found:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(found.group(1)), float(found.group(2))
    site = rules.get("site")
    sites = width / site
    if width <= 0 or height <= 0 or abs(sites - round(sites)) > 1e-6:
        raise LefError(f"{path}: width {width} um is not a whole number of {site:g} um sites")
    return round(sites), width, height
