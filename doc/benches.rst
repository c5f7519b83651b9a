Own benches
===========

The benches below judge what ``signoff`` does not: memory in the inner nodes,
the symmetry of the device network, the balance of the input rails, the
supply charge that each input draws, and the Liberty's arcs after an input
has rested for long. Each is
a Python module in ``dualrail/`` that ``signoff`` runs as a ``[[bench]]``
command, once for each corner, on the netlist that ``signoff extract`` writes.
A module reads the corner's header and netlist from the ``SIGNOFF_*``
environment, writes its decks into ``SIGNOFF_DIR``, runs one ngspice process on
one thread, and prints its figures as ``name = number``. The balance bench runs
no simulation. A module exits with status 1 when the netlist is missing or
cannot be read, when a port or an expected inner net is missing, when ngspice
reports an error, or when a measurement cannot be made, so a bench that cannot
run never prints a figure.

The ports, inner nets and matched rails of each cell are listed in
``dualrail/cells.py``. The inner nets listed there are those labelled in the
layout, and a netlist that lacks one is refused.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - bench
     - module
     - figures
     - rows
   * - ``memoryless_CELL``
     - ``dualrail/memoryless.py``
     - ``max_dv_pct``, ``max_supply_ua``
     - ``memoryless_*``, ``contention_*``
   * - ``balance_CELL``
     - ``dualrail/balance.py``
     - ``isomorphic``
     - ``balance_*``
   * - ``input_cap_CELL``
     - ``dualrail/input_cap.py``
     - ``spread_pct``, ``cap_RAIL_ff``
     - ``input_cap_*``
   * - ``charge_CELL``
     - ``dualrail/charge.py``
     - ``spread_pct``, ``spread_PHASE_pct``, ``q_PHASE_INPUT_fc``, ``difference_PHASE_fc``
     - ``charge_*``
   * - ``settled_CELL``
     - ``dualrail/settled.py``
     - ``error_share``, ``worst_ngspice_ps``, ``worst_table_ps``
     - ``settled_*``

Memory of the inner nodes
-------------------------

The memoryless bench drives the cell through one transient that follows a de
Bruijn sequence of its cycle kinds, of order 3 for a single cell, so that every
ordered triple of kinds occurs exactly once. A cycle kind is one way through a
cycle of the cell's own protocol.

.. list-table::
   :header-rows: 1
   :widths: 20 10 60

   * - cell
     - kinds
     - cycle kinds
   * - ``drt__c2_1``
     - 7
     - idle, A alone, B alone, and both inputs with A or B arriving first and
       A or B returning first
   * - ``drt__nor2b_1``
     - 3
     - idle, A alone, B alone (A and B are never both 1)
   * - ``drt__or3b_1``
     - 4
     - idle, A alone, B alone, C alone (its inputs come from C-elements, so at
       most one is 1)
   * - ``drt__or3dummy_1``
     - 2
     - idle, A alone
   * - ``drt__nor3b_1``
     - 4
     - idle, A alone, B alone, C alone, as in ``drt__or3b_1``

A cycle has five slots of 2.5 ns (12.5 ns in all). Inputs arrive in slots 0
and 1 and return in slots 2 and 3, and a lone input rises in slot 0 and falls
in slot 3, so the last return of every kind that is not idle falls in slot 3.
Slot 4 is quiet. Every slot is sampled 2 ns after its start, so that the
settled NULL at the end of a cycle is sampled 4.5 ns after the last input edge
whatever the kind. Inputs are ideal sources with 100 ps ramps, each output
carries 2 fF, VPB is fed from a source of its own, and ngspice integrates with
the gear method, because the trapezoidal rule rings at the sample points.

Samples are grouped by logical state and by age, the time since the last input
edge rounded to 10 ps. The logical state is the level of every input and of
every leaf cell's output, read from the simulation, which for a single cell is
its ports. A port more than 10 % of VDD from either rail at a sample fails the
bench. Within each group every inner net of the netlist is compared across all
samples. ``max_dv_pct`` is the largest such difference as a share of the
corner's VDD, and ``max_supply_ua`` is the largest current of the VDD source at
any sample point, where contention between a Z-removal device and a branch
would show. Samples taken before the first input edge form groups of their
own, because the operating point has no history.

Grouping by state and age rather than by cycle kind compares NULL after every
kind with NULL after every other, and A-first with B-first arrival at the same
VALID state. Ages are kept apart because a node that one device passes at a
degraded level settles slowly without any memory (NOR2B's ``pb`` with A = 0
and B = 1).

