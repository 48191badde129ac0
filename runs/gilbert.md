# Gilbert cell with its bleeder loop

One double-balanced Gilbert cell was sized with its common-mode loop at tt, ss_cold and ff_hot. It holds the IF common mode within 11 mV of VREF, and within 12.2 mV with the bleeders drawn 10 % off, and it gives 6.76 dB at ff_hot with every cell RC-extracted and 25 fF of routing on each common-source node. Its loop has at least 54 degrees of phase margin. The cell draws at most 2.457 mA with the loop's IB. The figures below first came from the working tree at commit a367ab7 and were not committed. The CI run of commit 346489a (`bash .ci/run` on a fresh clone) gave the same extracted figures for the separate cells to the third decimal, and the section On the extracted Gilbert cell gives the figures of the cell layout. The two new benches are `benches/gilbert.sp` and `benches/bleeder_loop.sp`, and the cells were drawn by the project's own generators at the sizes proposed here.

## Sizes

The RF pair and the quad keep their landed sizes. The bleeder, the tail ratio, the load and every device of the loop change. The tail current and six bleeder instances are levers from the plan's table.

| Cell | Landed | Proposed |
|---|---|---|
| diff_pair | 48 um / 0.13 um per side, 4 instances of 4 fingers | unchanged |
| switching_quad | 12 um / 0.13 um per switch, 2 instances of 2 fingers | unchanged |
| bleeder | 16 um / 0.13 um per side, 4 instances of 2 fingers | 24 um / 0.13 um per side, 6 instances of two 2 um fingers |
| tail_mirror | 40 output units, 2.0 mA | 46 output units, 2.3 mA from 50 uA |
| if_load | 1500 ohm per side, 0.5 pF | 2000 ohm per side (w 2 um, 2 units), 0.5 pF |

Every part of `bleeder_loop` is a diff_pair of four instances of one finger per side.

| Part | Model | Landed w / l per side | Proposed w / l per side | Finger |
|---|---|---|---|---|
| sense (XSP, XSN) | sg13_lv_nmos | 8 / 0.5 um | 0.6 / 0.13 um | 0.15 um |
| load (XLD) | sg13_lv_pmos | 8 / 0.5 um | 4 / 1 um | 1 um |
| tail (XTM) | sg13_lv_nmos | 4 / 1 um | 4 / 1 um | 1 um |
| steer (XST) | sg13_lv_nmos | 4 / 0.5 um | 2 / 0.13 um | 0.5 um |
| replica (XRP) | sg13_lv_pmos | 1 / 0.13 um | 1 / 0.13 um | 0.25 um |
| compensation (CC) | cap_cmim | 30 x 30 um | 40 x 40 um, about 2.41 pF | |

The replica's eight 0.25 um fingers make 2 um against one 4 um bleeder instance, so N = 2 and the replica carries 80 to 87 uA. The sense pairs and the steer use L = 0.13 um because of the kit's reverse short-channel effect: the threshold of sg13_lv_nmos falls from 0.48 V at 0.13 um to 0.25 V at 1 um (tt, 0.3 V source-to-bulk). With long sense devices the tail node T sat above the steer's gate X at ff_hot, the sense pair went into triode and the common mode ran 60 to 190 mV high.

The entries for `design/iq_downconverter.toml` are:

```toml
[cell.bleeder]
kind = "bleeder"
model = "sg13_lv_pmos"
w = 24.0
l = 0.13
instances = 6
fingers = 2

# in [cell.tail_mirror]
output = 46

# in [cell.if_load]
resistance = 2000.0

[cell.bleeder_loop]
kind = "bleeder_loop"
cap_w = 40.0
cap_l = 40.0

[cell.bleeder_loop.sense]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.bleeder_loop.load]
w = 4.0
l = 1.0
instances = 4
fingers = 1

[cell.bleeder_loop.tail]
w = 4.0
l = 1.0
instances = 4
fingers = 1

[cell.bleeder_loop.steer]
w = 2.0
l = 0.13
instances = 4
fingers = 1

[cell.bleeder_loop.replica]
w = 1.0
l = 0.13
instances = 4
fingers = 1
```

## Bias and drive

