.. -----------------------------------------------------------------------------
.. gmid.rst                 gm/ID tables and the device sizer
.. -----------------------------------------------------------------------------

=================================
gm/ID tables and sizer, datasheet
=================================

1 Description
=============

``make gmid`` sweeps the kit's ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8`` in ngspice and writes one table for each type and
process corner into ``build/gmid/``. The library's sizer in ``src/size/``
reads them, and ``trillage gmid`` prints a device sized from them at every
corner. Every device is a single finger (nf = 1), multiplied by m, because
the kit scales its corner threshold shift by the whole W of one instance
(finding F1 of "Trillage design review findings").

The sweep covers the following ranges. Each of its ten ngspice runs loads the
models of one type at one process corner once and sweeps temperature, width,
length and VDS in its control block, with all 22 sizes in the deck at once,
because the kit's models are binned when the circuit is set up.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - Process corner
     - tt, ss, ff, sf, fs
   * - Temperature
     - −40, 27 and 125 °C
   * - Finger width
     - 1 and 2 µm
   * - Gate length
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 µm
   * - \|VGS\|
     - 0 to 1.8 V in 10 mV steps
   * - \|VDS\|
     - 0.9 and 0.2 V

The kit's sf corner pairs a fast NMOS with a slow PMOS, and at most points
lies beyond ff for the NMOS and beyond ss for the PMOS. The fs corner is the
reverse.

2 Tables
========

A table is named ``TYPE_PROCESS.tsv``. Its one header line starts with ``#``,
and every other line holds the twelve columns of the following table. The
lines of one curve, at one temperature, width, length and \|VDS\|, follow
each other with \|VGS\| rising. A table holds 1,320 curves of 181 points.

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
     - Unit
   * - ``temp_c``
     - temperature
     - °C
   * - ``width_um``, ``length_um``
     - finger width and gate length
     - µm
   * - ``vds_v``, ``vgs_v``
     - \|VDS\| and \|VGS\|
     - V
   * - ``id_w``
     - \|ID\| per µm of finger width
     - A/µm
   * - ``gm_id``
     - gm/ID
     - 1/V
   * - ``gm_gds``
     - gm/gds
     -
   * - ``cgg_w``
     - Cgg per µm of finger width
     - F/µm
   * - ``vth_v``
     - \|VTH\|
     - V
   * - ``cdd_w``
     - intrinsic Cdd per µm of finger width, junctions and overlap aside
     - F/µm
   * - ``cdg_w``
     - \|Cdg\|, the drain's share of the gate charge, per µm of finger width
     - F/µm

The gm is the model's own, taken against the internal gate-source voltage.
At the point of section 5 it lies within 0.3 % of the slope of ID at the
terminals. At W = 1 µm, L = 0.15 µm and \|VGS\| = \|VDS\| of 1.8 V and 0.9 V
the terminal slope is 5 % lower for the NMOS and 8 % lower for the PMOS.

The reader refuses a missing table, a line of another field count, a field
that is not a finite number, a \|VGS\| that does not rise within a curve and
a curve given twice, naming the file and the line.

3 Sizer
=======

The sizer looks a gm/ID up on the branch of a curve that runs from the
highest \|VGS\| down to the first peak of gm/ID, by linear interpolation in
\|VGS\|. Below that peak lies the leakage-dominated branch, as in the short
PMOS, whose gm/ID falls from 22.9 /V at \|VGS\| = 0 to 14.0 /V at 0.34 V and
then peaks again at 15.1 /V at 0.56 V, at tt, 27 °C, L = 0.15 µm and
\|VDS\| = 0.9 V.
Between two swept lengths it interpolates ID/W linearly in 1/L and \|VGS\|,
gm/gds, Cgg/W and the threshold linearly in L. Between the two swept widths
it interpolates linearly in width.

Given a type, gm/ID, length, current and corner, it takes the current density
at a finger of 2 µm, and from it the total width and the finger count m, the
least that keeps every finger within 2 µm. It then settles the finger width
and the current density of that width together. A finger narrower than 1 µm
is sized from the 1 µm curves, and the output marks it. One narrower than
0.42 µm is refused with difftap.2. The sizer writes gm as gm/ID times the
current, gds from gm/gds, Cgg from Cgg/W and the drawn width, fT as
gm/(2π·Cgg), and the saturation voltage as \|VGS\| less the threshold, and no
less than four thermal voltages, where weak inversion saturates.

Sized at every corner, a device needs the most fingers at one corner and has
the least saturation margin, \|VDS\| less the saturation voltage, at one
corner. ``trillage gmid`` prints both, each with the first corner where it
occurs.

4 Use
=====

``trillage gmid --type nfet --gm-id 15 --length 0.5 --current-ua 10`` prints
the device at the 15 corners of the tables, tt first. ``--at ss/125`` prints
it at one corner, ``--vds 0.2`` reads the curves at \|VDS\| = 0.2 V, and
``--tables`` names another folder. A gm/ID or length outside the tables is
refused with the range that the tables hold there, as in ``gm/ID of 30 /V is
outside the tables, which reach from 1.204 to 26.588 /V for the nfet at
ff/27, L = 0.5 um``.

In a run on this machine from clean, ``taskset -c 0,1 make -j 2 gmid`` took
56.6 s for the ten runs.

5 Second source
===============

One table entry at tt, 27 °C, W = 1 µm, L = 0.5 µm, \|VDS\| = 0.9 V and
\|VGS\| = 0.7 V was compared with the operating point of a separate deck,
``study/gmid/op_check.sp``, which holds one device of each type at that bias
and prints ID/W and gm/ID after ``op``. ``make gmid-op`` runs it. The
following table gives both, from the tables and a run of that target on the
commit that wrote this section.

