Cell template
=============

Every cell of the drt library is drawn on one template of 12 tracks. Its
numbers are held in the rule table ``layout/rules.tcl``, each with its reason,
and the drawing procedures in ``layout/draw.tcl`` read them from there.

Site
----

Cells are placed on the site ``unit12t``, which ``lef/site.lef`` declares as
0.46 x 4.08 um, CLASS CORE and SYMMETRY Y. The height is 12 tracks of 0.34 um,
the routing pitch of li1 and met1.

Every cell's LEF declares SYMMETRY X Y. OpenROAD's ``tapcell`` puts a cell into
a flipped (MX) row only when its master declares SYMMETRY X, and a probe of
``tapcell`` with a master that declared SYMMETRY Y alone left every flipped row
without taps or endcaps.

Rails and pins
--------------

The VSS and VDD rails are met1, 0.48 um wide, centred on the bottom and top
edges of the cell so that each is shared with the neighbouring row. An li1
strap 0.17 um wide lies under each rail and is joined to it by an mcon at every
site centre.

Signal pins are on li1, on the grid x = 0.23 + 0.46 i, y = 0.17 + 0.34 j.
Every pin must cover at least two grid points, and ``drt::pin`` refuses a pin
that does not. A router reaches an li1 pin through an mcon and must leave it on
met1, so every pin also keeps at least one of its grid points with met1 clear
for the technology LEF's M1M2_PR via (0.32 um square in either orientation) and
a short stub, or else carries met1 of its own. In ``drt__c2_1`` met1 is kept
clear around (1.15, 1.87) and (2.07, 1.87) on A and around (2.07, 2.21) on B.

Every cell has the following supply and body ports.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40

   * - port
     - layer
     - use
   * - VDD
     - met1
     - power rail
   * - VSS
     - met1
     - ground rail
   * - VPB
     - nwell
     - body of the p-devices
   * - VNB
     - pwell
     - body of the n-devices (the substrate)

Wells and implants
------------------

The nwell starts at y = 1.87 um and extends 0.19 um past the top edge and past
both sides, so that a one-site cell meets nwell.1 and the wells of adjacent
cells and rows merge. The pwell below it carries the VNB label.

The implants are written as Magic mask hints across the whole cell width and
also extend 0.19 um past the row edges. nsdm runs from below the cell up to the
nwell edge, and psdm from the nwell edge to above the cell.

``drt__tap_1`` keeps these bands at the row edges and carries an island of the
opposite implant around each tap, psdm around the substrate tap under VSS and
nsdm around the well tap under VDD. An earlier draft with the implant edges on
the cell boundary gave nsdm.2 and psdm.2 errors where a tap's implant met its
neighbour's at one corner.

Devices
-------

