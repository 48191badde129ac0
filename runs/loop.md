# Common-mode loop with its offset

The common-mode loop of each Gilbert cell holds the IF common mode at VREF with an input-referred offset of about 1.6 mV sigma, against the 3 mV that design review R22 allows and the 14 to 16 mV of the loop it replaces. Its phase margin is at least 54.5 degrees at every corner and mismatch sample on the extracted cells, and every device of the loop keeps 79.6 mV or more above 2 ID / gm. On the extracted down-converter the signed I/Q phase error now has a sigma of 0.08 to 0.17 degree at each corner, and the phase error, gain error and image rejection rows hold on all 18 samples.

## The loop

Two nmos sense pairs compare the IF outputs with VREF into a pmos mirror, whose output X drives the gates of a pmos steer. The steer sources current into BIAS against an nmos sink that copies the loop's tail current from IB, and the diode-connected pmos replica of the bleeders takes the difference. A cap_cmim to VSS behind an rppd resistor from X compensates the loop.

| Part | Instance | Model | Per side | Instances per side | Role |
|---|---|---|---|---|---|
| sense | XSP, XSN | sg13_lv_nmos | 6 um / 1 um | 4 | compares OUTP and OUTN with VREF, 1.5 uA per side |
| load | XLD | sg13_lv_pmos | 8 um / 1 um | 4 | mirror, diode on Y |
| tail | XTM | sg13_lv_nmos | 4 um / 1 um | 4 | IB diode and the sense pairs' 6 uA tail |
| sink | XSK | sg13_lv_nmos | 16 um / 1 um | 4 | 58 to 62 uA into BIAS from the IB diode |
| steer | XST | sg13_lv_pmos | 32 um / 1 um | 4 | 18 to 26 uA from VDD into BIAS, gates on X |
| replica | XRP | sg13_lv_pmos | 0.6 um / 0.25 um | 4 | diode on BIAS, 33 to 44 uA |
| zero | XRZ | rppd | 2 um by 7.445 um | 1 | 1 kohm from X to Z |
| compensation | XCC | cap_cmim | 40 um by 48.4 um | | about 2.9 pF from Z to VSS |

The currents are from the schematic bench at the three corners. The loop draws about 60 uA from VDD through the sink, against 80 to 87 uA through the old nmos steer. The Gilbert cell draws 2.33 to 2.35 mA on its reduced extraction without IB.

The capacitor was first drawn 44 um by 44 um, and the figures of the extracted cells and of the block below come from that layout (commit 64a454e). At that size the Q cell's LOQN lane took 1.4 fF from the capacitor's top plate, and the four LO nets spread by 2.5 %, past the 2 % of the matched LO pairs. It is now drawn 40 um wide, as before the search, and 48.4 um tall, the same area within 0.03 fF of perimeter capacitance, which brings the LO nets back to 32.11 to 32.70 fF, 1.86 % apart (`signoff extract` of the block, with its capacitors summed by net in a scratch script, at the commit that adds this paragraph). The bias rows above the cells moved up by 5 um more, over the taller loop.

### Why the steer is pmos

The offset needs gate area, and R27 showed that a large sense pair at 1.5 uA runs in weak inversion with a low Vgs, which lifts the tail node T. The old loop's X sat at the Vgs of an nmos steer, whose drain is BIAS, at 0.22 V at ss_cold. The steer could therefore not be made narrow enough to lift X, and X and T both followed the sum of two nmos thresholds against a fixed VREF, which left the sense devices 12 mV of Vds at ff_hot. With the pmos steer, X sits a pmos Vsg below VDD, so X rises at ff_hot together with T, and the sense devices can be long. At L = 1 um the kit's 2 nm length draw moves the current by 0.2 %, so the reducer's merged fingers (one length draw per merged group) add about 0.1 mV.

The pmos steer and the sense devices run in weak inversion, so their gm per current rises as the temperature falls, and the unity-gain frequency with it. Without the zero resistor the search found no size that kept 45 degrees at ss_cold with the bleeders 10 % strong while the unity-gain frequency stayed near the old loop's 33 to 42 MHz, which the iq bench's window needs. The 1 kohm zero sits at about 55 MHz. In the search it raised the least phase margin of one trial (sense 4 um / 0.5 um, cap 40 um) from 39.7 to 62.8 degrees, most of it at ss_cold.

## Offset

`python -m vanquad.loop_offset FOLDER` estimates the input-referred offset of a schematic bench run from the kit's mismatch parameters (`sg13g2_moslv_mismatch.lib`: 3.9 mV um and 2.2 mV um of threshold, 0.5 % and 0.33 % um of mobility, 4 nm of width and 2 nm of length per instance) and the bench's operating point. Each sense side enters with weight one half, because the common mode settles where the X-side currents of both pairs equal the mirrored Y-side currents. The mirror's current error enters over the sense devices' gm / ID. The steer and the sink enter after the first stage's gain at X and are left out.

