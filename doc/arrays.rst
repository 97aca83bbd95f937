.. -----------------------------------------------------------------------------
.. arrays.rst               Datasheet of the MOS arrays, mirrors and pair
.. -----------------------------------------------------------------------------

==============================================
MOS arrays, mirrors and pair, datasheet
==============================================

1 Description
=============

Seven cells of Release 1 are drawn by the MOS array generator, stacked by the
tiler, wired by the router and closed in a guard ring. Every finger is an
``nfet_01v8`` or ``pfet_01v8`` of L = 1 µm, except in the two cascode pairs,
which use L = 0.5 µm, and every row ends in a dummy finger at both sides. The netlister and the xschem goldens write each finger
as a single-finger device multiplied by m, as the extraction writes them
(finding F1 of "Trillage design review findings", section 4).

The following table gives the devices and patterns. A pattern lists the
fingers of each row from left to right, the bottom row first.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Fingers of W
     - Pattern
     - Ring
   * - ``nmos_interdigitated``
     - NMOS A and B, common source
     - 4 and 4 of 2 µm
     - ``ABBAABBA``
     - p-tap
   * - ``pmos_common_centroid``
     - PMOS A and B, common source
     - 4 and 4 of 2 µm
     - ``ABBA/BAAB``
     - n-well with n-tap
   * - ``nmirror``
     - NMOS diode A, output B, ratio 1:4
     - 2 and 8 of 2 µm
     - ``BBBBAABBBB``
     - p-tap
   * - ``pmirror``
     - PMOS diode A, output B, ratio 1:1
     - 4 and 4 of 4 µm
     - ``ABBA/BAAB``
     - n-well with n-tap
   * - ``ndiffpair``
     - NMOS pair A and B, common source
     - 8 and 8 of 2 µm
     - ``ABBAABBA/BAABBAAB``
     - p-tap
   * - ``ncascode_pair``
     - NMOS cascodes A and B on one gate, a source each
     - 4 and 4 of 2 µm
     - ``AABB/BBAA``
     - p-tap
   * - ``pcascode_pair``
     - PMOS cascodes A and B on one gate, a source each
     - 4 and 4 of 4 µm
     - ``AABB/BBAA``
     - n-well with n-tap

The same generator draws ``ndiffpair_dnw``, which is ``ndiffpair`` inside a
deep n-well pocket with its body and n-well as ports. Its pocket, ports and
figures are given in "Deep n-well pocket and guard-ring check, datasheet".

The cascode pairs stand for the folded cascode's M5, M6 and M7, M8 of the
plan ("Trillage architecture", section 7.1), whose sources are separate nets.
Their sizes are not the amplifier's, which its sizing will set.

The mirror ``nmirror`` keeps the two input fingers together in the middle of
its row. Its source diffusion is then shared along the whole row. A single
input finger between output fingers would need a diffusion break on one side
of each input finger.

2 Ports
=======

The ports are labelled with pin shapes in the top cell, in the order of the
table, which is also the order of the xschem goldens. A drain or gate net is
pinned on its met2 trunk in the top row, a shared source net on its met1 bus,
each of several source nets on its met2 trunk in the top row, and the body on
the lower side of the ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
     - Body
   * - ``nmos_interdigitated``, ``pmos_common_centroid``, ``ndiffpair``
     - DA, DB, GA, GB, S, B
     - B, the ring
   * - ``nmirror``
     - IN, OUT, VSS
     - VSS, the ring, which is also the source
   * - ``pmirror``
     - IN, OUT, VDD
     - VDD, the ring, which is also the source
   * - ``ncascode_pair``, ``pcascode_pair``
     - DA, DB, G, SA, SB, B
     - B, the ring

IN is the drain and gate of the diode and the gate of the output device.

3 Layout
========

3.1 Rows
--------

The gates run vertically over one horizontal diffusion per row. Each finger
is oriented so that the diffusion between two neighbours carries one net, and
the generator chooses the orientations that leave the fewest diffusion breaks.
Among those it takes one whose end diffusions are sources where it can, so
that the dummies load a source rather than a drain. The five common-source
patterns need no break, and the cascode pairs need one in each row, between
A and B. Every diffusion column holds as many licons as its width allows,
and every column that met1 reaches holds an mcon column. Every gate has its
own contacted poly head above the diffusion, at least 0.235 µm from a
p-diffusion (licon.9 with psdm.5a) and 0.17 µm of li1 away from the columns.

