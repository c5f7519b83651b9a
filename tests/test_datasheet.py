import os
import shutil
from pathlib import Path

import pytest

from benches import ROOT
from dualrail import datasheet, lef
from dualrail.datasheet import DatasheetError, Point
from dualrail.liberty import LibertyError

CASES = ROOT / "tests" / "cases"
LIBERTY = [CASES / "datasheet_tt_025C_1v80.lib", CASES / "datasheet_ss_100C_1v60.lib"]
VALUES = CASES / "datasheet_values.csv"
CELLS = ["drt__tap_1", "drt__c2_1", "drt__nor2b_1"]
RUN = "characterisation and sign-off run of commit abc1234"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_TYPICAL = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# the test tables' index around the kit's third slew and load at tt
SLEWS = (0.01, 0.06)
LOADS = (0.0005, 0.004)


def write(folder, **changes):
    arguments = {"run": RUN, "values_path": VALUES, "out": folder, "liberty_paths": LIBERTY, "cells": CELLS,
                 "root": ROOT, "pdk_root": PDK}
    arguments.update(changes)
    return datasheet.write(**arguments)


def bilinear(rows, slew, load):
    """By hand: along the load in each of the two rows, then along the slew."""
    across = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    down = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    near = rows[0][0] + (rows[0][1] - rows[0][0]) * down
    far = rows[1][0] + (rows[1][1] - rows[1][0]) * down
    return near + (far - near) * across


@pytest.fixture(scope="module")
def typical():
    return datasheet.read_corner(LIBERTY[0], PDK)


# figures at the stated point

def test_point_is_the_third_kit_entry(typical):
    at = datasheet.point(datasheet.kit_cell(typical.kit_path, "sky130_fd_sc_hd__nor2_1"))
    assert at == Point(0.0531329, 0.0027814)


def test_nor2b_at_point_is_hand_interpolation(typical):
    at = Point(0.0531329, 0.0027814)
    arc = datasheet.pin_arc(datasheet.find_cell(typical, "drt__nor2b_1"), "A", at)
    assert arc.rise == pytest.approx(bilinear(((0.030, 0.060), (0.050, 0.090)), at.slew, at.load))
    assert arc.fall == pytest.approx(bilinear(((0.020, 0.045), (0.035, 0.065)), at.slew, at.load))
    energy = (bilinear(((0.0061, 0.0064), (0.0059, 0.0063)), at.slew, at.load) +
              bilinear(((0.0021, 0.0017), (0.0023, 0.0018)), at.slew, at.load))
    assert arc.energy == pytest.approx(energy)
    assert (arc.rise_when, arc.fall_when) == ("!B", "!B")


def test_c2_takes_rise_and_fall_from_their_own_groups(typical):
    at = datasheet.point(datasheet.kit_cell(typical.kit_path, "sky130_fd_sc_hd__maj3_1"))
    arc = datasheet.pin_arc(datasheet.find_cell(typical, "drt__c2_1"), "A", at)
    assert (arc.rise_when, arc.fall_when) == ("B", "!B")
    assert arc.rise == pytest.approx(bilinear(((0.090, 0.130), (0.105, 0.150)), at.slew, at.load))
    assert arc.fall == pytest.approx(bilinear(((0.080, 0.115), (0.095, 0.135)), at.slew, at.load))
    energy = (bilinear(((0.0120, 0.0126), (0.0118, 0.0124)), at.slew, at.load) +
              bilinear(((0.0080, 0.0076), (0.0082, 0.0077)), at.slew, at.load))
    assert arc.energy == pytest.approx(energy)
    assert datasheet.condition(arc) == "``B`` / ``!B``"


