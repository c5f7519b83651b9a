Characterisation
================

The timing, power and function views of the logic cells are made from the
netlists that ``signoff extract`` writes into ``build/extracted``, so that
they describe the drawn cells with their wiring capacitance. ``make`` runs
``python -m dualrail.characterise``, which writes one Liberty file for each
corner into ``build/lib``, and ``python -m dualrail.verilog``, which writes one
Verilog model for each cell into ``build/verilog``. ``make liberty`` and
``make verilog`` copy them into ``lib/`` and ``verilog/``, where they are
committed, and the sign-off's ``rebuilt`` check compares the two.

Set-up
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - corners
     - ``tt_025C_1v80`` (tt, 1.80 V, 25 C) and ``ss_100C_1v60`` (ss, 1.60 V,
       100 C), with the kit's ``libs.tech/combined`` models
   * - index
     - the 7 x 7 slew and load index of the first delay table of the nearest
       ``sky130_fd_sc_hd`` cell at the same corner, so that the tables compare
       point by point
   * - thresholds
     - delay at 50 %, transition from 20 % to 80 %, as the kit's
   * - driver
     - a straight ramp from rail to rail, lasting the slew divided by 0.6
   * - load
     - a capacitor on the output, and VPB and VNB fed from sources of their
       own

Each cell is characterised at each corner by one ngspice process, because
loading the model set takes about 8 s. The process runs every transient of
the cell through a ``.control`` loop that changes the input waveforms and the
load with ``alter``. A pool with one worker for each core that the process
may run on (so that ``taskset`` bounds it) runs the 18 processes of nine cells
at two corners, and each ngspice process runs on one thread with the seed fixed at
1. Every transient has a fixed stop time and a largest step of 10 ps, and
ngspice stops with an error when its step falls below its least, so no run
is bounded by a wall-clock time.

Arcs and states
---------------

Arcs are measured only in the input states that the dual-rail protocol
presents, and the Liberty ``when`` conditions name them. NOR2B, NOR3B and OR3B
never see two inputs high, because the C-elements that drive them never fire
together, and ``signoff`` is given the same allowed set with ``legal``.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - cell
     - arcs
     - leakage states
   * - ``drt__c2_1``
     - A rising with B high (Y rises), A falling with B low (Y falls), A
       rising and falling alone (Y holds, input energy), and the same for B
     - the six states of A, B and Y that the protocol reaches
   * - ``drt__nor2b_1``
     - both edges of A with B low, and of B with A low
     - no input high, A high, B high
   * - ``drt__or3b_1``
     - both edges of each input with the other two low
     - no input high, and each input high alone
   * - ``drt__or3dummy_1``
     - both edges of A
     - A low, A high
   * - ``drt__nor3b_1``
     - both edges of each input with the other two low
     - no input high, and each input high alone
   * - ``drt__inv_1``, ``drt__inv_2``
     - both edges of A
     - A low, A high
   * - ``drt__tiehi_1``, ``drt__tielo_1``
     - none
     - the cell's one state

Every arc is measured from the settled state of its condition, because a phase
of the protocol may last any time. In a cell with a function, the inputs hold
their levels before the edge from time zero, so each transient starts from the
operating point and the edge comes at 1 ns. A lattice node of NOR3B, OR3B or
OR3DUMMY that only devices in subthreshold reach has then settled, although
after an edge it creeps for microseconds. Such a node is lowest once settled,
so the edge that recharges it is then slowest.

C2 holds its state and has more than one operating point. Its transients
start with every input low and drive the set-up edges that bring the cell
into the arc's state, each followed by a wait of 2 ns plus 150 ns for each pF
of load, so C2 is measured from the state that the protocol leaves it in, for
example with Y high after B has fallen before A. C2 drives every inner node in
every state. In runs of the characteriser on 2026-12-20 on the extracted C2 of
commit aad3319 at tt (0.01 ns and 1.5 ns, 0.0005 pF), waits of 4 ns and 6 ns
changed no delay or transition by more than 0.001 ps.

The output must be within 1 % of the other rail before the edge and within 1 %
of its final rail at the end, or the run is refused.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - measured as
   * - delay
     - from the input's 50 % crossing to the output's first 50 % crossing
       after it
   * - transition
     - 20 % to 80 % of the output edge
   * - internal energy
     - the energy that the VDD and VPB sources give from the start of the
       input edge to the end of the run, 2 ns plus 150 ns for each pF of load
       after the edge, less the leakage taken as the mean over the last tenth
       of the window, and less C V\ :sup:`2` of the load where the output
       rises
   * - input energy
     - the same, for an input of C2 that moves alone, as ``internal_power`` of
       the input pin with its condition
   * - pin capacitance
     - charge that the input source gives over the edge, divided by VDD, as
       the median over all the arcs of the pin for each edge
   * - leakage
     - the power of every source (VDD, VPB and the inputs) at the operating
       point; for C2, whose state is held, the mean over the last 100 ns of a
       1 us hold after the set-up edges

