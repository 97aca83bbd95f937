.. -----------------------------------------------------------------------------
.. rings.rst                Deep n-well pocket and the ring check
.. -----------------------------------------------------------------------------

==================================================
Deep n-well pocket and guard-ring check, datasheet
==================================================

1 Description
=============

The deep n-well pocket isolates an NMOS array from the substrate, so that its
body can be a net of its own. The pocket generator draws a deep n-well under
the devices, an n-well ring on the deep n-well's edge with an n-tap ring in
it, and an inner p-tap ring that contacts the pocket's body. The cell
``ndiffpair_dnw`` is the pair ``ndiffpair`` of "MOS arrays, mirrors and pair,
datasheet", section 1, with its p-tap guard ring replaced by such a pocket.
Its devices, pattern, wiring and dummies are those of ``ndiffpair``.

The ring check proves, on the written GDS, that every ring of every cell of
the catalogue and of the generator sweep is closed, and that every device
lies inside the closed rings that the catalogue states for it. A ring may
guard transistors, resistor bodies, MIM plates or a pnp's emitter, and rings
may be nested or lie side by side. The check runs in ``make test`` and fails
CI when a ring is open or missing, when a guarded shape lies in no ring, or
when a device lies outside a ring stated for it.

2 Ports
=======

The ports of ``ndiffpair_dnw`` are labelled in the top cell in the order of
the following table, which is also the order of its xschem golden and of its
netlister output. The drains, gates and source of the pair come first, then
the pocket body B and the n-well NW. In ``ndiffpair`` the port B is the guard
ring on the substrate. Here it is the pocket body, which the substrate no
longer reaches.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Pin
   * - DA, DB
     - drains of A and B
     - met2 trunk of the top row
   * - GA, GB
     - gates of A and B
     - met2 trunk of the top row
   * - S
     - common source
     - met1 source bus
   * - B
     - pocket body, the body of every device and dummy
     - met1 of the lower side of the p-tap ring
   * - NW
     - n-well ring and deep n-well
     - met1 of the lower side of the n-tap ring

NW must be held at or above every other node of the cell, normally at VDD.
B may be tied to S, as the plan allows for the input pair of the column
amplifier ("Trillage architecture", section 7.1). It must stay below NW and
no higher than S, DA and DB. No device of the golden connects to NW, so LVS
matches that port by its pin alone.

3 Pocket layout
===============

The pocket is built outwards from the inner box of the body ring, which
clears the array as a guard ring does. The following table gives each step
with the rule that sets it.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Distance
     - Rule
   * - p-tap ring, outer edge
     - n-well, inner edge
     - 0.13 µm
     - difftap.11, n-well to p-tap
   * - n-well, inner edge
     - n-tap ring, inner edge
     - 0.18 µm
     - difftap.10, n-well around n-tap
   * - n-well, inner edge
     - deep n-well edge
     - 1.03 µm
     - nwell.6, deep n-well around an n-well hole
   * - deep n-well edge
     - n-well, outer edge
     - 0.40 µm
     - nwell.5a, n-well around deep n-well

Both tap rings are 0.41 µm wide, contacted all round and covered with li1 and
met1, as the guard rings of "MOS arrays, mirrors and pair, datasheet", section
3. The n-tap ring lies wholly over the deep n-well. The p+ implant of the body
ring ends 0.005 µm short of the n-well's inner edge and 0.06 µm short of the
n-tap ring's n+ implant, so no p+ implant crosses the deep n-well's edge
(dnwell.5) and the two implants do not meet. The pocket adds 1.435 µm at
each side of ``ndiffpair``.

4 Results
=========

The figures below come from ``signoff run signoff/primitives.toml`` within the
run of ``.ci/run`` that "Trillage", section 5, records. The following
table compares ``ndiffpair_dnw`` with ``ndiffpair``.

.. list-table::
   :header-rows: 1

   * - Item
     - ``ndiffpair``
     - ``ndiffpair_dnw``
   * - Size
     - 18.43 µm × 13.34 µm
     - 21.30 µm × 16.21 µm
   * - Area
     - 245.86 µm²
     - 345.27 µm²
   * - Deep n-well
     - none
     - 20.50 µm × 15.41 µm
   * - Extracted wiring capacitance
     - 51.03 fF
     - 136.81 fF
   * - DRC, LVS against both sources, extraction, LEF
     - passed
     - passed