def test_input_alone_energy(typical):
    at = Point(0.0531329, 0.0027814)
    arcs = datasheet.input_arcs(datasheet.find_cell(typical, "drt__c2_1"), at)
    assert [(arc.source, arc.rise_when) for arc in arcs] == [("A", "!B"), ("B", "!A")]
    share = (at.slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    assert arcs[0].energy == pytest.approx(0.0040 + 0.0002 * share + 0.0011 + 0.0001 * share)


def test_point_at_and_past_the_index_end(typical):
    cell = datasheet.find_cell(typical, "drt__nor2b_1")
    assert datasheet.pin_arc(cell, "A", Point(0.2, 0.01)).rise == pytest.approx(0.26)
    with pytest.raises(LibertyError, match="outside"):
        datasheet.pin_arc(cell, "A", Point(0.2 * (1 + 1e-9), 0.01))
    with pytest.raises(LibertyError, match="outside"):
        datasheet.pin_arc(cell, "A", Point(0.2, 0.01 * (1 + 1e-9)))
    table = cell.one("pin", "Y").all("internal_power")[0].one("rise_power")
    assert datasheet.lookup_slew(table, 0.2) == pytest.approx(0.0070)
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.lookup_slew(table, 0.2 * (1 + 1e-9))


def test_kit_nor2_is_its_own_table_entry():
    kit = datasheet.kit_cell(KIT_TYPICAL, "sky130_fd_sc_hd__nor2_1")
    arc = datasheet.pin_arc(kit, "A", datasheet.point(kit))
    # cell_rise, cell_fall and the A power of sky130_fd_sc_hd__nor2_1 in the kit's tt Liberty, row 3, column 3
    assert arc.rise == pytest.approx(0.0992865, abs=1e-10)
    assert arc.fall == pytest.approx(0.0432750, abs=1e-10)
    assert arc.energy == pytest.approx(0.0106724 - 0.0003312, abs=1e-8)
    assert (arc.rise_when, arc.fall_when) == (None, None)


def test_wrong_kit_cell_fails():
    with pytest.raises(LibertyError, match="nokit"):
        datasheet.kit_cell(KIT_TYPICAL, "sky130_fd_sc_hd__nokit")


# sizes

def test_width_whole_and_just_past():
    assert lef.size(CASES / "datasheet_width.lef", "drt__whole_1") == (5, 2.3, 4.08)
    with pytest.raises(lef.LefError, match="whole number"):
        lef.size(CASES / "datasheet_width.lef", "drt__over_1")


def test_transistors_of_the_schematics():
    counts = {cell: datasheet.transistors(ROOT / "cells" / f"{cell}.cdl", cell) for cell in datasheet.DESCRIPTIONS}
    assert counts == {"drt__tap_1": 0, "drt__fill_1": 0, "drt__c2_1": 18, "drt__nor2b_1": 6, "drt__or3b_1": 17,
                      "drt__or3dummy_1": 23, "drt__nor3b_1": 15, "drt__inv_1": 2, "drt__inv_2": 4,
                      "drt__tiehi_1": 2, "drt__tielo_1": 2}
    with pytest.raises(DatasheetError, match="SUBCKT drt__c2_1"):
        datasheet.transistors(ROOT / "cells" / "drt__nor2b_1.cdl", "drt__c2_1")


# own bench rows

def test_bench_rows_of_c2_only():
    values = datasheet.read_values(VALUES)
    rows = datasheet.bench_rows(values, "drt__c2_1", ["tt_025C_1v80", "ss_100C_1v60"])
    assert list(rows) == [("memoryless_c2", "layout"), ("contention_c2", "layout"), ("input_cap_c2", "layout"),
                          ("balance_c2", "layout")]
    assert rows[("contention_c2", "layout")]["ss_100C_1v60"].value == "0.0117"


def test_bench_row_at_another_corner_fails():
    values = datasheet.read_values(CASES / "datasheet_values_corner.csv")
    with pytest.raises(DatasheetError, match="ff_n40C_1v95"):
        datasheet.bench_rows(values, "drt__c2_1", ["tt_025C_1v80", "ss_100C_1v60"])


@pytest.mark.parametrize("name", ["datasheet_values_short.csv", "datasheet_values_text.csv"])
def test_garbled_values_line_fails(name):
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_values(CASES / name)


# pages

def test_pages(tmp_path):
    written = write(tmp_path / "first")
    assert sorted(path.name for path in written) == sorted([f"{cell}.rst" for cell in CELLS] + ["compare.rst"])
    again = write(tmp_path / "second")
    assert [path.read_bytes() for path in written] == [path.read_bytes() for path in again]

    pages = {path.name: path.read_text() for path in written}
    for text in pages.values():
        assert text.startswith(".. generated by dualrail.datasheet")
    run = f"Run: {RUN}."
    assert pages["drt__nor2b_1.rst"].count(run) == 6
    assert ".. image:: drt__nor2b_1.png" in pages["drt__nor2b_1.rst"]
    assert pages["drt__tap_1.rst"].count(run) == 2
    assert "Delay and energy" not in pages["drt__tap_1.rst"]
    for kit in ("maj3_1", "nor2_1", "nand2_1"):
        assert f"``sky130_fd_sc_hd__{kit}``" in pages["compare.rst"]
    # no inverter of the library is written, and the kit's inverter is no reference of its own
    assert "inv_1" not in pages["compare.rst"]
    assert pages["compare.rst"].count(run) == 1


def test_missing_liberty_fails(tmp_path, capsys):
    missing = tmp_path / "drt__tt_025C_1v80.lib"
    arguments = ["--run", RUN, "--values", str(VALUES), "--out", str(tmp_path / "doc"), "--root", str(ROOT),
                 "--liberty", str(missing), str(LIBERTY[1])]
    assert datasheet.main(arguments) == 1
    assert f"{missing}: no such Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_values_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such values file"):
        write(tmp_path / "doc", values_path=tmp_path / "values.csv")


