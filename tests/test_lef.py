import json
import os
import subprocess

import pytest

from benches import ROOT
from dualrail import lef, rules

LEF = ROOT / "lef"
BROKEN = ROOT / "tests" / "cases" / "lef_broken.lef"
GDS = ROOT / "build" / "gds"
BUILT = ROOT / "build" / "lef"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

# input pins of the row cells with fewer landings than the rule pin_points, and the count
# measured on the committed LEF; nor2b_1 A is finding 21 of doc/design_review.rst
MISSES = {
    ("drt__c2_1", "B"): 1,
    ("drt__nor2b_1", "A"): 1,
    ("drt__nor2b_1", "B"): 0,
}

SIDES = [(1, 0), (-1, 0), (0, 1), (0, -1)]

ONE_PIN = """VERSION 5.7 ;
MACRO lef_one
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE {width:.3f} BY {height:.3f} ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
{li1}
      LAYER met1 ;
{own}
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
{supply}
    END
  END VDD
  OBS
      LAYER met1 ;
{obstructions}
  END
END lef_one
END LIBRARY
"""

# landings read from the GDS instead: the li1 square must leave nothing outside the
# pin shapes, and the land square sized by the met1 spacing must not overlap the met1
# of any other net
KLAYOUT = """
import json, sys
import klayout.db as db

LI1, LI1_PIN, LI1_LABEL = (67, 20), (67, 16), (67, 5)
MET1, MET1_PIN, MET1_LABEL = (68, 20), (68, 16), (68, 5)
BOUNDARY = (235, 4)

path, name, pin = sys.argv[1:4]
x0, site, y0, track, li_width, land_width, space = map(float, sys.argv[4:])
layout = db.Layout()
layout.read(path)
cell = layout.cell(name)
unit = layout.dbu

def region(layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

def label(layer):
    return db.Texts(cell.begin_shapes_rec(layout.layer(*layer))).with_text(pin, False)

def square(x, y, side):
    half = round(side / 2 / unit)
    return db.Region(db.Box(x - half, y - half, x + half, y + half))

pin_li1 = region(LI1_PIN).interacting(label(LI1_LABEL)) & region(LI1)
met1 = (region(MET1) + region(MET1_PIN)).merged()
others = met1 - met1.interacting(region(MET1_PIN).interacting(label(MET1_LABEL)))
outline = region(BOUNDARY).bbox()

found = []
y = round(y0 / unit)
while y < outline.top:
    x = round(x0 / unit)
    while x < outline.right:
        if outline.left < x and outline.bottom < y:
            inside = (square(x, y, li_width) - pin_li1).is_empty()
            clear = (square(x, y, land_width).sized(round(space / unit)) & others).is_empty()
            if inside and clear:
                found.append((round(x * unit, 3), round(y * unit, 3)))
        x += round(site / unit)
    y += round(track / unit)
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def grid():
    names = ("site", "track", "pin_x0", "pin_y0", "height", "li_width", "land_width", "m1_width", "m1_space")
    table = {name: rules.get(name) for name in names}
    table["point"] = (table["pin_x0"] + 2 * table["site"], table["pin_y0"] + 5 * table["track"])
    return table


def box(x0, y0, x1, y1):
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def lines(rects):
    return "\n".join("        RECT %.3f %.3f %.3f %.3f ;" % rect for rect in rects)


def one_pin(tmp_path, grid, li1, own=(), supply=(), obstructions=()):
    """Landings of pin A of a five-site macro, with every rectangle in um."""
    path = tmp_path / "lef_one.lef"
    path.write_text(ONE_PIN.format(width=5 * grid["site"], height=grid["height"], li1=lines(li1),
                                   own=lines(own), supply=lines(supply), obstructions=lines(obstructions)))
    return lef.landings(path, "lef_one", "A")


def pad(grid, shift=(0, 0)):
    """li1 of exactly li_width around the grid point, moved by shift."""
    x, y = grid["point"]
    half = grid["li_width"] / 2
    return [(x - half + shift[0], y - half + shift[1], x + half + shift[0], y + half + shift[1])]


def strip(grid, side, distance):
    """met1 of least width on one side of the land square, distance away from it."""
    (x, y), (dx, dy) = grid["point"], side
    half = grid["land_width"] / 2
    near, far = half + distance, half + distance + grid["m1_width"]
    if dx:
        return box(x + dx * near, y - half, x + dx * far, y + half)
    return box(x - half, y + dy * near, x + half, y + dy * far)


def input_pins():
    need = int(rules.get("pin_points"))
    found = []
    for path in sorted(LEF.glob("drt__*.lef")):
        for pin, direction in lef.pins(path, path.stem).items():
            if direction != "INPUT":
                continue
            marks = ()
            if (path.stem, pin) in MISSES:
                count = MISSES[path.stem, pin]
                marks = pytest.mark.xfail(strict=True, reason=f"{count} landings measured, {need} needed")
            found.append(pytest.param(path, pin, need, id=f"{path.stem}-{pin}", marks=marks))
    return found


# spacing edge
@pytest.mark.parametrize("side", SIDES)
def test_met1_at_spacing_is_clear(tmp_path, grid, side):
    found = one_pin(tmp_path, grid, pad(grid), obstructions=[strip(grid, side, grid["m1_space"])])
    assert found == [pytest.approx(grid["point"])]


@pytest.mark.parametrize("side", SIDES)
def test_met1_under_spacing_blocks(tmp_path, grid, side):
    assert one_pin(tmp_path, grid, pad(grid), obstructions=[strip(grid, side, grid["m1_space"] - 0.005)]) == []


def test_other_pins_block_and_own_met1_does_not(tmp_path, grid):
    near = [strip(grid, (0, 1), grid["m1_space"] - 0.005)]
    assert one_pin(tmp_path, grid, pad(grid), supply=near) == []
    assert one_pin(tmp_path, grid, pad(grid), own=near) == [pytest.approx(grid["point"])]


# li1 margin edge
@pytest.mark.parametrize("side", SIDES)
def test_li1_margin_on_pin_edge(tmp_path, grid, side):
    assert one_pin(tmp_path, grid, pad(grid)) == [pytest.approx(grid["point"])]
    assert one_pin(tmp_path, grid, pad(grid, (0.005 * side[0], 0.005 * side[1]))) == []


def test_li1_margin_over_two_rectangles(tmp_path, grid):
    x0, y0, x1, y1 = pad(grid)[0]
    x = grid["point"][0]
    assert one_pin(tmp_path, grid, [(x0, y0, x, y1), (x, y0, x1, y1)]) == [pytest.approx(grid["point"])]


# broken views
@pytest.mark.parametrize("cell, pin, message", [
    ("lef_no_li1", "A", "pin A of lef_no_li1 has no li1"),
    ("lef_no_li1", "B", "no pin B in lef_no_li1"),
    ("lef_none", "A", "no MACRO lef_none"),
    ("lef_garbled_pin", "A", "garbled RECT"),
    ("lef_garbled_obs", "A", "garbled RECT"),
])
def test_broken(cell, pin, message):
    with pytest.raises(lef.LefError, match=message):
        lef.landings(BROKEN, cell, pin)


# row cells
@pytest.mark.parametrize("path, pin, need", input_pins())
def test_input_pin_landings(path, pin, need):
    found = lef.landings(path, path.stem, pin)
    assert len(found) >= need, f"{path.stem} {pin}: {len(found)} landings {found}, {need} needed"


def test_or3b_a_agrees_with_gds():
    gds, view = GDS / "drt__or3b_1.gds", BUILT / "drt__or3b_1.lef"
    assert gds.is_file() and view.is_file(), f"{gds} or {view} is missing; run make first"
    values = [rules.get(name) for name in ("pin_x0", "site", "pin_y0", "track", "li_width", "land_width", "m1_space")]
    result = subprocess.run([PYTHON, "-c", KLAYOUT, str(gds), "drt__or3b_1", "A", *map(str, values)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    klayout = [tuple(point) for point in json.loads(result.stdout)]
    found = lef.landings(view, "drt__or3b_1", "A")
    assert klayout, "KLayout found no landing, so there is nothing to compare"
    assert sorted(found) == sorted(klayout), f"LEF {found}, GDS {klayout}"
