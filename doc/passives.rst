.. -----------------------------------------------------------------------------
.. passives.rst             Datasheet of the resistor string and MIM array
.. -----------------------------------------------------------------------------

========================================
Resistor string and MIM array, datasheet
========================================

1 Description
=============

Two passive cells of Release 1 are built from the library's own device
generators. ``rstring`` is a string of eight ``res_xhigh_po_0p69`` segments
of L = 4 µm in series, with one dummy segment at each end of the row, inside
a p-tap ring. ``mim_array`` holds 4 × 4 active ``cap_mim_m3_1`` units of
4 µm × 4 µm in groups of 1, 2, 4 and 8 units and one terminating unit, with a
ring of 20 dummy units around them, inside a p-tap ring. Its unit is the one
that the PGA bank and the 128-unit DAC array of Release 3 will tile
(section 4).

The catalogue states one ring for each cell. The ring check of "Deep n-well
pocket and guard-ring check, datasheet", section 5, proves the ring of
``rstring`` closed around its ten resistor bodies and that of ``mim_array``
around its 36 MIM plates.

2 Ports
=======

The ports are labelled with pin shapes in the top cell, in the order of the
following tables, which is also the order of the xschem goldens and of the
netlister's output. The ports of ``rstring`` are as follows.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Pin
   * - TOP
     - upper end of the string, the lower head of segment 8
     - met1 pad of that head
   * - T1 to T7
     - tap k between segments k and k + 1, T1 next to BOT
     - met1 strap across the two heads
   * - BOT
     - lower end of segment 1
     - met1 pad of its lower head
   * - B
     - p-tap ring, the substrate under the segments and both heads of
       each dummy
     - met1 of the lower side of the ring

The ports of ``mim_array`` are as follows. Every active unit has its top
plate on TOP and its bottom plate on its group's net. The dummies have both
plates on B.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Pin
   * - TOP
     - common top plate of the 16 active units
     - met4 bus above the array
   * - G1, G2, G4, G8
     - bottom plates of the groups of 1, 2, 4 and 8 units
     - met1 bus below the array
   * - GT
     - bottom plate of the terminating unit
     - met1 bus below the array
   * - B
     - p-tap ring and both plates of every dummy unit
     - met1 of the lower side of the ring

3 Layout
========

3.1 Resistor segment
--------------------

The device generator draws one straight poly body of W = 0.69 µm. The poly
resistor marker (66/13) covers the body between the inner edges of the two
contact slots, and that length is L, the length that Magic extracts and the
kit's model reads as l. Magic reads each head as reaching 0.08 µm into the
marker, so the body that its rules check is the marker less 0.16 µm, and its
rule P+ poly.1a, a least body width of 0.35 µm held in both directions, then
asks for L of at least 0.51 µm. The kit's own device generator allows
0.5 µm, which Magic's rules refuse. A length under 0.51 µm, or off the 5 nm
grid, is refused with an error that names the rule and the value.
The following table gives the head and the covers with the rule that sets
each.

.. list-table::
   :header-rows: 1

   * - Shape
     - Size
     - Rule
   * - poly beyond the marker at each end
     - 2.08 µm
     - licon.1c with the poly's 0.08 µm enclosure, which Magic's full rules
       hold as 2.16 µm of head from the body
   * - licon slot in each head
     - 0.19 µm × 2.0 µm, one per head
     - licon.1b and licon.1c
   * - li1 over the slot
     - 0.35 µm × 2.08 µm
     - li.5, 0.08 µm on both sides and at the outer end
   * - mcon column and met1 pad
     - 6 cuts, pad 0.23 µm × 2.09 µm
     - ct.1, ct.2, m1.4, m1.5
   * - p+ implant over the poly
     - 0.11 µm
     - rpm.4
   * - nitride poly cut over the poly
     - 0.095 µm
     - rpm.5
   * - 2 kΩ/sq implant (79/20) over the poly
     - 0.2 µm, at least 1.27 µm wide
     - rpm.3 and urpm.1a

The netlister writes each segment as the kit's xschem symbol does,
``XR1 BOT T1 B sky130_fd_pr__res_xhigh_po_0p69 L=4 mult=1 m=1``, with the
two ends first and the substrate terminal last.