def test_cell_missing_from_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="0 cells named drt__or3b_1"):
        write(tmp_path / "doc", cells=["drt__nor2b_1", "drt__or3b_1"])
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("area, fails", [("9.3840900000", False), ("9.3841100000", True)])
def test_liberty_area_against_lef(tmp_path, area, fails):
    changed = tmp_path / "tt.lib"
    changed.write_text(LIBERTY[0].read_text().replace("area : 9.3840000000;", f"area : {area};"))
    if fails:
        with pytest.raises(DatasheetError, match="area 9.38411"):
            write(tmp_path / "doc", liberty_paths=[changed, LIBERTY[1]])
    else:
        write(tmp_path / "doc", liberty_paths=[changed, LIBERTY[1]])


def test_undescribed_liberty_cell_fails(tmp_path):
    changed = tmp_path / "tt.lib"
    changed.write_text(LIBERTY[0].read_text().replace('cell ("drt__tap_1")', 'cell ("drt__spare_1")'))
    with pytest.raises(DatasheetError, match="no description of drt__spare_1"):
        write(tmp_path / "doc", liberty_paths=[changed, LIBERTY[1]], cells=["drt__nor2b_1"])


# the added cells, whose test tables are planes in slew and load

ADDED = ["drt__nor3b_1", "drt__inv_1", "drt__inv_2", "drt__tiehi_1", "drt__tielo_1"]
ADDED_LIBERTY = [CASES / "added_cells_tt_025C_1v80.lib", CASES / "added_cells_ss_100C_1v60.lib"]
# constant at tt, per ns of slew and ns per pF of the cell_rise planes; ss adds 70 % to the constant
RISE = {"drt__nor3b_1": (0.040, 0.30, 20.0), "drt__inv_1": (0.025, 0.25, 14.0), "drt__inv_2": (0.022, 0.24, 7.5)}
SCALE = {"tt_025C_1v80": 1.0, "ss_100C_1v60": 1.7}


@pytest.fixture(scope="module")
def added_root(tmp_path_factory):
    """A project root whose lef/ holds the added cells' sizes, beside the real schematics."""
    root = tmp_path_factory.mktemp("root")
    shutil.copytree(CASES / "added_cells_lef", root / "lef")
    (root / "cells").symlink_to(ROOT / "cells")
    return root


@pytest.fixture(scope="module")
def added(added_root, tmp_path_factory):
    written = write(tmp_path_factory.mktemp("doc"), liberty_paths=ADDED_LIBERTY, cells=ADDED, root=added_root)
    return {path.name: path.read_text() for path in written}


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def test_comparison_sets_each_added_cell_beside_its_kit_cells(added):
    rows = table_rows(added["compare.rst"])[1:]
    pairs = [(rows[index][0], rows[index + 1][0], rows[index][1]) for index in range(0, len(rows) - 2, 2)
             if rows[index][0].startswith("``drt__")]
    expected = []
    for cell, kit in [("drt__nor3b_1", "nor2_1"), ("drt__inv_1", "inv_1"), ("drt__inv_2", "inv_2"),
                      ("drt__inv_2", "inv_1")]:
        expected += [(f"``{cell}``", f"``sky130_fd_sc_hd__{kit}``", corner) for corner in SCALE]
    assert pairs == expected
    assert "tiehi" not in added["compare.rst"] and "tielo" not in added["compare.rst"]
    assert "``drt__inv_2`` is also set beside ``sky130_fd_sc_hd__inv_1``" in " ".join(added["compare.rst"].split())


