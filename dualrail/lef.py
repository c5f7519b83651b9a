import re
from pathlib import Path

from dualrail import rules


class LefError(Exception):
    pass


def size(path, cell):
    """Sites, width and height of a macro, which must be a whole number of sites wide."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    macro = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                      path.read_text(), re.MULTILINE | re.DOTALL)
    if not macro:
        raise LefError(f"{path}: no MACRO {cell}")
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not found:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(found.group(1)), float(found.group(2))
    site = rules.get("site")
    sites = width / site
    if width <= 0 or height <= 0 or abs(sites - round(sites)) > 1e-6:
        raise LefError(f"{path}: width {width} um is not a whole number of {site:g} um sites")
    return round(sites), width, height
