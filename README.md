# dualrail-tiles

dualrail-tiles is a hard macro for smart-card cryptography. It contains four secured NAND slices in dual-rail return-to-zero logic with completion detection. The slices are tiled from the project's own SKY130 leaf cells, which are drawn by Magic Tcl scripts and named drt__NAME_DRIVE (for example drt__c2_1).

## Tools

The following tools must be on the PATH:

- Magic
- ngspice
- Netgen
- KLayout
- OpenROAD
- Yosys
- Icarus Verilog
- Python 3, with the packages in requirements.txt
- signoff, the project's sign-off command

signoff is installed on the machine and is not part of the repository. The Python packages are installed in a virtual environment under build/venv, which the Makefile creates. The SKY130 PDK is read from PDK_ROOT (/opt/pdk when unset).

## Use

`make` builds every view of every cell into build/: the Magic layout, GDS and LEF, the extracted netlists of the logic cells (`signoff extract`, into build/extracted/), the Liberty of each corner (build/lib/, written by `python -m dualrail.characterise`, one ngspice process for each cell and corner) and the Verilog models (build/verilog/). It also places and routes the test block of flow/block.v in OpenROAD (`flow/block.tcl`) and merges its DEF with the cells' GDS in KLayout (`flow/stream.py`, run by the Python that PYTHON_EXE names, /opt/eda/bin/python when unset) into build/block/final.gds, which the sign-off's routed check reads. `make block` builds only the block. Cells and corners are built in parallel when make is given -j.

`make lef`, `make liberty` and `make verilog` copy the built views into lef/, lib/ and verilog/, where they are committed. The sign-off compares the committed views with the built ones.

`make test` builds what is missing, runs the tests and then the whole sign-off, `signoff run signoff/dualrail.toml`.

`make datasheets`, after a whole sign-off run, writes the cell pages into doc/cells/ and the comparison with sky130_fd_sc_hd into doc/compare.rst.

## Sign-off

The library is signed off only when the last line of `signoff run signoff/dualrail.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure stands in signoff/pending, with one row and its reason for each open item. It is not a sign-off.

## Folders

| folder | contents |
|---|---|
| layout/ | Magic Tcl scripts: design rules, drawing procedures and one script per cell in layout/cells/ |
| cells/ | schematics of the leaf cells (CDL), written apart from the layout |
| lef/ | committed LEF views of the cells and the site (site.lef) |
| lib/ | committed Liberty of each corner |
| verilog/ | committed Verilog models |
| signoff/ | sign-off configuration, limits and the pending list |
| dualrail/ | Python package: the project's own benches, the characteriser, the writers of the Verilog and datasheet views, and the checks of the routed block's netlist and rows |
| tests/ | pytest tests, their cases and fixtures, and the faults planted by the sign-off |
| doc/ | documentation, with one datasheet for each cell in doc/cells/ |
| flow/ | netlist of the routed test block, and the OpenROAD and KLayout scripts that place, route and stream it |
| build/ | everything built, never committed |