The benches feed the cell from ideal sources that stand for the block's bias generator and polyphase. IB and IBIAS hang on a supply of their own, so that `supply_current_ma` is the cell's current from VDD.

| Input | Value | How it tracks |
|---|---|---|
| IB | 6 uA | fixed |
| VREF | 0.79 V, a load drop of 0.29 V | fixed |
| RF common mode | 0.91 V at tt, 0.99 V at ss_cold, 0.83 V at ff_hot | one 3 um pair finger at 1/32 of the tail current, its source on 0.28 V |
| LO common mode | 1.10 V at tt, 1.18 V at ss_cold, 1.01 V at ff_hot | one 3 um quad finger at 18 uA, its source on 0.55 V |
| LO | 0.25 V peak on each pin behind 50 ohm, 0.498 V peak differential at the gates | |
| RF | rf_amplitude on each pin behind 50 ohm, AC-coupled by a 40 x 40 um cap_cmim, biased through a 1 um x 40 um rppd | |

The LO source is stiffer than the polyphase, whose output resistance is 250 to 600 ohm, but it puts the amplitude that design review R4 expects on the gates. The LO pins of the figures are the quad gates.

The LO common mode at tt and ss_cold is above VDD, which no generator on the 1.08 V supply can make. At ss_cold, with the LO common mode lowered to 1.07 V, the extracted cell gave 9.33 dB and a common mode 3.3 mV low, but the RF pair's Vds fell 27 mV below 2 ID / gm. The bias generator has to settle this.

## Results

The gilbert bench runs one transient of 20 ns at a 4 ps step from the operating point and takes its figures from the second IF period. Starting the LO pulls the common mode down by about 60 mV, which the loop restores within 15 ns. Headroom is the least Vds - 2 ID / gm over every MOS device of the cell but its dummies, at the operating point with the LO at its crossing. PSP gives no vdsat in ngspice, and its vdss marks the onset of saturation, so 2 ID / gm is used, as the tail mirror's bench did. Note that the figure does not cover the LO peaks, where design review R5 expects the on switch to come nearest triode.

With every cell RC-extracted:

| Corner | Gain | LO-IF isolation | Current (IB excluded) | CM error | Least headroom | Phase margin | Unity gain | Loop DC gain |
|---|---|---|---|---|---|---|---|---|
| tt | 7.72 dB | 93.6 dB | 2.420 mA | -1.8 mV | -14 mV, tail output cascode | 58.0 deg | 34.5 MHz | 46.2 dB |
| ss_cold | 8.57 dB | 90.4 dB | 2.410 mA | -9.2 mV | +7 mV, loop steer | 54.5 deg | 36.2 MHz | 50.2 dB |
| ff_hot | 6.76 dB | 95.3 dB | 2.451 mA | +10.0 mV | -54 mV, tail reference cascode | 61.5 deg | 32.8 MHz | 40.6 dB |

On the schematic:

| Corner | Gain | LO-IF isolation | Current | CM error | Least headroom | Phase margin | Unity gain | Loop DC gain |
|---|---|---|---|---|---|---|---|---|
| tt | 9.61 dB | 102.9 dB | 2.416 mA | -0.9 mV | +3 mV, tail output cascode | 59.2 deg | 39.0 MHz | 46.6 dB |
| ss_cold | 10.54 dB | 96.5 dB | 2.405 mA | -7.1 mV | +25 mV, loop steer | 54.3 deg | 41.8 MHz | 50.7 dB |
| ff_hot | 8.60 dB | 105.8 dB | 2.446 mA | +10.8 mV | -51 mV, tail reference cascode | 63.3 deg | 37.0 MHz | 40.5 dB |

The extracted cells lose 1.8 to 2.0 dB against the schematic, as the plan foresaw. The isolation is that of a matched cell, since no mismatch was simulated. The least headroom of each cell, extracted, is given below.

| Corner | diff_pair | switching_quad | bleeder | tail_mirror | bleeder_loop |
|---|---|---|---|---|---|
| tt | 55 mV | 127 mV | 161 mV | -14 mV | 86 mV |
| ss_cold | 71 mV | 133 mV | 175 mV | 9 mV | 7 mV |
| ff_hot | 40 mV | 124 mV | 158 mV | -54 mV | 44 mV |