Every device is ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` with
L = 0.15 um. The least width is 0.42 um for both types, because the kit's
``libs.tech/combined`` models have no bin below it at that length (the
architecture, section Template, and the design review of the architecture,
finding 8). Diffusion strips are drawn through ``drt::check_width``, which
refuses a narrower device.

Along a device row, a contact centre lies 0.215 um from a gate beside it
(licon.11) and 0.295 um from a gate that passes the end of its strip (licon.5c
and poly.4). Two gates whose contacts sit in different pad rows are at least
0.48 um apart (poly.2).

Side clearances
---------------

Each layer keeps half of its spacing rule from the cell sides, so any two cells
abut in any flip.

.. list-table::
   :header-rows: 1
   :widths: 15 15 30

   * - layer
     - clearance (um)
     - half of
   * - diffusion
     - 0.135
     - diff/tap.3
   * - poly
     - 0.105
     - poly.2
   * - li1
     - 0.085
     - li.3
   * - met1
     - 0.07
     - met1.2

Rows
----

A full cell has two n rows and two p rows. The outer rows (n0 and p0) lie next
to their rails and the inner rows (n1 and p1) on either side of the nwell edge.
Poly contacts sit in two pad rows between the inner rows, and an li1 channel
runs between the contact pads of each pair of rows of one type. The gate ends
of the outer rows keep the poly side clearance from the cell edge.

.. list-table::
   :header-rows: 1
   :widths: 25 10 50

   * - feature
     - y (um)
     - set by
   * - n0 diffusion, lower edge
     - 0.235
     - gate ends clear of the cell edge
   * - n0 contacts
     - 0.445
     - li1 pads li.3 clear of the VSS strap
   * - n0 mcons
     - 0.495
     - met1 pads met1.2 clear of the VSS rail
   * - low channel
     - 0.865
     - li1 between the pads of n0 and n1
   * - n1 diffusion, lower edge
     - 1.08
     - room for the low channel
   * - n1 contacts
     - 1.29
     -
   * - first pad row (A)
     - 1.87
     - licon.14 above n1, on pin row 5 and the nwell edge
   * - second pad row (B)
     - 2.21
     - li.3 above the first pad row, on pin row 6
   * - p1 diffusion, lower edge
     - 2.53
     - licon.9 above the second pad row
   * - p1 contacts
     - 2.74
     -
   * - upper channel
     - 3.16
     - li1 between the pads of p1 and p0
   * - p0 mcons
     - 3.585
     - met1 pads met1.2 clear of the VDD rail
   * - p0 contacts
     - 3.635
     - li1 pads li.3 clear of the VDD strap
   * - p0 diffusion, upper edge
     - 3.845
     - gate ends clear of the cell edge

A cell whose n1 row holds no diffusion can use two more pad rows in its
place, at y = 1.53 um (pin row 4, li.3 below the first pad row) and y = 1.19 um
(pin row 3). ``drt__or3b_1`` puts its three input lines there and in the first
pad row.

A small cell can use one p row under a top pad row instead of p1 and p0. n0
and the two pad rows are kept as above. ``drt__nor2b_1`` uses this variant, with
its A pads in the second pad row, a track further from its Y line than the
first (design review, finding 26).

.. list-table::
   :header-rows: 1
   :widths: 25 10 50

   * - feature
     - y (um)
     - set by
   * - p0 contacts
     - 3.04
     - under the top pads
   * - p0 diffusion, upper edge
     - 3.25
     - licon.9 below the top pads
   * - top pad row
     - 3.57
     - on pin row 10

Taps
----

Logic cells contain no taps. VPB and VNB are tied to VDD and VSS only in
``drt__tap_1``, which is one site wide. Its LEF has only the VDD and VSS pins,
because its wells are tied inside the cell.

LU.2 and LU.3 allow 15 um from any diffusion to the nearest tap of its well.
Magic's full rules measure this from the tap contact and allow 14.9 um. The
rule table keeps one site of margin, so the reach from a diffusion to the tap
contact of its own row is 14.44 um. No credit is taken for taps in the rows
above and below.

``tapcell``, probed on this machine with OpenROAD 26Q2, places
``drt__tap_1`` for a distance D as follows:

* an endcap at both ends of every row,
* in inner unflipped rows, a tap at D and then every 2D,
* in inner flipped rows, a tap at 2D and then every 2D,
* in the bottom and top rows of the core, a tap every D,
* no tap where it would land on the right endcap.

No two tap centres in a row are then more than 2D apart, so the farthest point
of a row lies D less half a contact (0.085 um) from a contact. The rule table
therefore derives D = floor((reach + contact / 2) / site), which is 31 sites
(14.26 um), and this is the distance given to ``tapcell -distance``.

In ``tests/test_taps.py`` the model of this placement in ``dualrail/taps.py``
is run over rows of 2 to 400 sites of every kind. The worst distance to a tap
contact is 14.175 um at 31 sites and 14.635 um at 32 sites, which exceeds the
reach with its margin. Without the margin, 32 sites would still pass: a probe
with Magic's full rules passed a row whose taps lay 64 sites apart and failed
LU.2 and LU.3 at 66.

The architecture (section Template) derives D as the reach less the tap's own
half width. That gives 30 sites, which passes but is not the largest distance
that does. Its own estimate of about 31 sites and 14.26 um agrees with the
derivation above.

The derivation holds only for a row whose nwell is continuous. A gap of one to
three empty sites leaves the nwells of its neighbours closer than nwell.2a
allows, and a wider gap splits the row's well, so that the piece without a tap
fails nwell.4 and LU.3. A placed block must therefore fill every empty site
with ``drt__fill_1``, which is not built yet. In a probe with a macro cutting
the rows, the rows directly above and below the macro got a tap every D, which
is denser than the model and does not weaken the result.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 40 12

   * - cell
     - sites
     - transistors
     - signal pins
   * - ``drt__tap_1``
     - 1
     - none
     - none
   * - ``drt__nor2b_1``
     - 5
     - 6
     - A B Y
   * - ``drt__c2_1``
     - 9
     - 18 (6 branch n-devices, 6 branch p-devices, ``zr1`` to ``zr4`` and the
       output inverter)
     - A B Y
   * - ``drt__or3b_1``
     - 10
     - 17 (3 n-devices, a lattice of 12 p-devices and the output inverter)
     - A B C Y
   * - ``drt__or3dummy_1``
     - 14
     - 23 (the network of ``drt__or3b_1``, two resting C2 output stages and a
       tie pair)
     - A Y
   * - ``drt__nor3b_1``
     - 9
     - 15 (3 n-devices and the lattice of 12 p-devices of ``drt__or3b_1``)
     - A B C Y
   * - ``drt__inv_1``
     - 3
     - 2
     - A Y
   * - ``drt__inv_2``
     - 3
     - 4 (each device folded into two fingers)
     - A Y
   * - ``drt__tiehi_1``
     - 3
     - 2
     - HI
   * - ``drt__tielo_1``
     - 3
     - 2
     - LO

In ``drt__c2_1`` three gate columns (A, Y and B) cross all four rows. The
inverter's gate, left of them, crosses only the outer rows, and two short
columns (B and A), right of a diffusion gap, cross only the inner rows. The rows hold the following strips, the p rows being the dual
with VDD for VSS and ``pa``, ``pb`` for ``ma``, ``mb``.

.. list-table::
   :header-rows: 1
   :widths: 10 45 30

   * - row
     - left columns
     - inner columns
   * - n0
     - Y n VSS A ma Y n B ma
     -
   * - n1
     - mb A n Y mb B VSS
     - pb B n A pa (``zr4``, ``zr3``)
   * - p1
     - pb A n Y pb B VDD
     - mb B n A ma (``zr2``, ``zr1``)
   * - p0
     - Y n VDD A pa Y n B pa
     -

Each network has six nodes of odd degree (the supply, Y and the four mid
nodes), so it needs three diffusion strips, and one row of each type holds two
strips apart. A drawing that is the mirror image of itself under the exchange
of A and B would need the single n and Y columns both at the centre, which no
arrangement within 8 sites allows. A and B are therefore balanced by their
wiring: A's pad-row line passes the inverter's gate, and B's line runs on to
the cell edge, down to the first pad row, and is widened towards the p1 pads,
until the extracted loads match. The inverter's gate is cut between its n and
p devices, with a contact in each li1 channel, so that it runs beside the A
column only in the outer rows. The cell is 9 sites wide.

``drt__or3b_1`` and ``drt__or3dummy_1`` share one drawing of the OR3B network,
``layout/or3.tcl``. The 12 p-devices of the lattice form four strips of three,
two in each p row, under six gate columns A B C | A B C, so that each input has
one column in each half. The n-devices and the inverter share one strip in n0,
and n1 holds no diffusion.

.. list-table::
   :header-rows: 1
   :widths: 10 45 30

   * - row
     - left half
     - right half
   * - p0
     - Y n VDD A pa B pab C n
     - pab A pb B VDD C pc
   * - p1
     - pbc A n B pca C pa
     - pca A pc B pbc C pb
   * - n0
     - Y n VSS A n B VSS C n
     -

The left columns cross every row, and the right ones reach down from the p
rows to their contacts. The inputs are li1 lines on pin rows 3, 4 and 5 (A, B,
C from the bottom), so that the A line crosses the B and C columns of the left
half, the B line the C column of the left half and the A column of the right
half, and the C line the A and B columns of the right half. The B line has an
input line on either side, so the outer lines get neighbours drawn for them,
chosen for the supply charge as well as the load. A neighbour that stays at VDD
while its input rises hands charge from one phase to the other, so the C line
has a VSS line above it, which a poly jumper in the gap between the halves
takes down to the rail. The ``pbc`` lane runs over that VSS line, which makes
the lattice nodes of B and C draw more in the return phase, and the A line has
a short ``n`` line below it, joined to the last n0 contact, which the supply
charges with ``n`` in every return. The C line starts at its own column and the
B line runs on past its own, and with the two neighbour lines these lengths
match the three loads (``input_cap_or3b``) and their supply charge
(``charge_or3b``). ``pca`` and ``pbc`` cross between the halves on two met1
lanes under p1, ``pbc`` climbing to the upper lane once past ``pca``, ``pc``
runs along the p0 mcons beside the VDD rail, and ``n`` drops to n0 at the left
edge, where it crosses no input line. A keeps five landings with met1 clear and
B six. The C line runs past the end of the lower lane to the last pin column
and turns down there to the A row, which gives it four landings, three of them
in that column.

``drt__nor3b_1`` is drawn by the same procedure with the inverter left out,
so its rows hold the strips above less the first slot and gate, and the node
``n`` is the port Y. The room left over when the drawing is rounded up to whole
sites, 0.24 um, goes to the left edge. There the upper channel comes down on li1 to the Y pin in
pin column 0 (pin rows 3 to 6), and a met1 line takes the pin down to the n0
mcons. Y has two landings and A, B and C keep five, six and four.

The cell is 9 sites wide, one more than the 8 aimed at. Eight sites would need
both p rows to run as one unbroken strip of six devices each, under one order
of the six gate columns that both rows share. A search over the 90 orders of
the columns A, A, B, B, C, C finds no pair of such strips that holds the 12
devices of the lattice (``tests/test_lattice.py``), so each p row is two
strips with a diffusion gap between them, which takes 3.90 um.

``drt__or3dummy_1`` is the same drawing with B and C wired as the inner nets
``db`` and ``dc``, and four more sites on the right. There one full column
gates the two resting output stages (``db`` in the outer rows, ``dc`` in the
inner rows), and a cut column gates the tie pair, with ``hi`` on its lower
piece and ``lo`` on its upper one. The tie pair is cross-coupled: the
p-device gated by ``lo`` holds ``hi`` at VDD, and the n-device gated by ``hi``
holds ``lo`` at VSS, so no gate is tied to a rail directly.

The inverters and ties are drawn by ``drt::inverter`` and ``drt::tie`` in
``layout/small.tcl``. ``drt__inv_1`` has one gate column between a supply slot
on the left and an output slot on the right, in n0 and p0. A poly arm at the first pad row runs
under the Y line to A's contact in the third site. ``drt__inv_2`` adds the n1
and p1 rows under the same column, so that each device is two fingers stacked
in the cell's height, with both sources of a type on one li1 line to their
rail and all four drains on the Y line. A has three landings in both, and Y
eight.

The ties use the same two strips with the gate column cut between them. In
``drt__tiehi_1`` the p-device, gated by ``lo``, drives HI from VDD, and the
n-device, gated by HI, holds ``lo`` at VSS. Its gate contact sits licon.14
above n0 on the HI line, and the p-device's contact sits licon.9 below p0,
where the ``lo`` line comes up to it. ``drt__tielo_1`` is the same with the
roles of the devices exchanged, so that LO comes through the n-device. No gate
of either cell is joined to a rail.

These three cells were aimed at 2 sites (0.92 um), which is the kit's area of
``sky130_fd_sc_hd__inv_1`` on this template's height. A device with a contact
at each end of its strip takes 0.68 um of diffusion (0.04 + 0.17 + 0.055 +
0.15 + 0.055 + 0.17 + 0.04 um, with licon.5c met across the 0.42 um strip),
and with 0.135 um kept from each side that is 0.95 um. A horizontal gate must
pass a full-width source or drain (poly.7) to reach its contact, which takes
0.985 um across, and contacts set above and below the channel take 1.425 um
of the 1.395 um that diff/tap.9 leaves below the nwell. Each of the three is
therefore 3 sites.