3.2 String
----------

The ten segments stand side by side on a pitch of 1.17 µm, 0.48 µm of poly
space (poly.9). Tap k joins segments k and k + 1 at their upper heads for odd
k and at their lower heads for even k, so TOP and BOT both leave from the
lower heads. Every strap is the same met1 bar across two neighbouring heads,
so every tap carries the same wiring. The p+ implant, the nitride poly cut
and the 2 kΩ/sq implant each get one cover over the whole row, which merges
with the segments' own, since separate covers would break their spacing
rules. The p+ implant fills the ring's
inside and meets the ring's own, since the 0.48 µm from the poly to the tap
leaves no room for the 0.38 µm implant spacing. The heads of each dummy are
tied to the ring in met1. The cell measures 13.25 µm × 10.19 µm, 135.02 µm².

3.3 MIM unit
------------

The capm top plate of 4 µm × 4 µm sits on a met3 bottom plate that encloses
it by 0.14 µm (capm.3) and reaches 0.405 µm below it as a tab. No via2 may lie
under or within 0.14 µm of the capm (capm.8), so the tab is the only place
where the bottom plate reaches down to met2. A full array of 9 × 9 via3,
0.14 µm inside the capm (capm.4), joins the top plate to a met4 plate of
3.53 µm × 3.53 µm. The netlister writes the unit as
``XC1 TOP G1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1``, top plate first.

3.4 MIM array
-------------

The units sit on a pitch of 5.48 µm across and 5.745 µm up. Across, the
bottom plates keep 1.2 µm between them (capm.2b). Up, Magic's full rules hold
a neighbour's tab 1.34 µm from the capm. The map places the groups as
follows, rows from the top.

.. code-block:: text

   4 8 8 4
   8 1 2 8
   8 2 T 8
   4 8 8 4

The centroids of G2, G4 and G8 lie at the centre of the 4 × 4 units. G1 and
the terminating unit, one unit each, lie half a pitch from it in each axis,
on opposite sides, as near as 16 units allow.

A met4 spine runs up every channel beside an active column, and each active
unit's met4 plate is strapped to the spines on both of its sides by met4
straps of the same size. Every active unit thus carries the same top-plate
wiring whatever its group, and no top-plate metal runs over a gap between
rows. The spines pass between the dummy units to the TOP bus above the
array. Each dummy's met4 drops through a via3 in its tab to its own bottom
plate.

Every bottom plate drops through one via2 in its tab onto a met2 track under
its own column. The body track lies at the left of every column and runs from
the lower to the upper side of the ring, with a via onto each. The tracks of
the groups present in a column lie beside it and run down to one met1 bus per
group below the array. A track under a plate is shielded from the top plate
by that plate. The cell measures 33.09 µm × 39.58 µm, 1309.70 µm².

4 Choice of the MIM unit
========================

The unit of 4 µm × 4 µm is chosen for the 128-unit DAC array of Release 3.
The column pitch of that array is at most 7.5 µm, as in "Area-efficient
readout with 14-bit SAR-ADC for CMOS image sensors", sections 1 and 4, and as
the stretch row ``column_pitch`` of the DAC's specification states. Two
bounds decide the unit. This datasheet takes the kT/C noise sampled on the
whole array to stay under half an LSB of the 14-bit conversion at every
corner, and the unit with its bottom-plate spacing must leave room in the
column for the met4 lanes that shield the top-plate net.

The kit's model gives a unit C0 = Ca·(W + dw)·(L + dw), with Ca = 2.0 fF/µm²
and dw = 0.15 µm at the typical corner, 1.78 fF/µm² and 0.055 µm at the low
one and 2.23 fF/µm² and 0.245 µm at the high one. The range of 1.5 V over 14
bits of the same paper, section 3, gives an LSB of 91.55 µV, whose
quantisation noise LSB/√12 is 26.4 µV. The following table gives the noise
√(kT/(128·C0)) of the array by hand for three unit sizes.

