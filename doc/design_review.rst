Design review
=============

The table holds every finding against the design, with the case that fails, its
severity, the fix or the reason there is none, and the test or run that covers
it. A part that is not built yet stands in ``signoff/pending`` under the name
given.

Findings 1 to 8 are those of the design review of the architecture, which
describes each in full, and their figures come from that review's probes.
Findings 9 to 13 and 17 came up while the template and the first three
cells were built. Findings 18 to 21 came from a review of the changed template
by a reviewer who read only the requirements and the plan, with probes in
OpenROAD 26Q2, Magic and KLayout. Findings 14 to 16 are the cases of the
second review of the plan. They came from reading the plan, and nothing was
simulated for them. Findings 22 to 25 are those of the design review's
section Review of the C2 change, and their figures come from its probes.
Findings 26 and 27 came up while the memoryless and input capacitance benches
and the 18-transistor C2 were built, findings 28 to 31 while OR3B, OR3DUMMY
and the balance bench were built, and findings 32 and 33 while the cells were
characterised. Findings 34 to 38 are those of the design review's section
Review of the slice plan (its findings 16 to 20), whose figures come from that
review's stand-ins. Findings 39 to 42 came up while the charge bench was built
and OR3B was redrawn, and findings 43 to 46 while NOR3B, the inverters and
the ties were built. Finding 46 came from a review of a change to the charge
bench by a reviewer who read only the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Every sequence of up to three of the slice's 16 cycle kinds is 4,368
       transients a corner, 1.2 to 4 hours on one core against 60 minutes for
       the whole CI.
     - high
     - One transient through a de Bruijn sequence of cycle kinds, of order 3
       for single cells and order 2 for the slice, CDET2 and the macro.
     - ``dualrail/memoryless.py``, with the sequence test in
       ``tests/test_memoryless.py``. Its time for each cell and corner is in
       ``doc/flow.rst``.
   * - 2
     - The first draft gave ``tapcell -distance`` a 28.52 um pitch. OpenROAD
       placed the first tap at 28.52 um and the rest every 57.04 um, Magic
       raised LU.2 at 28.3 um, and four of ten rows of a 42 um core got no
       tap.
     - high
     - D is the largest distance that keeps every diffusion within reach of a
       tap contact in its own row, with ``drt__tap_1`` as endcap and no credit
       for neighbouring rows (the cell template, section Taps).
     - ``tests/test_taps.py``, and the routed DRC of the sign-off, in which
       Magic and KLayout found no violation, LU.2 and LU.3 included, on the
       block of ``flow/block.tcl`` with taps at the derived distance (CI run
       of commit 2aa0b21, ``doc/flow.rst``).
   * - 3
     - A Z-removal path that conducts only where its node would float needs two
       series devices, whose own middle node floats. In state (1, 1, 1) it sat
       at 0.68 V after A first and 1.74 V after B first.
     - high
     - One device of the opposite type from each mid node to ``n``, gated by
       the branch's rail-side input. ``drt__c2_1`` is drawn so, with ``zr1``
       to ``zr4`` (finding 22).
     - ``memoryless_c2`` on the extracted cell, and the fault
       ``c2_no_zero_removal``, which ``memoryless_c2`` catches at 62.81 % of
       VDD at tt and 60.85 % at ss.
   * - 4
     - Loading the combined models took 7.6 to 10.2 s an ngspice process. One
       process for each of 102 tables a corner spent 33 minutes on loading
       alone against a 12-minute budget.
     - high
     - One process for each cell and corner, with delay, transition and power
       of an arc from the same transients.
     - The characteriser, not built yet (``dualrail:liberty``).
   * - 5
     - One 4 ns transient of a 720-device stand-in macro took 11 s, so a 7 x 7
       index over 80 arc edges at two corners needs about 24 hours of one core.
     - high
     - Two slews and two loads for the macro, with every bit and ``ACK``
       measured in shared transients.
     - The macro, not built yet (``brief:cell:drt__nand_array4``).
   * - 6
     - A fault patched into a copy without a ``build`` key meets the old GDS,
       so the extraction match fails instead of the named row.
     - medium
     - Every fault remakes its patched views by relative paths, and benches
       read their nodes from the extracted netlist, with inner nets labelled in
       the layout.
     - The faults check. ``c2_no_zero_removal`` remakes the cell with
       ``make build/gds/drt__c2_1.gds`` and is caught by ``memoryless_c2``.
       ``or3dummy_wire_tie`` remakes ``drt__or3dummy_1`` with
       ``make build/gds/drt__or3dummy_1.gds`` and is caught by
       ``balance_or3dummy`` (``isomorphic`` 0 at both corners). The slice
       fault comes with the slice (``brief:fault:slice_bypass``).
   * - 7
     - Single-rail, the kit ``nand2_1`` draws 1.9e-20 C in code (0, 0) and
       1.23e-14 C in code (1, 1). Its dB figure was 58.2 dB with 10 ns cycles
       and 55.2 dB with 20 ns, so it measures the cycle length.
     - medium
     - Both gates are reported by the spread (Qmax - Qmin) / mean, the idle
       code is printed as leakage, and the cross-check is made at code (1, 1).
     - The charge bench, not built yet (``brief:bench:kit_nand2``).
   * - 8
     - An ``nfet_01v8`` of W = 0.36 um and L = 0.15 um stops ngspice with
       "could not find a valid modelname", because the ``libs.tech/combined``
       bins at that length start at 0.42 um.
     - high
     - Every device is at least 0.42 um wide, and ``drt::check_width`` refuses
       a narrower one.
     - ``tests/test_rules.py`` now, where widths of 0.415 and 0.36 um are
       refused, and the logic check later (``dualrail:logic``).
   * - 9
     - With a master that declared SYMMETRY Y alone, ``tapcell`` left every
       flipped row without taps or endcaps.
     - high
     - Every cell's LEF declares SYMMETRY X Y.
     - ``tests/test_taps.py``, whose model leaves flipped rows empty for a
       master without SYMMETRY X, and the routed check, whose block has taps
       and endcaps in every row, flipped or not.
   * - 10
     - The tap distance taken as the reach less half a tap width is 30 sites,
       one short of the largest distance that meets the reach.
     - low
     - D = floor((reach + contact / 2) / site), which is 31 sites.
     - ``tests/test_taps.py``, where 31 sites pass and 32 fail.
   * - 11
     - With the implant edges on the cell boundary, a tap's implant touched its
       neighbour's at one corner, and the kit's KLayout deck reported nsdm.2 and
       psdm.2.
     - high
     - Implants extend 0.19 um past the row edges, and the tap carries an
       island of the opposite implant around each tap.
     - The drc and abutment checks of ``signoff run signoff/dualrail.toml``,
       which pass for the three cells.
   * - 12
     - The architecture (section Budgets) says the binding slice area of
       120 um2 allows 64 sites. Two rows of 32 sites are 8.16 x 14.72 =
       120.1 um2, and two rows of 31 sites (116.4 um2) are the most. With four
       ``drt__c2_1`` of 9 sites and one tap in each row, 24 sites remain for
       ``drt__or3b_1`` and ``drt__or3dummy_1`` together (16 with the first
       C2 of 11 sites).
     - medium
     - ``drt__or3b_1`` is 10 sites and ``drt__or3dummy_1`` 14, which fill the
       24 exactly, so the slice has no site to spare for its own wiring.
     - The slice's area row (``dualrail:spec:area_slice``).
   * - 13
     - In the netlist that ``signoff extract`` writes for the first
       ``drt__c2_1``, A carried 1.97 fF of wiring capacitance and B 2.21 fF,
       because B's line was longer and ran beside the Y connection.
       ``input_cap_c2`` allows 1 %.
     - medium
     - The cell is replaced (finding 22), and the new cell's A and B wiring is
       matched (finding 27).
     - ``input_cap_c2``.
   * - 14
     - The slice's ``input_cap`` and ``charge`` rows judge wires only inside
       the slice, and ``balance_array4`` sees devices alone. A macro whose Y1
       wire for one bit had 5 fF more than its Y0 wire would draw about 9 fC
       more in three codes than in the fourth and still pass every row.
     - high
     - When the macro is built, each rail pair's wires in the macro must be
       matched, and ``charge`` and ``input_cap`` must run on the extracted
       macro for each bit, with the slice's limits.
     - The macro, not built yet (``brief:case:macro_rail_wires``).
   * - 15
     - The memoryless bench as planned compares a node only within one cycle
       kind. NULL after code 00 and NULL after code 11 are the same state but
       are never compared, nor are A-first and B-first arrivals at one VALID
       state, so a node left at different voltages and then driven by the next
       edge passes.
     - high
     - Samples are grouped by logical state and age alone, settled NULL
       included, and the largest difference within any group is the figure.
     - ``tests/test_memoryless.py``, where a node that differs only in NULL
       after one kind gives 27.8 % grouped by state and 0 grouped by kind.
   * - 16
     - The completion tree pairs slices 0 and 1 in one CDET2 and slices 2 and
       3 in the other. Exchanging slices 0 and 2 needs a CDET2 that joins
       slices 2 and 1, so the planned check (any two slices) fails for four of
       the six pairs however the macro is drawn.
     - medium
     - ``balance_array4`` must require the exchanges that the tree has, slice
       0 with 1, 2 with 3, and the pair (0, 1) with the pair (2, 3).
       ``dualrail/balance.py`` takes exchanges as mappings of port names, so
       one exchange can swap two whole slices or two pairs of slices.
     - ``tests/test_balance.py``: a stand-in macro of four slices and two
       completion cells holds the three exchanges, refuses slice 0 with 2, and
       refuses slice 0 with 1 once a completion cell joins slices 1 and 2. The
       macro's own row waits for the macro (``brief:case:array4_exchanges``).
   * - 17
     - The first layout of ``drt__c2_1`` ran a met1 riser through both pad
       rows at every slot (eight mid-node links, ``n`` and Y). In a probe,
       OpenROAD 26Q2 placed four ``drt__c2_1`` and four ``drt__nor2b_1`` in
       rows of ``unit12t`` and stopped pin access with DRT-0073 (no access
       point) on A and B of every ``drt__c2_1``, in both orientations, with
       signal layers met1 to met4 and li1 to met4 alike.
     - high
     - Each of A and B keeps one pin-grid point (x = 1.61 and 3.45 um) with
       met1 clear for the technology LEF's M1M2_PR via and a short stub; the
       risers beside them step aside between the low and the upper channel,
       and Y's riser is wide enough for a via anywhere along it. The same
       probe then found an access point for every pin and finished detailed
       routing with no violation.
     - The OpenROAD probe of this work, and the routed check, whose block
       routes A and B of 16 ``drt__c2_1`` (the 18-transistor cell) with no
       violation in ``detailed_route``, Magic or KLayout. Only the landings
       that this one placement used were tried.
   * - 18
     - At about 30 % utilisation, detailed placement left gaps of one to three
       sites, where the nwells of the neighbours lie 0.08 to 1.00 um apart
       against 1.27 um (nwell.2a), and wider gaps that split a row's well. Magic's
       full rules on a routed block of 60 ``drt__nor2b_1`` reported 23
       nwell.2a, 2 nwell.1, 20 nwell.4 and 70 LU.3 errors.
     - high
     - Every empty site of a block is filled with ``drt__fill_1``
       (``filler_placement`` in the block flow). In the probe, a one-site
       filler with rails, nwell and implant bands removed every error.
     - The routed DRC, in which Magic and KLayout found no violation on the
       block once ``filler_placement`` had filled it with ``drt__fill_1`` (CI
       run of commit 2aa0b21), and
       ``python -m dualrail.routed``, which fails the build when a site of a
       row is left empty (``tests/test_routed.py``).
   * - 19
     - A router's via1 on ``drt__nor2b_1``'s B pin at (1.61, 3.57) lay 0.125
       um from the VDD met1 stub at x = 1.895 um in the first layout (met1.2).
       TritonRoute reported no violation, and Magic and KLayout did.
     - medium
     - Met1 stubs are drawn at the least width. Since finding 26 the VDD
       stubs step out to the cell sides (x = 0.14 and 2.16 um), 0.32 um from
       the via's met1. Pin landings are sized for the M1M2_PR via (finding
       17).
     - The routed check, on the four ``drt__nor2b_1`` of the block. Only the
       landings that this one placement used were tried.
   * - 20
     - ``sky130_fd_sc_hd__inv_1`` abutted against the edge of our rows fails
       nwell.2a, diff/tap.9 and nwell.4, because our nwell and implants reach
       0.19 um past the outline and the row pitches differ.
     - medium
     - The hard macro's outline or halo must cover the overhang and nwell.2a
       on every side, at least 1.65 um (four kit sites across).
     - The block of release 3, not built yet (``brief:cell:drt__nand_array4``).
   * - 21
     - ``drt__nor2b_1``'s A pin has one grid point with a clear landing
       (0.69, 2.21); the other lies under the Y riser.
     - low
     - None. One landing per pin passed the OpenROAD probe.
     - The routed check, on the four ``drt__nor2b_1`` of the block.
   * - 22
     - The 26-transistor C2 of the first plan, with four series branches in each
       network, switched in 271 ps rising and 278 ps falling in a schematic
       probe at tt (two C2 inputs and 2 fF on Y). Joining the mid nodes of the
       branches that share a rail-side input gives the paper's symmetrical
       C-element with 18 transistors, which switched in 191 ps and 218 ps.
     - medium
     - C2 is redrawn as the 18-transistor cell, with ``zr1`` to ``zr4`` and
       the mid nodes ``ma``, ``mb``, ``pa`` and ``pb``.
     - ``memoryless_c2``, ``contention_c2``, ``input_cap_c2`` and the
       ``c2_no_zero_removal`` fault, all passing on the redrawn cell.
   * - 23
     - After code 00 with b0 returning first and after code 01 with b1
       returning first, the slice's ports read the same while C00 holds its
       output at 1 in one and C01 in the other. Grouped by port levels, a
       correct stand-in slice differed by 1.8 V and failed.
     - high
     - The logical state is the level of every input and of every leaf cell's
       output.
     - ``tests/test_memoryless.py``: two C2 sharing an input pass grouped by
       inputs and outputs (0.0 %) and fail grouped by ports (100 %), and the
       same netlist with one cell's Z-removal devices deleted fails (59.2 %).
   * - 24
     - The macro's memoryless bench at order 2 over the slice's 16 kinds would
       take about 89 minutes a corner, against 60 minutes for the whole CI.
     - high
     - The macro's kinds are only what it adds (which bit arrives last and
       which returns last), run at order 1.
     - The macro and its bench times in ``doc/flow.rst``, not built yet
       (``dualrail:spec:memoryless_array4``).
   * - 25
     - In the macro the completion tree shares the slices' supply, and its
       charge does not depend on the code. With 0.5 fF more on one bit's Y1,
       a stand-in gave 5.93 % on the slice's own supply and 4.53 % on the
       macro's, which passes 5 %.
     - medium
     - The per-bit spread is (Qmax - Qmin) of the macro's supply over that
       bit's codes, divided by the slice bench's mean at the same corner.
     - A charge test with 0.5 fF more on one bit's Y1, with the macro
       (``brief:case:macro_rail_wires``).
   * - 26
     - In ``drt__nor2b_1`` as first drawn, A's pads sat in the first pad row
       beside the Y line. A coupled 0.106 fF to Y and B 0.054 fF, and Y moves
       against the rising input, so the input capacitance bench gave A
       2.5515 fF and B 2.4979 fF, a spread of 2.12 % at tt and 2.16 % at ss.
     - high
     - A's pads moved up one track to the second pad row, and both VDD stubs
       step out to the cell sides, so B no longer runs beside one.
     - ``input_cap_nor2b``, 0.124 % at tt and 0.129 % at ss.
   * - 27
     - Each network of the 18-transistor C2 has six nodes of odd degree, so it
       needs three diffusion strips. Arrangements of the template's four rows
       were searched: none within 8 sites is its own mirror image under the
       exchange of A and B, because the single n and Y columns would both have
       to sit at the centre, and the first arrangement tried at 8 sites (A Y
       B n A B) could not be routed. The cell drawn (n A Y B, then B A on the
       inner rows) gave a spread of about 3 % with its wires as first routed.
     - medium
     - The cell is 9 sites wide. B's pad-row line runs on to the cell edge and
       down to the first pad row, and is widened towards the p1 pads, until
       the extracted loads match. Any edit near A or B needs the bench again.
     - ``input_cap_c2``, 0.063 % at tt and 0.064 % at ss.
   * - 28
     - The OR3B lattice is the cube graph, VDD and ``n`` at opposite corners
       and each edge gated by the input of its direction. All eight of its
       nodes have odd degree, so it needs four diffusion strips, two in each
       p row. A mirrored order of the gate columns (A B C | C B A) gives the
       shortest wires but puts A at the cell's outer columns and C at its
       centre.
     - medium
     - Four strips whose gates all run A, B, C, so the columns are
       A B C | A B C and each input has one column in each half. The input
       lines lie in three pad rows, and the outer lines have neighbours drawn
       for them (finding 36). The cell is 10 sites wide.
     - ``input_cap_or3b`` and ``balance_or3b``.
   * - 29
     - The input capacitance bench refuses a measurement when the current left
       at the end of its 3 ns window, taken over the window, exceeds 0.2 % of
       the charge. In OR3B each rising input pulls three lattice nodes towards
       a degraded low level, which settles slowly, and at ``ss_100C_1v60`` the
       share reaches 0.152 % for A and 0.175 % for B and C.
     - low
     - None. The bench's own guard is met with about 12 % in hand, and new
       wiring beside the input lines or the ``pca``, ``pbc``, ``pb`` and
       ``pc`` lanes can use it up.
     - ``input_cap_or3b``, which fails rather than print a figure when the
       guard is not met.
   * - 30
     - OR3B's C pin had one landing with met1 clear for a router's via, at
       (4.37, 1.87) past the end of the ``pca`` and ``pbc`` lanes. Its other
       grid points lie 0.115 um under the ``pbc`` lane.
     - low
     - The C line turns down at the last pin column to the A row, and ``pbc``
       leaves the lower lane before its end, which gives C landings at
       (3.91, 1.87), (4.37, 1.87), (4.37, 1.53) and (4.37, 1.19). A keeps five
       clear landings and B six.
     - ``tests/test_lef.py``, which counts the landings of every input pin
       of the committed LEFs, and the routed check on the four
       ``drt__or3b_1`` of the block.
   * - 31
     - The first balance bench keyed each device node by its name. The
       reference of OR3DUMMY joins devices from three netlists, and the tie
       device ``X5`` of the drawn OR3DUMMY took the place of OR3B's own
       ``X5``, so the correct cell was refused.
     - medium
     - Device nodes are keyed by their place in the netlist, and the devices
       copied into a reference get a suffix.
     - ``tests/test_balance.py``, where a reference whose devices all share
       one name keeps every node and stays isomorphic.
   * - 32
     - The first characteriser took leakage as the mean supply current over
       5 ns, 20 ns after the last input edge, from VDD alone. An inner node
       that only devices in subthreshold reach was still settling, and the
       VPB junctions and the inputs were left out. OR3B with B high gave
       4.9 nW at tt against 0.106 nW at the operating point, and NOR2B with A
       high 0.213 nW against 0.050 nW.
     - medium
     - Leakage is the power of every source at the operating point, and for
       C2, which holds its state and drives every inner node, the mean over
       the last 100 ns of a 1 us hold.
     - The ``arcs`` check of the sign-off, whose leakage items agree with the
       Liberty to four digits at the configured gmin.
   * - 33
     - ``signoff extract`` writes ``drt__tap_1`` with VPB and VNB in its port
       list and joined to nothing, although Magic's flat extraction of the
       same run joins them to VDD and VSS. The bench ``ties_tap``, which
       stands in for the tap's logic, reads 1e9 ohm on both.
     - low
     - None in the project, because the fault is in the sign-off's
       extraction. The rows stand open with a reason that starts with 'tool:'.
     - ``tests/test_ties.py``, which extracts the tap's GDS with Magic, reads
       0 ohm on both ties and refuses a copy without its n-tap contact.
   * - 34
     - The logic cells of a slice take 60 sites, and no split of them into two
       rows gives 30 and 30. The best split needs two rows of 33 sites with a
       tap inside, 123.9 um2 against the 120 um2 of ``area_slice``.
     - high
     - The slice is one row of tap, six logic cells and tap, 62 sites or
       116.4 um2, whose farthest diffusion lies 13.95 um from a tap contact.
     - ``area_slice`` and the drc check of the tiled slice, not built yet
       (``brief:cell:drt__nand_slice``, ``dualrail:spec:area_slice``).
   * - 35
     - In a stand-in macro at ``ss_100C_1v60``, ``ACK`` crosses 50 % 2.05 ns
       after the last bit's edge, so the memoryless bench's 2 ns sample reads
       it at 36 % of VDD and refuses a correct macro.
     - high
     - The macro's slot and sample age come from its own slowest arc to
       ``ACK`` at ss with a stated margin, the same at both corners.
     - A test of the sample age against the macro Liberty, and
       ``memoryless_array4`` at both corners, with the macro
       (``brief:cell:drt__nand_array4``).
   * - 36
     - In the OR3B of the third landing, pin C coupled 0.277 fF to the lattice
       node ``pa``, against 0.024 fF from A and 0.035 fF from B. ``pa`` rests
       at VDD, so that part of C's load drew no supply charge, and a stand-in
       slice spread 2.3 % in the evaluation phase while ``input_cap_or3b``
       (0.16 %) and ``balance_or3b`` passed. The charge bench measured 4.30 %
       at tt and 4.28 % at ss on that cell, the OR3B of commit 32016da.
     - medium
     - The charge bench bounds the spread of supply charge over which input
       cycles alone at 2 % at tt. OR3B is redrawn: the line over C is VSS,
       taken to the rail by a poly jumper between the halves, and a short
       ``n`` line lies under A (finding 40). OR3DUMMY follows, because both are
       drawn by one procedure. The redrawn cells spread 1.44 % and 1.54 % at
       tt in the CI run of commit 4a21a84.
     - ``charge_or3b`` and ``charge_or3dummy``, and in
       ``tests/test_charge.py`` a copy of the extracted OR3B with 0.3 fF from
       C to ``pa`` (``tests/cases/charge_or3b_c_pa.spice``), which must fail.
       ``charge_slice`` on the extracted slice comes with the slice.
   * - 37
     - The row "largest ``ACK`` voltage while any bit is NULL" reads 100 % in
       the return phase of a correct macro, and cut to the evaluation phase it
       passes a tree whose last C-element is an AND.
     - medium
     - ``early_ack_array4`` covers the evaluation phase before the last bit
       arrives, and ``ack_hold_array4`` asks for ``ACK`` at no less than 90 %
       of VDD while any bit is still VALID after it rose. The fault
       ``array4_ack_and`` must fail it.
     - ``early_ack_array4``, ``ack_hold_array4`` and the ``array4_ack_and``
       fault, with the macro (``brief:cell:drt__nand_array4``).
   * - 38
     - The first budget table added up to 65 minutes on two cores before
       pytest, had no line for the macro's block, and its slice and macro
       bench rates were 8 and 12 times the measured ones.
     - medium
     - The table is rebuilt from measured rates, with lines for the macro's
       characterisation and block.
     - The stage times of the CI runs in ``doc/flow.rst``. The times on two
       cores for every cell and corner come with the remaining leaf cells
       (``brief:cell:drt__nor3b_1``).
   * - 39
     - In NOR2B the output falls in the evaluation phase, so the cell's supply
       gives no switching charge there. The charge bench read -0.26 fC for A
       and -0.45 fC for B at tt on the committed cell, and a spread over a
       mean below zero has no meaning.
     - low
     - None in the project. The bench exits with status 1 after printing the
       charges, and ``charge_nor2b`` stays open. The return phase spread
       0.73 % on the same run. A denominator taken from the return phase was
       tried and withdrawn (finding 46).
     - ``tests/test_charge.py``, which runs the bench on the extracted NOR2B
       and expects the refusal with the charges printed.
   * - 40
     - The redrawn OR3B still spreads 1.44 % at tt (CI run of commit
       4a21a84) and 1.32 % at ss (``signoff sim`` of the same commit), against
       the aim of 1 %. B draws 0.25 fC more than A and C in the evaluation
       phase through couplings that no other input has (``pa`` to ``pab``
       0.106 fF, ``pc`` to ``pbc`` 0.105 fF in the extracted netlist), and the
       ``pbc`` lane, which runs the width of both halves, couples 0.097 fF to
       VSS, so that B and C draw more than A in the return phase.
     - medium
     - None yet. Making every lattice node's wiring alike needs a new order of
       the strips, and the two orders of four strips that the lattice allows
       both leave one pair node spanning the cell. In bench runs of the
       working layout the VSS line over C alone gave 2.34 %, and local changes
       brought that to 1.44 %: the ``n`` line under A in place of a VSS line,
       ``pc`` along the p0 mcons, ``pbc`` climbing to the first lane past
       ``pca``, and the B line run on to keep the loads matched.
     - ``charge_or3b`` and ``charge_or3dummy``.
   * - 41
     - Counted on the committed LEFs with a landing square of 0.32 um kept
       0.14 um from other met1, C2's B has one landing, NOR2B's A one and
       NOR2B's B none. A pin on the top pad row lies 0.11 um too close to the
       VDD rail for that square in any orientation.
     - low
     - None yet. The routed block reaches every one of these pins, because
       the router turns the via's 0.26 um side towards the rail.
     - ``tests/test_lef.py``, which lists the three pins as expected misses,
       and the routed check.
   * - 42
     - With one input high, OR3B's lattice nodes on that input's side settle
       as 1/t to a degraded level, and their nwell junctions draw about 50 nA
       from the supply at the end of the evaluation phase at tt, 0.75 % of the
       phase's charge. That part never dies out, so a guard of 0.2 % of the
       phase's own charge refuses every run.
     - low
     - The charge bench holds the current left at the end of a phase, taken
       over the phase, under 2 % of the whole cycle's charge.
     - ``tests/test_charge.py``, with a tail just past and just under the
       guard.
   * - 43
     - ``drt__nor3b_1`` was aimed at 8 sites. That needs both p rows to run
       as one unbroken strip of six devices under a shared order of gate
       columns, and a search over the 90 orders finds none that holds the 12
       devices of the lattice.
     - low
     - None. NOR3B is 9 sites (16.891 um2), the OR3B drawing without its
       inverter, with each p row in two strips.
     - ``tests/test_lattice.py``, with a lattice of two chains as the case
       where such rows exist.
   * - 44
     - NOR3B's evaluation phase draws only about 2.2 fC of crowbar and
       coupling charge, and B draws 0.32 fC more than A (2.06, 2.38 and
       2.11 fC for A, B and C at tt, ``signoff sim`` of commit 805b822), so
       the phase spreads 14.7 %. The return phase spreads 0.84 %. Removing
       each extracted coupling in turn shows that the lattice couplings
       ``pa`` to ``pab`` (0.106 fF) and ``pbc`` to ``pc`` (0.105 fF) cost B
       alone about 0.115 fC each, and that B's gate coupling to the supply is
       0.034 fF below A's. Adding 0.29 fF from ``pca`` to VDD and 0.05 fF from
       ``pab`` to VDD in the netlist brought the phase to 0.40 %.
     - high
     - None yet. The OR3B drawing has no room for those couplings, so NOR3B
       needs wiring of its own, and ``charge_nor3b`` stays open.
     - ``charge_nor3b``, open in ``signoff/pending``.
   * - 45
     - ``drt__inv_1``, ``drt__tiehi_1`` and ``drt__tielo_1`` were aimed at 2
       sites, the kit's ``inv_1`` area on this template. A strip with a
       contact at each end needs 0.95 um with the side clearances, a
       horizontal gate 0.985 um, and contacts above and below the channel
       1.425 um of height where diff/tap.9 leaves 1.395 um. A scratch 2-site
       n-device of the last kind failed Magic's diff/tap.9 by 0.03 um.
     - low
     - None. The three cells are 3 sites (5.630 um2), as wide as the kit's
       ``inv_1`` and 1.5 times its area. ``drt__inv_2`` is 3 sites as aimed.
     - The sizes in the LEFs, which the lef check compares with the layout.
   * - 46
     - For NOR2B and NOR3B the evaluation phase's differences were divided by
       the return phase's mean, because no node of a NOR rises in evaluation.
       A review of that change, given only the requirements and the plan,
       found that it raises NOR3B's allowance from 0.044 fC to 0.479 fC for
       cells named in a table, was chosen after the rows failed, and depends
       on the load, since the same 0.32 fC over OR3B's own return mean of
       13 fC would be 2.46 %.
     - high
     - Withdrawn. Every phase is taken over its own mean, and the two rows
       stay open in ``signoff/pending``.
     - ``tests/test_charge.py``, whose phase with a mean that is not positive
       still fails.
   * - 47
     - The lattice cells' falling-input arcs were measured before the
       lattice settled, up to 10 % fast for NOR3B.
     - high
     - Transients of cells with a function start from the operating point.
     - ``settled_nor3b``, ``settled_or3b`` and ``settled_or3dummy``.
