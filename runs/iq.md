# I/Q down-converter

The down-converter is laid out and signed off on its reduced RC extraction (`runs/extraction.md`). With the re-centred common-mode loop (`runs/loop.md`), its six binding rows were judged by `signoff sim signoff/iq_downconverter.toml iq` on the reduced extraction of commit 64a454e, at tt, ss_cold and ff_hot with six fixed-seed mismatch samples each, the same draw that `signoff run` makes. The phase error, the gain error, the image rejection, the LO-to-IF isolation and the core current are met on all 18 samples. The conversion gain still misses at ff_hot, because the gates get too little of both signals (design review R23 and R25).

## Extracted block with the re-centred loop

| Corner | Gain | Phase error | Gain error | IRR | LO-to-IF isolation | Core current |
|---|---|---|---|---|---|---|
| tt | 5.64 to 5.71 dB | 0.11 to 0.39 deg | 0.018 to 0.091 dB | 45.0 to 50.2 dB | 57.4 to 69.0 dB | 4.653 to 4.736 mA |
| ss_cold | 6.90 to 6.98 dB | 0.69 to 0.94 deg | 0.001 to 0.083 dB | 40.8 to 44.0 dB | 56.2 to 69.2 dB | 4.626 to 4.730 mA |
| ff_hot | 4.22 to 4.29 dB | 0.47 to 0.85 deg | 0.031 to 0.085 dB | 41.4 to 46.9 dB | 57.9 to 69.5 dB | 4.710 to 4.779 mA |
| limit | at least 5.0 dB | at most 2.0 deg | at most 0.3 dB | at least 35.0 dB | at least 45.0 dB | at most 5.0 mA |

The quad gates get 0.356 to 0.362 V peak differential of LO, as before. The largest core current, 4.779 mA at ff_hot, is 42 uA below the old loop's 4.821 mA, because each loop's sink carries about 60 uA where the old steer carried 80 to 87 uA.

The signed phase error has a sigma of 0.10, 0.08 and 0.17 degree at tt, ss_cold and ff_hot, against 1.22 to 1.78 degrees with the old loop (seed 90210, 12 samples). `runs/loop.md` splits it into the loops' share and the rest.

| Stretch row | Limit | 18 samples | Verdict |
|---|---|---|---|
| iq_settle_phase | at most 0.1 deg | 0.002 to 0.163 deg | missed at tt samples 1 and 2 (0.125, 0.107) and ss_cold samples 1 and 6 (0.134, 0.163) |
| iq_settle_gain | at most 0.05 dB | 0.000 to 0.032 dB | met |
| iq_bias_headroom | at least 50 mV | 53.1 to 88.0 mV | met |
| iq_tail_headroom | at least 50 mV, ss_cold | -40.1 to -35.1 mV | missed, `vanquad:miss:gilbert_headroom` |

The settle row misses on four samples. A scratch run of ss_cold sample 6 over eight periods (its signoff run folder's deck with `periods = 8`, each period's I and Q phasors taken by a discrete Fourier sum in Python) gave I/Q phase errors of 0.695, 0.954, 0.791, 0.859, 0.846, 0.844 and 0.845 degree in periods 2 to 8, so the start rings for about one IF period longer than the bench's four. The common mode of each cell overshoots by 9 to 11 mV in the second period and is within 0.6 mV of its final value by the fourth. The miss is listed as `vanquad:miss:iq_settle`. Five periods would pass this sample, at about a quarter more time per transient, which the 2-core CI time does not leave (`vanquad:miss:ci_two_cores`).

The fault `polyphase_cap_cut` can now be caught, because the image_rejection row passes without it. The commit's CI run judges it.

## Extracted block with the old loop

The figures of this section and of the sections below that name an older commit come from the loop with 0.6 um / 0.13 um sense devices. The six binding rows were judged by `signoff run signoff/iq_downconverter.toml` at tt, ss_cold and ff_hot with six fixed-seed mismatch samples each, in `bash .ci/run` on a fresh clone of commit 5ccd773 on this machine. LO-to-IF isolation and core current were met on all 18 samples. The conversion gain missed at ff_hot, the gain error on 2 samples, and the phase error and the image rejection on 8 and 10 of 18 samples.


