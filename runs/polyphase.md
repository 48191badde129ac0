# LO polyphase and the error-sequence cross-check

The LO polyphase is two RC-CR stages of rppd and cap_cmim, 300 ohm with 108.2 fF and then 500 ohm with 48.6 fF per phase, with poles near 4.9 GHz and 6.5 GHz. In each stage the resistor of phase k runs from input k to output k and the capacitor from input k+1 to output k, which makes OUT2 lag OUT1. The I quad therefore takes LOP from OUT1 and LON from OUT3, and the Q quad LOP from OUT4 and LON from OUT2, so that the Q gates lead the I gates by 90 degrees and IFIP-IFIN leads IFQP-IFQN for RF above LO.

The figures below come from a scratch configuration that listed the polyphase, its one-stage and three-stage variants and the quad, built from the working tree that became the commit adding the polyphase, with `signoff run --only drc,lvs,pex`, `signoff run --only spec` and `signoff sim polyphase --schematic`. The CI run of that commit, 6df8045 (`bash .ci/run` on a fresh clone, 4 min 49 s), gave the same extracted bench figures to the third decimal.

## Bench

`benches/polyphase.sp` drives LOP and LON at `lo_amplitude` through `source_resistance` into IN1 = IN2 and IN3 = IN4, loads each output with one quad's LOP or LON (two switch gates, with the quad biased as in the gilbert bench) and 18 fF for the block's routing, and runs an AC analysis at the DC operating point. The routing allowance was 10 fF until the block's layout gave each route 17.2 fF (runs/parasitics.md); the gate amplitudes below are from `signoff sim polyphase` with 18 fF, on the working tree that added the layout, and the balance figures did not move, because the load is the same on every output.

| Corner | View | LO at the gates (V peak differential) | I/Q gain error (dB) | I/Q phase error (deg) | IRR (dB) |
|---|---|---|---|---|---|
| tt | extracted | 0.4430 | +0.022 | -0.475 | 47.26 |
| ss_cold | extracted | 0.4436 | -0.011 | +0.495 | 47.20 |
| ff_hot | extracted | 0.4408 | +0.052 | +0.484 | 45.73 |
| tt | schematic | 0.5160 | +0.0002 | -0.592 | 45.74 |
| ss_cold | schematic | 0.5198 | +0.0016 | +0.167 | 56.73 |
| ff_hot | schematic | 0.5086 | -0.0011 | +0.659 | 44.81 |

The values were centred on the extracted view. In a symmetric polyphase driven this way the gain error is zero and the phase error is 2 atan of the product of (1 - w R C) / (1 + w R C) over the stages, whatever the symmetric load, so with the RC spread between bcs and wcs (0.822 and 1.196 times typical) two stages cannot do better than about 0.5 degree at the extremes. Without the routing allowance the gates get 0.503 to 0.508 V. The gilbert bench assumes 0.50 V, which is somewhat optimistic (`vanquad:miss:lo_gate_amplitude`).

With 30 mismatch samples per corner on the extracted view, the phase error had a sigma of 0.093 degree (worst sample 0.737 degree at ss_cold), the gain error a sigma of 0.01 dB, and IRR stayed at 43.6 dB or more.

## Hand calculation and capacitor cuts

`tests/test_polyphase.py` solves the RC-CR network's nodal equations with complex numbers, for one stage and for two, with ideal 30 fF gate loads and the bench's routing allowance (10 fF when these figures were taken), and compares them with ngspice on the schematic netlist at 5.6 GHz. The hand model includes the rppd model's end capacitance (90 aF/um2 and 25 aF/um), without which the two-stage amplitude was 0.235 dB off. Two stages agreed within 0.006 dB and 0.002 degree, and one stage within 0.006 dB and 0.28 degree, against bounds of 0.2 dB and 0.5 degree.

Each single cut of a second-stage capacitor (design review R2) on the schematic gives the IRR below in dB, against 45.7, 56.7 and 44.8 dB uncut at tt, ss_cold and ff_hot.

| Cut | tt | ss_cold | ff_hot |
|---|---|---|---|
| C2_1 | 17.1 | 15.7 | 20.0 |
| C2_2 | 19.7 | 20.5 | 18.3 |
| C2_3 | 17.1 | 15.7 | 20.0 |
| C2_4 | 19.7 | 20.5 | 18.3 |

## Error-sequence cross-check

`benches/irr_direct.sp` drives two gilbert cells on the schematic from an ideal four-phase LO with the Q phases set 3 degrees off, recombines the IF outputs through an ideal quarter-period line on Q, and measures the image rejection directly from an RF run at 5.7 GHz and an image run at 5.5 GHz. `vanquad/iq.py` computes it from the same RF run's I and Q phasors. `tests/test_irr_direct.py` holds the two within 1 dB at tt.

| Corner (schematic) | Direct (dB) | Computed (dB) | Difference (dB) | Gain error (dB) | Signed phase error (deg) |
|---|---|---|---|---|---|
| tt | 30.95 | 31.08 | -0.12 | 0.010 | +3.200 |
| ss_cold | 30.89 | 31.03 | -0.14 | 0.017 | +3.214 |
| ff_hot | 31.03 | 31.14 | -0.11 | 0.005 | +3.176 |

The 3 degrees set read 3.2 degrees, a time-step effect (an 8 ps step gave 3.33) that both figures share. Part of the 0.12 dB gap is the circuit's own: the image converts 0.13 dB stronger than the RF. With the Q cell's LO phases exchanged at tt, the phase error read -176.8 degrees and the direct figure -31.1 dB, so a block that selects the image fails the sense check. One run of the deck (both transients) takes about 90 s at tt.
