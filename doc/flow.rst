Flow
====

``make`` builds every cell with one Magic process each: the layout script in
``layout/cells`` is run against the rule table and the drawing procedures, and
Magic writes the cell's ``.mag``, GDS and LEF into ``build/``. ``make lef``
copies the built LEFs into ``lef/``, where they are committed, and the rebuilt
check of the sign-off compares the two. ``make`` also runs ``signoff extract`` on
the nine logic cells, characterises them at both corners from those netlists
and writes the Liberty and Verilog views (``doc/characterisation.rst``). The
netlists of ``drt__or3b_1`` and ``drt__c2_1`` are also the reference of the
balance bench of ``drt__or3dummy_1``. ``make test`` runs pytest and then
``signoff run signoff/dualrail.toml`` as a whole. The Makefile exports
``PDK_ROOT`` (``/opt/pdk`` when unset), because the kit's magicrc reads it from
the environment.

``.ci/run`` checks that the tools are present, makes the Python virtual
environment under ``build/venv``, prints ``signoff/pending`` and then runs the
build, pytest and the sign-off. It prints the wall time of each stage as a line
``stage NAME: N s``.

The routed block
----------------

The routed check of the sign-off needs a placed and routed block that uses
every row cell as it is now drawn. ``flow/block.v`` is a flat netlist of four
secured NAND slices, each of four ``drt__c2_1``, one ``drt__or3b_1`` and one
``drt__or3dummy_1`` wired as the Protocol table of the architecture gives,
and for each bit a ``drt__nor2b_1`` on y0 and y1 whose output is 1 while the
bit is NULL. The cells that no slice uses are placed once each. A
``drt__nor3b_1`` takes slice 0's three C-elements of y1, which never fire
together, and a ``drt__inv_2`` drives its inverse out. A ``drt__inv_1`` drives
slice 1's VALID out, and ``drt__tiehi_1`` and ``drt__tielo_1`` drive two
outputs. ``python -m dualrail.block`` refuses the netlist before OpenROAD
runs when a row cell of ``signoff/dualrail.toml`` is neither instantiated nor
inserted by the flow, when an instance's pins differ from its LEF, or when a
net has no driver, two drivers or no load.

``flow/block.tcl`` runs in one OpenROAD process on one thread. It reads the
kit's ``sky130_fd_sc_hd__nom.tlef``, ``lef/site.lef`` and the cell LEFs of
``build/lef``, and floorplans rows of ``unit12t`` at 50 % utilisation with a
margin of two rows and 18 sites around the core. The li1 tracks lie on the
template's pin grid and the metal tracks are the kit's. ``tapcell`` places
``drt__tap_1`` at the distance that ``drt::tap_distance`` derives from the rule
table (31 sites, 14.26 um) and as the endcap of every row. The met1 rails
follow the rows and a met4 grid of 1.6 um straps joins them, with the block's
VDD and VSS pins on met4. After global and detailed placement,
``filler_placement`` puts ``drt__fill_1`` on every empty site, because a gap of
one to three sites breaks nwell.2a and a wider one nwell.4 and LU.3. Signals
are routed on met1 to met4. The script stops with an error when
``detailed_route`` leaves a violation, and writes ``build/block/final.odb``,
``final.def`` and OpenROAD's wire length of each net.

``python -m dualrail.routed`` then reads the DEF, fails when a site of a row is
empty or held twice or when a cell is flipped against its row, and prints the
block's size, utilisation and wire length into ``build/block/figures.txt``.
``flow/stream.py``, run by the Python of ``PYTHON_EXE`` (which has the klayout
module), reads the DEF through the kit's KLayout layer map and takes every cell
from its Magic GDS, never from its LEF, into ``build/block/final.gds``.
``[routed]`` in ``signoff/dualrail.toml`` names the three files.

The block of the CI run of commit a94baef on 2026-12-20, pinned to two cores,
as ``build/block/figures.txt`` and OpenROAD's log give it. Before the five
cells of that commit were added, the block of commit 85ad559 had 28 cells on
a die of 47.80 x 47.56 um and 1021.3 um of wire.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - die
     - 49.04 x 48.80 um
   * - core
     - 7 rows, 919.6 um2
   * - cells of the netlist
     - 33 (16 ``drt__c2_1``, 4 each of ``drt__or3b_1``, ``drt__or3dummy_1``
       and ``drt__nor2b_1``, and one each of ``drt__nor3b_1``,
       ``drt__inv_1``, ``drt__inv_2``, ``drt__tiehi_1`` and
       ``drt__tielo_1``), 527.4 um2
   * - taps and fills
     - 23 ``drt__tap_1``, 186 ``drt__fill_1``
   * - utilisation
     - 57.3 % of the core, 62.0 % with the taps
   * - wire length
     - 1002.0 um (met1 138.3, met2 739.1, met3 124.6 um, and the met4
       straps)
   * - detailed routing
     - no violation
   * - run time
     - 33 s for the block stage in the CI build on two cores, beside the
       characterisation

