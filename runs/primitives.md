# Primitives sign-off run

The figures below come from `bash .ci/run` with `CI=true` and an empty HOME, run on a fresh clone of commit 0ec2236 with the locked specification beside it, on this project's 8-core development machine. The run installed the virtual environment from PyPI, passed `make test` (182 tests), built every view with `make views`, passed `make rules` on all 11 cells, and ran `signoff run signoff/iq_downconverter.toml` whole. It took 62 s of wall time and ended in `SIGNOFF OPEN`, with only the down-converter's rows open (`iq_downconverter:spec:*`).

| Check | Result |
|---|---|
| lock | pass, 3 of 3 |
| drc (main and extra rules) | pass, 11 of 11 cells |
| lvs | pass, 11 of 11 cells |
| pex (`parasitics = "rc"`) | pass, 11 of 11 cells |
| rebuilt | pass, 11 of 11 netlists |
| faults | pass, 4 of 4 |
| spec | open, no iq bench exists yet; the tail mirror's stretch rows are met |

| Fault | Caught by | What the check reported |
|---|---|---|
| `switch_missized_layout` | lvs on switching_quad | XM1_1 at 12 um in the schematic against 9 um in the layout |
| `switch_missized` | `make rules` | a line with `matched`, M1_1 at 3 um against 6 um for M2_1 |
| `guard_ring_deleted` | `make rules` | a line with `guard ring` for every device of diff_pair |
| `bleeder_ring_deleted` | drc on bleeder | LU.a, 10 places more than 20 um from an n-well tie |

The tail mirror's bench ran on the extracted cell at each corner, with IREF at 50 uA and 40 output units to one reference unit.

| Corner | IOUT / IREF at 0.4 V | Ratio error | Least output voltage |
|---|---|---|---|
| tt | 40.128 | +0.32 % | 0.212 V |
| ss_cold | 40.000 | +0.00 % | 0.194 V |
| ff_hot | 40.605 | +1.51 % | 0.232 V |

A hand check at tt on the schematic put 2 ID / gm of the mirror and the cascode at 0.127 V and 0.080 V, whose sum of 0.207 V lies within 1 mV of the bench's 0.206 V on the same netlist. The model's `vdss` gives 0.259 V, because it marks the start of saturation, while the bench's 2 % band allows a soft entry.

| Cell | Design file | area_um2 | wiring_fF |
|---|---|---|---|
| diff_pair | iq_downconverter | 352.4 | 90.6 |
| switching_quad | iq_downconverter | 243.8 | 55.7 |
| bleeder | iq_downconverter | 197.3 | 35.0 |
| tail_mirror | iq_downconverter | 10265.5 | 1374.9 |
| diff_pair_small | variants | 157.4 | 33.6 |
| diff_pair_odd | variants | 481.8 | 104.0 |
| diff_pair_large | variants | 655.1 | 176.2 |
| diff_pair_pmos | variants | 262.2 | 56.7 |
| switching_quad_small | variants | 157.4 | 34.0 |
| switching_quad_odd | variants | 450.8 | 125.4 |
| switching_quad_pmos | variants | 262.2 | 58.2 |

The tail mirror's area follows from its least output voltage. Schematic sweeps of unit sizes with `signoff sim --schematic` at the three corners, made while the cell was sized and not kept, showed the worst-corner figure falling only slowly with gate area: about 0.215 V needs 1.7 times the drawn area and 0.20 V about 4.5 times. Shorter cascodes (0.13 um) lose the 2 % band below 0.53 V.

No Gilbert or iq transient ran, so the 2-core projection of design review R3 waits for the first transient bench.