In NOR3B, OR3B and OR3DUMMY a rising input leaves lattice nodes that draw
charge from VPB for microseconds after this window, and the tables leave that
charge out.

Leakage is taken at the operating point because an inner node that only
devices in subthreshold reach settles for far longer than any transient. In
a first version that averaged the supply current 20 ns after the last edge,
OR3B drew 4.9 nW with B high at tt, against 0.106 nW at the operating point.
C2 drives every inner node in every state, so its hold settles.

Views
-----

The Liberty follows the kit's header: time in ns, capacitance in pF, energy in
pJ and leakage in nW, with the kit's templates ``del_1_7_7``,
``power_outputs_1`` and ``power_inputs_1``. C2 has no function but a
``statetable`` whose internal node ``IQ`` drives Y, and each of its arcs has
only the edge that its condition allows: rise from A when B is high, fall
from A when B is low. ``drt__tap_1`` and ``drt__fill_1`` are in the Liberty
with their area and supply pins only, marked ``dont_use``. The ties have no
input, so they take no index and have no table. Their output pin has only its
function (``1`` or ``0``) and its supply pins, and the cell has
``cell_leakage_power`` alone, as the kit's ``conb_1`` has. Every junction of a
tie is unbiased in its one state and the models have no gate current, so the
operating point gives about 1e-17 W of either sign, and a state power within
1e-15 A times VDD is written as 0.

The Verilog models are gate-level, with ``USE_POWER_PINS`` around the supply
ports as in the kit. C2 is a user primitive, ``drt__c2_udp``, that sets,
clears and holds as the statetable says. Each ``specify`` path takes its
delays from the tt Liberty at the third slew and the third load of its
tables, which is stated in every file.

The datasheets in ``doc/cells`` and the comparison with the kit in
``doc/compare.rst`` are written by ``make datasheets`` after a whole sign-off
run, because they quote the own benches' figures from that run's
``spec/values.csv``. They read delay and energy at the third slew and third
load of the nearest kit cell's index, and each table names the run that made
it. The layout pictures are drawn by KLayout from the GDS with the kit's layer
properties, at the same scale for every cell.

Sign-off
--------

``signoff`` simulates the views again. Its ``logic`` check drives the
extracted netlists through every legal input vector and state, ``liberty``
reads the files with OpenSTA and Yosys, and ``arcs`` runs ngspice again at
grid points of each table and compares pin capacitance, energy and three
leakage states. The tap has no logic, and its ``[[cell]]`` entry names the
bench ``ties_tap`` (``dualrail/ties.py``) instead, whose rows bound the
resistance from VPB to VDD and from VNB to VSS at 100 ohm. The netlist that
``signoff extract`` writes for the tap joins VPB and VNB to nothing, although
Magic's own extraction of the same GDS joins them, so those rows stand open
with a reason that starts with 'tool:', and ``tests/test_ties.py`` extracts
the GDS with Magic and checks both ties instead. The filler has neither logic
nor a bench, and its ``[[cell]]`` entry gives that reason, so the sign-off
notes it as having no output to simulate. The logic check judges the ties'
constant outputs from their Liberty function and Verilog, so they need no bench
of their own, and ``arcs`` has no arc of theirs to simulate.

Tests
-----

``tests/test_characterise.py`` checks the threshold crossings, delay and
transition on waveforms built in the test, rising and falling, and a swapped
edge or sense fails. OR3DUMMY's rising and falling arcs at 0.01 ns and
0.0005 pF are compared within 2 % with a second ngspice deck that starts from
the operating point and measures them with ``.meas``. At that point a falling
arc measured 2 ns after a set-up edge is 5 % fast. The
energy at the largest load is compared with C V\ :sup:`2` of the load. A
missing or garbled netlist, a netlist with other ports and an unknown corner
fail, and a run of two cells at both corners through a wrapper of ngspice
counts exactly four processes. ``tests/test_verilog.py`` compiles every model
with Icarus Verilog, runs C2's set, clear and hold, and compares the
``specify`` delays with the tables. ``tests/test_datasheet.py`` checks the
figures read at the stated point against hand interpolations and the kit's own
entries.
