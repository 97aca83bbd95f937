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
the catalogue is closed around what it guards. A ring may guard device
diffusion, resistor bodies or MIM plates, and rings may be nested or lie side
by side. The check runs in ``make test`` and fails CI when a ring is open or
missing, or when a guarded shape lies in no ring.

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
cell that the file is named after in the catalogue and takes from it the
number of rings to prove. It flattens the cell's tap (65/44) shapes and the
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

The following table gives the rings that the catalogue states for each cell,
fifteen in the thirteen cells.

.. list-table::
   :header-rows: 1

   * - Cells
     - Rings
     - Guarded shapes
   * - ``nmos_unit``, ``pmos_unit``, ``nmos_interdigitated``,
       ``pmos_common_centroid``, ``nmirror``, ``pmirror``, ``ndiffpair``,
       ``ncascode_pair``, ``pcascode_pair``
     - 1, the guard ring
     - device diffusion
   * - ``ndiffpair_dnw``
     - 2, the n-tap ring and the p-tap body ring
     - device diffusion
   * - ``pnp_unit``
     - 2, the n-tap base ring and the p-tap collector ring
     - the emitter diffusion
   * - ``rstring``
     - 1, the p-tap ring
     - the ten resistor bodies, dummies included
   * - ``mim_array``
     - 1, the p-tap ring
     - the 36 MIM plates, dummies included

5.2 Results and errors
----------------------

A closed cell prints one line, which names its rings and counts the shapes
they guard. In the run of ``make rings`` on the commit that wrote this
section, every cell of the catalogue passed. A cell whose rings fail prints
one line for each failed condition, each open place and each shape left
outside, and the command exits with status 1, as in this output of the fault
of section 6 on ``nmirror``. The top side of the ring is missing, so the
ring has no inside and the open place is the strip below y = 5.52 µm.

.. code-block:: text

   nmirror: no closed ring found where the catalogue states 1
   nmirror: the ring at x 0.125 to 17.185, y 0.125 to 5.520 um is open at x 0.535 to 16.775, y 3.370 to 5.520 um
   nmirror: the ring at x 0.125 to 17.185, y 0.125 to 5.520 um does not enclose device diffusion at x 0.830 to 16.480, y 1.370 to 3.370 um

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
   * - a cell of the file's name that the catalogue does not hold or check
     - the cell
   * - a tap or guarded outline that is not a rectangle, a path, box or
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
   * - listed misses
     - The three cases of section 8 that pass though a designer would want
       them to fail are kept as tests that state what the check returns.
   * - catalogue and command
     - Every catalogue cell states at least one ring, fifteen in all, and
       passes. The command passes ``rstring`` and ``mim_array`` and counts
       their shapes, exits with 1 on an open ring and names the cell, the
       ring and the place, names an unknown cell, and exits with 2 on a usage
       error.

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

The check proves the tap shapes only. The continuity of the pocket's n-well
ring over the deep n-well's edge is held by the kit's rule nwell.5a in
Magic's full DRC, which the sign-off runs. The check reads no implant, so a
loop of p-tap and n-tap pieces that abut is read as one closed ring. Array
references are refused, whatever their layers. The check fills the grid once
for each tap group, so its time grows with the product of the two.

The stated count says how many rings a cell has, but not which shapes each
must hold. The following cases therefore pass, and each is a listed miss of
the check with its own test in ``tests/rings.rs``.

.. list-table::
   :header-rows: 1

   * - Case
     - Why it passes
   * - a device in the band between two nested rings, as between the
       pocket's n-tap and body rings
     - it lies in the outer ring, and both rings are closed
   * - a closed ring that holds nothing, beside the devices inside an outer
       ring
     - it is a closed loop and counts as a ring
   * - an open ring around a closed tap loop that holds the devices, where
       one ring is stated
     - the loop is the one ring, and the open tap around it is none