| Corner | Gain | Phase error | Gain error | IRR | LO-to-IF isolation | Core current |
|---|---|---|---|---|---|---|
| tt | 5.61 to 5.74 dB | 0.95 to 3.12 deg | 0.076 to 0.318 dB | 30.4 to 38.2 dB | 52.0 to 65.2 dB | 4.606 to 4.757 mA |
| ss_cold | 6.88 to 7.07 dB | 0.40 to 3.27 deg | 0.141 to 0.369 dB | 29.0 to 41.1 dB | 51.7 to 68.2 dB | 4.545 to 4.726 mA |
| ff_hot | 4.19 to 4.28 dB | 0.41 to 4.49 deg | 0.009 to 0.171 dB | 27.9 to 48.8 dB | 52.4 to 66.4 dB | 4.689 to 4.821 mA |
| limit | at least 5.0 dB | at most 2.0 deg | at most 0.3 dB | at least 35.0 dB | at least 45.0 dB | at most 5.0 mA |

The reducer merges fingers that share all four nodes, and a merged group draws its mismatch once, so a change of the collapsed nets draws other samples. The reduction of commit a9d7a00, which kept the wiring of the coupler common modes, gave 0.17 to 2.94 degrees of phase error, 0.017 to 0.277 dB of gain error and 30.9 to 45.2 dB of IRR on its 18 samples, with the same gain to 0.04 dB. The two draws together show how far the I/Q balance spreads under mismatch.

The window settled within 0.107 degree and 0.037 dB (the phase past its stretch limit of 0.1 degree on one ss_cold sample), the bias network kept at least 53 mV of headroom, and the tail mirrors' least headroom at ss_cold was -41 to -34 mV, as on the schematic. Without mismatch (`signoff sim iq --samples 0` at each corner, a9d7a00) the gain was 5.82, 7.16 and 4.32 dB and the phase error 0.29, 0.77 and 0.64 degree at tt, ss_cold and ff_hot.

The gain is about 4.6 dB below the schematic's at every corner, for two reasons that AC decks on the reduced extraction at tt separate. The quad gates get 0.37 V peak differential of LO, against 0.56 V on the schematic and 0.44 V in the polyphase bench, because the LO coupler stands in front of the polyphase's low input impedance. The pair gates get 0.73 of the RF differential at the pins, against 0.92 on the schematic. Magic's extraction reduces each RF line to a star whose branches to the pair gates are 200 to 490 ohm, and with those resistors shorted the gates get 0.90 (design review R23 to R25). The phase error, the gain error and the image rejection miss more often than on the schematic, by the same mechanism as there (R22), with the lower LO amplitude at the gates.

The four LO nets carry 32.09 to 32.64 fF, within 1.7 % of each other, of which 17.2 fF at most is the block's routing (the rest is the polyphase's output and the Gilbert cell's gate wiring). The polyphase bench now allows 18 fF for the route, and its figures were renewed in `runs/polyphase.md`. The RF nets carry 69.8 and 70.4 fF. The LO input nets are less even, 46.2 fF on LOCP and 50.3 fF on LOCN, because LOCN runs round the polyphase to IN3 and IN4. These figures come from `signoff extract` and the parasitics reader on the same tree.

## Fault

The fault `polyphase_cap_cut` leaves phase 1's second-stage capacitor out of the layout and the netlist. On the reduced extraction with the old loop it gave phase errors of 2.9 to 10.5 degrees and an image rejection of 20.5 to 31.3 dB on all 18 samples, against 30.9 to 45.2 dB without it. Signoff could not count it as caught while the image_rejection row missed without the fault.

## Run time and CI projection

| Item | Time |
|---|---|
| one iq transient on the reduced extraction of the block, tt, `ngspice -b` on one core beside one other run (832924a) | 64 to 79 s |
| one iq transient on Magic's full RC extraction of the block, tt | more than 10 minutes (`signoff sim` timed out) |
| `signoff run` on 8 cores (a9d7a00), of which spec 413 s and faults 1542 s | 32 min 37 s |
| the fault polyphase_cap_cut, whose 18 iq runs signoff runs one after another | about 25 minutes |

