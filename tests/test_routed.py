import re
from collections import Counter

import pytest

from benches import ROOT
from dualrail import routed
from dualrail.routed import RoutedError

SMALL = ROOT / "tests" / "cases" / "routed_small.def"
LEF = ROOT / "lef"
FINAL = ROOT / "build" / "block" / "final.def"
WIRE_LENGTH = ROOT / "build" / "block" / "wire_length.txt"
NETLIST = ROOT / "flow" / "block.v"
SITE_UM = 0.46
HEIGHT_UM = 4.08


def variant(tmp_path, *edits):
    """A copy of the small case with each (old, new) edit made once."""
    text = SMALL.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not once in {SMALL}"
        text = text.replace(old, new)
    path = tmp_path / "variant.def"
    path.write_text(text)
    return path


def problems(path):
    design = routed.read(path)
    return routed.coverage(design, routed.widths(design, LEF))


# small case

def test_small_rows_are_whole():
    assert problems(SMALL) == []


def test_small_wire_by_layer():
    design = routed.read(SMALL)
    values = routed.figures(design, routed.widths(design, LEF), SITE_UM, HEIGHT_UM)

    assert values["wire_um"] == pytest.approx({"met1": 1.0, "met2": 2.0})
    assert values["wire_total_um"] == pytest.approx(3.0)


def test_small_utilisation():
    design = routed.read(SMALL)
    values = routed.figures(design, routed.widths(design, LEF), SITE_UM, HEIGHT_UM)

    assert values["cells"] == 2
    assert values["taps"] == 4
    assert values["fills"] == 6
    assert values["core_area_um2"] == pytest.approx(20 * SITE_UM * HEIGHT_UM)
    assert values["cell_area_um2"] == pytest.approx(10 * SITE_UM * HEIGHT_UM)
    assert values["utilisation_pct"] == pytest.approx(50.0)
    assert values["utilisation_with_taps_pct"] == pytest.approx(70.0)
    assert (values["die_width_um"], values["die_height_um"]) == pytest.approx((4.6, 8.16))


# broken rows

def test_fill_removed_leaves_a_gap(tmp_path):
    path = variant(tmp_path, ("COMPONENTS 12 ;", "COMPONENTS 11 ;"),
                   ("    - FILLER_0_7 drt__fill_1 + SOURCE DIST + PLACED ( 3220 0 ) N ;\n", ""))

    assert problems(path) == ["row ROW_0: 1 empty sites, the first at site 7"]


def test_fill_on_a_cell_holds_a_site_twice(tmp_path):
    path = variant(tmp_path, ("PLACED ( 3220 0 ) N", "PLACED ( 460 0 ) N"))

    assert problems(path) == ["row ROW_0: 1 empty sites, the first at site 7",
                              "row ROW_0: 1 sites held twice, the first by nor_0 FILLER_0_7"]


def test_cell_flipped_against_its_row(tmp_path):
    path = variant(tmp_path, ("PLACED ( 460 4080 ) FS", "PLACED ( 460 4080 ) N"))

    assert problems(path) == ["nor_1 is placed N in row ROW_1 (FS)"]


def test_cell_off_every_row(tmp_path):
    path = variant(tmp_path, ("PLACED ( 4140 4080 ) FS", "PLACED ( 4140 4000 ) FS"))

    assert problems(path) == ["TAP_1_9 (drt__tap_1) is not on a site of any row",
                              "row ROW_1: 1 empty sites, the first at site 9"]


def test_cell_between_sites(tmp_path):
    path = variant(tmp_path, ("PLACED ( 4140 4080 ) FS", "PLACED ( 4150 4080 ) FS"))

    assert problems(path)[0] == "TAP_1_9 (drt__tap_1) is not on a site of any row"


def test_cell_past_the_row_end(tmp_path):
    path = variant(tmp_path, ("TAP_0_9 drt__tap_1", "TAP_0_9 drt__nor2b_1"))

    assert problems(path) == ["TAP_0_9 runs past the end of row ROW_0"]


def test_cell_beyond_the_row_end(tmp_path):
    path = variant(tmp_path, ("PLACED ( 4140 0 ) N", "PLACED ( 4600 0 ) N"))

    assert problems(path) == ["TAP_0_9 (drt__tap_1) is not on a site of any row",
                              "row ROW_0: 1 empty sites, the first at site 9"]


# garbled inputs

def test_missing_def(tmp_path):
    with pytest.raises(RoutedError, match="no such DEF"):
        routed.read(tmp_path / "absent.def")


def test_no_components_section(tmp_path):
    text = SMALL.read_text()
    start = text.index("COMPONENTS 12 ;")
    end = text.index("END COMPONENTS\n") + len("END COMPONENTS\n")
    path = tmp_path / "variant.def"
    path.write_text(text[:start] + text[end:])

    with pytest.raises(RoutedError, match="no COMPONENTS section"):
        routed.read(path)


