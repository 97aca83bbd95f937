.. -----------------------------------------------------------------------------
.. design_review.rst        Review findings and the runs that cover them
.. -----------------------------------------------------------------------------

===============================
Trillage design review findings
===============================

1 Introduction
==============

This is the project's own table of the findings R1 to R11 of "Design review of
the architecture", section 1, R12 to R15 of its section 3, R16 to R18 of
its section 4 and R19, R20, R23 to R26 and R31 of its section 5, with the
test or run that covers each. The other findings of its section 5 are
entered by the issues that mend them. Section 3 adds two cases
that were filed later against the plan.

2 Findings
==========

The project stands at Release 2 step 2. The library core, the unit cells
``nmos_unit`` and ``pmos_unit``, the arrays ``nmos_interdigitated`` and
``pmos_common_centroid``, the mirrors ``nmirror`` and ``pmirror``, the pair
``ndiffpair``, the pair in a deep n-well pocket ``ndiffpair_dnw``, the
cascode pairs ``ncascode_pair`` and ``pcascode_pair``, the resistor string
``rstring``, the MIM array ``mim_array`` and the vertical pnp ``pnp_unit``
and the array generator's fixed parameter sets are judged by ``signoff run
signoff/primitives.toml``, and the rings of every cell and set by the ring
check. The amplifier is sized by ``trillage size``, whose
predictions "Column amplifier sizing, report" gives, but it has no schematic
or layout yet. The findings and their cover are as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 20 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - R1
     - A group swap leaves the peak DNL unchanged (1.790 and 8.916 LSB under
       0.2 % and 1 % gradients), so no row could catch a bad order.
     - blocker
     - The model applies 0.1 %/mm by GDS position, and the row
       ``gradient_dnl_step`` allows 0.25 LSB.
     - Fault ``thermo_swap``, and a unit test on a three-group example.
     - Not yet run. The DAC array and behavioural model are not built.
   * - R2
     - A plain Miller capacitor left 45° to 52° of phase margin at
       ss_hot_rclo and a UGB within 1 MHz of 20 MHz at ss_cold_rchi.
     - blocker
     - Cc returns to the source of M8, sized for 22 MHz and 58° at the passive
       extremes within 72 µA nominal. Finding R11 replaced this fix.
     - Bench ``loop`` at every corner, schematic and extracted.
     - The sizing predicts the crossover and phase margin at every corner
       with 20 % added node capacitance ("Column amplifier sizing, report",
       sections 2 and 5). The bench is not yet run, as the amplifier is not
       drawn.
   * - R3
     - The budget counted the pair alone at 1.69 mV, but a 40-sample Monte
       Carlo gave 2.36 mV.
     - major
     - The sizing sums σ over every signal device and targets 1.5 mV.
     - Bench ``offset`` over 40 samples, and a sizing test against Monte Carlo.
     - The sizing sums every signal device with the kit's size factor and
       predicts 1.378 mV, and a 40-sample Monte Carlo of the netlister's
       ``opamp`` gave 1.354 mV ("Column amplifier sizing, report", sections 7
       and 8). The bench is not yet run.
   * - R4
     - A dead bias passes every row. A 10 µs VDD ramp left 5 pA at −40 °C.
     - major
     - A start-up circuit is added, and ``startup_bias`` requires 0.5 µA after
       ramps of 1 µs and 1 ms.
     - Fault ``no_startup``.
     - Not yet run. The amplifier is not built.
   * - R5
     - With 7 s of model loading per run and 31 corners, CI took about
       2.5 hours on 2 cores against 60 minutes.
     - major
     - Each configuration is signed off once, the amplifier at 15 corners,
       and one PGA transient gives every gain.
     - ``.ci/run``, timed on two cores with ``taskset -c 0,1``.
     - Run at Release 1 steps 1 to 4. The time is in the status table of
       "Trillage", section 5.
   * - R6
     - A shorted feedback capacitor stores nothing, leaving ±3.9 mV
       (mean ± 3σ) at gain 1 against ±1 mV.
     - major
     - The capacitor's output-side plate goes to VCM during reset.
     - Bench ``gain`` over 40 samples at gains 1 and 16.
     - Not yet run. The PGA is not built.
   * - R7
     - The fine step as worded spanned 1.5 V in 11.7 mV steps. Code 8202
       converted to 8192, and every coarse step lost 127 codes.
     - major
     - Each capacitor moves from its coarse reference to its fractional
       partner, a step of DR/2^7.
     - The two-step model tests, ideal weights giving 1 LSB codes and an
       offset δ a DNL of δ/LSB.
     - Not yet run. The behavioural model is not built.
   * - R8
     - A row such as ``opamp:lvs:*`` would hide a later LVS break in the bias
       cell while the amplifier was open.
     - major
     - The locked rows of a first layout name only the new top cell.
     - ``signoff lock`` inside every ``signoff run``, which compares
       ``signoff/pending`` with the locked list.
     - Run in the project's working tree beside the locked files, where it
       passes. A clone without them reports the check as not applicable.
   * - R9
     - A short of the input-side cascode moves the gain by well under 1 dB, so
       a patch that names no cascode may pass ``dc_gain``.
     - minor
     - The patch shorts M8. A short of M7 is a listed miss of ``dc_gain``.
     - Faults ``cascode_short_gain`` and ``cascode_short_lvs``.
     - Not yet run. The amplifier is not built.
   * - R10
     - Charge into a held top plate misses the attenuation by its parasitic,
       so ``full_scale`` would read high.
     - minor
     - A second run steps all bottom plates with the top plate floating.
     - ``full_scale`` against the summed extracted capacitance.
     - Not yet run. The DAC array is not built.
   * - R11
     - Indirect compensation at about 7 µA per cascode branch and Cc of 1 pF
       crossed 0 dB three times with an 8.6 dB peak near 100 MHz, and gave
       −31° of phase margin at tt and 12° at ss and 125 °C.
     - blocker
     - Cc in series with a ``res_xhigh_po`` nulling resistor Rz from the
       output to the first-stage output, the zero placed on the second pole,
       so that Rz·gm of M11 tracks over corners. The supply budget decides the
       sizing.
     - ``trillage size``, whose loop model holds the poles, the zero and the
       folding and mirror poles, and takes the last 0 dB crossing and the
       least margin of all crossings. Then bench ``loop`` at every corner and
       fault ``miller_quarter``.
     - The sizing meets 65° nominal and 58° at every corner and input level
       ("Column amplifier sizing, report", section 2). At tt it predicts 68.4°
       and 35.8 MHz, and a loop-probe run of the netlister's ``opamp`` gave
       66.0° and 37.6 MHz (section 8). The bench and fault are not yet run, as
       the amplifier is not drawn.
   * - R12
     - ngspice drops the temperature coefficient of ``res_xhigh_po``, so a
       0.69 × 4.6 µm resistor read 14,508 Ω at 27 °C and 14,476 Ω at
       125 °C against about −22 % from the kit's coefficients.
     - blocker
     - A corrected copy of the resistor under the project's own names in
       ``models/``, simulated by command benches on a netlist copy that
       carries those names.
     - Own row ``resistor_temperature`` on the bench ``rtemp``, and later the
       amplifier's ``supply``, ``loop``, ``psrr`` and ``startup``.
     - Run at Release 1 step 4 on ``rstring``, within 0.3 % of the
       coefficients at every corner ("Resistor string and MIM array,
       datasheet", section 6). The sizing applies the same coefficients,
       and its scaling of the bias current is tested against a hand
       calculation at ss_hot_rclo (1.9525) and ss_cold_rchi (0.5695) in
       ``tests/opamp_sizing.rs``. The amplifier's benches are not yet run.
   * - R13
     - A short of the output-side NMOS cascode M8 does not fail ``dc_gain``,
       because the lower side of the first-stage output carries only the
       cascode current. In a sized example the gain fell from 113.8 dB to
       87.6 dB with M8 shorted and to 75.4 dB with M6 shorted.
     - major
     - The fault shorts the output-side PMOS cascode M6. This replaces the
       fix of R9.
     - Faults ``cascode_short_gain`` and ``cascode_short_lvs``.
     - Not yet run. The amplifier is not drawn.
   * - R14
     - The nulling zero leaves the second pole over corners. With M11 at gm/ID
       15 it sat at 1.38 to 1.43 times the pole at the hot low-passive corners
       and 0.80 to 0.82 at the cold high ones, and the phase margin fell from
       76.4° at tt to 66.7° at ss_hot_rclo.
     - minor
     - The sizing computes the zero-to-pole ratio at all four passive-extreme
       corners and sizes Rz at the hot low-passive one.
     - ``trillage size`` and its report, then bench ``loop`` at every corner.
     - The sizing places the zero at ss_hot_rclo and prints the ratio at the
       four corners ("Column amplifier sizing, report", section 6). The bench
       is not yet run.
   * - R15
     - The nominal targets did not imply the worst-corner ones. 72 µA times
       the hot-corner factor of 1.94 to 1.96 exceeds 140 µA, and a 95 dB
       design lost 8.5 to 9.1 dB more at 125 °C with the currents doubled.
     - minor
     - The nominal supply is at most 71 µA, and the nominal gain target is
       taken from the sizing's own hot-corner evaluation.
     - The sizing's report per corner and input level.
     - The sizing holds the supply at 71 µA nominal and 140 µA at every
       corner, and the gain at 83 dB at every corner ("Column amplifier
       sizing, report", sections 2 and 5).
   * - R16
     - The one Cargo folder outside the repository let a checkout run
       another's binary. ``make views`` in a working tree ran the binary of a
       clean clone's ``ring_gap`` fault copy and wrote a ``mim_array``
       without the top side of its ring, and the clean run of the
       ``ring_gap`` command ran that fault's binary, so signoff reported the
       fault as an error.
     - blocker
     - Cargo builds into ``target/`` of each checkout and of each copy that
       signoff makes. The binary carries the hash of its sources, and
       ``make views`` and ``make rings`` refuse a binary whose hash differs
       from the checkout's, naming both.
     - ``tests/binary/foreign_binary.sh`` in ``make test``, which builds a
       copy patched with ``ring_gap`` and expects the clean tree to refuse
       its binary, and a missing, silent, garbled or failing one.
     - Passed in the run of ``.ci/run`` that "Trillage", section 5, records.
   * - R17
     - The ring check proved only nested rings around device diffusion. The
       rings of ``rstring`` and ``mim_array`` were never checked, and an
       n-well ring beside a p-tap ring was read as open.
     - major
     - Every closed loop of one tap group is a ring, nested, side by side or
       sharing a side, and resistor bodies and MIM plates are guarded as
       device diffusion is. The catalogue states a ring for ``rstring`` and
       ``mim_array``.
     - The ring check cases of "Deep n-well pocket and guard-ring check,
       datasheet", section 7, and ``make rings`` over every catalogue cell.
     - Passed in the run of ``.ci/run`` that "Trillage", section 5, records,
       fifteen rings closed in thirteen cells.
   * - R18
     - The MOS array generator drew gate lengths only in bands, took one
       source net, and 13 of 50 cells of a random draw failed DRC, for
       implant and poly spacing between two rows, m1.2 in mirrors and
       wide-metal spacing of long gates.
     - blocker
     - The generator draws every length from 0.15 µm to 4 µm and every
       finger width from 0.42 µm to 5 µm clean, with a source net per device.
       A fixed sweep of parameter sets, the thirteen failing ones among them,
       runs through DRC, LVS and LEF in CI under its own configuration.
     - ``signoff/primitives.toml`` over the 122 sets of
       ``tests/cases/sweep_cells.txt``, with three faults that bring back
       the three defects ("MOS arrays, mirrors and pair, datasheet",
       section 8). Finding R25 moved the sets there from a configuration of
       their own.
     - Passed in the run of ``.ci/run`` that "Trillage", section 5, records,
       122 sets clean in DRC, LVS and LEF and three faults caught.
   * - R19
     - The start-up of the sized bias never let go. Its release node stayed
       at 1.66 to 1.79 V at every corner, because the release device sank
       less than the pull-up stack supplied, so the start-up device kept
       feeding the beta multiplier. The crossover fell to 9.0 MHz at
       ss_cold, 0.8 V, and the supply reached 161.9 µA at ff_hot_rclo,
       against 30.1 MHz and 122.0 µA predicted.
     - blocker
     - The pull-up's gates sit on VBN, so that it is strong while the bias
       is dead and weak once it runs, and the release is a quarter of a
       sink unit on the same gate. ``make opamp-release`` solves the bias
       and start-up at all 15 corners and 40 mismatch samples and starts
       two more copies on VDD ramps of 1 µs and 1 ms, and ``trillage size``
       refuses a design whose start-up path carries over 1 % of the bias
       branch current or whose ramps leave under 0.5 µA. The second sources
       run at tt, the four passive extremes and the four skewed corners.
     - ``make opamp-release`` and its record ``sizes/opamp_release.toml``,
       read by the sizing test; the second sources of "Column amplifier
       sizing, report", section 8; the release cases of
       ``tests/opamp_sizing.rs``.
     - Met in the records of ``make opamp-release`` and ``make opamp-check``
       on the committed sizes, which "Column amplifier sizing, report",
       sections 8 and 9, gives. The start-up path carried at most 8.7·10⁻¹¹
       of the bias branch current, every ramp left at least 0.523 µA, and
       the simulated crossover at ss_cold_rchi, 0.8 V was 28.04 MHz and the
       supply at ff_hot_rclo, 0.8 V 130.6 µA. The phase margin at sf_hot,
       1.2 V is a listed miss, predicted 5.03° under its second source
       against a bound of 5°. The ``startup`` and ``amp`` benches come with
       the schematic sign-off.
   * - R20
     - ngspice can report a false DC operating point without an error. The
       follower at ss_cold, 0.8 V settled with nodes at −1 V and 10^15 V
       without ``gminsteps=0``.
     - major
     - Every study deck of the amplifier writes its operating point, and
       ``study/opamp/run.sh`` voids a run with any node outside −0.1 V to
       VDD + 0.1 V. The loop and offset decks set ``gminsteps=0``.
     - ``tests/opamp/rails.sh``, with a node 0.1 mV past each limit, a
       false point at −1 V and 10^15 V, a garbled line and an empty and a
       missing file, and the planted false point of
       ``tests/opamp/loop_probe.sh``, run through the deck.
     - Passed in ``make test``. The gm/ID decks hold every node on a
       source and have no free operating point to check.
   * - R23
     - The sizing's saturation margins ignored its own node error. Node fa
       sat 22 mV above its prediction at tt, which put M3 and M4 17 to
       18 mV inside their bound at sf_hot and ss_hot_rclo, 0.8 V.
     - minor
     - Every saturation margin is taken 15 mV smaller, the largest node
       error of the mended model's second sources rounded up to 5 mV. The
       sizing test fails when the committed record's largest error exceeds
       it, and the report gives that error.
     - "Column amplifier sizing, report", sections 2 and 8.
     - Met. The largest node error of the committed second sources is
       +10.6 mV, at VBNC at ss_hot_rclo, 0.8 V, and the sizing test holds it
       under the 15 mV guard.
   * - R24
     - A count of closed rings does not say which devices each ring guards.
       With a pocket pair beside a mirror in one cell, the pocket's p-tap
       ring opened and the mirror's closed ring made up the count, and the
       pocket's n-well ring still enclosed the pair, so the check passed.
     - major
     - The catalogue states the devices that each ring guards, by instance
       name, and the generators mark where each instance lies. The check
       holds the marks against the drawn layers and proves each device
       inside its own closed ring of the kind that its type needs, an NMOS
       in a p-tap ring, a PMOS in an n-well ring and the pocket pair in both
       of the pocket's rings, and names the device and the ring when it is
       not.
     - The stated-ring cases of "Deep n-well pocket and guard-ring check,
       datasheet", section 7, among them ``ndiffpair_dnw`` beside
       ``pmirror`` with each of the three rings opened and a device stated
       in a ring that does not enclose it, each in both orders of drawing,
       and ``make rings`` over every cell of the catalogue and the sweep.
     - Passed in the run of ``.ci/run`` that "Trillage", section 5, records.
       The amplifier is not drawn yet, so the cases on its layout are not.
   * - R25
     - A configuration of layouts alone can never pass. signoff's spec check
       fails a configuration of kind analog without a bench-measured binding
       row, and kind cells asks for one in place of logic, so
       ``signoff/sweep.toml`` stood open on a ``tool:`` row and would block
       every release.
     - major
     - The sweep's sets are cells of ``signoff/primitives.toml``, with their
       three faults, and the sweep's configuration and limits file are
       withdrawn. The sweep was thinned from 223 to 112 sets to hold its
       share of CI under 6 minutes, and the ten sets of the MOS unit were
       added.
     - ``signoff run signoff/primitives.toml`` in ``make test``.
     - Passed in the run of ``.ci/run`` that "Trillage", section 5, records.
       ``signoff/pending`` holds no sweep row and no ``tool:`` row.

   * - R26
     - The second sources ran under other simulator settings than signoff,
       and the same 40 seeds gave an offset σ of 1.553 mV under signoff's
       ``ngbehavior=hsa`` against 1.354 mV without it.
     - minor
     - ``make opamp-headers`` has ``signoff sim`` write its header and
       ``.spiceinit`` for every corner and mismatch sample through the
       study configuration ``study/opamp/headers.toml``, and every study
       deck runs under them.
     - ``make opamp-check`` and ``make opamp-release``.
     - Met in the second sources of "Column amplifier sizing, report",
       section 8. Their 40 samples read an offset σ of 1.890 mV against
       1.499 mV predicted, which the report gives as differing.
   * - R31
     - The start-up's release is weakest at sf_cold, sf_hot and
       ff_cold_rchi, and its node sits within tens of millivolts of a rail,
       where the tables cannot place it. Neither the second sources nor the
       CI tier held those corners.
     - major
     - The release is judged by the ngspice runs of ``make
       opamp-release`` at all 15 corners, not by the tables, and the
       second sources add sf_cold, sf_hot, fs_cold and fs_hot. The CI tier
       of the locked limits holds sf_cold, sf_hot and ff_cold_rchi.
     - ``make opamp-release``; the amplifier's CI tier once the ``amp`` and
       ``startup`` benches exist.
     - Met for the sizing: the release runs at sf_cold, sf_hot and
       ff_cold_rchi carried at most 8.7·10⁻¹¹ of the bias branch current,
       and the second sources at sf_cold, sf_hot, fs_cold and fs_hot agree
       but for the listed miss of R19. The CI tier has no amplifier bench
       to run yet.

3 Cases from the second review of the plan
==========================================

The two cases below were filed against the plan in its second review. The
filer simulated nothing, and both rest on hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Case
     - Where in the plan
     - Rule the part must keep
     - Status
   * - C1
     - The ``gain`` bench resets once, so auto-zero is tried at one gain only.
       A missing or wrongly decoded VCM switch on a small feedback capacitor
       passes every gain row and LVS. At gain 16 a leftover 0.5 V on the 1 Cu
       capacitor gives about 31 mV at the input against the ±1 mV row.
     - "Trillage architecture", section 8.1
     - The ``gain`` transient resets with each gain selected before that
       gain's input step and measures the residual offset after every reset.
       It prints the one of largest magnitude, with its sign, as ``vos_mv``.
     - Not built yet. Listed in ``signoff/pending`` under
       ``pga:spec:residual_offset`` and ``unbuilt:cell:pga``.
   * - C2
     - The input range of 0.8 V to 1.2 V is never simulated, since every bench
       holds the inputs at 0.9 V. With VGS = 0.72 V at ss_cold and a tail that
       needs 0.12 V, the tail has 0.18 V at 0.9 V but about 0.08 V at 0.8 V,
       and leaves saturation.
     - "Trillage architecture", sections 7.1 and 7.5
     - The ``loop`` and ``psrr`` analyses are repeated at inputs of 0.8, 0.9
       and 1.2 V within each ngspice run, and the worst value of each figure
       is printed. The sizing checks include the same levels.
     - The sizing predicts every figure at 0.8, 0.9 and 1.2 V and holds each
       device's saturation margin there ("Column amplifier sizing, report",
       sections 4 and 5). The benches are not built yet. Listed in
       ``signoff/pending`` under ``opamp:spec:ugb``,
       ``opamp:spec:phase_margin``, ``opamp:spec:dc_gain`` and
       ``opamp:spec:psrr_100k``.

"Design review of the architecture", section 2, reports that the reviewers
found the input range to hold at ss and −40 °C, with the tail at 0.17 V
against a saturation voltage of 0.06 V. Case C2 stands all the same, because
no bench of the plan measures the range.

4 Findings of the sign-off runs
===============================

The sign-off of ``nmos_unit`` and ``pmos_unit`` showed one property of the
kit's models that bears on later parts, and the pair ``ndiffpair`` two more.
They are entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Case
     - Where in the plan
     - Rule the part must keep
     - Status
   * - F1
     - The kit scales its corner threshold shift by the whole W of an
       instance. An ``nfet_01v8`` of W = 4 µm with nf = 4 draws 2.9 % more
       than four 1 µm fingers at ss and 125 °C and 3.8 % less at ff and
       −40 °C, and the same at tt. Magic extracts every finger as its own
       device, so a schematic with nf above one predicts other corner
       currents than the signed-off layout.
     - "Trillage architecture", sections 6.2 and 7.3
     - A reference device in a bench, a gm/ID table and a sizing run use
       single fingers (nf = 1, with m for the count), as the extraction
       writes them.
     - Kept in the bench ``unit``, which prints both forms, in the gm/ID
       tables of ``make gmid``, swept with nf = 1, and in the amplifier
       sizing, whose every device is one finger with m for the count.
   * - F2
     - The kit multiplies the threshold mismatch of each instance by a size
       factor, (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W·L) + 0.999) in µm,
       which is 1.179 for a finger of 2 µm × 1 µm. An offset budget from the
       plain coefficients of finding R3 reads 15 % low for ``ndiffpair``
       (1.19 mV against 1.40 mV by hand and 1.335 mV over 300 samples).
     - "Trillage architecture", sections 7.2 and 7.3
     - The sizing applies the kit's size factor to every device's threshold
       mismatch.
     - Measured in "MOS arrays, mirrors and pair, datasheet", section 5. The
       amplifier sizing applies the factor to every NMOS ("Column amplifier
       sizing, report", section 7). The kit applies none to the PMOS
       mismatch, and nor does the sizing.
   * - F3
     - The kit draws one threshold shift per instance, divided by
       √(W·L·mult), and a netlist's m does not set mult. A schematic that
       writes eight fingers as m = 8 gives them one shared draw, and the
       Monte Carlo σ of ``ndiffpair``'s schematic reads 4.81 mV against
       1.40 mV.
     - "Trillage architecture", section 7.3
     - The schematic Monte Carlo that checks the sizing's offset writes each
       finger as its own instance, or passes mult equal to m. Sign-off
       simulates extracted netlists, which hold every finger apart.
     - Measured in "MOS arrays, mirrors and pair, datasheet", section 5. The
       netlister's simulation form writes mult equal to m, and the sizing's
       Monte Carlo second source runs on it.