Symmetry of the network
-----------------------

The balance bench reads the extracted netlist into a bipartite graph with
networkx. Each device is a node labelled with its type, W and L (rounded to
1 nm), and each net is a node labelled with its port name, or with nothing for
an inner net. An edge joins a device to a net and holds the terminals by which
they meet: gate, bulk, and channel for drain and source, which are
interchangeable. A device whose drain and source share a net has one edge with
two channel terminals. Parasitic capacitors are left out. A netlist with
resistors is refused, because an RC extraction splits a net into pieces, and so
is a device with a multiplier (``m``, ``nf``), because it would count once.

A cell passes when the graph is isomorphic (by the VF2 matcher of networkx) to
itself with the port labels of its balanced rails exchanged, for every exchange
of the table below. ``isomorphic`` is 1 when every exchange holds and 0 when
any fails, and a note names each exchange that failed.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - cell
     - exchanges
   * - ``drt__c2_1``, ``drt__nor2b_1``
     - A with B
   * - ``drt__or3b_1``, ``drt__nor3b_1``
     - A with B, B with C, and A with C
   * - ``drt__or3dummy_1``
     - none; the cell must be isomorphic to a reference, below

The reference of ``drt__or3dummy_1`` is ``drt__or3b_1`` with B and C made inner
nets, each driven by a copy of the output stage of ``drt__c2_1`` (the devices
gated by the net that drives Y from the supplies), whose inputs are the net
``hi`` of OR3DUMMY's own tie pair. The netlists of ``drt__or3b_1`` and
``drt__c2_1`` are the ones that ``signoff extract`` writes into
``build/extracted``, which ``make`` builds before the sign-off. Only the tie
pair is taken from the cell under test, so a dummy input tied by a wire leaves
the cell two devices short of the reference.

The exchanges are given as mappings of port names, so the macro's set is the
exchange of slice 0 with slice 1, of slice 2 with slice 3, and of the pair
(0, 1) with the pair (2, 3), each swapping every port of one group with the
port in the same place in the other. The exchange of two slices that no
completion cell pairs is not in the set, because no drawing of the tree can
hold it.

The bench runs at both corners, as every ``[[bench]]`` does, but prints the
same at both, since no corner changes the graph.

Input capacitance
-----------------

The input capacitance bench drives each matched rail of the cell from 0 to VDD
by a 100 ps ramp, with every other input low, which the protocol allows, and
2 fF on each output. The charge that the rail's source delivers is integrated
from the start of the ramp to 3 ns, and the capacitance is that charge over the
swing. Every rail is measured on its own copy of the cell in one ngspice
process. The current must have died out by the end of the window: what remains,
taken over the whole window, must stay under 0.2 % of the charge.

``spread_pct`` is (largest - least) / mean x 100 over the matched rails (A and B
for ``drt__c2_1`` and ``drt__nor2b_1``, A, B and C for ``drt__or3b_1`` and
``drt__nor3b_1``).

Coupling from a rail to a net that moves the other way counts about twice. In
NOR2B, Y falls as A or B rises, and in C2 the mid node ``ma`` falls as A rises
alone (``mb`` as B does), while Y, ``n`` and the other mid nodes stay where
they are.

In OR3B, ``n`` falls whichever input rises, and each input also pulls three
lattice nodes down towards a degraded low level (``pa``, ``pab`` and ``pca`` for
A, and their images for B and C). Those nodes settle slowly, so coupling from
an input to its own three nodes also feeds the current that is left at the end
of the window. In the drawn cell that current reaches 0.175 % of the charge
for B and C at ``ss_100C_1v60``, against the 0.2 % that the bench allows.

Supply charge
-------------

Equal input capacitance and an isomorphic device graph do not give equal supply
charge, because the bench of the input capacitance judges only the total load
of each input and the balance bench leaves out the parasitic capacitors. The
charge bench judges where that load goes. It makes one full return-to-zero
cycle on each balanced input alone, with the other inputs held at 0 by ideal
sources. The input rises at 0.2 ns and falls at 3.2 ns, each edge a 100 ps
ramp, and the run ends at 6.2 ns. The output drives two inputs of the extracted
C2, one through A and one through B, each with its other input low so that it
never fires, and the loads take their supply from a source of their own. The
cell's VDD and VPB share one source, whose charge is integrated over the
evaluation phase (0.2 to 3.2 ns) and over the return phase (3.2 to 6.2 ns).
Every input is a copy of the cell in one ngspice process.