The tail mirror's reference cascode sits at 0.055 V of Vds at ff_hot whatever the bench does, because its bias comes from IREF across the mirror's own rppd. Its output cascode needs the tail node near 0.31 V, and the replica puts it at 0.25 V. Raising the tail target costs the RF pair the same voltage at ff_hot, where it has 40 mV.

## Loop checks

The loop gain is measured by Middlebrook's voltage injection between the loop's BIAS and the bleeders' BIAS, with the LO at its DC common mode. BIAS is driven by the diode-connected replica at about 1.7 kohm, while the bleeder gates load it with about 65 fF, some 35 times more impedance at the unity-gain frequency. Every quad half passes its common-mode current to the load whichever switch is on, so the LO does not enter the loop's path. The checks below ran on the schematic views.

| Check | Result |
|---|---|
| sign | an open-loop sweep of the bleeder gate moved BIAS against the gate, and every loop run since found a positive loop gain at 10 kHz |
| bleeders 10 % narrow, ss_cold / ff_hot | CM -7.7 / +9.6 mV, phase margin 56.8 / 64.3 deg |
| bleeders 10 % wide, ss_cold / ff_hot | CM -6.3 / +12.2 mV, phase margin 52.2 / 62.5 deg |
| start-up from BIAS held at VDD and at VSS, released at 20 ns | the same CM and BIAS as the operating point within 0.2 mV after 1.4 us, at tt, ss_cold and ff_hot |
| unity gain against gm / (2 pi C_X) times the rest of the loop's DC gain, tt | 39.2 MHz against 39.0 MHz |

The common-mode error of about +10 mV at ff_hot and -9 mV at ss_cold is the amplifier's systematic offset. The steer's gate X sits 0.18 V above the mirror diode Y at ss_cold and 0.14 V below it at ff_hot, and the short sense devices turn that difference into an input offset.

## Gain hand check

Design review R8's hand value at tt on the schematic, (2/pi) gm R_L times g_q / |g_q + g_ds + j w C_cs| times the switching factor, with R_L taken as the IF load impedance of one side and the AC coupling of the RF pins included, is 11.69 dB against the bench's 9.61 dB. The ratio of 1.27 misses the 25 % band, and the test fails.

| Term | Value |
|---|---|
| gm of one pair side | 11.0 mS |
| IF load of one side at 100 MHz | 1238 ohm |
| division at SA at the LO crossing (g_q 2.60 mS, g_ds 1.56 mS, C 97.3 fF) | 0.479 |
| switching factor, tanh with the crossing's ID / gm, at 0.498 V | 0.967 |
| RF pin to gate, with the drain overlap multiplied by the gain to SA | 0.955 |

Probes in the bench found where the rest goes. With the LO running, the RF current reaching the quad sources is 13 % below the operating-point division, and the IF output is 13 % below (2/pi) times that current. The LO moves the common-source node at twice its frequency, which spreads the RF current into a 5.5 GHz image current of 12 % at SA. Averaging the division over operating points taken across the LO cycle with BIAS held raised the hand value instead, so no static term closes the gap. The band needs either a term for this loss or a wider limit, and the choice belongs to the review.

## Levers tried

The gain at ff_hot was always above 5 dB, so the fallback with the extra current sources at the IF outputs was not tried. The sizing runs at ff_hot used the extracted pair, quad and bleeder with 25 fF of routing, and schematic views of the tail mirror, the load and the loop.

| Change | Gain at ff_hot |
|---|---|
| landed tail of 2.0 mA and four bleeder instances, 1.5 kohm, VREF 0.81 V, LO common mode 1.06 V | 5.73 dB |
| tail 2.3 mA and six bleeder instances | 5.99 dB |
| as above, quad 18 um | 6.11 dB |
| as above, LO common mode 0.99 V | 6.47 dB |
| as above, load 2 kohm instead | 6.51 dB |
| load 2 kohm and LO common mode 0.97 V | 6.97 dB |
| load 2 kohm, VREF 0.78 V, LO common mode 0.98 V | 7.07 dB |
| load 2.5 kohm, VREF 0.78 V, LO common mode 0.97 V | 7.29 dB |
| chosen: load 2 kohm, VREF 0.79 V, LO common mode 1.01 V | 6.81 dB |