A gate shorter than 0.33 µm gets a head widened on both sides to 0.33 µm,
which holds one licon with the licon.8a enclosure. The space from a contact
column to a gate is 0.055 µm (licon.11) from L = 0.55 µm up. Below that it
grows to 0.33 µm less half the length, 0.255 µm at L = 0.15 µm, so that a
drain strap's via pad keeps m1.2 from the gate line beside it and the
widened heads keep poly.2. A gate head carries as many mcons across as its
li1 holds, while its met1 line and via pad keep m1.2 from the drain straps
and from the next gate line, and the line stays narrower than 3 µm, so that
the wide-metal spacing of m1.3a and m1.3b never applies. The line is
0.23 µm wide up to L = 0.905 µm and 2.75 µm from L = 3.07 µm.

A dummy finger shares the end diffusion of its row. Its gate and its outer
diffusion are tied in li1 to the body, through the ring where the body is
not the source. The dummies are devices of the goldens, with the end net as
drain and the body at the other three terminals.

3.2 Wiring
----------

Where the devices share one source net, source columns are strapped down on
met1 to a met1 bus under the row. Its centre lies at least 0.315 µm below
the diffusion, so that two rows facing across it keep nsdm.2, psdm.2 and
poly.2 at every finger width. Drain columns and gate heads are strapped up on
met1 to one met2 trunk per net, each crossing with two vias. A row's trunks
are ordered by the device that its first finger belongs to, so that in
``ABBA/BAAB`` each device has the nearest trunk in one row and the farther
one in the other. Where two lines of one net land on their trunk closer than
m1.2, as a diode's drain strap and the gate line beside it do up to
L = 0.635 µm, their landings are joined in met1.

Where each device has its own source net, every source net has a met2 trunk
under the row, as the drain and gate nets have above it, and the source
columns are strapped down to them in the same way.

Two rows are stacked with the bottom row mirrored, so that both rows share
one source bus in the middle and their trunks lie at the outer sides. Rows
with several source nets keep their own source trunks, 0.14 µm apart. Met1
risers at both sides join the trunks of each net across the rows. Where the
source is the body, the bus runs into the ring, through met1 in one row and
through met2 bars at both ends in two rows. Every cell whose pattern reads
the same from the right is symmetric left to right, a property that a unit
test checks on the drawn shapes. The cascode pairs' ``AABB/BBAA`` is not.

3.3 Size
--------

The table below gives the drawn size and the wiring capacitance that signoff
extracted, in the run of section 4.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring capacitance
   * - ``nmos_interdigitated``
     - 14.75 µm × 7.615 µm
     - 112.32 µm²
     - 18.07 fF
   * - ``pmos_common_centroid``
     - 13.42 µm × 13.54 µm
     - 181.71 µm²
     - 61.75 fF
   * - ``nmirror``
     - 17.31 µm × 6.055 µm
     - 104.81 µm²
     - 13.12 fF
   * - ``pmirror``
     - 11.58 µm × 14.22 µm
     - 164.67 µm²
     - 46.27 fF
   * - ``ndiffpair``
     - 18.43 µm × 13.34 µm
     - 245.86 µm²
     - 51.03 fF
   * - ``ncascode_pair``
     - 12.09 µm × 14.28 µm
     - 172.65 µm²
     - 33.74 fF
   * - ``pcascode_pair``
     - 12.2 µm × 18.28 µm
     - 223.02 µm²
     - 73.20 fF

The five cells above the cascode pairs and ``ndiffpair_dnw`` were drawn
before the generator took a source net per device and every gate length. The
GDS that the present generator writes for each of them is equal byte for
byte to that of the previous commit, so their sizes and figures are
unchanged.

4 Results
=========

The figures below come from ``signoff run signoff/primitives.toml`` within
the run of ``.ci/run`` that "Trillage", section 5, records. They are of
the extracted netlists with ``parasitics = "rc"``. No bench measures the
cascode pairs, which signoff judges in DRC, LVS, extraction and LEF alone.

4.1 Mirrors
-----------

