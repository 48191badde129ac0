# Cells sign-off run

The figures below come from `bash .ci/run` with `CI=true` and an empty HOME, run on a fresh clone of commit 6df8045 with the locked specification beside it, on this project's 8-core development machine. The run installed the virtual environment from PyPI, passed `make test` (616 tests in 190 s), built every view with `make views`, passed `make rules` on all 19 cells, ran `signoff run signoff/iq_downconverter.toml` whole, and passed `make parasitics` with one miss open in `signoff/pending`. It took 4 min 49 s of wall time and ended in `SIGNOFF OPEN`, with only the down-converter's binding rows open (`iq_downconverter:spec:*`, no iq bench yet).

| Check | Result |
|---|---|
| lock | pass, 3 of 3 |
| drc (main and extra rules) | pass, 19 of 19 cells |
| lvs | pass, 19 of 19 cells |
| pex (`parasitics = "rc"`) | pass, 19 of 19 cells |
| rebuilt | pass, 19 of 19 netlists |
| faults | pass, 4 of 4 |
| spec | open: the six binding rows have no iq bench; every stretch row is met but `gilbert_if_cm_error` (missed at tt and ss_cold) and `gilbert_least_headroom` (missed at every corner), both listed in `signoff/pending` |

| Fault | Caught by |
|---|---|
| `switch_missized_layout` | lvs on switching_quad |
| `switch_missized` | `make rules`, a line with `matched` |
| `guard_ring_deleted` | `make rules`, a line with `guard ring` |
| `bleeder_ring_deleted` | drc on bleeder, LU.a in 14 places |

## Bench figures of the primitives

| Corner | Tail IOUT / IREF | Ratio error | Least output voltage | IF load mismatch | IF load at 5.6 GHz |
|---|---|---|---|---|---|
| tt | 46.12 | +0.27 % | 0.213 V | +0.028 % | 56.9 ohm |
| ss_cold | 45.97 | -0.06 % | 0.195 V | +0.026 % | 52.3 ohm |
| ff_hot | 46.68 | +1.47 % | 0.233 V | +0.031 % | 62.5 ohm |

The tail mirror draws 46 output units against one reference unit from 50 uA. A hand check at tt on the schematic of the first sizing (40 units) put 2 ID / gm of the mirror and the cascode at 0.127 V and 0.080 V, whose sum of 0.207 V lay within 1 mV of the bench's 0.206 V on the same netlist, while the model's `vdss` gave 0.259 V. The IF load's 0.5 pF shunt is 52 to 63 ohm at the LO frequency with the 2 kohm load, not the 35 ohm the plan expected, and by hand (R / sqrt(1 + (2 pi f R C)^2) at 100 MHz) it costs 1.45 dB of IF gain with the 2 kohm load, against the 0.2 dB the plan expected for a 450 ohm load. The Gilbert cell's figures are in `runs/gilbert.md`, and the polyphase's in `runs/polyphase.md`. The tail mirror was since redrawn with two reference units of one finger for 25 uA and a drawn ratio of 92, and its figures at those sizes are in `runs/gilbert.md`, section Shared tail reference.

## Area and wiring

| Cell | Design file | area_um2 | wiring_fF |
|---|---|---|---|
| diff_pair | iq_downconverter | 269.1 | 48.7 |
| switching_quad | iq_downconverter | 187.4 | 29.2 |
| bleeder | iq_downconverter | 228.1 | 36.6 |
| tail_mirror | iq_downconverter | 11653.5 | 1572.2 |
| if_load | iq_downconverter | 1622.9 | 47.3 |
| bleeder_loop | iq_downconverter | 3644.3 | 201.5 |
| gilbert | iq_downconverter | 28962.5 | 1979.5 |
| polyphase | iq_downconverter | 2737.4 | 139.9 |
| diff_pair_small | variants | 157.4 | 33.7 |
| diff_pair_odd | variants | 481.8 | 104.1 |
| diff_pair_large | variants | 496.8 | 94.1 |
| diff_pair_pmos | variants | 199.6 | 33.5 |
| switching_quad_small | variants | 157.4 | 34.0 |
| switching_quad_odd | variants | 450.8 | 125.5 |
| switching_quad_pmos | variants | 199.6 | 32.1 |
| if_load_small | variants | 376.5 | 19.0 |
| if_load_large | variants | 4779.8 | 280.7 |
| polyphase_one | variants | 649.2 | 43.0 |
| polyphase_three | variants | 5431.7 | 250.0 |

The tail mirror's area follows from its least output voltage at 2.3 mA. Schematic sweeps of unit sizes with `signoff sim --schematic` at the three corners, made while the cell was sized and not kept, showed the worst-corner figure falling only slowly with gate area: about 0.215 V needed 1.7 times the drawn area and 0.20 V about 4.5 times, and cascodes of 0.13 um lost the 2 % band below 0.53 V.

The per-net wiring of every cell, with the matched pairs and the budgets, is in `runs/parasitics.md`.
