import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def kit_paths(pdk_root):
    root = Path(pdk_root) / "sky130A"
    paths = {
        "tech": root / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
        "map": root / "libs.tech/klayout/tech/sky130A.map",
    }
    for path in paths.values():
        if not path.is_file():
            raise StreamError(f"{path}: no such kit file")
    return paths


def placed_masters(def_path):
    """The master of every component of the DEF, by a plain reading of its COMPONENTS section."""
    masters = set()
    inside = False
    for line in Path(def_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            inside = False
        elif inside and words[:1] == ["-"]:
            if len(words) < 3:
                raise StreamError(f"{def_path}: unreadable component line '{line.strip()}'")
            masters.add(words[2])
    if not masters:
        raise StreamError(f"{def_path}: no component is placed")
    return masters


def cell_layout(gds_path, name):
    if not gds_path.is_file():
        raise StreamError(f"{gds_path}: no GDS of {name}")
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise StreamError(f"{gds_path}: top cells {tops}, not {name}")
    return layout


def stream(def_path, gds_dir, lef_dir, out, site_lef, pdk_root):
    def_path, gds_dir, lef_dir = Path(def_path), Path(gds_dir), Path(lef_dir)
    if not def_path.is_file():
        raise StreamError(f"{def_path}: no such DEF")
    kit = kit_paths(pdk_root)
    masters = placed_masters(def_path)
    lefs = [(lef_dir / f"{name}.lef").resolve() for name in sorted(masters)]
    for path in lefs + [Path(site_lef)]:
        if not path.is_file():
            raise StreamError(f"{path}: no such LEF")
    macros = [cell_layout(gds_dir / f"{name}.gds", name) for name in sorted(masters)]

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit["map"])
    config.lef_files = [str(kit["tech"].resolve()), str(Path(site_lef).resolve())] + [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = macros
    config.macro_resolution_mode = 2   # cells only from their GDS, never from their LEF
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading")
    found = {layout.cell(index).name for index in tops[0].each_child_cell()}
    missing = masters - found
    if missing:
        raise StreamError(f"{def_path}: {' '.join(sorted(missing))} not placed in the GDS")
    for name in masters:
        cell = layout.cell(name)
        if cell.is_empty():
            raise StreamError(f"{name}: empty in the merged GDS; its layout was not read")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/stream.py",
                                     description="Merges a routed DEF with the cells' GDS into one GDS.")
    parser.add_argument("--def", dest="def_path", default="build/block/final.def")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--site-lef", default="lef/site.lef")
    parser.add_argument("--out", default="build/block/final.gds")
    arguments = parser.parse_args(argv)
    try:
        out = stream(arguments.def_path, arguments.gds_dir, arguments.lef_dir, arguments.out,
                     arguments.site_lef, os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