The bench ``pair_dnw`` is the bench ``pair`` with the pocket body tied to the
source and NW held at 1.8 V. It holds both drains at 1.2 V, sinks 20 µA from
the source and sweeps the differential input about 0.9 V. The specification
has no row for this cell, so the configuration adds the stretch rows
``dnw_pair_offset`` and ``dnw_pair_offset_sigma``, which gate nothing. The
following table gives their figures beside those of ``ndiffpair``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ndiffpair``, body at 0 V
     - ``ndiffpair_dnw``, body on the source
   * - Systematic offset over the three corners
     - −2.8·10⁻⁶ mV to −2.7·10⁻⁶ mV
     - −2.9·10⁻⁶ mV to −2.7·10⁻⁶ mV
   * - σ of the offset, 40 samples at tt
     - 1.416 mV
     - 1.355 mV

Both σ lie within the 11 % sampling spread of 40 samples around the hand
figure of 1.40 mV in "MOS arrays, mirrors and pair, datasheet", section 5.
The pocket changes neither the pattern nor the fingers, so the same figure
holds for it.

The wiring capacitance of ``ndiffpair_dnw`` includes the junction and
overlap capacitance that Magic extracts between the pocket body and the deep
n-well and between the deep n-well and the substrate. Magic names the
substrate node ``untied_substrate``, because no tap of the cell reaches the
substrate outside the pocket.

5 Ring check
============

5.1 Method
----------

``trillage check rings build/gds/CELL.gds ...`` reads each file, finds the
cell that the file is named after in the catalogue, or with ``--sweep FILE``
among the parameter sets of a sweep file, and takes from it the rings to
prove. The check has two parts, the closure of this section and the stated
rings of section 5.2, and a cell passes only when both find nothing. It flattens the cell's tap (65/44) shapes and the
shapes that rings guard, which the following table lists, and builds a grid
on their distinct x and y edges, with one frame cell all round. Tap shapes
that share an edge form one tap group.

.. list-table::
   :header-rows: 1

   * - Guarded shape
     - Layer
   * - device diffusion
     - diff, 65/20
   * - resistor body
     - poly.res, 66/13
   * - MIM plate
     - capm, 89/44

Each tap group is proven on its own, with its own shapes as the only walls,
so that no other tap can close it. A flood fill starts from the frame and
steps to all eight neighbours of each cell, so two tap shapes that meet only
at a corner leave a ring open. The cells that the fill does not reach form
the group's holes, joined through all eight neighbours, and each hole is one
ring. A tap strip or an open loop has none, and two loops that share a side
have two. The count is the number of closed loops of tap, so a gap anywhere
in a loop takes one ring from it. The cell passes when both conditions of the
following table hold.

.. list-table::
   :header-rows: 1

   * - Condition
     - Report when it fails
   * - The rings found are as many as the catalogue states.
     - the counts found and stated
   * - Every guarded shape lies wholly in one ring, and on no tap.
     - each shape that does not, under the tap group whose extent it
       overlaps, or alone where it overlaps none

A cell that fails also gets, for each tap group whose extent overlaps a
guarded shape outside that group's rings, the group's extent and the places
where the fill enters that extent. The open ring is named by that extent, in
µm in the cell's frame. Groups are taken widest first, so the report does not
depend on the order in which the shapes are drawn. A piece of tap cut out of
a ring forms a group of its own. Where a whole side is missing, the extent
shrinks to the other three sides, and the place reported is the strip just
inside the missing side. Each ring of nested rings takes its own place in the
count, so an open outer ring is found even where a closed inner one holds the
same devices.

The number of rings asked for is the number that the catalogue states.

5.2 Stated rings
----------------

A count of closed rings does not say which devices each ring guards. In a
cell of several rings a closed ring elsewhere can make up the count for an
open one, and an outer ring still encloses devices whose own inner ring is
open (review finding R24). The catalogue therefore states, for each ring of
a cell, its name, its kind and the netlist instances that it guards. A
generator also marks, as it draws them, where each instance lies. These
marks are not written to GDS. A transistor is marked on the channel under
each of its gates, a resistor on its body, a MIM capacitor on its plate and
the pnp on its emitter, each under the instance name of the netlister's
card. The dummies of an array are marked under their own cards.

The check reads the poly, n+ and p+ implant, n-well and deep n-well layers
beside the tap and the guarded layers, and builds the grid on their edges
and on the marks' edges. The following table gives the conditions, each of
which is reported on its own line and fails the cell.