A lower LO common mode gains at ff_hot but takes the same voltage from the RF pair's Vds, which is why 1.01 V was kept. The 2.5 kohm load was not carried through the loop and corner checks, because the loop gain grows with the load and the quad current falls to about 0.1 mA per side at ss_cold.

## How the figures were made

The cells were drawn into a scratch folder (SCRATCH below) with `.venv/bin/python -m vanquad.views SCRATCH/design.toml --gds SCRATCH/views --netlists SCRATCH/views`, from a design file holding the sizes above. They passed drc, lvs and pex with `signoff run SCRATCH/cfg_spec.toml --only drc,lvs,pex`. You get the extracted figures with `signoff run SCRATCH/cfg_spec.toml --only spec` and the schematic ones with `signoff sim SCRATCH/cfg_spec.toml gilbert --schematic` and `signoff sim SCRATCH/cfg_spec.toml bleeder_loop --schematic`, run from the project's root. Now that the sizes are in `design/iq_downconverter.toml`, `signoff run signoff/iq_downconverter.toml` runs both benches on the committed cells. The scratch configuration held the cells and benches below and the stretch rows proposed in the next section.

```toml
include = "signoff/iq_downconverter.limits.toml"
name = "gilbert_spec"

[library]
cells = ["diff_pair", "switching_quad", "bleeder", "tail_mirror", "if_load", "bleeder_loop"]
layout = "SCRATCH/views/{cell}.gds"
schematic = "SCRATCH/views/{cell}.spice"
parasitics = "rc"
```

The spec run judged every proposed stretch row, met them all but `gilbert_least_headroom`, and failed only the binding rows, which have no iq bench yet. It noted that the operating point at ss_cold converged only through ngspice's transient fallback, in both benches. There, BIAS agreed with the sparse solver's operating point within 0.1 mV. It also noted six kit devices in each deck that are in no layout, which are the benches' coupling capacitors, bias resistors and replicas.

Both benches run with KLU and 1 Tohm from every node to ground. With the sparse solver a 30 ns gilbert run on the RC-extracted cells had not finished after 10 minutes, because of the tail mirror's RC network, and KLU alone found no operating point at ss_cold. KLU gave the same figures as the sparse solver on the schematic tail mirror.

## Run time and CI projection

One gilbert run at tt on the RC-extracted cells took 73.4 s of wall time on one thread, with two other simulations sharing the machine. Taking that as the lower bound for t, the 2-core CI projection of design review R3 is 13 + 28.5 x 1.22 = 48 minutes. The iq bench holds two cells and the polyphase, so its t will be larger, and two cells at this rate would take the projection past 60 minutes. The tail mirror's RC view dominates the run: with its `"c"` view a 30 ns run took 50 s against 111 s.

## Proposed entries for signoff/iq_downconverter.toml

```toml
[[bench]]
name = "gilbert"
deck = "benches/gilbert.sp"
post = "python3 benches/gilbert_headroom.py xpair xquad xtail xbleeder xloop"
minutes = 5

[[bench]]
name = "bleeder_loop"
deck = "benches/bleeder_loop.sp"
minutes = 2

[[spec]]
name = "gilbert_conversion_gain"
figure = "gilbert.conversion_gain_db"
min = 5.0
unit = "dB"
stretch = true
about = "one Gilbert cell: IF differential amplitude over RF differential amplitude at the RF pins, 0.5 V peak differential of LO at the quad gates"

[[spec]]
name = "gilbert_lo_if_isolation"
figure = "gilbert.lo_if_isolation_db"
min = 45.0
unit = "dB"
stretch = true
about = "one Gilbert cell: LO differential amplitude at the quad gates over the LO-frequency differential amplitude at the IF pair"

[[spec]]
name = "gilbert_supply_current"
figure = "gilbert.supply_current_ma"
max = 2.494
unit = "mA"
stretch = true
about = "one Gilbert cell: mean current from VDD over the last IF period, the loop's 6 uA IB and IBIAS excluded, so that with IB it stays within 2.5 mA"

[[spec]]
name = "gilbert_if_cm_error"
figure = "gilbert.if_cm_error_mv"
min = -20.0
max = 20.0
unit = "mV"
stretch = true
about = "one Gilbert cell: mean IF common mode over the last IF period less VREF"

[[spec]]
name = "gilbert_least_headroom"
figure = "gilbert.least_headroom_mv"
min = 50.0
unit = "mV"
stretch = true
about = "one Gilbert cell: least Vds - 2 ID / gm over every MOS device but the dummies, at the operating point with the LO at its crossing"

[[spec]]
name = "bleeder_loop_phase_margin"
figure = "bleeder_loop.phase_margin_deg"
min = 45.0
unit = "deg"
stretch = true
about = "common-mode loop of one Gilbert cell, broken at the replica gate"

[[spec]]
name = "bleeder_loop_if_cm_error"
figure = "bleeder_loop.if_cm_error_mv"
min = -20.0
max = 20.0
unit = "mV"
stretch = true
about = "IF common mode less VREF at the operating point with the LO at its crossing"
```