@pytest.mark.parametrize("edit, message", [
    (("COMPONENTS 12 ;", "COMPONENTS 13 ;"), "COMPONENTS 13 announced, 12 read"),
    (("+ PLACED ( 2760 0 ) N", "+ UNPLACED"), "FILLER_0_6 is not placed"),
    (("( 1000 * )", "( 1000 500 )"), "diagonal segment on met1"),
    (("( 1000 * )", "( 1000 abc )"), r"unreadable point \( 1000 abc \)"),
    (("met1 ( 0 0 )", "met1 ( * 0 )"), r"starts a route at \( \* 0 \)"),
    (("ROW ROW_0 unit12t 0 0 N DO 10 BY 1 STEP 460 0 ;\nROW ROW_1 unit12t 0 4080 FS DO 10 BY 1 STEP 460 0 ;\n", ""),
     "no ROW"),
    (("DIEAREA ( 0 0 ) ( 4600 8160 ) ;\n", ""), "DIEAREA"),
])
def test_garbled(tmp_path, edit, message):
    with pytest.raises(RoutedError, match=message):
        routed.read(variant(tmp_path, edit))


@pytest.mark.parametrize("edit, message", [
    (("NEW met1 ( 1000 0 ) M1M2_PR ;", "NEW met1 ( 1000 0 ) M1M2_PR ( * 500 ) ;"), "goes on past a via"),
    (("( 1000 * )", "( 1000 * ;"), r"unclosed '\('"),
    (("PLACED ( 4140 0 ) N", "PLACED ( 41x0 0 ) N"), r"unreadable place \( 41x0 0 \)"),
    (("DO 10 BY 1 STEP 460 0 ;\nROW ROW_1", "DO 10 BY 1 STEP 0 0 ;\nROW ROW_1"), "row ROW_0 has no sites"),
])
def test_refused(tmp_path, edit, message):
    with pytest.raises(RoutedError, match=message):
        routed.read(variant(tmp_path, edit))


def test_virtual_point_adds_no_wire(tmp_path):
    design = routed.read(variant(tmp_path, ("( * 2000 )", "( * 2000 ) VIRTUAL ( 5000 5000 ) ( * 6000 )")))

    assert design.wire == {"met1": 1000, "met2": 3000}


def test_two_rows_at_one_height(tmp_path):
    row = "ROW ROW_0 unit12t 0 0 N DO 10 BY 1 STEP 460 0 ;\n"
    split = ("ROW ROW_0 unit12t 0 0 N DO 6 BY 1 STEP 460 0 ;\n"
             "ROW ROW_0B unit12t 2760 0 N DO 4 BY 1 STEP 460 0 ;\n")

    assert problems(variant(tmp_path, (row, split))) == []


# real block

def test_block_wire_matches_openroad():
    design = routed.read(FINAL)
    lines = WIRE_LENGTH.read_text().splitlines()
    assert lines[0].split()[:3] == ["tool", "net", "total_wl"]
    nets = [line.split() for line in lines[1:] if line.strip()]
    assert nets and all(words[0] == "drt:" for words in nets)
    openroad_um = sum(float(words[2]) for words in nets)

    assert sum(design.wire.values()) / design.dbu == pytest.approx(openroad_um, rel=0.01)


def test_block_rows_are_whole():
    assert problems(FINAL) == []


def test_block_instances_match_netlist():
    design = routed.read(FINAL)
    values = routed.figures(design, routed.widths(design, LEF), SITE_UM, HEIGHT_UM)
    netlist = Counter(re.findall(r"^\s*(drt__\w+)\s+\w+\s*\(", NETLIST.read_text(), re.MULTILINE))
    placed = {master: count for master, count in values["masters"].items()
              if master not in (routed.TAP, routed.FILL)}

    assert placed == dict(netlist)
    assert values["cells"] == sum(netlist.values())
    assert values["taps"] > 0 and values["fills"] > 0
    assert values["cells"] + values["taps"] + values["fills"] == len(design.components)


# command line

def test_main_gap(tmp_path, capsys):
    path = variant(tmp_path, ("COMPONENTS 12 ;", "COMPONENTS 11 ;"),
                   ("    - FILLER_1_8 drt__fill_1 + SOURCE DIST + PLACED ( 3680 4080 ) FS ;\n", ""))

    assert routed.main([str(path), "--lef-dir", str(LEF)]) == 1
    assert "routed: row ROW_1: 1 empty sites, the first at site 8" in capsys.readouterr().err


def test_main_small(capsys):
    assert routed.main([str(SMALL), "--lef-dir", str(LEF)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    assert "utilisation 50.0 %" in output.out