.. list-table::
   :header-rows: 1

   * - Type
     - Quantity
     - Table
     - ``op``
     - Difference
   * - nfet
     - ID/W
     - 1.9356 µA/µm
     - 1.9356 µA/µm
     - under 0.001 %
   * - nfet
     - gm/ID
     - 16.149 /V
     - 16.149 /V
     - under 0.001 %
   * - pfet
     - ID/W
     - 6.4360 nA/µm
     - 6.4369 nA/µm
     - 0.014 %
   * - pfet
     - gm/ID
     - 18.739 /V
     - 18.736 /V
     - 0.014 %

The PMOS entry differs by 0.014 %, as little as a shift of 10 µV in \|VGS\|
would make, since ID rises by about 20 % per 10 mV there. Its cause was not
traced. A copy of the deck with \|VGS\| stepped by ±5 mV, run once while
this section was written, gave a terminal slope of 31.18 µS for the NMOS
against the model's 31.26 µS, and 0.1207 µS for the PMOS against 0.1206 µS.

6 Figures of the tables
=======================

The following table gives ID/W at five values of gm/ID for three lengths of
each type, at tt, 27 °C, W = 1 µm and \|VDS\| = 0.9 V. A short script that
applies the rule of section 3 read it from the tables of ``make gmid`` on the
commit that wrote this section. A dash marks a gm/ID that the upper branch does not reach.

.. list-table::
   :header-rows: 1

   * - gm/ID
     - nfet, 0.15 µm
     - nfet, 0.5 µm
     - nfet, 1 µm
     - pfet, 0.15 µm
     - pfet, 0.5 µm
     - pfet, 1 µm
   * - 5 /V
     - 78.89 µA/µm
     - 29.99 µA/µm
     - 16.06 µA/µm
     - 21.08 µA/µm
     - 9.274 µA/µm
     - 5.011 µA/µm
   * - 10 /V
     - 22.39 µA/µm
     - 8.036 µA/µm
     - 4.059 µA/µm
     - 4.147 µA/µm
     - 2.022 µA/µm
     - 1.130 µA/µm
   * - 15 /V
     - 5.741 µA/µm
     - 2.588 µA/µm
     - 1.241 µA/µm
     - 0.4254 µA/µm
     - 0.4413 µA/µm
     - 0.2567 µA/µm
   * - 20 /V
     - 0.9802 µA/µm
     - 0.5137 µA/µm
     - 0.2401 µA/µm
     - –
     - 3.505 nA/µm
     - 2.022 nA/µm
   * - 25 /V
     - 18.51 nA/µm
     - 1.862 nA/µm
     - 15.78 nA/µm
     - –
     - 0.3748 nA/µm
     - 0.2281 nA/µm

Near its peak the gm/ID of a curve is flat, so that ID/W at 25 /V moves by
a factor of ten between lengths whose peaks differ by a few percent. The
short PMOS reads less ID/W at 15 /V than the 0.5 µm one, because its upper
branch peaks at only 15.1 /V.

At gm/ID = 15 /V the current density spreads over the 15 corners as the
following table gives, at W = 1 µm and \|VDS\| = 0.9 V.

.. list-table::
   :header-rows: 1

   * - Type and length
     - tt, 27 °C
     - Least
     - Greatest
     - Greatest over least
   * - nfet, 0.5 µm
     - 2.588 µA/µm
     - 0.9844 µA/µm at ss, 125 °C
     - 4.433 µA/µm at ff, −40 °C
     - 4.50
   * - nfet, 1 µm
     - 1.241 µA/µm
     - 0.5776 µA/µm at ss, 125 °C
     - 2.319 µA/µm at ff, −40 °C
     - 4.01
   * - pfet, 0.5 µm
     - 0.4413 µA/µm
     - 0.05046 µA/µm at ss, 125 °C
     - 1.017 µA/µm at ff, −40 °C
     - 20.1
   * - pfet, 1 µm
     - 0.2567 µA/µm
     - 0.02504 µA/µm at ss, 125 °C
     - 0.6235 µA/µm at ff, −40 °C
     - 24.9

The PMOS at gm/ID = 15 /V sits near its threshold, where the current density
follows the threshold's spread over the corners far more than that of the
NMOS.

7 Checks and tests
==================

``cargo test`` reads the committed excerpt of ``tests/cases/gmid/`` and
refuses a missing table, a truncated row, a garbled number, a \|VGS\| out of
order and a repeated curve, each with its file and line. It returns the table
value at a table point and a value between the neighbours between points and
between lengths, skips the branch below the peak, takes a gm/ID at the peak
and at the top of a curve and refuses one 0.01 /V beyond either, takes the
shortest and longest swept lengths and refuses one 5 nm beyond either, and
checks the sizer's fingers and width against the current density. A finger
of 0.421 µm is drawn at 0.425 µm, and one of 0.414 µm is refused with
difftap.2. Where the sizer
picks the most fingers and the least saturation margin over corners, the
test places that corner first, in the middle and last. ``make gmid`` fails
on an ngspice error, a missing model file or a table of the wrong row count,
and ``make`` runs it and asks ``trillage gmid`` for one device from the tables.
``tests/gmid/table_awk.sh`` holds the table writer ``study/gmid/table.awk``
to a good case of two curves and refuses a table one row short of its count
and one row over it, a garbled number, a \|VGS\| that does not rise, a curve
that starts above 0 V, a line of eleven columns, a second header with other
names, a table without names, an empty table and a missing file.