On 2 cores the test suite takes about 15 minutes (14.5 minutes measured pinned to two cores before the layout), the views, rules and reductions about 4, the drc, lvs and pex of 36 cells about 6, the spec check about 16 (18 iq runs of about 70 s two at a time, with the other benches), the fault about 27 with its rebuild, and the parasitics report 1. That is about 69 minutes against 60, with the fault's serial runs the largest part. The architecture's 13 + 28.5 t minutes gives 46 to 51 minutes at t = 64 to 79 s, but its 13 minutes were measured before the block had a layout and a reduction step. The levers measured on the block are in `runs/extraction.md`: the ones that would bring the transient under 45 s move the gain by 0.12 dB or more, and fewer IF periods fail the settle rows, so the time stands as a listed miss (`vanquad:miss:ci_two_cores`). The time of `bash .ci/run` on this machine is given in the closing report of this change.

## The schematic

The sections below were written when the block was a schematic. Unless a section says otherwise, their figures come from `signoff run signoff/iq_downconverter.toml --only spec` on the working tree of commit 26d690e (the iq bench as committed at 0c1a6f9, with the headroom figures added to its post script), on this 8-core machine, with every binding row judged on the schematic.

## Figures at each corner on the schematic

| Corner | Gain | Phase error | Gain error | IRR | LO-to-IF isolation | Core current |
|---|---|---|---|---|---|---|
| tt | 10.43 to 10.52 dB | 0.08 to 2.70 deg | 0.001 to 0.053 dB | 32.6 to 63.4 dB | 54.8 to 61.8 dB | 4.696 to 4.785 mA |
| ss_cold | 11.85 to 11.98 dB | 0.01 to 1.55 deg | 0.028 to 0.105 dB | 36.6 to 51.8 dB | 55.4 to 63.6 dB | 4.661 to 4.771 mA |
| ff_hot | 8.80 to 8.91 dB | 0.07 to 2.77 deg | 0.005 to 0.073 dB | 32.3 to 63.2 dB | 54.7 to 63.3 dB | 4.765 to 4.840 mA |
| limit | at least 5.0 dB | at most 2.0 deg | at most 0.3 dB | at least 35.0 dB | at least 45.0 dB | at most 5.0 mA |

Without mismatch the same bench gave a phase error of -0.64 degree at tt, and the isolation is then that of a matched block (119 dB), so every isolation figure above is set by mismatch.

The bias network's levels over the six samples of each corner are given below.

| Corner | RF common mode | LO common mode | VREF | Tail node | LO at the I gates |
|---|---|---|---|---|---|
| tt | 0.903 to 0.911 V | 1.027 to 1.035 V | 0.791 to 0.792 V | 0.245 to 0.252 V | 0.560 to 0.562 V |
| ss_cold | 0.932 to 0.939 V | 1.047 to 1.052 V | 0.791 to 0.792 V | 0.200 to 0.207 V | 0.561 to 0.563 V |
| ff_hot | 0.875 to 0.883 V | 0.994 to 1.009 V | 0.791 to 0.792 V | 0.293 to 0.300 V | 0.560 to 0.562 V |

## Core-current budget

The tail mirror of each cell was cut from 46 to 45 output units (2.25 mA), because with 46 units one of the six ff_hot samples drew 4.990 mA (`signoff sim signoff/iq_downconverter.toml iq --corner ff_hot` on the working tree before the cut). The shared reference moves both tails together, and its spread over six ff_hot samples was 75 uA.

| Part | tt, no mismatch | Source |
|---|---|---|
| two gilbert cells, IB left out | 4.737 mA | the gilbert bench at the block's bias, `tests/test_iq_block.py` |
| bias network with both IB | 32.7 uA | the block's current less its cells' |
| core current | 4.770 mA | the iq bench |
| worst of six ff_hot samples | 4.840 mA | the core_current row |
| margin to 5.0 mA at ff_hot | 160 uA | |

The block's core current equals the gilbert bench's two cells plus the bias network within 0.02 %.

## Headroom

The least Vds - 2 ID / gm at the operating point over the six samples of each corner:

| Corner | Bias network, the LO feed aside | Tail mirrors | LO feed |
|---|---|---|---|
| tt | 66.6 to 72.0 mV, the sink's mirror device | -18.3 to -11.5 mV, output cascode | -109 to -93 mV |
| ss_cold | 79.1 to 84.5 mV, the sink's mirror device | -43.1 to -35.7 mV, output cascode | -113 to -101 mV |
| ff_hot | 53.5 to 58.8 mV, the sink's mirror device | -43.9 to -42.3 mV, reference cascode | -90 to -67 mV |

