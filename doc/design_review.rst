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
       ``signoff run``. ``if_load`` draws the 0.5 pF shunt (issue 10), and
       the gilbert bench gives 77 dB of isolation on the extracted cell
       without mismatch (``runs/gilbert.md``). The block's ``lo_if_isolation`` row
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
     - ``tests/test_polyphase.py`` cuts each second-stage capacitor in turn
       on the schematic and finds IRR of 15.7 to 20.5 dB at the three
       corners, against 44.8 to 56.7 dB uncut (issue 5,
       ``runs/polyphase.md``). The fault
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
     - ``runs/gilbert.md`` gives one gilbert transient on the extracted cell
       at 42.6 s, which puts the 2-core projection at about 33 minutes as a
       lower bound for the iq bench. The iq bench's own time is pending with
       the block.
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
     - The polyphase bench (issue 5) prints the LO amplitude at the gates:
       0.467 to 0.470 V peak differential on the extracted polyphase with two
       quads and 10 fF of routing per output, with resistors of 300 and 500
       ohm (``runs/polyphase.md``). The gilbert bench drives 0.5 V peak
       differential onto the quad gates (issue 10), slightly more than that
       (``vanquad:miss:lo_gate_amplitude``), and its run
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
       ``signoff run``. The gilbert bench prints the least Vds - 2 ID / gm
       of every device at each corner, and it misses 50 mV at every corner
       (``vanquad:miss:gilbert_headroom``). The corner crossings are pending,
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
     - Pending. ss at 85 C and ff at 85 C, each with wcs passives, miss
       the conversion gain and are listed as
       ``vanquad:miss:crossing_ss_hot`` and
       ``vanquad:miss:crossing_ff_hot_wcs``. The rest of the crossings
       run is listed as ``vanquad:study:crossings``.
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
     - ``tests/test_gilbert.py`` holds the hand value at tt on the Gilbert
       cell's schematic: 12.55 dB against the bench's 10.68 dB, a ratio of
       1.241, inside the 25 % band by a small margin. The running LO's loss
       of RF current into the image at the common-source node, about 13 %,
       is not in the hand value (``runs/gilbert.md``).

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

Review of the central cells (issue 9)
=====================================