The rows name no `cell`, because the gilbert block has no layout yet. The bleeder_loop bench also prints `dc_gain_db` and `unity_gain_mhz`, and the gilbert bench prints the operating point (`bias_v`, `tail_v`, `source_v`, `lo_cm_v`, `rf_cm_v`), the amplitudes at the pins (`lo_gate_vpd`, `rf_pin_vpd`) and `if_phase_deg`, with no row. The current row's limit is 2.5 mA less IB, because the bench leaves IB out of `supply_current_ma`.

## Tests

`tests/test_gilbert.py` and `tests/test_bleeder_loop.py` build the six cells at the proposed sizes with the project's generators, from sizes written in the tests, and run ngspice directly with the corner and its parameters read from the locked limits file. Once the design file takes these sizes, the tests can read them from it. Both files ran in 69 s together: 41 tests passed and the gain hand check failed, as described above.

| File | What it checks |
|---|---|
| test_gilbert.py | the deck's structure, the Fourier sums on stand-in cells with known tones and phase, gain, isolation, current and CM cases 0.1 dB, 0.1 dB, 10 uA and 0.1 mV past their limits, a missing LO and a missing cell, the headroom script with the least device in both orders, cases 1 mV past 50 mV, dummies and resistors left out, and garbled, short or missing listings, and the R8 hand check |
| test_bleeder_loop.py | the deck's structure, the CM and phase margin with the bleeders 10 % narrow and wide at ss_cold and ff_hot, start-up from BIAS at VDD and at VSS at tt, the unity-gain hand check, and the measurement logic on a known two-pole loop, with phase margins 0.5 degree each side of 45, a loop of the wrong sign, an open loop and a missing cell |

## On the extracted Gilbert cell

The gilbert bench now drives the `gilbert` cell (`benches/gilbert.sp`), and `benches/gilbert_cells.sp` keeps the six separate cells with 25 fF on each common-source node, on the same sources, load and control block (`benches/gilbert_common.inc`). The RF common-mode replica takes IBIAS x 46 / 32 instead of 1/32 of the measured tail current, which moved the RF common mode by less than 1 mV on the same cells.

The first layout of the cell routed its supplies and its tail on single-via 0.38 um tracks. At the operating point the pieces of VDD then spread over 68 mV and those of TAIL over 95 mV, which put the tail output cascode at 0.17 V and the loop's steer in triode, and the cell gave 6.79, 7.27 and 5.88 dB at tt, ss_cold and ff_hot, with the IF common mode 28 and 61 mV off VREF at tt and ss_cold (CI run of commit 95fadd9). The routes that carry mA were then redrawn as wide plates with cut arrays, which brought the spread at tt to 3.7 mV on VDD, 1.2 mV on VSS and 5.8 mV on TAIL. SA and SB still spread by about 14 mV, of which about 8.5 mV lies inside the pair and the bleeder, whose drain buses are fed from their ends.

The figures below come from a scratch configuration that held the six cells and gilbert, built from `design/iq_downconverter.toml` at the working tree that became the commit with the wide routes, with `signoff run --only spec` (extracted) and `signoff sim gilbert --schematic`. The CI run of that commit, 678327d (`bash .ci/run` on a fresh clone, 4 min 16 s), gave the same extracted figures for the gilbert cell to the second decimal. Each entry gives the conversion gain, the LO-to-IF isolation, the IF common mode less VREF over the second IF period, and the least Vds - 2 ID / gm.