The bench ``mirror`` feeds 10 µA into the diode of each mirror and holds the
output drain at the diode's voltage. The rows ``nmirror_ratio_error`` and
``pmirror_ratio_error`` take the output current over the nominal ratio times
the input, minus one. Their limit is ±1 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``nmirror_error_pct``
     - ``pmirror_error_pct``
   * - tt, 27 °C
     - +0.0666 %
     - −0.0004 %
   * - ss, 125 °C, passives high
     - +0.0556 %
     - −0.0003 %
   * - ff, −40 °C, passives low
     - +0.0791 %
     - −0.0005 %

The output of ``nmirror`` reads high because its two end fingers each have a
source column of their own, while every other finger shares its source column
with a neighbour and so sees a larger drop in the column's licons.

4.2 Pair
--------

The bench ``pair`` holds both drains at 1.2 V, sinks 20 µA from the source
and sets the inputs about 0.9 V. It sweeps the differential input over
±20 mV in steps of 0.1 mV and reports the input at which both drain currents
are equal. The row ``pair_offset`` allows ±0.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vos_mv``
   * - tt, 27 °C
     - −2.7·10⁻⁶ mV
   * - ss, 125 °C, passives high
     - −2.8·10⁻⁶ mV
   * - ff, −40 °C, passives low
     - −2.7·10⁻⁶ mV

The stretch row ``pair_offset_sigma`` measured σ = 1.416 mV over 40 samples
of the kit's mismatch at tt.

4.3 Matched arrays
------------------

The bench ``arrays`` holds both devices of ``nmos_interdigitated`` at
VGS = VDS = 0.9 V and both of ``pmos_common_centroid`` at VSG = VSD = 0.9 V,
and prints A's drain current over B's, minus one. The specification has no
row for these cells, so the configuration adds the stretch rows
``nmos_array_match`` and ``pmos_array_match``, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``nmos_match_pct``
     - NMOS current per device
     - ``pmos_match_pct``
     - PMOS current per device
   * - tt, 27 °C
     - +0.0034 %
     - 94.68 µA
     - +2·10⁻⁷ %
     - 0.235 µA
   * - ss, 125 °C, passives high
     - +0.0031 %
     - 84.04 µA
     - +2·10⁻⁶ %
     - 2.567 µA
   * - ff, −40 °C, passives low
     - +0.0040 %
     - 109.42 µA
     - +9·10⁻⁶ %
     - 0.0177 µA

In ``ABBAABBA`` the two outer fingers of A have their drain columns to
themselves, apart from the dummies, and both dummies sit on DA. This is the
one difference between the devices that the pattern draws, and the NMOS
figure is positive at every corner. The PMOS runs in weak inversion at
VSG = 0.9 V.

5 Offset against the threshold mismatch
=======================================

The kit draws one threshold shift for each device instance, with σ of
3.356 mV·µm / √(W·L·mult), and multiplies it by a size factor of
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W·L) + 0.999), with W and L in µm.
No other parameter of ``nfet_01v8`` carries mismatch. For a finger of
2 µm × 1 µm the factor is 1.179, so each finger spreads by
3.356 · 1.179 / √2 = 2.80 mV. The eight fingers of a side average to
2.80 / √8 = 0.990 mV, and the difference of the two sides spreads by √2 times
that, 1.40 mV. Without the size factor the figure would be 1.19 mV. The
following table compares both with the simulated σ.

.. list-table::
   :header-rows: 1

   * - Source
     - σ of the input offset
     - Over the hand figure of 1.40 mV
   * - Hand calculation with the kit's size factor
     - 1.40 mV
     - 1
   * - Hand calculation without it
     - 1.19 mV
     - 0.85
   * - ``signoff run``, 40 samples, extracted
     - 1.416 mV
     - 1.01
   * - ``signoff sim signoff/primitives.toml pair --samples 300``, extracted
     - 1.335 mV
     - 0.95
   * - ``signoff sim signoff/primitives.toml pair --schematic --samples 40``
     - 4.81 mV
     - 3.43

The extracted netlist holds every finger as its own instance, and its σ
agrees with the hand figure within about one sampling spread, which is 11 %
for 40 samples and 4 % for 300. Were the coefficient a figure for the pair rather
than for each device, the ratio would be near 1.4, and a bench that doubled or
halved the input would give near 2 or 0.5.

The schematic reads far too high. Its netlist writes each side as one
instance with m = 8, and the kit leaves its parameter mult at 1, so the eight
fingers of a side share one draw. Its σ is then √8 times the hand figure,
3.96 mV, and its 40 samples read 4.81 mV. Sign-off simulates the extracted netlists
and is not affected, but a schematic Monte Carlo of a device written with m
is. Both properties of the kit are entered as findings F2 and F3 of
"Trillage design review findings".