After ``diff_pair`` and ``switching_quad`` had landed, the same Gilbert probe
of the plan was run on their schematic and RC-extracted views. One reviewer
then read the fix against the plan and ran the probe again (R10 to R13), and
a second reviewer read the common-mode loop of R11 against the plan (R14 and
R15). R16 came from a probe of two cells behind a real polyphase. The
severities below are the project's own rating of each finding's effect on a
binding row. You can read the conditions of each probe in Design review of the
plan, under the finding's number.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R9. The extracted pair and quad take the ff_hot gain below its limit
     - In the Gilbert probe (ideal tail of 2 mA, ideal bleeders of 0.8 mA
       per side, 900 ohm load, 0.5 V peak differential LO at the gates) the
       schematic cells gave 6.7 dB at ff_hot and the extracted cells 4.3 dB.
       The loss is wiring capacitance on the quad's common-source nodes, 29.7
       fF on each pair drain and about 19 fF on SA and SB, where each 25 fF
       costs about 1 dB at ff_hot.
     - high
     - The load is sized to the drop budget (1.5 kohm gave 6.7 dB at ff_hot
       on the extracted cells), the quad is to be placed over the pair, and
       the wiring of both cells is cut. In ``diff_pair`` and
       ``switching_quad`` the source and drain buses now run in Metal2 over
       the Activ, and each strip lands on its bus through a pad, so no Metal1
       runs beside the drains and sources outside the devices.
     - ``runs/parasitics.md`` (``make parasitics``) gives 12.9 fF on each of
       D1 and D2 and 6.8 and 6.7 fF on SA and SB at the block's sizes, with
       every matched pair of the block's cells within 2 %. The gilbert bench
       gives 6.75 dB at ff_hot on the extracted cells with 25 fF of routing
       and 7.17 dB on the extracted Gilbert cell (``runs/gilbert.md``).
   * - R10. The planned bleeder cannot carry 0.8 mA, and one that can costs
       the ff_hot gain
     - An 8 um / 0.5 um pmos with 0.45 V of Vsd gives at most 0.29 mA. A
       long-channel bleeder that carries 0.8 mA there is about 64 um wide
       and puts 41 to 45 fF on each node, which left 4.96 dB at ff_hot.
     - high
     - The bleeder is sized against the Vsd left to it at ss_cold and
       ff_hot, short-channel where its capacitance would cost the gain, and
       every bench uses the real bleeder.
     - ``bleeder`` (issue 3) is four 4 um / 0.13 um instances per side and
       passes drc, lvs and pex. Its drain wiring is 8.4 fF on each of OUTA
       and OUTB in ``runs/parasitics.md``. The loop's sizing moved it to six
       instances per side (issue 10), and every gilbert bench runs the real
       bleeders.
   * - R11. A small bleeder-to-tail ratio error swings the quad current, the
       gain and the drop
     - Each quad half carries the pair's 1 mA less the bleeder's 0.8 mA, so
       a bleeder 10 % weak moved the drop to 0.378 V at ff_hot (budget
       0.35 V) and 10 % strong cost 0.5 dB. A 1:1 mirror from the tail's
       reference came out 7.5 % low.
     - high
     - A common-mode loop senses the IF common mode and sets the bleeder
       current, with at least 45 degrees of phase margin at every corner and
       a start from any initial state.
     - ``bleeder_loop`` (issue 10) holds the IF common mode within -7.7 to
       +12.2 mV of VREF with the bleeders 10 % narrow and wide at ss_cold and
       ff_hot, starts from BIAS at VDD and at VSS, and keeps 54 to 62
       degrees of phase margin (``tests/test_bleeder_loop.py``,
       ``runs/gilbert.md``).
   * - R12. A 25 fF wiring budget does not close the gain
     - The landed cells alone put 49 fF on each quad common-source node. With
       a real 16 um / 0.13 um bleeder and 25 fF more of routing the probe
       gave 5.08 dB at ff_hot, before the tail, the real polyphase drive,
       mismatch or the ratio error.
     - high
     - The capacitance on each common-source node is budgeted from the ff_hot
       gain, with shares for the cells and for the routing. The cells' share
       is at most 15 fF on each pair drain and 10 fF on each quad source.
     - ``make parasitics`` holds the cells to those budgets and fails CI on a
       miss. At the block's sizes a common-source node now carries about
       19.7 fF of cell wiring (12.9 fF from the pair and 6.8 fF from the
       quad) against 49 fF before. In the Gilbert cell each common-source
       node carries 35.1 fF with the bleeder's drains, 3.3 fF of it from the
       cell's routing, against a budget of 38 fF.
   * - R13. Bleeder mismatch is missing from the isolation budget
     - Single-instance 16 um / 0.13 um bleeders differ by a sigma of about
       34 uA, which with the pair's mismatch gave 51.7 dB of isolation at
       1 sigma, short of the 52 dB budget.
     - medium
     - Each bleeder side is at least four repeated instances in common
       centroid, and the bleeder mismatch enters the isolation budget and the
       sizing yield.
     - ``bleeder`` refuses fewer than four instances per side, and its two
       sides share one centroid (``tests/test_primitives.py``). The
       ``lo_if_isolation`` row under Monte Carlo and the sizing yield are
       pending, no issue yet.
   * - R14. The error amplifier cannot pull the bleeder gates low enough
     - The bleeder gates must settle at 0.16 to 0.21 V at ss_cold and 0.34
       to 0.39 V at ff_hot. An nmos-input amplifier with a pmos mirror cannot
       go below its own tail node, so the closed loop sat at 0.61 to 0.66 V,
       with 4.1 to 4.4 dB at ff_hot.
     - high
     - The amplifier steers a current into a diode-connected pmos that is a
       1:N replica of one bleeder instance, and that diode's gate drives the
       bleeders.
     - ``bleeder_loop`` steers a 1:2 replica of one bleeder instance, and
       BIAS settles at 0.21 to 0.40 V over the corners on the separate cells
       (issue 10, ``runs/gilbert.md``).
   * - R15. Sense resistors load the gain, and their pole sets the
       compensation
     - Each sense resistor sits across a half-circuit of about 1.06 kohm at
       ff_hot, and 20, 50 and 120 kohm gave 4.73, 4.93 and 5.01 dB. The sense
       node's pole at 132 kohm and 40 fF needs the amplifier's unity-gain
       frequency at 34 MHz or less at ss_cold.
     - medium
     - The sense resistors are at least 120 kohm each, or the common mode is
       sensed on MOS gates, and the compensation is set at ss_cold with the
       sense node in the loop.
     - The loop senses on MOS gates, so the IF nodes carry no sense
       resistor, and a 2.4 pF cap_cmim on X sets a unity-gain frequency of 33
       to 37 MHz, whose hand value agrees within 1 % at tt
       (``tests/test_bleeder_loop.py``).
   * - R16. Open-loop bleeders turn device mismatch into I/Q phase error
     - With open-loop bleeders in two cells behind a real polyphase, the I/Q
       phase error reached 2.32 degrees at tt and the computed IRR 32.8 dB,
       because each cell's quad current, and with it the phase of the RF
       current division, follows the device mismatch.
     - high
     - The per-cell common-mode loop holds each cell's quad current. With an
       ideal servo the phase error sigma fell to 0.10 to 0.15 degree.
     - The per-cell loop exists (issue 10). On the block's schematic, the Q
       cell's bleeders drawn 5 % wide move the phase error by 0.28 degree at
       tt against 0.2 (``tests/test_iq_block.py``), with the old loop and with
       the re-centred one alike. The loop holds the common mode, so the shift
       is not the loop's offset. The likeliest cause, not measured, is the
       wider bleeders' own drain capacitance on the common-source nodes. It
       stays listed as
       ``vanquad:miss:r16_bleeder_unbalance``.