``spread_pct`` is the larger of the two phases' spreads, each (largest - least)
/ mean x 100 over the inputs. For ``drt__or3dummy_1`` its A is set beside the
three inputs of ``drt__or3b_1``. The deck takes the extracted C2, and for
OR3DUMMY the extracted OR3B, from the folder of the netlist that it judges,
which is where ``signoff`` writes every cell. The row holds 2 % at tt.

An input's coupling to a node that stays at VDD while the input rises returns
charge to the supply in the evaluation phase and draws it back in the return
phase, and coupling to a node that falls with the input costs twice its charge
in the return phase. A coupling between a lattice node that falls and one that
stays high draws charge in the evaluation phase, and a lattice node's coupling
to VSS draws it in the return phase. Each of these must match over the inputs.
Coupling to VSS or between two inputs costs the cell's own supply nothing.

C2's A and B are printed with no spread and no row. In every code of a slice
one C2 sees A rise alone and another sees B rise alone, so the difference of
C2's own inputs cancels. The bench prints ``difference_PHASE_fc`` for every
cell, and for C2 the charges and the differences only. ``signoff`` runs no
bench that no row uses, so C2's figures come from ``signoff sim
signoff/dualrail.toml charge_c2``. With one input alone C2 does not fire, its
mid nodes draw little, and in the evaluation phase the couplings return more
than the cell draws.

.. list-table:: C2's charges in fC, from ``signoff sim`` on 2026-12-20 on the C2 of commit 32016da, which this work leaves unchanged
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - corner
     - A, evaluation
     - B, evaluation
     - A, return
     - B, return
   * - ``tt_025C_1v80``
     - -1.991
     - -2.059
     - 6.737
     - 6.341
   * - ``ss_100C_1v60``
     - -1.665
     - -1.722
     - 6.123
     - 5.777

No node of a NOR rises in its evaluation phase, so the supply gives only
crowbar and coupling charge there. In NOR2B the couplings return slightly more
than the supply draws, so the mean of that phase is below zero, a spread over
it has no meaning, and the bench exits with status 1 after printing the
charges. In NOR3B the mean is about 2.2 fC, against 24 fC in the return phase,
and B's lattice couplings cost 0.32 fC more than A's, so the evaluation phase
spreads 14.7 % at tt. ``charge_nor2b`` and ``charge_nor3b`` stay open for
these reasons (figures in ``signoff/pending``).

Each phase is taken over its own mean. Dividing a NOR's evaluation
differences by its return phase's mean instead was tried and withdrawn
(finding 46 of the design review): it raises the allowance of the named cells
about elevenfold, and it depends on the load that the bench hangs on the
output.

With one input high, OR3B's three lattice nodes on that input's side are pulled
towards ``n`` through p-devices and settle as 1/t to a degraded level. Their
junctions to the nwell draw supply current all the while, about 50 nA at the
end of the evaluation phase at tt, which grows with the log of the phase's
length and never dies out. The current left at the end of each phase, taken
over the phase, is therefore held under 2 % of the charge of the whole cycle
rather than of the phase, so that a switching transient that the window cuts
off still fails.

Arcs from the settled state
---------------------------

A phase of the protocol may last any time, and a Liberty arc is read as the
arc from the settled state of its condition. In NOR3B, OR3B and OR3DUMMY an
input that is high pulls lattice nodes towards the low side through p-devices
whose gates are low. These nodes reach a degraded level within nanoseconds and
then creep down in subthreshold for microseconds, and the lower they are, the
longer the pull-up takes to recharge them when the input falls.

The settled bench reads every delay and transition table of the cell's output
in the committed Liberty of the corner (``lib/drt__CORNER.lib``) and simulates
each entry at the least load and at the least and the greatest slew. Every
input holds its level before the edge from time zero, with the other inputs at
the levels that the arc's ``when`` names, so the transient starts from the
operating point. The edge comes at 0.2 ns as a straight ramp, the output
carries the load, VPB and VNB have sources of their own, the time step is at
most 2 ps, and the run ends 5 ns plus 300 ns for each pF of load after the end
of the ramp. The ramp's length, the delay and the transition follow the
thresholds in the library's header (50 % for delays and 20 % to 80 % for
slews in this library), and a library that derates its slews is refused.
ngspice's own ``meas`` takes the delay and the transition, and the output
must lie within 1 % of its rails before and after the edge. Each entry's error is divided by the sign-off's allowance for
a table against ngspice, 5 % of the ngspice figure or 2 ps, whichever is
larger, and ``error_share`` is the largest of these, which must be at most 1.
The bench judges cells with a function only, because a cell that holds its
state has more than one operating point. Every entry is written to the bench's
log.

