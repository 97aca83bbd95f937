.. -----------------------------------------------------------------------------
.. pnp.rst                  Datasheet of the vertical pnp unit
.. -----------------------------------------------------------------------------

=======================
Vertical pnp, datasheet
=======================

1 Description
=============

The cell ``pnp_unit`` is one ``sky130_fd_pr__pnp_05v5_W0p68L0p68``, drawn by
the project's pnp generator from the kit's rules. Its emitter is a square of
p+ diffusion 0.68 µm on a side in an n-well, which is the base. An n-tap ring
inside the well contacts the base, and a p-tap ring outside the well contacts
the substrate, which is the collector. The pnp marker (GDS layer 82/44)
covers the well and both rings. Magic's extraction reads the device where the
marker covers the n-well and names it by the emitter's area, which must lie
between 0.45 and 0.47 µm². The drawn emitter has 0.4624 µm². No kit cell is
copied.

The netlister and the xschem golden write the device as the kit's
three-terminal subcircuit, with the collector, base and emitter in the
order of the kit's model.

2 Ports
=======

The ports are labelled on met1 in the top cell, in the order of the
following table, which is that of the kit's model.

.. list-table::
   :header-rows: 1

   * - Port
     - Terminal
     - Pin
   * - C
     - collector, the substrate
     - lower side of the p-tap ring
   * - B
     - base, the n-well
     - lower side of the n-tap ring
   * - E
     - emitter
     - met1 pad over the emitter's four licons

3 Layout
========

Every distance of the following table is the least that its rule allows, so
the cell is as small as the rings permit.

.. list-table::
   :header-rows: 1

   * - Distance
     - Value
     - Rule
   * - Emitter diffusion to the inner edge of the base tap
     - 0.27 µm
     - difftap.3
   * - Width of the base and collector taps
     - 0.41 µm
     - licon.7 on both sides of one licon
   * - N-well beyond the base tap
     - 0.18 µm
     - difftap.10
   * - N-well to the collector tap
     - 0.13 µm
     - difftap.11
   * - Emitter licon to the emitter's edge
     - 0.085 µm
     - licon.5c, with two licons across

The emitter's psdm reaches 0.125 µm beyond its diffusion and the base tap's
nsdm 0.125 µm inside the tap, so the two implants stay 0.02 µm apart. The
cell measures 3.73 µm × 3.73 µm, 13.91 µm², and signoff extracted 1.486 fF of
wiring capacitance in the run of section 4.

4 Results
=========

The bench ``pnp`` forces 1 µA and then 10 µA into the emitter of the
extracted cell, with the base and the collector at 0 V through ammeters. It
prints ``vbe_1u_mv``, the emitter-base voltage at 1 µA, and
``vbe_slope_mv``, its rise from 1 µA to 10 µA. The deck voids the run unless
the collector returns more than half of the emitter current and the base
more than 0.5 % of it, and unless the two together return the forced current
within 1 %. The specification has no row for these figures, and the
configuration prints them as the stretch rows ``pnp_vbe`` and
``pnp_vbe_slope``.

The following table gives the figures of ``signoff run
signoff/primitives.toml`` within the run of ``.ci/run`` that "Trillage",
section 5, records, beside those of the bare kit device in plain ngspice at
the same corners. The bare device's figures come from one separate run of
plain ngspice made while the bench was written, with the kit's resistor
corner files standing in for the passive corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vbe_1u_mv``, extracted
     - ``vbe_1u_mv``, kit device
     - ``vbe_slope_mv``, extracted
     - ``vbe_slope_mv``, kit device
   * - tt, 27 °C
     - 742.69 mV
     - 742.54 mV
     - 71.65 mV
     - 70.33 mV
   * - ss, 125 °C, passives high
     - 572.39 mV
     - 572.24 mV
     - 97.64 mV
     - 96.31 mV
   * - ff, −40 °C, passives low
     - 849.78 mV
     - 849.63 mV
     - 55.02 mV
     - 53.71 mV

The cell reads 0.15 mV above the kit device at 1 µA and 1.3 mV above it over
the decade at every corner. That is the drop of about 0.15 kΩ of extracted
contact and wiring resistance in the emitter and base paths, at 1 µA and at
the 9 µA between the two currents.

5 Slope against the hand value
==============================

For an ideal junction the slope over a decade is n·UT·ln 10. With the
model's forward ideality nf = 1.028 and UT = 25.865 mV at 300.15 K this is
61.22 mV at 27 °C, 81.21 mV at 125 °C and 47.56 mV at −40 °C. The kit
device reads about 9 mV more at 27 °C, for three reasons that a hand
calculation on the model card accounts for.

.. list-table::
   :header-rows: 1

   * - Contribution at 27 °C
     - Slope
   * - n·UT·ln 10
     - 61.22 mV
   * - Base charge rising from qb = 1.249 at 1 µA to 1.648 at 10 µA, with
       IKF = 33.4 µA and VAR = 4.3 V
     - +6.85 mV
   * - 9 µA more through the emitter resistance of 219 Ω
     - +1.97 mV
   * - The base current through the base resistance of 316 Ω
     - +0.25 mV
   * - Hand value of the kit device
     - 70.29 mV
   * - Kit device in ngspice
     - 70.33 mV

The hand value lies within 0.04 mV of the simulated kit device. A slope read
at twice or half the current ratio would move by n·UT·ln 2, about 18 mV, and
one read with the terminals' sense reversed would change its sign.

6 Checks and tests
==================

``cargo test`` holds the emitter's area inside Magic's window, the marker
over the well, the distances of section 3 to their rules, the implants of
emitter and base apart, the ports in the model's order and the netlister's
card. The bench test ``tests/bench/pnp_bench.sh`` runs the bench on stand-in
cells of bare kit devices with the kit's tt models at 27 °C. A single device
reads 742.54 mV and a slope of 70.33 mV, within 1 mV of the hand values of
742.54 mV and 70.29 mV. Two
devices in parallel read 19.11 mV lower at 1 µA and a slope 4.0 mV lower,
each within 0.5 mV of its hand value, and 10 kΩ in series with the emitter
reads 10 mV higher at 1 µA and a slope 90 mV higher. Each guard of the deck
is held just inside and just outside its bound at 1 µA, where the guards
bind: 0.95 % and 1.06 % of the current astray through a resistor from the
emitter to ground, a collector share of 50.5 % and 49.7 % with a resistor
from emitter to base, and a base share of 0.53 % and 0.48 % with a resistor
from emitter to collector. The cases inside read, and those outside void the
run. An open emitter, a
floating base, a floating collector, the base and collector swapped, a
missing cell and a garbled netlist each void the run.

``signoff run signoff/primitives.toml`` passes DRC, LVS against the xschem
golden and the netlister, extraction with wire resistance, and the LEF check
for the cell, and the ring check proves both of its rings closed around the
emitter.