The wire length is the sum of the DEF's routed segments, which
``tests/test_routed.py`` compares with OpenROAD's own wire length of each net
(1019.0 um for the block of commit 85ad559). The block's signal pins lie on one edge, where
``place_pins`` put them, and the flow is not driven by timing because it reads
no Liberty.

Run times
---------

The times below come from two runs of commit c00e0a6 on a clean clone, on
2026-12-20, on this machine (8 cores). The first is the CI run
(``CI=true bash .ci/run`` with an empty HOME). The second repeated each stage
pinned to two cores with ``taskset -c 0,1``, as on the two-core machine that
the CI budget of 60 minutes assumes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - stage
     - CI run, 8 cores
     - two cores
     - command
   * - build
     - 1 s
     - 1.3 s
     - ``make -j all`` (three cells)
   * - pytest
     - 38 s
     - 38.8 s
     - ``python -m pytest tests`` (119 tests)
   * - signoff
     - 37 s
     - 52.7 s
     - ``signoff run signoff/dualrail.toml``

The whole CI run took 97 s. The CI run of commit 9965ab1, with five cells and
the balance bench, took 136 s on a clean clone with an empty HOME: build 4 s
(which now includes two extractions), pytest 58 s (168 tests) and signoff 48 s,
of which spec took 24 s, faults 22 s (both faults) and abutment 19 s. pytest spends most of its time in the tests that
run ngspice with the kit's models, each process loading them for about 8 s.
In the sign-off, spec (18 s), faults (17 s) and abutment (10 s) took the
longest on 8 cores. The checks that have nothing built to judge yet (logic,
liberty, arcs, routed and the rows of cells not drawn) stand open in
``signoff/pending``. The lock check is not applicable in a clone that has no
shared lock beside it.

The CI run of commit a4c2287, which adds the characterisation, took 384 s on a
clean clone with an empty HOME: build 188 s, pytest 117 s (270 tests) and
signoff 61 s. Nearly all of the build is the characterisation, whose longest
process is ``drt__c2_1`` at ``ss_100C_1v60``. In the sign-off, ``arcs`` took
22 s and ``logic`` 17 s.

The CI run of commit 2aa0b21, which adds ``drt__fill_1`` and the routed block,
ran the build in 114 s, pytest in 73 s (337 tests) and signoff in 41 s. The
block flow ran inside the build beside the characterisation, and the routed
check took 14 s of the sign-off. The CI run of commit 85ad559, which adds the
charge bench and the redrawn OR3B, ran the build in 146 s, pytest in 124 s
(397 tests and 3 expected misses) and signoff in 39 s.

The CI run of commit a94baef, which adds ``drt__nor3b_1``, ``drt__inv_1``,
``drt__inv_2``, ``drt__tiehi_1`` and ``drt__tielo_1``, was pinned to two cores
(``CI=true taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME)
on 2026-12-20, as on the two-core machine of the plan's budget. It ran the
build in 343 s (the block stage 33 s of it), pytest in 144 s (471 tests and 3
expected misses) and signoff in 119 s, of which ``spec`` took 87 s, ``arcs``
80 s and ``logic`` 57 s, about 10 minutes in all. The budgets of the plan hold
with room to spare. The CI run of commit b3fe2d8, whose cells and
characteriser are the same, took 117 s for the build, 116 s for pytest (464
tests and 3 expected misses) and 41 s for signoff on the 8 cores.

The CI run of commit aad3319, whose characteriser starts the arcs of the cells
with a function from the operating point and whose sign-off adds the three
``settled_*`` benches, took 167 s for the build, 229 s for pytest (494 tests
and 3 expected misses) and 77 s for signoff on the 8 cores, with ``spec`` at
51 s. The same machine characterised C2 at tt in 98.1 s in that run, against
72.5 s on two cores in the run of a94baef, so it ran slower than on that day.
It was not run on two cores, so the budgets below are not measured for it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - budget
     - limit
     - CI run of a94baef on two cores
   * - whole CI run
     - 60 min
     - about 10 min (606 s in the three stages)
   * - characterisation of the leaf cells, both corners
     - 14 min
     - 356 s, below
   * - routed block
     - 5 min
     - 33 s
   * - ``signoff run`` without the macro
     - 10 min
     - 119 s
   * - pytest
     - 3 min
     - 144 s

Characterisation times
----------------------