@pytest.mark.parametrize("cell, kit", [("drt__nor3b_1", "nor2_1"), ("drt__inv_1", "inv_1"), ("drt__inv_2", "inv_2"),
                                       ("drt__inv_2", "inv_1")])
@pytest.mark.parametrize("corner", list(SCALE))
def test_added_cell_at_the_point_of_each_kit_cell(added, cell, kit, corner):
    path = Path(PDK) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    at = datasheet.point(datasheet.kit_cell(path, f"sky130_fd_sc_hd__{kit}"))
    constant, per_slew, per_load = RISE[cell]
    rise = constant * SCALE[corner] + per_slew * at.slew + per_load * at.load
    # each edge's energy is 2 fJ plus 1 fJ for each unit of scale, 10 fJ per ns of slew and 50 fJ per pF
    energy = 2 * (0.002 + 0.001 * SCALE[corner] + 0.01 * at.slew + 0.05 * at.load)
    rows = table_rows(added["compare.rst"])
    found = [row for row, kit_row in zip(rows, rows[1:]) if row[0] == f"``{cell}``" and row[1] == corner
             and kit_row[0] == f"``sky130_fd_sc_hd__{kit}``"]
    assert len(found) == 1
    row = found[0]
    assert (row[3], row[4]) == (f"{at.slew * 1e3:.1f}", f"{at.load * 1e3:.2f}")
    assert row[5] == f"{(9 if cell == 'drt__nor3b_1' else 3) * 0.46 * 4.08:.3f}"
    assert row[6] == f"{rise * 1e3:.1f}"
    assert row[8] == f"{energy * 1e3:.2f}"


@pytest.mark.parametrize("cell, pin, level", [("drt__tiehi_1", "HI", "VDD"), ("drt__tielo_1", "LO", "VSS")])
def test_tie_page_gives_level_and_leakage_only(added, cell, pin, level):
    text = added[f"{cell}.rst"]
    for missing in ("Delay and energy", "Nearest kit cell", "Input capacitance"):
        assert missing not in text
    sections = text.split("\nOutput level\n")[1].split("\nLeakage\n")
    assert table_rows(sections[0]) == [["pin", "function", "level"], [pin, f"``{'1' if level == 'VDD' else '0'}``",
                                                                       level]]
    leakage = {"drt__tiehi_1": 0.0012, "drt__tielo_1": 0.0015}[cell]
    assert table_rows(sections[1].split("\nOwn benches\n")[0]) == [
        ["state", "tt_025C_1v80 (nW)", "ss_100C_1v60 (nW)"],
        ["any state", f"{leakage:#.3g}", f"{leakage * 1.7:#.3g}"]]
    assert "no history" in " ".join(text.split())


def test_inner_nodes_are_stated(added):
    for cell in ("drt__inv_1", "drt__inv_2"):
        assert "It has no inner node" in " ".join(added[f"{cell}.rst"].split())
    nor3b = " ".join(added["drt__nor3b_1.rst"].split())
    assert "12 p-devices" in nor3b and "two or more inputs are 1" in nor3b
    assert "Delay and energy" in nor3b and "``sky130_fd_sc_hd__nor2_1``" in nor3b


@pytest.mark.parametrize("functions, message", [
    (("A", "A"), "has the function 'A', expected 1 or 0"),
    (("1", "0"), "has the functions '1' and '0' at its corners"),
    (("0", "1"), "has the functions '0' and '1' at its corners"),
])
def test_tie_output_that_is_no_constant_fails(tmp_path, added_root, functions, message):
    changed = []
    for path, function in zip(ADDED_LIBERTY, functions):
        text = path.read_text()
        tie = text.index('cell ("drt__tiehi_1")')
        changed.append(tmp_path / path.name)
        changed[-1].write_text(text[:tie] + text[tie:].replace('function : "1";', f'function : "{function}";', 1))
    with pytest.raises(DatasheetError, match=f"drt__tiehi_1: output HI {message}"):
        write(tmp_path / "doc", liberty_paths=changed, cells=["drt__tiehi_1"], root=added_root)
    assert not (tmp_path / "doc").exists()