Tests and second methods
------------------------

``tests/test_memoryless.py``, ``tests/test_balance.py``,
``tests/test_input_cap.py`` and ``tests/test_charge.py`` hold the benches' own
tests. Besides the limits and
the failing inputs, they include the following cases.

* The de Bruijn sequence holds every ordered triple (and pair) of 7, 4, 3
  and 2 kinds exactly once, and the plans of NOR2B and OR3B never raise two
  inputs together.
* A node that differs only between NULL after two different kinds is caught by
  grouping by state, and would pass grouping by kind.
* Two C2 that share an input (``tests/cases/memoryless_pair.spice``) pass when
  the state includes each cell's output, although their ports read the same
  while their outputs differ. The same netlist with the Z-removal devices of
  one cell deleted fails.
* Every device gated by A or B deleted from the extracted C2
  (``tests/fixtures/extracted_drt__c2_1.spice``), and every one gated by A with
  its gate and drain swapped, is refused. So is a NOR2B with one input
  device 1 nm wider, 0.03 um longer, of the other type, or with its bulk on a
  channel net, while 0.4 nm wider is below the resolution and passes.
* The exchange of A and B in the C2 schematic is written out device by device
  and checked without networkx. For each refused C2, NOR2B, OR3B and
  resting-stage case, the Weisfeiler-Lehman hashes of the two graphs differ,
  which proves them unequal by a second method.
* The extracted OR3B (``tests/fixtures/extracted_drt__or3b_1.spice``) holds
  its three transpositions and fails them with one A-gated lattice device moved
  to B. The extracted OR3DUMMY equals the reference built from the OR3B and C2
  fixtures, and fails it with either dummy input tied to VSS by a wire, or
  with a C2 output stage whose p-device is twice as wide.
* A stand-in macro of four slices and a completion tree of balanced NOR2
  (written in the test) holds the three exchanges of the tree, refuses the
  exchange of slices 0 and 2, and refuses the exchange of slices 0 and 1 once
  one completion cell joins slices 1 and 2.
* The capacitance of NOR2B's A by charge over swing is compared at tt with an
  AC measurement: the imaginary part of the source current at 10 kHz over
  2 pi f, taken at 91 bias points from 0 to VDD and averaged over the swing.
  On the committed NOR2B (``tests/fixtures/input_cap_drt__nor2b_1.spice``)
  they gave 2.4877 fF and 2.4926 fF, 0.20 % apart, and the test allows 2 %.
* The charge bench's spread just past the locked limit fails and just under
  passes, in either phase, whichever input is largest or least, and the worse
  phase is taken in either order. A missing, garbled or port-less netlist, a
  missing or wrong C2 load, a tail just past the guard and a phase whose mean
  is not positive each fail. NOR2B is refused with its charges printed, and
  C2 prints its charges with no spread.
* The settled bench's allowance just past 5 % and just past 2 ps fails on
  either side, and its worst is taken in either order. The ramp follows the
  library's slew thresholds for each edge. A threshold that is missing, not a
  number or out of range, a lower slew threshold above its upper one, a
  derated slew, a condition that leaves an input open, a missing table, a
  table that does not fit its index, a missing or garbled Liberty, a cell that
  holds its state, and a log with a missing or unreadable point each fail. On
  the fixture NOR3B at tt with one-entry tables at 0.01 ns and 0.0005 pF, the
  entries that were characterised 2 ns after a set-up edge fail (B falling to
  Y rising, 69.66 ps in the table against 76.69 ps), and the entries that the
  bench itself measured from the settled state pass within 0.1 of the
  allowance.
* A copy of the extracted OR3B with 0.3 fF added from C to ``pa``
  (``tests/cases/charge_or3b_c_pa.spice``, written by ``planted()`` in the
  test from ``tests/fixtures/charge_drt__or3b_1.spice``) must fail
  ``charge_or3b``.
* The return-phase charge of OR3B's A is compared at tt with the charge that
  the supply must give to move every plate on VDD, VPB or an inner net, taken
  from the netlist's capacitors and from each device's BSIM4 capacitances at 8
  points between the state at the end of the evaluation phase and the state
  with every input low. On the fixture of the redrawn cell the bench gave
  12.970 fC and the sum 13.467 fC, 3.7 % apart, and the test allows 10 %,
  which a factor of 2 or the evaluation phase's 19.94 fC would exceed. The
  sum leaves out the charge that A's falling edge couples into ``n`` and Y
  and that the devices bring back from VSS and Y.