.. list-table::
   :header-rows: 1

   * - Condition
     - Report when it fails
   * - Each mark lies wholly on its part as drawn, a channel on diffusion
       under poly, an emitter on diffusion with no poly, a resistor body on
       poly.res and a plate on capm.
     - the device, the part and the mark's place
   * - No place is marked for two devices.
     - both devices and the place
   * - Every drawn channel, resistor body and MIM plate, and every island of
       diffusion, carries a mark.
     - the part and its place
   * - Every marked device is stated in a ring, and every stated device is
       marked.
     - the device, and the ring that states it
   * - Each transistor's channels lie all under n+ implant or all under p+
       implant.
     - the device
   * - An NMOS is stated in a p-tap ring, a PMOS in an n-well ring, and an
       NMOS over deep n-well in both.
     - the device and the kind of ring that it lacks
   * - Each stated device lies wholly in one closed ring of the stated kind.
     - the device, its place, the kind and the stated ring
   * - The devices stated in one ring lie together in one closed ring.
     - the ring and its devices
   * - Two stated rings are not one ring of the layout.
     - both rings

A ring is a hole of one tap group, as in section 5.1. A group is p-tap
where p+ implant alone covers every piece of its tap, and n-well where n+
implant alone and n-well cover every piece. A group of any other cover is of
no kind, and no stated ring can be found in it. A ring stated round no
device, a cell that marks no device and a cell with no tap are errors.

The following table gives the rings that the catalogue states for each cell,
fifteen in the thirteen cells. Every cell of the sweep states one guard ring
of the kind of its devices, or for a pocket the two rings of
``ndiffpair_dnw``, round every card of its netlist.

.. list-table::
   :header-rows: 1

   * - Cells
     - Rings
     - Devices guarded
   * - ``nmos_unit``, ``nmos_interdigitated``, ``nmirror``, ``ndiffpair``,
       ``ncascode_pair``
     - the p-tap ring ``guard``
     - every transistor and dummy card
   * - ``pmos_unit``, ``pmos_common_centroid``, ``pmirror``,
       ``pcascode_pair``
     - the n-well ring ``guard``
     - every transistor and dummy card
   * - ``ndiffpair_dnw``
     - the p-tap ring ``pocket body`` and the n-well ring ``pocket well``
     - MA, MB, MD1 and MD2 in both
   * - ``pnp_unit``
     - the n-well ring ``base`` and the p-tap ring ``collector``
     - Q1 in both
   * - ``rstring``
     - the p-tap ring ``guard``
     - R1 to R8 and the dummies RD1 and RD2
   * - ``mim_array``
     - the p-tap ring ``guard``
     - C1 to C16 and the dummies CD1 to CD20

5.3 Results and errors
----------------------

A closed cell prints one line, which names each stated ring with its kind
and counts the devices that it guards. In the run of ``make rings`` on the
commit that wrote this section, the thirteen cells of the catalogue and the
cells of the sweep passed. A cell whose rings fail prints one line for each
failed condition, each open place, each shape left outside and each device
outside its stated ring, and the command exits with status 1, as in this
output of the fault of section 6 on ``nmirror``, from a build of that commit
with the fault's patch applied. The top side of the ring is missing, so the
ring has no inside and the open place is the strip below y = 5.52 µm. Each
device's place is the extent of its channels.

.. code-block:: text

   nmirror: no closed ring found where the catalogue states 1
   nmirror: the ring at x 0.125 to 17.185, y 0.125 to 5.520 um is open at x 0.535 to 16.775, y 3.370 to 5.520 um
   nmirror: the ring at x 0.125 to 17.185, y 0.125 to 5.520 um does not enclose device diffusion at x 0.830 to 16.480, y 1.370 to 3.370 um
   nmirror: device MA at x 7.515 to 9.795, y 1.370 to 3.370 um lies in no closed p-tap ring, and is stated in the ring guard
   nmirror: device MB at x 2.395 to 14.915, y 1.370 to 3.370 um lies in no closed p-tap ring, and is stated in the ring guard
   nmirror: device MD1 at x 1.115 to 16.195, y 1.370 to 3.370 um lies in no closed p-tap ring, and is stated in the ring guard

The following conditions are errors, each of which fails the command with a
message that names the file or cell. None of them is read as a closed ring.

.. list-table::
   :header-rows: 1

   * - Condition
     - Message names
   * - file missing, truncated or not GDS
     - the file and the reader's error
   * - database unit that is not a whole number of nanometres
     - the unit
   * - no cell of the file's name, or a reference to a cell that is not held
     - the cell
   * - a cell of the file's name that neither the catalogue nor the sweep
       file holds, or that states no ring
     - the cell
   * - a sweep file that is missing or cannot be read
     - the file
   * - a ring stated round no device, or a cell that marks no device
     - the cell and the ring
   * - a tap, guarded, poly, implant or well outline that is not a
       rectangle, a path, box or
       node on those layers, an array reference, a placement that is
       magnified or turned by other than a right angle, or references nested
       more than 32 deep
     - the cell and the element
   * - no device diffusion, resistor body or MIM plate
     - the cell
   * - no tap
     - the cell

