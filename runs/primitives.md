# Primitives sign-off run

The figures below come from `bash .ci/run` with `CI=true` and an empty HOME, run on a fresh clone of commit 018ce51 with the locked specification beside it, on this project's 8-core development machine. The run installed the virtual environment from PyPI, passed `make test` (61 tests), built every view with `make views`, and ran `signoff run signoff/iq_downconverter.toml` whole. It took 29 s of wall time and ended in `SIGNOFF OPEN`, with only the down-converter's rows open (`iq_downconverter:spec:*`).

| Check | Result |
|---|---|
| lock | pass, 3 of 3 |
| drc (main and extra rules) | pass, 9 of 9 cells |
| lvs | pass, 9 of 9 cells |
| pex (`parasitics = "rc"`) | pass, 9 of 9 cells |
| rebuilt | pass, 9 of 9 netlists |
| faults | pass, `switch_missized_layout` caught by lvs on switching_quad |
| spec | open, no bench exists yet |

The fault report names the merged switch M1: 12 um in the schematic against 9 um in the layout, which is one of its two 6 um instances drawn at 3 um.

| Cell | Design file | area_um2 | wiring_fF |
|---|---|---|---|
| diff_pair | iq_downconverter | 352.4 | 90.6 |
| switching_quad | iq_downconverter | 243.8 | 55.7 |
| diff_pair_small | variants | 157.4 | 33.6 |
| diff_pair_odd | variants | 481.8 | 104.0 |
| diff_pair_large | variants | 655.1 | 176.2 |
| diff_pair_pmos | variants | 262.2 | 56.7 |
| switching_quad_small | variants | 157.4 | 34.0 |
| switching_quad_odd | variants | 450.8 | 125.4 |
| switching_quad_pmos | variants | 262.2 | 58.2 |

A lone guard ring was listed as a cell in an earlier run of the same command, and lvs refused it because its schematic holds no device. The ring is therefore signed off inside each cell that carries it.

No bench ran, so there is no transient time to report yet. The 2-core projection of design review R3 starts with the first iq or gilbert transient.