6 Checks and tests
==================

``cargo test`` covers the pattern parser (one-row and two-row patterns, an
empty pattern or row, an unknown letter, rows of unequal length), the
centroids of ``ABBA/BAAB``, ``ABBAABBA``, ``ABBAABBA/BAABBAAB`` and
``BBBBAABBBB`` against ``AABB``, and every refusal of the generator with a
case on each side of its bound: L of 0.145 and 0.15 µm, W of 0.415 and
0.42 µm, a length off the grid, and L of 4.005 µm and W of 5.005 µm against
4 µm and 5 µm. It draws every length of the range in 5 nm steps at
W = 0.42 µm and every width at L = 1 µm, in two rows, and holds the shared
bus at least 0.315 µm deep at every width. It holds the contact-to-gate space
and the gate line width to hand values at lengths on both sides of each step,
the gate line under 3 µm at every length, the widened heads at L = 0.15 µm,
the joined landings of a diode at L = 0.55 and 0.635 µm and none at 1 µm,
the dummies of a cascode pair on its sources, and the source trunks and pins
of an array with a source per device. It also covers the finger counts, the
diffusion breaks, ports without pins and pins without ports, the
left-to-right symmetry of the five palindromic cells against an ``AABB``
array that fails it, the tiler's shared source bus, and the netlister's
``nmirror`` against ``tests/cases/nmirror_netlister.spice``. The bench tests of
``tests/bench/`` run the benches ``mirror``, ``pair`` and ``arrays`` on
stand-in cells of bare kit fingers with known errors in both directions, and
check that an open terminal, a missing cell and a garbled netlist void the
run. The pair's test also reads an offset of 19.5 mV, just inside its sweep
of ±20 mV, and checks that one of 20.5 mV voids the run. It holds the bench's
floor of 1 µA on each drain current at zero input with a cell that has 10 mV
in series with GA and an equal current fed from ground into each drain. Fed
currents of 8.03 µA leave 1.055 µA on the A drain, just over the floor, and
the run reads +10 mV. Fed currents of 8.13 µA leave 0.955 µA, just under the
floor, and void the run. The same two cells with the 10 mV in series with GB
leave those currents on the B drain, and read −10 mV and void the run.

``signoff run signoff/primitives.toml`` passes DRC, LVS against the xschem
goldens, extraction and the LEF check for all thirteen cells, and ``signoff run
signoff/primitives.toml -D source=netlister --only lvs`` passes against the
netlister's output. The reader of the sweep file of section 8 is tested on a
missing file, short and long lines, a garbled number, kind, type, enclosure
and source column, a name given twice, a file with no set, and a unit set
with a pocket, a second letter or a source per device, each refused with the
file and line. The sweep's tests hold that the committed ``[[cell]]`` entries
are what the generator writes, that every set is drawn, and that the sets
keep both sides of every step of the gate heads, gate lines, gate spaces and
contact columns that the present generator computes. The ``unit`` cells are
tested at the ends of the range with four fingers in both types, and with a
length of 4.005 µm refused.

7 Limits of the generator
=========================

The generator draws arrays of one device type, finger width and gate length,
in one or two rows, with one source net or a source net per device, inside a
guard ring or, for nfet arrays, a deep n-well pocket. Its range is every gate
length on the 5 nm grid from 0.15 µm to 4 µm and every finger width from
0.42 µm to 5 µm, which the sweep of section 8 draws clean. The generator
refuses a length under 0.15 µm with poly.1a, a width under 0.42 µm with
difftap.2 and a size off the grid with x.1a, each naming the value. It
refuses a length over 4 µm or a width over 5 µm with the range itself, which
no rule of the kit sets but beyond which the sweep has drawn nothing. A gate
on a source or the body, and the body as one of several source nets, are
refused by name. The guard rings are proven closed round the devices that
they guard by the ring check of "Deep n-well pocket and guard-ring check,
datasheet", section 5.

The unit cells ``nmos_unit`` and ``pmos_unit`` of "MOS unit cells,
datasheet" are drawn by the MOS finger generator, and take the same range.
A unit cell refuses a length or width beyond it, naming the cell, the value
and the whole range, and a length under 0.15 µm or a width under 0.42 µm
also names its rule. The sweep draws the unit at the four corners of the
range in both types.