6 Fault
=======

The fault ``ring_gap`` applies ``tests/faults/ring_gap.patch`` to a copy of
the project. The patch makes the tap ring generator leave out the top side of
every ring, in the guard rings, the rings of ``rstring`` and ``mim_array``
and both rings of the pocket. A test of ``cargo test`` applies every fault
patch in a dry run and fails where one needs an offset or fuzz to apply. The fault entry
rebuilds the views and runs ``make rings``, and signoff counts it caught when
the command fails and prints ``is open at``. In the sign-off run of section 4
it was caught.

7 Tests
=======

``cargo test`` covers the check on small GDS files written into a temporary
folder. The following table lists its cases by the condition of section 5.1
that each one tries.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cases
   * - one ring
     - A closed ring passes. A gap of one grid step (5 nm) and a gap of
       0.1 µm fail and name the ring and the place. Taps that meet only at a
       corner, diffusion 5 nm outside the ring, diffusion across the ring,
       diffusion under a tap plate and a ring cut in two fail.
   * - nested rings
     - Two closed rings pass. An open outer ring around a closed inner one
       fails, as does the converse, and each names the open ring. One ring
       where two are stated and two where one is stated fail. A device across
       the inner of two rings fails though the outer one holds it. Two nested
       rings joined by one tap bridge are two rings and pass, with two bridges
       they are three, and a gap in the outer ring of the bridged pair fails.
       An inner ring that lies against the outer one passes. Either ring of
       ``ndiffpair_dnw`` with its top side removed fails, and the report names
       that ring.
   * - rings side by side
     - Two closed rings side by side pass. A gap in either one fails and
       names that ring, whichever ring and whichever device is drawn first.
       Diffusion between the two rings fails. Two rings that share a side
       pass, and a gap in the shared side, which merges them into one, fails.
       ``nmos_unit`` placed 0.5 µm beside ``pmos_unit``, a p-tap ring beside
       an n-well ring as the amplifier places them, passes, and fails with
       the top side of the n-well ring's tap removed. Two ``nmos_unit`` cells
       inside a guard ring whose inner edge lies on their rings pass as three
       rings. A tap bar across a ring makes two rings.
   * - tap that is no ring
     - A tap strip inside a closed ring, an L-shaped strip outside a closed
       ring, an L-shaped tie bent round a device inside a ring and a spur
       from one ring over its neighbour pass. An open ring around a tap loop
       that is itself open at its corners fails and names the outer ring.
   * - passive cells
     - A resistor body and a MIM plate in a closed ring pass, a MIM plate
       outside it fails and is named as one, and a resistor body in an open
       ring fails. ``rstring`` and ``mim_array`` pass, and each fails with the
       top side of its ring removed, with every resistor body or plate named.
   * - order and placement
     - Gaps, reached diffusion and either of two rings are reported the same
       whichever shape is drawn first. Rings placed two levels down, turned
       by 90° or mirrored, and a placement at −90°, are reported where
       hand-worked coordinates put them.
   * - errors
     - A missing file, a truncated file, a file that is not GDS, a missing
       cell, a cell without tap, a cell with nothing to guard, a call that
       asks for no ring, a database unit of 0.5 nm, an L-shaped tap outline
       and a tap outline that crosses itself are errors. A ring 32 cells down is read, and one 33 cells
       down is an error.
   * - stated rings, small cells
     - One NMOS finger in its stated p-tap ring passes. A mark beside the
       channel, or 5 nm off it, fails as a mark off its part and a channel
       of no device. A channel whose ring's inner edge lies on it passes, and
       one 5 nm over the ring's tap fails. One
       channel marked for two devices fails once, naming both in the order
       of marking, whichever is marked first. A device in no statement, a
       statement of a device not drawn and an island of diffusion with no
       mark fail. A channel under both implants has no type. An NMOS stated
       only in an n-well ring fails for the p-tap ring it needs and for the
       ring it is not in. An NMOS over deep n-well stated only in a p-tap
       ring fails for the n-well ring. A p-tap ring drawn under n+ implant is
       no p-tap ring. Two rings stated round one closed ring fail as one,
       named in the order of the statement, in either order. A finger in the
       band between an n-well ring and a p-tap ring beside it,
       over deep n-well, passes the count of two and fails its stated body
       ring. An empty statement, a cell with no marks, a cell with no tap
       and a ring stated round no device are errors.
   * - stated rings, composite cells
     - ``ndiffpair_dnw`` placed beside ``pmirror`` in one cell, its three
       rings stated under their own names, in both orders of drawing. All
       closed, it passes. With the top side of the pocket's p-tap ring
       removed, every device of the pair fails ``pocket body`` and no device
       fails another ring, and the same holds for the pocket's n-well ring
       and ``pocket well`` and for the mirror's ring and its devices. With
       either of the pocket's rings opened the count of two rings alone
       passes, as it did before the stated rings, and with the mirror's ring
       opened it fails. ``mirror.MA`` added to the
       pocket's body ring fails alone. ``ndiffpair`` beside ``nmirror``, with
       the mirror's MB added to the pair's ring, fails as devices of one ring
       in two.
   * - listed misses
     - The cases of section 8 that pass though a designer would want them
       to fail are kept as tests that state what the check returns.
   * - catalogue and command
     - Every catalogue cell states at least one ring, fifteen in all, and
       passes both parts of the check. The command passes ``rstring`` and
       ``mim_array`` and counts their devices, exits with 1 on an open ring
       and names the cell, the ring and the place, names an unknown cell,
       and exits with 2 on a usage error. With ``--sweep`` it lists and
       passes a pocket cell of the sweep, which it refuses without the
       option, and a missing sweep file fails both ``list`` and the check.