Review of the block's bias network (issue 14)
=============================================

The plan's Bias section was read against the requirements before the block
was built (R17 to R21), and a fresh-seed Monte Carlo draw on the extracted
gilbert cell found R22. The figures below come from the down-converter's
schematic, with the gilbert cells, the polyphase and the bias network drawn by
the project's generators, run by ``signoff run signoff/iq_downconverter.toml
--only spec`` with six fixed-seed mismatch samples at each corner.
``runs/iq.md`` names the commit of each figure.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R17. One shared tail reference leaves no core-current margin under
       mismatch
     - The block probe drew 4.88 to 4.90 mA at ff_hot for the two cells, and
       the shared reference's mismatch moves both tails together, so only
       about half of six ff_hot samples would stay within 5.0 mA.
     - high
     - The reference is four units, two in the middle of each cell's tail
       row, joined through IBIAS and TG. Each cell's tail was cut from 46 to
       45 output units (2.25 mA), because with 46 one of six ff_hot samples
       drew 4.990 mA. The bias network draws about 33 uA with both IB.
     - The core_current row over its 18 samples: 4.66 to 4.84 mA, worst
       4.840 mA at ff_hot, and the core-current budget in ``runs/iq.md``.
   * - R18. The iq window is not shown settled at the slow corners
     - The third IF period was shown settled at tt only.
     - high
     - The bench prints the figures of its last two IF periods, and two
       stretch rows hold their change to 0.1 degree and 0.05 dB at every
       corner and sample.
     - iq_settle_phase and iq_settle_gain: at most 0.053 degree and
       0.017 dB over the 18 schematic samples, worst at ss_cold. On the
       extracted cells with the schematic bias network, 0.051 degree and
       0.010 dB at tt and 0.031 degree and 0.014 dB at ss_cold.
   * - R19. A settled iq bench may not fit the 60-minute CI on 2 cores
     - 30 ns of transient on the extracted cells left 4 % of headroom in
       the 2-core projection.
     - high
     - The bench runs 40 ns at an 8 ps step, the length at which the last
       two periods agree at every corner. The rows are judged on the
       schematic until the layout lands.
     - ``runs/iq.md``: one run takes about 35 s on the schematic and about
       270 s on the extracted cells, two runs in parallel, and the CI time
       measured on two cores. The extracted figure takes the projection past
       60 minutes, which the layout issue must bring down.
   * - R20. The LO common mode of a fixed divider costs gain at ff_hot
     - A divider holding 1.05 V at every corner costs 0.2 to 0.4 dB at
       ff_hot.
     - medium
     - A quad slice fed from a pmos mirror sets the LO common mode, and its
       feed runs out of headroom below VDD: 1.03 V at tt, 1.05 V at
       ss_cold and 1.00 V at ff_hot. The RF and LO coupling capacitors are
       40 um by 40 um of cap_cmim per pin.
     - The conversion_gain row at ff_hot: 8.80 to 8.91 dB over six samples
       on the schematic, 2.5 dB above the 8.0 dB that the extracted cells
       gave at tt in the same bench.
   * - R21. A single small RF common-mode replica moves the tail node
     - One pair finger with about 15 mV of threshold sigma moves both
       tails' nodes by up to 38 mV at ss_cold.
     - low
     - The RF replica is a pair slice of eight 0.15 um fingers between two
       rppd. The tail node spreads by 7 mV over the six ss_cold samples
       (0.200 to 0.207 V).
     - The iq_tail_headroom stretch row at ss_cold over six samples: the
       tail mirror's output cascode stays 36 to 43 mV short of 50 mV, the
       same shortfall the gilbert cell shows on its own, listed as
       ``vanquad:miss:gilbert_headroom``.
   * - R22. The common-mode loop's offset turns into I/Q phase error
     - The loop's IF common-mode error spread from -41 to +42 mV over a
       fresh-seed draw of the extracted gilbert cell, and the cell's IF phase
       follows it at 0.08 to 0.14 degree per mV.
     - high
     - The sense devices are 6 um / 1 um per side in four instances, and the
       load mirror 8 um / 1 um, which gives a hand estimate of 1.74 to
       1.76 mV of input-referred offset from the kit's mismatch parameters
       (``vanquad/loop_offset.py``). R27 gives the re-centred loop that lets
       the sense devices be that long.
     - The bleeder_loop_offset row: a sigma of 1.53 to 1.62 mV over six
       samples at each corner on the extracted cells, against 3 mV
       (``signoff sim`` in ``runs/loop.md``). On the extracted block the
       signed I/Q phase error has a sigma of 0.08 to 0.17 degree at each
       corner, of which the loops' common-mode difference explains 0.02 to
       0.13 degree, and every sample passes the phase, gain error and IRR
       rows.

