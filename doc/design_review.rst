=============
Design review
=============

The plan of the I/Q down-converter was read by three reviewers before any
design work began. None of them had a part in the plan. One looked for faults
in ordinary operation, one at limits, errors and mode changes, and one against
the budgets. They worked by reading and hand calculation, and reported only
the faults they could show. The plan was changed as each fix below says, and no
limit was changed. You can read the full reasoning of each finding in Design
review of the plan, under the finding's number.

Findings
========

The table keeps the project's own evidence for each finding. A row marked
pending names the issue that will build its evidence.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1. LO-to-IF isolation fails under RF-pair mismatch
     - The 48 um / 0.13 um RF pair has sigma(dVth) of about 2.2 mV, and the
       kit draws L mismatch once per instance, which gives a DC current
       mismatch of about 20 to 30 uA. The quad chops it to the LO frequency
       into IF nodes of about 100 ohm, which leaves 46 to 50 dB of isolation
       at 1 sigma, and all 12 draws pass 45 dB with a chance of only 0.1 to
       0.3.
     - high
     - A cap_cmim of about 0.5 pF from each IF pin to VSS, drawn by
       ``if_load``, lowers each node to about 35 ohm at 5.6 GHz for about
       0.2 dB of IF gain. Each RF device is drawn as at least four repeated
       instances so that L mismatch averages, and the sizing study budgets
       isolation at 52 dB or more at 1 sigma.
     - ``diff_pair`` (issue 2) draws each side as at least four repeated
       instances, and the RF pair layout passes drc, lvs and pex in
       ``signoff run``. The IF shunt capacitors and the Gilbert bench's
       isolation are pending, issue 10. The block's ``lo_if_isolation`` row
       and the 30-sample sizing yield report are pending, no issue yet.
   * - R2. A first-stage polyphase capacitor cut may not move IRR past its
       limit
     - With the first stage driven IN1 = IN2 = LOP, two of its four
       capacitors join a node to its own phase, and the second stage
       suppresses the first stage's error sequence by about 20 dB. A cut
       there left IRR at 34.8 to 55 dB in linear models, against the 35 dB
       limit.
     - high
     - The ``polyphase_cap_cut`` fault removes a capacitor of the second
       (output) stage, which left IRR at 12 to 22 dB at every corner.
     - The schematic test that every single second-stage cut gives IRR
       below 30 dB at the three corners is pending, issue 5. The fault
       against ``spec:image_rejection`` needs the block and is pending, no
       issue yet.
   * - R3. CI runs past 60 minutes on a 2-core machine
     - Faults run after every other check, two at a time, and each spec-row
       fault re-extracts the block and runs its 18 transients in turn. On
       2 cores CI takes 19 + 28.5 t minutes for t minutes per transient, so
       a 90 s transient gives 62 minutes.
     - high
     - The iq transient is held to 60 s or less on the extracted block (at
       most 20 ns with a 4 ps step), and every bench sets ``minutes``. Only
       one fault simulates spec rows, because R6 moves the other to a rule
       check. The measured CI time and the projected 2-core time go into
       ``runs/`` whenever a bench or the block changes.
     - Pending, issue 10, where the first transient bench lands. The time
       reports in ``runs/`` follow as each bench lands.
   * - R4. Only about half the assumed LO swing reaches the quads
     - An LO of 1.2 V peak differential behind 2 x 50 ohm, through two RC-CR
       stages into about 40 to 50 fF per phase node, leaves at best 0.49 to
       0.53 V peak differential at the gates. Driven this way instead of by
       an ideal 1 V LO, the first sizing fell from 6.1 dB to 3.8 dB at tt and
       from 3.8 dB to 1.0 dB at ff 85 C.
     - medium
     - Every sizing trial and bench drives the LO through the 50 ohm sources
       and the real polyphase. The polyphase resistors stay between 250 and
       600 ohm, the quad must switch fully at 0.4 V peak differential or
       less, and the polyphase is designed against the extracted gate load.
       With pmos bleeders and a 900 ohm load the same drive gave 8.4 dB at tt
       and 5.9 dB at ff 85 C on the schematic (vanquad architecture, section
       Gilbert cell).
     - The polyphase bench, which prints the LO amplitude at the gates at
       each corner, is pending, issue 5. The Gilbert bench at the gate
       amplitude the polyphase delivers is pending, issue 10, and its run
       through the real polyphase comes with the block (pending, no issue
       yet).
   * - R5. An LO common mode at VDD puts the quads in triode at ff_hot
     - At ff_hot Vth is about 0.36 V, so with the quad gates at 1.08 V at
       each LO crossing the IF common mode must stay above 0.72 V, which
       caps the load drop at 0.36 V. The first sizing drops 0.405 V, and at
       ss_cold the RF pair keeps only about 0.13 V of Vds.
     - medium
     - The LO common mode comes from a quad replica that tracks Vth (about
       1.0 V at ff_hot), and the load drop stays at or below 0.35 V at
       ff_hot. The rest of the gain comes from current bleeding into the
       quad sources.
     - The ``bleeder`` primitive (issue 3) passes drc, lvs and pex in
       ``signoff run``. The Gilbert bench's least Vds - Vdsat of every device
       at each corner is pending, issue 10. The corner crossings are pending,
       no issue yet.
   * - R6. A design-level switch mis-size flips no binding row
     - One quad device at half width, in netlist and layout alike, moves
       isolation by about 1.3 mV of the 4.5 mV allowed, gain by 0.04 dB and
       phase by 0.4 to 1 degree. A design with margin passes all 18 points,
       and the fault would stay pending for good.
     - medium
     - The switch fault is caught two ways. ``switch_missized_layout`` draws
       one quad device at half width in the layout alone and fails lvs.
       ``switch_missized`` changes the primitive's parameters and is caught
       by the matched-device rule of ``make rules``, which requires equal W,
       L and ng across each matched group in the netlist and in the layout.
     - Both faults are caught in ``signoff run``. ``switch_missized_layout``
       (issue 2) fails lvs on switching_quad, and ``switch_missized``
       (issue 3) fails the matched-device rule of ``make rules`` in both
       views, with M1_1 at 3 um against 6 um for M2_1. The rule's own cases
       in ``tests/test_rules.py`` pass an equal group and fail one device off
       by one finger, by 10 nm of width or by 10 nm of length, with the odd
       device first and last, and fail a missing or garbled GDS or netlist.
   * - R7. A mended corner crossing gates nothing
     - Every locked row names its three corners, so a crossing such as
       ss_hot added as a corner of the project's configuration is simulated
       by no binding row. A key such as ``iq_downconverter:crossings:...`` is
       refused by signoff.
     - medium
     - A crossing where the block fails is listed as
       ``vanquad:miss:crossing_NAME`` until it is mended. Once mended, it is
       added to the corners of the locked rows, which tightens the
       specification and changes no limit.
     - Pending, no issue yet. The crossings run is listed as
       ``vanquad:study:crossings`` in ``signoff/pending``.
   * - R8. The conversion-gain hand check leaves out known losses
     - The bare value (2/pi) gm R_L with gm of 10 to 12 mS and 413 ohm gives
       8.4 to 10 dB against 6.1 dB simulated with an ideal LO, a shortfall of
       23 to 36 %. The current division at the quad's common source (about
       0.76 at 5.7 GHz) and the switching efficiency (about 0.96) are left
       out, and a correct design would fail a 25 % band.
     - medium
     - The hand value is built from operating-point values, with the
       division factor ``g_q / abs(g_q + g_ds + j w C_cs)`` (bleeders
       included) and the switching factor at the measured gate amplitude.
       The band stays at 25 %, which still catches a factor of 2.
     - The gain cross-check test at tt on the schematic is pending, issue 10.