.. list-table::
   :header-rows: 1

   * - Unit
     - C0 typical
     - Array typical
     - Noise at 27 °C, typical
     - Noise at 125 °C, low corner
     - Room beside the plate in 7.5 µm
   * - 3 µm × 3 µm
     - 19.84 fF
     - 2.54 pF
     - 40.4 µV, 0.44 LSB
     - 50.8 µV, 0.55 LSB
     - 3.02 µm
   * - 4 µm × 4 µm
     - 34.45 fF
     - 4.41 pF
     - 30.7 µV, 0.34 LSB
     - 38.3 µV, 0.42 LSB
     - 2.02 µm
   * - 5 µm × 5 µm
     - 53.05 fF
     - 6.79 pF
     - 24.7 µV, 0.27 LSB
     - 30.7 µV, 0.34 LSB
     - 1.02 µm

The room beside the plate is 7.5 µm less the met3 plate (W + 0.28 µm) and
the 1.2 µm that it must keep from the next column's plates. A met4 lane of
0.3 µm with 0.4 µm of space to the wide met4 on each side needs 1.1 µm, so a
5 µm unit leaves no lane at all. A 3 µm unit lets the noise exceed half an
LSB at the hot low-capacitance corner. The 4 µm unit keeps the noise under
0.42 LSB at every corner and leaves 2.02 µm for the lanes. Its mismatch by
the kit's coefficient, 0.47 %·µm over √(W·L) with the width bias, is 0.113 %
for one unit. The array of 128 units and two dummies is about 747 µm long at
the pitch of section 3.4.

5 Results
=========

5.1 Sign-off
------------

The figures below come from ``signoff run signoff/primitives.toml`` within the
run of ``.ci/run`` that "Trillage", section 5, records. Both cells pass DRC in
the KLayout deck and Magic's full rules, LVS against the xschem golden and
against the netlister's output, extraction and the LEF check. The following
table gives the rows of the specification and the project's stretch row for
these cells at the three corners tt, ss_hot_rchi and ff_cold_rclo.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_rchi
     - ff_cold_rclo
     - Limit
   * - ``string_tap_error``, tap 3 at every corner
     - +0.01178 %
     - +0.01181 %
     - +0.01178 %
     - ±0.5 %
   * - ``mim_ratio_error``
     - −0.0282 %
     - −0.0243 %
     - −0.0329 %
     - ±0.5 %
   * - ``mim_unit_capacitance``, stretch
     - 36.346 fF
     - 42.085 fF
     - 31.169 fF
     -

The project's row ``resistor_temperature`` and the stretch row
``resistor_temperature_kit`` of the same run are given in section 6. The
string carries 17.82 µA, 15.54 µA and 20.95 µA at the three corners.
Both cells are extracted with wiring resistance and capacitance, as every
other cell of the configuration. Magic's resistance extraction served both,
so neither is set to capacitance alone. The extracted wiring capacitance is
7.42 fF in ``rstring`` and 104.97 fF in ``mim_array``.

5.2 Resistor string
-------------------

The tap error comes from the kit's substrate term, which lowers a segment's
body resistance by about 0.0526 % for each volt that its terminal r1 stands
above B. With r1 at the upper end of every segment, the upper ends rising by
0.225 V apiece, and the body 98.5 % of a segment, tap k bows upwards by about
0.0117 % × k(8 − k)/16 of the span, +0.0117 % at tap 4 by hand. Bare kit
segments so written read +0.0118 % at tap 4 in the bench test (section 7).

The extracted netlist writes r1 at the lower end of segments 1, 3, 5 and 7
and at the upper end of the others, since Magic orders a resistor's
terminals by its own rule and LVS does not compare their order. The r1 ends
then stand at 0, 2, 2, 4, 4, 6, 6 and 8 steps of 0.225 V, which flattens the
bow to 0.5, 0.75, 1, 1, 1, 0.75 and 0.5 of its peak, and the bench prints
+0.01178 %, +0.01175 % and +0.01172 % for taps 3, 4 and 5 at tt. The
string's figure thus
depends on that order, by at most the 0.0117 % of the bow, and not on the
straps.