The LO feed runs in triode by design: it is the element that runs out of headroom below VDD and holds the LO common mode there. The tail mirrors miss 50 mV by the same margins as the gilbert cell on its own (`vanquad:miss:gilbert_headroom`).

## Settling and bench length

The bench runs four IF periods (40 ns) at an 8 ps step and compares the last two. Over the 18 schematic samples the phase error moved by at most 0.053 degree and the gain by at most 0.017 dB between them, both at ss_cold, against 0.1 degree and 0.05 dB.

The same bench was run by hand on a block built from the design file's RC-extracted cells (gilbert, polyphase and every bias cell, extracted by `signoff run signoff/iq_downconverter.toml --only pex` at 26d690e's working tree, with no routing between them), two runs in parallel with the repository's deck runner. It gave 8.04 dB and 9.44 dB at tt and ss_cold, a phase error of -0.51 and +0.57 degree, and settled within 0.051 degree and 0.010 dB at tt and 0.031 degree and 0.014 dB at ss_cold. No mismatch samples were run on the extracted cells. The two runs took 273 s of wall time together.

## Run time and CI projection

| Item | Time |
|---|---|
| one iq run on the schematic, three in parallel | about 33 s |
| one iq run on the extracted cells, two in parallel | about 270 s |
| `signoff run --only spec` on 8 cores | 196 s |
| `bash .ci/run` on a fresh clone, pinned to two cores with `taskset -c 0,1` (commit 08bf09b) | 1049 s to the parasitics step, which then failed on the schematic-only block and was mended in 0c1a6f9 |

With the rows judged on the schematic, CI on two cores takes about 18 minutes, of which the spec check takes 612 s. The design review R3 projection of 13 + 28.5 t minutes for t minutes per extracted iq transient gives 141 minutes at t = 4.5, so the extracted block needs a transient about five times faster before its rows can run in CI. The extracted gilbert cell alone now carries 10,008 resistors, most of them on the wider tail mirror.

## Loop offset

At commit 36c142b, with 0.6 um / 0.13 um sense devices, `signoff sim signoff/iq_downconverter.toml bleeder_loop --corner C` gave an IF common-mode error of -25.9 to +12.7 mV at tt, -32.2 to +7.0 mV at ss_cold and -13.6 to +25.5 mV at ff_hot, a sigma of 14.9, 14.4 and 15.6 mV. The re-centred loop gives 1.53 to 1.62 mV (`runs/loop.md`).

## Cross-checks

All at tt on the schematic, in `tests/test_iq_block.py`.

| Check | Result |
|---|---|
| gain against the gilbert bench at the block's gate amplitude (0.561 V) and common modes | 10.50 dB against 10.96 dB, within 0.5 dB |
| core current against the cells' and the bias network's | 4.7703 mA against 4.7366 + 0.0327 mA |
| Q cell's LO pins exchanged | the post script fails with Q leading I, phase error over 170 degrees |
| direct IRR of `benches/irr_direct_block.sp` against the computed IRR | 44.25 dB against 45.92 dB, 1.67 dB apart (listed miss) |
| the same with both Q gates loaded by a 2.6 um cap_cmim | 26.56 dB against 28.55 dB at 4.3 degrees of phase error (listed miss) |
| Q cell's bleeders drawn 5 % wide (design review R16) | phase error -0.645 to -0.351 degree, 0.29 degree of shift against 0.2 (listed miss) |
| LO-frequency tone read back on the I pair and on the Q pair, worse pair reported | on a stand-in block in `tests/test_iq_bench.py` |

The direct IRR sits 1.7 to 2.0 dB below the computed one whether the I/Q error is the block's own 0.6 degree or a 4.3 degree skew of the Q LO. The image run's I/Q phase error is about 1.2 times the RF run's (0.70 against 0.58 degree without skew), so the error-sequence analysis of the RF run overstates the rejection that ideal recombination gives. The specification defines its image_rejection row by that analysis, so the row's figure is as the specification asks, but the two ways of measuring do not agree within 1 dB on this block. One account consistent with a ratio that does not depend on the size of the error is the RF current that the LO's second harmonic at the common-source node turns into image-frequency current (about 12 % in the gilbert bench's probe, `runs/gilbert.md`), which adds to one sideband's error and takes from the other's. That account was not tested here.