Second review (issue 7)
=======================

A second reading of the plan and the specification found two more cases.
Nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Failing case
     - Status
   * - 1. The sense of I versus Q is undefined
     - The plan does not say whether Q leads or lags I. The phase row takes a
       magnitude and the IRR formula uses only the departure from 90 degrees,
       and the sense of the ideal 90 degree network in ``irr_direct`` is also
       free. A block that selects the 5.5 GHz image instead of the 5.7 GHz
       signal could therefore pass every row.
     - Not built yet. Once the block exists, ``IFIP-IFIN`` must lead
       ``IFQP-IFQN`` by 90 degrees for RF above LO. The phase is measured
       signed against +90 degrees, and the ``irr_direct`` network is fixed to
       the same sense. The case is listed as ``vanquad:miss:iq_sense`` in
       ``signoff/pending``.
   * - 2. Primitives are signed off only at the down-converter's own sizes
       and device types
     - Only the down-converter's design file feeds the generators, so a
       primitive at another size or finger count, or in pmos, is built and
       checked by no command.
     - Fixed. ``design/variants.toml`` holds each primitive at its smallest
       size, at an odd finger count (one quad with a finger width off the
       10 nm steps), at a large size and in pmos, and the cells are listed
       for drc, lvs and pex in ``signoff/iq_downconverter.toml``. Their first
       run failed drc on two faults of the row generator, the pSD gaps
       between pmos instances (pSD.b) and the gate bar over the contact pads
       of a 0.15 um finger (Cnt.f and Gat.d), and both were mended in the
       generator. A pmos pair has the ports D1 D2 G1 G2 S VDD and a pmos
       quad OUTP OUTN LOP LON SA SB VDD, with an n+ ring in its own n-well.