| View | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic gilbert cell | 10.68 dB, 103.1 dB, -1.0 mV, +3 mV | 11.65 dB, 96.6 dB, -7.4 mV, +25 mV | 9.65 dB, 105.9 dB, +10.8 mV, -51 mV |
| schematic, separate cells and 25 fF | 9.61 dB, 102.9 dB, -0.7 mV, +3 mV | 10.54 dB, 96.5 dB, -7.0 mV, +25 mV | 8.60 dB, 105.8 dB, +11.0 mV, -51 mV |
| extracted, separate cells and 25 fF | 7.72 dB, 93.7 dB, -1.5 mV, -14 mV | 8.57 dB, 90.5 dB, -9.0 mV, +7 mV | 6.75 dB, 95.3 dB, +10.3 mV, -54 mV |
| extracted gilbert cell, first routing | 6.79 dB, 77.4 dB, -28.1 mV, -98 mV | 7.27 dB, 77.4 dB, -61.3 mV, -160 mV | 5.88 dB, 77.3 dB, -8.6 mV, -116 mV |
| extracted gilbert cell, wide routes | 8.10 dB, 77.8 dB, -3.1 mV, -5.9 mV | 8.92 dB, 78.4 dB, -10.1 mV, +16.4 mV | 7.17 dB, 77.3 dB, +8.8 mV, -54.1 mV |

The extracted cell draws 2.404 to 2.445 mA with IB left out. Its gain at ff_hot, 7.17 dB, is 2.2 dB above the block's 5 dB limit and 0.4 dB above the separate extracted cells with their 25 fF allowance. Each common-source node carries 35.1 fF of wiring (SA 35.08 fF, SB 34.90 fF, 0.5 % apart), against the cells' own 31.8 fF and the 38 fF budget. The headroom still misses 50 mV, now set by the tail mirror's cascodes at tt and ff_hot and by the loop's steer at ss_cold (`vanquad:miss:gilbert_headroom`). The isolation of about 77 dB, down from 94 dB on the separate cells, goes with the quad halves carrying currents 0.73 % apart, from a sub-mV offset between SA and SB.

The gain hand check of design review R8 runs on the cell's schematic, without the 25 fF allowance. It gives 12.55 dB against the bench's 10.68 dB, a ratio of 1.241, inside the 25 % band by a small margin. The check passes because the smaller capacitance raises the bench's gain more than the hand value, not because the LO's loss at the common-source node is now modelled.

One extracted run at tt took 42.6 s of ngspice with two runs sharing the machine. The 2-core projection of design review R3 with t = 0.71 minutes is 13 + 28.5 x 0.71, about 33 minutes, as a lower bound for the iq bench, which will hold two cells and the polyphase.

## Shared tail reference

The two cells of the down-converter now share one tail reference, as design review R17 asks. Each cell's tail mirror holds two reference units in its rows, and the block joins the two cells' IBIAS and TG, so that four reference units and two resistors in parallel take the block's 50 uA. One cell on its own is fed 25 uA with TG on its own node, which is how every bench below runs it. Every unit is built of the same fingers, so that each finger carries 12.5 uA.

| Part | Before | Now |
|---|---|---|
| mirror output unit | 32 um / 1 um, 2 fingers | 32 um / 1 um, 4 fingers of 8 um |
| mirror reference unit | as the output unit, 1 unit | 8 um / 1 um, 1 finger, 2 units |
| cascode output unit | 96 um / 0.5 um, 3 fingers | 96 um / 0.5 um, 4 fingers of 24 um |
| cascode reference unit | as the output unit, 1 unit | 24 um / 0.5 um, 1 finger, 2 units |
| drawn ratio | 46 from 50 uA | 92 from 25 uA |
| rppd from IREF to B | 2500 ohm | 5000 ohm, 125 mV at 25 uA as before at 50 uA |
| tail_mirror outline | 179.3 um x 65.0 um, 11653.5 um2 | 312.6 um x 49.0 um, 15312 um2 |
| gilbert outline | 179.3 um x 161.5 um, 28962.5 um2 | 312.6 um x 145.5 um, 45485 um2 |

