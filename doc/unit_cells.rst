.. -----------------------------------------------------------------------------
.. unit_cells.rst           Datasheet of nmos_unit and pmos_unit
.. -----------------------------------------------------------------------------

==========================
MOS unit cells, datasheet
==========================

1 Description
=============

``nmos_unit`` and ``pmos_unit`` are single kit devices drawn by the MOS finger
generator and closed in a guard ring. ``nmos_unit`` is an ``nfet_01v8`` in a
p-tap ring, and ``pmos_unit`` is a ``pfet_01v8`` in an n-well ring with n-tap.
Both rings are tap, li1 and met1 of 0.41 µm width, contacted all round, and
the ring is the body terminal. A unit cell takes any gate length from
0.15 µm to 4 µm and any finger width from 0.42 µm to 5 µm on the 5 nm grid,
the range of the MOS array generator, and refuses any other size, naming the
cell, the value and the range ("MOS arrays, mirrors and pair, datasheet",
section 7). The generator sweep draws the unit at the corners of that range.

The following table gives the device sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Model
     - Fingers
     - W per finger
     - L
   * - ``nmos_unit``
     - ``sky130_fd_pr__nfet_01v8``
     - 4
     - 1 µm
     - 0.5 µm
   * - ``pmos_unit``
     - ``sky130_fd_pr__pfet_01v8``
     - 4
     - 2 µm
     - 0.5 µm

2 Ports
=======

The ports are labelled with pin shapes on met1 in the top cell, in the order
of the table.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Where
   * - D
     - drain
     - met1 bus above the diffusion
   * - G
     - gate
     - met1 over the contacted poly bus, above the drain bus
   * - S
     - source
     - met1 bus under the diffusion
   * - B
     - body
     - lower side of the guard ring

3 Layout
========

The gates run vertically over diffusion islands of two fingers each. The two
fingers of an island share their drain column, and each keeps a source column
of its own. Every source and drain column holds as many licons as its width
allows (three in 1 µm, six in 2 µm) and an mcon column, and is strapped in
met1 to its bus. Magic extracts about 185 Ω for each licon on n+, so a source
column shared by two gates would double the drop that the current ratio row
measures.

The table below gives the drawn size, as signoff measured it in the run of
section 4.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Extracted wiring capacitance
   * - ``nmos_unit``
     - 5.63 µm × 4.13 µm
     - 23.25 µm²
     - 4.48 fF
   * - ``pmos_unit``
     - 5.74 µm × 5.32 µm
     - 30.54 µm²
     - 10.82 fF

4 Results
=========

The rows ``nmos_current_ratio`` and ``pmos_current_ratio`` compare the drain
current of the extracted cell with that of the kit device of the same W, L
and fingers, at \|VGS\| = \|VDS\| = 0.9 V, in the bench ``unit``. The limits
are 0.98 and 1.01. The figures below come from ``signoff run
signoff/primitives.toml`` within the run of ``.ci/run`` that "Trillage",
section 5, records, on the extracted netlists with ``parasitics = "rc"``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``nmos_ratio``
     - NMOS current
     - ``pmos_ratio``
     - PMOS current
   * - tt, 27 °C
     - 0.9882
     - 66.33 µA
     - 0.9990
     - 0.885 µA
   * - ss, 125 °C, passives high
     - 0.9911
     - 57.78 µA
     - 0.9942
     - 8.33 µA
   * - ff, −40 °C, passives low
     - 0.9846
     - 77.60 µA
     - 0.9999
     - 0.070 µA

At \|VSG\| = 0.9 V the PMOS is below threshold (about 0.96 V at tt), so its
current is small and its ratio hardly sees the contact resistance.

5 Reference device
==================

The reference in the bench is the kit device as the extraction writes it, four
single fingers (``W = 1, nf = 1, m = 4`` for the NMOS, ``W = 2`` for the
PMOS). The kit scales its corner threshold shift by the whole W of an
instance, so one ``W = 4, nf = 4`` instance does not equal four 1 µm fingers
away from tt. The bench prints both, and the table below gives the NMOS
currents of the same run, with the difference of the fingers from the single
instance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Four 1 µm fingers
     - One instance, nf = 4
     - Difference
   * - tt, 27 °C
     - 67.12 µA
     - 67.12 µA
     - 0.0 %
   * - ss, 125 °C, passives high
     - 58.30 µA
     - 60.03 µA
     - −2.9 %
   * - ff, −40 °C, passives low
     - 78.82 µA
     - 75.90 µA
     - +3.8 %

Every layout is simulated finger by finger after extraction. A schematic or a
sizing table written with ``nf`` greater than one therefore predicts a
different current at the process corners than the signed-off layout gives.

6 Checks of the figures
=======================

The deck ``doc/checks/unit_ratio.sp`` computes the NMOS ratio a second time
with plain ngspice, from the netlist that signoff extracted and four
single-finger kit devices at tt and 27 °C. It gave 0.98824, equal to the
signoff figure. The same deck with the corner and temperature edited to ss at
125 °C and ff at −40 °C gave 0.99107 and 0.98454, within 0.0002 of signoff.

The same deck also makes a hand estimate from the extracted resistances and
the small-signal parameters of one finger at tt (16.78 µA, gm = 116.6 µS,
gmb = 25.0 µS, gds = 1.6 µS). The source resistance is 82.6 Ω per finger, and
the drain sees 65.6 Ω shared by two fingers and 16.8 Ω of diffusion. The
current loss is then (gm + gmb + gds) · 82.6 Ω + gds · 148 Ω = 1.21 %, a
ratio of 0.9879 against 0.9882 from signoff.

The fault ``sparse_contacts`` keeps one licon in each source and drain column.
signoff reported it caught by ``nmos_current_ratio``, with ratios from 0.9408
to 0.9649 over the three corners.

7 Bench tests
=============

``tests/bench/unit_bench.sh`` runs the bench ``unit`` in plain ngspice at tt
on stand-in cells from ``tests/cases/``, as ``make test`` does. The table
below gives each case and what it must show.

.. list-table::
   :header-rows: 1

   * - Stand-in cells
     - Expected
   * - bare kit fingers, no wiring
     - both ratios within 0.0001 of 1
   * - 25 Ω in series with each source
     - both ratios below 1, the NMOS one between 0.95 and 0.995
   * - an NMOS cell drawing 1.125 nA
     - the run is measured, with a ratio near 2·10⁻⁵
   * - an NMOS cell drawing 0.9 nA
     - the run stops with an error and prints no ratio
   * - the PMOS cell missing
     - the run stops with an error and prints no ratio
   * - the NMOS cell cut off inside its device line
     - the run stops with an error and prints no ratio
