import os
import shutil
from pathlib import Path

import pytest

from benches import ROOT
from dualrail import characterise, liberty

CASES = ROOT / "tests" / "cases"

TEXT = '''/* a comment */
library ("test") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("one") {
        area : 2.5;
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.003");
                    values("1.0, 2.0", \\
                           "3.0, 5.0");
                }
            }
        }
    }
}
'''


def rise():
    return liberty.parse(TEXT).one("cell").one("pin", "Y").one("timing").one("cell_rise")


def test_attributes_and_groups_are_read():
    library = liberty.parse(TEXT)
    assert library.name == "test"
    assert library.get("time_unit") == "1ns"
    assert library.one("cell", "one").get("area") == "2.5"
    assert rise().values("values") == [[1.0, 2.0], [3.0, 5.0]]


def test_lookup_at_grid_points_and_between_them():
    table = rise()
    assert liberty.lookup(table, 0.3, 0.001) == pytest.approx(3.0)
    assert liberty.lookup(table, 0.1, 0.003) == pytest.approx(2.0)
    # by hand: 1 + (3 - 1) / 2 = 2 along the slew, 2 + (5 - 2) / 2 = 3.5 at the far load, then halfway
    assert liberty.lookup(table, 0.2, 0.002) == pytest.approx((2.0 + 3.5) / 2)


def test_lookup_outside_the_index_fails():
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.lookup(rise(), 0.31, 0.002)
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.lookup(rise(), 0.2, 0.0009)


def test_garbled_texts_fail():
    with pytest.raises(liberty.LibertyError, match="closing brace"):
        liberty.parse(TEXT.rstrip().rstrip("}"))
    with pytest.raises(liberty.LibertyError, match="library group"):
        liberty.parse("cell (x) { }")
    with pytest.raises(liberty.LibertyError, match="no value"):
        liberty.parse('library (x) { area : ; }')
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.parse(TEXT.replace('"3.0, 5.0"', '"3.0, five"')).one("cell").one("pin").one("timing") \
            .one("cell_rise").values("values")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "none.lib")


def test_one_cell_of_the_kit_is_cut_out():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    library = liberty.parse(liberty.cell_text(path, "sky130_fd_sc_hd__nor2_1"))
    assert [cell.name for cell in library.all("cell")] == ["sky130_fd_sc_hd__nor2_1"]
    assert library.get("time_unit") == "1ns"
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.cell_text(path, "sky130_fd_sc_hd__nokit_1")


# tie cells as characterise.py writes them

TIES = {"drt__tiehi_1": ("HI", "1", 2.5e-12), "drt__tielo_1": ("LO", "0", 0.0)}


def tie_library(folder):
    lefs = folder / "lef"
    lefs.mkdir()
    for cell in characterise.PHYSICAL:
        shutil.copy(ROOT / "lef" / f"{cell}.lef", lefs)
    for cell in TIES:
        shutil.copy(CASES / "added_cells_lef" / f"{cell}.lef", lefs)
    results = [{"cell": cell, "corner": "tt_025C_1v80", "slews": [], "loads": [], "events": {},
                "leakage": {None: leakage}} for cell, (_, _, leakage) in TIES.items()]
    path = folder / "drt__tt_025C_1v80.lib"
    path.write_text(characterise.library("tt_025C_1v80", results, lefs))
    return path


def test_tie_library_is_read_back(tmp_path):
    library = liberty.read(tie_library(tmp_path))
    assert [cell.name for cell in library.all("cell")] == ["drt__fill_1", "drt__tap_1", *TIES]
    for name, (pin, function, leakage) in TIES.items():
        cell = library.one("cell", name)
        assert float(cell.get("area")) == pytest.approx(3 * 0.46 * 4.08)
        assert float(cell.get("cell_leakage_power")) == pytest.approx(leakage * 1e9)
        assert cell.all("leakage_power") == []
        output = cell.one("pin", pin)
        assert output.get("direction") == "output" and output.get("function") == function
        assert output.groups == [] and "max_capacitance" not in output.attributes