The mirror row of 8 um fingers at 1 um length is now the widest part of the cell, and it sets the width of the gilbert cell. The two reference units stand near the quarter points of each row, where the existing common-centroid pattern places them.

The tail mirror bench, extracted, against the figures of `runs/primitives.md` at commit 6df8045:

| Corner | Ratio | Ratio error | Least output voltage | Before |
|---|---|---|---|---|
| tt | 92.23 | +0.25 % | 0.220 V | 46.12, +0.27 %, 0.213 V |
| ss_cold | 91.95 | -0.05 % | 0.204 V | 45.97, -0.06 %, 0.195 V |
| ff_hot | 93.06 | +1.15 % | 0.238 V | 46.68, +1.47 %, 0.233 V |

The extracted gilbert cell, against the wide-routes row of the section On the extracted Gilbert cell (CI run of commit 678327d):

| Corner | Gain | LO-IF isolation | Current (IB excluded) | CM error | Least headroom | Before |
|---|---|---|---|---|---|---|
| tt | 8.10 dB | 79.0 dB | 2.415 mA | -3.9 mV | -13.3 mV, tail output cascode | 8.10 dB, 77.8 dB, -3.1 mV, -5.9 mV |
| ss_cold | 8.91 dB | 79.6 dB | 2.407 mA | -10.9 mV | +9.9 mV, tail output cascode | 8.92 dB, 78.4 dB, -10.1 mV, +16.4 mV |
| ff_hot | 7.15 dB | 78.6 dB | 2.438 mA | +8.0 mV | -44.3 mV, tail reference cascode | 7.17 dB, 77.3 dB, +8.8 mV, -54.1 mV |

The gain moved by at most 0.02 dB and the common mode by at most 0.8 mV, the current stays within the 2.404 to 2.445 mA drawn before, and the isolation rose by about 1.2 dB. The least headroom is still set by the tail mirror's cascodes. It fell by 7.4 mV at tt and by 6.5 mV at ss_cold, where the tail output cascode now comes below the loop's steer (16.5 mV), and rose by 9.8 mV at ff_hot. On the schematic at tt the cell gives 10.67 dB, 104.0 dB, -2.0 mV and -5.7 mV at the tail output cascode, against 10.68 dB, 103.1 dB, -1.0 mV and +3 mV before, so the drop at tt is in the schematic too and comes with the new devices rather than the layout. The operating point there puts the output cascode at 78 mV of Vds against 84 mV of 2 ID / gm. The common-mode loop bench gives 57.7, 54.2 and 61.2 degrees of phase margin and -1.7, -8.9 and +10.3 mV at tt, ss_cold and ff_hot.

The wiring report from the same extraction gives SA 35.08 fF and SB 34.90 fF on the gilbert cell, as before, within the 38 fF budget. The tail mirror carries 1752.5 fF of wiring (1572.2 fF before) and the gilbert cell 2245.2 fF (2062.7 fF). `runs/parasitics.md` is left at its CI run.

The extracted gilbert cell now holds 10,201 wiring resistors. Its tt deck took 95.7 s of ngspice on one thread with no other simulation of this worktree running, against 42.6 s before with two runs sharing the machine. With t = 1.6 minutes, the 2-core projection of design review R3 is 13 + 28.5 x 1.6, about 58 minutes, so the iq bench, which holds two cells and the polyphase, would pass 60 minutes unless the tail mirror's RC network is made leaner.

The figures come from the working tree at commit cc0cdd4, in which only documents and pictures differed. The cells were built with `make views` and passed `make rules` and `signoff run signoff/iq_downconverter.toml --only drc,lvs,pex,rebuilt` for all 19 cells, and `--only faults` for its four faults. The benches ran with `signoff sim signoff/iq_downconverter.toml BENCH --corner CORNER` for the tail_mirror, gilbert and bleeder_loop benches at tt, ss_cold and ff_hot, and `signoff sim signoff/iq_downconverter.toml gilbert --corner tt --schematic`. The least device at each corner was read from the saved `gilbert_devices.txt` with the functions of `benches/gilbert_headroom.py`. The wiring figures come from `python -m vanquad.parasitics signoff/iq_downconverter.toml --out` a scratch file, and the run time from `ngspice -b run.sp` in a copy of the tt run folder.
