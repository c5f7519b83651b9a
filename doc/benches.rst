Own benches
===========

The benches below judge what ``signoff`` does not: memory in the inner nodes
and the balance of the input rails. Each is a Python module in ``dualrail/``
that ``signoff`` runs as a ``[[bench]]`` command, once for each corner, on the
netlist that ``signoff extract`` writes. A module reads the corner's header and
netlist from the ``SIGNOFF_*`` environment, writes its decks into
``SIGNOFF_DIR``, runs one ngspice process on one thread, and prints its figures
as ``name = number``. It exits with status 1 when the netlist is missing or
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
   * - ``input_cap_CELL``
     - ``dualrail/input_cap.py``
     - ``spread_pct``, ``cap_RAIL_ff``
     - ``input_cap_*``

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
for ``drt__c2_1`` and ``drt__nor2b_1``).

Coupling from a rail to a net that moves the other way counts about twice. In
NOR2B, Y falls as A or B rises, and in C2 the mid node ``ma`` falls as A rises
alone (``mb`` as B does), while Y, ``n`` and the other mid nodes stay where
they are.

Tests and second methods
------------------------

``tests/test_memoryless.py`` and ``tests/test_input_cap.py`` hold the benches'
own tests. Besides the limits and the failing inputs, they include the
following cases.

* The de Bruijn sequence holds every ordered triple (and pair) of 7 and of 3
  kinds exactly once.
* A node that differs only between NULL after two different kinds is caught by
  grouping by state, and would pass grouping by kind.
* Two C2 that share an input (``tests/cases/memoryless_pair.spice``) pass when
  the state includes each cell's output, although their ports read the same
  while their outputs differ. The same netlist with the Z-removal devices of
  one cell deleted fails.
* The capacitance of NOR2B's A by charge over swing is compared at tt with an
  AC measurement: the imaginary part of the source current at 10 kHz over
  2 pi f, taken at 91 bias points from 0 to VDD and averaged over the swing.
  On the committed NOR2B (``tests/fixtures/input_cap_drt__nor2b_1.spice``)
  they gave 2.4877 fF and 2.4926 fF, 0.20 % apart, and the test allows 2 %.