Review of the block's layout (issue 15)
---------------------------------------

The block's layout was extracted with ``signoff extract`` after each change
and read with the project's parasitics reader and short AC decks on the
reduced extraction, and then judged by ``signoff run`` on 18 samples. These
findings came out of that work. ``runs/iq.md`` gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R23. Thin LO input routes starve the polyphase
     - With 0.38 um Metal4 and Metal5 routes and single cuts from the LO
       coupler to the polyphase inputs, the quad gates got 0.29 V peak
       differential of LO, against 0.39 V with the routes' resistance
       shorted.
     - high
     - The routes are 2 um wide and land on every bus through a cut array
       on each via level, which gives 0.37 V. The rest of the loss against
       the polyphase bench's 0.44 V comes from the coupler in front of the
       polyphase's low input impedance.
     - ``vanquad:miss:lo_gate_amplitude`` and the conversion_gain row.
   * - R24. RF lines side by side load the RF input
     - The first RF lines continued the pair's gate buses 0.3 um apart in
       Metal3 across the block, with 52 fF between them and 101 fF on each.
     - medium
     - The lines climb to Metal5 past the TAIL trunk and run 4.3 um apart,
       70 fF on each and 1 % apart.
     - ``make parasitics`` on the block's RF pair.
   * - R25. Magic's extraction gives the RF lines a few hundred ohms
     - Magic's RC extraction reduces the RF nets to a star whose branches
       to the pair gates are 200 to 490 ohm, whatever the lines' metal, and
       the pair gates get 0.73 of the RF at the pins against 0.92 on the
       schematic. Shorting those resistors alone gives 0.90.
     - high
     - Not resolved. TopMetal1 lines gave the same star, so the lines stay
       in Metal5.
     - The conversion_gain row, missed at ff_hot.
   * - R26. LO lanes over the IF capacitors couple LO onto the IF
     - Lanes at the polyphase's first height ran over the IF load
       capacitors' top plates with 2 fF from LOIN to IFIN and from LOQP to
       IFQN, and the four LO nets spread by 4 %.
     - medium
     - The polyphase is mirrored so that its free directions put the rising
       lanes between the IF load and loop capacitors and the falling ones
       below the gates, and its centre is set so that the four LO nets are
       within 1.7 % of each other.
     - ``make parasitics`` on the four LO nets and the block's layout tests.

Review of the loop's offset (issue 20)
--------------------------------------

The loop was re-centred on the gilbert cell's benches, whose runs take
seconds, before the drive work, and then frozen. ``python -m
vanquad.loop_search`` ran the bleeder_loop bench over its trials, and
``runs/loop.md`` gives the search, the chosen sizes and the figures.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R27. A larger sense pair alone drops the loop out of regulation at
       ff_hot
     - With 26 um / 0.13 um sense devices at 1.5 uA each, T rose by about
       135 mV, the sense devices had 12 mV of Vds at ff_hot and the phase
       margin fell to 35.3 degrees at ss_cold. The nmos steer cannot lift
       X, because its drain is BIAS, which sits at 0.22 V at ss_cold, so X
       and T both followed the sum of two nmos thresholds against a fixed
       VREF.
     - high
     - X now drives a pmos steer (32 um / 1 um) that sources current into
       BIAS against an nmos sink copied from IB (16 um / 1 um), and the
       replica (0.6 um / 0.25 um) takes the difference. X then sits a pmos
       Vsg below VDD and rises at ff_hot, where T rises too. The
       compensation capacitor (40 um by 48.4 um) sits behind a 1 kohm rppd,
       whose zero holds the phase margin at ss_cold, where the steer's and
       sense devices' gm per current is highest.
     - The bleeder_loop rows on the extracted cells: phase margin 54.5 to
       74.5 degrees over six samples at each corner, least headroom 79.6 to
       102.5 mV, common-mode error -3.0 to +1.7 mV. The 10 % bleeder cases
       and the start-up cases of ``tests/test_bleeder_loop.py``.
   * - R29. The loop and the drive act on the same quad current
     - The loop's common mode sets each cell's quad current, which the drive
       work then builds on.
     - medium
     - The loop and the quad were fixed first and are frozen for the drive
       issue. The quad is unchanged.
     - The block's six rows on one extracted run in ``runs/iq.md``.

