import json
import os
import shutil
import subprocess

from benches import ROOT

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
STREAM = ROOT / "flow" / "stream.py"
SMALL = ROOT / "tests" / "cases" / "routed_small.def"
GDS = ROOT / "build" / "gds"
LEF = ROOT / "lef"

# shapes per layer of one cell and its subcells, and the instances of each top cell by master
SUMMARY = """
import json, sys
import klayout.db as db

def shapes(layout, cell):
    counts = {}
    for index in layout.layer_indexes():
        found = 0
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            found += 1
            iterator.next()
        if found:
            counts[str(layout.get_info(index))] = found
    return counts

layout = db.Layout()
layout.read(sys.argv[1])
tops = {}
for top in layout.top_cells():
    masters = {}
    for instance in top.each_inst():
        name = instance.cell.name
        masters[name] = masters.get(name, 0) + instance.size()
    tops[top.name] = masters
cell = layout.cell(sys.argv[2])
print(json.dumps({"tops": tops, "shapes": None if cell is None else shapes(layout, cell)}))
"""


def run(tmp_path, def_path, gds_dir=GDS):
    return subprocess.run([PYTHON, str(STREAM), "--def", str(def_path), "--gds-dir", str(gds_dir),
                           "--lef-dir", str(LEF), "--site-lef", str(LEF / "site.lef"),
                           "--out", str(tmp_path / "out.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def summary(gds_path, cell):
    result = subprocess.run([PYTHON, "-c", SUMMARY, str(gds_path), cell], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def small(tmp_path):
    path = tmp_path / SMALL.name
    shutil.copy(SMALL, path)
    return path


def gds_copy(tmp_path, leave_out=()):
    folder = tmp_path / "gds"
    folder.mkdir()
    for path in GDS.glob("*.gds"):
        if path.name not in leave_out:
            shutil.copy(path, folder / path.name)
    return folder


def test_small_cells_come_from_gds(tmp_path):
    result = run(tmp_path, small(tmp_path))
    assert result.returncode == 0, result.stderr

    merged = summary(tmp_path / "out.gds", "drt__nor2b_1")
    assert list(merged["tops"]) == ["drt_small"]
    placed = {name: count for name, count in merged["tops"]["drt_small"].items() if name.startswith("drt__")}
    assert placed == {"drt__tap_1": 4, "drt__nor2b_1": 2, "drt__fill_1": 6}

    # poly and diffusion exist only in the GDS, so equal counts on every layer rule out the LEF
    alone = summary(GDS / "drt__nor2b_1.gds", "drt__nor2b_1")
    assert merged["shapes"] == alone["shapes"]
    assert "66/20" in merged["shapes"]


def test_missing_gds(tmp_path):
    result = run(tmp_path, small(tmp_path), gds_copy(tmp_path, leave_out={"drt__fill_1.gds"}))

    assert result.returncode == 1
    assert "no GDS of drt__fill_1" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_gds_of_another_cell(tmp_path):
    folder = gds_copy(tmp_path)
    shutil.copy(GDS / "drt__tap_1.gds", folder / "drt__fill_1.gds")
    result = run(tmp_path, small(tmp_path), folder)

    assert result.returncode == 1
    assert "top cells ['drt__tap_1'], not drt__fill_1" in result.stderr


def test_missing_def(tmp_path):
    result = run(tmp_path, tmp_path / "absent.def")

    assert result.returncode == 1
    assert "no such DEF" in result.stderr


def test_def_without_components(tmp_path):
    text = SMALL.read_text()
    start = text.index("COMPONENTS 12 ;")
    end = text.index("END COMPONENTS\n")
    path = tmp_path / "empty.def"
    path.write_text(text[:start] + "COMPONENTS 0 ;\n" + text[end:])
    result = run(tmp_path, path)

    assert result.returncode == 1
    assert "no component is placed" in result.stderr