The string's resistance by hand, from the kit's body and head equations at
tt without the voltage terms, is 8 × (12.43 kΩ + 2 × 92.1 Ω) = 100.93 kΩ. The
bench ``rtemp`` reads 101.04 kΩ on the extracted string with the kit's model
at 27 °C, 0.1 % above, and 1.8 V over 101.04 kΩ gives the 17.82 µA that the
bench ``rstring`` prints.

5.3 MIM array
-------------

The bench ``mim`` reads each group's capacitance from the current into TOP
with 1 V AC at 1 MHz on that group alone and every other node held at AC
ground. The unit's figure ``c1_ff`` is checked against a hand calculation in
two parts. The kit's model gives 2.0 fF/µm² × (4 + 0.15 µm)² = 34.445 fF at
tt, of which 32.0 fF is the area and 2.4 fF the fringe that the width bias dw
stands for. The extracted netlist adds 1.901 fF of wiring capacitance between
TOP and G1. Magic's coefficients give 1.05 fF of it by hand, 84.03 aF/µm²
under the 12.46 µm² of the unit's met4 plate, and at most 0.93 fF of fringe,
70.52 aF/µm along the 13.1 µm of the plate's edge that the straps leave,
over the bottom plate's margin. The sum 34.445 + 1.901 = 36.346 fF
matches the measured 36.346 fF, and 40.185 + 1.901 and 29.269 + 1.901 match
the high and low corners to 0.001 fF. A factor of two or a missing fringe
term would differ by 2.4 fF or more.

The ratio error is set by the wiring alone, since every unit's device is the
same. The following table gives the extracted wiring capacitance from TOP to
each group, per unit, from the same netlist.

.. list-table::
   :header-rows: 1

   * - Group
     - G1
     - G2
     - G4
     - G8
     - GT
   * - Wiring to TOP per unit
     - 1.901 fF
     - 1.897 fF
     - 1.880 fF
     - 1.890 fF
     - 1.905 fF

The G8 units carry 0.010 fF less than the G1 unit, which over 36.35 fF is
the −0.028 % of the row at tt. The capacitance from each bottom plate to B
differs by group, 2.78 fF for G1 and 1.73 fF for each G8 unit, with the
length of its track. It does not enter the ratio to TOP.

6 Corrected resistor model
==========================

ngspice drops the temperature coefficients of the kit's ``res_xhigh_po``
body, because the body's value is an equation of its terminal voltages
(finding R12 of "Design review of the architecture", section 1).
``models/res_xhigh_po_tc.spice`` holds a copy of the kit's subcircuit and its
0.69 µm wrapper under the names ``trillage_res_xhigh_po`` and
``trillage_res_xhigh_po_0p69``. The kit's body coefficients tc1 = −1.47·10⁻³ −
5·10⁻⁷·rs and tc2 = 2.7·10⁻⁶, about 25 °C, multiply the body equation through
``temper``. The heads, the voltage and substrate terms and every mismatch term
are the kit's.

The command bench ``benches/rtemp.sh`` runs on the extracted ``rstring`` in
two ngspice runs at each corner, one on a copy of the netlist in which every
``sky130_fd_pr__res_xhigh_po`` name is replaced by the project's, and one on
the netlist as extracted. Each run reads the string at the corner's
temperature and again at 27 °C, with TOP at VDD and BOT and B at 0 V. The
figure is the corner reading over the 27 °C reading scaled by the body
coefficients, minus one, with tc1 taken from the corner's sheet resistance
as the models load it. The following table gives the readings of the same
run as section 5.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Corrected string
     - Kit string
     - ``rtemp_error_pct``
     - ``rtemp_kit_error_pct``
   * - tt, 27 °C
     - 100.55 kΩ
     - 101.04 kΩ
     - 0 %
     - 0 %
   * - ss_hot_rchi, 125 °C
     - 88.98 kΩ
     - 115.84 kΩ
     - +0.156 %
     - +29.72 %
   * - ff_cold_rclo, −40 °C
     - 99.61 kΩ
     - 85.91 kΩ
     - −0.280 %
     - −14.39 %