The bench test of ``pair_dnw`` is the one of ``pair`` on stand-in cells of
bare kit fingers. A series source of 0.5 mV on either gate reads ±0.5 mV, and
one of 19.5 mV, just inside the sweep, reads 19.5 mV. One B finger whose body
is held at 0 V reads −4.9 mV, near the −5 mV that its body effect predicts,
which shows that the bench ties the body to the source. A cell with 10 mV in
series with GA and 8.04 µA fed from ground into each drain leaves 1.051 µA on
the A drain at zero input, just over the bench's floor of 1 µA, and reads
+10 mV. With 8.14 µA fed into each drain it leaves 0.951 µA, just under the
floor, and voids the run. With the 10 mV in series with GB instead, the same
currents are left on the B drain, and the two cells read −10 mV and void the
run. Offsets of 20.5 mV, just outside the sweep, and 30 mV, an open drain, a
missing cell and a garbled netlist void the run.

The pocket tests hold the n-well's overlap of the deep n-well, the tap-to-well
spacings of both rings, the implants at the deep n-well's edge, the refusal
of an off-grid box, the port order of ``ndiffpair_dnw``, the body of its four
devices and the left-to-right symmetry of its layout.

8 Limits
========

The closure of section 5.1 proves the tap shapes only. The continuity of the
pocket's n-well ring over the deep n-well's edge is held by the kit's rule
nwell.5a in Magic's full DRC, which the sign-off runs. The closure reads no
implant, so a loop of p-tap and n-tap pieces that abut is one closed ring to
it. The stated rings of section 5.2 find such a loop of no kind and fail
every device stated in it. Array references are refused, whatever their
layers. The check fills the grid once for each tap group, so its time grows
with the product of the two.

The marks are the generator's word for which instance lies where. The check
holds each mark against the drawn layers and asks that every drawn channel,
body, plate and island carry one, but it does not prove that a channel
marked MA is wired as MA. LVS compares the wiring with the golden.

The count of section 5.1 alone passed the first two cases of the following
table. The stated rings now catch both, and each keeps its test of the count
beside a test of the whole check. The third case passes the whole check, and
is a listed miss with its own test in ``tests/rings.rs``.

.. list-table::
   :header-rows: 1

   * - Case
     - What the check returns
   * - a device in the band between two nested rings, as between the
       pocket's n-well and body rings
     - The count passes, as the device lies in the outer ring and both
       rings are closed. The stated body ring fails the device.
   * - a closed ring that holds nothing, beside the devices inside an outer
       ring
     - The count passes where two rings are asked for. A ring stated round
       no device is an error, so a statement of the cell's one ring asks for
       one and the count fails.
   * - an open p-tap ring around a closed p-tap loop that holds the
       devices, where one p-tap ring is stated
     - Both parts pass. The loop is the one ring, the open tap around it is
       none, and a statement names a ring by its kind and devices, not by
       its tap.
