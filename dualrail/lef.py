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


# coordinate tolerance, far below the 0.005 um grid
TOLERANCE = 1e-6


def pin_bodies(path, cell):
    """Body of every pin of the macro, supplies included, by name."""
    return dict(re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro(path, cell),
                           re.MULTILINE | re.DOTALL))


def shapes(body, layer, where):
    """Rectangles on one layer of a PIN or OBS body, as (x0, y0, x1, y1) in um."""
    found = []
    current = None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1] if len(words) > 1 else None
        elif words[:1] == ["RECT"]:
            try:
                if len(words) != 6 or words[5] != ";" or current is None:
                    raise ValueError
                x0, y0, x1, y1 = map(float, words[1:5])
            except ValueError:
                raise LefError(f"{where}: garbled RECT line '{line.strip()}'") from None
            if current == layer:
                found.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return found


def pin_rects(path, cell, pin, layer):
    """Rectangles of one pin on one layer; the pin must have some."""
    bodies = pin_bodies(path, cell)
    if pin not in bodies:
        raise LefError(f"{path}: no pin {pin} in {cell}")
    found = shapes(bodies[pin], layer, f"{path}: pin {pin} of {cell}")
    if not found:
        raise LefError(f"{path}: pin {pin} of {cell} has no {layer}")
    return found


def obstructions(path, cell, layer):
    """OBS rectangles of the macro on one layer, none when it has no OBS."""
    found = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", macro(path, cell), re.MULTILINE | re.DOTALL)
    return shapes(found.group(1), layer, f"{path}: OBS of {cell}") if found else []


def covered(box, rects):
    """Whether the union of the rectangles covers the box."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1, *(edge for rect in rects for edge in (rect[0], rect[2]) if x0 < edge < x1)})
    ys = sorted({y0, y1, *(edge for rect in rects for edge in (rect[1], rect[3]) if y0 < edge < y1)})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x, y = (left + right) / 2, (bottom + top) / 2
            if not any(rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3] for rect in rects):
                return False
    return True


def gap(box, rect):
    """Spacing of two rectangles, taken as the larger of the x and y gaps (negative if they overlap)."""
    return max(rect[0] - box[2], box[0] - rect[2], rect[1] - box[3], box[1] - rect[3])


def landings(path, cell, pin):
    """Grid points of an li1 pin that take a router's L1M1 and M1M2_PR vias, as (x, y) in um.

    The li1 square of li_width around a point must lie in the union of the pin's
    rectangles, and the met1 square of land_width must keep m1_space from the met1
    of OBS and of every other pin.
    """
    li1 = pin_rects(path, cell, pin, "li1")
    met1 = obstructions(path, cell, "met1")
    for name, body in pin_bodies(path, cell).items():
        if name != pin:
            met1 += shapes(body, "met1", f"{path}: pin {name} of {cell}")
    _, width, height = size(path, cell)
    site, track = rules.get("site"), rules.get("track")
    x0, y0 = rules.get("pin_x0"), rules.get("pin_y0")
    # the li1 square is shrunk by the tolerance so that a pin edge exactly at the margin passes
    li_half = rules.get("li_width") / 2 - TOLERANCE
    land_half = rules.get("land_width") / 2
    space = rules.get("m1_space")

    found = []
    columns = range(int((width - x0) / site) + 1)
    rows = range(int((height - y0) / track) + 1)
    for x, y in ((x0 + i * site, y0 + j * track) for j in rows for i in columns):
        if not (0 < x < width and 0 < y < height):
            continue
        if not covered((x - li_half, y - li_half, x + li_half, y + li_half), li1):
            continue
        land = (x - land_half, y - land_half, x + land_half, y + land_half)
        if all(gap(land, rect) >= space - TOLERANCE for rect in met1):
            found.append((round(x, 3), round(y, 3)))
    return found