8 Generator sweep
=================

The fixed parameter sets of ``tests/cases/sweep_cells.txt`` are cells of the
primitives' sign-off. ``trillage sweep`` draws them beside the catalogue's
cells in ``build/``, with their netlister output and LEF, and ``signoff run
signoff/primitives.toml`` judges them in DRC, extraction, LVS against the
netlister and the LEF check, under the same configuration as the catalogue.
No bench measures them. Each set is a ``[[cell]]`` entry of
``signoff/sweep_cells.toml``, which ``trillage sweep --config`` writes from
the sweep file and a test holds equal to the generator's output. A
configuration of layouts alone can never pass, because signoff asks every
analog configuration for a binding row that a bench measures, so the sweep's
own configuration was withdrawn (review finding R25). No set is drawn at
random. ``make rings`` proves every set's rings round its devices, as the
set's enclosure states them. The following table gives the groups of sets.

.. list-table::
   :header-rows: 1

   * - Group
     - Sets
     - What they hold
   * - ``draw_01`` to ``draw_13``
     - 13
     - the sets of a random draw that failed DRC on the previous generator
   * - ``edge_01`` to ``edge_20``
     - 20
     - W of 0.42 and 5 µm with L of 0.15 and 4 µm, each in one and two rows,
       in a ring and a pocket, with one source and a source per device
   * - ``length_01a`` to ``length_69b``
     - 40
     - a set at W = 1 µm 5 nm below and one at every step of the gate heads,
       gate lines and contact-to-gate space, a one-row mirror on one side
       and a two-row array on the other, and both at 0.15 µm and 4 µm
   * - ``width_01a`` to ``width_13d``
     - 39
     - two-row arrays at L = 1 µm and cascode pairs at L = 0.5 µm, at and
       5 nm below every step of the contact columns from 0.59 µm to 4.67 µm
   * - ``unit_01`` to ``unit_10``
     - 10
     - the MOS unit cell at W of 0.42 and 5 µm and L of 0.15 and 4 µm in both
       types with four fingers, and with one finger at the two extremes

The length group held 138 sets and the width group 52. To hold the sweep's
share of a two-core CI run under 6 minutes, the length group lost the sets
5 nm above a step and those at the steps of the previous generator's pads,
and kept one kind at each side of a step where it had both, 98 sets in all.
The width group kept one two-row array 5 nm below each step, nfet and pfet
in turn, where it had one of each. The kept sets keep their names. The
two-row arrays of the length group alternate between nfet and pfet, so each
type is drawn on one side of a step only. A test holds both sides of every
present step, a mirror on one and an array on the other.

Three faults, each a patch that brings back one defect of the previous
generator, must fail the DRC of a set. The following table gives them.

.. list-table::
   :header-rows: 1

   * - Fault
     - Defect brought back
     - Must fail
   * - ``bus_follows_pads``
     - the shared source bus hangs from the lowest contact pad
     - ``drc`` of ``draw_02``
   * - ``unbridged_diode``
     - a diode's two landings on its trunk stay apart
     - ``drc`` of ``draw_08``
   * - ``licon_space_only``
     - every gate keeps only licon.11 from its contact columns
     - ``drc`` of ``edge_01``

In the run of ``.ci/run`` that "Trillage", section 5, records, all 122 sets
passed DRC, LVS and the LEF check, and all three faults were caught.

The same sets were drawn once by the generator of the commit before this
one, with the sweep reader added and every refused set skipped, and judged by
the sweep's own configuration, since withdrawn, with ``--only drc,lvs,lef``
on the 114 sets that it drew. It refused 109 sets, 74 for m1.2, 19 because their devices have
separate sources and 16 for licon.8a. Of the 114 that it drew, all passed LVS
and LEF and 48 failed DRC, among them all thirteen ``draw`` sets. The
following table gives the rules that they broke.

.. list-table::
   :header-rows: 1

   * - Rule
     - Sets
     - Defect
   * - nsdm.1, psdm.1
     - 35
     - two rows' implants too close where the bus follows the pads
   * - poly.2
     - 12
     - two rows' poly ends too close, in the same sets
   * - m1.2
     - 6
     - a diode's drain strap and gate line landing apart on one trunk
   * - m1.3ab, met1.3a, met1.3b
     - 9
     - gate lines wider than 3 µm without wide-metal spacing
