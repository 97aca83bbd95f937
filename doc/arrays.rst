.. -----------------------------------------------------------------------------
.. arrays.rst               Datasheet of the MOS arrays, mirrors and pair
.. -----------------------------------------------------------------------------

==============================================
MOS arrays, mirrors and pair, datasheet
==============================================

1 Description
=============

Five cells of Release 1 are drawn by the MOS array generator, stacked by the
tiler, wired by the router and closed in a guard ring. Every finger is an
``nfet_01v8`` or ``pfet_01v8`` of L = 1 µm, and every row ends in a dummy
finger at both sides. The netlister and the xschem goldens write each finger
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

The same generator draws ``ndiffpair_dnw``, which is ``ndiffpair`` inside a
deep n-well pocket with its body and n-well as ports. Its pocket, ports and
figures are given in "Deep n-well pocket and guard-ring check, datasheet".

The mirror ``nmirror`` keeps the two input fingers together in the middle of
its row. Its source diffusion is then shared along the whole row. A single
input finger between output fingers would need a diffusion break on one side
of each input finger.

2 Ports
=======

The ports are labelled with pin shapes in the top cell, in the order of the
table, which is also the order of the xschem goldens. A drain or gate net is
pinned on its met2 trunk in the top row, a source net on its met1 bus and the
body on the lower side of the ring.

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

IN is the drain and gate of the diode and the gate of the output device.

3 Layout
========

3.1 Rows
--------

The gates run vertically over one horizontal diffusion per row. Each finger
is oriented so that the diffusion between two neighbours carries one net, and
the generator chooses the orientations that leave the fewest diffusion breaks.
All five patterns need none. Every diffusion column holds as many licons as
its width allows, and every column that met1 reaches holds an mcon column. Every gate has its own contacted poly
head above the diffusion, at least 0.235 µm from a p-diffusion (licon.9 with
psdm.5a) and 0.17 µm of li1 away from the columns.

A dummy finger shares the end diffusion of its row. Its gate and its outer
diffusion are tied in li1 to the body, through the ring where the body is
not the source. The dummies are devices of the goldens, with the end net as
drain and the body at the other three terminals.

3.2 Wiring
----------

Source columns are strapped down on met1 to a met1 bus under the row. Drain
columns and gate heads are strapped up on met1 to one met2 trunk per net,
each crossing with two vias. A row's trunks are ordered by the device that
its first finger belongs to, so that in ``ABBA/BAAB`` each device has the
nearest trunk in one row and the farther one in the other.

Two rows are stacked with the bottom row mirrored, so that both rows share
one source bus in the middle and their trunks lie at the outer sides. Met1
risers at both sides join the trunks of each net across the rows. Where the
source is the body, the bus runs into the ring, through met1 in one row and
through met2 bars at both ends in two rows. Every cell is symmetric left to
right, a property that a unit test checks on the drawn shapes.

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

4 Results
=========

The figures below come from ``signoff run signoff/primitives.toml`` within
the run of ``.ci/run`` that "Trillage", section 5, records. They are of
the extracted netlists with ``parasitics = "rc"``.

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
case on each side of its bound. It also covers the finger counts, the
diffusion breaks, ports without pins and pins without ports, the
left-to-right symmetry of the five cells against an ``AABB`` array that
fails it, the tiler's shared source bus, and the netlister's ``nmirror``
against ``tests/cases/nmirror_netlister.spice``. The bench tests of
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
goldens, extraction and the LEF check for all ten cells, and ``signoff run
signoff/primitives.toml -D source=netlister --only lvs`` passes against the
netlister's output.

7 Limits of the generator
=========================

The generator draws arrays of one device type, finger width and length, with
one source net and in one or two rows. A gate carries its poly contacts
without widening, so it must be at least 0.33 µm long. Each gate head's met1
pad widens with every mcon that fits it, and the pad must keep the m1.2
spacing and a via pad's overhang from the drain straps beside it. A sweep of
L from 0.33 µm to 1.4 µm in 5 nm steps found that lengths from 0.55 to
0.665 µm, from 0.91 to 1.005 µm and from 1.27 to 1.345 µm are drawn, and that
the lengths between are refused. The cells here use 1 µm. The generator
refuses anything else with an error that names the cause. The guard rings
are proven closed by the ring check of "Deep n-well pocket and guard-ring
check, datasheet", section 5.