Each cell is characterised at each corner by one ngspice process, and the pool
has one worker for each core that the process may run on. The times below are
the wall time of each process in the CI run of commit a94baef on two cores, as
``build/lib/times.csv`` records them. A transient is one arc at one point of
the index, or one held state of C2. The leakage of the other cells is taken at
operating points, which are counted with them, and a tie has only its one
operating point.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20

   * - cell
     - transients
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``drt__c2_1``
     - 230
     - 72.5 s
     - 103.3 s
   * - ``drt__nor2b_1``
     - 199
     - 14.5 s
     - 22.6 s
   * - ``drt__or3b_1``
     - 298
     - 50.7 s
     - 102.1 s
   * - ``drt__or3dummy_1``
     - 100
     - 25.5 s
     - 49.3 s
   * - ``drt__nor3b_1``
     - 298
     - 34.7 s
     - 48.8 s
   * - ``drt__inv_1``
     - 100
     - 19.0 s
     - 11.8 s
   * - ``drt__inv_2``
     - 100
     - 18.7 s
     - 17.0 s
   * - ``drt__tiehi_1``
     - 1
     - 5.5 s
     - 5.4 s
   * - ``drt__tielo_1``
     - 1
     - 6.4 s
     - 4.6 s

The 18 processes add up to 612 s of one core. Most of a tie's time, and much
of an inverter's, is ngspice loading the models. The five cells of this commit
add 172 s, against the 1,000 s that the plan's budget allowed for them
together with CDET2. The characterisation alone, run again with
``taskset -c 0,1 make`` on the same clone after the CI run, took 356 s on the
two cores, against the budget of 14 minutes.

Bench times
-----------

Each own bench was run alone with ``signoff sim signoff/dualrail.toml BENCH
--corner CORNER`` on the cells of commit 48e77ab, which c00e0a6 leaves
unchanged, on 2026-12-20 on this machine. The times are wall times of the whole
command, extraction included, and each bench runs one ngspice process on one
thread.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - bench
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``memoryless_c2`` (345 cycles)
     - 20.4 s
     - 22.1 s
   * - ``memoryless_nor2b`` (29 cycles)
     - 3.0 s
     - 3.3 s
   * - ``input_cap_c2``
     - 3.2 s
     - 3.9 s
   * - ``input_cap_nor2b``
     - 2.9 s
     - 2.9 s

The benches of ``drt__or3b_1`` and ``drt__or3dummy_1`` and the balance
benches were timed the same way on 2026-12-20, on the cells of commit 9965ab1.
Other short jobs (pytest, one extraction) ran beside some of them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - bench
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``memoryless_or3b`` (66 cycles)
     - 6.2 s
     - 5.4 s
   * - ``memoryless_or3dummy`` (10 cycles)
     - 3.7 s
     - 4.3 s
   * - ``input_cap_or3b``
     - 4.9 s
     - 4.8 s
   * - ``balance_c2``
     - 2.7 s
     - 2.9 s
   * - ``balance_nor2b``
     - 3.0 s
     - 2.9 s
   * - ``balance_or3b``
     - 3.3 s
     - 2.4 s
   * - ``balance_or3dummy``
     - 2.4 s
     - 2.6 s

The charge benches were timed the same way on 2026-12-20, on the redrawn
``drt__or3b_1`` and ``drt__or3dummy_1``, one after the other with nothing else
running. ``charge_nor2b`` exits with status 1 once its one simulation is
read, because its evaluation phase has no spread. ``charge_c2`` has no row, so
``signoff run`` does not run it. The charge rows hold at tt alone, so a
sign-off run makes only the tt runs of the other three.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - bench
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``charge_or3b``
     - 11.3 s
     - 9.8 s
   * - ``charge_or3dummy``
     - 14.9 s
     - 11.1 s
   * - ``charge_nor2b``
     - 4.8 s
     - 6.0 s
   * - ``charge_c2``
     - 7.5 s
     - 7.9 s

The benches of ``drt__nor3b_1`` were timed the same way on 2026-12-20, on the
cell of commit cf4bbb4, pinned to two cores while a characterisation ran on
two others.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - bench
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``memoryless_nor3b``
     - 4.5 s
     - 3.4 s
   * - ``input_cap_nor3b``
     - 2.9 s
     - 2.6 s
   * - ``balance_nor3b``
     - 1.6 s
     - 1.9 s
   * - ``charge_nor3b``
     - 7.8 s
     - 8.6 s

The balance bench itself, run as ``python -m dualrail.balance CELL`` on the
extracted netlist, took 0.4 to 0.6 s for each cell, most of it starting Python
and importing networkx, so nearly all of its time under ``signoff sim`` is the
extraction.

The fault ``c2_no_zero_removal`` remakes ``drt__c2_1`` in a copy and runs
``memoryless_c2`` at both corners, which took 17 s of the CI run's faults
check.