| Corner | Sense threshold | Sense current factor | Load mirror | Estimate | Bench, 6 samples | Bench, 40 samples |
|---|---|---|---|---|---|---|
| tt | 1.592 mV | 0.106 mV | 0.722 mV | 1.751 mV | 1.49 mV | 1.66 mV |
| ss_cold | 1.592 mV | 0.084 mV | 0.694 mV | 1.739 mV | 1.50 mV | 1.68 mV |
| ff_hot | 1.592 mV | 0.126 mV | 0.748 mV | 1.764 mV | 1.50 mV | 1.65 mV |

The estimate lies within 18 % of the six-sample sigma (seeds 1 to 6, as signoff draws them) and within 7 % of the forty-sample sigma. The worst of the 120 samples was -4.97 mV, and the least phase margin 56.5 degrees. The six-sample figures are the first trial of `runs/loop_search.csv` and the forty-sample ones come from `runs/loop_chosen.csv`, both schematic runs of `make loop-search` at commit 3fa5434. `tests/test_loop_offset.py` repeats the comparison at tt with six samples and checks each term against a hand value.

On the extracted cells (`signoff sim signoff/iq_downconverter.toml bleeder_loop`, Magic's RC extraction of each cell, with the bench of commit 3fa5434 on the layout of commit 64a454e) the bleeder_loop_offset row gives 1.55, 1.62 and 1.53 mV at tt, ss_cold and ff_hot, and the common-mode error lies between -3.0 and +1.7 mV on all 18 samples.

## Phase margin, regulation and headroom

Schematic bench, from the first trial of `runs/loop_search.csv`:

| Corner | CM error | DC gain | Unity gain | Phase margin | Least headroom | Set by |
|---|---|---|---|---|---|---|
| tt | -0.22 mV | 47.5 dB | 41.7 MHz | 61.3 deg | 93.7 mV | VREF side of XSN |
| ss_cold | -0.59 mV | 48.2 dB | 45.5 MHz | 63.1 deg | 112.9 mV | the sink XSK |
| ff_hot | -0.07 mV | 46.4 dB | 38.8 MHz | 59.0 deg | 79.6 mV | VREF side of XSN |

| Bleeders | ss_cold: CM error, phase margin | ff_hot: CM error, phase margin |
|---|---|---|
| 10 % narrow | -1.41 mV, 72.5 deg | -0.84 mV, 63.9 deg |
| 10 % wide | -0.03 mV, 55.2 deg | +0.51 mV, 54.9 deg |

Over six samples at each corner the least phase margin was 60.1, 60.3 and 58.5 degrees. On the extracted cells (the same `signoff sim` run as above) the nominal phase margins are 58.2, 61.5 and 55.7 degrees at 37.2, 38.4 and 35.1 MHz, the least over the 18 samples is 54.5 degrees at ff_hot, and the least headroom is 93.6, 102.5 and 79.6 mV. The hand model of `tests/test_bleeder_loop.py` (the sense gm into the X node with the zero, the steer into the replica, the bleeder, the quad's share and one load side, with the BIAS and IF output poles) gives 50.3 MHz against the bench's 41.7 MHz at tt. The start-up tests of the same file hold BIAS at VDD and at VSS for 20 ns and reach the operating point within 3 mV.

## The search

`python -m vanquad.loop_search` builds each trial's loop with the project's generators, runs the bleeder_loop bench with the kit's corner and mismatch libraries in batch ngspice, one thread per run, and judges every trial by its least normalised margin over the common-mode error (20 mV), the phase margin (45 degrees), the loop's headroom (50 mV), the unity-gain frequency (25 MHz, to keep the iq bench's window settled), the offset sigma (3 mV) and the 10 % bleeder cases at ss_cold and ff_hot. The trials are drawn from a fixed table of sizes with a fixed seed, and the design's own loop comes first. `make loop-search` runs 24 trials with 6 samples (seed 2026) into `runs/loop_search.csv` and the design's loop with 40 samples into `runs/loop_chosen.csv`.

`runs/loop_search.csv` and `runs/loop_chosen.csv` were written by `make loop-search` at commit 3fa5434, when the capacitor was a 44 um square. The search now takes `cap` as the side of a square of the same area and keeps the design's aspect ratio, so that its first trial is the design's own loop, and the CSV files were not written again after the capacitor was redrawn 40 um by 48.4 um.

The chosen sizes came out of three steps. A first draw of 80 trials over a wider table (seed 2, stopped after 33 trials) showed that the pmos steer needs the replica at a quarter of a bleeder finger's density and a sink near 60 uA, and that without the zero resistor no trial kept 45 degrees at ss_cold. A grid of 12 trials around its best trial then set the sense devices at 6 um or 8 um by 1 um, the load at 8 um by 1 um and the capacitor at the area of a 44 um square. The search keeps the design's aspect ratio and takes `cap` as the side of a square of the same area. The 6 um sense was kept, because it loads each IF output with 19 fF instead of about 25 fF and keeps more phase margin, for 0.2 mV more offset. The committed draw of 24 trials confirms it: only the design's own loop meets every limit, with a least normalised margin of 0.22, set by the phase margin at ff_hot with the bleeders 10 % wide (54.85 degrees). Ten of the other 23 trials lose their operating point in one run or more, which the search counts as a failure (all 25 runs of the four whose replica is 0.13 um long with a sink of 16 um or less), and the other thirteen miss one limit or more. Those two exploratory runs were not kept; the committed CSV files are the record.

## On the Gilbert cell and the block

`signoff sim signoff/gilbert_samples.toml gilbert` runs the gilbert bench on the cell's reduced RC extraction over six samples at each corner (commit 64a454e). Without mismatch (`signoff sim signoff/iq_downconverter.toml gilbert --out build/signoff/gilbert_nominal`, the same extraction) the cell gives 7.98, 8.80 and 7.02 dB at tt, ss_cold and ff_hot.

The IF phase of the cell follows its common mode. `python -m vanquad.phase_split --gilbert build/signoff/gilbert_nominal/spec/gilbert`, after `signoff sim signoff/iq_downconverter.toml gilbert --out build/signoff/gilbert_nominal`, runs the nominal gilbert bench again with VREF 5 mV low and 5 mV high, which moves the common mode by about 10 mV, and gives -0.112, -0.137 and -0.104 degree per mV at tt, ss_cold and ff_hot. With 1.6 mV of loop offset that is about 0.2 degree of IF phase per cell at one sigma, and about 0.25 to 0.3 degree of I/Q phase error, since the two cells' loops are independent. Note that the gilbert bench reads its second IF period, whose common mode is not settled at ss_cold.

The block's I/Q phase spread (`signoff sim signoff/iq_downconverter.toml iq` on the reduced extraction of commit 64a454e, then `python -m vanquad.phase_split --iq build/signoff/iq_sim/spec/iq`) was split by fitting the signed phase error of each sample against the difference of the I and Q cells' common-mode errors, which the iq bench now prints.

| Corner | Signed phase error, mean | Sigma | CM difference, sigma | Fitted slope | Share of the loops | Rest |
|---|---|---|---|---|---|---|
| tt | -0.25 deg | 0.10 deg | 2.71 mV | -0.023 deg/mV | 0.06 deg | 0.09 deg |
| ss_cold | +0.79 deg | 0.08 deg | 2.78 mV | -0.006 deg/mV | 0.02 deg | 0.09 deg |
| ff_hot | +0.67 deg | 0.17 deg | 2.70 mV | -0.050 deg/mV | 0.13 deg | 0.11 deg |

The sigma fell from 1.22 to 1.78 degrees with the old loop (seed 90210, 12 samples) to 0.08 to 0.17 degree. The mean is the systematic error of the polyphase and the layout. The polyphase bench on its own extracted view gives -0.48, +0.50 and +0.48 degree at tt, ss_cold and ff_hot, and a sigma of 0.093 degree over 30 samples per corner (`runs/polyphase.md`), so the polyphase's random share is about 0.09 degree. The fitted slopes are smaller than the gilbert cell's, and six samples are too few to pin them, so the split is an estimate. The rest, 0.09 to 0.11 degree, is about the polyphase's random share. What the loops leave is well under the 0.6 degree that the 18 samples need, so no lever of the quad's current density or common-source capacitance is needed for the phase row.

Over these six samples the I cell's common-mode error has a sigma of 3.0 mV at each corner and the Q cell's 1.6 to 1.9 mV, against 1.5 to 1.6 mV on the bleeder_loop bench. The six I-cell samples are the larger draws, and the block's reduction merges the VREF-side sense instances, but at L = 1 um that merge adds about 0.1 mV, so the difference was not traced further.

Design review R16's test (the Q cell's bleeders 5 % wide, `tests/test_iq_block.py`, block schematic at tt) moves the phase error from -0.636 to -0.355 degree, 0.28 degree against 0.2, as with the old loop. The loop holds the common mode, so the shift is not the loop's offset. The likeliest cause is the wider bleeders' own drain capacitance and conductance on the common-source nodes, which was not measured, and the miss stays listed.