The corrected string stays within 0.3 % of the coefficients, the difference
being the heads and the wiring, whose coefficients are smaller than the
body's. The kit's resistor reads flat, so against the coefficient it reads
+27 % to +30 % at 125 °C, measured over expected. Seen the other way, the
coefficient lowers the resistor by 22 % between 27 °C and 125 °C, which the
kit's model misses. At tt both readings are one point and both figures are
0 %. In a separate ngspice run made while the model was written, and not
kept in the repository, one 0.69 µm × 4.6 µm resistor of the corrected model
read 16.92, 14.40 and 11.29 kΩ at −40, 27 and 125 °C at tt with 1 V across,
as "Trillage architecture", section 2, gives.

7 Tests
=======

``cargo test`` holds the generators to their rules and intent. A resistor of
L = 505 nm is refused naming the rule and both values, and one of 510 nm is
drawn. A length off the grid is refused. A MIM side of 995 nm is refused
under capm.1 in either direction, and 1000 nm is drawn. Both cards follow the
kit's xschem symbols. The string's ports run TOP, T1 to T7, BOT and B, its
cards run from BOT to TOP with both dummies on B, every tap strap is the same
bar, alternating between the upper and lower heads, and no tap lies closer
than 0.48 µm to the poly. A string without segments and cards with the wrong
number of nodes are refused, and a string of seven segments with two dummies
at each end ends at an upper head. Every pin of ``rstring`` lies on its node.
A map with rows of unequal length, an unknown letter or a group without a
unit, and an array without dummies are refused. A 1.5 µm unit holds three
tracks, so a column of two groups beside the body is drawn and one of three
groups is refused. The catalogue's map, read back from its cards, holds 1,
2, 4, 8 and 1 units, and its group centroids lie where section 3.4 gives
them. Its 20 dummies have both plates on B. Every active unit touches exactly
two met4 straps of the same area and no spine, every dummy only its own tie,
and the met4 joined to the TOP bus holds every active unit's plate and no
dummy's. Every body track lands on both sides of the ring with a via.

The bench tests run each bench in plain ngspice at tt on stand-in cells. The
following table gives their cases.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases that read a figure
     - Cases that void the run
   * - ``rstring``
     - bare kit segments, +0.0118 % at tap 4, hand +0.0117 %. Ideal
       segments with segment 2 10 % high, +0.926 % at tap 2, and with
       segment 6 10 % high, −0.772 % at tap 5. Segment 1 4.8 % high,
       +0.522 %, and 4.8 % low, −0.528 %, just past the limit on either
       side, and 4.4 % high, +0.479 %, just inside. Segments of 210 kΩ,
       1.071 µA, just over the bench's floor of 1 µA, 0 %.
     - segments of 240 kΩ, 0.938 µA, just under the floor, an open segment,
       a tap that nothing touches, a missing cell, a garbled cell netlist
   * - ``mim``
     - ideal units and bare kit units, 0 % and 34.445 fF. G8 units 0.52 %
       larger and 0.52 % smaller, ±0.52 %. 20 fF from G1 to B, which leaves
       0 % and 34.445 fF. Units of 10.5 fF, just over the bench's floor of
       10 fF, 0 %.
     - units of 9.5 fF, just under the floor, a G8 group of nine units,
       past the bench's bound of 8.5 units, an open G1 plate, a G8 group of
       seven units, a missing cell, a garbled cell netlist
   * - ``rtemp``
     - bare kit segments at 125 °C, +0.082 % and +27.25 % for the kit.
       Plain resistors without a coefficient, +27.6 %, which fails the row.
       Plain resistors whose coefficient reads +1.1 % and −1.1 %, just past
       the row on either side.
     - a missing model file, a missing netlist, a garbled netlist, an open
       string

8 Limits
========

The ``rtemp`` bench replaces every ``res_xhigh_po`` size in its copy of the
netlist, but the corrected model holds the 0.69 µm wrapper alone, so a
string of another width stops the run. The tap straps, the MIM spines and the
MIM straps are equal by construction, and the tests above hold them so, but
the extracted figures of section 5 are the only proof that the wiring does
not skew the ratio. The MIM array needs at least one ring of dummy units,
since its spines pass between them. The kit's ``cap_mim_m3_1`` model has no
bottom-plate capacitance to the substrate, so only the extracted netlist
carries it.
